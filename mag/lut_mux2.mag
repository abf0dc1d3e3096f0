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
rect 323 47 357 131
rect 459 47 493 131
<< pmoshvt >>
rect 85 367 115 497
rect 315 367 365 497
rect 451 367 501 497
<< ndiff >>
rect 27 119 83 131
rect 27 85 35 119
rect 69 85 83 119
rect 27 47 83 85
rect 117 119 193 131
rect 117 85 151 119
rect 185 85 193 119
rect 117 47 193 85
rect 247 119 323 131
rect 247 85 255 119
rect 289 85 323 119
rect 247 47 323 85
rect 357 119 459 131
rect 357 85 391 119
rect 425 85 459 119
rect 357 47 459 85
rect 493 119 569 131
rect 493 85 527 119
rect 561 85 569 119
rect 493 47 569 85
<< pdiff >>
rect 27 413 85 497
rect 27 379 35 413
rect 69 379 85 413
rect 27 367 85 379
rect 115 413 193 497
rect 115 379 151 413
rect 185 379 193 413
rect 115 367 193 379
rect 247 413 315 497
rect 247 379 255 413
rect 289 379 315 413
rect 247 367 315 379
rect 365 413 451 497
rect 365 379 391 413
rect 425 379 451 413
rect 365 367 451 379
rect 501 413 569 497
rect 501 379 527 413
rect 561 379 569 413
rect 501 367 569 379
<< ndiffc >>
rect 35 85 69 119
rect 151 85 185 119
rect 255 85 289 119
rect 391 85 425 119
rect 527 85 561 119
<< pdiffc >>
rect 35 379 69 413
rect 151 379 185 413
rect 255 379 289 413
rect 391 379 425 413
rect 527 379 561 413
<< poly >>
rect 85 497 115 523
rect 315 497 365 523
rect 451 497 501 523
rect 85 352 115 367
rect 83 265 117 352
rect 315 327 365 367
rect 451 327 501 367
rect 313 311 367 327
rect 313 277 323 311
rect 357 277 367 311
rect 73 249 127 265
rect 313 261 367 277
rect 449 311 503 327
rect 449 277 459 311
rect 493 277 503 311
rect 449 261 503 277
rect 73 215 83 249
rect 117 215 127 249
rect 73 199 127 215
rect 313 203 367 219
rect 83 131 117 199
rect 313 169 323 203
rect 357 169 367 203
rect 313 153 367 169
rect 449 203 503 219
rect 449 169 459 203
rect 493 169 503 203
rect 449 153 503 169
rect 323 131 357 153
rect 459 131 493 153
rect 83 21 117 47
rect 323 21 357 47
rect 459 21 493 47
<< polycont >>
rect 323 277 357 311
rect 459 277 493 311
rect 83 215 117 249
rect 323 169 357 203
rect 459 169 493 203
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
rect 35 413 69 527
rect 35 363 69 379
rect 151 413 185 429
rect 83 249 117 289
rect 83 199 117 215
rect 151 203 185 379
rect 35 119 69 135
rect 35 17 69 85
rect 151 119 185 169
rect 151 69 185 85
rect 255 413 289 429
rect 255 119 289 379
rect 391 413 425 429
rect 527 413 561 429
rect 323 311 357 327
rect 459 311 493 327
rect 323 261 357 277
rect 391 277 459 311
rect 323 203 357 219
rect 391 203 425 277
rect 459 261 493 277
rect 527 323 561 379
rect 357 169 425 203
rect 459 203 493 219
rect 323 153 357 169
rect 459 153 493 169
rect 255 69 289 85
rect 391 119 425 135
rect 391 69 425 85
rect 527 119 561 289
rect 527 69 561 85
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
rect 83 289 117 323
rect 151 169 185 203
rect 391 379 425 391
rect 391 357 425 379
rect 323 277 357 311
rect 527 289 561 323
rect 323 169 357 203
rect 459 169 493 203
rect 255 85 289 119
rect 391 85 425 119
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
rect 379 391 437 397
rect 379 388 391 391
rect 354 360 391 388
rect 379 357 391 360
rect 425 388 437 391
rect 425 360 704 388
rect 425 357 437 360
rect 379 351 437 357
rect 563 329 633 330
rect 71 323 129 329
rect 515 323 633 329
rect 71 289 83 323
rect 117 320 129 323
rect 317 320 363 323
rect 117 311 422 320
rect 117 292 323 311
rect 117 289 129 292
rect 71 283 129 289
rect 317 277 323 292
rect 357 292 422 311
rect 357 277 363 292
rect 317 265 363 277
rect 139 203 197 209
rect 139 169 151 203
rect 185 200 197 203
rect 317 203 363 215
rect 317 200 323 203
rect 185 172 323 200
rect 185 169 197 172
rect 139 163 197 169
rect 317 169 323 172
rect 357 169 363 203
rect 394 200 422 292
rect 515 289 527 323
rect 561 289 633 323
rect 515 283 633 289
rect 563 282 633 283
rect 453 203 499 215
rect 453 200 459 203
rect 394 172 459 200
rect 317 157 363 169
rect 453 169 459 172
rect 493 169 499 203
rect 453 157 499 169
rect 243 119 301 125
rect 243 116 255 119
rect 170 88 255 116
rect 243 85 255 88
rect 289 85 301 119
rect 243 79 301 85
rect 379 119 437 125
rect 379 85 391 119
rect 425 116 437 119
rect 676 116 704 360
rect 425 88 704 116
rect 425 85 437 88
rect 379 79 437 85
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
flabel metal1 78 292 198 320 0 FreeSans 320 0 0 0 S
port 3 nsew signal input
flabel metal1 354 360 474 388 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
flabel metal1 170 88 290 116 0 FreeSans 320 0 0 0 A0
port 1 nsew signal input
flabel metal1 563 282 633 330 0 FreeSans 320 0 0 0 A1
port 2 nsew signal input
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
string generator cells/lut_mux2/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
<< end >>
