source [file join [file dirname [info script]] geometry.tcl]

load alfos_temp

# FLOORPLAN
# A 5 x 5 array of PNP units at the kit's pitch, so neighbouring collector rings merge, with the
# mirror row above it. The inner 3 x 3 holds the unit in the middle and the group around it, and
# the outer ring is dummies.
set pitch 6.44
set half 3.35
set span [expr {5 * $pitch + 0.26}]
set left [expr {-$span / 2.0}]
for {set k 0} {$k < 5} {incr k} {
    set xc($k) [expr {$left + $k * $pitch + $half}]
    set yc($k) [expr {$k * $pitch + $half}]
}
set guard [expr {$span / 2.0 + 0.8}]
set yRow 39.5
set ring 18.0
set ringLow [expr {$yRow - 3.3}]
set ringHigh [expr {$yRow + 4.5}]

# PNP ARRAY
set groups 0
set dummies 0
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        if {$i == 2 && $j == 2} {
            set name xq_unit
            set role($i,$j) unit
        } elseif {$i in {1 2 3} && $j in {1 2 3}} {
            set name xq_group[incr groups]
            set role($i,$j) group
        } else {
            set name xq_dummy[incr dummies]
            set role($i,$j) dummy
        }
        set x0 [expr {$xc($i) - $half}]
        set y0 [expr {$yc($j) - $half}]
        box [um $x0] [um $y0] [um $x0] [um $y0]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name

        # The base ring is tied to the collector ring on local interconnect, and a dummy's
        # emitter to its base ring.
        rect li [expr {$xc($i) - 0.35}] [expr {$y0 + 0.5}] [expr {$xc($i) + 0.35}] [expr {$y0 + 1.1}]
        if {$role($i,$j) eq "dummy"} {
            rect li [expr {$xc($i) - 0.35}] [expr {$y0 + 1.2}] [expr {$xc($i) + 0.35}] [expr {$y0 + 1.7}]
        }
    }
}

# ARRAY GUARD RING
# Local-interconnect bridges join the outer collector rings to the p-tap ring in every column and row.
tap_ring -$guard -0.8 $guard [expr {$span + 0.8}] psubdiff psubdiffcont
for {set k 0} {$k < 5} {incr k} {
    rect li [expr {$xc($k) - 0.35}] -0.8 [expr {$xc($k) + 0.35}] 0.4
    rect li [expr {$xc($k) - 0.35}] [expr {$span - 0.4}] [expr {$xc($k) + 0.35}] [expr {$span + 0.8}]
    rect li -$guard [expr {$yc($k) - 0.35}] [expr {-$span / 2.0 + 0.4}] [expr {$yc($k) + 0.35}]
    rect li [expr {$span / 2.0 - 0.4}] [expr {$yc($k) - 0.35}] $guard [expr {$yc($k) + 0.35}]
}

# EMITTERS
# The group's emitters sit on a metal2 square round the unit, whose emitter leaves upward on metal3.
for {set j 1} {$j < 4} {incr j} {
    for {set i 1} {$i < 4} {incr i} {
        via via1 $xc($i) $yc($j)
    }
}
hwire metal2 $yc(1) $xc(1) $xc(3)
hwire metal2 $yc(3) $xc(1) $xc(3)
vwire metal2 $xc(1) $yc(1) $yc(3)
vwire metal2 $xc(3) $yc(1) $yc(3)
via via2 $xc(2) $yc(2)

# MIRROR ROW
# Fourteen 4 um fingers: a dummy, xp_unit, four of xp_ref, two of xp_group, four of xp_ref,
# xp_unit and a dummy, so all three devices share one centroid. The dummies are shorted to VTP.
set nf 14
set columns {VTP VTP VDD IB VDD IB VDD VTN VDD IB VDD IB VDD VTP VTP}
set gates {VTP IB IB IB IB IB IB IB IB IB IB IB IB VTP}
place_device xp_mirror pfet 0 $yRow w 4 l 2 nf $nf topc 1 botc 0
set track(VDD) [expr {$yRow - 1.5}]
set track(IB) [expr {$yRow - 0.5}]
set track(VTN) [expr {$yRow + 0.5}]
set track(VTP) [expr {$yRow + 1.5}]
set yGate [expr {$yRow + 3.2}]
set pad [expr {$yRow + 2.32}]
set xVtn [finger_x 0 $nf 2 8]

set k 0
foreach net $columns {
    set x [column_x 0 $nf 2 $k]
    via1_box [expr {$x - 0.13}] [expr {$track($net) - 0.13}] [expr {$x + 0.13}] [expr {$track($net) + 0.13}]
    incr k
}
set f 0
foreach net $gates {
    set x [finger_x 0 $nf 2 $f]
    rect m1 [expr {$x - 0.15}] [expr {$pad - 0.115}] [expr {$x + 0.15}] [expr {$yGate + 0.18}]
    via1_box [expr {$x - 0.13}] [expr {$yGate - 0.13}] [expr {$x + 0.13}] [expr {$yGate + 0.13}]
    incr f
}

# ROW TRACKS
set first [column_x 0 $nf 2 0]
set last [column_x 0 $nf 2 $nf]
rect m2 [expr {-$ring - 0.3}] [expr {$track(VDD) - 0.2}] [expr {$ring + 0.3}] [expr {$track(VDD) + 0.2}]
foreach side {-1 1} {
    via1_box [expr {$side * $ring - 0.3}] [expr {$track(VDD) - 0.13}] [expr {$side * $ring + 0.3}] [expr {$track(VDD) + 0.13}]
}
rect m2 [expr {-$ring - 1.5}] [expr {$track(IB) - 0.2}] [column_x 0 $nf 2 11] [expr {$track(IB) + 0.2}]
rect m2 -0.3 [expr {$track(VTN) - 0.2}] [expr {$xVtn + 0.3}] [expr {$track(VTN) + 0.2}]
rect m2 [expr {$first - 0.3}] [expr {$track(VTP) - 0.2}] [expr {$last + 0.3}] [expr {$track(VTP) + 0.2}]
set gateFirst [finger_x 0 $nf 2 1]
set gateLast [finger_x 0 $nf 2 12]
rect m2 [expr {$gateFirst - 0.3}] [expr {$yGate - 0.2}] [expr {$gateLast + 0.3}] [expr {$yGate + 0.2}]

# DIODE AND DUMMY GATES
# xp_ref's drains join the gate track on metal3 risers. Each dummy gate drops on metal3 to VTP.
foreach f {3 10} {
    set x [finger_x 0 $nf 2 $f]
    vwire metal3 $x $track(IB) $yGate
    via via2 $x $track(IB)
    via via2 $x $yGate
}
foreach f [list 0 [expr {$nf - 1}]] {
    set x [finger_x 0 $nf 2 $f]
    vwire metal3 $x $track(VTP) $yGate
    via via2 $x $track(VTP)
    via via2 $x $yGate
}

# WELL AND TAP RING
rect nwell [expr {-$ring - 0.7}] [expr {$ringLow - 0.7}] [expr {$ring + 0.7}] [expr {$ringHigh + 0.7}]
tap_ring -$ring $ringLow $ring $ringHigh mvnsubdiff mvnsubdiffcont

# OUTPUTS
# VTP comes down to the unit's emitter at the centre, VTN to the top of the group's square.
vwire metal3 0 $yc(2) $track(VTP)
via via2 0 $track(VTP)
vwire metal3 $xVtn $yc(3) $track(VTN)
via via2 $xVtn $yc(3)
via via2 $xVtn $track(VTN)

# PORTS
set yPort [expr {$span + 1.6}]
port_label VTP metal3 -0.3 $yPort 0.3 [expr {$yPort + 0.8}]
port_label VTN metal3 [expr {$xVtn - 0.3}] $yPort [expr {$xVtn + 0.3}] [expr {$yPort + 0.8}]
port_label IB metal2 [expr {-$ring - 1.5}] [expr {$track(IB) - 0.2}] [expr {-$ring - 0.9}] [expr {$track(IB) + 0.2}]
port_label VDD metal1 -1.0 [expr {$ringHigh - 0.5}] 1.0 [expr {$ringHigh + 0.5}]
port_label VSS metal1 -1.0 [expr {$span + 0.3}] 1.0 [expr {$span + 1.3}]

gds write build/layout/alfos_temp.gds
quit -noprompt
