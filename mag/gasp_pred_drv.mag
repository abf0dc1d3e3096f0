magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 203
<< nmos >>
rect 83 47 117 131
rect 179 47 213 131
rect 315 47 349 131
rect 411 47 445 131
<< pmoshvt >>
rect 317 413 347 497
rect 413 413 443 497
rect 504 413 574 497
<< ndiff >>
rect 27 119 83 131
rect 27 85 35 119
rect 69 85 83 119
rect 27 47 83 85
rect 117 119 179 131
rect 117 85 131 119
rect 165 85 179 119
rect 117 47 179 85
rect 213 119 315 131
rect 213 85 247 119
rect 281 85 315 119
rect 213 47 315 85
rect 349 119 411 131
rect 349 85 363 119
rect 397 85 411 119
rect 349 47 411 85
rect 445 119 501 131
rect 445 85 459 119
rect 493 85 501 119
rect 445 47 501 85
<< pdiff >>
rect 239 459 317 497
rect 239 425 247 459
rect 281 425 317 459
rect 239 413 317 425
rect 347 413 413 497
rect 443 413 504 497
rect 574 459 627 497
rect 574 425 585 459
rect 619 425 627 459
rect 574 413 627 425
<< ndiffc >>
rect 35 85 69 119
rect 131 85 165 119
rect 247 85 281 119
rect 363 85 397 119
rect 459 85 493 119
<< pdiffc >>
rect 247 425 281 459
rect 585 425 619 459
<< poly >>
rect 317 497 347 523
rect 413 497 443 523
rect 504 497 574 523
rect 317 398 347 413
rect 413 398 443 413
rect 315 265 349 398
rect 411 265 445 398
rect 73 249 127 265
rect 73 215 83 249
rect 117 215 127 249
rect 73 199 127 215
rect 169 249 223 265
rect 169 215 179 249
rect 213 215 223 249
rect 169 199 223 215
rect 305 249 359 265
rect 305 215 315 249
rect 349 215 359 249
rect 305 199 359 215
rect 401 249 455 265
rect 401 215 411 249
rect 445 215 455 249
rect 504 249 574 413
rect 504 232 522 249
rect 401 199 455 215
rect 512 215 522 232
rect 556 232 574 249
rect 556 215 566 232
rect 512 199 566 215
rect 83 131 117 199
rect 179 131 213 199
rect 315 131 349 199
rect 411 131 445 199
rect 83 21 117 47
rect 179 21 213 47
rect 315 21 349 47
rect 411 21 445 47
<< polycont >>
rect 83 215 117 249
rect 179 215 213 249
rect 315 215 349 249
rect 411 215 445 249
rect 522 215 556 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 247 459 281 475
rect 83 249 117 265
rect 83 199 117 215
rect 179 249 213 265
rect 179 199 213 215
rect 247 141 281 425
rect 585 459 619 527
rect 585 409 619 425
rect 315 249 349 265
rect 315 199 349 215
rect 411 249 445 265
rect 411 199 445 215
rect 522 249 556 265
rect 522 199 556 215
rect 35 69 69 85
rect 131 119 165 135
rect 131 17 165 85
rect 247 69 281 85
rect 363 119 397 135
rect 363 17 397 85
rect 459 69 493 85
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 83 215 117 249
rect 179 215 213 249
rect 315 215 349 249
rect 411 215 445 249
rect 522 215 556 249
rect 35 119 69 141
rect 35 107 69 119
rect 247 119 281 141
rect 247 107 281 119
rect 459 119 493 141
rect 459 107 493 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 86 428 392 456
rect 86 255 114 428
rect 182 255 210 428
rect 318 255 346 428
rect 400 255 428 366
rect 492 255 520 366
rect 71 249 129 255
rect 71 215 83 249
rect 117 215 129 249
rect 71 209 129 215
rect 167 249 225 255
rect 167 215 179 249
rect 213 215 225 249
rect 167 209 225 215
rect 303 249 361 255
rect 303 215 315 249
rect 349 215 361 249
rect 303 209 361 215
rect 399 249 457 255
rect 399 215 411 249
rect 445 215 457 249
rect 492 249 568 255
rect 492 218 522 249
rect 399 209 457 215
rect 510 215 522 218
rect 556 215 568 249
rect 510 209 568 215
rect 23 141 81 147
rect 23 107 35 141
rect 69 138 81 141
rect 235 141 293 147
rect 235 138 247 141
rect 69 110 247 138
rect 69 107 81 110
rect 23 101 81 107
rect 235 107 247 110
rect 281 138 293 141
rect 447 141 505 147
rect 447 138 459 141
rect 281 110 459 138
rect 281 107 394 110
rect 235 101 394 107
rect 447 107 459 110
rect 493 107 505 141
rect 447 101 505 107
rect 262 88 394 101
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel metal1 262 88 382 116 0 FreeSans 320 0 0 0 pred
port 8 nsew signal bidirectional
flabel metal1 272 428 392 456 0 FreeSans 320 0 0 0 fire
port 1 nsew signal input
flabel metal1 400 246 428 366 0 FreeSans 320 0 0 0 mc
port 2 nsew signal input
flabel metal1 492 246 520 366 0 FreeSans 320 0 0 0 pred_n
port 3 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 496 736 592 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string generator cells/gasp_pred_drv/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
<< end >>
