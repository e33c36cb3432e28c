# ============================================================================
# fuv_maj3_1.card.tcl    static majority voter, drive 1, cell card
# ============================================================================

cell      fuv_maj3_1 "Majority of three, drive 1"
sites     10

pin       Y   output
pin       A   input
pin       B   input
pin       C   input
pin       VDD power
pin       VSS ground

function  Y   "(A & B) | (B & C) | (C & A)"
composite kit_maj3 sg13g2_and2_1 sg13g2_or2_1 sg13g2_a21o_1
