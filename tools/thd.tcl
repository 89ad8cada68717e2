# ------------------------------------------------------------------------
# thd.tcl   THD of a sampled sine from a transient raw file
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] step_fit.tcl]

namespace eval thd {}

# THD of vod read 1 ns before each falling clk edge, count samples from
# start_time on, holding cycles whole sine periods. The raw file must reach
# its deck's stop time. Returns thd_db, the fundamental's amplitude and
# each harmonic in dB against it.
proc thd::from_raw {raw_path deck_path start_time count cycles} {
    if {![string is double -strict $start_time] || ![string is integer -strict $count]} {
        error "start time '$start_time' or sample count '$count' is not a number"
    }
    model_params::check_complete $raw_path $deck_path
    set raw [rawfile::read $raw_path]
    set instants {}
    foreach instant [step_fit::sample_instants $raw clk] {
        if {$instant >= $start_time && [llength $instants] < $count} {
            lappend instants $instant
        }
    }
    set samples [waveform::sample [rawfile::scale $raw] [rawfile::column $raw vod] $instants]
    set result [dict create thd_db [model_params::thd_db $samples $cycles $count]]
    set amplitudes [model_params::harmonics $samples $cycles]
    dict set result fundamental [lindex $amplitudes 0]
    set harmonic 1
    foreach amplitude [lrange $amplitudes 1 end] {
        incr harmonic
        dict set result h$harmonic [expr {20.0 * log10(max($amplitude, 1e-15) / [lindex $amplitudes 0])}]
    }
    return $result
}

# command line
#   tclsh thd.tcl RAW DECK START_TIME COUNT CYCLES
if {[info exists argv0] && [file tail $argv0] eq "thd.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh thd.tcl RAW DECK START_TIME COUNT CYCLES"
        exit 2
    }
    if {[catch {thd::from_raw {*}$argv} result]} {
        puts stderr "thd: $result"
        exit 1
    }
    puts [format "thd_db = %.2f" [dict get $result thd_db]]
    puts [format "fundamental_v = %.5f" [dict get $result fundamental]]
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        puts [format "h%d_db = %.2f" $harmonic [dict get $result h$harmonic]]
    }
}
