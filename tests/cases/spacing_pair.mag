magic
tech ihp-sg13g2
timestamp 1700000000
use spacing_cell  cell_a
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 240 630
use spacing_cell  cell_b
timestamp 1700000000
transform 1 0 592 0 1 0
box 0 0 240 630
use spacing_cell  cell_c
timestamp 1700000000
transform 1 0 5000 0 1 0
box 0 0 240 630
<< end >>
