# adtally_block and adtally_slice place and route

source [file join [file dirname [info script]] checks.tcl]

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) != ""} {
    return $::env($name)
  }
  return $default
}

set design [setting BLOCK_DESIGN adtally_block]
set out [setting BLOCK_OUT build/block]
set netlist [setting BLOCK_NETLIST block/adtally_block.v]
set lef_dir [setting BLOCK_LEF_DIR build/lef]
set liberty [setting BLOCK_LIBERTY lib/adtally_tt_1p20V_25C.lib]
set placement [setting BLOCK_PLACEMENT $out/placement.tcl]
set tracks [setting BLOCK_TRACKS $out/tracks.tcl]
set tech_lef [setting BLOCK_TECH_LEF \
  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set database $out/$design.odb
set def_file $out/$design.def
set drc_report $out/$design.drc
set gds_file $out/$design.gds

set started [clock milliseconds]
set step_started $started
set step_name ""

proc step {name} {
  global step_started step_name
  set now [clock milliseconds]
  if {$step_name != ""} {
    puts [format "block: %-16s %6.1f s" $step_name [expr {($now - $step_started) / 1000.0}]]
  }
  set step_name $name
  set step_started $now
}

proc fail {message} {
  puts stderr "block: $message"
  exit 1
}

# Drop the outputs of an earlier run before anything else
file mkdir $out
file delete -force $database $def_file $gds_file $drc_report $database.part $def_file.part

if {[catch {
  step read

  # Read the technology, the site and every built cell
  read_lef $tech_lef
  read_lef $lef_dir/adtally_site.lef
  foreach lef [lsort [glob -nocomplain $lef_dir/adtally_*.lef]] {
    if {[file tail $lef] != "adtally_site.lef"} {
      read_lef $lef
    }
  }
  read_liberty $liberty
  read_verilog $netlist
  link_design $design
  source $placement

  step floorplan

  # Rows on the site, core origin on both track grids
  initialize_floorplan -site adtally_site -die_area $block_die -core_area $block_core
  set rows [[ord::get_db_block] getRows]
  if {[llength $rows] != $block_rows} {
    fail "the floorplan has [llength $rows] rows, the placement expects $block_rows"
  }
  foreach row $rows {
    if {[$row getSiteCount] != $block_sites} {
      fail "[$row getName] has [$row getSiteCount] sites, the placement expects $block_sites"
    }
  }
  source $tracks

  step place

  # Place each cell and tap on its row in the row's orientation
  set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows]
  proc place_on_row {name master row site} {
    global rows
    set row [lindex $rows $row]
    lassign [$row getOrigin] x y
    set width [[$row getSite] getWidth]
    set units [[ord::get_db_block] getDbUnitsPerMicron]
    set location [list [expr {double($x + $site * $width) / $units}] \
                       [expr {double($y) / $units}]]
    place_inst -name $name -cell $master -location $location \
      -orientation [$row getOrient] -status FIRM
  }
  foreach cell $block_cells {
    lassign $cell name master row site
    set inst [[ord::get_db_block] findInst $name]
    if {$inst == "NULL"} {
      fail "the netlist has no instance $name"
    }
    if {[[$inst getMaster] getName] != $master} {
      fail "$name is a [[$inst getMaster] getName] in the netlist, not a $master"
    }
    place_on_row $name $master $row $site
  }
  foreach tap $block_taps {
    lassign $tap name row site
    place_on_row $name $block_tap $row $site
  }
  check_placement -verbose

  # Fill every gap and count what is left
  filler_placement $block_fill
  set empty [count_empty_sites]
  if {$empty > 0} {
    fail "$empty sites are left empty after filling"
  }
  check_placement -verbose

  step power

  # Follow the rails on Metal1 and join them with a Metal2 strap per supply on the two
  # tracks of the left tap column, where no cell has Metal2 of its own
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
  set_voltage_domain -power VDD -ground VSS
  define_pdn_grid -name core -pins Metal2
  add_pdn_stripe -grid core -layer Metal1 -width 0.26 -followpins
  lassign $block_core core_left core_bottom core_right core_top
  add_pdn_stripe -grid core -layer Metal2 -width 0.26 -spacing 0.22 -offset 0.24 \
    -pitch [expr {$core_right - $core_left}] -number_of_straps 1 -starts_with POWER \
    -extend_to_boundary
  add_pdn_connect -grid core -layers {Metal1 Metal2}
  pdngen

  # Check every rail for its via, because LVS joins VSS rails through the substrate ties
  # and would pass a rail left off its strap
  set unjoined [unjoined_rails]
  if {[llength $unjoined] > 0} {
    fail "no via to a strap on the [join $unjoined {, }]"
  }

  step pins

  # Put each block pin on its Metal2 track at the die edge
  foreach pin $block_pins {
    lassign $pin name layer x y
    place_pin -pin_name $name -layer $layer -location [list $x $y] \
      -pin_size $block_pin_size -force_to_die_boundary
  }

  step global_route

  set_routing_layers -signal Metal2-Metal4
  global_route -verbose

  step detailed_route

  detailed_route -output_drc $drc_report -verbose 1
  set violations [count_violations $drc_report]
  puts "block: detailed routing left $violations violations"
  if {$violations > 0} {
    fail "detailed routing left $violations violations, listed in $drc_report"
  }

  step write

  # Write under a temporary name and rename only once both files are whole
  write_db $database.part
  write_def $def_file.part
  file rename -force $database.part $database
  file rename -force $def_file.part $def_file
  step ""
} message]} {
  fail $message
}

puts [format "block: done in %.1f s, wrote %s and %s" \
  [expr {([clock milliseconds] - $started) / 1000.0}] $database $def_file]
