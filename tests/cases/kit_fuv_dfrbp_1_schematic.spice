* ============================================================================
* kit_fuv_dfrbp_1_schematic.spice    fuv_dfrbp_1 stand-in, devices without parasitics
* ============================================================================
* The devices of an earlier draft of the fuv_dfrbp_1 schematic (Q driven
* from s_n, before the qb inverter), kept fixed as the kit_compare tests'
* flip-flop. It is not the cell's current schematic.

.subckt fuv_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN1 clkn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP1 clkn CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XN2 clkp clkn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP2 clkp clkn VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XN3 d_n D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 d_n D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN5 d_n clkn m VSS sg13_lv_nmos w=0.42u l=0.13u
XP5 d_n clkp m VDD sg13_lv_pmos w=0.42u l=0.13u
XN6 m_n m VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XP6 m_n m VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XN7 mfb m_n mfbs VSS sg13_lv_nmos w=0.42u l=0.13u
XN8 mfbs RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP7 mfb m_n VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP8 mfb RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN9 mfb clkp m VSS sg13_lv_nmos w=0.42u l=0.13u
XP9 mfb clkn m VDD sg13_lv_pmos w=0.42u l=0.13u
XN10 m_n clkp s VSS sg13_lv_nmos w=0.70u l=0.13u
XP10 m_n clkn s VDD sg13_lv_pmos w=1.00u l=0.13u
XN11 s_n s sns VSS sg13_lv_nmos w=0.64u l=0.13u
XN12 sns RESET_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP11 s_n s VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XP12 s_n RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN13 sfb s_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP13 sfb s_n VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN14 sfb clkn s VSS sg13_lv_nmos w=0.42u l=0.13u
XP14 sfb clkp s VDD sg13_lv_pmos w=0.42u l=0.13u
XN15 Q s_n VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XP15 Q s_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XN16 Q_N s VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XP16 Q_N s VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ends fuv_dfrbp_1
