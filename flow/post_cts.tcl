# Keastep sequencer timing repair

# Reread the SDC on the built tree so that the port budgets follow it
set ::clock_tree_built 1
source $::env(KEASTEP_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
