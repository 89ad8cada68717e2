# ------------------------------------------------------------------------
# noise_roles.tcl   role-switch share of the frozen-core noise
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rawfile.tcl]

namespace eval noise_roles {
    variable role_nets {role1 role1_b role2 role2_b role4 role4_b}
}

# Transistors of lavets_sampler whose gate is a role line, as ngspice
# names their devices (m.xsampler.NAME.mMODEL). Gate is the third field of
# a subcircuit call to a kit transistor, in the schematic and the
# extracted netlist alike.
proc noise_roles::role_devices {cells} {
    variable role_nets
    set channel [open $cells r]
    set text [read $channel]
    close $channel

    set devices {}
    set inside 0
    set line ""
    foreach raw [split $text "\n"] {
        if {[string index $raw 0] eq "+"} {
            append line " [string range $raw 1 end]"
            continue
        }
        lappend lines $line
        set line $raw
    }
    lappend lines $line
    foreach line $lines {
        set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "lavets_sampler"}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x" || [llength $fields] < 6} {
            continue
        }
        set model [string tolower [lindex $fields 5]]
        if {![string match sky130_fd_pr__?fet_* $model]} {
            continue
        }
        if {[lsearch -exact $role_nets [string tolower [lindex $fields 2]]] >= 0} {
            set width ""
            foreach field [lrange $fields 6 end] {
                if {[regexp -nocase {^w=([0-9.eE+-]+)$} $field -> width]} {
                    break
                }
            }
            if {![string is double -strict $width]} {
                error "role switch $first has no width"
            }
            lappend devices "m.xsampler.$first.m$model" $width
        }
    }
    return $devices
}

# root of the summed squares of the devices' output noise totals
proc noise_roles::share {raw devices} {
    set total 0.0
    foreach device $devices {
        set value [lindex [rawfile::column $raw "onoise_total.$device"] 0]
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

proc noise_roles::logged {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$path has no figure $name"
    }
    return $value
}

# command line: tclsh noise_roles.tcl DIR WIDTH
# WIDTH is the role switches' total channel width in um, which holds
# whether a wide switch is one device (schematic) or one a finger
# (extracted).
if {[info exists argv0] && [file tail $argv0] eq "noise_roles.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh noise_roles.tcl DIR WIDTH"
        exit 2
    }
    lassign $argv dir expected
    if {[catch {
        set devices {}
        set width 0.0
        foreach {device device_width} [noise_roles::role_devices [file join $dir cells.spice]] {
            lappend devices $device
            set width [expr {$width + $device_width}]
        }
        if {abs($width - $expected) > 0.01} {
            error "role switches in cells.spice total [format %.2f $width] um, not $expected"
        }
        set hold [rawfile::read [file join $dir noise_hold.raw]]
        set sum  [rawfile::read [file join $dir noise_sum.raw]]
        set hold_v [lindex [rawfile::column $hold onoise_total] 0]
        set sum_v  [lindex [rawfile::column $sum onoise_total] 0]
        set role_hold_v [noise_roles::share $hold $devices]
        set role_sum_v  [noise_roles::share $sum $devices]
        set a [noise_roles::logged [file join $dir run.log] coefficient]

        # The role switches' share is taken out of the hold and summing-node
        # totals, so the sum of squares of the deck's output_uv is unchanged.
        set averaging [expr {$a * $a / (2 * $a - $a * $a)}]
        set ota_hold_uv [expr {1e6 * sqrt($hold_v ** 2 - $role_hold_v ** 2)}]
        set frozen_uv   [expr {1e6 * sqrt(($sum_v ** 2 - $role_sum_v ** 2) * $averaging)}]
        set role_uv     [expr {1e6 * sqrt($role_hold_v ** 2 + $role_sum_v ** 2 * $averaging)}]
    } result]} {
        puts stderr "noise_roles: $result"
        exit 1
    }
    puts [format "role_devices = %d" [llength $devices]]
    puts [format "role_hold_uv = %.4f" [expr {1e6 * $role_hold_v}]]
    puts [format "role_sum_uv = %.4f" [expr {1e6 * $role_sum_v}]]
    puts [format "ota_hold_uv = %.4f" $ota_hold_uv]
    puts [format "frozen_uv = %.4f" $frozen_uv]
    puts [format "role_switch_uv = %.4f" $role_uv]
}
