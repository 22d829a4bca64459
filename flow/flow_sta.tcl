# Timing of the routed SAR logic at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners,
# for flow/flow.sh: the flow's final database and its extracted parasitics (OpenRCX with the
# platform's rules, one extraction for both corners), clocks propagated through the built tree,
# 5 % derate early and late on cells and nets. Writes every endpoint's worst setup and hold path
# at each corner (every check: registers, latches, clock gates, recovery and removal, ports) to
# REPORTS/setup_CORNER.rpt and hold_CORNER.rpt, which flow/slack.py reads.
set res $::env(FLOW_RESULTS)
set rpt $::env(FLOW_REPORTS)
read_db $res/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(ELMTAP_SDC)
read_spef $res/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "--- check_setup"
check_setup -verbose
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
        -fields {slew cap} > $rpt/setup_$corner.rpt
    report_checks -corner $corner -path_delay min -group_path_count 1000 -endpoint_path_count 1 \
        -fields {slew cap} > $rpt/hold_$corner.rpt
}
puts "timing reports written"
