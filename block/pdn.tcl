# Power grid of the yardcells routed block.
#
# The Metal1 rails of the rows join the core ring and nothing else. The
# platform's own grid also draws TopMetal1 and TopMetal2 stripes over the rows
# and stacks vias from Metal1 up to TopMetal1 wherever a stripe crosses a rail
# of its net; such a stack would short the Metal2 with which a double-height
# cell crosses its middle VDD rail. doc/block.rst gives the rail drop that
# this costs.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
