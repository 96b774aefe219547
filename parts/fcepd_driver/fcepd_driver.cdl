* The FC-EPD driver, the shared part of every FC-EPD gate: X (the logic unit's output) to Y, non-inverting.
* A gate's schematic.cdl places it as one instance; nabix gen flattens it into the gate's CDL.
.SUBCKT fcepd_driver X Y VDD VSS
* PULL-UP Q1 AND PULL-DOWN Q2
XQ1 VDD X Y VSS npn13G2 Nx=2
XQ2 Y NB2 VSS VSS npn13G2 Nx=2
* BASE DRIVE OF Q2
MP3 N3 X VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MP2 NB2 F N3 VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MN3 NB2 F VSS VSS sg13_hv_nmos m=1 w=1.04u l=450.00n ng=1
MN2 NB2 X VSS VSS sg13_hv_nmos m=1 w=0.52u l=450.00n ng=1
* FEEDBACK INVERTERS FBI1 AND FBI2
MF1P F Y VDD VDD sg13_hv_pmos m=1 w=0.78u l=450.00n ng=1
MF1N F Y VSS VSS sg13_hv_nmos m=1 w=1.56u l=450.00n ng=2
MF2P Y F VDD VDD sg13_hv_pmos m=1 w=12u l=450.00n ng=8
MF2N Y F VSS VSS sg13_hv_nmos m=1 w=0.78u l=450.00n ng=1
.ENDS
