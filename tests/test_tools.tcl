# ------------------------------------------------------------------------
# test_tools.tcl   known-answer tests of the measurement tools
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file normalize [file join [file dirname [info script]] ..]]
foreach tool {rawfile waveform step_fit wake_time tracking coupling model_params thd results_table noise_roles} {
    source [file join $root tools $tool.tcl]
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lavets-unit-[pid]]
file mkdir $scratch
::tcltest::configure -verbose {}

# ------------------------------------------------------------------------
# signal makers
# ------------------------------------------------------------------------

# ASCII raw file of named columns, the first being time.
proc write_raw {path names columns} {
    set channel [open $path w]
    puts $channel "Title: unit case\nDate: none\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: [llength [lindex $columns 0]]"
    puts $channel "Variables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\t[expr {$index == 0 ? "time" : "voltage"}]"
        incr index
    }
    puts $channel "Values:"
    for {set point 0} {$point < [llength [lindex $columns 0]]} {incr point} {
        puts -nonewline $channel " $point"
        foreach column $columns {
            puts $channel "\t[lindex $column $point]"
        }
        puts $channel ""
    }
    close $channel
    return $path
}

# Scratch file of the given text.
proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Averager response sampled once a period.
proc averager {a gain level step periods} {
    set y $level
    set samples {}
    for {set n 0} {$n < $periods} {incr n} {
        lappend samples $y
        set y [expr {$y + $a * ($gain * $step - $y)}]
    }
    return $samples
}

# Transient of a channel: 10 MHz clk, a differential input step at 1.25 us,
# the output updated in each p2 and held through p1.
proc channel_waveform {a gain step {periods 40}} {
    set times {}; set clk {}; set vod {}; set vid {}
    set y 0.0
    for {set period 0} {$period < $periods} {incr period} {
        set start [expr {$period * 100e-9}]
        set x [expr {$start + 30e-9 >= 1.25e-6 ? $step : 0.0}]
        foreach offset {0 1e-9 49e-9 50e-9 51e-9 99e-9} level {0 1.8 1.8 0 0 0} {
            set time [expr {$start + $offset}]
            set input [expr {$time >= 1.25e-6 ? $step : 0.0}]
            lappend times $time
            lappend clk $level
            lappend vid $input
            lappend vod $y
        }
        set y [expr {$y + $a * ($gain * $x - $y)}]
    }
    return [list $times $clk $vod $vid]
}

# ------------------------------------------------------------------------
# raw-file reader
# ------------------------------------------------------------------------

set decks [file join $root tests cases]
set simulated [expr {![catch {exec ngspice -b -D rawdir=$scratch [file join $decks rc_step.sp] 2>@1}]}]

test raw-1.1 {binary raw of an RC step meets 1 - 1/e at one time constant} -body {
    set raw [rawfile::read [file join $scratch rc_binary.raw]]
    set value [waveform::value_at [rawfile::scale $raw] [rawfile::column $raw v(out)] 20e-9]
    expr {abs($value - (1.0 - exp(-1.0))) < 0.005}
} -result 1

test raw-1.2 {ASCII raw of the same run agrees with the binary one} -body {
    set binary [rawfile::read [file join $scratch rc_binary.raw]]
    set ascii  [rawfile::read [file join $scratch rc_ascii.raw]]
    set a [waveform::value_at [rawfile::scale $ascii] [rawfile::column $ascii v(out)] 35e-9]
    set b [waveform::value_at [rawfile::scale $binary] [rawfile::column $binary v(out)] 35e-9]
    list [expr {abs($a - $b) < 1e-9}] [expr {abs($a - (1.0 - exp(-2.5))) < 0.005}]
} -result {1 1}

test raw-1.3 {the simulation that makes the raw files runs} -body {
    set simulated
} -result 1

test raw-2.1 {a missing raw file fails} -body {
    rawfile::read [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {*missing*}

test raw-2.2 {a truncated binary raw file fails} -body {
    set channel [open [file join $scratch rc_binary.raw] rb]
    set content [read $channel]
    close $channel
    set channel [open [file join $scratch truncated.raw] wb]
    puts -nonewline $channel [string range $content 0 [expr {[string length $content] / 2}]]
    close $channel
    rawfile::read [file join $scratch truncated.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.3 {a truncated ASCII raw file fails} -body {
    set channel [open [file join $scratch rc_ascii.raw] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open [file join $scratch truncated.raw] w]
    puts $channel [join [lrange $lines 0 200] "\n"]
    close $channel
    rawfile::read [file join $scratch truncated.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.4 {a garbled value fails} -body {
    write_raw [file join $scratch garbled.raw] {time v(a)} {{0 1e-9 2e-9} {0.1 x0.2 0.3}}
    rawfile::read [file join $scratch garbled.raw]
} -returnCodes error -match glob -result {*not a number*}

test raw-2.5 {a garbled header fails} -body {
    set channel [open [file join $scratch header.raw] w]
    puts $channel "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\nNo. Points: 2\nVariables:"
    close $channel
    rawfile::read [file join $scratch header.raw]
} -returnCodes error -match glob -result {*not a count*}

test raw-2.6 {an absent vector fails} -body {
    set raw [rawfile::read [write_raw [file join $scratch small.raw] {time v(a)} {{0 1e-9} {0 1}}]]
    rawfile::column $raw v(b)
} -returnCodes error -match glob -result {*no vector v(b)*}

# ------------------------------------------------------------------------
# worst-case picks, both orders
# ------------------------------------------------------------------------

test worst-1.1 {largest of unequal values, larger second} -body {
    waveform::worst {first 3.0 second 5.0} max
} -result {second 5.0}

test worst-1.2 {largest of unequal values, larger first} -body {
    waveform::worst {first 5.0 second 3.0} max
} -result {first 5.0}

test worst-1.3 {smallest of unequal values, smaller second} -body {
    waveform::worst {first 5.0 second 3.0} min
} -result {second 3.0}

test worst-1.4 {smallest of unequal values, smaller first} -body {
    waveform::worst {first 3.0 second 5.0} min
} -result {first 3.0}

test worst-1.5 {negative values pick the largest, not the largest magnitude} -body {
    waveform::worst {first -7.0 second -2.0} max
} -result {second -2.0}

test worst-2.1 {wake summary takes the worse run in either order} -body {
    set early {ready_ns 600.0 bias_ready_ns 250.0 cm_error_mv 2.0 cm_final_mv 1.0 sum_cm_v 0.40}
    set late  {ready_ns 700.0 bias_ready_ns 240.0 cm_error_mv 1.0 cm_final_mv -3.0 sum_cm_v 0.38}
    list [wake_time::worst [dict create a $early b $late]] [wake_time::worst [dict create a $late b $early]]
} -result {{ready_ns 700.0 bias_ready_ns 250.0 cm_error_mv 2.0 sum_cm_v 0.40 cm_final_mv -3.0} {ready_ns 700.0 bias_ready_ns 250.0 cm_error_mv 2.0 sum_cm_v 0.40 cm_final_mv -3.0}}

test worst-2.2 {common-mode error and settled common mode, larger second and larger first} -body {
    set small {ready_ns 600.0 bias_ready_ns 250.0 cm_error_mv 1.5 cm_final_mv 4.0 sum_cm_v 0.40}
    set large {ready_ns 600.0 bias_ready_ns 250.0 cm_error_mv 6.5 cm_final_mv -2.0 sum_cm_v 0.40}
    set first  [wake_time::worst [dict create a $small b $large]]
    set second [wake_time::worst [dict create a $large b $small]]
    list [dict get $first cm_error_mv] [dict get $second cm_error_mv] \
         [dict get $first cm_final_mv] [dict get $second cm_final_mv]
} -result {6.5 6.5 4.0 4.0}

# ------------------------------------------------------------------------
# step fitter
# ------------------------------------------------------------------------

test fit-1.1 {coefficient 1/4 and unity gain are recovered} -body {
    set result [step_fit::step {0.0 0.0 0.0} [averager 0.25 1.0 0.0 0.4 128] 0.0 0.4]
    list [expr {abs([dict get $result coefficient] - 0.25) < 1e-4}] \
         [expr {abs([dict get $result dc_gain] - 1.0) < 1e-4}]
} -result {1 1}

test fit-1.2 {coefficient 1/16 with gain 0.99 is recovered} -body {
    set result [step_fit::step {0.0 0.0 0.0} [averager 0.0625 0.99 0.0 0.4 128] 0.0 0.4]
    list [expr {abs([dict get $result coefficient] - 0.0625) < 1e-4}] \
         [expr {abs([dict get $result dc_gain] - 0.99) < 1e-4}]
} -result {1 1}

test fit-2.1 {a coefficient off by a factor of 2 is reported as such} -body {
    set result [step_fit::step {0.0 0.0 0.0} [averager 0.125 1.0 0.0 0.4 128] 0.0 0.4]
    list [expr {abs([dict get $result coefficient] - 0.125) < 1e-4}] \
         [expr {[dict get $result coefficient] < 0.2375}]
} -result {1 1}

test fit-2.2 {a doubled slow coefficient is reported as such} -body {
    set result [step_fit::step {0.0 0.0 0.0} [averager 0.125 1.0 0.0 0.4 128] 0.0 0.4]
    expr {[dict get $result coefficient] > 0.065625}
} -result 1

test fit-2.3 {an inverted output gives a negative gain} -body {
    set result [step_fit::step {0.0 0.0 0.0} [averager 0.25 -1.0 0.0 0.4 128] 0.0 0.4]
    expr {abs([dict get $result dc_gain] + 1.0) < 1e-4}
} -result 1

test fit-2.4 {a falling step keeps a positive gain} -body {
    set result [step_fit::step {0.3 0.3 0.3} [averager 0.25 1.0 0.3 -0.2 128] 0.3 -0.2]
    list [expr {abs([dict get $result dc_gain] - 1.0) < 1e-4}] \
         [expr {abs([dict get $result coefficient] - 0.25) < 1e-4}]
} -result {1 1}

test fit-2.5 {an input that does not step fails} -body {
    step_fit::step {0.0 0.0 0.0} [averager 0.25 1.0 0.0 0.4 32] 0.2 0.2
} -returnCodes error -match glob -result {*does not step*}

test fit-2.6 {too few samples fail} -body {
    step_fit::fit {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*four or more*}

test fit-3.1 {fit from a raw file of a whole channel} -body {
    lassign [channel_waveform 0.25 1.0 0.4] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.1e-6 1.25e-6]
    list [expr {abs([dict get $result coefficient] - 0.25) < 1e-3}] \
         [expr {abs([dict get $result dc_gain] - 1.0) < 1e-3}]
} -result {1 1}

test fit-3.2 {fit from a raw file catches a halved coefficient and an inverted sign} -body {
    lassign [channel_waveform 0.125 -1.0 0.4] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.1e-6 1.25e-6]
    list [expr {abs([dict get $result coefficient] - 0.125) < 1e-3}] \
         [expr {abs([dict get $result dc_gain] + 1.0) < 1e-3}]
} -result {1 1}

# Full-scale step from reset: the output is held at 0 until release_period,
# settles toward gain * low, and the input steps to high at 1.25 us.
# A given a_before is the coefficient of the periods before the step.
proc full_scale_waveform {a gain low high release_period {periods 60} {a_before ""}} {
    if {$a_before eq ""} {
        set a_before $a
    }
    set times {}; set clk {}; set vod {}; set vid {}
    set y 0.0
    for {set period 0} {$period < $periods} {incr period} {
        set start [expr {$period * 100e-9}]
        set x [expr {$start + 30e-9 >= 1.25e-6 ? $high : $low}]
        set coefficient [expr {$start + 30e-9 >= 1.25e-6 ? $a : $a_before}]
        foreach offset {0 1e-9 49e-9 50e-9 51e-9 99e-9} level {0 1.8 1.8 0 0 0} {
            set time [expr {$start + $offset}]
            lappend times $time
            lappend clk $level
            lappend vid [expr {$time >= 1.25e-6 ? $high : $low}]
            lappend vod $y
        }
        if {$period >= $release_period} {
            set y [expr {$y + $coefficient * ($gain * $x - $y)}]
        }
    }
    return [list $times $clk $vod $vid]
}

test fit-3.4 {a full-scale step whose start has not settled gives gain and 1/16} -body {
    lassign [full_scale_waveform 0.0625 0.99 -0.5 0.5 7 140] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.75e-6 1.25e-6]
    list [expr {abs([dict get $result coefficient] - 0.0625) < 1e-4}] \
         [expr {abs([dict get $result dc_gain] - 0.99) < 1e-4}] \
         [expr {abs([dict get $result level] + 0.495) < 1e-4}]
} -result {1 1 1}

test fit-3.5 {a full-scale falling step at 1/4 with gain 0.5 is reported as such} -body {
    lassign [full_scale_waveform 0.25 0.5 0.5 -0.5 7] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.75e-6 1.25e-6]
    list [expr {abs([dict get $result coefficient] - 0.25) < 1e-4}] \
         [expr {abs([dict get $result dc_gain] - 0.5) < 1e-4}]
} -result {1 1}

test fit-3.6 {the samples held in reset are left out of the stretch before the step} -body {
    lassign [full_scale_waveform 0.25 1.0 -0.5 0.5 7] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set kept [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.75e-6 1.25e-6]
    set held [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.05e-6 1.25e-6]
    list [expr {abs([dict get $kept dc_gain] - 1.0) < 1e-4}] \
         [expr {abs([dict get $held dc_gain] - 1.0) > 1e-3}]
} -result {1 1}

test fit-3.7 {a step before the release fails} -body {
    step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 1.25e-6 0.75e-6
} -returnCodes error -match glob -result {*does not follow*}

test fit-3.8 {too few samples before the step fail} -body {
    step_fit::step {0.0 0.1} [averager 0.25 1.0 0.0 0.4 32] 0.0 0.4
} -returnCodes error -match glob -result {*fewer than three*}

# speed changed with the step
test fit-4.1 {a step from a level settled at 1/4 to 1/16 gives gain and 1/16} -body {
    lassign [full_scale_waveform 0.0625 0.99 -0.5 0.5 2 140 0.25] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.25e-6 1.25e-6 speed_step]
    list [expr {abs([dict get $result coefficient] - 0.0625) < 1e-4}] \
         [expr {abs([dict get $result coefficient_before] - 0.25) < 1e-4}] \
         [expr {abs([dict get $result dc_gain] - 0.99) < 1e-4}] \
         [expr {abs([dict get $result level] + 0.495) < 1e-4}]
} -result {1 1 1 1}

test fit-4.2 {a doubled coefficient after the speed step is reported as such} -body {
    lassign [full_scale_waveform 0.125 1.0 -0.5 0.5 2 140 0.25] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.25e-6 1.25e-6 speed_step]
    list [expr {abs([dict get $result coefficient] - 0.125) < 1e-4}] \
         [expr {[dict get $result coefficient] > 0.065625}]
} -result {1 1}

test fit-4.3 {an inverted output through a speed step gives a negative gain} -body {
    lassign [full_scale_waveform 0.0625 -1.0 -0.5 0.5 2 140 0.25] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set result [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.25e-6 1.25e-6 speed_step]
    expr {abs([dict get $result dc_gain] + 1.0) < 1e-4}
} -result 1

test fit-4.4 {one shared coefficient misreads a speed step} -body {
    lassign [full_scale_waveform 0.0625 1.0 -0.5 0.5 2 140 0.25] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    set shared [step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.25e-6 1.25e-6]
    expr {[dict get $shared rms] > 1e-3}
} -result 1

test fit-4.5 {too few samples before a speed step fail} -body {
    step_fit::speed_step {-0.3 -0.4 -0.45} [averager 0.0625 1.0 -0.5 0.5 32] -0.5 0.5
} -returnCodes error -match glob -result {*fewer than four*}

test fit-4.6 {an unknown fit fails} -body {
    step_fit::step_from_raw [file join $scratch step.raw] vod vid clk 0.25e-6 1.25e-6 shared
} -returnCodes error -match glob -result {*neither*}

test fit-4.7 {a speed step fit from a missing raw file fails} -body {
    step_fit::step_from_raw [file join $scratch none.raw] vod vid clk 0.25e-6 1.25e-6 speed_step
} -returnCodes error -match glob -result {*missing*}

test fit-3.3 {fit from a missing raw file fails} -body {
    step_fit::step_from_raw [file join $scratch none.raw] vod vid clk 0.1e-6 1.25e-6
} -returnCodes error -match glob -result {*missing*}

# Steps at two speeds: released in period 2 with the input at low, the input
# steps to high in period 12 and back to low in period 40, and the role line
# falls change periods after that, from which the periods run at a_second.
# A kick added to the output at the change stands for a charge error there.
proc modes_waveform {a_first a_second gain_first gain_second change {kick 0.0} {periods 110}} {
    set times {}; set clk {}; set vod {}; set vid {}; set role {}
    set y 0.0
    for {set period 0} {$period < $periods} {incr period} {
        set x [expr {$period >= 12 && $period < 40 ? 0.5 : -0.5}]
        set second [expr {$period >= 40 + $change}]
        foreach offset {0 1e-9 49e-9 50e-9 51e-9 99e-9} level {0 1.8 1.8 0 0 0} {
            lappend times [expr {$period * 100e-9 + $offset}]
            lappend clk $level
            lappend vid $x
            lappend vod $y
            lappend role [expr {$second ? 0.0 : 1.8}]
        }
        if {$period >= 2} {
            if {$second} {
                set y [expr {$y + $a_second * ($gain_second * $x - $y)}]
            } else {
                set y [expr {$y + $a_first * ($gain_first * $x - $y)}]
            }
            if {$period == 40 + $change} {
                set y [expr {$y + $kick}]
            }
        }
    }
    write_raw [file join $::scratch modes.raw] {time clk vod vid role4} [list $times $clk $vod $vid $role]
    return [file join $::scratch modes.raw]
}

test fit-5.1 {steps at 1/2 and then 1/8 give both gains and coefficients} -body {
    set result [step_fit::mode_steps_from_raw [modes_waveform 0.5 0.125 0.99 0.98 2] vod vid clk role4 0.25e-6 2]
    list [expr {abs([dict get $result coefficient_first] - 0.5) < 1e-4}] \
         [expr {abs([dict get $result dc_gain_first] - 0.99) < 1e-4}] \
         [expr {abs([dict get $result coefficient_second] - 0.125) < 1e-4}] \
         [expr {abs([dict get $result dc_gain_second] - (0.98 * 0.5 + 0.99 * 0.5)) < 1e-4}] \
         [expr {[dict get $result mode_step] < 1e-5}] [dict get $result change_periods]
} -result {1 1 1 1 1 2}

test fit-5.2 {a charge error at the change shows as the mode step and leaves the coefficients} -body {
    set result [step_fit::mode_steps_from_raw [modes_waveform 0.5 0.125 1.0 1.0 2 0.03] vod vid clk role4 0.25e-6 2]
    list [expr {abs([dict get $result mode_step] - 0.03) < 1e-3}] \
         [expr {abs([dict get $result coefficient_second] - 0.125) < 1e-4}] \
         [expr {abs([dict get $result coefficient_first] - 0.5) < 1e-4}]
} -result {1 1 1}

test fit-5.3 {coefficients off by a tenth are reported as such} -body {
    set result [step_fit::mode_steps_from_raw [modes_waveform 0.45 0.1375 1.0 1.0 2] vod vid clk role4 0.25e-6 2]
    list [expr {abs([dict get $result coefficient_first] - 0.45) < 1e-4}] \
         [expr {abs([dict get $result coefficient_second] - 0.1375) < 1e-4}]
} -result {1 1}

test fit-5.4 {a speed change at another period than stated fails} -body {
    step_fit::mode_steps_from_raw [modes_waveform 0.5 0.125 1.0 1.0 3] vod vid clk role4 0.25e-6 2
} -returnCodes error -match glob -result {*3 periods after the step back, 2 expected*}

test fit-5.5 {a role line that does not change fails} -body {
    step_fit::mode_steps [averager 0.5 1.0 0.0 0.4 64] [lrepeat 64 0.0] [lrepeat 64 1.8] 2
} -returnCodes error -match glob -result {*input steps 0 times*}

test fit-5.6 {an input that steps once fails} -body {
    set inputs [concat [lrepeat 10 -0.5] [lrepeat 54 0.5]]
    set roles  [concat [lrepeat 20 1.8] [lrepeat 44 0.0]]
    step_fit::mode_steps [averager 0.5 1.0 0.0 0.4 64] $inputs $roles 2
} -returnCodes error -match glob -result {*input steps 1 times*}

test fit-5.7 {a role line that never changes fails} -body {
    set inputs [concat [lrepeat 10 -0.5] [lrepeat 20 0.5] [lrepeat 34 -0.5]]
    step_fit::mode_steps [averager 0.5 1.0 0.0 0.4 64] $inputs [lrepeat 64 1.8] 2
} -returnCodes error -match glob -result {*role line changes 0 times*}

test fit-5.8 {too few periods after the change fail} -body {
    step_fit::mode_steps_from_raw [modes_waveform 0.5 0.125 1.0 1.0 2 0.0 46] vod vid clk role4 0.25e-6 2
} -returnCodes error -match glob -result {*fewer than four periods*}

test fit-5.9 {a mode fit from a missing raw file fails} -body {
    step_fit::mode_steps_from_raw [file join $scratch none.raw] vod vid clk role4 0.25e-6 2
} -returnCodes error -match glob -result {*missing*}

test fit-5.10 {a raw file without the role line fails} -body {
    lassign [channel_waveform 0.25 1.0 0.4] times clk vod vid
    write_raw [file join $scratch step.raw] {time clk vod vid} [list $times $clk $vod $vid]
    step_fit::mode_steps_from_raw [file join $scratch step.raw] vod vid clk role4 0.1e-6 2
} -returnCodes error -match glob -result {*no vector role4*}

# ------------------------------------------------------------------------
# wake-time extractor
# ------------------------------------------------------------------------

# Wake: enable at 100 ns, bias_ready at 350 ns, ready at 800 ns, output
# common mode settling from 20 mV above its final value of 0.9 V with a
# 100 ns time constant, vcm at 0.895 V. A longer time constant or a larger
# step leaves the run unsettled.
proc wake_waveform {{constant 100.0} {end 3000} {amplitude 0.02}} {
    set times {}
    for {set step 0} {$step <= $end} {incr step} {
        lappend times [expr {$step * 1e-9}]
    }
    set columns [dict create]
    foreach time $times {
        set ns [expr {$time * 1e9}]
        dict lappend columns enable     [expr {$ns < 100 ? 0.0 : 1.8}]
        dict lappend columns bias_ready [expr {$ns < 350 ? 0.0 : 1.8}]
        dict lappend columns ready      [expr {$ns < 800 ? 0.0 : 1.8}]
        dict lappend columns clk        [expr {fmod($ns, 100.0) < 50.0 ? 1.8 : 0.0}]
        dict lappend columns vout_cm    [expr {$ns < 800 ? 0.92 : 0.9 + $amplitude * exp(-($ns - 800) / $constant)}]
        dict lappend columns sum_cm     0.36
        dict lappend columns vcm        0.895
    }
    return [list $times $columns]
}

proc wake_figures {times columns} {
    wake_time::measure $times [dict get $columns enable] [dict get $columns ready] \
        [dict get $columns bias_ready] [dict get $columns clk] [dict get $columns vout_cm] \
        [dict get $columns sum_cm] [dict get $columns vcm]
}

test wake-1.1 {enable to ready and bias ready times} -body {
    lassign [wake_waveform] times columns
    set result [wake_figures $times $columns]
    list [expr {abs([dict get $result ready_ns] - 700.0) < 0.5}] \
         [expr {abs([dict get $result bias_ready_ns] - 250.0) < 0.5}]
} -result {1 1}

test wake-1.2 {common-mode error at the first sample after ready} -body {
    lassign [wake_waveform] times columns
    set result [wake_figures $times $columns]
    # first sample at 849 ns: 20 mV * exp(-0.49)
    expr {abs([dict get $result cm_error_mv] - 20.0 * exp(-0.49)) < 0.2}
} -result 1

test wake-1.3 {settled common mode against vcm, with its sign} -body {
    lassign [wake_waveform] times columns
    expr {abs([dict get [wake_figures $times $columns] cm_final_mv] - 5.0) < 0.01}
} -result 1

test wake-1.4 {a later sample farther from the settled value is the error} -body {
    lassign [wake_waveform] times columns
    set output {}
    foreach time $times value [dict get $columns vout_cm] {
        set ns [expr {$time * 1e9}]
        lappend output [expr {$ns > 1000 && $ns < 1100 ? 0.9 - 0.025 : $value}]
    }
    dict set columns vout_cm $output
    expr {abs([dict get [wake_figures $times $columns] cm_error_mv] - 25.0) < 0.01}
} -result 1

test wake-1.5 {the settled value is taken at the sample instants, not between them} -body {
    lassign [wake_waveform] times columns
    set output {}
    foreach time $times value [dict get $columns vout_cm] {
        set ns [expr {$time * 1e9}]
        lappend output [expr {fmod($ns, 100.0) >= 50.0 ? $value + 0.005 : $value}]
    }
    dict set columns vout_cm $output
    set result [wake_figures $times $columns]
    list [expr {abs([dict get $result cm_final_mv] - 5.0) < 0.01}] \
         [expr {abs([dict get $result cm_error_mv] - 20.0 * exp(-0.49)) < 0.2}]
} -result {1 1}

test wake-1.6 {a run that moves 0.8 mV over its last samples passes} -body {
    # 20 mV * exp(-t/1 us): the last four samples span 0.82 mV
    lassign [wake_waveform 1000.0] times columns
    dict exists [wake_figures $times $columns] cm_error_mv
} -result 1

test wake-2.1 {swapped enable and ready edges fail} -body {
    lassign [wake_waveform] times columns
    set swapped $columns
    dict set swapped enable [dict get $columns ready]
    dict set swapped ready  [dict get $columns enable]
    wake_figures $times $swapped
} -returnCodes error -match glob -result {*ready*}

test wake-2.2 {a ready that never rises fails} -body {
    lassign [wake_waveform] times columns
    dict set columns ready [lrepeat [llength $times] 0.0]
    wake_figures $times $columns
} -returnCodes error -match glob -result {*never rises*}

test wake-2.3 {the last enable edge before ready starts the wake} -body {
    lassign [wake_waveform] times columns
    set enable {}
    foreach time $times value [dict get $columns enable] {
        set ns [expr {$time * 1e9}]
        lappend enable [expr {$ns >= 200 && $ns < 250 ? 0.0 : $value}]
    }
    dict set columns enable $enable
    dict set columns bias_ready [lmap time $times {expr {$time * 1e9 < 500 ? 0.0 : 1.8}}]
    expr {abs([dict get [wake_figures $times $columns] ready_ns] - 550.0) < 0.5}
} -result 1

test wake-2.4 {wake figures from a truncated raw file fail} -body {
    lassign [wake_waveform] times columns
    set names {time enable ready bias_ready clk vout_cm sum_cm vcm}
    set data [list $times]
    foreach name [lrange $names 1 end] {
        lappend data [dict get $columns $name]
    }
    set path [write_raw [file join $scratch wake.raw] $names $data]
    set channel [open $path r]
    set content [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $content 0 [expr {[string length $content] * 2 / 3}]]
    close $channel
    wake_time::from_raw $path
} -returnCodes error -match glob -result {*truncated*}

test wake-2.5 {a run that has not settled fails} -body {
    # 40 mV * exp(-t/1 us): the last four samples span 1.63 mV
    lassign [wake_waveform 1000.0 3000 0.04] times columns
    wake_figures $times $columns
} -returnCodes error -match glob -result {*still moves*}

test wake-2.6 {a run that ends a few periods after ready fails} -body {
    lassign [wake_waveform 100.0 1400] times columns
    wake_figures $times $columns
} -returnCodes error -match glob -result {*periods follow ready*}

test wake-2.7 {a raw file without vcm fails} -body {
    lassign [wake_waveform] times columns
    set names {time enable ready bias_ready clk vout_cm sum_cm}
    set data [list $times]
    foreach name [lrange $names 1 end] {
        lappend data [dict get $columns $name]
    }
    wake_time::from_raw [write_raw [file join $scratch wake.raw] $names $data]
} -returnCodes error -match glob -result {*no vector vcm*}

# ------------------------------------------------------------------------
# tracking error
# ------------------------------------------------------------------------

test track-1.1 {an exact averager has no error} -body {
    set outputs [averager 0.25 1.0 0.0 0.4 32]
    lindex [tracking::error_pct $outputs [lrepeat 32 0.4] [lrepeat 32 1]] 0
} -result 0.0

test track-1.2 {a halved coefficient shows a large error} -body {
    set outputs [averager 0.125 1.0 0.0 0.4 32]
    expr {[lindex [tracking::error_pct $outputs [lrepeat 32 0.4] [lrepeat 32 1]] 0] > 3.5}
} -result 1

test track-1.3 {a slow period is held to 1/16} -body {
    set outputs [averager 0.0625 1.0 0.0 0.4 32]
    list [lindex [tracking::error_pct $outputs [lrepeat 32 0.4] [lrepeat 32 0]] 0] \
         [expr {[lindex [tracking::error_pct $outputs [lrepeat 32 0.4] [lrepeat 32 1]] 0] > 3.5}]
} -result {0.0 1}

test track-1.4 {an inverted output shows a large error} -body {
    set outputs [averager 0.25 -1.0 0.0 0.4 32]
    expr {[lindex [tracking::error_pct $outputs [lrepeat 32 0.4] [lrepeat 32 1]] 0] > 3.5}
} -result 1

test track-2.1 {tracking from a raw file of a whole channel} -body {
    lassign [channel_waveform 0.25 1.0 0.4] times clk vod vid
    set ready [lmap time $times {expr {$time < 0.2e-6 ? 0.0 : 1.8}}]
    set speed [lrepeat [llength $times] 1.8]
    set sum_cm [lrepeat [llength $times] 0.37]
    write_raw [file join $scratch channel.raw] {time vod vid clk ready speed sum_cm} \
        [list $times $vod $vid $clk $ready $speed $sum_cm]
    set result [tracking::from_raw [file join $scratch channel.raw]]
    list [expr {[dict get $result tracking_error_pct] < 0.01}] [dict get $result sum_cm_v]
} -result {1 0.37}

test track-2.2 {tracking from a raw file flags a channel held at 1/16} -body {
    lassign [channel_waveform 0.0625 1.0 0.4] times clk vod vid
    set ready [lmap time $times {expr {$time < 0.2e-6 ? 0.0 : 1.8}}]
    set speed [lrepeat [llength $times] 1.8]
    set sum_cm [lrepeat [llength $times] 0.37]
    write_raw [file join $scratch channel.raw] {time vod vid clk ready speed sum_cm} \
        [list $times $vod $vid $clk $ready $speed $sum_cm]
    expr {[dict get [tracking::from_raw [file join $scratch channel.raw]] tracking_error_pct] > 3.5}
} -result 1

test track-2.3 {tracking fails when ready never rises} -body {
    lassign [channel_waveform 0.25 1.0 0.4] times clk vod vid
    set flat [lrepeat [llength $times] 0.0]
    write_raw [file join $scratch channel.raw] {time vod vid clk ready speed sum_cm} \
        [list $times $vod $vid $clk $flat $flat $flat]
    tracking::from_raw [file join $scratch channel.raw]
} -returnCodes error -match glob -result {*rises 0 times*}

test track-2.4 {a channel at 1/16 passes only when the speed pin asks for 1/16} -body {
    lassign [channel_waveform 0.0625 1.0 0.4] times clk vod vid
    set ready [lmap time $times {expr {$time < 0.2e-6 ? 0.0 : 1.8}}]
    set sum_cm [lrepeat [llength $times] 0.37]
    set results {}
    foreach level {0.0 1.8} {
        write_raw [file join $scratch channel.raw] {time vod vid clk ready speed sum_cm} \
            [list $times $vod $vid $clk $ready [lrepeat [llength $times] $level] $sum_cm]
        lappend results [expr {[dict get [tracking::from_raw [file join $scratch channel.raw]] tracking_error_pct] < 0.01}]
    }
    set results
} -result {1 0}

# Channel at a speed set per period: -0.5 V in, ready at 0.2 us, a step to
# +0.5 V at 1.25 us and one speed change at change_time while the output
# still settles. Each period runs at the pin's level at the end of the
# sample phase two periods earlier, as the clock generator's synchronizer
# gives it, shifted by lag periods (1: one period late, -1: one early).
proc speed_change_waveform {first change_time lag} {
    set times {}; set clk {}; set vod {}; set vid {}; set speed {}; set ready {}
    set y 0.0
    for {set period 0} {$period < 40} {incr period} {
        set start [expr {$period * 100e-9}]
        set x [expr {$start + 30e-9 >= 1.25e-6 ? 0.5 : -0.5}]
        set edge [expr {($period - 2 - $lag) * 100e-9 + 50e-9}]
        set fast [expr {$edge < $change_time ? $first : !$first}]
        foreach offset {0 1e-9 20e-9 21e-9 49e-9 50e-9 51e-9 75e-9 76e-9 99e-9} \
                level  {0 1.8  1.8   1.8   1.8   0     0     0     0     0} {
            set time [expr {$start + $offset}]
            lappend times $time
            lappend clk $level
            lappend vid [expr {$time >= 1.25e-6 ? 0.5 : -0.5}]
            lappend vod $y
            lappend speed [expr {($time < $change_time ? $first : !$first) ? 1.8 : 0.0}]
            lappend ready [expr {$time < 0.2e-6 ? 0.0 : 1.8}]
        }
        if {$period >= 2} {
            set a [expr {$fast ? 0.25 : 0.0625}]
            set y [expr {$y + $a * ($x - $y)}]
        }
    }
    set path [file join $::scratch channel.raw]
    write_raw $path {time vod vid clk ready speed sum_cm} \
        [list $times $vod $vid $clk $ready $speed [lrepeat [llength $times] 0.37]]
    return [dict get [tracking::from_raw $path] tracking_error_pct]
}

test track-3.1 {a speed change in p1 during settling takes effect through the synchronizer} -body {
    expr {[speed_change_waveform 1 1.42e-6 0] < 0.01}
} -result 1

test track-3.2 {a channel that takes the new speed one period late is flagged} -body {
    expr {[speed_change_waveform 1 1.42e-6 1] > 3.5}
} -result 1

test track-3.3 {a channel that takes the new speed one period early is flagged} -body {
    expr {[speed_change_waveform 1 1.42e-6 -1] > 3.5}
} -result 1

test track-3.4 {a change from 1/16 to 1/4 in p2 during settling takes effect through the synchronizer} -body {
    list [expr {[speed_change_waveform 0 1.475e-6 0] < 0.01}] \
         [expr {[speed_change_waveform 0 1.475e-6 1] > 1.0}]
} -result {1 1}

test settle-1.1 {offset settling at 1/16 is extrapolated to its final value} -body {
    set times {}; set clk {}; set vod {}
    set y 0.0
    for {set period 0} {$period < 40} {incr period} {
        foreach offset {0 1e-9 49e-9 50e-9 51e-9 99e-9} level {0 1.8 1.8 0 0 0} {
            lappend times [expr {$period * 100e-9 + $offset}]
            lappend clk $level
            lappend vod $y
        }
        if {$period >= 7} {
            set y [expr {$y + 0.0625 * (0.012 - $y)}]
        }
    }
    write_raw [file join $scratch offset.raw] {time vod clk} [list $times $vod $clk]
    set result [step_fit::settle_from_raw [file join $scratch offset.raw] vod clk 0.7e-6 0.0625]
    expr {abs([dict get $result final] - 0.012) < 1e-5}
} -result 1

test settle-1.2 {a settle fit held at 1/16 does not take a response at 1/8 for settled} -body {
    set samples [averager 0.125 1.0 0.0 0.012 32]
    lassign [step_fit::linear_part $samples 0.0625] final
    expr {abs($final - 0.012) > 1e-4}
} -result 1

test settle-1.3 {a coefficient outside 0 to 1 fails} -body {
    step_fit::settle_from_raw [file join $scratch offset.raw] vod clk 0.7e-6 1.5
} -returnCodes error -match glob -result {*not between*}

test raw-2.7 {a value that is not a number fails} -body {
    write_raw [file join $scratch nan.raw] {time v(a)} {{0 1e-9 2e-9} {0.1 nan 0.3}}
    rawfile::read [file join $scratch nan.raw]
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------
# coupling
# ------------------------------------------------------------------------

set netlist [file join $decks coupling.spice]

test coupling-1.1 {capacitors of both orders add up, self loops are left out} -body {
    set others [coupling::of [coupling::read $netlist] a]
    list [lindex $others 0 0] [format %.3f [lindex $others 0 1]] \
         [lindex $others 1 0] [format %.3f [lindex $others 1 1]]
} -result {b 3.000 c 0.500}

test coupling-1.2 {the largest coupling comes first in either order of the lines} -body {
    lindex [coupling::of [coupling::read $netlist] b] 0 0
} -result c

test coupling-1.3 {a missing netlist fails} -body {
    coupling::read [file join $scratch none.spice]
} -returnCodes error -match glob -result {*no such file*}

test coupling-1.4 {a garbled value fails} -body {
    set path [file join $scratch garbled.spice]
    set channel [open $path w]
    puts $channel "C0 a b 1.0e-15\nC1 a b 2f"
    close $channel
    coupling::read $path
} -returnCodes error -match glob -result {*not a number*}

test coupling-1.5 {a net with no capacitor fails} -body {
    coupling::of [coupling::read $netlist] d
} -returnCodes error -match glob -result {*no capacitor*}

# ------------------------------------------------------------------------
# channel-model parameters
# ------------------------------------------------------------------------

set sampler [file join $root tests cases sampler_caps.spice]
set units_40f [dict create {2.0 2.0} 40e-15]

test model-1.1 {fast coefficient from units, wires and the cross-half wire} -body {
    set result [model_params::coefficient [model_params::sampler_capacitors $sampler] $units_40f fast]
    format "%.2f %.2f %.6f %.6f" [expr {[dict get $result cs] * 1e15}] [expr {[dict get $result ci] * 1e15}] \
        [dict get $result a_p] [dict get $result a_n]
} -result [format "162.50 329.00 %.6f %.6f" [expr {164.0 / 492.0}] [expr {161.0 / 491.0}]]

test model-1.2 {slow coefficient puts every group in Ci and takes the mean of the halves} -body {
    set result [model_params::coefficient [model_params::sampler_capacitors $sampler] $units_40f slow]
    format "%.2f %.6f" [expr {[dict get $result ci] * 1e15}] [dict get $result a]
} -result [format "450.50 %.6f" [expr {(41.0 / 492.0 + 41.0 / 491.0) / 2}]]

test model-1.3 {a unit left out of Ci moves the slow coefficient by its share} -body {
    set capacitors [model_params::sampler_capacitors $sampler]
    set units [lrange [dict get $capacitors units] 0 end]
    set index [lsearch -exact $units [list sum_p out_p 2.0 2.0 1]]
    dict set capacitors units [lreplace $units $index $index]
    format "%.6f" [dict get [model_params::coefficient $capacitors $units_40f slow] a]
} -result [format "%.6f" [expr {(41.0 / 452.0 + 41.0 / 491.0) / 2}]]

test model-1.4 {the other subcircuit's units and the transistors are not read} -body {
    llength [dict get [model_params::sampler_capacitors $sampler] units]
} -result 19

test model-1.9 {eighth coefficient moves G1 alone to Cs} -body {
    set result [model_params::coefficient [model_params::sampler_capacitors $sampler] $units_40f eighth]
    format "%.6f %.6f" [dict get $result a_p] [dict get $result a_n]
} -result [format "%.6f %.6f" [expr {84.0 / 492.0}] [expr {81.0 / 491.0}]]

test model-1.10 {half coefficient leaves the fixed units alone in Ci} -body {
    set result [model_params::coefficient [model_params::sampler_capacitors $sampler] $units_40f half]
    format "%.2f %.6f %.6f" [expr {[dict get $result ci] * 1e15}] [dict get $result a_p] [dict get $result a_n]
} -result [format "169.00 %.6f %.6f" [expr {324.0 / 492.0}] [expr {321.0 / 491.0}]]

test model-1.11 {an unknown speed fails} -body {
    model_params::coefficient [model_params::sampler_capacitors $sampler] $units_40f quarter
} -returnCodes error -match glob -result {*slow, eighth, fast or half*}

test model-1.12 {a group whose plates hold no unit in one half fails} -body {
    set capacitors [model_params::sampler_capacitors $sampler]
    set units {}
    foreach unit [dict get $capacitors units] {
        if {[lsort [lrange $unit 0 1]] ne {bottom_g4_n top_g4_n}} {
            lappend units $unit
        }
    }
    dict set capacitors units $units
    model_params::coefficient $capacitors $units_40f slow
} -returnCodes error -match glob -result {*no MIM unit between top_g4_n and bottom_g4_n*}

test model-1.5 {a unit size with no measured capacitance fails} -body {
    model_params::coefficient [model_params::sampler_capacitors $sampler] [dict create {5.0 5.0} 50e-15] fast
} -returnCodes error -match glob -result {*no measured capacitance*}

test model-1.6 {a missing netlist fails} -body {
    model_params::sampler_capacitors [file join $scratch none.spice]
} -returnCodes error -match glob -result {*missing*}

test model-1.7 {a garbled wire capacitor fails} -body {
    set path [file join $scratch garbled_sampler.spice]
    set channel [open $path w]
    puts $channel ".subckt lavets_sampler sum_p out_p\nX0 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2\nC0 sum_p out_p 1q0\n.ends"
    close $channel
    model_params::sampler_capacitors $path
} -returnCodes error -match glob -result {*not a number*}

test model-1.8 {a sampler with no MIM unit fails} -body {
    set path [file join $scratch empty_sampler.spice]
    set channel [open $path w]
    puts $channel ".subckt lavets_sampler sum_p out_p\nC0 sum_p out_p 1f\n.ends"
    close $channel
    model_params::sampler_capacitors $path
} -returnCodes error -match glob -result {*no MIM unit*}

test model-2.1 {unit capacitance from the AC current of wrdata} -body {
    set path [file join $scratch units.txt]
    set channel [open $path w]
    puts $channel " 1.00000000e+06  0.00000000e+00 -3.14159265e-07 "
    close $channel
    format "%.3f" [expr {1e15 * [dict get [model_params::unit_farads $path {{5.0 5.0}}] {5.0 5.0}]}]
} -result 50.000

test model-2.2 {a unit file with too few columns fails} -body {
    set path [file join $scratch units_short.txt]
    set channel [open $path w]
    puts $channel " 1.00000000e+06  0.00000000e+00"
    close $channel
    model_params::unit_farads $path {{5.0 5.0}}
} -returnCodes error -match glob -result {*values for 1 units*}

# Sweep points of a known curve, both halves.
proc curve_points {gain positive negative sharpness {offset 0.0} {sign 1.0}} {
    set points {}
    for {set index -100} {$index <= 100} {incr index} {
        set y [expr {$index >= 0 ? 1.5 * $positive * $index / 100.0 : 1.5 * $negative * $index / 100.0}]
        set e [model_params::curve_input $y $gain $positive $negative $sharpness $offset]
        lappend points [list [expr {$sign * $e}] $y]
    }
    return $points
}

# Fitted values within 0.5 % of the known ones.
proc near {value expected} {
    expr {abs($value - $expected) <= 0.005 * abs($expected)}
}

test model-3.1 {gain, unequal swings and sharpness are recovered} -body {
    set fit [model_params::fit_curve [curve_points 1000.0 1.0 1.3 3 2e-4]]
    list [near [dict get $fit gain] 1000.0] [near [dict get $fit positive] 1.0] \
        [near [dict get $fit negative] 1.3] [dict get $fit sharpness] [near [dict get $fit offset] 2e-4]
} -result {1 1 1 3 1}

test model-3.2 {swapped swings are recovered in the other order} -body {
    set fit [model_params::fit_curve [curve_points 1000.0 1.3 1.0 2]]
    list [near [dict get $fit gain] 1000.0] [near [dict get $fit positive] 1.3] [near [dict get $fit negative] 1.0]
} -result {1 1 1}

test model-3.3 {a gain of half is reported as such} -body {
    near [dict get [model_params::fit_curve [curve_points 500.0 1.0 1.0 2]] gain] 500.0
} -result 1

test model-3.4 {an OTA that does not invert fails} -body {
    model_params::fit_curve [curve_points 1000.0 1.0 1.0 2 0.0 -1.0]
} -returnCodes error -match glob -result {*does not invert*}

test model-3.5 {too few sweep points fail} -body {
    model_params::fit_curve [lrange [curve_points 1000.0 1.0 1.0 2] 0 9]
} -returnCodes error -match glob -result {*20 or more*}

test model-3.6 {staircase levels climb to the top, return to zero and fall} -body {
    set levels [model_params::staircase_levels 0.2 0.05]
    list [llength $levels] [format %.2f [lindex $levels 3]] [lindex $levels 4] [format %.2f [lindex $levels end]]
} -result {9 0.20 0.0 -0.20}

test model-3.7 {staircase read instants fall 1 ns before each level ends} -body {
    set instants [model_params::staircase_instants {0.1 0.2} 400e-9 100e-9]
    lmap instant $instants {format %.0f [expr {$instant * 1e9}]}
} -result {399 499 599}

test model-3.8 {a staircase of one level fails} -body {
    model_params::staircase_levels 0.05 0.05
} -returnCodes error -match glob -result {*too few levels*}

# One p2 phase settling exponentially from start to final with time
# constant tau, from 50 ns to 100 ns, sampled every 0.25 ns.
proc settling_waveform {start final tau} {
    set times {}; set clock {}; set output {}
    for {set index 0} {$index <= 600} {incr index} {
        set time [expr {$index * 0.25e-9}]
        lappend times $time
        set phase [expr {fmod($time, 100e-9)}]
        lappend clock [expr {$phase < 50e-9 ? 1.8 : 0.0}]
        if {$time < 50e-9} {
            lappend output $start
        } elseif {$time < 100e-9} {
            lappend output [expr {$final + ($start - $final) * exp(-($time - 50e-9) / $tau)}]
        } else {
            lappend output [lindex $output end]
        }
    }
    return [list $times $clock $output]
}

# The clock's edges cross mid-level 0.125 ns before the output moves, so
# the last reading lies 46.875 ns into the settling.
test model-4.1 {settling error of an exponential, read 3 ns before p2 ends} -body {
    lassign [settling_waveform 0.0 0.1 10e-9] times clock output
    format "%.2e" [model_params::settling_error $times $output $clock 10e-9]
} -result [format "%.2e" [expr {exp(-46.875 / 10.0)}]]

test model-4.2 {a falling move and a faster time constant give the smaller error} -body {
    lassign [settling_waveform 0.1 0.0 5e-9] times clock output
    format "%.2e" [model_params::settling_error $times $output $clock 10e-9]
} -result [format "%.2e" [expr {exp(-46.875 / 5.0)}]]

test model-4.3 {an output that does not move in p2 fails} -body {
    lassign [settling_waveform 0.1 0.1 5e-9] times clock output
    model_params::settling_error $times $output $clock 10e-9
} -returnCodes error -match glob -result {*too little*}

test model-5.1 {step error is the largest difference, in either order} -body {
    list [model_params::step_error {0.0 0.5 1.0} {0.001 0.49 1.0} 1.0] \
        [model_params::step_error {0.0 0.49 1.0} {0.001 0.5 1.0} 1.0] \
        [model_params::step_error {0.0 0.5 1.0} {0.01 0.499 1.0} 0.5]
} -match glob -result {1.0000000000000009 1.0000000000000009 2.0*}

test model-5.2 {unequal sample counts fail} -body {
    model_params::step_error {0.0 0.5} {0.0 0.5 1.0} 1.0
} -returnCodes error -match glob -result {*cannot be compared*}

test model-5.3 {a garbled sample fails} -body {
    model_params::step_error {0.0 nan} {0.0 0.5} 1.0
} -returnCodes error -match glob -result {*not a number*}

# Sine samples with given harmonic levels, dB below the fundamental.
proc sine_samples {count cycles levels} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2 * $pi * $cycles * $index / double($count)}]
        set value [expr {0.3 + 0.5 * sin($phase)}]
        dict for {harmonic level} $levels {
            set value [expr {$value + 0.5 * pow(10, $level / 20.0) * cos($harmonic * $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

test model-6.1 {THD of one third harmonic at -40 dB} -body {
    format "%.2f" [model_params::thd_db [sine_samples 1024 7 {3 -40}] 7 1024]
} -result -40.00

test model-6.2 {THD sums second and third harmonics in either order of size} -body {
    list [format "%.2f" [model_params::thd_db [sine_samples 1024 7 {2 -50 3 -60}] 7 1024]] \
        [format "%.2f" [model_params::thd_db [sine_samples 1024 7 {2 -60 3 -50}] 7 1024]]
} -result {-49.59 -49.59}

test model-6.3 {a flat record fails} -body {
    model_params::thd_db [lrepeat 1024 0.2] 7 1024
} -returnCodes error -match glob -result {*no fundamental*}

test model-6.4 {a wrong cycle count finds no fundamental} -body {
    model_params::thd_db [sine_samples 1024 7 {3 -40}] 5 1024
} -returnCodes error -match glob -result {*no fundamental*}

test model-6.5 {a record one sample short fails} -body {
    model_params::thd_db [lrange [sine_samples 1024 7 {3 -40}] 1 end] 7 1024
} -returnCodes error -match glob -result {*holds 1023 samples, not 1024}

test model-6.6 {fundamental and ninth harmonic amplitudes} -body {
    lmap amplitude [model_params::harmonics [sine_samples 1024 7 {9 -20}] 7] {format %.4f $amplitude}
} -result {0.5000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0500}

test model-6.7 {THD floor of 1 uV rms against a 0.5 V fundamental} -body {
    format "%.2f" [model_params::thd_floor_db 1e-6 [sine_samples 1024 7 {}] 7]
} -result [format "%.2f" [expr {20 * log10(sqrt(2.0) * 1e-6 / 0.5)}]]

test model-6.8 {a THD floor of zero scatter fails} -body {
    model_params::thd_floor_db 0.0 [sine_samples 1024 7 {}] 7
} -returnCodes error -match glob -result {*not a positive number}

# Staircase points {e y} of an odd OTA curve e = y / gain + cubic y^3, with
# an input offset and both readings at zero.
proc table_points {gain cubic {offset 0.0} {noise {}}} {
    set points {}
    set index 0
    foreach y {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.0
            -0.05 -0.1 -0.15 -0.2 -0.25 -0.3 -0.35 -0.4 -0.45 -0.5 -0.55 -0.6 -0.65 -0.7} {
        set e [expr {$offset + $y / $gain + $cubic * $y ** 3}]
        if {[llength $noise] > 0} {
            set e [expr {$e + [lindex $noise [expr {$index % [llength $noise]}]]}]
        }
        lappend points [list $e $y]
        incr index
    }
    return $points
}

test model-7.1 {table in rising charge, offset taken off, the zero readings joined} -body {
    set table [model_params::transfer_table [table_points 1000.0 0.0 2e-3]]
    list [llength $table] [format %.6f [lindex $table 0 0]] [format %.6f [lindex $table 0 1]] \
        [format %.9f [lindex $table 14 0]] [format %.6f [lindex $table end 0]]
} -result {29 -0.700700 -0.700000 0.000000000 0.700700}

test model-7.2 {table output interpolates and extends its end segments} -body {
    set table {{-1.0 -0.5} {0.0 0.0} {1.0 0.25}}
    list [model_params::table_output $table 0.5] [model_params::table_output $table -0.5] \
        [model_params::table_output $table 2.0] [model_params::table_output $table -2.0]
} -result {0.125 -0.25 0.5 -1.0}

test model-7.3 {an OTA whose output rises with its input folds the table back} -body {
    model_params::transfer_table [lmap point [table_points 1000.0 0.0] {
        list [expr {-2.0 * [lindex $point 1]}] [lindex $point 1]
    }]
} -returnCodes error -match glob -result {*folds back*}

test model-7.4 {a sweep on one side of zero fails} -body {
    model_params::transfer_table {{0.0 0.0} {1e-4 0.1} {2e-4 0.2} {3e-4 0.3}}
} -returnCodes error -match glob -result {*both sides*}

test model-7.5 {a garbled sweep point fails} -body {
    model_params::transfer_table [lreplace [table_points 1000.0 0.0] 3 3 {abc 0.15}]
} -returnCodes error -match glob -result {*not two numbers*}

test model-7.6 {scatter of alternating 1 uV errors on a smooth curve} -body {
    set rms [dict get [model_params::table_scatter [table_points 1000.0 1e-4 0.0 {1e-6 -1e-6}] 0.6 7] rms]
    expr {$rms > 0.8e-6 && $rms < 1.3e-6}
} -result 1

test model-7.7 {a smooth cubic curve leaves no scatter, 2 uV errors twice that of 1 uV} -body {
    set clean [dict get [model_params::table_scatter [table_points 1000.0 1e-4] 0.6 7] rms]
    set one [dict get [model_params::table_scatter [table_points 1000.0 1e-4 0.0 {1e-6 -1e-6}] 0.6 7] rms]
    set two [dict get [model_params::table_scatter [table_points 1000.0 1e-4 0.0 {2e-6 -2e-6}] 0.6 7] rms]
    list [expr {$clean < 1e-12}] [format %.3f [expr {$two / $one}]]
} -result {1 2.000}

test model-7.8 {too few points within the range fail} -body {
    model_params::table_scatter [table_points 1000.0 0.0] 0.2 7
} -returnCodes error -match glob -result {*too few*}

test model-7.9 {transfer gain takes the table's own gain out of the short step's} -body {
    set table [model_params::transfer_table [table_points 1000.0 0.0]]
    list [format %.6f [model_params::transfer_gain $table 0.995 0.5]] \
        [format %.6f [model_params::transfer_gain $table 1.001 0.5]]
} -result [list [format %.6f [expr {0.995 * 1.001}]] [format %.6f [expr {1.001 * 1.001}]]]

test model-7.10 {a short-step gain far from unity fails} -body {
    model_params::transfer_gain {{-1.0 -1.0} {1.0 1.0}} 0.5 0.5
} -returnCodes error -match glob -result {*outside 0.9 to 1.1}

test model-7.11 {table columns as signed nanovolts, first point first} -body {
    model_params::table_vector {-0.7007 0.0 1.5e-9 0.25}
} -result "\{-32'sd700700000, 32'sd0, 32'sd2, 32'sd250000000\}"

test model-7.12 {a table value beyond 2 V fails} -body {
    model_params::table_vector {0.0 2.5}
} -returnCodes error -match glob -result {*does not fit*}

# Raw files and decks for the stop-time check.
proc write_deck_file {name tran} {
    return [write_scratch $name "test deck\n.control\nset num_threads=1\n$tran\n.endc\n.end\n"]
}

test model-8.1 {stop time from a control tran line and from .tran} -body {
    list [model_params::deck_stop [write_deck_file stop_control.sp "tran 0.1n 7.46u 0 1n"]] \
        [model_params::deck_stop [write_deck_file stop_dot.sp ".tran 1n 2e-6"]]
} -result {7.46e-6 2e-6}

test model-8.2 {a raw file that reaches its deck's stop passes} -body {
    set raw [write_raw [file join $scratch stop_full.raw] {time vod} {{0 1e-6 2e-6} {0 0.1 0.2}}]
    model_params::check_complete $raw [write_deck_file stop_full.sp "tran 0.1n 2u 0 1n"]
} -result 2e-6

test model-8.3 {a raw file that ends before its deck's stop fails} -body {
    set raw [write_raw [file join $scratch stop_short.raw] {time vod} {{0 1e-6 1.9e-6} {0 0.1 0.2}}]
    model_params::check_complete $raw [write_deck_file stop_short.sp "tran 0.1n 2u 0 1n"]
} -returnCodes error -match glob -result {*ends at 1.9e-06 s, before*}

test model-8.4 {a deck with no tran line fails} -body {
    model_params::deck_stop [write_deck_file stop_none.sp "op"]
} -returnCodes error -match glob -result {*0 tran lines*}

test model-8.5 {a missing deck fails} -body {
    model_params::deck_stop [file join $scratch absent.sp]
} -returnCodes error -match glob -result {*missing*}

# Channel transient at 1/4 driven by a sine of one cycle in periods, whose
# output passes a cubic of the given size.
proc sine_channel {periods cubic {stop_periods ""}} {
    set times {}; set clk {}; set vod {}
    set pi [expr {acos(-1)}]
    set y 0.0
    set total [expr {$stop_periods eq "" ? $periods + 10 : $stop_periods}]
    for {set period 0} {$period < $total} {incr period} {
        set start [expr {$period * 100e-9}]
        set x [expr {0.5 * sin(2 * $pi * $period / double($periods))}]
        set out [expr {$x + $cubic * $x ** 3}]
        foreach offset {0 49.5e-9 50.5e-9 99e-9} level {1.8 1.8 0.0 0.0} {
            lappend times [expr {$start + $offset}]
            lappend clk $level
            lappend vod $out
        }
    }
    return [list $times $clk $vod]
}

test thd-1.1 {THD of a cubic read from a raw file} -body {
    lassign [sine_channel 64 -0.04] times clk vod
    set raw [write_raw [file join $scratch thd.raw] {time clk vod} [list $times $clk $vod]]
    set deck [write_deck_file thd.sp "tran 0.1n [expr {[lindex $times end]}] 0 1n"]
    set result [thd::from_raw $raw $deck 0 64 1]
    list [format %.2f [dict get $result thd_db]] [format %.2f [dict get $result h3]] \
        [format %.5f [dict get $result fundamental]]
} -result [list [format %.2f [expr {20 * log10(0.04 * 0.125 / 4 / (0.5 - 0.04 * 0.125 * 3 / 4))}]] \
    [format %.2f [expr {20 * log10(0.04 * 0.125 / 4 / (0.5 - 0.04 * 0.125 * 3 / 4))}]] \
    [format %.5f [expr {0.5 - 0.04 * 0.125 * 3 / 4}]]]

test thd-1.2 {a sine raw file short of its deck's stop fails} -body {
    lassign [sine_channel 64 -0.04] times clk vod
    set raw [write_raw [file join $scratch thd_short.raw] {time clk vod} [list $times $clk $vod]]
    thd::from_raw $raw [write_deck_file thd_short.sp "tran 0.1n 10u 0 1n"] 0 64 1
} -returnCodes error -match glob -result {*before its deck's stop*}

test thd-1.3 {a record that holds too few periods fails} -body {
    lassign [sine_channel 64 -0.04 60] times clk vod
    set raw [write_raw [file join $scratch thd_few.raw] {time clk vod} [list $times $clk $vod]]
    thd::from_raw $raw [write_deck_file thd_few.sp "tran 0.1n [lindex $times end] 0 1n"] 0 64 1
} -returnCodes error -match glob -result {*holds 60 samples, not 64}

# ------------------------------------------------------------------------
# summary
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# results table
# ------------------------------------------------------------------------

set table_limits [write_scratch limits.toml "kind = \"models\"\n\n\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"step.dc_gain\"\nmin = 0.98\nmax = 1.02\n\n\[\[spec\]\]\nname = \"error\"\nfigure = \"model.step_error_pct\"\nmax = 1\nunit = \"%\"\n"]

test table-1.1 {a figure outside its limit at one corner reads missed, in both orders} -body {
    set first  [write_scratch first.csv "row,where,value,unit,netlist\ngain,tt,0.999,,schematic\ngain,ss_1v62_m40C,0.97,,schematic\n"]
    set second [write_scratch second.csv "row,where,value,unit,netlist\ngain,tt,0.97,,schematic\ngain,ss_1v62_m40C,0.999,,schematic\n"]
    list [lindex [results_table::rows [results_table::specs $table_limits] [results_table::values $first] x] 0] \
         [lindex [results_table::rows [results_table::specs $table_limits] [results_table::values $second] x] 0]
} -result {{| gain | step.dc_gain | 0.999 | 0.97 |  | 0.98 to 1.02 | x | missed |} {| gain | step.dc_gain | 0.97 | 0.999 |  | 0.98 to 1.02 | x | missed |}}

test table-1.2 {a model row names the model, and an absent row reads not measured} -body {
    set values [write_scratch model.csv "row,where,value,unit,netlist\nerror,tt,0.07,%,schematic\n"]
    results_table::rows [results_table::specs $table_limits] [results_table::values $values] x
} -result {{| gain | step.dc_gain |  |  |  | 0.98 to 1.02 | x | not measured |} {| error | model.step_error_pct | 0.07 |  |  | 1 % max | model against x | met |}}

test table-2.1 {a missing values file fails} -body {
    results_table::values [file join $scratch absent.csv]
} -returnCodes error -match glob -result {cannot read *}

test table-2.2 {a garbled value fails} -body {
    results_table::values [write_scratch garbled.csv "row,where,value,unit,netlist\ngain,tt,abc,,schematic\n"]
} -returnCodes error -match glob -result {*is not a number}

test table-2.3 {a file with no spec table fails} -body {
    results_table::specs [write_scratch empty.toml "kind = \"models\"\n"]
} -returnCodes error -match glob -result {no *spec* table*}

# ------------------------------------------------------------------------
# role-switch noise share
# ------------------------------------------------------------------------

test noise-1.1 {role switches are found by gate net inside the sampler alone} -body {
    noise_roles::role_devices [file join $root tests cases sampler_roles.spice]
} -result {m.xsampler.x1.msky130_fd_pr__pfet_01v8_lvt 16 m.xsampler.xmtopsroleg1p.msky130_fd_pr__nfet_01v8 2}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
