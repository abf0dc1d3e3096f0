magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -999 2126 1842
rect -1260 -1308 2088 -999
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 -17 828 203
<< nmos >>
rect 105 47 135 131
rect 201 47 231 131
rect 295 47 329 131
<< pmoshvt >>
rect 105 413 135 497
rect 201 329 231 497
rect 433 329 463 497
rect 529 329 559 497
rect 625 329 655 497
<< ndiff >>
rect 27 119 105 131
rect 27 85 35 119
rect 69 85 105 119
rect 27 47 105 85
rect 135 119 201 131
rect 135 85 151 119
rect 185 85 201 119
rect 135 47 201 85
rect 231 47 295 131
rect 329 119 405 131
rect 329 85 363 119
rect 397 85 405 119
rect 329 47 405 85
<< pdiff >>
rect 27 459 105 497
rect 27 425 35 459
rect 69 425 105 459
rect 27 413 105 425
rect 135 459 201 497
rect 135 425 151 459
rect 185 425 201 459
rect 135 413 201 425
rect 150 329 201 413
rect 231 443 289 497
rect 231 409 247 443
rect 281 409 289 443
rect 231 375 289 409
rect 231 341 247 375
rect 281 341 289 375
rect 231 329 289 341
rect 355 443 433 497
rect 355 409 363 443
rect 397 409 433 443
rect 355 375 433 409
rect 355 341 363 375
rect 397 341 433 375
rect 355 329 433 341
rect 463 443 529 497
rect 463 409 479 443
rect 513 409 529 443
rect 463 375 529 409
rect 463 341 479 375
rect 513 341 529 375
rect 463 329 529 341
rect 559 443 625 497
rect 559 409 575 443
rect 609 409 625 443
rect 559 375 625 409
rect 559 341 575 375
rect 609 341 625 375
rect 559 329 625 341
rect 655 443 713 497
rect 655 409 671 443
rect 705 409 713 443
rect 655 375 713 409
rect 655 341 671 375
rect 705 341 713 375
rect 655 329 713 341
<< ndiffc >>
rect 35 85 69 119
rect 151 85 185 119
rect 363 85 397 119
<< pdiffc >>
rect 35 425 69 459
rect 151 425 185 459
rect 247 409 281 443
rect 247 341 281 375
rect 363 409 397 443
rect 363 341 397 375
rect 479 409 513 443
rect 479 341 513 375
rect 575 409 609 443
rect 575 341 609 375
rect 671 409 705 443
rect 671 341 705 375
<< poly >>
rect 105 497 135 523
rect 201 497 231 523
rect 433 497 463 523
rect 529 497 559 523
rect 625 497 655 523
rect 105 265 135 413
rect 201 265 231 329
rect 433 265 463 329
rect 529 265 559 329
rect 625 265 655 329
rect 93 249 147 265
rect 93 215 103 249
rect 137 215 147 249
rect 93 199 147 215
rect 189 249 243 265
rect 189 215 199 249
rect 233 215 243 249
rect 189 199 243 215
rect 285 249 339 265
rect 285 215 295 249
rect 329 215 339 249
rect 285 199 339 215
rect 421 249 475 265
rect 421 215 431 249
rect 465 215 475 249
rect 421 199 475 215
rect 517 249 571 265
rect 517 215 527 249
rect 561 215 571 249
rect 517 199 571 215
rect 613 249 667 265
rect 613 215 623 249
rect 657 215 667 249
rect 613 199 667 215
rect 105 131 135 199
rect 201 131 231 199
rect 295 131 329 199
rect 105 21 135 47
rect 201 21 231 47
rect 295 21 329 47
<< polycont >>
rect 103 215 137 249
rect 199 215 233 249
rect 295 215 329 249
rect 431 215 465 249
rect 527 215 561 249
rect 623 215 657 249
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
rect 799 527 828 561
rect 35 459 69 475
rect 35 141 69 425
rect 151 459 185 527
rect 151 409 185 425
rect 247 443 281 459
rect 247 391 281 409
rect 247 325 281 341
rect 363 443 397 459
rect 363 391 397 409
rect 103 249 137 265
rect 103 199 137 215
rect 199 249 233 265
rect 199 199 233 215
rect 295 249 329 265
rect 295 199 329 215
rect 35 69 69 85
rect 151 119 185 135
rect 151 17 185 85
rect 363 119 397 341
rect 479 443 513 527
rect 479 375 513 409
rect 479 325 513 341
rect 575 443 609 459
rect 575 391 609 409
rect 575 325 609 341
rect 671 443 705 527
rect 671 375 705 409
rect 671 325 705 341
rect 431 249 465 265
rect 527 249 561 265
rect 623 249 657 265
rect 465 215 527 249
rect 561 215 623 249
rect 431 199 465 215
rect 527 199 561 215
rect 623 199 657 215
rect 363 69 397 85
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 247 375 281 391
rect 247 357 281 375
rect 363 375 397 391
rect 363 357 397 375
rect 103 215 137 249
rect 199 215 233 249
rect 295 215 329 249
rect 35 119 69 141
rect 35 107 69 119
rect 575 375 609 391
rect 575 357 609 375
rect 431 215 465 249
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 60 428 180 456
rect 106 255 134 428
rect 235 391 293 397
rect 235 388 247 391
rect 170 360 247 388
rect 235 357 247 360
rect 281 388 293 391
rect 351 391 409 397
rect 351 388 363 391
rect 281 360 363 388
rect 281 357 293 360
rect 235 351 293 357
rect 351 357 363 360
rect 397 388 409 391
rect 563 391 621 397
rect 563 388 575 391
rect 397 360 575 388
rect 397 357 409 360
rect 351 351 409 357
rect 563 357 575 360
rect 609 357 621 391
rect 563 351 621 357
rect 202 292 462 320
rect 202 255 230 292
rect 434 255 462 292
rect 91 249 149 255
rect 91 215 103 249
rect 137 215 149 249
rect 91 209 149 215
rect 187 249 245 255
rect 187 215 199 249
rect 233 215 245 249
rect 187 209 245 215
rect 283 249 341 255
rect 283 215 295 249
rect 329 215 341 249
rect 283 209 341 215
rect 419 249 477 255
rect 419 215 431 249
rect 465 215 477 249
rect 419 209 477 215
rect 23 141 81 147
rect 23 107 35 141
rect 69 138 81 141
rect 202 138 230 209
rect 69 110 230 138
rect 308 110 336 209
rect 69 107 81 110
rect 23 101 81 107
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel metal1 170 360 290 388 0 FreeSans 320 0 0 0 succ
port 7 nsew signal bidirectional
flabel metal1 60 428 180 456 0 FreeSans 320 0 0 0 fire
port 1 nsew signal input
flabel metal1 308 110 336 230 0 FreeSans 320 0 0 0 succ_n
port 2 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 496 828 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 544
string generator cells/gasp_succ_drv/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
<< end >>
