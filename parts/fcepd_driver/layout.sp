* fcepd_driver layout side: the MOS part of the shared FC-EPD driver as two row subcells, placed and routed
* by lclayout; every FC-EPD gate places both beside its own logic unit

* BASE DRIVE OF Q2: MP3 and MP2 feed NB2 from VDD, MN3 and MN2 discharge it
.subckt fcepd_driver_nb X F NB2 VDD VSS
MP3A N3 X VDD VDD pmos W=1.5u L=0.45u
MP2A NB2 F N3 VDD pmos W=1.5u L=0.45u
MN3 NB2 F VSS VSS nmos W=1.04u L=0.45u
MN2 NB2 X VSS VSS nmos W=0.52u L=0.45u
.ends

* FEEDBACK INVERTERS: FBI1 makes F from Y, FBI2 finishes the rise of Y from F in eight fingers
.subckt fcepd_driver_fb Y F VDD VSS
MF1P F Y VDD VDD pmos W=0.78u L=0.45u
MF1NA F Y VSS VSS nmos W=0.78u L=0.45u
MF1NB F Y VSS VSS nmos W=0.78u L=0.45u
MF2PA Y F VDD VDD pmos W=1.5u L=0.45u
MF2PB Y F VDD VDD pmos W=1.5u L=0.45u
MF2PC Y F VDD VDD pmos W=1.5u L=0.45u
MF2PD Y F VDD VDD pmos W=1.5u L=0.45u
MF2PE Y F VDD VDD pmos W=1.5u L=0.45u
MF2PF Y F VDD VDD pmos W=1.5u L=0.45u
MF2PG Y F VDD VDD pmos W=1.5u L=0.45u
MF2PH Y F VDD VDD pmos W=1.5u L=0.45u
MF2N Y F VSS VSS nmos W=0.78u L=0.45u
.ends
