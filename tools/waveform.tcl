# ------------------------------------------------------------------------
# waveform.tcl   crossings, sampling and worst-case picks
# ------------------------------------------------------------------------

namespace eval waveform {}

# Times at which a signal crosses a level in the given direction (rise or
# fall), linearly interpolated.
proc waveform::crossings {times values level direction} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings needs two or more paired points"
    }
    set found {}
    set last_time  [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising  [expr {$last_value < $level && $value >= $level}]
        set falling [expr {$last_value > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set share [expr {($level - $last_value) / double($value - $last_value)}]
            lappend found [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    if {$direction ni {rise fall}} {
        error "crossings direction must be rise or fall"
    }
    return $found
}

# Value of a signal at one instant, linearly interpolated.
proc waveform::value_at {times values instant} {
    set count [llength $times]
    if {$count < 2 || $instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the waveform"
    }

    # bisection
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
}

proc waveform::sample {times values instants} {
    set samples {}
    foreach instant $instants {
        lappend samples [value_at $times $values $instant]
    }
    return $samples
}

# Element-wise difference of two sampled signals.
proc waveform::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# The worst of several named results: the largest value, or the smallest
# with "min". Returns the name and the value.
proc waveform::worst {results {sense max}} {
    if {[dict size $results] == 0} {
        error "worst needs at least one result"
    }
    set pick ""
    dict for {name value} $results {
        if {![string is double -strict $value]} {
            error "result $name is not a number: '$value'"
        }
        if {$pick eq ""
            || ($sense eq "max" && $value > $best)
            || ($sense eq "min" && $value < $best)} {
            set pick $name
            set best $value
        }
    }
    if {$sense ni {max min}} {
        error "worst sense must be max or min"
    }
    return [list $pick $best]
}

# End-of-sample-phase instants: a set time before each falling clk edge.
proc waveform::sample_instants {times clock threshold {lead 1e-9}} {
    set instants {}
    foreach edge [crossings $times $clock $threshold fall] {
        set instant [expr {$edge - $lead}]
        if {$instant >= [lindex $times 0]} {
            lappend instants $instant
        }
    }
    return $instants
}
