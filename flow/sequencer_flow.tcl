# ------------------------------------------------------------------------
# sequencer_flow.tcl   routed sequencer slack and violations
# ------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set design lavets_sequencer
set work   [file join $root build flow]

proc fail {message} {
    puts stderr "sequencer_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# tools and kit
foreach name {PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
if {[auto_execok openroad] eq ""} {
    fail "openroad not found"
}
set lib_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $lib_folder sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $lib_folder sky130_fd_sc_hd__ff_n40C_1v95.lib]]
set env(TMPDIR) /tmp

# The routed block comes from make route (flow/route_sequencer.tcl), which
# writes the netlist last. It must be newer than every source of the flow.
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs    [file join $work logs sky130hd $design base]
set netlist [file join $work $design.v]
if {![file exists $netlist]} {
    fail "build/flow/$design.v is missing (make route)"
}
source [file join $root flow route_sources.tcl]
foreach source $route_sources {
    if {[file mtime $netlist] < [file mtime [file join $root $source]]} {
        fail "build/flow/$design.v is older than $source (make route)"
    }
}
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef]] {
    if {![file exists $path] || [file mtime $path] > [file mtime $netlist]} {
        fail "$path is missing or newer than the routed netlist (make route)"
    }
}

# timing, one corner a session, logged in the run's own folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set log_folder $env(SIGNOFF_DIR)
} else {
    set log_folder [file join $root build flow_timing]
}
file mkdir $log_folder
dict for {corner lib} $corners {
    set env(LAVETS_CORNER) $corner
    set env(LAVETS_LIB)    $lib
    set env(LAVETS_ODB)    [file join $results 6_final.odb]
    set env(LAVETS_SPEF)   [file join $results 6_final.spef]
    set env(LAVETS_SDC)    [file join $root flow constraint.sdc]
    set report_log [file join $log_folder timing_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 [file join $root flow report.tcl] \
            > $report_log 2>@1} message]} {
        fail "timing at $corner failed, see $report_log"
    }
    set text [read_text $report_log]
    foreach check {setup hold} {
        set figure ${check}_slack_${corner}_ns
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value]} {
            fail "no $figure in $report_log"
        }
        puts "$figure = $value"
    }
}

# violations
set route [read_text [file join $logs 5_2_route.json]]
foreach {key name} {
    detailedroute__route__drc_errors              routing
    detailedroute__antenna__violating__nets       antenna_nets
    detailedroute__antenna__violating__pins       antenna_pins
} {
    if {![regexp "\"$key\": (\[0-9\]+)" $route -> count($name)]} {
        fail "no $key in 5_2_route.json"
    }
}
set drc_count [string trim [read_text [file join $reports 6_drc_count.rpt]]]
if {![string is integer -strict $drc_count]} {
    fail "6_drc_count.rpt holds '$drc_count'"
}
set count(drc) $drc_count
set total 0
foreach name {routing antenna_nets antenna_pins drc} {
    puts [format "%s_violations = %d" $name $count($name)]
    incr total $count($name)
}
puts [format "violations = %d" $total]
