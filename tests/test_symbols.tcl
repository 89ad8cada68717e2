# ------------------------------------------------------------------------
# test_symbols.tcl   xschem symbols against their subcircuit lines
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lavets-symbols-[pid]]
file mkdir $scratch
::tcltest::configure -verbose {}

set leaves  {lavets_sampler lavets_ota lavets_cmfb lavets_bias lavets_clkgen}
set symbols [concat $leaves lavets_channel]

# ------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------

# Ports of a .subckt line and its + continuations.
proc subckt_ports {path cell} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set inside 0
    foreach line $lines {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set ports [lrange $line 2 end]
        } elseif {$inside && [string match "+*" $line]} {
            lappend ports {*}[lrange [string range $line 1 end] 0 end]
        } elseif {$inside} {
            return $ports
        }
    }
    error "no .subckt $cell in $path"
}

# Pin labels of a schematic's ipin, opin and iopin instances in file order.
proc schematic_pins {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^C \{(?:devices/)?(?:io|i|o)pin\.sym\} .*\ylab=([^\s\}]+)} $line -> label]} {
            lappend pins $label
        }
    }
    return $pins
}

# Pins of a symbol in file order, each as {name x y}.
proc symbol_pins {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 name]} {
            lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {![llength $pins]} {
        error "no pins in $path"
    }
    return $pins
}

# Instance lines of a netlist with continuations joined, by instance name.
proc netlist_calls {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set joined {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set calls [dict create]
    foreach line $joined {
        if {[regexp -nocase {^x} $line]} {
            dict set calls [string tolower [lindex $line 0]] [lrange $line 1 end]
        }
    }
    return $calls
}

# ------------------------------------------------------------------------
# scratch schematic
# ------------------------------------------------------------------------

# Every symbol is placed once, and a pin label on each of its pins names
# the net after the pin, so a call line lists the pins in netlist order.
proc write_schematic {path symbols} {
    global root
    set channel [open $path w]
    puts $channel "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    set x 0
    set label 0
    foreach symbol $symbols {
        puts $channel "C {$symbol.sym} $x 0 0 0 {name=x$symbol}"
        foreach pin [symbol_pins [file join $root xschem $symbol.sym]] {
            lassign $pin name px py
            set px [expr {int($x + $px)}]
            set py [expr {int($py)}]
            puts $channel "C {devices/lab_pin.sym} $px $py 0 0 {name=l[incr label] lab=$name}"
        }
        incr x 600
    }
    close $channel
}

proc netlist {schematic} {
    global root scratch env
    set env(XSCHEM_USER_LIBRARY_PATH) [file join $root xschem]
    set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]
    file mkdir [file join $env(HOME) .xschem]
    set path [file join $scratch symbols.spice]
    file delete $path

    # xschem 3.4.7 exits with status 10 after netlisting any schematic that
    # places a subcircuit symbol, with a whole netlist and no message, so 10
    # is taken only with a netlist that ends in .end.
    set status [catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
        -o $scratch -N symbols.spice $schematic 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code != 10} {
            error "xschem failed: $output"
        }
    }
    if {![file exists $path]} {
        error "xschem wrote no netlist"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string tolower [lindex $lines end]] ne ".end"} {
        error "the netlist does not end in .end"
    }
    return $path
}

foreach name {PDK_ROOT PDK} default {/opt/pdk sky130A} {
    if {![info exists env($name)]} {
        set env($name) $default
    }
}

# ------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------

foreach cell $leaves {
    test pins-$cell "$cell.sym lists the pins of its netlist's subcircuit line in order" -body {
        set pins {}
        foreach pin [symbol_pins [file join $root xschem $cell.sym]] {
            lappend pins [lindex $pin 0]
        }
        expr {$pins eq [subckt_ports [file join $root build xschem $cell.spice] $cell]}
    } -result 1
}

foreach cell $leaves {
    test order-$cell "$cell.sym lists the pins in the order of its schematic's pin instances" -body {
        set pins {}
        foreach pin [symbol_pins [file join $root xschem $cell.sym]] {
            lappend pins [lindex $pin 0]
        }
        set order [schematic_pins [file join $root xschem $cell.sch]]
        expr {[llength $order] > 0 && $pins eq $order}
    } -result 1
}

test pins-lavets_channel "lavets_channel.sym lists the ports of spice/lavets_channel.spice in order" -body {
    set pins {}
    foreach pin [symbol_pins [file join $root xschem lavets_channel.sym]] {
        lappend pins [lindex $pin 0]
    }
    expr {$pins eq [subckt_ports [file join $root spice lavets_channel.spice] lavets_channel]}
} -result 1

set schematic [file join $scratch symbols.sch]
write_schematic $schematic $symbols
set netlist_error [catch {netlist $schematic} netlist_path]

test netlist-1.1 {a schematic placing all six symbols netlists} -body {
    expr {$netlist_error ? $netlist_path : "ok"}
} -result ok

foreach cell $symbols {
    test call-$cell "the call of $cell names its pins in subcircuit order" -body {
        if {$netlist_error} {
            error "no netlist"
        }
        set source [expr {$cell eq "lavets_channel" ? [file join $root spice lavets_channel.spice]
                                                    : [file join $root build xschem $cell.spice]}]
        set ports [subckt_ports $source $cell]
        set calls [netlist_calls $netlist_path]
        expr {[dict exists $calls x$cell] && [dict get $calls x$cell] eq [concat $ports $cell]}
    } -result 1
}

test include-1.1 {the channel's netlist is pulled in by an .include of spice/lavets_channel.spice} -body {
    if {$netlist_error} {
        error "no netlist"
    }
    set channel [open $netlist_path]
    set text [read $channel]
    close $channel
    string match "*.include [file join $root spice lavets_channel.spice]*" $text
} -result 1

test define-1.1 {the leaves' subcircuits are netlisted from their schematics} -body {
    if {$netlist_error} {
        error "no netlist"
    }
    set missing {}
    foreach cell $leaves {
        if {[catch {subckt_ports $netlist_path $cell}]} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {!$failed} { file delete -force $scratch }
if {$failed > 0 || $total == 0} {
    exit 1
}
