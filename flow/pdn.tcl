# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

# followpins
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins

# supply straps
# The offset runs from the core's edge to the centre of VSS, and a pitch wider than the die
# leaves one pair: VSS centred at die x 3.7, VDD at 14.24. The straps run from die edge to
# die edge and are the IP's supply trunks, VSS on the column's side.
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {4.0} -pitch {21.08} -offset {2.74} \
  -starts_with GROUND -extend_to_boundary -allow_out_of_core

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
