magic
tech ihp-sg13g2
timestamp 1797801001
<< checkpaint >>
rect -1000 1654 1048 1655
rect -1024 -706 1072 1654
rect -1000 -1025 1048 -706
<< nwell >>
rect -24 294 72 654
<< psubdiff >>
rect 0 25 48 270
rect 0 9 23 25
rect 39 9 48 25
rect 0 0 48 9
<< nsubdiff >>
rect 0 621 48 630
rect 0 605 23 621
rect 39 605 48 621
rect 0 318 48 605
<< psubdiffcont >>
rect 23 9 39 25
<< nsubdiffcont >>
rect 23 605 39 621
<< metal1 >>
rect 0 621 48 655
rect 0 605 23 621
rect 39 605 48 621
rect 0 9 23 25
rect 39 9 48 25
rect 0 -25 48 9
<< labels >>
rlabel metal1 0 605 48 655 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -25 48 25 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 630
string LEFclass CORE SPACER
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
