set out build/layout/pa_driver.gds

source layout/draw.tcl

proc stack {x1 y1 x2 y2 layers} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# Via bands on the source and drain stripes of a finger array centred on x = 0. Odd
# stripes (drains) take their band at the drain end and even stripes at the other. The
# bands are short so that each plate crosses little of the opposite stripes, and the
# stripe is widened to 0.26 um from its band to its end to give via1 its enclosure.
proc stripes {yc pitch fingers half drain_end} {
    set outer [expr {$half - 0.1}]
    set inner [expr {$half - 0.7}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {($i - $fingers / 2.0) * $pitch}]
        set end [expr {$i % 2 ? $drain_end : -$drain_end}]
        set y1 [expr {$yc + $end * $inner}]
        set y2 [expr {$yc + $end * $outer}]
        set y3 [expr {$yc + $end * ($inner - 0.1)}]
        set y4 [expr {$yc + $end * $half}]
        rect m1 [expr {$x - 0.13}] [expr {min($y3, $y4)}] [expr {$x + 0.13}] [expr {max($y3, $y4)}]
        rect via1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
    }
}

# Gate straps over both rows of poly contacts, joined by bars at the array ends
proc gate_frame {yc half pad_gap bar_x {bottom 1} {top 1}} {
    set edge [expr {$half + $pad_gap}]
    set y1 [expr {$yc - $edge - 0.4}]
    set y2 [expr {$yc + $edge + 0.4}]
    if {$bottom} {
        rect m1 [expr {-$bar_x - 0.4}] $y1 [expr {$bar_x + 0.4}] [expr {$yc - $edge}]
    }
    if {$top} {
        rect m1 [expr {-$bar_x - 0.4}] [expr {$yc + $edge}] [expr {$bar_x + 0.4}] $y2
    }
    foreach side {-1 1} {
        set x [expr {$side * ($bar_x + 0.2)}]
        rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# Dummy poly pair at +-x with a contact head at y_head
proc dummy_pair {x width y1 y2 y_head} {
    foreach side {-1 1} {
        set xs [expr {$side * $x}]
        rect poly [expr {$xs - $width / 2.0}] $y1 [expr {$xs + $width / 2.0}] $y2
        rect poly [expr {$xs - 0.25}] [expr {$y_head - 0.25}] [expr {$xs + 0.25}] [expr {$y_head + 0.25}]
        rect pc [expr {$xs - 0.2}] [expr {$y_head - 0.2}] [expr {$xs + 0.2}] [expr {$y_head + 0.2}]
    }
}

# DEVICES
set pull_up [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 5 l 0.35 nf 32 guard 0]
set pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 2.5 l 0.15 nf 32 guard 0]
set foot_row [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.15 nf 48 guard 0]
set hold [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 guard 0]
set block [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 27 l 27 nx 1 ny 1]

# The kit's fixed-width generators stop at their own width, so Rf comes from the
# narrowest one with its width limits lifted.
set feedback [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 2 l 1.5 wmin 2 wmax 2 guard 0]

load pa_driver -silent

# Rows, bottom to top: MFOOT in two mirrored rows of 48 fingers, M1, Rf in the gap
# between the arrays, M2. Every array is centred on x = 0.
set y_m2 8.3
set y_rf 3.5
set y_foot_a -6.2
set y_foot_b -12.6
set x_mpu -12.4
set ring_x 13.56        ;# outer edge of the substrate ring sides
set ring_y -17.425
set ring_top 1.9

place $pull_up 0 $y_m2
place $pull_down 0 0
place $foot_row 0 $y_foot_a
place $foot_row 0 $y_foot_b
place $hold $x_mpu $y_m2

# Rf lies across the gap with its GATE head centred on the axis and its OUT head to the right.
place $feedback 1.75 $y_rf 90

# C1 stands beside the column, centred on it, and is flipped so that its bottom-plate
# strap (IN) faces away from the arrays.
set cx -29.83
set cy -2.1
place $block $cx $cy h

# FINGERS
stripes $y_m2 0.64 32 2.5 -1
stripes 0 0.48 32 1.25 1
stripes $y_foot_a 0.48 48 2.5 1
stripes $y_foot_b 0.48 48 2.5 -1

gate_frame $y_m2 2.5 0.205 10.98
gate_frame 0 1.25 0.16 8.22
gate_frame $y_foot_a 2.5 0.16 12.06 0 1
gate_frame $y_foot_b 2.5 0.16 12.06 1 0
rect m1 -12.46 -9.94 12.46 -8.86

# DUMMY POLY
# M2's dummies tie to the n-tap row, M1's to foot and MFOOT's to the ring.
dummy_pair 10.66 0.35 5.3 12.05 11.8
dummy_pair 8.0 0.15 -2.7 1.69 -2.45
dummy_pair 11.84 0.15 -16.525 -3.26 -16.275
foreach side {-1 1} {
    set x [expr {$side * 10.66}]
    rect li [expr {$x - 0.2}] 11.6 [expr {$x + 0.2}] 12.6
    set x [expr {$side * 8.0}]
    stack [expr {$x - 0.2}] -2.65 [expr {$x + 0.2}] -2.25 {mcon via1}
    set x [expr {$side * 11.84}]
    rect li [expr {$x - 0.2}] -17.1 [expr {$x + 0.2}] -16.075
}

# WELL AND TAPS
rect nwell -13.4 5.3 12.0 13.2
rect nsd -13.0 12.3 11.6 12.9
stack -12.87 12.43 11.47 12.77 {nsc mcon}
rect m1 -13.0 12.3 11.6 12.9

rect psd [expr {-$ring_x}] $ring_y $ring_x [expr {$ring_y + 0.6}]
rect m1 [expr {-$ring_x}] $ring_y $ring_x [expr {$ring_y + 0.6}]
stack [expr {-$ring_x + 0.13}] [expr {$ring_y + 0.13}] [expr {$ring_x - 0.13}] [expr {$ring_y + 0.47}] {psc mcon}
foreach side {-1 1} {
    set x1 [expr {$side * $ring_x}]
    set x2 [expr {$side * ($ring_x - 0.6)}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    rect psd $xa $ring_y $xb $ring_top
    rect m1 $xa $ring_y $xb $ring_top
    stack [expr {$xa + 0.13}] [expr {$ring_y + 0.13}] [expr {$xb - 0.13}] [expr {$ring_top - 0.13}] {psc mcon}
}

# VDDD
rect m2 -12.9 10.0 11.6 12.9
rect via1 -12.9 12.35 11.5 12.85

# VSS
rect m2 [expr {-$ring_x}] -10.9 $ring_x -7.9
foreach side {-1 1} {
    set x [expr {$side * ($ring_x - 0.3)}]
    rect via1 [expr {$x - 0.25}] -10.85 [expr {$x + 0.25}] -7.95
}
rect m2 [expr {-$ring_x}] $ring_y $ring_x [expr {$ring_y + 0.6}]
rect via1 [expr {-$ring_x + 0.05}] [expr {$ring_y + 0.05}] [expr {$ring_x - 0.05}] [expr {$ring_y + 0.55}]

# FOOT
# MFOOT's lower row brings its drains up on metal3 over the upper row.
rect m2 -7.9 -1.25 7.9 -0.45
rect m2 -11.2 -4.5 11.2 -1.25
rect m2 -11.2 -15.1 11.2 -14.3
rect m3 -11.2 -15.1 11.2 -0.45
rect via2 -7.7 -1.15 7.7 -0.55
rect via2 -11.0 -4.4 11.0 -3.8
rect via2 -11.0 -15.0 11.0 -14.4

# OUT
# The drain plates of both arrays are joined by two necks, one on Rf's OUT head, so
# that little of OUT lies over the gate straps.
rect m2 -7.35 0.45 7.35 1.25
rect m2 -9.75 5.8 9.75 6.6
rect m2 -4.8 1.25 -2.2 5.8
rect m2 2.2 1.25 4.8 5.8
rect via1 2.6 2.7 4.4 4.3
rect m2 4.8 2.55 14.1 4.45

# GATE
# C1's top plate reaches the axis on metal4 and drops onto Rf's GATE head, which
# feeds M2's lower strap and M1's upper strap from the one point.
rect m4 -16.0 2.55 0.6 4.45
stack -0.6 2.9 0.6 4.1 {via1 via2 via3}
rect m1 -0.5 1.7 0.5 2.6
rect m1 -0.5 4.4 0.5 5.3

# MPU
# Its drain joins M2's left gate bar and its source the VDDD plate. The upper gate
# contact is not used, so its metal1 pad is grown to the minimum area.
rect m1 -12.295 8.0 -10.98 8.6
rect via1 -12.75 7.4 -12.49 9.2
rect m2 -12.9 7.4 -12.44 10.0
rect m1 -12.545 9.505 -12.255 9.805

# DON
# The riser keeps 1.34 um from C1's plate.
rect m1 -14.2 6.865 -12.255 7.095
stack -14.2 6.6 -13.6 7.1 {via1 via2}
rect m3 -14.2 $ring_y -13.6 7.1
rect m2 -14.2 -15.66 -12.06 -15.26
rect via1 -12.46 -15.66 -12.06 -15.26
rect via2 -14.2 -15.66 -13.6 -15.26

# PORTS
set in_x [expr {$cx - 14.43}]
port IN m3 $in_x [expr {$cy - 1.0}] [expr {$in_x + 0.5}] [expr {$cy + 1.0}]
port OUT m2 13.6 2.55 14.1 4.45
port DON m3 -14.2 $ring_y -13.6 [expr {$ring_y + 0.5}]
port VDDD m2 -0.5 12.4 0.5 12.9
port VSS m2 -0.5 [expr {$ring_y + 0.05}] 0.5 [expr {$ring_y + 0.55}]

# Probed by name in the testbench
port GATE m4 -6.0 2.55 -5.0 4.45
port foot m3 -0.5 -8.0 0.5 -7.0

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
