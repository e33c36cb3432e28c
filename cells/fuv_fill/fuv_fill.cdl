* ============================================================================
* fuv_fill.cdl    one-site row filler, schematic
* ============================================================================

.SUBCKT fuv_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
