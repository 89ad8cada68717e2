# ------------------------------------------------------------------------
# sequencer_reset.tcl   reset test on the RTL and both netlists
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools icarus.tcl]

set rtl_file    rtl/lavets_sequencer.sv
set gate_file   build/rtl/lavets_sequencer.v
set routed_file build/flow/lavets_sequencer.v
set bench_file  benches/sequencer_reset.sv

# The gate netlist comes from make rtl and the routed netlist from make
# route. Each must be newer than the sources that it is built from.
proc require_fresh {built sources target} {
    global root
    if {![file exists [file join $root $built]]} {
        icarus::fail "$built is missing ($target)"
    }
    foreach source $sources {
        if {[file mtime [file join $root $built]] < [file mtime [file join $root $source]]} {
            icarus::fail "$built is older than $source ($target)"
        }
    }
}
require_fresh $gate_file [list $rtl_file tools/synth_sequencer.tcl] "make rtl"
source [file join $root flow route_sources.tcl]
require_fresh $routed_file $route_sources "make route"

set total 0
foreach {view source} [list rtl $rtl_file gates $gate_file routed $routed_file] {
    set figures [icarus::run sequencer_reset_$view sequencer_reset [list $source $bench_file] \
        {samples unknown_outputs}]
    if {[dict get $figures samples] < 80} {
        icarus::fail "$view: only [dict get $figures samples] samples"
    }
    set count [dict get $figures unknown_outputs]
    puts [format "samples_%s = %d" $view [dict get $figures samples]]
    puts [format "unknown_outputs_%s = %d" $view $count]
    incr total $count
}
puts [format "unknown_outputs = %d" $total]
