drc off
load tl_srlatch

proc device {type name x y args} {
    set p [sg13g2::${type}_defaults]
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    foreach {key value} $args {
        dict set p $key $value
    }
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$p
    select cell $name
    set def [instance list celldef $name]
    delete
    select cell [getcell $def child 0 0 parent $x $y]
    identify $name
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# 0.2 um cut centered on (x, y), drawn without its metals
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc strip {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 up to metal4 at one point, with pads for the minimum area
proc tap {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
    foreach layer {via1 via2 via3} {
        cut $layer $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# nmos gate contacts in a row at y = 0 and pmos ones at y = 1.6, facing across a
# channel that holds the gate columns and three metal2 tracks
set ypp 1.6
set yset 0.45
set ycross {0.94 1.43}
set yvss -1.9
set yvdd 4.95

# each half, from the middle out, latch gate, output gate and input inverter
# The latch and output gates are drawn as four fingers, gates set, qi, qi, set on
# the set side, so that the nmos and pmos gates line up and the output sits on the
# middle contact. The pmos series nodes are on contacts 1 and 3.
foreach side {-1 1} half {set reset} {
    set xl [expr {$side * 1.6}]
    set xo [expr {$side * 4.54}]
    set xi [expr {$side * 6.97}]
    device sg13_lv_nmos ${half}_latch_n $xl -0.875 w 1.5 l 0.13 nf 4 topc 1 botc 0
    device sg13_lv_pmos ${half}_latch_p $xl [expr {$ypp + 0.875}] w 1.5 l 0.13 nf 4 topc 0 botc 1
    device sg13_lv_nmos ${half}_out_n $xo -0.625 w 1 l 0.13 nf 4 topc 1 botc 0
    device sg13_lv_pmos ${half}_out_p $xo [expr {$ypp + 1.625}] w 3 l 0.13 nf 4 topc 0 botc 1
    device sg13_lv_nmos ${half}_inv_n $xi -0.625 w 1 l 0.13 nf 2 topc 1 botc 0
    device sg13_lv_pmos ${half}_inv_p $xi [expr {$ypp + 0.625}] w 1 l 0.13 nf 2 topc 0 botc 1

    # gate columns across the channel
    foreach x0 [list $xl $xo] {
        foreach k {-1.5 -0.5 0.5 1.5} {
            strip metal1 [expr {$x0 + $k * 0.51}] -0.08 [expr {$ypp + 0.08}]
        }
    }
    foreach k {-0.5 0.5} {
        strip metal1 [expr {$xi + $k * 0.51}] -0.08 [expr {$ypp + 0.08}]
    }
    rect metal1 [expr {$xi - 0.385}] 0.3 [expr {$xi + 0.385}] 0.6

    # sources to the rails
    foreach x0 [list $xl $xo] top {3.25 4.75} bottom {-1.65 -1.15} {
        foreach k {-2 0 2} {
            strip metal1 [expr {$x0 + $k * 0.51}] $yvss $bottom
        }
        foreach k {-2 2} {
            strip metal1 [expr {$x0 + $k * 0.51}] $top $yvdd
        }
    }
    foreach k {-1 1} {
        strip metal1 [expr {$xi + $k * 0.51}] $yvss -1.15
        strip metal1 [expr {$xi + $k * 0.51}] 2.75 $yvdd
    }

    # nmos outputs strapped, pmos series nodes strapped, outputs up on metal3
    foreach x0 [list $xl $xo] ynd {-0.97 -0.72} ypd {2.85 3.5} {
        rect metal2 [expr {$x0 - 0.66}] [expr {$ynd - 0.14}] [expr {$x0 + 0.66}] [expr {$ynd + 0.14}]
        rect metal2 [expr {$x0 - 0.66}] 2.06 [expr {$x0 + 0.66}] 2.34
        foreach k {-1 1} {
            cut via1 [expr {$x0 + $k * 0.51}] $ynd
            cut via1 [expr {$x0 + $k * 0.51}] 2.2
        }
        rect metal2 [expr {$x0 - 0.13}] [expr {$ypd - 0.28}] [expr {$x0 + 0.13}] [expr {$ypd + 0.28}]
        cut via1 $x0 $ypd
        rect metal3 [expr {$x0 - 0.15}] [expr {$ynd - 0.15}] [expr {$x0 + 0.15}] [expr {$ypd + 0.15}]
        cut via2 $x0 $ynd
        cut via2 $x0 $ypd
    }
    foreach y {-0.72 2.32} {
        rect metal2 [expr {$xi - 0.13}] [expr {$y - 0.28}] [expr {$xi + 0.13}] [expr {$y + 0.28}]
        cut via1 $xi $y
        cut via2 $xi $y
    }
    rect metal3 [expr {$xi - 0.15}] -0.87 [expr {$xi + 0.15}] 2.47

    # input inverter output to the outer gate columns
    rect metal2 [expr {$xi + $side * 0.15}] [expr {$yset - 0.14}] [expr {$side * 0.685}] [expr {$yset + 0.14}]
    cut via2 $xi $yset
    foreach x0 [list $xl $xo] {
        foreach k {-1.5 1.5} {
            cut via1 [expr {$x0 + $k * 0.51}] $yset
        }
    }
}

# latch nodes cross to the inner gate columns of the other half, each on its own
# track and of equal length
foreach side {-1 1} y $ycross {
    set xl [expr {$side * 1.6}]
    set xo [expr {$side * 4.54}]
    rect metal2 [expr {$side * 4.945}] [expr {$y - 0.14}] [expr {-$side * 1.75}] [expr {$y + 0.14}]
    foreach x0 [list $xl $xo] {
        foreach k {-0.5 0.5} {
            cut via1 [expr {$x0 + $k * 0.51}] $y
        }
    }
    cut via2 [expr {-$xl}] $y
}

# output crossing, one column at each end
# Each column holds the two gates that drive its own latch input, as four nmos fingers
# and four pmos fingers on shared gate columns (SWAPB outside, SWAP inside). Its own
# input is on the outer nmos strips and the middle pmos strip, the other input on the
# rest, so the two columns are mirror images and each input reaches one gate of each
# column by the same wiring. The pmos sits 1 um higher than in the latch, which leaves
# room in the channel for the gate taps.
set ygp 2.6
set ycp 3.07
set lower {IN_SET -1.95 IN_RESET -3.05}
set upper {IN_SET 6.2 IN_RESET 5.15}
foreach side {-1 1} half {set reset} own {IN_SET IN_RESET} other {IN_RESET IN_SET} {
    set xc [expr {$side * 9.6}]
    set xi [expr {$side * 6.97}]
    set xv [expr {$side * 7.9}]
    device sg13_lv_nmos ${half}_cross_n $xc -0.75 w 1.25 l 0.13 nf 4 topc 1 botc 0
    device sg13_lv_pmos ${half}_cross_p $xc [expr {$ygp + 0.5}] w 0.75 l 0.13 nf 4 topc 0 botc 1
    foreach k {-1.5 -0.5 0.5 1.5} {
        strip metal1 [expr {$xc + $k * 0.51}] -0.08 [expr {$ygp + 0.08}]
    }

    # inputs down to the lines over VSS and up to the lines over VDD
    foreach k {-2 0 2} {
        set x [expr {$xc + $k * 0.51}]
        set net_n [expr {$k == 0 ? $other : $own}]
        set net_p [expr {$k == 0 ? $own : $other}]
        cut via1 $x -0.72
        strip metal2 $x [expr {[dict get $lower $net_n] - 0.15}] -0.56
        cut via2 $x [dict get $lower $net_n]
        cut via1 $x $ycp
        strip metal2 $x [expr {$ycp - 0.16}] [expr {[dict get $upper $net_p] + 0.15}]
        cut via2 $x [dict get $upper $net_p]
    }

    # latch input, both middle strips, over to the input inverter's gate
    foreach k {-1 1} {
        set x [expr {$xc + $k * 0.51}]
        cut via1 $x -0.72
        cut via1 $x $ycp
        strip metal2 $x -0.88 [expr {$ycp + 0.16}]
    }
    rect metal2 [expr {$xc + $side * 0.64}] 0.31 [expr {$xv - $side * 0.16}] 0.59
    cut via1 $xv 0.45
    rect metal1 [expr {$xv + $side * 0.16}] 0.3 [expr {$xi + $side * 0.385}] 0.6

    # SWAP taps the inner gate columns, SWAPB the outer ones
    rect metal1 [expr {$xc - 0.385}] 1.05 [expr {$xc + 0.385}] 1.35
    tap $xc 1.2
    rect metal4 [expr {$xc - 0.15}] -2.65 [expr {$xc + 0.15}] 1.35
    foreach k {-1 1} {
        set x [expr {$xc + $k * 1.1}]
        rect metal1 [expr {$xc + $k * 0.765}] 1.75 [expr {$x + $k * 0.16}] 2.05
        tap $x 1.9
        rect metal4 [expr {$x - 0.15}] 1.75 [expr {$x + 0.15}] 5.8
    }

    # own input's two lines joined at the end of the cell
    set x [expr {$side * 11.3}]
    rect metal4 [expr {$x - 0.15}] [expr {[dict get $lower $own] - 0.15}] [expr {$x + 0.15}] [expr {[dict get $upper $own] + 0.15}]
    cut via3 $x [dict get $lower $own]
    cut via3 $x [dict get $upper $own]
}

# input lines and order lines
# Each input has one line next to the devices and one at the cell edge. The lines of
# the two inputs are kept 0.8 um apart, because at 0.3 um their 7 fF of coupling added
# 3 ps to the delay at slow_cold.
rect metal3 -11.45 -2.1 9.75 -1.8
rect metal3 -9.75 -3.2 11.45 -2.9
rect metal3 -11.45 6.05 10.77 6.35
rect metal3 -10.77 5.0 11.45 5.3
rect metal4 -9.75 -2.65 9.75 -2.35
rect metal4 -10.85 5.5 10.85 5.8

# taps, well and rails
rect nwell -11.85 1.51 11.85 [expr {$yvdd + 1.5}]
rect ntap -11.6 [expr {$yvdd + 0.25}] 11.6 [expr {$yvdd + 1.25}]
rect ntapc -11.5 [expr {$yvdd + 0.35}] 11.5 [expr {$yvdd + 1.15}]
rect metal1 -11.6 $yvdd 11.6 [expr {$yvdd + 1.25}]
rect ptap -11.6 [expr {$yvss - 1.2}] 11.6 [expr {$yvss - 0.2}]
rect ptapc -11.5 [expr {$yvss - 1.1}] 11.5 [expr {$yvss - 0.3}]
rect metal1 -11.6 [expr {$yvss - 1.2}] 11.6 $yvss

# ports, in the schematic's order
pin VDD metal1 -11.6 $yvdd 11.6 [expr {$yvdd + 1.25}]
pin VSS metal1 -11.6 [expr {$yvss - 1.2}] 11.6 $yvss
pin IN_SET metal4 -11.45 0.0 -11.15 1.0
pin IN_RESET metal4 11.15 0.0 11.45 1.0
pin SWAP metal4 -0.5 -2.65 0.5 -2.35
pin SWAPB metal4 -0.5 5.5 0.5 5.8
pin SET_B metal1 -7.355 0.3 -6.585 0.6
pin RESET_B metal1 6.585 0.3 7.355 0.6
pin Q metal3 4.39 -0.87 4.69 3.65
pin QB metal3 -4.69 -0.87 -4.39 3.65

select top cell
gds write build/layout/tl_srlatch.gds
quit -noprompt
