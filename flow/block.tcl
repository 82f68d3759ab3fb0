# ------------------------------------------------------------------------------
# block.tcl : place and route drecl_block on the drecl row site
# ------------------------------------------------------------------------------
set start [clock milliseconds]

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set design      drecl_block
set tech_lef    [setting BLOCK_TECH_LEF $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set site_lef    [setting BLOCK_SITE_LEF lef/drecl_site.lef]
set cell_lefs   [setting BLOCK_LEFS [lsort [glob lef/drecl_*_x1.lef lef/drecl_bias.lef]]]
set liberty     [setting BLOCK_LIBERTY lib/tt/drecl_tt.lib]
set netlist     [setting BLOCK_NETLIST build/block/$design.v]
set rc_rules    [setting BLOCK_RC_RULES $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules]
set out         [setting BLOCK_OUT build/block]
set reports     [setting BLOCK_REPORTS $out]
set core_width  [setting BLOCK_CORE_WIDTH 374.4]
set rows        [setting BLOCK_ROWS 2]
set layers      [setting BLOCK_LAYERS Metal2-Metal5]
set passes      [setting BLOCK_ROUTE_PASSES ""]

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
set site_width    0.48
set site_height   42.0
set pitch_x       0.48
set pitch_y       0.42
set margin_x      10.08
set margin_y      42.0
set strap_width   1.6
set strap_gap     1.0
set strap_pitch   [setting BLOCK_STRAP_PITCH 80.0]
set strap_groups  [expr {max(1, int(ceil($core_width / $strap_pitch)))}]
puts [format "strap pitch          %.2f um from the cells' currents, %d groups" $strap_pitch $strap_groups]

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
  read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
link_design $design

set block [ord::get_db_block]
set tech  [ord::get_db_tech]
set dbu   [$block getDbUnitsPerMicron]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core starts one row height above the die origin. Any other height
# would be snapped by initialize_floorplan, which then packs the rows.
set core_width [expr {$site_width * round($core_width / $site_width)}]
set core_llx   $margin_x
set core_lly   $margin_y
set core_urx   [expr {$core_llx + $core_width}]
set core_ury   [expr {$core_lly + $rows * $site_height}]
initialize_floorplan -site drecl_site \
  -die_area  [list 0 0 [expr {$core_urx + $margin_x}] [expr {$core_ury + $margin_y}]] \
  -core_area [list $core_llx $core_lly $core_urx $core_ury]

set core [$block getCoreArea]
set core_llx [expr {double([$core xMin]) / $dbu}]
set core_lly [expr {double([$core yMin]) / $dbu}]
set core_urx [expr {double([$core xMax]) / $dbu}]
set core_ury [expr {double([$core yMax]) / $dbu}]

# tracks on the pin grid of the placed cells
set offset_x [expr {fmod($core_llx, $pitch_x)}]
set offset_y [expr {fmod($core_lly, $pitch_y)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_pitch $pitch_x -x_offset $offset_x -y_pitch $pitch_y -y_offset $offset_y
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core_area   [expr {($core_urx - $core_llx) * ($core_ury - $core_lly)}]
set utilisation [expr {$cell_area / $core_area}]
set density     [expr {min(1.0, $utilisation + 0.1)}]

set_io_pin_constraint -pin_names {D0 D0_N D1 D1_N CLK CLK_N} -region left:*
set_io_pin_constraint -pin_names {Y Y_N} -region right:*

global_placement -skip_io -density $density -disable_pin_density_adjust
place_pins -hor_layers Metal3 -ver_layers Metal4 -min_distance 4 -min_distance_in_tracks
global_placement -density $density -disable_pin_density_adjust
detailed_placement
check_placement -verbose

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net VB  -pin_pattern {^VB$}  -power
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE -secondary_power VB
define_pdn_grid -name core -voltage_domains CORE -pins Metal5

# Stripe offsets in pdngen are to the centre of the stripe.

# cell rails, two abutting 1.2 um rails on each row edge
add_pdn_stripe -grid core -layer Metal2 -width 2.4 -followpins -nets {VCC VEE}
foreach row [$block getRows] {
  set bottom [expr {double([[$row getBBox] yMin]) / $dbu - $core_lly}]
  if {[$row getOrient] eq "R0"} {
    set rail [expr {$bottom + 2.0}]
  } else {
    set rail [expr {$bottom + $site_height - 2.0}]
  }
  add_pdn_stripe -grid core -layer Metal3 -width 0.8 -offset $rail \
    -pitch [expr {$core_ury - $core_lly}] -number_of_straps 1 -nets VB
}

# Metal5 straps, one group across the middle of each row
set middle [expr {$site_height / 2}]
foreach net {VEE VCC VB} step {-1 0 1} {
  set offset [expr {$middle + $step * ($strap_width + $strap_gap)}]
  add_pdn_stripe -grid core -layer Metal5 -width $strap_width -pitch $site_height -offset $offset -nets $net
}

# Metal3 pins are reached only from Metal4, so each Metal4 strap is moved
# along the track grid to the nearest place that leaves every such pin a
# free track for its via.
set pins {}
foreach instance [$block getInsts] {
  foreach iterm [$instance getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] ne "SIGNAL" || [$mterm getName] eq "VB"} {
      continue
    }
    set layer [[lindex [[lindex [$mterm getMPins] 0] getGeometry] 0] getTechLayer]
    if {[$layer getName] ne "Metal3"} {
      continue
    }
    set box [$iterm getBBox]
    lappend pins [list [expr {double([$box xMin]) / $dbu}] [expr {double([$box xMax]) / $dbu}]]
  }
}

proc reachable {pins straps} {
  set clearance [expr {$::strap_width / 2 + 0.24 + 0.1}]
  set enclosure 0.145
  foreach pin $pins {
    lassign $pin low high
    set free 0
    set track [expr {ceil(($low + $enclosure - $::offset_x) / $::pitch_x - 1e-6) * $::pitch_x + $::offset_x}]
    for {} {$track <= $high - $enclosure + 1e-6} {set track [expr {$track + $::pitch_x}]} {
      set clear 1
      foreach strap $straps {
        if {abs($track - $strap) < $clearance} {
          set clear 0
          break
        }
      }
      incr free $clear
    }
    if {$free == 0} {
      return 0
    }
  }
  return 1
}

set straps {}
set spread [expr {$strap_width + $strap_gap}]
for {set group 0} {$group < $strap_groups} {incr group} {
  set centre [expr {$core_llx + ($group + 0.5) * ($core_urx - $core_llx) / $strap_groups}]
  foreach net {VEE VCC VB} step {-1 0 1} {
    set wanted [expr {$centre + $step * 3 * $spread}]
    set placed ""
    for {set shift 0.0} {$shift < ($core_urx - $core_llx) / 2} {set shift [expr {$shift + $pitch_x}]} {
      foreach x [list [expr {$wanted + $shift}] [expr {$wanted - $shift}]] {
        set x [expr {round(($x - $offset_x) / $pitch_x) * $pitch_x + $offset_x}]
        set x [expr {round($x * $dbu) / double($dbu)}]
        if {$x - $strap_width / 2 < $core_llx || $x + $strap_width / 2 > $core_urx} {
          continue
        }
        set apart 1
        foreach strap $straps {
          if {abs($x - $strap) < $spread} {
            set apart 0
          }
        }
        if {$apart && [reachable $pins [concat $straps $x]]} {
          set placed $x
          break
        }
      }
      if {$placed ne ""} {
        break
      }
    }
    if {$placed eq ""} {
      error "no place for a $net strap on Metal4 that leaves every Metal3 pin reachable"
    }
    lappend straps $placed
    add_pdn_stripe -grid core -layer Metal4 -width $strap_width -offset [expr {$placed - $core_llx}] \
      -pitch [expr {$core_urx - $core_llx}] -number_of_straps 1 -nets $net
  }
}

add_pdn_connect -grid core -layers {Metal2 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# pdngen pins every net of the grid, but VB stays inside the block
odb::dbBTerm_destroy [$block findBTerm VB]

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
set_routing_layers -signal $layers
global_route -verbose

set route_options {}
if {$passes ne ""} {
  lappend route_options -droute_end_iter [expr {$passes - 1}]
}
utl::teeStringBegin
detailed_route -output_drc $reports/$design.drc.rpt -verbose 1 {*}$route_options
set route_log [utl::teeStringEnd]
set violations {}
foreach {line count} [regexp -all -inline {Number of violations = (\d+)} $route_log] {
  lappend violations $count
}
set left [detailed_route_num_drvs]
if {$left > 0} {
  error "detailed_route left $left violations, listed in $reports/$design.drc.rpt"
}
if {![design_is_routed]} {
  error "detailed_route left nets unrouted"
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
write_db  $out/$design.odb
write_def $out/$design.def
write_abstract_lef $out/$design.lef

set wire_length 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getWire] eq "NULL"} {
    continue
  }
  set lengths [drt::route_layer_lengths [$net getWire]]
  foreach layer [$tech getLayers] {
    if {[$layer getType] eq "ROUTING"} {
      set wire_length [expr {$wire_length + [lindex $lengths [$layer getNumber]]}]
    }
  }
}

# Extraction orders the wires and drops the router's minimum-area patches
# from them, so it runs once the routed block is written.
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rc_rules
write_spef $out/$design.spef

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
set die [$block getDieArea]
puts ""
puts "# ------------------------------------------------------------------------------"
puts "# $design"
puts "# ------------------------------------------------------------------------------"
puts [format "%-20s %.1f s"          "flow time"         [expr {([clock milliseconds] - $start) / 1000.0}]]
puts [format "%-20s %d"              "instances"         [llength [$block getInsts]]]
puts [format "%-20s %.2f um2"        "cell area"         $cell_area]
puts [format "%-20s %.2f x %.2f um"  "core"              [expr {$core_urx - $core_llx}] [expr {$core_ury - $core_lly}]]
puts [format "%-20s %.2f x %.2f um"  "die"               [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
puts [format "%-20s %.1f %%"         "core utilisation"  [expr {100 * $utilisation}]]
puts [format "%-20s %.1f um"         "wire length"       [expr {double($wire_length) / $dbu}]]
puts [format "%-20s %s"              "router violations" [join $violations " "]]
