# ------------------------------------------------------------------------
# coupling.tcl   capacitance of nets in an extracted netlist
# ------------------------------------------------------------------------
# tclsh tools/coupling.tcl NETLIST NET ...

namespace eval coupling {}

# Capacitors of a netlist as a dict {net other} -> farads, both orders.
# Device lines (MIM units, transistors) are not read.
proc coupling::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set caps [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "capacitor line without two nets and a value: $line"
        }
        lassign $fields name a b value
        if {![string is double -strict $value] || $value < 0} {
            error "capacitor value is not a number of farads: $line"
        }
        incr count
        if {$a eq $b} continue
        set sum [expr {[dict exists $caps [list $a $b]] ? [dict get $caps [list $a $b]] : 0.0}]
        dict set caps [list $a $b] [expr {$sum + $value}]
        dict set caps [list $b $a] [expr {$sum + $value}]
    }
    if {$count == 0} {error "no capacitor in $path"}
    return $caps
}

# Coupling of one net to every other, in fF, largest first.
proc coupling::of {caps net} {
    set others {}
    dict for {pair value} $caps {
        if {[lindex $pair 0] eq $net} {lappend others [list [lindex $pair 1] [expr {$value * 1e15}]]}
    }
    if {[llength $others] == 0} {error "net $net has no capacitor"}
    return [lsort -real -decreasing -index 1 $others]
}

if {[info exists argv0] && [file tail $argv0] eq "coupling.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/coupling.tcl NETLIST NET ..."
        exit 2
    }
    set caps [coupling::read [lindex $argv 0]]
    foreach net [lrange $argv 1 end] {
        set others [coupling::of $caps $net]
        set total 0.0
        foreach pair $others {set total [expr {$total + [lindex $pair 1]}]}
        puts [format "%s.total_ff = %.3f" $net $total]
        foreach pair $others {
            puts [format "%s.%s_ff = %.3f" $net {*}$pair]
        }
    }
}
