magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 203
<< nmos >>
rect 106 47 136 131
rect 242 47 276 131
rect 380 47 414 131
rect 760 47 794 131
<< pmoshvt >>
rect 106 375 136 497
rect 244 371 274 497
rect 382 371 412 497
rect 520 371 550 497
rect 752 413 802 497
<< ndiff >>
rect 27 119 106 131
rect 27 85 35 119
rect 69 85 106 119
rect 27 47 106 85
rect 136 119 242 131
rect 136 85 173 119
rect 207 85 242 119
rect 136 47 242 85
rect 276 47 380 131
rect 414 119 491 131
rect 414 85 449 119
rect 483 85 491 119
rect 414 47 491 85
rect 683 119 760 131
rect 683 85 691 119
rect 725 85 760 119
rect 683 47 760 85
rect 794 119 871 131
rect 794 85 829 119
rect 863 85 871 119
rect 794 47 871 85
<< pdiff >>
rect 27 421 106 497
rect 27 387 35 421
rect 69 387 106 421
rect 27 375 106 387
rect 136 417 244 497
rect 136 383 173 417
rect 207 383 244 417
rect 136 375 244 383
rect 165 371 244 375
rect 274 417 382 497
rect 274 383 311 417
rect 345 383 382 417
rect 274 371 382 383
rect 412 417 520 497
rect 412 383 449 417
rect 483 383 520 417
rect 412 371 520 383
rect 550 417 629 497
rect 550 383 587 417
rect 621 383 629 417
rect 683 459 752 497
rect 683 425 691 459
rect 725 425 752 459
rect 683 413 752 425
rect 802 459 871 497
rect 802 425 829 459
rect 863 425 871 459
rect 802 413 871 425
rect 550 371 629 383
<< ndiffc >>
rect 35 85 69 119
rect 173 85 207 119
rect 449 85 483 119
rect 691 85 725 119
rect 829 85 863 119
<< pdiffc >>
rect 35 387 69 421
rect 173 383 207 417
rect 311 383 345 417
rect 449 383 483 417
rect 587 383 621 417
rect 691 425 725 459
rect 829 425 863 459
<< poly >>
rect 106 497 136 523
rect 244 497 274 523
rect 382 497 412 523
rect 520 497 550 523
rect 752 497 802 523
rect 106 327 136 375
rect 752 387 802 413
rect 94 311 148 327
rect 94 277 104 311
rect 138 277 148 311
rect 94 261 148 277
rect 106 131 136 261
rect 244 219 274 371
rect 382 327 412 371
rect 520 327 550 371
rect 760 327 794 387
rect 370 311 424 327
rect 370 277 380 311
rect 414 277 424 311
rect 370 261 424 277
rect 508 311 562 327
rect 508 277 518 311
rect 552 277 562 311
rect 508 261 562 277
rect 750 311 804 327
rect 750 277 760 311
rect 794 277 804 311
rect 750 261 804 277
rect 232 203 286 219
rect 232 169 242 203
rect 276 169 286 203
rect 232 153 286 169
rect 370 203 424 219
rect 370 169 380 203
rect 414 169 424 203
rect 370 153 424 169
rect 242 131 276 153
rect 380 131 414 153
rect 760 131 794 261
rect 106 21 136 47
rect 242 21 276 47
rect 380 21 414 47
rect 760 21 794 47
<< polycont >>
rect 104 277 138 311
rect 380 277 414 311
rect 518 277 552 311
rect 760 277 794 311
rect 242 169 276 203
rect 380 169 414 203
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
rect 891 527 920 561
rect 35 421 69 453
rect 35 203 69 387
rect 173 417 207 527
rect 173 367 207 383
rect 311 417 345 451
rect 449 417 483 527
rect 691 459 725 475
rect 449 367 483 383
rect 587 417 621 451
rect 104 311 138 327
rect 104 261 138 277
rect 380 311 414 327
rect 518 311 552 327
rect 414 277 518 311
rect 380 261 414 277
rect 518 261 552 277
rect 242 203 276 219
rect 35 169 242 203
rect 35 119 69 169
rect 242 153 276 169
rect 380 203 414 219
rect 691 203 725 425
rect 829 459 863 527
rect 829 409 863 425
rect 760 311 794 327
rect 760 261 794 277
rect 414 169 725 203
rect 380 153 414 169
rect 35 69 69 85
rect 173 119 207 135
rect 173 17 207 85
rect 449 127 483 135
rect 449 69 483 85
rect 691 119 725 169
rect 691 69 725 85
rect 829 119 863 135
rect 829 17 863 85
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
rect 891 -17 920 17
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
rect 311 383 345 391
rect 311 357 345 383
rect 587 383 621 391
rect 587 357 621 383
rect 104 277 138 311
rect 380 277 414 311
rect 242 169 276 203
rect 760 277 794 311
rect 449 119 483 127
rect 449 93 483 119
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 61 428 181 456
rect 107 323 135 428
rect 299 391 357 397
rect 299 357 311 391
rect 345 388 357 391
rect 575 391 633 397
rect 575 388 587 391
rect 345 360 587 388
rect 345 357 357 360
rect 299 351 357 357
rect 98 311 144 323
rect 98 277 104 311
rect 138 277 144 311
rect 374 311 420 323
rect 374 308 380 311
rect 98 265 144 277
rect 245 280 380 308
rect 245 215 273 280
rect 374 277 380 280
rect 414 277 420 311
rect 374 265 420 277
rect 236 203 282 215
rect 236 169 242 203
rect 276 169 282 203
rect 236 157 282 169
rect 452 139 480 360
rect 575 357 587 360
rect 621 388 633 391
rect 621 360 791 388
rect 621 357 633 360
rect 575 351 633 357
rect 763 323 791 360
rect 754 311 800 323
rect 754 277 760 311
rect 794 277 800 311
rect 754 265 800 277
rect 443 127 489 139
rect 443 93 449 127
rect 483 93 489 127
rect 443 81 489 93
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel metal1 61 428 181 456 0 FreeSans 320 0 0 0 fire
port 1 nsew signal input
flabel metal1 538 360 658 388 0 FreeSans 320 0 0 0 succ
port 6 nsew signal bidirectional
flabel metal1 0 -48 920 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 496 920 592 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 544
string generator cells/gasp_succ_drv/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
<< end >>
