# cahow_ctrl power grid

# connect the cells
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Metal1 rails and Metal4 straps
# The stock grid's TopMetal rings and straps do not fit a block under about 60 um, so the
# block's supply pins are its Metal4 straps.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {block} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {block} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {block} -layer {Metal4} -width {1.6} -pitch {13.44} -offset {3.36} \
  -extend_to_core_ring
add_pdn_connect -grid {block} -layers {Metal1 Metal4}
