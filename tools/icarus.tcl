# ------------------------------------------------------------------------
# icarus.tcl   Icarus runs of logic testbenches with kit cells
# ------------------------------------------------------------------------

namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc icarus::fail {message} {
    puts stderr "icarus: $message"
    exit 1
}

# The kit's own cell models, read in place and never copied.
proc icarus::kit_sources {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
    foreach path $sources {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    return $sources
}

# Run folder: the one signoff gives, else one under build/icarus.
proc icarus::work_dir {name} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file join $env(SIGNOFF_DIR) $name]
    } else {
        set folder [file join $root build icarus $name]
    }
    file mkdir $folder
    return $folder
}

# Compile TOP from SOURCES, run it, and return the figures it printed.
# Every name in FIGURES must appear exactly once, as a whole number, and
# the run must end with the line "end of test".
proc icarus::run {name top sources figures} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found"
        }
    }
    set files {}
    foreach path $sources {
        set path [file join $root $path]
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        lappend files $path
    }
    set folder [work_dir $name]
    set image [file join $folder $top.vvp]
    set log   [file join $folder $top.log]

    # compile
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s $top -o $image]
    if {[catch {exec {*}$command {*}[kit_sources] {*}$files 2>@1} message]} {
        fail "$name: iverilog failed\n$message"
    }

    # simulate
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        fail "$name: vvp failed, see $log\n$message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^end of test$} $text]} {
        fail "$name: the run stopped early, see $log"
    }

    # figures
    set result [dict create]
    foreach figure $figures {
        set values [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            fail "$name: $figure printed [expr {[llength $values] / 2}] times, see $log"
        }
        set value [lindex $values 1]
        if {![string is integer -strict $value]} {
            fail "$name: $figure = '$value' is not a count, see $log"
        }
        dict set result $figure $value
    }
    return $result
}
