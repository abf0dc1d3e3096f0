magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1904 1852
rect -1298 -999 1942 1842
rect -1260 -1308 1904 -999
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 203
<< nmos >>
rect 85 47 115 147
rect 221 47 251 147
rect 316 47 350 131
<< pmoshvt >>
rect 221 413 251 497
rect 318 413 348 497
rect 409 413 479 497
<< ndiff >>
rect 27 135 85 147
rect 27 101 35 135
rect 69 101 85 135
rect 27 47 85 101
rect 115 135 221 147
rect 115 101 151 135
rect 185 101 221 135
rect 115 47 221 101
rect 251 131 301 147
rect 251 119 316 131
rect 251 85 267 119
rect 301 85 316 119
rect 251 47 316 85
rect 350 119 406 131
rect 350 85 364 119
rect 398 85 406 119
rect 350 47 406 85
<< pdiff >>
rect 143 459 221 497
rect 143 425 151 459
rect 185 425 221 459
rect 143 413 221 425
rect 251 413 318 497
rect 348 413 409 497
rect 479 459 532 497
rect 479 425 490 459
rect 524 425 532 459
rect 479 413 532 425
<< ndiffc >>
rect 35 101 69 135
rect 151 101 185 135
rect 267 85 301 119
rect 364 85 398 119
<< pdiffc >>
rect 151 425 185 459
rect 490 425 524 459
<< poly >>
rect 221 497 251 523
rect 318 497 348 523
rect 409 497 479 523
rect 221 265 251 413
rect 318 398 348 413
rect 316 265 350 398
rect 73 249 127 265
rect 73 215 83 249
rect 117 215 127 249
rect 73 199 127 215
rect 209 249 263 265
rect 209 215 219 249
rect 253 215 263 249
rect 209 199 263 215
rect 306 249 360 265
rect 306 215 316 249
rect 350 215 360 249
rect 409 249 479 413
rect 409 232 427 249
rect 306 199 360 215
rect 417 215 427 232
rect 461 232 479 249
rect 461 215 471 232
rect 417 199 471 215
rect 85 147 115 199
rect 221 147 251 199
rect 316 131 350 199
rect 85 21 115 47
rect 221 21 251 47
rect 316 21 350 47
<< polycont >>
rect 83 215 117 249
rect 219 215 253 249
rect 316 215 350 249
rect 427 215 461 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 151 459 185 475
rect 83 249 117 265
rect 83 199 117 215
rect 35 135 69 151
rect 35 17 69 101
rect 151 141 185 425
rect 490 459 524 527
rect 490 409 524 425
rect 219 249 253 265
rect 219 199 253 215
rect 316 249 350 265
rect 316 199 350 215
rect 427 249 461 265
rect 427 199 461 215
rect 151 85 185 101
rect 267 119 301 135
rect 267 17 301 85
rect 364 69 398 85
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 83 215 117 249
rect 219 215 253 249
rect 316 215 350 249
rect 427 215 461 249
rect 151 135 185 141
rect 151 107 185 135
rect 364 119 398 141
rect 364 107 398 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 86 428 296 456
rect 86 255 114 428
rect 222 255 250 428
rect 308 255 336 366
rect 400 255 428 366
rect 71 249 129 255
rect 71 215 83 249
rect 117 215 129 249
rect 71 209 129 215
rect 207 249 265 255
rect 207 215 219 249
rect 253 215 265 249
rect 207 209 265 215
rect 304 249 362 255
rect 304 215 316 249
rect 350 215 362 249
rect 400 249 473 255
rect 400 218 427 249
rect 304 209 362 215
rect 415 215 427 218
rect 461 215 473 249
rect 415 209 473 215
rect 139 141 197 147
rect 139 107 151 141
rect 185 138 197 141
rect 352 141 410 147
rect 352 138 364 141
rect 185 110 364 138
rect 185 107 197 110
rect 139 101 197 107
rect 262 107 364 110
rect 398 107 410 141
rect 262 101 410 107
rect 262 88 382 101
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel metal1 262 88 382 116 0 FreeSans 320 0 0 0 pred
port 8 nsew signal bidirectional
flabel metal1 176 428 296 456 0 FreeSans 320 0 0 0 fire
port 1 nsew signal input
flabel metal1 308 246 336 366 0 FreeSans 320 0 0 0 mc
port 2 nsew signal input
flabel metal1 400 246 428 366 0 FreeSans 320 0 0 0 pred_n
port 3 nsew signal input
flabel metal1 0 -48 644 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 496 644 592 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 544
string generator cells/gasp_pred_drv/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
<< end >>
