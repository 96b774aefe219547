.SUBCKT bc_nand3_conv A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !(A&B&C), the same as FC-EPD's
MP1A X A VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1B X B VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1C X C VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MN1A X A N1 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1B N1 B N2 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1C N2 C VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
* PULL-UP Q1 AND PULL-DOWN Q2, AS IN FC-EPD
XQ1 VDD X Y VSS npn13G2 Nx=2
XQ2 Y NB2 VSS VSS npn13G2 Nx=2
* BASE DRIVE OF Q2: THREE SERIES NMOS FEED NB2 FROM Y, MN2 DISCHARGES IT
MD1A Y A D1 VSS sg13_hv_nmos m=1 w=6u l=450.00n ng=5
MD1B D1 B D2 VSS sg13_hv_nmos m=1 w=6u l=450.00n ng=5
MD1C D2 C NB2 VSS sg13_hv_nmos m=1 w=6u l=450.00n ng=5
MN2 NB2 X VSS VSS sg13_hv_nmos m=1 w=0.31u l=450.00n ng=1
.ENDS
