# Drawing procedures shared by the buffer and macro scripts

set grid 0.005

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# A wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# One cut with its pads, the lower pad standing and the upper one lying unless told otherwise
set metals {m1 m2 m3 m4 m5}
proc via {lower x y {upper_pad horizontal} {lower_pad vertical}} {
    global metals
    set index [lsearch $metals $lower]
    set upper [lindex $metals [expr {$index + 1}]]
    rect via[expr {$index + 1}] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set lower_w [expr {$lower eq "m1" ? 0.105 : 0.1}]
    if {$lower_pad eq "vertical"} {
        rect $lower [expr {$x - $lower_w}] [expr {$y - 0.15}] [expr {$x + $lower_w}] [expr {$y + 0.15}]
    }
    if {$upper_pad eq "horizontal"} {
        rect $upper [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect $upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Stacked cuts from a port's own metal, which already holds the lower pad, up to another metal.
# The pads between are squares of the minimum area.
proc stack {from to x y} {
    global metals
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set index $first} {$index < $last} {incr index} {
        via [lindex $metals $index] $x $y vertical none
        if {$index > $first} {
            rect [lindex $metals $index] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc label_port {name layer x y index {class ""}} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    select area label
    port make $index
    if {$class ne ""} {port class $class}
    select clear
}
