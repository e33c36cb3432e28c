# ============================================================================
# fuv_fill.card.tcl    one-site row filler, cell card
# ============================================================================

cell     fuv_fill "Row filler, rails, wells and rings only"
sites    1

pin      VDD power
pin      VSS ground

note     "Tap diffusion is solid across both rings, with one contact to each rail."
