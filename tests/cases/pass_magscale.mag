magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -2000 -2050 2288 3310
<< nwell >>
rect -48 588 336 1308
<< nmos >>
rect 100 200 180 226
<< pmos >>
rect 124 1000 184 1026
<< ndiff >>
rect 100 132 180 200
rect 100 226 180 294
<< pdiff >>
rect 124 932 184 1000
rect 124 1026 184 1094
<< ndiffc >>
rect 124 150 156 182
<< pdiffc >>
rect 138 950 170 982
<< psubdiff >>
rect 0 0 288 64
rect 0 64 30 480
rect 258 64 288 480
rect 0 480 288 540
<< nsubdiff >>
rect 0 636 288 696
rect 0 696 30 1196
rect 258 696 288 1196
rect 0 1196 288 1260
<< psubdiffcont >>
rect 18 18 50 50
rect 86 18 118 50
rect 154 18 186 50
rect 238 18 270 50
<< nsubdiffcont >>
rect 18 1210 50 1242
rect 86 1210 118 1242
rect 154 1210 186 1242
rect 238 1210 270 1242
<< poly >>
rect 64 200 100 226
rect 180 200 216 226
rect 88 1000 124 1026
rect 184 1000 220 1026
<< metal1 >>
rect 0 -50 288 18
rect 0 18 18 50
rect 50 18 86 50
rect 118 18 154 50
rect 186 18 238 50
rect 270 18 288 50
rect 0 1210 288 1310
<< labels >>
rlabel metal1 0 1210 288 1310 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -50 288 50 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 1260
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
