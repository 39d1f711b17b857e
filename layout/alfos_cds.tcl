source [file join [file dirname [info script]] geometry.tcl]

# OTA

# Pin stub on metal3
proc ota_pin {net x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
}

# Side-channel metal1 line brought up to a pin at the top edge
proc ota_top_pin {net x half ytop} {
    via1_box [expr {$x - 0.15}] [expr {$ytop - 1.9}] [expr {$x + 0.15}] [expr {$ytop - 1.6}]
    rect m2 [expr {$x - $half}] [expr {$ytop - 1.95}] [expr {$x + $half}] $ytop
    via2_box [expr {$x - 0.2}] [expr {$ytop - 0.8}] [expr {$x + 0.2}] [expr {$ytop - 0.4}]
    ota_pin $net [expr {$x - 0.4}] [expr {$ytop - 1.0}] [expr {$x + 0.4}] $ytop
}

proc draw_ota {} {
    load alfos_ota_fc

    # FLOORPLAN
    # Rows from the top: input pair in its own well, PMOS band (tail source,
    # top sources, bias), NMOS band (bias, cascodes, two rows of sinks).
    set yP 58.5                   ;# input pair
    set yT [expr {$yP - 15.9}]    ;# tail source row
    set yS [expr {$yT - 10.0}]    ;# top source row
    set yN 11.7                   ;# gate contacts of the NMOS bias row
    set yS1 [expr {$yN - 3.4}]    ;# upper sink row
    set yS2 [expr {$yS1 - 3.6}]   ;# lower sink row
    set ytop [expr {$yP + 10.8}]
    set xe 59.0                   ;# cell half width

    # Side channels: x centre and half width of each metal1 line
    set xfold 52.0; set hfold 0.5
    set xcmc 54.0
    set xib 56.0
    set xout 58.0; set hout 0.5

    # GUARD RINGS AND WELLS
    rect nwell -29.1 [expr {$yP - 6.7}] 29.1 [expr {$yP + 9.3}]
    tap_ring -28.4 [expr {$yP - 6.0}] 28.4 [expr {$yP + 8.6}] mvnsubdiff mvnsubdiffcont
    rect nwell -49.0 [expr {$yS - 12.8}] 49.0 [expr {$yP - 8.9}]
    tap_ring -48.3 [expr {$yS - 12.1}] 48.3 [expr {$yP - 9.6}] mvnsubdiff mvnsubdiffcont
    tap_ring -50.3 0.5 50.3 [expr {$yS - 14.0}] mvpsubdiff mvpsubdiffcont

    # INPUT PAIR
    # Units of two fingers around one drain, ABBA order, A = XMP1 (gate INP,
    # drain foldn), B = XMP2 (gate INN, drain foldp); one dummy at each end.
    set nf 42
    place_device xmp pfet 0 $yP w 10 l 1 nf $nf topc 1 botc 0
    set yg [expr {$yP + 5.32}]            ;# gate contact centre
    foreach c {0 42} f {0 41} {
        set xc [column_x 0 $nf 1 $c]
        set xf [finger_x 0 $nf 1 $f]
        set x1 [expr {min($xc - 0.115, $xf - 0.2)}]
        set x2 [expr {max($xc + 0.115, $xf + 0.2)}]
        rect m1 $x1 [expr {$yP + 4.8}] $x2 [expr {$yg + 0.115}]
    }
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2 || $c == 0 || $c == $nf} {
            set x [column_x 0 $nf 1 $c]
            via1_box [expr {$x - 0.13}] [expr {$yP - 1.1}] [expr {$x + 0.13}] [expr {$yP + 1.1}]
        }
    }
    for {set u 0} {$u < 20} {incr u} {
        set x [column_x 0 $nf 1 [expr {2 * $u + 2}]]
        set xl [expr {[finger_x 0 $nf 1 [expr {2 * $u + 1}]] - 0.48}]
        set xr [expr {[finger_x 0 $nf 1 [expr {2 * $u + 2}]] + 0.48}]
        if {$u % 4 == 0 || $u % 4 == 3} {
            via1_box [expr {$x - 0.13}] [expr {$yP - 4.0}] [expr {$x + 0.13}] [expr {$yP - 2.3}]
            rect m1 $xl [expr {$yg - 0.115}] $xr [expr {$yP + 6.2}]
            via1_box [expr {$x - 0.4}] [expr {$yP + 5.77}] [expr {$x + 0.4}] [expr {$yP + 6.03}]
        } else {
            via1_box [expr {$x - 0.13}] [expr {$yP + 2.3}] [expr {$x + 0.13}] [expr {$yP + 4.0}]
            rect m1 $xl [expr {$yg - 0.115}] $xr [expr {$yg + 0.115}]
            rect m1 [expr {$x - 0.25}] [expr {$yg - 0.115}] [expr {$x + 0.25}] [expr {$yP + 7.2}]
            via1_box [expr {$x - 0.13}] [expr {$yP + 6.77}] [expr {$x + 0.13}] [expr {$yP + 7.03}]
        }
    }
    rect m2 -28.9 [expr {$yP - 1.2}] 28.9 [expr {$yP + 1.2}]
    foreach x {-28.4 28.4} {
        via1_box [expr {$x - 0.4}] [expr {$yP - 1.1}] [expr {$x + 0.4}] [expr {$yP + 1.1}]
    }
    set xa [column_x 0 $nf 1 2]
    set xb [column_x 0 $nf 1 38]
    rect m2 [expr {-$xfold - $hfold}] [expr {$yP + 2.2}] [expr {$xb + 0.3}] [expr {$yP + 4.1}]
    rect m2 [expr {$xa - 0.3}] [expr {$yP - 4.1}] [expr {$xfold + $hfold}] [expr {$yP - 2.2}]
    # Tail line between the foldp bus and the gate tracks
    rect m2 -28.9 [expr {$yP + 4.4}] 28.9 [expr {$yP + 4.7}]
    foreach x {-28.4 28.4} {
        via1_box [expr {$x - 0.4}] [expr {$yP + 4.42}] [expr {$x + 0.4}] [expr {$yP + 4.68}]
    }
    rect m2 -28.9 [expr {$yP + 5.6}] 28.9 [expr {$yP + 6.2}]
    rect m2 -28.9 [expr {$yP + 6.6}] 28.9 [expr {$yP + 7.2}]

    # Gate pins straight above the pair; INP climbs on metal1 past the INN track
    set xin [column_x 0 $nf 1 24]
    rect m1 [expr {$xin - 0.25}] [expr {$yP + 5.5}] [expr {$xin + 0.25}] [expr {$yP + 7.8}]
    via1_box [expr {$xin - 0.13}] [expr {$yP + 7.45}] [expr {$xin + 0.13}] [expr {$yP + 7.71}]
    rect m2 [expr {$xin - 0.25}] [expr {$yP + 7.4}] [expr {$xin + 0.25}] $ytop
    rect m2 [expr {-$xin - 0.25}] [expr {$yP + 6.6}] [expr {-$xin + 0.25}] $ytop
    foreach net {INN INP} x [list [expr {-$xin}] $xin] {
        via2_box [expr {$x - 0.2}] [expr {$ytop - 0.8}] [expr {$x + 0.2}] [expr {$ytop - 0.4}]
        ota_pin $net [expr {$x - 0.4}] [expr {$ytop - 1.0}] [expr {$x + 0.4}] $ytop
    }

    # TAIL SOURCE AND REFERENCE
    # One row: XMPB (finger 0, drain IB), XMPT (fingers 1-20), XMPL1 (finger 21).
    set nf 22
    place_device xmpt pfet 0 $yT w 8 l 4 nf $nf topc 0 botc 1
    set ytt [expr {$yT + 4.0}]
    for {set c 1} {$c < $nf} {incr c} {
        set x [column_x 0 $nf 4 $c]
        if {$c % 2} {
            rect m1 [expr {$x - 0.115}] $ytt [expr {$x + 0.115}] [expr {$yP - 9.6}]
        } else {
            rect m1 [expr {$x - 0.115}] $ytt [expr {$x + 0.115}] [expr {$yT + 5.5}]
            via1_box [expr {$x - 0.13}] [expr {$yT + 4.4}] [expr {$x + 0.13}] [expr {$yT + 5.4}]
        }
    }
    set xt [column_x 0 $nf 4 20]
    rect m2 [expr {-$xt - 0.3}] [expr {$yT + 4.3}] [expr {$xt + 0.3}] [expr {$yT + 5.5}]
    foreach x {-18 -6 6 18} {
        rect m2 [expr {$x - 1.0}] [expr {$yT + 4.3}] [expr {$x + 1.0}] [expr {$yP - 5.5}]
        via1_box [expr {$x - 0.9}] [expr {$yP - 6.4}] [expr {$x + 0.9}] [expr {$yP - 5.6}]
    }

    # IB strip under the row touches every gate contact
    set x0 [column_x 0 $nf 4 0]
    set xf [expr {[finger_x 0 $nf 4 21] + 1.98}]
    rect m1 [expr {$x0 - 0.115}] [expr {$yT - 5.2}] $xf [expr {$yT - 4.205}]
    rect m1 [expr {$x0 - 0.115}] [expr {$yT - 4.3}] [expr {$x0 + 0.115}] [expr {$yT - 3.9}]
    via1_box [expr {$x0 + 0.1}] [expr {$yT - 5.1}] [expr {$x0 + 0.7}] [expr {$yT - 4.3}]
    rect m2 [expr {-$xib - 0.25}] [expr {$yT - 5.15}] [expr {$x0 + 0.75}] [expr {$yT - 4.25}]
    via1_box [expr {-$xib - 0.15}] [expr {$yT - 5.05}] [expr {-$xib + 0.15}] [expr {$yT - 4.35}]

    # CMREF leaves the drain of XMPL1 to the right channel
    set x22 [column_x 0 $nf 4 22]
    via1_box [expr {$x22 - 0.13}] [expr {$yT - 1.3}] [expr {$x22 + 0.13}] [expr {$yT - 0.7}]
    rect m2 [expr {$x22 - 0.18}] [expr {$yT - 1.4}] [expr {$xcmc + 0.25}] [expr {$yT - 0.6}]
    via1_box [expr {$xcmc - 0.15}] [expr {$yT - 1.3}] [expr {$xcmc + 0.15}] [expr {$yT - 0.7}]

    # TOP SOURCES
    # XMPS1 (A, ptopn) and XMPS2 (B, ptopp) in ABBA units, dummies at both ends;
    # the PMOS cascodes sit at the row ends.
    set nf 18
    place_device xmps pfet 0 $yS w 8 l 4 nf $nf topc 1 botc 0
    set ygs [expr {$yS + 4.32}]
    foreach c {0 18} f {0 17} {
        set xc [column_x 0 $nf 4 $c]
        set xf [finger_x 0 $nf 4 $f]
        rect m1 [expr {min($xc - 0.115, $xf - 0.2)}] [expr {$yS + 3.8}] \
            [expr {max($xc + 0.115, $xf + 0.2)}] [expr {$ygs + 0.115}]
    }
    for {set f 1} {$f < 17} {incr f} {
        set x [finger_x 0 $nf 4 $f]
        rect m1 [expr {$x - 0.5}] [expr {$ygs - 0.115}] [expr {$x + 0.5}] [expr {$yT - 5.1}]
    }
    for {set c 0} {$c <= $nf} {incr c} {
        set x [column_x 0 $nf 4 $c]
        if {$c % 2 || $c == 0 || $c == $nf} {
            rect m1 [expr {$x - 0.115}] [expr {$yS - 5.4}] [expr {$x + 0.115}] [expr {$yS - 4.0}]
        } elseif {($c / 2 - 1) % 4 == 0 || ($c / 2 - 1) % 4 == 3} {
            via1_box [expr {$x - 0.13}] [expr {$yS + 0.6}] [expr {$x + 0.13}] [expr {$yS + 3.4}]
        } else {
            via1_box [expr {$x - 0.13}] [expr {$yS - 3.4}] [expr {$x + 0.13}] [expr {$yS - 0.6}]
        }
    }
    set xa [column_x 0 $nf 4 2]
    set xb [column_x 0 $nf 4 14]
    set xcas 42.48
    set xo [expr {$xcas + 2.58 + 0.3}]
    rect m2 [expr {$xa - 0.3}] [expr {$yS + 0.5}] $xo [expr {$yS + 3.5}]
    rect m2 [expr {-$xo}] [expr {$yS - 3.5}] [expr {$xb + 0.3}] [expr {$yS - 0.5}]

    # VDD strip with an n-tap under it keeps the row within latch-up reach
    set xv [expr {[column_x 0 $nf 4 0] - 0.115}]
    rect m1 $xv [expr {$yS - 6.0}] [expr {-$xv}] [expr {$yS - 4.8}]
    rect mvnsubdiff -38.0 [expr {$yS - 5.65}] 38.0 [expr {$yS - 5.15}]
    rect li -37.9 [expr {$yS - 5.565}] 37.9 [expr {$yS - 5.235}]
    rect mvnsubdiffcont -37.7 [expr {$yS - 5.485}] 37.7 [expr {$yS - 5.315}]
    rect mcon -37.6 [expr {$yS - 5.485}] 37.6 [expr {$yS - 5.315}]
    foreach x {-30 -2 30} {
        rect m1 [expr {$x - 0.75}] [expr {$yS - 12.1}] [expr {$x + 0.75}] [expr {$yS - 5.0}]
    }

    # PMOS cascodes: sources on even columns, drains (outputs) on odd ones
    foreach side {-1 1} name {xmpc2 xmpc1} {
        set xc [expr {$side * $xcas}]
        place_device $name pfet $xc [expr {$yS - 1.0}] w 10 l 1 nf 4 topc 0 botc 1
        for {set k 0} {$k <= 4} {incr k} {
            set x [column_x $xc 4 1 $k]
            if {$k % 2 == 0} {
                set y1 [expr {$side < 0 ? $yS - 3.4 : $yS + 0.6}]
            } else {
                set y1 [expr {$side < 0 ? $yS + 0.6 : $yS - 3.4}]
            }
            via1_box [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 2.8}]
        }
        set xl [expr {[finger_x $xc 4 1 0] - 0.48}]
        set xr [expr {[finger_x $xc 4 1 3] + 0.48}]
        rect m1 $xl [expr {$yS - 6.6}] $xr [expr {$yS - 6.205}]
        via1_box [expr {$xl + 0.2}] [expr {$yS - 6.5}] [expr {$xr - 0.2}] [expr {$yS - 6.24}] 0
    }
    rect m2 [expr {-$xo}] [expr {$yS + 0.5}] [expr {-$xcas + 1.59}] [expr {$yS + 3.5}]
    rect m2 [expr {$xcas - 1.59}] [expr {$yS - 3.5}] $xo [expr {$yS - 0.5}]
    rect m2 [expr {-$xout - $hout}] [expr {$yS + 1.5}] [expr {-$xo}] [expr {$yS + 2.5}]
    rect m2 $xo [expr {$yS - 2.5}] [expr {$xout + $hout}] [expr {$yS - 1.5}]
    via1_box [expr {-$xout - 0.4}] [expr {$yS + 1.6}] [expr {-$xout + 0.4}] [expr {$yS + 2.4}]
    via1_box [expr {$xout - 0.4}] [expr {$yS - 2.4}] [expr {$xout + 0.4}] [expr {$yS - 1.6}]
    rect m2 -45.0 [expr {$yS - 6.55}] 45.0 [expr {$yS - 6.05}]

    # PMOS BIAS
    set yl2 [expr {$yS - 8.8}]
    place_device xmpl2 pfet -12 $yl2 w 4 l 4 nf 1 topc 0 botc 1
    set yb2 [expr {$yS - 7.3}]
    place_device xmpb2 pfet 12 $yb2 w 1 l 12 nf 1 topc 0 botc 1
    foreach x [list [column_x -12 1 4 0] [column_x 12 1 12 0]] {
        rect m1 [expr {$x - 0.115}] [expr {$yS - 7.0}] [expr {$x + 0.115}] [expr {$yS - 5.0}]
    }
    set xn [column_x -12 1 4 1]
    via1_box [expr {$xn - 0.13}] [expr {$yl2 - 1.8}] [expr {$xn + 0.13}] [expr {$yl2 + 1.8}]
    rect m2 [expr {$xn - 0.35}] [expr {$yN - 0.3}] [expr {$xn + 0.35}] [expr {$yl2 + 1.9}]
    set ypad [expr {$yl2 - 2.32}]
    via1_box -13.0 [expr {$ypad - 0.18}] -11.0 [expr {$ypad + 0.08}] 0
    rect m2 [expr {-$xib - 0.25}] [expr {$ypad - 0.3}] -11.0 [expr {$ypad + 0.25}]
    via1_box [expr {-$xib - 0.15}] [expr {$ypad - 0.2}] [expr {-$xib + 0.15}] [expr {$ypad + 0.15}]
    set xp [column_x 12 1 12 1]
    rect m1 17.7 [expr {$yb2 - 0.935}] [expr {$xp + 0.115}] [expr {$yb2 - 0.35}]
    via1_box [expr {$xp - 0.13}] [expr {$yb2 - 0.4}] [expr {$xp + 0.13}] [expr {$yb2 + 0.4}]
    rect m2 [expr {$xp - 0.35}] [expr {$yN + 0.5}] [expr {$xp + 0.35}] [expr {$yS - 6.05}]

    # NMOS BIAS
    # Gate contacts of the row sit on yN, over the ncas track.
    place_device xmnb2 nfet -22 [expr {$yN + 2.275}] w 4 l 4 nf 1 topc 0 botc 1
    place_device xmnb1 nfet -12 [expr {$yN + 2.775}] w 5 l 4 nf 2 topc 0 botc 1
    place_device xmnr nfet 2 [expr {$yN + 1.275}] w 2 l 4 nf 1 topc 0 botc 1
    place_device xmnrc nfet 8 [expr {$yN + 1.275}] w 2 l 2 nf 1 topc 0 botc 1
    place_device xmnl3 nfet 16 [expr {$yN + 0.775}] w 1 l 4 nf 1 topc 0 botc 1
    set ybot [expr {$yN + 0.275}]
    set yring [expr {$yS - 14.0}]
    foreach x [list [column_x -22 1 4 0] [column_x 2 1 4 0] [column_x 16 1 4 0]] {
        rect m1 [expr {$x - 0.115}] [expr {$yN + 1.0}] [expr {$x + 0.115}] $yring
    }
    foreach x [list [column_x -22 1 4 1] [column_x -12 2 4 1]] {
        rect m1 [expr {$x - 0.115}] [expr {$yN + 3.0}] [expr {$x + 0.115}] [expr {$yN + 5.9}]
    }
    rect m1 -19.97 [expr {$yN + 5.5}] -11.885 [expr {$yN + 5.9}]
    rect m1 -20.3 [expr {$yN - 0.115}] -19.74 [expr {$ybot + 0.3}]
    rect m1 -16.405 [expr {$yN - 0.115}] -15.9 [expr {$ybot + 0.3}]
    rect m1 -8.1 [expr {$yN - 0.115}] -7.595 [expr {$ybot + 0.3}]
    rect m1 4.03 [expr {$yN + 1.9}] 6.97 [expr {$yN + 2.6}]
    rect m1 9.03 $ybot 10.2 [expr {$ybot + 0.6}]
    rect m1 9.7 [expr {$yS1 + 2.1}] 10.2 [expr {$ybot + 0.6}]
    via1_box 9.8 [expr {$yS1 + 2.2}] 10.1 [expr {$yS1 + 2.5}]
    foreach x {2.0 16.0} {
        rect m1 [expr {$x - 0.25}] [expr {$yS1 + 2.1}] [expr {$x + 0.25}] $yN
        via1_box [expr {$x - 0.15}] [expr {$yS1 + 2.2}] [expr {$x + 0.15}] [expr {$yS1 + 2.5}]
    }
    foreach x {-14.145 -9.855 8.0} {
        via1_box [expr {$x - 0.8}] [expr {$yN - 0.16}] [expr {$x + 0.8}] [expr {$yN + 0.1}] 0
    }
    via1_box [expr {$xp - 0.13}] [expr {$yN + 0.6}] [expr {$xp + 0.13}] [expr {$yN + 1.2}]
    rect m2 -49.2 [expr {$yN - 0.3}] 49.2 [expr {$yN + 0.3}]

    # FOLDING SINKS
    # Two rows of nine units; foldn (n) and foldp (p) units alternate and swap
    # between the rows, each unit holds one CMREF and one CMC finger.
    set nf 20
    foreach row {1 2} y [list $yS1 $yS2] {
        set s [expr {$row == 1 ? 1 : -1}]
        place_device xmns$row nfet 0 $y w 2 l 4 nf $nf topc [expr {$row == 1}] botc [expr {$row == 2}]
        set yg [expr {$y + $s * 1.275}]
        foreach c {0 20} f {0 19} {
            set xc [column_x 0 $nf 4 $c]
            set xf [finger_x 0 $nf 4 $f]
            set ya [expr {$y + $s * 0.9}]
            set yb [expr {$yg + $s * 0.115}]
            rect m1 [expr {min($xc - 0.115, $xf - 0.2)}] [expr {min($ya, $yb)}] \
                [expr {max($xc + 0.115, $xf + 0.2)}] [expr {max($ya, $yb)}]
        }
        for {set u 0} {$u < 9} {incr u} {
            set x [column_x 0 $nf 4 [expr {2 * $u + 2}]]
            set foldn [expr {($u + $row) % 2}]
            set yv [expr {$foldn == ($row == 1) ? $y + 0.25 : $y - 0.75}]
            via1_box [expr {$x - 0.13}] $yv [expr {$x + 0.13}] [expr {$yv + 0.5}]
            if {$u < 4 || ($u == 4 && $row == 1)} {set first CMREF} else {set first CMC}
            foreach f [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
                set xf [finger_x 0 $nf 4 $f]
                if {($f % 2 == 1) == ($first eq "CMC")} {
                    set yv [expr {$row == 1 ? $y + 1.2 : $y - 1.46}]
                    via1_box [expr {$xf - 0.8}] $yv [expr {$xf + 0.8}] [expr {$yv + 0.26}] 0
                } else {
                    set ya [expr {$yg - $s * 0.115}]
                    set yb [expr {$y + $s * 2.6}]
                    rect m1 [expr {$xf - 0.3}] [expr {min($ya, $yb)}] [expr {$xf + 0.3}] [expr {max($ya, $yb)}]
                    set yv [expr {$row == 1 ? $y + 2.2 : $y - 2.5}]
                    via1_box [expr {$xf - 0.15}] $yv [expr {$xf + 0.15}] [expr {$yv + 0.3}]
                }
            }
        }
    }
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2 || $c == 0 || $c == $nf} {
            set x [column_x 0 $nf 4 $c]
            rect m1 [expr {$x - 0.115}] [expr {$yS2 + 0.9}] [expr {$x + 0.115}] [expr {$yS1 - 0.9}]
        }
    }
    set x0 [column_x 0 $nf 4 0]
    rect m1 [expr {$x0 - 0.115}] [expr {$yS1 - 2.4}] [expr {-$x0 + 0.115}] [expr {$yS1 - 1.2}]

    # Fold buses: foldp leaves left, foldn right; gate tracks reach the links
    set xcn 46.935
    set xa1 [expr {[column_x 0 $nf 4 2] - 0.3}]
    set xb1 [expr {[column_x 0 $nf 4 16] + 0.3}]
    set xa2 [expr {[column_x 0 $nf 4 4] - 0.3}]
    set xb2 [expr {[column_x 0 $nf 4 18] + 0.3}]
    rect m2 $xa1 [expr {$yS1 + 0.15}] [expr {$xcn + 2.59}] [expr {$yS1 + 0.85}]
    rect m2 [expr {-$xcn - 2.59}] [expr {$yS1 - 0.85}] $xb1 [expr {$yS1 - 0.15}]
    rect m2 $xa2 [expr {$yS2 - 0.85}] [expr {$xfold + $hfold}] [expr {$yS2 - 0.15}]
    rect m2 [expr {-$xfold - $hfold}] [expr {$yS2 + 0.15}] $xb2 [expr {$yS2 + 0.85}]
    set xlink 43.75
    rect m2 [expr {-$xlink - 0.25}] [expr {$yS1 + 1.15}] 41.0 [expr {$yS1 + 1.7}]
    rect m2 -41.0 [expr {$yS1 + 2.1}] [expr {$xlink + 0.25}] [expr {$yS1 + 2.6}]
    rect m2 [expr {-$xlink - 0.25}] [expr {$yS2 - 1.7}] 41.0 [expr {$yS2 - 1.15}]
    rect m2 -41.0 [expr {$yS2 - 2.6}] [expr {$xlink + 0.25}] [expr {$yS2 - 2.1}]
    foreach side {-1 1} {
        set x [expr {$side * $xlink}]
        rect m1 [expr {$x - 0.25}] [expr {$yS2 - 2.6}] [expr {$x + 0.25}] [expr {$yS1 + 2.6}]
    }
    foreach y [list [expr {$yS1 + 1.25}] [expr {$yS2 - 1.6}] [expr {$yS2 - 0.75}]] {
        via1_box [expr {-$xlink - 0.15}] $y [expr {-$xlink + 0.15}] [expr {$y + 0.35}]
    }
    foreach y [list [expr {$yS1 + 2.15}] [expr {$yS2 - 2.55}] [expr {$yS2 + 0.25}]] {
        via1_box [expr {$xlink - 0.15}] $y [expr {$xlink + 0.15}] [expr {$y + 0.35}]
    }
    rect m2 [expr {-$xcmc - 0.25}] [expr {$yS2 - 0.85}] [expr {-$xlink + 0.25}] [expr {$yS2 - 0.15}]
    via1_box [expr {-$xcmc - 0.15}] [expr {$yS2 - 0.75}] [expr {-$xcmc + 0.15}] [expr {$yS2 - 0.25}]
    rect m2 [expr {$xlink - 0.25}] [expr {$yS2 + 0.15}] [expr {$xcmc + 0.25}] [expr {$yS2 + 0.85}]
    via1_box [expr {$xcmc - 0.15}] [expr {$yS2 + 0.25}] [expr {$xcmc + 0.15}] [expr {$yS2 + 0.75}]

    # VSS strip between the sink rows reaches the ring on metal2
    foreach side {-1 1} {
        set xs [expr {$side * 42.4}]
        via1_box [expr {$xs - 0.4}] [expr {$yS1 - 2.3}] [expr {$xs + 0.4}] [expr {$yS1 - 1.3}]
        rect m2 [expr {min($xs, $side * 50.8)}] [expr {$yS1 - 2.4}] [expr {max($xs, $side * 50.8)}] [expr {$yS1 - 1.2}]
        set xr [expr {$side * 50.3}]
        via1_box [expr {$xr - 0.4}] [expr {$yS1 - 2.3}] [expr {$xr + 0.4}] [expr {$yS1 - 1.3}]
    }

    # NMOS CASCODES
    # Drain (output) on the middle column, sources on the fold buses
    foreach side {-1 1} name {xmnc2 xmnc1} {
        set xc [expr {$side * $xcn}]
        place_device $name nfet $xc [expr {$yN - 5.275}] w 10 l 2 nf 2 topc 1 botc 0
        foreach k {0 2} {
            set x [column_x $xc 2 2 $k]
            set y1 [expr {$yS1 + $side * 0.5 - 0.25}]
            set y2 [expr {$yS2 - $side * 0.5 - 0.25}]
            via1_box [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 0.5}]
            via1_box [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] [expr {$y2 + 0.5}]
        }
        foreach f {0 1} {
            set x [finger_x $xc 2 2 $f]
            via1_box [expr {$x - 0.5}] [expr {$yN - 0.1}] [expr {$x + 0.5}] [expr {$yN + 0.16}] 0
        }
        set y1 [expr {$yS1 - $side * 0.5 - 0.25}]
        via1_box [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] [expr {$y1 + 0.5}]
        rect m2 [expr {min($xc, $side * $xout)}] [expr {$y1 - 0.1}] [expr {max($xc, $side * $xout)}] [expr {$y1 + 0.6}]
        via1_box [expr {$side * $xout - 0.4}] $y1 [expr {$side * $xout + 0.4}] [expr {$y1 + 0.5}]
    }

    # SIDE CHANNELS
    foreach side {-1 1} {
        set x [expr {$side * $xfold}]
        set ya [expr {$side < 0 ? $yS2 + 0.15 : $yS2 - 0.85}]
        set yb [expr {$side < 0 ? $yP + 4.1 : $yP - 2.2}]
        rect m1 [expr {$x - $hfold}] $ya [expr {$x + $hfold}] $yb
        via1_box [expr {$x - 0.4}] [expr {$ya + 0.1}] [expr {$x + 0.4}] [expr {$ya + 0.6}]
        via1_box [expr {$x - 0.4}] [expr {$yb - 1.8}] [expr {$x + 0.4}] [expr {$yb - 0.1}]
        set x [expr {$side * $xout}]
        rect m1 [expr {$x - $hout}] [expr {$yS1 - 0.85}] [expr {$x + $hout}] [expr {$ytop - 1.5}]
        rect m1 [expr {$side * $xcmc - 0.25}] [expr {$yS2 - 0.85}] [expr {$side * $xcmc + 0.25}] [expr {$ytop - 1.5}]
    }
    rect m1 [expr {-$xib - 0.25}] [expr {$ypad - 0.3}] [expr {-$xib + 0.25}] [expr {$ytop - 1.5}]
    foreach net {OUTP IB CMC CMREF OUTN} x [list -$xout -$xib -$xcmc $xcmc $xout] {
        ota_top_pin $net $x 0.25 $ytop
    }

    # SUPPLY PINS
    # A VSS line beside each output line screens it from the bias lines.
    foreach side {-1 1} {
        set xr [expr {$side * 48.3}]
        set y [expr {$yT + 2.0}]
        via1_box [expr {$xr - 0.4}] [expr {$y - 0.4}] [expr {$xr + 0.4}] [expr {$y + 0.4}]
        rect m2 [expr {min($xr, $side * $xe)}] [expr {$y - 0.5}] [expr {max($xr, $side * $xe)}] [expr {$y + 0.5}]
        set xp [expr {$side * ($xe - 0.5)}]
        via2_box [expr {$xp - 0.3}] [expr {$y - 0.4}] [expr {$xp + 0.3}] [expr {$y + 0.4}]
        ota_pin VDD [expr {$xp - 0.5}] [expr {$y - 0.6}] [expr {$xp + 0.5}] [expr {$y + 0.6}]
        set xr [expr {$side * 50.3}]
        set y [expr {$yN + 2.3}]
        via1_box [expr {$xr - 0.4}] [expr {$y - 0.4}] [expr {$xr + 0.4}] [expr {$y + 0.4}]
        set xs [expr {$side * ($xout - 1.1)}]
        rect m1 [expr {$xs - 0.2}] [expr {$y - 0.5}] [expr {$xs + 0.2}] [expr {$ytop - 1.5}]
        via1_box [expr {$xs - 0.15}] [expr {$y - 0.4}] [expr {$xs + 0.15}] [expr {$y + 0.4}]
        rect m2 [expr {min($xr, $side * $xe)}] [expr {$y - 0.5}] [expr {max($xr, $side * $xe)}] [expr {$y + 0.5}]
        via2_box [expr {$xp - 0.3}] [expr {$y - 0.4}] [expr {$xp + 0.3}] [expr {$y + 0.4}]
        ota_pin VSS [expr {$xp - 0.5}] [expr {$y - 0.6}] [expr {$xp + 0.5}] [expr {$y + 0.6}]
    }
    select clear
}

# CAPACITOR ARRAY

# Role, side and bottom-plate net of the active unit in column c (-4..-1, 1..4) and row r (1..7).
proc caps_role {c r} {
    set left [expr {$c < 0}]
    if {$r == 1} {
        set side [expr {$left ? "P" : "N"}]
        return [list CR $side [expr {$left ? "crop" : "cron"}]]
    }
    set pleft [expr {$r in {3 4 7}}]
    set side [expr {$left == $pleft ? "P" : "N"}]
    set inner [expr {abs($c) == 1}]
    if {$inner && $r == 3} {return [list DUMMY - VSS]}
    if {$inner && $r in {4 5}} {return [list CF $side [expr {$side eq "P" ? "OUTP" : "OUTN"}]]}
    if {$inner && $r == 6} {return [list CC $side [expr {$side eq "P" ? "OUTP" : "OUTN"}]]}
    return [list CS $side [expr {$side eq "P" ? "INP" : "INN"}]]
}

proc draw_caps {} {
    load alfos_cds_caps
    edit

    # FLOORPLAN
    # Columns -5 and 5, and rows 0 and 8, are the dummy ring. Row 1 holds the refresh
    # capacitors, so their nets reach the switch row without passing a virtual-ground plate.
    set pitch 12.25
    set columns {-5 -4 -3 -2 -1 1 2 3 4 5}
    set rows {0 1 2 3 4 5 6 7 8}
    foreach c $columns {
        set xc($c) [expr {($c > 0 ? 1 : -1) * (abs($c) - 0.5) * $pitch}]
    }
    # Rows alternate a tab channel and a top-plate channel (4.0 um between capm). The bottom
    # ring's bottom plate is kept 1.2 um above the INP line of the band (capm.2b_a, capm.11).
    set y 12.45
    foreach r $rows {
        set yc($r) $y
        set tab($r) [expr {$r % 2 ? "S" : "N"}]
        set y [expr {$y + ($r % 2 ? 13.85 : 13.67)}]
    }
    foreach r {1 3 5 7} {
        set channel($r) [expr {($yc($r) + $yc([expr {$r + 1}])) / 2.0}]
    }
    set toptab [expr {$yc(8) + 6.585}]

    # UNITS
    foreach kind {CS CF CR} {set count($kind,P) 0; set count($kind,N) 0}
    set dummies 0
    foreach r $rows {
        foreach c $columns {
            if {$r == 0 || $r == 8 || abs($c) == 5} {
                lassign {DUMMY - VSS} kind side net($c,$r)
            } else {
                lassign [caps_role $c $r] kind side net($c,$r)
            }
            switch $kind {
                DUMMY {set name XD[incr dummies]}
                CC {set name XCC$side}
                default {set name X$kind$side[incr count($kind,$side)]}
            }
            set role($c,$r) $kind
            mim_unit $name $xc($c) $yc($r) $tab($r)
        }
    }

    # TAB POSITIONS
    # Vias to the bottom plate sit in the tab, between the plate and the via3 row.
    foreach r $rows {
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
    foreach r $rows {
        foreach c $columns {
            if {$net($c,$r) ne "VSS"} continue
            if {$tab($r) eq "S"} {
                rect metal4 [expr {$xc($c) - 1}] [expr {$yc($r) - 6.4}] [expr {$xc($c) + 1}] [expr {$yc($r) - 4.6}]
            } else {
                rect metal4 [expr {$xc($c) - 1}] [expr {$yc($r) + 4.6}] [expr {$xc($c) + 1}] [expr {$yc($r) + 6.4}]
            }
        }
    }

    # BOTTOM-PLATE BRIDGES
    # Neighbours in a row on the same net are joined through their tabs on metal3.
    foreach r $rows {
        for {set i 0} {$i < 9} {incr i} {
            set a [lindex $columns $i]
            set b [lindex $columns [expr {$i + 1}]]
            if {$net($a,$r) ne $net($b,$r)} continue
            rect metal3 [expr {$xc($a) + 5.1}] $tabfrom($r) [expr {$xc($b) - 5.1}] $tabto($r)
        }
    }

    # SHIELDS
    # A VSS strip on metal3 runs under every top-plate bus, 1.34 um clear of the capm on both sides.
    foreach r {1 3 5 7} {
        rect metal3 -61.0 [expr {$channel($r) - 0.66}] 61.0 [expr {$channel($r) + 0.66}]
        foreach x {-55.125 55.125} {via via2 $x $channel($r)}
    }

    # VSS SPINES
    # One metal2 spine under each dummy column picks up every dummy tab and shield.
    foreach c {-5 5} {
        set x $xc($c)
        rect metal2 [expr {$x - 0.25}] 0.4 [expr {$x + 0.25}] [expr {$tabvia(8) + 0.25}]
        foreach r $rows {via via2 $x $tabvia($r)}
    }

    # INNER DUMMIES
    # The two dummies beside the Cf pair reach the shield above them off the centre line,
    # clear of the cmc wire and of the bus ends.
    foreach s {-1 1} {
        set x [expr {$s * 3.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$yc(3) + 4.5}] [expr {$x + 0.3}] [expr {$channel(3) + 0.22}]
        via via3 $x $channel(3)
    }

    # TOP-PLATE STUBS
    # Rows 3-4 and 5-6 share a channel. The Cc and Cr units are wired apart.
    foreach r {2 3 4 5 6 7} {
        set chan [expr {$tab($r) eq "N" ? $r - 1 : $r}]
        foreach c {-4 -3 -2 -1 1 2 3 4} {
            if {$role($c,$r) ni {CS CF}} continue
            if {$tab($r) eq "N"} {
                rect metal4 [expr {$xc($c) - 0.3}] [expr {$channel($chan) - 0.3}] [expr {$xc($c) + 0.3}] [expr {$yc($r) - 4.5}]
            } else {
                rect metal4 [expr {$xc($c) - 0.3}] [expr {$yc($r) + 4.5}] [expr {$xc($c) + 0.3}] [expr {$channel($chan) + 0.3}]
            }
        }
    }

    # BUSES AND EDGE TRUNKS
    # The bus of each half channel ends at the stub of column -1 or 1. On each side the inner
    # trunk takes the channels 1|2 and 5|6, and the outer trunk the channels 3|4 and 7|8,
    # which pass under the inner trunk on a short metal3 jumper.
    set lower [expr {$toptab + 1.2}]
    set upper [expr {$toptab + 2.3}]
    foreach s {-1 1} {
        set inner [lsort -real [list [expr {$s * 62.22}] [expr {$s * 62.72}]]]
        set outer [lsort -real [list [expr {$s * 63.42}] [expr {$s * 63.92}]]]
        rect metal4 [lindex $inner 0] [expr {$channel(1) - 0.3}] [lindex $inner 1] [expr {$lower + 0.6}]
        rect metal4 [lindex $outer 0] 0 [lindex $outer 1] [expr {$upper + 0.6}]
        foreach r {1 5} {
            set span [lsort -real [list [expr {$s * 62.72}] [expr {$s * 5.825}]]]
            rect metal4 [lindex $span 0] [expr {$channel($r) - 0.3}] [lindex $span 1] [expr {$channel($r) + 0.3}]
        }
        foreach r {3 7} {
            set span [lsort -real [list [expr {$s * 61.9}] [expr {$s * 5.825}]]]
            rect metal4 [lindex $span 0] [expr {$channel($r) - 0.3}] [lindex $span 1] [expr {$channel($r) + 0.3}]
            via via3 [expr {$s * 61.68}] $channel($r)
            set jump [lsort -real [list [expr {$s * 61.46}] [expr {$s * 63.48}]]]
            rect metal3 [lindex $jump 0] [expr {$channel($r) - 0.2}] [lindex $jump 1] [expr {$channel($r) + 0.2}]
            via via3 [expr {$s * 63.26}] $channel($r)
        }
    }

    # TOP CROSSOVER
    # The left halves of vgn and vgp meet the right halves above the ring. vgp stays on
    # metal4 and vgn drops to metal3 under it.
    set jumper [expr {$toptab + 0.5}]
    rect metal4 -62.72 $lower -0.3 [expr {$lower + 0.6}]
    rect metal4 -0.9 $lower -0.3 [expr {$upper + 0.6}]
    rect metal4 -0.9 $upper 63.92 [expr {$upper + 0.6}]
    rect metal4 -63.92 $upper -1.7 [expr {$upper + 0.6}]
    rect metal4 1.7 $lower 62.72 [expr {$lower + 0.6}]
    rect metal3 -2.1 $jumper -1.7 [expr {$upper + 0.5}]
    rect metal3 -2.1 $jumper 2.1 [expr {$jumper + 0.4}]
    rect metal3 1.7 $jumper 2.1 [expr {$lower + 0.5}]
    via via3 -1.9 [expr {$upper + 0.3}]
    via via3 1.9 [expr {$lower + 0.3}]

    # CENTRE COLUMN
    # cmc comes down the middle from the Cc pair in row 6.
    rect metal4 -1.5 [expr {$yc(6) - 0.3}] 1.5 [expr {$yc(6) + 0.3}]
    rect metal4 -0.15 0 0.15 [expr {$yc(6) + 0.3}]

    # REFRESH TOP PLATES
    # The four plates of each side are bridged on metal4 across the column gaps. crcp and
    # crcn drop through the gap beside column -1 or 1 and jog out to their pins under the ring.
    foreach s {-1 1} {
        foreach c {1 2 3} {
            set a [expr {$s * $c}]
            set b [expr {$s * ($c + 1)}]
            set span [lsort -real [list [expr {$xc($a) + $s * 4.5}] [expr {$xc($b) - $s * 4.5}]]]
            rect metal4 [lindex $span 0] [expr {$yc(1) - 0.5}] [lindex $span 1] [expr {$yc(1) + 0.5}]
        }
        set x [expr {$s * $pitch}]
        set pin [lsort -real [list [expr {$s * 13.3}] [expr {$s * 12.9}]]]
        set jog [lsort -real [list [expr {$s * 13.3}] [expr {$x - $s * 0.3}]]]
        rect metal4 [expr {$x - 0.3}] 1.6 [expr {$x + 0.3}] $yc(1)
        rect metal4 [lindex $jog 0] 1.6 [lindex $jog 1] 2.0
        rect metal4 [lindex $pin 0] 0 [lindex $pin 1] 2.0
    }

    # BOTTOM-PLATE TRUNKS
    # Metal2 under the plates, one via2 in the tab of each row served: net, x, rows, and either
    # a pin or the metal3 line in the band under the ring that joins the two halves of the net.
    set line(INP) 5.5; set line(INN) 4.4; set line(OUTP) 3.3; set line(OUTN) 2.2
    set trunks {
        INP  -30.625 {3 4 7} pin
        INN  -18.375 {2 5 6} INN
        INN   30.625 {3 4 7} pin
        INP   18.375 {2 5 6} INP
        OUTP  -4.54  {4}     pin
        OUTN  -6.6   {5 6}   OUTN
        OUTN   4.54  {4}     pin
        OUTP   6.6   {5 6}   OUTP
        crop  -8.82  {1}     pin
        cron   8.82  {1}     pin
    }
    foreach {netname x served end} $trunks {
        set from [expr {$end eq "pin" ? 0.4 : $line($end)}]
        set to [expr {[tcl::mathfunc::max {*}[lmap r $served {set tabvia($r)}]] + 0.25}]
        rect metal2 [expr {$x - 0.25}] $from [expr {$x + 0.25}] $to
        foreach r $served {via via2 $x $tabvia($r)}
        if {$end eq "pin"} {
            rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.3
            via via2 $x 0.7
        } else {
            via via2 $x [expr {$line($end) + 0.3}]
        }
        lappend ends($netname) $x
    }
    foreach netname {INP INN OUTP OUTN} {
        set span [lsort -real $ends($netname)]
        rect metal3 [expr {[lindex $span 0] - 0.3}] $line($netname) [expr {[lindex $span 1] + 0.3}] [expr {$line($netname) + 0.6}]
        foreach x $span {via via2 $x [expr {$line($netname) + 0.3}]}
    }
    foreach x {-55.125 55.125} {
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.3
        via via2 $x 0.7
    }
    select clear
}

# SWITCH ROW

# Net of the mirrored (N-side) half.
proc switches_mirror {net} {
    set pairs {vgn vgp OUTP OUTN crop cron crcp crcn}
    set i [lsearch $pairs $net]
    if {$i < 0} {return $net}
    return [lindex $pairs [expr {$i ^ 1}]]
}

proc draw_switches {} {
    load alfos_cds_switches
    edit

    # TRACKS
    # Metal2, 0.4 um high. Clocks and supplies under the devices, signals above.
    set edge 63.92
    set top 21.8
    set row 8.8
    set lower {VSS 1.8 VDD 2.6 pa 3.4 pab 4.2 p1 5.0 p1b 5.8 p2 6.6 p2b 7.4}
    set upper {cmref 15.6 OUTP 16.4 crop 17.2 VCM1 18.0 crcp 18.8 cmc 19.6}
    foreach {net y} [concat $lower $upper] {
        set track($net) $y
        set track([switches_mirror $net]) $y
    }

    # DEVICES
    # Left half, P side: name, centre, type, width, gate, west diffusion, east diffusion.
    # The autozero pair sits under the array's vgn pin.
    set devices {
        XMAZNP -61.3  nfet 1 pa   vgn   OUTP
        XMAZPP -56.5  pfet 4 pab  vgn   OUTP
        XMR1PP -24.08 pfet 1 p1b  VCM1  crop
        XMR2PP -21.0  pfet 1 p2b  crop  OUTP
        XMR3P  -15.24 nfet 1 p1   cmref crcp
        XMR1NP -10.96 nfet 1 p1   VCM1  crop
        XMR2NP -6.68  nfet 1 p2   crop  OUTP
        XMR4P  -2.4   nfet 1 p2   crcp  cmc
    }
    # The 4 um autozero PMOS gets metal1 on the middle quarter of its source and drain only,
    # because full strips would add 0.16 fF from vgn to OUTP.
    foreach {name x type width gate west east} $devices {
        set cover [expr {$width > 1 ? 25 : 100}]
        set bulk [expr {$type eq "nfet" ? "VSS" : "VDD"}]
        set middle [expr {$row + ($type eq "nfet" ? 0.965 : 1.015) + $width / 2.0}]
        set mirror [list [string range $name 0 end-1]N [expr {-$x}] $gate \
            [switches_mirror $east] [switches_mirror $west]]
        foreach {instance centre gatenet westnet eastnet} [concat [list $name $x $gate $west $east] $mirror] {
            set left [expr {$centre - 1.065}]
            box [format %.3fum $left] [format %.3fum $row] [format %.3fum $left] [format %.3fum $row]
            magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $instance w $width l 0.5 nf 1 \
                topc 0 botc 1 viagl 100 viagr 100 viasrc $cover viadrn $cover
            lappend leads($bulk) [expr {$centre - 1.065}] [expr {$row + 0.3}] [expr {$centre + 1.065}] [expr {$row + 0.3}]
            lappend leads($gatenet) $centre [expr {$row + 0.7}]
            lappend ups($westnet) [expr {$centre - 0.395}] $middle
            lappend ups($eastnet) [expr {$centre + 0.395}] $middle
        }
    }

    # GATE AND GUARD-RING LEADS
    # Metal1 down to the clock or supply track, one via1 at the track. Both sides of every ring
    # are taken down.
    foreach net [array names leads] {
        foreach {x y} $leads($net) {
            rect metal1 [expr {$x - 0.15}] [expr {$track($net) + 0.2}] [expr {$x + 0.15}] $y
            via via1 $x [expr {$track($net) + 0.2}]
        }
    }

    # DIFFUSION LEADS
    # Metal1 up to the signal track. vgn and vgp instead stack straight up to their metal4 strap.
    set strap 11.9
    foreach net [array names ups] {
        foreach {x y} $ups($net) {
            if {$net in {vgn vgp}} {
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

    # PINS ON THE SIGNAL TRACKS
    # Left-half x of each vertical metal3 pin: top stubs go up to the array, bottom ones down to the OTA.
    set toppins {crop -8.82 crcp -13.1}
    set bottompins {cmref -17.38}
    set throughpins {OUTP -4.54}
    foreach s {-1 1} {
        foreach {net x} [concat $toppins $bottompins $throughpins] {
            if {$s > 0} {set net [switches_mirror $net]; set x [expr {-$x}]}
            set y [expr {$track($net) + 0.2}]
            lappend spans($net) $x
            via via2 $x $y
            if {$net in {crop cron crcp crcn}} {
                rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $top
            } elseif {$net eq "cmref"} {
                rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y
            } else {
                rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top
            }
        }
    }

    # SIGNAL TRACKS
    foreach {net y} $upper {
        foreach name [lsort -unique [list $net [switches_mirror $net]]] {
            if {![info exists spans($name)]} continue
            set xs [lsort -real $spans($name)]
            set from [expr {[lindex $xs 0] - 0.22}]
            set to [expr {[lindex $xs end] + 0.22}]
            if {$name eq "VCM1"} {lassign [list -$edge $edge] from to}
            rect metal2 $from $y $to [expr {$y + 0.4}]
        }
    }
    foreach {net y} $lower {
        rect metal2 -$edge $y $edge [expr {$y + 0.4}]
    }

    # CMC DOWN THE AXIS
    # cmc leaves on metal4 over a VSS strip on metal3, so no clock track couples into it.
    set y [expr {$track(cmc) + 0.2}]
    via via2 0 $y
    via via3 0 $y
    rect metal3 -0.3 $y 0.3 $top
    rect metal4 -0.25 0 0.25 [expr {$y + 0.22}]
    rect metal3 -0.3 0 0.3 1.3
    via via3 0 0.65
    rect metal3 -0.6 1.7 0.6 [expr {$y - 0.55}]
    via via2 0 [expr {$track(VSS) + 0.2}]

    # VIRTUAL GROUNDS
    # Trunk and strap on metal4 above a VSS strip on metal3, which shields them from every
    # track and lead below. The strip opens only round the source stacks.
    foreach s {-1 1} {
        set net [expr {$s < 0 ? "vgn" : "vgp"}]
        set xs [lsort -real [concat $strapends($net) [expr {$s * 63.67}]]]
        rect metal4 [expr {$s * 63.92}] 0 [expr {$s * 63.42}] $top
        rect metal4 [expr {[lindex $xs 0] - 0.22}] [expr {$strap - 0.3}] [expr {[lindex $xs end] + 0.22}] [expr {$strap + 0.3}]
        foreach y [list 0.65 [expr {$top - 0.65}]] {
            rect metal3 [expr {$s * 63.92}] [expr {$y - 0.65}] [expr {$s * 63.42}] [expr {$y + 0.65}]
            via via3 [expr {$s * 63.67}] $y
        }
        rect metal3 [expr {$s * 63.92}] 1.7 [expr {$s * 63.22}] [expr {$top - 1.7}]
        set ends [lsort -real $strapends($net)]
        set far [lindex $ends [expr {$s < 0 ? "end" : 0}]]
        set near [lindex $ends [expr {$s < 0 ? 0 : "end"}]]
        set stop [expr {$far + $s * 0.6}]
        rect metal3 [expr {$s * 63.92}] [expr {$strap - 1.1}] $stop [expr {$strap - 0.55}]
        rect metal3 [expr {$s * 63.92}] [expr {$strap - 0.55}] [expr {$near + $s * 0.55}] [expr {$strap + 0.6}]
        rect metal3 [expr {$near - $s * 0.55}] [expr {$strap - 0.55}] $stop [expr {$strap + 0.6}]
        via via2 [expr {$s * 63.57}] [expr {$track(VSS) + 0.2}]
    }
    select clear
}

# TOP CELL

draw_ota
draw_caps
draw_switches
load alfos_cds

# FLOORPLAN
# OTA at the bottom, the switch row above a routing channel, the capacitor array
# on top. Every part is mirrored about x = 0.
set ySwitch 82.5
set yCaps 110.3
box 0 0 0 0
getcell alfos_ota_fc child 0 0 parent 0 0
getcell alfos_cds_switches child 0 0 parent 0 [um $ySwitch]
getcell alfos_cds_caps child 0 0 parent 0 [um $yCaps]

# CHANNEL TRACKS
# The virtual grounds cross from the outer edge of the switch row to the centre of
# the OTA, the outputs the other way, so each pair crosses once, on metal4 over metal3.
set tCmref 71.0
set tIb 73.0
set tCmc 75.0
set tGround 77.5
set tOut 80.0
set yPin 68.8                ;# OTA pin stubs
set ySw [expr {$ySwitch + 0.5}]
foreach side {-1 1} {
    # virtual ground: switch row edge to the pair's gate
    dogleg via3 metal4 [expr {$side * 63.67}] $ySw $tGround [expr {$side * 3.87}] $yPin

    # output: switch row centre to the OTA's outer column
    dogleg via2 metal2 [expr {$side * 4.54}] $ySw $tOut [expr {$side * 58.0}] $yPin
}

# CMFB reference from both switch halves, and the hold node
dogleg via2 metal2 -17.38 $ySw $tCmref 54.0 $yPin
vwire metal3 17.38 $ySw $tCmref
via via2 17.38 $tCmref
dogleg via2 metal2 0 $ySw $tCmc -54.0 $yPin

vwire metal3 -56.0 $yPin $tIb
via via2 -56.0 $tIb
hwire metal2 $tIb -56.0 -67.9
port_label IB metal2 -68.5 [expr {$tIb - 0.3}] -67.5 [expr {$tIb + 0.3}]

# CAPACITOR ARRAY TO SWITCH ROW
# Top-plate nets change from metal4 to metal3 at the switch row's pins. The
# virtual grounds already come up to the switch row's edge on metal4.
set yTop [expr {$ySwitch + 21.3}]
set yBottom [expr {$yCaps + 0.5}]
foreach x {-63.67 -13.1 0 13.1 63.67} {
    vwire metal4 $x $yTop $yBottom
}
foreach x {-13.1 0 13.1} {
    via via3 $x $yTop
}
foreach x {-8.82 -4.54 4.54 8.82} {
    vwire metal3 $x $yTop $yBottom
}

# Plate inputs leave at the sides, between the array and the switch row.
set yInput [expr {$ySwitch + 24.0}]
set yShield [expr {$ySwitch + 26.0}]
foreach side {-1 1} net {INP INN} {
    set x [expr {$side * 30.625}]
    vwire metal3 $x $yBottom $yInput
    via via2 $x $yInput
    hwire metal2 $yInput $x [expr {$side * 67.9}]
    port_label $net metal2 [expr {$side * 68.5}] [expr {$yInput - 0.3}] [expr {$side * 67.5}] [expr {$yInput + 0.3}]
}

# SUPPLIES
# A VSS and a VDD strap on metal3 down each side feed the OTA, the switch row and the
# array's dummies and shields.
foreach side {-1 1} {
    set vss [expr {$side * 67.1}]
    set vdd [expr {$side * 65.5}]
    rect metal3 [expr {$vss - 0.5}] 13.4 [expr {$vss + 0.5}] [expr {$yShield + 0.5}]
    rect metal3 [expr {$vdd - 0.5}] 44.0 [expr {$vdd + 0.5}] [expr {$ySwitch + 3.0}]
    rect metal3 [expr {min($vss, $side * 58.0)}] 13.4 [expr {max($vss, $side * 58.0)}] 14.6
    rect metal3 [expr {min($vdd, $side * 58.0)}] 44.0 [expr {max($vdd, $side * 58.0)}] 45.2
    rect metal2 [expr {min($vss, $side * 62.92)}] [expr {$ySwitch + 1.8}] [expr {max($vss, $side * 62.92)}] [expr {$ySwitch + 2.2}]
    via via2 $vss [expr {$ySwitch + 2.0}]
    rect metal2 [expr {min($vdd, $side * 62.92)}] [expr {$ySwitch + 2.6}] [expr {max($vdd, $side * 62.92)}] [expr {$ySwitch + 3.0}]
    via via2 $vdd [expr {$ySwitch + 2.8}]
    set x [expr {$side * 55.125}]
    vwire metal3 $x $yBottom $yShield
    rect metal3 [expr {min($vss, $x)}] [expr {$yShield - 0.5}] [expr {max($vss, $x)}] [expr {$yShield + 0.5}]
}
port_label VSS metal3 -67.6 13.4 -66.6 14.4
port_label VDD metal3 -66.0 44.2 -65.0 45.2

# CLOCKS AND VCM1
foreach net {pa pab p1 p1b p2 p2b VCM1} y {3.4 4.2 5.0 5.8 6.6 7.4 18.0} {
    set y [expr {$ySwitch + $y}]
    rect metal2 -68.5 $y -63.92 [expr {$y + 0.4}]
    port_label $net metal2 -68.5 $y -67.9 [expr {$y + 0.4}]
}

# OUTPUT PORTS
port_label OUTP metal2 -40.3 [expr {$tOut - 0.3}] -39.7 [expr {$tOut + 0.3}]
port_label OUTN metal2 39.7 [expr {$tOut - 0.3}] 40.3 [expr {$tOut + 0.3}]

# PROBED NETS
# The nets that the chain benches and the model read, labelled on their channel tracks so that
# any extraction of the top cell names them.
port_label vgn metal4 -30.5 [expr {$tGround - 0.3}] -29.5 [expr {$tGround + 0.3}]
port_label vgp metal4 29.5 [expr {$tGround - 0.3}] 30.5 [expr {$tGround + 0.3}]
port_label cmc metal2 -30.5 [expr {$tCmc - 0.3}] -29.5 [expr {$tCmc + 0.3}]
port_label cmref metal2 29.5 [expr {$tCmref - 0.3}] 30.5 [expr {$tCmref + 0.3}]

gds write build/layout/alfos_cds.gds
quit -noprompt
