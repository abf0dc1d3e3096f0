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
rect 104 47 138 131
rect 380 47 414 131
rect 520 47 550 131
<< pmoshvt >>
rect 96 413 146 497
rect 234 413 284 497
rect 372 413 422 497
rect 510 413 560 497
<< ndiff >>
rect 27 119 104 131
rect 27 85 35 119
rect 69 85 104 119
rect 27 47 104 85
rect 138 119 215 131
rect 138 85 173 119
rect 207 85 215 119
rect 138 47 215 85
rect 303 119 380 131
rect 303 85 311 119
rect 345 85 380 119
rect 303 47 380 85
rect 414 119 520 131
rect 414 85 449 119
rect 483 85 520 119
rect 414 47 520 85
rect 550 119 629 131
rect 550 85 587 119
rect 621 85 629 119
rect 550 47 629 85
<< pdiff >>
rect 27 459 96 497
rect 27 425 35 459
rect 69 425 96 459
rect 27 413 96 425
rect 146 459 234 497
rect 146 425 173 459
rect 207 425 234 459
rect 146 413 234 425
rect 284 413 372 497
rect 422 413 510 497
rect 560 459 629 497
rect 560 425 587 459
rect 621 425 629 459
rect 560 413 629 425
<< ndiffc >>
rect 35 85 69 119
rect 173 85 207 119
rect 311 85 345 119
rect 449 85 483 119
rect 587 85 621 119
<< pdiffc >>
rect 35 425 69 459
rect 173 425 207 459
rect 587 425 621 459
<< poly >>
rect 96 497 146 523
rect 234 497 284 523
rect 372 497 422 523
rect 510 497 560 523
rect 96 387 146 413
rect 234 387 284 413
rect 372 387 422 413
rect 510 387 560 413
rect 104 327 138 387
rect 94 311 148 327
rect 94 277 104 311
rect 138 277 148 311
rect 94 261 148 277
rect 104 131 138 261
rect 244 219 274 387
rect 380 219 414 387
rect 520 219 550 387
rect 232 203 286 219
rect 232 169 242 203
rect 276 169 286 203
rect 232 153 286 169
rect 370 203 424 219
rect 370 169 380 203
rect 414 169 424 203
rect 370 153 424 169
rect 508 203 562 219
rect 508 169 518 203
rect 552 169 562 203
rect 508 153 562 169
rect 380 131 414 153
rect 520 131 550 153
rect 104 21 138 47
rect 380 21 414 47
rect 520 21 550 47
<< polycont >>
rect 104 277 138 311
rect 242 169 276 203
rect 380 169 414 203
rect 518 169 552 203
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
rect 35 459 69 475
rect 35 203 69 425
rect 173 459 207 527
rect 173 409 207 425
rect 587 459 621 475
rect 104 311 138 327
rect 587 311 621 425
rect 138 277 311 311
rect 345 277 621 311
rect 104 261 138 277
rect 242 203 276 219
rect 35 169 242 203
rect 35 119 69 169
rect 242 153 276 169
rect 380 203 414 219
rect 380 153 414 169
rect 35 69 69 85
rect 173 119 207 135
rect 173 17 207 85
rect 311 119 345 135
rect 311 17 345 85
rect 449 119 483 277
rect 518 203 552 219
rect 518 153 552 169
rect 449 69 483 85
rect 587 119 621 135
rect 587 17 621 85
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
rect 311 277 345 311
rect 380 169 414 203
rect 518 169 552 203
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
rect 475 428 595 456
rect 262 311 382 320
rect 262 292 311 311
rect 299 277 311 292
rect 345 292 382 311
rect 345 277 357 292
rect 299 271 357 277
rect 521 215 549 428
rect 368 203 426 209
rect 368 184 380 203
rect 354 169 380 184
rect 414 184 426 203
rect 512 203 558 215
rect 414 169 474 184
rect 354 156 474 169
rect 512 169 518 203
rect 552 169 558 203
rect 512 157 558 169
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
flabel metal1 262 292 382 320 0 FreeSans 320 0 0 0 pred
port 7 nsew signal bidirectional
flabel metal1 475 428 595 456 0 FreeSans 320 0 0 0 fire
port 1 nsew signal input
flabel metal1 354 156 474 184 0 FreeSans 320 0 0 0 mc
port 2 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 496 736 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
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
