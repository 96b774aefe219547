.SUBCKT hv_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
