# adtally_block wire extraction

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) != ""} {
    return $::env($name)
  }
  return $default
}

# OpenRCX rules of the flow's platform, found as adtally.kit finds them
proc rcx_rules {} {
  set rules platforms/ihp-sg13g2/IHP_rcx_patterns.rules
  set flow_home [setting FLOW_HOME ""]
  if {$flow_home == ""} {
    error "FLOW_HOME is not set; it must name the OpenROAD flow folder that holds $rules"
  }
  set path [file join $flow_home $rules]
  if {![file isfile $path]} {
    error "$path does not exist; FLOW_HOME must name the OpenROAD flow folder that holds $rules"
  }
  return $path
}

set out [setting BLOCK_OUT build/block]
set database $out/adtally_block.odb
set spef $out/adtally_block.spef

if {[catch {
  # Drop an old SPEF first, so a run that stops leaves none behind
  file delete -force $spef $spef.part
  set rules [rcx_rules]
  if {![file exists $database]} {
    error "$database does not exist"
  }

  # Extract the routed wires with the platform's OpenRCX rules
  read_db $database
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  write_spef $spef.part
  file rename -force $spef.part $spef
} message]} {
  puts stderr "wires: $message"
  exit 1
}
puts "wires: wrote $spef"
