# ------------------------------------------------------------------------
# wake_time.tcl   enable-to-ready time and common mode at ready
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval wake_time {
    # vectors that a wake deck writes
    variable vectors {enable ready bias_ready clk vout_cm sum_cm}
}

# Wake figures of one run. Times are in seconds, voltages in volts. The
# wake is timed from the last rising enable edge before ready rises, since
# a run may hold a short enable-low pulse.
proc wake_time::measure {times enable ready bias_ready clock output_cm sum_cm} {
    set swing [tcl::mathfunc::max {*}$enable]
    if {$swing < 0.5} {
        error "enable never rises"
    }
    set level [expr {$swing / 2.0}]

    # edges
    set enable_rises [waveform::crossings $times $enable $level rise]
    set ready_rises  [waveform::crossings $times $ready $level rise]
    set ready_falls  [waveform::crossings $times $ready $level fall]
    if {[llength $enable_rises] == 0} {
        error "enable never rises"
    }
    if {[lindex $ready 0] >= $level} {
        error "ready is high before enable"
    }
    if {[llength $ready_rises] == 0} {
        error "ready never rises"
    }
    set ready_time [lindex $ready_rises end]
    set start ""
    foreach edge $enable_rises {
        if {$edge < $ready_time} {
            set start $edge
        }
    }
    if {$start eq "" || [lindex $ready_rises 0] < [lindex $enable_rises 0]} {
        error "ready rises before enable"
    }
    foreach edge $ready_falls {
        if {$edge > $ready_time} {
            error "ready falls again after rising"
        }
    }
    foreach edge [waveform::crossings $times $enable $level fall] {
        if {$edge > $start} {
            error "enable falls after the wake starts"
        }
    }

    # bias ready
    set bias_time ""
    foreach edge [waveform::crossings $times $bias_ready $level rise] {
        if {$edge > $start && $bias_time eq ""} {
            set bias_time $edge
        }
    }
    if {$bias_time eq "" || $bias_time > $ready_time} {
        error "bias_ready does not rise between enable and ready"
    }

    # common mode at the sample instants after ready
    set instants {}
    foreach instant [waveform::sample_instants $times $clock $level] {
        if {$instant > $ready_time} {
            lappend instants $instant
        }
    }
    if {[llength $instants] < 5} {
        error "fewer than five periods follow ready"
    }
    set output [waveform::sample $times $output_cm $instants]
    set final [expr {([lindex $output end] + [lindex $output end-1] + [lindex $output end-2]) / 3.0}]
    set errors [dict create]
    foreach index {0 1} {
        dict set errors $index [expr {abs([lindex $output $index] - $final)}]
    }
    set cm_error [lindex [waveform::worst $errors max] 1]

    return [dict create \
        ready_ns      [expr {1e9 * ($ready_time - $start)}] \
        bias_ready_ns [expr {1e9 * ($bias_time - $start)}] \
        cm_error_mv   [expr {1e3 * $cm_error}] \
        sum_cm_v      [waveform::value_at $times $sum_cm [lindex $instants 1]]]
}

proc wake_time::from_raw {path} {
    variable vectors
    set raw [rawfile::read $path]
    set columns {}
    foreach name $vectors {
        lappend columns [rawfile::column $raw $name]
    }
    return [measure [rawfile::scale $raw] {*}$columns]
}

# Worst of several runs: the longest wake, the largest common-mode error
# and the highest summing-node common mode.
proc wake_time::worst {runs} {
    set summary [dict create]
    foreach {figure sense} {ready_ns max bias_ready_ns max cm_error_mv max sum_cm_v max} {
        set values [dict create]
        dict for {name result} $runs {
            dict set values $name [dict get $result $figure]
        }
        dict set summary $figure [lindex [waveform::worst $values $sense] 1]
    }
    return $summary
}

# command line: tclsh wake_time.tcl RAW [RAW ...]
if {[info exists argv0] && [file tail $argv0] eq "wake_time.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh wake_time.tcl RAW \[RAW ...\]"
        exit 2
    }
    set runs [dict create]
    foreach path $argv {
        if {[catch {wake_time::from_raw $path} result]} {
            puts stderr "wake_time: $result"
            exit 1
        }
        set case [file rootname [file tail $path]]
        dict set runs $case $result
        dict for {figure value} $result {
            puts [format "%s_%s = %.4f" $case $figure $value]
        }
    }
    dict for {figure value} [wake_time::worst $runs] {
        puts [format "%s = %.4f" $figure $value]
    }
}
