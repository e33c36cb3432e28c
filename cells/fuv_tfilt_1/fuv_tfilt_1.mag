magic
tech ihp-sg13g2
timestamp 1797743340
<< nwell >>
rect -24 294 648 654
<< nmos >>
rect 82 154 137 184
rect 175 154 230 184
rect 319 149 332 184
rect 372 149 385 184
rect 426 154 486 184
rect 527 110 540 184
<< pmos >>
rect 82 399 137 444
rect 175 399 230 444
rect 319 399 332 519
rect 372 399 385 519
rect 426 399 486 429
rect 527 399 540 511
<< ndiff >>
rect 48 177 82 184
rect 48 161 55 177
rect 71 161 82 177
rect 48 154 82 161
rect 137 177 175 184
rect 137 161 148 177
rect 164 161 175 177
rect 137 154 175 161
rect 230 177 264 184
rect 230 161 241 177
rect 257 161 264 177
rect 230 154 264 161
rect 285 177 319 184
rect 285 161 292 177
rect 308 161 319 177
rect 285 149 319 161
rect 332 149 372 184
rect 385 177 426 184
rect 385 161 396 177
rect 412 161 426 177
rect 385 154 426 161
rect 486 177 527 184
rect 486 161 500 177
rect 516 161 527 177
rect 486 154 527 161
rect 385 149 419 154
rect 493 143 527 154
rect 493 127 500 143
rect 516 127 527 143
rect 493 110 527 127
rect 540 177 574 184
rect 540 161 551 177
rect 567 161 574 177
rect 540 143 574 161
rect 540 127 551 143
rect 567 127 574 143
rect 540 110 574 127
<< pdiff >>
rect 285 490 319 519
rect 285 474 292 490
rect 308 474 319 490
rect 285 456 319 474
rect 48 422 82 444
rect 48 406 55 422
rect 71 406 82 422
rect 48 399 82 406
rect 137 422 175 444
rect 137 406 148 422
rect 164 406 175 422
rect 137 399 175 406
rect 230 422 264 444
rect 230 406 241 422
rect 257 406 264 422
rect 230 399 264 406
rect 285 440 292 456
rect 308 440 319 456
rect 285 422 319 440
rect 285 406 292 422
rect 308 406 319 422
rect 285 399 319 406
rect 332 399 372 519
rect 385 490 419 519
rect 385 474 396 490
rect 412 474 419 490
rect 385 456 419 474
rect 385 440 396 456
rect 412 440 419 456
rect 385 429 419 440
rect 493 490 527 511
rect 493 474 500 490
rect 516 474 527 490
rect 493 456 527 474
rect 493 440 500 456
rect 516 440 527 456
rect 493 429 527 440
rect 385 422 426 429
rect 385 406 396 422
rect 412 406 426 422
rect 385 399 426 406
rect 486 422 527 429
rect 486 406 500 422
rect 516 406 527 422
rect 486 399 527 406
rect 540 490 574 511
rect 540 474 551 490
rect 567 474 574 490
rect 540 456 574 474
rect 540 440 551 456
rect 567 440 574 456
rect 540 422 574 440
rect 540 406 551 422
rect 567 406 574 422
rect 540 399 574 406
<< ndiffc >>
rect 55 161 71 177
rect 148 161 164 177
rect 241 161 257 177
rect 292 161 308 177
rect 396 161 412 177
rect 500 161 516 177
rect 500 127 516 143
rect 551 161 567 177
rect 551 127 567 143
<< pdiffc >>
rect 292 474 308 490
rect 55 406 71 422
rect 148 406 164 422
rect 241 406 257 422
rect 292 440 308 456
rect 292 406 308 422
rect 396 474 412 490
rect 396 440 412 456
rect 500 474 516 490
rect 500 440 516 456
rect 396 406 412 422
rect 500 406 516 422
rect 551 474 567 490
rect 551 440 567 456
rect 551 406 567 422
<< psubdiff >>
rect 0 240 624 270
rect 0 32 15 240
rect 609 32 624 240
rect 0 25 624 32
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
rect 433 9 451 25
rect 467 9 485 25
rect 501 9 519 25
rect 535 9 553 25
rect 569 9 599 25
rect 615 9 624 25
rect 0 0 624 9
<< nsubdiff >>
rect 0 621 624 630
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
rect 433 605 451 621
rect 467 605 485 621
rect 501 605 519 621
rect 535 605 553 621
rect 569 605 599 621
rect 615 605 624 621
rect 0 598 624 605
rect 0 348 15 598
rect 609 348 624 598
rect 0 318 624 348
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
rect 451 9 467 25
rect 485 9 501 25
rect 519 9 535 25
rect 553 9 569 25
rect 599 9 615 25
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
rect 451 605 467 621
rect 485 605 501 621
rect 519 605 535 621
rect 553 605 569 621
rect 599 605 615 621
<< poly >>
rect 426 570 574 577
rect 82 555 385 568
rect 82 444 137 555
rect 319 519 332 537
rect 372 519 385 555
rect 426 564 551 570
rect 175 444 230 462
rect 426 429 486 564
rect 544 554 551 564
rect 567 554 574 570
rect 544 547 574 554
rect 527 511 540 529
rect 82 381 137 399
rect 175 378 230 399
rect 319 385 332 399
rect 372 385 385 399
rect 175 362 194 378
rect 210 362 230 378
rect 175 355 230 362
rect 285 378 332 385
rect 285 362 292 378
rect 308 362 332 378
rect 285 355 332 362
rect 355 378 385 385
rect 426 381 486 399
rect 527 385 540 399
rect 355 362 362 378
rect 378 362 385 378
rect 355 355 385 362
rect 507 378 540 385
rect 507 362 514 378
rect 530 362 540 378
rect 507 355 540 362
rect 175 221 230 228
rect 175 205 194 221
rect 210 205 230 221
rect 82 184 137 202
rect 175 184 230 205
rect 285 221 332 228
rect 285 205 292 221
rect 308 205 332 221
rect 285 198 332 205
rect 355 221 385 228
rect 355 205 362 221
rect 378 205 385 221
rect 355 198 385 205
rect 507 221 540 228
rect 507 205 514 221
rect 530 205 540 221
rect 319 184 332 198
rect 372 184 385 198
rect 426 184 486 202
rect 507 198 540 205
rect 527 184 540 198
rect 82 113 137 154
rect 175 136 230 154
rect 319 131 332 149
rect 372 113 385 149
rect 82 100 385 113
rect 426 57 486 154
rect 527 92 540 110
rect 544 67 574 74
rect 544 57 551 67
rect 426 51 551 57
rect 567 51 574 67
rect 426 44 574 51
<< polycont >>
rect 551 554 567 570
rect 194 362 210 378
rect 292 362 308 378
rect 362 362 378 378
rect 514 362 530 378
rect 194 205 210 221
rect 292 205 308 221
rect 362 205 378 221
rect 514 205 530 221
rect 551 51 567 67
<< metal1 >>
rect 0 621 624 655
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
rect 433 605 451 621
rect 467 605 485 621
rect 501 605 519 621
rect 535 605 553 621
rect 569 605 599 621
rect 615 605 624 621
rect 55 422 71 427
rect 55 383 71 406
rect 148 422 164 605
rect 292 490 308 605
rect 292 456 308 474
rect 148 401 164 406
rect 241 422 257 427
rect 241 383 257 406
rect 292 422 308 440
rect 292 401 308 406
rect 396 490 412 495
rect 396 456 412 474
rect 396 422 412 440
rect 396 383 412 406
rect 500 490 516 605
rect 500 456 516 474
rect 500 422 516 440
rect 500 401 516 406
rect 551 570 567 575
rect 551 490 567 554
rect 551 456 567 474
rect 551 422 567 440
rect 55 378 210 383
rect 55 362 194 378
rect 55 357 210 362
rect 241 378 308 383
rect 241 362 292 378
rect 241 357 308 362
rect 362 378 378 383
rect 55 226 71 357
rect 241 226 257 357
rect 362 337 378 362
rect 349 245 378 337
rect 55 221 210 226
rect 55 205 194 221
rect 55 200 210 205
rect 241 221 308 226
rect 241 205 292 221
rect 241 200 308 205
rect 362 221 378 245
rect 362 200 378 205
rect 396 378 530 383
rect 396 362 514 378
rect 396 357 530 362
rect 396 226 412 357
rect 551 337 567 406
rect 541 245 567 337
rect 396 221 530 226
rect 396 205 514 221
rect 396 200 530 205
rect 55 177 71 200
rect 55 156 71 161
rect 148 177 164 182
rect 148 25 164 161
rect 241 177 257 200
rect 241 156 257 161
rect 292 177 308 182
rect 292 25 308 161
rect 396 177 412 200
rect 396 156 412 161
rect 500 177 516 182
rect 500 143 516 161
rect 500 25 516 127
rect 551 177 567 245
rect 551 143 567 161
rect 551 67 567 127
rect 551 46 567 51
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
rect 433 9 451 25
rect 467 9 485 25
rect 501 9 519 25
rect 535 9 553 25
rect 569 9 599 25
rect 615 9 624 25
rect 0 -25 624 9
<< labels >>
rlabel metal1 0 605 624 655 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -25 624 25 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 541 270 567 318 0 Y
port 1 nsew signal output
rlabel metal1 349 270 378 318 0 A
port 2 nsew signal input
rlabel ndiff 386 150 386 150 0 guard
<< properties >>
string FIXED_BBOX 0 0 624 630
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
