# Checks of a placed DEF

source [file join [file dirname [info script]] checks.tcl]

if {![info exists ::env(CHECK_DEF)] || ![info exists ::env(CHECK_LEFS)]} {
  puts stderr "check: set CHECK_DEF and CHECK_LEFS"
  exit 2
}
set checks {fill rails}
if {[info exists ::env(CHECKS)]} {
  set checks $::env(CHECKS)
}

# Read the views
foreach lef $::env(CHECK_LEFS) {
  read_lef $lef
}
read_def $::env(CHECK_DEF)

# Run each check and stop on the first that fails
foreach check $checks {
  switch $check {
    fill {
      set empty [count_empty_sites]
      if {$empty > 0} {
        puts stderr "check: $empty empty sites left"
        exit 1
      }
      puts "check: every site is filled"
    }
    rails {
      set missing [unjoined_rails]
      if {[llength $missing] > 0} {
        puts stderr "check: no via to a strap on the [join $missing {, }]"
        exit 1
      }
      puts "check: every rail has a via to its strap"
    }
    default {
      puts stderr "check: unknown check $check"
      exit 2
    }
  }
}
