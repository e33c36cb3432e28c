magic
tech ihp-sg13g2
timestamp 1797742791
<< nwell >>
rect -24 294 504 654
<< nmos >>
rect 116 109 129 183
rect 167 119 180 183
rect 198 119 211 183
rect 249 119 262 183
rect 300 119 313 183
rect 351 119 364 183
<< pmos >>
rect 116 399 129 511
rect 167 399 180 499
rect 198 399 211 499
rect 249 399 262 499
rect 300 399 313 499
rect 351 399 364 499
<< ndiff >>
rect 82 176 116 183
rect 82 160 89 176
rect 105 160 116 176
rect 82 132 116 160
rect 82 116 89 132
rect 105 116 116 132
rect 82 109 116 116
rect 129 176 167 183
rect 129 160 140 176
rect 156 160 167 176
rect 129 142 167 160
rect 129 126 140 142
rect 156 126 167 142
rect 129 119 167 126
rect 180 119 198 183
rect 211 176 249 183
rect 211 160 222 176
rect 238 160 249 176
rect 211 142 249 160
rect 211 126 222 142
rect 238 126 249 142
rect 211 119 249 126
rect 262 176 300 183
rect 262 160 273 176
rect 289 160 300 176
rect 262 142 300 160
rect 262 126 273 142
rect 289 126 300 142
rect 262 119 300 126
rect 313 142 351 183
rect 313 126 324 142
rect 340 126 351 142
rect 313 119 351 126
rect 364 176 398 183
rect 364 160 375 176
rect 391 160 398 176
rect 364 142 398 160
rect 364 126 375 142
rect 391 126 398 142
rect 364 119 398 126
rect 129 109 156 119
<< pdiff >>
rect 82 490 116 511
rect 82 474 89 490
rect 105 474 116 490
rect 82 456 116 474
rect 82 440 89 456
rect 105 440 116 456
rect 82 422 116 440
rect 82 406 89 422
rect 105 406 116 422
rect 82 399 116 406
rect 129 499 156 511
rect 129 490 167 499
rect 129 474 140 490
rect 156 474 167 490
rect 129 456 167 474
rect 129 440 140 456
rect 156 440 167 456
rect 129 422 167 440
rect 129 406 140 422
rect 156 406 167 422
rect 129 399 167 406
rect 180 399 198 499
rect 211 490 249 499
rect 211 474 222 490
rect 238 474 249 490
rect 211 456 249 474
rect 211 440 222 456
rect 238 440 249 456
rect 211 422 249 440
rect 211 406 222 422
rect 238 406 249 422
rect 211 399 249 406
rect 262 490 300 499
rect 262 474 273 490
rect 289 474 300 490
rect 262 456 300 474
rect 262 440 273 456
rect 289 440 300 456
rect 262 422 300 440
rect 262 406 273 422
rect 289 406 300 422
rect 262 399 300 406
rect 313 490 351 499
rect 313 474 324 490
rect 340 474 351 490
rect 313 456 351 474
rect 313 440 324 456
rect 340 440 351 456
rect 313 399 351 440
rect 364 490 398 499
rect 364 474 375 490
rect 391 474 398 490
rect 364 456 398 474
rect 364 440 375 456
rect 391 440 398 456
rect 364 422 398 440
rect 364 406 375 422
rect 391 406 398 422
rect 364 399 398 406
<< ndiffc >>
rect 89 160 105 176
rect 89 116 105 132
rect 140 160 156 176
rect 140 126 156 142
rect 222 160 238 176
rect 222 126 238 142
rect 273 160 289 176
rect 273 126 289 142
rect 324 126 340 142
rect 375 160 391 176
rect 375 126 391 142
<< pdiffc >>
rect 89 474 105 490
rect 89 440 105 456
rect 89 406 105 422
rect 140 474 156 490
rect 140 440 156 456
rect 140 406 156 422
rect 222 474 238 490
rect 222 440 238 456
rect 222 406 238 422
rect 273 474 289 490
rect 273 440 289 456
rect 273 406 289 422
rect 324 474 340 490
rect 324 440 340 456
rect 375 474 391 490
rect 375 440 391 456
rect 375 406 391 422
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
rect 167 566 364 579
rect 116 511 129 529
rect 167 499 180 566
rect 198 535 313 548
rect 198 499 211 535
rect 249 499 262 517
rect 300 499 313 535
rect 351 499 364 566
rect 116 385 129 399
rect 116 378 146 385
rect 167 381 180 399
rect 198 381 211 399
rect 249 385 262 399
rect 300 385 313 399
rect 351 385 364 399
rect 116 362 123 378
rect 139 362 146 378
rect 116 355 146 362
rect 249 378 279 385
rect 249 362 256 378
rect 272 362 279 378
rect 249 355 279 362
rect 297 378 327 385
rect 297 362 304 378
rect 320 362 327 378
rect 297 355 327 362
rect 345 378 375 385
rect 345 362 352 378
rect 368 362 375 378
rect 345 355 375 362
rect 116 220 146 227
rect 116 204 123 220
rect 139 204 146 220
rect 116 197 146 204
rect 249 220 279 227
rect 249 204 256 220
rect 272 204 279 220
rect 116 183 129 197
rect 167 183 180 201
rect 198 183 211 201
rect 249 197 279 204
rect 297 220 327 227
rect 297 204 304 220
rect 320 204 327 220
rect 297 197 327 204
rect 345 220 375 227
rect 345 204 352 220
rect 368 204 375 220
rect 345 197 375 204
rect 249 183 262 197
rect 300 183 313 197
rect 351 183 364 197
rect 116 91 129 109
rect 167 52 180 119
rect 198 83 211 119
rect 249 101 262 119
rect 300 83 313 119
rect 198 70 313 83
rect 351 52 364 119
rect 167 39 364 52
<< polycont >>
rect 123 362 139 378
rect 256 362 272 378
rect 304 362 320 378
rect 352 362 368 378
rect 123 204 139 220
rect 256 204 272 220
rect 304 204 320 220
rect 352 204 368 220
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
rect 89 490 105 495
rect 89 456 105 474
rect 89 422 105 440
rect 89 337 105 406
rect 140 490 156 605
rect 140 456 156 474
rect 140 422 156 440
rect 140 401 156 406
rect 222 490 238 495
rect 222 456 238 474
rect 222 422 238 440
rect 222 383 238 406
rect 273 490 289 495
rect 273 456 289 474
rect 273 422 289 440
rect 324 490 340 605
rect 324 456 340 474
rect 324 435 340 440
rect 375 490 391 495
rect 375 456 391 474
rect 375 422 391 440
rect 289 406 375 417
rect 273 401 391 406
rect 123 378 238 383
rect 139 362 238 378
rect 123 357 238 362
rect 256 378 272 383
rect 60 245 105 337
rect 89 176 105 245
rect 160 225 176 357
rect 256 337 272 362
rect 304 378 320 383
rect 304 337 320 362
rect 352 378 368 383
rect 352 337 368 362
rect 253 245 275 337
rect 301 245 323 337
rect 349 245 371 337
rect 123 220 238 225
rect 139 204 238 220
rect 123 199 238 204
rect 256 220 272 245
rect 256 199 272 204
rect 304 220 320 245
rect 304 199 320 204
rect 352 220 368 245
rect 352 199 368 204
rect 89 132 105 160
rect 89 111 105 116
rect 140 176 156 181
rect 140 142 156 160
rect 140 25 156 126
rect 222 176 238 199
rect 222 142 238 160
rect 222 121 238 126
rect 273 176 391 181
rect 289 165 375 176
rect 273 142 289 160
rect 273 121 289 126
rect 324 142 340 147
rect 324 25 340 126
rect 375 142 391 160
rect 375 121 391 126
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
port 5 nsew power bidirectional
rlabel metal1 0 -25 480 25 0 VSS
port 6 nsew ground bidirectional
rlabel metal1 60 270 105 318 0 Y
port 1 nsew signal output
rlabel metal1 349 270 371 318 0 A
port 2 nsew signal input
rlabel metal1 301 270 323 318 0 B
port 3 nsew signal input
rlabel metal1 253 270 275 318 0 C
port 4 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 480 630
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
