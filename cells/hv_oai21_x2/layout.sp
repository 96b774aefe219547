* hv_oai21_x2 layout side, two fingers per device
.subckt hv_oai21_x2 A1 A2 B Y VDD VSS
MPA1A Y A1 P VDD pmos W=1.5u L=0.45u
MPA1B Y A1 P VDD pmos W=1.5u L=0.45u
MPA2A P A2 VDD VDD pmos W=1.5u L=0.45u
MPA2B P A2 VDD VDD pmos W=1.5u L=0.45u
MPBA Y B VDD VDD pmos W=1.5u L=0.45u
MPBB Y B VDD VDD pmos W=1.5u L=0.45u
MNA1A N A1 VSS VSS nmos W=1.5u L=0.45u
MNA1B N A1 VSS VSS nmos W=1.5u L=0.45u
MNA2A N A2 VSS VSS nmos W=1.5u L=0.45u
MNA2B N A2 VSS VSS nmos W=1.5u L=0.45u
MNBA Y B N VSS nmos W=1.5u L=0.45u
MNBB Y B N VSS nmos W=1.5u L=0.45u
.ends
