.SUBCKT hv_nand3_x1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MN0 N1 A VSS VSS sg13_hv_nmos m=1 l=450.00n ng=1
.ENDS
