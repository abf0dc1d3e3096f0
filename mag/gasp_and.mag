magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2364 1852
rect -1298 -999 2402 1842
rect -1260 -1308 2364 -999
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 -17 1104 203
<< nmos >>
rect 106 47 136 131
rect 242 47 276 131
rect 382 47 412 131
rect 520 47 550 131
rect 762 47 792 131
rect 900 47 930 131
<< pmoshvt >>
rect 106 413 136 497
rect 244 359 274 497
rect 382 359 412 497
rect 520 359 550 497
rect 762 413 792 497
rect 900 359 930 497
<< ndiff >>
rect 27 119 106 131
rect 27 85 35 119
rect 69 85 106 119
rect 27 47 106 85
rect 136 119 242 131
rect 136 85 173 119
rect 207 85 242 119
rect 136 47 242 85
rect 276 119 382 131
rect 276 85 311 119
rect 345 85 382 119
rect 276 47 382 85
rect 412 119 520 131
rect 412 85 449 119
rect 483 85 520 119
rect 412 47 520 85
rect 550 119 629 131
rect 550 85 587 119
rect 621 85 629 119
rect 550 47 629 85
rect 683 119 762 131
rect 683 85 691 119
rect 725 85 762 119
rect 683 47 762 85
rect 792 119 900 131
rect 792 85 829 119
rect 863 85 900 119
rect 792 47 900 85
rect 930 119 1009 131
rect 930 85 967 119
rect 1001 85 1009 119
rect 930 47 1009 85
<< pdiff >>
rect 27 459 106 497
rect 27 425 35 459
rect 69 425 106 459
rect 27 413 106 425
rect 136 413 244 497
rect 165 405 244 413
rect 165 371 173 405
rect 207 371 244 405
rect 165 359 244 371
rect 274 359 382 497
rect 412 359 520 497
rect 550 405 629 497
rect 683 459 762 497
rect 683 425 691 459
rect 725 425 762 459
rect 683 413 762 425
rect 792 413 900 497
rect 550 371 587 405
rect 621 371 629 405
rect 550 359 629 371
rect 821 405 900 413
rect 821 371 829 405
rect 863 371 900 405
rect 821 359 900 371
rect 930 405 1009 497
rect 930 371 967 405
rect 1001 371 1009 405
rect 930 359 1009 371
<< ndiffc >>
rect 35 85 69 119
rect 173 85 207 119
rect 311 85 345 119
rect 449 85 483 119
rect 587 85 621 119
rect 691 85 725 119
rect 829 85 863 119
rect 967 85 1001 119
<< pdiffc >>
rect 35 425 69 459
rect 173 371 207 405
rect 691 425 725 459
rect 587 371 621 405
rect 829 371 863 405
rect 967 371 1001 405
<< poly >>
rect 106 497 136 523
rect 244 497 274 523
rect 382 497 412 523
rect 520 497 550 523
rect 762 497 792 523
rect 900 497 930 523
rect 106 327 136 413
rect 244 327 274 359
rect 382 327 412 359
rect 94 311 148 327
rect 94 277 104 311
rect 138 277 148 311
rect 94 261 148 277
rect 232 311 286 327
rect 232 277 242 311
rect 276 277 286 311
rect 232 261 286 277
rect 370 311 424 327
rect 370 277 380 311
rect 414 277 424 311
rect 370 261 424 277
rect 106 131 136 261
rect 244 157 274 261
rect 242 131 276 157
rect 382 131 412 261
rect 520 219 550 359
rect 762 219 792 413
rect 900 327 930 359
rect 888 311 942 327
rect 888 277 898 311
rect 932 277 942 311
rect 888 261 942 277
rect 508 203 562 219
rect 508 169 518 203
rect 552 169 562 203
rect 508 153 562 169
rect 750 203 804 219
rect 750 169 760 203
rect 794 169 804 203
rect 750 153 804 169
rect 520 131 550 153
rect 762 131 792 153
rect 900 131 930 261
rect 106 21 136 47
rect 242 21 276 47
rect 382 21 412 47
rect 520 21 550 47
rect 762 21 792 47
rect 900 21 930 47
<< polycont >>
rect 104 277 138 311
rect 242 277 276 311
rect 380 277 414 311
rect 898 277 932 311
rect 518 169 552 203
rect 760 169 794 203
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
rect 1075 527 1104 561
rect 35 459 69 475
rect 35 203 69 425
rect 173 405 207 527
rect 691 459 725 475
rect 587 405 621 445
rect 173 355 207 371
rect 104 323 138 327
rect 104 261 138 277
rect 242 311 276 357
rect 242 261 276 277
rect 380 323 414 327
rect 380 261 414 277
rect 518 203 552 219
rect 35 169 518 203
rect 35 119 69 169
rect 518 153 552 169
rect 35 69 69 85
rect 173 119 207 135
rect 173 17 207 85
rect 311 127 345 135
rect 311 69 345 85
rect 449 119 483 135
rect 449 17 483 85
rect 587 127 621 371
rect 587 69 621 85
rect 691 311 725 425
rect 829 405 863 527
rect 829 355 863 371
rect 967 405 1001 425
rect 898 311 932 327
rect 691 277 898 311
rect 691 119 725 277
rect 898 261 932 277
rect 760 203 794 219
rect 760 153 794 169
rect 691 69 725 85
rect 829 119 863 135
rect 829 17 863 85
rect 967 119 1001 371
rect 967 69 1001 85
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
rect 1075 -17 1104 17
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
rect 242 357 276 391
rect 104 311 138 323
rect 104 289 138 311
rect 380 311 414 323
rect 380 289 414 311
rect 311 119 345 127
rect 311 93 345 119
rect 587 119 621 127
rect 587 93 621 119
rect 967 425 1001 459
rect 760 169 794 203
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
<< metal1 >>
rect 0 561 1104 592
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
rect 1075 527 1104 561
rect 0 496 1104 527
rect 955 459 1013 465
rect 955 456 967 459
rect 924 428 967 456
rect 955 425 967 428
rect 1001 456 1013 459
rect 1001 428 1044 456
rect 1001 425 1013 428
rect 955 419 1013 425
rect 230 391 288 397
rect 230 388 242 391
rect 170 360 242 388
rect 230 357 242 360
rect 276 388 288 391
rect 276 360 290 388
rect 276 357 288 360
rect 230 351 288 357
rect 92 323 150 329
rect 92 320 104 323
rect 78 292 104 320
rect 92 289 104 292
rect 138 320 150 323
rect 368 323 426 329
rect 368 320 380 323
rect 138 292 198 320
rect 354 292 380 320
rect 138 289 150 292
rect 92 283 150 289
rect 368 289 380 292
rect 414 320 426 323
rect 414 292 474 320
rect 414 289 426 292
rect 368 283 426 289
rect 754 203 800 215
rect 754 169 760 203
rect 794 169 800 203
rect 754 157 800 169
rect 299 127 357 133
rect 299 93 311 127
rect 345 124 357 127
rect 575 127 633 133
rect 575 124 587 127
rect 345 96 587 124
rect 345 93 357 96
rect 299 87 357 93
rect 575 93 587 96
rect 621 124 633 127
rect 763 124 791 157
rect 621 96 791 124
rect 621 93 633 96
rect 575 87 633 93
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel metal1 78 292 198 320 0 FreeSans 320 0 0 0 pred
port 2 nsew signal input
flabel metal1 170 360 290 388 0 FreeSans 320 0 0 0 mc
port 1 nsew signal input
flabel metal1 354 292 474 320 0 FreeSans 320 0 0 0 succ
port 3 nsew signal input
flabel metal1 924 428 1044 456 0 FreeSans 320 0 0 0 fire
port 8 nsew signal output
flabel metal1 0 -48 1104 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 496 1104 592 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 544
string generator cells/gasp_and/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
<< end >>
