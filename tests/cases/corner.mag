magic
tech ihp-sg13g2
timestamp 1700000000
<< checkpaint >>
rect -1000 -1025 1144 1655
<< nwell >>
rect -24 294 168 654
<< nmos >>
rect 54 71 67 111
<< pmos >>
rect 60 450 73 490
<< psubdiff >>
rect 0 0 144 32
rect 0 32 15 240
rect 15 32 30 47
rect 129 32 144 240
rect 0 240 144 270
<< nsubdiff >>
rect 0 318 144 348
rect 0 348 15 598
rect 129 348 144 598
rect 0 598 144 630
<< psubdiffcont >>
rect 9 9 25 25
rect 43 9 59 25
rect 77 9 93 25
rect 119 9 135 25
<< nsubdiffcont >>
rect 9 605 25 621
rect 43 605 59 621
rect 77 605 93 621
rect 119 605 135 621
<< metal1 >>
rect 0 -25 144 25
rect 0 605 144 655
<< labels >>
rlabel metal1 0 605 144 655 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -25 144 25 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 630
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
