# ============================================================================
# tmr8_small.def    three fenced copies of three bits, hand-placed
# ============================================================================
# Distances by hand (flip-flop 16.32 by 6.30 um, regions one row apart):
#   bit 0: a-b 6.30 (same x), b-c hypot(38.40 - 17.28, 6.30) = 22.04
#   bit 1: a-b hypot(38.40 - 35.52, 6.30) = 6.93, b-c 6.30 (same x)
#   bit 2: a-b hypot(38.40 - 35.52, 6.30) = 6.93, b-c 22.04
#   every a-c pair is at least 18.90 apart

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tmr8_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 57600 31500 ) ;
ROW ROW_0 FuvSite 0 0 N DO 120 BY 1 STEP 480 0 ;
ROW ROW_1 FuvSite 0 6300 FS DO 120 BY 1 STEP 480 0 ;
ROW ROW_2 FuvSite 0 12600 N DO 120 BY 1 STEP 480 0 ;
ROW ROW_3 FuvSite 0 18900 FS DO 120 BY 1 STEP 480 0 ;
ROW ROW_4 FuvSite 0 25200 N DO 120 BY 1 STEP 480 0 ;
REGIONS 3 ;
    - region_a ( 960 0 ) ( 56640 6300 ) + TYPE FENCE ;
    - region_b ( 960 12600 ) ( 56640 18900 ) + TYPE FENCE ;
    - region_c ( 960 25200 ) ( 56640 31500 ) + TYPE FENCE ;
END REGIONS
COMPONENTS 19 ;
    - flop_a_0 fuv_dfrbp_1 + PLACED ( 960 0 ) N ;
    - flop_a_1 fuv_dfrbp_1 + PLACED ( 38400 0 ) N ;
    - flop_a_2 fuv_dfrbp_1 + PLACED ( 19200 0 ) N ;
    - flop_b_0 fuv_dfrbp_1 + PLACED ( 960 12600 ) N ;
    - flop_b_1 fuv_dfrbp_1 + PLACED ( 19200 12600 ) N ;
    - flop_b_2 fuv_dfrbp_1 + PLACED ( 38400 12600 ) N ;
    - flop_c_0 fuv_dfrbp_1 + PLACED ( 38400 25200 ) N ;
    - flop_c_1 fuv_dfrbp_1 + PLACED ( 19200 25200 ) N ;
    - flop_c_2 fuv_dfrbp_1 + PLACED ( 960 25200 ) N ;
    - PHY_EDGE_ROW_0_Left fuv_tap + FIXED ( 0 0 ) N ;
    - PHY_EDGE_ROW_0_Right fuv_tap + FIXED ( 56640 0 ) N ;
    - PHY_EDGE_ROW_1_Left fuv_tap + FIXED ( 0 6300 ) FS ;
    - PHY_EDGE_ROW_1_Right fuv_tap + FIXED ( 56640 6300 ) FS ;
    - PHY_EDGE_ROW_2_Left fuv_tap + FIXED ( 0 12600 ) N ;
    - PHY_EDGE_ROW_2_Right fuv_tap + FIXED ( 56640 12600 ) N ;
    - PHY_EDGE_ROW_3_Left fuv_tap + FIXED ( 0 18900 ) FS ;
    - PHY_EDGE_ROW_3_Right fuv_tap + FIXED ( 56640 18900 ) FS ;
    - PHY_EDGE_ROW_4_Left fuv_tap + FIXED ( 0 25200 ) N ;
    - PHY_EDGE_ROW_4_Right fuv_tap + FIXED ( 56640 25200 ) N ;
END COMPONENTS
GROUPS 3 ;
    - copy_a flop_a_0 flop_a_1 flop_a_2 + REGION region_a ;
    - copy_b flop_b_0 flop_b_1 flop_b_2 + REGION region_b ;
    - copy_c flop_c_0 flop_c_1 flop_c_2 + REGION region_c ;
END GROUPS
END DESIGN
