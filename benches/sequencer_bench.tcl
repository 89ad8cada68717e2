# ------------------------------------------------------------------------
# sequencer_bench.tcl   sequencer testbench around the channel model
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools icarus.tcl]

set sources {rtl/lavets_sequencer.sv model/lavets_channel_model.sv benches/sequencer_bench.sv}
set figures [icarus::run sequencer_bench sequencer_bench $sources {wakes skipped checks failures}]

# Every wake of the stimulus must have been judged.
if {[dict get $figures checks] < 1000} {
    icarus::fail "only [dict get $figures checks] checks"
}
foreach figure {wakes skipped checks failures} {
    puts [format "%s = %d" $figure [dict get $figures $figure]]
}
