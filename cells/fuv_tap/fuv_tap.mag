magic
tech ihp-sg13g2
timestamp 1797725886
<< checkpaint >>
rect -1000 1654 1096 1655
rect -1024 -706 1120 1654
rect -1000 -1025 1096 -706
<< nwell >>
rect -24 294 120 654
<< psubdiff >>
rect 0 263 96 270
rect 0 247 9 263
rect 25 247 71 263
rect 87 247 96 263
rect 0 229 96 247
rect 0 213 9 229
rect 25 213 71 229
rect 87 213 96 229
rect 0 195 96 213
rect 0 179 9 195
rect 25 179 71 195
rect 87 179 96 195
rect 0 161 96 179
rect 0 145 9 161
rect 25 145 71 161
rect 87 145 96 161
rect 0 127 96 145
rect 0 111 9 127
rect 25 111 71 127
rect 87 111 96 127
rect 0 93 96 111
rect 0 77 9 93
rect 25 77 71 93
rect 87 77 96 93
rect 0 59 96 77
rect 0 43 9 59
rect 25 43 71 59
rect 87 43 96 59
rect 0 25 96 43
rect 0 9 9 25
rect 25 9 71 25
rect 87 9 96 25
rect 0 0 96 9
<< nsubdiff >>
rect 0 621 96 630
rect 0 605 9 621
rect 25 605 71 621
rect 87 605 96 621
rect 0 587 96 605
rect 0 571 9 587
rect 25 571 71 587
rect 87 571 96 587
rect 0 553 96 571
rect 0 537 9 553
rect 25 537 71 553
rect 87 537 96 553
rect 0 519 96 537
rect 0 503 9 519
rect 25 503 71 519
rect 87 503 96 519
rect 0 485 96 503
rect 0 469 9 485
rect 25 469 71 485
rect 87 469 96 485
rect 0 451 96 469
rect 0 435 9 451
rect 25 435 71 451
rect 87 435 96 451
rect 0 417 96 435
rect 0 401 9 417
rect 25 401 71 417
rect 87 401 96 417
rect 0 383 96 401
rect 0 367 9 383
rect 25 367 71 383
rect 87 367 96 383
rect 0 349 96 367
rect 0 333 9 349
rect 25 333 71 349
rect 87 333 96 349
rect 0 318 96 333
<< psubdiffcont >>
rect 9 247 25 263
rect 71 247 87 263
rect 9 213 25 229
rect 71 213 87 229
rect 9 179 25 195
rect 71 179 87 195
rect 9 145 25 161
rect 71 145 87 161
rect 9 111 25 127
rect 71 111 87 127
rect 9 77 25 93
rect 71 77 87 93
rect 9 43 25 59
rect 71 43 87 59
rect 9 9 25 25
rect 71 9 87 25
<< nsubdiffcont >>
rect 9 605 25 621
rect 71 605 87 621
rect 9 571 25 587
rect 71 571 87 587
rect 9 537 25 553
rect 71 537 87 553
rect 9 503 25 519
rect 71 503 87 519
rect 9 469 25 485
rect 71 469 87 485
rect 9 435 25 451
rect 71 435 87 451
rect 9 401 25 417
rect 71 401 87 417
rect 9 367 25 383
rect 71 367 87 383
rect 9 333 25 349
rect 71 333 87 349
<< metal1 >>
rect 0 621 96 655
rect 0 605 9 621
rect 25 605 71 621
rect 87 605 96 621
rect 9 587 25 605
rect 9 553 25 571
rect 9 519 25 537
rect 9 485 25 503
rect 9 451 25 469
rect 9 417 25 435
rect 9 383 25 401
rect 9 349 25 367
rect 9 328 25 333
rect 71 587 87 605
rect 71 553 87 571
rect 71 519 87 537
rect 71 485 87 503
rect 71 451 87 469
rect 71 417 87 435
rect 71 383 87 401
rect 71 349 87 367
rect 71 328 87 333
rect 9 263 25 268
rect 9 229 25 247
rect 9 195 25 213
rect 9 161 25 179
rect 9 127 25 145
rect 9 93 25 111
rect 9 59 25 77
rect 9 25 25 43
rect 71 263 87 268
rect 71 229 87 247
rect 71 195 87 213
rect 71 161 87 179
rect 71 127 87 145
rect 71 93 87 111
rect 71 59 87 77
rect 71 25 87 43
rect 0 9 9 25
rect 25 9 71 25
rect 87 9 96 25
rect 0 -25 96 9
<< labels >>
rlabel metal1 0 605 96 655 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -25 96 25 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 630
string LEFclass CORE WELLTAP
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
