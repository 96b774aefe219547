* bc_nor4_fcepd layout side: the logic unit as row subcells, placed and routed by lclayout on the written
* placements; the driver's subcells come from parts/fcepd_driver/layout.sp

* PULL-UP UNIT: TWO CHAINS OF FOUR PMOS THAT MEET AT X, PLACED THREE TIMES
.subckt bc_nor4_fcepd_pu A B C D X VDD VSS
MPAA P1A A VDD VDD pmos W=1.5u L=0.45u
MPBA P2A B P1A VDD pmos W=1.5u L=0.45u
MPCA P3A C P2A VDD pmos W=1.5u L=0.45u
MPDA X D P3A VDD pmos W=1.5u L=0.45u
MPAB P1B A VDD VDD pmos W=1.5u L=0.45u
MPBB P2B B P1B VDD pmos W=1.5u L=0.45u
MPCB P3B C P2B VDD pmos W=1.5u L=0.45u
MPDB X D P3B VDD pmos W=1.5u L=0.45u
.ends

* LOGIC UNIT: TWO MORE CHAINS AND THE PULL-DOWN, TWO NMOS FINGERS PER INPUT
.subckt bc_nor4_fcepd_lu A B C D X VDD VSS
MPAA P1A A VDD VDD pmos W=1.5u L=0.45u
MPBA P2A B P1A VDD pmos W=1.5u L=0.45u
MPCA P3A C P2A VDD pmos W=1.5u L=0.45u
MPDA X D P3A VDD pmos W=1.5u L=0.45u
MPAB P1B A VDD VDD pmos W=1.5u L=0.45u
MPBB P2B B P1B VDD pmos W=1.5u L=0.45u
MPCB P3B C P2B VDD pmos W=1.5u L=0.45u
MPDB X D P3B VDD pmos W=1.5u L=0.45u
MNAA X A VSS VSS nmos W=1.5u L=0.45u
MNAB X A VSS VSS nmos W=1.5u L=0.45u
MNBA X B VSS VSS nmos W=1.5u L=0.45u
MNBB X B VSS VSS nmos W=1.5u L=0.45u
MNCA X C VSS VSS nmos W=1.5u L=0.45u
MNCB X C VSS VSS nmos W=1.5u L=0.45u
MNDA X D VSS VSS nmos W=1.5u L=0.45u
MNDB X D VSS VSS nmos W=1.5u L=0.45u
.ends
