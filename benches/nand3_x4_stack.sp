hv_nand3_x4 output currents at the start of each edge, for the hand estimate of delay
* signoff supplies vdd, the models of the corner and the cell (extracted, or the schematic with --schematic)

* FALLING EDGE: ALL INPUTS HIGH, Y STILL AT VDD
Xfall VDD VDD VDD YF VDD VSS hv_nand3_x4
VYF YF 0 {vdd}

* RISING EDGE: C LOW, Y STILL AT VSS
Xrise VDD VDD VSS YR VDD VSS hv_nand3_x4
VYR YR 0 0

VDD VDD 0 {vdd}
VSS VSS 0 0

.control
op
let pulldown_ua = -i(VYF) * 1e6
let pullup_ua = i(VYR) * 1e6
echo "pulldown_ua = $&pulldown_ua"
echo "pullup_ua = $&pullup_ua"
.endc
.end
