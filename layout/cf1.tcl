# -----------------------------------------------------------------------------
# cf1.tcl    First-integrator feedback capacitor, one side
# -----------------------------------------------------------------------------
# Run from the project root; writes build/mag/cf1.mag and build/gds/cf1.gds.

# -----------------------------------------------------------------------------
# setup
# -----------------------------------------------------------------------------
file mkdir build/mag build/gds
cd build/mag
file delete -force cf1.mag
load cf1 -force
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
}

# -----------------------------------------------------------------------------
# dimensions (um)
# -----------------------------------------------------------------------------
set unit   8.2     ;# Cu, as in DAC1: 102 fF at tt
set pitch  10.0    ;# 1.8 um between MIMs
set cols   6
set rows   4
set spine  2       ;# column carrying the a spine
set ring   2.4     ;# dummy MIM strip: room for its Vmim contact
set strap  2.0     ;# TopMetal1 straps and spine

set gap    [expr {$pitch - $unit}]
set width  [expr {($cols - 1) * $pitch + $unit}]
set height [expr {($rows - 1) * $pitch + $unit}]
set spx    [expr {$spine * $pitch + $unit / 2.0}]

# -----------------------------------------------------------------------------
# unit capacitors
# -----------------------------------------------------------------------------
# The generator puts the Metal5 corner, 0.6 um out from the MIM, on the box.
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $cols} {incr i} {
        set x [expr {$i * $pitch - 0.6}]
        set y [expr {$j * $pitch - 0.6}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim c${i}_$j w $unit l $unit
        flatten -doinplace c${i}_$j
    }
}
select top cell
box values -100um -100um 100um 100um
erase labels

# -----------------------------------------------------------------------------
# bottom plate b: one Metal5 sheet under the array and the ring
# -----------------------------------------------------------------------------
set rx1 [expr {-$gap - $ring}]
set rx2 [expr {$width + $gap + $ring}]
set ry1 $rx1
set ry2 [expr {$height + $gap + $ring}]
set m5x1 [expr {$rx1 - 0.6}]
set m5y1 [expr {$ry1 - 0.6}]
rect m5 $m5x1 $m5y1 [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]

# -----------------------------------------------------------------------------
# dummy MIM ring, both plates on b
# -----------------------------------------------------------------------------
# Every unit sees a MIM edge 1.8 um away on all four sides, as inside the array.
# Magic takes only rectangular MIMs, so the ring is four strips, joined at the
# corners in TopMetal1 and tied to the sheet once.
rect mimcap $rx1 $ry1 $rx2 [expr {$ry1 + $ring}]
rect mimcap $rx1 [expr {$ry2 - $ring}] $rx2 $ry2
rect mimcap $rx1 0 [expr {$rx1 + $ring}] $height
rect mimcap [expr {$rx2 - $ring}] 0 $rx2 $height

# strip ends, joined across the corners
set in [expr {$ring - 0.2}]
foreach x [list [expr {$rx1 + 0.2}] [expr {$rx2 - $in}]] {
    set x2 [expr {$x + $ring - 0.4}]
    rect mimcc $x [expr {$ry1 + 0.2}] $x2 [expr {$ry1 + $in}]
    rect m6    $x [expr {$ry1 + $in}] $x2 0.2
    rect mimcc $x 0.2 $x2 2.2
    rect mimcc $x [expr {$height - 2.2}] $x2 [expr {$height - 0.2}]
    rect m6    $x [expr {$height - 0.2}] $x2 [expr {$ry2 - $in}]
    rect mimcc $x [expr {$ry2 - $in}] $x2 [expr {$ry2 - 0.2}]
}

# tie: TopVia1 1.2 um clear of the MIM contact
set tx [expr {$unit / 2.0}]
rect mimcc [expr {$tx - 1.0}] [expr {$ry1 + 0.2}] [expr {$tx + 1.0}] [expr {$ry1 + $in}]
rect m6    [expr {$tx - 1.0}] [expr {$ry1 - 2.3}] [expr {$tx + 1.0}] [expr {$ry1 + 0.2}]
rect m5    [expr {$tx - 1.2}] [expr {$ry1 - 2.3}] [expr {$tx + 1.2}] $m5y1
rect v5    [expr {$tx - 0.5}] [expr {$ry1 - 1.95}] [expr {$tx + 0.5}] [expr {$ry1 - 0.95}]

# -----------------------------------------------------------------------------
# top plate a: row straps and one spine, TopMetal1
# -----------------------------------------------------------------------------
# Straps cross the 1.8 um gaps square to the MIM edges; a TopMetal1 line running
# along a gap would sit within 0.6 um of two MIMs (MIM.e).
set s1 [expr {$unit / 2.0 - $strap / 2.0}]
set s2 [expr {$unit / 2.0 + $strap / 2.0}]
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $cols - 1} {incr i} {
        set x [expr {$i * $pitch + $unit - 0.2}]
        rect m6 $x [expr {$j * $pitch + $s1}] [expr {$x + $gap + 0.4}] [expr {$j * $pitch + $s2}]
    }
}
for {set j 0} {$j < $rows - 1} {incr j} {
    set y [expr {$j * $pitch + $unit - 0.2}]
    rect m6 [expr {$spx - $strap / 2.0}] $y [expr {$spx + $strap / 2.0}] [expr {$y + $gap + 0.4}]
}

# spine down past the ring to a pad 1 um clear of the sheet
set ay [expr {$m5y1 - 2.5}]
rect m6 [expr {$spx - $strap / 2.0}] $ay [expr {$spx + $strap / 2.0}] 0.2
rect m6 [expr {$spx - 1.5}] [expr {$ay - 1.5}] [expr {$spx + 1.5}] [expr {$ay + 1.5}]
rect m5 [expr {$spx - 1.5}] [expr {$ay - 1.5}] [expr {$spx + 1.5}] [expr {$ay + 1.5}]
rect v5 [expr {$spx - 1.1}] [expr {$ay - 0.5}] [expr {$spx - 0.1}] [expr {$ay + 0.5}]

# stack to Metal1
set vx [expr {$spx + 0.8}]
foreach {metal via} {m4 v4 m3 v3 m2 v2 m1 v1} {
    rect $metal [expr {$vx - 0.4}] [expr {$ay - 0.4}] [expr {$vx + 0.4}] [expr {$ay + 0.4}]
    rect $via   [expr {$vx - 0.15}] [expr {$ay - 0.15}] [expr {$vx + 0.15}] [expr {$ay + 0.15}]
}

# -----------------------------------------------------------------------------
# reset switch: drain a, source vr, gate rst
# -----------------------------------------------------------------------------
set mx [expr {$spx + 2.2}]
set my [expr {$ay - 0.87}]
box values ${mx}um ${my}um ${mx}um ${my}um
magic::gencell sg13g2::sg13_lv_nmos mr w 1.0 l 0.13 nf 1 guard 0 topc 0 botc 1 \
    viasrc 0 viadrn 0 viagate 0
flatten -doinplace mr
box values [expr {$mx - 2}]um [expr {$my - 2}]um [expr {$mx + 3}]um [expr {$my + 3}]um
erase labels

# drain to the stack, source out to the right, gate down
rect m1 [expr {$vx + 0.4}] [expr {$ay - 0.3}] [expr {$mx + 0.28}] [expr {$ay + 0.3}]
rect m1 [expr {$mx + 0.53}] [expr {$my + 0.6}] [expr {$mx + 2.0}] [expr {$my + 1.1}]
rect m1 [expr {$mx + 0.275}] [expr {$my - 0.7}] [expr {$mx + 0.535}] [expr {$my + 0.23}]

# substrate tap
set px [expr {$mx + 2.6}]
rect psd $px [expr {$my + 0.4}] [expr {$px + 0.6}] [expr {$my + 1.4}]
rect psc [expr {$px + 0.22}] [expr {$my + 0.62}] [expr {$px + 0.38}] [expr {$my + 1.18}]
rect m1  [expr {$px + 0.17}] [expr {$my - 0.7}] [expr {$px + 0.43}] [expr {$my + 1.23}]

# vdd reaches no device here; it is a pin for the level above
rect m1 [expr {$px + 1.2}] [expr {$my - 0.7}] [expr {$px + 1.8}] [expr {$my - 0.1}]

# -----------------------------------------------------------------------------
# ports
# -----------------------------------------------------------------------------
pin vdd m1 [expr {$px + 1.3}] [expr {$my - 0.6}] [expr {$px + 1.7}] [expr {$my - 0.2}]
pin vss m1 [expr {$px + 0.2}] [expr {$my - 0.6}] [expr {$px + 0.4}] [expr {$my - 0.2}]
pin a   m6 [expr {$spx - 0.8}] [expr {$m5y1 - 0.8}] [expr {$spx + 0.8}] [expr {$m5y1 - 0.2}]
pin b   m5 [expr {$m5x1 + 0.1}] [expr {$m5y1 + 0.1}] [expr {$m5x1 + 0.5}] [expr {$m5y1 + 0.5}]
pin rst m1 [expr {$mx + 0.3}] [expr {$my - 0.6}] [expr {$mx + 0.5}] [expr {$my - 0.2}]
pin vr  m1 [expr {$mx + 1.5}] [expr {$my + 0.7}] [expr {$mx + 1.9}] [expr {$my + 1.0}]

# -----------------------------------------------------------------------------
# write
# -----------------------------------------------------------------------------
select top cell
drc check
drc catchup
drc count total
save cf1
gds write ../gds/cf1.gds
quit -noprompt
