magic
tech ihp-sg13g2
timestamp 1797840000
use fuv_tap  tap_a_left
timestamp 1797725886
transform 1 0 0 0 1 0
box -24 -25 120 655
use fuv_tfilt_1  filt_a
timestamp 1797743340
transform 1 0 96 0 1 0
box -24 -25 648 655
use fuv_dfrbp_1  flop_a
timestamp 1797781682
transform 1 0 720 0 1 0
box -24 -25 1656 655
use fuv_tap  tap_a_right
timestamp 1797725886
transform 1 0 2352 0 1 0
box -24 -25 120 655
use fuv_tap  tap_band_ab_left
timestamp 1797725886
transform 1 0 0 0 -1 1260
box -24 -25 120 655
use fuv_maj3_1  vote
timestamp 1797742791
transform 1 0 96 0 -1 1260
box -24 -25 504 655
use fuv_fill  fill_band_ab
array 0 36 48 0 0 630
timestamp 1797801001
transform 1 0 576 0 -1 1260
box -24 -25 72 655
use fuv_tap  tap_band_ab_right
timestamp 1797725886
transform 1 0 2352 0 -1 1260
box -24 -25 120 655
use fuv_tap  tap_b_left
timestamp 1797725886
transform 1 0 0 0 1 1260
box -24 -25 120 655
use fuv_tfilt_1  filt_b
timestamp 1797743340
transform 1 0 96 0 1 1260
box -24 -25 648 655
use fuv_dfrbp_1  flop_b
timestamp 1797781682
transform 1 0 720 0 1 1260
box -24 -25 1656 655
use fuv_tap  tap_b_right
timestamp 1797725886
transform 1 0 2352 0 1 1260
box -24 -25 120 655
use fuv_tap  tap_band_bc_left
timestamp 1797725886
transform 1 0 0 0 -1 2520
box -24 -25 120 655
use fuv_fill  fill_band_bc
array 0 46 48 0 0 630
timestamp 1797801001
transform 1 0 96 0 -1 2520
box -24 -25 72 655
use fuv_tap  tap_band_bc_right
timestamp 1797725886
transform 1 0 2352 0 -1 2520
box -24 -25 120 655
use fuv_tap  tap_c_left
timestamp 1797725886
transform 1 0 0 0 1 2520
box -24 -25 120 655
use fuv_tfilt_1  filt_c
timestamp 1797743340
transform 1 0 96 0 1 2520
box -24 -25 648 655
use fuv_dfrbp_1  flop_c
timestamp 1797781682
transform 1 0 720 0 1 2520
box -24 -25 1656 655
use fuv_tap  tap_c_right
timestamp 1797725886
transform 1 0 2352 0 1 2520
box -24 -25 120 655
<< properties >>
string generator block/triple/triple.tcl
<< end >>
