# ==============================================================================
# constraint.sdc : clocks, derates and port delays of the control logic
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# FB is held to 112 MHz because the VCO reaches 3.6 GHz during the band search.
create_clock -name ref_clk -period 10.000 [get_ports ref_clk]
create_clock -name fb_clk  -period  8.929 [get_ports fb_clk]
create_clock -name byp_clk -period 10.000 [get_ports byp_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Every crossing is a two-flop synchroniser or a toggle, and a count or code
# crosses only while it is static, so no path between the domains is timed.
set_clock_groups -name domains -asynchronous \
    -group [get_clocks ref_clk] \
    -group [get_clocks fb_clk] \
    -group [get_clocks byp_clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Ports by domain
# ------------------------------------------------------------------------------
set ref_inputs  [get_ports {up amp_ok}]
set fb_inputs   [get_ports {dn}]
set byp_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_write}]

set ref_outputs [get_ports {en pin band[*] amp[*] band_fail fmon_err locked pump_en}]
set fb_outputs  [get_ports {lor locked pump_en}]
set byp_outputs [get_ports {reg_rdata[*] sel stop}]

set input_max   2.0
set input_min   0.1
set output_max  2.0
set output_min  0.0

# ------------------------------------------------------------------------------
# Port delays against each domain's mean clock arrival
# ------------------------------------------------------------------------------
foreach {clock inputs outputs} [list \
        ref_clk $ref_inputs $ref_outputs \
        fb_clk  $fb_inputs  $fb_outputs \
        byp_clk $byp_inputs $byp_outputs] {
    set outside [at_mean_arrival $clock]
    set_input_delay  {*}$outside -max $input_max  -add_delay $inputs
    set_input_delay  {*}$outside -min $input_min  -add_delay $inputs
    set_output_delay {*}$outside -max $output_max -add_delay $outputs
    set_output_delay {*}$outside -min $output_min -add_delay $outputs

    # The reset is released into a synchroniser in every domain, so its
    # recovery and removal are checked against each clock.
    set_input_delay  {*}$outside -max $input_max  -add_delay [get_ports rst_n]
    set_input_delay  {*}$outside -min $input_min  -add_delay [get_ports rst_n]
}
