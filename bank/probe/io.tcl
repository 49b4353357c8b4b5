# Each pad port is drawn on the layer of its slice's PAD pin, with the size of
# the pin's shape on the outer edge, two tracks left of that shape. A port
# laid on the pin left the net unrouted in the earlier probe.

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set master [[ord::get_db] findMaster shodfr_bt]
if { $master == "NULL" } {
  utl::error FLW 9001 "shodfr_bt is not in the loaded LEF"
}

# PAD SHAPE ON THE OUTER EDGE
set pad_box ""
foreach mpin [[$master findMTerm PAD] getMPins] {
  foreach box [$mpin getGeometry] {
    if { [$box yMin] == 0 && ($pad_box == "" || [$box xMin] < [$pad_box xMin]) } {
      set pad_box $box
    }
  }
}
if { $pad_box == "" } {
  utl::error FLW 9002 "PAD of shodfr_bt has no shape on the outer edge"
}
set pad_layer [$pad_box getTechLayer]
set pad_width [$pad_box getDX]
set pad_height [$pad_box getDY]
set gap [expr { 2 * [$pad_layer getPitch] }]

# PAD PORTS
for { set i 0 } { $i < $::env(BANK_SLICES) } { incr i } {
  set x [expr { $i * [$master getWidth] + [$pad_box xMin] - $gap - $pad_width / 2.0 }]
  set y [expr { $pad_height / 2.0 }]
  place_pin -pin_name "pad\[$i\]" -layer [$pad_layer getName] \
    -location [list [expr { $x / $dbu }] [expr { $y / $dbu }]] \
    -pin_size [list [expr { double($pad_width) / $dbu }] [expr { double($pad_height) / $dbu }]]
}

# OTHER PORTS
set_io_pin_constraint -pin_names {clk rst_n} -region top:*
