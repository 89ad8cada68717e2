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
# is the summing node and every top plate, since a group in either role
# joins the summing node in p2. The far side is the output and the bottom
# plates of the groups in the Ci role for Ci, and the Cs0 bottom plate and
# those of the groups in the Cs role for Cs. A capacitor from the summing
# side of one half to the far side of the other half counts against that
# half's ratio. Each half averages with its own coefficient and the
# differential output is the mean of the two, so a is the mean of the
# halves'. Returns cs and ci (means of the halves), a, a_p and a_n.
#
#   speed    a       groups in the Cs role
#   slow     1/16    none
#   eighth   1/8     G1
#   fast     1/4     G1, G2
#   half     1/2     G1, G2, G4
proc model_params::coefficient {capacitors unit_farads speed} {
    set sampling [dict create slow {} eighth {g1} fast {g1 g2} half {g1 g2 g4}]
    if {![dict exists $sampling $speed]} {
        error "speed must be slow, eighth, fast or half"
    }
    set summing {sum top top_g1 top_g2 top_g4}
    set far_ci  {out}
    set far_cs  {bottom}
    foreach group {g1 g2 g4} {
        if {$group in [dict get $sampling $speed]} {
            lappend far_cs bottom_$group
        } else {
            lappend far_ci bottom_$group
        }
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

    # Each plate pair must hold MIM units in both halves, or a renamed net
    # would drop its group out of the ratio without a word.
    foreach half {p n} {
        foreach {top bottom} {top bottom top_g1 bottom_g1 top_g2 bottom_g2 top_g4 bottom_g4} {
            set plates [lsort [list ${top}_$half ${bottom}_$half]]
            set found 0
            foreach pair $pairs {
                if {[lsort [lrange $pair 0 1]] eq $plates} {
                    set found 1
                }
            }
            if {!$found} {
                error "no MIM unit between ${top}_$half and ${bottom}_$half"
            }
        }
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

# ---------------------------------------------------------------- transfer table
# Table of the OTA's DC transfer for the model, from the sweep points {e y}
# of the staircase. The input at zero output is taken off every e, since
# the model carries the offset from the short step. Each point becomes
# {u y}, u = y + e being the charge state that holds output y. Points less
# than merge volts apart in y are averaged, which joins the two readings at
# zero. Returns the points in rising u.
proc model_params::transfer_table {points {merge 5e-3}} {
    if {[llength $points] < 4} {
        error "a transfer table needs 4 or more sweep points, got [llength $points]"
    }
    foreach point $points {
        lassign $point e y
        if {[llength $point] != 2 || ![string is double -strict $e] || ![string is double -strict $y]
                || $e != $e || $y != $y} {
            error "sweep point '$point' is not two numbers"
        }
    }

    # groups of nearby outputs
    set groups {}
    foreach point [lsort -real -index 1 $points] {
        lassign $point e y
        if {[llength $groups] > 0 && $y - [lindex $groups end end 1] < $merge} {
            lset groups end [concat [lindex $groups end] [list $point]]
        } else {
            lappend groups [list $point]
        }
    }
    set merged {}
    foreach group $groups {
        set e_sum 0.0; set y_sum 0.0
        foreach point $group {
            set e_sum [expr {$e_sum + [lindex $point 0]}]
            set y_sum [expr {$y_sum + [lindex $point 1]}]
        }
        lappend merged [list [expr {$e_sum / [llength $group]}] [expr {$y_sum / [llength $group]}]]
    }
    if {[lindex $merged 0 1] >= 0 || [lindex $merged end 1] <= 0} {
        error "the sweep does not reach both sides of zero output"
    }

    # input at zero output
    set zero ""
    foreach low [lrange $merged 0 end-1] high [lrange $merged 1 end] {
        lassign $low e0 y0
        lassign $high e1 y1
        if {$y0 <= 0 && $y1 >= 0} {
            set zero [expr {$e0 + ($e1 - $e0) * (0 - $y0) / ($y1 - $y0)}]
            break
        }
    }

    set table {}
    foreach point $merged {
        lassign $point e y
        set u [expr {$y + $e - $zero}]
        if {[llength $table] > 0 && $u <= [lindex $table end 0]} {
            error "the OTA's transfer folds back at [format %.4f $y] V output"
        }
        lappend table [list $u $y]
    }
    return $table
}

# Output of the table for charge state u, by linear interpolation and by
# the end segments beyond its ends.
proc model_params::table_output {table u} {
    if {[llength $table] < 2} {
        error "a transfer table needs two points"
    }
    set index 1
    while {$index < [llength $table] - 1 && $u > [lindex $table $index 0]} {
        incr index
    }
    lassign [lindex $table [expr {$index - 1}]] u0 y0
    lassign [lindex $table $index] u1 y1
    return [expr {$y0 + ($y1 - $y0) * ($u - $u0) / ($u1 - $u0)}]
}

# Scatter of the sweep points whose output lies within range of zero: the
# rms residual of a least-squares polynomial e(y) of the given degree, on
# the degrees of freedom that the fit leaves.
proc model_params::table_scatter {points range {degree 5}} {
    set used {}
    foreach point $points {
        lassign $point e y
        if {![string is double -strict $e] || ![string is double -strict $y] || $e != $e || $y != $y} {
            error "sweep point '$point' is not two numbers"
        }
        if {abs($y) <= $range} {lappend used [list $e [expr {$y / $range}]]}
    }
    set terms [expr {$degree + 1}]
    if {[llength $used] < $terms + 4} {
        error "[llength $used] sweep points within $range V are too few for a degree $degree fit"
    }

    # normal equations
    for {set row 0} {$row < $terms} {incr row} {
        for {set column 0} {$column <= $terms} {incr column} {set matrix($row,$column) 0.0}
    }
    foreach point $used {
        lassign $point e x
        for {set row 0} {$row < $terms} {incr row} {
            for {set column 0} {$column < $terms} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($x, $row + $column)}]
            }
            set matrix($row,$terms) [expr {$matrix($row,$terms) + $e * pow($x, $row)}]
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $terms} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $terms} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {set best $row}
        }
        if {abs($matrix($best,$pivot)) < 1e-12} {
            error "the sweep points within $range V do not fix a degree $degree fit"
        }
        for {set column 0} {$column <= $terms} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $terms} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $terms} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }

    set squares 0.0
    foreach point $used {
        lassign $point e x
        set fitted 0.0
        for {set row 0} {$row < $terms} {incr row} {
            set fitted [expr {$fitted + $matrix($row,$terms) / $matrix($row,$row) * pow($x, $row)}]
        }
        set squares [expr {$squares + ($e - $fitted) ** 2}]
    }
    return [dict create rms [expr {sqrt($squares / ([llength $used] - $terms))}] points [llength $used]]
}

# Gain left over once the table's own gain is taken out of the gain that
# the short step measured, over the step's input levels.
proc model_params::transfer_gain {table dc_gain step} {
    if {![string is double -strict $dc_gain] || $dc_gain < 0.9 || $dc_gain > 1.1} {
        error "short-step gain '$dc_gain' lies outside 0.9 to 1.1"
    }
    set table_gain [expr {([table_output $table [expr {$step / 2.0}]]
        - [table_output $table [expr {-$step / 2.0}]]) / $step}]
    if {$table_gain <= 0.5} {
        error "the transfer table's gain over [expr {$step}] V is [format %.4g $table_gain]"
    }
    return [expr {$dc_gain / $table_gain}]
}

# Table column as a SystemVerilog concatenation of 32-bit signed
# nanovolts, first point first, five to a line.
proc model_params::table_vector {values} {
    set words {}
    foreach value $values {
        if {![string is double -strict $value] || abs($value) >= 2.0} {
            error "table value '$value' does not fit 32-bit nanovolts"
        }
        set nanovolts [expr {round($value * 1e9)}]
        lappend words [format "%s32'sd%d" [expr {$nanovolts < 0 ? "-" : ""}] [expr {abs($nanovolts)}]]
    }
    set lines {}
    for {set first 0} {$first < [llength $words]} {incr first 5} {
        lappend lines [join [lrange $words $first [expr {$first + 4}]] ", "]
    }
    return "\{[join $lines ",\n     "]\}"
}

# ---------------------------------------------------------------- run checks
# Stop time of a deck's transient, from its tran or .tran line.
proc model_params::deck_stop {path} {
    if {![file isfile $path]} {
        error "deck $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set stops {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] in {tran .tran}} {
            if {[llength $fields] < 3} {
                error "deck $path: tran line '$line' has no stop time"
            }
            lappend stops [number [lindex $fields 2]]
        }
    }
    if {[llength $stops] != 1} {
        error "deck $path has [llength $stops] tran lines, not one"
    }
    return [lindex $stops 0]
}

# A raw file must reach the stop time of its deck's transient.
proc model_params::check_complete {raw_path deck_path} {
    set stop [deck_stop $deck_path]
    set last [lindex [rawfile::scale [rawfile::read $raw_path]] end]
    if {$last eq "" || $last < $stop * (1.0 - 1e-6)} {
        error "raw file $raw_path ends at [format %.6g $last] s, before its deck's stop at [format %.6g $stop] s"
    }
    return $last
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

# Amplitudes of the fundamental and its harmonics, by single-bin DFTs of
# samples holding a whole number of sine periods, the mean removed.
proc model_params::harmonics {samples cycles {harmonics 9}} {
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
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set re 0.0; set im 0.0
        set index 0
        foreach value $samples {
            set phase [expr {2 * $pi * $harmonic * $cycles * $index / double($count)}]
            set re [expr {$re + ($value - $mean) * cos($phase)}]
            set im [expr {$im + ($value - $mean) * sin($phase)}]
            incr index
        }
        lappend amplitudes [expr {2.0 * sqrt($re * $re + $im * $im) / $count}]
    }
    if {[lindex $amplitudes 0] < 1e-9} {
        error "the samples hold no fundamental"
    }
    return $amplitudes
}

# Total harmonic distortion, in dB, of a record of exactly length samples:
# harmonics 2 to 9 against the fundamental.
proc model_params::thd_db {samples cycles length {harmonics 9}} {
    if {[llength $samples] != $length} {
        error "the THD record holds [llength $samples] samples, not $length"
    }
    set amplitudes [harmonics $samples $cycles $harmonics]
    set rest 0.0
    foreach amplitude [lrange $amplitudes 1 end] {set rest [expr {$rest + $amplitude ** 2}]}
    if {$rest <= 0} {
        return -300.0
    }
    return [expr {10.0 * log10($rest / [lindex $amplitudes 0] ** 2)}]
}

# Lowest THD that a transfer table with rms error scatter can show, in dB
# against the fundamental of samples: an error of scatter rms along the
# sine puts at most that rms into its harmonics.
proc model_params::thd_floor_db {scatter samples cycles} {
    if {![string is double -strict $scatter] || $scatter <= 0} {
        error "scatter '$scatter' is not a positive number"
    }
    set fundamental [lindex [harmonics $samples $cycles] 0]
    return [expr {20.0 * log10(sqrt(2.0) * $scatter / $fundamental)}]
}
