* bc_nand3_fcepd in the form that extraction writes, written for the test: the driver's devices of the pair
* (2, 4) in their fingers, the logic unit, one wiring capacitor, and MN3 left out
.subckt bc_nand3_fcepd A B C Y VDD VSS
X1 x A VDD VDD sg13_hv_pmos w=3u l=0.45u
X2 x B VDD VDD sg13_hv_pmos w=3u l=0.45u
X3 x C VDD VDD sg13_hv_pmos w=3u l=0.45u
X4 x A n1 VSS sg13_hv_nmos w=3u l=0.45u
X5 n1 B n2 VSS sg13_hv_nmos w=3u l=0.45u
X6 n2 C VSS VSS sg13_hv_nmos w=3u l=0.45u
XQ1 VDD x Y VSS npn13g2 nx=2
XQ2 Y nb2 VSS VSS npn13g2 nx=4
X7 VDD x n3 VDD sg13_hv_pmos ad=0.6075p pd=3.81u w=1.5u l=0.45u
X8 n3 f nb2 VDD sg13_hv_pmos w=1.5u l=0.45u
X9 nb2 x VSS VSS sg13_hv_nmos w=0.52u l=0.45u
X10 f Y VDD VDD sg13_hv_pmos w=0.52u l=0.45u
X11 f Y VSS VSS sg13_hv_nmos w=0.78u l=0.45u
X12 VSS Y f VSS sg13_hv_nmos w=0.78u l=0.45u
X13 Y f VDD VDD sg13_hv_pmos w=6u l=0.45u
X14 VDD f Y VDD sg13_hv_pmos w=6u l=0.45u
X15 Y f VSS VSS sg13_hv_nmos w=0.31u l=0.45u
Cw0 A B 5.5593e-16
.ends
