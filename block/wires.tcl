# adtally_block wire extraction

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) != ""} {
    return $::env($name)
  }
  return $default
}

set out [setting BLOCK_OUT build/block]
set database $out/adtally_block.odb
set spef $out/adtally_block.spef
set rules [setting BLOCK_RCX_RULES $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules]

if {[catch {
  foreach file [list $database $rules] {
    if {![file exists $file]} {
      error "$file does not exist"
    }
  }
  file delete -force $spef $spef.part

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
