# Sequencer slack at the slow and fast corners

# Load the routed block with both corners
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Report the worst paths of each check
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print one figure for each check and corner
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$delay]
        puts [format "slack %s %s = %.4f" $check $corner $slack]
    }
}
