# lna_cas drawn from the kit's device generators; run by make layout, in build/layout

source ../../layout/draw.tcl

load lna_cas_draw

# M3 and M4 in one row of 300 gates, ordered g2 vcas vcas vcas vcas g2, so the strips run
# vss m3 o m3 o m3 vss; one dummy at each end
set periods 50
set total [expr {6 * $periods + 2}]
set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 0.13 nf $total conn_gates 0 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set pitch [place $cell XM ndc $total 0 0]
set x0 [expr {-$total / 2.0 * $pitch}]
set xend [expr {$x0 + $total * $pitch}]
proc strip {k} {expr {$::x0 + $k * $::pitch}}

# strips by net: vss on metal1 down to the rail, m3 up to a strap on metal2
set vss [list 0 $total]
set m3 {}
set o {}
for {set k 1} {$k < $total} {incr k} {
    lappend [lindex {vss m3 o m3 o m3} [expr {($k - 1) % 6}]] $k
}
foreach k $vss {
    set x [strip $k]
    rect m1 [expr {$x - 0.13}] -0.43 [expr {$x + 0.13}] -0.61
}
foreach k $m3 {
    set x [strip $k]
    rect via1 [expr {$x - 0.1}] -0.38 [expr {$x + 0.1}] -0.18
}
rect m2 [expr {[strip [lindex $m3 0]] - 0.15}] -0.43 [expr {[strip [lindex $m3 end]] + 0.15}] -0.13

# o on metal3, with metal2 only on the o strips: a metal2 strap along the row would lie over every
# g2 gate and couple it to o, where its Miller gain multiplies it
foreach k $o {
    set x [strip $k]
    rect m2 [expr {$x - 0.25}] 0.13 [expr {$x + 0.25}] 0.43
    rect via1 [expr {$x - 0.1}] 0.18 [expr {$x + 0.1}] 0.38
    rect via2 [expr {$x - 0.1}] 0.18 [expr {$x + 0.1}] 0.38
}
rect m3 [expr {[strip [lindex $o 0]] - 0.15}] 0.13 [expr {[strip [lindex $o end]] + 0.15}] 0.43

# vss rail with its tap, out to a bar at the right end that climbs to Cd
set xv [expr {$xend + 1.0}]
rect m1 [expr {$x0 - 0.13}] -0.61 [expr {$xv + 1.0}] -1.20
tap p $x0 -0.90 $xend -1.20
rect m1 $xv -1.20 [expr {$xv + 1.0}] 5.6
pin vss m1 [expr {$x0 + 0.5}] -1.0

# dummy gates to their outer strips
foreach {xs xp} [list $x0 [expr {$x0 + $pitch / 2}] $xend [expr {$xend - $pitch / 2}]] {
    rect m1 [expr {$xs - 0.13}] 0.38 [expr {$xs + 0.13}] 0.80
    rect m1 [expr {min($xs, $xp) - 0.13}] 0.64 [expr {max($xs, $xp) + 0.13}] 0.80
}

# Gate pads in pairs over the strip they share: g2 pairs over vss strips go up on metal2 to a band
# above, vcas pairs over o strips up on metal1 to a band below it. The end g2 gates have no partner.
set g2 [list [list [expr {[strip 1] + $pitch / 2}] 0.13]]
foreach k [lrange $vss 3 end-1] {lappend g2 [list [strip $k] [expr {$pitch / 2 + 0.13}]]}
lappend g2 [list [expr {[strip [expr {$total - 1}]] - $pitch / 2}] 0.13]
foreach item $g2 {
    lassign $item x half
    rect m1 [expr {$x - $half}] 0.64 [expr {$x + $half}] 1.0
    rect via1 [expr {$x - 0.1}] 0.72 [expr {$x + 0.1}] 0.92
    rect m2 [expr {$x - 0.15}] 0.67 [expr {$x + 0.15}] 2.7
}
foreach k $o {
    set x [strip $k]
    rect m1 [expr {$x - $pitch / 2 - 0.13}] 0.64 [expr {$x + $pitch / 2 + 0.13}] 0.80
    rect m1 [expr {$x - 0.2}] 0.64 [expr {$x + 0.2}] 1.55
}
set xp [expr {$x0 - 1.5}]
rect m1 $xp 1.25 [expr {[strip [lindex $o end]] + 0.2}] 1.55
rect m2 $xp 2.4 [expr {[lindex $g2 end 0] + 0.15}] 2.7
pin vcas m1 [expr {$xp + 0.3}] 1.4
pin g2 m2 [expr {$xp + 0.3}] 2.55

# Rf2 and Rd above the middle of the row, their lower contacts on o
set yr 4.2
set xf -1.6
set xd 1.6
lassign [rppd XRf2 $xf [expr {$yr + 7.4 / 2 + 0.28}] 1.0 7.4] - yft - yfb
lassign [rppd XRd $xd [expr {$yr + 3.6 / 2 + 0.28}] 1.0 3.6] - ydt - ydb
foreach {x y} [list $xf $yfb $xd $ydb] {
    via13 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.03}]
}
set xo [strip [lindex $o [expr {[llength $o] / 2}]]]
rect m3 [expr {$xo - 0.6}] 0.13 [expr {$xo + 0.6}] $yr
rect m3 [expr {$xf - 0.45}] [expr {$yr - 0.45}] [expr {$xd + 0.45}] [expr {$yr + 0.08}]
pin o m3 $xo 1.0

# Cf2 left of them, Cd right, Cd's bottom plate on vss. Cf2 is turned so that its bottom plate is
# on f2, which keeps the plate's capacitance to the substrate off g2: 4.6 fF less on g2 in the
# extraction, and 0.01 dB more S21 at ss_hot (signoff sim signoff/schwake.toml sp). The generator's
# metal5 reaches 0.6 um past the plate, whose contact stops 0.2 um inside it.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 doports 0]
set xcf [expr {-6.0 - 13.6}]
place $cap XCf2 mimcc 1 $xcf [expr {3.6 + 13.6}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 doports 0]
set xcd [expr {6.0 + 9.6}]
place $cap XCd mimcc 1 $xcd [expr {3.6 + 9.6}]
rect m5 [expr {$xcd + 9.6}] 3.6 [expr {$xv + 1.0}] 5.6
vias 1 5 [expr {$xv + 0.1}] 3.8 [expr {$xv + 0.9}] 5.4

# f2 from Rf2's upper contact to the bottom plate on metal5
vias 1 5 [expr {$xf - 0.4}] [expr {$yft - 0.03}] [expr {$xf + 0.4}] [expr {$yft + 0.4}]
rect m5 [expr {$xcf + 13.0}] [expr {$yft - 0.08}] [expr {$xf + 0.45}] [expr {$yft + 0.8}]

# A top plate is reached from a TopMetal1 island 1.64 um off the plate's edge over a TopMetal2 hop,
# because Magic takes any TopMetal1 over the plate's rim for an unrelated wire (MIM.e).
proc hop {edge side y1} {
    set y2 [expr {$y1 + 1.9}]
    set near [expr {$edge - $side * 1.64}]
    set far [expr {$near - $side * 1.9}]
    rect via6 $far $y1 $near $y2
    rect via6 [expr {$edge + $side * 0.1}] $y1 [expr {$edge + $side * 2.0}] $y2
    rect m7 [expr {$far - $side * 0.05}] [expr {$y1 - 0.05}] [expr {$edge + $side * 2.05}] [expr {$y2 + 0.05}]
    list $near $far
}

# g2 up from the pad nearest the island to it on metal5, the island below the hop
set xi -4.2
set xg [lindex $g2 0 0]
foreach item $g2 {
    if {abs([lindex $item 0] - $xi) < abs($xg - $xi)} {set xg [lindex $item 0]}
}
rect m2 [expr {$xg - 0.5}] 2.1 [expr {$xg + 0.5}] 3.4
vias 2 5 [expr {$xg - 0.4}] 2.95 [expr {$xg + 0.4}] 3.35
rect m5 [expr {min($xg, $xi) - 0.45}] 2.9 [expr {max($xg, $xi) + 0.45}] 3.4
rect m5 [expr {$xi - 0.9}] 2.9 [expr {$xi + 0.9}] 5.2
rect via5 [expr {$xi - 0.4}] 4.0 [expr {$xi + 0.4}] 4.8
lassign [hop [expr {$xcf + 12.8}] -1 5.3] near far
rect m6 $near 3.45 $far 7.2

# d from Rd's upper contact to its own island
vias 1 5 [expr {$xd - 0.4}] [expr {$ydt - 0.03}] [expr {$xd + 0.4}] [expr {$ydt + 0.4}]
rect m5 [expr {$xd - 0.9}] [expr {$ydt - 0.08}] [expr {$xd + 0.9}] [expr {$ydt + 2.2}]
rect via5 [expr {$xd - 0.4}] [expr {$ydt + 1.0}] [expr {$xd + 0.4}] [expr {$ydt + 1.8}]
lassign [hop [expr {$xcd - 8.8}] 1 [expr {$ydt + 0.45}]] near far
rect m6 $far [expr {$ydt + 0.45}] [expr {$xd - 0.82}] [expr {$ydt + 2.35}]

# Low-gain shunt below the row. Ro's upper contact takes o from the middle of the o strap, and MO
# sits below Ro, so MO's drain and its wiring load os rather than o. The contact is strapped on
# metal1 and metal2 only, with metal3 at the riser alone, to keep o's capacitance to the vss rail low.
set yro -3.8
lassign [rppd XRo $xo $yro 30.0 1.02] - yot - yob
via1 [expr {$xo - 14.5}] [expr {$yot - 0.03}] [expr {$xo + 14.5}] [expr {$yot + 0.4}]
via13 [expr {$xo - 0.3}] [expr {$yot - 0.03}] [expr {$xo + 0.3}] [expr {$yot + 0.4}]
rect m3 [expr {$xo - 0.35}] $yot [expr {$xo + 0.35}] 0.43
via1 [expr {$xo - 14.5}] [expr {$yob - 0.4}] [expr {$xo + 14.5}] [expr {$yob + 0.03}]

# MO, 20 fingers, so both ends of the row are sources and both dummies sit on vdd
set roles [concat [lrepeat 10 s os] s]
set yo [expr {$yob - 0.45 - 0.25 - 1.8}]
set mo [matchrow XMO sg13_lv_pmos $xo $yo 2.0 0.13 $roles 1 rail]
lassign [dict get $mo straps os] sx0 sy0 sx1 sy1
foreach x [list [expr {$sx0 + 0.5}] $xo [expr {$sx1 - 0.5}]] {
    rect m2 [expr {$x - 0.3}] $sy0 [expr {$x + 0.3}] [expr {$yob + 0.08}]
}

# vdd rail under MO, 1.8 um of metal1 for the shunt's current in low gain
lassign [dict get $mo rail] r0 r1
set left [dict get $mo left]
set right [dict get $mo right]
rect m1 [expr {$left - 2.0}] $r0 [expr {$right + 2.0}] [expr {$r1 - 1.2}]
pin vdd m1 [expr {$left - 1.5}] [expr {$r1 - 0.6}]

# shunt_n on MO's gate band
lassign [dict get $mo band] bx0 by0 bx1 by1
pin shunt_n m1 [expr {$bx0 + 0.3}] [expr {($by0 + $by1) / 2}]

finish lna_cas
