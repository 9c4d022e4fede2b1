drc off
cellname rename (UNNAMED) tl_sampler

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# via cut with its enclosure, centred
proc via {type x y} {
    set h [dict get {via1 0.145 via2 0.145 via3 0.145 via4 0.145 via5 0.31 via6 0.95} $type]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stacked vias get 0.4 um pads on the metals between them, for the minimum area
proc stack {x y first last} {
    for {set n [expr {$first + 1}]} {$n <= $last} {incr n} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $first} {$n <= $last} {incr n} {
        via via$n $x $y
    }
}

proc pin {name layer x y} {
    box values [format %.3f [expr {$x - 0.05}]] [format %.3f [expr {$y - 0.05}]] \
        [format %.3f [expr {$x + 0.05}]] [format %.3f [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

proc cap {name x1 y1 x2 y2 {coverage 100}} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p ccov $coverage
    dict set p w [format %.3f [expr {$x2 - $x1}]]
    dict set p l [format %.3f [expr {$y2 - $y1}]]
    box values [format %.3f [expr {$x1 - 0.6}]] [format %.3f [expr {$y1 - 0.6}]] \
        [format %.3f [expr {$x1 - 0.6}]] [format %.3f [expr {$y1 - 0.6}]]
    magic::gencell sg13g2::cap_cmim $name {*}$p
}

# Each transistor sits in its own tie ring, placed by the ring edge that faces its
# source and drain bars. Its gate is wired on the far contact row, the near row stays
# as drawn, and the source and drain vias sit in the near half of each strip.
# The generator's devices with one contact row leave pSD short at the other gate
# end, so both rows are drawn, and a device with its gates down is flipped.
proc mos {type name w nf xc edge_y gate_side} {
    set hw [expr {$nf * 0.255 + 0.51}]
    set hh [expr {$w / 2.0 + 0.59}]
    set yc [expr {$edge_y + $gate_side * $hh}]
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p nf $nf
    dict set p guard 1
    dict set p topc 1
    dict set p botc 1
    dict set p viagate 0
    dict set p viasrc [expr {$w < 1.0 ? 0 : "+50"}]
    dict set p viadrn [expr {$w < 1.0 ? 0 : "+50"}]
    box values [format %.3f [expr {$xc - $hw}]] [format %.3f [expr {$yc - $hh}]] \
        [format %.3f [expr {$xc - $hw}]] [format %.3f [expr {$yc - $hh}]]
    magic::gencell sg13g2::sg13_lv_$type $name {*}$p
    if {$gate_side < 0} {
        select cell $name
        upsidedown
        select clear
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * 0.51}]
        lappend strips $x
        # the generator's vias on a 0.5 um strip would crowd the gate via
        if {$w < 1.0} {
            rect via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
        }
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$xc + ($i - ($nf - 1) / 2.0) * 0.51}]
    }
    set gx1 [expr {[lindex $gates 0] - 0.145}]
    set gx2 [expr {[lindex $gates end] + 0.145}]
    set gy [expr {$yc + $gate_side * ($w / 2.0 + 0.22)}]

    # both contact rows get a Metal1 bar, for the minimum area
    foreach y [list $gy [expr {2 * $yc - $gy}]] {
        rect m1 [expr {[lindex $gates 0] - 0.25}] [expr {$y - 0.105}] \
            [expr {[lindex $gates end] + 0.25}] [expr {$y + 0.105}]
    }
    set gate_bar [list $gx1 [expr {$gy - 0.1}] $gx2 [expr {$gy + 0.1}]]
    rect m2 {*}$gate_bar
    foreach x $gates {
        rect via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
    }
    return [dict create xc $xc yc $yc hw $hw hh $hh strips $strips gate_bar $gate_bar side $gate_side]
}

# source and drain strips run out on metal2 to the metal3 bar of their net
proc lead {device indices bar_y} {
    set yc [dict get $device yc]
    set side [dict get $device side]
    foreach i $indices {
        set x [lindex [dict get $device strips] $i]
        rect m2 [expr {$x - 0.1}] [expr {$yc + $side * 0.145}] [expr {$x + 0.1}] [expr {$bar_y + $side * 0.145}]
        via via2 $x $bar_y
    }
}

proc bar {bar_y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.145}] [expr {$bar_y - 0.15}] [expr {max($x1, $x2) + 0.145}] [expr {$bar_y + 0.15}]
}

proc ring_stub {device y} {
    set x [expr {[dict get $device xc] - [dict get $device hw]}]
    set edge [expr {[dict get $device yc] + ($y > [dict get $device yc] ? 1 : -1) * [dict get $device hh]}]
    rect m1 [expr {$x - 0.08}] $edge [expr {$x + 0.42}] $y
}

proc gate_line {device y} {
    lassign [dict get $device gate_bar] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {($y1 + $y2) / 2.0}] [expr {$x + 0.1}] $y
}

# hold capacitors
# Four 18.22 um units a capacitor in a checkerboard, which puts both centroids on the
# array centre and makes the array its own mirror image with C_S and C_R swapped.
# Each capacitor's units are chained diagonally through the gap crossings, one chain
# on TopMetal1 and Metal5 and the other bridged over on TopMetal2 and Metal4, so no
# wire of one capacitor runs along the other.
# Coupling from ts to tr is an offset, because ts has moved with the injection of
# S_SB by the time tr is sampled. The active units' TopMetal1 therefore covers 80 %
# of their width, and grounded TopMetal1 runs between the rows, which cut it from
# 8 fF to 2.4 fF.
set column {1 {-43.64 -25.42} 2 {-20.62 -2.4} 3 {2.4 20.62} 4 {25.42 43.64}}
set row {T {2.4 20.62} B {-20.62 -2.4}}
foreach {name col rw} {cs1 1 B cs2 2 T cs3 3 B cs4 4 T cr1 1 T cr2 2 B cr3 3 T cr4 4 B} {
    lassign [dict get $column $col] x1 x2
    lassign [dict get $row $rw] y1 y2
    cap $name $x1 $y1 $x2 $y2 80
}

# links at the gap crossings, from the left column to the right one
# The centre crossing cannot be mirrored, so C_R stays on TopMetal1 there.
foreach {left right from link} {1 2 B plate 1 2 T bridge 2 3 B plate 2 3 T bridge 3 4 B bridge 3 4 T plate} {
    set x1 [lindex [dict get $column $left] 1]
    set x2 [lindex [dict get $column $right] 0]
    set gx [expr {($x1 + $x2) / 2.0}]
    set s [expr {$from eq "B" ? -1 : 1}]
    if {$link eq "plate"} {
        rect m6 [expr {$x1 - 4.0}] [expr {$s * 2.6}] [expr {$gx + 0.95}] [expr {$s * 5.6}]
        rect m6 [expr {$gx - 0.95}] -5.6 [expr {$gx + 0.95}] 5.6
        rect m6 [expr {$gx - 0.95}] [expr {-$s * 2.6}] [expr {$x2 + 4.0}] [expr {-$s * 5.6}]
        rect m5 $x1 [expr {$s * 1.8}] [expr {$gx + 0.5}] [expr {$s * 4.8}]
        rect m5 [expr {$gx - 0.5}] -4.8 [expr {$gx + 0.5}] 4.8
        rect m5 [expr {$gx - 0.5}] [expr {-$s * 1.8}] $x2 [expr {-$s * 4.8}]
    } else {
        set xa [expr {$x1 - 4.0}]
        set xb [expr {$x2 + 4.0}]
        rect m7 [expr {$xa - 1.0}] [expr {min(0, $s * 4.5) - 1.0}] [expr {$xa + 1.0}] [expr {max(0, $s * 4.5) + 1.0}]
        rect m7 [expr {$xa - 1.0}] -1.0 [expr {$xb + 1.0}] 1.0
        rect m7 [expr {$xb - 1.0}] [expr {min(0, -$s * 4.5) - 1.0}] [expr {$xb + 1.0}] [expr {max(0, -$s * 4.5) + 1.0}]
        via via6 $xa [expr {$s * 4.5}]
        via via6 $xb [expr {-$s * 4.5}]
        rect m4 [expr {$xa - 0.3}] [expr {min(0, $s * 3.0) - 0.3}] [expr {$xa + 0.3}] [expr {max(0, $s * 3.0) + 0.3}]
        rect m4 [expr {$xa - 0.3}] -0.3 [expr {$xb + 0.3}] 0.3
        rect m4 [expr {$xb - 0.3}] [expr {min(0, -$s * 3.0) - 0.3}] [expr {$xb + 0.3}] [expr {max(0, -$s * 3.0) + 0.3}]
        via via4 $xa [expr {$s * 3.0}]
        via via4 $xb [expr {-$s * 3.0}]
    }
}

# row-gap shield, on VSS through a Metal3 line under it
foreach {x1 x2} {-57.0 -25.61 -20.43 -2.59 2.59 20.43 25.61 57.0} {
    rect m6 $x1 -0.82 $x2 0.82
}
rect m3 -57.0 -0.3 57.0 0.3
foreach x {-11.51 11.51} {
    stack $x 0.0 3 5
}
stack 56.0 0.0 3 4

# dummy ring
# The ring units are 5 um wide, enough to give every active edge the same neighbour.
# Above and below each column the ring unit is split, and the centre columns lead
# their top plates up and their bottom plates down through the split. Both plates of
# each dummy go to VSS, on a Metal5 strap above the array and a TopMetal1 strap
# below it, which those leads cross on the other layer.
set ring {-53.44 -48.44}
foreach {col span} $column {
    lassign $span x1 x2
    set xm [expr {($x1 + $x2) / 2.0}]
    lappend ring $x1 [expr {$xm - 2.4}] [expr {$xm + 2.4}] $x2
}
lappend ring 48.44 53.44
set index 0
foreach {x1 x2} $ring {
    set xm [expr {($x1 + $x2) / 2.0}]
    foreach {y1 y2} {25.42 30.42 -30.42 -25.42} {
        cap dummy[incr index] $x1 $y1 $x2 $y2
        if {$y1 > 0} {
            rect m5 [expr {$x1 - 0.6}] $y2 [expr {$x2 + 0.6}] 34.0
            rect m6 [expr {$xm - 1.0}] [expr {$y2 - 1.0}] [expr {$xm + 1.0}] 34.0
            via via5 $xm 33.0
        } else {
            rect m5 [expr {$x1 - 0.6}] -34.0 [expr {$x2 + 0.6}] $y1
            rect m6 [expr {$xm - 1.0}] -34.0 [expr {$xm + 1.0}] [expr {$y1 + 1.0}]
            via via5 $xm -33.0
        }
    }
}
foreach {x1 x2 strap} {-53.44 -48.44 -56.0 48.44 53.44 56.0} {
    foreach {y1 y2} [join [dict values $row]] {
        cap dummy[incr index] $x1 $y1 $x2 $y2
        set ym [expr {($y1 + $y2) / 2.0}]
        if {$strap < 0} {
            rect m5 -55.0 $y1 $x1 $y2
            rect m6 -57.0 [expr {$ym - 1.0}] [expr {$x1 + 1.0}] [expr {$ym + 1.0}]
        } else {
            rect m5 $x2 $y1 55.0 $y2
            rect m6 [expr {$x2 - 1.0}] [expr {$ym - 1.0}] 57.0 [expr {$ym + 1.0}]
        }
        via via5 $strap $ym
    }
    rect m5 [expr {$strap - 1.0}] -34.0 [expr {$strap + 1.0}] 34.0
    via via5 $strap -33.0
    via via5 $strap 0.0
}
rect m5 -57.0 32.0 57.0 34.0
rect m6 -57.0 -34.0 57.0 -32.0

# bottom-plate switches and charge dummies, gates down, bars up
# Each side is the mirror of the other about the VC strap at x = 0. C_R's bottom
# plate leaves the array on the left, C_S's on the right.
set yb -38.4
set bar_vc [expr {$yb + 0.8}]
set bar_bs [expr {$yb + 1.5}]
set bar_br [expr {$yb + 2.2}]
set vdd_bottom [expr {$yb + 3.0}]
set vss_bottom [expr {$yb - 7.2}]
set edge_bottom [expr {$yb - 8.0}]
foreach {side s plate_bar} [list r -1 $bar_br s 1 $bar_bs] {
    set sd_p [mos pmos ${side}_dummy_p 5.0 2 [expr {$s * 7.28}] $yb -1]
    set sb_n [mos nmos ${side}_bottom_n 5.0 4 [expr {$s * 11.33}] $yb -1]
    set sb_p [mos pmos ${side}_bottom_p 5.0 4 [expr {$s * 15.89}] $yb -1]
    set sd_n [mos nmos ${side}_dummy_n 5.0 2 [expr {$s * 19.94}] $yb -1]
    foreach device [list $sd_p $sd_n] {
        lead $device {0 1 2} $bar_vc
    }
    foreach device [list $sb_n $sb_p] {
        lead $device {1 3} $bar_vc
        lead $device {0 2 4} $plate_bar
    }
    foreach {first second} [list $sb_n $sd_p $sb_p $sd_n] {
        lassign [dict get $first gate_bar] x1 y1 x2 y2
        lassign [dict get $second gate_bar] x3 y3 x4 y4
        rect m2 [expr {min($x1, $x3)}] $y1 [expr {max($x2, $x4)}] $y2
    }
    foreach x [list [expr {$s * 9.05}] [expr {$s * 18.17}]] {
        rect m2 [expr {$x - 0.1}] $edge_bottom [expr {$x + 0.1}] [lindex [dict get $sb_n gate_bar] 3]
    }
    foreach device [list $sb_n $sd_n] {
        ring_stub $device [expr {$vss_bottom + 0.3}]
    }
    foreach device [list $sd_p $sb_p] {
        ring_stub $device [expr {$vdd_bottom + 0.6}]
    }

    # bottom plate straight down from its centre-column unit
    set x [expr {$s * 11.33}]
    rect m5 [expr {$x - 0.5}] [expr {$plate_bar - 0.3}] [expr {$x + 0.5}] -18.0
    stack $x $plate_bar 3 4
}
bar $bar_vc -20.45 20.45

# bottom-plate short
# The nmos drains and the pmos sources go to bs, so each bottom plate sees five strips.
set x_n [mos nmos short_n 5.0 4 -2.73 $yb -1]
set x_p [mos pmos short_p 5.0 4 2.73 $yb -1]
lead $x_n {0 2 4} $bar_bs
lead $x_p {1 3} $bar_bs
lead $x_n {1 3} $bar_br
lead $x_p {0 2 4} $bar_br
bar $bar_bs -3.75 16.91
bar $bar_br -16.91 3.75
gate_line $x_n $edge_bottom
gate_line $x_p $edge_bottom
ring_stub $x_n [expr {$vss_bottom + 0.3}]
ring_stub $x_p [expr {$vdd_bottom + 0.6}]

# vc
via via3 0 $bar_vc
rect m4 -0.3 $edge_bottom 0.3 [expr {$bar_vc + 0.145}]

# top-plate, join and park switches, gates up, bars down
# The join pairs J and K of each top plate are mirror images about its riser, J outside
# and K inside, so each top plate sees both at the same distance. Each side takes its own
# input on the track next to the VCM bar and the other side's input on the track below.
set yt 38.4
set bar_vcm [expr {$yt - 0.8}]
set bar_own [expr {$yt - 1.5}]
set bar_cross [expr {$yt - 2.2}]
set bar_ts [expr {$yt - 2.9}]
set vdd_top [expr {$yt - 3.6}]
set vss_top [expr {$yt + 8.8}]
set edge_top [expr {$yt + 14.4}]
set lines [list J [expr {$yt + 10.3}] JB [expr {$yt + 11.0}] K [expr {$yt + 11.7}] KB [expr {$yt + 12.4}] \
    P [expr {$yt + 13.1}] PB [expr {$yt + 13.8}]]
foreach {side s} {s -1 r 1} {
    set top_p [mos pmos ${side}_top_p 7.0 2 [expr {$s * 3.0}] $yt 1]
    set cross_p [mos pmos ${side}_cross_p 4.0 1 [expr {$s * 6.965}] $yt 1]
    set cross_n [mos nmos ${side}_cross_n 1.0 1 [expr {$s * 9.995}] $yt 1]
    set join_n [mos nmos ${side}_join_n 1.0 1 [expr {$s * 13.025}] $yt 1]
    set join_p [mos pmos ${side}_join_p 4.0 1 [expr {$s * 16.055}] $yt 1]
    set top_n [mos nmos ${side}_top_n 7.0 2 [expr {$s * 19.34}] $yt 1]
    set park_n [mos nmos ${side}_park_n 0.5 1 [expr {$s * 22.625}] $yt 1]
    set park_p [mos pmos ${side}_park_p 1.0 1 [expr {$s * 25.655}] $yt 1]
    foreach device [list $top_p $top_n] {
        lead $device {0 2} $bar_ts
        lead $device 1 $bar_vcm
    }

    # each join device has its top-plate strip on the riser side
    set outer [expr {$s < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    foreach device [list $cross_n $cross_p] {
        lead $device $outer $bar_ts
        lead $device $inner $bar_cross
    }
    foreach device [list $join_n $join_p] {
        lead $device $inner $bar_ts
        lead $device $outer $bar_own
    }
    foreach device [list $park_n $park_p] {
        lead $device $outer $bar_own
        lead $device $inner $bar_vcm
    }
    bar $bar_ts [expr {$s * 2.49}] [expr {$s * 19.85}]
    foreach device [list $cross_n $join_n $top_n $park_n] {
        ring_stub $device [expr {$vss_top + 0.6}]
    }
    foreach device [list $top_p $cross_p $join_p $park_p] {
        ring_stub $device $vdd_top
    }

    # top plate straight up from its centre-column unit
    set x [expr {$s * 11.51}]
    rect m6 [expr {$x - 0.95}] 17.0 [expr {$x + 0.95}] [expr {$bar_ts + 0.95}]
    stack $x $bar_ts 3 5

    set x [expr {$s * 14.54}]
    via via3 $x $bar_own
    rect m4 [expr {$x - 0.2}] $bar_own [expr {$x + 0.2}] $edge_top

    gate_line $top_n $edge_top
    gate_line $top_p $edge_top
    foreach device [list $join_n $join_p $cross_n $cross_p $park_n $park_p] name {J JB K KB P PB} {
        set line_y [dict get $lines $name]
        gate_line $device [expr {$line_y + 0.145}]
        via via2 [dict get $device xc] $line_y
    }
}
bar $bar_vcm -25.4 25.4
foreach {name line_y} $lines {
    set x [dict get {J 13.025 JB 16.055 K 9.995 KB 6.965 P 22.625 PB 25.655} $name]
    bar $line_y -$x $x
}

# input tracks
# INN changes from the own track to the cross track on Metal3 at x = 0, and INP bridges
# it on Metal4. This crossing is the only place where the two sides are not mirrored.
bar $bar_own -25.91 0.0
bar $bar_cross 0.0 9.74
rect m3 -0.145 [expr {$bar_cross - 0.15}] 0.145 [expr {$bar_own + 0.15}]
bar $bar_cross -9.74 -0.6
bar $bar_own 0.6 25.91
via via3 -0.6 $bar_cross
via via3 0.6 $bar_own
rect m4 -0.75 [expr {$bar_cross - 0.15}] 0.75 [expr {$bar_cross + 0.15}]
rect m4 0.45 [expr {$bar_cross - 0.15}] 0.75 [expr {$bar_own + 0.15}]

# vcm
via via3 0 $bar_vcm
rect m4 -0.3 $bar_vcm 0.3 $edge_top

# supplies
# VSS runs up the left side and VDD up the right, under the ring straps. VSS also
# ties the dummy ring on Metal5.
rect m1 -57.0 $vss_bottom 21.0 [expr {$vss_bottom + 0.6}]
rect m1 -57.0 $vss_top 27.0 [expr {$vss_top + 0.6}]
rect m1 -57.0 $vss_bottom -55.0 [expr {$vss_top + 0.6}]
rect m1 -21.0 $vdd_bottom 57.0 [expr {$vdd_bottom + 0.6}]
rect m1 -27.0 $vdd_top 57.0 [expr {$vdd_top + 0.6}]
rect m1 55.0 $vdd_bottom 57.0 [expr {$vdd_top + 0.6}]
foreach y {-20.0 0.0 20.0} {
    stack -56.0 $y 1 4
}

# ports, in the schematic's order
set pin_bottom [expr {$edge_bottom + 0.2}]
set pin_top [expr {$edge_top - 0.2}]
pin VDD m1 56.0 10.0
pin VSS m1 -56.0 10.0
pin VC m4 0.0 $pin_bottom
pin VCM m4 0.0 $pin_top
pin INP m4 14.54 $pin_top
pin INN m4 -14.54 $pin_top
pin ST m2 -19.34 $pin_top
pin STB m2 -3.0 $pin_top
pin SB m2 9.05 $pin_bottom
pin SBB m2 18.17 $pin_bottom
pin RT m2 19.34 $pin_top
pin RTB m2 3.0 $pin_top
pin RB m2 -9.05 $pin_bottom
pin RBB m2 -18.17 $pin_bottom
pin X m2 -2.73 $pin_bottom
pin XB m2 2.73 $pin_bottom
foreach {name line_y} $lines {
    pin $name m3 0.0 $line_y
}

file mkdir build/layout
gds write build/layout/tl_sampler.gds
quit -noprompt
