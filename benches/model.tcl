# ------------------------------------------------------------------------
# model.tcl   channel model against the transistors, one corner
# ------------------------------------------------------------------------

set root [pwd]
source [file join $root tools model_params.tcl]
source [file join $root tools step_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work    $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd     $env(SIGNOFF_VDD)
set env(ROOT) $root
set kit_verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
cd $work

# ---------------------------------------------------------------- decks
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_deck {path title parts} {
    global header netlist
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach part $parts {
        puts $channel $part
    }
    close $channel
}

if {[catch {model_params::sampler_capacitors $netlist} capacitors]} {
    fail $capacitors
}
set sizes [model_params::unit_sizes $capacitors]

# one unit of each drawn size, driven at 1 V AC
set units {}
set currents {}
set index 0
foreach size $sizes {
    incr index
    lassign $size w l
    lappend units "Vunit$index unit$index 0 DC 0 AC 1"
    lappend units "Xunit$index unit$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
    lappend currents "i(Vunit$index)"
}
set levels [model_params::staircase_levels 1.0 0.05]
set level_time 100e-9
set staircase_start 400e-9
set staircase_stop [expr {$staircase_start + [llength $levels] * $level_time}]
set control [string map [list UNIT_CURRENTS [join $currents " "] STOP_TIME [format %.6g $staircase_stop]] \
    [read_text [file join $root benches model_ota.control]]]
set ota_body [string map [list STAIRCASE [model_params::staircase_pwl $levels $staircase_start $level_time]] \
    [read_text [file join $root benches model_ota.spice]]]

write_deck model_ota.sp "lavets model OTA transfer curve" \
    [list $ota_body [join $units \n] $control]
write_deck model_block.sp "lavets model short step" \
    [list [read_text [file join $root benches model_block.spice]]]
write_deck model_step.sp "lavets model 64-period step at 1/4" \
    [list [read_text [file join $root benches model_step.spice]]]
write_deck model_step_slow.sp "lavets model 64-period step at 1/16" \
    [list [read_text [file join $root benches model_step_slow.spice]]]

# ---------------------------------------------------------------- transistor runs
# The step at 1/4 runs beside the two block runs and the step at 1/16, so
# that two ngspice runs at most share the machine.
set decks {model_ota model_block model_step model_step_slow}
foreach deck $decks {
    file delete -force $deck.raw
}
file delete -force model_units.txt
set step_run [open "|ngspice -b model_step.sp >& model_step.log" w]
foreach deck {model_ota model_block model_step_slow} {
    if {[catch {exec ngspice -b $deck.sp >& $deck.log}]} {
        catch {close $step_run}
        fail "ngspice run $deck.sp failed (see $deck.log)"
    }
}
if {[catch {close $step_run}]} {
    fail "ngspice run model_step.sp failed (see model_step.log)"
}

# ngspice can leave a transient early and still exit 0
foreach deck $decks {
    if {[regexp -line {^(Error|ERROR).*$} [read_text $deck.log] line]} {
        fail "$deck.sp: $line"
    }
    if {[catch {model_params::check_complete $deck.raw $deck.sp} message]} {
        fail $message
    }
}

# ---------------------------------------------------------------- parameters
if {[catch {
    set unit_farads [model_params::unit_farads model_units.txt $sizes]
    set slow   [model_params::coefficient $capacitors $unit_farads slow]
    set eighth [model_params::coefficient $capacitors $unit_farads eighth]
    set fast   [model_params::coefficient $capacitors $unit_farads fast]
    set half   [model_params::coefficient $capacitors $unit_farads half]
    set points [model_params::staircase_points model_ota.raw \
        [model_params::staircase_instants $levels $staircase_start $level_time]]
    set table [model_params::transfer_table $points]
    set scatter [model_params::table_scatter $points 0.6 7]
    set curve [model_params::fit_curve $points]

    # offset, settling and gain from the short step
    set short [step_fit::step_from_raw model_block.raw vod vid clk 0.4e-6 0.775e-6]
    set offset [expr {([dict get $short level] + [dict get $short final]) / 2.0}]
    set raw [rawfile::read model_block.raw]
    set settle [model_params::settling_error [rawfile::scale $raw] [rawfile::column $raw vod] \
        [rawfile::column $raw clk] 0.8e-6]
    set transfer_gain [model_params::transfer_gain $table [dict get $short dc_gain] 0.5]
} message]} {
    fail $message
}
if {$settle < 0 || $settle > 0.1} {
    fail "settling error [format %.4g $settle] lies outside 0 to 0.1"
}

set parameters [open model_parameters.svh w]
puts $parameters [format "localparam real %-20s = %.9g;" MODEL_VDD $vdd]
puts $parameters [format "localparam int  %-20s = %d;" MODEL_TABLE_POINTS [llength $table]]
foreach name {MODEL_TABLE_CHARGE MODEL_TABLE_OUTPUT} column {0 1} {
    puts $parameters "localparam logic \[32*MODEL_TABLE_POINTS-1:0\] $name ="
    puts $parameters "    [model_params::table_vector [lmap point $table {lindex $point $column}]];"
}
foreach {name value} [list \
        MODEL_TRANSFER_GAIN  $transfer_gain \
        MODEL_A_SLOW         [dict get $slow a] \
        MODEL_A_EIGHTH       [dict get $eighth a] \
        MODEL_A_FAST         [dict get $fast a] \
        MODEL_A_HALF         [dict get $half a] \
        MODEL_OFFSET         $offset \
        MODEL_SETTLE_ERROR   $settle] {
    puts $parameters [format "localparam real %-20s = %.9g;" $name $value]
}
close $parameters

# ---------------------------------------------------------------- model runs
file delete -force model_step.txt model_step_slow.txt model_sine.txt
if {[catch {
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $work -s model_tb -o model_tb.vvp \
        [file join $root benches model_tb.sv] [file join $root model lavets_channel_model.sv] \
        [file join $root rtl lavets_sequencer.sv] \
        [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v] >& model_iverilog.log
    exec vvp -n model_tb.vvp >& model_vvp.log
} message]} {
    fail "Icarus run failed: $message"
}
if {![regexp {model_tb: failures = 0\M} [read_text model_vvp.log]]} {
    fail "the model testbench reports failures (see model_vvp.log)"
}
set model_step [regexp -all -inline {\S+} [read_text model_step.txt]]
set model_step_slow [regexp -all -inline {\S+} [read_text model_step_slow.txt]]
set model_sine [regexp -all -inline {\S+} [read_text model_sine.txt]]

# ---------------------------------------------------------------- comparison
# Transistor samples 1 ns before each falling clk edge from 1150 ns on, the
# model's at the edge itself, where its output holds the period's value.
proc step_samples {path} {
    set raw [rawfile::read $path]
    set instants {}
    foreach instant [step_fit::sample_instants $raw clk] {
        if {$instant > 1.1e-6 && [llength $instants] < 64} {
            lappend instants $instant
        }
    }
    if {[llength $instants] < 64} {
        error "the transistor step in $path holds [llength $instants] of 64 periods"
    }
    return [waveform::sample [rawfile::scale $raw] [rawfile::column $raw vod] $instants]
}

if {[catch {
    set transistor [step_samples model_step.raw]
    set transistor_slow [step_samples model_step_slow.raw]
    set step_error_fast [model_params::step_error $transistor $model_step 1.0]
    set step_error_slow [model_params::step_error $transistor_slow $model_step_slow 1.0]
    set step_error [expr {max($step_error_fast, $step_error_slow)}]

    # 8 cycles in 1024 periods after 128 skipped ones
    set sine [lrange $model_sine 128 end]
    set thd_model [model_params::thd_db $sine 8 1024]
    set thd_floor [model_params::thd_floor_db [dict get $scatter rms] $sine 8]
    set thd [expr {max($thd_model, $thd_floor)}]
} message]} {
    fail $message
}

# ---------------------------------------------------------------- figures
foreach {name format value} [list \
        step_error_pct      %.4f  $step_error \
        step_error_fast_pct %.4f  $step_error_fast \
        step_error_slow_pct %.4f  $step_error_slow \
        thd_db              %.2f  $thd \
        thd_model_db        %.2f  $thd_model \
        thd_floor_db        %.2f  $thd_floor \
        a_slow              %.6f  [dict get $slow a] \
        a_eighth            %.6f  [dict get $eighth a] \
        a_fast              %.6f  [dict get $fast a] \
        a_half              %.6f  [dict get $half a] \
        a_slow_p            %.6f  [dict get $slow a_p] \
        a_slow_n            %.6f  [dict get $slow a_n] \
        cs_slow_ff          %.2f  [expr {1e15 * [dict get $slow cs]}] \
        cs_eighth_ff        %.2f  [expr {1e15 * [dict get $eighth cs]}] \
        cs_fast_ff          %.2f  [expr {1e15 * [dict get $fast cs]}] \
        cs_half_ff          %.2f  [expr {1e15 * [dict get $half cs]}] \
        ci_ff               %.2f  [expr {1e15 * [dict get $slow ci]}] \
        gain                %.1f  [dict get $curve gain] \
        gain_db             %.2f  [expr {20 * log10([dict get $curve gain])}] \
        table_points        %d    [llength $table] \
        table_scatter_nv    %.2f  [expr {1e9 * [dict get $scatter rms]}] \
        transfer_gain       %.6f  $transfer_gain \
        offset_mv           %.4f  [expr {1e3 * $offset}] \
        settle_error_ppm    %.2f  [expr {1e6 * $settle}] \
        short_dc_gain       %.5f  [dict get $short dc_gain] \
        short_a_fast        %.5f  [dict get $short coefficient] \
        final_transistor_v  %.5f  [lindex $transistor end] \
        final_model_v       %.5f  [lindex $model_step end] \
        final_transistor_slow_v %.5f  [lindex $transistor_slow end] \
        final_model_slow_v  %.5f  [lindex $model_step_slow end]] {
    puts [format "%s = $format" $name $value]
}
