* hv_nand3_x4 with every input high, its leakage from an operating point
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
xdut vdd vdd vdd y vdd 0 hv_nand3_x4
vsupply vdd 0 2.5
.control
op
echo "nabix state 0 i=$&i(vsupply) y=$&v(y)"
.endc
.end
