* hv_inv_x1 layout side, with a width written in Latin-1
.subckt hv_inv_x1 A Y VDD VSS
MP1 Y A VDD VDD pmos W=1.5µ L=0.45u
MN1 Y A VSS VSS nmos W=1.5u L=0.45u
.ends
