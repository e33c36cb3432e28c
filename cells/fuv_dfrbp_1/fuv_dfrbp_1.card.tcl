# ============================================================================
# fuv_dfrbp_1.card.tcl    reset flip-flop, drive 1, cell card
# ============================================================================

cell     fuv_dfrbp_1 "Rising-edge D flip-flop, active-low reset, drive 1"
sites    34

pin      Q       output
pin      Q_N     output
pin      CLK     input
pin      D       input
pin      RESET_B input
pin      VDD     power
pin      VSS     ground

flipflop IQ IQN clocked_on "CLK" next_state "D" clear "!RESET_B"
function Q   "IQ"
function Q_N "IQN"
peer     sg13g2_dfrbp_1
note     "RESET_B low clears both latches at once, whatever CLK does: Q goes low and Q_N high."
note     "The four latch nodes m, m_n, s and s_n keep their schematic names in the extracted netlist."
note     "The energy tables split the energy of a clock edge evenly between Q and Q_N, and clock edges that move no output carry none. The kit's library books clock energy in its own groups, so its energy rows here are not the same measure; the kit_compare figure dfrbp_energy_ratio, taken on the same waveforms over whole cycles, is the comparison."
