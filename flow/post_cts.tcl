# The root drives its five sinks (the two low tick registers and the three clock gates)
# directly. The tree builder always puts a root buffer and a level of branch buffers
# on the net, and these three clkbuf_1 took more power than the registers on the free
# clock. The charge of the root net itself is added to the power figure by flow/run.py.
set tree [lmap cell [get_cells -quiet clkbuf_*] {get_full_name $cell}]
if {[llength $tree] > 0} {
    remove_buffers {*}$tree
}
if {[llength [get_cells -quiet clkbuf_*]] != 0} {
    error "clock tree buffers left after removal"
}
estimate_parasitics -placement

# port budgets against the built tree, then repair and legalise
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
