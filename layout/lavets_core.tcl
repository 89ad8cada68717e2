# ------------------------------------------------------------------------
# lavets_core.tcl   integrator core layout: sampler, OTA and CMFB
# ------------------------------------------------------------------------

file mkdir build/layout
cd build/layout
units internal
snap internal
drc off
undo disable

# ---------------------------------------------------------------- plan
# Coordinates are in um. Devices sit in rows, each type inside a guard
# ring of its own. Every terminal is carried by a stub to a track in the
# channel above or below its row, and each track runs sideways to the
# metal2 spine of its net. The summing nodes and the OTA's and CMFB's
# quiet nodes have their spines on the right, between vss spines, and
# every other net on the left, so no switched track ever crosses them.
# The outputs' spines stand nearest the devices, out_p on the left and
# out_n on the right, and the p half of every row lies on the left, so
# out_p and out_n are wired as mirror images.
# A spine slot on the left is shared by nets that never meet in one leaf.
# Nets local to one channel have no spine at all: the top plates and the
# series nodes of the sampler's switches, and a few of the OTA's own.

set pitch       0.7
set spinepitch  0.6
set spinegap    1.0
set devgap      1.6
set ringgap     1.0
set typegap     4.6
set xright      101.5

set leftspines {
    vdd vcm reset reset_b p1 p1_b p2 p2_b
    {vin_p iref_p vbref} {vin_n iref_n refresh_bottom_p} {vxcm enable refresh_bottom_n}
    {p1e tail} {p2e bias_p} {role1 bias_n} role1_b role2
    {role2_b enable_b} {role4 fold_p} {role4_b fold_n}
    bottom_p bottom_n {bottom_g1_p branch_p} {bottom_g1_n branch_n}
    bottom_g2_p bottom_g2_n bottom_g4_p bottom_g4_n vss out_p
}
set rightspines {
    out_n vss sum_p vss sum_n vss cmfb vss {cmg refresh_top_p} refresh_top_n
}
set tops {
    top_p top_n top_g1_p top_g1_n top_g2_p top_g2_n top_g4_p top_g4_n
    mid_top_g1_p mid_top_g1_n mid_top_g2_p mid_top_g2_n mid_top_g4_p mid_top_g4_n
}
set local [concat $tops mid_in_g1_p mid_in_g1_n mid_in_g2_p mid_in_g2_n mid_in_g4_p \
    mid_in_g4_n ota_top_p ota_top_n ref_p ref_n]
set quiet [concat $tops sum_p sum_n vxcm cmfb cmg refresh_top_p refresh_top_n]

# Tracks of these nets keep an empty track on either side, and their
# lines in the capacitor bank 3 um from the next line. The Cs0 top plates'
# load is switched from vxcm to the summing node every period, so it adds
# to Cs in the OTA offset's path at the 1/16 speed.
set spaced {top_p top_n}

# tracks of these nets get vss tracks on either side, unless shielding is
# cleared
set shielded [concat $quiet out_p out_n]
set shielding 1

# ---------------------------------------------------------------- drawing

proc u {v} {expr {round($v * 200.0)}}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
               [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
               [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    erase $layer
}

proc square {layer x y half} {
    box1 $layer $x $y $half $half
}

proc box1 {layer x y halfx halfy} {
    rect $layer [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# via stack centred on (x, y); metal3 passed through gets a pad of its
# own minimum area (met3.6), metal3 ending on a track a narrow one
proc via {from to x y} {
    set stack {li m1 m2 m3 m4}
    if {$from in {li m1 m2} && $to eq "m4"} {square m3 $x $y 0.25}
    for {set i [lsearch $stack $from]} {$i < [lsearch $stack $to]} {incr i} {
        switch [lindex $stack $i] {
            li { square li $x $y 0.085; square mcon $x $y 0.085; square m1 $x $y 0.145 }
            m1 { box1 m1 $x $y 0.13 0.16; square via1 $x $y 0.13; box1 m2 $x $y 0.13 0.18 }
            m2 { square m2 $x $y 0.19;  square via2 $x $y 0.14;  box1 m3 $x $y 0.19 0.165 }
            m3 { box1 m3 $x $y 0.21 0.165; square via3 $x $y 0.16; square m4 $x $y 0.21 }
        }
    }
}

# bounding box of a layer inside a window of the edit cell, or {}
proc probe {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    select clear
    select area $layer
    set b [select bbox]
    select clear
    if {[lindex $b 2] - [lindex $b 0] <= 1} {return {}}
    return [lmap v $b {expr {$v / 200.0}}]
}

proc place {cell x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [u $x] [u $y]
    select clear
}

# ---------------------------------------------------------------- spines

proc spinex {net side} {
    global leftspines rightspines spinepitch spinegap xright
    set xs {}
    if {$side eq "left"} {
        set n [llength $leftspines]
        for {set i 0} {$i < $n} {incr i} {
            if {$net in [lindex $leftspines $i]} {
                lappend xs [expr {-$spinegap - ($n - $i) * $spinepitch}]
            }
        }
    } else {
        for {set i 0} {$i < [llength $rightspines]} {incr i} {
            if {$net in [lindex $rightspines $i]} {
                lappend xs [expr {$xright + $spinegap + $i * $spinepitch}]
            }
        }
    }
    return $xs
}

proc side {net} {
    global rightspines
    expr {$net in [concat {*}$rightspines] && $net ne "vss" ? "right" : "left"}
}

# ---------------------------------------------------------------- tracks

proc begin {cell} {
    global tracks reach y xmax leaf
    set leaf $cell
    load $cell
    set tracks {}
    set reach [dict create]
    set y 0.0
    set xmax 0.0
}

# Metal4 tracks are spaced wider: their spine vias pass metal3 pads of
# full area, which adjacent spines' pads must clear.
proc track {net layer {sides ""}} {
    global tracks y pitch
    if {$sides eq ""} {set sides [side $net]}
    set y [expr {$y - ($layer eq "m4" ? 1.0 : $pitch)}]
    lappend tracks [list $net $layer $y $sides]
    return $y
}

# tracks for a list of nets, with vss tracks either side of shielded nets
proc channel {nets layer} {
    global shielded spaced tracks y pitch shielding
    set ys [dict create]
    foreach net $nets {
        set last [expr {[lindex $tracks end 1] eq $layer ? [lindex $tracks end 0] : ""}]
        set gap [expr {$net in $spaced}]
        if {$net in $shielded && $shielding} {
            if {$last ne "vss"} {track vss $layer both}
            if {$gap} {set y [expr {$y - $pitch}]}
            dict set ys $net [track $net $layer]
            if {$gap} {set y [expr {$y - $pitch}]}
            track vss $layer both
        } elseif {$net eq "vss" && $last eq "vss"} {
            dict set ys $net [lindex $tracks end 2]
        } else {
            if {$gap} {set y [expr {$y - $pitch}]}
            dict set ys $net [track $net $layer]
            if {$gap} {set y [expr {$y - $pitch}]}
        }
    }
    return $ys
}

# metal2 from a terminal at (x, y0) up or down to a track at y1, or
# metal4 where another row's metal2 stubs reach the same channel
proc stub {x y0 y1 layer {wire m2}} {
    global reach
    if {$wire eq "m4"} {
        via m2 m4 $x $y0
        rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        via m3 m4 $x $y1
    } else {
        rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        via m2 $layer $x $y1
    }
    dict lappend reach $y1 $x
}

proc finish {ports} {
    global tracks reach xmax leaf spans xright local
    if {$xmax > $xright} {error "$leaf reaches x = $xmax, past the right spines"}
    set spans($leaf) [dict create]
    foreach t $tracks {
        lassign $t net layer ty sides
        set xs [expr {[dict exists $reach $ty] ? [dict get $reach $ty] : {}}]
        if {$sides eq "both"} {lappend xs 0.0 $xmax}
        set taps {}
        if {$net ni $local} {
            if {$sides ne "right"} {lappend taps {*}[spinex $net left]}
            if {$sides ne "left"}  {lappend taps {*}[spinex $net right]}
            if {$taps eq ""} {error "$leaf: net $net has no spine"}
        } elseif {[llength $xs] < 2} {
            error "$leaf: local net $net has [llength $xs] terminal"
        }
        foreach x $taps {
            via m2 $layer $x $ty
            dict lappend spans($leaf) "$net $x" $ty
        }
        lappend xs {*}$taps

        # via pads close together along a track leave a notch (met3.2)
        set xs [lsort -real -unique $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.9} {rect $layer $xa [expr {$ty - 0.165}] $xb [expr {$ty + 0.165}]}
        }
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect $layer $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    }
    set done {}
    dict for {key ys} $spans($leaf) {
        lassign $key net x
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
        rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        if {$net in $ports && $net ni $done} {
            box values [u [expr {$x - 0.15}]] [u [expr {$y1 - 0.3}]] [u [expr {$x + 0.15}]] [u $y1]
            label $net FreeSans 40 0 0 0 c m2
            port make
            lappend done $net
        }
    }
    save $leaf
}

# ---------------------------------------------------------------- devices
# A MOS is drawn once for each size by Magic's own generator (no ring, the
# row has one) and measured: strips are the source and drain metal1, pads
# the poly contacts above and below.

proc fet {kind w l nf} {
    global geom
    set name [string map {. p} "lavets_${kind}_w${w}_l${l}_nf$nf"]
    if {[info exists geom($name)]} {return $name}
    load $name
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 0]]
    sky130::sky130_fd_pr__${kind}_draw $params
    lassign [probe m1 -50 -0.01 50 0.01] xa - xb -
    set step [expr {($xb - $xa - 0.23) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$xa + 0.115 + $i * $step}]
    }
    lassign [probe m1 [expr {$xa + 0.1}] -50 [expr {$xa + 0.13}] 50] - sy0 - sy1
    set top [probe m1 [expr {$xa - 1}] [expr {$sy1 + 0.02}] [expr {$xb + 1}] [expr {$sy1 + 3}]]
    set bottom [probe m1 [expr {$xa - 1}] [expr {$sy0 - 3}] [expr {$xb + 1}] [expr {$sy0 - 0.02}]]
    set all [probe * -50 -50 50 50]
    set geom($name) [dict create strips $strips sy0 $sy0 sy1 $sy1 top $top bottom $bottom all $all l $l nf $nf]
    save $name
    return $name
}

# ---------------------------------------------------------------- rings
# A guard ring with metal1 over its whole length, tied to its net by a
# metal2 stub at each lower corner, so that it never hangs on one tie.

proc ring {left bottom right top params net} {
    box values [u [expr {($left + $right) / 2}]] [u [expr {($top + $bottom) / 2}]] \
               [u [expr {($left + $right) / 2}]] [u [expr {($top + $bottom) / 2}]]
    # contacts on the sides stop short of the corners (mcon.2)
    set height [expr {$top - $bottom - 0.17}]
    set cover [expr {100.0 * ($height - 1.0) / $height}]
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] \
        [dict merge $sky130::ruleset $params [list viagb 100 viagt 100 viagl $cover viagr $cover]]
    foreach x [list $left $right] {
        rect m1 [expr {$x - 0.115}] [expr {$bottom - 0.115}] [expr {$x + 0.115}] [expr {$top + 0.115}]
    }
    foreach y [list $bottom $top] {
        rect m1 [expr {$left - 0.115}] [expr {$y - 0.115}] [expr {$right + 0.115}] [expr {$y + 0.115}]
    }
    set ties {}
    foreach x [list $left $right] {
        via m1 m2 $x $bottom
        lappend ties [list $x $bottom $net]
    }
    return $ties
}

# ---------------------------------------------------------------- rows
# A row entry is {name kind w l nf drain gate source body}, w the total
# width as in the schematic. Gates go up to the channel above, drains,
# sources and the ring down, so that no gate track shares a channel with
# a quiet track. A flipped row takes its gates and ring down and every
# drain and source up, for switches whose channel terminals are all
# quiet. A change of device type in a row starts a second ring. Options:
# flip, order (of the upper channel's tracks, * for the rest), start (x of the
# first device), joins (nets of a flipped row joined between neighbours
# above the ring, with no track), outer (net of a p+ ring around a p
# row's n-well), extra (more nets for the lower channel, which the row
# then reaches on metal4) and reuse (a flipped row's upper channel is the
# row above's lower one).

proc uniq {items} {
    set kept {}
    foreach item $items {if {$item ni $kept} {lappend kept $item}}
    return $kept
}

proc row {devs {opts {}}} {
    global y xmax devgap ringgap leaf geom rowup rowdown xright typegap
    set flip [expr {[dict exists $opts flip] && [dict get $opts flip]}]
    set outer [expr {[dict exists $opts outer] ? [dict get $opts outer] : ""}]
    set cells [lmap dev $devs {fet {*}[lrange $dev 1 4]}]
    load $leaf

    set up {}
    set down {}
    foreach dev $devs {
        lassign $dev name kind w l nf d g s b
        if {$flip} {
            lappend up $d $s
            lappend down $g
            continue
        }
        lappend up $g
        lappend down $d $s
    }
    set joins [expr {[dict exists $opts joins] ? [dict get $opts joins] : {}}]
    set up [lmap net [pairs [uniq $up]] {expr {$net in $joins ? [continue] : $net}}]
    if {[dict exists $opts order]} {
        set order [dict get $opts order]
        set rest [lmap net $up {expr {$net in $order ? [continue] : $net}}]
        set at [lsearch -exact $order *]
        set order [lreplace $order $at $at {*}$rest]
        set up [lmap net $order {expr {$net in $up ? $net : [continue]}}]
    }
    if {[dict exists $opts reuse]} {
        set upy $rowdown
        foreach net $up {
            if {![dict exists $upy $net]} {error "$leaf: no track for $net in the channel above"}
        }
    } else {
        set upy [channel $up m3]
    }
    set rowup $upy

    # height of the row; a flipped row's devices are aligned at the top,
    # which keeps the stubs of its quiet nets short
    set margin [expr {$outer eq "" ? 0.0 : 1.3}]
    set rowtop [expr {$y - ($joins eq "" ? 0.4 : 0.8) - $ringgap - $margin}]
    set hi -1e9
    foreach cell $cells {
        lassign [dict get $geom($cell) all] - by0 - by1
        set hi [expr {max($hi, $by1, [lindex [dict get $geom($cell) top] 3] + 0.25)}]
    }
    set joiny [expr {$rowtop + $ringgap + 0.45}]
    set ycs {}
    set bottom 1e9
    foreach cell $cells {
        lassign [dict get $geom($cell) all] - by0 - by1
        set high [expr {max($by1, [lindex [dict get $geom($cell) top] 3] + 0.25)}]
        set yc [expr {$rowtop - ($flip ? $high : $hi)}]
        set low [expr {$flip ? min($by0, [lindex [dict get $geom($cell) bottom] 1] - 0.25) : $by0}]
        lappend ycs $yc
        set bottom [expr {min($bottom, $yc + $low - $ringgap)}]
    }

    # devices, centred between the spine fields unless told
    set x [expr {max($ringgap + 0.4 + $margin, ($xright - [rowwidth $devs] + $devgap) / 2)}]
    if {[dict exists $opts start]} {set x [dict get $opts start]}
    set groups {}
    set pending {}
    foreach dev $devs cell $cells yc $ycs {
        lassign $dev name kind w l nf d g s b

        # a change of type closes one ring and opens the next
        set type [string index $kind 0]
        if {$type ne [lindex $groups end 0]} {
            if {$groups ne ""} {
                lset groups end 2 [expr {$x - $devgap + $ringgap}]
                set x [expr {$x - $devgap + $typegap}]
            }
            lappend groups [list $type [expr {$x - $ringgap - 0.1}] {} $b]
        }
        set geo $geom($cell)
        lassign [dict get $geo all] bx0 - bx1 -
        set ox [expr {$x - $bx0}]
        place $cell $ox $yc
        set xs [lmap v [dict get $geo strips] {expr {$v + $ox}}]
        set sy0 [expr {[dict get $geo sy0] + $yc}]
        set sy1 [expr {[dict get $geo sy1] + $yc}]
        lassign [dict get $geo top] tx0 ty0 tx1 ty1
        lassign [dict get $geo bottom] px0 py0 px1 py1
        set x0 [lindex $xs 0]
        set xl [expr {$x0 - 0.5}]

        # gate: top pads, and bottom pads through a link on the left
        rect m1 [expr {$x0 - 0.16}] [expr {$ty0 + $yc}] [expr {$tx1 + $ox}] [expr {$ty1 + $yc}]
        if {$px0 ne ""} {
            rect m1 [expr {$x0 - 0.16}] [expr {$py0 + $yc}] [expr {$px1 + $ox}] [expr {$py1 + $yc}]
        }
        if {$nf > 1 && $l < 0.26 && $px0 ne ""} {
            rect m1 $xl [expr {$ty0 + $yc}] [expr {$tx1 + $ox}] [expr {$ty1 + $yc}]
            rect m1 $xl [expr {$py0 + $yc}] [expr {$px1 + $ox}] [expr {$py1 + $yc}]
            rect m1 $xl [expr {$py0 + $yc}] [expr {$x0 - 0.33}] [expr {$ty1 + $yc}]
        }
        if {$flip} {
            if {$px0 eq ""} {error "$name has no lower gate contact"}
            set gy [expr {$py0 + $yc - 0.05}]
            via m1 m2 $x0 $gy
            lappend pending [list $x0 $gy $g]
        } else {
            set gy [expr {$ty1 + $yc + 0.05}]
            via m1 m2 $x0 $gy
            stub $x0 $gy [dict get $upy $g] m3
        }

        # drain on odd strips, source on even ones; one finger takes both
        # in the middle, so that a strip of 0.42 um serves
        set yd [expr {$sy1 - 0.16}]
        set ys [expr {$sy0 + 0.16}]
        if {$nf == 1} {
            set yd [expr {($sy0 + $sy1) / 2}]
            set ys $yd
        }
        set dxs {}
        set sxs {}
        foreach sx $xs i [lsearch -all $xs *] {
            if {$i % 2} {lappend dxs $sx} else {lappend sxs $sx}
        }
        foreach sx $dxs {via m1 m2 $sx $yd}
        foreach sx $sxs {via m1 m2 $sx $ys}
        set dlast [lindex $dxs end]
        if {$d in $joins} {
            rect m2 [expr {[lindex $dxs 0] - 0.1}] $yd [expr {[lindex $dxs 0] + 0.1}] $joiny
            lappend joined($d) [lindex $dxs 0]
        } elseif {$flip} {
            stub [lindex $dxs 0] $yd [dict get $upy $d] m3
        } else {
            set dlast [expr {[lindex $xs end] + 0.55}]
            via m1 m2 $dlast $yd
            lappend pending [list $dlast $yd $d]
        }
        rect m2 [expr {[lindex $dxs 0] - 0.13}] [expr {$yd - 0.13}] [expr {$dlast + 0.13}] [expr {$yd + 0.13}]
        set sfirst $x0
        if {$flip} {
            # source up on metal2 left of the gate link, without metal1
            set sfirst [expr {$x0 - 0.55}]
            box1 m2 $sfirst $ys 0.13 0.18
            if {$s in $joins} {
                rect m2 [expr {$sfirst - 0.1}] $ys [expr {$sfirst + 0.1}] $joiny
                lappend joined($s) $sfirst
            } else {
                stub $sfirst $ys [dict get $upy $s] m3
            }
        } else {
            lappend pending [list $x0 $ys $s]
        }
        rect m2 [expr {$sfirst - 0.13}] [expr {$ys - 0.13}] [expr {[lindex $sxs end] + 0.13}] [expr {$ys + 0.13}]
        set x [expr {$ox + $bx1 + $devgap}]
    }

    # nets joined on metal2 between neighbouring devices
    foreach net [array names joined] {
        set xs $joined($net)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$joiny - 0.13}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$joiny + 0.13}]
    }

    # guard rings, metal1 over all of each, and an outer p+ ring if asked
    lset groups end 2 [expr {$x - $devgap + $ringgap}]
    set top [expr {$rowtop + $ringgap}]
    foreach group $groups {
        lassign $group type left right body
        if {$outer ne ""} {
            lappend pending {*}[ring [expr {$left - $margin}] [expr {$bottom - $margin}] \
                [expr {$right + $margin}] [expr {$top + $margin}] \
                {plus_diff_type psd plus_contact_type psc sub_type psub} $outer]
        }
        if {$type eq "p"} {
            set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
            rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
        } else {
            set params {plus_diff_type psd plus_contact_type psc sub_type psub}
        }
        lappend pending {*}[ring $left $bottom $right $top $params $body]
        if {$outer ne ""} {
            rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
        }
        set xmax [expr {max($xmax, $right + $margin + 0.6)}]
    }

    # lower channel: drains, sources and rings, or a flipped row's gates
    set y [expr {$bottom - $margin}]
    set extra [expr {[dict exists $opts extra] ? [dict get $opts extra] : {}}]
    set downy [channel [pairs [uniq [concat [lmap p $pending {lindex $p 2}] $extra]]] m3]
    set rowdown $downy
    set wire [expr {$extra eq "" ? "m2" : "m4"}]
    foreach p $pending {
        lassign $p px py net
        stub $px $py [dict get $downy $net] m3 $wire
    }
}

# drain and source nets of a row, for the channel that it shares
proc rownets {devs} {
    uniq [concat {*}[lmap dev $devs {list [lindex $dev 5] [lindex $dev 7]}]]
}

# Nets of a channel in order, each n net moved up beside its p net, so
# that both halves' stubs reach their tracks over the same length.
proc pairs {nets} {
    set kept {}
    foreach net $nets {
        if {[string match *_n $net] && "[string range $net 0 end-1]p" in $nets} continue
        lappend kept $net
        set other [string range $net 0 end-1]n
        if {[string match *_p $net] && $other in $nets} {lappend kept $other}
    }
    return $kept
}

# width of a row's devices side by side, from the first device's edge
proc rowwidth {devs} {
    global geom devgap typegap
    set width 0.0
    set type [string index [lindex $devs 0 1] 0]
    foreach dev $devs {
        lassign [dict get $geom([fet {*}[lrange $dev 1 4]]) all] bx0 - bx1 -
        set width [expr {$width + $bx1 - $bx0 + $devgap}]
        if {[string index [lindex $dev 1] 0] ne $type} {
            set width [expr {$width + $typegap - $devgap}]
            set type [string index [lindex $dev 1] 0]
        }
    }
    return $width
}
# ---------------------------------------------------------------- capacitor row
# One 5 x 5 um cap_mim_m3_1 unit, placed as a cell. In a row of units (the
# CMFB's) top plates are strapped up to metal4 tracks and bottom plates
# down to metal3 tracks. A dummy's top plate is shorted to its own bottom
# plate and both go to vss.

proc capunit {} {
    global geom
    set name lavets_cap_mim_5x5
    if {[info exists geom($name)]} {return $name}
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5 l 5}]
    set plate [probe mimcap -50 -50 50 50]
    set m3 [probe m3 -50 -50 50 50]
    lassign $plate cx0 cy0 cx1 cy1
    set top [probe m4 $cx0 $cy0 $cx1 $cy1]
    set strip [probe m4 [expr {$cx1 + 0.05}] -50 50 50]
    set geom($name) [dict create plate $plate m3 $m3 top $top strip $strip]
    save $name
    return $name
}

proc caprow {map legend {extra {}}} {
    global y xmax leaf geom reach xright
    set cell [capunit]
    load $leaf
    set geo $geom($cell)
    lassign [dict get $geo m3] mx0 my0 mx1 my1
    lassign [dict get $geo plate] cx0 cy0 cx1 cy1
    lassign [dict get $geo top] tx0 ty0 tx1 ty1
    lassign [dict get $geo strip] sx0 sy0 sx1 sy1
    set step [expr {ceil(($mx1 - $cx0 + 1.4) * 10) / 10.0}]
    set capx [expr {($cx0 + $cx1) / 2}]
    set bottoms {}

    foreach line $map {
        set units [split $line]
        set tops {}
        foreach unit $units {
            if {$unit ne "D"} {lappend tops [lindex [dict get $legend $unit] 0]}
        }
        bottomstraps $bottoms
        set topy [channel [uniq $tops] m4]
        set yc [expr {$y - 2.5 - $cy1}]
        set bottoms {}
        set left [expr {($xright - [llength $units] * $step) / 2}]
        foreach unit $units i [lsearch -all $units *] {
            set ox [expr {$left + $i * $step - $mx0}]
            place $cell $ox $yc
            set x [expr {$ox + $capx}]
            if {$unit eq "D"} {
                rect m4 [expr {$tx1 + $ox - 0.3}] [expr {$yc - 0.3}] [expr {$sx0 + $ox + 0.2}] [expr {$yc + 0.3}]
                set bnet vss
            } else {
                # metal4 off the plate, then metal3 past the other top tracks
                lassign [dict get $legend $unit] tnet bnet
                set ty [dict get $topy $tnet]
                set yv [expr {$yc + $cy1 + 1.7}]
                rect m4 [expr {$x - 0.25}] [expr {$yc + $ty1 - 0.3}] [expr {$x + 0.25}] $yv
                via m3 m4 $x $yv
                rect m3 [expr {$x - 0.2}] $yv [expr {$x + 0.2}] $ty
                via m3 m4 $x $ty
                dict lappend reach $ty $x
            }
            set bx [expr {$ox + ($sx0 + $sx1) / 2}]
            set yb [expr {$yc + $cy0 - 1.7}]
            rect m4 [expr {$bx - 0.2}] $yb [expr {$bx + 0.2}] [expr {$yc + $sy0 + 0.3}]
            lappend bottoms [list $bx $bnet $yb]
            set xmax [expr {max($xmax, $ox + $mx1 + 0.6)}]
        }
        set y $yb
    }
    bottomstraps $bottoms $extra
}

# metal4 off each bottom plate's side strip down to its track, which
# leaves metal2 to the switches below; the channel starts 1.34 um from
# the MIM (capm.11)
proc bottomstraps {bottoms {extra {}}} {
    global y rowdown reach
    if {$bottoms ne ""} {set y [expr {$y - 0.3}]}
    set boty [channel [uniq [concat [lmap b $bottoms {lindex $b 1}] $extra]] m3]
    set rowdown $boty
    foreach b $bottoms {
        lassign $b x net yb
        set ty [dict get $boty $net]
        rect m4 [expr {$x - 0.2}] $yb [expr {$x + 0.2}] $ty
        via m3 m4 $x $ty
        dict lappend reach $ty $x
    }
}

# ---------------------------------------------------------------- bias row
# The OTA's two bias resistors lie on their side, first terminal right and
# up, second left and down, and the enable inverter, one hd inverter with
# a tap cell, stands after them: input and output up, the rails to vdd
# above and vss below.

proc res {l} {
    global geom
    set name [string map {. p} "lavets_res_high_po_0p35_l$l"]
    if {[info exists geom($name)]} {return $name}
    load $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l guard 0]]
    set geom($name) [dict create top [probe m1 -5 0 5 50] bottom [probe m1 -5 -50 5 0] \
        all [probe * -50 -50 50 50]]
    save $name
    return $name
}

# entries {name l right left}
proc biasrow {entries a yname} {
    global y xmax leaf geom devgap
    set cells [lmap e $entries {res [lindex $e 1]}]
    load $leaf
    set upy [channel [uniq [concat [lmap e $entries {lindex $e 2}] $a $yname vdd]] m3]
    set oy [expr {$y - 4.0}]
    set yc [expr {$oy + 1.36}]

    # resistors
    set x 1.0
    set pending {}
    foreach e $entries cell $cells {
        lassign $e name l right left
        lassign [dict get $geom($cell) all] - by0 - by1
        lassign [dict get $geom($cell) top] - - - ty1
        lassign [dict get $geom($cell) bottom] - py0
        set ox [expr {$x - $by0}]
        place $cell $ox $yc 90
        via m1 m2 [expr {$ox + $ty1 - 0.2}] $yc
        stub [expr {$ox + $ty1 - 0.2}] $yc [dict get $upy $right] m3
        via m1 m2 [expr {$ox + $py0 + 0.2}] $yc
        lappend pending [list [expr {$ox + $py0 + 0.2}] $yc $left]
        set x [expr {$ox + $by1 + $devgap}]
    }

    # inverter
    set ox $x
    place sky130_fd_sc_hd__inv_1 $ox $oy
    place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$ox + 1.38}] $oy
    foreach {net px py} [list $a 0.445 1.19 $yname 0.905 1.45] {
        via li m2 [expr {$ox + $px}] [expr {$oy + $py}]
        stub [expr {$ox + $px}] [expr {$oy + $py}] [dict get $upy $net] m3
    }
    via m1 m2 [expr {$ox + 1.6}] [expr {$oy + 2.72}]
    stub [expr {$ox + 1.6}] [expr {$oy + 2.72}] [dict get $upy vdd] m3
    via m1 m2 [expr {$ox + 1.6}] $oy
    lappend pending [list [expr {$ox + 1.6}] $oy vss]
    set xmax [expr {max($xmax, $ox + 3.0)}]

    set y [expr {$oy - 0.6}]
    set downy [channel [uniq [lmap p $pending {lindex $p 2}]] m3]
    foreach p $pending {
        lassign $p px py net
        stub $px $py [dict get $downy $net] m3
    }
}

# ---------------------------------------------------------------- capacitor bank
# The sampler's units stand in columns, mirrored column by column, so that
# top plates face top plates across a wide gap and bottom-plate strips
# face strips across a narrow one. Each top plate is strapped on metal4 to
# a vertical line in the gap beside it, and every line runs down out of
# the bank. Each bottom plate takes a via at one of nine slots along its
# upper edge to a metal2 line under its column, one slot a net, and every
# such line runs up out of the bank. No bottom-plate wire is ever beside
# or under a top-plate wire. A line serves one run of units of one net in
# a column, and the runs nearest a column start lowest, so that no strap
# crosses another line.

set rowpitch 6.8

proc slotx {slot} {expr {-2.8 + 0.7 * $slot}}

# The via and its metal3 tab sit inside the unit cell: Magic counts metal3
# painted over a plate from the parent as unrelated to its MIM (capm.11).
proc bankunit {slot dummy} {
    global geom
    set name [expr {$dummy ? "lavets_cap_dummy_s$slot" : "lavets_cap_unit_s$slot"}]
    if {[info exists geom($name)]} {return $name}
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5 l 5}]
    set sx [slotx $slot]
    rect m3 [expr {$sx - 0.19}] 2.7 [expr {$sx + 0.19}] 2.93
    box1 via2 $sx 2.76 0.14 0.14
    box1 m2 $sx 2.76 0.14 0.19

    # dummy: plates shorted, via4 to the shield
    if {$dummy} {
        rect m4 1.3 -0.7 3.41 0.7
        box1 via4 2.4 0.0 0.59 0.59
        box1 m5 2.4 0.0 0.71 0.71
    }
    save $name
    set geom($name) {}
    return $name
}

proc bank {map legend} {
    global y xmax leaf reach spaced rowpitch banklines bankbox bankopen
    set grid [lmap line $map {split $line}]
    set nrows [llength $grid]
    set ncols [llength [lindex $grid 0]]
    set unit(D) {vss vss}
    dict for {key nets} $legend {set unit($key) $nets}

    # bottom-plate slots, vss first, then the column's nets; the right
    # half's columns take the slots of their mirror columns, p and n
    # exchanged, so the p and n lines meet the same neighbours
    set bottoms {}
    for {set j 0} {$j < $ncols} {incr j} {
        set slots($j) {vss}
        set mirror [expr {$ncols - 1 - $j}]
        for {set i 0} {$i < $nrows} {incr i} {
            set net [lindex $unit([lindex $grid $i $j]) 1]
            if {$net ni $bottoms} {lappend bottoms $net}
            if {$j < $mirror && $net ni $slots($j)} {lappend slots($j) $net}
        }
        if {$j > $mirror} {
            set slots($j) [lmap net $slots($mirror) {
                regsub {_N$} [regsub {_n$} [regsub {_p$} $net _N] _p] _n
            }]
            for {set i 0} {$i < $nrows} {incr i} {
                set net [lindex $unit([lindex $grid $i $j]) 1]
                if {$net ni $slots($j)} {lappend slots($j) $net}
            }
        }
    }

    # top-plate runs of the inner columns
    set runs {}
    for {set j 1} {$j < $ncols - 1} {incr j} {
        set last ""
        for {set i 1} {$i < $nrows - 1} {incr i} {
            set net [lindex $unit([lindex $grid $i $j]) 0]
            if {$net ne "vss" && $net eq $last} {
                lset runs end 2 $i
            } elseif {$net ne "vss"} {
                lappend runs [list $j $i $i $net]
            }
            set last $net
        }
    }

    # lines in each gap, and the gaps' widths
    for {set j 0} {$j < $ncols - 1} {incr j} {
        set gapwidth($j) 0.5
        if {$j % 2} continue
        set leftruns [lsort -integer -decreasing -index 1 [lsearch -all -inline -index 0 $runs $j]]
        set rightruns [lsort -integer -increasing -index 1 [lsearch -all -inline -index 0 $runs [expr {$j + 1}]]]
        set pos 0.2
        set prev ""
        foreach run [concat $leftruns $rightruns] {
            set net [lindex $run 3]
            if {$prev ne ""} {
                set space [expr {$net in $spaced || $prev in $spaced ? 3.0 : 0.4}]
                set pos [expr {$pos + 0.3 + $space}]
            }
            lappend lines($j) [list $pos {*}$run]
            set prev $net
        }
        set gapwidth($j) [expr {max(1.2, $pos + 0.2)}]
    }

    # bottom tracks above the bank
    for {set slot 0} {$slot < 9} {incr slot} {bankunit $slot 0}
    bankunit 0 1
    load $leaf
    set boty [channel $bottoms m3]
    set ytop [expr {$y - 1.35}]
    set x [expr {1.0 + 3.43}]
    for {set j 0} {$j < $ncols} {incr j} {
        set ox($j) $x
        if {$j < $ncols - 1} {set x [expr {$x + 6.86 + $gapwidth($j)}]}
    }
    for {set i 0} {$i < $nrows} {incr i} {
        set yc($i) [expr {$ytop - 2.7 - $i * $rowpitch}]
    }
    set ybottom [expr {$yc([expr {$nrows - 1}]) - 2.7}]

    # units and their bottom-plate lines
    for {set j 0} {$j < $ncols} {incr j} {
        set mirror [expr {$j % 2 == 0}]
        set sign [expr {$mirror ? -1 : 1}]
        set lowest [dict create]
        for {set i 0} {$i < $nrows} {incr i} {
            set key [lindex $grid $i $j]
            set net [lindex $unit($key) 1]
            set slot [lsearch $slots($j) $net]
            place [bankunit $slot [expr {$key eq "D"}]] $ox($j) $yc($i) [expr {$mirror ? "h" : ""}]
            dict set lowest $net $i
        }
        dict for {net i} $lowest {
            set lx [expr {$ox($j) + $sign * [slotx [lsearch $slots($j) $net]]}]
            set ty [dict get $boty $net]
            rect m2 [expr {$lx - 0.14}] [expr {$yc($i) + 2.76}] [expr {$lx + 0.14}] $ty
            via m2 m3 $lx $ty
            dict lappend reach $ty $lx
        }
    }

    # top-plate lines and the straps to them; the shield leaves the Cs0
    # units and lines open
    set banklines {}
    set bankopen {}
    foreach j [array names lines] {
        set edge [expr {$ox($j) + 3.43}]
        foreach line $lines($j) {
            lassign $line pos col row0 row1 net
            set lx [expr {$edge + $pos}]
            rect m4 [expr {$lx - 0.15}] [expr {$yc($row0) + 0.2}] [expr {$lx + 0.15}] $ybottom
            set plate [expr {$col == $j ? $ox($col) + 2.935 : $ox($col) - 2.935}]
            for {set i $row0} {$i <= $row1} {incr i} {
                rect m4 $plate [expr {$yc($i) - 0.2}] $lx [expr {$yc($i) + 0.2}]
            }
            lappend banklines [list $lx $net]
            if {$net in $spaced} {
                set far [expr {$col == $j ? $ox($col) - 2.4 : $ox($col) + 2.4}]
                lappend bankopen [list $far [expr {$yc($row0) - 3.1}] $lx [expr {$yc($row1) + 3.1}]]
                lappend bankopen [list [expr {$lx - 1.0}] [expr {$yc($row1)}] [expr {$lx + 1.0}] $ybottom]
            }
        }
    }

    set right [expr {$ox([expr {$ncols - 1}]) + 3.43}]
    set bankbox [list 1.0 $ybottom $right [expr {$ytop + 0.3}]]
    set xmax [expr {max($xmax, $right + 0.6)}]
    set y $ybottom
}

# top-plate lines down to their tracks in the channel under the bank
proc banktracks {} {
    global banklines bankbox rowup reach
    foreach line $banklines {
        lassign $line lx net
        set ty [dict get $rowup $net]
        rect m4 [expr {$lx - 0.15}] [lindex $bankbox 1] [expr {$lx + 0.15}] $ty
        via m3 m4 $lx $ty
        dict lappend reach $ty $lx
    }
}

# ---------------------------------------------------------------- sampler
# Each half holds Cs0 (S, s), the groups G1 (A, a), G2 (B, b) and G4
# (C, c) and eight fixed Ci units (I, i), 32 units in all in a 4 x 8 bank
# inside a ring of dummies. The groups are point-symmetric about the
# centre in the order of their weight, Cs0 at the centre and the fixed Ci
# outermost, and the p and n units of each group share one centroid.

set sampler_legend {
    I {sum_p out_p}          i {sum_n out_n}
    S {top_p bottom_p}       s {top_n bottom_n}
    A {top_g1_p bottom_g1_p} a {top_g1_n bottom_g1_n}
    B {top_g2_p bottom_g2_p} b {top_g2_n bottom_g2_n}
    C {top_g4_p bottom_g4_p} c {top_g4_n bottom_g4_n}
}
set sampler_map {
    "D D D D D D D D D D"
    "D I i I C c i I i D"
    "D I C B S a b c i D"
    "D i c b A s B C I D"
    "D i I i c C I i I D"
    "D D D D D D D D D D"
}

# One half's switches. A group of k units gets k times the unit's widths,
# so every unit sees the same RC. The Cs-role paths put the phase switch
# next to the signal and the role switch next to the plates.
proc sampler_half {half} {
    set s [string index $half 0]
    set top {}
    set nrow {}
    set prow {}

    # Cs0
    lappend top  [list MTopX$s  nfet_01v8 1 0.15 1 top_$s p1e vxcm vss]
    lappend top  [list MTopS$s  nfet_01v8 2 0.15 1 top_$s p2e sum_$s vss]
    lappend nrow [list MIn${s}N  nfet_01v8_lvt 2 0.15 1 bottom_$s p1 vin_$s vss]
    lappend nrow [list MOut${s}N nfet_01v8_lvt 2 0.15 1 bottom_$s p2 out_$s vss]
    lappend prow [list MIn${s}P  pfet_01v8_lvt 4 0.35 1 bottom_$s p1_b vin_$s vdd]
    lappend prow [list MOut${s}P pfet_01v8_lvt 4 0.35 1 bottom_$s p2_b out_$s vdd]

    # switchable groups
    foreach k {1 2 4} {
        set g g${k}_$s
        set wn [expr {2 * $k}]
        set wp [expr {4 * $k}]
        set nfp [expr {$wp > 15 ? 2 : 1}]
        lappend top  [list MTopXG$k$s  nfet_01v8 $k   0.15 1 top_$g role$k mid_top_$g vss]
        lappend top  [list MRoleXG$k$s nfet_01v8 $k   0.15 1 mid_top_$g p1e vxcm vss]
        lappend top  [list MTopSG$k$s  nfet_01v8 $wn  0.15 1 top_$g p2e sum_$s vss]
        lappend top  [list MRoleSG$k$s nfet_01v8 $wn  0.15 1 top_$g role${k}_b sum_$s vss]
        lappend nrow [list MInG$k${s}N     nfet_01v8_lvt $wn 0.15 1 mid_in_$g p1 vin_$s vss]
        lappend nrow [list MRoleInG$k${s}N nfet_01v8_lvt $wn 0.15 1 bottom_$g role$k mid_in_$g vss]
        lappend nrow [list MOutG$k${s}N    nfet_01v8_lvt $wn 0.15 1 bottom_$g p2 out_$s vss]
        lappend nrow [list MRoleOutG$k${s}N nfet_01v8_lvt $wn 0.15 1 bottom_$g role${k}_b out_$s vss]
        lappend prow [list MInG$k${s}P     pfet_01v8_lvt $wp 0.35 $nfp mid_in_$g p1_b vin_$s vdd]
        lappend prow [list MRoleInG$k${s}P pfet_01v8_lvt $wp 0.35 $nfp bottom_$g role${k}_b mid_in_$g vdd]
        lappend prow [list MOutG$k${s}P    pfet_01v8_lvt $wp 0.35 $nfp bottom_$g p2_b out_$s vdd]
        lappend prow [list MRoleOutG$k${s}P pfet_01v8_lvt $wp 0.35 $nfp bottom_$g role$k out_$s vdd]
    }

    # summing-node and output resets
    lappend top  [list MRstS$s nfet_01v8 1 0.15 1 sum_$s reset vxcm vss]

    # The n half is placed in the opposite order, so its top-plate
    # switches swap drain and source to mirror the p half's wiring.
    if {$s eq "n"} {
        set top [lmap dev $top {lreplace $dev 5 7 [lindex $dev 7] [lindex $dev 6] [lindex $dev 5]}]
    }
    lappend nrow [list MRstO${s}N nfet_01v8_lvt 2 0.15 1 out_$s reset vcm vss]
    lappend prow [list MRstO${s}P pfet_01v8_lvt 4 0.35 1 out_$s reset_b vcm vdd]
    return [list $top $nrow $prow]
}

# the p half from the outside in, the n half from the centre out
lassign [sampler_half p] top_p nrow_p prow_p
lassign [sampler_half n] top_n nrow_n prow_n
set sampler_top    [concat [lreverse $top_p] $top_n]
set sampler_nrow   [concat [lreverse $nrow_p] $nrow_n]
set sampler_prow   [concat [lreverse $prow_p] $prow_n]

# channel under the bank: the groups' top plates, the Cs0 top plates, and
# the summing nodes and vxcm next to the switches
set sampler_under {
    top_g1_p top_g1_n top_g2_p top_g2_n top_g4_p top_g4_n top_p top_n * sum_p sum_n vxcm
}

set sampler_ports {vdd vss vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
    p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b}

# The n-channel bottom-plate switches are flipped, so that they share one
# channel with the p-channel ones above them.
begin lavets_sampler
row $sampler_prow [list extra [rownets $sampler_nrow]]
row $sampler_nrow {flip 1 reuse 1}
bank $sampler_map $sampler_legend

# The top-plate switches sit under the bank with the Cs0 pair at its
# centre, so the Cs0 top plates run straight down to them.
set centre [expr {([lindex $bankbox 0] + [lindex $bankbox 2]) / 2}]
set start [expr {$centre - [rowwidth [lreverse $top_p]] + $devgap / 2}]
set shielding 0
set spaced {}
set y [expr {$y - 0.7}]
row $sampler_top [list flip 1 order $sampler_under start $start \
    joins {mid_top_g1_p mid_top_g1_n mid_top_g2_p mid_top_g2_n mid_top_g4_p mid_top_g4_n}]
set shielding 1
set spaced {top_p top_n}
banktracks

# Metal5 shield over the bank and the channel under it, tied to vss
# through every dummy. It leaves the Cs0 units and their lines open,
# because over them it would add about 6 fF to the Cs0 top plates.
lassign $bankbox bx0 by0 bx1 by1
set shieldy [expr {[tcl::mathfunc::min {*}[dict values $rowup]] - 0.6}]
rect m5 $bx0 $shieldy $bx1 $by1
foreach area $bankopen {
    lassign $area x0 y0 x1 y1
    clear m5 [expr {min($x0, $x1) - 1.0}] [expr {max($y0, $y1)}] [expr {max($x0, $x1) + 1.0}] \
        [expr {min($y0, $y1) > [lindex $bankbox 1] + 1 ? min($y0, $y1) : $shieldy}]
}

finish $sampler_ports
set height(lavets_sampler) $y

# The shield goes on over the right spine field, drawn in the core.
set fieldleft [expr {[lindex $bankbox 2] - 1.3}]
set fieldright [expr {$xright + $spinegap + ([llength $rightspines] - 1) * $spinepitch + 0.45}]
set shields [list [list lavets_sampler $fieldleft $y $fieldright [lindex $bankbox 3]]]
# ---------------------------------------------------------------- cmfb
# Sense and refresh capacitors in one row between dummies, then the
# refresh and preset switches, n and p side by side.

set cmfb_legend {
    P {cmfb out_p}  N {cmfb out_n}
    R {refresh_top_p refresh_bottom_p}  r {refresh_top_n refresh_bottom_n}
}
set cmfb_map {"D R r P N N P r R D"}

set cmfb_n {
    {MP2BotPN nfet_01v8_lvt 0.42 0.15 1 refresh_bottom_p p2    vcm   vss}
    {MP1BotPN nfet_01v8_lvt 0.42 0.15 1 refresh_bottom_p p1    out_p vss}
    {MRstBPN  nfet_01v8_lvt 0.42 0.15 1 refresh_bottom_p reset vcm   vss}
    {MP2TopPN nfet_01v8_lvt 0.42 0.15 1 refresh_top_p    p2    vbref vss}
    {MP1TopPN nfet_01v8_lvt 0.42 0.15 1 refresh_top_p    p1    cmfb  vss}
    {MRstTPN  nfet_01v8_lvt 0.42 0.15 1 refresh_top_p    reset vbref vss}
    {MRstCmN  nfet_01v8_lvt 1    0.15 1 cmfb             reset vbref vss}
    {MRstTNN  nfet_01v8_lvt 0.42 0.15 1 refresh_top_n    reset vbref vss}
    {MP1TopNN nfet_01v8_lvt 0.42 0.15 1 refresh_top_n    p1    cmfb  vss}
    {MP2TopNN nfet_01v8_lvt 0.42 0.15 1 refresh_top_n    p2    vbref vss}
    {MRstBNN  nfet_01v8_lvt 0.42 0.15 1 refresh_bottom_n reset vcm   vss}
    {MP1BotNN nfet_01v8_lvt 0.42 0.15 1 refresh_bottom_n p1    out_n vss}
    {MP2BotNN nfet_01v8_lvt 0.42 0.15 1 refresh_bottom_n p2    vcm   vss}
}
set cmfb_p {
    {MP2BotPP pfet_01v8_lvt 0.42 0.35 1 refresh_bottom_p p2_b    vcm   vdd}
    {MP1BotPP pfet_01v8_lvt 0.42 0.35 1 refresh_bottom_p p1_b    out_p vdd}
    {MRstBPP  pfet_01v8_lvt 0.42 0.35 1 refresh_bottom_p reset_b vcm   vdd}
    {MP2TopPP pfet_01v8_lvt 0.42 0.35 1 refresh_top_p    p2_b    vbref vdd}
    {MP1TopPP pfet_01v8_lvt 0.42 0.35 1 refresh_top_p    p1_b    cmfb  vdd}
    {MRstTPP  pfet_01v8_lvt 0.42 0.35 1 refresh_top_p    reset_b vbref vdd}
    {MRstCmP  pfet_01v8_lvt 1    0.35 1 cmfb             reset_b vbref vdd}
    {MRstTNP  pfet_01v8_lvt 0.42 0.35 1 refresh_top_n    reset_b vbref vdd}
    {MP1TopNP pfet_01v8_lvt 0.42 0.35 1 refresh_top_n    p1_b    cmfb  vdd}
    {MP2TopNP pfet_01v8_lvt 0.42 0.35 1 refresh_top_n    p2_b    vbref vdd}
    {MRstBNP  pfet_01v8_lvt 0.42 0.35 1 refresh_bottom_n reset_b vcm   vdd}
    {MP1BotNP pfet_01v8_lvt 0.42 0.35 1 refresh_bottom_n p1_b    out_n vdd}
    {MP2BotNP pfet_01v8_lvt 0.42 0.35 1 refresh_bottom_n p2_b    vcm   vdd}
}

set cmfb_ports {vdd vss out_p out_n cmfb vcm vbref reset reset_b p1 p1_b p2 p2_b}

# The switches are flipped into the channel of the capacitors' bottom
# plates, which then holds every node of theirs but the gates.
begin lavets_cmfb
set cmfb_switches [concat $cmfb_n $cmfb_p]
caprow $cmfb_map $cmfb_legend [rownets $cmfb_switches]
row $cmfb_switches {flip 1 reuse 1}
finish $cmfb_ports
set height(lavets_cmfb) $y

# ---------------------------------------------------------------- ota
# Every row is drawn one half, the shared devices, then the other half in
# mirror order, so that out_p and out_n meet the same neighbours. The input
# pair is split into four segments a side, interdigitated ABBA ABBA between
# two dummy segments in its own n-well ring on vdd, with a p+ ring on vss
# around the well. The folded cascode's current sources stand in the row
# above it, which keeps the pair's well a row away from the sampler's
# clocked switches, and its sinks in the row below, each pair in two
# ABBA blocks either side of the shared devices. The lower row is flipped
# into the pair's channel.

set ota_pair [list {MDummyL pfet_01v8_lvt 20 0.8 1 vdd vdd vdd vdd}]
foreach side {P N N P P N N P} {
    set half [string tolower $side]
    lappend ota_pair [list MIn$side pfet_01v8_lvt 60 0.8 3 fold_$half sum_$half tail vdd]
}
lappend ota_pair {MDummyR pfet_01v8_lvt 20 0.8 1 vdd vdd vdd vdd}

# common-centroid block of two devices, segments ABBA
proc abba {a b} {list $a $b $b $a}

set ota_p_half {
    {MDiodeP pfet_01v8_lvt  2 0.35 1 cmg       reset_b branch_P  vdd}
    {MCutP   pfet_01v8_lvt  8 0.35 1 out_P     reset   branch_P  vdd}
    {MCasP   pfet_01v8     16 0.5  2 branch_P  iref_p  ota_top_P vdd}
}
set ota_p_shared {
    {MOffP    pfet_01v8      1 0.15 1 bias_p    enable  vdd       vdd}
    {MOffPC   pfet_01v8      1 0.15 1 iref_p    enable  vdd       vdd}
    {MRefP    pfet_01v8      8 1    1 ref_p     bias_p  vdd       vdd}
    {MRefPC   pfet_01v8      4 0.5  1 bias_p    iref_p  ref_p     vdd}
    {MTail    pfet_01v8     48 1    6 tail      bias_p  vdd       vdd}
    {MGateP   pfet_01v8_lvt  2 0.35 1 cmg       reset   cmfb      vdd}
}
set ota_sources [abba {MTopP pfet_01v8 8 1 1 ota_top_p bias_p vdd vdd} \
                      {MTopN pfet_01v8 8 1 1 ota_top_n bias_p vdd vdd}]

set ota_n_half {
    {MDiodeN nfet_01v8_lvt  2 0.2  1 cmg       reset    branch_P vss}
    {MCutN   nfet_01v8_lvt  4 0.15 1 out_P     reset_b  branch_P vss}
    {MCasN   nfet_01v8     16 1    2 branch_P  iref_n   fold_P   vss}
}
set ota_n_shared {
    {MRefNC   nfet_01v8      4 1    1 bias_n    iref_n   ref_n    vss}
    {MRefN    nfet_01v8      6 3    1 ref_n     bias_n   vss      vss}
    {MOffN    nfet_01v8      1 0.15 1 bias_n    enable_b vss      vss}
    {MOffNC   nfet_01v8      1 0.15 1 iref_n    enable_b vss      vss}
    {MOffCm   nfet_01v8      1 0.15 1 cmg       enable_b vss      vss}
    {MGateN   nfet_01v8_lvt  2 0.15 1 cmg       reset_b  cmfb     vss}
}
set ota_sinks [abba {MSinkP nfet_01v8 10.5 3 1 fold_p cmg vss vss} \
                    {MSinkN nfet_01v8 10.5 3 1 fold_n cmg vss vss}]

# one half's devices for side p or n, P in the nets standing for the side
proc ota_side {devs side} {
    lmap dev $devs {string map [list P $side] $dev}
}

set ota_p [concat [ota_side $ota_p_half p] $ota_sources $ota_p_shared \
    $ota_sources [lreverse [ota_side $ota_p_half n]]]
set ota_n [concat [ota_side $ota_n_half p] $ota_sinks $ota_n_shared \
    $ota_sinks [lreverse [ota_side $ota_n_half n]]]

set ota_r {
    {XRBiasP 33 iref_p bias_p}
    {XRBiasN 31 bias_n iref_n}
}

set ota_ports {vdd vss sum_p sum_n out_p out_n cmfb iref_p iref_n enable reset reset_b}

begin lavets_ota
row $ota_p
row $ota_pair [list outer vss extra [rownets $ota_n]]

# shield over the pair's channel of summing-node tracks and down the
# right spine field to it
set sumys [dict values $rowup]
set sumxs [concat {*}[lmap ty $sumys {dict get $reach $ty}]]
set sumbottom [expr {[tcl::mathfunc::min {*}$sumys] - 0.6}]
lappend shields [list lavets_ota $fieldleft $sumbottom $fieldright 0.7] \
    [list lavets_ota [expr {[tcl::mathfunc::min {*}$sumxs] - 1.0}] $sumbottom $fieldright \
        [expr {[tcl::mathfunc::max {*}$sumys] + 0.6}]]
row $ota_n {flip 1 reuse 1}
biasrow $ota_r enable enable_b
finish $ota_ports
set height(lavets_ota) $y

# ---------------------------------------------------------------- core
# The leaves are stacked with their spines on the same x, so each net of
# the core is one metal2 line through them, labelled in the top cell.

set core_ports {vdd vss vin_p vin_n out_p out_n vcm vxcm vbref iref_p iref_n enable
    reset reset_b p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b}
set core_nets [concat $core_ports sum_p sum_n cmfb]

# The core is written out as text: its leaves, one metal2 line a net, the
# shield's metal5 beside the bank and the port labels. Built in this session, a label in a new top cell can
# land in the last leaf, because the box stays behind there.
set offset 0.0
set joins [dict create]
set uses {}
set plates {}
foreach leaf {lavets_sampler lavets_ota lavets_cmfb} {
    lappend uses "use $leaf  ${leaf}_0" "timestamp 0" "transform 1 0 0 0 1 [u $offset]" "box 0 0 1 1"
    dict for {key ys} $spans($leaf) {
        if {[lindex $key 0] ni $core_nets} continue
        foreach v $ys {dict lappend joins $key [expr {$v + $offset}]}
    }
    foreach shield [lsearch -all -inline -index 0 $shields $leaf] {
        lassign $shield - x0 y0 x1 y1
        lappend plates "rect [u $x0] [u [expr {$y0 + $offset}]] [u $x1] [u [expr {$y1 + $offset}]]"
    }
    set offset [expr {$offset + $height($leaf) - 0.7}]
}

set rects {}
set labels {}
dict for {key ys} $joins {
    lassign $key net x
    set x0 [u [expr {$x - 0.15}]]
    set x1 [u [expr {$x + 0.15}]]
    set y0 [u [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]]
    set y1 [u [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]]
    lappend rects "rect $x0 $y0 $x1 $y1"
    set index [expr {[lsearch $core_ports $net] + 1}]
    if {$index > 0 && ![dict exists $labels $net]} {
        dict set labels $net [list "flabel metal2 $x0 [expr {$y1 - 60}] $x1 $y1 0 FreeSans 320 0 0 0 $net" \
            "port $index nsew signal bidirectional"]
    }
}

set fd [open lavets_core.mag w]
puts $fd [join [list magic "tech sky130A" "magscale 1 2" "timestamp 0" "<< metal2 >>" {*}$rects \
    "<< metal5 >>" {*}$plates "<< labels >>"] \n]
dict for {net lines} $labels {puts $fd [join $lines \n]}
puts $fd [join $uses \n]
puts $fd "<< end >>"
close $fd

load lavets_core
gds write lavets_core.gds
quit -noprompt
