# KULS block lsbus4 timing constraints. Every number here is stated in block/lsbus4/spec.yaml and
# tests/test_block.py holds this file to it. Units: ns, pF (kit Liberty units).
current_design kuls_lsbus4

set clk_name  core_clock
set clk_port_name clk
set clk_period 50.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]
set_clock_uncertainty 0.25 [get_clocks $clk_name]
set_clock_transition 0.15 [get_clocks $clk_name]

# VDD-domain inputs are driven by a kit buffer; the VDDL-domain bus has no kit driver characterised at
# 0.4 V, so its edge is stated directly (OpenSTA does no voltage-aware checking).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n}]
set_input_transition 2.0 [get_ports {in_lo[*]}]

set_input_delay  [expr $clk_period * $clk_io_pct] -clock $clk_name [get_ports {rst_n in_lo[*]}]
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# design rule limits
set_max_transition 2.5 [current_design]
set_max_capacitance 0.3 [current_design]
set_max_fanout 8 [current_design]
