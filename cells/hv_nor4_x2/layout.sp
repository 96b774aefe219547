* hv_nor4_x2 layout side: two chains of four pMOS that meet at Y, two nMOS fingers per input
.subckt hv_nor4_x2 A B C D Y VDD VSS
MPAA N1A A VDD VDD pmos W=1.5u L=0.45u
MPBA N2A B N1A VDD pmos W=1.5u L=0.45u
MPCA N3A C N2A VDD pmos W=1.5u L=0.45u
MPDA Y D N3A VDD pmos W=1.5u L=0.45u
MPAB N1B A VDD VDD pmos W=1.5u L=0.45u
MPBB N2B B N1B VDD pmos W=1.5u L=0.45u
MPCB N3B C N2B VDD pmos W=1.5u L=0.45u
MPDB Y D N3B VDD pmos W=1.5u L=0.45u
MNAA Y A VSS VSS nmos W=1.5u L=0.45u
MNAB Y A VSS VSS nmos W=1.5u L=0.45u
MNBA Y B VSS VSS nmos W=1.5u L=0.45u
MNBB Y B VSS VSS nmos W=1.5u L=0.45u
MNCA Y C VSS VSS nmos W=1.5u L=0.45u
MNCB Y C VSS VSS nmos W=1.5u L=0.45u
MNDA Y D VSS VSS nmos W=1.5u L=0.45u
MNDB Y D VSS VSS nmos W=1.5u L=0.45u
.ends
