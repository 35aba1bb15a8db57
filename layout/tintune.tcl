# Tintune macro: the drawn core and buffer inside a vdd and vss ring, with the pins at its edge

source layout/metal.tcl
drc off
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
source $out_dir/pins.tcl

set buffer_gap 2.0      ;# core to buffer
set clearance 2.5       ;# wiring to the vss ring
set ring_width 2.0
set ring_gap 1.0
set tie_width 0.6

# Fields of a port found by layout/pins.py: layer, label point and the point where a stack rises
proc port_field {cell port field} {
    global pin
    lassign $pin($cell,$port) layer x y rise_x rise_y
    return [set $field]
}

# Stack from a port's own metal to Metal5 at its rise point
proc rise {cell port} {
    set x [port_field $cell $port rise_x]
    set y [port_field $cell $port rise_y]
    stack [port_field $cell $port layer] m5 $x $y
    return [list $x $y]
}

# Wire through the given corners
proc path {layer points {w 0.2}} {
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x1 y1
        lassign [lindex $points $i] x2 y2
        wire $layer $x1 $y1 $x2 $y2 $w
    }
}

proc build_macro {} {
    global bbox buffer_gap clearance ring_width ring_gap tie_width out_dir

    gds readonly true
    gds read $out_dir/tintune_core.gds
    gds read $out_dir/tintune_buffer.gds
    load tintune
    place tintune_core 0 0

    # buffer beside the core's out port, its in port level with it
    lassign $bbox(tintune_core) core_left core_bottom core_right core_top
    lassign $bbox(tintune_buffer) - - buffer_width buffer_height
    set out_y [port_field tintune_core out y]
    set bx [expr {$core_right + $buffer_gap}]
    set by [expr {$out_y - [port_field tintune_buffer in y]}]
    place tintune_buffer $bx $by
    set in_x [expr {$bx + [port_field tintune_buffer in x]}]

    # ring to buffer: along its own metal from a port at the core's edge, else over the core on Metal5
    set out_layer [port_field tintune_core out layer]
    if {$out_layer in {m2 m3} && [port_field tintune_core out x] > $core_right - 1.0} {
        wire $out_layer [port_field tintune_core out x] $out_y $in_x $out_y
        if {$out_layer eq "m2"} {via m2 $in_x $out_y}
    } else {
        lassign [rise tintune_core out] x y
        set in_rise_x [expr {$bx + [port_field tintune_buffer in rise_x]}]
        set in_rise_y [expr {$by + [port_field tintune_buffer in rise_y]}]
        stack m3 m5 $in_rise_x $in_rise_y
        path m5 [list [list $x $y] [list $in_rise_x $y] [list $in_rise_x $in_rise_y]]
    }

    # pd: up from the core's port, over the core and down into the buffer
    set top_y [expr {$core_top + 1.0}]
    lassign [rise tintune_core pd] pd_x pd_y
    set buffer_pd_x [expr {$bx + [port_field tintune_buffer pd rise_x]}]
    set buffer_pd_y [expr {$by + [port_field tintune_buffer pd rise_y]}]
    stack m3 m5 $buffer_pd_x $buffer_pd_y
    path m5 [list [list $pd_x $pd_y] [list $pd_x $top_y] [list $buffer_pd_x $top_y] [list $buffer_pd_x $buffer_pd_y]]

    # ring edges
    set left [expr {$core_left - 1.5 - $clearance}]
    set bottom [expr {min($core_bottom, $by) - $clearance}]
    set right [expr {$bx + $buffer_width + $clearance}]
    set top [expr {$top_y + 0.5 + $clearance}]
    set vss_edge [list $left $bottom $right $top]
    set step [expr {$ring_width + $ring_gap}]
    set vdd_edge [list [expr {$left - $step}] [expr {$bottom - $step}] [expr {$right + $step}] [expr {$top + $step}]]
    set step [expr {$step + $ring_width}]
    set edge_left [expr {$left - $step}]
    set edge_bottom [expr {$bottom - $step}]
    set edge_right [expr {$right + $step}]
    set edge_top [expr {$top + $step}]

    # supply rings on Metal5, each given by its inner edge
    foreach edges [list $vss_edge $vdd_edge] {
        lassign $edges x1 y1 x2 y2
        set w $ring_width
        rect m5 [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
        rect m5 [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
        rect m5 [expr {$x1 - $w}] $y1 $x1 $y2
        rect m5 $x2 $y1 [expr {$x2 + $w}] $y2
    }

    # substrate tie ring inside the vss ring, tied up to it at the corners
    set inset [expr {$clearance / 2.0}]
    set t1 [expr {$left + $inset}]
    set b1 [expr {$bottom + $inset}]
    set r1 [expr {$right - $inset}]
    set u1 [expr {$top - $inset}]
    set h [expr {$tie_width / 2.0}]
    foreach {x1 y1 x2 y2} [list $t1 $b1 $r1 $b1  $t1 $u1 $r1 $u1  $t1 $b1 $t1 $u1  $r1 $b1 $r1 $u1] {
        rect psd [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect psc [expr {$x1 - $h + 0.07}] [expr {$y1 - $h + 0.07}] [expr {$x2 + $h - 0.07}] [expr {$y2 + $h - 0.07}]
        rect m1 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    foreach {x y corner_x corner_y} [list $t1 $b1 $left $bottom  $r1 $b1 $right $bottom \
            $t1 $u1 $left $top  $r1 $u1 $right $top] {
        stack m1 m5 $x $y
        rect m5 [expr {$x + ($x < $corner_x ? -0.15 : 0.15)}] [expr {$y + ($y < $corner_y ? -0.15 : 0.15)}] \
            $corner_x $corner_y
    }

    # Core supplies run left to the rings, each port one track higher than the port left of it,
    # and vdd passes under the vss ring on Metal4.
    set order {}
    foreach net {vss vdd} {lappend order [list $net [port_field tintune_core $net rise_x]]}
    set order [lsort -real -index 1 $order]
    set jog 0.0
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [rise tintune_core $net] x y
        set y2 [expr {$y + $jog}]
        if {$net eq "vss"} {
            path m5 [list [list $x $y] [list $x $y2] [list $left $y2]]
        } else {
            set hop [expr {$left + 0.6 + 0.15}]
            path m5 [list [list $x $y] [list $x $y2] [list $hop $y2]]
            via m4 $hop $y2
            set land [expr {$left - 2 * $ring_width - $ring_gap + $ring_width / 2.0}]
            wire m4 $hop $y2 $land $y2
            via m4 $land $y2
        }
        set jog [expr {$jog + 1.0}]
    }

    # buffer supplies from the right end of its rails to the right-hand rings
    set rail_x [expr {$bx + $buffer_width - 0.3}]
    set vss_y [expr {$by + [port_field tintune_buffer vss y]}]
    stack m1 m5 $rail_x $vss_y
    wire m5 $rail_x $vss_y $right $vss_y
    set vdd_y [expr {$by + [port_field tintune_buffer vdd y]}]
    stack m1 m5 $rail_x $vdd_y
    set hop [expr {$right - 0.6 - 0.15}]
    wire m5 $rail_x $vdd_y $hop $vdd_y
    via m4 $hop $vdd_y
    set land [expr {$right + 2 * $ring_width + $ring_gap - $ring_width / 2.0}]
    wire m4 $hop $vdd_y $land $vdd_y
    via m4 $land $vdd_y

    # signal pins on Metal4 at the edge: vin left, pd at the top, clk right
    lassign [rise tintune_core vin] x y
    set drop [expr {$core_left - 1.0}]
    path m5 [list [list $x $y] [list $drop $y]]
    via m4 $drop $y
    wire m4 $drop $y [expr {$edge_left + 0.1}] $y
    set vin_pin [list [expr {$edge_left + 0.1}] $y]

    set drop [expr {$pd_x + 2.0}]
    via m4 $drop $top_y
    wire m4 $drop $top_y $drop [expr {$edge_top - 0.1}]
    set pd_pin [list $drop [expr {$edge_top - 0.1}]]

    set out_x [expr {$bx + [port_field tintune_buffer out x]}]
    set clk_y [expr {$by + [port_field tintune_buffer out y]}]
    stack m2 m4 $out_x $clk_y
    wire m4 $out_x $clk_y [expr {$edge_right - 0.1}] $clk_y
    set clk_pin [list [expr {$edge_right - 0.1}] $clk_y]

    # ports, supplies on every side of their rings
    foreach net {vdd vss} index {1 2} use {power ground} edges [list $vdd_edge $vss_edge] {
        lassign $edges x1 y1 x2 y2
        set w $ring_width
        foreach side [list [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
                [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
                [list [expr {$x1 - $w}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2 + $w}] $y2]] {
            lassign $side a b c d
            box values [on_grid $a]um [on_grid $b]um [on_grid $c]um [on_grid $d]um
            label $net c m5
            select area label
            port make $index
            port use $use
            port class bidirectional
            select clear
        }
    }
    label_port vin m4 {*}$vin_pin 3 input
    label_port pd m4 {*}$pd_pin 4 input
    label_port clk m4 {*}$clk_pin 5 output

    set width [expr {$edge_right - $edge_left}]
    set height [expr {$edge_top - $edge_bottom}]
    puts "tintune: [format %.2f $width] um x [format %.2f $height] um"
    foreach port {vin pd clk} {
        lassign [set ${port}_pin] x y
        puts "pin $port: [format {%.2f %.2f} [expr {$x - $edge_left}] [expr {$y - $edge_bottom}]]"
    }
    # lower-left corner to the origin
    box values [on_grid $edge_left]um [on_grid $edge_bottom]um [on_grid $edge_right]um [on_grid $edge_top]um
    select area
    move to 0 0
    select clear
    property FIXED_BBOX "0 0 [on_grid $width]um [on_grid $height]um"
    gds write $out_dir/tintune.gds
    lef write $out_dir/tintune.lef -hide
}

if {[catch build_macro message]} {
    puts stderr "tintune.tcl: $message"
    exit 1
}
quit -noprompt
