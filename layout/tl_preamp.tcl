load tl_preamp
box 0 0 0 0

proc place {device name x y settings} {
    set p [sg13g2::${device}_defaults]
    foreach {key value} $settings { dict set p $key $value }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$p
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

proc rect {layers x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers { paint $layer }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# floorplan
set xc 19.0
set ypair 3.0
set yen -5.5
set ytail -13.5
set ycap 14.2
set xcap_p [expr {$xc - 6.0}]
set xcap_n [expr {$xc + 6.0}]
set edge [expr {$xc + 12.6}]

# loads
# The OUTP and OUTN loads are the middle two of four strips in one guard ring. The outer
# two are dummies with both ends on VSS.
place rppd loads 0 0 {w 2.0 l 38.0 nx 4 bar 0}
foreach x {-3.72 3.72} {
    rect metal1 [expr {$x - 0.4}] 19.3 [expr {$x + 0.4}] 20.0
    rect metal1 [expr {$x - 0.4}] -20.0 [expr {$x + 0.4}] -19.3
}

# input pair
# Eighteen 5 um fingers: a dummy with its gate on VSS at each end, then two-finger units
# around a shared drain in the order ABBAABBA, where A is INP (drain OUTN) and B is INN
# (drain OUTP). Source and drain vias cover 90% of the stripe, so that the widened gate
# pads clear the stripe ends in metal2.
place sg13_lv_nmos pair $xc $ypair {w 5.0 l 0.5 nf 18 guard 1 viasrc 90 viadrn 90}
set pitch 0.88
proc gate_x {i} { expr {$::xc - 7.48 + $::pitch * $i} }
proc diff_x {j} { expr {$::xc - 7.92 + $::pitch * $j} }

# pair buses, metal3 across the stripes
set left [expr {$xc - 8.1}]
set right [expr {$xc + 8.1}]
set bus_inp [list [expr {$ypair + 2.5}] [expr {$ypair + 3.4}]]
set bus_outn [list [expr {$ypair + 1.0}] [expr {$ypair + 2.2}]]
set bus_tail [list [expr {$ypair - 0.6}] [expr {$ypair + 0.6}]]
set bus_outp [list [expr {$ypair - 2.2}] [expr {$ypair - 1.0}]]
set bus_inn [list [expr {$ypair - 3.4}] [expr {$ypair - 2.5}]]
foreach bus [list $bus_inp $bus_outn $bus_tail $bus_outp $bus_inn] {
    rect metal3 $left [lindex $bus 0] $right [lindex $bus 1]
}
rect metal3 $right [lindex $bus_inp 0] $edge [lindex $bus_inp 1]
rect metal3 $right [lindex $bus_inn 0] $edge [lindex $bus_inn 1]

proc stripe_via {x bus} {
    rect via2 [expr {$x - 0.1}] [expr {[lindex $bus 0] + 0.06}] [expr {$x + 0.1}] [expr {[lindex $bus 1] - 0.06}]
}
foreach j {0 1 3 5 7 9 11 13 15 17 18} { stripe_via [diff_x $j] $bus_tail }
foreach j {2 8 10 16} { stripe_via [diff_x $j] $bus_outn }
foreach j {4 6 12 14} { stripe_via [diff_x $j] $bus_outp }

# gate pads, widened for metal2 area
for {set i 0} {$i < 18} {incr i} {
    set x [gate_x $i]
    rect metal2 [expr {$x - 0.2}] [expr {$ypair + 2.575}] [expr {$x + 0.2}] [expr {$ypair + 2.975}]
    rect metal2 [expr {$x - 0.2}] [expr {$ypair - 2.975}] [expr {$x + 0.2}] [expr {$ypair - 2.575}]
}

# INP over the top row, INN under the bottom row
foreach i {1 2 7 8 9 10 15 16} {
    set x [gate_x $i]
    rect via2 [expr {$x - 0.14}] [expr {$ypair + 2.68}] [expr {$x + 0.14}] [expr {$ypair + 2.88}]
}
foreach i {3 4 5 6 11 12 13 14} {
    set x [gate_x $i]
    rect via2 [expr {$x - 0.14}] [expr {$ypair - 2.88}] [expr {$x + 0.14}] [expr {$ypair - 2.68}]
}

# dummy gates to the guard ring
foreach i {0 17} {
    set x [gate_x $i]
    rect metal1 [expr {$x - 0.215}] [expr {$ypair + 2.8}] [expr {$x + 0.215}] [expr {$ypair + 3.1}]
}

# enable and tail
place sg13_lv_nmos enable $xc $yen {w 5.0 l 0.13 nf 4 guard 1 conn_gates 1 viasrc 90 viadrn 90}
place sg13_lv_nmos tail $xc $ytail {w 4.0 l 0.5 nf 16 guard 1 conn_gates 1 viasrc 90 viadrn 90}

# source and drain bands
set en_tail [list [expr {$yen + 0.3}] [expr {$yen + 2.2}]]
set en_tailen [list [expr {$yen - 2.2}] [expr {$yen - 0.3}]]
set tail_tailen [list [expr {$ytail + 0.2}] [expr {$ytail + 1.8}]]
set tail_vss [list [expr {$ytail - 1.8}] [expr {$ytail - 0.2}]]
rect metal3 [expr {$xc - 1.25}] [lindex $en_tail 0] [expr {$xc + 1.25}] [lindex $en_tail 1]
rect metal3 [expr {$xc - 1.25}] [lindex $tail_tailen 1] [expr {$xc + 1.25}] [lindex $en_tailen 1]
rect metal3 [expr {$xc - 7.2}] [lindex $tail_tailen 0] [expr {$xc + 7.2}] [lindex $tail_tailen 1]
rect metal3 [expr {$xc - 7.2}] [lindex $tail_vss 0] $edge [lindex $tail_vss 1]
foreach j {0 2 4} { stripe_via [expr {$xc - 1.02 + 0.51 * $j}] $en_tailen }
foreach j {1 3} { stripe_via [expr {$xc - 1.02 + 0.51 * $j}] $en_tail }
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {$xc - 7.04 + $pitch * $j}]
    if {$j % 2} { stripe_via $x $tail_tailen } else { stripe_via $x $tail_vss }
}

# gate rows in metal2, VBN and EN out to the left
foreach dir {1 -1} {
    rect metal2 [expr {$xc - 0.865}] [expr {$yen + 2.575 * $dir}] [expr {$xc + 0.865}] [expr {$yen + 2.975 * $dir}]
    rect metal2 [expr {$xc - 6.74}] [expr {$ytail + 2.075 * $dir}] [expr {$xc + 6.74}] [expr {$ytail + 2.475 * $dir}]
}
rect metal2 6.5 [expr {$yen + 2.575}] $xc [expr {$yen + 2.975}]
rect metal2 6.5 [expr {$ytail + 2.075}] $xc [expr {$ytail + 2.475}]

# common source strap from the middle of the pair to the enable device
rect metal4 [expr {$xc - 0.8}] [lindex $en_tail 0] [expr {$xc + 0.8}] [lindex $bus_tail 1]
rect via3 [expr {$xc - 0.7}] [expr {[lindex $en_tail 0] + 0.1}] [expr {$xc + 0.7}] [expr {[lindex $en_tail 1] - 0.1}]
rect via3 [expr {$xc - 0.7}] [expr {[lindex $bus_tail 0] + 0.1}] [expr {$xc + 0.7}] [expr {[lindex $bus_tail 1] - 0.1}]

# band-limit capacitors
place cap_cmim cap_p $xcap_p $ycap {w 10.0 l 10.0}
place cap_cmim cap_n $xcap_n $ycap {w 10.0 l 10.0}

# top plates down to the output buses
foreach x [list $xcap_p $xcap_n] bus [list $bus_outp $bus_outn] {
    rect metal6 [expr {$x - 1.2}] 6.3 [expr {$x + 1.2}] [expr {$ycap - 4.8}]
    rect {metal4 metal5 via4 via5} [expr {$x - 0.75}] 6.8 [expr {$x + 0.75}] 8.3
    rect metal4 [expr {$x - 0.75}] [lindex $bus 0] [expr {$x + 0.75}] 8.3
    rect via3 [expr {$x - 0.65}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.65}] [expr {[lindex $bus 1] - 0.1}]
}

# OUTP load top, above the guard ring to the bus
rect metal2 -1.64 19.3 -0.84 21.0
rect {metal3 via2} -1.64 20.2 -0.84 21.0
rect metal3 -1.64 20.2 5.8 21.0
rect {metal4 via3} 5.0 20.2 5.8 21.0
rect metal4 5.0 [lindex $bus_outp 0] 5.8 21.0
rect {metal3 via3} 5.0 [lindex $bus_outp 0] 5.8 [lindex $bus_outp 1]
rect metal3 5.0 [lindex $bus_outp 0] $left [lindex $bus_outp 1]

# OUTN load top
rect via2 0.4 19.1 2.08 19.38
rect metal3 0.3 19.0 7.0 19.5
rect {metal4 via3} 6.2 19.0 7.0 19.5
rect metal4 6.2 [lindex $bus_outn 0] 7.0 19.5
rect {metal3 via3} 6.2 [lindex $bus_outn 0] 7.0 [lindex $bus_outn 1]
rect metal3 6.2 [lindex $bus_outn 0] $left [lindex $bus_outn 1]

# vdd across the load bottoms
rect metal2 -2.17 -19.425 2.17 -19.055

# vss rail, guard-ring straps and capacitor bottom plates
set rail [expr {$edge - 1.0}]
rect metal1 -5.36 20.0 $edge 21.6
rect metal1 $rail [expr {[lindex $tail_vss 0] - 0.2}] $edge 21.6
rect metal1 [expr {$xc + 8.35}] [expr {$ypair - 0.5}] $rail [expr {$ypair + 0.5}]
rect metal1 [expr {$xc + 1.45}] [expr {$yen - 0.5}] $rail [expr {$yen + 0.5}]
rect metal1 [expr {$xc + 7.47}] [expr {$ytail + 0.5}] $rail [expr {$ytail + 1.5}]
rect {via1 via2} [expr {$rail + 0.1}] [expr {[lindex $tail_vss 0] + 0.1}] [expr {$rail + 0.9}] [expr {[lindex $tail_vss 1] - 0.1}]
foreach x [list $xcap_p $xcap_n] {
    rect metal5 [expr {$x - 3.0}] [expr {$ycap + 5.6}] [expr {$x + 3.0}] 21.6
    rect {via1 via2 via3 via4} [expr {$x - 2.9}] 20.3 [expr {$x + 2.9}] 21.4
}

# ports
pin VDD metal2 0 -19.24
pin VSS metal1 [expr {$xc - 6.0}] 20.8
pin INP metal3 [expr {$edge - 0.5}] [expr {$ypair + 2.95}]
pin INN metal3 [expr {$edge - 0.5}] [expr {$ypair - 2.95}]
pin OUTP metal3 $xc [expr {$ypair - 1.6}]
pin OUTN metal3 $xc [expr {$ypair + 1.6}]
pin VBN metal2 7.0 [expr {$ytail + 2.275}]
pin EN metal2 7.0 [expr {$yen + 2.775}]

file mkdir build/layout
gds write build/layout/tl_preamp.gds

# Magic writes rppd without EXTBlock, which the kit's DRC and LVS need over the body and
# heads, so it is added to the GDS with KLayout.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
heads = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).interacting(body)
block = (body + heads).sized(200, 180).sized(200).sized(-200)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
} build/layout/tl_preamp.gds
quit -noprompt
