# Tintune ring: five starved stages side by side, right of the bias devices, drawn by hand

# Rows, bottom to top (um). The pd line and the vss rail lie below the NMOS rows and the vdd
# rail and the pd_b line above the PMOS rows, so the bias lines ictl and pbias (gate lines of
# the starving devices) have only supplies and devices beside them.
set ring(pd) 0.5
set ring(low) 1.1          ;# small NMOS of the bias, gates on the pd line
set ring(vss) 1.9
set ring(bottom) 3.2       ;# starving NMOS
set ring(ictl) 4.17
set ring(down) 5.75        ;# NMOS switch
set ring(out) 7.0          ;# Metal3 from stage 3 to the right edge
set ring(link) 7.6         ;# Metal2 from each stage to the next
set ring(return) 8.2       ;# Metal4 from stage 5 back to stage 1
set ring(up) 9.85          ;# PMOS switch
set ring(gate) 12.9        ;# xgate1
set ring(pbias) 14.53
set ring(top) 16.25        ;# starving PMOS
set ring(vdd) 18.35
set ring(high) 19.15       ;# small PMOS of the bias, gates on the pd line or the pd_b line
set ring(pd_b) 20.0
set ring(height) 20.5
set ring(well) 8.45
set ring(stage1) 10.5      ;# left edge of stage 1's inverter
set ring(pitch) 3.8

# One cell for each device type and size, with the columns and the gate pad from its labels
proc ring_cell {type w l fingers gate} {
    global ring_cells scratch
    set key "$type $w $l $fingers $gate"
    if {[info exists ring_cells($key)]} {return $ring_cells($key)}
    # apart from the core's own devices, because Magic places no exact copy over another
    edit_cell $scratch
    set instance "r[array size ring_cells]"
    set x [expr {200 + 20 * [array size ring_cells]}]um
    box values $x 0 $x 0
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set up [expr {$gate eq "up"}]
    magic::gencell $generator $instance w $w l $l m 1 nf $fingers guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc $up botc [expr {1 - $up}]
    set name [instance list celldef $instance]
    edit_cell $name
    if {$fingers == 1} {
        lassign [label_point D] first centre
        lassign [label_point S] second
        lassign [label_point G] x pad
    } else {
        lassign [label_point D0] first centre
        lassign [label_point S1] second
        lassign [label_point G0] x pad
    }
    select top cell
    erase labels
    select clear
    set geometry [dict create cell $name first $first pitch [expr {$second - $first}] \
        centre $centre pad $pad]
    set ring_cells($key) $geometry
    return $geometry
}

# Places a MOS with its columns centred on x and its active centred on y. w is the total width.
# Returns the column positions and the gate pads' height.
proc mos {type w l fingers gate x y} {
    set geometry [ring_cell $type [expr {double($w) / $fingers}] $l $fingers $gate]
    set shift [expr {$x - ([dict get $geometry first] + $fingers * [dict get $geometry pitch] / 2.0)}]
    edit_cell tintune_ring
    place [dict get $geometry cell] $shift [expr {$y - [dict get $geometry centre]}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$shift + [dict get $geometry first] + $k * [dict get $geometry pitch]}]
    }
    return [list $columns [expr {$y - [dict get $geometry centre] + [dict get $geometry pad]}]]
}

proc wire2 {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

proc wire3 {x1 y1 x2 y2} {
    rect m3 [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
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
    via1 $x $via
    wire2 $x $via $x $gate_to
    via1 $x $gate_to horizontal
    lassign [expr {$drain eq "left" ? $columns : [lreverse $columns]}] drain_x source_x
    set out [expr {$source_x > $drain_x ? 0.32 : -0.32}]
    set jog [expr {$source_x + $out}]
    rect m1 [expr {min($source_x, $jog) - 0.15}] [expr {$y - 0.105}] [expr {max($source_x, $jog) + 0.15}] [expr {$y + 0.105}]
    via1 $jog $y horizontal
    wire2 $jog $y $jog $rail_to
    via1 $jog $rail_to horizontal
    return $drain_x
}

# A minimum device in the row beyond a rail, gate on the line beyond it and, unless free is
# set, source on the rail
proc edge_device {type w x y drain gate_line rail {free 0}} {
    set gate [expr {$gate_line > $y ? "up" : "down"}]
    lassign [mos $type $w 0.13 1 $gate $x $y] columns pad
    rect m1 [expr {$x - 0.13}] [expr {min($pad, $gate_line)}] [expr {$x + 0.13}] [expr {max($pad, $gate_line)}]
    lassign [expr {$drain eq "left" ? $columns : [lreverse $columns]}] drain_x source_x
    if {!$free} {column $source_x $y $rail}
    set via [expr {$y + ($rail > $y ? 0.2 : -0.2)}]
    column $drain_x $y $via
    via1 $drain_x $via
    return [list $drain_x $source_x $via]
}

proc draw_ring {} {
    global ring substrate_ties
    edit_cell tintune_ring
    set pitch $ring(pitch)
    set last [expr {$ring(stage1) + 4 * $pitch}]
    set width [expr {$last + 4.1}]

    # rails and lines
    foreach net {pd vss ictl vdd} {
        via1 0.5 $ring($net) horizontal
        via2 0.5 $ring($net)
        rect m2 0.22 [expr {$ring($net) - 0.145}] 0.72 [expr {$ring($net) + 0.145}]
        wire3 0 $ring($net) 0.5 $ring($net)
    }
    rect m1 0.35 [expr {$ring(pd) - 0.1}] [expr {$width - 0.3}] [expr {$ring(pd) + 0.1}]
    foreach net {vss vdd} {
        rect m1 0.35 [expr {$ring($net) - 0.14}] [expr {$width - 0.3}] [expr {$ring($net) + 0.14}]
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
    rect m1 4.6 [expr {$ring(pd_b) - 0.1}] [expr {$width - 0.3}] [expr {$ring(pd_b) + 0.1}]

    # pd and pd_b up the left edge of the bias
    via1 1.05 $ring(pd) horizontal
    wire2 1.05 $ring(pd) 1.05 $ring(pd_b)
    via1 1.05 $ring(pd_b) horizontal
    wire2 1.65 $ring(pd_b) 4.6 $ring(pd_b)
    via1 4.6 $ring(pd_b) horizontal

    # pd inverter
    lassign [edge_device n 0.3 1.905 $ring(low) left $ring(pd) $ring(vss)] drain source via
    wire2 1.65 $via 1.65 $ring(pd_b)
    edge_device p 0.6 1.905 $ring(high) left $ring(pd_b) $ring(vdd)

    # ictl diode and its 2:1 copy into the PMOS diode
    lassign [mos n 3 0.36 2 up 4.4 $ring(bottom)] columns
    foreach x [list [lindex $columns 0] [lindex $columns 2]] {column $x $ring(bottom) $ring(vss)}
    set x [lindex $columns 1]
    via1 $x 3.7
    wire2 $x 3.7 $x $ring(ictl)
    via1 $x $ring(ictl) horizontal
    lassign [edge_device n 0.15 [expr {$x + 0.285}] $ring(low) left $ring(pd) $ring(vss)] drain source via
    wire2 $drain $via $drain 3.7

    set centre 7.2
    lassign [mos n 6 0.36 4 up $centre $ring(bottom)] copy
    lassign [mos n 4 0.13 4 up $centre 5.25] switch pad
    rect m1 1.5 [expr {$pad - 0.08}] [expr {[lindex $switch end] - 0.13}] [expr {$pad + 0.08}]
    via1 1.65 $pad horizontal
    foreach k {0 2 4} {
        column [lindex $copy $k] $ring(bottom) $ring(vss)
        via1 [lindex $switch $k] 5.45
    }
    foreach k {1 3} {
        set from [lindex $copy $k]
        set to [lindex $switch $k]
        via1 $from 3.7
        via1 $to 4.95
        wire2 $from 3.7 $from 4.4
        wire2 $from 4.4 $to 4.4
        wire2 $to 4.4 $to 4.95
    }
    wire2 [lindex $copy 1] 4.4 [lindex $copy 3] 4.4
    wire2 [lindex $switch 0] 5.45 [lindex $switch 4] 5.45
    lassign [edge_device n 0.15 [expr {[lindex $copy 1] + 0.285}] $ring(low) left $ring(pd) $ring(vss)] drain source via
    wire2 $drain $via $drain 3.7
    wire2 $centre 5.45 $centre $ring(pbias)
    via1 $centre $ring(pbias) horizontal

    lassign [mos p 12 0.36 4 down $centre $ring(top)] diode
    foreach k {0 2 4} {column [lindex $diode $k] $ring(top) $ring(vdd)}
    foreach k {1 3} {
        set x [lindex $diode $k]
        via1 $x $ring(pbias) horizontal
        via1 $x 15.0
        wire2 $x $ring(pbias) $x 15.0
    }
    set x [lindex $diode 1]
    wire2 3.71 $ring(high) $x $ring(high)
    wire2 $x $ring(high) $x 15.0
    lassign [edge_device p 0.15 5.585 $ring(high) left $ring(pd_b) $ring(vdd)] drain

    # pbias kick: the cap's gate faces the middle, so its columns rise to vdd without crossing pbias
    set kick 3.2
    lassign [mos p 3 2 1 down $kick [expr {$ring(up) + 0.5}]] columns pad
    foreach x $columns {column $x $ring(up) $ring(vdd)}
    via1 $kick $pad horizontal
    lassign [edge_device n 0.15 [expr {$kick + 0.285}] $ring(low) left $ring(pd) $ring(vss)] drain source via
    wire2 $kick $via $kick $ring(high)
    lassign [edge_device p 0.3 [expr {$kick + 0.255}] $ring(high) left $ring(pd_b) $ring(vdd) 1] drain source via
    column $source $ring(high) $via
    via1 $source $via
    wire2 $source $via $source $ring(high)

    # stages
    for {set k 1} {$k <= 5} {incr k} {
        set o [expr {$ring(stage1) + ($k - 1) * $pitch}]
        set x [expr {$o + 1.6}]
        set g [expr {$o + 1.855}]
        set d [expr {$o + 2.11}]
        set node [expr {$o + 2.4}]

        lassign [mos n 3 0.36 2 up $x $ring(bottom)] columns
        foreach column_x [list [lindex $columns 0] [lindex $columns 2]] {column $column_x $ring(bottom) $ring(vss)}
        via1 $x 3.7
        lassign [mos n 2 0.13 1 up $g $ring(down)] columns low
        via1 $x 5.0
        wire2 $x 3.7 $x 5.0

        lassign [mos p 2 0.13 1 down $g $ring(up)] columns high
        rect m1 [expr {$g - 0.13}] [expr {$low - 0.08}] [expr {$g + 0.13}] [expr {$high + 0.08}]
        lassign [mos p 6 0.36 2 down $x $ring(top)] columns
        foreach column_x [list [lindex $columns 0] [lindex $columns 2]] {column $column_x $ring(top) $ring(vdd)}
        via1 $x 15.0
        via1 $x 10.6
        if {$k == 1} {
            # NOR: xgate1 between xtop1 and xup1, gate on pd from below
            lassign [mos p 2 0.13 1 down $g $ring(gate)] columns pad
            via1 $x 13.6
            wire2 $x 13.6 $x 15.0
            via1 $d 12.2
            wire2 $x 10.6 $x 11.3
            wire2 $x 11.3 $d 11.3
            wire2 $d 11.3 $d 12.2
            rect m1 [expr {$o + 0.655}] [expr {$pad - 0.08}] [expr {$g + 0.13}] [expr {$pad + 0.08}]
            via1 [expr {$o + 0.805}] $pad horizontal
            wire2 [expr {$o + 0.805}] $pad [expr {$o + 0.805}] 4.73
            set holdtop 12.6
        } else {
            wire2 $x 10.6 $x 15.0
            set holdtop 9.3
        }

        # output node: both drains through one Metal2 riser
        rect m1 [expr {$d - 0.13}] 6.315 [expr {$o + 2.75}] 6.55
        rect m1 [expr {$d - 0.13}] 9.0 [expr {$o + 2.75}] 9.23
        via1 $node 6.42 horizontal
        via1 $node 9.12 horizontal
        wire2 $node 6.42 $node 9.12
        if {$k > 1} {
            via1 $g $ring(link)
            wire2 [expr {$o - $pitch + 2.4}] $ring(link) $g $ring(link)
        }

        # power-down clamps: odd stages low, even stages high, and each hold on its inner node
        if {$k % 2} {
            clamp n 0.15 [expr {$o + 2.905}] 6.42 left down $ring(pd) $ring(vss)
        } else {
            clamp p 0.15 [expr {$o + 2.905}] 9.12 left up $ring(pd_b) $ring(vdd)
        }
        if {$k in {1 2 4}} {
            set drain [clamp n 0.15 [expr {$o + 0.805}] 5.4 right down $ring(pd) $ring(vss)]
            rect m1 [expr {$drain - 0.13}] 5.32 $x 5.48
        }
        if {$k in {1 3 5}} {
            set drain [clamp p 0.15 [expr {$o + 0.805}] $holdtop right up $ring(pd_b) $ring(vdd)]
            rect m1 [expr {$drain - 0.13}] [expr {$holdtop - 0.08}] $x [expr {$holdtop + 0.08}]
        }
        if {$k == 1} {
            set drain [clamp n 0.15 [expr {$o - 0.6}] 6.0 right down $ring(pd) $ring(vss)]
            column $drain 6.0 6.5
            via1 $drain 6.35
            wire2 $drain 6.35 $drain 11.0
            via2 $drain 11.0
            via2 $x 11.0
            wire3 $drain 11.0 $x 11.0
            set first_gate $g
        }
        if {$k == 3} {set out $node}
    }

    # stage 5 back to stage 1, and out to the right edge
    foreach x [list $node $first_gate] {
        via2 $x $ring(return)
        via3 $x $ring(return)
        rect m3 [expr {$x - 0.145}] [expr {$ring(return) - 0.25}] [expr {$x + 0.145}] [expr {$ring(return) + 0.25}]
    }
    via1 $first_gate $ring(return)
    rect m2 [expr {$first_gate - 0.145}] [expr {$ring(return) - 0.25}] [expr {$first_gate + 0.145}] [expr {$ring(return) + 0.25}]
    rect m4 [expr {$first_gate - 0.1}] [expr {$ring(return) - 0.1}] [expr {$node + 0.1}] [expr {$ring(return) + 0.1}]
    via2 $out $ring(out)
    wire3 $out $ring(out) [expr {$width - 0.3}] $ring(out)
    via2 [expr {$width - 0.3}] $ring(out)
    rect m2 [expr {$width - 0.6}] [expr {$ring(out) - 0.145}] $width [expr {$ring(out) + 0.145}]

    return [dict create width $width height $ring(height)]
}
