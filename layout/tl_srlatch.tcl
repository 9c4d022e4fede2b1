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

# taps, well and rails
rect nwell -8.05 1.51 8.05 [expr {$yvdd + 1.5}]
rect ntap -7.8 [expr {$yvdd + 0.25}] 7.8 [expr {$yvdd + 1.25}]
rect ntapc -7.7 [expr {$yvdd + 0.35}] 7.7 [expr {$yvdd + 1.15}]
rect metal1 -7.8 $yvdd 7.8 [expr {$yvdd + 1.25}]
rect ptap -7.8 [expr {$yvss - 1.2}] 7.8 [expr {$yvss - 0.2}]
rect ptapc -7.7 [expr {$yvss - 1.1}] 7.7 [expr {$yvss - 0.3}]
rect metal1 -7.8 [expr {$yvss - 1.2}] 7.8 $yvss

# ports
pin VDD metal1 -7.8 $yvdd 7.8 [expr {$yvdd + 1.25}]
pin VSS metal1 -7.8 [expr {$yvss - 1.2}] 7.8 $yvss
pin SET_B metal1 -7.355 0.3 -6.585 0.6
pin RESET_B metal1 6.585 0.3 7.355 0.6
pin QB metal3 -4.69 -0.87 -4.39 3.65
pin Q metal3 4.39 -0.87 4.69 3.65

select top cell
gds write build/layout/tl_srlatch.gds
quit -noprompt
