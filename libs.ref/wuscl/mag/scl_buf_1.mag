magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -1298 2126 1842
rect -1260 -1308 2088 -1298
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 1 1 827 177
<< nmos >>
rect 503 55 703 175
<< pmos >>
rect 103 297 133 417
rect 303 297 333 417
<< nmoslvt >>
rect 103 55 133 139
rect 303 55 333 139
<< ndiff >>
rect 445 163 503 175
rect 45 127 103 139
rect 45 67 57 127
rect 91 67 103 127
rect 45 55 103 67
rect 133 127 191 139
rect 133 67 145 127
rect 179 67 191 127
rect 133 55 191 67
rect 245 127 303 139
rect 245 67 257 127
rect 291 67 303 127
rect 245 55 303 67
rect 333 127 391 139
rect 333 67 345 127
rect 379 67 391 127
rect 333 55 391 67
rect 445 67 457 163
rect 491 67 503 163
rect 445 55 503 67
rect 703 163 761 175
rect 703 67 715 163
rect 749 67 761 163
rect 703 55 761 67
<< pdiff >>
rect 45 405 103 417
rect 45 309 57 405
rect 91 309 103 405
rect 45 297 103 309
rect 133 405 191 417
rect 133 309 145 405
rect 179 309 191 405
rect 133 297 191 309
rect 245 405 303 417
rect 245 309 257 405
rect 291 309 303 405
rect 245 297 303 309
rect 333 405 391 417
rect 333 309 345 405
rect 379 309 391 405
rect 333 297 391 309
<< ndiffc >>
rect 57 67 91 127
rect 145 67 179 127
rect 257 67 291 127
rect 345 67 379 127
rect 457 67 491 163
rect 715 67 749 163
<< pdiffc >>
rect 57 309 91 405
rect 145 309 179 405
rect 257 309 291 405
rect 345 309 379 405
<< poly >>
rect 103 489 482 505
rect 103 455 438 489
rect 472 455 482 489
rect 103 439 482 455
rect 103 417 133 439
rect 303 417 333 439
rect 103 271 133 297
rect 303 271 333 297
rect 503 247 703 263
rect 91 211 145 227
rect 91 177 101 211
rect 135 177 145 211
rect 91 161 145 177
rect 291 211 345 227
rect 291 177 301 211
rect 335 177 345 211
rect 291 161 345 177
rect 503 213 586 247
rect 620 213 703 247
rect 503 175 703 213
rect 103 139 133 161
rect 303 139 333 161
rect 103 29 133 55
rect 303 29 333 55
rect 503 29 703 55
<< polycont >>
rect 438 455 472 489
rect 101 177 135 211
rect 301 177 335 211
rect 586 213 620 247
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
rect 57 405 91 421
rect 17 309 57 327
rect 17 293 91 309
rect 145 405 179 527
rect 145 293 179 309
rect 257 405 291 527
rect 422 455 438 489
rect 472 455 523 489
rect 489 453 523 455
rect 257 293 291 309
rect 345 405 379 421
rect 379 309 419 327
rect 345 293 419 309
rect 17 143 51 293
rect 85 177 101 211
rect 135 177 151 211
rect 285 177 301 211
rect 335 177 351 211
rect 385 143 419 293
rect 570 213 586 247
rect 620 213 673 247
rect 17 127 91 143
rect 17 109 57 127
rect 57 51 91 67
rect 145 127 291 143
rect 179 67 257 127
rect 145 51 291 67
rect 345 127 419 143
rect 379 109 419 127
rect 457 163 491 179
rect 345 51 379 67
rect 457 51 491 67
rect 715 163 749 179
rect 715 17 749 67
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
rect 489 419 523 453
rect 673 213 707 247
rect 257 85 291 119
rect 457 85 491 119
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
rect 480 462 532 468
rect 480 404 532 410
rect 664 256 716 262
rect 664 198 716 204
rect 245 119 503 125
rect 245 85 257 119
rect 291 85 457 119
rect 491 85 503 119
rect 245 79 503 85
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
<< via1 >>
rect 480 453 532 462
rect 480 419 489 453
rect 489 419 523 453
rect 523 419 532 453
rect 480 410 532 419
rect 664 247 716 256
rect 664 213 673 247
rect 673 213 707 247
rect 707 213 716 247
rect 664 204 716 213
<< metal2 >>
rect 480 462 532 468
rect 480 404 532 410
rect 492 120 520 404
rect 676 262 704 424
rect 664 256 716 262
rect 664 198 716 204
rect 676 120 704 198
<< labels >>
flabel pwell 1 1 827 177 0 FreeSans 160 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell -38 261 866 582 0 FreeSans 160 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 0 -48 828 48 0 FreeSans 160 0 0 0 VGND
port 7 nsew ground bidirectional
flabel metal1 0 496 828 592 0 FreeSans 160 0 0 0 VPWR
port 10 nsew power bidirectional
flabel locali 85 177 151 211 0 FreeSans 160 0 0 0 A_P
port 1 nsew signal input
flabel locali 285 177 351 211 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel locali 17 143 51 293 0 FreeSans 160 0 0 0 Y_N
port 4 nsew signal output
flabel locali 385 143 419 293 0 FreeSans 160 0 0 0 Y_P
port 3 nsew signal output
flabel locali 145 51 179 143 0 FreeSans 160 0 0 0 TAIL
flabel metal2 676 120 704 424 0 FreeSans 160 0 0 0 VBN
port 5 nsew signal input
flabel metal2 492 120 520 468 0 FreeSans 160 0 0 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_STDCELL 0 0 828 544
string wuscl_itail 2e-9
string wuscl_swing 0.20
<< end >>
