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
rect 103 47 137 147
rect 202 47 232 131
rect 296 47 330 131
<< pmoshvt >>
rect 105 413 135 497
rect 202 297 232 497
rect 434 297 464 497
rect 530 297 560 497
rect 626 297 656 497
<< ndiff >>
rect 27 135 103 147
rect 27 101 35 135
rect 69 101 103 135
rect 27 47 103 101
rect 137 131 187 147
rect 137 119 202 131
rect 137 85 151 119
rect 185 85 202 119
rect 137 47 202 85
rect 232 47 296 131
rect 330 119 406 131
rect 330 85 364 119
rect 398 85 406 119
rect 330 47 406 85
<< pdiff >>
rect 27 459 105 497
rect 27 425 35 459
rect 69 425 105 459
rect 27 413 105 425
rect 135 459 202 497
rect 135 425 151 459
rect 185 425 202 459
rect 135 413 202 425
rect 152 297 202 413
rect 232 417 290 497
rect 232 383 248 417
rect 282 383 290 417
rect 232 349 290 383
rect 232 315 248 349
rect 282 315 290 349
rect 232 297 290 315
rect 356 411 434 497
rect 356 377 364 411
rect 398 377 434 411
rect 356 343 434 377
rect 356 309 364 343
rect 398 309 434 343
rect 356 297 434 309
rect 464 417 530 497
rect 464 383 480 417
rect 514 383 530 417
rect 464 349 530 383
rect 464 315 480 349
rect 514 315 530 349
rect 464 297 530 315
rect 560 417 626 497
rect 560 383 576 417
rect 610 383 626 417
rect 560 349 626 383
rect 560 315 576 349
rect 610 315 626 349
rect 560 297 626 315
rect 656 417 714 497
rect 656 383 672 417
rect 706 383 714 417
rect 656 349 714 383
rect 656 315 672 349
rect 706 315 714 349
rect 656 297 714 315
<< ndiffc >>
rect 35 101 69 135
rect 151 85 185 119
rect 364 85 398 119
<< pdiffc >>
rect 35 425 69 459
rect 151 425 185 459
rect 248 383 282 417
rect 248 315 282 349
rect 364 377 398 411
rect 364 309 398 343
rect 480 383 514 417
rect 480 315 514 349
rect 576 383 610 417
rect 576 315 610 349
rect 672 383 706 417
rect 672 315 706 349
<< poly >>
rect 105 497 135 523
rect 202 497 232 523
rect 434 497 464 523
rect 530 497 560 523
rect 626 497 656 523
rect 105 398 135 413
rect 103 265 137 398
rect 202 265 232 297
rect 434 265 464 297
rect 530 265 560 297
rect 626 265 656 297
rect 93 249 147 265
rect 93 215 103 249
rect 137 215 147 249
rect 93 199 147 215
rect 190 249 244 265
rect 190 215 200 249
rect 234 215 244 249
rect 190 199 244 215
rect 286 249 340 265
rect 286 215 296 249
rect 330 215 340 249
rect 286 199 340 215
rect 422 249 476 265
rect 422 215 432 249
rect 466 215 476 249
rect 422 199 476 215
rect 518 249 572 265
rect 518 215 528 249
rect 562 215 572 249
rect 518 199 572 215
rect 614 249 668 265
rect 614 215 624 249
rect 658 215 668 249
rect 614 199 668 215
rect 103 147 137 199
rect 202 131 232 199
rect 296 131 330 199
rect 103 21 137 47
rect 202 21 232 47
rect 296 21 330 47
<< polycont >>
rect 103 215 137 249
rect 200 215 234 249
rect 296 215 330 249
rect 432 215 466 249
rect 528 215 562 249
rect 624 215 658 249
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
rect 248 417 282 433
rect 248 349 282 357
rect 248 299 282 315
rect 364 411 398 427
rect 364 343 398 357
rect 103 249 137 265
rect 103 199 137 215
rect 200 249 234 265
rect 200 199 234 215
rect 296 249 330 265
rect 296 199 330 215
rect 35 85 69 101
rect 151 119 185 135
rect 151 17 185 85
rect 364 119 398 309
rect 480 417 514 527
rect 480 349 514 383
rect 480 299 514 315
rect 576 417 610 433
rect 576 349 610 357
rect 576 299 610 315
rect 672 417 706 527
rect 672 349 706 383
rect 672 299 706 315
rect 432 249 466 265
rect 528 249 562 265
rect 624 249 658 265
rect 466 215 528 249
rect 562 215 624 249
rect 432 199 466 215
rect 528 199 562 215
rect 624 199 658 215
rect 364 69 398 85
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
rect 248 383 282 391
rect 248 357 282 383
rect 364 377 398 391
rect 364 357 398 377
rect 103 215 137 249
rect 200 215 234 249
rect 296 215 330 249
rect 35 135 69 141
rect 35 107 69 135
rect 576 383 610 391
rect 576 357 610 383
rect 432 215 466 249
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
rect 236 391 294 397
rect 236 388 248 391
rect 170 360 248 388
rect 236 357 248 360
rect 282 388 294 391
rect 352 391 410 397
rect 352 388 364 391
rect 282 360 364 388
rect 282 357 294 360
rect 236 351 294 357
rect 352 357 364 360
rect 398 388 410 391
rect 564 391 622 397
rect 564 388 576 391
rect 398 360 576 388
rect 398 357 410 360
rect 352 351 410 357
rect 564 357 576 360
rect 610 357 622 391
rect 564 351 622 357
rect 203 292 463 320
rect 203 255 231 292
rect 435 255 463 292
rect 91 249 149 255
rect 91 215 103 249
rect 137 215 149 249
rect 91 209 149 215
rect 188 249 246 255
rect 188 215 200 249
rect 234 215 246 249
rect 188 209 246 215
rect 284 249 342 255
rect 284 215 296 249
rect 330 215 342 249
rect 284 209 342 215
rect 420 249 478 255
rect 420 215 432 249
rect 466 215 478 249
rect 420 209 478 215
rect 23 141 81 147
rect 23 107 35 141
rect 69 138 81 141
rect 203 138 231 209
rect 69 110 231 138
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
