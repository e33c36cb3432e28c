* ============================================================================
* fuv_dmaj3_1.cdl    footed domino majority gate, drive 1, schematic
* ============================================================================

.SUBCKT fuv_dmaj3_1 Y A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:B VSS:B

* precharge and foot
MP1 dyn CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 foot CLK VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1

* evaluation network
MN2 low_series A foot VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 dyn B low_series VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 dyn C low_shared VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 low_shared B foot VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN6 low_shared A foot VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1

* weak keeper on dyn
MP2 dyn Y VDD VDD sg13_lv_pmos m=1 w=0.39u l=0.30u ng=1

* output inverter
MN7 Y dyn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 Y dyn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
