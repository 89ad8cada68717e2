# ------------------------------------------------------------------------
# wake_time.tcl   enable-to-ready time and common mode at ready
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval wake_time {
    # vectors that a wake deck writes
    variable vectors {enable ready bias_ready clk vout_cm sum_cm vcm}

    # settled value: mean of the last samples, which must agree within 1 mV
    variable settle_count 4
    variable settle_limit 1e-3
}

# Wake figures of one run. Times are in seconds, voltages in volts. The
# wake is timed from the last rising enable edge before ready rises, since
# a run may hold a short enable-low pulse.
proc wake_time::measure {times enable ready bias_ready clock output_cm sum_cm vcm} {
    variable settle_count
    variable settle_limit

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
    if {[llength $instants] < 2 * $settle_count} {
        error "fewer than [expr {2 * $settle_count}] periods follow ready"
    }
    set output [waveform::sample $times $output_cm $instants]

    # The settled value is taken at the same phase as every sample, since
    # the common mode steps between p1 and p2.
    set last [lrange $output end-[expr {$settle_count - 1}] end]
    set spread [expr {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]}]
    if {$spread > $settle_limit} {
        error [format "output common mode still moves %.2f mV over the last %d samples" \
            [expr {1e3 * $spread}] $settle_count]
    }
    set final [mean $last]
    set reference [waveform::sample $times $vcm [lrange $instants end-[expr {$settle_count - 1}] end]]
    set vcm_final [mean $reference]

    set errors [dict create]
    set index 0
    foreach value $output {
        dict set errors $index [expr {abs($value - $final)}]
        incr index
    }
    set cm_error [lindex [waveform::worst $errors max] 1]

    return [dict create \
        ready_ns      [expr {1e9 * ($ready_time - $start)}] \
        bias_ready_ns [expr {1e9 * ($bias_time - $start)}] \
        cm_error_mv   [expr {1e3 * $cm_error}] \
        cm_final_mv   [expr {1e3 * ($final - $vcm_final)}] \
        sum_cm_v      [waveform::value_at $times $sum_cm [lindex $instants 1]]]
}

proc wake_time::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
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

# Worst of several runs: the longest wake, the largest common-mode error,
# the highest summing-node common mode and the settled common mode
# farthest from vcm, with its sign.
proc wake_time::worst {runs} {
    set summary [dict create]
    foreach {figure sense} {ready_ns max bias_ready_ns max cm_error_mv max sum_cm_v max} {
        set values [dict create]
        dict for {name result} $runs {
            dict set values $name [dict get $result $figure]
        }
        dict set summary $figure [lindex [waveform::worst $values $sense] 1]
    }
    set distances [dict create]
    dict for {name result} $runs {
        dict set distances $name [expr {abs([dict get $result cm_final_mv])}]
    }
    set farthest [lindex [waveform::worst $distances max] 0]
    dict set summary cm_final_mv [dict get $runs $farthest cm_final_mv]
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
