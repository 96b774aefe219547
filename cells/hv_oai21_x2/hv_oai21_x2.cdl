.SUBCKT hv_oai21_x2 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MP0 Y A1 P VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1 P A2 VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP2 Y B VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MN0 N A1 VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1 N A2 VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN2 Y B N VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
.ENDS
