# ============================================================================
# fuv_tfilt_1.card.tcl    guard-gate transient filter, drive 1, cell card
# ============================================================================

cell     fuv_tfilt_1 "Guard-gate transient filter, drive 1"
sites    13

pin      Y   output
pin      A   input
pin      VDD power
pin      VSS ground

function Y   "A"
peer     sg13g2_dlygate4sd3_1 Y=X
note     "Pulses on A shorter than the filter width are removed, high and low alike."
note     "The kit peer sg13g2_dlygate4sd3_1 is a delay cell without a filter width, so it is compared for delay, energy, leakage and area only."
