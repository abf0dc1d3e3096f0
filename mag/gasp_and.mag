magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 3652 1852
rect -1298 -999 3690 1842
rect -1260 -1308 3652 -999
<< nwell >>
rect -38 261 2430 582
<< pwell >>
rect 0 -17 2392 203
<< nmos >>
rect 277 47 307 177
rect 497 47 527 147
rect 633 47 663 147
rect 1237 47 1267 131
rect 1333 47 1363 131
rect 1429 47 1459 131
rect 1533 47 1563 131
rect 1669 47 1699 131
rect 1765 47 1795 131
rect 1871 47 1901 177
<< pmoshvt >>
rect 80 297 120 497
rect 176 297 216 497
rect 272 297 312 497
rect 497 297 527 497
rect 633 297 663 497
rect 729 297 759 497
rect 825 297 855 497
rect 921 297 951 497
rect 1017 297 1047 497
rect 1237 357 1267 497
rect 1333 413 1363 497
rect 1533 357 1563 497
rect 1669 357 1699 497
rect 1864 297 1908 497
rect 2000 297 2044 497
rect 2100 297 2144 497
rect 2200 297 2244 497
<< ndiff >>
rect 219 149 277 177
rect 219 115 227 149
rect 261 115 277 149
rect 219 47 277 115
rect 307 165 385 177
rect 307 131 343 165
rect 377 131 385 165
rect 307 47 385 131
rect 439 135 497 147
rect 439 101 447 135
rect 481 101 497 135
rect 439 47 497 101
rect 527 135 633 147
rect 527 101 563 135
rect 597 101 633 135
rect 527 47 633 101
rect 663 135 721 147
rect 663 101 679 135
rect 713 101 721 135
rect 1811 131 1871 177
rect 663 47 721 101
rect 1159 119 1237 131
rect 1159 85 1167 119
rect 1201 85 1237 119
rect 1159 47 1237 85
rect 1267 47 1333 131
rect 1363 119 1429 131
rect 1363 85 1379 119
rect 1413 85 1429 119
rect 1363 47 1429 85
rect 1459 47 1533 131
rect 1563 119 1669 131
rect 1563 85 1599 119
rect 1633 85 1669 119
rect 1563 47 1669 85
rect 1699 47 1765 131
rect 1795 119 1871 131
rect 1795 85 1819 119
rect 1853 85 1871 119
rect 1795 47 1871 85
rect 1901 165 1979 177
rect 1901 131 1937 165
rect 1971 131 1979 165
rect 1901 47 1979 131
<< pdiff >>
rect 27 417 80 497
rect 27 383 35 417
rect 69 383 80 417
rect 27 349 80 383
rect 27 315 35 349
rect 69 315 80 349
rect 27 297 80 315
rect 120 417 176 497
rect 120 383 131 417
rect 165 383 176 417
rect 120 349 176 383
rect 120 315 131 349
rect 165 315 176 349
rect 120 297 176 315
rect 216 417 272 497
rect 216 383 227 417
rect 261 383 272 417
rect 216 349 272 383
rect 216 315 227 349
rect 261 315 272 349
rect 216 297 272 315
rect 312 411 385 497
rect 312 377 343 411
rect 377 377 385 411
rect 312 343 385 377
rect 312 309 343 343
rect 377 309 385 343
rect 312 297 385 309
rect 439 417 497 497
rect 439 383 447 417
rect 481 383 497 417
rect 439 349 497 383
rect 439 315 447 349
rect 481 315 497 349
rect 439 297 497 315
rect 527 297 633 497
rect 663 417 729 497
rect 663 383 679 417
rect 713 383 729 417
rect 663 349 729 383
rect 663 315 679 349
rect 713 315 729 349
rect 663 297 729 315
rect 759 297 825 497
rect 855 417 921 497
rect 855 383 871 417
rect 905 383 921 417
rect 855 349 921 383
rect 855 315 871 349
rect 905 315 921 349
rect 855 297 921 315
rect 951 297 1017 497
rect 1047 417 1105 497
rect 1047 383 1063 417
rect 1097 383 1105 417
rect 1047 349 1105 383
rect 1159 471 1237 497
rect 1159 437 1167 471
rect 1201 437 1237 471
rect 1159 403 1237 437
rect 1159 369 1167 403
rect 1201 369 1237 403
rect 1159 357 1237 369
rect 1267 459 1333 497
rect 1267 425 1283 459
rect 1317 425 1333 459
rect 1267 413 1333 425
rect 1363 459 1421 497
rect 1363 425 1379 459
rect 1413 425 1421 459
rect 1363 413 1421 425
rect 1475 471 1533 497
rect 1475 437 1483 471
rect 1517 437 1533 471
rect 1267 357 1318 413
rect 1047 315 1063 349
rect 1097 315 1105 349
rect 1047 297 1105 315
rect 1475 403 1533 437
rect 1475 369 1483 403
rect 1517 369 1533 403
rect 1475 357 1533 369
rect 1563 471 1669 497
rect 1563 437 1599 471
rect 1633 437 1669 471
rect 1563 403 1669 437
rect 1563 369 1599 403
rect 1633 369 1669 403
rect 1563 357 1669 369
rect 1699 471 1757 497
rect 1699 437 1715 471
rect 1749 437 1757 471
rect 1699 403 1757 437
rect 1699 369 1715 403
rect 1749 369 1757 403
rect 1699 357 1757 369
rect 1811 417 1864 497
rect 1811 383 1819 417
rect 1853 383 1864 417
rect 1811 349 1864 383
rect 1811 315 1819 349
rect 1853 315 1864 349
rect 1811 297 1864 315
rect 1908 411 2000 497
rect 1908 377 1937 411
rect 1971 377 2000 411
rect 1908 343 2000 377
rect 1908 309 1937 343
rect 1971 309 2000 343
rect 1908 297 2000 309
rect 2044 417 2100 497
rect 2044 383 2055 417
rect 2089 383 2100 417
rect 2044 349 2100 383
rect 2044 315 2055 349
rect 2089 315 2100 349
rect 2044 297 2100 315
rect 2144 417 2200 497
rect 2144 383 2155 417
rect 2189 383 2200 417
rect 2144 349 2200 383
rect 2144 315 2155 349
rect 2189 315 2200 349
rect 2144 297 2200 315
rect 2244 417 2297 497
rect 2244 383 2255 417
rect 2289 383 2297 417
rect 2244 349 2297 383
rect 2244 315 2255 349
rect 2289 315 2297 349
rect 2244 297 2297 315
<< ndiffc >>
rect 227 115 261 149
rect 343 131 377 165
rect 447 101 481 135
rect 563 101 597 135
rect 679 101 713 135
rect 1167 85 1201 119
rect 1379 85 1413 119
rect 1599 85 1633 119
rect 1819 85 1853 119
rect 1937 131 1971 165
<< pdiffc >>
rect 35 383 69 417
rect 35 315 69 349
rect 131 383 165 417
rect 131 315 165 349
rect 227 383 261 417
rect 227 315 261 349
rect 343 377 377 411
rect 343 309 377 343
rect 447 383 481 417
rect 447 315 481 349
rect 679 383 713 417
rect 679 315 713 349
rect 871 383 905 417
rect 871 315 905 349
rect 1063 383 1097 417
rect 1167 437 1201 471
rect 1167 369 1201 403
rect 1283 425 1317 459
rect 1379 425 1413 459
rect 1483 437 1517 471
rect 1063 315 1097 349
rect 1483 369 1517 403
rect 1599 437 1633 471
rect 1599 369 1633 403
rect 1715 437 1749 471
rect 1715 369 1749 403
rect 1819 383 1853 417
rect 1819 315 1853 349
rect 1937 377 1971 411
rect 1937 309 1971 343
rect 2055 383 2089 417
rect 2055 315 2089 349
rect 2155 383 2189 417
rect 2155 315 2189 349
rect 2255 383 2289 417
rect 2255 315 2289 349
<< poly >>
rect 80 497 120 523
rect 176 497 216 523
rect 272 497 312 523
rect 497 497 527 523
rect 633 497 663 523
rect 729 497 759 523
rect 825 497 855 523
rect 921 497 951 523
rect 1017 497 1047 523
rect 1237 497 1267 523
rect 1333 497 1363 523
rect 1533 497 1563 523
rect 1669 497 1699 523
rect 1864 497 1908 523
rect 2000 497 2044 523
rect 2100 497 2144 523
rect 2200 497 2244 523
rect 80 265 120 297
rect 176 265 216 297
rect 272 265 312 297
rect 497 265 527 297
rect 633 265 663 297
rect 729 265 759 297
rect 825 265 855 297
rect 921 265 951 297
rect 1017 265 1047 297
rect 1237 265 1267 357
rect 1333 265 1363 413
rect 1533 265 1563 357
rect 1669 265 1699 357
rect 1864 265 1908 297
rect 2000 265 2044 297
rect 2100 265 2144 297
rect 2200 265 2244 297
rect 73 249 127 265
rect 73 215 83 249
rect 117 215 127 249
rect 73 199 127 215
rect 169 249 223 265
rect 169 215 179 249
rect 213 215 223 249
rect 169 199 223 215
rect 265 249 319 265
rect 265 215 275 249
rect 309 215 319 249
rect 265 199 319 215
rect 485 249 539 265
rect 485 215 495 249
rect 529 215 539 249
rect 485 199 539 215
rect 621 249 675 265
rect 621 215 631 249
rect 665 215 675 249
rect 621 199 675 215
rect 717 249 771 265
rect 717 215 727 249
rect 761 215 771 249
rect 717 199 771 215
rect 813 249 867 265
rect 813 215 823 249
rect 857 215 867 249
rect 813 199 867 215
rect 909 249 963 265
rect 909 215 919 249
rect 953 215 963 249
rect 909 199 963 215
rect 1005 249 1059 265
rect 1005 215 1015 249
rect 1049 215 1059 249
rect 1005 199 1059 215
rect 1225 249 1279 265
rect 1225 215 1235 249
rect 1269 215 1279 249
rect 1225 199 1279 215
rect 1321 249 1375 265
rect 1321 215 1331 249
rect 1365 215 1375 249
rect 1321 199 1375 215
rect 1417 249 1471 265
rect 1417 215 1427 249
rect 1461 215 1471 249
rect 1417 199 1471 215
rect 1521 249 1575 265
rect 1521 215 1531 249
rect 1565 215 1575 249
rect 1521 199 1575 215
rect 1657 249 1711 265
rect 1657 215 1667 249
rect 1701 215 1711 249
rect 1657 199 1711 215
rect 1753 249 1807 265
rect 1753 215 1763 249
rect 1797 215 1807 249
rect 1753 199 1807 215
rect 1859 249 1913 265
rect 1859 215 1869 249
rect 1903 215 1913 249
rect 1859 199 1913 215
rect 1995 249 2049 265
rect 1995 215 2005 249
rect 2039 215 2049 249
rect 1995 199 2049 215
rect 2095 249 2149 265
rect 2095 215 2105 249
rect 2139 215 2149 249
rect 2095 199 2149 215
rect 2195 249 2249 265
rect 2195 215 2205 249
rect 2239 215 2249 249
rect 2195 199 2249 215
rect 272 192 312 199
rect 277 177 307 192
rect 497 147 527 199
rect 633 147 663 199
rect 1237 131 1267 199
rect 1333 131 1363 199
rect 1429 131 1459 199
rect 1533 131 1563 199
rect 1669 131 1699 199
rect 1765 131 1795 199
rect 1864 192 1908 199
rect 1871 177 1901 192
rect 277 21 307 47
rect 497 21 527 47
rect 633 21 663 47
rect 1237 21 1267 47
rect 1333 21 1363 47
rect 1429 21 1459 47
rect 1533 21 1563 47
rect 1669 21 1699 47
rect 1765 21 1795 47
rect 1871 21 1901 47
<< polycont >>
rect 83 215 117 249
rect 179 215 213 249
rect 275 215 309 249
rect 495 215 529 249
rect 631 215 665 249
rect 727 215 761 249
rect 823 215 857 249
rect 919 215 953 249
rect 1015 215 1049 249
rect 1235 215 1269 249
rect 1331 215 1365 249
rect 1427 215 1461 249
rect 1531 215 1565 249
rect 1667 215 1701 249
rect 1763 215 1797 249
rect 1869 215 1903 249
rect 2005 215 2039 249
rect 2105 215 2139 249
rect 2205 215 2239 249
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
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2392 561
rect 35 417 69 527
rect 35 349 69 383
rect 35 299 69 315
rect 131 417 165 433
rect 131 349 165 357
rect 131 299 165 315
rect 227 417 261 527
rect 227 349 261 383
rect 227 299 261 315
rect 343 411 377 427
rect 343 343 377 357
rect 83 249 117 265
rect 179 249 213 265
rect 275 249 309 265
rect 117 215 179 249
rect 213 215 275 249
rect 83 199 117 215
rect 179 199 213 215
rect 275 199 309 215
rect 343 249 377 309
rect 447 417 481 433
rect 447 349 481 357
rect 679 417 713 527
rect 679 349 713 383
rect 481 315 597 349
rect 447 299 481 315
rect 495 249 529 265
rect 343 215 489 249
rect 343 165 377 215
rect 495 199 529 215
rect 227 149 261 165
rect 343 115 377 131
rect 447 135 481 151
rect 227 17 261 115
rect 447 17 481 101
rect 563 135 597 315
rect 679 299 713 315
rect 871 417 905 433
rect 871 349 905 357
rect 871 299 905 315
rect 1063 417 1097 527
rect 1063 349 1097 383
rect 1063 299 1097 315
rect 1167 471 1201 487
rect 1167 403 1201 437
rect 1283 459 1317 527
rect 1283 409 1317 425
rect 1379 459 1413 475
rect 1379 391 1413 425
rect 1483 471 1517 527
rect 1483 403 1517 437
rect 631 249 665 265
rect 727 249 761 265
rect 665 215 727 249
rect 631 199 665 215
rect 727 199 761 215
rect 823 249 857 265
rect 919 249 953 265
rect 857 215 919 249
rect 823 199 857 215
rect 919 199 953 215
rect 1015 249 1049 265
rect 1015 199 1049 215
rect 563 85 597 101
rect 679 135 713 151
rect 679 17 713 101
rect 1167 119 1201 357
rect 1483 353 1517 369
rect 1599 471 1633 487
rect 1599 403 1633 437
rect 1235 249 1269 265
rect 1235 199 1269 215
rect 1331 249 1365 265
rect 1427 249 1461 265
rect 1365 215 1427 249
rect 1331 199 1365 215
rect 1427 199 1461 215
rect 1531 249 1565 265
rect 1531 199 1565 215
rect 1167 69 1201 85
rect 1379 119 1413 135
rect 1379 17 1413 85
rect 1599 119 1633 357
rect 1715 471 1749 527
rect 1715 403 1749 437
rect 1715 353 1749 369
rect 1819 417 1853 527
rect 1819 349 1853 383
rect 1819 299 1853 315
rect 1937 411 1971 425
rect 1937 343 1971 377
rect 1667 249 1701 265
rect 1667 199 1701 215
rect 1763 249 1797 265
rect 1763 199 1797 215
rect 1869 249 1903 265
rect 1869 199 1903 215
rect 1937 165 1971 309
rect 2055 417 2089 527
rect 2055 349 2089 383
rect 2055 299 2089 315
rect 2155 417 2189 425
rect 2155 349 2189 383
rect 2155 299 2189 315
rect 2255 417 2289 527
rect 2255 349 2289 383
rect 2255 299 2289 315
rect 2005 249 2039 265
rect 2105 249 2139 265
rect 2205 249 2239 265
rect 2039 215 2105 249
rect 2139 215 2205 249
rect 2005 199 2039 215
rect 2105 199 2139 215
rect 2205 199 2239 215
rect 1599 69 1633 85
rect 1819 119 1853 135
rect 1937 115 1971 131
rect 1819 17 1853 85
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
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2392 17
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
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 131 383 165 391
rect 131 357 165 383
rect 343 377 377 391
rect 343 357 377 377
rect 275 215 309 249
rect 447 383 481 391
rect 447 357 481 383
rect 489 215 495 249
rect 495 215 529 249
rect 871 383 905 391
rect 871 357 905 383
rect 1167 369 1201 391
rect 1167 357 1201 369
rect 1379 357 1413 391
rect 631 215 665 249
rect 727 215 761 249
rect 823 215 857 249
rect 1015 215 1049 249
rect 1599 369 1633 391
rect 1599 357 1633 369
rect 1235 215 1269 249
rect 1427 215 1461 249
rect 1531 215 1565 249
rect 1937 425 1971 459
rect 1667 215 1701 249
rect 1763 215 1797 249
rect 1869 215 1903 249
rect 2155 425 2189 459
rect 2005 215 2039 249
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
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
<< metal1 >>
rect 0 561 2392 592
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
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2392 561
rect 0 496 2392 527
rect 1925 459 1983 465
rect 1925 425 1937 459
rect 1971 456 1983 459
rect 2143 459 2201 465
rect 2143 456 2155 459
rect 1971 428 2155 456
rect 1971 425 1983 428
rect 1925 419 1983 425
rect 2143 425 2155 428
rect 2189 425 2201 459
rect 2143 419 2201 425
rect 119 391 177 397
rect 119 357 131 391
rect 165 388 177 391
rect 331 391 389 397
rect 331 388 343 391
rect 165 360 343 388
rect 165 357 177 360
rect 119 351 177 357
rect 331 357 343 360
rect 377 357 389 391
rect 331 351 389 357
rect 435 391 493 397
rect 435 357 447 391
rect 481 388 493 391
rect 859 391 917 397
rect 859 388 871 391
rect 481 360 871 388
rect 481 357 493 360
rect 435 351 493 357
rect 859 357 871 360
rect 905 388 917 391
rect 1155 391 1213 397
rect 905 360 1094 388
rect 905 357 917 360
rect 859 351 917 357
rect 1066 320 1094 360
rect 1155 357 1167 391
rect 1201 388 1213 391
rect 1367 391 1425 397
rect 1367 388 1379 391
rect 1201 360 1379 388
rect 1201 357 1213 360
rect 1155 351 1213 357
rect 1367 357 1379 360
rect 1413 388 1425 391
rect 1587 391 1645 397
rect 1587 388 1599 391
rect 1413 360 1599 388
rect 1413 357 1425 360
rect 1367 351 1425 357
rect 1587 357 1599 360
rect 1633 388 1645 391
rect 1633 360 1900 388
rect 1633 357 1645 360
rect 1587 351 1645 357
rect 1872 320 1900 360
rect 498 292 854 320
rect 1066 292 1698 320
rect 498 262 526 292
rect 287 255 357 262
rect 263 249 357 255
rect 263 215 275 249
rect 309 215 357 249
rect 263 214 357 215
rect 471 249 541 262
rect 655 255 725 262
rect 826 255 854 292
rect 1238 255 1266 292
rect 1391 255 1461 262
rect 1534 255 1562 292
rect 1670 255 1698 292
rect 1872 292 2036 320
rect 1872 255 1900 292
rect 2008 255 2036 292
rect 471 215 489 249
rect 529 215 541 249
rect 471 214 541 215
rect 263 209 321 214
rect 477 209 541 214
rect 619 249 773 255
rect 619 215 631 249
rect 665 215 727 249
rect 761 215 773 249
rect 619 214 773 215
rect 619 209 677 214
rect 715 209 773 214
rect 811 249 869 255
rect 811 215 823 249
rect 857 215 869 249
rect 811 209 869 215
rect 1003 249 1061 255
rect 1003 215 1015 249
rect 1049 215 1061 249
rect 1003 209 1061 215
rect 1223 249 1281 255
rect 1223 215 1235 249
rect 1269 215 1281 249
rect 1223 209 1281 215
rect 1391 249 1473 255
rect 1391 215 1427 249
rect 1461 215 1473 249
rect 1391 214 1473 215
rect 1415 209 1473 214
rect 1519 249 1577 255
rect 1519 215 1531 249
rect 1565 215 1577 249
rect 1519 209 1577 215
rect 1655 249 1713 255
rect 1655 215 1667 249
rect 1701 215 1713 249
rect 1655 209 1713 215
rect 1751 249 1809 255
rect 1751 215 1763 249
rect 1797 215 1809 249
rect 1751 209 1809 215
rect 1857 249 1915 255
rect 1857 215 1869 249
rect 1903 215 1915 249
rect 1857 209 1915 215
rect 1993 249 2051 255
rect 1993 215 2005 249
rect 2039 215 2051 249
rect 1993 209 2051 215
rect 730 138 758 209
rect 1018 138 1046 209
rect 730 110 1046 138
rect 1430 138 1458 209
rect 1766 138 1794 209
rect 1430 110 1794 138
rect 0 17 2392 48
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
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2392 17
rect 0 -48 2392 -17
<< labels >>
flabel metal1 1940 428 2060 456 0 FreeSans 320 0 0 0 fire
port 8 nsew signal output
flabel metal1 287 214 357 262 0 FreeSans 320 0 0 0 pred
port 2 nsew signal input
flabel metal1 655 214 725 262 0 FreeSans 320 0 0 0 succ
port 3 nsew signal input
flabel metal1 1391 214 1461 262 0 FreeSans 320 0 0 0 mc_n
port 1 nsew signal input
flabel metal1 471 214 541 262 0 FreeSans 320 0 0 0 pred_n
port 9 nsew signal output
flabel metal1 0 -48 2392 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 496 2392 592 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2392 544
string generator cells/gasp_and/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 2392 544
string MASKHINTS_NSDM 0 -38 2392 203
string MASKHINTS_PSDM 0 271 2392 582
<< end >>
