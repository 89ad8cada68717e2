# ------------------------------------------------------------------------
# samples.tcl   plot data sampled at the end of each sample phase
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. tools waveform.tcl]

namespace eval samples {
    # reset release of the step decks, seconds
    variable release 700e-9
}

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as a dict from vector name to a list of values.
proc samples::read_wrdata {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path has no vector names on its first line"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, [llength $names] expected"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$row < 3} {
        error "$path holds no data"
    }
    return $columns
}

# Output and input sampled 1 ns before each falling clk edge after the
# release, with y[k+1] = y[k] + a (x[k] - y[k]) started from zero, because
# reset leaves no differential charge on Ci.
proc samples::table {path coefficient periods} {
    variable release
    set columns [read_wrdata $path]
    foreach name {time vod vid v(clk)} {
        if {![dict exists $columns $name]} {
            error "$path has no vector $name"
        }
    }
    set times [dict get $columns time]
    set clock [dict get $columns v(clk)]
    set level [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]

    set instants {}
    foreach instant [waveform::sample_instants $times $clock $level] {
        if {$instant > $release} {
            lappend instants $instant
        }
    }
    if {[llength $instants] < $periods} {
        error "$path has [llength $instants] sample phases after the release, $periods expected"
    }
    set instants [lrange $instants 0 [expr {$periods - 1}]]
    set outputs [waveform::sample $times [dict get $columns vod] $instants]
    set inputs  [waveform::sample $times [dict get $columns vid] $instants]

    set rows {}
    set ideal 0.0
    foreach output $outputs input $inputs {
        lappend rows [list [llength $rows] $input $output $ideal]
        set ideal [expr {$ideal + $coefficient * ($input - $ideal)}]
    }
    return $rows
}

# Output common mode less vcm, in mV, at every sample instant.
proc samples::common_mode {path} {
    set columns [read_wrdata $path]
    foreach name {time v(clk) vout_cm vcm} {
        if {![dict exists $columns $name]} {
            error "$path has no vector $name"
        }
    }
    set times [dict get $columns time]
    set clock [dict get $columns v(clk)]
    set level [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    set instants [waveform::sample_instants $times $clock $level]
    if {[llength $instants] < 2} {
        error "$path has [llength $instants] sample phases"
    }
    set rows {}
    foreach instant $instants \
            output [waveform::sample $times [dict get $columns vout_cm] $instants] \
            reference [waveform::sample $times [dict get $columns vcm] $instants] {
        lappend rows [list $instant [expr {1e3 * ($output - $reference)}]]
    }
    return $rows
}

proc samples::write {target header format rows} {
    set channel [open $target w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [format $format {*}$row]
    }
    close $channel
}

# command line:
#   tclsh samples.tcl step WRDATA COEFFICIENT PERIODS OUT
#   tclsh samples.tcl common_mode WRDATA OUT
if {[info exists argv0] && [file tail $argv0] eq "samples.tcl"} {
    set usage "usage: tclsh samples.tcl step WRDATA COEFFICIENT PERIODS OUT | common_mode WRDATA OUT"
    set status [catch {
        switch -- [lindex $argv 0] {
            step {
                if {[llength $argv] != 5} {
                    error $usage
                }
                lassign $argv - source coefficient periods target
                samples::write $target "period  vid  vod  ideal" "%4d  %9.6f  %9.6f  %9.6f" \
                    [samples::table $source $coefficient $periods]
            }
            common_mode {
                if {[llength $argv] != 3} {
                    error $usage
                }
                lassign $argv - source target
                samples::write $target "time  vout_cm less vcm in mV" "%.6e  %9.4f" \
                    [samples::common_mode $source]
            }
            default {
                error $usage
            }
        }
    } message]
    if {$status} {
        puts stderr "samples: $message"
        exit 1
    }
}
