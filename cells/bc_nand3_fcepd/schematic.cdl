* bc_nand3_fcepd: the logic unit and the shared FC-EPD driver as one instance. nabix gen flattens this into
* bc_nand3_fcepd.cdl, which LVS and the benches read; make views commits it.
.SUBCKT bc_nand3_fcepd A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !(A&B&C)
MP1A X A VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1B X B VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MP1C X C VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MN1A X A N1 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1B N1 B N2 VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MN1C N2 C VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
* THE SHARED DRIVER: X TO Y
XDRIVER X Y VDD VSS fcepd_driver
.ENDS
