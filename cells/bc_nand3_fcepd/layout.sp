* bc_nand3_fcepd layout side: the logic unit as a row subcell, placed and routed by lclayout; the driver's
* subcells come from parts/fcepd_driver/layout.sp

* LOGIC UNIT: X = !(A&B&C), two fingers per device
.subckt bc_nand3_fcepd_lu A B C X VDD VSS
MPA1 X A VDD VDD pmos W=1.5u L=0.45u
MPA2 X A VDD VDD pmos W=1.5u L=0.45u
MPB1 X B VDD VDD pmos W=1.5u L=0.45u
MPB2 X B VDD VDD pmos W=1.5u L=0.45u
MPC1 X C VDD VDD pmos W=1.5u L=0.45u
MPC2 X C VDD VDD pmos W=1.5u L=0.45u
MNA1 X A N1 VSS nmos W=1.5u L=0.45u
MNA2 X A N1 VSS nmos W=1.5u L=0.45u
MNB1 N1 B N2 VSS nmos W=1.5u L=0.45u
MNB2 N1 B N2 VSS nmos W=1.5u L=0.45u
MNC1 N2 C VSS VSS nmos W=1.5u L=0.45u
MNC2 N2 C VSS VSS nmos W=1.5u L=0.45u
.ends
