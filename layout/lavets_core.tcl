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
# Coordinates are in um. Devices sit in rows inside one guard ring a row.
# Every terminal is carried by a metal2 stub to a metal3 track in the
# channel above or below its row, and each track runs sideways to the
# metal2 spine of its net. The summing nodes, top plates, the CMFB node
# and the sinks' gate node (cmg) have their spines on the right, between
# vss spines, and every other net on the left, so no switched track ever
# crosses them. Each of their tracks also runs between two vss tracks.
# cmg must stay there: 7 fF from the reset_b track into it stepped the
# output common mode by about 18 mV when reset was released.

set pitch    0.8
set spinegap 1.5
set devgap   1.6
set ringgap  0.6
set xright   84.0

set leftspines {
    vdd vss vin_p vin_n out_p out_n vcm vxcm vbref iref_p iref_n enable
    reset reset_b p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg
    hold hold_b bottom_p bottom_n bottom_group_p bottom_group_n
    refresh_bottom_p refresh_bottom_n tail bias_p bias_n ref_p ref_n
    enable_b fold_p fold_n ota_top_p ota_top_n branch_p branch_n vss
}
set rightspines {
    vss sum_p vss sum_n vss gap top_p gap vss gap top_n gap vss top_group_p top_group_n vss
    cmfb vss cmg vss refresh_top_p refresh_top_n vss
}
set quiet {sum_p sum_n top_p top_n top_group_p top_group_n cmfb cmg
           refresh_top_p refresh_top_n}

# The Cs0 top plates keep an empty track (gap) between them and their vss
# shields. Their load to vss is switched from vxcm to the summing node
# every period, so it adds to Cs in the OTA offset's path at the 1/16 speed.
set spaced {top_p top_n}

# ---------------------------------------------------------------- drawing

proc u {v} {expr {round($v * 200.0)}}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
               [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    box1 $layer $x $y $half $half
}

proc box1 {layer x y halfx halfy} {
    rect $layer [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# via stack centred on (x, y)
proc via {from to x y} {
    set stack {li m1 m2 m3 m4}
    for {set i [lsearch $stack $from]} {$i < [lsearch $stack $to]} {incr i} {
        switch [lindex $stack $i] {
            li { square li $x $y 0.085; square mcon $x $y 0.085; square m1 $x $y 0.145 }
            m1 { box1 m1 $x $y 0.13 0.16; square via1 $x $y 0.13; box1 m2 $x $y 0.13 0.18 }
            m2 { square m2 $x $y 0.19;  square via2 $x $y 0.14;  square m3 $x $y 0.25 }
            m3 { square m3 $x $y 0.25;  square via3 $x $y 0.16;  square m4 $x $y 0.21 }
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

proc place {cell x y} {
    getcell $cell child 0 0 parent [u $x] [u $y]
    select clear
}

# ---------------------------------------------------------------- spines

proc spinex {net side} {
    global leftspines rightspines pitch spinegap xright
    set xs {}
    if {$side eq "left"} {
        set n [llength $leftspines]
        foreach i [lsearch -all $leftspines $net] {
            lappend xs [expr {-$spinegap - ($n - $i) * $pitch}]
        }
    } else {
        foreach i [lsearch -all $rightspines $net] {
            lappend xs [expr {$xright + $spinegap + $i * $pitch}]
        }
    }
    return $xs
}

proc side {net} {
    global quiet
    expr {$net in $quiet ? "right" : "left"}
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

proc track {net layer {sides ""}} {
    global tracks y pitch
    if {$sides eq ""} {set sides [side $net]}
    set y [expr {$y - $pitch}]
    lappend tracks [list $net $layer $y $sides]
    return $y
}

# tracks for a list of nets; quiet nets get a vss track on either side
proc channel {nets layer} {
    global quiet spaced tracks y pitch
    set ys [dict create]
    foreach net $nets {
        set last [expr {[lindex $tracks end 1] eq $layer ? [lindex $tracks end 0] : ""}]
        if {$net in $quiet} {
            if {$last ne "vss"} {track vss $layer both}
            if {$net in $spaced} {set y [expr {$y - $pitch}]}
            dict set ys $net [track $net $layer]
            if {$net in $spaced} {set y [expr {$y - $pitch}]}
            track vss $layer both
        } elseif {$net eq "vss" && $last eq "vss"} {
            dict set ys $net [lindex $tracks end 2]
        } else {
            dict set ys $net [track $net $layer]
        }
    }
    return $ys
}

# metal2 from a terminal at (x, y0) up or down to a track at y1
proc stub {x y0 y1 layer} {
    global reach
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    via m2 $layer $x $y1
    dict lappend reach $y1 $x
}

proc finish {ports} {
    global tracks reach xmax leaf spans xright
    if {$xmax > $xright} {error "$leaf reaches x = $xmax, past the right spines"}
    set spans($leaf) [dict create]
    foreach t $tracks {
        lassign $t net layer ty sides
        set xs [expr {[dict exists $reach $ty] ? [dict get $reach $ty] : {}}]
        if {$sides eq "both"} {lappend xs 0.0 $xmax}
        set taps {}
        if {$sides ne "right"} {lappend taps {*}[spinex $net left]}
        if {$sides ne "left"}  {lappend taps {*}[spinex $net right]}
        if {$taps eq ""} {error "$leaf: net $net has no spine"}
        foreach x $taps {
            via m2 $layer $x $ty
            dict lappend spans($leaf) "$net $x" $ty
        }
        lappend xs {*}$taps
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

# ---------------------------------------------------------------- rows
# A row entry is {name kind w l nf drain gate source body ?drainside?},
# w the total width as in the schematic. Gates and drains go up to the
# channel above, sources and the ring down, and so does a drain on a quiet
# net, so that quiet tracks never share a channel with gate tracks.

proc uniq {items} {
    set kept {}
    foreach item $items {if {$item ni $kept} {lappend kept $item}}
    return $kept
}

proc row {devs} {
    global y xmax devgap ringgap leaf geom quiet
    set cells [lmap dev $devs {fet {*}[lrange $dev 1 4]}]
    load $leaf

    set up {}
    set down {}
    foreach dev $devs {
        lassign $dev name kind w l nf d g s b dside
        lappend up $g
        if {$dside eq "down" || $d in $quiet} {lappend down $d} else {lappend up $d}
        lappend down $s
    }
    set body [lindex $devs 0 8]
    set upy [channel [uniq $up] m3]

    # height of the row
    set hi -1e9
    set lo 1e9
    foreach cell $cells {
        lassign [dict get $geom($cell) all] - by0 - by1
        set top [dict get $geom($cell) top]
        set hi [expr {max($hi, $by1, [lindex $top 3] + 0.25)}]
        set lo [expr {min($lo, $by0)}]
    }
    set yc [expr {$y - 0.8 - $ringgap - $hi}]

    # devices, gates and drains up
    set x [expr {$ringgap + 0.4}]
    set pending {}
    foreach dev $devs cell $cells {
        lassign $dev name kind w l nf d g s b dside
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
        set gy [expr {$ty1 + $yc + 0.05}]
        via m1 m2 $x0 $gy
        stub $x0 $gy [dict get $upy $g] m3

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
        if {$d in [dict keys $upy]} {
            stub [lindex $dxs 0] $yd [dict get $upy $d] m3
        } else {
            set dlast [expr {[lindex $xs end] + 0.55}]
            via m1 m2 $dlast $yd
            lappend pending [list $dlast $yd $d]
        }
        rect m2 [expr {[lindex $dxs 0] - 0.13}] [expr {$yd - 0.13}] [expr {$dlast + 0.13}] [expr {$yd + 0.13}]
        rect m2 [expr {$x0 - 0.13}] [expr {$ys - 0.13}] [expr {[lindex $sxs end] + 0.13}] [expr {$ys + 0.13}]
        lappend pending [list $x0 $ys $s]
        set x [expr {$ox + $bx1 + $devgap}]
    }

    # guard ring, tied to the body net at its lower left corner
    set left 0.3
    set right [expr {$x - $devgap + $ringgap}]
    set top [expr {$yc + $hi + $ringgap}]
    set bottom [expr {$yc + $lo - $ringgap}]
    set kind [lindex $devs 0 1]
    if {[string match p* $kind]} {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
    } else {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box values [u [expr {($left + $right) / 2}]] [u [expr {($top + $bottom) / 2}]] \
               [u [expr {($left + $right) / 2}]] [u [expr {($top + $bottom) / 2}]]
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] \
        [dict merge $sky130::ruleset $params]
    via li m2 $left $bottom
    lappend pending [list $left $bottom $body]
    set xmax [expr {max($xmax, $right + 0.6)}]

    # sources, quiet drains and the ring down
    set y [expr {$bottom - 0.4}]
    set downy [channel [uniq [lmap p $pending {lindex $p 2}]] m3]
    foreach p $pending {
        lassign $p px py net
        stub $px $py [dict get $downy $net] m3
    }
}

# ---------------------------------------------------------------- capacitors
# One 5 x 5 um cap_mim_m3_1 unit, placed as a cell. Top plates are strapped
# up to metal4 tracks and bottom plates down to metal3 tracks, so a channel
# holds the bottom tracks of the row above it, then the top tracks of the
# row below it. A dummy's top plate is shorted to its own bottom plate and
# both go to vss.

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

proc array {map legend} {
    global y xmax leaf geom reach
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
        foreach unit $units i [lsearch -all $units *] {
            set ox [expr {0.6 + $i * $step - $mx0}]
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
    bottomstraps $bottoms
}

# metal4 off each bottom plate's side strip, then metal2 past the other
# bottom tracks; the turn is kept 1.34 um from the MIM (capm.11)
proc bottomstraps {bottoms} {
    set boty [channel [uniq [lmap b $bottoms {lindex $b 1}]] m3]
    foreach b $bottoms {
        lassign $b x net yb
        via m2 m4 $x $yb
        stub $x $yb [dict get $boty $net] m3
    }
}

# ---------------------------------------------------------------- resistors
# Poly resistors stand upright, first terminal up and second down.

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

# entries {name l upper lower}
proc resrow {entries} {
    global y xmax leaf geom devgap
    set cells [lmap e $entries {res [lindex $e 1]}]
    load $leaf
    set upy [channel [uniq [lmap e $entries {lindex $e 2}]] m3]
    set x 1.0
    set pending {}
    foreach e $entries cell $cells {
        lassign $e name l a b
        lassign [dict get $geom($cell) all] bx0 by0 bx1 by1
        lassign [dict get $geom($cell) top] - - - ty1
        lassign [dict get $geom($cell) bottom] - py0
        set ox [expr {$x - $bx0}]
        set yc [expr {$y - 1.0 - $by1}]
        place $cell $ox $yc
        via m1 m2 $ox [expr {$yc + $ty1 - 0.2}]
        stub $ox [expr {$yc + $ty1 - 0.2}] [dict get $upy $a] m3
        via m1 m2 $ox [expr {$yc + $py0 + 0.2}]
        lappend pending [list $ox [expr {$yc + $py0 + 0.2}] $b]
        set x [expr {$ox + $bx1 + $devgap}]
        set bottom [expr {$yc + $by0}]
    }
    set xmax [expr {max($xmax, $x)}]
    set y [expr {$bottom - 0.4}]
    set downy [channel [uniq [lmap p $pending {lindex $p 2}]] m3]
    foreach p $pending {
        lassign $p px py net
        stub $px $py [dict get $downy $net] m3
    }
}

# ---------------------------------------------------------------- logic
# One hd inverter with a tap cell beside it: input and output up, the
# rails to vdd above and vss below.

proc inverter {a yname} {
    global y xmax
    set upy [channel [list $a $yname vdd] m3]
    set ox 1.0
    set oy [expr {$y - 4.0}]
    place sky130_fd_sc_hd__inv_1 $ox $oy
    place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$ox + 1.38}] $oy
    foreach {net px py} [list $a 0.445 1.19 $yname 0.905 1.45] {
        via li m2 [expr {$ox + $px}] [expr {$oy + $py}]
        stub [expr {$ox + $px}] [expr {$oy + $py}] [dict get $upy $net] m3
    }
    via m1 m2 [expr {$ox + 1.6}] [expr {$oy + 2.72}]
    stub [expr {$ox + 1.6}] [expr {$oy + 2.72}] [dict get $upy vdd] m3
    via m1 m2 [expr {$ox + 1.6}] $oy
    set y [expr {$oy - 0.6}]
    set downy [channel vss m3]
    stub [expr {$ox + 1.6}] $oy [dict get $downy vss] m3
    set xmax [expr {max($xmax, $ox + 3.0)}]
}

# ---------------------------------------------------------------- sampler
# Both halves' 15 Ci, Cs0 and the four switchable Cs units in one common
# centroid, inside a ring of dummies. Ci's top plate is the summing node.

set sampler_legend {
    I {sum_p out_p}  i {sum_n out_n}
    S {top_p bottom_p}  s {top_n bottom_n}
    G {top_group_p bottom_group_p}  g {top_group_n bottom_group_n}
}
set sampler_map {
    "D D D D D D D D D D"
    "D I i I i I i I i D"
    "D i G I g G i g I D"
    "D I i i S s I I i D"
    "D I g i G g I G i D"
    "D i I i I i I i I D"
    "D D D D D D D D D D"
}

# top-plate switches and summing-node reset
set sampler_top {
    {MTopXP  nfet_01v8 1 0.15 1 top_p       p1e   vxcm  vss}
    {MTopSP  nfet_01v8 2 0.15 1 top_p       p2e   sum_p vss}
    {MTopGXP nfet_01v8 4 0.15 1 top_group_p p1eg  vxcm  vss}
    {MTopGSP nfet_01v8 8 0.15 2 top_group_p p2eg  sum_p vss}
    {MHoldTP nfet_01v8 1 0.15 1 top_group_p hold  vxcm  vss}
    {MRstSP  nfet_01v8 1 0.15 1 sum_p       reset vxcm  vss}
    {MRstSN  nfet_01v8 1 0.15 1 sum_n       reset vxcm  vss}
    {MHoldTN nfet_01v8 1 0.15 1 top_group_n hold  vxcm  vss}
    {MTopGSN nfet_01v8 8 0.15 2 top_group_n p2eg  sum_n vss}
    {MTopGXN nfet_01v8 4 0.15 1 top_group_n p1eg  vxcm  vss}
    {MTopSN  nfet_01v8 2 0.15 1 top_n       p2e   sum_n vss}
    {MTopXN  nfet_01v8 1 0.15 1 top_n       p1e   vxcm  vss}
}

# bottom-plate switches and output reset, n side
set sampler_bottom_n {
    {MInPN    nfet_01v8_lvt 2 0.15 1 bottom_p       p1    vin_p vss}
    {MOutPN   nfet_01v8_lvt 2 0.15 1 bottom_p       p2    out_p vss}
    {MInGPN   nfet_01v8_lvt 8 0.15 2 bottom_group_p p1g   vin_p vss}
    {MOutGPN  nfet_01v8_lvt 8 0.15 2 bottom_group_p p2g   out_p vss}
    {MHoldBPN nfet_01v8_lvt 1 0.15 1 bottom_group_p hold  vcm   vss}
    {MRstOPN  nfet_01v8_lvt 2 0.15 1 out_p          reset vcm   vss}
    {MRstONN  nfet_01v8_lvt 2 0.15 1 out_n          reset vcm   vss}
    {MHoldBNN nfet_01v8_lvt 1 0.15 1 bottom_group_n hold  vcm   vss}
    {MOutGNN  nfet_01v8_lvt 8 0.15 2 bottom_group_n p2g   out_n vss}
    {MInGNN   nfet_01v8_lvt 8 0.15 2 bottom_group_n p1g   vin_n vss}
    {MOutNN   nfet_01v8_lvt 2 0.15 1 bottom_n       p2    out_n vss}
    {MInNN    nfet_01v8_lvt 2 0.15 1 bottom_n       p1    vin_n vss}
}

# bottom-plate switches and output reset, p side
set sampler_bottom_p {
    {MInPP    pfet_01v8_lvt  4 0.35 1 bottom_p       p1_b    vin_p vdd}
    {MOutPP   pfet_01v8_lvt  4 0.35 1 bottom_p       p2_b    out_p vdd}
    {MInGPP   pfet_01v8_lvt 16 0.35 2 bottom_group_p p1g_b   vin_p vdd}
    {MOutGPP  pfet_01v8_lvt 16 0.35 2 bottom_group_p p2g_b   out_p vdd}
    {MHoldBPP pfet_01v8_lvt  2 0.35 1 bottom_group_p hold_b  vcm   vdd}
    {MRstOPP  pfet_01v8_lvt  4 0.35 1 out_p          reset_b vcm   vdd}
    {MRstONP  pfet_01v8_lvt  4 0.35 1 out_n          reset_b vcm   vdd}
    {MHoldBNP pfet_01v8_lvt  2 0.35 1 bottom_group_n hold_b  vcm   vdd}
    {MOutGNP  pfet_01v8_lvt 16 0.35 2 bottom_group_n p2g_b   out_n vdd}
    {MInGNP   pfet_01v8_lvt 16 0.35 2 bottom_group_n p1g_b   vin_n vdd}
    {MOutNP   pfet_01v8_lvt  4 0.35 1 bottom_n       p2_b    out_n vdd}
    {MInNP    pfet_01v8_lvt  4 0.35 1 bottom_n       p1_b    vin_n vdd}
}

set sampler_ports {vdd vss vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
    p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b}

begin lavets_sampler
array $sampler_map $sampler_legend
row $sampler_top
row $sampler_bottom_n
row $sampler_bottom_p
finish $sampler_ports
set height(lavets_sampler) $y

# ---------------------------------------------------------------- cmfb
# Sense and refresh capacitors in one row between dummies, then the
# refresh and preset switches.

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

begin lavets_cmfb
array $cmfb_map $cmfb_legend
row $cmfb_n
row $cmfb_p
finish $cmfb_ports
set height(lavets_cmfb) $y

# ---------------------------------------------------------------- ota
# The input pair is split into four segments a side, interdigitated
# ABBA ABBA in its own n-well ring tied to vdd. The folded cascode,
# its bias branch, the reset cut and the enable gating follow in one row
# a type.

set ota_pair {}
foreach side {P N N P P N N P} {
    set half [string tolower $side]
    lappend ota_pair [list MIn$side pfet_01v8_lvt 60 0.8 3 fold_$half sum_$half tail vdd down]
}

set ota_p {
    {MOffP    pfet_01v8      1 0.15 1 bias_p    enable  vdd       vdd}
    {MOffPC   pfet_01v8      1 0.15 1 iref_p    enable  vdd       vdd}
    {MRefP    pfet_01v8      8 1    1 ref_p     bias_p  vdd       vdd}
    {MRefPC   pfet_01v8      4 0.5  1 bias_p    iref_p  ref_p     vdd}
    {MTail    pfet_01v8     48 1    2 tail      bias_p  vdd       vdd}
    {MTopP    pfet_01v8     32 1    2 ota_top_p bias_p  vdd       vdd}
    {MTopN    pfet_01v8     32 1    2 ota_top_n bias_p  vdd       vdd}
    {MCasPP   pfet_01v8     16 0.5  2 branch_p  iref_p  ota_top_p vdd}
    {MCasPN   pfet_01v8     16 0.5  2 branch_n  iref_p  ota_top_n vdd}
    {MCutPP   pfet_01v8_lvt  8 0.35 1 out_p     reset   branch_p  vdd}
    {MCutNP   pfet_01v8_lvt  8 0.35 1 out_n     reset   branch_n  vdd}
    {MDiodePP pfet_01v8_lvt  2 0.35 1 cmg       reset_b branch_p  vdd}
    {MDiodeNP pfet_01v8_lvt  2 0.35 1 cmg       reset_b branch_n  vdd}
    {MGateP   pfet_01v8_lvt  2 0.35 1 cmg       reset   cmfb      vdd}
}

set ota_n {
    {MSinkP   nfet_01v8     42 3    3 fold_p    cmg      vss      vss}
    {MSinkN   nfet_01v8     42 3    3 fold_n    cmg      vss      vss}
    {MCasNP   nfet_01v8     16 1    2 branch_p  iref_n   fold_p   vss}
    {MCasNN   nfet_01v8     16 1    2 branch_n  iref_n   fold_n   vss}
    {MRefNC   nfet_01v8      4 1    1 bias_n    iref_n   ref_n    vss}
    {MRefN    nfet_01v8      6 3    1 ref_n     bias_n   vss      vss}
    {MOffN    nfet_01v8      1 0.15 1 bias_n    enable_b vss      vss}
    {MOffNC   nfet_01v8      1 0.15 1 iref_n    enable_b vss      vss}
    {MOffCm   nfet_01v8      1 0.15 1 cmg       enable_b vss      vss}
    {MCutPN   nfet_01v8_lvt  4 0.15 1 out_p     reset_b  branch_p vss}
    {MCutNN   nfet_01v8_lvt  4 0.15 1 out_n     reset_b  branch_n vss}
    {MDiodePN nfet_01v8_lvt  2 0.2  1 cmg       reset    branch_p vss}
    {MDiodeNN nfet_01v8_lvt  2 0.2  1 cmg       reset    branch_n vss}
    {MGateN   nfet_01v8_lvt  2 0.15 1 cmg       reset_b  cmfb     vss}
}

set ota_r {
    {XRBiasP 33 iref_p bias_p}
    {XRBiasN 31 bias_n iref_n}
}

set ota_ports {vdd vss sum_p sum_n out_p out_n cmfb iref_p iref_n enable reset reset_b}

begin lavets_ota
row $ota_pair
row $ota_p
row $ota_n
resrow $ota_r
inverter enable enable_b
finish $ota_ports
set height(lavets_ota) $y

# ---------------------------------------------------------------- core
# The leaves are stacked with their spines on the same x, so each net of
# the core is one metal2 line through them, labelled in the top cell.

set core_ports {vdd vss vin_p vin_n out_p out_n vcm vxcm vbref iref_p iref_n enable
    reset reset_b p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b}
set core_nets [concat $core_ports sum_p sum_n cmfb]

# The core is written out as text: its leaves, one metal2 line a net and
# the port labels. Built in this session, a label in a new top cell can
# land in the last leaf, because the box stays behind there.
set offset 0.0
set joins [dict create]
set uses {}
foreach leaf {lavets_sampler lavets_ota lavets_cmfb} {
    lappend uses "use $leaf  ${leaf}_0" "timestamp 0" "transform 1 0 0 0 1 [u $offset]" "box 0 0 1 1"
    dict for {key ys} $spans($leaf) {
        if {[lindex $key 0] ni $core_nets} continue
        foreach v $ys {dict lappend joins $key [expr {$v + $offset}]}
    }
    set offset [expr {$offset + $height($leaf) - 2.0}]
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
puts $fd [join [list magic "tech sky130A" "magscale 1 2" "timestamp 0" "<< metal2 >>" {*}$rects "<< labels >>"] \n]
dict for {net lines} $labels {puts $fd [join $lines \n]}
puts $fd [join $uses \n]
puts $fd "<< end >>"
close $fd

load lavets_core
gds write lavets_core.gds
quit -noprompt
