* bc_aoi21_fcepd layout side: the logic unit as a row subcell, placed and routed by lclayout on the written
* placement; the driver's subcells come from parts/fcepd_driver/layout.sp

* LOGIC UNIT: X = !((A1&A2)|B), fingers of 1.5 um
.subckt bc_aoi21_fcepd_lu A1 A2 B X VDD VSS
MPA1A P A1 VDD VDD pmos W=1.5u L=0.45u
MPA1B P A1 VDD VDD pmos W=1.5u L=0.45u
MPA1C P A1 VDD VDD pmos W=1.5u L=0.45u
MPA1D P A1 VDD VDD pmos W=1.5u L=0.45u
MPA2A P A2 VDD VDD pmos W=1.5u L=0.45u
MPA2B P A2 VDD VDD pmos W=1.5u L=0.45u
MPA2C P A2 VDD VDD pmos W=1.5u L=0.45u
MPA2D P A2 VDD VDD pmos W=1.5u L=0.45u
MPBA X B P VDD pmos W=1.5u L=0.45u
MPBB X B P VDD pmos W=1.5u L=0.45u
MPBC X B P VDD pmos W=1.5u L=0.45u
MPBD X B P VDD pmos W=1.5u L=0.45u
MNA1A X A1 N1 VSS nmos W=1.5u L=0.45u
MNA1B X A1 N1 VSS nmos W=1.5u L=0.45u
MNA2A N1 A2 VSS VSS nmos W=1.5u L=0.45u
MNA2B N1 A2 VSS VSS nmos W=1.5u L=0.45u
MNB X B VSS VSS nmos W=1.5u L=0.45u
.ends
