.SUBCKT hv_nand3_x4 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MP1 Y B VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MP2 Y C VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MN0 N1 A VSS VSS sg13_hv_nmos m=1 w=6u l=450.00n ng=4
MN1 N2 B N1 VSS sg13_hv_nmos m=1 w=6u l=450.00n ng=4
MN2 Y C N2 VSS sg13_hv_nmos m=1 w=6u l=450.00n ng=4
.ENDS
