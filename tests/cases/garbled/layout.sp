* a device line with its model missing and a width that is no number
.subckt hv_inv_x1 A Y VDD VSS
MP1 Y A VDD VDD W=1.5u L=0.45u
MN1 Y A VSS VSS nmos W=wide L=0.45u
.ends
