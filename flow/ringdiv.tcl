# ----------------------------------------------------------------------------
# ringdiv.tcl   place, power and route the block ringdiv
# ----------------------------------------------------------------------------

set design          ringdiv
set block_dir       build/block
set lef_dir         build/lef
set technology_lef  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set slices          {cmos_inv bicmos_inv ring_en bicmos_en tap_fill cap_load}
set tap             tap_fill

# Rows
set site_width      0.48
set row_height      7.56
set rail_width      0.44
set rows            6
set row_sites       210
set margin_x        2.88

# initialize_floorplan moves the core's lower edge up to a whole row height,
# so the margin above and below the rows is one row
set margin_y        7.56

# Tap columns of three tap_fill in every row, one under each TopMetal1 strap.
# cap_load is the only slice with metal above Metal2, and its TopMetal1 plate
# lies 0.82 um inside its sides, so a column 4.32 um wide keeps a 2.2 um
# strap 1.88 um from any plate (TM1.b asks 1.64 um).
set tap_columns     {48 153}
set column_taps     3

# TopMetal1 straps over the tap columns, TopMetal2 straps across the rows
set strap_width     2.2
set upper_width     2.2

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_lef $technology_lef
read_lef $lef_dir/jetring_slice.lef
foreach slice $slices {
  read_lef $lef_dir/$slice.lef
}
read_verilog $block_dir/$design.v
link_design $design

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site jetring_slice \
  -die_area  [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
make_tracks

# ----------------------------------------------------------------------------
# Tap columns
# ----------------------------------------------------------------------------

set block     [ord::get_db_block]
set dbu       [expr {double([$block getDbUnitsPerMicron])}]
set tap_width [expr {[[[ord::get_db] findMaster $tap] getWidth] / $dbu}]
set core_x    [expr {[[$block getCoreArea] xMin] / $dbu}]

set row_index 0
foreach row [$block getRows] {
  set y [expr {[lindex [$row getOrigin] 1] / $dbu}]
  foreach column $tap_columns {
    for {set k 0} {$k < $column_taps} {incr k} {
      set x [expr {$core_x + $column * $site_width + $k * $tap_width}]
      place_inst -name tap_${row_index}_${column}_$k -cell $tap -location [list $x $y] \
        -orientation [$row getOrient] -status FIRM
    }
  }
  incr row_index
}

# ----------------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# One VDD and one VSS strap on each layer; an offset places a strap's centre
set strap_offset [expr {[lindex $tap_columns 0] * $site_width + $column_taps * $tap_width / 2}]
set strap_pitch  [expr {2 * ([lindex $tap_columns 1] - [lindex $tap_columns 0]) * $site_width}]
set strap_space  [expr {$strap_pitch / 2 - $strap_width}]
set upper_offset [expr {1.5 * $row_height}]
set upper_pitch  [expr {$rows * $row_height}]
set upper_space  [expr {$upper_pitch / 2 - $upper_width}]

# The Metal1 rails take via stacks to TopMetal1 at the straps and nowhere
# else, and no strap runs on Metal2, which holds every slice's ring track
define_pdn_grid -name core -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -spacing $strap_space -pitch $strap_pitch \
  -offset $strap_offset -starts_with POWER -extend_to_boundary
add_pdn_stripe -grid core -layer TopMetal2 -width $upper_width -spacing $upper_space -pitch $upper_pitch \
  -offset $upper_offset -starts_with POWER -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}
pdngen

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.6
detailed_placement
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -droute_end_iter 64 -or_seed 1 -output_drc $block_dir/$design.drc.rpt
if {[detailed_route_num_drvs] != 0} {
  error "detailed_route left [detailed_route_num_drvs] violations, listed in $block_dir/$design.drc.rpt"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

write_db  $block_dir/$design.odb
write_def $block_dir/$design.def
