# SUPPLIES
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# CORE GRID
# One VSS and one VDD stripe over the middle of every slice. The platform's
# 75.6 um pitch put a stripe across a slice boundary, and so does pdngen's
# default spacing of half a pitch between the two.
set slice_width [expr { double([[[ord::get_db] findMaster shodfr_bt] getWidth]) \
  / [[ord::get_db_block] getDbUnitsPerMicron] }]
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {core} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {core} -layer {TopMetal1} -width {2.2} -spacing {2.0} \
  -pitch $slice_width -offset [expr { $slice_width / 2 }] -extend_to_boundary
add_pdn_connect -grid {core} -layers {Metal1 TopMetal1}

# SLICE GRID
# The slices' Metal1 rails are off the row grid, so their Metal5 straps are
# their only supply path.
define_pdn_grid -macro -name {slices} -cells {shodfr_bt} -halo {0 0} -grid_over_boundary
add_pdn_connect -grid {slices} -layers {Metal5 TopMetal1}
