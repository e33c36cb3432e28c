* ============================================================================
* fuv_inv_2.cdl    inverter, drive 2, schematic
* ============================================================================

.SUBCKT fuv_inv_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
