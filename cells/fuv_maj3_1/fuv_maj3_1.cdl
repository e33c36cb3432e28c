* ============================================================================
* fuv_maj3_1.cdl    static majority voter, drive 1, schematic
* ============================================================================

.SUBCKT fuv_maj3_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B

* inverting majority, pull-down
MN1 low_series A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 vote_n B low_series VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 vote_n C low_shared VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 low_shared B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 low_shared A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1

* inverting majority, pull-up
MP1 high_series A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP2 vote_n B high_series VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP3 vote_n C high_shared VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP4 high_shared B VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP5 high_shared A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1

* output inverter
MN6 Y vote_n VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 Y vote_n VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
