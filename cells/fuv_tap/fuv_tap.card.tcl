# ============================================================================
# fuv_tap.card.tcl    well and substrate tie, cell card
# ============================================================================

cell     fuv_tap "Well and substrate tie, row end cap"
sites    2

pin      VDD power
pin      VSS ground

note     "Tap diffusion fills both rings, with contacts strapped to the rails."
