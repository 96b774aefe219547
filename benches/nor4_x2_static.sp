hv_nor4_x2 static current: the 16 input states, each held 2 us
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

Xdut A B C D Y VDD VSS hv_nor4_x2
VDD VDD 0 PWL(0 0 100n {vdd})
VSS VSS 0 0
CL Y 0 0.2p

* Each state is reached by an edge and held, never solved as an operating point: the run starts from
* 0 V (uic) and the supply and inputs ramp up in 100 ns. A lead in state 1111 up to 1 us comes first,
* then 0000 to 1111 (A B C D).
.param tramp=125p
VA A 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 17u 0 '17u+tramp' {vdd})
VB B 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 9u 0 '9u+tramp' {vdd} 17u {vdd} '17u+tramp' 0 25u 0
+ '25u+tramp' {vdd})
VC C 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 5u 0 '5u+tramp' {vdd} 9u {vdd} '9u+tramp' 0 13u 0
+ '13u+tramp' {vdd} 17u {vdd} '17u+tramp' 0 21u 0 '21u+tramp' {vdd} 25u {vdd} '25u+tramp' 0 29u 0
+ '29u+tramp' {vdd})
VD D 0 PWL(0 0 100n {vdd} 1u {vdd} '1u+tramp' 0 3u 0 '3u+tramp' {vdd} 5u {vdd} '5u+tramp' 0 7u 0
+ '7u+tramp' {vdd} 9u {vdd} '9u+tramp' 0 11u 0 '11u+tramp' {vdd} 13u {vdd} '13u+tramp' 0 15u 0
+ '15u+tramp' {vdd} 17u {vdd} '17u+tramp' 0 19u 0 '19u+tramp' {vdd} 21u {vdd} '21u+tramp' 0 23u 0
+ '23u+tramp' {vdd} 25u {vdd} '25u+tramp' 0 27u 0 '27u+tramp' {vdd} 29u {vdd} '29u+tramp' 0 31u 0
+ '31u+tramp' {vdd})

.option method=gear reltol=1e-4
.tran 1n 33u 0 10n uic

* VDD CURRENT OVER THE LAST 100 NS OF EACH HOLD
.meas tran i0000 avg i(VDD) from=2.9u to=3u
.meas tran i0001 avg i(VDD) from=4.9u to=5u
.meas tran i0010 avg i(VDD) from=6.9u to=7u
.meas tran i0011 avg i(VDD) from=8.9u to=9u
.meas tran i0100 avg i(VDD) from=10.9u to=11u
.meas tran i0101 avg i(VDD) from=12.9u to=13u
.meas tran i0110 avg i(VDD) from=14.9u to=15u
.meas tran i0111 avg i(VDD) from=16.9u to=17u
.meas tran i1000 avg i(VDD) from=18.9u to=19u
.meas tran i1001 avg i(VDD) from=20.9u to=21u
.meas tran i1010 avg i(VDD) from=22.9u to=23u
.meas tran i1011 avg i(VDD) from=24.9u to=25u
.meas tran i1100 avg i(VDD) from=26.9u to=27u
.meas tran i1101 avg i(VDD) from=28.9u to=29u
.meas tran i1110 avg i(VDD) from=30.9u to=31u
.meas tran i1111 avg i(VDD) from=32.9u to=33u
.meas tran i00xx param='min(min(i0000, i0001), min(i0010, i0011))'
.meas tran i01xx param='min(min(i0100, i0101), min(i0110, i0111))'
.meas tran i10xx param='min(min(i1000, i1001), min(i1010, i1011))'
.meas tran i11xx param='min(min(i1100, i1101), min(i1110, i1111))'
.meas tran worst_na param='-1e9 * min(min(i00xx, i01xx), min(i10xx, i11xx))'

* Y AT THE END OF THE HOLDS OF 0000 (Y HIGH) AND 1111 (Y LOW)
.meas tran y0000_v find v(Y) at=3u
.meas tran y1111_v find v(Y) at=33u

.end
