# KULS block lsbus4 power grid: VDD/VSS as on the platform (Metal1 follow-pins, TopMetal1/TopMetal2
# stripes, core ring) plus the second supply VDDL for the level shifters:
#   Metal3 stripes on the double-height row pitch (7.56) centred at the cell's VDDL pin height (1.89 above a
#   row's origin; the pins sit at 1.89 and 5.67, symmetric about the cell mid-line, so R0 and MX cells both
#   meet one stripe), Metal4 straps, VDDL as third net of the ring (core margin >= 23.5 um).
# Numbers are in block/lsbus4/spec.yaml (pdn:) and tests/test_block.py holds this file to them.

####################################
# global connections
####################################
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VDDL} -pin_pattern {^VDDL$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDL}
####################################
# standard cell grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -nets {VDD VSS VDDL} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
# VDD/VSS top stripes; -spacing given so the pair is not spread over three nets
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {40.0} -spacing {17.8} -offset {8.0} \
  -nets {VDD VSS} -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {40.0} -spacing {17.8} -offset {8.0} \
  -nets {VDD VSS} -extend_to_core_ring
# VDDL: Metal3 stripes over the shifters' pins, Metal4 straps kept >= 7 um from the TopMetal1 stripes
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.40} -pitch {7.56} -offset {1.89} \
  -nets {VDDL} -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.00} -pitch {20.0} -offset {17.6} \
  -nets {VDDL} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 TopMetal2}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
####################################
