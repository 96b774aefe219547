* bc_nor4_fcepd: the logic unit and the shared FC-EPD driver as one instance. nabix gen flattens this into
* bc_nor4_fcepd.cdl, which LVS and the benches read; make views commits it.
.SUBCKT bc_nor4_fcepd A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
* LOGIC UNIT: X = !(A|B|C|D)
* FOUR PMOS IN SERIES: EIGHT CHAINS OF ONE FINGER EACH, A AT VDD AND D AT X
MPAA P1A A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBA P2A B P1A VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCA P3A C P2A VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDA X D P3A VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAB P1B A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBB P2B B P1B VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCB P3B C P2B VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDB X D P3B VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAC P1C A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBC P2C B P1C VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCC P3C C P2C VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDC X D P3C VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAD P1D A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBD P2D B P1D VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCD P3D C P2D VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDD X D P3D VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAE P1E A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBE P2E B P1E VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCE P3E C P2E VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDE X D P3E VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAF P1F A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBF P2F B P1F VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCF P3F C P2F VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDF X D P3F VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAG P1G A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBG P2G B P1G VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCG P3G C P2G VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDG X D P3G VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPAH P1H A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPBH P2H B P1H VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPCH P3H C P2H VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MPDH X D P3H VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1
MNA X A VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MNB X B VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MNC X C VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
MND X D VSS VSS sg13_hv_nmos m=1 w=3u l=450.00n ng=2
* THE SHARED DRIVER: X TO Y
XDRIVER X Y VDD VSS fcepd_driver
.ENDS
