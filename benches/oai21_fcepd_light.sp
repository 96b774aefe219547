bc_oai21_fcepd on a light load: every arc and side state, each held, with 0 to 0.2 pF on Y
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

* ONE GATE A LOAD, ON THE SAME INPUTS
X0 A1 A2 B Y0 VDD VSS bc_oai21_fcepd
X10 A1 A2 B Y10 VDD VSS bc_oai21_fcepd
X20 A1 A2 B Y20 VDD VSS bc_oai21_fcepd
X50 A1 A2 B Y50 VDD VSS bc_oai21_fcepd
X200 A1 A2 B Y200 VDD VSS bc_oai21_fcepd
C10 Y10 0 10f
C20 Y20 0 20f
C50 Y50 0 50f
C200 Y200 0 0.2p
VDD VDD 0 PWL(0 0 1n {vdd})
VSS VSS 0 0

* From A1 = A2 = 0, B = 1 (Y high) one edge a hold: A1 rises, B falls and rises, A1 falls, A2 rises,
* B falls and rises, A1 rises, B falls and rises, A1 falls, A2 falls. That takes every arc, B's under
* each of its three side states, with two edges between them that leave Y low.
* Y and F form a latch, and ngspice finds no operating point for every gate at every corner, so each run
* starts from 0 V (uic): the supply and the inputs that start high ramp up in 1 ns, and the first edge
* comes at 5 ns, once every gate has settled into the start state.
.param tramp=125p lead=5n low=8n high=5n
.param e1='lead' e2='e1+low' e3='e2+high' e4='e3+low' e5='e4+high' e6='e5+low' e7='e6+high' e8='e7+low'
+ e9='e8+low' e10='e9+high' e11='e10+low' e12='e11+low'
VA1 A1 0 PWL(0 0 'e1' 0 'e1+tramp' {vdd} 'e4' {vdd} 'e4+tramp' 0 'e8' 0 'e8+tramp' {vdd} 'e11' {vdd}
+ 'e11+tramp' 0)
VA2 A2 0 PWL(0 0 'e5' 0 'e5+tramp' {vdd} 'e12' {vdd} 'e12+tramp' 0)
VB B 0 PWL(0 0 1n {vdd} 'e2' {vdd} 'e2+tramp' 0 'e3' 0 'e3+tramp' {vdd} 'e6' {vdd} 'e6+tramp' 0 'e7' 0 'e7+tramp'
+ {vdd} 'e9' {vdd} 'e9+tramp' 0 'e10' 0 'e10+tramp' {vdd})

.option method=gear reltol=1e-4
.save v(A1) v(A2) v(B) v(VDD) v(Y0) v(Y10) v(Y20) v(Y50) v(Y200)

* A step bound of 2 ps can step over a race of well under a nanosecond between FBI1, MN3 and FBI2, so
* the edges run first with a 1 ps bound, each held 8 ns where Y is low and 5 ns where it is high. The
* same edges then run again with 2 us holds at the 10 ns bound of nabix lib's holds, and with the tighter
* charge tolerance that keeps the npn13G2 model from stopping on a timestep too small at 3.0 V and above
* (finding C2). nabix light reads both runs.
.csparam tstop='e12+high'

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p uic
wrdata light_fine.txt v(A1) v(A2) v(B) v(VDD) v(Y0) v(Y10) v(Y20) v(Y50) v(Y200)
alterparam low=2u
alterparam high=2u
reset
option chgtol=1e-15
tran 1n $&tstop 0 10n uic
wrdata light_hold.txt v(A1) v(A2) v(B) v(VDD) v(Y0) v(Y10) v(Y20) v(Y50) v(Y200)
.endc

.end
