# Tintune core layout: reference, converter and ring from the SG13G2 Magic device generators

# Device sizes. MOS: nets d g s b, w the total width and fingers the ng of the schematic.
# rppd: nets are the chain of segment ends, w and l are those of one segment.
# RDUMMY and rdummy are end segments of the layout only, shorted to vss, which LVS drops.
set devices {
    reference XMIP   p {pd_b pd vdd vdd}                  0.3   0.13 1
    reference XMIN   n {pd_b pd vss vss}                  0.15  0.13 1
    reference XMP1   p {vn vp vdd vdd}                    2     1    1
    reference XMP2   p {vp vp vdd vdd}                    2     1    1
    reference XMPO   p {ioff vp vdd vdd}                  2     1    1
    reference XMPB   p {vc vp vdd vdd}                    1     1    1
    reference XMB1   n {vc vc vb vss}                     2.5   1    1
    reference XMB2   n {vb vb vss vss}                    2.5   1    1
    reference XMC1   n {vn vc d1 vss}                     5     0.3  1
    reference XM1    n {d1 vn vss vss}                    2.5   0.5  1
    reference XMC2   n {vp vc d2 vss}                     40    0.3  8
    reference XM2    n {d2 vn s2 vss}                     20    0.5  8
    reference XR     r {s2 r1 r2 r3 r4 r5 r6}             1     29   6
    reference RDUMMY r {vss vss vss}                      1     29   2
    reference XMCUT  n {r6 pd_b vss vss}                  1     0.13 1
    reference XMPDN  n {vn pd vss vss}                    0.15  0.13 1
    reference XMPDC  n {vc pd vss vss}                    0.15  0.13 1
    reference XMPDP  p {vp pd_b vdd vdd}                  0.15  0.13 1
    reference XMPU   p {pullup vss vdd vdd}               0.15  20   1
    reference XMCP   n {vss pullup vss vss}               2     0.6  1
    reference XMPS   p {sense pd pullup vdd}              0.15  0.13 1
    reference XMPR   p {pullup pd_b vdd vdd}              0.15  0.13 1
    reference XMNSC  n {sense vc sense_tail vss}          2.5   1    1
    reference XMNS   n {sense_tail vn vss vss}            1.25  0.5  1
    reference XMSC   n {sense pd vss vss}                 0.15  0.13 1
    reference XMSU   n {start_b sense vss vss}            0.15  0.13 1
    reference XMKP   p {start_b sense vdd vdd}            0.15  0.5  1
    reference XMKA   p {start_b start_b clamp vdd}        3     0.13 1
    reference XMKB   p {clamp clamp vdd vdd}              3     0.13 1
    reference XMKD   p {vss start_b vp vdd}               0.15  0.13 1
    reference XMKV   p {vn start_b vdd vdd}               0.15  0.5  1
    reference XMKC   p {vc start_b vdd vdd}               0.15  0.5  1

    converter xinvp  p {pd_b pd vdd vdd}                  0.3   0.13 1
    converter xinvn  n {pd_b pd vss vss}                  0.15  0.13 1
    converter xmd    p {ndio ndio vdd vdd}                54    0.5  6
    converter xmo    p {nout ndio vdd vdd}                66    0.5  6
    converter xso    p {iconv pd nout vdd}                4     0.13 1
    converter xmoff  p {ndio pd_b vdd vdd}                0.3   0.13 1
    converter xnoutoff p {nout pd_b vdd vdd}              0.3   0.13 1
    converter xkick  p {kick pd ndio vdd}                 0.3   0.13 1
    converter xkickoff n {kick pd vss vss}                0.15  0.13 1
    converter xkickcap p {vdd kick vdd vdd}              2   1.5  1
    converter xmn1   n {ndio vin n1 vss}                  1.5   2    1
    converter xr1    r {n1 r1b s1}                        0.5   25   2
    converter xs1    n {s1 pd_b vss vss}                  4     0.13 1
    converter xr2    r {vdd r2b r2c r2d r2e r2f n2}       0.5   25   6
    converter xmp1   p {s2 vin n2 n2}                     40    1    4
    converter xs2    n {s2 pd_b vss vss}                  1     0.13 1
    converter xmn3   n {ndio n2 n3 vss}                   2.5   1    1
    converter xr3    r {n3 r3b r3c s3}                    0.5   25   3
    converter xs3    n {s3 pd_b vss vss}                  4     0.13 1
    converter rdummy r {vss vss vss}                      0.5   25   2
    converter xboostp p {boost pd_b vdd vdd}              0.15  0.13 1
    converter xboostn n {boost pd_b vss vss}              0.15  3 1
    converter xboost1 n {r1b boost s1 vss}                2     0.13 1
    converter xboost3 n {r3c boost s3 vss}                2     0.13 1

}

# Floorplans, bottom to top. A row lists its fingers left to right, and each name takes the
# next finger or segment of that device. An NMOS row faces the channel above it and a PMOS row
# the one below, with its rail on the far side, and "well=NET" starts a new NWell.
# A channel lists its tracks bottom to top, and nets on one track must not overlap.
# The vdd rail runs left to its trunk, so a well on another net must come last.
set floorplan(reference) {
    {channel {r1 r3 r5} {vss}}
    {row r RDUMMY XR XR XR XR XR XR RDUMMY}
    {channel {s2} {r2 r4} {r6} {vss}}
    {row n XMIN XMCUT XMSC XMSU XMCP XMPDN XMPDC XMB2 XMB1
           XM2 XM2 XM2 XM2 XM1 XM2 XM2 XM2 XM2
           XMC2 XMC2 XMC2 XMC2 XMC1 XMC2 XMC2 XMC2 XMC2
           XMNS XMNSC}
    {channel {r6} {s2} {pd_b} {pd} {vb} {d1} {d2} {sense_tail} {sense}
             {pullup} {clamp} {start_b} {vss} {vc} {vn} {vp} {} {ioff}}
    {row p well=vdd XMIP XMPDP XMPR XMPS XMPU XMKP XMKB XMKA XMKD XMKV XMKC XMPB XMP1 XMP2 XMPO}
}
set floorplan(converter) {
    {channel {r1b} {r3b} {r2b} {r2d} {r2f} {s3} {vss}}
    {row r rdummy xr3 xr2 xr2 xr1 xr2 xr3 xr2 xr1 xr2 xr2 xr3 rdummy}
    {channel {vss} {s1} {r3c} {r2c} {r2e} {vdd} {n1} {n3} {n2}}
    {row n xinvn xkickoff xboostn xs2 xs1 xboost1 xmn1 xmn3 xboost3 xs3}
    {channel {s1} {s3} {r1b} {r3c} {n1} {n3} {boost} {pd_b} {pd} {kick} {vin} {s2} {n2} {ndio} {nout} {iconv}}
    {row p well=vdd xinvp xboostp xmoff xnoutoff xkick xkickcap xso
           xmd xmo xmo xmd xmd xmo xmo xmd xmd xmo xmo xmd
           well=n2 xmp1 xmp1 xmp1 xmp1}
}

# Substrate ties under the vss rail of each NMOS row, one line each (SG13G2 Layout Rules, LU.b)
set substrate_ties {
    reference
    converter
    ring
}

# Trunks on Metal4 at the left edge: the nets that the blocks share first, at the same place
# in every block, then each block's nets that run between channels. A supply trunk runs
# between pd and ictl, because pd falling at the release would pull ictl down with it.
set shared_trunks {pd vss ictl vdd}
set local_trunks(reference) {s2 r6}
set local_trunks(converter) {n1 s1 n3 s3 n2 r1b r3c}
set ports(reference) {vdd vss pd ioff}
set ports(converter) {vdd vss vin pd iconv}
set core_net(ioff) ictl
set core_net(iconv) ictl
set core_ports {vdd vss vin pd out}
set blocks {reference converter}

# Rules and pitches, in um
set grid 0.005
set track_pitch 0.45
set trunk_pitch 0.5
set via_rise 0.2        ;# terminal vias beyond the active edge
set strip_rise 0.5      ;# rail centre beyond the terminal vias
set clearance 0.36      ;# first and last track from the vias or rails
set side 0.65           ;# gate line left of the first column
set mos_gap 0.25
set res_gap 0.48
set well_gap 3.0        ;# NWells on different nets
set margin 0.6

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
source layout/tintune_ring.tcl
drc off

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Via N (1 to 3) with its pads. The Metal1 or Metal3 pad lies as asked, by default along
# the Metal1 stubs and the Metal3 tracks, and the other pad stands.
proc via {n x y {pad ""}} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set fixed [expr {$n == 3 ? "m4" : "m2"}]
    rect $fixed [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    if {$pad eq ""} {set pad [expr {$n == 1 ? "vertical" : "horizontal"}]}
    lassign [expr {$n == 1 ? {m1 0.105 0.15} : {m3 0.1 0.145}}] layer across along
    if {$pad eq "horizontal"} {lassign [list $along $across] across along}
    rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
}

set current_cell ""
proc edit_cell {name} {
    global current_cell
    if {$current_cell ne $name} {
        load $name
        select clear
        set current_cell $name
    }
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc label_port {name layer x y index} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# One cell for each size, measured from the generator's own labels, which are then removed.
# Each new instance goes to its own place, because Magic puts no exact copy over another.
set scratch tintune_scratch
proc label_point {name} {
    select clear
    box values 0 0 0 0
    findlabel $name
    return [lrange [box values] 0 1]
}

proc device_cell {type w l gate_side {fingers 1}} {
    global cells scratch
    set key "$type $w $l $gate_side $fingers"
    if {[info exists cells($key)]} {return $cells($key)}
    edit_cell $scratch
    set instance "d[array size cells]"
    set x [expr {20 * [array size cells]}]um
    box values $x 0 $x 0
    if {$type eq "r"} {
        magic::gencell sg13g2::rppd $instance w $w l $l m 1 nx 1 guard 0 bar 0 vias 0
    } else {
        set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
        set top [expr {$gate_side eq "top"}]
        magic::gencell $generator $instance w $w l $l m 1 nf $fingers guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {1 - $top}]
    }
    set name [instance list celldef $instance]
    edit_cell $name
    if {$type eq "r"} {
        lassign [label_point R1] x top
        lassign [label_point R2] x bottom
        set geometry [dict create top $top bottom $bottom]
    } else {
        set suffix [expr {$fingers > 1 ? {0 1 0} : {{} {} {}}}]
        lassign [label_point D[lindex $suffix 0]] drain centre
        lassign [label_point S[lindex $suffix 1]] source centre
        lassign [label_point G[lindex $suffix 2]] x gate
        set geometry [dict create drain $drain source $source centre $centre gate $gate]
    }
    select top cell
    lassign [box values] llx lly urx ury
    erase labels
    select clear
    dict set geometry cell $name
    dict set geometry box [list $llx $lly $urx $ury]
    set cells($key) $geometry
    return $geometry
}

proc read_devices {} {
    global devices device
    foreach {block name type nets w l fingers} $devices {
        set device($name) [dict create block $block type $type nets $nets w $w l $l \
            fingers $fingers finger_w [expr {$type eq "r" ? $w : double($w) / $fingers}] used 0]
    }
}

proc finger_of {name} {
    global device
    set record $device($name)
    set used [dict get $record used]
    if {$used >= [dict get $record fingers]} {error "$name has only [dict get $record fingers] fingers"}
    dict set device($name) used [expr {$used + 1}]
    return $used
}

proc row_facing {type} {
    return [expr {$type eq "n" ? "up" : ($type eq "p" ? "down" : "both")}]
}

proc active_half {w} {
    return [expr {max($w / 2.0, 0.15)}]
}

proc footprint {type geometry} {
    global side
    lassign [dict get $geometry box] llx lly urx ury
    if {$type eq "r"} {return [list $llx $urx]}
    return [list [expr {[dict get $geometry drain] - $side - 0.105}] [expr {[dict get $geometry source] + 0.15}]]
}

# Device cells and vertical extents of one row. Fingers facing up have their active top on
# the row's line and fingers facing down their active bottom at the line less the row's
# height, so the vias clear every finger.
proc build_row {block type tokens} {
    global device
    set facing [row_facing $type]
    set fingers {}
    set rise 0.0
    set fall 0.0
    foreach token $tokens {
        if {[string match well=* $token]} {lappend fingers $token; continue}
        set name $token
        set number [finger_of $name]
        set record $device($name)
        set w [dict get $record finger_w]
        if {$type eq "r"} {
            set geometry [device_cell r $w [dict get $record l] top]
            lassign [dict get $geometry box] llx lly urx ury
            set rise [expr {max($rise, $ury)}]
            set fall [expr {min($fall, $lly)}]
            lappend fingers [dict create name $name number $number geometry $geometry]
            continue
        }
        set geometry [device_cell $type $w [dict get $record l] [expr {$facing eq "up" ? "bottom" : "top"}]]
        lassign [dict get $geometry box] llx lly urx ury
        set centre [dict get $geometry centre]
        if {$facing eq "up"} {
            set rise [expr {max($rise, $centre + [active_half $w] - $lly)}]
        } else {
            set fall [expr {max($fall, $ury - $centre + [active_half $w])}]
        }
        lappend fingers [dict create name $name number $number geometry $geometry]
    }
    if {$type eq "r"} {
        return [dict create type r fingers $fingers above $rise below $fall]
    }
    return [dict create type $type fingers $fingers height [expr {max($rise, $fall)}]]
}

proc draw_block {block} {
    global device floorplan shared_trunks local_trunks ports core_net
    global track_pitch trunk_pitch via_rise strip_rise clearance side mos_gap res_gap well_gap margin
    global substrate_ties
    set cell tintune_$block

    set items $floorplan($block)
    set rows {}
    foreach item $items {
        set spec [lassign $item kind]
        if {$kind eq "row"} {lappend rows [build_row $block [lindex $spec 0] [lrange $spec 1 end]]}
    }

    # vertical positions, bottom up
    set y $margin
    set r 0
    set channels {}
    foreach item $items {
        set spec [lassign $item kind]
        if {$kind eq "channel"} {
            set track [expr {$y + $clearance}]
            set lines {}
            foreach nets $spec {
                lappend lines [list $track $nets]
                set track [expr {$track + $track_pitch}]
            }
            lappend channels [dict create lines $lines]
            set y [expr {$track - $track_pitch + $clearance}]
            continue
        }
        set row [lindex $rows $r]
        dict set row channel_below [expr {[llength $channels] - 1}]
        dict set row channel_above [llength $channels]
        if {[dict get $row type] eq "r"} {
            set line [expr {$y - [dict get $row below]}]
            dict set row line $line
            set y [expr {$line + [dict get $row above]}]
        } elseif {[dict get $row type] eq "p"} {
            dict set row strip_y [expr {$y + 0.14}]
            dict set row via_down [expr {$y + 0.14 + $strip_rise}]
            set top [expr {$y + 0.14 + $strip_rise + $via_rise + [dict get $row height]}]
            dict set row line $top
            dict set row via_up [expr {$top + $via_rise}]
            set y [expr {$top + 0.3}]
        } else {
            dict set row via_down [expr {$y - 0.1}]
            set top [expr {$y - 0.1 + $via_rise + [dict get $row height]}]
            dict set row line $top
            dict set row via_up [expr {$top + $via_rise}]
            dict set row strip_y [expr {$top + $via_rise + $strip_rise}]
            set y [expr {$top + $via_rise + $strip_rise + 0.14}]
        }
        lset rows $r $row
        incr r
    }
    set height [expr {$y + $margin}]

    # trunk positions
    set trunk_x [dict create]
    # ictl keeps three pitches from its neighbours, because every femtofarad on it must be
    # charged by the converter before the ring runs at speed after a release
    set x 0.6
    foreach net [concat $shared_trunks $local_trunks($block)] {
        if {$net eq "ictl"} {set x [expr {$x + 2 * $trunk_pitch}]}
        dict set trunk_x $net $x
        set x [expr {$x + ($net eq "ictl" ? 3 : 1) * $trunk_pitch}]
    }
    set start [expr {$x + 1.0}]
    set trunk_ports {}
    foreach port $ports($block) {
        set net [expr {[info exists core_net($port)] ? $core_net($port) : $port}]
        if {$net in $shared_trunks} {
            dict set trunk_x $port [dict get $trunk_x $net]
            lappend trunk_ports $port
        }
    }

    # horizontal placement
    set row_end {}
    set positions {}
    set wells {}
    foreach row $rows {
        set type [dict get $row type]
        set x $start
        set placed {}
        set segments {}
        foreach finger [dict get $row fingers] {
            if {[string match well=* $finger]} {
                if {[llength $segments] > 0} {
                    lset segments end 2 [expr {$x - $mos_gap}]
                    set x [expr {$x - $mos_gap + $well_gap}]
                }
                lappend segments [list [string range $finger 5 end] $x $x]
                continue
            }
            lassign [footprint $type [dict get $finger geometry]] left right
            set origin [expr {$x - $left}]
            dict set finger origin $origin
            lappend placed $finger
            set x [expr {$origin + $right + ($type eq "r" ? $res_gap : $mos_gap)}]
        }
        if {[llength $segments] > 0} {lset segments end 2 [expr {$x - $mos_gap}]}
        lappend row_end $x
        lappend positions $placed
        lappend wells $segments
    }
    set count [llength $rows]
    set width [expr {[tcl::mathfunc::max {*}$row_end] + $margin}]

    # devices and their terminal metal
    edit_cell $cell
    set terminals {}
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        set type [dict get $row type]
        set line [dict get $row line]
        set extent [list 1e9 -1e9]
        foreach finger [lindex $positions $r] {
            set token [dict get $finger name]
            set number [dict get $finger number]
            set geometry [dict get $finger geometry]
            set origin [dict get $finger origin]
            set record $device($token)
            set nets [dict get $record nets]
            set w [dict get $record finger_w]
            lassign [footprint $type $geometry] left right
            lset extent 0 [expr {min([lindex $extent 0], $origin + $left)}]
            lset extent 1 [expr {max([lindex $extent 1], $origin + $right)}]

            if {$type eq "r"} {
                set y $line
                place [dict get $geometry cell] $origin $y
                if {$number % 2 == 0} {
                    lassign [lrange $nets $number end] top_net bottom_net
                } else {
                    lassign [lrange $nets $number end] bottom_net top_net
                }
                set top [expr {$y + [dict get $geometry top]}]
                set bottom [expr {$y + [dict get $geometry bottom]}]
                set half [expr {$w / 2.0 - 0.02}]
                foreach end [list $top $bottom] {
                    rect m1 [expr {$origin - $half}] [expr {$end - 0.145}] [expr {$origin + $half}] [expr {$end + 0.145}]
                    via 1 $origin $end horizontal
                }
                lappend terminals [list $origin $top $top_net up [dict get $row channel_above]]
                lappend terminals [list $origin $bottom $bottom_net down [dict get $row channel_below]]
                continue
            }

            set facing [row_facing $type]
            if {$facing eq "up"} {
                set y [expr {$line - [dict get $geometry centre] - [active_half $w]}]
            } else {
                set y [expr {$line - [dict get $row height] - [dict get $geometry centre] + [active_half $w]}]
            }
            place [dict get $geometry cell] $origin $y
            lassign $nets drain_net gate_net source_net
            set centre [expr {$y + [dict get $geometry centre]}]
            set gate [expr {$y + [dict get $geometry gate]}]
            set drain [dict get $geometry drain]
            set source [dict get $geometry source]
            set gate_line [expr {$drain - $side}]
            set via [dict get $row via_$facing]
            set reach [expr {$via + ($facing eq "up" ? 0.15 : -0.15)}]
            set channel [dict get $row [expr {$facing eq "up" ? "channel_above" : "channel_below"}]]
            foreach column [list $drain $source] {
                set cx [expr {$origin + $column}]
                rect m1 [expr {$cx - 0.13}] [expr {min($centre, $reach)}] [expr {$cx + 0.13}] [expr {max($centre, $reach)}]
            }

            # The gate joins its side line beyond the pad, clear of the drain metal, because
            # a long gate over a narrow finger brings its pad within 0.18 um of the drain.
            set outward [expr {$gate > $centre ? 1 : -1}]
            set edge [expr {$centre + $outward * max($w / 2.0 - 0.07, 0.08)}]
            set inner [expr {$outward * max($outward * ($gate - $outward * 0.08), $outward * ($edge + $outward * 0.18))}]
            set outer [expr {$outward * max($outward * ($gate + $outward * 0.08), $outward * ($inner + $outward * 0.16))}]
            set gx [expr {$origin + $gate_line}]
            rect m1 [expr {$gx - 0.105}] [expr {min($inner, $outer)}] $origin [expr {max($inner, $outer)}]
            rect m1 [expr {$gx - 0.105}] [expr {min($inner, $outer, $reach)}] \
                [expr {$gx + 0.105}] [expr {max($inner, $outer, $reach)}]
            foreach column [list $gate_line $drain $source] net [list $gate_net $drain_net $source_net] {
                via 1 [expr {$origin + $column}] $via
                lappend terminals [list [expr {$origin + $column}] $via $net $facing $channel]
            }
        }
        dict set row extent $extent
        lset rows $r $row
    }

    # tie strips and wells
    set strips {}
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        set type [dict get $row type]
        if {$type eq "r"} continue
        lassign [dict get $row extent] x1 x2
        set facing [row_facing $type]
        set strip [dict get $row strip_y]
        set channel [dict get $row [expr {$facing eq "up" ? "channel_above" : "channel_below"}]]
        if {$type eq "n"} {
            set tie [expr {$block in $substrate_ties}]
            lappend strips [list $channel $facing vss $x1 $x2 $strip \
                [expr {$tie ? "psc" : ""}] [expr {$tie ? "psd" : ""}]]
        } else {
            set low [expr {min($strip, [dict get $row via_down]) - 0.55}]
            set high [expr {max($strip, [dict get $row via_up]) + 0.55}]
            foreach segment [lindex $wells $r] {
                lassign $segment net w1 w2
                lappend strips [list $channel $facing $net $w1 $w2 $strip nsc nsd]
                rect nwell [expr {$w1 - 0.4}] $low [expr {$w2 + 0.4}] $high
            }
        }
    }
    foreach strip $strips {
        lassign $strip channel facing net x1 x2 y contact diffusion
        if {$contact ne ""} {
            rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
            rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        }
        set left $x1
        if {$net in {vss vdd}} {
            set x [dict get $trunk_x $net]
            set left [expr {$x - 0.36}]
            via 1 $x $y horizontal
            via 2 $x $y horizontal
            via 3 $x $y horizontal
            rect m2 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
            rect m3 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
        }
        rect m1 $left [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    }

    # stubs to tracks and strips
    # A supply stub ends on its tie strip. Any other net goes on to its track and picks up a
    # strip of its own on the way. Upward stubs are Metal2 and downward ones Metal4, so the
    # two rows of a channel never meet outside their tracks.
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal x via net facing channel
        if {$channel < 0 || $channel >= [llength $channels]} {error "$block: $net faces no channel"}
        set track ""
        foreach line [dict get [lindex $channels $channel] lines] {
            if {$net in [lindex $line 1]} {set track [lindex $line 0]}
        }
        set strip ""
        foreach candidate $strips {
            lassign $candidate strip_channel strip_facing strip_net x1 x2 y
            if {$strip_channel == $channel && $strip_facing eq $facing && $strip_net eq $net
                && $x >= $x1 - 0.6 && $x <= $x2 + 0.6} {
                set strip $y
            }
        }
        if {$strip ne "" && $net in {vss vdd}} {set track ""}
        if {$track eq "" && $strip eq ""} {error "$block: $net has no track or strip in channel $channel"}
        if {$facing eq "up"} {
            set end [expr {$track eq "" ? $strip : $track}]
            rect m2 [expr {$x - 0.1}] $via [expr {$x + 0.1}] [expr {$end + 0.145}]
            if {$track ne ""} {via 2 $x $track}
            if {$strip ne ""} {via 1 $x $strip horizontal}
        } else {
            # Downward terminals reach their strip on Metal2 and their track on Metal4. The
            # stack's own pads reach into the row for their area.
            if {$strip ne ""} {
                rect m2 [expr {$x - 0.1}] [expr {$strip - 0.145}] [expr {$x + 0.1}] $via
                via 1 $x $strip horizontal
            }
            if {$track ne ""} {
                via 2 $x $via vertical
                via 3 $x $via vertical
                rect m2 [expr {$x - 0.1}] [expr {$via - 0.145}] [expr {$x + 0.1}] [expr {$via + 0.575}]
                rect m3 [expr {$x - 0.1}] [expr {$via - 0.145}] [expr {$x + 0.1}] [expr {$via + 0.575}]
                rect m4 [expr {$x - 0.1}] [expr {$track - 0.145}] [expr {$x + 0.1}] [expr {$via + 0.145}]
                via 3 $x $track
            }
        }
        if {$track ne ""} {
            set key [list $channel $net]
            lassign [expr {[dict exists $spans $key] ? [dict get $spans $key] : [list $x $x]}] x1 x2
            dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] $track]
        }
    }

    # tracks, and trunks where a net leaves its channel or is shared with the other blocks
    set channels_of [dict create]
    dict for {key span} $spans {
        dict lappend channels_of [lindex $key 1] [lindex $key 0]
    }
    set trunk_tracks [dict create]
    set pins [dict create]
    dict for {key span} $spans {
        lassign $key channel net
        lassign $span x1 x2 y
        if {[llength [dict get $channels_of $net]] > 1 || $net in $trunk_ports} {
            if {![dict exists $trunk_x $net]} {error "$block: $net runs between channels but has no trunk"}
            set x1 [dict get $trunk_x $net]
            via 3 $x1 $y
            dict lappend trunk_tracks $net $y
        } elseif {$net in $ports($block)} {
            dict set pins $net [list $x1 $y]
        }
        dict set spans $key [list $x1 $x2 $y]
        rect m3 [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
    }
    foreach net $trunk_ports {
        set x [dict get $trunk_x $net]
        rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
        dict set pins $net [list $x [expr {$height / 2.0}]]
    }
    dict for {net ys} $trunk_tracks {
        if {$net in $trunk_ports} continue
        set x [dict get $trunk_x $net]
        rect m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    }

    return [dict create height $height width $width pins $pins]
}

proc build_core {} {
    global blocks ports core_net core_ports scratch out_dir ring
    read_devices

    file mkdir $out_dir
    set offset 0.0
    set top_width 0.0
    foreach block $blocks {
        set result [draw_block $block]
        set origin($block) $offset
        set height [dict get $result height]
        dict for {port pin} [dict get $result pins] {
            set net [expr {[info exists core_net($port)] ? $core_net($port) : $port}]
            set pin_of($net) [list [lindex $pin 0] [expr {[lindex $pin 1] + $offset}]]
        }
        if {$block eq "reference"} {
            edit_cell tintune_reference
            set index 0
            foreach port $ports(reference) {
                label_port $port m4 {*}[dict get [dict get $result pins] $port] [incr index]
            }
        }
        set offset [expr {$offset + $height}]
        set top_width [expr {max($top_width, [dict get $result width])}]
    }

    # The ring sits on top at the right edge, so that its output stage is near the buffer.
    # Its supplies, pd and ictl come along Metal3 from the shared trunks.
    set ring_size [draw_ring]
    set ring_x [expr {$top_width - [dict get $ring_size width]}]
    edit_cell tintune_core
    place tintune_ring $ring_x $offset
    foreach net {pd vss ictl vdd} {
        set x [lindex $pin_of($net) 0]
        set y [expr {$offset + $ring($net)}]
        rect m4 [expr {$x - 0.1}] [expr {$offset - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        via 3 $x $y
        rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$ring_x + 0.1}] [expr {$y + 0.1}]
    }
    set pin_of(out) [list [expr {$top_width - 0.2}] [expr {$offset + $ring(out)}]]

    # pd is labelled where its trunk ends at the ring, above the supplies' labels, so that the
    # macro's pd and supply runs on Metal5 never cross
    set pin_of(pd) [list [lindex $pin_of(pd) 0] [expr {$offset + $ring(pd) - 0.5}]]
    set offset [expr {$offset + [dict get $ring_size height]}]

    # The shared trunks abut from block to block. Ports used by one block only are
    # labelled on their own track.
    foreach block $blocks {
        place tintune_$block 0 $origin($block)
    }
    set index 0
    foreach port $core_ports {
        lassign $pin_of($port) x y
        if {$port eq "out"} {
            rect m2 [expr {$top_width - 0.6}] [expr {$y - 0.145}] $top_width [expr {$y + 0.145}]
            label_port $port m2 $x $y [incr index]
        } elseif {$port in {vdd vss pd}} {
            rect m4 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
            label_port $port m4 $x $y [incr index]
        } else {
            rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
            label_port $port m3 $x $y [incr index]
        }
    }

    # ictl is labelled but is no port, so that benches can probe it even where LVS fails
    lassign $pin_of(ictl) x y
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label ictl c m4

    puts "tintune_core: [format %.2f $top_width] um x [format %.2f $offset] um"
    cellname delete $scratch
    edit_cell tintune_core
    gds write $out_dir/tintune_core.gds
}

# Magic itself exits with 0 after an error, so the script sets the status
if {[catch build_core message]} {
    puts stderr "tintune_core.tcl: $message"
    exit 1
}
quit -noprompt
