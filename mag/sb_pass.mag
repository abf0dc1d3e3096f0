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
rect 103 47 137 131
rect 239 47 273 131
rect 375 47 409 131
rect 511 47 545 131
<< pmoshvt >>
rect 102 367 138 497
rect 238 367 274 497
rect 374 367 410 497
rect 510 367 546 497
<< ndiff >>
rect 27 119 103 131
rect 27 85 35 119
rect 69 85 103 119
rect 27 47 103 85
rect 137 119 239 131
rect 137 85 171 119
rect 205 85 239 119
rect 137 47 239 85
rect 273 119 375 131
rect 273 85 307 119
rect 341 85 375 119
rect 273 47 375 85
rect 409 119 511 131
rect 409 85 443 119
rect 477 85 511 119
rect 409 47 511 85
rect 545 119 621 131
rect 545 85 579 119
rect 613 85 621 119
rect 545 47 621 85
<< pdiff >>
rect 27 413 102 497
rect 27 379 35 413
rect 69 379 102 413
rect 27 367 102 379
rect 138 413 238 497
rect 138 379 171 413
rect 205 379 238 413
rect 138 367 238 379
rect 274 413 374 497
rect 274 379 307 413
rect 341 379 374 413
rect 274 367 374 379
rect 410 413 510 497
rect 410 379 443 413
rect 477 379 510 413
rect 410 367 510 379
rect 546 413 621 497
rect 546 379 579 413
rect 613 379 621 413
rect 546 367 621 379
<< ndiffc >>
rect 35 85 69 119
rect 171 85 205 119
rect 307 85 341 119
rect 443 85 477 119
rect 579 85 613 119
<< pdiffc >>
rect 35 379 69 413
rect 171 379 205 413
rect 307 379 341 413
rect 443 379 477 413
rect 579 379 613 413
<< poly >>
rect 102 497 138 523
rect 238 497 274 523
rect 374 497 410 523
rect 510 497 546 523
rect 102 327 138 367
rect 238 327 274 367
rect 374 327 410 367
rect 510 327 546 367
rect 93 311 147 327
rect 93 277 103 311
rect 137 277 147 311
rect 93 261 147 277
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
rect 93 203 147 219
rect 93 169 103 203
rect 137 169 147 203
rect 93 153 147 169
rect 229 203 283 219
rect 229 169 239 203
rect 273 169 283 203
rect 229 153 283 169
rect 365 203 419 219
rect 365 169 375 203
rect 409 169 419 203
rect 365 153 419 169
rect 501 203 555 219
rect 501 169 511 203
rect 545 169 555 203
rect 501 153 555 169
rect 103 131 137 153
rect 239 131 273 153
rect 375 131 409 153
rect 511 131 545 153
rect 103 21 137 47
rect 239 21 273 47
rect 375 21 409 47
rect 511 21 545 47
<< polycont >>
rect 103 277 137 311
rect 239 277 273 311
rect 375 277 409 311
rect 511 277 545 311
rect 103 169 137 203
rect 239 169 273 203
rect 375 169 409 203
rect 511 169 545 203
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
rect 35 413 69 429
rect 35 119 69 379
rect 171 413 205 429
rect 103 311 137 327
rect 103 261 137 277
rect 103 203 137 219
rect 103 153 137 169
rect 35 69 69 85
rect 171 119 205 357
rect 307 413 341 429
rect 239 311 273 327
rect 239 261 273 277
rect 239 203 273 219
rect 239 153 273 169
rect 171 69 205 85
rect 307 119 341 379
rect 443 413 477 429
rect 375 311 409 327
rect 375 261 409 277
rect 375 203 409 219
rect 375 153 409 169
rect 307 69 341 85
rect 443 119 477 357
rect 579 413 613 429
rect 511 311 545 327
rect 511 261 545 277
rect 511 203 545 219
rect 511 153 545 169
rect 443 69 477 85
rect 579 119 613 379
rect 579 69 613 85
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
rect 171 379 205 391
rect 171 357 205 379
rect 103 277 137 311
rect 103 169 137 203
rect 35 85 69 119
rect 239 277 273 311
rect 239 169 273 203
rect 443 379 477 391
rect 443 357 477 379
rect 375 277 409 311
rect 375 169 409 203
rect 307 85 341 119
rect 511 277 545 311
rect 511 169 545 203
rect 579 85 613 119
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
rect 159 391 217 397
rect 159 388 171 391
rect 78 360 171 388
rect 159 357 171 360
rect 205 388 217 391
rect 431 391 489 397
rect 431 388 443 391
rect 205 360 443 388
rect 205 357 217 360
rect 159 351 217 357
rect 431 357 443 360
rect 477 357 489 391
rect 431 351 489 357
rect 78 311 198 320
rect 78 292 103 311
rect 91 277 103 292
rect 137 308 198 311
rect 227 311 285 317
rect 227 308 239 311
rect 137 280 239 308
rect 137 277 149 280
rect 91 271 149 277
rect 227 277 239 280
rect 273 308 285 311
rect 363 311 421 317
rect 363 308 375 311
rect 273 280 375 308
rect 273 277 285 280
rect 227 271 285 277
rect 363 277 375 280
rect 409 308 421 311
rect 499 311 557 317
rect 499 308 511 311
rect 409 280 511 308
rect 409 277 421 280
rect 363 271 421 277
rect 499 277 511 280
rect 545 277 557 311
rect 499 271 557 277
rect 32 125 60 230
rect 91 203 149 209
rect 91 169 103 203
rect 137 200 149 203
rect 227 203 285 209
rect 227 200 239 203
rect 137 172 239 200
rect 137 169 173 172
rect 91 163 173 169
rect 227 169 239 172
rect 273 200 285 203
rect 363 203 421 209
rect 363 200 375 203
rect 273 172 375 200
rect 273 169 285 172
rect 227 163 285 169
rect 363 169 375 172
rect 409 200 421 203
rect 499 203 557 209
rect 499 200 511 203
rect 409 172 511 200
rect 409 169 421 172
rect 363 163 421 169
rect 499 169 511 172
rect 545 169 557 203
rect 499 163 557 169
rect 103 146 173 163
rect 23 119 81 125
rect 23 85 35 119
rect 69 116 81 119
rect 295 119 353 125
rect 295 116 307 119
rect 69 88 307 116
rect 69 85 81 88
rect 23 79 81 85
rect 295 85 307 88
rect 341 116 353 119
rect 567 119 625 125
rect 567 116 579 119
rect 341 88 579 116
rect 341 85 353 88
rect 295 79 353 85
rect 567 85 579 88
rect 613 85 625 119
rect 567 79 625 85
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
flabel metal1 32 110 60 230 0 FreeSans 320 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 103 146 173 194 0 FreeSans 320 0 0 0 EN
port 3 nsew signal input
flabel metal1 78 292 198 320 0 FreeSans 320 0 0 0 EN_N
port 4 nsew signal input
flabel metal1 78 360 198 388 0 FreeSans 320 0 0 0 B
port 2 nsew signal bidirectional
flabel metal1 0 -48 736 48 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 496 736 592 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string generator cells/sb_pass/layout.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
<< end >>
