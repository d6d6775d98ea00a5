# drawing procedures shared by the layout scripts, all in microns

set strap 0.5

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A label on paint of the top cell: a small patch of its own metal under it.
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.08}] [expr {$x + 0.1}] [expr {$y + 0.08}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via13 {x1 y1 x2 y2} {
    via1 $x1 $y1 $x2 $y2
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}

# Places a generator cell with its contact strips centred on (x0, y0) and returns the strip pitch.
# The strips are measured in the cell, because the generator moves the device off its origin by
# half its one-sided gate contact, and the pitch follows l and the dog-bone contacts of narrow w.
proc place {cell name contact nf x0 y0} {
    set here [cellname list self]
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area $contact
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $here
    set xo [expr {$x0 - ($x1 + $x2) / 2}]
    set yo [expr {$y0 - ($y1 + $y2) / 2}]
    box values ${xo}um ${yo}um ${xo}um ${yo}um
    getcell $cell child 0 0
    identify $name
    expr {($x2 - $x1 - 0.16) / $nf}
}

proc tap {kind x1 y1 x2 y2} {
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.38}] [expr {$y1 - 0.38}] [expr {$x2 + 0.38}] [expr {$y2 + 0.38}]
    }
    rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect ${kind}sc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# The source rail of a row whose strips span outer0 to outer1, its body tie and, for a pmos row, its
# n-well; returns the rail's and the tie's y extents.
proc rail {kind outer0 outer1 y0 hw side tap} {
    set at [list apply {{y0 side d} {expr {$y0 + $side * $d}}} $y0 $side]
    set depth [expr {$tap eq "apart" ? 0.81 : 0.70}]
    rect m1 [expr {$outer0 - 0.13}] [{*}$at [expr {-$hw - 0.11}]] [expr {$outer1 + 0.13}] [{*}$at [expr {-$hw - $depth}]]
    set row [dict create rail [list [{*}$at [expr {-$hw - 0.11}]] [{*}$at [expr {-$hw - $depth}]]]]

    # body tie
    set edge [expr {$hw + $depth}]
    if {$tap eq "rail"} {
        tap $kind $outer0 [{*}$at [expr {-$hw - 0.40}]] $outer1 [{*}$at [expr {-$hw - 0.70}]]
    } elseif {$tap eq "apart"} {
        tap $kind $outer0 [{*}$at [expr {-$hw - 1.03}]] $outer1 [{*}$at [expr {-$hw - 1.33}]]
        dict set row tap [list [{*}$at [expr {-$hw - 1.03}]] [{*}$at [expr {-$hw - 1.33}]]]
        set edge [expr {$hw + 1.33}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$outer0 - 0.46}] [{*}$at [expr {-$edge - 0.38}]] [expr {$outer1 + 0.46}] [{*}$at [expr {$hw + 0.80}]]
    }
    return $row
}

# A row of nf fingers of width w (0.3 um or more) centred on (x0, y0). Sources are the even strips
# and go to a metal1 rail, drains the odd ones and go up to a metal2 strap, gates to a metal1 band.
# side 1 puts the band above and the rail below, side -1 the other way round. tap is "rail" (body
# tie under the rail), "apart" (beyond it, on its own metal1) or "none". With dummy 1 the
# generator draws one more finger at each end, shorted to the rail, and nf must be even.
proc mosrow {name type x0 y0 w nf side tap {dummy 1}} {
    global strap
    set total [expr {$nf + 2 * $dummy}]
    set top [expr {$side > 0}]
    set kind [expr {[string match *pmos $type] ? "n" : "p"}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l 0.13 nf $total conn_gates 0 \
        topc $top botc [expr {1 - $top}] viagate 0 viasrc 0 viadrn 0 doports 0]
    set pitch [place $cell $name [expr {$kind eq "n" ? "pdc" : "ndc"}] $total $x0 $y0]

    set hw [expr {$w / 2.0}]
    set sm [expr {$hw - 0.07}]
    set hs [expr {min($sm - 0.01, $strap / 2.0)}]
    set outer0 [expr {$x0 - $total / 2.0 * $pitch}]
    set outer1 [expr {$outer0 + $total * $pitch}]
    set s0 [expr {$outer0 + $dummy * $pitch}]
    set s1 [expr {$s0 + $nf * $pitch}]
    set at [list apply {{y0 side d} {expr {$y0 + $side * $d}}} $y0 $side]
    set row [dict create y0 $y0 left [expr {$outer0 - 0.13}] right [expr {$outer1 + 0.13}]]

    # gate band
    set b0 [expr {$s0 + $pitch / 2 - 0.13}]
    set b1 [expr {$s1 - $pitch / 2 + 0.13}]
    rect m1 $b0 [{*}$at [expr {$hw + 0.14}]] $b1 [{*}$at [expr {$hw + 0.80}]]
    dict set row band [list $b0 [{*}$at [expr {$hw + 0.50}]] $b1 [{*}$at [expr {$hw + 0.80}]]]

    # dummy gates to their outer strips
    if {$dummy} {
        foreach {xs xp} [list $outer0 [expr {$outer0 + $pitch / 2}] $outer1 [expr {$outer1 - $pitch / 2}]] {
            rect m1 [expr {$xs - 0.13}] [{*}$at [expr {$sm - 0.05}]] [expr {$xs + 0.13}] [{*}$at [expr {$hw + 0.30}]]
            rect m1 [expr {min($xs, $xp) - 0.13}] [{*}$at [expr {$hw + 0.14}]] [expr {max($xs, $xp) + 0.13}] [{*}$at [expr {$hw + 0.30}]]
        }
    }

    # Drain vias are drawn here rather than by the generator, which would put them on the outer
    # strips too and leave no way out on metal2 past the row's ends.
    set d0 [expr {$s0 + $pitch}]
    set d1 [expr {$s0 + ($nf % 2 ? $nf : $nf - 1) * $pitch}]
    for {set x $d0} {$x < $d1 + 0.01} {set x [expr {$x + 2 * $pitch}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y0 - $hs + 0.05}] [expr {$x + 0.1}] [expr {$y0 + $hs - 0.05}]
    }
    rect m2 [expr {$d0 - 0.15}] [expr {$y0 - $hs}] [expr {$d1 + 0.15}] [expr {$y0 + $hs}]
    dict set row strap [list [expr {$d0 - 0.15}] [expr {$y0 - $hs}] [expr {$d1 + 0.15}] [expr {$y0 + $hs}]]

    # sources and outer strips to the rail
    set strips [expr {$dummy ? [list $outer0 $outer1] : {}}]
    for {set x $s0} {$x < $s1 + 0.01} {set x [expr {$x + 2 * $pitch}]} {lappend strips $x}
    foreach x $strips {
        rect m1 [expr {$x - 0.13}] [{*}$at -$sm] [expr {$x + 0.13}] [{*}$at [expr {-$hw - 0.11}]]
    }
    dict merge $row [rail $kind $outer0 $outer1 $y0 $hw $side $tap]
}

# Series stack of nf devices of w by l in one diffusion, gates joined on a metal1 band above
# (side 1) or below (side -1). Returns the x of strip 0 and the strip pitch.
proc stack {name type x0 y0 w l nf side} {
    set top [expr {$side > 0}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        conn_gates 0 topc $top botc [expr {1 - $top}] viagate 0 viasrc 0 viadrn 0 doports 0]
    set pitch [place $cell $name [expr {[string match *pmos $type] ? "pdc" : "ndc"}] $nf $x0 $y0]
    set s0 [expr {$x0 - $nf / 2.0 * $pitch}]
    # The generator's own gate band sits 0.145 um from the strips when l is long (M1.b), so the
    # pads are joined here, 0.22 um clear of the strips.
    rect m1 $s0 [expr {$y0 + $side * 0.30}] [expr {$s0 + $nf * $pitch}] [expr {$y0 + $side * 0.46}]
    # the inner strips' own metal is under the minimum area (M1.d)
    for {set k 1} {$k < $nf} {incr k} {
        set x [expr {$s0 + $k * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 - $side * 0.35}] [expr {$x + 0.13}] [expr {$y0 + $side * 0.08}]
    }
    list $s0 $pitch
}

# rppd centred on (x0, y0), upright or turned 90 degrees; returns both contact centres
proc rppd {name x0 y0 w l {turn 0}} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 vias 0 doports 0]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell $turn child 0 0
    identify $name
    set h [expr {$l / 2.0 + 0.28}]
    if {$turn == 0} {
        return [list $x0 [expr {$y0 + $h}] $x0 [expr {$y0 - $h}]]
    }
    return [list [expr {$x0 - $h}] $y0 [expr {$x0 + $h}] $y0]
}

# Inverter: nmos row below and pmos row above with their gate bands merged into the input, drains
# joined on metal2 into the output, vss rail below and vdd rail above on their own taps.
proc inverter {name x0 y0 wn nn wp np} {
    set yp [expr {$y0 + $wn / 2.0 + $wp / 2.0 + 1.3}]
    set n [mosrow ${name}n sg13_lv_nmos $x0 $y0 $wn $nn 1 rail 0]
    set p [mosrow ${name}p sg13_lv_pmos $x0 $yp $wp $np -1 rail 0]
    lassign [dict get $n strap] a0 a1 a2 a3
    lassign [dict get $p strap] b0 b1 b2 b3
    set x1 [expr {min($a0, $b0)}]
    set x2 [expr {max($a2, $b2)}]
    rect m2 $x1 $a1 $x2 $b3
    dict create n $n p $p out [list $x1 $x2 [expr {($a3 + $b1) / 2}]] in [dict get $n band]
}

# Magic's own rules first: a script that draws an error writes no GDS. Written hierarchically, the
# rppd cells lost their pSD next to the other devices, so the GDS is written from a flat copy of the
# drawing cell NAME_draw.
proc finish {name} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors} {
        puts [drc listall why]
        puts stderr "$name: $errors DRC errors in Magic"
        exit 1
    }
    flatten $name
    load $name
    gds write $name.gds
    quit -noprompt
}

# A matched row of fingers of w by l with one dummy at each end. roles names the strips from left
# to right: "s" is a source on the metal1 rail, any other word a drain net on a metal2 strap of its
# own, the first such net on the band's half of the row and a second on the rail's half. Every gate
# joins one metal1 band. A dummy's gate and outer strip take the net of the strip beside it, so a
# dummy is always shorted. Returns mosrow's dict, with straps as a dict of net to rectangle.
proc matchrow {name type x0 y0 w l roles side tap} {
    set nf [expr {[llength $roles] - 1}]
    set total [expr {$nf + 2}]
    set top [expr {$side > 0}]
    set kind [expr {[string match *pmos $type] ? "n" : "p"}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $total conn_gates 0 \
        topc $top botc [expr {1 - $top}] viagate 0 viasrc 0 viadrn 0 doports 0]
    set pitch [place $cell $name [expr {$kind eq "n" ? "pdc" : "ndc"}] $total $x0 $y0]

    set hw [expr {$w / 2.0}]
    set sm [expr {$hw - 0.07}]
    set outer0 [expr {$x0 - $total / 2.0 * $pitch}]
    set outer1 [expr {$outer0 + $total * $pitch}]
    set s0 [expr {$outer0 + $pitch}]
    set at [list apply {{y0 side d} {expr {$y0 + $side * $d}}} $y0 $side]
    set row [dict create y0 $y0 left [expr {$outer0 - 0.13}] right [expr {$outer1 + 0.13}] pitch $pitch]

    # strips with their nets, the outer ones taking their neighbours'
    set nets [concat [lindex $roles 0] $roles [lindex $roles end]]
    set drains {}
    foreach net $nets {
        if {$net ne "s" && $net ni $drains} {lappend drains $net}
    }

    # gate band
    set b0 [expr {$s0 + $pitch / 2 - 0.13}]
    set b1 [expr {$s0 + $nf * $pitch - $pitch / 2 + 0.13}]
    rect m1 $b0 [{*}$at [expr {$hw + 0.14}]] $b1 [{*}$at [expr {$hw + 0.80}]]
    dict set row band [list $b0 [{*}$at [expr {$hw + 0.50}]] $b1 [{*}$at [expr {$hw + 0.80}]]]

    # dummy gates to their outer strips
    foreach {xs xp} [list $outer0 [expr {$outer0 + $pitch / 2}] $outer1 [expr {$outer1 - $pitch / 2}]] {
        rect m1 [expr {$xs - 0.13}] [{*}$at [expr {$sm - 0.05}]] [expr {$xs + 0.13}] [{*}$at [expr {$hw + 0.30}]]
        rect m1 [expr {min($xs, $xp) - 0.13}] [{*}$at [expr {$hw + 0.14}]] [expr {max($xs, $xp) + 0.13}] [{*}$at [expr {$hw + 0.30}]]
    }

    # drain straps: one through the middle, or two, one on each half
    set straps [dict create]
    foreach net $drains k {0 1} {
        if {$net eq ""} break
        if {[llength $drains] == 1} {
            set hs [expr {min($sm - 0.01, 0.25)}]
            set lo [expr {$y0 - $hs}]
            set hi [expr {$y0 + $hs}]
        } else {
            set near [expr {$k == 0 ? $side : -$side}]
            set lo [expr {$y0 + min($near * 0.15, $near * ($sm - 0.18))}]
            set hi [expr {$y0 + max($near * 0.15, $near * ($sm - 0.18))}]
        }
        set xs {}
        for {set i 0} {$i < [llength $nets]} {incr i} {
            if {[lindex $nets $i] ne $net} continue
            set x [expr {$outer0 + $i * $pitch}]
            lappend xs $x
            rect via1 [expr {$x - 0.1}] [expr {$lo + 0.05}] [expr {$x + 0.1}] [expr {$hi - 0.05}]
        }
        set rect [list [expr {[lindex $xs 0] - 0.15}] $lo [expr {[lindex $xs end] + 0.15}] $hi]
        rect m2 {*}$rect
        dict set straps $net $rect
    }
    dict set row straps $straps

    # sources to the rail
    for {set i 0} {$i < [llength $nets]} {incr i} {
        if {[lindex $nets $i] ne "s"} continue
        set x [expr {$outer0 + $i * $pitch}]
        rect m1 [expr {$x - 0.13}] [{*}$at -$sm] [expr {$x + 0.13}] [{*}$at [expr {-$hw - 0.11}]]
    }
    dict merge $row [rail $kind $outer0 $outer1 $y0 $hw $side $tap]
}

# Vias from metal FROM up to metal TO (at most 5) over one rect, every metal 0.05 um beyond it.
proc vias {from to x1 y1 x2 y2} {
    for {set k $from} {$k <= $to} {incr k} {
        rect m$k [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    for {set k $from} {$k < $to} {incr k} {
        rect via$k $x1 $y1 $x2 $y2
    }
}
