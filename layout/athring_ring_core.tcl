# athring ring core layout

# Device sizes, W as the schematic total
set pair_w 32
set pair_l 0.15
set pair_nf 8
set aux_w 6.4
set aux_l 0.15
set aux_nf 4
set cross_w 24
set cross_l 0.35
set cross_nf 8
set load_w 32
set load_l 0.35
set load_nf 8
set cap_w 4
set cap_l 0.5
set tail_w 20
set tail_l 0.25
set tail_nf 4
set reservoir_w 4
set reservoir_l 5
set switch_w 8
set switch_nf 2
set clamp_w 2
set inverter_p_w 1
set inverter_n_w 0.5
set switch_l 0.15
set replica_p_w 17.5
set replica_p_l 0.35
set replica_p_nf 6
set replica_n_w 4.8
set replica_n_l 0.15
set amp_tail_w 32
set amp_tail_nf 4
set amp_in_w 16
set amp_in_nf 2
set amp_l 1
set mirror_w 12
set mirror_l 2
set filter_cap_w 10
set filter_cap_l 10
set filter_res_w 0.35
set filter_res_l 25
set zero_res_w 1
set zero_res_l 11
set mim_size 20
set pulldown_p_w 0.42
set pulldown_p_l 20
set pulldown_bias_w 2
set pulldown_w 0.42
set pulldown_l 1
set startup_w 0.42
set startup_l 0.84

# Ring bus taps of each stage: out p, out n, in p, in n, aux p, aux n
set stages {
    {p1 n1 p3 n3 n2 p2}
    {p2 n2 p1 n1 n3 p3}
    {p3 n3 p2 n2 n1 p1}
}
set tracks {p1 n1 p2 n2 p3 n3}

# Tail array units from left to right: D dummy, R reference
set tail_units {D A B C C B A R A B C C B A D}

# Floor plan
set stage_pitch 15.5
set track_pitch 2.0
set y_tail 7.44
set y_n2 20.14
set y_n1 26.14
set y_bus 32.9
set y_p2 49.1
set y_p1 54.1
set ring_x 23.6
set ring_left -30.2
set replica_x -27.0

# Riser columns about each stage axis
set column [dict create outp -1.2 outn 1.2 tail 0 auxp -2.65 auxn 2.65 inp -4.1 inn 4.1]

proc coord {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box values [coord [expr {min($x1, $x2)}]] [coord [expr {min($y1, $y2)}]] \
        [coord [expr {max($x1, $x2)}]] [coord [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.42}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {kind x y} {
    set half [expr {[dict get {via1 0.26 via2 0.28 via3 0.32} $kind] / 2.0}]
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Stack vias from metal1 up to the given via
proc stack {x y top} {
    foreach kind {via1 via2 via3} {
        via $kind $x $y
        if {$kind eq $top} break
        # Keep metal3 pads above their minimum area
        if {$kind eq "via2"} {rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    }
}

proc label_port {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Finger pitch of the kit's generator
proc pitch {l nf} {
    if {$nf > 1} {set l [expr {max($l, 0.19)}]}
    return [expr {$l + 0.29}]
}

# Place a kit device with its diffusion centred at x y and return its geometry
proc device {name type w l nf x y {flip 0} {contacts {}}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 0 {*}$contacts]
    pushstack $cell
    select top cell
    select clear
    select area ndiff,pdiff,ndiffc,pdiffc
    set scale [cif scale out]
    lassign [select bbox] x1 y1 x2 y2
    popstack
    set origin [list [coord [expr {($x1 + $x2) * $scale / 2.0}]] [coord [expr {($y1 + $y2) * $scale / 2.0}]]]
    set orient [expr {$flip ? "h" : "0"}]
    set use [getcell $cell $orient child {*}$origin parent [coord $x] [coord $y]]
    select cell $use
    identify $name
    select clear
    set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    return [dict create x $x y $y w $w l $l nf $nf flip $flip pitch [pitch $l $nf] \
        pad [expr {$w / 2.0 + $gap}]]
}

proc strip_x {d k} {
    set sign [expr {[dict get $d flip] ? -1 : 1}]
    return [expr {[dict get $d x] + $sign * ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# Gate contacts alternate top and bottom on short multi-finger devices
proc alternating {d} {
    return [expr {[dict get $d nf] > 1 && [dict get $d l] < 0.26}]
}

proc pad_xs {d side} {
    set sign [expr {[dict get $d flip] ? -1 : 1}]
    set nf [dict get $d nf]
    set result {}
    for {set j 0} {$j < $nf} {incr j} {
        if {[alternating $d] && (($side eq "top") != ($j % 2 == 1))} continue
        lappend result [expr {[dict get $d x] + $sign * ($j - ($nf - 1) / 2.0) * [dict get $d pitch]}]
    }
    return $result
}

proc pad_y {d side} {
    set offset [dict get $d pad]
    return [expr {[dict get $d y] + ($side eq "top" ? $offset : -$offset)}]
}

# Strap the gate contacts of one side in metal1, reaching the extra x values
proc gate_strap {side devices {reach {}}} {
    set xs $reach
    foreach d $devices {
        set half [expr {(max(0.17, [dict get $d l] - 0.16) + 0.12) / 2.0}]
        foreach x [pad_xs $d $side] {
            lappend xs [expr {$x - $half}] [expr {$x + $half}]
        }
    }
    set xs [lsort -real $xs]
    set d [lindex $devices 0]
    set y [pad_y $d $side]
    rect m1 [lindex $xs 0] [expr {$y - 0.115}] [lindex $xs end] [expr {$y + 0.115}]
}

# Link the top and bottom gate straps beside a device
proc gate_link {d x} {
    rect m1 [expr {$x - 0.115}] [expr {[pad_y $d bottom] - 0.115}] \
        [expr {$x + 0.115}] [expr {[pad_y $d top] + 0.115}]
}

proc tap_strips {d parity y} {
    for {set k $parity} {$k <= [dict get $d nf]} {incr k 2} {
        via via1 [strip_x $d $k] $y
    }
}

# Pair row A B B A about x0; A halves outside, B halves inside
proc pair_row {prefix type x0 y w l nf linked} {
    set p [pitch $l $nf]
    set width [expr {$nf * $p + 0.29}]
    if {$linked} {
        set inner [expr {$nf * $p / 2.0 + 0.9}]
    } else {
        set inner [expr {$width / 2.0 + 0.3}]
    }
    set outer [expr {$inner + $width + 0.7}]
    # Contacts only where the gate lines run, when the generator allows it
    set a_contacts {}
    set b_contacts {}
    if {$nf == 1 || $l >= 0.26} {
        set a_contacts {topc 1 botc 0}
        set b_contacts {topc 0 botc 1}
    }
    set row [dict create]
    dict set row aL [device ${prefix}a1 $type $w $l $nf [expr {$x0 - $outer}] $y 0 $a_contacts]
    dict set row bL [device ${prefix}b1 $type $w $l $nf [expr {$x0 - $inner}] $y 0 $b_contacts]
    dict set row bR [device ${prefix}b2 $type $w $l $nf [expr {$x0 + $inner}] $y 1 $b_contacts]
    dict set row aR [device ${prefix}a2 $type $w $l $nf [expr {$x0 + $outer}] $y 1 $a_contacts]
    dict set row x0 $x0
    dict set row link [expr {$nf * $p / 2.0 + 0.45}]
    return $row
}

# Gate straps, gate lines and drain and source straps of a pair row.
# The A gates meet on the top line and the B gates on the bottom line,
# which runs only out to bottom_reach when that is given. The drains of A
# go to the strap at y + a_side * s and those of B to the other one.
proc wire_row {row a_side {bottom_reach {}}} {
    set x0 [dict get $row x0]
    set aL [dict get $row aL]
    set aR [dict get $row aR]
    set bL [dict get $row bL]
    set bR [dict get $row bR]
    set y [dict get $aL y]
    set link [dict get $row link]

    # Strap the gates
    if {[alternating $aL]} {
        foreach d [list $aL $aR] sign {-1 1} {
            set x [expr {[dict get $d x] + $sign * $link}]
            gate_strap top [list $d] $x
            gate_strap bottom [list $d] $x
            gate_link $d $x
        }
        gate_strap top [list $bL $bR]
        gate_strap bottom [list $bL $bR]
        foreach d [list $bL $bR] sign {1 -1} {
            gate_link $d [expr {[dict get $d x] + $sign * $link}]
        }
    } else {
        gate_strap top [list $aL]
        gate_strap top [list $aR]
        gate_strap bottom [list $bL $bR]
    }

    # Join the gates on metal2 lines
    set top [pad_y $aL top]
    set bottom [pad_y $aL bottom]
    hwire m2 $top [dict get $aL x] [dict get $aR x]
    if {$bottom_reach eq ""} {
        hwire m2 $bottom [dict get $aL x] [dict get $aR x]
    } else {
        hwire m2 $bottom $x0 $bottom_reach
    }
    via via1 [dict get $aL x] $top
    via via1 [dict get $aR x] $top
    via via1 $x0 $bottom

    # Strap drains and sources
    set s [expr {min([dict get $aL w] / 2.0 - 0.25, 1.2)}]
    set left [strip_x $aL 0]
    set right [strip_x $aR 0]
    foreach offset [list $s 0 -$s] {
        hwire m2 [expr {$y + $offset}] $left $right
    }
    foreach d [list $aL $aR $bL $bR] side [list $a_side $a_side [expr {-$a_side}] [expr {-$a_side}]] {
        tap_strips $d 0 $y
        tap_strips $d 1 [expr {$y + $side * $s}]
    }
    return $s
}

# One delay stage about the axis x0
proc stage {index x0 taps} {
    global pair_w pair_l pair_nf aux_w aux_l aux_nf cross_w cross_l cross_nf
    global load_w load_l load_nf cap_w cap_l y_n1 y_n2 y_p1 y_p2 y_bus
    global column tracks track_pitch

    set prefix s$index
    set n1 [pair_row ${prefix}_n1 nfet_01v8_lvt $x0 $y_n1 \
        [expr {$pair_w / double($pair_nf)}] $pair_l [expr {$pair_nf / 2}] 1]
    set n2 [pair_row ${prefix}_n2 nfet_01v8_lvt $x0 $y_n2 \
        [expr {$aux_w / double($aux_nf)}] $aux_l [expr {$aux_nf / 2}] 1]
    set p2 [pair_row ${prefix}_p2 pfet_01v8_lvt $x0 $y_p2 \
        [expr {$cross_w / double($cross_nf)}] $cross_l [expr {$cross_nf / 2}] 0]
    set p1 [pair_row ${prefix}_p1 pfet_01v8_lvt $x0 $y_p1 \
        [expr {$load_w / double($load_nf)}] $load_l [expr {$load_nf / 2}] 0]

    # Primary pair M1 outside, M2 inside
    set s_n1 [wire_row $n1 1]
    # Auxiliary pair M4 outside, M3 inside
    set s_n2 [wire_row $n2 -1]
    # Cross-coupled pair M5 outside, M6 inside
    set s_p2 [wire_row $p2 1 [expr {$x0 + [dict get $column outp]}]]
    # Diode loads M7 outside, M8 inside
    set s_p1 [wire_row $p1 1 [expr {$x0 + [dict get $column outn]}]]

    # Place the load capacitors beside the auxiliary row
    set edge_x [expr {[dict get [dict get $n2 aR] x] + [dict get $n2 link] + 0.115}]
    set offset [expr {$edge_x - $x0 + 0.6 + ($cap_l + 0.58) / 2.0}]
    foreach sign {-1 1} net {outp outn} {
        set x [expr {$x0 + $sign * $offset}]
        set d [device ${prefix}_c[expr {$sign < 0 ? 1 : 2}] nfet_01v8 $cap_w $cap_l 1 $x $y_n2 [expr {$sign > 0}] {topc 1 botc 0}]
        set y [pad_y $d top]
        set spine [expr {$x0 + [dict get $column $net]}]
        gate_strap top [list $d] $spine
        # Keep the via clear of the vss line, also for narrower capacitors
        set y_via [expr {max($y, $y_n2 + 2.8)}]
        rect m1 [expr {$spine - 0.13}] $y [expr {$spine + 0.13}] $y_via
        via via1 $spine $y_via
        via via2 $spine $y_via
        set tie [expr {$y_n2 - min(2.0, $cap_w / 2.0 - 0.25)}]
        foreach k {0 1} {
            set sx [strip_x $d $k]
            via via1 $sx $tie
            vwire m2 $sx $tie [expr {$y_n2 - 2.0}] 0.26
        }
        # Merge the two ties into one strap, because a short capacitor leaves
        # them closer than the metal2 spacing
        set left [expr {min([strip_x $d 0], [strip_x $d 1])}]
        set right [expr {max([strip_x $d 0], [strip_x $d 1])}]
        rect m2 [expr {$left - 0.13}] [expr {$y_n2 - 2.13}] [expr {$right + 0.13}] [expr {$tie + 0.13}]
    }
    # Output spines from the auxiliary row to the top load row
    set y_low [expr {$y_n2 - $s_n2}]
    set y_high [pad_y [dict get $p1 aL] top]
    foreach net {outp outn} sign {1 -1} {
        set x [expr {$x0 + [dict get $column $net]}]
        vwire m3 $x $y_low $y_high
        via via2 $x [expr {$y_n1 + $sign * $s_n1}]
        via via2 $x [expr {$y_n2 + $sign * $s_n2}]
        via via2 $x [expr {$y_p2 + $sign * $s_p2}]
        via via2 $x [expr {$y_p1 + $sign * $s_p1}]
    }
    # PMOS gates: the outside halves take the long top line, outn in the
    # cross-coupled row and outp in the load row, which keeps p and n equal
    foreach row [list $p2 $p1] a_net {outn outp} b_net {outp outn} {
        via via2 [expr {$x0 + [dict get $column $a_net]}] [pad_y [dict get $row aL] top]
        via via2 [expr {$x0 + [dict get $column $b_net]}] [pad_y [dict get $row aL] bottom]
    }

    # Tail spine, continued down to the tail array by the caller
    via via2 $x0 $y_n1
    via via2 $x0 $y_n2

    # Input risers from the gate lines up to the ring bus. Every riser
    # starts at the bottom line of its row and ends at the top track, so
    # that every ring net gets the same riser length whatever its track.
    set y_top [expr {$y_bus + ([llength $tracks] - 1) * $track_pitch}]
    set inputs [dict create \
        inp [list [pad_y [dict get $n1 aL] top] [lindex $taps 2]] \
        inn [list [pad_y [dict get $n1 aL] bottom] [lindex $taps 3]] \
        auxn [list [pad_y [dict get $n2 aL] top] [lindex $taps 5]] \
        auxp [list [pad_y [dict get $n2 aL] bottom] [lindex $taps 4]]]
    dict for {net spec} $inputs {
        lassign $spec y track
        set y_start [expr {$net in {inp inn} ? [pad_y [dict get $n1 aL] bottom] : [pad_y [dict get $n2 aL] bottom]}]
        set x [expr {$x0 + [dict get $column $net]}]
        set y_track [expr {$y_bus + [lsearch $tracks $track] * $track_pitch}]
        vwire m3 $x [expr {min($y, $y_start)}] $y_top
        via via2 $x $y
        via via3 $x $y_track
    }

    # Outputs onto the ring bus
    foreach net {outp outn} track [lrange $taps 0 1] {
        set x [expr {$x0 + [dict get $column $net]}]
        via via3 $x [expr {$y_bus + [lsearch $tracks $track] * $track_pitch}]
    }
}

# Tap ring on the contact centre lines x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $types {viagb 90 viagt 90 viagl 90 viagr 90}]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    at $x $y $x $y
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

# Resistor segment of the kit's generator, turned to run along x when across is set
proc resistor {name w l x y {across 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w $w wmax $w l $l guard 0]
    set use [getcell $cell [expr {$across ? "90" : "0"}] child 0 0 parent [coord $x] [coord $y]]
    select cell $use
    identify $name
    select clear
    # Centre of each end contact, measured from the body centre
    return [expr {$l / 2.0 + 0.58}]
}

# Diode strap: gate strap of one side joined to the given strips
proc diode {d side strips} {
    set y [pad_y $d $side]
    set xs {}
    foreach k $strips {
        set x [strip_x $d $k]
        lappend xs $x
        rect m1 [expr {$x - 0.115}] [dict get $d y] [expr {$x + 0.115}] $y
    }
    gate_strap $side [list $d] $xs
}

proc build {} {
    global stages tracks tail_units stage_pitch track_pitch ring_x ring_left replica_x
    global y_tail y_n1 y_n2 y_p1 y_p2 y_bus column
    global tail_w tail_l tail_nf reservoir_w reservoir_l cap_w
    global switch_w switch_nf clamp_w inverter_p_w inverter_n_w switch_l
    global replica_p_w replica_p_l replica_p_nf replica_n_w replica_n_l
    global amp_tail_w amp_tail_nf amp_in_w amp_in_nf amp_l mirror_w mirror_l
    global filter_cap_w filter_cap_l filter_res_w filter_res_l zero_res_w zero_res_l mim_size
    global pulldown_p_w pulldown_p_l pulldown_bias_w pulldown_w pulldown_l startup_w startup_l

    units internal
    snap internal
    load athring_ring_core
    catch {cellname delete (UNNAMED)}

    # Draw the three identical stages
    set axes {}
    foreach taps $stages index {1 2 3} {
        set x0 [expr {($index - 2) * $stage_pitch}]
        lappend axes $x0
        puts "athring_ring_core: stage $index at x = $x0 um"
        stage $index $x0 $taps
    }

    # Ring bus: six equal tracks over the whole row
    set bus_left [expr {[lindex $axes 0] + [dict get $column inp]}]
    set bus_right [expr {[lindex $axes end] + [dict get $column inn]}]
    foreach net $tracks i {0 1 2 3 4 5} {
        set y [expr {$y_bus + $i * $track_pitch}]
        hwire m4 $y $bus_left $bus_right 0.34
        label_port $net m4 $bus_left $y
    }

    # Shield tracks outside the bus, so the end tracks see two neighbours
    set n_top [expr {$y_n1 + 3.44}]
    set p_bottom [expr {$y_p2 - 3.0}]
    foreach y [list [expr {$y_bus - $track_pitch}] [expr {$y_bus + [llength $tracks] * $track_pitch}]] \
        ring_y [list $n_top $p_bottom] {
        hwire m4 $y $bus_left $bus_right 0.34
        foreach x [list [expr {-$stage_pitch / 2.0}] [expr {$stage_pitch / 2.0}]] {
            rect m1 [expr {$x - 0.2}] $ring_y [expr {$x + 0.2}] $y
            stack $x $y via3
        }
    }

    # NMOS and PMOS guard rings of the stages, the replica stage on the left
    set n_bottom [expr {$y_n2 - $cap_w / 2.0 - 0.44 - 1.0}]
    set p_top [expr {$y_p1 + 3.5}]
    ring p $ring_left $n_bottom $ring_x $n_top
    ring n $ring_left $p_bottom $ring_x $p_top

    # Supply lines to the ring sides
    foreach y [list [expr {$y_n2 - 2.0}] [expr {$y_n2 + 2.0}] $y_p2 $y_p1] {
        hwire m2 $y $ring_left $ring_x
        via via1 $ring_left $y
        via via1 $ring_x $y
    }

    # Replica stage: diode load in the load row, diode pair device in the pair row
    puts "athring_ring_core: replica stage"
    set top {topc 1 botc 0}
    set bottom {topc 0 botc 1}
    set load [device replica_p pfet_01v8_lvt [expr {$replica_p_w / double($replica_p_nf)}] \
        $replica_p_l $replica_p_nf $replica_x $y_p1 0 $top]
    set pair [device replica_n nfet_01v8_lvt $replica_n_w $replica_n_l 1 $replica_x $y_n1 0 $top]
    set y_vrd [expr {$y_p1 - 1.2}]
    for {set k 0} {$k <= $replica_p_nf} {incr k} {
        via via1 [strip_x $load $k] [expr {$k % 2 ? $y_vrd : $y_p1}]
    }
    hwire m2 $y_vrd [strip_x $load 1] [strip_x $load [expr {$replica_p_nf - 1}]]
    diode $load top {1 3 5}
    diode $pair top {1}
    set x_vrd [strip_x $pair 1]
    stack $x_vrd [expr {$y_n1 + 1.0}] via2
    vwire m3 $x_vrd [expr {$y_n1 + 1.0}] $y_vrd
    via via2 $x_vrd $y_vrd

    # Tail row fingers: the replica unit T at the left end beside a dummy
    # finger, two dummy fingers on the right to keep the row centred
    puts "athring_ring_core: tail array, reservoir and EN switch"
    set fingers {T D}
    foreach unit $tail_units {
        lappend fingers {*}[lrepeat $tail_nf $unit]
    }
    lappend fingers D D
    set unit_w [expr {$tail_w / double($tail_nf)}]
    set nf [llength $fingers]
    set tail [device tail nfet_01v8 $unit_w $tail_l $nf 0 $y_tail]
    set row_left [strip_x $tail 0]
    set row_right [strip_x $tail $nf]
    set straps [dict create A 1.6 B 0.8 C 0.0 D -0.8 R -1.6 T 1.6]
    set ring_half [expr {$unit_w / 2.0 + 3.94}]
    set y_gline [expr {$y_tail + 3.76}]
    set y_low [expr {$y_tail - 3.74}]

    # Reservoir on the left, EN switch and inverter on the right
    set reservoir_x [expr {$row_left - 1.6 - ($reservoir_l + 0.29) / 2.0}]
    set p_left [expr {$reservoir_x - ($reservoir_l + 0.29) / 2.0 - 1.3}]
    set switch_x [expr {$row_right + 1.1}]
    set reservoir [device reservoir nfet_01v8 $reservoir_w $reservoir_l 1 $reservoir_x $y_tail 0 $top]
    set switch_fw [expr {$switch_w / double($switch_nf)}]
    set clamp [device clamp nfet_01v8 $clamp_w $switch_l 1 [expr {$switch_x + 1.1}] $y_tail 0 $bottom]
    set pass_n [device pass_n nfet_01v8 $switch_fw $switch_l $switch_nf [expr {$switch_x + 2.6}] $y_tail]
    set inv_n [device inv_n nfet_01v8 $inverter_n_w $switch_l 1 [expr {$switch_x + 4.3}] $y_tail 0 $top]
    set p_right [expr {$switch_x + 5.6}]
    set n_left [expr {$p_right + 1.2}]
    set pass_p [device pass_p pfet_01v8 $switch_fw $switch_l $switch_nf [expr {$n_left + 1.4}] $y_tail]
    set inv_p [device inv_p pfet_01v8 $inverter_p_w $switch_l 1 [expr {$n_left + 3.1}] $y_tail 0 $top]
    set n_right [expr {$n_left + 4.3}]

    # Tap sources and drains by unit
    set taps [dict create]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0} {
            set unit T
        } elseif {$k % 2 == 0} {
            set unit D
        } else {
            set unit [lindex $fingers $k]
        }
        set x [strip_x $tail $k]
        via via1 $x [expr {$y_tail + [dict get $straps $unit]}]
        dict lappend taps $unit $x
    }

    # Straps along the row: tail nets over their units, vss out to the
    # reservoir and the clamp, tref and vrep out to the regulator
    set x_tref -31.6
    set x_gline -32.4
    set x_vrep -30.8
    foreach unit {A B C} {
        set xs [lsort -real [dict get $taps $unit]]
        hwire m2 [expr {$y_tail + [dict get $straps $unit]}] [lindex $xs 0] [lindex $xs end]
    }
    hwire m2 [expr {$y_tail + [dict get $straps D]}] $p_left [strip_x $clamp 0]
    hwire m2 [expr {$y_tail + [dict get $straps R]}] $x_tref [lindex [dict get $taps R] end]
    hwire m2 [expr {$y_tail + [dict get $straps T]}] $x_vrep $row_left
    via via1 $p_left [expr {$y_tail + [dict get $straps D]}]

    # Strap the gates: tail units on two segments, the rest by unit
    set tail_x {}
    foreach side {top bottom} {
        set y [pad_y $tail $side]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set groups [dict create]
        for {set j 0} {$j < $nf} {incr j} {
            if {($side eq "top") != ($j % 2 == 1)} continue
            set unit [lindex $fingers $j]
            set half [expr {$j < $nf / 2 ? "left" : "right"}]
            set x [expr {[dict get $tail x] + ($j - ($nf - 1) / 2.0) * [dict get $tail pitch]}]
            if {$unit in {A B C}} {
                dict lappend groups tail_$half $x
            } elseif {$unit eq "D"} {
                dict lappend groups D_$half $x
            } else {
                dict lappend groups $unit $x
            }
        }
        dict for {key xs} $groups {
            set x1 [expr {[lindex $xs 0] - 0.145}]
            set x2 [expr {[lindex $xs end] + 0.145}]
            rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
            switch -glob $key {
                D_* {
                    # Dummy gates out to the ring
                    set x [lindex $xs 0]
                    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y_tail + $sign * $ring_half}]
                }
                tail_* {
                    via via1 [expr {($x1 + $x2) / 2.0}] $y
                    lappend tail_x $x1
                }
                R {
                    # Reference gates to the gate line, the bottom ones over metal3
                    if {$side eq "top"} {
                        set x_link [lindex $xs end]
                    }
                    set x $x_link
                    rect m1 $x1 [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
                    set y_end [expr {$side eq "top" ? $y_gline : $y_low}]
                    rect m1 [expr {$x - 0.145}] [expr {min($y, $y_end)}] [expr {$x + 0.145}] [expr {max($y, $y_end)}]
                    stack $x $y_end via2
                }
                T {
                    # Replica gate to the gate line beside the row
                    set x [lindex $xs 0]
                    set x_replica [expr {$row_left - 0.8}]
                    rect m1 [expr {$x - 0.145}] $y_low [expr {$x + 0.145}] $y
                    hwire m1 $y_low $x_replica $x 0.29
                    stack $x_replica $y_low via2
                    vwire m3 $x_replica $y_low $y_gline
                    via via2 $x_replica $y_gline
                }
            }
        }
        hwire m2 $y [lindex [lsort -real $tail_x] 0] $switch_x
        via via2 $switch_x $y
    }
    vwire m3 $x_link $y_low $y_gline
    vwire m3 $switch_x [pad_y $tail bottom] [pad_y $tail top]

    # Tail spines from the stages down to their straps
    set jog 15.0
    foreach x0 $axes drop {-6.0 0.0 6.0} unit {A B C} {
        set y [expr {$y_tail + [dict get $straps $unit]}]
        vwire m3 $x0 $jog $y_n1
        hwire m3 $jog $x0 $drop 0.42
        vwire m3 $drop $y $jog
        via via2 $drop $y
    }

    # Reservoir: body, source and drain on vss, gate on the gate line
    foreach k {0 1} {
        via via1 [strip_x $reservoir $k] [expr {$y_tail + [dict get $straps D]}]
    }
    gate_strap top [list $reservoir]
    rect m1 [expr {$reservoir_x - 0.145}] [pad_y $reservoir top] [expr {$reservoir_x + 0.145}] $y_gline
    via via1 $reservoir_x $y_gline

    # Gate line from the regulator over the row to the pass devices
    set x_pass [dict get $pass_n x]
    hwire m2 $y_gline $x_gline $x_pass
    via via2 $x_gline $y_gline

    # tgate: tail gates, pass devices and clamp
    set y [expr {$y_tail + 1.6}]
    hwire m2 $y $switch_x [strip_x $pass_p 2]
    via via2 $switch_x $y
    foreach d [list $pass_n $pass_p] {
        via via1 [strip_x $d 0] $y
        via via1 [strip_x $d 2] $y
    }
    set y [expr {$y_tail + 0.6}]
    hwire m2 $y [strip_x $clamp 1] [strip_x $pass_n 0]
    via via1 [strip_x $clamp 1] $y
    via via1 [strip_x $pass_n 0] $y

    # Clamp source to vss, pass devices to the gate line
    via via1 [strip_x $clamp 0] [expr {$y_tail + [dict get $straps D]}]
    set y [expr {$y_tail + [dict get $straps R]}]
    hwire m2 $y $x_pass [strip_x $pass_p 1]
    via via1 [strip_x $pass_n 1] $y
    via via1 [strip_x $pass_p 1] $y
    via via2 $x_pass $y
    vwire m3 $x_pass $y $y_gline
    via via2 $x_pass $y_gline

    # Pass gates on both sides, linked beside the devices
    foreach d [list $pass_n $pass_p] {
        set x [expr {[dict get $d x] + [dict get $d pitch] + 0.45}]
        gate_strap top [list $d] $x
        gate_strap bottom [list $d] $x
        gate_link $d $x
    }

    # en: pass NMOS and inverter gates
    set y_en [pad_y $pass_n top]
    foreach d [list $inv_n $inv_p] {
        set x [dict get $d x]
        rect m1 [expr {$x - 0.145}] [pad_y $d top] [expr {$x + 0.145}] $y_en
    }
    set x_en [expr {[dict get $inv_p x] + 0.6}]
    hwire m2 $y_en $x_pass $x_en
    foreach d [list $inv_n $inv_p] {
        gate_strap top [list $d]
        via via1 [dict get $d x] $y_en
    }
    via via1 $x_pass $y_en
    label_port en m2 $x_en $y_en

    # en_b: inverter drains, clamp and pass PMOS gates
    set y_enb [pad_y $pass_p bottom]
    set x [dict get $clamp x]
    rect m1 [expr {$x - 0.145}] $y_enb [expr {$x + 0.145}] [pad_y $clamp bottom]
    hwire m2 $y_enb $x [dict get $pass_p x]
    via via1 $x $y_enb
    via via1 [dict get $pass_p x] $y_enb
    hwire m2 $y_tail [strip_x $inv_n 0] [strip_x $inv_p 0]
    via via1 [strip_x $inv_n 0] $y_tail
    via via1 [strip_x $inv_p 0] $y_tail
    set x [expr {($p_right + $n_left) / 2.0}]
    vwire m3 $x $y_enb $y_tail
    via via2 $x $y_enb
    via via2 $x $y_tail

    # Inverter sources to their rings
    rect m1 [strip_x $inv_n 1] [expr {$y_tail - 0.115}] $p_right [expr {$y_tail + 0.115}]
    rect m1 [strip_x $inv_p 1] [expr {$y_tail - 0.115}] $n_right [expr {$y_tail + 0.115}]

    # Tail region rings
    ring p $p_left [expr {$y_tail - $ring_half}] $p_right [expr {$y_tail + $ring_half}]
    ring n $n_left [expr {$y_tail - 3.3}] $n_right [expr {$y_tail + 3.3}]

    # Regulator: mirror and pull-down in an NMOS ring, the amplifier's PMOS,
    # the filter capacitor and the bias device in a PMOS ring above it
    puts "athring_ring_core: tail regulator"
    set y_an 7.85
    set y_ap 24.2
    set y_bias 31.3
    set x_mirror -44.3
    set mirror_pitch [expr {$mirror_l + 0.29}]
    set mirror [device mirror nfet_01v8 $mirror_w $mirror_l 2 $x_mirror $y_an 0 $top]
    set bias_n [device pulldown_bias nfet_01v8 $pulldown_bias_w $pulldown_l 1 -38.5 $y_an 0 $bottom]
    set pulldown [device pulldown nfet_01v8 $pulldown_w $pulldown_l 1 -35.5 $y_an 0 $bottom]
    set startup [device startup nfet_01v8 $startup_w $startup_l 1 -40.55 $y_an 0 $top]
    set amp_fw [expr {$amp_in_w / double($amp_in_nf)}]
    set in_ref [device amp_ref pfet_01v8_lvt $amp_fw $amp_l $amp_in_nf \
        [expr {$x_mirror - $mirror_pitch}] $y_ap 0 $top]
    set in_rep [device amp_rep pfet_01v8_lvt $amp_fw $amp_l $amp_in_nf \
        [expr {$x_mirror + $mirror_pitch}] $y_ap 0 $bottom]
    set amp_tail [device amp_tail pfet_01v8 [expr {$amp_tail_w / double($amp_tail_nf)}] \
        $amp_l $amp_tail_nf -36.9 $y_ap 0 $bottom]
    set filter_cap [device filter_cap pfet_01v8 $filter_cap_w $filter_cap_l 1 -55.0 $y_ap 0 $bottom]
    set bias_p [device pulldown_load pfet_01v8 $pulldown_p_w $pulldown_p_l 1 \
        [expr {-37.855 - ($pulldown_p_l + 0.29) / 2.0}] $y_bias 0 $bottom]
    set reg_right -33.0
    set reg_left -61.7
    ring p -50.0 0.6 $reg_right 15.1
    ring n $reg_left 16.9 $reg_right 33.0

    # Mirror: vmir on the left strip, aout on the right, vss between
    diode $mirror top {0}
    via via1 [strip_x $mirror 1] [expr {$y_an - 3.0}]
    hwire m2 [expr {$y_an - 3.0}] -50.0 [strip_x $mirror 1]
    via via1 -50.0 [expr {$y_an - 3.0}]

    # Pull-down sources up to the ring
    foreach d [list $bias_n $pulldown] {
        vwire m1 [strip_x $d 0] $y_an 15.1 0.23
    }

    # Amplifier: amps on the input outer strips and the tail drains
    set y_amps [expr {$y_ap - 2.5}]
    set y_vdd [expr {$y_ap + 2.5}]
    foreach d [list $in_ref $in_rep] {
        via via1 [strip_x $d 0] $y_amps
        via via1 [strip_x $d 2] $y_amps
    }
    foreach k {0 1 2 3 4} {
        via via1 [strip_x $amp_tail $k] [expr {$k % 2 ? $y_amps : $y_vdd}]
    }
    hwire m2 $y_amps [strip_x $in_ref 0] [strip_x $amp_tail 3]
    via via1 [strip_x $filter_cap 0] $y_vdd
    via via1 [strip_x $filter_cap 1] $y_vdd
    hwire m2 $y_vdd $reg_left $reg_right
    via via1 $reg_left $y_vdd
    via via1 $reg_right $y_vdd

    # vmir and aout up from the mirror to the input drains
    foreach k {0 2} d [list $in_ref $in_rep] net {vmir aout} {
        set x [strip_x $mirror $k]
        stack $x $y_an via2
        vwire m3 $x $y_an $y_ap
        stack $x $y_ap via2
    }
    label_port aout m3 [strip_x $mirror 2] [expr {($y_an + $y_ap) / 2.0}]

    # Input gates: tref on top, vrepf below; the tail gate takes vbp
    gate_strap top [list $in_ref]
    set y_ref [pad_y $in_ref top]
    via via1 [dict get $in_ref x] $y_ref
    hwire m2 $y_ref [dict get $in_ref x] $x_tref
    set y_vrepf 18.3
    foreach d [list $in_rep $filter_cap] {
        gate_strap bottom [list $d]
        set x [dict get $d x]
        rect m1 [expr {$x - 0.145}] $y_vrepf [expr {$x + 0.145}] [pad_y $d bottom]
        via via1 $x $y_vrepf
    }
    set x_vrepf -34.0
    hwire m2 $y_vrepf [dict get $filter_cap x] $x_vrepf
    gate_strap bottom [list $amp_tail]
    via via1 [dict get $amp_tail x] [pad_y $amp_tail bottom]
    label_port vbp m2 [dict get $amp_tail x] [pad_y $amp_tail bottom]

    # Pull-down: pdg from the bias pair to the pull-down gate
    gate_strap bottom [list $bias_n]
    via via1 [dict get $bias_n x] [pad_y $bias_n bottom]

    label_port vbn m2 [dict get $bias_n x] [pad_y $bias_n bottom]
    set x_pdg [strip_x $bias_n 1]
    set y_pdg [pad_y $pulldown bottom]
    stack $x_pdg $y_an via2
    rect m2 [expr {$x_pdg - 0.14}] $y_pdg [expr {$x_pdg + 0.14}] $y_an
    hwire m2 $y_pdg $x_pdg [dict get $pulldown x] 0.28
    gate_strap bottom [list $pulldown]
    via via1 [dict get $pulldown x] $y_pdg
    vwire m3 $x_pdg $y_an $y_bias
    stack [strip_x $bias_p 1] $y_bias via2
    set x [strip_x $pulldown 1]
    via via1 $x $y_an
    hwire m2 $y_an $x $x_gline
    via via2 $x_gline $y_an

    # Bias device: source to its ring, gate on vss
    set x [strip_x $bias_p 0]
    rect m1 [expr {$x - 0.115}] $y_bias [expr {$x + 0.115}] 33.0
    gate_strap bottom [list $bias_p]
    via via1 [dict get $bias_p x] [pad_y $bias_p bottom]

    # Filter resistor: series segments along x above the PMOS ring,
    # joined at alternate ends
    set segments 4
    set res_x [expr {-31.0 - $filter_res_l / 2.0 - 0.58}]
    set res_y 34.6
    for {set i 0} {$i < $segments} {incr i} {
        set end [resistor filter_res[expr {$i + 1}] $filter_res_w $filter_res_l $res_x [expr {$res_y + 2.0 * $i}] 1]
    }
    set x_right [expr {$res_x + $end}]
    set x_left [expr {$res_x - $end}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x [expr {$i % 2 ? $x_right : $x_left}]
        vwire m1 $x [expr {$res_y + 2.0 * $i}] [expr {$res_y + 2.0 * ($i + 1)}] 0.3
    }
    set y_vrepf_end [expr {$res_y + 2.0 * ($segments - 1)}]
    via via1 $x_right $res_y
    hwire m2 $res_y $x_right $x_vrep
    via via2 $x_vrep $res_y
    via via1 $x_right $y_vrepf_end
    hwire m2 $y_vrepf_end $x_right $x_vrepf
    via via2 $x_vrepf $y_vrepf_end
    vwire m3 $x_vrepf $y_vrepf $y_vrepf_end
    via via2 $x_vrepf $y_vrepf

    # Start-up device: amps down to its drain, source to the gate line, gate from tref
    set x [strip_x $startup 1]
    stack $x $y_an via2
    vwire m3 $x $y_an $y_amps
    via via2 $x $y_amps
    set x [strip_x $startup 0]
    set y_start 10.5
    via via1 $x $y_an
    rect m2 [expr {$x - 0.14}] $y_an [expr {$x + 0.14}] $y_start
    hwire m2 $y_start $x $x_gline 0.28
    via via2 $x_gline $y_start
    gate_strap top [list $startup]
    set x [dict get $startup x]
    set y_gate 8.8
    via via1 $x [pad_y $startup top]
    rect m2 [expr {$x - 0.14}] [pad_y $startup top] [expr {$x + 0.14}] $y_gate
    hwire m2 $y_gate $x $x_tref 0.28
    via via2 $x_tref $y_gate

    # vrep from the replica pair and the replica unit to the filter
    set x [strip_x $pair 0]
    set y [expr {$y_n1 - 1.0}]
    via via1 $x $y
    hwire m2 $y $x $x_vrep
    via via2 $x_vrep $y
    set y_t [expr {$y_tail + [dict get $straps T]}]
    via via2 $x_vrep $y_t
    vwire m3 $x_vrep $y_t $res_y

    # Compensation: MIM above the filter, zero resistor beside it
    set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $mim_size l $mim_size bconnect 0]
    set mim_x -47.0
    set mim_y [expr {$y_vrepf_end + 2.0 + $mim_size / 2.0 + 0.5}]
    set use [getcell $mim child 0 0 parent [coord $mim_x] [coord $mim_y]]
    select cell $use
    identify compensation
    select clear
    set zero_x -33.6
    set zero_y [expr {$mim_y - 3.4}]
    set end [resistor zero_res $zero_res_w $zero_res_l $zero_x $zero_y]
    set y [expr {$zero_y - $end}]
    stack $zero_x $y via2
    hwire m3 $y $zero_x $x_gline
    vwire m3 $x_gline $y_an $y
    set y [expr {$zero_y + $end}]
    stack $zero_x $y via2
    hwire m3 $y [expr {$mim_x + $mim_size / 2.0}] $zero_x 0.5

    # tref: MD drain strap up to the MIM top plate and the amplifier
    set y_r [expr {$y_tail + [dict get $straps R]}]
    via via2 $x_tref $y_r
    via via2 $x_tref $y_ref
    # Enter the top plate from above, because its right edge carries the
    # bottom plate's contact column
    set y [expr {$mim_y + $mim_size / 2.0 + 1.0}]
    vwire m3 $x_tref $y_r $y
    via via3 $x_tref $y
    hwire m4 $y [expr {$mim_x + $mim_size / 4.0}] $x_tref 1.0
    vwire m4 [expr {$mim_x + $mim_size / 4.0}] [expr {$mim_y + $mim_size / 4.0}] $y 1.0
    label_port tref m2 [expr {$x_tref + 1.0}] $y_r
    label_port gline m2 [expr {$x_gline + 1.0}] $y_gline

    # Supply rails and edge straps
    set left [expr {$reg_left - 3.0}]
    set right [expr {max($ring_x + 2.4, $n_right + 1.9)}]
    set top [expr {$y_p1 + 3.5}]
    rect m1 $left 0 $right 1.2
    rect m1 $left [expr {$top - 0.2}] $right [expr {$top + 1.4}]
    rect m1 $left 0 [expr {$left + 1.4}] [expr {[pad_y $bias_p bottom] + 0.4}]
    rect m1 [expr {$right - 1.4}] [expr {$y_tail - 0.4}] $right [expr {$top + 1.4}]
    rect m1 $n_right [expr {$y_tail - 0.4}] $right [expr {$y_tail + 0.4}]
    hwire m2 [pad_y $bias_p bottom] [expr {$left + 0.7}] [dict get $bias_p x]
    via via1 [expr {$left + 0.7}] [pad_y $bias_p bottom]
    vwire m1 [expr {$reg_left + 2.2}] 33.0 $top 0.4
    foreach x [list [expr {-$ring_x + 3.0}] [expr {$ring_x - 3.0}]] {
        vwire m1 $x [expr {$y_tail + $ring_half}] $n_bottom 0.4
    }
    label_port vdd m1 0 [expr {$top + 0.6}]
    label_port vss m1 0 0.6

    select top cell
    file mkdir build/layout
    cd build/layout
    writeall force
    gds write athring_ring_core.gds
    puts "athring_ring_core: wrote build/layout/athring_ring_core.gds"
}

if {[catch build message]} {
    puts stderr "layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
