.SUBCKT hv_nor4_x2 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
* TWO CHAINS OF FOUR PMOS IN SERIES, ONE FINGER EACH, A AT VDD
MP0A N1A A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP1A N2A B N1A VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP2A N3A C N2A VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP3A Y D N3A VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP0B N1B A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP1B N2B B N1B VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP2B N3B C N2B VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP3B Y D N3B VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1 Y B VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN2 Y C VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN3 Y D VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
.ENDS
