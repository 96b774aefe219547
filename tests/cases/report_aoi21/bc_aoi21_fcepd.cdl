* A written case of the flattened schematic of bc_aoi21_fcepd: its logic unit and the shared driver of
* bc_nand3_fcepd placed in line, as gen writes the CDL of an FC-EPD gate.
.SUBCKT bc_aoi21_fcepd A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !((A1&A2)|B)
MP1A P A1 VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MP1B P A2 VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MP1C X B P VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MN1A X A1 N1 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1B N1 A2 VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1C X B VSS VSS sg13_hv_nmos m=1 w=1.5u l=450.00n ng=1
* THE SHARED DRIVER: X TO Y
XQ1 VDD X Y VSS npn13G2 Nx=2
XQ2 Y NB2 VSS VSS npn13G2 Nx=2
MP3 N3 X VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP2 NB2 F N3 VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MN3 NB2 F VSS VSS sg13_hv_nmos m=1 w=1.04u l=450.00n ng=1
MN2 NB2 X VSS VSS sg13_hv_nmos m=1 w=0.52u l=450.00n ng=1
MF1P F Y VDD VDD sg13_hv_pmos m=1 w=0.52u l=450.00n ng=1
MF1N F Y VSS VSS sg13_hv_nmos m=1 w=1.56u l=450.00n ng=2
MF2P Y F VDD VDD sg13_hv_pmos m=1 w=12u l=450.00n ng=8
MF2N Y F VSS VSS sg13_hv_nmos m=1 w=0.31u l=450.00n ng=1
.ENDS
