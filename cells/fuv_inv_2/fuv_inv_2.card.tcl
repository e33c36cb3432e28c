# ============================================================================
# fuv_inv_2.card.tcl    inverter, drive 2, cell card
# ============================================================================

cell     fuv_inv_2 "Inverter, drive 2"
sites    5

pin      Y   output
pin      A   input
pin      VDD power
pin      VSS ground

function Y   "!A"
peer     sg13g2_inv_1 sg13g2_inv_2
