# Placement and power checks

# Count the sites of each row that no placed instance covers; return the total
proc count_empty_sites {} {
  set block [ord::get_db_block]
  if {$block == "NULL"} {
    error "fill count: no block in the database"
  }
  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "fill count: the block has no rows"
  }
  set total 0
  foreach row $rows {
    set width [[$row getSite] getWidth]
    set count [$row getSiteCount]
    set box [$row getBBox]
    set left [$box xMin]
    set covered [lrepeat $count 0]

    # Mark the sites under each placed instance that overlaps the row
    foreach inst [$block getInsts] {
      if {![$inst isPlaced]} {
        continue
      }
      set shape [$inst getBBox]
      if {[$shape yMin] >= [$box yMax] || [$shape yMax] <= [$box yMin]} {
        continue
      }
      set first [expr {max(0, ([$shape xMin] - $left) / $width)}]
      set last [expr {min($count, ([$shape xMax] - $left + $width - 1) / $width)}]
      for {set site $first} {$site < $last} {incr site} {
        lset covered $site 1
      }
    }

    set empty [llength [lsearch -all -exact $covered 0]]
    puts "fill count: [$row getName] $empty of $count sites empty"
    incr total $empty
  }
  return $total
}

# List the rails that have no via of their own net to a strap
proc unjoined_rails {} {
  set block [ord::get_db_block]
  set wanted [dict create]
  foreach row [$block getRows] {
    switch [$row getOrient] {
      R0 { set nets {VSS VDD} }
      MX { set nets {VDD VSS} }
      default { error "rail check: [$row getName] is [$row getOrient], not R0 or MX" }
    }
    set box [$row getBBox]
    foreach y [list [$box yMin] [$box yMax]] net $nets {
      if {[dict exists $wanted $y] && [dict get $wanted $y] != $net} {
        error "rail check: rows meet at y = $y with [dict get $wanted $y] against $net"
      }
      dict set wanted $y $net
    }
  }

  # Collect the via centres of each supply
  set joined [dict create VDD {} VSS {}]
  foreach net {VDD VSS} {
    set found [$block findNet $net]
    if {$found == "NULL"} {
      continue
    }
    foreach swire [$found getSWires] {
      foreach wire [$swire getWires] {
        if {[$wire isVia]} {
          dict lappend joined $net [expr {([$wire yMin] + [$wire yMax]) / 2}]
        }
      }
    }
  }

  set missing {}
  foreach y [lsort -integer [dict keys $wanted]] {
    set net [dict get $wanted $y]
    set count [llength [lsearch -all -exact [dict get $joined $net] $y]]
    puts "rail check: $net rail at y = $y nm, $count vias to its strap"
    if {$count == 0} {
      lappend missing "$net rail at y = $y nm"
    }
  }
  return $missing
}

# Count the violations in the detailed router's report
proc count_violations {path} {
  if {![file exists $path]} {
    error "the router wrote no violation report $path"
  }
  set handle [open $path]
  set report [read $handle]
  close $handle
  set count [regexp -all -line {^\s*violation type:} $report]
  if {$count == 0 && [string trim $report] != ""} {
    error "cannot read the violation report $path"
  }
  return $count
}
