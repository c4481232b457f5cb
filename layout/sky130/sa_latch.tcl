source $::env(AMBRA_PARAMS)
drc off
snap internal
cellname rename (UNNAMED) sa_latch

namespace eval sa_latch {

source [file join [file dirname [info script]] primitives.tcl]
variable side P

# net and device names of the half being drawn
variable partners {INP INN DP DN FP FN ON OP OUTP OUTN VIN VREF}
proc net {name} {
    variable side
    variable partners
    if {$side eq "N"} {
        foreach {a b} $partners {
            if {$name eq $a} {return $b}
            if {$name eq $b} {return $a}
        }
    }
    return $name
}

variable pairs {MIP MIN MQP MQN MXP MXN MRFP MRFN MNP MNN MPP MPN MSNP MSNN MSPP MSPN MCP MCN
               MROP MRON MRDP MRDN MOPN MONN MOPP MONP MDL MDR MEL MER}
proc partner_in {list name} {
    foreach {a b} $list {
        if {$name eq $a} {return $b}
        if {$name eq $b} {return $a}
    }
    return $name
}

proc partner_device {name} {
    variable pairs
    return [partner_in $pairs $name]
}

proc device {name} {
    variable devices
    variable side
    if {$side eq "N" && [dict exists $devices [partner_device $name]]} {
        set name [partner_device $name]
    }
    if {![dict exists $devices $name]} {
        error "device $name is missing from the table"
    }
    return [dict get $devices $name]
}

# TABLE CHECKS
proc swapped {name} {
    variable partners
    return [partner_in $partners $name]
}

proc check_partner {name} {
    variable devices
    set other [partner_device $name]
    foreach key {w l nf model} {
        if {[dict get $devices $name $key] != [dict get $devices $other $key]} {
            error "$name and $other differ in $key, so they cannot mirror each other"
        }
    }
    foreach key {d g s b} {
        if {[swapped [dict get $devices $name $key]] ne [dict get $devices $other $key]} {
            error "$name and $other are not joined to partner nets at $key"
        }
    }
}

foreach {name other} $pairs {
    check_partner $name
}
foreach name {MIP MIN MQP MQN} {
    if {[dict get $devices $name nf] % 4} {
        error "$name needs a multiple of four fingers for its common centroid"
    }
}
foreach {pair dummy} {MIP MDL MQP MEL} {
    if {[finger_width $pair] != [finger_width $dummy]} {
        error "$dummy must have the finger width of $pair"
    }
}
foreach name {MDL MDR MEL MER MXP MXN MRFP MRFN MNP MNN MPP MPN MSNP MSNN MSPP MSPN MROP MRON
              MRDP MRDN MOPN MONN MOPP MONP} {
    if {[dict get $devices $name nf] != 1} {
        error "$name is drawn as one finger"
    }
}
# devices without a partner are split in two halves, one on each side
foreach name {MTAIL MPTAIL MTN MTP MBN MBP} {
    if {[dict get $devices $name nf] != 2} {
        error "$name is drawn as one finger on each side, so it needs two fingers"
    }
}
if {[dict get $devices MCP nf] != 2} {
    error "MCP and MCN are drawn with two fingers each"
}

# COMMON CENTROID ROW
# Units of two fingers share a drain. With eight fingers or more, half the row is
# A B B A and the other half its mirror with A and B exchanged, so the row is common
# centroid and the INP half mirrors the INN half. With four fingers the row is A B B A,
# symmetric about the axis. One dummy stands at each end.
proc centroid_items {a b dummy left_dummy tail drain_a drain_b} {
    set units [expr {[dict get [device $a] nf] / 2}]
    set half {}
    for {set i 0} {$i < $units} {incr i} {
        lappend half [expr {$i % 4 in {0 3} ? "A" : "B"}]
    }
    if {$units % 4 == 0} {
        set row [concat $half [lreverse [string map {A B B A} $half]]]
    } else {
        set row [concat $half [lreverse $half]]
    }
    set items [list [list r $tail] [list g $left_dummy] [list r $tail]]
    foreach unit $row {
        set dev [expr {$unit eq "A" ? $a : $b}]
        set drain [expr {$unit eq "A" ? $drain_a : $drain_b}]
        lappend items [list g $dev] [list r $drain] [list g $dev] [list r $tail]
    }
    lappend items [list g $dummy] [list r $tail]
    return $items
}

# row length before drawing
proc row_length {items} {
    variable sd
    set total 0
    foreach item $items {
        if {[lindex $item 0] eq "g"} {
            set total [expr {$total + [length [lindex $item 1]]}]
        } else {
            set total [expr {$total + $sd}]
        }
    }
    return $total
}

# GATE STRAPS OF A CENTROID ROW
# The two pads of a unit are joined in metal1 and meet their strap at the finger farther
# from the axis. On the INP half, A units take the far strap and B units the near one;
# the INN half is the other way round.
proc join_units {drawn a b near far} {
    variable pad_half_height
    set unit {}
    foreach gate [dict get $drawn gates] {
        lassign $gate name x
        if {$name ni [list $a $b]} {continue}
        lappend unit $x
        if {[llength $unit] < 2} {continue}
        lassign $unit x0 x1
        set unit {}
        stripe $x0 [expr {$near - $pad_half_height}] [expr {$near + $pad_half_height}]
        shape m1 $x0 [expr {$near - $pad_half_height}] $x1 [expr {$near + $pad_half_height}]
        set outer [expr {abs($x0) > abs($x1) ? $x0 : $x1}]
        set y [expr {($name eq $a) == ($outer < 0) ? $far : $near}]
        stripe $outer [expr {min($near, $y) - $pad_half_height}] [expr {max($near, $y) + $pad_half_height}]
        via1_at $outer $y
    }
}

# INP AND INN STRAPS CROSS AT THE AXIS
# On the INP half INP runs at y_own and INN at y_other; on the INN half they change
# places, so each net spends half its length on either track. INN steps across in
# metal2 at the axis and INP jumps over it in metal3.
proc crossover {y_own y_other half} {
    variable via1_half
    variable via2_half
    variable via1_end_enclosure
    variable via1_m1_enclosure
    variable via2_end_enclosure
    variable via2_m2_enclosure
    variable mmetal_spacing
    variable m3_half
    set land [expr {$via1_half + $mmetal_spacing + $via2_half + $via2_end_enclosure - $via2_m2_enclosure}]
    set end [expr {$half + $via1_half + $via1_end_enclosure - $via1_m1_enclosure}]
    set reach [expr {$via2_half + $via2_end_enclosure - $via2_m2_enclosure}]
    foreach {x0 x1 y} [list [expr {-$end}] [expr {$reach - $land}] $y_own \
                            [expr {$land - $reach}] $end $y_other \
                            [expr {-$end}] $via1_half $y_other \
                            [expr {-$via1_half}] $end $y_own] {
        shape m2 $x0 [expr {$y - $via1_half}] $x1 [expr {$y + $via1_half}]
    }
    shape m2 [expr {-$via1_half}] [expr {min($y_own, $y_other) - $via1_half}] $via1_half [expr {max($y_own, $y_other) + $via1_half}]
    via2_at [expr {-$land}] $y_own
    via2_at $land $y_other
    shape m3 [expr {-$land - $m3_half}] [expr {min($y_own, $y_other) - $m3_half}] [expr {$land + $m3_half}] [expr {max($y_own, $y_other) + $m3_half}]
}


# region widths of a planned island, for the row that must line up beneath it
proc widths {items u0} {
    set planned [island $u0 0 bottom $items {draw 0}]
    set found {}
    foreach part [dict get $planned layout] {
        lassign $part what name a b
        lappend found [expr {$b - $a}]
    }
    return $found
}

# the same items with the widths of another plan, gate for gate
proc aligned {items template u0} {
    set widths [widths $template $u0]
    set result {}
    foreach item $items width $widths {
        if {[lindex $item 0] eq "g"} {
            lappend result $item
        } else {
            lappend result [list [lindex $item 0] [lindex $item 1] $width]
        }
    }
    return $result
}

proc check_lengths {upper lower} {
    foreach a $upper b $lower {
        if {[length $a] != [length $b]} {
            error "$a and $b share a gate, so they need the same length"
        }
    }
}

# PLACEMENT (y)
# y = 0 is the top of the PMOS pair's diffusion. From the top down: the PMOS pair in its
# n-tap ring with a latch PMOS column at each side, the small PMOS row below the ring's
# supply strip, the shared gate row, the small NMOS row, the VSS strip, then the NMOS pair
# in its p-tap ring with the latch NMOS beside it, and the sampling capacitors.
set side P
set mirror 0
set p_pcy [dict get $pc_offset p]
set n_pcy [dict get $pc_offset n]

# PMOS pair and its tracks
set q_items [centroid_items MQP MQN MER MEL PTAIL FP FN]
set q_half [expr {[row_length $q_items] / 2.0}]
set inp_y [expr {$p_pcy + $pitch}]
set inn_y $p_pcy
set q_ring_top [expr {max($p_pcy + $half_contact + $gate_to_polycont - $half_contact,
                          $p_pcy + $pad_li_height + $metal_spacing - $diff_surround)}]
set well_top [expr {$q_ring_top + $tap_width + $sub_surround}]
# each partner net lies between a VDD track and a PTAIL track
set z1_tracks {VDD OP PTAIL ON VDD FP PTAIL FN VDD}
set z1_y [dict create]
set k 1
foreach name $z1_tracks {
    dict lappend z1_y $name [expr {$p_pcy - $k * $pitch}]
    incr k
}
set z1_lowest [expr {$p_pcy - [llength $z1_tracks] * $pitch}]
set q_bottom [expr {-[finger_width MQP]}]
set q_stripe_bottom [expr {min($q_bottom, $z1_lowest - $pad_half_height)}]
set mpp_bottom [expr {-[finger_width MPP]}]
set rail_top [expr {min(min($q_bottom, $mpp_bottom) - $diff_spacing, $q_stripe_bottom - $mmetal_spacing)}]
set rail_bottom [expr {$rail_top - $tap_width}]

# small PMOS row, aligned at its bottom where the shared gate row lies
set z2_devices {MTP MSPP MRON MRDP MBP MPTAIL MOPP}
set z2_height 0
foreach name $z2_devices {set z2_height [expr {max($z2_height, [finger_width $name])}]}
set p_inset [expr {max($diff_surround, $pad_li_height + $metal_spacing + $metal_surround - $p_pcy)}]
set z2a_offset [expr {$p_inset - $mcon_end_enclosure + $pad_half_height}]
set z2_need [expr {max($z2_height + $diff_spacing, $z2a_offset + $pitch + $pad_half_height + $mmetal_spacing)}]
set z2_bottom [expr {$rail_bottom - $z2_need}]
set z2a [expr {$z2_bottom + $z2a_offset}]
set z2b [expr {$z2a + $pitch}]
set gate_row [expr {$z2_bottom - $p_pcy}]
set well_bottom [expr {$z2_bottom - $sub_surround}]

# small NMOS row, aligned at its top
set z3_devices {MTN MSNP MBN MRFP MOPN}
set z3_height 0
foreach name $z3_devices {set z3_height [expr {max($z3_height, [finger_width $name])}]}
set z3_top [expr {min($gate_row - $n_pcy, $well_bottom - $ndiff_to_nwell)}]
if {abs($z3_top + $n_pcy - $gate_row) > $grid / 2} {
    error "the shared gate row does not fit between the small PMOS and NMOS rows"
}
set n_inset [expr {max($diff_surround, $pad_li_height + $metal_spacing + $metal_surround - $n_pcy)}]
set z3a [expr {$z3_top - ($n_inset - $mcon_end_enclosure + $pad_half_height)}]
set z3b [expr {$z3a - $pitch}]
set vss_top [expr {min($z3_top - $z3_height - $diff_spacing, $z3b - $pad_half_height - $mmetal_spacing)}]
set vss_bottom [expr {$vss_top - $tap_width}]
set vss_mid [expr {($vss_top + $vss_bottom) / 2.0}]

# NMOS pair below the VSS strip, pads at its bottom; tracks from the pads up
set i_items [centroid_items MIP MIN MDR MDL TAIL DP DN]
set i_half [expr {[row_length $i_items] / 2.0}]
set z4_tracks {TAIL DP TAIL DN TAIL}   ;# DP and DN each between two TAIL tracks
set i_width [finger_width MIP]
set first_offset [expr {$via2_half + $mmetal_spacing + $via1_half - $n_pcy}]
set top_offset [expr {$first_offset + ([llength $z4_tracks] - 1) * $pitch + $pad_half_height}]
# the top track keeps metal spacing from the SAE track over the VSS strip
set clear_offset [expr {$first_offset + ([llength $z4_tracks] - 1) * $pitch + 2 * $via1_half + $mmetal_spacing}]
set i_bottom [expr {$vss_bottom - max($i_width + $diff_spacing, $top_offset + $mmetal_spacing)}]
set i_bottom [expr {min($i_bottom, $vss_mid - $clear_offset)}]
set i_top [expr {$i_bottom + $i_width}]
set i_stripe_top [expr {max($i_top, $i_bottom + $top_offset)}]
set z4_y [dict create]
set k 0
foreach name $z4_tracks {
    dict lappend z4_y $name [expr {$i_bottom + $first_offset + $k * $pitch}]
    incr k
}
set i_pcy [expr {$i_bottom - $n_pcy}]
set i_inp_y [expr {$i_pcy - $pitch}]
set i_inn_y $i_pcy
set t3_top [expr {min($i_pcy - $half_contact - $gate_to_polycont + $half_contact,
                      $i_pcy - $pad_li_height - $metal_spacing + $diff_surround)}]
set t3_bottom [expr {$t3_top - $tap_width}]
set i_ring_x [expr {$i_half + $diff_spacing + $tap_width}]

# latch NMOS beside the ring, pads at the top under the VSS strip
set chain_pcy [expr {min($vss_bottom - $gate_to_polycont,
                         $vss_bottom + $diff_surround - $metal_spacing - $pad_li_height)}]
set chain_top [expr {$chain_pcy - $n_pcy}]
set chain_height [expr {max([finger_width MXN], [finger_width MNP], [finger_width MTAIL])}]
set chain_tap_top [expr {$chain_top - $chain_height - $diff_spacing}]

# sampling capacitors hang from the ring's lower strip, pads below them
set cap_width [finger_width MCP]
set cap_top [expr {$t3_bottom - $diff_spacing}]
set cap_bottom [expr {$cap_top - $cap_width}]
set cap_pcy [expr {$cap_bottom - $n_pcy}]


# CENTRE: PMOS PAIR
set q_ring_x [expr {$q_half + $diff_spacing + $tap_width}]
set q [island [expr {-$q_half}] 0 top $q_items {dummies {MEL MER}}]
foreach region [dict get $q regions] {
    lassign $region name x lo hi
    stripe $x $q_stripe_bottom $hi
    if {$name in {PTAIL FP FN}} {
        foreach y [dict get $z1_y $name] {via1_at $x $y}
    }
}
join_units $q MQP MQN $p_pcy $inp_y
foreach gate [dict get $q gates] {
    lassign $gate name x
    if {$name in {MEL MER}} {
        shape li [expr {$x - $half_contact}] $p_pcy [expr {$x + $half_contact}] [expr {$q_ring_top + $diff_surround + $contact_size}]
    }
}
tap_ring n [expr {-$q_ring_x}] $rail_bottom $q_ring_x [expr {$q_ring_top + $tap_width}] {left right}
set q_side_x [expr {$q_ring_x - $tap_width / 2.0}]
foreach name $z1_tracks {
    foreach y [dict get $z1_y $name] {
        if {$name eq "VDD"} {
            wire2 [expr {-$q_side_x}] $q_side_x $y
            via1_at [expr {-$q_side_x}] $y
            via1_at $q_side_x $y
        } else {
            wire2 [expr {-$q_half}] $q_half $y
        }
    }
}
crossover $inp_y $inn_y $q_half

# CENTRE: TRACK INVERTER, ONE FINGER EACH SIDE
check_lengths {MTP MBP MOPP} {MTN MBN MOPN}
set t_items {{e TRACKB} {g MTP} {r VDD} {g MTP} {e TRACKB}}
set t_half [expr {[dict get [island 0 0 bottom $t_items {draw 0}] end] / 2.0}]
set tp [island [expr {-$t_half}] $z2_bottom bottom $t_items]
set tn [island [expr {-$t_half}] $z3_top top [aligned {{e TRACKB} {g MTN} {r VSS} {g MTN} {e TRACKB}} $t_items [expr {-$t_half}]]]
foreach gate [dict get $tp gates] {via1_at [lindex $gate 1] $gate_row}
foreach upper [pins $tp TRACKB] lower [pins $tn TRACKB] {
    stripe [lindex $upper 1] [lindex $lower 2] [lindex $upper 3]
    land_on $upper $z2b
}
wire2 [lindex [pins $tp TRACKB] 0 1] [lindex [pins $tp TRACKB] 1 1] $z2b
foreach region [pins $tp VDD] {stripe [lindex $region 1] [lindex $region 2] $rail_bottom}
foreach region [pins $tn VSS] {stripe [lindex $region 1] $vss_top [lindex $region 3]}
set trackb_u [lindex [pins $tp TRACKB] 1 1]
dict set P u [dict get $tp end]

# CENTRE: NMOS PAIR
set i [island [expr {-$i_half}] $i_bottom bottom $i_items {dummies {MDL MDR}}]
foreach region [dict get $i regions] {
    lassign $region name x lo hi
    stripe $x $lo $i_stripe_top
    if {[dict exists $z4_y $name]} {
        foreach y [dict get $z4_y $name] {via1_at $x $y}
    }
}
join_units $i MIP MIN $i_pcy $i_inp_y
foreach gate [dict get $i gates] {
    lassign $gate name x
    if {$name in {MDL MDR}} {
        shape li [expr {$x - $half_contact}] [expr {$t3_top - $diff_surround - $contact_size}] [expr {$x + $half_contact}] $i_pcy
    }
}
set cap_items {{r VSS} {g MCP} {r VSS} {g MCP} {r VSS} {g MCN} {r VSS} {g MCN} {r VSS}}
set cap_half [expr {[row_length $cap_items] / 2.0}]
set t3_x [expr {max($i_ring_x, $cap_half)}]
tap_ring p [expr {-$i_ring_x}] $t3_bottom $i_ring_x $vss_top {left right}
tap_strip p [expr {-$t3_x}] $t3_bottom $t3_x $t3_top 0
foreach y [dict values $z4_y] {
    foreach one $y {wire2 [expr {-$i_half}] $i_half $one}
}
crossover $i_inp_y $i_inn_y $i_half

# CENTRE: SAMPLING CAPACITORS
set c [island [expr {-$cap_half}] $cap_bottom bottom $cap_items]
foreach region [dict get $c regions] {
    lassign $region name x lo hi
    shape li [expr {$x - $half_contact}] $hi [expr {$x + $half_contact}] [expr {$t3_top - $diff_surround}]
}
set cap_outer_u [expr {-[lindex [dict get $c regions] 0 1]}]


# metal2 track of a net at the PMOS pair; INP and INN name the half's own strap and the
# partner's, which lie alike on both halves
proc strap_y {name} {
    variable inp_y
    variable inn_y
    variable z1_y
    if {$name eq "INP"} {return $inp_y}
    if {$name eq "INN"} {return $inn_y}
    return [lindex [dict get $z1_y $name] 0]
}

# a riser reaches the tracks of its net and of the partner net, so mirrored risers cross
# the same tracks
proc reach_y {name} {
    return [expr {max([strap_y [net $name]], [strap_y [swapped [net $name]]])}]
}

# HALVES
# Each half is drawn in u, the distance from the axis: the INP half at x = -u and the INN
# half at x = u with every net and device swapped for its partner.
set half_width 0
foreach {side mirror} {P 1 N 0} {

    # latch PMOS column beside the pair's ring
    set mpp [island [expr {$q_ring_x + $diff_spacing}] 0 top {{r VDD} {g MPP} {r ON}}]
    set mpp_pad [gate_x $mpp MPP]
    set mpp_vdd [lindex [pins $mpp VDD] 0]
    set jog [expr {[lindex $mpp_vdd 2] + $pad_half_height}]
    shape m1 [expr {$q_ring_x - $tap_width}] [expr {$jog - $via1_half}] [lindex $mpp_vdd 1] [expr {$jog + $via1_half}]
    set half_width [expr {max($half_width, [dict get $mpp end] + $sub_surround)}]

    # small PMOS and NMOS rows, outward from the track inverter
    set u [expr {[dict get $P u] + $diff_spacing}]
    set vin_width [expr {2 * $pass_offset - ([length MSPP] + [length MSNP]) / 2.0}]
    set sp [island $u $z2_bottom bottom [list {r INP} {g MSPP} [list w VIN $vin_width]]]
    set vin_u [lindex [dict get $sp layout] end 2]
    set sn [island $vin_u $z3_top top [list [list w VIN $vin_width] {g MSNP} {r INP}]]
    set u [expr {max([dict get $sp end], [dict get $sn end]) + $diff_spacing}]
    set rp [island $u $z2_bottom bottom {{r ON} {g MRON} {r VDD} {g MRDP} {r DP}}]
    set u [expr {[dict get $rp end] + $diff_spacing}]
    set b_items {{e SAEB} {g MBP} {r VDD} {g MPTAIL} {r PTAIL}}
    set bp [island $u $z2_bottom bottom $b_items]
    set ptail_gate [gate_x $bp MPTAIL]
    set widths [widths $b_items $u]
    set vss_width [expr {$ptail_gate - [length MRFP] / 2.0 - ($u + [lindex $widths 0] + [lindex $widths 1])}]
    set bn [island $u $z3_top top [list [list e SAEB [lindex $widths 0]] {g MBN} [list r VSS $vss_width] {g MRFP} {r FP}]]
    set u [expr {max([dict get $bp end], [dict get $bn end]) + $diff_spacing}]
    set o_items {{e OUTP} {g MOPP} {r VDD}}
    set op [island $u $z2_bottom bottom $o_items]
    set on [island $u $z3_top top [aligned {{e OUTP} {g MOPN} {r VSS}} $o_items $u]]
    set half_width [expr {max($half_width, [dict get $op end] + $sub_surround)}]

    # supplies of the small rows
    foreach drawn [list $sp $rp $bp $op] {
        foreach region [pins $drawn VDD] {stripe [lindex $region 1] [lindex $region 2] $rail_bottom}
    }
    foreach drawn [list $sn $bn $on] {
        foreach region [pins $drawn VSS] {stripe [lindex $region 1] $vss_top [lindex $region 3]}
    }

    # drains that cross the gate row to their NMOS partner
    foreach {upper lower name} [list $sp $sn VIN $bp $bn SAEB $op $on OUTP] {
        set a [lindex [pins $upper $name] 0]
        set b [lindex [pins $lower $name] 0]
        stripe [lindex $a 1] [lindex $b 2] [lindex $a 3]
    }
    dict set P vin_u [lindex [pins $sp VIN] 0 1]
    dict set P outp_u [lindex [pins $op OUTP] 0 1]

    # latch NMOS beside the NMOS pair's ring
    set chain_u [expr {max($i_ring_x, $cap_half) + $diff_spacing}]
    set ch [island $chain_u $chain_top top {{r TAIL} {g MTAIL} {r VSS} {g MXN} {r DP} {g MNP} {r ON}}]
    set half_width [expr {max($half_width, [dict get $ch end] + $implant_enclosure)}]
    set tail_y [lindex [dict get $z4_y TAIL] 0]
    set dp_y [lindex [dict get $z4_y [net DP]] 0]
    land_on [lindex [pins $ch TAIL] 0] $tail_y
    wire2 $i_half [lindex [pins $ch TAIL] 0 1] $tail_y
    # both drains step to the middle track outside the row, so their legs to the latch lie alike
    set leg_y [lindex [dict get $z4_y TAIL] 1]
    set step_u [expr {$i_half + $via1_half + $via1_end_enclosure - $via1_m1_enclosure + $mmetal_spacing + $via1_half}]
    wire2 $i_half $step_u $dp_y
    shape m2 [expr {$step_u - $via1_half}] [expr {min($dp_y, $leg_y) - $via1_half}] [expr {$step_u + $via1_half}] [expr {max($dp_y, $leg_y) + $via1_half}]
    land_on [lindex [pins $ch DP] 0] $leg_y
    wire2 [expr {$step_u + $via1_end_enclosure - $via1_m1_enclosure}] [lindex [pins $ch DP] 0 1] $leg_y
    set chain_vss [lindex [pins $ch VSS] 0]
    set tap_u [expr {max($chain_u, $cap_half + $diff_spacing)}]
    tap_strip p $tap_u [expr {$chain_tap_top - $tap_width}] [dict get $ch end] $chain_tap_top
    stripe [lindex $chain_vss 1] $chain_tap_top [lindex $chain_vss 3]
    set tap_mid [expr {$chain_tap_top - $tap_width / 2.0}]
    shape m1 $cap_outer_u [expr {$tap_mid - $via1_half}] $tap_u [expr {$tap_mid + $via1_half}]
    # a short capacitor row ends above the tap: its outer contact steps out past the gate pads and
    # runs down to the tap's line
    lassign [lindex [dict get $c regions] 0] - - cap_lo cap_hi
    set cap_mid [expr {($cap_lo + $cap_hi) / 2.0}]
    set drop_u [expr {$cap_outer_u + 2 * $via1_half + $metal_spacing}]
    shape m1 [expr {$cap_outer_u - $via1_half}] [expr {$cap_mid - $via1_half}] [expr {$drop_u + $via1_half}] [expr {$cap_mid + $via1_half}]
    shape m1 [expr {$drop_u - $via1_half}] [expr {min($cap_mid, $tap_mid) - $via1_half}] \
        [expr {$drop_u + $via1_half}] [expr {max($cap_mid, $tap_mid) + $via1_half}]

    # RISERS
    set r_inp [lindex [pins $sp INP] 0 1]
    set r_on2 [lindex [pins $rp ON] 0 1]
    set r_dp [lindex [pins $rp DP] 0 1]
    set r_sae [expr {$r_dp + $riser_pitch}]
    set r_ptail [expr {$r_sae + $riser_pitch}]
    set r_fn [gate_x $ch MXN]
    set r_on [expr {max([lindex [pins $ch ON] 0 1], $r_fn + 2 * $riser_pitch)}]
    set r_op [expr {$r_on - $riser_pitch}]
    set r_fp [expr {($r_inp + $r_on2) / 2.0}]
    set risers [list $r_inp $r_fp $r_on2 $r_dp $r_sae $r_ptail $r_fn $r_op $r_on]
    set sorted [lsort -real $risers]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < $riser_pitch - $grid / 2} {
            error "metal3 risers at $a and $b are too close for this table"
        }
    }
    set half_width [expr {max($half_width, $r_on + $m3_half)}]

    # INP: pair straps, switches and capacitor
    set top [strap_y INP]
    via2_at $r_inp $top
    set a [lindex [pins $sp INP] 0]
    land_on $a $z2b
    via2_at $r_inp $z2b
    set b [lindex [pins $sn INP] 0]
    land_on $b $z3a
    wire2 [lindex $b 1] $r_inp $z3a
    via2_at $r_inp $z3a
    via2_at $r_inp $i_inp_y
    set cap_pads {}
    foreach gate [dict get $c gates] {
        lassign $gate name x
        if {($mirror && $x < 0) || (!$mirror && $x > 0)} {
            lappend cap_pads [expr {abs($x)}]
        }
    }
    foreach x $cap_pads {via1_at $x $cap_pcy}
    wire2 [tcl::mathfunc::min {*}$cap_pads $r_inp] [tcl::mathfunc::max {*}$cap_pads $r_inp] $cap_pcy
    via2_at $r_inp $cap_pcy
    riser $r_inp [strap_y INP] $cap_pcy

    # FP: pair drains to the reset switch
    set top [strap_y [net FP]]
    via2_at $r_fp $top
    set b [lindex [pins $bn FP] 0]
    land_on $b $z3b
    wire2 $r_fp [lindex $b 1] $z3b
    via2_at $r_fp $z3b
    riser $r_fp [reach_y FP] $z3b

    # ON: the reset PMOS of the output node
    set top [strap_y [net ON]]
    via2_at $r_on2 $top
    land_on [lindex [pins $rp ON] 0] $z2b
    via2_at $r_on2 $z2b
    riser $r_on2 [reach_y ON] $z2b

    # DP: the reset PMOS of the NMOS pair's drain
    land_on [lindex [pins $rp DP] 0] $z2b
    via2_at $r_dp $z2b
    via2_at $r_dp $dp_y
    riser $r_dp $z2b [expr {min([lindex [dict get $z4_y DP] 0], [lindex [dict get $z4_y DN] 0])}]

    # SAE: reset gates and the SAE inverter, down to the VSS strip's track and the tail
    set sae_pads [list [gate_x $rp MRON] [gate_x $rp MRDP] [gate_x $bp MBP]]
    foreach x $sae_pads {via1_at $x $gate_row}
    wire2 [tcl::mathfunc::min {*}$sae_pads] [tcl::mathfunc::max {*}$sae_pads $r_sae] $gate_row
    via2_at $r_sae $gate_row
    via2_at $r_sae $vss_mid
    riser $r_sae $gate_row $vss_mid
    set tail_pad [gate_x $ch MTAIL]
    via1_at $tail_pad $chain_pcy
    shape m2 [expr {$tail_pad - $via1_half}] $chain_pcy [expr {$tail_pad + $via1_half}] $vss_mid
    wire2 0 [expr {max($tail_pad, $r_sae)}] $vss_mid

    # PTAIL: pair sources to the PMOS tail
    set top [strap_y PTAIL]
    via2_at $r_ptail $top
    set b [lindex [pins $bp PTAIL] 0]
    land_on $b $z2b
    wire2 $r_ptail [lindex $b 1] $z2b
    via2_at $r_ptail $z2b
    riser $r_ptail $top $z2b

    # SAEB: SAE inverter output to the PMOS tail and the FP reset gates
    land_on [lindex [pins $bp SAEB] 0] $z2a
    set saeb_pad [gate_x $bp MPTAIL]
    stripe $saeb_pad [expr {$gate_row - $pad_half_height}] [expr {$z2a + $pad_half_height}]
    via1_at $saeb_pad $z2a
    wire2 0 $saeb_pad $z2a

    # TRACK and TRACKB: inverter to the input switches
    set msnp_pad [gate_x $sn MSNP]
    via1_at $msnp_pad $gate_row
    wire2 0 $msnp_pad $gate_row
    set mspp_pad [gate_x $sp MSPP]
    shape m1 $trackb_u [expr {$gate_row - $pad_half_height}] $mspp_pad [expr {$gate_row + $pad_half_height}]

    # FN and OP: latch gates, from the pair's tracks
    set top [strap_y [net FN]]
    wire2 $q_half $r_fn $top
    via2_at $r_fn $top
    stack_at $r_fn $chain_pcy
    riser $r_fn [reach_y FN] $chain_pcy
    set top [strap_y [net OP]]
    wire2 $q_half $r_op $top
    via2_at $r_op $top
    via1_at $mpp_pad $p_pcy
    wire2 $mpp_pad $r_op $p_pcy
    via2_at $r_op $p_pcy
    set mnp_pad [gate_x $ch MNP]
    via1_at $mnp_pad $chain_pcy
    wire2 $mnp_pad $r_op $chain_pcy
    via2_at $r_op $chain_pcy
    riser $r_op $p_pcy $chain_pcy

    # ON: latch drains, output inverter gates
    set top [strap_y [net ON]]
    set mpp_on [lindex [pins $mpp ON] 0]
    land_on $mpp_on $top
    wire2 $q_half [expr {max([lindex $mpp_on 1], $r_on)}] $top
    via2_at $r_on $top
    set out_pad [gate_x $op MOPP]
    via1_at $out_pad $gate_row
    wire2 $out_pad $r_on $gate_row
    via2_at $r_on $gate_row
    set ch_on [lindex [pins $ch ON] 0]
    land_on $ch_on $tail_y
    wire2 [lindex $ch_on 1] $r_on $tail_y
    via2_at $r_on $tail_y
    riser $r_on [reach_y ON] $tail_y
}
set mirror 0
set side P


# SUPPLY STRIPS AND WELL
set rail_x [expr {$half_width - $sub_surround}]
tap_strip n [expr {-$rail_x}] $rail_bottom $rail_x $rail_top
set vss_x [expr {$half_width - $implant_enclosure}]
tap_strip p [expr {-$vss_x}] $vss_bottom $vss_x $vss_top
shape nwell [expr {-$half_width}] $well_bottom $half_width $well_top

# PORT LABELS ON METAL
proc port_label {name layer x0 y0 x1 y1 index} {
    shape $layer $x0 $y0 $x1 $y1
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name center $layer
    port make $index
}
set rail_mid [expr {($rail_top + $rail_bottom) / 2.0}]
set gap_mid [expr {($z3_top + $z2_bottom) / 2.0}]
port_label VDD m1 [expr {-$rail_x}] $rail_bottom [expr {$pitch - $rail_x}] $rail_top 1
port_label VSS m1 [expr {-$vss_x}] $vss_bottom [expr {$pitch - $vss_x}] $vss_top 2
foreach {name u_key index sign} {VIN vin_u 3 -1 VREF vin_u 4 1 OUTP outp_u 7 -1 OUTN outp_u 8 1} {
    set x [expr {$sign * [dict get $P $u_key]}]
    port_label $name m1 [expr {$x - $via1_half}] [expr {$gap_mid - $via1_half}] [expr {$x + $via1_half}] [expr {$gap_mid + $via1_half}] $index
}
port_label TRACK m2 [expr {-$via1_half}] [expr {$gate_row - $via1_half}] $via1_half [expr {$gate_row + $via1_half}] 5
port_label SAE m2 [expr {-$via1_half}] [expr {$vss_mid - $via1_half}] $via1_half [expr {$vss_mid + $via1_half}] 6

}

# OUTPUT
select top cell
gds write $::env(AMBRA_GDS)
quit -noprompt
