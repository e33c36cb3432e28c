* ============================================================================
* fuv_dfrbp_1.cdl    reset flip-flop, drive 1, schematic
* ============================================================================

.SUBCKT fuv_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B

* clock inverters
MN1 clkn CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 clkn CLK VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN2 clkp clkn VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP2 clkp clkn VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1

* input nand of D and RESET_B, which clears the master while CLK is low
MN3 d_n D din VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 din RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 d_n D VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP4 d_n RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* master input gate, open while CLK is low
MN5 d_n clkn m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 d_n clkp m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* master forward inverter
MN6 m_n m VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP6 m_n m VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1

* master feedback nand of m_n and RESET_B, which clears the master while CLK is high
MN7 mfb m_n mfbs VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 mfbs RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 mfb m_n VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP8 mfb RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* master feedback gate, open while CLK is high
MN9 mfb clkp m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP9 mfb clkn m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* slave input gate, open while CLK is high
MN10 m_n clkp s VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP10 m_n clkn s VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1

* slave nand of s and RESET_B
MN11 s_n s sns VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 sns RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP11 s_n s VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP12 s_n RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* slave feedback inverter
MN13 sfb s_n VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP13 sfb s_n VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* slave feedback gate, open while CLK is low
MN14 sfb clkn s VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP14 sfb clkp s VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1

* output inverters, Q through qb
MN15 Q_N s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP15 Q_N s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN16 qb s VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP16 qb s VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN17 Q qb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP17 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
