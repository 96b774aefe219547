* bc_oai21_fcepd layout side: the logic unit as a row subcell, placed and routed by lclayout on the written
* placement; the driver's subcells come from parts/fcepd_driver/layout.sp

* LOGIC UNIT: X = !((A1|A2)&B), fingers of 1.5 um
.subckt bc_oai21_fcepd_lu A1 A2 B X VDD VSS
MPA1A X A1 PA VDD pmos W=1.5u L=0.45u
MPA2A PA A2 VDD VDD pmos W=1.5u L=0.45u
MPA1B X A1 PB VDD pmos W=1.5u L=0.45u
MPA2B PB A2 VDD VDD pmos W=1.5u L=0.45u
MPA1C X A1 PC VDD pmos W=1.5u L=0.45u
MPA2C PC A2 VDD VDD pmos W=1.5u L=0.45u
MPA1D X A1 PD VDD pmos W=1.5u L=0.45u
MPA2D PD A2 VDD VDD pmos W=1.5u L=0.45u
MPBA X B VDD VDD pmos W=1.5u L=0.45u
MPBB X B VDD VDD pmos W=1.5u L=0.45u
MNBA X B N VSS nmos W=1.5u L=0.45u
MNBB X B N VSS nmos W=1.5u L=0.45u
MNA1A N A1 VSS VSS nmos W=1.5u L=0.45u
MNA1B N A1 VSS VSS nmos W=1.5u L=0.45u
MNA2A N A2 VSS VSS nmos W=1.5u L=0.45u
MNA2B N A2 VSS VSS nmos W=1.5u L=0.45u
.ends
