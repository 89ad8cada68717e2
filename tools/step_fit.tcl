# ------------------------------------------------------------------------
# step_fit.tcl   averager step fit: dc_gain, coefficient, final value
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval step_fit {}

# Least-squares fit of y[n] = final + start * (1 - a)^n to samples taken
# once a period, one run of samples for each stretch of constant input. Every
# stretch has its own final value and start and all share a. For a fixed a the
# model is linear in final and start, so a is searched on a grid and refined
# by golden section. Returns a dict of coefficient, finals, starts and rms
# residual over all samples.
proc step_fit::fit_stretches {stretches} {
    set count 0
    foreach samples $stretches {
        if {[llength $samples] < 3} {
            error "a stretch of [llength $samples] samples is too short to fit"
        }
        foreach value $samples {
            if {![string is double -strict $value]} {
                error "sample '$value' is not a number"
            }
        }
        incr count [llength $samples]
    }
    if {$count < 4} {
        error "a step fit needs four or more samples, got $count"
    }

    # coarse grid
    set best_a 0.5
    set best_error ""
    for {set step 1} {$step < 400} {incr step} {
        set a [expr {$step / 400.0}]
        set error [stretch_error $stretches $a]
        if {$best_error eq "" || $error < $best_error} {
            set best_error $error
            set best_a $a
        }
    }

    # golden section
    set low  [expr {max(1e-6, $best_a - 1.0 / 400)}]
    set high [expr {min(1.0 - 1e-6, $best_a + 1.0 / 400)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 60} {incr round} {
        set a1 [expr {$high - $ratio * ($high - $low)}]
        set a2 [expr {$low + $ratio * ($high - $low)}]
        if {[stretch_error $stretches $a1] < [stretch_error $stretches $a2]} {
            set high $a2
        } else {
            set low $a1
        }
    }
    set a [expr {($low + $high) / 2.0}]
    set finals {}; set starts {}; set error 0.0
    foreach samples $stretches {
        lassign [linear_part $samples $a] final start part
        lappend finals $final
        lappend starts $start
        set error [expr {$error + $part}]
    }
    return [dict create coefficient $a finals $finals starts $starts \
        rms [expr {sqrt($error / $count)}]]
}

proc step_fit::stretch_error {stretches a} {
    set error 0.0
    foreach samples $stretches {
        set error [expr {$error + [lindex [linear_part $samples $a] 2]}]
    }
    return $error
}

# One stretch alone: coefficient, final, start and rms.
proc step_fit::fit {samples} {
    if {[llength $samples] < 4} {
        error "a step fit needs four or more samples, got [llength $samples]"
    }
    set result [fit_stretches [list $samples]]
    return [dict create coefficient [dict get $result coefficient] \
        final [lindex [dict get $result finals] 0] start [lindex [dict get $result starts] 0] \
        rms [dict get $result rms]]
}

# Final value, start and squared error for one coefficient.
proc step_fit::linear_part {samples a} {
    set n 0
    set s_b 0.0; set s_bb 0.0; set s_y 0.0; set s_by 0.0
    foreach y $samples {
        set b [expr {pow(1.0 - $a, $n)}]
        set s_b  [expr {$s_b + $b}]
        set s_bb [expr {$s_bb + $b * $b}]
        set s_y  [expr {$s_y + $y}]
        set s_by [expr {$s_by + $b * $y}]
        incr n
    }
    set determinant [expr {$n * $s_bb - $s_b * $s_b}]
    if {abs($determinant) < 1e-300} {
        return [list 0.0 0.0 1e300]
    }
    set start [expr {($n * $s_by - $s_b * $s_y) / $determinant}]
    set final [expr {($s_y - $start * $s_b) / $n}]
    set error 0.0
    set n 0
    foreach y $samples {
        set residual [expr {$y - $final - $start * pow(1.0 - $a, $n)}]
        set error [expr {$error + $residual * $residual}]
        incr n
    }
    return [list $final $start $error]
}

# Input step, once the step and the samples before it are checked.
proc step_fit::input_swing {before input_before input_after least words} {
    set swing [expr {$input_after - $input_before}]
    if {abs($swing) < 1e-6} {
        error "the input does not step"
    }
    if {[llength $before] < $least} {
        error "fewer than $words output samples lie before the step"
    }
    return $swing
}

# Gain and coefficient of a step: the output samples of the stretch before
# the step (from the release of reset) and after it, and the input level of
# each. The stretch before need not have settled, because its final value is
# fitted too, with the coefficient shared with the stretch after.
proc step_fit::step {before after input_before input_after} {
    set swing [input_swing $before $input_before $input_after 3 three]
    set result [fit_stretches [list $before $after]]
    lassign [dict get $result finals] level final
    dict set result level $level
    dict set result final $final
    dict set result dc_gain [expr {($final - $level) / $swing}]
    return $result
}

# Gain and coefficient of a step that also changes the speed: the stretch
# before the step runs at another coefficient, so each stretch is fitted
# alone, and the coefficient is the one after the step. The stretch before
# must have settled enough for its own fit to give the level.
proc step_fit::speed_step {before after input_before input_after} {
    set swing [input_swing $before $input_before $input_after 4 four]
    set first  [fit_stretches [list $before]]
    set second [fit_stretches [list $after]]
    set level [lindex [dict get $first finals] 0]
    set final [lindex [dict get $second finals] 0]
    set count_first  [llength $before]
    set count_second [llength $after]
    set squares [expr {$count_first * pow([dict get $first rms], 2) + $count_second * pow([dict get $second rms], 2)}]
    return [dict create coefficient [dict get $second coefficient] \
        coefficient_before [dict get $first coefficient] \
        level $level final $final dc_gain [expr {($final - $level) / $swing}] \
        rms [expr {sqrt($squares / ($count_first + $count_second))}]]
}

# Samples after start_time of a raw file: instants, output, input and,
# when a role line is named, that line's level at each instant.
proc step_fit::samples_from_raw {path output input clock start_time {role ""}} {
    set raw [rawfile::read $path]
    set times [rawfile::scale $raw]
    set instants {}
    foreach instant [sample_instants $raw $clock] {
        if {$instant >= $start_time} {
            lappend instants $instant
        }
    }
    set result [dict create instants $instants \
        outputs [waveform::sample $times [rawfile::column $raw $output] $instants] \
        inputs  [waveform::sample $times [rawfile::column $raw $input] $instants]]
    if {$role ne ""} {
        dict set result roles [waveform::sample $times [rawfile::column $raw $role] $instants]
    }
    return $result
}

# Indices at which a sampled level changes by more than half its range.
proc step_fit::changes {levels} {
    set low  [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set indices {}
    if {$high - $low <= 0.0} {
        return $indices
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set previous [lindex $levels [expr {$index - 1}]]
        if {abs([lindex $levels $index] - $previous) > ($high - $low) / 2.0} {
            lappend indices $index
        }
    }
    return $indices
}

# Steps at two speeds with a speed change in mid-settling. The input steps
# up at the first speed (stretch A before, B after) and later steps back,
# and the role line changes change_periods periods after that, so that
# the periods from the change on (stretch C) run at the second speed. A
# sample holds the result of the period before it, and a period runs at
# the role line's level at its own sample instant. C starts with the
# result of the first period at the second speed, so that a charge error
# in that period leaves C's fit alone.
#
# A and B give the first speed's gain and coefficient (step_fit::step). C
# is fitted alone for the second coefficient, and its final value against
# B's gives the second gain. The ideal averager at the fitted coefficient
# and level of each speed is started from the first sample after the step
# back, and mode_step is its largest distance from the samples up to
# window periods after the change, where a charge error at the change
# shows and decays.
proc step_fit::mode_steps {outputs inputs roles change_periods {window 8}} {
    set count [llength $outputs]
    if {[llength $inputs] != $count || [llength $roles] != $count} {
        error "outputs, inputs and role levels differ in length"
    }
    if {![string is integer -strict $change_periods] || $change_periods < 1} {
        error "change_periods '$change_periods' is not a positive whole number"
    }
    set steps [changes $inputs]
    if {[llength $steps] != 2} {
        error "the input steps [llength $steps] times, twice expected"
    }
    lassign $steps up back
    set role_changes [changes $roles]
    if {[llength $role_changes] != 1} {
        error "the role line changes [llength $role_changes] times, once expected"
    }
    set change [lindex $role_changes 0]
    if {$change - $back != $change_periods} {
        error "the speed changes [expr {$change - $back}] periods after the step back, $change_periods expected"
    }
    if {$count - $change < 5 || $change + $window >= $count} {
        error "fewer than four periods, or fewer than the window of $window, follow the speed change"
    }

    # first speed: step up from the level settled since the release
    set first [step [lrange $outputs 0 [expr {$up - 1}]] [lrange $outputs $up [expr {$back - 1}]] \
        [lindex $inputs [expr {$up - 1}]] [lindex $inputs $up]]

    # second speed: the rest after the change
    set after [lrange $outputs [expr {$change + 1}] end]
    set second [fit_stretches [list $after]]
    set final [lindex [dict get $second finals] 0]
    set swing [expr {[lindex $inputs $change] - [lindex $inputs [expr {$back - 1}]]}]
    set dc_gain [expr {($final - [dict get $first final]) / $swing}]

    # ideal averager through the change
    set ideal [lindex $outputs $back]
    set worst 0.0
    for {set index $back} {$index < $change + $window} {incr index} {
        if {$index < $change} {
            set a [dict get $first coefficient]
            set target [dict get $first level]
        } else {
            set a [dict get $second coefficient]
            set target $final
        }
        set ideal [expr {$ideal + $a * ($target - $ideal)}]
        set worst [expr {max($worst, abs([lindex $outputs [expr {$index + 1}]] - $ideal))}]
    }

    set squares [expr {([llength $after] * pow([dict get $second rms], 2)
        + ($back) * pow([dict get $first rms], 2))}]
    return [dict create \
        dc_gain_first [dict get $first dc_gain] coefficient_first [dict get $first coefficient] \
        dc_gain_second $dc_gain coefficient_second [dict get $second coefficient] \
        level [dict get $first level] high [dict get $first final] final $final \
        mode_step $worst change_periods [expr {$change - $back}] \
        rms [expr {sqrt($squares / ($back + [llength $after]))}]]
}

proc step_fit::mode_steps_from_raw {path output input clock role start_time change_periods} {
    if {![string is double -strict $start_time]} {
        error "time '$start_time' is not a number"
    }
    set samples [samples_from_raw $path $output $input $clock $start_time $role]
    return [mode_steps [dict get $samples outputs] [dict get $samples inputs] \
        [dict get $samples roles] $change_periods]
}

# End-of-sample-phase instants of a raw file's clock.
proc step_fit::sample_instants {raw clock} {
    set clock_values [rawfile::column $raw $clock]
    set low  [tcl::mathfunc::min {*}$clock_values]
    set high [tcl::mathfunc::max {*}$clock_values]
    if {$high - $low < 0.5} {
        error "clock $clock does not toggle"
    }
    return [waveform::sample_instants [rawfile::scale $raw] $clock_values [expr {($low + $high) / 2.0}]]
}

# Step fit of a transient raw file. The output and input are differential
# vectors written by the deck, the clock marks the end of each sample
# phase, reset is released at start_time and the input steps at step_time.
# With fit speed_step the speed changes with the input (step_fit::speed_step).
proc step_fit::step_from_raw {path output input clock start_time step_time {fit step}} {
    if {$fit ni {step speed_step}} {
        error "fit '$fit' is neither step nor speed_step"
    }
    foreach time [list $start_time $step_time] {
        if {![string is double -strict $time]} {
            error "time '$time' is not a number"
        }
    }
    if {$step_time <= $start_time} {
        error "the step at $step_time does not follow the release at $start_time"
    }
    set raw [rawfile::read $path]
    set times [rawfile::scale $raw]
    set instants [sample_instants $raw $clock]
    set outputs [waveform::sample $times [rawfile::column $raw $output] $instants]
    set inputs  [waveform::sample $times [rawfile::column $raw $input] $instants]

    set before {}; set after {}; set input_before {}; set input_after {}
    foreach instant $instants value $outputs level $inputs {
        if {$instant < $start_time} {
            continue
        } elseif {$instant < $step_time} {
            lappend before $value
            lappend input_before $level
        } else {
            lappend after $value
            lappend input_after $level
        }
    }
    if {[llength $input_before] < 3 || [llength $input_after] < 4} {
        error "the step at $step_time leaves too few periods on one side"
    }
    return [$fit $before $after [lindex $input_before end] [lindex $input_after end]]
}

# Final value of an output that settles from reset, fitted to the samples
# after start_time with the coefficient held at its nominal value. A free
# coefficient is ill-conditioned when the settling amplitude is a few mV.
proc step_fit::settle_from_raw {path output clock start_time coefficient} {
    if {![string is double -strict $coefficient] || $coefficient <= 0 || $coefficient >= 1} {
        error "coefficient $coefficient is not between 0 and 1"
    }
    set raw [rawfile::read $path]
    set times [rawfile::scale $raw]
    set instants {}
    foreach instant [sample_instants $raw $clock] {
        if {$instant > $start_time} {
            lappend instants $instant
        }
    }
    set samples [waveform::sample $times [rawfile::column $raw $output] $instants]
    if {[llength $samples] < 4} {
        error "fewer than four periods follow $start_time"
    }
    lassign [linear_part $samples $coefficient] final start error
    return [dict create coefficient $coefficient final $final start $start \
        rms [expr {sqrt($error / [llength $samples])}]]
}

# command line
#   tclsh step_fit.tcl step RAW OUTPUT INPUT CLOCK START_TIME STEP_TIME
#   tclsh step_fit.tcl speed_step RAW OUTPUT INPUT CLOCK START_TIME STEP_TIME
#   tclsh step_fit.tcl settle RAW OUTPUT CLOCK START_TIME COEFFICIENT
#   tclsh step_fit.tcl modes RAW OUTPUT INPUT CLOCK ROLE START_TIME CHANGE_PERIODS FIRST SECOND
if {[info exists argv0] && [file tail $argv0] eq "step_fit.tcl"} {
    set mode [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {!(($mode in {step speed_step} && [llength $arguments] == 6) || ($mode eq "settle" && [llength $arguments] == 5)
          || ($mode eq "modes" && [llength $arguments] == 9))} {
        puts stderr "usage: tclsh step_fit.tcl step|speed_step RAW OUTPUT INPUT CLOCK START_TIME STEP_TIME"
        puts stderr "       tclsh step_fit.tcl settle RAW OUTPUT CLOCK START_TIME COEFFICIENT"
        puts stderr "       tclsh step_fit.tcl modes RAW OUTPUT INPUT CLOCK ROLE START_TIME CHANGE_PERIODS FIRST SECOND"
        exit 2
    }
    if {$mode eq "modes"} {
        lassign [lrange $arguments end-1 end] first second
        if {[catch {step_fit::mode_steps_from_raw {*}[lrange $arguments 0 end-2]} result]} {
            puts stderr "step_fit: $result"
            exit 1
        }
        puts [format "dc_gain_%s = %.6f" $first [dict get $result dc_gain_first]]
        puts [format "coefficient_%s = %.6f" $first [dict get $result coefficient_first]]
        puts [format "dc_gain_%s = %.6f" $second [dict get $result dc_gain_second]]
        puts [format "coefficient_%s = %.6f" $second [dict get $result coefficient_second]]
        puts [format "mode_step_mv = %.4f" [expr {1000.0 * [dict get $result mode_step]}]]
        puts [format "change_periods = %d" [dict get $result change_periods]]
        puts [format "level_mv = %.4f" [expr {1000.0 * [dict get $result level]}]]
        puts [format "high_mv = %.4f" [expr {1000.0 * [dict get $result high]}]]
        puts [format "final_mv = %.4f" [expr {1000.0 * [dict get $result final]}]]
        puts [format "fit_rms_mv = %.4f" [expr {1000.0 * [dict get $result rms]}]]
        exit 0
    }
    if {$mode eq "settle"} {
        set failed [catch {step_fit::settle_from_raw {*}$arguments} result]
    } else {
        set failed [catch {step_fit::step_from_raw {*}$arguments $mode} result]
    }
    if {$failed} {
        puts stderr "step_fit: $result"
        exit 1
    }
    if {$mode ne "settle"} {
        puts [format "dc_gain = %.6f" [dict get $result dc_gain]]
        puts [format "coefficient = %.6f" [dict get $result coefficient]]
        puts [format "level_mv = %.4f" [expr {1000.0 * [dict get $result level]}]]
    }
    if {$mode eq "speed_step"} {
        puts [format "coefficient_before = %.6f" [dict get $result coefficient_before]]
    }
    set name [expr {$mode eq "step" ? "final_mv" : "output_mv"}]
    puts [format "%s = %.4f" $name [expr {1000.0 * [dict get $result final]}]]
    puts [format "fit_rms_mv = %.4f" [expr {1000.0 * [dict get $result rms]}]]
}
