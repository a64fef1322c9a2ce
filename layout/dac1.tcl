#------------------------------------------------------------------------------
# dac1.tcl    First-integrator feedback DAC, common-centroid MIM array
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# drawing helpers
#------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# one cut between metal n and n+1 at (x, y), with its landing pads
proc via {n x y} {
    set lo [lindex {- m1 m2 m3 m4} $n]
    set hi [lindex {- m2 m3 m4 m5} $n]
    rect $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n > $from} { rect m$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
        via $n $x $y
    }
}

# offset d from a row's base y0, away from the array (s = 1 up, -1 down)
proc yy {d} {
    upvar 1 y0 y0 s s
    expr {$y0 + $s*$d}
}

proc pin {name layer x y} {
    rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    box $x $y $x $y
    label $name c $layer
}

# A MOS from the kit's generator, flattened. xd is the left diffusion edge; the
# diffusion edge nearer the array sits at yd, the gate contacts on the far side
# (s = 1 above, s = -1 below). Returns the S/D strip and gate x positions.
# Every generated device takes a fresh instance name: reusing one crashed
# Magic. The generator's own labels are erased so they name no net.
set ::devno 0
proc mos {type w l nf s xd yd} {
    set name d[incr ::devno]

    # diffusion offset from the generator's origin: its well (pmos), and the
    # gate contacts when they sit below
    set p [expr {$type eq "pmos" ? 0.31 : 0.0}]
    if {$s > 0} {
        set ybot $yd
        set oy [expr {$type eq "pmos" ? 0.31 : 0.18}]
        set tc 1; set bc 0
    } else {
        set ybot [expr {$yd - $w}]
        set oy 0.37
        set tc 0; set bc 1
    }
    box [expr {$xd - $p}] [expr {$ybot - $oy}] [expr {$xd - $p}] [expr {$ybot - $oy}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        topc $tc botc $bc viagate 0 viadrn 0 viasrc 0
    select cell $name
    set bb [box values]
    flatten -doinplace $name
    box {*}$bb
    erase labels
    set pitch [expr {$l + 0.38}]               ;# contact to contact
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$xd + 0.15 + $k*$pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$xd + 0.34 + $l/2.0 + $k*$pitch}] }
    return [list $strips $gates $ybot [expr {$ybot + $w}]]
}

# gate contacts tied in Metal1 and carried out to the M2 line at ylev
proc gatebar {dev s ylev} {
    lassign $dev strips gates ybot ytop
    set x1 [expr {[lindex $gates 0] - 0.18}]
    set x2 [expr {[lindex $gates end] + 0.18}]
    if {$s > 0} {
        rect m1 $x1 [expr {$ytop + 0.14}] $x2 [expr {$ytop + 0.30}]
        set xg [lindex $gates 0]
        rect m1 [expr {$xg - 0.18}] [expr {$ytop + 0.14}] [expr {$xg + 0.18}] [expr {$ylev + 0.2}]
    } else {
        rect m1 $x1 [expr {$ybot - 0.30}] $x2 [expr {$ybot - 0.14}]
        set xg [lindex $gates 0]
        rect m1 [expr {$xg - 0.18}] [expr {$ybot - 0.14}] [expr {$xg + 0.18}] [expr {$ylev - 0.2}]
    }
    via 1 $xg $ylev
    return $xg
}

# strips k (a list) dropped onto the M2 line at y
proc tap {dev ks y} {
    foreach k $ks { via 1 [lindex [lindex $dev 0] $k] $y }
}

proc hline {layer x1 x2 y {w 0.4}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vline {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }

# substrate or well tie strip with its Metal1
proc bodytie {kind x1 x2 y} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    rect $d $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect $c [expr {$x1+0.15}] [expr {$y-0.13}] [expr {$x2-0.15}] [expr {$y+0.13}]
    rect m1 [expr {$x1+0.1}] [expr {$y-0.2}] [expr {$x2-0.1}] [expr {$y+0.2}]
}

#------------------------------------------------------------------------------
# floorplan
#------------------------------------------------------------------------------
drc off
file mkdir build/mag
cd build/mag
catch {file delete dac1.mag}
load dac1
box 0 0 0 0

set PX   11.4                          ;# unit pitch: 9.4 um plate, 2 um gap
set XA   6.0                           ;# left edge of the array
set ROWY {0.0 13.6 25.0 38.6}          ;# dummy, n row, p row, dummy
set YTN  11.5                          ;# topn spine, channel of 4.2 um
set YTP  36.5                          ;# topp spine
set YP   53.0                          ;# p switch row, diffusion bottom
set YN   -5.0                          ;# n switch row, diffusion top
set XR   222.0                         ;# right of the array: spine drops

proc colx {c} { return [expr {$::XA + ($c + 1) * $::PX}] }

#------------------------------------------------------------------------------
# unit capacitors
#------------------------------------------------------------------------------
# Element e: p unit in row 2, column e; n unit in row 1, column 16 - e. The
# array is point-symmetric, so every element's two units share the centre.
proc unit {c r} {
    set x [colx $c]
    set y [lindex $::ROWY $r]
    box $x $y $x $y
    set name u[incr ::devno]
    magic::gencell sg13g2::cap_cmim $name w 8.2 l 8.2
    select cell $name
    set bb [box values]
    flatten -doinplace $name
    box {*}$bb
    erase labels
}

for {set c -1} {$c <= 17} {incr c} {
    for {set r 0} {$r < 4} {incr r} { unit $c $r }
}

#------------------------------------------------------------------------------
# top-plate spines
#------------------------------------------------------------------------------
# TopMetal1 keeps 1.7 um from every MIM edge in the channels (MIM.e, TM1.b);
# each unit reaches its spine by one 2 um stub of the same shape.
rect m6 $XA [expr {$YTP-1.0}] [expr {$XR+2.2}] [expr {$YTP+1.0}]
rect m6 $XA [expr {$YTN-1.0}] [expr {$XR+2.2}] [expr {$YTN+1.0}]
for {set c 0} {$c <= 16} {incr c} {
    set xc [expr {[colx $c] + 4.7}]
    rect m6 [expr {$xc-1.0}] [expr {[lindex $ROWY 2] + 8.6}] [expr {$xc+1.0}] $YTP
    rect m6 [expr {$xc-1.0}] [expr {[lindex $ROWY 1] + 0.8}] [expr {$xc+1.0}] $YTN
}

# drop to Metal2 right of the array
foreach y [list $YTP $YTN] {
    set xd [expr {$XR + 1.2}]
    rect m5 [expr {$xd-1.0}] [expr {$y-1.0}] [expr {$xd+1.0}] [expr {$y+1.0}]
    rect via5 [expr {$xd-0.5}] [expr {$y-0.5}] [expr {$xd+0.5}] [expr {$y+0.5}]
    stack $xd $y 2 5
}

#------------------------------------------------------------------------------
# dummy ring
#------------------------------------------------------------------------------
# Every dummy has its top plate tied to its own bottom plate by a TopMetal1
# stub on a Metal5 tab, and the ring's plates are joined in Metal5 to vss.
proc dummy {c r} {
    set x [colx $c]
    set y [lindex $::ROWY $r]
    set xc [expr {$x + 4.7}]
    set yc [expr {$y + 4.7}]
    if {$r == 3} {
        rect m5 [expr {$xc-1.0}] [expr {$y+9.4}] [expr {$xc+1.0}] [expr {$y+11.2}]
        rect m6 [expr {$xc-1.0}] [expr {$y+8.6}] [expr {$xc+1.0}] [expr {$y+11.3}]
        rect via5 [expr {$xc-0.5}] [expr {$y+9.8}] [expr {$xc+0.5}] [expr {$y+10.8}]
    } elseif {$r == 0} {
        rect m5 [expr {$xc-1.0}] [expr {$y-1.8}] [expr {$xc+1.0}] $y
        rect m6 [expr {$xc-1.0}] [expr {$y-1.9}] [expr {$xc+1.0}] [expr {$y+0.8}]
        rect via5 [expr {$xc-0.5}] [expr {$y-1.4}] [expr {$xc+0.5}] [expr {$y-0.4}]
    } elseif {$c < 0} {
        rect m5 [expr {$x-1.8}] [expr {$yc-1.0}] $x [expr {$yc+1.0}]
        rect m6 [expr {$x-1.9}] [expr {$yc-1.0}] [expr {$x+0.8}] [expr {$yc+1.0}]
        rect via5 [expr {$x-1.4}] [expr {$yc-0.5}] [expr {$x-0.4}] [expr {$yc+0.5}]
    } else {
        rect m5 [expr {$x+9.4}] [expr {$yc-1.0}] [expr {$x+11.2}] [expr {$yc+1.0}]
        rect m6 [expr {$x+8.6}] [expr {$yc-1.0}] [expr {$x+11.3}] [expr {$yc+1.0}]
        rect via5 [expr {$x+9.8}] [expr {$yc-0.5}] [expr {$x+10.8}] [expr {$yc+0.5}]
    }
}

for {set c -1} {$c <= 17} {incr c} {
    dummy $c 0
    dummy $c 3
    if {$c < 17} {
        foreach r {0 3} {
            set y [expr {[lindex $ROWY $r] + 4.7}]
            rect m5 [expr {[colx $c]+9.4}] [expr {$y-1.0}] [colx [expr {$c+1}]] [expr {$y+1.0}]
        }
    }
}
foreach c {-1 17} {
    dummy $c 1
    dummy $c 2
    set xc [expr {[colx $c] + 4.7}]
    foreach r {0 1 2} {
        set y1 [expr {[lindex $ROWY $r] + 9.4}]
        set y2 [lindex $ROWY [expr {$r+1}]]
        rect m5 [expr {$xc-1.0}] $y1 [expr {$xc+1.0}] $y2
    }
}

#------------------------------------------------------------------------------
# bottom plates and drive lines
#------------------------------------------------------------------------------
# Each bottom plate leaves by one via stack at its outer edge and one Metal3
# line straight to its switches: 34 equal wires. The drive lines cross under
# the array in Metal2, shielded by the plates, and each crosses both spines
# once, so what it couples into topp it also couples into topn.
for {set e 0} {$e <= 16} {incr e} {
    set xp [expr {[colx $e] + 4.7}]
    set xn [expr {[colx [expr {16-$e}]] + 4.7}]
    set yb [expr {[lindex $ROWY 2] + 8.95}]
    stack $xp $yb 3 5
    vline m3 $xp $yb [expr {$YP + 1.7}]
    set yb [expr {[lindex $ROWY 1] + 0.45}]
    stack $xn $yb 3 5
    vline m3 $xn $yb [expr {$YN - 1.7}]

    foreach {net dx yt yl} [list v 3.0 [expr {15.0 + 1.1*$e}] 5.0 vb 2.0 [expr {15.55 + 1.1*$e}] 5.8] {
        hline m2 [expr {$xp-$dx}] [expr {$xn+$dx}] $yt 0.28
        via 2 [expr {$xp-$dx}] $yt
        via 2 [expr {$xn+$dx}] $yt
        vline m3 [expr {$xp-$dx}] $yt [expr {$YP + 8.0}] 0.3
        vline m3 [expr {$xn+$dx}] $yt [expr {$YN - $yl}] 0.3
    }
    pin v$e  m3 [expr {$xp-3.0}] [expr {$YP + 7.6}]
    pin vb$e m3 [expr {$xp-2.0}] [expr {$YP + 7.6}]
}

#------------------------------------------------------------------------------
# element switches
#------------------------------------------------------------------------------
# One half of an element: s = 1 the p half above the array, s = -1 the n half
# below. Rails at 0.5 (rb), 1.5 (plate) and 2.5 um (bus) from the array side.
proc halfslice {c s} {
    set x [colx $c]
    set xc [expr {$x + 4.7}]
    if {$s > 0} {
        set y0 $::YP
        set rb   [mos nmos 2.0 0.5 1 $s [expr {$x+1.0}] $y0]   ;# bp to rbp
        set tgn  [mos nmos 4.0 0.3 1 $s [expr {$x+3.2}] $y0]   ;# bp to busp, n and p
        set tgp  [mos pmos 4.0 0.3 1 $s [expr {$x+7.0}] $y0]
        tap $rb 1 [yy 0.5]
        set gv  [list $tgn]
        set gvb [list $rb $tgp]
        set xv  [expr {$xc - 3.0}]
        set xvb [expr {$xc - 2.0}]
        rect nwell [expr {$x+6.2}] [yy -1.75] [expr {$x+8.8}] [yy 4.62]
        bodytie p [expr {$x+0.8}] [expr {$x+4.4}] [yy -1.05]
        bodytie n [expr {$x+6.6}] [expr {$x+8.4}] [yy -1.05]
        set xs [expr {$x+2.6}]
    } else {
        set y0 $::YN
        set tgn  [mos nmos 4.0 0.3 1 $s [expr {$x+1.0}] $y0]   ;# bn to busn, n and p
        set rb   [mos pmos 2.0 0.3 1 $s [expr {$x+3.2}] $y0]   ;# bn to rbn
        set tgp  [mos pmos 4.0 0.3 1 $s [expr {$x+7.0}] $y0]
        tap $rb 1 [yy 0.5]
        set gv  [list $tgn $rb]
        set gvb [list $tgp]
        set xv  [expr {$xc + 3.0}]
        set xvb [expr {$xc + 2.0}]
        rect nwell [expr {$x+2.4}] [yy -1.75] [expr {$x+8.8}] [yy 4.62]
        bodytie p [expr {$x+0.5}] [expr {$x+2.0}] [yy -1.05]
        bodytie n [expr {$x+2.8}] [expr {$x+8.4}] [yy -1.05]
        set xs [expr {$x+1.25}]
    }

    # plate, bus
    foreach d [list $rb $tgn $tgp] { tap $d 0 [yy 1.5] }
    hline m2 [expr {$x+1.0}] [expr {$x+7.4}] [yy 1.5]
    via 2 $xc [yy 1.5]
    tap $tgn 1 [yy 2.5]
    tap $tgp 1 [yy 2.5]

    # body ties
    vline m1 $xs [yy -1.05] [yy -2.2]
    via 1 $xs [yy -2.0]
    vline m1 [expr {$x+7.5}] [yy -1.05] [yy -3.0]
    via 1 [expr {$x+7.5}] [yy -2.8]

    # gates
    foreach devs [list $gv $gvb] xl [list $xv $xvb] lev {5.0 5.8} {
        set xs [list $xl]
        foreach d $devs { lappend xs [gatebar $d $s [yy $lev]] }
        hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [yy $lev]
        via 2 $xl [yy $lev]
    }
}

for {set c 0} {$c <= 16} {incr c} {
    halfslice $c 1
    halfslice $c -1
}

#------------------------------------------------------------------------------
# rails
#------------------------------------------------------------------------------
set XE 240.0
foreach {s y0 bus} [list 1 $YP busp -1 $YN busn] {
    foreach d {0.5 2.5 -2.0 -2.8} { hline m2 $XA $XE [yy $d] }
    pin $bus m2 [expr {$XA + 1.0}] [yy 2.5]
}

#------------------------------------------------------------------------------
# reference and reset switches
#------------------------------------------------------------------------------
# Devices with the same gate sit at the same x above and below, so each gate
# is one Metal3 line through the cell. 16u is drawn as four fingers of 4u,
# 8u as two.
foreach {s y0} [list 1 $YP -1 $YN] {
    # g2: rbp or busn to vrefn; g2b: busp or rbn to vrefp
    if {$s > 0} {set yg2 0.5; set yg2b 2.5} else {set yg2 2.5; set yg2b 0.5}
    set g2d  [mos nmos 4.0 0.13 4 $s 226.0 $y0]
    tap $g2d {0 2 4} [yy $yg2]
    tap $g2d {1 3} [yy 3.5]
    set g2bd [mos pmos 4.0 0.13 4 $s 235.5 $y0]
    tap $g2bd {0 2 4} [yy $yg2b]
    tap $g2bd {1 3} [yy 3.5]

    # h1b: rb to vcm; rstb: bus to vcm
    set h1bd [mos pmos 4.0 0.3 2 $s 230.0 $y0]
    tap $h1bd {0 2} [yy 0.5]
    tap $h1bd 1 [yy 1.5]
    set rstd [mos pmos 2.0 0.3 1 $s 233.0 [yy 1.0]]
    tap $rstd 0 [yy 1.5]
    tap $rstd 1 [yy 2.5]

    # vrefn (g2 side), vcm, vrefp (g2b side)
    hline m2 226.4 228.1 [yy 3.5]
    via 2 227.9 [yy 3.5]
    hline m2 230.6 233.4 [yy 1.5]
    via 2 232.2 [yy 1.5]
    hline m2 235.9 237.7 [yy 3.5]
    via 2 237.5 [yy 3.5]

    foreach d [list $g2d $h1bd $rstd $g2bd] n {g2 h1b rstb g2b} {
        set xg($n) [gatebar $d $s [yy 5.0]]
        stack $xg($n) [yy 5.0] 1 3
    }

    rect nwell 229.2 [yy -1.75] 238.6 [yy 4.62]
    bodytie p 225.8 228.5 [yy -1.05]
    vline m1 227.0 [yy -1.05] [yy -2.2]
    via 1 227.0 [yy -2.0]
    bodytie n 229.6 238.2 [yy -1.05]
    vline m1 234.4 [yy -1.05] [yy -3.0]
    via 1 234.4 [yy -2.8]
}
foreach n {g2 h1b rstb g2b} {
    vline m3 $xg($n) [expr {$YN - 5.0}] [expr {$YP + 5.0}]
    pin $n m3 $xg($n) 30.0
}
foreach {n x y} {vrefn 227.9 3.5 vcm 232.2 1.5 vrefp 237.5 3.5} {
    vline m3 $x [expr {$YN - $y}] [expr {$YP + $y}]
    pin $n m3 $x 30.0
}

# supplies joined on the right; the dummy ring tied at its corner
foreach {n x y} {vdd 239.0 2.8 vss 239.7 2.0} {
    vline m3 $x [expr {$YN + $y}] [expr {$YP - $y}]
    via 2 $x [expr {$YN + $y}]
    via 2 $x [expr {$YP - $y}]
    pin $n m3 $x 30.0
}
set xd [expr {$XA + 2.0}]
stack $xd [expr {[lindex $ROWY 3] + 8.9}] 3 5
vline m3 $xd 14.45 [expr {$YP - 2.0}]
via 2 $xd [expr {$YP - 2.0}]

# The outermost drive tracks would see the spines past the plates' edges:
# a vss track shields each edge of the track bundle.
foreach y {14.45 33.7} {
    hline m2 $xd [expr {[colx 17] - 1.0}] $y 0.28
    via 2 $xd $y
}

#------------------------------------------------------------------------------
# top-plate switches
#------------------------------------------------------------------------------
# ph2 to the summing nodes (8u as two fingers), ph1e to vcmi
set y0 22.0
set s 1
set t2p [mos nmos 4.0 0.13 2 1 243.0 $y0]
set t1p [mos nmos 4.0 0.13 1 1 245.0 $y0]
set t1n [mos nmos 4.0 0.13 1 1 246.6 $y0]
set t2n [mos nmos 4.0 0.13 2 1 248.2 $y0]
tap $t2p {0 2} [yy 0.4]
tap $t1p 0 [yy 0.4]
tap $t1n 0 [yy 1.2]
tap $t2n {0 2} [yy 1.2]
tap $t1p 1 [yy 2.0]
tap $t1n 1 [yy 2.0]
tap $t2p 1 [yy 2.8]
tap $t2n 1 [yy 3.6]
hline m2 241.1 245.35 [yy 0.4] 0.36
hline m2 240.3 249.55 [yy 1.2] 0.36
hline m2 245.45 247.45 [yy 2.0] 0.36
hline m2 243.4 244.0 [yy 2.8] 0.36
hline m2 248.6 249.1 [yy 3.6] 0.36
pin vcmi m2 246.4 [yy 2.0]
pin sump m2 243.85 [yy 2.8]
pin sumn m2 248.7 [yy 3.6]
gatebar $t1p 1 [yy 5.0]
gatebar $t1n 1 [yy 5.0]
gatebar $t2p 1 [yy 5.8]
gatebar $t2n 1 [yy 5.8]
hline m2 245.2 247.2 [yy 5.0]
hline m2 243.2 248.8 [yy 5.8]
pin ph1e m2 246.2 [yy 5.0]
pin ph2 m2 246.2 [yy 5.8]
bodytie p 242.8 249.6 [yy -1.2]
vline m1 246.0 [yy -1.2] [yy -2.2]
via 1 246.0 [yy -2.0]
hline m2 239.5 246.2 [yy -2.0]
via 2 239.7 [yy -2.0]

# spines down to the switches
set xs [expr {$XR + 1.2}]
hline m2 $xs 241.3 $YTP
via 2 241.3 $YTP
vline m3 241.3 [yy 0.4] $YTP
via 2 241.3 [yy 0.4]
hline m2 $xs 240.5 $YTN
via 2 240.5 $YTN
vline m3 240.5 $YTN [yy 1.2]
via 2 240.5 [yy 1.2]

save dac1
file mkdir ../gds
gds write ../gds/dac1.gds
quit -noprompt
