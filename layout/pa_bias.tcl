set out build/layout/pa_bias.gds

source layout/draw.tcl

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc tag {name layer x y} {
    box values [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    label $name c $layer
}

# Pads are painted before the cut so that the cut keeps both metals. A pad is long in
# x (h) or in y (v), which gives the via its end enclosure on that axis.
proc pad {layer x y dir short long} {
    if {$dir eq "h"} {
        centred $layer $x $y $long $short
    } else {
        centred $layer $x $y $short $long
    }
}

proc via1 {x y {m1 v} {m2 v}} {
    pad m1 $x $y $m1 0.26 0.32
    pad m2 $x $y $m2 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y {m2 v}} {
    pad m2 $x $y $m2 0.3 0.4
    centred m3 $x $y 0.36 0.36
    centred via2 $x $y 0.3 0.3
}

proc via3 {x y} {
    centred m3 $x $y 0.38 0.38
    centred m4 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
}

# Through-stack from metal LOW to metal HIGH with pads big enough for minimum area
proc stack {x y low high} {
    set pads {1 0.32 2 0.4 3 0.5 4 0.5}
    for {set m $low} {$m <= $high} {incr m} {
        centred m$m $x $y [dict get $pads $m] [dict get $pads $m]
    }
    set cuts {1 0.26 2 0.3 3 0.32}
    for {set m $low} {$m < $high} {incr m} {
        centred via$m $x $y [dict get $cuts $m] [dict get $cuts $m]
    }
}

proc hwire {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc tap {type x1 y1 x2} {
    set diff [dict get {p psd n nsd} $type]
    set contact [dict get {p psc n nsc} $type]
    rect $diff $x1 $y1 $x2 [expr {$y1 + 0.6}]
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y1 + 0.47}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y1 + 0.47}]
}

load pa_bias -silent

# UNIT ARRAY
# Group letters: R reference diode (nref), F fixed units (nfix), 0 to 4 the bits (n0 to n4),
# S the VB sink (MSINK), T the level-shift sink (MSETSINK), D a spare dummy. Every letter but
# 0 and S has a partner mirrored through the centre, so the groups share one centroid. A ring
# of dummies is added around the map. Spare dummies sit only at a row's ends, because the
# gate strap runs over every unit between the first and last active ones.
set placement {
    D F 4 R 3 R F 2
    R F R T R F 4 R
    4 R 3 F R 4 R F
    F R 4 R F R R 1
    3 R 4 R F R 2 T
    R 3 R F R 4 F R
    4 F R 0 S R F 4
    R F 4 R F R 3 R
    T 2 R F R 4 R 3
    1 R R F R 4 R F
    F R 4 R F 3 R 4
    R 4 F R T R F R
    2 F R 3 R 4 F D
}
set group_net {R nref F nfix 0 n0 1 n1 2 n2 3 n3 4 n4 S VB T vshift}

set map {}
foreach line [split [string trim $placement] "\n"] {
    lappend map [string trim $line]
}
set map_rows [llength $map]
set map_cols [llength [lindex $map 0]]
set array_rows [expr {$map_rows + 2}]
set array_cols [expr {$map_cols + 2}]

proc group_at {col row} {
    global map map_rows map_cols
    if {$col < 1 || $col > $map_cols || $row < 1 || $row > $map_rows} {
        return D
    }
    return [lindex [lindex $map [expr {$map_rows - $row}]] [expr {$col - 1}]]
}

set unit_pitch_x 9.4
set unit_pitch_y 5.8
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 8 nf 1 guard 0 botc 0]
set unit_dy 0.155            ;# the generator centres the cell, not the channel, without the lower gate contact

# Buses east of the array, one per net, in metal3
set bus_nets {IREF nref nfix n4 n3 n2 n1 n0 VB vshift}
set array_x2 [expr {($array_cols - 1) * $unit_pitch_x + 5.3}]
foreach net $bus_nets {
    dict set bus_x $net [expr {$array_x2 + 1.5 + 1.2 * [lsearch $bus_nets $net]}]
    dict set bus_y $net {}
}

for {set row 0} {$row < $array_rows} {incr row} {
    set y [expr {$row * $unit_pitch_y}]

    # One metal2 drain track per net present in the row
    set groups {}
    for {set col 0} {$col < $array_cols} {incr col} {
        lappend groups [group_at $col $row]
    }
    set tracks {}
    foreach net $bus_nets {
        foreach group $groups {
            if {$group ne "D" && [dict get $group_net $group] eq $net} {
                dict set tracks $net [expr {$y - 1.75 + 0.5 * [dict size $tracks]}]
                break
            }
        }
    }

    # Units, each drain on its own via to its track
    set drains {}
    set active {}
    for {set col 0} {$col < $array_cols} {incr col} {
        set x [expr {$col * $unit_pitch_x}]
        set group [lindex $groups $col]
        place $unit $x [expr {$y + $unit_dy}]
        rect m1 [expr {$x - 4.26}] [expr {$y - 2.55}] [expr {$x - 4.03}] [expr {$y - 2.0}]
        if {$group eq "D"} {
            rect m1 [expr {$x + 4.03}] [expr {$y - 2.55}] [expr {$x + 4.26}] [expr {$y - 2.0}]
            rect m1 [expr {$x - 3.98}] [expr {$y + 2.16}] [expr {$x + 3.98}] [expr {$y + 2.75}]
            continue
        }
        set net [dict get $group_net $group]
        set xd [expr {$x + 4.145}]
        rect m1 [expr {$xd - 0.13}] [expr {$y - 2.0}] [expr {$xd + 0.13}] [expr {$y + 2.0}]
        via1 $xd [dict get $tracks $net]
        dict lappend drains $net $xd
        lappend active $x
    }
    if {[llength $active] == 0} {
        continue
    }
    dict for {net ty} $tracks {
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $drains $net]] - 0.13}]
        hwire m2 $ty $x1 [expr {[dict get $bus_x $net] + 0.2}] 0.3
        via2 [dict get $bus_x $net] $ty h
        dict lappend bus_y $net $ty
    }

    # Gate strap, out to the IREF bus beside the last unit
    set xv [lindex $active end]
    rect m1 [expr {[lindex $active 0] - 3.98}] [expr {$y + 2.16}] [expr {$xv + 3.98}] [expr {$y + 2.39}]
    via1 $xv [expr {$y + 2.275}] h h
    hwire m2 [expr {$y + 2.275}] [expr {$xv - 0.16}] [expr {[dict get $bus_x IREF] + 0.2}] 0.3
    via2 [dict get $bus_x IREF] [expr {$y + 2.275}] h
    dict lappend bus_y IREF [expr {$y + 2.275}]
}

# Substrate rails under every row, joined at both sides
set vss_x1 -5.3
set vss_x2 $array_x2
for {set row 0} {$row <= $array_rows} {incr row} {
    set y1 [expr {$row * $unit_pitch_y - 3.1}]
    tap p $vss_x1 $y1 $vss_x2
    rect m1 $vss_x1 $y1 $vss_x2 [expr {$y1 + 0.6}]
}
set array_y1 -3.1
set array_y2 [expr {$array_rows * $unit_pitch_y - 2.5}]
rect m1 $vss_x1 $array_y1 [expr {$vss_x1 + 0.6}] $array_y2
rect m1 [expr {$vss_x2 - 0.6}] $array_y1 $vss_x2 $array_y2

# DAC SWITCHES
# Each switch lies in the free metal2 band between two array rows, so its plates can reach
# the buses past the ends of the array tracks. Even stripes land on the plate below the
# middle, odd stripes on the one above.
set x_sw [expr {[dict get $bus_x vshift] + 2.8}]
set x_dacl [expr {$x_sw + 13.0}]
set x_gate [expr {$x_sw + 21.5}]
set gate_x [dict create vddb $x_gate]
foreach {net k} {TRIM4 1 TRIM3 2 TRIM2 3 TRIM1 4 TRIM0 5} {
    dict set gate_x $net [expr {$x_gate + 1.0 * $k}]
}
set y_top 89.5
set link_y {VB 86.0 vshift 86.6 dacl 87.2}
set strap_y 88.4

set dacl_y {}
set tie_y {}
set tap_y {}
foreach {name nf lower upper gate row} {
    MSREF 42 IREF nref vddb 14
    MSFIX 24 nfix dacl vddb 13
    MSW4 16 n4 dacl TRIM4 12
    MSW3 8 n3 dacl TRIM3 11
    MSW2 4 n2 dacl TRIM2 10
    MSW1 2 n1 dacl TRIM1 9
    MSW0 1 n0 dacl TRIM0 8
} {
    set y [expr {$row * $unit_pitch_y + 3.165}]
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 1 l 0.15 nf $nf guard 0]
    place $cell [expr {$x_sw + $nf * $pitch / 2.0}] $y
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x_sw + $i * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
        if {$i % 2 == 0} {
            via1 $x [expr {$y - 0.31}]
        } else {
            via1 $x [expr {$y + 0.31}]
        }
    }
    set x_last [expr {$x_sw + $nf * $pitch}]
    set x_joint [expr {$x_last + 0.48}]
    tap p [expr {$x_sw - 1.6}] [expr {$y - 2.1}] [expr {$x_joint + 0.6}]
    rect m1 [expr {$x_sw - 1.6}] [expr {$y - 2.1}] [expr {$x_joint + 0.6}] [expr {$y - 1.5}]
    lappend tap_y [expr {$y - 1.5}]

    # Gates: both pad rows strapped and joined at the right end
    rect m1 [expr {$x_sw + $pitch / 2.0 - 0.145}] [expr {$y + 0.66}] $x_joint [expr {$y + 0.89}]
    rect m1 [expr {$x_sw + $pitch / 2.0 - 0.145}] [expr {$y - 0.89}] $x_joint [expr {$y - 0.66}]
    rect m1 [expr {$x_joint - 0.15}] [expr {$y - 0.89}] [expr {$x_joint + 0.15}] [expr {$y + 0.95}]
    via1 $x_joint [expr {$y + 0.76}] v h
    set xg [dict get $gate_x $gate]
    hwire m2 [expr {$y + 0.76}] [expr {$x_joint - 0.18}] [expr {$xg + 0.2}] 0.3
    via2 $xg [expr {$y + 0.76}] h
    if {$gate eq "vddb"} {
        lappend tie_y [expr {$y + 0.76}]
    } else {
        vwire m3 $xg [expr {$y + 0.56}] $y_top 0.5
        port $gate m3 [expr {$xg - 0.25}] [expr {$y_top - 0.5}] [expr {$xg + 0.25}] $y_top
    }

    # Plates
    set yl [expr {$y - 0.31}]
    set yu [expr {$y + 0.31}]
    hwire m2 $yl [expr {$x_last + 0.13}] [expr {[dict get $bus_x $lower] - 0.2}] 0.3
    via2 [dict get $bus_x $lower] $yl h
    dict lappend bus_y $lower $yl
    if {$upper eq "dacl"} {
        hwire m2 $yu [expr {$x_sw + $pitch - 0.13}] [expr {$x_dacl + 0.2}] 0.3
        via2 $x_dacl $yu h
        lappend dacl_y $yu
    } else {
        hwire m2 $yu [expr {$x_last - 0.13}] [expr {[dict get $bus_x $upper] - 0.2}] 0.3
        via2 [dict get $bus_x $upper] $yu h
        dict lappend bus_y $upper $yu
    }
}

# Buses and their links to the top and to the bias devices
dict set bus_y IREF [concat [dict get $bus_y IREF] $y_top]
dict lappend bus_y VB [dict get $link_y VB] -6.25
dict lappend bus_y vshift [dict get $link_y vshift]
foreach net $bus_nets {
    set ys [dict get $bus_y $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net eq "IREF"} {
        set y2 $y_top
    }
    vwire m3 [dict get $bus_x $net] $y1 $y2 0.8
}
foreach net {nref nfix n4 n3 n2 n1 n0 vshift} {
    tag $net m3 [dict get $bus_x $net] [tcl::mathfunc::min {*}[dict get $bus_y $net]]
}
port IREF m3 [expr {[dict get $bus_x IREF] - 0.4}] [expr {$y_top - 0.5}] \
    [expr {[dict get $bus_x IREF] + 0.4}] $y_top
vwire m3 $x_dacl [expr {[tcl::mathfunc::min {*}$dacl_y] - 0.25}] [expr {[dict get $link_y dacl] + 0.25}] 0.8
vwire m3 $x_gate [expr {[tcl::mathfunc::min {*}$tie_y] - 0.25}] [expr {$strap_y + 0.25}] 0.5
via3 $x_gate $strap_y
foreach net {VB vshift} {
    via2 [dict get $bus_x $net] [dict get $link_y $net] h
}
via2 $x_dacl [dict get $link_y dacl] h
tag dacl m3 $x_dacl [dict get $link_y dacl]

# BIAS DEVICES
# Two rows, pfets over nfets. Every source and drain stripe takes a metal2 stub away from
# its gate to a metal3 track (or a rail); every gate takes one the other way. Metal4 risers
# west of the rows join a net's tracks in the four channels.
set x_r [expr {$x_gate + 7.5}]
set y_p 70.0
set y_n 50.0
set riser_nets {VB vshift dacl dac rdrain enb donb VSS VCAS vtop vrt vddb EN DON}
foreach net $riser_nets {
    dict set riser_x $net [expr {$x_r + 0.5 + 0.9 * [lsearch $riser_nets $net]}]
}
set channels {
    A {dac rdrain VB vshift vtop vrt enb donb DON nboost}
    B1 {dac vshift enb EN VSS donb DON}
    B2 {VCAS VB EN enb donb DON}
    C {rdrain rmid dac dacl VB enb nsense donb DON}
}
proc track_y {channel net} {
    global channels y_p y_n
    set k [lsearch [dict get $channels $channel] $net]
    switch $channel {
        A {return [expr {$y_p + 7.0 + 0.7 * $k}]}
        B1 {return [expr {$y_p - 6.3 - 0.7 * $k}]}
        B2 {return [expr {$y_n + 5.0 + 0.7 * $k}]}
        C {return [expr {$y_n - 5.6 - 0.7 * $k}]}
    }
}
set vddb_rail [expr {$y_p + 6.1}]
set vss_rail [expr {$y_n - 4.7}]

# Substrate taps of the switches hang from a spine down to the VSS rail of the nfet row.
rect m1 [expr {$x_sw - 1.6}] [expr {$vss_rail - 0.3}] [expr {$x_sw - 1.0}] [tcl::mathfunc::max {*}$tap_y]
set track_x {}

# Stub from a pin to its track or rail
proc stub {channel rail_net rail_y x y net} {
    global track_x
    if {$net eq $rail_net} {
        vwire m2 $x $y $rail_y 0.26
        via1 $x $rail_y
    } else {
        set ty [track_y $channel $net]
        vwire m2 $x $y $ty 0.26
        via2 $x $ty
        dict lappend track_x $channel:$net $x
    }
}

proc device {kind name model w l nf nets gate cursor} {
    global y_p y_n
    if {$kind eq "p"} {
        set y0 $y_p
        set side 1
        set sd_channel A
        set gate_channel B1
        set rail_net vddb
        set rail_y [expr {$y_p + 6.1}]
        set pad_gap 0.205
    } else {
        set y0 $y_n
        set side -1
        set sd_channel C
        set gate_channel B2
        set rail_net VSS
        set rail_y [expr {$y_n - 4.7}]
        set pad_gap 0.16
    }
    set pitch [expr {($l == 0.15 && $nf > 1) ? 0.48 : $l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    set x0 [expr {$cursor + $half}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0]
    place $cell $x0 $y0

    set pin [expr {max($w / 2.0 - 0.16, 0.05)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + ($i - $nf / 2.0) * $pitch}]
        set y [expr {$y0 + $side * $pin}]
        via1 $x $y
        stub $sd_channel $rail_net $rail_y $x $y [lindex $nets $i]
    }

    # Gate pads: each finger's own on both sides, or alternating ones for thin multi-finger
    # devices, which are then strapped on both sides and joined at the right end. The unused
    # pad of a thin single finger is widened to the minimum metal1 area.
    set pad_y [expr {$w / 2.0 + $pad_gap + 0.115}]
    set pad_half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set xf1 [expr {$x0 - ($nf - 1) * $pitch / 2.0}]
    set xf2 [expr {$x0 + ($nf - 1) * $pitch / 2.0}]
    set yg [expr {$y0 - $side * $pad_y}]
    if {$nf > 1} {
        rect m1 [expr {$xf1 - $pad_half}] [expr {$yg - 0.115}] [expr {$xf2 + $pad_half}] [expr {$yg + 0.115}]
        if {$l == 0.15} {
            set xj [expr {$x0 + $nf * $pitch / 2.0 + 0.48}]
            set yo [expr {$y0 + $side * $pad_y}]
            rect m1 [expr {$xf1 - $pad_half}] [expr {$yo - 0.115}] [expr {$xj + 0.15}] [expr {$yo + 0.115}]
            rect m1 $xf2 [expr {$yg - 0.115}] [expr {$xj + 0.15}] [expr {$yg + 0.115}]
            vwire m1 $xj $yg $yo 0.3
        }
    }
    if {$nf == 1 && $l < 0.3} {
        rect m1 [expr {$x0 - 0.2}] [expr {$y0 + $side * $pad_y - 0.115}] \
            [expr {$x0 + 0.2}] [expr {$y0 + $side * $pad_y + 0.115}]
    }
    via1 $xf1 $yg h v
    stub $gate_channel "" 0 $xf1 $yg $gate
    return [list [expr {$x0 - $half}] [expr {$x0 + $half}]]
}

# PFET ROW
# MPIN and MPOUT share one 32-finger array. Each drain stripe serves two fingers, and the
# 16 drain stripes go A B B A over the array (A = MPIN on dac, B = MPOUT on rdrain).
set mirror_nets {}
foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    lappend mirror_nets vddb [expr {($k % 4 == 0 || $k % 4 == 3) ? "dac" : "rdrain"}]
}
lappend mirror_nets vddb

set cursor [expr {$x_r + 13.5}]
set p_first $cursor
foreach {name model w l nf nets gate gap} [list \
    MPIN_MPOUT pfet_01v8 10 1 32 $mirror_nets dac 2.0 \
    MSHIFT pfet_01v8_lvt 4 1 1 {rdrain VB} vshift 1.2 \
    MSET pfet_01v8_lvt 4 1 4 {vtop vshift vtop vshift vtop} vshift 2.0 \
    MTOP pfet_01v8 4 0.15 1 {vddb vrt} enb 1.2 \
    MBOOSTEN pfet_01v8 1 0.5 1 {vddb nboost} enb 1.2 \
    MBOOST pfet_01v8 1 0.5 1 {nboost VB} DON 1.2 \
    MDACUP pfet_01v8 1 0.15 1 {vddb dac} EN 1.2 \
    MENP pfet_01v8 1 0.15 1 {vddb enb} EN 1.2 \
    MENPU pfet_01v8 2 0.15 1 {vddb donb} EN 1.2 \
    MLOAD pfet_01v8 0.42 10 1 {vddb donb} VSS 1.2 \
    MDONP pfet_01v8 4 0.15 2 {vddb DON vddb} donb 1.2 \
] {
    set span [device p $name $model $w $l $nf $nets $gate $cursor]
    set cursor [expr {[lindex $span 1] + $gap}]
}
set p_last [expr {$cursor - 1.2}]
rect nwell [expr {$p_first - 0.8}] [expr {$y_p - 5.8}] [expr {$p_last + 0.8}] [expr {$y_p + 6.8}]
tap n [expr {$p_first - 0.3}] [expr {$vddb_rail - 0.3}] [expr {$p_last + 0.3}]
rect m1 [expr {[dict get $riser_x vddb] - 0.3}] [expr {$vddb_rail - 0.3}] [expr {$p_last + 0.3}] [expr {$vddb_rail + 0.3}]

# NFET ROW
set cursor [expr {$x_r + 13.5}]
set n_first $cursor
foreach {name model w l nf nets gate gap} {
    MRCAS nfet_g5v0d10v5 7.5 0.5 4 {rmid rdrain rmid rdrain rmid} VCAS 2.0
    MRTHIN nfet_01v8 3.75 0.15 2 {VSS rmid VSS} VB 1.6
    MDACEN nfet_01v8 5 0.15 8 {dacl dac dacl dac dacl dac dacl dac dacl} EN 1.6
    MVBOFF nfet_01v8 4 0.15 1 {VSS VB} enb 1.2
    MENN nfet_01v8 0.5 0.15 1 {VSS enb} EN 1.2
    MVBSENSE nfet_01v8 2 0.15 1 {VSS nsense} VB 1.2
    MENSENSE nfet_01v8 2 0.15 1 {nsense donb} EN 1.2
    MDONN nfet_01v8 4 0.15 1 {VSS DON} donb 1.2
    MHOLD nfet_01v8 2 0.15 1 {VSS nsense} DON 1.2
} {
    set span [device n $name $model $w $l $nf $nets $gate $cursor]
    set cursor [expr {[lindex $span 1] + $gap}]
}
set n_last [expr {$cursor - 1.2}]
tap p [expr {$n_first - 0.3}] [expr {$vss_rail - 0.3}] [expr {$n_last + 0.3}]
rect m1 [expr {$vss_x2 - 0.6}] [expr {$vss_rail - 0.3}] [expr {$n_last + 0.3}] [expr {$vss_rail + 0.3}]

# RESISTORS
# RTOP is six 25 um segments in series, so both its ends face the risers; RCAS lies above it.
set x_res [expr {$x_r + 29.5}]
set y_res [expr {$y_n - 13.5}]
set rcas [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 1 l 28 wmin 1 wmax 1 guard 0]
set rtop [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 1 l 25 wmin 1 wmax 1 guard 0]
place $rcas $x_res $y_res 90
set riser_end {}
hwire m1 $y_res [expr {$x_res - 15.0}] [dict get $riser_x VCAS] 0.5
stack [dict get $riser_x VCAS] $y_res 1 4
via1 [expr {$x_res + 15.0}] $y_res v h
hwire m2 $y_res [expr {$x_res + 15.0}] [dict get $riser_x vddb] 0.3
stack [dict get $riser_x vddb] $y_res 2 4
dict set riser_end vddb $y_res
for {set k 0} {$k < 6} {incr k} {
    set y [expr {$y_res - 3.0 * ($k + 1)}]
    place $rtop $x_res $y 90
    if {$k < 5} {
        set xh [expr {$x_res + (($k % 2 == 0) ? 13.5 : -13.5)}]
        rect m1 [expr {$xh - 0.9}] [expr {$y - 3.4}] [expr {$xh + 0.9}] [expr {$y + 0.4}]
    }
}
foreach {net k} {vtop 0 vrt 5} {
    set y [expr {$y_res - 3.0 * ($k + 1)}]
    hwire m1 $y [expr {$x_res - 13.5}] [dict get $riser_x $net] 0.5
    stack [dict get $riser_x $net] $y 1 4
    dict set riser_end $net $y
}

# RISERS
# Rails and links to the left end on the risers through stacks.
stack [dict get $riser_x vddb] $vddb_rail 1 4
stack [dict get $riser_x VSS] $vss_rail 1 4
foreach net {VB vshift dacl} {
    set y [dict get $link_y $net]
    set x1 [expr {$net eq "dacl" ? $x_dacl : [dict get $bus_x $net]}]
    hwire m2 $y [expr {$x1 - 0.2}] [dict get $riser_x $net] 0.3
    stack [dict get $riser_x $net] $y 2 4
    dict set riser_end $net $y
}
dict set riser_end VSS $vss_rail
rect m4 [expr {$x_gate - 0.25}] [expr {$strap_y - 0.4}] [expr {[dict get $riser_x vddb] + 0.25}] [expr {$strap_y + 0.4}]
dict set riser_end vddb [list [dict get $riser_end vddb] $strap_y]
dict set riser_end EN $y_top
dict set riser_end DON $y_top

foreach {channel nets} $channels {
    foreach net $nets {
        set ty [track_y $channel $net]
        set xs {}
        if {[dict exists $track_x $channel:$net]} {
            set xs [dict get $track_x $channel:$net]
        }
        if {[dict exists $riser_x $net]} {
            set xr [dict get $riser_x $net]
            lappend xs $xr
            via3 $xr $ty
            dict lappend riser_end $net $ty
        }
        hwire m3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.4
        if {$net in {dac rdrain rmid vtop vrt enb donb nsense nboost} && ![info exists tagged($net)]} {
            tag $net m3 [tcl::mathfunc::max {*}$xs] $ty
            set tagged($net) 1
        }
    }
}

# DECOUPLING
set ccas [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 40 l 40 wmax 40 lmax 40 nx 1 ny 1]
set cvb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 20 l 20 nx 1 ny 1]
set x_ccas [expr {$x_r + 22.0}]
set y_ccas -4.0
set x_cvb 78.0
set y_cvb -15.0
place $ccas $x_ccas $y_ccas
place $cvb $x_cvb $y_cvb h
dict lappend riser_end VCAS [expr {$y_ccas + 15.0}]

# Bottom plates join under the buses and reach the lowest array rail.
rect m3 $x_cvb [expr {$y_ccas - 20.2}] $x_ccas [expr {$y_ccas - 18.2}]
rect m3 [expr {$x_cvb - 8.0}] [expr {$y_cvb + 10.0}] [expr {$x_cvb + 8.0}] -2.5
foreach dx {-6 -3 0 3 6} {
    stack [expr {$x_cvb + $dx}] -2.8 1 3
}

# VB bus to the top plate of CVB
via3 [dict get $bus_x VB] -6.25
rect m4 [expr {$x_cvb + 7.0}] -6.5 [expr {[dict get $bus_x VB] + 0.25}] -6.0

# SUPPLY FEED
# XRFEED lies flat above the pfet row's tracks, with its implant edge on the top of the block. Its
# upper head is the VDDD port and carries nothing else. Every well, rail and tie stays on vddb behind it.
set feed_w 11.46
set feed_l 1.36
set feed [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $feed_w l $feed_l wmin $feed_w wmax $feed_w guard 0]
set x_feed [expr {$p_first + 6.0}]
set y_feed [expr {$y_top - 2.96}]
place $feed $x_feed $y_feed
set y_head [expr {$y_feed + 1.68}]
set y_tail [expr {$y_feed - 1.68}]

# Lower head to the vddb riser
foreach dx {-5.3 -4.7 -4.1} {
    via1 [expr {$x_feed + $dx}] $y_tail v h
}
hwire m2 $y_tail [dict get $riser_x vddb] [expr {$x_feed - 4.1}] 0.3
stack [dict get $riser_x vddb] $y_tail 2 4
dict lappend riser_end vddb $y_tail

# Upper head up to the port metal
foreach layer {m2 m3 m4} {
    rect $layer [expr {$x_feed - 0.9}] [expr {$y_head - 0.4}] [expr {$x_feed + 0.9}] [expr {$y_head + 0.4}]
}
foreach dx {-0.6 0 0.6} {
    stack [expr {$x_feed + $dx}] $y_head 1 4
}

foreach net $riser_nets {
    set ys [dict get $riser_end $net]
    vwire m4 [dict get $riser_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
}

# PORTS
foreach net {EN DON} {
    set x [dict get $riser_x $net]
    port $net m4 [expr {$x - 0.25}] [expr {$y_top - 0.5}] [expr {$x + 0.25}] $y_top
}
port VDDD m4 [expr {$x_feed - 0.9}] [expr {$y_head - 0.4}] [expr {$x_feed + 0.9}] [expr {$y_head + 0.4}]
tag vddb m4 [dict get $riser_x vddb] $strap_y
port VB m4 [expr {$x_cvb - 1.0}] [expr {$y_cvb - 1.0}] [expr {$x_cvb + 1.0}] [expr {$y_cvb + 1.0}]
port VCAS m4 [expr {$x_ccas - 1.0}] [expr {$y_ccas - 1.0}] [expr {$x_ccas + 1.0}] [expr {$y_ccas + 1.0}]
port VSS m3 [expr {$x_cvb + 12.0}] [expr {$y_ccas - 20.2}] [expr {$x_cvb + 14.0}] [expr {$y_ccas - 18.2}]

select top cell
puts "pa_bias bbox [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
