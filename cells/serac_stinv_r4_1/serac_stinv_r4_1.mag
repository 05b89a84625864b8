magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952282
<< nwell >>
rect -48 350 624 834
<< nmos >>
rect 114 211 140 248
rect 224 174 250 248
rect 326 174 352 248
rect 436 100 462 248
<< pmos >>
rect 114 436 140 628
rect 224 436 250 532
rect 326 436 352 532
rect 436 436 462 484
<< ndiff >>
rect 26 230 114 248
rect 26 198 52 230
rect 84 211 114 230
rect 140 230 224 248
rect 140 211 170 230
rect 84 198 100 211
rect 26 184 100 198
rect 154 198 170 211
rect 202 198 224 230
rect 154 174 224 198
rect 250 230 326 248
rect 250 198 272 230
rect 304 198 326 230
rect 250 174 326 198
rect 352 230 436 248
rect 352 198 382 230
rect 414 198 436 230
rect 352 174 436 198
rect 366 162 436 174
rect 366 130 382 162
rect 414 130 436 162
rect 366 100 436 130
rect 462 230 550 248
rect 462 198 492 230
rect 524 198 550 230
rect 462 162 550 198
rect 462 130 492 162
rect 524 130 550 162
rect 462 100 550 130
<< pdiff >>
rect 26 628 100 684
rect 26 554 114 628
rect 26 522 52 554
rect 84 522 114 554
rect 26 486 114 522
rect 26 454 52 486
rect 84 454 114 486
rect 26 436 114 454
rect 140 554 210 628
rect 140 522 162 554
rect 194 532 210 554
rect 194 522 224 532
rect 140 486 224 522
rect 140 454 162 486
rect 194 454 224 486
rect 140 436 224 454
rect 250 486 326 532
rect 250 454 272 486
rect 304 454 326 486
rect 250 436 326 454
rect 352 486 422 532
rect 352 454 374 486
rect 406 484 422 486
rect 476 486 550 684
rect 476 484 492 486
rect 406 454 436 484
rect 352 436 436 454
rect 462 454 492 484
rect 524 454 550 486
rect 462 436 550 454
rect 26 412 100 436
rect 476 412 550 436
<< ndiffc >>
rect 52 198 84 230
rect 170 198 202 230
rect 272 198 304 230
rect 382 198 414 230
rect 382 130 414 162
rect 492 198 524 230
rect 492 130 524 162
<< pdiffc >>
rect 52 522 84 554
rect 52 454 84 486
rect 162 522 194 554
rect 162 454 194 486
rect 272 454 304 486
rect 374 454 406 486
rect 492 454 524 486
<< psubdiff >>
rect 0 16 576 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 576 16
rect 0 -30 576 -16
<< nsubdiff >>
rect 0 772 576 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 576 772
rect 0 726 576 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
<< poly >>
rect 114 628 140 664
rect 224 532 250 568
rect 326 532 352 568
rect 436 484 462 520
rect 114 418 140 436
rect 224 418 250 436
rect 326 418 352 436
rect 436 418 462 436
rect 114 404 352 418
rect 114 372 166 404
rect 198 372 352 404
rect 114 358 352 372
rect 388 404 462 418
rect 388 372 402 404
rect 434 372 462 404
rect 388 358 462 372
rect 114 308 188 322
rect 114 276 142 308
rect 174 276 188 308
rect 114 262 188 276
rect 114 248 140 262
rect 224 248 250 358
rect 326 322 352 358
rect 326 262 462 322
rect 326 248 352 262
rect 436 248 462 262
rect 114 175 140 211
rect 224 138 250 174
rect 326 138 352 174
rect 436 64 462 100
<< polycont >>
rect 166 372 198 404
rect 402 372 434 404
rect 142 276 174 308
<< metal1 >>
rect 0 772 576 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 576 772
rect 0 712 576 740
rect 42 554 94 712
rect 42 522 52 554
rect 84 522 94 554
rect 42 486 94 522
rect 42 454 52 486
rect 84 454 94 486
rect 152 636 416 668
rect 152 554 204 636
rect 152 522 162 554
rect 194 522 204 554
rect 152 486 204 522
rect 364 486 416 636
rect 152 454 162 486
rect 194 454 204 486
rect 262 454 272 486
rect 304 454 314 486
rect 364 454 374 486
rect 406 454 416 486
rect 482 454 492 486
rect 524 454 534 486
rect 52 230 84 454
rect 262 414 314 454
rect 132 404 226 414
rect 132 372 166 404
rect 198 372 226 404
rect 132 362 226 372
rect 262 404 434 414
rect 262 372 402 404
rect 262 362 434 372
rect 262 318 314 362
rect 142 308 314 318
rect 174 276 314 308
rect 142 266 314 276
rect 262 230 314 266
rect 492 230 524 454
rect 42 198 52 230
rect 84 198 94 230
rect 160 198 170 230
rect 202 198 212 230
rect 262 198 272 230
rect 304 198 314 230
rect 372 198 382 230
rect 414 198 424 230
rect 160 120 212 198
rect 372 162 424 198
rect 372 130 382 162
rect 414 130 424 162
rect 372 120 424 130
rect 160 88 424 120
rect 482 198 492 230
rect 524 198 534 230
rect 482 162 534 198
rect 482 130 492 162
rect 524 130 534 162
rect 482 44 534 130
rect 0 16 576 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 576 16
rect 0 -44 576 -16
<< labels >>
rlabel metal1 160 88 424 120 0 vx
rlabel metal1 152 636 416 668 0 vy
rlabel metal1 132 362 226 414 0 A
port 1 nsew signal input
rlabel metal1 262 266 314 414 0 Y
port 2 nsew signal output
rlabel metal1 0 712 576 800 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -44 576 44 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 576 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string SERAC_ORIGIN written by cells/serac_stinv_r4_1/draw.tcl from cell.tcl; edit those, not this file
<< end >>
