.SUBCKT bc_nand3_fcepd A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !(A&B&C)
MP1A X A VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1B X B VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1C X C VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MN1A X A N1 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1B N1 B N2 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1C N2 C VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
* PULL-UP Q1 AND PULL-DOWN Q2
XQ1 VDD X Y VSS npn13G2 Nx=2
XQ2 Y NB2 VSS VSS npn13G2 Nx=4
* BASE DRIVE OF Q2
MP3 N3 X VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP2 NB2 F N3 VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MN3 NB2 F VSS VSS sg13_hv_nmos m=1 w=1.04u l=450.00n ng=1
MN2 NB2 X VSS VSS sg13_hv_nmos m=1 w=0.52u l=450.00n ng=1
* FEEDBACK INVERTERS FBI1 AND FBI2
MF1P F Y VDD VDD sg13_hv_pmos m=1 w=0.52u l=450.00n ng=1
MF1N F Y VSS VSS sg13_hv_nmos m=1 w=1.56u l=450.00n ng=2
MF2P Y F VDD VDD sg13_hv_pmos m=1 w=12u l=450.00n ng=8
MF2N Y F VSS VSS sg13_hv_nmos m=1 w=0.31u l=450.00n ng=1
.ENDS
