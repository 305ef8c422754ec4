# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The strap pitch is the core width, which leaves one VDD strap a quarter of the way across the core and one
# VSS strap three quarters of the way. The kit's 75.6 um pitch does not fit a small core (PDN-0185).
set core [[ord::get_db_block] getCoreArea]
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
set strap_pitch [expr {([$core xMax] - [$core xMin]) / double($microns)}]

# The grid's Via1 cuts land on the rails beside the cells' own rail vias. With the straps centred on vertical
# tracks and a cut pitch of two tracks, every cut lies on a track, so it either coincides with a cell's via or
# keeps V1.b from it. Off the tracks the two overlap into a cut that breaks V1.a.
set tracks [[ord::get_db_block] findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
if { $tracks == "NULL" } {
  error "Metal2 has no tracks before the power grid"
}
set width [expr {[$core xMax] - [$core xMin]}]
foreach quarter {1 3} {
  set centre [expr {[$core xMin] + $quarter * $width / 4.0}]
  if { [lsearch -exact [$tracks getGridX] [expr {round($centre)}]] < 0 || $centre != round($centre) } {
    error "the strap at [format %.3f [expr {$centre / $microns}]] um does not lie on a vertical track"
  }
}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch $strap_pitch -offset [expr {$strap_pitch / 4}]
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1} -cut_pitch 0.96
