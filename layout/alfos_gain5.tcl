source [file join [file dirname [info script]] geometry.tcl]

# ROWS

# One generated device, gate contacts on top, diffusion centred on (x, y). Column k goes by
# one via1 to the metal2 track of net k of columns, and finger f to the gate track of its net.
proc mos_row {name model x y w l gates columns tracks gatetracks} {
    set nf [llength $gates]
    place_device $name $model $x $y w $w l $l nf $nf topc 1 botc 0
    set pad [expr {$y + $w / 2.0 + ($model eq "pfet" ? 0.32 : 0.275)}]
    set k 0
    foreach net $columns {
        set xc [column_x $x $nf $l $k]
        set yt [dict get $tracks $net]
        via1_box [expr {$xc - 0.13}] [expr {$yt - 0.13}] [expr {$xc + 0.13}] [expr {$yt + 0.13}]
        incr k
    }
    set f 0
    foreach net $gates {
        set xf [finger_x $x $nf $l $f]
        set yt [dict get $gatetracks $net]
        rect m1 [expr {$xf - 0.15}] [expr {$pad - 0.115}] [expr {$xf + 0.15}] [expr {$yt + 0.18}]
        via1_box [expr {$xf - 0.13}] [expr {$yt - 0.13}] [expr {$xf + 0.13}] [expr {$yt + 0.13}]
        incr f
    }
}

# Metal2 track from x1 to x2
proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Columns of a row of two-finger units around shared sources: source, drain of unit 0,
# source, drain of unit 1, ...
proc unit_columns {source drains} {
    set columns [list $source]
    foreach drain $drains {lappend columns $drain $source}
    return $columns
}

proc unit_gates {drains gatemap} {
    set gates {}
    foreach drain $drains {
        set gate [dict get $gatemap $drain]
        lappend gates $gate $gate
    }
    return $gates
}

# Metal3 riser at x joining the metal2 tracks at the given heights
proc riser {x ys} {
    set ys [lsort -real $ys]
    vwire metal3 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via via2 $x $y}
}

# Tap ring shared with the row below, and the well of a PMOS row
proc row_ring {model x y1 y2} {
    if {$model eq "pfet"} {
        rect nwell [expr {-$x - 0.7}] [expr {$y1 - 0.7}] [expr {$x + 0.7}] [expr {$y2 + 0.7}]
        tap_ring -$x $y1 $x $y2 mvnsubdiff mvnsubdiffcont
    } else {
        tap_ring -$x $y1 $x $y2 mvpsubdiff mvpsubdiffcont
    }
}

# Supply track tied to the ring at both ends
proc ring_track {y x} {
    track $y [expr {-$x - 0.3}] [expr {$x + 0.3}]
    foreach side {-1 1} {
        via1_box [expr {$side * $x - 0.3}] [expr {$y - 0.13}] [expr {$side * $x + 0.3}] [expr {$y + 0.13}]
    }
}

# OTA

proc draw_ota {} {
    global at
    load alfos_gain5_ota
    edit

    # FLOORPLAN
    # Rows from the bottom: two load rows and the output drivers in a p-tap ladder, then the
    # output sources, two rows of IB-gated tail and sense-tail sources, the CMFB sense pairs
    # with the restart sources, and the input pair, in one n-well. Ring centre lines:
    set ring 38.0
    set yLoad2 0.0
    set yLoad1 9.8
    set yDrive 19.6
    set yNtop 29.4
    set ySource 31.3
    set yIb2 40.2
    set yIb1 59.1
    set ySense 78.0
    set yPair 92.8
    set yTop 103.5
    set full [list [expr {-$ring}] $ring]

    # Riser positions on metal3. The right half mirrors the left with the N-side nets.
    set x(drivep) -36.3; set x(driven) 36.3
    set x(OUTP) -35.0;   set x(OUTN) 35.0
    set x(sourceoutp) -33.7; set x(sourceoutn) 33.7
    set x(sourcerefp) -32.4; set x(sourcerefn) 32.4
    set x(cmfb) -20.0;   set x(cmref) 20.0
    set x(IB) -3.0

    # RINGS
    foreach {y1 y2} [list $yLoad2 $yLoad1 $yLoad1 $yDrive $yDrive $yNtop] {
        row_ring nfet $ring $y1 $y2
    }
    foreach {y1 y2} [list $ySource $yIb2 $yIb2 $yIb1 $yIb1 $ySense $ySense $yPair $yPair $yTop] {
        row_ring pfet $ring $y1 $y2
    }
    rect nwell [expr {-$ring - 0.7}] [expr {$ySource - 0.7}] [expr {$ring + 0.7}] [expr {$yTop + 0.7}]

    # LOADS
    # Two rows of sixteen 5 um fingers. drivep and driven units alternate and swap between
    # the rows, and each row holds CMFB and reference diodes near its middle.
    set gatemap {drivep cmfb driven cmfb cmfb cmfb cmref cmref}
    foreach name {xload1 xload2} yb [list $yLoad1 $yLoad2] \
            drains {{drivep driven drivep cmref cmfb driven drivep driven}
                    {driven drivep cmref cmfb cmfb cmref drivep driven}} {
        set y [expr {$yb + 3.8}]
        set tracks [dict create VSS [expr {$y - 2.0}] drivep [expr {$y - 1.0}] driven $y \
            cmfb [expr {$y + 1.0}] cmref [expr {$y + 2.0}]]
        set gates [dict create cmfb [expr {$y + 3.7}] cmref [expr {$y + 4.6}]]
        mos_row $name nfet 0 $y 5 4 [unit_gates $drains $gatemap] [unit_columns VSS $drains] \
            $tracks $gates
        dict for {net yt} $tracks {
            if {$net eq "VSS"} {ring_track $yt $ring} else {track $yt {*}$full}
            lappend at($net) $yt
        }
        dict for {net yt} $gates {
            track $yt {*}$full
            lappend at($net) $yt
        }
    }

    # OUTPUT DRIVERS
    set y [expr {$yDrive + 3.8}]
    set drains {OUTP OUTN OUTN OUTP OUTP OUTN OUTN OUTP}
    set tracks [dict create VSS [expr {$y - 1.5}] OUTP $y OUTN [expr {$y + 1.5}]]
    set gates [dict create drivep [expr {$y + 3.7}] driven [expr {$y + 4.6}]]
    mos_row xdrive nfet 0 $y 5 1 [unit_gates $drains {OUTP drivep OUTN driven}] \
        [unit_columns VSS $drains] $tracks $gates
    dict for {net yt} [dict merge $tracks $gates] {
        if {$net eq "VSS"} {ring_track $yt $ring} else {track $yt {*}$full}
        lappend at($net) $yt
    }

    # OUTPUT SOURCES
    set y [expr {$ySource + 3.8}]
    set drains {}
    for {set u 0} {$u < 7} {incr u} {lappend drains OUTP OUTN OUTN OUTP}
    set tracks [dict create VDD [expr {$y - 1.5}] OUTP $y OUTN [expr {$y + 1.5}]]
    set gates [dict create IB [expr {$y + 3.7}]]
    mos_row xsource pfet 0 $y 5 1 [unit_gates $drains {OUTP IB OUTN IB}] \
        [unit_columns VDD $drains] $tracks $gates
    dict for {net yt} [dict merge $tracks $gates] {
        if {$net eq "VDD"} {ring_track $yt $ring} else {track $yt {*}$full}
        lappend at($net) $yt
    }

    # TAIL, BIAS AND SENSE-TAIL SOURCES
    # Both rows carry the same drains in mirrored order, so each sense tail has one unit
    # near each end of the pair of rows.
    set gatemap {IB IB tail IB sourceoutp IB sourcerefp IB sourceoutn IB sourcerefn IB}
    foreach name {xtail1 xtail2} yb [list $yIb1 $yIb2] \
            drains {{sourceoutp sourcerefp tail tail tail IB tail tail tail sourcerefn sourceoutn}
                    {sourceoutn sourcerefn tail tail tail IB tail tail tail sourcerefp sourceoutp}} {
        set y [expr {$yb + 8.8}]
        set tracks [dict create VDD [expr {$y - 6.0}] tail [expr {$y - 4.0}] IB [expr {$y - 2.0}] \
            sourceoutp $y sourcerefp [expr {$y + 2.0}] sourceoutn [expr {$y + 4.0}] \
            sourcerefn [expr {$y + 6.0}]]
        mos_row $name pfet 0 $y 15 3 [unit_gates $drains $gatemap] [unit_columns VDD $drains] \
            $tracks [dict create IB [expr {$y + 8.7}]]
        dict for {net yt} $tracks {
            if {$net eq "VDD"} {ring_track $yt $ring} else {track $yt {*}$full}
            lappend at($net) $yt
        }
        track [expr {$y + 8.7}] {*}$full
        lappend at(IB) [expr {$y + 8.7}]
    }

    # SENSE PAIRS AND RESTART SOURCES
    # The output sense pair (left) and the reference pair (right) share their drains. The
    # restart sources sit between them on a 5 um row aligned to the same bottom edge.
    set y [expr {$ySense + 6.3}]
    set yr [expr {$y - 2.5}]
    mos_row xsenseout pfet -27.0 $y 10 4 {OUTP OUTN} {sourceoutp cmfb sourceoutn} \
        [dict create sourceoutp [expr {$y - 1.6}] cmfb [expr {$y - 0.7}] sourceoutn [expr {$y + 2.5}]] \
        [dict create OUTP [expr {$y + 6.2}] OUTN [expr {$y + 7.1}]]
    mos_row xsenseref pfet 27.0 $y 10 4 {VCM2 VCM2} {sourcerefp cmref sourcerefn} \
        [dict create sourcerefn [expr {$y - 1.6}] cmref [expr {$y - 0.7}] sourcerefp [expr {$y + 3.4}]] \
        [dict create VCM2 [expr {$y + 6.2}]]
    set drains {drivep driven driven drivep}
    mos_row xrestart pfet 0 $yr 5 4 [unit_gates $drains {drivep IB driven IB}] \
        [unit_columns VDD $drains] \
        [dict create VDD [expr {$y - 4.4}] drivep [expr {$y - 3.5}] driven [expr {$y - 2.6}]] \
        [dict create IB [expr {$y + 1.2}]]
    ring_track [expr {$y - 4.4}] $ring
    track [expr {$y - 3.5}] [expr {$x(drivep) - 0.3}] 17.5
    track [expr {$y - 2.6}] -17.5 [expr {$x(driven) + 0.3}]
    track [expr {$y + 1.2}] -17.5 17.5
    track [expr {$y - 1.6}] [expr {$x(sourceoutp) - 0.3}] -30.9
    track [expr {$y - 0.7}] [expr {$x(cmfb) + 0.3}] -27.2
    track [expr {$y + 2.5}] -23.0 [expr {$x(sourceoutn) + 0.3}]
    track [expr {$y - 1.6}] 30.9 [expr {$x(sourcerefn) + 0.3}]
    track [expr {$y - 0.7}] 27.2 [expr {$x(cmref) - 0.3}]
    track [expr {$y + 3.4}] [expr {$x(sourcerefp) - 0.3}] 23.0
    track [expr {$y + 6.2}] [expr {$x(OUTP) - 0.3}] -28.8
    track [expr {$y + 7.1}] -25.2 [expr {$x(OUTN) + 0.3}]
    track [expr {$y + 6.2}] 24.5 40.8
    set at(VCM2) [list 40.5 [expr {$y + 6.2}]]
    foreach net {drivep driven IB sourceoutp sourceoutn sourcerefp sourcerefn cmfb cmref OUTP OUTN} \
            yt [list [expr {$y - 3.5}] [expr {$y - 2.6}] [expr {$y + 1.2}] [expr {$y - 1.6}] [expr {$y + 2.5}] \
                    [expr {$y + 3.4}] [expr {$y - 1.6}] [expr {$y - 0.7}] [expr {$y - 0.7}] \
                    [expr {$y + 6.2}] [expr {$y + 7.1}]] {
        lappend at($net) $yt
    }

    # INPUT PAIR
    # Forty 5 um fingers in units of two around shared drains, ABBA, with a dummy finger at
    # each end whose gate, source and drain are all on the tail. groundp drives drivep (A),
    # groundn driven (B).
    set y [expr {$yPair + 3.8}]
    set drains {}
    for {set u 0} {$u < 5} {incr u} {lappend drains drivep driven driven drivep}
    set gates [concat tail [unit_gates $drains {drivep groundp driven groundn}] tail]
    set columns [concat tail [unit_columns tail $drains] tail]
    set tracks [dict create tail [expr {$y - 1.5}] drivep $y driven [expr {$y + 1.5}]]
    set gatetracks [dict create tail [expr {$y + 3.7}] groundp [expr {$y + 4.6}] groundn [expr {$y + 5.5}]]
    mos_row xinput pfet 0 $y 5 1 $gates $columns $tracks $gatetracks
    dict for {net yt} $tracks {
        track $yt {*}$full
        lappend at($net) $yt
    }
    foreach net {tail groundp groundn} {
        track [dict get $gatetracks $net] -28.0 28.0
        lappend at($net) [dict get $gatetracks $net]
    }
    # A second tail track above groundn matches the one under groundp, so both virtual
    # grounds have the same neighbours.
    track [expr {$y + 6.4}] -28.0 28.0
    lappend at(tail) [expr {$y + 6.4}]

    # DEGENERATION RESISTORS
    # Five 32 um bars in series beside the sense-tail rows, in their own p-tap ring, which
    # reaches the load ladder on metal1. The sense tails come in at the bottom, the
    # references at the top.
    foreach side {-1 1} name {xdegeneratep xdegeneraten} out {sourceoutp sourceoutn} ref {sourcerefp sourcerefn} {
        set xr [expr {$side * 43.5}]
        set yr 61.0
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 guard 0 w 0.35 l 32 nx 5]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $xr] [um $yr]
        identify $name
        tap_ring [expr {$xr - 3.2}] [expr {$yr - 19.2}] [expr {$xr + 3.2}] [expr {$yr + 19.2}] mvpsubdiff mvpsubdiffcont
        for {set k 0} {$k < 4} {incr k} {
            set xa [expr {$xr + $side * (1.66 - 0.83 * $k)}]
            set xb [expr {$xa - $side * 0.83}]
            set y [expr {$k % 2 ? $yr - 17.0 : $yr + 17.0}]
            rect m1 [expr {min($xa, $xb) - 0.125}] [expr {$y - 1.0}] [expr {max($xa, $xb) + 0.125}] [expr {$y + 1.0}]
        }
        set xa [expr {$xr + $side * 1.66}]
        set xb [expr {$xr - $side * 1.66}]
        via1_box [expr {$xa - 0.13}] 43.87 [expr {$xa + 0.13}] 44.13
        track 44.0 $xa [expr {$x($out) - $side * 0.3}]
        lappend at($out) 44.0
        via1_box [expr {$xb - 0.13}] 77.47 [expr {$xb + 0.13}] 77.73
        track 77.6 $xb [expr {$x($ref) - $side * 0.3}]
        lappend at($ref) 77.6
        set xv [expr {$xr + $side * 0.5}]
        rect m1 [expr {min($xv, $side * $ring)}] [expr {$yNtop - 0.5}] [expr {max($xv, $side * $ring)}] [expr {$yNtop + 0.5}]
        rect m1 [expr {$xv - 0.5}] [expr {$yNtop - 0.5}] [expr {$xv + 0.5}] [expr {$yr - 19.2}]
    }

    # COMPENSATION
    # Miller capacitors under the load ladder, outer edges and top edges fixed, tabs towards
    # the axis. Each nulling resistor stands outside its capacitor, takes the first-stage
    # output from the lowest load row's track and reaches the top plate on metal4.
    set miller 38.7
    set capTop -2.9
    set capWidth [expr {$miller + 1.86}]
    set capHeight [expr {$miller + 0.4}]
    foreach side {-1 1} name {xmillerp xmillern} zero {xzerop xzeron} first {drivep driven} out {OUTP OUTN} {
        set left [expr {$side < 0 ? -41.5 : 41.5 - $capWidth}]
        box [um $left] [um [expr {$capTop - $capHeight}]] [um $left] [um [expr {$capTop - $capHeight}]]
        # The generator clamps a MIM side to 30 um unless wmax and lmax are raised.
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $miller l $miller wmax 40 lmax 40
        if {$side > 0} {
            select cell $name
            sideways
            select clear
        }
        vwire metal3 $x($out) [expr {$capTop - 0.3}] [lindex [lsort -real $at($out)] 0]

        set xz [expr {$side * 45.5}]
        set yz -1.2
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 guard 0 w 0.69 l 7]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $xz] [um $yz]
        identify $zero
        tap_ring [expr {$xz - 1.55}] [expr {$yz - 6.7}] [expr {$xz + 1.55}] [expr {$yz + 6.7}] mvpsubdiff mvpsubdiffcont
        rect m1 [expr {min($xz, $side * $ring)}] -0.5 [expr {max($xz, $side * $ring)}] 0.5
        set ytop [lindex [lsort -real $at($first)] 0]
        via1_box [expr {$xz - 0.13}] [expr {$ytop - 0.13}] [expr {$xz + 0.13}] [expr {$ytop + 0.13}]
        track $ytop [expr {$side * $ring}] [expr {$xz + $side * 0.3}]
        set ybottom [expr {$yz - 4.5}]
        via1_box [expr {$xz - 0.13}] [expr {$ybottom - 0.13}] [expr {$xz + 0.13}] [expr {$ybottom + 0.13}]
        via via2 $xz $ybottom
        via via3 $xz $ybottom
        rect metal3 [expr {$xz - 0.3}] [expr {$ybottom - 0.3}] [expr {$xz + 0.3}] [expr {$ybottom + 0.3}]
        set plate [expr {$side * 41.0}]
        rect metal4 [expr {min($xz, $plate) - 0.3}] [expr {$ybottom - 0.3}] [expr {max($xz, $plate) + 0.3}] [expr {$ybottom + 0.3}]
    }

    # RISERS
    foreach net {drivep driven OUTP OUTN sourceoutp sourceoutn sourcerefp sourcerefn cmfb cmref IB} {
        riser $x($net) $at($net)
    }
    foreach xt {-12.0 12.0} {riser $xt $at(tail)}

    # EXITS
    # Outputs and virtual grounds leave at the top edge, VCM2 on the right and IB on the left.
    set yExit [expr {$yTop + 1.5}]
    foreach net {OUTP OUTN} {vwire metal3 $x($net) [lindex [lsort -real $at($net)] end] $yExit}
    foreach net {groundn groundp} xg {-8.0 8.0} {
        riser $xg $at($net)
        vwire metal3 $xg $at($net) $yExit
    }
    set at(yExit) $yExit
    select clear
}

# CAPACITOR ARRAY

# Role of the active unit in column c (-2..2) and row r (1..4): S sampling, F feedback, B bank,
# D dummy. Rows 1 and 2 hold the P side and rows 3 and 4 its mirror image, the N side. On each
# side the sampling units and two bank units are point-symmetric about the centre of its two
# rows, and the feedback unit sits in the middle column next to the axis.
proc caps_role {c r} {
    set outer {B S S B S}
    set inner {S D F S B}
    set roles [expr {$r in {1 4} ? $outer : $inner}]
    return [lindex $roles [expr {$c + 2}]]
}

proc caps_net {role side} {
    set lower [string tolower $side]
    switch $role {
        S {return IN$side}
        F {return plate$lower}
        B {return range$lower}
        D {return VSS}
    }
}

proc draw_caps {} {
    load alfos_gain5_caps
    edit

    # FLOORPLAN
    # Columns -3 and 3, and rows 0 and 5, are the dummy ring. Each side's two rows face one
    # top-plate channel, and tab channels lie between the sides and next to the ring.
    set pitch 12.25
    set columns {-3 -2 -1 0 1 2 3}
    foreach c $columns {set xc($c) [expr {$c * $pitch}]}
    set y 15.3
    foreach r {0 1 2 3 4 5} {
        set yc($r) $y
        set tab($r) [expr {$r % 2 ? "S" : "N"}]
        set y [expr {$y + ($r % 2 ? 13.85 : 13.67)}]
    }
    foreach r {1 3} {
        set channel($r) [expr {($yc($r) + $yc([expr {$r + 1}])) / 2.0}]
    }
    set edge 44.0

    # UNITS
    foreach name {S F B D} {set count(P,$name) 0; set count(N,$name) 0}
    set dummies 0
    foreach r {0 1 2 3 4 5} {
        foreach c $columns {
            if {$r == 0 || $r == 5 || abs($c) == 3} {
                set kind D
                set side ""
                set name xdummy[incr dummies]
            } else {
                set kind [caps_role $c $r]
                set side [expr {$r in {1 2} ? "P" : "N"}]
                set base [dict get {S xsample F xfeedback B xbank D xdummy} $kind]
                if {$kind eq "D"} {
                    set name xdummy[incr dummies]
                } else {
                    set name $base[string tolower $side][incr count($side,$kind)]
                }
            }
            set net($c,$r) [caps_net $kind $side]
            set role($c,$r) $kind
            mim_unit $name $xc($c) $yc($r) $tab($r)
        }
    }

    # TAB POSITIONS
    foreach r {0 1 2 3 4 5} {
        if {$tab($r) eq "S"} {
            set tabfrom($r) [expr {$yc($r) - 6.585}]
            set tabto($r) [expr {$yc($r) - 5.125}]
            set tabvia($r) [expr {$yc($r) - 5.7}]
        } else {
            set tabfrom($r) [expr {$yc($r) + 5.125}]
            set tabto($r) [expr {$yc($r) + 6.585}]
            set tabvia($r) [expr {$yc($r) + 5.7}]
        }
    }

    # DUMMY TIES
    # Each dummy's top plate is strapped on metal4 to its own tab, so both plates sit on VSS.
    foreach r {0 1 2 3 4 5} {
        foreach c $columns {
            if {$role($c,$r) ne "D"} continue
            if {$tab($r) eq "S"} {
                rect metal4 [expr {$xc($c) - 1}] [expr {$yc($r) - 6.4}] [expr {$xc($c) + 1}] [expr {$yc($r) - 4.6}]
            } else {
                rect metal4 [expr {$xc($c) - 1}] [expr {$yc($r) + 4.6}] [expr {$xc($c) + 1}] [expr {$yc($r) + 6.4}]
            }
        }
    }

    # BOTTOM-PLATE BRIDGES
    # Neighbours in a row on the same net are joined through their tabs on metal3.
    foreach r {0 1 2 3 4 5} {
        for {set i 0} {$i < 6} {incr i} {
            set a [lindex $columns $i]
            set b [lindex $columns [expr {$i + 1}]]
            if {$net($a,$r) ne $net($b,$r)} continue
            rect metal3 [expr {$xc($a) + 5.1}] $tabfrom($r) [expr {$xc($b) - 5.1}] $tabto($r)
        }
    }

    # SHIELDS
    # A VSS strip on metal3 runs under every top-plate bus, 1.34 um clear of the capm on both sides.
    foreach r {1 3} {
        rect metal3 -42.5 [expr {$channel($r) - 0.66}] 42.5 [expr {$channel($r) + 0.66}]
        foreach c {-3 3} {via via2 $xc($c) $channel($r)}
    }

    # BOTTOM LINES
    # Metal3 under the ring, one for each bottom-plate net, fed by metal2 trunks.
    set lines {VSS 1.6 INP 2.6 INN 3.6 platep 4.6 platen 5.6 rangep 6.6 rangen 7.6}
    foreach {name y} $lines {set line($name) $y}

    # VSS SPINES
    # One metal2 spine under each dummy column picks up every dummy tab and shield.
    foreach c {-3 3} {
        set x $xc($c)
        rect metal2 [expr {$x - 0.25}] [expr {$line(VSS) - 0.05}] [expr {$x + 0.25}] [expr {$tabvia(5) + 0.25}]
        foreach r {0 1 2 3 4 5} {via via2 $x $tabvia($r)}
        via via2 $x [expr {$line(VSS) + 0.25}]
        lappend ends(VSS) $x
    }

    # BOTTOM-PLATE TRUNKS
    # Metal2, one for each run of units on one net in a row: net, x and row. Each row has its
    # own offset in the column (-3, -1, 1 and 3 um for rows 1 to 4), so no two trunks meet.
    set trunks {
        rangep -27.50 1   INP -15.25 1   rangep  9.25 1   INP  21.50 1
        INP    -25.50 2   VSS -13.25 2   platep -1.00 2   INP  11.25 2   rangep 23.50 2
        INN    -23.50 3   VSS -11.25 3   platen  1.00 3   INN  13.25 3   rangen 25.50 3
        rangen -21.50 4   INN  -9.25 4   rangen 15.25 4   INN  27.50 4
    }
    foreach {netname x r} $trunks {
        rect metal2 [expr {$x - 0.25}] [expr {$line($netname) - 0.05}] [expr {$x + 0.25}] [expr {$tabvia($r) + 0.25}]
        via via2 $x $tabvia($r)
        via via2 $x [expr {$line($netname) + 0.25}]
        lappend ends($netname) $x
    }
    foreach {netname y} $lines {
        set span [lsort -real $ends($netname)]
        rect metal3 [expr {[lindex $span 0] - 0.3}] $y [expr {[lindex $span end] + 0.3}] [expr {$y + 0.5}]
    }

    # TOP-PLATE STUBS
    foreach r {1 2 3 4} {
        set chan [expr {$tab($r) eq "N" ? $r - 1 : $r}]
        foreach c {-2 -1 0 1 2} {
            if {$role($c,$r) eq "D"} continue
            if {$tab($r) eq "N"} {
                rect metal4 [expr {$xc($c) - 0.3}] [expr {$channel($chan) - 0.3}] [expr {$xc($c) + 0.3}] [expr {$yc($r) - 4.5}]
            } else {
                rect metal4 [expr {$xc($c) - 0.3}] [expr {$yc($r) + 4.5}] [expr {$xc($c) + 0.3}] [expr {$channel($chan) + 0.3}]
            }
        }
    }

    # BUSES AND EDGE TRUNKS
    # groundn leaves its channel down the left edge, groundp down the right edge. Both trunks
    # reach the upper channel, so the two virtual grounds carry the same metal.
    set inner [expr {$xc(2) + 0.3}]
    rect metal4 -$edge [expr {$channel(1) - 0.3}] $inner [expr {$channel(1) + 0.3}]
    rect metal4 -$inner [expr {$channel(3) - 0.3}] $edge [expr {$channel(3) + 0.3}]
    foreach side {-1 1} {
        set span [lsort -real [list [expr {$side * $edge}] [expr {$side * ($edge - 0.5)}]]]
        rect metal4 [lindex $span 0] 0 [lindex $span 1] [expr {$channel(3) + 0.3}]
    }

    # DROPS
    # Metal2 from each line down to the cell's bottom edge, where the switch row's pins meet
    # them. The inputs leave at the sides.
    foreach {netname x} {platep -31.0 rangep -33.0 platen 31.0 rangen 33.0} {
        rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$line($netname) + 0.5}]
        via via2 $x [expr {$line($netname) + 0.25}]
        via via2 $x 0.5
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8
        lappend ends($netname) $x
    }
    foreach {netname y} $lines {
        set span [lsort -real $ends($netname)]
        rect metal3 [expr {[lindex $span 0] - 0.3}] $y [expr {[lindex $span end] + 0.3}] [expr {$y + 0.5}]
    }
    foreach netname {INP INN} s {-1 1} {
        set x [lindex [lsort -real $ends($netname)] [expr {$s < 0 ? 0 : "end"}]]
        set y $line($netname)
        rect metal3 [expr {min($x, $s * ($edge + 3.0))}] $y [expr {max($x, $s * ($edge + 3.0))}] [expr {$y + 0.5}]
    }
    select clear
}

# SWITCH ROW

# Net of the mirrored (N-side) half
proc switches_mirror {net} {
    set pairs {groundn groundp OUTP OUTN platep platen rangep rangen}
    set i [lsearch $pairs $net]
    if {$i < 0} {return $net}
    return [lindex $pairs [expr {$i ^ 1}]]
}

proc draw_switches {} {
    load alfos_gain5_switches
    edit

    # TRACKS
    # Metal2, 0.4 um high. Clocks and supplies under the devices, signals above.
    set edge 44.0
    set top 20.6
    set row 7.2
    set lower {VSS 1.8 VDD 2.6 pb 3.4 pbb 4.2 pr 5.0 prb 5.8}
    set upper {OUTP 16.6 platep 17.4 rangep 18.2 VCM2 19.0}
    foreach {net y} [concat $lower $upper] {
        set track($net) $y
        set track([switches_mirror $net]) $y
    }

    # DEVICES
    # Left half, P side: name, distance of the centre from the edge, type, width, gate, west
    # diffusion, east diffusion. The autozero pair sits at the edge under the groundn trunk.
    set devices {
        xzeronp        2.62 nfet 1 pb  groundn OUTP
        xzeropp        7.42 pfet 2 pbb groundn OUTP
        xclosepp      10.50 pfet 2 pb  platep  OUTP
        xresetpp      13.58 pfet 2 pbb VCM2    platep
        xrangeresetpp 16.66 pfet 2 pr  VCM2    rangep
        xrangeclosepp 19.74 pfet 6 prb rangep  OUTP
        xrangeclosenp 25.50 nfet 3 pr  rangep  OUTP
        xrangeresetnp 29.78 nfet 1 prb VCM2    rangep
        xresetnp      34.06 nfet 1 pb  VCM2    platep
        xclosenp      38.34 nfet 1 pbb platep  OUTP
    }
    foreach {name distance type width gate west east} $devices {
        set x [expr {$distance - $edge}]
        set bulk [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        set middle [expr {$row + ($type eq "nfet" ? 0.965 : 1.015) + $width / 2.0}]
        set mirror [list [string range $name 0 end-1]n [expr {-$x}] $gate \
            [switches_mirror $east] [switches_mirror $west]]
        foreach {instance centre gatenet westnet eastnet} [concat [list $name $x $gate $west $east] $mirror] {
            set left [expr {$centre - 1.065}]
            box [um $left] [um $row] [um $left] [um $row]
            magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $instance w $width l 0.5 nf 1 \
                topc 0 botc 1 viagl 100 viagr 100
            lappend leads($bulk) [expr {$centre - 1.065}] [expr {$row + 0.3}] [expr {$centre + 1.065}] [expr {$row + 0.3}]
            lappend leads($gatenet) $centre [expr {$row + 0.7}]
            lappend ups($westnet) [expr {$centre - 0.395}] $middle
            lappend ups($eastnet) [expr {$centre + 0.395}] $middle
        }
    }

    # GATE AND GUARD-RING LEADS
    foreach net [array names leads] {
        foreach {x y} $leads($net) {
            rect metal1 [expr {$x - 0.15}] [expr {$track($net) + 0.2}] [expr {$x + 0.15}] $y
            via via1 $x [expr {$track($net) + 0.2}]
        }
    }

    # DIFFUSION LEADS
    # Metal1 up to the signal track. The virtual grounds instead stack straight up to their
    # metal4 strap.
    set strap [expr {$row + 3.1}]
    foreach net [array names ups] {
        foreach {x y} $ups($net) {
            if {$net in {groundn groundp}} {
                rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $strap
                foreach via {via1 via2 via3} {via $via $x $strap}
                rect metal3 [expr {$x - 0.25}] [expr {$strap - 0.25}] [expr {$x + 0.25}] [expr {$strap + 0.25}]
                lappend strapends($net) $x
                continue
            }
            rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$track($net) + 0.2}]
            via via1 $x [expr {$track($net) + 0.2}]
            lappend spans($net) $x
        }
    }

    # PINS
    # Metal3 stubs: the plate and bank tracks go up to the array, the outputs down to the OTA.
    set toppins {platep -31.0 rangep -33.0}
    set bottompins {OUTP -35.0}
    foreach s {-1 1} {
        foreach {net x} [concat $toppins $bottompins] {
            if {$s > 0} {set net [switches_mirror $net]; set x [expr {-$x}]}
            set y [expr {$track($net) + 0.2}]
            lappend spans($net) $x
            via via2 $x $y
            if {$net in {OUTP OUTN}} {
                rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y
            } else {
                rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $top
            }
        }
    }

    # SIGNAL TRACKS
    foreach {net y} $upper {
        foreach name [lsort -unique [list $net [switches_mirror $net]]] {
            set xs [lsort -real $spans($name)]
            set from [expr {[lindex $xs 0] - 0.22}]
            set to [expr {[lindex $xs end] + 0.22}]
            if {$name eq "VCM2"} {lassign [list -$edge $edge] from to}
            rect metal2 $from $y $to [expr {$y + 0.4}]
        }
    }
    foreach {net y} $lower {
        rect metal2 -$edge $y $edge [expr {$y + 0.4}]
    }

    # VIRTUAL GROUNDS
    # Trunk and strap on metal4 above a VSS strip on metal3, which shields them from every
    # track and lead below. The strip opens only round the source stacks.
    foreach s {-1 1} {
        set net [expr {$s < 0 ? "groundn" : "groundp"}]
        set trunk [expr {$s * ($edge - 0.25)}]
        set xs [lsort -real [concat $strapends($net) $trunk]]
        rect metal4 [expr {$s * $edge}] 0 [expr {$s * ($edge - 0.5)}] $top
        rect metal4 [expr {[lindex $xs 0] - 0.22}] [expr {$strap - 0.3}] [expr {[lindex $xs end] + 0.22}] [expr {$strap + 0.3}]
        rect metal3 [expr {$s * $edge}] 1.7 [expr {$s * ($edge - 0.7)}] [expr {$top - 1.7}]
        set ends [lsort -real $strapends($net)]
        set far [lindex $ends [expr {$s < 0 ? "end" : 0}]]
        set near [lindex $ends [expr {$s < 0 ? 0 : "end"}]]
        set stop [expr {$far + $s * 0.6}]
        rect metal3 [expr {$s * $edge}] [expr {$strap - 1.1}] $stop [expr {$strap - 0.55}]
        rect metal3 [expr {$s * $edge}] [expr {$strap - 0.55}] [expr {$near + $s * 0.55}] [expr {$strap + 0.6}]
        rect metal3 [expr {$near - $s * 0.55}] [expr {$strap - 0.55}] $stop [expr {$strap + 0.6}]
        via via2 [expr {$s * ($edge - 0.35)}] [expr {$track(VSS) + 0.2}]
    }
    select clear
}

# TOP CELL

draw_ota
draw_switches
draw_caps
load alfos_gain5

# FLOORPLAN
# OTA at the bottom with its Miller capacitors under it, the switch row above a routing
# channel, the capacitor array on top. The P side is on the left.
set yExit $at(yExit)
set ySwitch 112.0
set yCaps [expr {$ySwitch + 22.0}]
box 0 0 0 0
getcell alfos_gain5_ota child 0 0 parent 0 0
getcell alfos_gain5_switches child 0 0 parent 0 [um $ySwitch]
getcell alfos_gain5_caps child 0 0 parent 0 [um $yCaps]

# CHANNEL
# The virtual grounds come down their metal4 trunks at the edges and cross on metal4 to the
# input pair. The outputs rise straight to the switch row, so each pair crosses once.
set tGround 108.5
foreach side {-1 1} {
    set trunk [expr {$side * 43.75}]
    set pair [expr {$side * 8.0}]
    rect metal4 [expr {$trunk - 0.25}] [expr {$tGround - 0.3}] [expr {$trunk + 0.25}] $ySwitch
    hwire metal4 $tGround $trunk $pair
    via via3 $pair $tGround
    vwire metal3 $pair $yExit $tGround
    vwire metal3 [expr {$side * 35.0}] $yExit $ySwitch
}

# SWITCH ROW TO ARRAY
set ySwitchTop [expr {$ySwitch + 20.6}]
foreach x {-33.0 -31.0 31.0 33.0} {
    vwire metal3 $x $ySwitchTop [expr {$yCaps + 0.5}]
}
foreach side {-1 1} {
    set trunk [expr {$side * 43.75}]
    rect metal4 [expr {$trunk - 0.25}] $ySwitchTop [expr {$trunk + 0.25}] $yCaps
}

# SUPPLIES
# VSS leaves a load row's supply track on the left and climbs to the switch row and the array's
# VSS line. VDD leaves a tail row's supply track on the right and climbs to the switch row.
set vss -47.5
hwire metal2 11.6 -38.0 $vss
via via2 $vss 11.6
vwire metal3 $vss 11.6 [expr {$yCaps + 1.85}]
hwire metal2 [expr {$ySwitch + 2.0}] -44.0 $vss
via via2 $vss [expr {$ySwitch + 2.0}]
rect metal3 [expr {$vss - 0.3}] [expr {$yCaps + 1.6}] -37.0 [expr {$yCaps + 2.1}]
set vdd 47.5
hwire metal2 61.9 38.0 $vdd
via via2 $vdd 61.9
vwire metal3 $vdd 61.9 [expr {$ySwitch + 2.8}]
hwire metal2 [expr {$ySwitch + 2.8}] 44.0 $vdd
via via2 $vdd [expr {$ySwitch + 2.8}]
port_label VSS metal3 [expr {$vss - 0.3}] 20.0 [expr {$vss + 0.3}] 21.0
port_label VDD metal3 [expr {$vdd - 0.3}] 65.0 [expr {$vdd + 0.3}] 66.0

# VCM2
# From the reference pair's gate track round the right edge to the switch row's VCM2 track
set vcm 46.0
set yReference [lindex $at(VCM2) 1]
hwire metal2 $yReference 40.5 $vcm
via via2 $vcm $yReference
vwire metal3 $vcm $yReference [expr {$ySwitch + 19.2}]
hwire metal2 [expr {$ySwitch + 19.2}] 44.0 $vcm
via via2 $vcm [expr {$ySwitch + 19.2}]
port_label VCM2 metal3 [expr {$vcm - 0.3}] 100.0 [expr {$vcm + 0.3}] 101.0

# CLOCKS AND BIAS
foreach net {pb pbb pr prb} y {3.4 4.2 5.0 5.8} {
    set y [expr {$ySwitch + $y}]
    rect metal2 -49.0 $y -44.0 [expr {$y + 0.4}]
    port_label $net metal2 -49.0 $y -48.4 [expr {$y + 0.4}]
}
set yBias [lindex [lsort -real $at(IB)] 0]
hwire metal2 $yBias -38.0 -48.7
port_label IB metal2 -49.0 [expr {$yBias - 0.3}] -48.4 [expr {$yBias + 0.3}]

# SIGNAL PORTS AND PROBED NETS
foreach net {INP INN} side {-1 1} y {2.6 3.6} {
    set y [expr {$yCaps + $y}]
    set x [expr {$side * 46.7}]
    port_label $net metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.5}]
}
port_label OUTP metal3 -35.3 109.5 -34.7 110.5
port_label OUTN metal3 34.7 109.5 35.3 110.5
port_label groundn metal4 -20.0 [expr {$tGround - 0.3}] -19.0 [expr {$tGround + 0.3}]
port_label groundp metal4 19.0 [expr {$tGround - 0.3}] 20.0 [expr {$tGround + 0.3}]
port_label drivep metal3 -36.6 10.0 -36.0 11.0
port_label driven metal3 36.0 10.0 36.6 11.0
foreach net {rangep platep platen rangen} x {-33.0 -31.0 31.0 33.0} {
    port_label $net metal3 [expr {$x - 0.3}] [expr {$ySwitchTop + 0.2}] [expr {$x + 0.3}] [expr {$ySwitchTop + 1.0}]
}

gds write build/layout/alfos_gain5.gds
quit -noprompt
