# ------------------------------------------------------------------------
# route_sequencer.tcl   sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set design lavets_sequencer
set work   [file join $root build flow]

proc fail {message} {
    puts stderr "route_sequencer: $message"
    exit 1
}

# tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
set env(TMPDIR) /tmp

# Every run starts from synthesis, and the routed netlist is written last,
# so that it stands only for a flow that finished.
set netlist [file join $work $design.v]
file delete -force $netlist
foreach stage {logs objects reports results} {
    file delete -force [file join $work $stage sky130hd $design]
}
file mkdir $work

# flow: routed, finished and checked by the flow's own KLayout deck
set flow_log [file join $work flow.log]
set start [clock seconds]
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish drc]
if {[catch {exec {*}$command > $flow_log 2>@1} message]} {
    fail "the flow stopped, see $flow_log"
}
set final [file join $work results sky130hd $design base 6_final.v]
if {![file readable $final]} {
    fail "the flow wrote no $final"
}
file copy -force $final $netlist
puts [format "flow_seconds = %d" [expr {[clock seconds] - $start}]]
puts "wrote $netlist"
