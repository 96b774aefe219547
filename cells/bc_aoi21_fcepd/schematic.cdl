* bc_aoi21_fcepd: the logic unit and the shared FC-EPD driver as one instance. nabix gen flattens this into
* bc_aoi21_fcepd.cdl, which LVS and the benches read; make views commits it.
.SUBCKT bc_aoi21_fcepd A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !((A1&A2)|B), B'S PMOS NEXT TO X
MP1A P A1 VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MP1B P A2 VDD VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MP1C X B P VDD sg13_hv_pmos m=1 w=6u l=450.00n ng=4
MN1A X A1 N1 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1B N1 A2 VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1C X B VSS VSS sg13_hv_nmos m=1 w=1.5u l=450.00n ng=1
* THE SHARED DRIVER: X TO Y
XDRIVER X Y VDD VSS fcepd_driver
.ENDS
