bc_nand3_fcepd static current: the 8 input states, each held 2 us
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

Xdut A B C Y VDD VSS bc_nand3_fcepd
VDD VDD 0 PWL(0 0 100n {vdd})
VSS VSS 0 0
CL Y 0 0.2p

* Y and F form a latch through FBI1 and FBI2, so each state is reached by an edge and held, never
* solved as an operating point: the run starts from 0 V (uic) and the supply and inputs ramp up in
* 100 ns. A lead in state 111 up to 1 us comes first, then 000 to 111 (A B C).
.param tramp=125p
VA A 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 9u 0 '9u+tramp' {vdd})
VB B 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 5u 0 '5u+tramp' {vdd} 9u {vdd} '9u+tramp' 0 13u 0 '13u+tramp' {vdd})
VC C 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 3u 0 '3u+tramp' {vdd} 5u {vdd} '5u+tramp' 0 7u 0 '7u+tramp' {vdd}
+ 9u {vdd} '9u+tramp' 0 11u 0 '11u+tramp' {vdd} 13u {vdd} '13u+tramp' 0 15u 0 '15u+tramp' {vdd})

* The npn13G2 model stopped a hold on a timestep too small in Q2 with FBI1's output cut (the fault
* fcepd_fbi1_cut), so the charge tolerance is tighter than the kit's (finding C2)
.option method=gear reltol=1e-4 chgtol=1e-15
.tran 1n 17u 0 10n uic

* VDD CURRENT OVER THE LAST 100 NS OF EACH HOLD
.meas tran i000 avg i(VDD) from=2.9u to=3u
.meas tran i001 avg i(VDD) from=4.9u to=5u
.meas tran i010 avg i(VDD) from=6.9u to=7u
.meas tran i011 avg i(VDD) from=8.9u to=9u
.meas tran i100 avg i(VDD) from=10.9u to=11u
.meas tran i101 avg i(VDD) from=12.9u to=13u
.meas tran i110 avg i(VDD) from=14.9u to=15u
.meas tran i111 avg i(VDD) from=16.9u to=17u
.meas tran worst_na param='-1e9 * min(min(min(i000, i001), min(i010, i011)), min(min(i100, i101), min(i110, i111)))'

* Y AT THE END OF THE HOLDS OF 000 AND 111
.meas tran y000_v find v(Y) at=3u
.meas tran y111_v find v(Y) at=17u

.end
