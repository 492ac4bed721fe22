read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design ishp_ctrl
read_spef $::env(TIMING_SPEF)

# The budgets measure the built tree, so the SDC is read after the parasitics
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# CHECKS
with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if {![regexp -line {^Found 0 unannotated drivers} $annotation]
    || ![regexp -line {^Found 0 partially unannotated drivers} $annotation]} {
    error "the parasitics do not cover every net"
}
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked logic"
}

# PATHS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}

# FIGURES
# Recovery and removal count with setup and hold.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "no constrained path for $name"
    }
    puts [format "%s = %.4f" $name $slack]
}
