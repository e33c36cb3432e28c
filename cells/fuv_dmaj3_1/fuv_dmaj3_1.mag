magic
tech ihp-sg13g2
timestamp 1797840089
<< nwell >>
rect -24 294 504 654
<< nmos >>
rect 110 109 123 183
rect 161 99 174 183
rect 212 119 225 183
rect 243 119 256 183
rect 294 119 307 183
rect 345 119 358 183
rect 396 119 409 183
<< pmos >>
rect 110 399 123 511
rect 243 399 256 483
rect 301 399 331 438
<< ndiff >>
rect 76 176 110 183
rect 76 160 83 176
rect 99 160 110 176
rect 76 132 110 160
rect 76 116 83 132
rect 99 116 110 132
rect 76 109 110 116
rect 123 176 161 183
rect 123 160 134 176
rect 150 160 161 176
rect 123 132 161 160
rect 123 116 134 132
rect 150 116 161 132
rect 123 109 161 116
rect 130 99 161 109
rect 174 176 212 183
rect 174 160 185 176
rect 201 160 212 176
rect 174 142 212 160
rect 174 126 185 142
rect 201 126 212 142
rect 174 119 212 126
rect 225 119 243 183
rect 256 176 294 183
rect 256 160 267 176
rect 283 160 294 176
rect 256 142 294 160
rect 256 126 267 142
rect 283 126 294 142
rect 256 119 294 126
rect 307 176 345 183
rect 307 160 318 176
rect 334 160 345 176
rect 307 142 345 160
rect 307 126 318 142
rect 334 126 345 142
rect 307 119 345 126
rect 358 142 396 183
rect 358 126 369 142
rect 385 126 396 142
rect 358 119 396 126
rect 409 176 443 183
rect 409 160 420 176
rect 436 160 443 176
rect 409 142 443 160
rect 409 126 420 142
rect 436 126 443 142
rect 409 119 443 126
rect 174 99 205 119
<< pdiff >>
rect 76 490 110 511
rect 76 474 83 490
rect 99 474 110 490
rect 76 456 110 474
rect 76 440 83 456
rect 99 440 110 456
rect 76 422 110 440
rect 76 406 83 422
rect 99 406 110 422
rect 76 399 110 406
rect 123 490 157 511
rect 123 474 134 490
rect 150 474 157 490
rect 123 456 157 474
rect 123 440 134 456
rect 150 440 157 456
rect 123 422 157 440
rect 123 406 134 422
rect 150 406 157 422
rect 123 399 157 406
rect 209 456 243 483
rect 209 440 216 456
rect 232 440 243 456
rect 209 422 243 440
rect 209 406 216 422
rect 232 406 243 422
rect 209 399 243 406
rect 256 456 294 483
rect 256 440 267 456
rect 283 440 294 456
rect 256 438 294 440
rect 256 422 301 438
rect 256 406 267 422
rect 283 406 301 422
rect 256 399 301 406
rect 331 422 365 438
rect 331 406 342 422
rect 358 406 365 422
rect 331 399 365 406
<< ndiffc >>
rect 83 160 99 176
rect 83 116 99 132
rect 134 160 150 176
rect 134 116 150 132
rect 185 160 201 176
rect 185 126 201 142
rect 267 160 283 176
rect 267 126 283 142
rect 318 160 334 176
rect 318 126 334 142
rect 369 126 385 142
rect 420 160 436 176
rect 420 126 436 142
<< pdiffc >>
rect 83 474 99 490
rect 83 440 99 456
rect 83 406 99 422
rect 134 474 150 490
rect 134 440 150 456
rect 134 406 150 422
rect 216 440 232 456
rect 216 406 232 422
rect 267 440 283 456
rect 267 406 283 422
rect 342 406 358 422
<< psubdiff >>
rect 0 240 480 270
rect 0 32 15 240
rect 465 32 480 240
rect 0 25 480 32
rect 0 9 9 25
rect 25 9 43 25
rect 59 9 77 25
rect 93 9 111 25
rect 127 9 145 25
rect 161 9 179 25
rect 195 9 213 25
rect 229 9 247 25
rect 263 9 281 25
rect 297 9 315 25
rect 331 9 349 25
rect 365 9 383 25
rect 399 9 417 25
rect 433 9 455 25
rect 471 9 480 25
rect 0 0 480 9
<< nsubdiff >>
rect 0 621 480 630
rect 0 605 9 621
rect 25 605 43 621
rect 59 605 77 621
rect 93 605 111 621
rect 127 605 145 621
rect 161 605 179 621
rect 195 605 213 621
rect 229 605 247 621
rect 263 605 281 621
rect 297 605 315 621
rect 331 605 349 621
rect 365 605 383 621
rect 399 605 417 621
rect 433 605 455 621
rect 471 605 480 621
rect 0 598 480 605
rect 0 348 15 598
rect 465 348 480 598
rect 0 318 480 348
<< psubdiffcont >>
rect 9 9 25 25
rect 43 9 59 25
rect 77 9 93 25
rect 111 9 127 25
rect 145 9 161 25
rect 179 9 195 25
rect 213 9 229 25
rect 247 9 263 25
rect 281 9 297 25
rect 315 9 331 25
rect 349 9 365 25
rect 383 9 399 25
rect 417 9 433 25
rect 455 9 471 25
<< nsubdiffcont >>
rect 9 605 25 621
rect 43 605 59 621
rect 77 605 93 621
rect 111 605 127 621
rect 145 605 161 621
rect 179 605 195 621
rect 213 605 229 621
rect 247 605 263 621
rect 281 605 297 621
rect 315 605 331 621
rect 349 605 365 621
rect 383 605 399 621
rect 417 605 433 621
rect 455 605 471 621
<< poly >>
rect 76 576 106 583
rect 76 560 83 576
rect 99 573 106 576
rect 99 560 331 573
rect 76 553 106 560
rect 110 511 123 529
rect 243 483 256 501
rect 301 438 331 560
rect 110 385 123 399
rect 243 385 256 399
rect 110 378 140 385
rect 110 362 117 378
rect 133 362 140 378
rect 110 355 140 362
rect 226 378 256 385
rect 301 381 331 399
rect 226 362 233 378
rect 249 362 256 378
rect 226 355 256 362
rect 110 302 140 309
rect 110 286 117 302
rect 133 301 140 302
rect 260 302 290 309
rect 260 301 267 302
rect 133 288 267 301
rect 133 286 140 288
rect 110 279 140 286
rect 260 286 267 288
rect 283 286 290 302
rect 260 279 290 286
rect 110 220 140 227
rect 110 204 117 220
rect 133 204 140 220
rect 110 197 140 204
rect 158 220 188 227
rect 158 204 165 220
rect 181 204 188 220
rect 158 197 188 204
rect 294 220 324 227
rect 294 204 301 220
rect 317 204 324 220
rect 110 183 123 197
rect 161 183 174 197
rect 212 183 225 201
rect 243 183 256 201
rect 294 197 324 204
rect 342 220 372 227
rect 342 204 349 220
rect 365 204 372 220
rect 342 197 372 204
rect 390 220 420 227
rect 390 204 397 220
rect 413 204 420 220
rect 390 197 420 204
rect 294 183 307 197
rect 345 183 358 197
rect 396 183 409 197
rect 110 91 123 109
rect 161 81 174 99
rect 212 52 225 119
rect 243 83 256 119
rect 294 101 307 119
rect 345 83 358 119
rect 243 70 358 83
rect 396 52 409 119
rect 212 39 409 52
<< polycont >>
rect 83 560 99 576
rect 117 362 133 378
rect 233 362 249 378
rect 117 286 133 302
rect 267 286 283 302
rect 117 204 133 220
rect 165 204 181 220
rect 301 204 317 220
rect 349 204 365 220
rect 397 204 413 220
<< metal1 >>
rect 0 621 480 655
rect 0 605 9 621
rect 25 605 43 621
rect 59 605 77 621
rect 93 605 111 621
rect 127 605 145 621
rect 161 605 179 621
rect 195 605 213 621
rect 229 605 247 621
rect 263 605 281 621
rect 297 605 315 621
rect 331 605 349 621
rect 365 605 383 621
rect 399 605 417 621
rect 433 605 455 621
rect 471 605 480 621
rect 83 576 99 581
rect 83 490 99 560
rect 83 456 99 474
rect 83 422 99 440
rect 83 318 99 406
rect 134 490 150 605
rect 134 456 150 474
rect 134 422 150 440
rect 134 401 150 406
rect 216 456 232 605
rect 216 422 232 440
rect 216 401 232 406
rect 267 456 283 461
rect 267 422 283 440
rect 68 270 99 318
rect 83 176 99 270
rect 117 378 133 383
rect 117 302 133 362
rect 117 220 133 286
rect 117 199 133 204
rect 165 378 249 383
rect 165 362 233 378
rect 165 357 249 362
rect 165 318 181 357
rect 165 270 187 318
rect 267 302 283 406
rect 342 422 358 605
rect 342 401 358 406
rect 165 220 181 270
rect 165 199 181 204
rect 83 132 99 160
rect 83 111 99 116
rect 134 176 150 181
rect 134 132 150 160
rect 134 25 150 116
rect 185 176 201 181
rect 185 142 201 160
rect 185 96 201 126
rect 267 176 283 286
rect 301 270 323 318
rect 349 270 371 318
rect 397 270 419 318
rect 301 220 317 270
rect 301 199 317 204
rect 349 220 365 270
rect 349 199 365 204
rect 397 220 413 270
rect 397 199 413 204
rect 267 142 283 160
rect 267 121 283 126
rect 318 176 436 181
rect 334 165 420 176
rect 318 142 334 160
rect 318 121 334 126
rect 369 142 385 147
rect 369 96 385 126
rect 420 142 436 160
rect 420 121 436 126
rect 185 80 385 96
rect 0 9 9 25
rect 25 9 43 25
rect 59 9 77 25
rect 93 9 111 25
rect 127 9 145 25
rect 161 9 179 25
rect 195 9 213 25
rect 229 9 247 25
rect 263 9 281 25
rect 297 9 315 25
rect 331 9 349 25
rect 365 9 383 25
rect 399 9 417 25
rect 433 9 455 25
rect 471 9 480 25
rect 0 -25 480 9
<< labels >>
rlabel metal1 0 605 480 655 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -25 480 25 0 VSS
port 7 nsew ground bidirectional
rlabel metal1 68 270 99 318 0 Y
port 1 nsew signal output
rlabel metal1 397 270 419 318 0 A
port 2 nsew signal input
rlabel metal1 349 270 371 318 0 B
port 3 nsew signal input
rlabel metal1 301 270 323 318 0 C
port 4 nsew signal input
rlabel metal1 165 270 187 318 0 CLK
port 5 nsew signal input
rlabel metal1 267 270 283 318 0 dyn
<< properties >>
string FIXED_BBOX 0 0 480 630
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
string generator cells/fuv_dmaj3_1/fuv_dmaj3_1.draw.tcl
<< end >>
