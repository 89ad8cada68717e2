# ------------------------------------------------------------------------
# model_params.tcl   channel-model parameters from block runs
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval model_params {}

# ---------------------------------------------------------------- netlist
# Lines of one subcircuit, continuation lines joined.
proc model_params::subcircuit {path cell} {
    if {![file isfile $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
            if {$inside || [llength $body] > 0} {
                error "netlist $path holds $cell twice"
            }
            set inside 1
            continue
        }
        if {$inside && [lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [llength $fields] > 0 && [string index [lindex $fields 0] 0] ne "*"} {
            lappend body $fields
        }
    }
    if {[llength $body] == 0} {
        error "netlist $path has no subcircuit $cell"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }
    return $body
}

proc model_params::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix factor} $scale {
        if {[regexp "^(\[-+0-9.e\]+)${suffix}\[a-z\]*\$" $text -> mantissa]
            && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $factor}]
        }
    }
    error "'$text' is not a number"
}

# Capacitors of the sampler: MIM units as {a b w l count} and wire
# capacitors as {a b farads}.
proc model_params::sampler_capacitors {path {cell lavets_sampler}} {
    set units {}
    set wires {}
    foreach fields [subcircuit $path $cell] {
        set name [lindex $fields 0]
        if {[string index $name 0] eq "c"} {
            if {[llength $fields] < 4} {
                error "capacitor without two nets and a value: $fields"
            }
            lappend wires [list [lindex $fields 1] [lindex $fields 2] [number [lindex $fields 3]]]
        } elseif {[string index $name 0] eq "x" && [lsearch -exact $fields sky130_fd_pr__cap_mim_m3_1] == 3} {
            set size [dict create w "" l "" mult 1 m 1]
            foreach field [lrange $fields 4 end] {
                if {[regexp {^([a-z]+)=(.+)$} $field -> key value] && [dict exists $size $key]} {
                    dict set size $key [number $value]
                }
            }
            if {[dict get $size w] eq "" || [dict get $size l] eq ""} {
                error "MIM unit without w and l: $fields"
            }
            lappend units [list [lindex $fields 1] [lindex $fields 2] [dict get $size w] [dict get $size l] \
                [expr {[dict get $size mult] * [dict get $size m]}]]
        }
    }
    if {[llength $units] == 0} {
        error "no MIM unit in $cell of $path"
    }
    return [dict create units $units wires $wires]
}

# Distinct MIM sizes, as "w l" keys.
proc model_params::unit_sizes {capacitors} {
    set sizes {}
    foreach unit [dict get $capacitors units] {
        lassign $unit a b w l
        set key [list $w $l]
        if {$key ni $sizes} {lappend sizes $key}
    }
    return $sizes
}

# ---------------------------------------------------------------- coefficient
# Cs and Ci of one speed for each half. The summing side of the transfer
# is the summing node and the Cs top plates that join it in p2, the far
# side is the output and the Cs bottom plates. A capacitor from the summing
# side of one half to the far side of the other half counts against that
# half's ratio. Units in the slow speed's held group are left out, since
# they sit between fixed potentials. Each half averages with its own
# coefficient and the differential output is the mean of the two, so a is
# the mean of the halves'. Returns cs and ci (means of the halves), a,
# a_p and a_n.
proc model_params::coefficient {capacitors unit_farads speed} {
    set summing {sum top}
    set far_ci  {out}
    set far_cs  {bottom}
    if {$speed eq "fast"} {
        lappend summing top_group
        lappend far_cs bottom_group
    } elseif {$speed ne "slow"} {
        error "speed must be fast or slow"
    }

    set pairs {}
    foreach unit [dict get $capacitors units] {
        lassign $unit a b w l count
        set key [list $w $l]
        if {![dict exists $unit_farads $key]} {
            error "no measured capacitance for a $w x $l unit"
        }
        lappend pairs [list $a $b [expr {$count * [dict get $unit_farads $key]}]]
    }
    foreach wire [dict get $capacitors wires] {
        lappend pairs $wire
    }

    set result [dict create]
    foreach half {p n} {
        set cs($half) 0.0
        set ci($half) 0.0
        foreach pair $pairs {
            lassign $pair a b farads
            foreach {near far} [list $a $b $b $a] {
                if {![regexp {^(.+)_([pn])$} $near -> near_role near_half]} continue
                if {![regexp {^(.+)_([pn])$} $far -> far_role far_half]} continue
                if {$near_role ni $summing || $near_half ne $half} continue
                set sign [expr {$far_half eq $half ? 1.0 : -1.0}]
                if {$far_role in $far_cs} {
                    set cs($half) [expr {$cs($half) + $sign * $farads}]
                } elseif {$far_role in $far_ci} {
                    set ci($half) [expr {$ci($half) + $sign * $farads}]
                }
            }
        }
        if {$cs($half) <= 0 || $ci($half) <= 0} {
            error "no transfer capacitance found in the $half half at the $speed speed (cs $cs($half), ci $ci($half))"
        }
        dict set result a_$half [expr {$cs($half) / ($cs($half) + $ci($half))}]
    }
    dict set result cs [expr {($cs(p) + $cs(n)) / 2.0}]
    dict set result ci [expr {($ci(p) + $ci(n)) / 2.0}]
    dict set result a [expr {([dict get $result a_p] + [dict get $result a_n]) / 2.0}]
    return $result
}

# Unit capacitances from the AC current of a 1 V source on each unit, as
# written by wrdata: frequency, then a real and imaginary column per unit.
proc model_params::unit_farads {path sizes} {
    if {![file isfile $path]} {
        error "unit capacitor file $path is missing"
    }
    set channel [open $path r]
    set fields [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $fields] != 3 * [llength $sizes]} {
        error "unit capacitor file $path has [llength $fields] values for [llength $sizes] units"
    }
    set result [dict create]
    foreach size $sizes {frequency real imaginary} $fields {
        foreach value [list $frequency $real $imaginary] {
            if {![string is double -strict $value]} {
                error "unit capacitor file $path: '$value' is not a number"
            }
        }
        if {$frequency <= 0} {
            error "unit capacitor file $path: frequency $frequency"
        }
        set farads [expr {abs($imaginary) / (2 * acos(-1) * $frequency)}]
        if {$farads < 1e-16} {
            error "unit capacitor $size measures [expr {$farads * 1e15}] fF"
        }
        dict set result $size $farads
    }
    return $result
}

# ---------------------------------------------------------------- transfer curve
# The OTA's input for an output y: e(y) = offset + (y / gain) (1 + |y/V|^p),
# V being the positive or negative output at which the secant gain has
# halved. The model inverts this.
proc model_params::curve_input {y gain positive negative sharpness {offset 0.0}} {
    set swing [expr {$y >= 0 ? $positive : $negative}]
    return [expr {$offset + $y / $gain * (1.0 + pow(abs($y) / $swing, $sharpness))}]
}

# Fit of the curve to the sweep points {e y}, where e is the input that
# holds output y. The gain and offset come first from the five points
# nearest zero output. Each swing and the sharpness are fitted to the
# points whose secant gain is a twentieth of it or more, and the gain is
# then refined with them held. Returns gain, offset, positive, negative,
# sharpness and rms in volts of e.
proc model_params::fit_curve {points} {
    if {[llength $points] < 20} {
        error "a transfer curve needs 20 or more sweep points, got [llength $points]"
    }
    set top 0.0
    foreach point $points {
        lassign $point e y
        if {![string is double -strict $e] || ![string is double -strict $y] || $e != $e || $y != $y} {
            error "sweep point '$point' is not two numbers"
        }
        set top [expr {max($top, abs($y))}]
    }
    if {$top < 0.1} {
        error "the OTA output moves [format %.3g $top] V at most"
    }

    # gain and offset, by least squares near zero
    set near {}
    foreach point $points {
        lappend near [list {*}$point [expr {abs([lindex $point 1])}]]
    }
    set n 0; set s_y 0.0; set s_e 0.0; set s_yy 0.0; set s_ye 0.0
    foreach point [lrange [lsort -real -index 2 $near] 0 4] {
        lassign $point e y
        incr n
        set s_y [expr {$s_y + $y}]; set s_e [expr {$s_e + $e}]
        set s_yy [expr {$s_yy + $y * $y}]; set s_ye [expr {$s_ye + $y * $e}]
    }
    set spread [expr {$n * $s_yy - $s_y * $s_y}]
    if {$spread <= 0} {
        error "the sweep points near zero output do not move"
    }
    set slope [expr {($n * $s_ye - $s_y * $s_e) / $spread}]
    if {$slope <= 0} {
        error "the OTA does not invert: output rises with input"
    }
    set gain [expr {1.0 / $slope}]
    set offset [expr {($s_e - $slope * $s_y) / $n}]

    # points still under control
    set used {}
    set positive_top 0.0; set negative_top 0.0
    foreach point $points {
        lassign $point e y
        if {abs($e - $offset) > 0 && abs($y / ($e - $offset)) < $gain / 20.0} continue
        lappend used $point
        set positive_top [expr {max($positive_top, $y)}]
        set negative_top [expr {max($negative_top, -$y)}]
    }
    if {$positive_top < 0.05 || $negative_top < 0.05} {
        error "the sweep does not reach both sides of the output"
    }

    set best [fit_swings $used $gain $offset $positive_top $negative_top]

    # gain refined with the swings and sharpness held, then the swings again
    set low [expr {0.95 * $gain}]
    set high [expr {1.05 * $gain}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 40} {incr round} {
        set g1 [expr {$high - $ratio * ($high - $low)}]
        set g2 [expr {$low + $ratio * ($high - $low)}]
        set e1 [expr {[side_error $used positive $g1 $offset [dict get $best positive] [dict get $best sharpness]]
            + [side_error $used negative $g1 $offset [dict get $best negative] [dict get $best sharpness]]}]
        set e2 [expr {[side_error $used positive $g2 $offset [dict get $best positive] [dict get $best sharpness]]
            + [side_error $used negative $g2 $offset [dict get $best negative] [dict get $best sharpness]]}]
        if {$e1 < $e2} {set high $g2} else {set low $g1}
    }
    set gain [expr {($low + $high) / 2.0}]
    set best [fit_swings $used $gain $offset $positive_top $negative_top]

    return [dict create gain $gain offset $offset positive [dict get $best positive] \
        negative [dict get $best negative] sharpness [dict get $best sharpness] \
        rms [expr {sqrt([dict get $best error] / [llength $used])}] points [llength $used]]
}

# Swing of each side for each sharpness, by golden section; the best
# sharpness is kept.
proc model_params::fit_swings {points gain offset positive_top negative_top} {
    set best ""
    foreach sharpness {1 1.5 2 2.5 3 4 5 6 8} {
        set fit [dict create sharpness $sharpness]
        set error 0.0
        foreach side {positive negative} reached [list $positive_top $negative_top] {
            set low [expr {$reached * 0.02}]
            set high [expr {$reached * 10.0}]
            set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
            for {set round 0} {$round < 60} {incr round} {
                set v1 [expr {$high - $ratio * ($high - $low)}]
                set v2 [expr {$low + $ratio * ($high - $low)}]
                if {[side_error $points $side $gain $offset $v1 $sharpness]
                    < [side_error $points $side $gain $offset $v2 $sharpness]} {
                    set high $v2
                } else {
                    set low $v1
                }
            }
            set swing [expr {($low + $high) / 2.0}]
            dict set fit $side $swing
            set error [expr {$error + [side_error $points $side $gain $offset $swing $sharpness]}]
        }
        dict set fit error $error
        if {$best eq "" || $error < [dict get $best error]} {
            set best $fit
        }
    }
    return $best
}

proc model_params::side_error {points side gain offset swing sharpness} {
    set error 0.0
    foreach point $points {
        lassign $point e y
        if {($side eq "positive") != ($y >= 0)} continue
        set model [curve_input $y $gain $swing $swing $sharpness $offset]
        set error [expr {$error + ($model - $e) ** 2}]
    }
    return $error
}

# ---------------------------------------------------------------- staircase
# Levels of the OTA staircase: 0 up to top, back to 0 and down to -top.
proc model_params::staircase_levels {top step} {
    set count [expr {int(round($top / $step))}]
    if {$count < 2} {
        error "a staircase to $top V in $step V steps has too few levels"
    }
    set levels {}
    for {set index 1} {$index <= $count} {incr index} {lappend levels [expr {$index * $step}]}
    lappend levels 0.0
    for {set index 1} {$index <= $count} {incr index} {lappend levels [expr {-$index * $step}]}
    return $levels
}

# PWL text of the staircase: zero until start, then each level for
# level_time, reached by a 0.5 ns ramp.
proc model_params::staircase_pwl {levels start level_time} {
    set points [list 0 0]
    set last 0.0
    set time $start
    foreach level $levels {
        lappend points [format %.6g $time] $last [format %.6g [expr {$time + 0.5e-9}]] $level
        set last $level
        set time [expr {$time + $level_time}]
    }
    return [join $points " "]
}

# Read instants, 1 ns before the end of the zero level before the
# staircase and of each level.
proc model_params::staircase_instants {levels start level_time} {
    set instants [list [expr {$start - 1e-9}]]
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        lappend instants [expr {$start + $index * $level_time - 1e-9}]
    }
    return $instants
}

# Sweep points {e y} of the OTA staircase raw file, e = -vid and y = vod.
proc model_params::staircase_points {path instants} {
    set raw [rawfile::read $path]
    set times [rawfile::scale $raw]
    set points {}
    foreach vid [waveform::sample $times [rawfile::column $raw vid] $instants] \
            vod [waveform::sample $times [rawfile::column $raw vod] $instants] {
        lappend points [list [expr {-$vid}] $vod]
    }
    return $points
}

# ---------------------------------------------------------------- settling
# Settling error of the p2 phase that follows the first falling clk edge
# after start_time: the output is read three times near the end of p2, 5 ns
# apart, and the exponential through them gives the value that p2 would
# reach. The error is what is left at the last reading, as a share of the
# move in p2. Where the readings do not fall off as an exponential, the
# last interval's move stands in for the residue.
proc model_params::settling_error {times output clock start_time {lead 3e-9} {spacing 5e-9}} {
    set low  [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.5} {
        error "the clock does not toggle"
    }
    set level [expr {($low + $high) / 2.0}]
    set falls {}
    foreach edge [waveform::crossings $times $clock $level fall] {
        if {$edge > $start_time} {lappend falls $edge}
    }
    set rises {}
    foreach edge [waveform::crossings $times $clock $level rise] {
        if {[llength $falls] > 0 && $edge > [lindex $falls 0]} {lappend rises $edge}
    }
    if {[llength $falls] == 0 || [llength $rises] == 0} {
        error "no whole p2 phase follows $start_time"
    }
    set fall [lindex $falls 0]
    set rise [lindex $rises 0]
    set start [waveform::value_at $times $output $fall]
    set v3 [waveform::value_at $times $output [expr {$rise - $lead}]]
    set v2 [waveform::value_at $times $output [expr {$rise - $lead - $spacing}]]
    set v1 [waveform::value_at $times $output [expr {$rise - $lead - 2 * $spacing}]]
    set move [expr {$v3 - $start}]
    if {abs($move) < 1e-3} {
        error "the output moves [format %.3g [expr {abs($move) * 1e3}]] mV in p2, too little to time"
    }
    set last [expr {$v3 - $v2}]
    set before [expr {$v2 - $v1}]
    if {abs($last) < 1e-9 * abs($move)} {
        return 0.0
    }
    set ratio [expr {$before != 0 ? $last / $before : 0.0}]
    if {$ratio > 0 && $ratio < 1} {
        set final [expr {$v3 + $last * $ratio / (1.0 - $ratio)}]
        return [expr {($final - $v3) / ($final - $start)}]
    }
    return [expr {abs($last / $move)}]
}

# ---------------------------------------------------------------- comparison
# Largest difference of two sample lists, in % of the step.
proc model_params::step_error {first second step} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "sample lists of [llength $first] and [llength $second] values cannot be compared"
    }
    if {abs($step) < 1e-9} {
        error "the step is zero"
    }
    set worst 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b] || $a != $a || $b != $b} {
            error "sample '$a' or '$b' is not a number"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# Total harmonic distortion, in dB, of samples holding a whole number of
# sine periods: harmonics 2 to 9 against the fundamental, by single-bin
# DFTs with the mean removed.
proc model_params::thd_db {samples cycles {harmonics 9}} {
    set count [llength $samples]
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "a THD needs a whole number of sine periods, got '$cycles'"
    }
    if {2 * $harmonics * $cycles >= $count} {
        error "$count samples cannot hold harmonic $harmonics of $cycles periods"
    }
    set mean 0.0
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value} {
            error "sample '$value' is not a number"
        }
        set mean [expr {$mean + $value / $count}]
    }
    set pi [expr {acos(-1)}]
    set powers {}
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set re 0.0; set im 0.0
        set index 0
        foreach value $samples {
            set phase [expr {2 * $pi * $harmonic * $cycles * $index / double($count)}]
            set re [expr {$re + ($value - $mean) * cos($phase)}]
            set im [expr {$im + ($value - $mean) * sin($phase)}]
            incr index
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set fundamental [lindex $powers 0]
    if {2.0 * sqrt($fundamental) / $count < 1e-9} {
        error "the samples hold no fundamental"
    }
    set rest 0.0
    foreach power [lrange $powers 1 end] {set rest [expr {$rest + $power}]}
    if {$rest <= 0} {
        return -300.0
    }
    return [expr {10.0 * log10($rest / $fundamental)}]
}
