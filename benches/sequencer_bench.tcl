# ------------------------------------------------------------------------
# sequencer_bench.tcl   sequencer testbench around the channel model
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools icarus.tcl]

set sources {rtl/lavets_sequencer.sv model/lavets_channel_model.sv benches/sequencer_bench.sv}
set names   {wakes skipped gap_checks idle_edges gated_edges checks failures}
set figures [icarus::run sequencer_bench sequencer_bench $sources $names]

# Every wake of the stimulus must have been judged, enable must have
# fallen often ahead of bias_ready, and clk must have run while enable
# was low.
foreach {figure least} {checks 1000 gap_checks 20 idle_edges 50} {
    if {[dict get $figures $figure] < $least} {
        icarus::fail "only [dict get $figures $figure] $figure, $least at least"
    }
}
foreach figure $names {
    puts [format "%s = %d" $figure [dict get $figures $figure]]
}
