magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 3192 1852
rect -1298 -999 3230 1842
rect -1260 -1308 3192 -999
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 -17 1932 203
<< nmos >>
rect 287 47 317 167
rect 507 47 537 131
rect 643 47 673 131
rect 1055 47 1085 147
rect 1151 47 1181 147
rect 1247 47 1277 147
rect 1351 47 1381 147
rect 1573 47 1603 167
<< pmoshvt >>
rect 80 297 124 497
rect 180 297 224 497
rect 280 297 324 497
rect 507 297 537 497
rect 643 297 673 497
rect 739 297 769 497
rect 835 297 865 497
rect 1055 329 1085 497
rect 1151 413 1181 497
rect 1351 329 1381 497
rect 1566 297 1610 497
rect 1702 297 1746 497
rect 1802 297 1846 497
<< ndiff >>
rect 227 149 287 167
rect 227 115 235 149
rect 269 115 287 149
rect 227 47 287 115
rect 317 155 395 167
rect 317 121 353 155
rect 387 121 395 155
rect 1513 149 1573 167
rect 997 135 1055 147
rect 317 47 395 121
rect 449 119 507 131
rect 449 85 457 119
rect 491 85 507 119
rect 449 47 507 85
rect 537 119 643 131
rect 537 85 573 119
rect 607 85 643 119
rect 537 47 643 85
rect 673 119 731 131
rect 673 85 689 119
rect 723 85 731 119
rect 673 47 731 85
rect 997 101 1005 135
rect 1039 101 1055 135
rect 997 47 1055 101
rect 1085 47 1151 147
rect 1181 135 1247 147
rect 1181 101 1197 135
rect 1231 101 1247 135
rect 1181 47 1247 101
rect 1277 47 1351 147
rect 1381 135 1459 147
rect 1381 101 1417 135
rect 1451 101 1459 135
rect 1381 47 1459 101
rect 1513 115 1521 149
rect 1555 115 1573 149
rect 1513 47 1573 115
rect 1603 155 1681 167
rect 1603 121 1639 155
rect 1673 121 1681 155
rect 1603 47 1681 121
<< pdiff >>
rect 27 417 80 497
rect 27 383 35 417
rect 69 383 80 417
rect 27 349 80 383
rect 27 315 35 349
rect 69 315 80 349
rect 27 297 80 315
rect 124 417 180 497
rect 124 383 135 417
rect 169 383 180 417
rect 124 349 180 383
rect 124 315 135 349
rect 169 315 180 349
rect 124 297 180 315
rect 224 417 280 497
rect 224 383 235 417
rect 269 383 280 417
rect 224 349 280 383
rect 224 315 235 349
rect 269 315 280 349
rect 224 297 280 315
rect 324 411 395 497
rect 324 377 353 411
rect 387 377 395 411
rect 324 343 395 377
rect 324 309 353 343
rect 387 309 395 343
rect 324 297 395 309
rect 449 417 507 497
rect 449 383 457 417
rect 491 383 507 417
rect 449 349 507 383
rect 449 315 457 349
rect 491 315 507 349
rect 449 297 507 315
rect 537 297 643 497
rect 673 417 739 497
rect 673 383 689 417
rect 723 383 739 417
rect 673 349 739 383
rect 673 315 689 349
rect 723 315 739 349
rect 673 297 739 315
rect 769 297 835 497
rect 865 411 943 497
rect 865 377 901 411
rect 935 377 943 411
rect 865 343 943 377
rect 865 309 901 343
rect 935 309 943 343
rect 997 443 1055 497
rect 997 409 1005 443
rect 1039 409 1055 443
rect 997 375 1055 409
rect 997 341 1005 375
rect 1039 341 1055 375
rect 997 329 1055 341
rect 1085 459 1151 497
rect 1085 425 1101 459
rect 1135 425 1151 459
rect 1085 413 1151 425
rect 1181 459 1239 497
rect 1181 425 1197 459
rect 1231 425 1239 459
rect 1181 413 1239 425
rect 1293 443 1351 497
rect 1085 329 1136 413
rect 865 297 943 309
rect 1293 409 1301 443
rect 1335 409 1351 443
rect 1293 375 1351 409
rect 1293 341 1301 375
rect 1335 341 1351 375
rect 1293 329 1351 341
rect 1381 443 1459 497
rect 1381 409 1417 443
rect 1451 409 1459 443
rect 1381 375 1459 409
rect 1381 341 1417 375
rect 1451 341 1459 375
rect 1381 329 1459 341
rect 1513 417 1566 497
rect 1513 383 1521 417
rect 1555 383 1566 417
rect 1513 349 1566 383
rect 1513 315 1521 349
rect 1555 315 1566 349
rect 1513 297 1566 315
rect 1610 411 1702 497
rect 1610 377 1639 411
rect 1673 377 1702 411
rect 1610 343 1702 377
rect 1610 309 1639 343
rect 1673 309 1702 343
rect 1610 297 1702 309
rect 1746 417 1802 497
rect 1746 383 1757 417
rect 1791 383 1802 417
rect 1746 349 1802 383
rect 1746 315 1757 349
rect 1791 315 1802 349
rect 1746 297 1802 315
rect 1846 417 1899 497
rect 1846 383 1857 417
rect 1891 383 1899 417
rect 1846 349 1899 383
rect 1846 315 1857 349
rect 1891 315 1899 349
rect 1846 297 1899 315
<< ndiffc >>
rect 235 115 269 149
rect 353 121 387 155
rect 457 85 491 119
rect 573 85 607 119
rect 689 85 723 119
rect 1005 101 1039 135
rect 1197 101 1231 135
rect 1417 101 1451 135
rect 1521 115 1555 149
rect 1639 121 1673 155
<< pdiffc >>
rect 35 383 69 417
rect 35 315 69 349
rect 135 383 169 417
rect 135 315 169 349
rect 235 383 269 417
rect 235 315 269 349
rect 353 377 387 411
rect 353 309 387 343
rect 457 383 491 417
rect 457 315 491 349
rect 689 383 723 417
rect 689 315 723 349
rect 901 377 935 411
rect 901 309 935 343
rect 1005 409 1039 443
rect 1005 341 1039 375
rect 1101 425 1135 459
rect 1197 425 1231 459
rect 1301 409 1335 443
rect 1301 341 1335 375
rect 1417 409 1451 443
rect 1417 341 1451 375
rect 1521 383 1555 417
rect 1521 315 1555 349
rect 1639 377 1673 411
rect 1639 309 1673 343
rect 1757 383 1791 417
rect 1757 315 1791 349
rect 1857 383 1891 417
rect 1857 315 1891 349
<< poly >>
rect 80 497 124 523
rect 180 497 224 523
rect 280 497 324 523
rect 507 497 537 523
rect 643 497 673 523
rect 739 497 769 523
rect 835 497 865 523
rect 1055 497 1085 523
rect 1151 497 1181 523
rect 1351 497 1381 523
rect 1566 497 1610 523
rect 1702 497 1746 523
rect 1802 497 1846 523
rect 80 265 124 297
rect 180 265 224 297
rect 280 265 324 297
rect 507 265 537 297
rect 643 265 673 297
rect 739 265 769 297
rect 835 265 865 297
rect 1055 265 1085 329
rect 1151 265 1181 413
rect 1351 265 1381 329
rect 1566 265 1610 297
rect 1702 265 1746 297
rect 1802 265 1846 297
rect 75 249 129 265
rect 75 215 85 249
rect 119 215 129 249
rect 75 199 129 215
rect 175 249 229 265
rect 175 215 185 249
rect 219 215 229 249
rect 175 199 229 215
rect 275 249 329 265
rect 275 215 285 249
rect 319 215 329 249
rect 275 199 329 215
rect 495 249 549 265
rect 495 215 505 249
rect 539 215 549 249
rect 495 199 549 215
rect 631 249 685 265
rect 631 215 641 249
rect 675 215 685 249
rect 631 199 685 215
rect 727 249 781 265
rect 727 215 737 249
rect 771 215 781 249
rect 727 199 781 215
rect 823 249 877 265
rect 823 215 833 249
rect 867 215 877 249
rect 823 199 877 215
rect 1043 249 1097 265
rect 1043 215 1053 249
rect 1087 215 1097 249
rect 1043 199 1097 215
rect 1139 249 1193 265
rect 1139 215 1149 249
rect 1183 215 1193 249
rect 1139 199 1193 215
rect 1235 249 1289 265
rect 1235 215 1245 249
rect 1279 215 1289 249
rect 1235 199 1289 215
rect 1339 249 1393 265
rect 1339 215 1349 249
rect 1383 215 1393 249
rect 1339 199 1393 215
rect 1561 249 1615 265
rect 1561 215 1571 249
rect 1605 215 1615 249
rect 1561 199 1615 215
rect 1697 249 1751 265
rect 1697 215 1707 249
rect 1741 215 1751 249
rect 1697 199 1751 215
rect 1797 249 1851 265
rect 1797 215 1807 249
rect 1841 215 1851 249
rect 1797 199 1851 215
rect 280 182 324 199
rect 287 167 317 182
rect 507 131 537 199
rect 643 131 673 199
rect 1055 147 1085 199
rect 1151 147 1181 199
rect 1247 147 1277 199
rect 1351 147 1381 199
rect 1566 182 1610 199
rect 1573 167 1603 182
rect 287 21 317 47
rect 507 21 537 47
rect 643 21 673 47
rect 1055 21 1085 47
rect 1151 21 1181 47
rect 1247 21 1277 47
rect 1351 21 1381 47
rect 1573 21 1603 47
<< polycont >>
rect 85 215 119 249
rect 185 215 219 249
rect 285 215 319 249
rect 505 215 539 249
rect 641 215 675 249
rect 737 215 771 249
rect 833 215 867 249
rect 1053 215 1087 249
rect 1149 215 1183 249
rect 1245 215 1279 249
rect 1349 215 1383 249
rect 1571 215 1605 249
rect 1707 215 1741 249
rect 1807 215 1841 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 35 417 69 527
rect 35 349 69 383
rect 35 299 69 315
rect 135 417 169 433
rect 135 349 169 357
rect 135 299 169 315
rect 235 417 269 527
rect 235 349 269 383
rect 235 299 269 315
rect 353 411 387 427
rect 353 343 387 357
rect 85 249 119 265
rect 185 249 219 265
rect 285 249 319 265
rect 119 215 185 249
rect 219 215 285 249
rect 85 199 119 215
rect 185 199 219 215
rect 285 199 319 215
rect 353 249 387 309
rect 457 417 491 433
rect 457 349 491 357
rect 689 417 723 527
rect 1005 443 1039 527
rect 689 349 723 383
rect 491 315 607 349
rect 457 299 491 315
rect 505 249 539 265
rect 353 215 489 249
rect 235 149 269 165
rect 235 17 269 115
rect 353 155 387 215
rect 505 199 539 215
rect 353 105 387 121
rect 457 119 491 135
rect 457 17 491 85
rect 573 119 607 315
rect 689 299 723 315
rect 901 411 935 427
rect 901 343 935 357
rect 1005 375 1039 409
rect 1101 459 1135 475
rect 1101 391 1135 425
rect 1197 459 1231 527
rect 1197 409 1231 425
rect 1301 443 1335 527
rect 1301 375 1335 409
rect 1005 325 1039 341
rect 1301 325 1335 341
rect 1417 443 1451 459
rect 1417 391 1451 409
rect 641 249 675 265
rect 737 249 771 265
rect 675 215 737 249
rect 641 199 675 215
rect 737 199 771 215
rect 833 249 867 265
rect 901 249 935 309
rect 1053 249 1087 265
rect 901 215 1053 249
rect 833 199 867 215
rect 1053 199 1087 215
rect 1149 249 1183 265
rect 1245 249 1279 265
rect 1183 215 1245 249
rect 1149 199 1183 215
rect 1245 199 1279 215
rect 1349 249 1383 265
rect 1349 199 1383 215
rect 1417 249 1451 341
rect 1521 417 1555 527
rect 1521 349 1555 383
rect 1521 299 1555 315
rect 1639 411 1673 425
rect 1639 343 1673 377
rect 1571 249 1605 265
rect 1417 215 1571 249
rect 1005 141 1039 151
rect 573 69 607 85
rect 689 119 723 135
rect 1005 85 1039 101
rect 1197 135 1231 151
rect 689 17 723 85
rect 1197 17 1231 101
rect 1417 141 1451 215
rect 1571 199 1605 215
rect 1417 85 1451 101
rect 1521 149 1555 165
rect 1521 17 1555 115
rect 1639 155 1673 309
rect 1757 417 1791 527
rect 1757 349 1791 383
rect 1757 299 1791 315
rect 1857 417 1891 425
rect 1857 349 1891 383
rect 1857 299 1891 315
rect 1707 249 1741 265
rect 1807 249 1841 265
rect 1741 215 1807 249
rect 1707 199 1741 215
rect 1807 199 1841 215
rect 1639 105 1673 121
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 135 383 169 391
rect 135 357 169 383
rect 353 377 387 391
rect 353 357 387 377
rect 285 215 319 249
rect 457 383 491 391
rect 457 357 491 383
rect 489 215 505 249
rect 505 215 539 249
rect 901 377 935 391
rect 901 357 935 377
rect 1101 357 1135 391
rect 1417 375 1451 391
rect 1417 357 1451 375
rect 641 215 675 249
rect 833 215 867 249
rect 1053 215 1087 249
rect 1245 215 1279 249
rect 1349 215 1383 249
rect 1639 425 1673 459
rect 1571 215 1605 249
rect 1005 135 1039 141
rect 1005 107 1039 135
rect 1417 135 1451 141
rect 1417 107 1451 135
rect 1857 425 1891 459
rect 1707 215 1741 249
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
<< metal1 >>
rect 0 561 1932 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 0 496 1932 527
rect 1627 459 1685 465
rect 1627 425 1639 459
rect 1673 456 1685 459
rect 1845 459 1903 465
rect 1845 456 1857 459
rect 1673 428 1857 456
rect 1673 425 1685 428
rect 1627 419 1685 425
rect 1845 425 1857 428
rect 1891 425 1903 459
rect 1845 419 1903 425
rect 123 391 181 397
rect 123 357 135 391
rect 169 388 181 391
rect 341 391 399 397
rect 341 388 353 391
rect 169 360 353 388
rect 169 357 181 360
rect 123 351 181 357
rect 341 357 353 360
rect 387 357 399 391
rect 341 351 399 357
rect 445 391 503 397
rect 445 357 457 391
rect 491 388 503 391
rect 889 391 947 397
rect 889 388 901 391
rect 491 360 901 388
rect 491 357 503 360
rect 445 351 503 357
rect 889 357 901 360
rect 935 357 947 391
rect 889 351 947 357
rect 1089 391 1147 397
rect 1089 357 1101 391
rect 1135 388 1147 391
rect 1405 391 1463 397
rect 1405 388 1417 391
rect 1135 360 1417 388
rect 1135 357 1147 360
rect 1089 351 1147 357
rect 1405 357 1417 360
rect 1451 357 1463 391
rect 1405 351 1463 357
rect 508 292 864 320
rect 508 262 536 292
rect 287 255 357 262
rect 273 249 357 255
rect 273 215 285 249
rect 319 215 357 249
rect 273 214 357 215
rect 471 255 541 262
rect 655 255 725 262
rect 836 255 864 292
rect 1056 292 1380 320
rect 1056 255 1084 292
rect 1207 255 1277 262
rect 1352 255 1380 292
rect 1574 292 1738 320
rect 1574 255 1602 292
rect 1710 255 1738 292
rect 471 249 551 255
rect 471 215 489 249
rect 539 215 551 249
rect 471 214 551 215
rect 273 209 331 214
rect 477 209 551 214
rect 629 249 725 255
rect 629 215 641 249
rect 675 215 725 249
rect 629 214 725 215
rect 821 249 879 255
rect 821 215 833 249
rect 867 215 879 249
rect 629 209 687 214
rect 821 209 879 215
rect 1041 249 1099 255
rect 1041 215 1053 249
rect 1087 215 1099 249
rect 1041 209 1099 215
rect 1207 249 1291 255
rect 1207 215 1245 249
rect 1279 215 1291 249
rect 1207 214 1291 215
rect 1233 209 1291 214
rect 1337 249 1395 255
rect 1337 215 1349 249
rect 1383 215 1395 249
rect 1337 209 1395 215
rect 1559 249 1617 255
rect 1559 215 1571 249
rect 1605 215 1617 249
rect 1559 209 1617 215
rect 1695 249 1753 255
rect 1695 215 1707 249
rect 1741 215 1753 249
rect 1695 209 1753 215
rect 993 141 1051 147
rect 993 107 1005 141
rect 1039 138 1051 141
rect 1405 141 1463 147
rect 1405 138 1417 141
rect 1039 110 1417 138
rect 1039 107 1051 110
rect 993 101 1051 107
rect 1405 107 1417 110
rect 1451 107 1463 141
rect 1405 101 1463 107
rect 0 17 1932 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
flabel metal1 1642 428 1762 456 0 FreeSans 320 0 0 0 fire
port 8 nsew signal output
flabel metal1 287 214 357 262 0 FreeSans 320 0 0 0 pred
port 2 nsew signal input
flabel metal1 655 214 725 262 0 FreeSans 320 0 0 0 succ
port 3 nsew signal input
flabel metal1 1207 214 1277 262 0 FreeSans 320 0 0 0 mc_n
port 1 nsew signal input
flabel metal1 471 214 541 262 0 FreeSans 320 0 0 0 pred_n
port 9 nsew signal output
flabel metal1 0 -48 1932 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 496 1932 592 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1932 544
string generator cells/gasp_and/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1932 544
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_PSDM 0 271 1932 582
<< end >>
