drc off
load tl_strongarm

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

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# gate contact widened to 0.43 um by 0.21 um for area and via enclosure
proc gate {x y} {
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# row origins, from the bottom tail, input pair, nmos cross pair and pmos
set ya -3.85
set yc 3.05
set yd [expr {$yc + 3.505}]
set yr [expr {$yd - 0.5}]
set xc 1.5

device sg13_lv_nmos tail 0 $ya w 3 l 0.13 nf 4 topc 1 botc 0
device sg13_lv_nmos pair 0 0 w 2 l 0.3 nf 10
device sg13_lv_nmos mn1 -$xc $yc w 2 l 0.3 nf 2 topc 1 botc 0
device sg13_lv_nmos mn2 $xc $yc w 2 l 0.3 nf 2 topc 1 botc 0
device sg13_lv_pmos mp1 -$xc $yd w 2 l 0.13 nf 2 topc 0 botc 1
device sg13_lv_pmos mp2 $xc $yd w 2 l 0.13 nf 2 topc 0 botc 1
device sg13_lv_pmos mr3 -4.05 $yr w 1 l 0.13 nf 1 topc 0 botc 1
device sg13_lv_pmos mr1 -2.9 $yr w 1 l 0.13 nf 1 topc 0 botc 1
device sg13_lv_pmos mr2 2.9 $yr w 1 l 0.13 nf 1 topc 0 botc 1
device sg13_lv_pmos mr4 4.05 $yr w 1 l 0.13 nf 1 topc 0 botc 1

# taps, well and rails
set yvss [expr {$ya - 1.9}]
set yvdd [expr {$yd + 1.295}]
rect nwell -5.05 [expr {$yd - 1.215}] 5.05 [expr {$yvdd + 1.5}]
rect ntap -4.8 [expr {$yvdd + 0.25}] 4.8 [expr {$yvdd + 1.25}]
rect ntapc -4.7 [expr {$yvdd + 0.35}] 4.7 [expr {$yvdd + 1.15}]
rect metal1 -4.8 $yvdd 4.8 [expr {$yvdd + 1.25}]
rect ptap -4.8 [expr {$yvss - 1.15}] 4.8 [expr {$yvss - 0.15}]
rect ptapc -4.7 [expr {$yvss - 1.05}] 4.7 [expr {$yvss - 0.25}]
rect metal1 -4.8 [expr {$yvss - 1.15}] 4.8 $yvss

# tail sources to the rail, drains on a strap, clock bar over the gates
foreach x {-1.02 0 1.02} {
    rect metal1 [expr {$x - 0.13}] $yvss [expr {$x + 0.13}] [expr {$ya - 1.525}]
}
rect metal2 -4.5 [expr {$ya + 0.26}] 4.5 [expr {$ya + 0.54}]
foreach x {-0.51 0.51} {
    cut via1 $x [expr {$ya + 0.4}]
}
set yclk [expr {$ya + 1.625}]
rect metal1 -3.4 [expr {$yclk - 0.105}] 3.4 [expr {$yclk + 0.195}]

# input pair, dummy A B A B dummy in two-finger units
# contacts 0 to 10 at 0.68 um, tail on the odd ones, diffn on 2 and 6, diffp on 4 and 8
# The units are interdigitated rather than in A B B A order because only then is
# the pair with its straps point symmetric about the origin, INP mapping onto INN.
# With the metal1 and metal2 shields on VSS around both input buses, INP and INN
# then couple equally to the falling drains, the tail and the clock.
proc contact {k} {expr {($k - 5) * 0.68}}
proc finger {k} {expr {($k - 4.5) * 0.68}}
rect metal2 -4.5 -0.14 4.5 0.14
foreach k {0 1 3 5 7 9 10} {
    cut via1 [contact $k] 0
}
rect metal2 -3.945 0.42 0.83 0.7
rect metal2 -0.83 -0.7 3.945 -0.42
foreach k {2 6} {
    cut via1 [contact $k] 0.56
}
foreach k {4 8} {
    cut via1 [contact $k] -0.56
}
foreach k {1 2 3 4 5 6 7 8} {
    gate [finger $k] 1.22
    gate [finger $k] -1.22
}
gate [finger 0] -1.22
gate [finger 9] 1.22
rect metal2 -2.58 1.08 1.22 1.36
rect metal2 -1.22 -1.36 2.58 -1.08
foreach k {1 2 5 6} {
    cut via1 [finger $k] 1.22
}
foreach k {3 4 7 8} {
    cut via1 [finger $k] -1.22
}

# dummies tied to tail on every terminal, the left one through its top gate
# contact and the right one through its bottom one
foreach side {-1 1} {
    set xs [expr {$side * 3.4}]
    set xg [expr {$side * 3.06}]
    set y1 [expr {-$side * 0.9}]
    set y2 [expr {-$side * 1.325}]
    set y3 [expr {-$side * 1.115}]
    rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    rect metal1 [expr {min($xs, $xg) - 0.13}] $y3 [expr {max($xs, $xg) + 0.13}] $y2
}

# input shields
foreach side {-1 1} {
    rect metal1 -4.7 [expr {$side * 1.51}] 4.7 [expr {$side * 1.81}]
    rect metal2 -4.5 [expr {$side * 1.57}] 4.5 [expr {$side * 1.81}]
    foreach x {-4.2 -2.8 -1.4 0 1.4 2.8 4.2} {
        cut via1 $x [expr {$side * 1.69}]
    }
    rect metal1 [expr {$side * 4.5}] $yvss [expr {$side * 4.7}] 1.81
}

# tail straps joined at both ends
foreach x {-4.35 4.35} {
    rect metal3 [expr {$x - 0.15}] [expr {$ya + 0.25}] [expr {$x + 0.15}] 0.71
    cut via2 $x [expr {$ya + 0.4}]
    cut via2 $x 0
}

# diffn and diffp risers to the cross pair sources and the pair precharge
foreach side {-1 1} y0 {0.56 -0.56} {
    set xr [expr {$side * 3.795}]
    set x1 [expr {$side * ($xc + 0.68)}]
    set x2 [expr {$side * ($xc - 0.68)}]
    rect metal2 [expr {min($xr, $x2) - 0.15}] [expr {$yc - 0.74}] [expr {max($xr, $x2) + 0.15}] [expr {$yc - 0.46}]
    cut via1 $x1 [expr {$yc - 0.6}]
    cut via1 $x2 [expr {$yc - 0.6}]
    rect metal3 [expr {$xr - 0.15}] -0.71 [expr {$xr + 0.15}] [expr {$yr + 0.3}]
    pad metal2 $xr [expr {$yr + 0.1}]
    cut via2 $xr $y0
    cut via2 $xr [expr {$yc - 0.6}]
    cut via2 $xr [expr {$yr + 0.1}]
    cut via1 $xr [expr {$yr + 0.1}]
}

# cross-coupled inverters
# Each output crosses to the far gates on its own metal3 track and drops to a
# landing midway between the tracks. VSS shields above and below the pair give
# both tracks the same surroundings.
set ylow [expr {$yc + 1.5}]
set yhigh [expr {$yc + 2.0}]
set yland [expr {($ylow + $yhigh) / 2}]
foreach side {-1 1} ycross [list $ylow $yhigh] {
    set x [expr {$side * $xc}]
    set ybar [expr {$yc + 1.02}]
    set ytop [expr {$yd - 1.02}]
    rect metal1 [expr {$x - 0.47}] $ybar [expr {$x - 0.125}] $ytop
    rect metal1 [expr {$x + 0.125}] $ybar [expr {$x + 0.47}] $ytop
    rect metal1 [expr {$x - 0.47}] $ybar [expr {$x + 0.47}] [expr {$ybar + 0.21}]
    rect metal2 [expr {$x - 0.12}] [expr {$yc + 0.25}] [expr {$x + 0.12}] [expr {$yr + 0.25}]
    cut via1 $x [expr {$yc + 0.4}]
    cut via1 $x [expr {$yr + 0.1}]
    set xland [expr {-$side * ($xc - 0.6)}]
    set xarm [expr {-$side * ($xc - 0.125)}]
    rect metal3 [expr {min($x, $xland) - 0.15}] [expr {$ycross - 0.14}] [expr {max($x, $xland) + 0.15}] [expr {$ycross + 0.14}]
    cut via2 $x $ycross
    rect metal1 $xarm [expr {$yland - 0.145}] [expr {$xland + $side * 0.15}] [expr {$yland + 0.145}]
    rect metal2 [expr {$xland - 0.15}] [expr {min($ycross, $yland) - 0.15}] [expr {$xland + 0.15}] [expr {max($ycross, $yland) + 0.15}]
    cut via2 $xland $ycross
    cut via1 $xland $yland
}
foreach y [list [expr {$ylow - 0.45}] [expr {$yhigh + 0.45}]] {
    rect metal3 -2.0 [expr {$y - 0.1}] 2.0 [expr {$y + 0.1}]
    cut via3 0 $y
}

# output shields tied to the input shield
pad metal3 0 1.69
cut via2 0 1.69
cut via3 0 1.69
rect metal4 -0.15 1.49 0.15 [expr {$yhigh + 0.55}]

# output precharge drains to the cross pair drains
foreach side {-1 1} {
    set xd [expr {$side * 2.645}]
    set x [expr {$side * $xc}]
    rect metal2 [expr {min($xd, $x) - 0.15}] [expr {$yr - 0.04}] [expr {max($xd, $x) + 0.15}] [expr {$yr + 0.24}]
    cut via1 $xd [expr {$yr + 0.1}]
}

# pmos sources up to the rail
foreach x {-4.305 -3.155 3.155 4.305} {
    rect metal1 [expr {$x - 0.13}] [expr {$yr + 0.5}] [expr {$x + 0.13}] $yvdd
}
foreach x {-2.01 -0.99 0.99 2.01} {
    rect metal1 [expr {$x - 0.13}] [expr {$yd + 1.0}] [expr {$x + 0.13}] $yvdd
}

# clock to the precharge gates, up both outer edges on metal2
set yp [expr {$yr - 0.625}]
foreach side {-1 1} {
    set xs [expr {$side * 3.2}]
    set xe [expr {$side * 4.83}]
    foreach x {2.9 4.05} {
        gate [expr {$side * $x}] $yp
    }
    rect metal1 [expr {$side * 2.685}] [expr {$yp - 0.195}] [expr {$side * 4.265}] [expr {$yp + 0.105}]
    foreach y [list $yclk [expr {$yp - 0.045}]] {
        rect metal2 [expr {$xs - $side * 0.2}] [expr {$y - 0.15}] [expr {$xe + $side * 0.12}] [expr {$y + 0.15}]
        cut via1 $xs $y
    }
    rect metal2 [expr {$xe - 0.12}] [expr {$yclk - 0.15}] [expr {$xe + 0.12}] [expr {$yp + 0.105}]
}

# ports
pin VDD metal1 -4.8 $yvdd 4.8 [expr {$yvdd + 1.25}]
pin VSS metal1 -4.8 [expr {$yvss - 1.15}] 4.8 $yvss
pin INP metal2 -2.58 1.08 1.22 1.36
pin INN metal2 -1.22 -1.36 2.58 -1.08
pin CLK metal1 -3.4 [expr {$yclk - 0.105}] 3.4 [expr {$yclk + 0.195}]
pin OUTN metal2 -1.62 [expr {$yc + 0.25}] -1.38 [expr {$yr + 0.25}]
pin OUTP metal2 1.38 [expr {$yc + 0.25}] 1.62 [expr {$yr + 0.25}]

select top cell
gds write build/layout/tl_strongarm.gds
quit -noprompt
