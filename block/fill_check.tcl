# Fill count of a placed DEF

source [file join [file dirname [info script]] fill_count.tcl]

if {![info exists ::env(FILL_CHECK_DEF)] || ![info exists ::env(FILL_CHECK_LEFS)]} {
  puts stderr "fill check: set FILL_CHECK_DEF and FILL_CHECK_LEFS"
  exit 2
}

# Read the views
foreach lef $::env(FILL_CHECK_LEFS) {
  read_lef $lef
}
read_def $::env(FILL_CHECK_DEF)

# Stop on any empty site
set empty [count_empty_sites]
if {$empty > 0} {
  puts stderr "fill check: $empty empty sites left"
  exit 1
}
puts "fill check: every site is filled"
