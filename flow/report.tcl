# ==============================================================================
# report.tcl : slack and power of the routed logic, one Liberty at a time
# ==============================================================================

# Each corner is timed in a session of its own, so no clock latency or slew
# of one corner reaches the other.
set results $::env(PITQUAD_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(PITQUAD_LIBERTY)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
puts "liberty $::env(PITQUAD_LIBERTY)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

# ------------------------------------------------------------------------------
# Power at 100 MHz
# ------------------------------------------------------------------------------
# Every clock runs at 100 MHz in lock (FB is the VCO over 32), and every data input
# toggles on 0.1 of the cycles, OpenSTA's vectorless default, made explicit.
if {[info exists ::env(PITQUAD_POWER)]} {
    foreach clock {ref_clk fb_clk byp_clk} {
        create_clock -name $clock -period 10.0 [get_ports $clock]
    }
    set_propagated_clock [all_clocks]
    set_power_activity -input -activity 0.1
    report_power -digits 6
}
