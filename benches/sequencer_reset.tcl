# ------------------------------------------------------------------------
# sequencer_reset.tcl   reset test on the RTL and the gate netlist
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools icarus.tcl]

set rtl_file   rtl/lavets_sequencer.sv
set gate_file  build/rtl/lavets_sequencer.v
set bench_file benches/sequencer_reset.sv

# The gate netlist comes from make rtl and must be newer than the RTL.
if {![file exists [file join $root $gate_file]]} {
    icarus::fail "$gate_file is missing (make rtl)"
}
if {[file mtime [file join $root $gate_file]] < [file mtime [file join $root $rtl_file]]} {
    icarus::fail "$gate_file is older than $rtl_file (make rtl)"
}

set total 0
foreach {view source} [list rtl $rtl_file gates $gate_file] {
    set figures [icarus::run sequencer_reset_$view sequencer_reset [list $source $bench_file] \
        {samples unknown_outputs}]
    if {[dict get $figures samples] < 80} {
        icarus::fail "$view: only [dict get $figures samples] samples"
    }
    set count [dict get $figures unknown_outputs]
    puts [format "unknown_outputs_%s = %d" $view $count]
    incr total $count
}
puts [format "unknown_outputs = %d" $total]
