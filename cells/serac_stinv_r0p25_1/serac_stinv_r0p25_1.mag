magic
tech ihp-sg13g2
timestamp 1797952281
<< nwell >>
rect -24 175 600 417
<< nmos >>
rect 48 50 61 124
rect 99 50 112 124
rect 150 50 163 124
rect 201 50 214 124
rect 256 87 269 124
rect 307 87 320 124
rect 362 50 375 124
<< pmos >>
rect 201 218 214 314
rect 256 218 269 266
rect 307 218 320 266
rect 362 218 375 314
rect 413 218 426 314
rect 464 218 477 314
rect 515 218 528 314
<< ndiff >>
rect 13 115 48 124
rect 13 99 21 115
rect 37 99 48 115
rect 13 81 48 99
rect 13 65 21 81
rect 37 65 48 81
rect 13 50 48 65
rect 61 115 99 124
rect 61 99 72 115
rect 88 99 99 115
rect 61 50 99 99
rect 112 115 150 124
rect 112 99 123 115
rect 139 99 150 115
rect 112 81 150 99
rect 112 65 123 81
rect 139 65 150 81
rect 112 50 150 65
rect 163 115 201 124
rect 163 99 174 115
rect 190 99 201 115
rect 163 50 201 99
rect 214 115 256 124
rect 214 99 225 115
rect 241 99 256 115
rect 214 87 256 99
rect 269 115 307 124
rect 269 99 280 115
rect 296 99 307 115
rect 269 87 307 99
rect 320 115 362 124
rect 320 99 335 115
rect 351 99 362 115
rect 320 87 362 99
rect 214 81 249 87
rect 214 65 225 81
rect 241 65 249 81
rect 327 81 362 87
rect 214 50 249 65
rect 327 65 335 81
rect 351 65 362 81
rect 327 50 362 65
rect 375 115 409 124
rect 375 99 386 115
rect 402 99 409 115
rect 375 81 409 99
rect 375 65 386 81
rect 402 65 409 81
rect 375 50 409 65
<< pdiff >>
rect 535 314 563 342
rect 167 277 201 314
rect 167 261 174 277
rect 190 261 201 277
rect 167 243 201 261
rect 167 227 174 243
rect 190 227 201 243
rect 167 218 201 227
rect 214 277 249 314
rect 214 261 225 277
rect 241 266 249 277
rect 327 277 362 314
rect 327 266 335 277
rect 241 261 256 266
rect 214 243 256 261
rect 214 227 225 243
rect 241 227 256 243
rect 214 218 256 227
rect 269 243 307 266
rect 269 227 280 243
rect 296 227 307 243
rect 269 218 307 227
rect 320 261 335 266
rect 351 261 362 277
rect 320 243 362 261
rect 320 227 335 243
rect 351 227 362 243
rect 320 218 362 227
rect 375 277 413 314
rect 375 261 386 277
rect 402 261 413 277
rect 375 243 413 261
rect 375 227 386 243
rect 402 227 413 243
rect 375 218 413 227
rect 426 277 464 314
rect 426 261 437 277
rect 453 261 464 277
rect 426 243 464 261
rect 426 227 437 243
rect 453 227 464 243
rect 426 218 464 227
rect 477 277 515 314
rect 477 261 488 277
rect 504 261 515 277
rect 477 243 515 261
rect 477 227 488 243
rect 504 227 515 243
rect 477 218 515 227
rect 528 277 563 314
rect 528 261 539 277
rect 555 261 563 277
rect 528 243 563 261
rect 528 227 539 243
rect 555 227 563 243
rect 528 218 563 227
rect 535 206 563 218
<< ndiffc >>
rect 21 99 37 115
rect 21 65 37 81
rect 72 99 88 115
rect 123 99 139 115
rect 123 65 139 81
rect 174 99 190 115
rect 225 99 241 115
rect 280 99 296 115
rect 335 99 351 115
rect 225 65 241 81
rect 335 65 351 81
rect 386 99 402 115
rect 386 65 402 81
<< pdiffc >>
rect 174 261 190 277
rect 174 227 190 243
rect 225 261 241 277
rect 225 227 241 243
rect 280 227 296 243
rect 335 261 351 277
rect 335 227 351 243
rect 386 261 402 277
rect 386 227 402 243
rect 437 261 453 277
rect 437 227 453 243
rect 488 261 504 277
rect 488 227 504 243
rect 539 261 555 277
rect 539 227 555 243
<< psubdiff >>
rect 0 8 576 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 576 8
rect 0 -15 576 -8
<< nsubdiff >>
rect 0 386 576 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 576 386
rect 0 363 576 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
rect 400 370 416 386
rect 448 370 464 386
rect 496 370 512 386
rect 544 370 560 386
<< poly >>
rect 201 314 214 332
rect 362 314 375 332
rect 413 314 426 332
rect 464 314 477 332
rect 515 314 528 332
rect 256 266 269 284
rect 307 266 320 284
rect 201 209 214 218
rect 256 209 269 218
rect 307 209 320 218
rect 362 209 375 218
rect 413 209 426 218
rect 464 209 477 218
rect 515 209 528 218
rect 201 202 320 209
rect 201 186 227 202
rect 243 186 320 202
rect 201 179 320 186
rect 338 202 528 209
rect 338 186 345 202
rect 361 186 528 202
rect 338 179 528 186
rect 48 154 238 161
rect 48 138 215 154
rect 231 138 238 154
rect 48 131 238 138
rect 48 124 61 131
rect 99 124 112 131
rect 150 124 163 131
rect 201 124 214 131
rect 256 124 269 179
rect 307 161 320 179
rect 307 131 375 161
rect 307 124 320 131
rect 362 124 375 131
rect 256 69 269 87
rect 307 69 320 87
rect 48 32 61 50
rect 99 32 112 50
rect 150 32 163 50
rect 201 32 214 50
rect 362 32 375 50
<< polycont >>
rect 227 186 243 202
rect 345 186 361 202
rect 215 138 231 154
<< metal1 >>
rect 0 386 576 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 576 386
rect 0 356 576 370
rect 72 115 88 356
rect 169 277 195 356
rect 169 261 174 277
rect 190 261 195 277
rect 169 243 195 261
rect 169 227 174 243
rect 190 227 195 243
rect 220 318 560 334
rect 220 277 246 318
rect 220 261 225 277
rect 241 261 246 277
rect 220 243 246 261
rect 330 277 356 318
rect 432 277 458 318
rect 534 277 560 318
rect 330 261 335 277
rect 351 261 356 277
rect 330 243 356 261
rect 220 227 225 243
rect 241 227 246 243
rect 275 227 280 243
rect 296 227 301 243
rect 330 227 335 243
rect 351 227 356 243
rect 381 261 386 277
rect 402 261 407 277
rect 381 243 407 261
rect 381 227 386 243
rect 402 227 407 243
rect 432 261 437 277
rect 453 261 458 277
rect 432 243 458 261
rect 432 227 437 243
rect 453 227 458 243
rect 483 261 488 277
rect 504 261 509 277
rect 483 243 509 261
rect 483 227 488 243
rect 504 227 509 243
rect 534 261 539 277
rect 555 261 560 277
rect 534 243 560 261
rect 534 227 539 243
rect 555 227 560 243
rect 174 115 190 227
rect 275 207 301 227
rect 210 202 257 207
rect 210 186 227 202
rect 243 186 257 202
rect 210 181 257 186
rect 275 202 361 207
rect 275 186 345 202
rect 275 181 361 186
rect 275 159 301 181
rect 215 154 301 159
rect 231 138 301 154
rect 215 133 301 138
rect 275 115 301 133
rect 386 115 402 227
rect 16 99 21 115
rect 37 99 42 115
rect 67 99 72 115
rect 88 99 93 115
rect 118 99 123 115
rect 139 99 144 115
rect 169 99 174 115
rect 190 99 195 115
rect 220 99 225 115
rect 241 99 246 115
rect 275 99 280 115
rect 296 99 301 115
rect 330 99 335 115
rect 351 99 356 115
rect 16 81 42 99
rect 16 65 21 81
rect 37 65 42 81
rect 16 60 42 65
rect 118 81 144 99
rect 118 65 123 81
rect 139 65 144 81
rect 118 60 144 65
rect 220 81 246 99
rect 220 65 225 81
rect 241 65 246 81
rect 220 60 246 65
rect 330 81 356 99
rect 330 65 335 81
rect 351 65 356 81
rect 330 60 356 65
rect 16 44 356 60
rect 381 99 386 115
rect 402 99 407 115
rect 381 81 407 99
rect 381 65 386 81
rect 402 65 407 81
rect 381 22 407 65
rect 488 22 504 227
rect 0 8 576 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 576 8
rect 0 -22 576 -8
<< labels >>
rlabel metal1 16 44 356 60 0 vx
rlabel metal1 220 318 560 334 0 vy
rlabel metal1 210 181 257 207 0 A
port 1 nsew signal input
rlabel metal1 275 133 301 207 0 Y
port 2 nsew signal output
rlabel metal1 0 356 576 400 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -22 576 22 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 576 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string SERAC_ORIGIN written by cells/serac_stinv_r0p25_1/draw.tcl from cell.tcl; edit those, not this file
<< end >>
