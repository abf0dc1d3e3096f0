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
rect 103 47 137 131
rect 239 47 273 131
rect 377 47 407 131
rect 511 47 545 131
rect 751 47 785 131
<< pmoshvt >>
rect 95 367 145 497
rect 231 367 281 497
rect 377 413 407 497
rect 503 367 553 497
rect 753 367 783 497
<< ndiff >>
rect 27 119 103 131
rect 27 85 35 119
rect 69 85 103 119
rect 27 47 103 85
rect 137 119 239 131
rect 137 85 171 119
rect 205 85 239 119
rect 137 47 239 85
rect 273 119 377 131
rect 273 85 307 119
rect 341 85 377 119
rect 273 47 377 85
rect 407 119 511 131
rect 407 85 443 119
rect 477 85 511 119
rect 407 47 511 85
rect 545 119 621 131
rect 545 85 579 119
rect 613 85 621 119
rect 545 47 621 85
rect 675 119 751 131
rect 675 85 683 119
rect 717 85 751 119
rect 675 47 751 85
rect 785 119 841 131
rect 785 85 799 119
rect 833 85 841 119
rect 785 47 841 85
<< pdiff >>
rect 27 413 95 497
rect 27 379 35 413
rect 69 379 95 413
rect 27 367 95 379
rect 145 413 231 497
rect 145 379 171 413
rect 205 379 231 413
rect 145 367 231 379
rect 281 459 377 497
rect 281 425 307 459
rect 341 425 377 459
rect 281 413 377 425
rect 407 459 503 497
rect 407 425 443 459
rect 477 425 503 459
rect 407 413 503 425
rect 281 367 349 413
rect 435 367 503 413
rect 553 413 621 497
rect 553 379 579 413
rect 613 379 621 413
rect 553 367 621 379
rect 675 413 753 497
rect 675 379 683 413
rect 717 379 753 413
rect 675 367 753 379
rect 783 413 841 497
rect 783 379 799 413
rect 833 379 841 413
rect 783 367 841 379
<< ndiffc >>
rect 35 85 69 119
rect 171 85 205 119
rect 307 85 341 119
rect 443 85 477 119
rect 579 85 613 119
rect 683 85 717 119
rect 799 85 833 119
<< pdiffc >>
rect 35 379 69 413
rect 171 379 205 413
rect 307 425 341 459
rect 443 425 477 459
rect 579 379 613 413
rect 683 379 717 413
rect 799 379 833 413
<< poly >>
rect 95 497 145 523
rect 231 497 281 523
rect 377 497 407 523
rect 503 497 553 523
rect 753 497 783 523
rect 95 219 145 367
rect 231 327 281 367
rect 377 327 407 413
rect 503 327 553 367
rect 753 352 783 367
rect 229 311 283 327
rect 229 277 239 311
rect 273 277 283 311
rect 229 261 283 277
rect 365 311 419 327
rect 365 277 375 311
rect 409 277 419 311
rect 365 261 419 277
rect 501 311 555 327
rect 501 277 511 311
rect 545 277 555 311
rect 501 261 555 277
rect 751 265 785 352
rect 93 203 147 219
rect 93 169 103 203
rect 137 169 147 203
rect 93 153 147 169
rect 95 146 145 153
rect 231 146 281 261
rect 741 249 795 265
rect 365 203 419 219
rect 365 169 375 203
rect 409 169 419 203
rect 365 153 419 169
rect 501 203 555 219
rect 501 169 511 203
rect 545 169 555 203
rect 741 215 751 249
rect 785 215 795 249
rect 741 199 795 215
rect 501 153 555 169
rect 103 131 137 146
rect 239 131 273 146
rect 377 131 407 153
rect 511 131 545 153
rect 751 131 785 199
rect 103 21 137 47
rect 239 21 273 47
rect 377 21 407 47
rect 511 21 545 47
rect 751 21 785 47
<< polycont >>
rect 239 277 273 311
rect 375 277 409 311
rect 511 277 545 311
rect 103 169 137 203
rect 375 169 409 203
rect 511 169 545 203
rect 751 215 785 249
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
rect 35 413 69 429
rect 35 323 69 379
rect 171 413 205 527
rect 171 363 205 379
rect 307 459 341 475
rect 239 311 273 327
rect 69 289 239 311
rect 35 277 239 289
rect 35 119 69 277
rect 239 261 273 277
rect 103 203 137 219
rect 103 153 137 169
rect 307 203 341 425
rect 443 459 477 475
rect 443 391 477 425
rect 579 413 613 429
rect 375 311 409 327
rect 511 311 545 327
rect 375 261 409 277
rect 443 277 511 311
rect 35 69 69 85
rect 171 119 205 135
rect 171 17 205 85
rect 307 119 341 169
rect 375 203 409 219
rect 443 203 477 277
rect 511 261 545 277
rect 409 169 477 203
rect 511 203 545 219
rect 375 153 409 169
rect 511 153 545 169
rect 307 69 341 85
rect 443 119 477 135
rect 443 69 477 85
rect 579 119 613 357
rect 579 69 613 85
rect 683 413 717 429
rect 683 323 717 379
rect 799 413 833 527
rect 799 363 833 379
rect 683 119 717 289
rect 751 249 785 265
rect 751 199 785 204
rect 683 69 717 85
rect 799 119 833 135
rect 799 17 833 85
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
rect 35 289 69 323
rect 103 169 137 203
rect 443 357 477 391
rect 579 379 613 391
rect 579 357 613 379
rect 375 277 409 311
rect 511 277 545 311
rect 307 169 341 203
rect 511 169 545 203
rect 443 85 477 119
rect 683 289 717 323
rect 751 215 785 238
rect 751 204 785 215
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
rect 708 428 828 456
rect 431 391 489 397
rect 431 388 443 391
rect 32 335 60 366
rect 106 360 443 388
rect 29 323 75 335
rect 29 289 35 323
rect 69 289 75 323
rect 29 277 75 289
rect 32 246 60 277
rect 106 215 134 360
rect 431 357 443 360
rect 477 357 489 391
rect 431 351 489 357
rect 563 391 633 398
rect 563 357 579 391
rect 613 357 633 391
rect 563 350 633 357
rect 677 323 723 335
rect 369 311 415 323
rect 308 215 336 298
rect 369 277 375 311
rect 409 308 415 311
rect 505 311 551 323
rect 409 280 474 308
rect 409 277 415 280
rect 369 265 415 277
rect 97 203 143 215
rect 97 169 103 203
rect 137 169 143 203
rect 97 157 143 169
rect 301 203 347 215
rect 301 169 307 203
rect 341 169 347 203
rect 446 200 474 280
rect 505 277 511 311
rect 545 308 551 311
rect 677 308 683 323
rect 545 289 683 308
rect 717 289 723 323
rect 545 280 723 289
rect 545 277 551 280
rect 677 277 723 280
rect 505 265 551 277
rect 754 250 782 428
rect 745 238 791 250
rect 505 203 551 215
rect 505 200 511 203
rect 446 172 511 200
rect 301 157 347 169
rect 505 169 511 172
rect 545 200 551 203
rect 745 204 751 238
rect 785 204 791 238
rect 745 200 791 204
rect 545 192 791 200
rect 545 172 782 192
rect 545 169 551 172
rect 505 157 551 169
rect 106 116 134 157
rect 431 119 489 125
rect 431 116 443 119
rect 106 88 443 116
rect 431 85 443 88
rect 477 85 489 119
rect 431 79 489 85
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
flabel metal1 708 428 828 456 0 FreeSans 320 0 0 0 G
port 2 nsew signal input
flabel metal1 32 246 60 366 0 FreeSans 320 0 0 0 Q_N
port 8 nsew signal output
flabel metal1 308 178 336 298 0 FreeSans 320 0 0 0 Q
port 7 nsew signal output
flabel metal1 563 350 633 398 0 FreeSans 320 0 0 0 D
port 1 nsew signal input
flabel metal1 0 -48 920 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 496 920 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 544
string generator cells/cfg_latch_hvt/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
<< end >>
