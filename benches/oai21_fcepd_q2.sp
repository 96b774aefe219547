bc_oai21_fcepd base of Q2: after each fall of Y, and through a 10 us high hold
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

Xdut A1 A2 B Y VDD VSS bc_oai21_fcepd
VDD VDD 0 {vdd}
VSS VSS 0 0
CL Y 0 0.2p

* From A1 = 1, A2 = 0 and B = 1 (Y low), A1 falls (Y rises) and rises again 20 ns later (Y falls), and
* falls once more at 42 ns. A2 rises at 62 ns (Y falls), B falls at 82 ns and rises alone at 102 ns (Y falls
* through B's nMOS, next to X). B falls at 122 ns, and Y stays high for 10 us.
.param tramp=125p
VA1 A1 0 PWL(0 {vdd} 2n {vdd} '2n+tramp' 0 22n 0 '22n+tramp' {vdd} 42n {vdd} '42n+tramp' 0)
VA2 A2 0 PWL(0 0 62n 0 '62n+tramp' {vdd})
VB B 0 PWL(0 {vdd} 82n {vdd} '82n+tramp' 0 102n 0 '102n+tramp' {vdd} 122n {vdd} '122n+tramp' 0)

.option method=gear reltol=1e-4
.save v(Y) v(VDD) v(xdut.nb2)

.control
tran 10p 10.2u 0 1n

* V(NB2) FROM 2 NS AFTER Y FALLS THROUGH 0.1 VDD TO THE NEXT INPUT EDGE
let low = 0.1 * v(VDD)[0]
meas tran fall_a1 when v(Y)=$&low fall=1 td=22n
meas tran fall_a2 when v(Y)=$&low fall=1 td=62n
meas tran fall_b when v(Y)=$&low fall=1 td=102n
let from_a1 = fall_a1 + 2n
let from_a2 = fall_a2 + 2n
let from_b = fall_b + 2n
meas tran nb2_a1 max v(xdut.nb2) from=$&from_a1 to=42n
meas tran nb2_a2 max v(xdut.nb2) from=$&from_a2 to=82n
meas tran nb2_b max v(xdut.nb2) from=$&from_b to=122n
let nb2_fall_mv = 1e3 * max(max(nb2_a1, nb2_a2), nb2_b)
echo nb2_fall_mv = $&nb2_fall_mv

* V(NB2) FROM THE EDGE THAT LIFTS Y THROUGH THE HIGH HOLD
meas tran nb2_hold max v(xdut.nb2) from=122n to=10.122u
let nb2_hold_mv = 1e3 * nb2_hold
echo nb2_hold_mv = $&nb2_hold_mv
.endc

.end
