# ------------------------------------------------------------------------
# results_table.tcl   README results table from sign-off values
# ------------------------------------------------------------------------

namespace eval results_table {
    variable corners {tt ss_1v62_m40C ff_1v98_85C}
}

proc results_table::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# [[spec]] tables of a limits file, as a list of dicts. Only the flat
# key = value lines that the locked limits use are read.
proc results_table::specs {path} {
    set specs {}
    set current {}
    set inside 0
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend specs $current
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "unread line in $path: $line"
        }
        dict set current $key [string trim $value "\""]
    }
    if {$inside} {
        lappend specs $current
    }
    if {[llength $specs] == 0} {
        error "no \[\[spec\]\] table in $path"
    }
    return $specs
}

# row -> corner -> list of values, from signoff's values.csv
proc results_table::values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z_0-9]+),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            error "unread line in $path: $line"
        }
        set corner [lindex [split [string trim $where "\""] ","] 0]
        if {![string is double -strict $value]} {
            error "value '$value' of $row is not a number"
        }
        dict lappend values $row $corner $value
    }
    return $values
}

proc results_table::number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 10} {
        return [format %.2f $value]
    } elseif {$magnitude >= 1} {
        return [format %.4f $value]
    }
    return [format %.4g $value]
}

proc results_table::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        return "[dict get $spec min]$unit min"
    }
    return "[dict get $spec max]$unit max"
}

# What a figure was taken on, where it is not the configuration's netlist
proc results_table::source {figure netlist} {
    switch -glob -- $figure {
        model.thd_db       { return "model" }
        model.*            { return "model against $netlist" }
        sequencer_bench.*  { return "RTL in the model, Icarus" }
        sequencer_reset.*  { return "RTL and gates, Icarus" }
        sequencer_flow.*   { return "routed hd cells, OpenROAD" }
    }
    return $netlist
}

# One markdown row a spec row, with the figure at each corner.
proc results_table::rows {specs values netlist} {
    variable corners
    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        set cells {}
        set met 1
        set measured 0
        foreach corner $corners {
            set found {}
            if {[dict exists $values $name]} {
                foreach {where value} [dict get $values $name] {
                    if {$where eq $corner} {
                        lappend found $value
                    }
                }
            }
            if {[llength $found] == 0} {
                lappend cells ""
                continue
            }
            set measured 1
            foreach value $found {
                if {[dict exists $spec min] && $value < [dict get $spec min]} { set met 0 }
                if {[dict exists $spec max] && $value > [dict get $spec max]} { set met 0 }
            }
            if {[llength $found] == 1} {
                lappend cells [number [lindex $found 0]]
            } else {
                set low  [tcl::mathfunc::min {*}$found]
                set high [tcl::mathfunc::max {*}$found]
                lappend cells "[number $low] to [number $high]"
            }
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
        if {!$measured} {
            set status "not measured"
        } elseif {$met} {
            set status [expr {$stretch ? "met (stretch)" : "met"}]
        } else {
            set status [expr {$stretch ? "missed (stretch)" : "missed"}]
        }
        set figure [dict get $spec figure]
        lappend rows "| $name | $figure | [join $cells { | }] | [limit $spec] | [source $figure $netlist] | $status |"
    }
    return $rows
}

# command line: tclsh results_table.tcl LIMITS VALUES NETLIST [LIMITS VALUES NETLIST ...]
if {[info exists argv0] && [file tail $argv0] eq "results_table.tcl"} {
    if {[llength $argv] == 0 || [llength $argv] % 3 != 0} {
        puts stderr "usage: tclsh results_table.tcl LIMITS VALUES NETLIST ..."
        exit 2
    }
    if {[catch {
        set lines [list "| Row | Figure | [join $results_table::corners { | }] | Limit | Netlist | Status |" \
                        "|---|---|---|---|---|---|---|---|"]
        foreach {limits values netlist} $argv {
            lappend lines {*}[results_table::rows [results_table::specs $limits] \
                                  [results_table::values $values] $netlist]
        }
    } result]} {
        puts stderr "results_table: $result"
        exit 1
    }
    puts [join $lines "\n"]
}
