# Riso, equal to xriso in spice/pa_core.spice
set riso_w 2.0
set riso_l 1.2

set out build/layout/pa_core.gds

source layout/draw.tcl

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc stack {x1 y1 x2 y2 layers} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# DEVICES
set thin [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 3.75 l 0.15 nf 64 guard 0]
set cascode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 7.5 l 0.5 nf 64 guard 0 viasrc -50 viadrn +50]
set feed [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 1.36 guard 0]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 30 l 30 nx 1 ny 1]

# The kit's fixed-width generators stop at their own width, so Riso comes from the
# narrowest one with its width limits lifted.
set riso [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $riso_w l $riso_l wmin $riso_w wmax $riso_w guard 0]

# HALF CELL
# Cell 1 lies left of x = 0 with its axis side at x = 0. Cell 2 is the same cell
# flipped about the axis.
load pa_core_half -silent

set xc -28.5        ;# finger arrays' centre
set y2 8.0          ;# cascode centre, thin device at y = 0
set thin_pitch 0.48
set cascode_pitch 0.79

place $thin $xc 0
place $cascode $xc $y2
place $feed [expr {$xc - 21.8}] 0

# Even stripes are sources, odd stripes drains, so the drains take the 32 inner regions.
# Each stripe is widened to 0.26 um to give via1 its end enclosure. The vias sit in 1.2 um
# bands at the outer ends of the fingers, so the drain plate crosses little of the source
# stripes.
#
# The cascode's metal-1 stripes cover only the half of each finger that holds their vias
# (drains the upper half, sources the lower), and li carries the other half. Drain and mid
# stripes side by side couple each drain onto its mid node, and with the cascode's gate held
# by C2 that coupling turns the drain conductance negative near the carrier. Half stripes
# give 26 fF where full ones gave 58 fF. The li adds about 0.7 ohm to each cell's drain and
# mid node, an estimate, since the extraction carries capacitance only.
for {set i 0} {$i <= 64} {incr i} {
    set x [expr {$xc + ($i - 32) * $thin_pitch}]
    rect m1 [expr {$x - 0.13}] -1.875 [expr {$x + 0.13}] 1.875
    if {$i % 2 == 0} {
        rect via1 [expr {$x - 0.13}] -1.7 [expr {$x + 0.13}] -0.5
    } else {
        rect via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 1.7
    }
    set x [expr {$xc + ($i - 32) * $cascode_pitch}]
    if {$i % 2 == 0} {
        rect m1 [expr {$x - 0.13}] [expr {$y2 - 3.75}] [expr {$x + 0.13}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y2 - 3.55}] [expr {$x + 0.13}] [expr {$y2 - 2.35}]
    } else {
        rect m1 [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] [expr {$y2 + 3.75}]
        rect via1 [expr {$x - 0.13}] [expr {$y2 + 2.35}] [expr {$x + 0.13}] [expr {$y2 + 3.55}]
    }
}

# Dummy poly, tied to the ring
foreach side {-1 1} {
    set x [expr {$xc + $side * 15.68}]
    rect poly [expr {$x - 0.075}] -3.3 [expr {$x + 0.075}] 2.0
    rect poly [expr {$x - 0.25}] -3.3 [expr {$x + 0.25}] -2.8
    rect pc [expr {$x - 0.2}] -3.25 [expr {$x + 0.2}] -2.85
    rect li [expr {$x - 0.2}] -3.8 [expr {$x + 0.2}] -2.85
    set x [expr {$xc + $side * 25.975}]
    rect poly [expr {$x - 0.25}] [expr {$y2 - 4.0}] [expr {$x + 0.25}] [expr {$y2 + 4.6}]
    rect pc [expr {$x - 0.2}] [expr {$y2 + 4.15}] [expr {$x + 0.2}] [expr {$y2 + 4.55}]
    rect li [expr {$x - 0.2}] [expr {$y2 + 4.15}] [expr {$x + 0.2}] [expr {$y2 + 5.1}]
}

# GATE STRAPS
# The generator contacts alternate gates above and below the array, so both rows are
# strapped and joined at the array ends.
rect m1 [expr {$xc - 16.3}] 2.035 [expr {$xc + 16.3}] 2.435
rect m1 [expr {$xc - 16.3}] -2.435 [expr {$xc + 16.3}] -2.035
rect m1 [expr {$xc - 16.3}] -2.435 [expr {$xc - 15.9}] 2.435
rect m1 [expr {$xc + 15.9}] -2.435 [expr {$xc + 16.3}] 2.435

rect m1 [expr {$xc - 26.8}] [expr {$y2 + 3.91}] [expr {$xc + 26.8}] [expr {$y2 + 4.34}]
rect m1 [expr {$xc - 26.8}] [expr {$y2 - 4.34}] [expr {$xc + 26.8}] [expr {$y2 - 3.91}]
rect m1 [expr {$xc - 26.8}] [expr {$y2 - 4.34}] [expr {$xc - 26.4}] [expr {$y2 + 4.34}]
rect m1 [expr {$xc + 26.4}] [expr {$y2 - 4.34}] [expr {$xc + 26.8}] [expr {$y2 + 4.34}]

# SUBSTRATE RING
set ring_x1 [expr {$xc - 28.6}]
set ring_x2 -0.5
set ring_y1 -4.2
set ring_y2 [expr {$y2 + 5.5}]
ring psd $ring_x1 $ring_y1 $ring_x2 $ring_y2 0.6
ring psc [expr {$ring_x1 + 0.13}] [expr {$ring_y1 + 0.13}] [expr {$ring_x2 - 0.13}] [expr {$ring_y2 - 0.13}] 0.34
ring mcon [expr {$ring_x1 + 0.13}] [expr {$ring_y1 + 0.13}] [expr {$ring_x2 - 0.13}] [expr {$ring_y2 - 0.13}] 0.34
ring m1 $ring_x1 $ring_y1 $ring_x2 $ring_y2 0.6

# VSS
# Sources of the thin device spread into one plate that lands on the ring and the bus below.
rect m2 [expr {$xc - 15.6}] -4.2 [expr {$xc + 15.6}] -0.45
rect m2 $ring_x1 -6.0 0 -3.6
rect m3 $ring_x1 -6.0 0 -3.6
rect via1 [expr {$ring_x1 + 0.1}] -4.15 [expr {$ring_x2 - 0.1}] -3.65
rect via2 [expr {$ring_x1 + 0.5}] -5.8 -0.3 -4.4

# MID AND DRAIN PLATES
rect m2 [expr {$xc - 15.6}] 0.45 [expr {$xc + 15.6}] [expr {$y2 - 2.3}]
rect m2 [expr {$xc - 25.5}] [expr {$y2 - 3.7}] [expr {$xc + 25.5}] [expr {$y2 - 2.3}]
rect m2 [expr {$xc - 25.5}] [expr {$y2 + 2.3}] 0 [expr {$y2 + 4.5}]

# Metal3 doubles the drain plate. It stops short of the ring to keep the drain capacitance down.
rect m3 [expr {$xc - 25.5}] [expr {$y2 + 2.3}] 0 [expr {$y2 + 4.5}]
rect via2 [expr {$xc - 25.3}] [expr {$y2 + 2.5}] -0.2 [expr {$y2 + 4.3}]

# GATE FEED
# R1 sits beside the thin device, G on its upper head and VB on its lower one.
set rx [expr {$xc - 21.8}]
rect m1 [expr {$rx + 2.6}] 2.035 [expr {$xc - 16.3}] 2.435
rect via1 [expr {$rx - 2.6}] 1.0 [expr {$rx - 1.2}] 2.4
rect m2 -60.0 1.0 [expr {$rx - 1.2}] 2.4
stack [expr {$rx - 2.4}] -2.5 [expr {$rx + 2.4}] -0.9 {via1 via2 via3}
rect m4 -68.5 -2.5 [expr {$rx + 2.4}] -0.9

# VCAS TAP
set vx [expr {$xc + 26.6}]
stack [expr {$vx - 0.4}] [expr {$y2 - 4.3}] [expr {$vx + 0.4}] [expr {$y2 - 3.3}] {via1 via2 via3}
rect m4 [expr {$vx - 0.4}] -8.0 [expr {$vx + 0.4}] [expr {$y2 - 3.3}]

# DECOUPLING
# Two columns of 30 um MIM units: C2 (VCAS) on top, C1 (VB) below. The left column is
# flipped so that the bottom-plate straps of both columns face outwards.
set cx1 -16.43
set cx0 [expr {$cx1 - 33.36}]
set rows {-24.2 -56.6 -89.0}
foreach cy $rows {
    place $mim $cx0 $cy h
    place $mim $cx1 $cy
}
rect m3 [expr {$cx0 - 15.93}] -104.2 -0.5 -3.6

foreach cy $rows {
    rect m4 [expr {$cx0 + 15.0}] [expr {$cy - 1.0}] [expr {$cx1 - 15.0}] [expr {$cy + 1.0}]
}
foreach cx [list $cx0 $cx1] {
    rect m4 [expr {$cx - 1.0}] -9.6 [expr {$cx + 1.0}] -8.0
    rect m4 [expr {$cx - 1.0}] -74.4 [expr {$cx + 1.0}] -71.2
    rect m4 [expr {$cx - 1.0}] -105.5 [expr {$cx + 1.0}] -103.6
}
rect m4 [expr {$cx0 - 1.0}] -8.0 0 -6.5
rect m4 -68.5 -107.0 0 -105.5
rect m4 -68.5 -107.0 -67.0 -0.9

# TOP CELL
load pa_core -silent
set riso_y [expr {$y2 + 3.4}]
set riso_cell [place $riso 0 $riso_y 90]
select cell $riso_cell
set riso_end [expr {[lindex [box values] 2] / double([grid_units 1])}]
select clear
set xoff [expr {$riso_end + 1.0}]

place pa_core_half [expr {-$xoff}] 0
place pa_core_half $xoff 0 h

# Drain straps end on Riso's heads.
foreach side {-1 1} {
    set inner [expr {$side * ($riso_end - 2.1)}]
    set outer [expr {$side * $xoff}]
    set x1 [expr {min($inner, $outer)}]
    set x2 [expr {max($inner, $outer)}]
    set y1 [expr {min($y2 + 2.3, $riso_y - $riso_w / 2.0 - 0.1)}]
    set y3 [expr {max($y2 + 4.5, $riso_y + $riso_w / 2.0 + 0.1)}]
    rect m2 $x1 $y1 $x2 $y3
    rect m3 $x1 $y1 $x2 $y3
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y3 - 0.2}]
    set h1 [expr {$side * ($riso_end - 0.3)}]
    set h2 [expr {$side * ($riso_end - 2.0)}]
    rect via1 [expr {min($h1, $h2)}] [expr {$riso_y - $riso_w / 2.0 + 0.15}] \
        [expr {max($h1, $h2)}] [expr {$riso_y + $riso_w / 2.0 - 0.15}]
}

# Axis straps
rect m2 [expr {-$xoff}] -6.0 $xoff -3.6
rect m3 [expr {-$xoff}] -6.0 $xoff -3.6
rect m4 [expr {-$xoff}] -8.0 $xoff -6.5
rect m4 [expr {-$xoff}] -107.0 $xoff -105.5

# PORTS
set gx [expr {$xoff + 59.0}]
port G1 m2 [expr {-$gx - 1.0}] 1.0 [expr {-$gx + 1.0}] 2.4
port G2 m2 [expr {$gx - 1.0}] 1.0 [expr {$gx + 1.0}] 2.4
port D1 m2 [expr {-$xoff}] [expr {$y2 + 2.5}] [expr {-$xoff + 0.5}] [expr {$y2 + 4.3}]
port D2 m2 [expr {$xoff - 0.5}] [expr {$y2 + 2.5}] $xoff [expr {$y2 + 4.3}]
port VSS m2 -0.5 -5.5 0.5 -4.0
port VCAS m4 -0.5 -7.9 0.5 -6.6
port VB m4 -0.5 -106.9 0.5 -105.6

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
