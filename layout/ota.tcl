#------------------------------------------------------------------------------
# ota.tcl    Layout of the fully differential OTA
#------------------------------------------------------------------------------
# Coordinates in um, y up. Vertical wires in Metal3, horizontal in Metal4; each
# net has its own Metal4 track. Output half p left, half n right of x = XC.

drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/mag"}]
file mkdir $out
file delete -force $out/ota.mag
load ota -silent

set XC 31.4
set W  [expr {2 * $XC}]

#------------------------------------------------------------------------------
# paint helpers
#------------------------------------------------------------------------------
set NAMES {}
proc um {v} { return "[format %.3f [expr {round($v * 200) / 200.0}]]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal3 and Metal4 pieces by net, for the short check at the end
set M3 {}
set M4 {}
proc note3 {net x1 y1 x2 y2} { global M3; lappend M3 [list $net $x1 $y1 $x2 $y2] }
proc note4 {net x1 y1 x2 y2} { global M4; lappend M4 [list $net $x1 $y1 $x2 $y2] }

# via with its two metals, 0.26 um cut area, 0.05 um ends along y
proc via {cut lo hi x y} {
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect $lo  [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect $hi  [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

#------------------------------------------------------------------------------
# MOS: kit generator, gates tied on top, drains on a bar below,
# sources on a Metal2 bar (or a pad beside the drain when nf = 1)
#------------------------------------------------------------------------------
proc mos {name type w l nf x y} {
    global T
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viagate 0 viadrn 0 viasrc 0 full_metal 1
    flatten -doinplace $name
    set p [expr {$l + 0.38}]
    if {$type eq "pmos"} {
        set xs [expr {$x + 0.46}]; set yd [expr {$y + 0.31}]
    } else {
        set xs [expr {$x + 0.15}]; set yd [expr {$y + 0.18}]
    }
    # gate bar
    set g1 [expr {$xs - 0.01}]
    set g2 [expr {$xs + ($nf - 1) * $p + 0.39 + $l}]
    rect metal1 $g1 [expr {$yd + $w + 0.14}] $g2 [expr {$yd + $w + 0.50}]
    set T($name,G) [list m1 [expr {$yd + $w + 0.32}] $g1 $g2]
    # drains
    set last [expr {$nf - ($nf % 2)}]
    for {set i 0} {$i <= $last} {incr i 2} {
        set xi [expr {$xs + $i * $p}]
        rect metal1 [expr {$xi - 0.13}] [expr {$yd - 0.20}] [expr {$xi + 0.13}] [expr {$yd + 0.10}]
    }
    set d2 [expr {$xs + $last * $p}]
    rect metal1 [expr {$xs - 0.13}] [expr {$yd - 0.56}] [expr {$d2 + 0.13}] [expr {$yd - 0.20}]
    set T($name,D) [list m1 [expr {$yd - 0.38}] [expr {$xs - 0.13}] [expr {$d2 + 0.13}]]
    # sources
    if {$nf == 1} {
        set x1 [expr {$xs + $p}]
        rect metal1 [expr {$x1 - 0.13}] [expr {$yd - 0.56}] [expr {$x1 + 0.13}] [expr {$yd + 0.10}]
        set T($name,S) [list m1 [expr {$yd - 0.38}] [expr {$x1 - 0.13}] [expr {$x1 + 0.13}]]
    } else {
        set yc [expr {$yd + $w / 2.0}]
        set lastS [expr {$nf - 1 + ($nf % 2)}]
        for {set i 1} {$i <= $lastS} {incr i 2} {
            via via1 metal1 metal2 [expr {$xs + $i * $p}] $yc
        }
        set s1 [expr {$xs + $p - ($nf == 2 ? 0.3 : 0.13)}]
        set s2 [expr {$xs + $lastS * $p + ($nf == 2 ? 0.3 : 0.13)}]
        rect metal2 $s1 [expr {$yc - 0.18}] $s2 [expr {$yc + 0.18}]
        set T($name,S) [list m2 $yc $s1 $s2]
    }
    set T($name,geo) [list $xs $yd $w]
    set T($name,box) [list $x $y [expr {$x + $nf * $p + ($type eq "pmos" ? 0.92 : 0.30)}]]
}

#------------------------------------------------------------------------------
# rppd bar: kit generator, bar contacts off; heads carry Metal2 pads
#------------------------------------------------------------------------------
proc res {name l x y} {
    global T
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0 guard 0
    flatten -doinplace $name
    rect metal2 [expr {$x + 0.07}] [expr {$y - 0.05}] [expr {$x + 0.43}] [expr {$y + 0.42}]
    rect metal2 [expr {$x + 0.07}] [expr {$y + $l + 0.44}] [expr {$x + 0.43}] [expr {$y + $l + 0.91}]
    set T($name,bot) [list m2 [expr {$y + 0.19}] [expr {$x + 0.12}] [expr {$x + 0.38}]]
    set T($name,top) [list m2 [expr {$y + $l + 0.67}] [expr {$x + 0.12}] [expr {$x + 0.38}]]
}

# rppd snake: kit generator, nx fingers of l at 0.98 um pitch as one resistor,
# both heads on top when flipped (top 1), else both at the bottom
proc snake {name l nx x y top} {
    global T
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $nx snake 1 bar 0 guard 0
    select clear
    select cell $name
    set def [lindex [what -list] 2 0 1]
    if {$top} { upsidedown }
    flatten -doinplace $name
    # a second gencell of the same snake would place the old cell as an nx array
    select clear
    cellname delete $def
    # the generator's last head stops 0.13 um short of the body
    set xl [expr {$x + ($nx - 1) * 0.98}]
    if {$top} {
        set yh [expr {$y + $l + 0.44}]
        rect poly $xl [expr {$y + $l + 0.2}] [expr {$xl + 0.5}] [expr {$y + $l + 0.33}]
    } else {
        set yh [expr {$y + 0.19}]
        rect poly $xl [expr {$y + 0.3}] [expr {$xl + 0.5}] [expr {$y + 0.43}]
    }
    foreach end {first last} xe [list $x $xl] {
        rect metal2 [expr {$xe + 0.07}] [expr {$yh - 0.24}] [expr {$xe + 0.43}] [expr {$yh + 0.24}]
        set T($name,$end) [list m2 $yh [expr {$xe + 0.12}] [expr {$xe + 0.38}]]
    }
}

# Metal1 link between two neighbouring heads
proc link {x1 x2 yh} {
    rect metal1 [expr {$x1 + 0.02}] [expr {$yh - 0.145}] [expr {$x2 + 0.48}] [expr {$yh + 0.145}]
}

#------------------------------------------------------------------------------
# taps
#------------------------------------------------------------------------------
proc tap {name kind x1 y1 x2 y2} {
    global T
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $c [expr {$x1 + 0.12}] [expr {$ym - 0.08}] [expr {$x2 - 0.12}] [expr {$ym + 0.08}]
        rect metal1 [expr {$x1 + 0.07}] [expr {$ym - 0.15}] [expr {$x2 - 0.07}] [expr {$ym + 0.15}]
        set T($name) [list m1 $ym [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $c [expr {$xm - 0.08}] [expr {$y1 + 0.12}] [expr {$xm + 0.08}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$xm - 0.15}] [expr {$y1 + 0.07}] [expr {$xm + 0.15}] [expr {$y2 - 0.07}]
        set T($name) [list m1v $xm $y1 $y2]
    }
}

#------------------------------------------------------------------------------
# net: each pin climbs to Metal3 at its x, runs in Metal3 to the net's
# Metal4 track at y, and the track spans all pins
#------------------------------------------------------------------------------
# pin: {DEVICE TERMINAL X} on a bar (X absolute, or fF for a fraction of the bar),
# {TAP X} on a horizontal tap, {TAP Y} on a vertical one, {m3 X Y} on a Metal3 spine,
# {m5 X Y} on a MIM bottom plate
proc net {name y pins} {
    global T
    set xs {}
    foreach pin $pins {
        set stack {}
        if {[lindex $pin 0] eq "m3" || [lindex $pin 0] eq "m5"} {
            lassign $pin layer x yt
        } elseif {[llength $pin] == 3} {
            lassign $pin dev term x
            lassign $T($dev,$term) layer yt a b
        } else {
            lassign $pin dev x
            lassign $T($dev) layer yt a b
            if {$layer eq "m1v"} { set xm $yt; set yt $x; set x $xm; set layer m1 }
        }
        if {[string index $x 0] eq "f"} {
            set x [expr {$a + 0.13 + [string range $x 1 end] * ($b - $a - 0.26)}]
        }
        if {$layer eq "m1"} {
            via via1 metal1 metal2 $x $yt
            rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.28}] [expr {$x + 0.13}] [expr {$yt + 0.28}]
        }
        if {$layer eq "m1" || $layer eq "m2"} { via via2 metal2 metal3 $x $yt }
        if {$layer eq "m5"} {
            via via4 metal4 metal5 $x $yt
            via via3 metal3 metal4 $x $yt
            rect metal4 [expr {$x - 0.13}] [expr {$yt - 0.28}] [expr {$x + 0.13}] [expr {$yt + 0.28}]
            note4 $name [expr {$x - 0.13}] [expr {$yt - 0.28}] [expr {$x + 0.13}] [expr {$yt + 0.28}]
        }
        set lo [expr {min($yt, $y) - 0.18}]
        set hi [expr {max($yt, $y) + 0.18}]
        if {$hi - $lo < 0.56} {
            set lo [expr {($lo + $hi) / 2.0 - 0.28}]
            set hi [expr {$lo + 0.56}]
        }
        rect metal3 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
        note3 $name [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
        via via3 metal3 metal4 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    if {$x2 - $x1 < 0.6} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]
        set x2 [expr {$x1 + 0.6}]
    }
    rect metal4 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    note4 $name $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    global NAMES
    lappend NAMES [list $name [expr {($x1 + $x2) / 2.0}] $y]
}

#------------------------------------------------------------------------------
# rppd array: RC | RDR1 RDP | RA1 RA2 RB2 RB1 | RDN RDR2 | RP
#------------------------------------------------------------------------------
set RY 4.4
set RX0 [expr {$XC - 0.74 - 25 * 0.98}]
proc rx {k} { global RX0; return [expr {$RX0 + $k * 0.98}] }

# RC 408 um (ends on top) and RP 340 um (ends at the bottom), 24 and 20
# fingers of 16.52 um, which extract as 407.9 um and 339.9 um
snake RC 16.52 24 [rx -4] $RY 1
snake RP 16.52 20 [rx 32] $RY 0

# CM sense degeneration, 29 um as one bend (2 x 14.07 um extracts as 29.02 um),
# RDR1 and RDP joined on top at t1, RDN and RDR2 at t2
foreach {k name} {20 RDR1 22 RDP 28 RDN 30 RDR2} {
    snake $name 14.07 2 [rx $k] $RY 1
}
foreach k {21 29} {
    link [rx $k] [rx [expr {$k + 1}]] [expr {$RY + 14.51}]
}

# local CMFB
res RA1 8.48 [rx 24] $RY
res RA2 12.5 [rx 25] $RY
res RB2 12.5 [rx 26] $RY
res RB1 8.48 [rx 27] $RY
link [rx 24] [rx 25] [expr {$RY + 0.19}]
link [rx 26] [rx 27] [expr {$RY + 0.19}]
link [rx 25] [rx 26] [expr {$RY + 13.17}]

#------------------------------------------------------------------------------
# NMOS: loads and mirrors M5 M3 M4 M6 / M6 M4 M3 M5, common centroid
#------------------------------------------------------------------------------
set x [expr {$XC - 20.54}]
foreach a {M5_a M3_a M4_a M6_a} b {M6_b M4_b M3_b M5_b} {
    mos $a nmos 1 2 4 $x 25.0
    mos $b nmos 1 2 4 $x 28.0
    set x [expr {$x + 10.42}]
}
# dummies at the row ends, every terminal on vss, tied down to the tap below
foreach y {25.0 28.0} row {1 2} {
    foreach {name x} [list MDL$row [expr {$XC - 23.82}] MDR$row [expr {$XC + 21.14}]] {
        mos $name nmos 1 2 1 $x $y
        lassign $T($name,geo) xs yd w
        rect metal1 [expr {$xs - 0.13}] 23.6 [expr {$xs + 2.51}] [expr {$yd + $w + 0.5}]
    }
}
foreach row {a b} yc {25.68 28.68} {
    rect metal2 [lindex $T(M5_a,S) 2] [expr {$yc - 0.18}] [lindex $T(M6_a,S) 3] [expr {$yc + 0.18}]
}

# cascodes, CM sense, switches, replica and bias diodes
set x [expr {$XC - 26.64}]
foreach {name w l nf} {
    MT1 1 2 2  M5C 4 1 4  MSA 4 0.13 1  MSR1 4 1 1  MSP 4 1 1  MBC 0.3 1 1
    MTF 1 2 2  MTFC 2 1 2
    MT3 0.3 1 1  MSN 4 1 1  MSR2 4 1 1  MSB 4 0.13 1  M6C 4 1 4  MT2 1 2 2
} {
    mos $name nmos $w $l $nf $x 31.0
    set x [expr {[lindex $T($name,box) 2] + 0.9}]
}

#------------------------------------------------------------------------------
# PMOS: input pair ABBA / BAAB / BAAB / ABBA in its own well on t, output
# columns with the tail, bias row on top
#------------------------------------------------------------------------------
set rows {38.0 {M1_1 M2_1 M2_2 M1_2} 46.2 {M2_3 M1_3 M1_4 M2_4}
          54.4 {M2_5 M1_5 M1_6 M2_6} 62.6 {M1_7 M2_7 M2_8 M1_8}}
foreach {y names} $rows {
    set x0 [expr {$XC - 12.88}]
    foreach n $names {
        mos $n pmos 5 1 4 $x0 $y
        set x0 [expr {$x0 + 6.44}]
    }
    set yc [expr {$y + 2.81}]
    rect metal2 [lindex $T([lindex $names 0],S) 2] [expr {$yc - 0.18}] \
        [lindex $T([lindex $names 3],S) 3] [expr {$yc + 0.18}]
}

mos MQP pmos 5 0.5 16 1.3 38.0
mos MQN pmos 5 0.5 16 [expr {$W - 16.3}] 38.0
mos MFP_2 pmos 5 2 6 1.3 46.2
mos MFN_2 pmos 5 2 6 [expr {$W - 16.5}] 46.2
mos MFP_1 pmos 5 2 6 1.3 54.4
mos MFN_1 pmos 5 2 6 [expr {$W - 16.5}] 54.4

# tail: 38 fingers in four pieces, two a side
mos MT_a pmos 2 1 10 1.3 62.6
mos MT_b pmos 2 1 9 1.3 66.4
mos MT_c pmos 2 1 10 [expr {$W - 16.02}] 62.6
mos MT_d pmos 2 1 9 [expr {$W - 14.64}] 66.4

set x [expr {$XC - 23.105}]
foreach {name w l nf} {
    MCP 2 1 2  MPB 2 1 1  MPBL 2 1 2  MB 2 1 4  MYF 5 2 4
    MY 2 1 2  MX 2 1 2  MPD 1 0.5 1  MSL 2 0.13 1  MCN 2 1 2
} {
    mos $name pmos $w $l $nf $x 71.0
    set x [expr {[lindex $T($name,box) 2] + 0.6}]
}

#------------------------------------------------------------------------------
# wells and taps
#------------------------------------------------------------------------------
rect nwell 0 37.7 16.72 78.5
rect nwell [expr {$W - 16.72}] 37.7 $W 78.5
rect nwell 0 70.1 $W 78.5
rect nwell [expr {$XC - 12.88}] 38.0 [expr {$XC + 12.88}] 68.22

tap tapA p 2.0 23.4 [expr {$W - 2.0}] 23.8
tap tapB p 2.0 36.5 [expr {$W - 2.0}] 36.9
tap tapT n [expr {$XC - 12.4}] 44.35 [expr {$XC + 12.4}] 44.75
tap tapT2 n [expr {$XC - 12.4}] 60.8 [expr {$XC + 12.4}] 61.2
tap tapL n 0.3 38.2 0.7 77.3
tap tapR n [expr {$W - 0.7}] 38.2 [expr {$W - 0.3}] 77.3
tap tapV n 1.0 77.7 [expr {$W - 1.0}] 78.1
rect metal1 0.35 77.0 1.3 78.05
rect metal1 [expr {$W - 1.3}] 77.0 [expr {$W - 0.35}] 78.05

#------------------------------------------------------------------------------
# local links
#------------------------------------------------------------------------------
# diodes: first drain finger to the gate bar
foreach name {MBC MYF MY MX MB MPD} {
    lassign $T($name,geo) xs yd w
    rect metal1 [expr {$xs - 0.13}] [expr {$yd + $w - 0.2}] [expr {$xs + 0.13}] [expr {$yd + $w + 0.3}]
}

# mirror gates to load drains (a, b), and the load gates (c)
foreach y0 {25.0 28.0} {
    set yg [expr {$y0 + 1.5}]
    set yb [expr {$y0 - 0.2}]
    foreach xj [list [expr {$XC - 10.42}] [expr {$XC + 10.42}]] side {-1 1} {
        set x1 [expr {$xj - 0.1}]
        set x2 [expr {$xj + 0.1}]
        rect metal1 $x1 [expr {$yb - 0.18}] $x2 [expr {$yg + 0.18}]
        if {$side < 0} {
            rect metal1 [expr {$x1 - 0.5}] [expr {$yg - 0.18}] $x2 [expr {$yg + 0.18}]
            rect metal1 $x1 [expr {$yb - 0.18}] [expr {$x2 + 0.4}] [expr {$yb + 0.18}]
        } else {
            rect metal1 $x1 [expr {$yg - 0.18}] [expr {$x2 + 0.5}] [expr {$yg + 0.18}]
            rect metal1 [expr {$x1 - 0.4}] [expr {$yb - 0.18}] $x2 [expr {$yb + 0.18}]
        }
    }
    rect metal1 [expr {$XC - 0.5}] [expr {$yg - 0.18}] [expr {$XC + 0.5}] [expr {$yg + 0.18}]
}

# MSL pads moved apart from its gate pin
rect metal1 48.47 70.75 [lindex $T(MSL,D) 3] 71.11
rect metal1 [lindex $T(MSL,S) 2] 70.75 50.53 71.11

#------------------------------------------------------------------------------
# compensation caps over the rppd array, top plates (y) on one TopMetal1 strap
#------------------------------------------------------------------------------
box [um 9.0] [um 7.4] [um 9.0] [um 7.4]
magic::gencell sg13g2::cap_cmim CFP w 8.0 l 8.0
flatten -doinplace CFP
box [um [expr {$W - 18.2}]] [um 7.4] [um [expr {$W - 18.2}]] [um 7.4]
magic::gencell sg13g2::cap_cmim CFN w 8.0 l 8.0
flatten -doinplace CFN
rect metal6 13.6 11.18 [expr {$W - 13.6}] 12.82
rect metal5 18.8 11.5 19.8 12.5
rect via5 18.99 11.69 19.61 12.31

#------------------------------------------------------------------------------
# nets
#------------------------------------------------------------------------------
proc mx {x} { global W; return [expr {$W - $x}] }

# supplies
net vss 36.7 [list {tapB 60.0} {MT1 S f0.5} {MBC S f0} {MTF S f0.5} {MT3 S f0} {MT2 S f0.5}]
net vss 23.6 [list {tapA 60.0} {m3 60.0 36.7} {M5_a S 47.0} {M5_b S 48.0}]
net vdd 77.9 [list {tapV 2.0} {MCP S f0.5} {MPB S f0} {MB S 24.0} {MYF S 30.0} {MY S f0.5} \
    {MX S f0.5} {MSL S 50.4} {MCN S f0.5}]
foreach dev {MFP_2 MFP_1 MT_a MT_b} devn {MFN_2 MFN_1 MT_c MT_d} {
    set y [lindex $T($dev,S) 1]
    net vdd $y [list [list tapL $y] [list $dev S 4.2]]
    net vdd $y [list [list tapR $y] [list $devn S [mx 4.2]]]
}
net vdd 5.6 [list {RP last f0} {m3 61.8 39.0}]
net vdd 39.0 [list {tapR 39.0} {m3 61.8 39.0}]

# input pair: rows 1-2 below, rows 3-4 above, joined by spines
net inp 42.2 {{M1_1 G 20.52} {M1_3 G 27.66} {M1_4 G 34.8} {M1_2 G 39.84} {m3 41.24 58.6}}
net inn 42.8 {{M2_3 G 21.22} {M2_1 G 26.96} {M2_2 G 34.1} {M2_4 G 40.54} {m3 42.64 59.2}}
net inp 58.6 {{M1_7 G 21.22} {M1_5 G 26.96} {M1_6 G 33.4} {M1_8 G 40.54} {m3 41.24 58.6}}
net inn 59.2 {{M2_5 G 20.52} {M2_7 G 27.66} {M2_8 G 34.1} {M2_6 G 39.84} {m3 42.64 59.2}}
net t 45.3 {{M2_1 S 29.76} {M1_3 S 29.06} {tapT 29.76} {m3 29.76 61.6}}
net t 61.6 [list {M1_5 S 29.76} {tapT2 29.76} {M2_7 S 29.06} {m3 29.76 61.6} \
    {MT_a D 12.0} {MT_b D 12.0} [list MT_c D [mx 12.0]] [list MT_d D [mx 12.0]]]
net a 37.3 {{M1_1 D 19.12} {M1_3 D 25.56} {M1_4 D 33.4} {M1_2 D 38.44} \
    {RA1 top f0} {M3_a D 23.8} {M3_b D 33.5} {m3 21.92 52.8}}
net b 37.9 {{M2_3 D 19.82} {M2_1 D 26.6} {M2_2 D 32.0} {M2_4 D 39.14} \
    {RB1 top f0} {M4_a D 39.0} {M4_b D 26.6} {m3 22.62 53.4}}
net a 52.8 {{M1_7 D 19.82} {M1_5 D 25.56} {M1_6 D 32.0} {M1_8 D 39.14} {m3 21.92 52.8}}
net b 53.4 {{M2_5 D 19.12} {M2_7 D 26.26} {M2_8 D 32.7} {M2_6 D 38.44} {m3 22.62 53.4}}

# loads, mirrors, local CMFB
net c 30.3 {{RA2 top f0} {MSA S f0} {MSB S f0} {M3_a G 31.4} {M3_b G 31.4} \
    {MTF G 28.0} {MT1 G 8.0} {MT2 G 54.8}}
net net3 6.2 {{RA1 bot f0} {MSA D f0}}
net net4 6.2 {{RB1 bot f0} {MSB D f0}}
net hs 34.5 {{MSA G 17.71} {MSB G 44.95}}
net hs 74.2 {{m3 44.95 34.5} {MSL G 49.5}}
net da 30.9 {{M5_a D 12.0} {M5_b D 50.5} {M5C S 14.0}}
net db 31.5 {{M6_b D 13.0} {M6_a D 44.0} {M6C S 48.8}}

# output branches
net outp 35.7 {{MQP D 8.0} {M5C D 11.0} {MSP G 22.6} {m5 9.3 16.3}}
net outn 35.7 [list [list MQN D [mx 8.0]] [list M6C D [mx 11.0]] {MSN G 40.2} [list m5 [mx 9.3] 16.3]]
net pp 45.5 {{MQP S 11.0} {MFP_2 D 11.0} {MFP_1 D 11.0} {MCP D 11.0}}
net pn 45.5 [list [list MQN S [mx 11.0]] [list MFN_2 D [mx 11.0]] [list MFN_1 D [mx 11.0]] [list MCN D [mx 11.0]]]

# output CM loop
net yf 60.2 [list {MFP_2 G 6.0} {MFP_1 G 6.0} {MYF D 31.0} {m3 36.2 60.2} \
    [list MFN_2 G [mx 6.0]] [list MFN_1 G [mx 6.0]]]
net yf 29.1 {{MTFC D 35.6} {m3 36.2 60.2}}
net net5 32.1 {{MTF D 27.2} {MTFC S f0.5}}
net y 32.7 {{m5 19.3 12.0} {MSR1 D f0} {MSR2 D f0}}
net y 74.8 [list {MCP G 9.5} {MY D 39.0} {m3 42.12 32.7} [list MCN G [mx 9.5]]]
net x 33.3 {{MSP D f0} {MSN D f0} {m3 45.6 33.3}}
net x 75.4 {{m3 45.6 33.3} {MX D 43.0}}
net vcmo 35.1 {{MSR1 G 20.0} {MSR2 G 42.8}}
net net6 19.0 {{RDR1 first f0} {MSR1 S f0}}
net net7 19.6 {{RDP last f0} {MSP S f0}}
net net8 19.0 {{RDN first f0} {MSN S f0}}
net net9 19.6 {{RDR2 last f0} {MSR2 S f0}}
net t1 18.4 {{RDR1 last f0} {MT1 D 5.0}}
net t2 18.4 [list {RDR2 first f0} [list MT2 D [mx 5.0]]]

# bias
net ib 70.4 [list {MT_a G 8.0} {MT_b G 8.0} [list MT_c G [mx 8.0]] [list MT_d G [mx 8.0]] \
    {MB D 22.0} {MPB G 13.7} {MPBL G 18.3}]
net vbc 33.9 [list {RC first f0} {M5C G 15.5} {MTFC G 34.0} {m3 16.85 69.8} [list M6C G [mx 15.5]]]
net vbc 69.8 {{MPB D f0} {MPBL D 16.85}}
net rc 29.7 {{RC last f0} {MBC D f0} {MT3 G 37.65}}
net vbp 44.15 [list {MQP G 6.0} {MT3 D f0} {m3 46.25 69.8} [list MQN G [mx 6.0]]]
net vbp 69.8 {{MPD D f0} {m3 46.25 69.8}}
net net1 76.0 {{MPBL S f0.5} {MSL D 48.6}}
net net2 5.0 {{RP first f0} {m3 61.2 69.2}}
net net2 69.2 {{MPD S f0} {m3 61.2 69.2}}

#------------------------------------------------------------------------------
# short check of the Metal3 and Metal4 pieces
#------------------------------------------------------------------------------
proc clash {list} {
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] nb bx1 by1 bx2 by2
            if {$na eq $nb} continue
            if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                puts "CLASH $na $nb ($ax1 $ay1 $ax2 $ay2) ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
}
clash $M3
clash $M4

#------------------------------------------------------------------------------
# ports
#------------------------------------------------------------------------------
select top cell
box [um -5] [um -5] [um 80] [um 80]
erase labels
set i 0
foreach {name x y layer} [list vdd 2.0 77.9 metal1 vss 2.5 36.7 metal1 inp 31.0 42.2 metal4 \
        inn 31.0 42.8 metal4 outp 15.0 35.7 metal4 outn [mx 15.0] 35.7 metal4 \
        ib 16.0 70.4 metal4 vcmo 31.0 35.1 metal4 hs 30.0 34.5 metal4] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make [incr i]
}

# internal nets named as in the schematic, so probes and the CM-loop break find them
foreach entry $NAMES {
    lassign $entry name x y
    if {[lsearch {vdd vss inp inn outp outn ib vcmo hs} $name] >= 0} continue
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint metal4
    label $name c metal4
}

select top cell
puts "BBOX [box values]"
set here [pwd]
cd $out
save ota
cd $here

# rppd needs EXTBlock, which this GDS lacks: layout/extblock.py adds it
file mkdir build/gds
gds write build/gds/ota_magic.gds
quit -noprompt
