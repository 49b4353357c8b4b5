# Slice i drives pad[i] and sits at i slice widths from the left edge, R0, so
# its PAD pin faces the bottom edge.

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

for { set i 0 } { $i < $::env(BANK_SLICES) } { incr i } {
  set port [$block findBTerm "pad\[$i\]"]
  if { $port == "NULL" } {
    utl::error FLW 9011 "no port pad\[$i\]"
  }
  set slice ""
  foreach iterm [[$port getNet] getITerms] {
    if { [[[$iterm getInst] getMaster] getName] == "shodfr_bt" } {
      set slice [$iterm getInst]
    }
  }
  if { $slice == "" } {
    utl::error FLW 9012 "pad\[$i\] is not driven by a shodfr_bt"
  }
  set x [expr { double($i * [[$slice getMaster] getWidth]) / $dbu }]
  place_macro -macro_name [$slice getName] -location [list $x 0] -orientation R0 -exact
}
