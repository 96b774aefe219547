bc_nor4_fcepd base of Q2: after each fall of Y, and through a 10 us high hold
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

Xdut A B C D Y VDD VSS bc_nor4_fcepd
VDD VDD 0 PWL(0 0 1n {vdd})
VSS VSS 0 0
CL Y 0 0.2p

* The run starts from 0 V (uic) with every input low, and the supply ramps up in 1 ns, because ngspice finds
* no operating point for the gate at fast_3v3 with A high. A rises at 22 ns (Y falls) and falls at 42 ns.
* Then B, C and D in turn rise (Y falls through that input's nMOS alone) and fall again 20 ns later (Y
* rises), 40 ns apart. After D falls at 162 ns, Y stays high for 10 us.
.param tramp=125p
VA A 0 PWL(0 0 22n 0 '22n+tramp' {vdd} 42n {vdd} '42n+tramp' 0)
VB B 0 PWL(0 0 62n 0 '62n+tramp' {vdd} 82n {vdd} '82n+tramp' 0)
VC C 0 PWL(0 0 102n 0 '102n+tramp' {vdd} 122n {vdd} '122n+tramp' 0)
VD D 0 PWL(0 0 142n 0 '142n+tramp' {vdd} 162n {vdd} '162n+tramp' 0)

.option method=gear reltol=1e-4
.save v(Y) v(VDD) v(xdut.nb2)

.control
tran 10p 10.2u 0 1n uic

* V(NB2) FROM 2 NS AFTER Y FALLS THROUGH 0.1 VDD TO THE NEXT INPUT EDGE
let low = 0.1 * vecmax(v(VDD))
meas tran fall_a when v(Y)=$&low fall=1 td=22n
meas tran fall_b when v(Y)=$&low fall=1 td=62n
meas tran fall_c when v(Y)=$&low fall=1 td=102n
meas tran fall_d when v(Y)=$&low fall=1 td=142n
let from_a = fall_a + 2n
let from_b = fall_b + 2n
let from_c = fall_c + 2n
let from_d = fall_d + 2n
meas tran nb2_a max v(xdut.nb2) from=$&from_a to=42n
meas tran nb2_b max v(xdut.nb2) from=$&from_b to=82n
meas tran nb2_c max v(xdut.nb2) from=$&from_c to=122n
meas tran nb2_d max v(xdut.nb2) from=$&from_d to=162n
let nb2_fall_mv = 1e3 * max(max(nb2_a, nb2_b), max(nb2_c, nb2_d))
echo nb2_fall_mv = $&nb2_fall_mv

* V(NB2) FROM THE EDGE THAT LIFTS Y THROUGH THE HIGH HOLD
meas tran nb2_hold max v(xdut.nb2) from=162n to=10.162u
let nb2_hold_mv = 1e3 * nb2_hold
echo nb2_hold_mv = $&nb2_hold_mv
.endc

.end
