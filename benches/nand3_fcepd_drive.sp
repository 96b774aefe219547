bc_nand3_fcepd drive into 0.2 pF, each input switched in turn with the other two high
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

.param cload=0.2p tramp=125p
Xdut A B C Y VDD VSS bc_nand3_fcepd
VDD VDD 0 {vdd}
VSS VSS 0 0
CL Y 0 {cload}

* INPUT EDGES: 100 ps from 10% to 90% (125 ps rail to rail), A then B then C, 10 ns apart
VA A 0 PWL(0 {vdd} 2n {vdd} '2n+tramp' 0 12n 0 '12n+tramp' {vdd})
VB B 0 PWL(0 {vdd} 22n {vdd} '22n+tramp' 0 32n 0 '32n+tramp' {vdd})
VC C 0 PWL(0 {vdd} 42n {vdd} '42n+tramp' 0 52n 0 '52n+tramp' {vdd})

.save all @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic]
.tran 1p 62n

* DELAYS FROM 50% IN TO 50% OUT
.meas tran rise_a trig v(A) val='vdd/2' fall=1 targ v(Y) val='vdd/2' rise=1
.meas tran fall_a trig v(A) val='vdd/2' rise=1 targ v(Y) val='vdd/2' fall=1
.meas tran rise_b trig v(B) val='vdd/2' fall=1 targ v(Y) val='vdd/2' rise=2
.meas tran fall_b trig v(B) val='vdd/2' rise=1 targ v(Y) val='vdd/2' fall=2
.meas tran rise_c trig v(C) val='vdd/2' fall=1 targ v(Y) val='vdd/2' rise=3
.meas tran fall_c trig v(C) val='vdd/2' rise=1 targ v(Y) val='vdd/2' fall=3
.meas tran tplh_ps param='max(max(rise_a, rise_b), rise_c) * 1e12'
.meas tran tphl_ps param='max(max(fall_a, fall_b), fall_c) * 1e12'
.meas tran tpd_ps param='max(max(rise_a + fall_a, rise_b + fall_b), rise_c + fall_c) * 0.5e12'

* FBI2 FINISHES THE RISING EDGE: Y FROM VDD - VBE TO 0.9 VDD
.meas tran settle_a trig v(A) val='vdd/2' fall=1 targ v(Y) val='0.9*vdd' rise=1
.meas tran settle_ns param='settle_a * 1e9'
.meas tran y_high_v find v(Y) at=11.9n
.meas tran y_low_v find v(Y) at=21.9n

* BASE OF Q2 WHILE Y IS HELD HIGH, WHERE MN2 KEEPS IT DOWN
.meas tran nb2_hold max v(xdut.nb2) from=3n to=12n
.meas tran nb2_hold_mv param='nb2_hold * 1e3'

* PEAK COLLECTOR CURRENTS, AGAINST THE CARD'S 3 MA PER EMITTER
.meas tran ic1_max max @q.xdut.xq1.qnpn13g2[ic] from=0 to=62n
.meas tran ic2_max max @q.xdut.xq2.qnpn13g2[ic] from=0 to=62n
.meas tran ic1_peak_ma param='ic1_max * 1e3'
.meas tran ic2_peak_ma param='ic2_max * 1e3'

.end
