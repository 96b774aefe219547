* bc_oai21_fcepd: the logic unit and the shared FC-EPD driver as one instance. nabix gen flattens this into
* bc_oai21_fcepd.cdl, which LVS and the benches read; make views commits it.
.SUBCKT bc_oai21_fcepd A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !((A1|A2)&B), B'S NMOS NEXT TO X
* A1 AND A2 IN SERIES: FOUR CHAINS OF ONE FINGER EACH, A1 AT X
MPA1A X A1 PA VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA2A PA A2 VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA1B X A1 PB VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA2B PB A2 VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA1C X A1 PC VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA2C PC A2 VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA1D X A1 PD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPA2D PD A2 VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPB X B VDD VDD sg13_hv_pmos m=1 w=3u l=450.00n ng=2
MNB X B N VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MNA1 N A1 VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MNA2 N A2 VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
* THE SHARED DRIVER: X TO Y
XDRIVER X Y VDD VSS fcepd_driver
.ENDS
