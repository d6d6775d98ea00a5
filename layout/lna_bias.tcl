# lna_bias drawn from the kit's device generators; run by make layout, in build/layout

source ../../layout/draw.tcl

# via pads centred on (x, y), tall enough for the metals' minimum area
proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via13c {x y} {
    via13 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc via3c {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the centre x of a row's drain strap
proc drain {row} {
    lassign [dict get $row strap] x1 - x2
    expr {($x1 + $x2) / 2}
}

load lna_bias_draw

# mirror row: MB1:MB2 as ABBA with drains at the ends and the middle, MB0 in M1's unit finger, the
# clamps beside them; every source on one vss rail
set mb [matchrow XMB sg13_lv_nmos 0 0 2.0 1.0 {iref s pgate s iref} 1 rail]
set mcv [mosrow XMCV sg13_lv_nmos 13.0 -0.5 1.0 2 1 rail 0]
set mcr [mosrow XMCR sg13_lv_nmos -7.0 -0.5 1.0 1 1 rail 0]
set mcg [mosrow XMCG sg13_lv_nmos -12.0 0 2.0 4 1 rail 0]
rect m1 -13.2 -1.7 27.0 -1.11
pin vss m1 -9.0 -1.4

# MB0's ten fingers and MBS as an eleventh in one diffusion, with a dummy at each end. MB0's drains
# are the odd strips 1 to 11, so MBS shares drain strip 11 and ends on its own source strip 12
# (bs). The left dummy is tied to vb and the right one to bs.
set x0 8.255
set y0 -0.5
set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 0.13 nf 13 conn_gates 0 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set pitch [place $cell XMB0 ndc 13 $x0 $y0]
set strips {}
for {set k 0} {$k < 14} {incr k} {
    lappend strips [expr {$x0 + ($k - 6.5) * $pitch}]
}
lassign [list [lindex $strips 0] [lindex $strips 11] [lindex $strips 12] [lindex $strips 13]] xl xd xs xr

# Gate band over the left dummy and the eleven fingers. Strip 11 joins vb through the band rather
# than the strap, because the strap reaching it would leave bs's pad at the bare metal2 spacing.
rect m1 [expr {$xl - 0.13}] [expr {$y0 + 0.64}] [expr {$xs - $pitch / 2 + 0.13}] [expr {$y0 + 1.30}]
foreach x [list $xl $xd] {
    rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.38}] [expr {$x + 0.13}] [expr {$y0 + 0.80}]
}

# right dummy's gate to its outer strip
rect m1 [expr {$xr - 0.13}] [expr {$y0 + 0.38}] [expr {$xr + 0.13}] [expr {$y0 + 0.80}]
rect m1 [expr {$xr - $pitch / 2 - 0.13}] [expr {$y0 + 0.64}] [expr {$xr + 0.13}] [expr {$y0 + 0.80}]

# drains 1 to 9 on the vb strap, sources to the rail, bs out below the rail on metal2
foreach k {1 3 5 7 9} {
    set x [lindex $strips $k]
    rect via1 [expr {$x - 0.1}] [expr {$y0 - 0.2}] [expr {$x + 0.1}] [expr {$y0 + 0.2}]
}
rect m2 [expr {[lindex $strips 1] - 0.15}] [expr {$y0 - 0.25}] [expr {[lindex $strips 9] + 0.15}] [expr {$y0 + 0.25}]
foreach k {2 4 6 8 10} {
    set x [lindex $strips $k]
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.43}] [expr {$x + 0.13}] [expr {$y0 - 0.61}]
}
rail p $xl $xr $y0 0.5 1 rail
foreach x [list $xs $xr] {
    rect via1 [expr {$x - 0.1}] [expr {$y0 - 0.2}] [expr {$x + 0.1}] [expr {$y0 + 0.2}]
}
rect m2 [expr {$xs - 0.15}] [expr {$y0 - 0.25}] [expr {$xr + 0.15}] [expr {$y0 + 0.25}]

# MSA (step) and MSB (en_s1) in series from bs to the vss rail, sharing bs2 in one diffusion
set xm 16.5
set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l 0.13 nf 2 conn_gates 0 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set pitch [place $cell XMS ndc 2 $xm 0]
set xa [expr {$xm - $pitch / 2}]
set xb [expr {$xm + $pitch / 2}]
rect m1 15.3 1.14 [expr {$xa + 0.13}] 1.8
rect m1 [expr {$xb - 0.13}] 1.14 17.7 1.8
rect m1 [expr {$xm + $pitch - 0.13}] -0.93 [expr {$xm + $pitch + 0.13}] -1.11
rail p [expr {$xm - $pitch}] [expr {$xm + $pitch}] 0 1.0 1 rail
set x [expr {$xm - $pitch}]
via1 [expr {$x - 0.1}] -0.2 [expr {$x + 0.1}] 0.2
rect m2 [expr {$x - 0.15}] -2.45 [expr {$x + 0.15}] 0.25
rect m2 [expr {$xr - 0.15}] -2.45 [expr {$x + 0.15}] -2.15
rect m2 [expr {$xr - 0.15}] -2.45 [expr {$xr + 0.15}] $y0

# MP1:MP2 above, MP1's two drains among MP2's twenty, symmetric about the middle
set roles {}
for {set j 0} {$j < 22} {incr j} {
    lappend roles s [expr {$j == 5 || $j == 16 ? "pgate" : "vb"}]
}
lappend roles s
set mp [matchrow XMP sg13_lv_pmos 0 6.0 2.0 0.5 $roles -1 rail]
set mpu [mosrow XMPU sg13_lv_pmos 23.0 6.5 1.0 1 -1 rail 0]
rect m1 -21.5 7.11 22.7 7.7
pin vdd m1 -19.0 7.4

# iref: MB's band and MCR's drain to MB's iref strap
rect m2 -2.15 0.15 -1.85 1.8
via1 -2.1 1.2 -1.9 1.75
rect m2 -6.9 0.15 -4.2 0.75
rect m2 -6.9 -0.75 -6.6 0.75
pin iref m2 -5.5 0.45

# pgate: MB's middle drain, MP's band and MP1's drains on metal3, on to MPU's drain
rect m3 -0.15 -0.6 0.15 6.6
rect m2 -0.2 -0.75 0.2 -0.15
via2 0 -0.45
via13c 0 4.5
via2 0 6.45
rect m2 9.7 6.25 23.4 6.75

# vb: MB0's drain and band, MCV's drain, MP2's drains, and up to the passes' rail. MCV's drain is
# reached on metal3, since bs leaves strip 12 on metal2 in between.
rect m2 7.85 -0.75 8.15 5.85
via1 7.9 0.25 8.1 0.7
via2 9.3 $y0
via2 13.0 $y0
rect m3 9.3 [expr {$y0 - 0.15}] 13.0 [expr {$y0 + 0.15}]
rect m2 -15.15 5.25 -14.85 8.59
via1 -15.1 8.05 -14.9 8.54

# sleep and hold tracks between the rows
rect m1 -7.13 2.2 13.4 2.5
rect m1 -7.13 0.5 -6.87 2.5
rect m1 12.9 0.5 13.2 2.5
rect m1 -12.9 2.9 -3.3 3.2
rect m1 -12.6 1.5 -12.3 3.2
via13c -3.5 3.05

# passes from vb: MBY to gn, MR1 to Rb1, MR2 to Rb2, MBY2 to g2; the n-well is MP's
set mby [mosrow XMBY sg13_lv_pmos -12.0 9.7 2.0 20 1 none]
set mr1 [mosrow XMR1 sg13_lv_pmos -3.5 9.7 2.0 2 1 none]
set mr2 [mosrow XMR2 sg13_lv_pmos 3.5 9.7 2.0 8 1 none]
set mby2 [mosrow XMBY2 sg13_lv_pmos 21.5 9.7 2.0 2 1 none]
rect m1 [dict get $mby left] 8.0 [dict get $mby2 right] 8.59

# gn on metal3 from MCG's drain past MBY's drain to Rb1
lassign [rppd XRb1 -8.0 12.8 1.0 5.5 90] xg - xr1 -
lassign [rppd XRb2 14.0 12.8 1.0 19.0 90] xr2 - xo -
rect m3 -12.15 0 -11.85 12.95
via2 -12 0
via2 -12 9.7
rect m3 -12.15 12.65 $xg 12.95
rect m1 [expr {$xg - 0.15}] 12.6 [expr {$xg + 0.15}] 13.0
via13c $xg 12.8
pin gn m3 -12 5.0

# rb1 and rb2 down to the pass drains on metal2
foreach x [list $xr1 $xr2] {
    rect m1 [expr {$x - 0.15}] 12.6 [expr {$x + 0.15}] 13.0
    via1 [expr {$x - 0.1}] 12.7 [expr {$x + 0.1}] 12.9
    rect m2 [expr {$x - 0.15}] 9.45 [expr {$x + 0.15}] 12.95
}
rect m2 $xr1 9.45 [lindex [dict get $mr1 strap] 2] 9.95
rect m2 [lindex [dict get $mr2 strap] 2] 9.45 $xr2 9.95
rect m1 [expr {$xo - 0.15}] 12.6 [expr {$xo + 0.15}] 13.0
pin g2 m1 $xo 12.8

# MBY2's drain to g2's end of Rb2
rect m2 [lindex [dict get $mby2 strap] 0] 9.45 [expr {$xo + 0.15}] 9.95
rect m2 [expr {$xo - 0.15}] 9.45 [expr {$xo + 0.15}] 12.95
via1 [expr {$xo - 0.1}] 12.7 [expr {$xo + 0.1}] 12.9

# Release logic in one row of columns, each an nmos below a pmos with their bands joined into the
# input: vss rail at 14.5, vdd rail at 22.0. Each column is {x nmos wn pmos wp tap joined}: tap
# none marks the upper nmos of a series pair, whose rail is the node between the pair, and joined
# 0 keeps the two drains apart.
set yb 14.5
set yt 22.0
set columns {
    XMNW1 -17.0 0.0 sg13_lv_nmos 2.0 XMPW1 2.0 none 1
    XMNW2 -14.5 0.0 sg13_lv_nmos 2.0 XMPW2 2.0 rail 0
    XMNB -12.0 0.0 sg13_lv_nmos 1.0 XMPB 2.0 rail 1
    XMNS -9.5 0.0 sg13_lv_nmos 1.0 XMPS 2.0 rail 1
    XMNE -7.0 0.0 sg13_lv_nmos 0.5 XMPE 1.0 rail 1
    XMND -4.5 0.0 sg13_lv_nmos 1.0 XMPD 1.0 rail 0
    XMNL -2.0 0.0 sg13_lv_nmos 0.5 XMPL 1.0 rail 1
    XMNK 0.5 0.0 sg13_lv_nmos 0.5 XMPK 1.0 rail 1
    XMNN2 3.0 0.0 sg13_lv_nmos 1.0 XMPN2 1.0 rail 0
    XMNN1 5.5 0.0 sg13_lv_nmos 1.0 XMPN1 1.0 none 1
}
set col [dict create]
foreach {nname x - - wn pname wp tap joined} $columns {
    set n [mosrow $nname sg13_lv_nmos $x [expr {$yb + $wn / 2.0 + 0.7}] $wn 1 1 $tap 0]
    set p [mosrow $pname sg13_lv_pmos $x [expr {$yt - $wp / 2.0 - 0.7}] $wp 1 -1 rail 0]
    lassign [dict get $n band] - - - ny
    lassign [dict get $p band] - py
    rect m1 [expr {$x - 0.13}] $ny [expr {$x + 0.13}] $py
    set xd [drain $n]
    if {$joined} {
        rect m2 [expr {$xd - 0.15}] [dict get $n y0] [expr {$xd + 0.15}] [dict get $p y0]
    }
    dict set col $nname [dict create x $x xd $xd n $n p $p]
}
rect m1 -14.9 $yb 3.4 [expr {$yb + 0.59}]
rect m1 -21.5 [expr {$yt - 0.59}] 5.9 $yt
rect m1 -21.5 7.11 -21.0 $yt
rect nwell -18.0 18.0 6.8 [expr {$yt + 0.38}]

# an input at column c: a stub left of its band to a via up to metal3 at y
proc input {c y} {
    global col
    set x [dict get $col $c x]
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via13c [expr {$x - 0.85}] $y
    expr {$x - 0.85}
}
proc output {c y} {
    global col
    via2 [dict get $col $c xd] $y
    dict get $col $c xd
}
proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# the nodes inside the two nand gates, under their rails on metal2
foreach {lower upper} {XMNW2 XMNW1 XMNN2 XMNN1} {
    set xd [dict get $col $lower xd]
    set xu [dict get $col $upper x]
    rect m2 [expr {$xd - 0.15}] [expr {$yb + 0.1}] [expr {$xd + 0.15}] [dict get $col $lower n y0]
    rect m2 [expr {min($xd, $xu) - 0.15}] [expr {$yb + 0.1}] [expr {max($xd, $xu) + 0.15}] [expr {$yb + 0.4}]
    via1 [expr {$xu - 0.1}] [expr {$yb + 0.15}] [expr {$xu + 0.1}] [expr {$yb + 0.35}]
}

# pmos drains of the nand gates that are not joined to their nmos
foreach {c y} {XMNW2 19.0 XMNN2 16.6} {
    set xd [dict get $col $c xd]
    rect m2 [expr {$xd - 0.15}] $y [expr {$xd + 0.15}] [dict get $col $c p y0]
}

# hold to MCG and MR1
track 16.0 [output XMNS 16.0] -3.5
rect m3 -3.65 3.05 -3.35 16.0
via13c -3.5 11.2

# late_n to MR2, window_n to MBY
track 16.6 [output XMNN2 16.6] [output XMNN1 16.6]
rect m3 3.35 11.2 3.65 16.6
via13c 3.5 11.2
output XMNW1 19.0
track 19.0 [output XMNW2 19.0] -18.5
rect m3 -18.65 11.05 -18.35 19.0
track 11.2 -18.5 -16.5
via13c -16.5 11.2
via3c -18.5 11.2
rect m4 -18.5 11.05 9.5 11.35
via3c 9.5 11.2
via2 9.5 11.2
rect m2 9.5 11.05 21.5 11.35
via1 21.4 11.1 21.6 11.3

# sleep to MCV and MCR
track 17.2 [output XMNB 17.2] 12.0
rect m3 11.85 2.35 12.15 17.2
via13c 12.0 2.35

# en_b to the sleep inverter and MPU
track 19.0 [input XMNB 19.0] 23.0
rect m3 22.85 5.4 23.15 19.0
via13c 23.0 5.4
pin en_b m3 20.0 19.0

# en_s1, en_s2
track 17.8 [input XMNW1 17.8] [input XMNE 17.8]
input XMNS 17.8
pin en_s1 m3 -16.0 17.8
set x [input XMNN1 17.8]
pin en_s2 m3 $x 17.8

# step beside en_s1, and both over to MSA and MSB on metal4
via3c -16.0 17.2
pin step m3 -16.0 17.2
rect m4 -16.0 17.05 15.7 17.35
rect m4 15.4 1.47 15.7 17.35
via3c -8.5 17.8
rect m4 -8.5 17.65 17.6 17.95
rect m4 17.3 1.47 17.6 17.95
foreach x {15.55 17.45} {
    via13c $x 1.47
    via3c $x 1.47
}

# early_n, late_b, late
track 17.8 [output XMNE 17.8] [input XMND 17.8]
output XMNL 18.4
track 18.4 [input XMNK 18.4] [input XMNW2 18.4]
track 17.8 [output XMNK 17.8] [input XMNN2 17.8]

# vss and vdd of the logic
via13c 1.75 [expr {$yb + 0.3}]
via13c 1.75 -1.4
rect m3 1.6 -1.4 1.9 [expr {$yb + 0.3}]

# release delay: MPD through Rd into Cd, MND discharging it
lassign [rppd XRd 4.72 24.5 0.5 40.0 90] xrd - xdl -
set xd [dict get $col XMND xd]
rect m2 [expr {$xd - 0.15}] [dict get $col XMND p y0] [expr {$xd + 0.15}] 24.65
rect m2 $xrd 24.35 $xd 24.65
rect m1 [expr {$xrd - 0.15}] 24.3 [expr {$xrd + 0.15}] 24.7
via1 [expr {$xrd - 0.1}] 24.4 [expr {$xrd + 0.1}] 24.6
rect m2 [expr {$xd - 0.15}] [dict get $col XMND n y0] [expr {$xd + 0.15}] 19.6
track 19.6 [output XMND 19.6] 25.0
input XMNL 19.6
rect m1 [expr {$xdl - 0.15}] 24.3 [expr {$xdl + 0.15}] 24.7
via13c $xdl 24.5
rect m3 [expr {$xdl - 0.15}] 19.6 [expr {$xdl + 0.15}] 24.5

# Cd: the bottom plate to vss. The top plate is reached from above, on TopMetal2 to an island of
# TopMetal1 and down, because Magic takes TopMetal1 drawn out across the MIM's edge for unrelated
# metal (MIM.e).
set cap [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 doports 0]
box values 41um 10um 41um 10um
getcell $cap child 0 0
identify XCd
rect m6 23.5 18.1 26.5 21.1
rect via6 24.0 18.6 26.0 20.6
rect m7 23.5 18.1 34.0 21.1
rect via6 30.5 18.6 32.5 20.6
rect m5 24.49 19.09 25.51 20.11
rect via5 24.69 19.29 25.31 19.91
rect m4 24.7 19.3 25.3 19.9
rect via4 24.85 19.45 25.15 19.75
rect via3 24.9 19.5 25.1 19.7
rect m3 24.7 19.3 25.3 19.9
rect m5 25.5 -2.0 27.8 -0.8
rect m4 25.7 -1.7 26.5 -1.1
rect via4 25.8 -1.6 26.4 -1.2
via13 25.8 -1.6 26.4 -1.2
rect via3 25.8 -1.6 26.4 -1.2

finish lna_bias
