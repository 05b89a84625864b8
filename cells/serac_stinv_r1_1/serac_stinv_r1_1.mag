magic
tech ihp-sg13g2
timestamp 1797952281
<< nwell >>
rect -24 175 312 417
<< nmos >>
rect 57 50 70 124
rect 112 87 125 124
rect 163 87 176 124
rect 218 50 231 124
<< pmos >>
rect 57 218 70 314
rect 112 218 125 266
rect 163 218 176 266
rect 218 218 231 314
<< ndiff >>
rect 13 115 57 124
rect 13 99 30 115
rect 46 99 57 115
rect 13 81 57 99
rect 13 65 30 81
rect 46 65 57 81
rect 13 50 57 65
rect 70 115 112 124
rect 70 99 81 115
rect 97 99 112 115
rect 70 87 112 99
rect 125 115 163 124
rect 125 99 136 115
rect 152 99 163 115
rect 125 87 163 99
rect 176 115 218 124
rect 176 99 191 115
rect 207 99 218 115
rect 176 87 218 99
rect 70 81 105 87
rect 70 65 81 81
rect 97 65 105 81
rect 183 81 218 87
rect 70 50 105 65
rect 183 65 191 81
rect 207 65 218 81
rect 183 50 218 65
rect 231 115 275 124
rect 231 99 242 115
rect 258 99 275 115
rect 231 81 275 99
rect 231 65 242 81
rect 258 65 275 81
rect 231 50 275 65
<< pdiff >>
rect 13 314 50 342
rect 238 314 275 342
rect 13 277 57 314
rect 13 261 30 277
rect 46 261 57 277
rect 13 243 57 261
rect 13 227 30 243
rect 46 227 57 243
rect 13 218 57 227
rect 70 277 105 314
rect 70 261 81 277
rect 97 266 105 277
rect 183 277 218 314
rect 183 266 191 277
rect 97 261 112 266
rect 70 243 112 261
rect 70 227 81 243
rect 97 227 112 243
rect 70 218 112 227
rect 125 243 163 266
rect 125 227 136 243
rect 152 227 163 243
rect 125 218 163 227
rect 176 261 191 266
rect 207 261 218 277
rect 176 243 218 261
rect 176 227 191 243
rect 207 227 218 243
rect 176 218 218 227
rect 231 277 275 314
rect 231 261 242 277
rect 258 261 275 277
rect 231 243 275 261
rect 231 227 242 243
rect 258 227 275 243
rect 231 218 275 227
rect 13 206 50 218
rect 238 206 275 218
<< ndiffc >>
rect 30 99 46 115
rect 30 65 46 81
rect 81 99 97 115
rect 136 99 152 115
rect 191 99 207 115
rect 81 65 97 81
rect 191 65 207 81
rect 242 99 258 115
rect 242 65 258 81
<< pdiffc >>
rect 30 261 46 277
rect 30 227 46 243
rect 81 261 97 277
rect 81 227 97 243
rect 136 227 152 243
rect 191 261 207 277
rect 191 227 207 243
rect 242 261 258 277
rect 242 227 258 243
<< psubdiff >>
rect 0 8 288 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 288 8
rect 0 -15 288 -8
<< nsubdiff >>
rect 0 386 288 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 288 386
rect 0 363 288 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
<< poly >>
rect 57 314 70 332
rect 218 314 231 332
rect 112 266 125 284
rect 163 266 176 284
rect 57 209 70 218
rect 112 209 125 218
rect 163 209 176 218
rect 218 209 231 218
rect 57 202 176 209
rect 57 186 83 202
rect 99 186 176 202
rect 57 179 176 186
rect 194 202 231 209
rect 194 186 201 202
rect 217 186 231 202
rect 194 179 231 186
rect 57 154 94 161
rect 57 138 71 154
rect 87 138 94 154
rect 57 131 94 138
rect 57 124 70 131
rect 112 124 125 179
rect 163 161 176 179
rect 163 131 231 161
rect 163 124 176 131
rect 218 124 231 131
rect 112 69 125 87
rect 163 69 176 87
rect 57 32 70 50
rect 218 32 231 50
<< polycont >>
rect 83 186 99 202
rect 201 186 217 202
rect 71 138 87 154
<< metal1 >>
rect 0 386 288 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 288 386
rect 0 356 288 370
rect 25 277 51 356
rect 25 261 30 277
rect 46 261 51 277
rect 25 243 51 261
rect 25 227 30 243
rect 46 227 51 243
rect 76 318 212 334
rect 76 277 102 318
rect 76 261 81 277
rect 97 261 102 277
rect 76 243 102 261
rect 186 277 212 318
rect 186 261 191 277
rect 207 261 212 277
rect 186 243 212 261
rect 76 227 81 243
rect 97 227 102 243
rect 131 227 136 243
rect 152 227 157 243
rect 186 227 191 243
rect 207 227 212 243
rect 237 261 242 277
rect 258 261 263 277
rect 237 243 263 261
rect 237 227 242 243
rect 258 227 263 243
rect 30 115 46 227
rect 131 207 157 227
rect 66 202 113 207
rect 66 186 83 202
rect 99 186 113 202
rect 66 181 113 186
rect 131 202 217 207
rect 131 186 201 202
rect 131 181 217 186
rect 131 159 157 181
rect 71 154 157 159
rect 87 138 157 154
rect 71 133 157 138
rect 131 115 157 133
rect 242 115 258 227
rect 25 99 30 115
rect 46 99 51 115
rect 25 81 51 99
rect 25 65 30 81
rect 46 65 51 81
rect 76 99 81 115
rect 97 99 102 115
rect 131 99 136 115
rect 152 99 157 115
rect 186 99 191 115
rect 207 99 212 115
rect 76 81 102 99
rect 76 65 81 81
rect 97 65 102 81
rect 76 60 102 65
rect 186 81 212 99
rect 186 65 191 81
rect 207 65 212 81
rect 186 60 212 65
rect 76 44 212 60
rect 237 99 242 115
rect 258 99 263 115
rect 237 81 263 99
rect 237 65 242 81
rect 258 65 263 81
rect 237 22 263 65
rect 0 8 288 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 288 8
rect 0 -22 288 -8
<< labels >>
rlabel metal1 76 44 212 60 0 vx
rlabel metal1 76 318 212 334 0 vy
rlabel metal1 66 181 113 207 0 A
port 1 nsew signal input
rlabel metal1 131 133 157 207 0 Y
port 2 nsew signal output
rlabel metal1 0 356 288 400 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -22 288 22 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 288 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string SERAC_ORIGIN written by cells/serac_stinv_r1_1/draw.tcl from cell.tcl; edit those, not this file
<< end >>
