* ============================================================================
* fuv_tfilt_1.cdl    guard-gate transient filter, drive 1, schematic
* ============================================================================

.SUBCKT fuv_tfilt_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* delay chain, two long-channel inverters
MN1 chain1 A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.55u ng=1
MP1 chain1 A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.55u ng=1
MN2 delayed chain1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.55u ng=1
MP2 delayed chain1 VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.55u ng=1

* C-element of A and delayed
MN3 guard A pulldown VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MN4 pulldown delayed VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MP3 guard A pullup VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MP4 pullup delayed VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1

* weak keeper on guard
MN5 guard Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.60u ng=1
MP5 guard Y VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.60u ng=1

* output inverter
MN6 Y guard VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 Y guard VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
