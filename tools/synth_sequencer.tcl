# ------------------------------------------------------------------------
# synth_sequencer.tcl   sequencer RTL to an hd-cell SPICE netlist
# ------------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set top       lavets_sequencer
set ports     {vdd vss clk enable bias_ready run reset ready}
set rtl_file  [file join $root rtl $top.sv]
set build_dir [file join $root build rtl]

proc fail {message} {
    puts stderr "synth_sequencer: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Yosys names such as \release_sync[1] become plain SPICE node names.
proc spice_name {name} {
    set name [string trim $name]
    set name [string trimleft $name "\\"]
    return [string map {[ _ ] _ . _ $ _ / _} $name]
}

# tools and kit
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set yosys [auto_execok yosys]
if {$yosys eq ""} {
    fail "yosys not found"
}
set kit       [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty   [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_spice [file join $kit spice sky130_fd_sc_hd.spice]
foreach path [list $rtl_file $liberty $kit_spice] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
# abc can hang on a long TMPDIR.
set env(TMPDIR) /tmp
file mkdir $build_dir

# synthesis
set verilog_file [file join $build_dir $top.v]
set script_file  [file join $build_dir $top.ys]
set log_file     [file join $build_dir $top.yosys.log]
write_text $script_file [join [list \
    "read_liberty -lib $liberty" \
    "read_slang $rtl_file --top $top" \
    "hierarchy -check -top $top" \
    "synth -top $top -flatten" \
    "dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*" \
    "abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*" \
    "opt_clean -purge" \
    "setundef -zero" \
    "splitnets -ports" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "insbuf -buf sky130_fd_sc_hd__buf_2 A X" \
    "opt_clean -purge" \
    "check -assert" \
    "tee -o [file join $build_dir $top.stat] stat -liberty $liberty" \
    "write_verilog -noattr -noexpr $verilog_file"] "\n"]\n
if {[catch {exec $yosys -q -l $log_file -s $script_file} message]} {
    fail "yosys failed, see $log_file\n$message"
}

# kit pin order
set kit_pins [dict create]
set kit_text [string map {"\n+" " "} [read_text $kit_spice]]
foreach {line cell pins} [regexp -all -inline -line {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$} $kit_text] {
    dict set kit_pins $cell [string trim $pins]
}

# netlist
set verilog [read_text $verilog_file]
if {[regexp {(?n)^\s*assign\s.*$} $verilog line]} {
    fail "assign left in the netlist: [string trim $line]"
}
if {![regexp "module\\s+$top\\s*\\((\[^)\]*)\\)" $verilog -> module_ports]} {
    fail "module $top not found in $verilog_file"
}
set module_ports [lmap port [split $module_ports ","] {spice_name $port}]
if {[lsort $module_ports] ne [lsort [lrange $ports 2 end]]} {
    fail "ports are {$module_ports}, expected {[lrange $ports 2 end]}"
}

# an unused output (the tie cell's other side) gets a node of its own
set open_outputs {X Y Q Q_N HI LO GCLK}
set lines {}
set cell_count [dict create]
set instances [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\);} $verilog]
foreach {match cell instance body} $instances {
    if {![dict exists $kit_pins $cell]} {
        fail "cell $cell is not in $kit_spice"
    }
    set connection [dict create VPWR vdd VPB vdd VGND vss VNB vss]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        set net [string trim $net]
        if {$net eq "" || [regexp {'} $net]} {
            fail "$instance ($cell) pin $pin is tied to '$net'"
        }
        dict set connection $pin [spice_name $net]
    }
    set nodes {}
    foreach pin [dict get $kit_pins $cell] {
        if {![dict exists $connection $pin] && $pin in $open_outputs} {
            dict set connection $pin "open_[spice_name $instance]_$pin"
        }
        if {![dict exists $connection $pin]} {
            fail "$instance ($cell) leaves pin $pin unmapped"
        }
        lappend nodes [dict get $connection $pin]
        dict unset connection $pin
    }
    if {[dict size $connection] > 0} {
        fail "$instance ($cell) has pins [dict keys $connection] that the kit cell lacks"
    }
    lappend lines "X[spice_name $instance] [join $nodes] $cell"
    dict incr cell_count $cell
}
if {[llength $lines] == 0} {
    fail "no kit cell found in $verilog_file"
}
set other [regexp -all -inline -line {^\s*(\w+)\s+\S+\s*\($} $verilog]
foreach {match cell} $other {
    if {![string match sky130_fd_sc_hd__* $cell] && $cell ne "module"} {
        fail "instance of $cell is not a kit cell"
    }
}

# write
set spice_file [file join $build_dir $top.spice]
set text "* ------------------------------------------------------------------------\n"
append text "* $top.spice   synthesized wake-up sequencer, hd cells\n"
append text "* ------------------------------------------------------------------------\n\n"
append text ".subckt $top [join $ports]\n"
append text [join $lines "\n"]\n
append text ".ends $top\n"
write_text $spice_file $text

set total 0
dict for {cell count} $cell_count {
    puts [format "%-32s %3d" $cell $count]
    incr total $count
}
puts [format "%-32s %3d" total $total]
puts "wrote $spice_file"
