# rails of every row, tied together by Metal4 straps that carry the block's supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}

# the cells' rails are 0.44 um wide (RAIL_WIDTH of the row template)
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch {11.52} -offset {2.88}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
