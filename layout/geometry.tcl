proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Square via centred on (x, y) with its two metals
proc via {via x y} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
    foreach layer $layers {
        rect $layer [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    }
    rect $via [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Wires of width 0.6 between two centre points
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}

# Vertical on metal3 from (x1, y1) to a track, along the track, and down to (x2, y2)
proc dogleg {cut layer x1 y1 track x2 y2} {
    vwire metal3 $x1 $y1 $track
    via $cut $x1 $track
    hwire $layer $track $x1 $x2
    via $cut $x2 $track
    vwire metal3 $x2 $track $y2
}

proc port_label {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.4um 0 0 0 c $layer
    port make
}

# Metal is painted before the cut so that the cut keeps its contact type.
proc via1_box {x1 y1 x2 y2 {grow 0.05}} {
    rect m1 [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2_box {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}

# Kit device without its own guard ring, diffusion centred on (x, y).
# The generator centres the device with its gate contacts on the origin, so a
# device contacted on one side only is shifted back by half the contact reach.
proc place_device {name model x y args} {
    set shift [expr {$model eq "pfet" ? 0.18 : 0.155}]
    set side [expr {[dict get $args topc] - [dict get $args botc]}]
    set y [expr {$y + $side * $shift}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_g5v0d10v5 guard 0 {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Diffusion column k and finger f of a device centred on xc
proc column_x {xc nf l k} {expr {$xc + ($k - $nf / 2.0) * ($l + 0.29)}}
proc finger_x {xc nf l f} {expr {$xc + ($f - ($nf - 1) / 2.0) * ($l + 0.29)}}

# Tap ring on centre lines x1..x2, y1..y2, with a 1 um metal1 ring over it
proc tap_ring {x1 y1 x2 y2 tap contact} {
    set sides [list \
        [list $x1 $y1 $x2 $y1 h] [list $x1 $y2 $x2 $y2 h] \
        [list $x1 $y1 $x1 $y2 v] [list $x2 $y1 $x2 $y2 v]]
    foreach side $sides {
        lassign $side a b c d dir
        foreach {layer half inset} [list $tap 0.25 -0.25 li 0.165 -0.165 m1 0.5 -0.5 \
                                        $contact 0.085 0.6 mcon 0.085 0.6] {
            if {$dir eq "h"} {
                rect $layer [expr {$a + $inset}] [expr {$b - $half}] [expr {$c - $inset}] [expr {$d + $half}]
            } else {
                rect $layer [expr {$a - $half}] [expr {$b + $inset}] [expr {$c + $half}] [expr {$d - $inset}]
            }
        }
    }
}


# One 9.85 um unit centred on (x, y), its bottom-plate tab turned north or south.
proc mim_unit {name x y tab} {
    if {$tab eq "S"} {
        set bottom [expr {$y - 6.585}]
        set angle 90
    } else {
        set bottom [expr {$y - 5.125}]
        set angle 270
    }
    set left [expr {$x - 5.125}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 9.85 l 9.85
    select cell $name
    rotate $angle
    select clear
}
