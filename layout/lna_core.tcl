# lna_core drawn from the kit's device generators; run by make layout, in build/layout

source ../../layout/draw.tcl

load lna_core_draw

# inverter: M1 below, M2 flipped above it, so that the two gate bands face each other
set m1 [mosrow XM1 sg13_lv_nmos 0 0 1.0 120 1 rail]
set m2 [mosrow XM2 sg13_lv_pmos 0 3.4 2.0 80 -1 apart]

# header H1: five rows of 100, alternately flipped, bands and taps shared in pairs; the first
# row's tap is M2's
set y [expr {3.4 + 1.0 + 1.03 + 1.70}]
set h1 {}
for {set i 0} {$i < 5} {incr i} {
    set side [expr {$i % 2 ? -1 : 1}]
    lappend h1 [mosrow XH1_$i sg13_lv_pmos 0 $y 2.0 100 $side rail]
    set y [expr {$y + ($side > 0 ? 2.92 : 3.10)}]
}
set h0 [lindex $h1 0]
set h4 [lindex $h1 end]

# d: bars between the two drain straps
lassign [dict get $m1 strap] - - - d0
lassign [dict get $m2 strap] - d1
foreach x {-15 -5 5 15} {
    rect m2 [expr {$x - 0.5}] $d0 [expr {$x + 0.5}] $d1
}

# vdd1: bars from M2's source rail up through every header drain strap
lassign [dict get $m2 rail] r0 r1
lassign [dict get $h4 strap] - - - ytop
foreach x {-18 -12 -6 0 6 12 18} {
    via1 [expr {$x - 0.45}] [expr {$r0 + 0.34}] [expr {$x + 0.45}] [expr {$r1 - 0.05}]
    rect m2 [expr {$x - 0.5}] [expr {$r0 + 0.29}] [expr {$x + 0.5}] $ytop
}
pin vdd1 m1 -20.5 [expr {($r0 + $r1) / 2}]

# vdd: header rails joined at the right end, up past the drivers
set xv [dict get $h0 right]
set yv0 [lindex [dict get $h0 rail] 1]
rect m1 [expr {$xv - 0.26}] $yv0 [expr {$xv + 1.0}] 23.3
pin vdd m1 [expr {$xv + 0.5}] 22.9

# hg: each header band out on metal2 to a bar beyond the vdd bar
set xh [expr {$xv + 2.5}]
set xa [lindex [dict get $h0 band] 2]
set ybar {}
foreach {i j} {0 1 2 3 4 4} {
    if {$i == $j} {
        set yc [expr {[dict get [lindex $h1 $i] y0] + 1.47}]
    } else {
        set yc [expr {([lindex [dict get [lindex $h1 $i] strap] 3] + [lindex [dict get [lindex $h1 $j] strap] 1]) / 2}]
    }
    via1 [expr {$xa - 0.45}] [expr {$yc - 0.2}] [expr {$xa - 0.05}] [expr {$yc + 0.2}]
    rect m2 [expr {$xa - 0.5}] [expr {$yc - 0.25}] [expr {$xh + 0.6}] [expr {$yc + 0.25}]
    lappend ybar $yc
}
rect m2 $xh 1.55 [expr {$xh + 0.6}] [expr {[lindex $ybar end] + 0.25}]

# g: M2's band out to the left, to Rf1's lower contact
lassign [dict get $m2 band] gx0 g0 - g1
set xf -31.6
lassign [rppd XRf1 $xf 4.3 2.0 4.35] - yft - yfb
rect m1 -34.4 $g0 $gx0 $g1
rect m1 [expr {$xf - 0.98}] [expr {$yfb - 0.08}] [expr {$xf + 0.98}] $g1
pin g m1 -24.0 [expr {($g0 + $g1) / 2}]

# d to Rf1's upper contact: M2's strap out to the left on metal2
lassign [dict get $m2 strap] sx0 s0 - s1
rect m2 -29.9 $s0 $sx0 $s1
rect m2 -29.9 $s0 -29.4 [expr {$yft + 0.3}]
rect m2 [expr {$xf - 0.9}] [expr {$yft - 0.08}] -29.4 [expr {$yft + 0.3}]
via1 [expr {$xf - 0.9}] [expr {$yft - 0.03}] [expr {$xf + 0.9}] [expr {$yft + 0.25}]

# gn: M1's band out to the left
lassign [dict get $m1 band] nx0 n0 - n1
rect m1 -33.4 $n0 $nx0 $n1
pin gn m1 -33.0 [expr {($n0 + $n1) / 2}]

# x replica left of M2, in its row and orientation: nine devices in one diffusion with a shorted
# dummy at each end, xr at the left end and vdd at the right
set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.15 l 0.13 nf 11 conn_gates 0 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0]
set rpitch [place $cell XMPX pdc 11 -25.0 3.4]
set rx0 [expr {-25.0 - 5.5 * $rpitch}]
set rx11 [expr {$rx0 + 11 * $rpitch}]
for {set k 0} {$k <= 11} {incr k} {
    set x [expr {$rx0 + $k * $rpitch}]
    rect m1 [expr {$x - 0.13}] 3.32 [expr {$x + 0.13}] 3.75
}
rect m1 [expr {$rx0 - 0.13}] 3.59 [expr {$rx0 + $rpitch + 0.13}] 3.75
rect m1 [expr {$rx11 - $rpitch - 0.13}] 3.59 [expr {$rx11 + 0.13}] 3.75
rect nwell [expr {$rx0 - 0.6}] 2.7 -21.0 5.5

# gates: the diode band with the xr-end dummy, the vdd-end dummy to its own strips
rect m1 [expr {$rx0 - 0.13}] 2.94 [expr {$rx0 + 9.5 * $rpitch + 0.16}] 3.11
rect m1 [expr {$rx0 - 0.13}] 2.94 [expr {$rx0 + 0.06}] 3.48
rect m1 [expr {$rx11 - 0.5 * $rpitch - 0.13}] 2.94 [expr {$rx11 + 0.13}] 3.11
rect m1 [expr {$rx11 - 0.06}] 2.94 [expr {$rx11 + 0.13}] 3.48

# vdd up to the header's first rail
rect m1 [expr {$rx11 - 0.13}] 3.75 [expr {$rx11 + 0.13}] 5.6

# xr down on metal3, under Rs1 and across to the keeper's xr bus
via13 [expr {$rx0 - 0.05}] 2.4 [expr {$rx0 + 0.35}] 2.8
rect m1 [expr {$rx0 - 0.13}] 2.35 [expr {$rx0 + 0.4}] 3.10
rect m3 [expr {$rx0 - 0.1}] -6.55 [expr {$rx0 + 0.4}] 2.85

# vss: M1's rail, out to the right to a bar up the drivers' side and to the left down the keeper's
lassign [dict get $m1 rail] v0 v1
set xs 38.0
rect m1 -31.0 $v0 [expr {$xs + 0.6}] $v1
rect m1 -31.0 -21.6 -30.4 $v0
pin vss m1 -30.0 [expr {$v0 - 0.09}]

# Rs1 under M1: d down from M1's strap, x at the bottom contact
lassign [rppd XRs1 0 -4.0 20.0 2.3] - yst - ysb
lassign [dict get $m1 strap] - st0
foreach x {-6 0 6} {
    rect m2 [expr {$x - 0.5}] [expr {$yst - 0.03}] [expr {$x + 0.5}] $st0
    via1 [expr {$x - 0.45}] [expr {$yst - 0.03}] [expr {$x + 0.45}] [expr {$yst + 0.25}]
}
pin x m1 0 $ysb

# header drivers beside the hg bar: hg from en_s1, cn from en_s2, vcas from cn
set xd [expr {$xh + 4.0}]
set dh [inverter XDH $xd 7.0 1.0 1 2.0 2]
set dc [inverter XDC $xd 13.3 0.5 1 1.0 1]
set dv [inverter XDV $xd 18.6 1.0 2 2.0 4]
foreach inv [list $dh $dc $dv] {
    lassign [dict get [dict get $inv p] rail] p0 p1
    rect m1 [expr {$xv + 0.9}] $p0 [dict get [dict get $inv p] right] $p1
    lassign [dict get [dict get $inv n] rail] q0 q1
    rect m1 [dict get [dict get $inv n] left] $q0 [expr {$xs + 0.6}] $q1
}
rect m1 $xs $v1 [expr {$xs + 0.6}] [lindex [dict get [dict get $dv n] rail] 0]
lassign [dict get $dh out] ox0 ox1 oy
rect m2 $xh [expr {$oy - 0.25}] $ox1 [expr {$oy + 0.25}]
lassign [dict get $dc out] ox0 ox1 oy
lassign [dict get $dv in] ix0 iy0 ix1 iy1
set xc [expr {$xd - 2.2}]
rect m1 $xc $iy0 $ix0 $iy1
via1 [expr {$xc + 0.05}] [expr {$iy0 + 0.05}] [expr {$xc + 0.45}] [expr {$iy1 - 0.05}]
rect m2 $xc [expr {$oy - 0.25}] $ox1 [expr {$oy + 0.25}]
rect m2 $xc [expr {$oy - 0.25}] [expr {$xc + 0.5}] $iy1
foreach inv [list $dh $dc] name {en_s1 en_s2} {
    lassign [dict get $inv in] ix0 iy0 ix1 iy1
    pin $name m1 [expr {$ix0 + 0.13}] [expr {($iy0 + $iy1) / 2}]
}
lassign [dict get $dv out] ox0 ox1 oy
pin vcas m2 [expr {($ox0 + $ox1) / 2}] $oy

# vdd1 drain in sleep, right of M2: MDS (gate hg) in series with MDD (gate vdd1) to vss
lassign [stack XMDS sg13_lv_nmos 24.5 2.6 0.3 0.13 1 -1] ms pm
lassign [stack XMDD sg13_lv_nmos 27.0 2.6 0.15 0.13 1 1] md pd
rect m1 [expr {$sx0 + 40}] $r0 [expr {$md + $pd / 2 + 0.13}] $r1
rect m1 [expr {$ms + $pm - 0.13}] 2.52 [expr {$ms + $pm + 0.13}] $r0
rect m1 [expr {$md + $pd / 2 - 0.13}] 2.89 [expr {$md + $pd / 2 + 0.13}] $r0
rect m1 [expr {$ms - 0.13}] 2.6 [expr {$ms + 0.13}] 3.3
via1 [expr {$ms - 0.1}] 3.0 [expr {$ms + 0.1}] 3.2
rect m1 [expr {$md - 0.13}] 2.3 [expr {$md + 0.13}] 2.68
via1 [expr {$md - 0.1}] 2.35 [expr {$md + 0.1}] 2.55
rect m2 [expr {$ms - 0.15}] 2.95 [expr {$md + 0.15}] 3.25
rect m2 [expr {$md - 0.15}] 2.3 [expr {$md + 0.15}] 3.25
rect m1 [expr {$md + $pd - 0.13}] 2.52 [expr {$xs + 0.6}] 2.68
rect m1 [expr {$ms + $pm / 2 - 0.2}] 1.9 [expr {$ms + $pm / 2 + 0.2}] 2.31
via1 [expr {$ms + $pm / 2 - 0.15}] 1.95 [expr {$ms + $pm / 2 + 0.15}] 2.26
rect m2 [expr {$ms + $pm / 2 - 0.2}] 1.55 [expr {$ms + $pm / 2 + 0.2}] 2.31
rect m2 [expr {$ms + $pm / 2 - 0.2}] 1.55 [expr {$xh + 0.6}] 1.85

# hold resistors under Rs1, turned: g, x and g2 at their left ends, the replicas at their right
set yr {-7.0 -8.3 -9.6}
foreach name {XRh2 XRh1 XRh3} y $yr {
    lappend rh [rppd $name 0 $y 0.5 38 90]
}
lassign [lindex $rh 0] xl - xr -
rect m1 [expr {$xl - 0.2}] -7.1 [expr {$xl + 0.2}] [expr {$ysb + 0.08}]
rect m1 [expr {$xl - 0.2}] [expr {$ysb - 0.08}] -9.98 [expr {$ysb + 0.08}]
via1 [expr {$xl - 0.1}] -8.4 [expr {$xl + 0.2}] -8.2
rect m2 -34.4 -8.45 [expr {$xl + 0.25}] -8.15
rect m2 -34.4 -8.45 -34.0 [expr {max($g0, $g1)}]
via1 -34.35 [expr {min($g0, $g1) + 0.05}] -34.05 [expr {max($g0, $g1) - 0.05}]
rect m1 [expr {$xl + 0.08}] -9.68 -29.8 -9.52
pin g2 m1 -29.6 -9.6

# keeper rows, outputs at the right end: xr from MND over the sink NS, br from PS and NB
set xe 22.0
lassign [stack XMND sg13_lv_nmos [expr {$xe - 0.49}] -11.5 0.3 0.6 1 1] kn pn
set xn [expr {$kn - 1.0}]
lassign [stack XMNS sg13_lv_nmos [expr {$xn - 1.5 * 5.44}] -11.5 0.15 5 3 1] ka pa
rect m1 [expr {$xn - 0.13}] -11.58 [expr {$kn + 0.13}] -11.42
lassign [stack XMPS sg13_lv_pmos [expr {$xe - 1.5 * 4.44}] -17.5 0.15 4 3 -1] kc pc
lassign [stack XMNB sg13_lv_nmos [expr {$xe - 20 * 0.57}] -20.5 0.15 0.13 40 1] kd pd

# xr and br buses on metal2, right of the rows
set bx 23.0
set bb 24.5
rect m1 [expr {$xe - 0.13}] -11.58 [expr {$bx + 0.5}] -11.42
foreach y {-17.5 -20.5} {
    rect m1 [expr {$xe - 0.13}] [expr {$y - 0.08}] [expr {$bb + 0.5}] [expr {$y + 0.08}]
}
via1 [expr {$bx + 0.05}] -11.7 [expr {$bx + 0.45}] -11.3
foreach y {-17.5 -20.5} {via1 [expr {$bb + 0.05}] [expr {$y - 0.2}] [expr {$bb + 0.45}] [expr {$y + 0.2}]}
rect m2 $bx -11.75 [expr {$bx + 0.5}] -6.05
via13 [expr {$bx + 0.05}] -6.5 [expr {$bx + 0.45}] -6.1
rect m3 [expr {$rx0 - 0.1}] -6.55 [expr {$bx + 0.5}] -6.05
rect m2 $bb -20.75 [expr {$bb + 0.5}] -9.35
foreach y {-7.0 -8.3} {
    rect m1 [expr {$xr - 0.2}] [expr {$y - 0.08}] [expr {$bx + 0.5}] [expr {$y + 0.08}]
    via1 [expr {$bx + 0.05}] [expr {$y - 0.2}] [expr {$bx + 0.45}] [expr {$y + 0.2}]
}
rect m1 [expr {$xr - 0.2}] -9.68 [expr {$bb + 0.5}] -9.52
via1 [expr {$bb + 0.05}] -9.8 [expr {$bb + 0.45}] -9.4

# diode bands: MND's and NB's gates to their output strips
foreach y {-11.5 -20.5} side {1 1} {
    rect m1 [expr {$xe + 0.4}] $y [expr {$xe + 0.66}] [expr {$y + $side * 0.46}]
    rect m1 [expr {$xe - 0.2}] [expr {$y + $side * 0.30}] [expr {$xe + 0.66}] [expr {$y + $side * 0.46}]
}

# supplies at the left end: vss on metal1, vdd on metal3 from the header's vdd bar, because every
# way down on metal1 or metal2 crosses M1's strap or rail
rect m1 -31.0 -11.58 $ka -11.42
rect m1 -31.0 -20.58 $kd -20.42
tap p [expr {$ka}] -12.35 $xe -12.05
rect m1 -31.0 -12.35 $ka -12.05
tap p [expr {$kd}] -21.35 $xe -21.05
rect m1 -31.0 -21.35 $kd -21.05
tap n [expr {$kc - 0.3}] -16.9 [expr {$xe + 0.3}] -16.6
rect m1 [expr {$kc - 0.13}] -17.5 [expr {$kc + 0.13}] -16.9
rect nwell [expr {$kc - 0.7}] -18.4 [expr {$xe + 0.7}] -16.22
rect m1 [expr {$xe + 0.3}] -16.9 [expr {$xv + 0.75}] -16.6
via13 [expr {$xv - 0.1}] -16.85 [expr {$xv + 0.7}] -16.65
via13 [expr {$xv - 0.1}] [expr {$yv0 + 0.05}] [expr {$xv + 0.7}] [expr {$yv0 + 0.55}]
rect m3 [expr {$xv - 0.15}] -17.0 [expr {$xv + 0.75}] [expr {$yv0 + 0.6}]

# NS's gate to vdd, PS's gate to vss
rect m1 [expr {$ka + 0.5}] -11.21 [expr {$ka + 1.0}] -10.6
via13 [expr {$ka + 0.55}] -10.95 [expr {$ka + 0.95}] -10.65
rect m3 [expr {$ka + 0.5}] -11.0 [expr {$xv + 0.75}] -10.6
rect m1 [expr {$kc + 2.0}] -17.79 [expr {$kc + 2.5}] -18.4
via1 [expr {$kc + 2.05}] -18.35 [expr {$kc + 2.45}] -17.95
rect m2 -30.9 -18.4 [expr {$kc + 2.5}] -17.9
via1 -30.9 -18.35 -30.5 -17.95

# gain step, the RF part left of g's bar: MF with Rp under it, Rp's lower contact into the bar,
# and Cx under x's run with MX at its top edge, so that xs is the plate and one short tab
set xg -34.4
set cw 26.0
set yc [expr {$ysb - 2.39 - $cw / 2}]
set xc [expr {-36.2 - $cw / 2 + 0.2}]

# Rp: the g contact across to the bar, the rp contact up to MF's rail
set yp [expr {$ysb + 1.11}]
lassign [rppd XRp -38.6 $yp 7.0 0.5] - ypt - ypb
rect m1 -35.6 [expr {$ypb - 0.25}] [expr {$xg + 0.4}] [expr {$ypb + 0.11}]
via1 [expr {$xg + 0.05}] [expr {$ypb - 0.2}] [expr {$xg + 0.35}] [expr {$ypb + 0.06}]

# The kit's nmos generator normally contacts each strip along its whole width. The switches are
# drawn with contacts on the middle quarter of each strip only, which shortens the metal1 run
# that each strip shares with its neighbours and so the coupling from x to rp. The longer path through the diffusion to the contacts adds series resistance that the
# capacitance-only extraction omits.
proc covered {percent script} {
    set defaults [sg13g2::sg13_lv_nmos_defaults]
    proc sg13g2::sg13_lv_nmos_defaults {} [list return [dict replace $defaults diffcov $percent]]
    set row [uplevel 1 $script]
    proc sg13g2::sg13_lv_nmos_defaults {} [list return $defaults]
    return $row
}

# sources from the middle of each even strip down to the rail
proc sources {row nf} {
    set pitch [expr {([dict get $row right] - [dict get $row left] - 0.26) / $nf}]
    set y0 [dict get $row y0]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {[dict get $row left] + 0.13 + $k * $pitch}]
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [lindex [dict get $row rail] 0]
    }
}

# The quarter contacts are too short to enclose the strap's vias, so each odd strip gets a pad.
proc pads {row nf} {
    set pitch [expr {([dict get $row right] - [dict get $row left] - 0.26) / $nf}]
    set y0 [dict get $row y0]
    for {set k 1} {$k < $nf} {incr k 2} {
        set x [expr {[dict get $row left] + 0.13 + $k * $pitch}]
        rect m1 [expr {$x - 0.145}] [expr {$y0 - 0.25}] [expr {$x + 0.145}] [expr {$y0 + 0.25}]
    }
}

# MF: rp on its rail, x on its strap, which is the smaller side
set mf [covered 25 {mosrow XMF sg13_lv_nmos -37.3 -2.0 2.0 6 1 none 0}]
sources $mf 6
pads $mf 6
rect m1 [dict get $mf left] [expr {$ypt - 0.1}] [dict get $mf right] [lindex [dict get $mf rail] 1]
lassign [dict get $mf strap] f0 f1 f2 f3

# MX: vss on its rail and tie, then across to the vss bar
set mx [covered 25 {mosrow XMX sg13_lv_nmos -46.6 -5.2 2.0 6 1 rail 0}]
sources $mx 6
pads $mx 6
lassign [dict get $mx rail] u0 u1
rect m1 [dict get $mx right] [expr {min($u0, $u1)}] -30.4 [expr {max($u0, $u1)}]

# x on metal5, from the inverter's x strip to the island above Cx, with a tab up to MF's strap
vias 1 5 -19.2 [expr {$ysb - 0.2}] -18.8 [expr {$ysb + 0.2}]
rect m5 -38.05 [expr {$ysb - 0.25}] -18.75 [expr {$ysb + 0.25}]
set xm [expr {($f0 + $f2) / 2}]
vias 2 5 [expr {$xm - 0.2}] [expr {$f1 + 0.05}] [expr {$xm + 0.2}] [expr {$f3 - 0.05}]
rect m5 [expr {$xm - 0.25}] [expr {$ysb - 0.25}] [expr {$xm + 0.25}] $f3

# Cx: the top plate is reached on TopMetal2 from an island of TopMetal1 1.64 um above it,
# because Magic takes TopMetal1 drawn across the MIM's edge for an unrelated wire (MIM.e).
# xs comes down from MX's strap on a metal5 tab to the bottom plate, clear of the MIM (MIM.i).
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cw doports 0]
place $cap XCx mimcc 1 $xc $yc
set edge [expr {$yc + $cw / 2 - 0.2}]
set near [expr {$edge + 1.64}]
set x1 -38.4
set x2 -36.5
rect m5 [expr {$x1 + 0.35}] [expr {$near + 0.35}] [expr {$x2 - 0.35}] [expr {$near + 1.55}]
rect via5 [expr {$x1 + 0.55}] [expr {$near + 0.55}] [expr {$x2 - 0.55}] [expr {$near + 1.35}]
rect via6 $x1 $near $x2 [expr {$near + 1.9}]
rect via6 $x1 [expr {$edge - 2.0}] $x2 [expr {$edge - 0.1}]
rect m7 [expr {$x1 - 0.05}] [expr {$edge - 2.05}] [expr {$x2 + 0.05}] [expr {$near + 1.95}]
lassign [dict get $mx strap] s0 s1 s2 s3
set xt [expr {($s0 + $s2) / 2}]
vias 2 5 [expr {$xt - 0.2}] [expr {$s1 + 0.05}] [expr {$xt + 0.2}] [expr {$s3 - 0.05}]
rect m5 [expr {$xt - 0.25}] [expr {$edge + 0.6}] [expr {$xt + 0.25}] $s3

# gain step logic right of the drivers: NAND of step and en_s1 (columns A1, A2) into on1_n, its
# inverter I into on1, NAND of step and en_s2 (B1, B2) into shunt_n
set rn 16.16
set rp [expr {$rn + 5.52}]
set cols {}
foreach name {A1 A2 I B1 B2} x {41.5 44.0 46.5 49.0 51.5} wn {1.0 1.0 1.0 2.0 2.0} wp {1.0 1.0 2.0 2.0 2.0} {
    set n [mosrow XMN$name sg13_lv_nmos $x [expr {$rn + $wn / 2 + 0.11}] $wn 1 1 none 0]
    set p [mosrow XMP$name sg13_lv_pmos $x [expr {$rp - $wp / 2 - 0.11}] $wp 1 -1 none 0]
    lassign [dict get $n band] b0 - b1 -
    rect m1 $b0 [expr {$rn + $wn + 0.25}] $b1 [expr {$rp - $wp - 0.25}]
    dict set cols $name [dict create x $x n $n p $p b0 $b0]
}
tap p 39.9 [expr {$rn - 1.22}] 52.3 [expr {$rn - 0.92}]
tap n 39.9 [expr {$rp + 0.92}] 52.3 [expr {$rp + 1.22}]
rect nwell 39.5 [expr {$rp - 2.91}] 52.7 [expr {$rp + 1.6}]

# supplies: vss rails to the tap and across to the vss bar, vdd rails to the tap and along the
# driver's vdd rail
foreach name {A2 I B2} {
    set x [dict get $cols $name x]
    rect m1 [expr {$x - 0.4}] [expr {$rn - 0.95}] [expr {$x + 0.4}] [expr {$rn - 0.5}]
}
foreach name {A1 A2 I B1 B2} {
    set x [dict get $cols $name x]
    rect m1 [expr {$x - 0.4}] [expr {$rp + 0.5}] [expr {$x + 0.4}] [expr {$rp + 0.95}]
}
rect m1 38.0 [expr {$rn - 1.22}] 40.0 [expr {$rn - 0.92}]
rect m1 [dict get [dict get $dv p] right] [expr {$rp + 0.92}] 40.0 [expr {$rp + 1.22}]

# gate pads left of each column, on metal3 for the inputs and metal2 for on1_n
set levels {A1 2.5 A2 1.85 I 1.85 B1 2.5 B2 3.05}
foreach {name level} $levels {
    set x [dict get $cols $name x]
    set y [expr {$rn + $level}]
    rect m1 [expr {$x - 1.2}] [expr {$y - 0.2}] [dict get $cols $name b0] [expr {$y + 0.2}]
    if {$name eq "I"} {
        via1 [expr {$x - 1.15}] [expr {$y - 0.15}] [expr {$x - 0.85}] [expr {$y + 0.15}]
    } else {
        via13 [expr {$x - 1.15}] [expr {$y - 0.15}] [expr {$x - 0.85}] [expr {$y + 0.15}]
    }
}

# drains: joined columns, then on1_n to I's gate and shunt_n out to its pin
proc drain {column row} {
    lassign [dict get [dict get $column $row] strap] x0 y0 x1 y1
    list $x0 $y0 $x1 $y1
}
foreach name {A1 I B1} {
    lassign [drain [dict get $cols $name] n] x0 y0 x1 -
    lassign [drain [dict get $cols $name] p] - - - y1
    rect m2 $x0 $y0 $x1 $y1
}
lassign [drain [dict get $cols A1] p] a0 ya0 - ya1
lassign [drain [dict get $cols A2] p] c0 - c1 -
rect m2 $a0 $ya0 $c1 $ya1
set yi [expr {$rn + 1.85}]
rect m2 $c0 [expr {$yi - 0.15}] $c1 $ya1
rect m2 $c0 [expr {$yi - 0.15}] [expr {[dict get $cols I x] - 0.85}] [expr {$yi + 0.15}]
lassign [drain [dict get $cols B1] p] a0 yb0 - yb1
lassign [drain [dict get $cols B2] p] c0 - c1 -
rect m2 $a0 $yb0 53.5 $yb1
pin shunt_n m2 53.2 [expr {($yb0 + $yb1) / 2}]

# a1 and a2: the upper NMOS's rail, which has no tap, to the lower one's drain
foreach {upper lower} {A1 A2 B1 B2} {
    set x [dict get $cols $upper x]
    lassign [drain [dict get $cols $lower] n] c0 c1 c2 -
    via1 [expr {$x - 0.15}] [expr {$rn - 0.45}] [expr {$x + 0.15}] [expr {$rn - 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$rn - 0.5}] $c2 [expr {$rn - 0.1}]
    rect m2 $c0 [expr {$rn - 0.5}] $c2 $c1
}

# inputs on metal3: step across A1 and B1 to its pin, en_s1 and en_s2 from the drivers' inputs
set ys [expr {$rn + 2.5}]
rect m3 [expr {[dict get $cols A1 x] - 1.2}] [expr {$ys - 0.1}] 53.5 [expr {$ys + 0.1}]
pin step m3 53.2 $ys
foreach inv [list $dh $dc] y {6.95 12.9} column {A2 B2} {
    lassign [dict get $inv in] ix0 iy0 ix1 iy1
    rect m1 [expr {$ix0 - 1.4}] $iy0 $ix0 $iy1
    rect m1 [expr {$ix0 - 1.4}] [expr {$y - 0.05}] [expr {$ix0 - 1.1}] $iy1
    via13 [expr {$ix0 - 1.4}] $y [expr {$ix0 - 1.1}] [expr {$y + 0.3}]
    set target [expr {[dict get $cols $column x] - 1.0}]
    set level [expr {$rn + [dict get $levels $column]}]
    if {$column eq "A2"} {
        rect m3 [expr {$ix0 - 1.45}] [expr {$y - 0.05}] [expr {$target + 0.1}] [expr {$y + 0.35}]
        rect m3 [expr {$target - 0.1}] [expr {$y - 0.05}] [expr {$target + 0.1}] $level
    } else {
        rect m3 [expr {$ix0 - 1.45}] [expr {$y - 0.05}] 39.65 [expr {$y + 0.35}]
        rect m3 39.35 [expr {$y - 0.05}] 39.65 [expr {$level + 0.1}]
        rect m3 39.35 [expr {$level - 0.1}] $target [expr {$level + 0.1}]
    }
}

# on1 over the top of the core on metal4 and down between MX and Rp to both bands, clear of g and x
set xi [dict get $cols I x]
lassign [drain [dict get $cols I] p] d0 - d1 d3
rect m2 $d0 $d3 $d1 24.45
vias 2 4 [expr {$d0 + 0.02}] 24.05 [expr {$d1 - 0.02}] 24.35
set xo -43.7
rect m4 [expr {$xo - 0.25}] 24.0 $d1 24.4
foreach row [list $mf $mx] {
    lassign [dict get $row band] b0 c0 b1 c1
    rect m1 [expr {min($b0, $xo - 0.3)}] $c0 [expr {max($b1, $xo + 0.3)}] $c1
    vias 1 4 [expr {$xo - 0.2}] [expr {$c0 + 0.05}] [expr {$xo + 0.2}] [expr {$c1 - 0.05}]
}
rect m4 [expr {$xo - 0.25}] $c0 [expr {$xo + 0.25}] 24.4

finish lna_core
