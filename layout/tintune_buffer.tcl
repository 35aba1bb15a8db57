# Tintune output buffer, each device placed from the kit's generators and each wire drawn

source layout/metal.tcl
drc off
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}

# Device cell from the generator, with its contact columns and gate pads read from its labels
proc device_cell {type w fingers} {
    global cells
    set key "$type $w $fingers"
    if {[info exists cells($key)]} {return $cells($key)}
    load tintune_scratch
    box values 0 0 0 0
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set top [expr {$type eq "n"}]
    set instance "$type[string map {. _} $w]_$fingers"
    magic::gencell $generator $instance w $w l 0.13 m 1 nf $fingers guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {1 - $top}]
    # The generator names its cells alike in every session, so the core's would clash in the macro
    set name tintune_buffer_$instance
    cellname rename [instance list celldef $instance] $name
    load $name
    set names [expr {$fingers == 1 ? {D S G} : {D0 S1 G0 G1}}]
    foreach label $names {
        select clear
        box values 0 0 0 0
        findlabel $label
        set at($label) [lrange [box values] 0 1]
    }
    erase labels
    select clear
    if {$fingers == 1} {
        set columns [list [lindex $at(D) 0] [lindex $at(S) 0]]
        set gates [list [lindex $at(G) 0]]
        set gate_y [lindex $at(G) 1]
    } else {
        set pitch [expr {[lindex $at(S1) 0] - [lindex $at(D0) 0]}]
        set columns [list [lindex $at(D0) 0] [lindex $at(S1) 0] [expr {[lindex $at(S1) 0] + $pitch}]]
        set gates [list [lindex $at(G0) 0] [lindex $at(G1) 0]]
        set gate_y [lindex $at(G0) 1]
    }
    set centre [lindex $at([lindex $names 0]) 1]
    set cells($key) [dict create cell $name columns $columns gates $gates centre $centre gate $gate_y w $w]
    return $cells($key)
}

# Places a device centred on x with its active bottom at y, and gives the points to wire to
proc device {type w fingers x y} {
    set geometry [device_cell $type $w $fingers]
    set shift [expr {$y - ([dict get $geometry centre] - $w / 2.0)}]
    load tintune_buffer
    place [dict get $geometry cell] $x $shift
    set columns {}
    foreach column [dict get $geometry columns] {lappend columns [expr {$x + $column}]}
    set gates {}
    foreach gate [dict get $geometry gates] {lappend gates [expr {$x + $gate}]}
    return [dict create columns $columns gates $gates mid [expr {$y + $w / 2.0}] w $w \
        outward [expr {$type eq "n" ? -1 : 1}] gate [expr {$shift + [dict get $geometry gate]}]]
}

proc column {device index} {
    return [lindex [dict get $device columns] $index]
}

# Via on a contact column, moved and lengthened away from the gate pad on a narrow device to
# keep Metal1 clear of the pad and above its minimum area
proc column_via {device index} {
    set x [column $device $index]
    set outward [dict get $device outward]
    set y [expr {[dict get $device mid] + $outward * max(0.0, 0.2 - [dict get $device w] / 2.0)}]
    via m1 $x $y
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $outward * 0.3}]
    return $y
}

# Contact column down or up to a rail
proc to_rail {device index rail} {
    set x [column $device $index]
    rect m1 [expr {$x - 0.13}] [dict get $device mid] [expr {$x + 0.13}] $rail
}

# Gate pads of an NMOS and the PMOS above it joined on Metal1, with a via at (x, y) in the gap
proc gate_pair {lower upper x y} {
    set low [dict get $lower gate]
    set high [dict get $upper gate]
    set pads [concat [dict get $lower gates] [dict get $upper gates]]
    set left [tcl::mathfunc::min {*}$pads $x]
    set right [tcl::mathfunc::max {*}$pads $x]
    foreach pad [dict get $upper gates] {
        rect m1 [expr {$pad - 0.13}] [expr {$high - 0.08}] [expr {$pad + 0.13}] [expr {$high + 0.08}]
    }
    set middle [lindex [dict get $lower gates] 0]
    rect m1 [expr {$middle - 0.13}] [expr {$low - 0.08}] [expr {$middle + 0.13}] [expr {$high + 0.08}]
    rect m1 [expr {[tcl::mathfunc::min {*}[dict get $upper gates]] - 0.13}] [expr {$high - 0.08}] \
        [expr {[tcl::mathfunc::max {*}[dict get $upper gates]] + 0.13}] [expr {$high + 0.08}]
    rect m1 [expr {min($middle, $x) - 0.13}] [expr {$y - 0.13}] [expr {max($middle, $x) + 0.13}] [expr {$y + 0.13}]
    via m1 $x $y
}

proc build_buffer {} {
    global out_dir

    # rails and rows, bottom to top, in um
    set width 9.4
    set vss_rail 0.3
    set vdd_rail 5.4
    set nmos_y 1.0
    set pmos_y 3.4
    set channel 2.7

    load tintune_buffer

    # pd inverter, then the NAND's pd_b and in pairs, then the output inverter
    set x {1.5 3.5 5.5 7.7}
    set pdn [device n 0.3 1 [lindex $x 0] $nmos_y]              ;# xpdn
    set pdp [device p 0.6 1 [lindex $x 0] $pmos_y]              ;# xpdp
    set downpd [device n 0.6 1 [lindex $x 1] $nmos_y]           ;# xdownpd
    set uppd [device p 0.3 1 [lindex $x 1] $pmos_y]             ;# xuppd
    set downin [device n 0.6 1 [lindex $x 2] $nmos_y]           ;# xdownin
    set upin [device p 0.6 1 [lindex $x 2] $pmos_y]             ;# xupin
    set downout [device n 1 1 [lindex $x 3] $nmos_y]            ;# xdownout
    set upout [device p 1 2 [lindex $x 3] $pmos_y]              ;# xupout, two 1 um fingers
    load tintune_buffer

    # rails with their ties and the well
    rect m1 0 [expr {$vss_rail - 0.3}] $width [expr {$vss_rail + 0.3}]
    rect psd 0.3 [expr {$vss_rail - 0.15}] [expr {$width - 0.3}] [expr {$vss_rail + 0.15}]
    rect psc 0.37 [expr {$vss_rail - 0.08}] [expr {$width - 0.37}] [expr {$vss_rail + 0.08}]
    rect m1 0 [expr {$vdd_rail - 0.3}] $width [expr {$vdd_rail + 0.3}]
    rect nsd 0.3 [expr {$vdd_rail - 0.15}] [expr {$width - 0.3}] [expr {$vdd_rail + 0.15}]
    rect nsc 0.37 [expr {$vdd_rail - 0.08}] [expr {$width - 0.37}] [expr {$vdd_rail + 0.08}]
    rect nwell 0 [expr {$pmos_y - 0.45}] $width [expr {$vdd_rail + 0.6}]

    # pd inverter: drains on the left, sources to the rails
    to_rail $pdn 1 $vss_rail
    to_rail $pdp 1 $vdd_rail
    set pd_x [expr {[lindex $x 0] + 0.55}]
    gate_pair $pdn $pdp $pd_x $channel
    set pd_b_x [column $pdn 0]
    wire m2 $pd_b_x [column_via $pdn 0] $pd_b_x [column_via $pdp 0]

    # NAND: pd_b pair at the ground end of the stack, in pair at nand
    to_rail $downpd 0 $vss_rail
    to_rail $uppd 0 $vdd_rail
    to_rail $upin 0 $vdd_rail
    set stack_y [dict get $downpd mid]
    rect m1 [column $downpd 1] [expr {$stack_y - 0.13}] [column $downin 0] [expr {$stack_y + 0.13}]
    set pd_b_gate [expr {[lindex $x 1] - 0.55}]
    gate_pair $downpd $uppd $pd_b_gate $channel
    set in_gate [expr {[lindex $x 2] - 0.55}]
    gate_pair $downin $upin $in_gate $channel
    set nand_x [column $downin 1]
    wire m2 $nand_x [column_via $downin 1] $nand_x [column_via $upin 1]
    set uppd_y [column_via $uppd 1]

    # output inverter: NMOS drain on the right, the PMOS's outer fingers joined on Metal2
    to_rail $downout 0 $vss_rail
    to_rail $upout 1 $vdd_rail
    set nand_gate [expr {[lindex $x 3] - 0.55}]
    gate_pair $downout $upout $nand_gate $channel
    set out_y [dict get $upout mid]
    foreach index {0 2} {column_via $upout $index}
    wire m2 [column $downout 1] [column_via $downout 1] [column $downout 1] $out_y
    wire m2 [column $upout 0] $out_y $width $out_y

    # Metal3 lines between the columns, each at its own height
    set pd_b_y 2.2
    set in_y 3.2
    wire m2 $pd_b_gate $channel $pd_b_gate $pd_b_y
    via m2 $pd_b_x $pd_b_y
    via m2 $pd_b_gate $pd_b_y
    wire m3 $pd_b_x $pd_b_y $pd_b_gate $pd_b_y

    # Metal2 of a lone via pair lengthened to its minimum area
    via m2 $pd_x $channel
    wire m2 $pd_x [expr {$channel - 0.26}] $pd_x [expr {$channel + 0.26}]
    wire m3 0 $channel $pd_x $channel

    wire m2 $in_gate $channel $in_gate $in_y
    via m2 $in_gate $in_y
    wire m3 0 $in_y $in_gate $in_y

    set uppd_x [column $uppd 1]
    wire m2 $uppd_x $uppd_y $uppd_x $channel
    foreach point [list $uppd_x $nand_x $nand_gate] {via m2 $point $channel}
    wire m2 $nand_gate [expr {$channel - 0.26}] $nand_gate [expr {$channel + 0.26}]
    wire m3 $uppd_x $channel $nand_gate $channel

    # ports
    label_port vdd m1 0.15 $vdd_rail 1
    label_port vss m1 0.15 $vss_rail 2
    label_port pd m3 1.0 $channel 3
    label_port in m3 0.15 $in_y 4
    label_port out m2 [expr {$width - 0.15}] $out_y 5

    cellname delete tintune_scratch
    load tintune_buffer
    file mkdir $out_dir
    gds write $out_dir/tintune_buffer.gds
    puts "tintune_buffer: $width um x [expr {$vdd_rail + 0.6}] um"
}

if {[catch build_buffer message]} {
    puts stderr "tintune_buffer.tcl: $message"
    exit 1
}
quit -noprompt
