.SUBCKT fuv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
