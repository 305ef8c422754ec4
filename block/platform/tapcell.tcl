# Every row starts and ends with a tap and has the fewest inner taps that keep every point within
# SCAFT_TAP_DISTANCE of one, spread so that the free runs between them differ by one site at most. A run must
# be longer than the widest row cell, so the row length decides whether a row can be tapped at all.
# tapcell is not used because its checkerboard leaves runs of 28 sites in the first and last rows.
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $tap == "NULL" } {
  error "the tap $::env(TAP_CELL_NAME) is not in the library"
}
set distance [ord::microns_to_dbu $::env(SCAFT_TAP_DISTANCE)]

# widest row cell
set widest 0
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    set type [$master getType]
    if { [string match CORE* $type] && $type ni {CORE_WELLTAP CORE_SPACER} } {
      set widest [expr { max($widest, [$master getWidth]) }]
    }
  }
}
if { $widest == 0 } {
  error "the library holds no row cell"
}

set rows [$block getRows]
if { [llength $rows] == 0 } {
  error "the core has no row to tap"
}
foreach row $rows {
  set step [$row getSpacing]
  set sites [$row getSiteCount]
  lassign [$row getOrigin] left bottom
  if { [$tap getWidth] % $step != 0 } {
    error "the tap is not a whole number of sites of row [$row getName]"
  }
  set width [expr { [$tap getWidth] / $step }]
  set shortest [expr { $widest / $step + 1 }]
  # a point in the middle of a run lies half the run from the nearer tap
  set longest [expr { (2 * $distance) / $step }]

  set runs 1
  while { ($sites - ($runs + 1) * $width + $runs - 1) / $runs > $longest } {
    incr runs
  }
  set free [expr { $sites - ($runs + 1) * $width }]
  if { $free / $runs < $shortest } {
    error "row [$row getName] of $sites sites cannot be tapped: runs of $shortest to $longest sites do not fill it"
  }

  set site 0
  for { set index 0 } { $index <= $runs } { incr index } {
    set instance [odb::dbInst_create $block $tap "TAP_[$row getName]_$index"]
    $instance setOrient [$row getOrient]
    $instance setLocation [expr { $left + $site * $step }] $bottom
    $instance setPlacementStatus FIRM
    set site [expr { $site + $width + $free / $runs + ($index < $free % $runs ? 1 : 0) }]
  }
}
