magic
tech ihp-sg13g2
timestamp 1797725870
<< checkpaint >>
rect -1000 1654 1240 1655
rect -1024 -706 1264 1654
rect -1000 -1025 1240 -706
<< nwell >>
rect -24 294 264 654
<< nmos >>
rect 88 110 101 184
rect 139 110 152 184
<< pmos >>
rect 88 402 101 514
rect 139 402 152 514
<< ndiff >>
rect 54 167 88 184
rect 54 151 61 167
rect 77 151 88 167
rect 54 133 88 151
rect 54 117 61 133
rect 77 117 88 133
rect 54 110 88 117
rect 101 167 139 184
rect 101 151 112 167
rect 128 151 139 167
rect 101 133 139 151
rect 101 117 112 133
rect 128 117 139 133
rect 101 110 139 117
rect 152 167 186 184
rect 152 151 163 167
rect 179 151 186 167
rect 152 133 186 151
rect 152 117 163 133
rect 179 117 186 133
rect 152 110 186 117
<< pdiff >>
rect 54 498 88 514
rect 54 482 61 498
rect 77 482 88 498
rect 54 464 88 482
rect 54 448 61 464
rect 77 448 88 464
rect 54 430 88 448
rect 54 414 61 430
rect 77 414 88 430
rect 54 402 88 414
rect 101 498 139 514
rect 101 482 112 498
rect 128 482 139 498
rect 101 464 139 482
rect 101 448 112 464
rect 128 448 139 464
rect 101 430 139 448
rect 101 414 112 430
rect 128 414 139 430
rect 101 402 139 414
rect 152 498 186 514
rect 152 482 163 498
rect 179 482 186 498
rect 152 464 186 482
rect 152 448 163 464
rect 179 448 186 464
rect 152 430 186 448
rect 152 414 163 430
rect 179 414 186 430
rect 152 402 186 414
<< ndiffc >>
rect 61 151 77 167
rect 61 117 77 133
rect 112 151 128 167
rect 112 117 128 133
rect 163 151 179 167
rect 163 117 179 133
<< pdiffc >>
rect 61 482 77 498
rect 61 448 77 464
rect 61 414 77 430
rect 112 482 128 498
rect 112 448 128 464
rect 112 414 128 430
rect 163 482 179 498
rect 163 448 179 464
rect 163 414 179 430
<< psubdiff >>
rect 0 240 240 270
rect 0 32 15 240
rect 225 32 240 240
rect 0 25 240 32
rect 0 9 9 25
rect 25 9 43 25
rect 59 9 77 25
rect 93 9 111 25
rect 127 9 145 25
rect 161 9 179 25
rect 195 9 215 25
rect 231 9 240 25
rect 0 0 240 9
<< nsubdiff >>
rect 0 621 240 630
rect 0 605 9 621
rect 25 605 43 621
rect 59 605 77 621
rect 93 605 111 621
rect 127 605 145 621
rect 161 605 179 621
rect 195 605 215 621
rect 231 605 240 621
rect 0 598 240 605
rect 0 348 15 598
rect 225 348 240 598
rect 0 318 240 348
<< psubdiffcont >>
rect 9 9 25 25
rect 43 9 59 25
rect 77 9 93 25
rect 111 9 127 25
rect 145 9 161 25
rect 179 9 195 25
rect 215 9 231 25
<< nsubdiffcont >>
rect 9 605 25 621
rect 43 605 59 621
rect 77 605 93 621
rect 111 605 127 621
rect 145 605 161 621
rect 179 605 195 621
rect 215 605 231 621
<< poly >>
rect 88 514 101 532
rect 139 514 152 532
rect 88 390 101 402
rect 139 390 152 402
rect 57 383 152 390
rect 57 367 64 383
rect 80 367 152 383
rect 57 360 152 367
rect 57 219 152 226
rect 57 203 64 219
rect 80 203 152 219
rect 57 196 152 203
rect 88 184 101 196
rect 139 184 152 196
rect 88 92 101 110
rect 139 92 152 110
<< polycont >>
rect 64 367 80 383
rect 64 203 80 219
<< metal1 >>
rect 0 621 240 655
rect 0 605 9 621
rect 25 605 43 621
rect 59 605 77 621
rect 93 605 111 621
rect 127 605 145 621
rect 161 605 179 621
rect 195 605 215 621
rect 231 605 240 621
rect 56 498 82 605
rect 56 482 61 498
rect 77 482 82 498
rect 56 464 82 482
rect 56 448 61 464
rect 77 448 82 464
rect 56 430 82 448
rect 56 414 61 430
rect 77 414 82 430
rect 56 409 82 414
rect 107 498 133 503
rect 107 482 112 498
rect 128 482 133 498
rect 107 464 133 482
rect 107 448 112 464
rect 128 448 133 464
rect 107 430 133 448
rect 107 414 112 430
rect 128 414 133 430
rect 59 383 85 388
rect 59 367 64 383
rect 80 367 85 383
rect 59 219 85 367
rect 59 203 64 219
rect 80 203 85 219
rect 59 198 85 203
rect 56 167 82 172
rect 56 151 61 167
rect 77 151 82 167
rect 56 133 82 151
rect 56 117 61 133
rect 77 117 82 133
rect 56 25 82 117
rect 107 167 133 414
rect 158 498 184 605
rect 158 482 163 498
rect 179 482 184 498
rect 158 464 184 482
rect 158 448 163 464
rect 179 448 184 464
rect 158 430 184 448
rect 158 414 163 430
rect 179 414 184 430
rect 158 409 184 414
rect 107 151 112 167
rect 128 151 133 167
rect 107 133 133 151
rect 107 117 112 133
rect 128 117 133 133
rect 107 112 133 117
rect 158 167 184 172
rect 158 151 163 167
rect 179 151 184 167
rect 158 133 184 151
rect 158 117 163 133
rect 179 117 184 133
rect 158 25 184 117
rect 0 9 9 25
rect 25 9 43 25
rect 59 9 77 25
rect 93 9 111 25
rect 127 9 145 25
rect 161 9 179 25
rect 195 9 215 25
rect 231 9 240 25
rect 0 -25 240 9
<< labels >>
rlabel metal1 0 605 240 655 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -25 240 25 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 107 270 133 318 0 Y
port 1 nsew signal output
rlabel metal1 59 270 85 318 0 A
port 2 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 240 630
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
