# Figures of the routed logic, read by scripts/flow.py
foreach name {TAUHEAT_RESULTS TAUHEAT_REPORTS TAUHEAT_SDC TAUHEAT_SLOW_LIB TAUHEAT_FAST_LIB} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set results $::env(TAUHEAT_RESULTS)
set reports $::env(TAUHEAT_REPORTS)

# design, corners and constraints
define_corners slow fast
read_liberty -corner slow $::env(TAUHEAT_SLOW_LIB)
read_liberty -corner fast $::env(TAUHEAT_FAST_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(TAUHEAT_SDC)

# The flow extracts one set of parasitics, and both corners get it.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst slack of every path group
report_checks -path_delay max -scenes slow -group_path_count 1 -format end \
    -no_line_splits -digits 3 > $reports/setup.rpt
report_checks -path_delay min -scenes fast -group_path_count 1 -format end \
    -no_line_splits -digits 3 > $reports/hold.rpt

# arrival at the outputs to the analog core
set analog_outputs [get_ports {cap_en[*] invert blank phase}]
report_checks -path_delay max -scenes slow -to $analog_outputs -group_path_count 100 \
    -endpoint_path_count 1 -format end -no_line_splits -digits 3 > $reports/arrival_max.rpt
report_checks -path_delay min -scenes fast -to $analog_outputs -group_path_count 100 \
    -endpoint_path_count 1 -format end -no_line_splits -digits 3 > $reports/arrival_min.rpt

# slew, capacitance and fanout
foreach scene {slow fast} {
    report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $scene \
        -no_line_splits > $reports/electrical_$scene.rpt
}

check_antennas -report_file $reports/antennas.rpt

sta::redirect_file_begin $reports/cells.rpt
report_cell_usage
sta::redirect_file_end

puts "tauheat report complete"
