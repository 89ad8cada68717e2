# ------------------------------------------------------------------------
# tracking.tcl   channel output against the ideal averager
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval tracking {
    # differential full scale of the channel, volts
    variable full_scale 1.0
    # vectors that a channel deck writes
    variable vectors {vod vid clk ready speed sum_cm}
}

# Largest error, in % of full scale, of the sampled output against
# y[k+1] = y[k] + a[k] * (x[k] - y[k]), started from the first sample
# after ready. Each sample holds the result of the period before, and a
# period runs at a = 1/4 when its speed flag is set, else 1/16.
proc tracking::error_pct {outputs inputs fast} {
    variable full_scale
    set count [llength $outputs]
    if {$count < 3 || [llength $inputs] != $count || [llength $fast] != $count} {
        error "tracking needs three or more paired samples"
    }

    set ideal [lindex $outputs 0]
    set worst 0.0
    set worst_index 0
    for {set index 1} {$index < $count} {incr index} {
        set a [expr {[lindex $fast [expr {$index - 1}]] ? 0.25 : 0.0625}]
        set ideal [expr {$ideal + $a * ([lindex $inputs [expr {$index - 1}]] - $ideal)}]
        set error [expr {abs([lindex $outputs $index] - $ideal)}]
        if {$error > $worst} {
            set worst $error
            set worst_index $index
        }
    }
    return [list [expr {100.0 * $worst / $full_scale}] $worst_index [expr {$count - 1}]]
}

proc tracking::from_raw {path} {
    variable vectors
    set raw [rawfile::read $path]
    set times [rawfile::scale $raw]
    foreach name $vectors {
        set column($name) [rawfile::column $raw $name]
    }

    set level [expr {[tcl::mathfunc::max {*}$column(clk)] / 2.0}]
    if {$level < 0.25} {
        error "clk does not toggle"
    }
    set ready_rises [waveform::crossings $times $column(ready) $level rise]
    if {[llength $ready_rises] != 1} {
        error "ready rises [llength $ready_rises] times, once expected"
    }
    if {[llength [waveform::crossings $times $column(ready) $level fall]] > 0} {
        error "ready falls during the run"
    }

    set instants {}
    foreach instant [waveform::sample_instants $times $column(clk) $level] {
        if {$instant > [lindex $ready_rises 0]} {
            lappend instants $instant
        }
    }
    set outputs [waveform::sample $times $column(vod) $instants]
    set inputs  [waveform::sample $times $column(vid) $instants]
    # The clock generator takes the speed pin through two flip-flops on the
    # fall of clk and sets the role lines on the fall of p2e, so a period
    # runs at the pin's level as it was at the end of the sample phase two
    # periods earlier, 200 ns before its own sample instant. The ideal
    # follows the pin, not the channel.
    set fast {}
    foreach instant $instants {
        lappend fast [expr {[waveform::value_at $times $column(speed) [expr {$instant - 200e-9}]] > $level}]
    }
    lassign [error_pct $outputs $inputs $fast] percent index count
    return [dict create tracking_error_pct $percent worst_period $index periods $count \
        fast_periods [tcl::mathop::+ {*}$fast] \
        sum_cm_v [waveform::value_at $times $column(sum_cm) [lindex $instants 1]]]
}

# command line: tclsh tracking.tcl RAW
if {[info exists argv0] && [file tail $argv0] eq "tracking.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tracking.tcl RAW"
        exit 2
    }
    if {[catch {tracking::from_raw [lindex $argv 0]} result]} {
        puts stderr "tracking: $result"
        exit 1
    }
    puts [format "tracking_error_pct = %.4f" [dict get $result tracking_error_pct]]
    puts [format "worst_period = %d" [dict get $result worst_period]]
    puts [format "periods = %d" [dict get $result periods]]
    puts [format "fast_periods = %d" [dict get $result fast_periods]]
    puts [format "sum_cm_v = %.4f" [dict get $result sum_cm_v]]
}
