# OpenROAD run of the test block: floorplan on HvSite, the BiCMOS macros, taps, power grid, place,
# route, fill. Run from the project root: openroad -exit block/block.tcl

source block/rows.tcl

set out build/block
file mkdir $out

# LIBRARY AND NETLIST
read_row_library {build/lef/hv_*.lef build/lef/bc_*.lef}
read_verilog block/block.v
link_design nabix_block

# FLOORPLAN: MACROS SIDE BY SIDE AT THE LEFT END, RECEIVERS STACKED AT THE RIGHT END
set macros {u_conv u_qc u_fcepd u_aoi_fcepd u_oai_fcepd u_nor4_fcepd}
set receivers {u_recv_conv u_recv_qc u_recv_fcepd u_recv_aoi_fcepd u_recv_oai_fcepd u_recv_nor4_fcepd}
set halo_x 2.4
set halo_y 2.52
set net_length 250
set margin 10

proc master {name} { [[ord::get_db_block] findInst $name] getMaster }
proc pin_box {name pin} { [[master $name] findMTerm $pin] getBBox }
proc microns {dbu} { ord::dbu_to_microns $dbu }
proc sites {length} { expr {int(ceil($length / $::site_width - 1e-6))} }

# The core is as tall as the tallest macro and has a row for each receiver, no more, which keeps the fill small.
set column $margin
set rows [llength $receivers]
set reach 0
foreach name $macros {
  dict set columns $name $column
  set reach [expr {max($reach, $column * $site_width + [microns [[pin_box $name Y] xMax]])}]
  set rows [expr {max($rows, int(ceil([microns [[master $name] getHeight]] / $row_height - 1e-6)))}]
  incr column [sites [expr {[microns [[master $name] getWidth]] + 2 * $halo_x}]]
}

# Every receiver's A pin starts at least net_length to the right of the nearest Y pin, so every routed
# long net is at least that long. The core ends one receiver and one endcap later.
set receiver [lindex $receivers 0]
set receiver_column [sites [expr {$reach + $net_length - [microns [[pin_box $receiver A] xMin]]}]]
set core_end [expr {$receiver_column + [sites [microns [[master $receiver] getWidth]]] + \
  [sites [microns [[[ord::get_db] findMaster hv_tap] getWidth]]]}]

initialize_floorplan -site $site_name \
  -die_area [list 0 0 [expr ($core_end + $margin) * $site_width] [expr ($rows + 2) * $row_height]] \
  -core_area [list [expr $margin * $site_width] $row_height [expr $core_end * $site_width] [expr ($rows + 1) * $row_height]]
make_row_tracks

proc fix {name x y orient} {
  set inst [[ord::get_db_block] findInst $name]
  $inst setOrient $orient
  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $inst setPlacementStatus FIRM
}
proc row_orient {y} {
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getBBox] yMin] == [ord::microns_to_dbu $y]} { return [$row getOrient] }
  }
  error "no row at y = $y"
}

# placement of the fixed instances
foreach name $macros {
  fix $name [expr [dict get $columns $name] * $site_width] $row_height R0
}
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y
set y $row_height
foreach name $receivers {
  fix $name [expr $receiver_column * $site_width] $y [row_orient $y]
  set y [expr $y + $row_height]
}

# TAPS: A CHECKERBOARD AND ONE AT EACH ROW END (LU.a, LU.b)
tapcell -distance $tap_distance -tapcell_master hv_tap -endcap_master hv_tap

# POWER GRID: METAL1 RAILS, METAL4 AND METAL5 STRAPS, THE MACROS' METAL4 STRIPES
define_row_power_grid
define_pdn_grid -macro -instances $macros -name macro -halo {1 1 1 1}
add_pdn_connect -grid macro -layers {Metal4 Metal5}
pdngen

# PINS, PLACEMENT, ROUTING
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal1-Metal5
global_placement -density 0.3 -skip_initial_place
finish_rows $out

# FIGURES OF THE RUN
set die [[ord::get_db_block] getDieArea]
puts "die [expr [$die dx] / 1000.0] x [expr [$die dy] / 1000.0] um"
array set count {}
foreach inst [[ord::get_db_block] getInsts] { incr count([[$inst getMaster] getName]) }
foreach master [lsort [array names count]] { puts "$master $count($master)" }
foreach name $macros {
  report_wire_length -net [[[[[ord::get_db_block] findInst $name] findITerm Y] getNet] getName] -detailed_route
}
