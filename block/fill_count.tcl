# Empty sites per row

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
