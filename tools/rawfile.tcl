# ------------------------------------------------------------------------
# rawfile.tcl   ngspice raw-file reader, binary and ASCII
# ------------------------------------------------------------------------

namespace eval rawfile {}

# Reads the first plot of an ngspice raw file into a dict: plot name,
# variable names in file order, and one list of values per variable. Only
# real plots are read; any short, garbled or complex file is an error.
proc rawfile::read {path} {
    if {![file isfile $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path rb]
    set content [::read $channel]
    close $channel

    # header
    set offset 0
    set header [dict create]
    set names {}
    while {1} {
        set end [string first "\n" $content $offset]
        if {$end < 0} {
            error "raw file $path: header ends early"
        }
        set line [string trimright [string range $content $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]

        if {$line eq "Variables:"} {
            if {![dict exists $header count] || ![dict exists $header points]} {
                error "raw file $path: variable or point count missing"
            }
            for {set index 0} {$index < [dict get $header count]} {incr index} {
                set end [string first "\n" $content $offset]
                if {$end < 0} {
                    error "raw file $path: variable list ends early"
                }
                set fields [string range $content $offset [expr {$end - 1}]]
                set offset [expr {$end + 1}]
                if {[llength $fields] < 3 || [lindex $fields 0] != $index} {
                    error "raw file $path: bad variable line '$fields'"
                }
                lappend names [string tolower [lindex $fields 1]]
            }
            continue
        }
        if {$line eq "Binary:" || $line eq "Values:"} {
            dict set header format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: unreadable header line '$line'"
        }
        switch -- $key {
            Plotname        { dict set header plot $value }
            Flags           { dict set header flags $value }
            "No. Variables" { dict set header count [integer_field $path $key $value] }
            "No. Points"    { dict set header points [integer_field $path $key $value] }
        }
    }

    if {![dict exists $header flags] || [string first complex [dict get $header flags]] >= 0} {
        error "raw file $path: only real plots are read"
    }
    if {[llength $names] != [dict get $header count] || [llength $names] == 0} {
        error "raw file $path: no variable list"
    }

    # values
    set count  [dict get $header count]
    set points [dict get $header points]
    if {$points < 1} {
        error "raw file $path: no points"
    }
    if {[dict get $header format] eq "binary"} {
        set needed [expr {8 * $count * $points}]
        if {[string length $content] - $offset < $needed} {
            error "raw file $path: truncated, [expr {[string length $content] - $offset}] of $needed data bytes"
        }
        binary scan $content "@${offset}q[expr {$count * $points}]" flat
    } else {
        set flat {}
        foreach token [split [string range $content $offset end]] {
            if {$token ne ""} {
                lappend flat $token
            }
        }
        set needed [expr {($count + 1) * $points}]
        if {[llength $flat] < $needed} {
            error "raw file $path: truncated, [llength $flat] of $needed values"
        }
        set values {}
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * ($count + 1)}]
            if {[lindex $flat $base] != $point} {
                error "raw file $path: point $point is out of step"
            }
            lappend values {*}[lrange $flat [expr {$base + 1}] [expr {$base + $count}]]
        }
        set flat $values
    }

    # columns
    set columns [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            set value [lindex $flat [expr {$point * $count + $index}]]
            if {![string is double -strict $value] || $value != $value} {
                error "raw file $path: value '$value' of [lindex $names $index] is not a number"
            }
            lappend column $value
        }
        dict set columns [lindex $names $index] $column
    }

    set time [lindex [dict get $columns [lindex $names 0]] 0]
    foreach later [lrange [dict get $columns [lindex $names 0]] 1 end] {
        if {$later < $time} {
            error "raw file $path: scale runs backwards"
        }
        set time $later
    }

    return [dict create plot [dict get $header plot] names $names columns $columns]
}

proc rawfile::integer_field {path key value} {
    if {![string is integer -strict $value]} {
        error "raw file $path: '$key' is not a count"
    }
    return $value
}

# One column by name, as written by ngspice (case-folded). A node name
# also finds its voltage vector, v(name).
proc rawfile::column {raw name} {
    set name [string tolower $name]
    foreach candidate [list $name "v($name)"] {
        if {[dict exists $raw columns $candidate]} {
            return [dict get $raw columns $candidate]
        }
    }
    error "raw file has no vector $name (it has [join [dict get $raw names] {, }])"
}

proc rawfile::scale {raw} {
    return [dict get $raw columns [lindex [dict get $raw names] 0]]
}
