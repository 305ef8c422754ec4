# Global placement does not promise a CPL adder in the first and last rows, so one is fixed in each, right
# after the row's left endcap, before placement.
set block [ord::get_db_block]
set rows [lsort -command {apply {{one two} {expr {[lindex [$one getOrigin] 1] - [lindex [$two getOrigin] 1]}}}} \
  [$block getRows]]
set names $::env(SCAFT_EDGE_INSTANCES)
if { [llength $names] != 2 || [llength $rows] < 2 } {
  error "SCAFT_EDGE_INSTANCES must name two instances for the first and last of at least two rows"
}

foreach name $names row [list [lindex $rows 0] [lindex $rows end]] {
  set instance [$block findInst $name]
  if { $instance == "NULL" } {
    error "the netlist has no instance $name"
  }
  if { [[$instance getMaster] getName] != $::env(SCAFT_EDGE_CELL) } {
    error "$name is a [[$instance getMaster] getName], not a $::env(SCAFT_EDGE_CELL)"
  }
  lassign [$row getOrigin] left bottom
  set taps [lsort -integer [lmap tap [$block getInsts] {
    if { [[$tap getMaster] getName] != $::env(TAP_CELL_NAME) } { continue }
    lassign [$tap getLocation] x y
    if { $y != $bottom } { continue }
    set x
  }]]
  if { [llength $taps] < 2 || [lindex $taps 0] != $left } {
    error "row [$row getName] has no endcap at its left end"
  }
  set start [expr { $left + [[[ord::get_db] findMaster $::env(TAP_CELL_NAME)] getWidth] }]
  if { $start + [[$instance getMaster] getWidth] > [lindex $taps 1] } {
    error "$name does not fit between the first two taps of row [$row getName]"
  }
  $instance setOrient [$row getOrient]
  $instance setLocation $start $bottom
  $instance setPlacementStatus FIRM
}
