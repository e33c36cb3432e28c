magic
tech ihp-sg13g2
timestamp 1700000000
<< nwell >>
rect 20 470 220 620
<< nmos >>
rect 80 100 93 140
<< pmos >>
rect 80 525 93 565
<< ndiff >>
rect 40 100 80 140
rect 93 100 133 140
<< pdiff >>
rect 40 525 80 565
rect 93 525 133 565
<< labels >>
rlabel ndiff 41 101 41 101 0 x
rlabel pdiff 41 526 41 526 0 y
rlabel nmos 81 101 81 101 0 z
<< properties >>
string FIXED_BBOX 0 0 240 630
<< end >>
