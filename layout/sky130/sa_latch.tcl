source $::env(AMBRA_PARAMS)
drc off
snap internal
cellname rename (UNNAMED) sa_latch

# GEOMETRY (um)
set SD 0.29          ;# contacted source or drain region
set ENDCAP 0.13
set BAR 0.33         ;# poly bar that ties the gates of one device
set TRACK 0.26
set TRACK_PITCH 0.48
set DEVICE_GAP 0.75
set GATE_COLUMN 0.275 ;# gate column centre, outside the diffusion

# The cell is mirror-symmetric about x = 0. With mirror set, every shape and
# terminal is drawn at -x, so the P-side devices are mirror images of the N side.
set mirror 0

proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return [format %.3fum [snap $value]] }
proc rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# every terminal that must reach the routing channel: net, column centre, end of its stripe
set terminals {}
proc terminal {net x y side} {
    global terminals mirror
    if {$mirror} {
        set x [expr {-$x}]
    }
    lappend terminals [list $net $x $y $side]
}

proc device {name} {
    global devices
    return [dict get $devices $name]
}

proc finger_width {name} {
    set d [device $name]
    return [snap [expr {[dict get $d w] / [dict get $d nf]}]]
}

proc diffusion_length {name} {
    global SD
    set d [device $name]
    set nf [dict get $d nf]
    return [expr {($nf + 1) * $SD + $nf * [dict get $d l]}]
}

# CONTACTED SOURCE OR DRAIN
proc source_drain {x y0 y1 contact} {
    rect $contact [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$y1 - 0.06}]
    rect li [expr {$x + 0.06}] [expr {$y0 - 0.02}] [expr {$x + 0.23}] [expr {$y1 + 0.02}]
    rect mcon [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$y1 - 0.06}]
    rect m1 [expr {$x + 0.015}] $y0 [expr {$x + 0.275}] $y1
}

# POLY CONTACT WITH METAL1 ABOVE IT
proc gate_contact {xc yc} {
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.145}] [expr {$xc + 0.13}] [expr {$yc + 0.145}]
}

# ONE DEVICE OF nf FINGERS
# NMOS stand on y = 0 with the gate bar below, PMOS hang from y_top with the bar above.
# Source and drain stripes on the supply go to the rail, all others to the channel.
proc mos {name x kind y_ref rail_y} {
    global SD ENDCAP BAR GATE_COLUMN
    set d [device $name]
    set nf [dict get $d nf]
    set l [dict get $d l]
    set wf [finger_width $name]
    set length [diffusion_length $name]
    if {$kind eq "n"} {
        set y0 $y_ref
        set y1 [expr {$y_ref + $wf}]
        set diff ndiff
        set contact ndc
        set supply VSS
        set bar0 [expr {$y0 - $ENDCAP - $BAR}]
        set bar1 [expr {$y0 - $ENDCAP}]
        set gate_end $y1
    } else {
        set y1 $y_ref
        set y0 [expr {$y_ref - $wf}]
        set diff pdiff
        set contact pdc
        set supply VDD
        set bar0 [expr {$y1 + $ENDCAP}]
        set bar1 [expr {$y1 + $ENDCAP + $BAR}]
        set gate_end $y0
    }
    rect $diff $x $y0 [expr {$x + $length}] $y1

    # gates and their bar
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $SD + $i * ($SD + $l)}]
        rect poly $gx [expr {$y0 - $ENDCAP}] [expr {$gx + $l}] [expr {$y1 + $ENDCAP}]
    }
    set gate_x [expr {$x - $GATE_COLUMN}]
    rect poly [expr {$gate_x - 0.135}] $bar0 [expr {$x + $SD + $nf * ($SD + $l) - $SD}] $bar1
    set gate_y [expr {($bar0 + $bar1) / 2.0}]
    gate_contact $gate_x $gate_y
    terminal [dict get $d g] $gate_x $gate_y $kind

    # sources and drains alternate from the left
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + $j * ($SD + $l)}]
        set net [expr {$j % 2 == 0 ? [dict get $d s] : [dict get $d d]}]
        source_drain $sx $y0 $y1 $contact
        if {$net eq $supply} {
            if {$kind eq "n"} {
                rect m1 [expr {$sx + 0.015}] $rail_y [expr {$sx + 0.275}] $y1
            } else {
                rect m1 [expr {$sx + 0.015}] $y0 [expr {$sx + 0.275}] $rail_y
            }
        } else {
            terminal $net [expr {$sx + 0.145}] [expr {$kind eq "n" ? $y1 : $y0}] $kind
        }
    }
    return [expr {$x + $length}]
}

# INPUT PAIR IN COMMON CENTROID
# Fingers from the left: dummy, A A, B B, B B, A A, dummy, with A = MIP and B = MIN.
# The A gates are contacted above the row and the B gates below it. Each bar runs the
# row's whole length, and every source and drain stripe reaches past both bars, so
# INP and INN see the same crossings. The dummy gates drop below the B bar to the ring.
proc input_pair {x ring_bottom} {
    global SD ENDCAP GATE_COLUMN
    set a [device MIP]
    set b [device MIN]
    set l [dict get $a l]
    set wf [finger_width MIP]
    if {[dict get $a nf] != 4 || [dict get $b nf] != 4} {
        error "the common-centroid row needs four fingers in each pair device"
    }
    if {[finger_width MDL] != $wf || [finger_width MDR] != $wf} {
        error "the dummies must have the pair's finger width"
    }
    set gates {D A A B B B B A A D}
    set nets [list TAIL TAIL DP TAIL DN TAIL DN TAIL DP TAIL TAIL]
    set nf [llength $gates]
    set length [expr {($nf + 1) * $SD + $nf * $l}]
    rect ndiff $x 0 [expr {$x + $length}] $wf

    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $SD + $i * ($SD + $l)}]
        set gc [expr {$gx + $l / 2.0}]
        switch [lindex $gates $i] {
            A {
                rect poly $gx -$ENDCAP [expr {$gx + $l}] [expr {$wf + 0.52}]
                rect pc [expr {$gc - 0.085}] [expr {$wf + 0.27}] [expr {$gc + 0.085}] [expr {$wf + 0.44}]
            }
            B {
                rect poly $gx -0.53 [expr {$gx + $l}] [expr {$wf + $ENDCAP}]
                rect pc [expr {$gc - 0.085}] -0.45 [expr {$gc + 0.085}] -0.28
            }
            D {
                rect poly $gx -1.05 [expr {$gx + $l}] [expr {$wf + $ENDCAP}]
                rect pc [expr {$gc - 0.085}] -0.97 [expr {$gc + 0.085}] -0.80
                rect li [expr {$gc - 0.085}] $ring_bottom [expr {$gc + 0.085}] -0.72
            }
        }
    }

    # A bar leaves to the left, B bar to the right
    set left_x [expr {$x - $GATE_COLUMN}]
    set right_x [expr {$x + $length + $GATE_COLUMN}]
    rect li [expr {$left_x - 0.085}] [expr {$wf + 0.19}] [expr {$x + $length}] [expr {$wf + 0.52}]
    rect li $x -0.53 [expr {$right_x + 0.085}] -0.20
    set a_y [expr {$wf + 0.355}]
    rect mcon [expr {$left_x - 0.085}] [expr {$a_y - 0.085}] [expr {$left_x + 0.085}] [expr {$a_y + 0.085}]
    set b_y -0.365

    # the A column starts as low as the B column, so both run beside the row alike
    rect m1 [expr {$left_x - 0.13}] [expr {$b_y - 0.145}] [expr {$left_x + 0.13}] [expr {$a_y + 0.145}]
    terminal [dict get $a g] $left_x $a_y n
    rect mcon [expr {$right_x - 0.085}] [expr {$b_y - 0.085}] [expr {$right_x + 0.085}] [expr {$b_y + 0.085}]
    rect m1 [expr {$right_x - 0.13}] [expr {$b_y - 0.145}] [expr {$right_x + 0.13}] [expr {$b_y + 0.145}]
    terminal [dict get $b g] $right_x $b_y n

    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + $j * ($SD + $l)}]
        source_drain $sx 0 $wf ndc
        rect m1 [expr {$sx + 0.015}] -0.60 [expr {$sx + 0.275}] $wf
        terminal [lindex $nets $j] [expr {$sx + 0.145}] $wf n
    }
    return [list [expr {$x + $length}] [expr {$wf + 0.52}]]
}

# TAP STRIP WITH CONTACTS, LOCAL INTERCONNECT AND METAL1
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    if {$kind eq "p"} {
        rect psd $x0 $y0 $x1 $y1
        set contact psc
    } else {
        rect nsd $x0 $y0 $x1 $y1
        set contact nsc
    }
    set horizontal [expr {($x1 - $x0) >= ($y1 - $y0)}]
    if {$horizontal} {
        rect $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.125}] [expr {$x1 - 0.1}] [expr {$y1 - 0.125}]
        rect li [expr {$x0 + 0.02}] [expr {$y0 + 0.045}] [expr {$x1 - 0.02}] [expr {$y1 - 0.045}]
        if {$metal} {
            rect mcon [expr {$x0 + 0.1}] [expr {$y0 + 0.125}] [expr {$x1 - 0.1}] [expr {$y1 - 0.125}]
            rect m1 [expr {$x0 + 0.04}] [expr {$y0 + 0.065}] [expr {$x1 - 0.04}] [expr {$y1 - 0.065}]
        }
    } else {
        rect $contact [expr {$x0 + 0.125}] [expr {$y0 + 0.1}] [expr {$x1 - 0.125}] [expr {$y1 - 0.1}]
        rect li [expr {$x0 + 0.045}] [expr {$y0 + 0.02}] [expr {$x1 - 0.045}] [expr {$y1 - 0.02}]
    }
}

# PLACEMENT
# The pair sits in its guard ring at the centre. NMOS stand on y = 0 on both sides of it,
# each N-side device at x and its P-side partner mirrored at -x. The PMOS hang from
# their rail in two wells further out, so no two channel columns share an x and the
# channel needs one metal2 track per net.
# devices without a partner are split in two halves, one on each side
foreach name {MTAIL MTN MTP} {
    set whole [device $name]
    if {[dict get $whole nf] % 2} {
        error "$name needs an even finger count to be split about the axis"
    }
    set half [dict replace $whole nf [expr {[dict get $whole nf] / 2}] w [expr {[dict get $whole w] / 2.0}]]
    dict set devices ${name}_N $half
    dict set devices ${name}_P $half
}
set nmos_pairs {{MTAIL_N MTAIL_P} {MNN MNP} {MCN MCP} {MSNN MSNP} {MONN MOPN} {MTN_N MTN_P}}
set pmos_pairs {{MPN MPP} {MRDN MRDP} {MROP MRON} {MONP MOPP} {MSPN MSPP} {MTP_N MTP_P}}
set partners {{INP INN} {DP DN} {ON OP} {OUTP OUTN} {VIN VREF}}

# channel from the bottom: signal pairs between VSS shields
# TRACK and TRACKB lie below INP and INN, so the inverter stripes stay clear of them
set channel_nets {VSS TAIL SAE VSS TRACK TRACKB VSS INP INN VSS DP DN VSS ON OP VSS OUTP OUTN VSS VIN VREF VSS}

proc check_partners {right left} {
    foreach key {w l nf} {
        if {[dict get [device $right] $key] != [dict get [device $left] $key]} {
            error "$right and $left differ in $key, so they cannot mirror each other"
        }
    }
}

set ring 0.42
set ring_bottom -1.7
set vss_rail_top [expr {$ring_bottom + $ring}]
set vss_rail_mid [expr {$ring_bottom + $ring / 2}]

# pair inside its guard ring, which sits on the bottom tap strip
set pair_length [expr {11 * $SD + 10 * [dict get [device MIP] l]}]
set pair_x [expr {-$pair_length / 2.0}]
lassign [input_pair $pair_x [expr {$vss_rail_top - 0.2}]] pair_right pair_top
set ring_x1 [expr {$pair_right + 0.8 + $ring}]
set ring_x0 [expr {-$ring_x1}]
set ring_top [expr {$pair_top + 0.45}]
tap p $ring_x0 $ring_bottom [expr {$ring_x0 + $ring}] [expr {$ring_top + $ring}] 0
tap p [expr {$ring_x1 - $ring}] $ring_bottom $ring_x1 [expr {$ring_top + $ring}] 0
tap p $ring_x0 $ring_top $ring_x1 [expr {$ring_top + $ring}] 0

set x [expr {$ring_x1 + 0.3 + 0.41}]
set nmos_top [expr {$ring_top + $ring}]
foreach pair $nmos_pairs {
    lassign $pair right left
    check_partners $right $left
    set mirror 0
    set end [mos $right $x n 0 $vss_rail_mid]
    set mirror 1
    mos $left $x n 0 $vss_rail_mid
    set mirror 0
    set nmos_top [expr {max($nmos_top, [finger_width $right] + $ENDCAP)}]
    set x [expr {$end + $DEVICE_GAP + 0.41}]
}
set nmos_outer [expr {$x - 0.41}]

# channel above every NMOS stripe end
set channel_bottom [expr {$nmos_top + 0.4}]
set track_y {}
set k 0
foreach net $channel_nets {
    dict lappend track_y $net [expr {$channel_bottom + $k * $TRACK_PITCH}]
    incr k
}
set channel_top [expr {$channel_bottom + ($k - 1) * $TRACK_PITCH + $TRACK + 0.4}]

# PMOS hang from y_p in two wells, with the VDD tap strips above
set pmos_height 0
foreach name [concat {*}$pmos_pairs] {
    set pmos_height [expr {max($pmos_height, [finger_width $name])}]
}
set y_p [expr {$channel_top + $pmos_height + $ENDCAP}]
set vdd_rail_bottom [expr {$y_p + $ENDCAP + $BAR + 0.4}]
set vdd_rail_mid [expr {$vdd_rail_bottom + $ring / 2}]
set x [expr {$nmos_outer + 0.41}]
set well_left [expr {$x - 0.41 - 0.3}]
foreach pair $pmos_pairs {
    lassign $pair right left
    check_partners $right $left
    set mirror 0
    set end [mos $right $x p $y_p $vdd_rail_mid]
    set mirror 1
    mos $left $x p $y_p $vdd_rail_mid
    set mirror 0
    set x [expr {$end + $DEVICE_GAP + 0.41}]
}
set well_right [expr {$x - 0.41 + 0.3}]
set well_bottom [expr {$channel_top - $ENDCAP - 0.3}]
set well_top [expr {$vdd_rail_bottom + $ring + 0.2}]
foreach mirror {0 1} {
    tap n $well_left $vdd_rail_bottom $well_right [expr {$vdd_rail_bottom + $ring}]
    rect nwell [expr {$well_left - 0.2}] $well_bottom [expr {$well_right + 0.2}] $well_top
}
set mirror 0

# cell outline, rails and the VSS columns that tie the shields at both edges
set cell_right [expr {$well_right + 0.6}]
set cell_left [expr {-$cell_right}]
tap p $cell_left $ring_bottom $cell_right $vss_rail_top
rect m1 $cell_left [expr {$vdd_rail_bottom + 0.065}] $cell_right [expr {$vdd_rail_bottom + $ring - 0.065}]
set shield_top [lindex [dict get $track_y VSS] end]
foreach column [list [expr {$cell_left + 0.1}] [expr {$cell_right - 0.36}]] {
    rect m1 $column $vss_rail_mid [expr {$column + 0.26}] [expr {$shield_top + $TRACK + 0.05}]
    foreach ty [dict get $track_y VSS] {
        rect via1 $column $ty [expr {$column + 0.26}] [expr {$ty + $TRACK}]
    }
}
foreach ty [dict get $track_y VSS] {
    rect m2 $cell_left $ty $cell_right [expr {$ty + $TRACK}]
}

# CHANNEL
# Each terminal's stripe runs to its net's track and drops a via1. A track runs between
# its outermost vias, widened to the mirror of its partner's, and port tracks run on
# to the cell's left edge.
set span {}
foreach item $terminals {
    lassign $item net xc y side
    if {![dict exists $track_y $net] || $net eq "VSS"} {
        error "net $net has no channel track"
    }
    set ty [lindex [dict get $track_y $net] 0]
    set x0 [expr {$xc - 0.13}]
    set x1 [expr {$xc + 0.13}]
    if {$side eq "n"} {
        rect m1 $x0 $y $x1 [expr {$ty + $TRACK + 0.05}]
    } else {
        rect m1 $x0 [expr {$ty - 0.05}] $x1 $y
    }
    rect via1 $x0 $ty $x1 [expr {$ty + $TRACK}]
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi
        dict set span $net [list [expr {min($lo, $x0)}] [expr {max($hi, $x1)}]]
    } else {
        dict set span $net [list $x0 $x1]
    }
}
foreach pair $partners {
    lassign $pair first second
    lassign [dict get $span $first] lo1 hi1
    lassign [dict get $span $second] lo2 hi2
    set lo [expr {min($lo1, -$hi2)}]
    set hi [expr {max($hi1, -$lo2)}]
    dict set span $first [list $lo $hi]
    dict set span $second [list [expr {-$hi}] [expr {-$lo}]]
}
set ports {VIN VREF TRACK SAE OUTP OUTN}
set right_ports {VREF OUTN}  ;# N-side ports leave at the right edge, so partners stay mirrored
foreach net [lsort -unique $channel_nets] {
    if {$net eq "VSS"} {
        continue
    }
    if {![dict exists $span $net]} {
        error "net $net has no terminal"
    }
    lassign [dict get $span $net] lo hi
    # a port without a partner spans the cell, so it crosses both halves alike
    if {$net in $right_ports} {
        set hi [expr {$cell_right - 0.1}]
    } elseif {[lsearch [concat {*}$partners] $net] >= 0 && $net in $ports} {
        set lo [expr {$cell_left + 0.1}]
    } elseif {$net in $ports} {
        set lo [expr {$cell_left + 0.1}]
        set hi [expr {$cell_right - 0.1}]
    }
    set ty [lindex [dict get $track_y $net] 0]
    rect m2 [expr {$lo - 0.1}] $ty [expr {$hi + 0.1}] [expr {$ty + $TRACK}]
}

# PORT LABELS ON METAL
set index 1
foreach net $ports {
    set ty [lindex [dict get $track_y $net] 0]
    if {$net in $right_ports} {
        box [um [expr {$cell_right - 0.3}]] [um $ty] [um $cell_right] [um [expr {$ty + $TRACK}]]
    } else {
        box [um $cell_left] [um $ty] [um [expr {$cell_left + 0.3}]] [um [expr {$ty + $TRACK}]]
    }
    label $net center m2
    port make $index
    incr index
}
box [um [expr {$cell_left + 0.5}]] [um [expr {$ring_bottom + 0.065}]] [um [expr {$cell_left + 0.9}]] \
    [um [expr {$vss_rail_top - 0.065}]]
label VSS center m1
port make $index
incr index
box [um [expr {$cell_right - 0.9}]] [um [expr {$vdd_rail_bottom + 0.065}]] [um [expr {$cell_right - 0.5}]] \
    [um [expr {$vdd_rail_bottom + $ring - 0.065}]]
label VDD center m1
port make $index

# OUTPUT
select top cell
gds write $::env(AMBRA_GDS)
quit -noprompt
