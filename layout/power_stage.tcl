drc off
load power_stage -silent
catch {cellname delete (UNNAMED)}

set pitch 0.79
set fet {l 0.5 guard 1 viagl 100 viagr 100}

proc u {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# a via with the metal on both sides grown around it
proc via {type x1 y1 x2 y2} {
    set below [dict get {mcon locali via1 metal1 via2 metal2 via3 metal3} $type]
    set above [dict get {mcon metal1 via1 metal2 via2 metal3 via3 metal4} $type]
    set grow [expr {$type eq "via3" ? 0.07 : 0.06}]
    rect $below [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $above [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $type $x1 $y1 $x2 $y2
}

proc stack {x1 y1 x2 y2} {
    via via1 $x1 $y1 $x2 $y2
    via via2 [expr {$x1 - 0.01}] $y1 [expr {$x2 + 0.01}] $y2
}

# place a generated device with its centre at x y
proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($x * 200) - ($x2 - $x1) / 2}]i \
        [expr {round($y * 200) - ($y2 - $y1) / 2}]i
    select clear
}

# via1 on every other source/drain strip, counted from strip first
proc strips {x y nf first y1 y2} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set xs [expr {$x + ($k - $nf / 2.0) * $::pitch}]
        via via1 [expr {$xs - 0.13}] [expr {$y + $y1}] [expr {$xs + 0.13}] [expr {$y + $y2}]
    }
}

# source/drain buses on metal2 with metal3 above: the half above the centre
# and the half below, each tied to every other strip
proc buses {x y nf w upper} {
    set half [expr {$nf / 2.0 * $::pitch}]
    set reach [expr {$w / 2.0 - 0.4}]
    strips $x $y $nf $upper 0.6 $reach
    strips $x $y $nf [expr {1 - $upper}] -$reach -0.6
    foreach sign {1 -1} {
        set inner [expr {$y + $sign * 0.54}]
        set outer [expr {$y + $sign * ($reach + 0.06)}]
        rect metal2 [expr {$x - $half - 0.19}] [expr {min($inner, $outer)}] \
            [expr {$x + $half + 0.19}] [expr {max($inner, $outer)}]
        set inner [expr {$y + $sign * 0.8}]
        set outer [expr {$y + $sign * ($reach - 0.2)}]
        via via2 [expr {$x - $half + 0.05}] [expr {min($inner, $outer)}] \
            [expr {$x + $half - 0.05}] [expr {max($inner, $outer)}]
    }
}

# metal1 strap over the gate contacts of side 1 (top) or -1 (bottom), with
# narrow fingers out to end; a wider strap would fall under the wide-metal spacing
proc gate {x y nf w side end fingers} {
    set half [expr {($nf - 1) / 2.0 * $::pitch + 0.23}]
    set inner [expr {$y + $side * ($w / 2.0 + 0.16)}]
    set outer [expr {$y + $side * ($w / 2.0 + 0.44)}]
    rect metal1 [expr {$x - $half}] [expr {min($inner, $outer)}] \
        [expr {$x + $half}] [expr {max($inner, $outer)}]
    foreach xf $fingers {
        rect metal1 [expr {$xf - 0.25}] [expr {min($inner, $end)}] [expr {$xf + 0.25}] [expr {max($inner, $end)}]
    }
}

# metal1 to metal3 on both sides of a device's tap ring
proc ring {x y nf y1 y2} {
    set half [expr {$nf / 2.0 * $::pitch + 0.67}]
    foreach side [list [expr {$x - $half}] [expr {$x + $half}]] {
        stack [expr {$side - 0.13}] [expr {$y + min($y1, $y2)}] [expr {$side + 0.13}] [expr {$y + max($y1, $y2)}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

proc name {text layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $text c $layer
}

# last stage, 12 um a finger, with its drain on the side given (1 above the
# centre, -1 below) taken to a gate track and its gate to an input track
proc driver {name type x y nf side track input} {
    device sky130_fd_pr__${type}_g5v0d10v5 $name $x $y w 12 nf $nf {*}$::fet
    buses $x $y $nf 12 [expr {$side < 0}]
    ring $x $y $nf [expr {-5.4 * $side}] [expr {-0.8 * $side}]

    set half [expr {$nf / 2.0 * $::pitch}]
    set drain [expr {$y + 0.5 * $side}]
    set far [expr {$track + ($side > 0 ? 0.8 : 0)}]
    rect metal3 [expr {$x - $half + 0.1}] [expr {min($drain, $far)}] [expr {$x + $half - 0.1}] [expr {max($drain, $far)}]
    via via2 [expr {$x - 0.3}] [expr {$track + 0.26}] [expr {$x + 0.3}] [expr {$track + 0.54}]
    gate $x $y $nf 12 [expr {-$side}] [expr {$input + ($side > 0 ? 0 : 0.8)}] [list $x]
    via via1 [expr {$x - 0.13}] [expr {$input + 0.27}] [expr {$x + 0.13}] [expr {$input + 0.53}]
}

# long poly resistor as segments joined in series by metal1; both ends come
# out at the bottom, the first segment on the left
proc resistor {name x y nx l} {
    device sky130_fd_pr__res_high_po_0p35 $name $x $y l $l nx $nx
    set first [expr {$x - ($nx - 1) / 2.0 * 0.83}]
    for {set j 0} {$j < $nx - 1} {incr j} {
        set xj [expr {$first + $j * 0.83}]
        set end [expr {$j % 2 ? -1 : 1}]
        set yj [expr {$y + $end * ($l / 2.0 + 1.0)}]
        rect metal1 [expr {$xj - 0.125}] [expr {$yj - 0.5}] [expr {$xj + 0.955}] [expr {$yj + 0.5}]
    }
    return [list $first [expr {$first + ($nx - 1) * 0.83}] [expr {$y - $l / 2.0 - 1.0}]]
}

# power segments, segment 0 on the right next to the drivers
set high_y 34.0
set low_y 12.0
set high_track {42.2 44.0}
set low_track {2.6 0.8}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {14.0 + (3 - $i) * 24.0}]
    lappend segment_x $x
    device sky130_fd_pr__nfet_g5v0d10v5 xmh$i $x $high_y w 12.5 nf 26 {*}$fet
    device sky130_fd_pr__nfet_g5v0d10v5 xml$i $x $low_y w 12.5 nf 22 {*}$fet
    buses $x $high_y 26 12.5 0
    buses $x $low_y 22 12.5 0
    ring $x $high_y 26 -5.4 -0.8
    ring $x $low_y 22 -5.4 -0.8

    set track [expr {min($i, 1)}]
    set top [lindex $high_track $track]
    set bottom [lindex $low_track $track]
    set fingers [list [expr {$x - 7.5}] [expr {$x - 2.5}] [expr {$x + 2.5}] [expr {$x + 7.5}]]
    gate $x $high_y 26 12.5 1 [expr {$top + 0.8}] $fingers
    gate $x $low_y 22 12.5 -1 $bottom $fingers
    foreach xf $fingers {
        via via1 [expr {$xf - 0.13}] [expr {$top + 0.27}] [expr {$xf + 0.13}] [expr {$top + 0.53}]
        via via1 [expr {$xf - 0.13}] [expr {$bottom + 0.27}] [expr {$xf + 0.13}] [expr {$bottom + 0.53}]
    }
}

# gate tracks, segment 0 alone and segments 1 to 3 together
rect metal2 75.5 42.2 147.3 43.0
rect metal2 3.5 44.0 202.3 44.8
rect metal2 75.5 2.6 142.6 3.4
rect metal2 3.5 0.8 212.4 1.6
name HG0 metal2 75.5 42.2 77.5 43.0
name HG1 metal2 3.5 44.0 5.5 44.8
name LG1 metal2 3.5 0.8 5.5 1.6
pin LG0 metal2 75.5 2.6 77.5 3.4

# high-side deep n-well at PVDD inside a substrate ring at VSS
box 0um 24um 100um 50.5um
sky130::mvdeep_nwell_draw
box -2.5um 21.5um 102.5um 53um
sky130::mvsubconn_guard_draw

# the ring as drawn gives an implant narrower than the 0.6 um that KLayout's
# hvi rule asks, so its diffusion is widened
foreach {x1 y1 x2 y2} {-2.5 21.5 102.5 21.5 -2.5 53.0 102.5 53.0 -2.5 21.5 -2.5 53.0 102.5 21.5 102.5 53.0} {
    rect mvpsd [expr {$x1 - 0.21}] [expr {$y1 - 0.21}] [expr {$x2 + 0.21}] [expr {$y2 + 0.21}]
}
foreach side {0.03 100.03} {
    via mcon [expr {$side - 0.085}] 35.0 [expr {$side + 0.085}] 40.0
    stack [expr {$side - 0.13}] 35.0 [expr {$side + 0.13}] 40.0
}
via mcon -2.585 25.0 -2.415 48.0
stack -2.63 25.0 -2.37 48.0

# metal3 planes: PVDD over the high-side drains, SW between the rows, VSS below
rect metal3 -0.6 [expr {$high_y + 0.5}] 100.6 49.0
rect metal3 -0.6 [expr {$low_y + 0.5}] 100.6 [expr {$high_y - 0.5}]
rect metal3 -9.0 -4.0 100.6 [expr {$low_y - 0.5}]
rect metal3 -9.0 -4.0 -6.0 48.0
rect metal3 -9.0 25.0 -2.2 48.0
pin PVDD metal3 40.0 45.0 60.0 49.0
pin SW metal3 40.0 20.0 60.0 24.0
pin VSS metal3 40.0 -4.0 60.0 -1.0

# bootstrap switch at the top edge of the high-side well
set switch_y 60.5
device sky130_fd_pr__nfet_g5v0d10v5 xmb 50.0 $switch_y w 10 nf 80 {*}$fet
buses 50.0 $switch_y 80 10 0
set fingers {}
for {set k -3} {$k <= 3} {incr k} {
    lappend fingers [expr {50.0 + $k * 10.0}]
}
gate 50.0 $switch_y 80 10 1 67.8 $fingers
foreach xf $fingers {
    via via1 [expr {$xf - 0.13}] 67.27 [expr {$xf + 0.13}] 67.53
}
rect metal2 19.0 67.0 81.0 67.8
pin PG metal2 19.0 67.0 25.0 67.8
rect metal3 17.5 [expr {$switch_y + 0.5}] 104.0 65.2
rect metal3 17.5 55.0 137.0 [expr {$switch_y - 0.5}]
pin VDDH metal3 20.0 61.0 30.0 65.2
pin BST metal3 20.0 55.0 30.0 60.0

# high-side last stages in a deep n-well at BST that holds nothing else, because
# each square micron of it adds 0.12 fF from BST to VSS, charged from CBOOT as SW rises
box 109um 23.4um 136um 44.6um
sky130::mvdeep_nwell_draw
foreach {name type x nf group} {
    xmnh1 nfet 113.0 3 1
    xmnh0 nfet 118.5 1 0
    xmph0 pfet 124.5 1 0
    xmph1 pfet 130.5 3 1
} {
    driver $name $type $x 34.0 $nf 1 [lindex $high_track $group] [lindex {25.4 24.0} $group]
}
rect metal2 118.0 25.4 125.0 26.2
rect metal2 112.5 24.0 131.0 24.8
pin HIN0 metal2 118.0 25.4 125.0 26.2
pin HIN1 metal2 112.5 24.0 131.0 24.8
rect metal3 100.6 28.4 120.3 [expr {$high_y - 0.5}]
rect metal3 122.6 28.4 137.0 33.5
rect metal3 134.0 28.4 137.0 60.0

# low-side last stages in the substrate, drains below the centre
foreach {name type x nf group} {
    xmnl1 nfet 112.0 3 1
    xmnl0 nfet 117.5 1 0
    xmpl0 pfet 123.5 1 0
    xmpl1 pfet 129.5 3 1
} {
    driver $name $type $x 11.0 $nf -1 [lindex $low_track $group] [lindex {18.6 20.0} $group]
}
rect metal2 117.0 18.6 124.0 19.4
rect metal2 111.5 20.0 130.0 20.8
pin LIN0 metal2 117.0 18.6 124.0 19.4
pin LIN1 metal2 111.5 20.0 130.0 20.8
rect metal3 100.6 -4.0 104.5 [expr {$low_y - 0.5}]
rect metal3 104.5 -4.0 140.0 -1.0
rect metal3 101.0 [expr {$low_y - 0.5}] 104.5 16.7
rect metal3 101.0 11.5 119.0 16.7
rect metal3 122.0 11.5 132.0 16.7
via via3 122.5 14.2 131.5 16.2
rect metal4 101.0 14.0 132.0 16.4
rect metal4 101.0 14.0 104.0 65.0
via via3 101.3 61.5 103.7 64.5

# SW on metal2 under the decoupling
rect metal3 101.0 22.0 106.0 28.4
via via2 101.5 22.66 105.5 22.94
rect metal2 101.0 22.4 251.6 23.2

# high-side gate pull-downs in a deep n-well of their own at PVDD, so that
# their p-well stays at SW without loading BST
box 142.5um 26.9um 255.1um 89um
sky130::mvdeep_nwell_draw

# well ties up to the PVDD row, landing on metal3 above the plates' keep-out
foreach x {150.0 240.0} {
    via mcon $x 88.945 [expr {$x + 8.0}] 89.115
    via via1 $x 88.9 [expr {$x + 8.0}] 89.16
    rect metal2 [expr {$x - 0.06}] 88.84 [expr {$x + 8.06}] 94.4
    via via2 $x 93.41 [expr {$x + 8.0}] 94.34
    via via3 $x 93.42 [expr {$x + 8.0}] 94.33
}

# high-side pull-downs, each guard ring tied to SW at its SW end
foreach {name x track} {xrh0 171.5 42.2 xrh1 226.5 44.0} {
    lassign [resistor $name $x 58.0 60 50] gate_end sw_end end_y
    rect metal2 [expr {$gate_end - 0.3}] [expr {$end_y - 0.5}] [expr {$gate_end + 0.3}] [expr {$track + 0.8}]
    via via1 [expr {$gate_end - 0.13}] [expr {$end_y - 0.3}] [expr {$gate_end + 0.13}] [expr {$end_y + 0.3}]
    rect metal2 [expr {$sw_end - 0.3}] 22.4 [expr {$sw_end + 0.3}] [expr {$end_y + 0.5}]
    via via1 [expr {$sw_end - 0.13}] [expr {$end_y - 0.3}] [expr {$sw_end + 0.13}] [expr {$end_y + 0.3}]
    via mcon [expr {$sw_end - 0.085}] [expr {$end_y - 1.73}] [expr {$sw_end + 0.085}] [expr {$end_y - 1.56}]
    via via1 [expr {$sw_end - 0.13}] [expr {$end_y - 1.775}] [expr {$sw_end + 0.13}] [expr {$end_y - 1.515}]
}

# low-side pull-downs in the substrate
foreach {name x track} {xrl0 175.2 2.6 xrl1 245.0 0.8} {
    lassign [resistor $name $x 10.75 80 12.5] gate_end vss_end end_y
    rect metal2 [expr {$gate_end - 0.3}] $track [expr {$gate_end + 0.3}] [expr {$end_y + 0.5}]
    via via1 [expr {$gate_end - 0.13}] [expr {$end_y - 0.3}] [expr {$gate_end + 0.13}] [expr {$end_y + 0.3}]
    rect metal1 [expr {$vss_end - 0.2}] -3.6 [expr {$vss_end + 0.2}] [expr {$end_y + 0.5}]
    stack [expr {$vss_end - 0.13}] -3.4 [expr {$vss_end + 0.13}] -2.0
}

# PVDD decoupling over the resistors: bottom plates joined on metal3 at VSS,
# top plates joined on metal4 up each column and along the top
set count 0
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        if {$row == 0 && $column == 5} continue
        set x [expr {155.93 + $column * 33.06}]
        set y [expr {13.7 + $row * 31.6}]
        device sky130_fd_pr__cap_mim_m3_1 xcd$count $x $y w 30 l 30
        rect metal4 [expr {$x - 15.3}] [expr {$y + 14.0}] [expr {$x + 13.8}] [expr {$y + 17.6}]
        incr count
    }
}
rect metal3 140.0 -4.0 337.2 92.1
rect metal4 89.0 92.7 337.0 94.7
via via3 89.5 42.0 98.5 48.0
rect metal4 89.0 42.0 99.0 94.7

save power_stage
writeall force
gds write power_stage.gds
quit -noprompt
