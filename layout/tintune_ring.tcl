# Tintune ring: five starved stages side by side, right of the bias devices, drawn by hand

# Heights of the rows and lines, bottom to top (um): the pd line, the small NMOS of the bias
# (low), vss, the starving NMOS (bottom), ictl, the NMOS switches (down), then Metal3 out to
# the right edge, the Metal2 links between stages, the Metal4 return from stage 5 to stage 1,
# the PMOS switches (up), xgate1 (gate), pbias, the starving PMOS (top), vdd, the small PMOS
# of the bias (high) and the pd_b line. The supplies keep pd and pd_b away from ictl and pbias.
array set ring {
    pd 0.5 low 1.1 vss 1.9 bottom 3.2 ictl 4.17 down 5.75 out 7.0 link 7.6 return 8.2
    up 9.85 gate 12.9 pbias 14.53 top 16.25 vdd 18.35 high 19.15 pd_b 20.0 height 20.5
    well 8.45 stage1 10.5 pitch 3.8
}

# A MOS centred on x and y (w is the total width); returns its columns and gate pad height
proc mos {type w l fingers gate x y} {
    set geometry [device_cell $type [expr {double($w) / $fingers}] $l [expr {$gate eq "up" ? "top" : "bottom"}] $fingers]
    set first [dict get $geometry drain]
    set pitch [expr {[dict get $geometry source] - $first}]
    set shift [expr {$x - $first - $fingers * $pitch / 2.0}]
    edit_cell $::ring_cell
    place [dict get $geometry cell] $shift [expr {$y - [dict get $geometry centre]}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$shift + $first + $k * $pitch}]
    }
    return [list $columns [expr {$y - [dict get $geometry centre] + [dict get $geometry gate]}]]
}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

proc path {layer points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {wire $layer $x1 $y1 $x2 $y2}
}

proc column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# A minimum device beside a stage's series devices. Its gate goes on Metal2 to the line at
# gate_to and its source to the rail at rail_to; the drain column is returned for the caller.
proc clamp {type w x y drain gate gate_to rail_to} {
    lassign [mos $type $w 0.13 1 $gate $x $y] columns pad
    set way [expr {$gate eq "up" ? 1 : -1}]
    set via [expr {$pad + $way * 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {min($pad, $via - $way * 0.15)}] [expr {$x + 0.13}] [expr {max($pad, $via + $way * 0.15)}]
    via 1 $x $via
    wire m2 $x $via $x $gate_to
    via 1 $x $gate_to horizontal
    lassign [expr {$drain eq "left" ? $columns : [lreverse $columns]}] drain_x source_x
    set jog [expr {$source_x + ($source_x > $drain_x ? 0.32 : -0.32)}]
    rect m1 [expr {min($source_x, $jog) - 0.15}] [expr {$y - 0.105}] [expr {max($source_x, $jog) + 0.15}] [expr {$y + 0.105}]
    via 1 $jog $y horizontal
    wire m2 $jog $y $jog $rail_to
    via 1 $jog $rail_to horizontal
    return $drain_x
}

# A minimum device in the row beyond a rail, drain on the left, gate on the line beyond it
# and, unless free is set, source on the rail
proc edge_device {type w x y gate_line rail {free 0}} {
    set gate [expr {$gate_line > $y ? "up" : "down"}]
    lassign [mos $type $w 0.13 1 $gate $x $y] columns pad
    rect m1 [expr {$x - 0.13}] [expr {min($pad, $gate_line)}] [expr {$x + 0.13}] [expr {max($pad, $gate_line)}]
    lassign $columns drain_x source_x
    if {!$free} {column $source_x $y $rail}
    set via [expr {$y + ($rail > $y ? 0.2 : -0.2)}]
    column $drain_x $y $via
    via 1 $drain_x $via
    return [list $drain_x $source_x $via]
}

# One stage at its own origin: the series devices, the clamp on its output and the holds on
# its inner nodes. Odd stages clamp low and even stages high, and stage 1 is the NOR on pd.
proc draw_stage {k cell} {
    global ring ring_cell
    set ring_cell $cell
    lassign {1.6 1.855 2.11 2.4} x g d node
    lassign [mos n 3 0.36 2 up $x $ring(bottom)] columns ;# xbottom
    foreach column_x [list [lindex $columns 0] [lindex $columns 2]] {column $column_x $ring(bottom) $ring(vss)}
    lassign [mos n 2 0.13 1 up $g $ring(down)] columns low ;# xdown
    foreach y {3.7 5.0} {via 1 $x $y}
    wire m2 $x 3.7 $x 5.0

    lassign [mos p 2 0.13 1 down $g $ring(up)] columns high ;# xup
    rect m1 [expr {$g - 0.13}] [expr {$low - 0.08}] [expr {$g + 0.13}] [expr {$high + 0.08}]
    lassign [mos p 6 0.36 2 down $x $ring(top)] columns ;# xtop
    foreach column_x [list [lindex $columns 0] [lindex $columns 2]] {column $column_x $ring(top) $ring(vdd)}
    foreach y {10.6 15.0} {via 1 $x $y}
    if {$k == 1} {
        # NOR: xgate1 between xtop1 and xup1, gate on pd from below
        lassign [mos p 2 0.13 1 down $g $ring(gate)] columns pad ;# xgate1
        foreach {x1 y} [list $x 13.6 $d 12.2] {via 1 $x1 $y}
        wire m2 $x 13.6 $x 15.0
        path m2 [list $x 10.6 $x 11.3 $d 11.3 $d 12.2]
        rect m1 0.655 [expr {$pad - 0.08}] [expr {$g + 0.13}] [expr {$pad + 0.08}]
        via 1 0.805 $pad horizontal
        wire m2 0.805 $pad 0.805 4.73
        set holdtop 12.6
    } else {
        wire m2 $x 10.6 $x 15.0
        set holdtop 9.3
    }

    # output node: both drains through one Metal2 riser
    rect m1 [expr {$d - 0.13}] 6.315 2.75 6.55
    rect m1 [expr {$d - 0.13}] 9.0 2.75 9.23
    foreach y {6.42 9.12} {via 1 $node $y horizontal}
    wire m2 $node 6.42 $node 9.12
    if {$k > 1} {via 1 $g $ring(link)}

    # power-down clamps: odd stages low, even stages high, and each hold on its inner node
    if {$k % 2} {
        clamp n 0.15 2.905 6.42 left down $ring(pd) $ring(vss) ;# xclamp, low
    } else {
        clamp p 0.15 2.905 9.12 left up $ring(pd_b) $ring(vdd) ;# xclamp, high
    }
    if {$k in {1 2 4}} {
        set drain [clamp n 0.15 0.805 5.4 right down $ring(pd) $ring(vss)] ;# xholdbottom
        rect m1 [expr {$drain - 0.13}] 5.32 $x 5.48
    }
    if {$k in {1 3 5}} {
        set drain [clamp p 0.15 0.805 $holdtop right up $ring(pd_b) $ring(vdd)] ;# xholdtop
        rect m1 [expr {$drain - 0.13}] [expr {$holdtop - 0.08}] $x [expr {$holdtop + 0.08}]
    }
    if {$k == 1} {
        set drain [clamp n 0.15 -0.6 6.0 right down $ring(pd) $ring(vss)] ;# xholdmiddle1
        column $drain 6.0 6.5
        via 1 $drain 6.35
        wire m2 $drain 6.35 $drain 11.0
        foreach x1 [list $drain $x] {via 2 $x1 11.0}
        wire m3 $drain 11.0 $x 11.0
    }
}

proc draw_ring {} {
    global ring substrate_ties ring_cell
    set ring_cell tintune_ring
    edit_cell $ring_cell
    set last [expr {$ring(stage1) + 4 * $ring(pitch)}]
    set width [expr {$last + 4.1}]

    # rails and lines
    foreach net {pd vss ictl vdd} {
        via 1 0.5 $ring($net) horizontal
        via 2 0.5 $ring($net)
        rect m2 0.22 [expr {$ring($net) - 0.145}] 0.72 [expr {$ring($net) + 0.145}]
        wire m3 0 $ring($net) 0.5 $ring($net)
    }
    foreach {net left half} {pd 0.35 0.1 vss 0.35 0.14 vdd 0.35 0.14 pd_b 4.6 0.1} {
        rect m1 $left [expr {$ring($net) - $half}] [expr {$width - 0.3}] [expr {$ring($net) + $half}]
    }
    if {"ring" in $substrate_ties} {
        rect psd 1.0 [expr {$ring(vss) - 0.15}] [expr {$width - 0.5}] [expr {$ring(vss) + 0.15}]
        rect psc 1.07 [expr {$ring(vss) - 0.08}] [expr {$width - 0.57}] [expr {$ring(vss) + 0.08}]
    }
    rect nsd 1.0 [expr {$ring(vdd) - 0.15}] [expr {$width - 0.5}] [expr {$ring(vdd) + 0.15}]
    rect nsc 1.07 [expr {$ring(vdd) - 0.08}] [expr {$width - 0.57}] [expr {$ring(vdd) + 0.08}]
    rect nwell 0.2 $ring(well) [expr {$width - 0.2}] [expr {$ring(pd_b) + 0.3}]
    rect m1 0.35 [expr {$ring(ictl) - 0.1}] [expr {$last + 2.13}] [expr {$ring(ictl) + 0.1}]
    rect m1 5.9 [expr {$ring(pbias) - 0.1}] [expr {$last + 2.13}] [expr {$ring(pbias) + 0.1}]
    rect m1 0.9 [expr {$ring(pd_b) - 0.1}] 4.0 [expr {$ring(pd_b) + 0.1}]

    # pd and pd_b up the left edge of the bias
    wire m2 1.05 $ring(pd) 1.05 $ring(pd_b)
    foreach {x y} [list 1.05 $ring(pd) 1.05 $ring(pd_b) 4.6 $ring(pd_b)] {via 1 $x $y horizontal}

    # pd inverter
    lassign [edge_device n 0.3 1.905 $ring(low) $ring(pd) $ring(vss)] drain source via ;# xpdn
    path m2 [list 1.65 $via 1.65 $ring(pd_b) 4.6 $ring(pd_b)]
    edge_device p 0.6 1.905 $ring(high) $ring(pd_b) $ring(vdd) ;# xpdp

    # ictl diode and its 2:1 copy into the PMOS diode
    lassign [mos n 3 0.36 2 up 4.4 $ring(bottom)] columns ;# xdiode
    foreach x [list [lindex $columns 0] [lindex $columns 2]] {column $x $ring(bottom) $ring(vss)}
    set x [lindex $columns 1]
    lassign [edge_device n 0.15 [expr {$x + 0.285}] $ring(low) $ring(pd) $ring(vss)] drain source via ;# xictloff
    via 1 $x 3.7
    wire m2 $x $via $x $ring(ictl)
    via 1 $x $ring(ictl) horizontal

    set centre 7.2
    lassign [mos n 6 0.36 4 up $centre $ring(bottom)] copy ;# xcopy
    lassign [mos n 4 0.13 4 up $centre 5.25] switch pad ;# xcopysw
    rect m1 1.5 [expr {$pad - 0.08}] [expr {[lindex $switch end] - 0.13}] [expr {$pad + 0.08}]
    via 1 1.65 $pad horizontal
    foreach k {0 2 4} {
        column [lindex $copy $k] $ring(bottom) $ring(vss)
        via 1 [lindex $switch $k] 5.45
    }
    foreach from [lmap k {1 3} {lindex $copy $k}] to [lmap k {1 3} {lindex $switch $k}] {
        via 1 $from 3.7
        via 1 $to 4.95
        path m2 [list $from 3.7 $from 4.4 $to 4.4 $to 4.95]
    }
    wire m2 [lindex $copy 1] 4.4 [lindex $copy 3] 4.4
    wire m2 [lindex $switch 0] 5.45 [lindex $switch 4] 5.45
    lassign [edge_device n 0.15 [expr {[lindex $copy 1] + 0.285}] $ring(low) $ring(pd) $ring(vss)] drain source via ;# xcopyoff
    wire m2 $drain $via $drain 3.7
    wire m2 $centre 5.45 $centre $ring(pbias)
    via 1 $centre $ring(pbias) horizontal

    lassign [mos p 12 0.36 4 down $centre $ring(top)] diode ;# xpdiode
    foreach k {0 2 4} {column [lindex $diode $k] $ring(top) $ring(vdd)}
    foreach k {1 3} {
        set x [lindex $diode $k]
        via 1 $x $ring(pbias) horizontal
        via 1 $x 15.0
        wire m2 $x $ring(pbias) $x 15.0
    }
    set pbias_column [lindex $diode 1]
    edge_device p 0.15 5.585 $ring(high) $ring(pd_b) $ring(vdd) ;# xpbiasoff

    # pbias kick: the cap's gate faces the middle, so its columns rise to vdd without crossing pbias
    set kick 3.2
    lassign [mos p 3 2 1 down $kick [expr {$ring(up) + 0.5}]] columns pad ;# xpkickcap
    foreach x $columns {column $x $ring(up) $ring(vdd)}
    via 1 $kick $pad horizontal
    lassign [edge_device n 0.15 [expr {$kick + 0.285}] $ring(low) $ring(pd) $ring(vss)] drain source via ;# xpkickoff
    wire m2 $kick $via $kick $ring(high)
    lassign [edge_device p 0.3 [expr {$kick + 0.255}] $ring(high) $ring(pd_b) $ring(vdd) 1] drain source via ;# xpkick
    column $source $ring(high) $via
    via 1 $source $via
    path m2 [list $source $via $source $ring(high) $pbias_column $ring(high) $pbias_column 15.0]

    # stages: one cell for stage 1, one for the other odd stages and one for the even ones
    for {set k 1} {$k <= 5} {incr k} {
        set stage tintune_ring_[expr {$k == 1 ? "nor" : ($k % 2 ? "low" : "high")}]
        if {[incr drawn($stage)] == 1} {draw_stage $k $stage}
        set origin [expr {$ring(stage1) + ($k - 1) * $ring(pitch)}]
        set riser [expr {$origin + 2.4}]
        edit_cell tintune_ring
        place $stage $origin 0
        if {$k > 1} {wire m2 [expr {$riser - $ring(pitch)}] $ring(link) [expr {$origin + 1.855}] $ring(link)}
        if {$k == 3} {set out $riser}
    }

    # stage 5 back to stage 1, and out to the right edge
    set first_gate [expr {$ring(stage1) + 1.855}]
    foreach x [list $riser $first_gate] {
        via 2 $x $ring(return)
        via 3 $x $ring(return)
        rect m3 [expr {$x - 0.145}] [expr {$ring(return) - 0.25}] [expr {$x + 0.145}] [expr {$ring(return) + 0.25}]
    }
    via 1 $first_gate $ring(return)
    rect m2 [expr {$first_gate - 0.145}] [expr {$ring(return) - 0.25}] [expr {$first_gate + 0.145}] [expr {$ring(return) + 0.25}]
    rect m4 [expr {$first_gate - 0.1}] [expr {$ring(return) - 0.1}] [expr {$riser + 0.1}] [expr {$ring(return) + 0.1}]
    via 2 $out $ring(out)
    wire m3 $out $ring(out) [expr {$width - 0.3}] $ring(out)
    via 2 [expr {$width - 0.3}] $ring(out)
    rect m2 [expr {$width - 0.6}] [expr {$ring(out) - 0.145}] $width [expr {$ring(out) + 0.145}]

    return [dict create width $width height $ring(height)]
}
