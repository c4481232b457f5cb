# KIT RULES
variable kit $::sky130::ruleset
foreach name {diff_spacing poly_spacing contact_size gate_extension diff_extension sub_surround
              metal_surround mmetal_spacing metal_spacing diff_surround poly_surround
              gate_to_diffcont gate_to_polycont diff_poly_space} {
    variable $name [dict get $kit $name]
}

# RULES THE RULESET LACKS
variable grid 0.005                ;# x.1b
variable via1_size 0.15            ;# via.1a
variable via1_m1_enclosure 0.055   ;# via.4a
variable via1_end_enclosure 0.085  ;# via.5a, m2.5
variable via2_size 0.20            ;# via2.1a
variable via2_m2_enclosure 0.04    ;# via2.4
variable via2_end_enclosure 0.085  ;# via2.5
variable via2_m3_enclosure 0.065   ;# m3.4
variable m3_spacing 0.30           ;# m3.2
variable mcon_end_enclosure 0.06   ;# m1.5
variable poly_contact_enclosure 0.05 ;# licon.8
variable pdiff_to_polycont 0.235   ;# licon.9
variable tap_contact_enclosure 0.12  ;# licon.7
variable ndiff_to_nwell 0.34       ;# diff/tap.9
variable implant_enclosure 0.125   ;# psdm.5a, nsdm.5a

# DERIVED SIZES
variable half_contact [expr {$contact_size / 2.0}]
variable sd [expr {2 * $gate_to_diffcont}]
variable via1_half [expr {$via1_size / 2.0 + $via1_m1_enclosure}]
variable via2_half [expr {$via2_size / 2.0 + $via2_m2_enclosure}]
variable m3_half [expr {$via2_size / 2.0 + $via2_m3_enclosure}]
variable pad_half_width $via1_half
variable pad_half_height [expr {$via1_size / 2.0 + $via1_end_enclosure}]
variable pad_poly_height [expr {$half_contact + $poly_surround}]
variable pad_li_height [expr {$half_contact + $metal_surround}]
# a via2 landing on one track keeps metal spacing from the next
variable pitch [expr {$via1_half + $mmetal_spacing + $via2_half}]
variable riser_pitch [expr {2 * $m3_half + $m3_spacing}]
variable tap_width [expr {$contact_size + 2 * $diff_surround}]
variable step_width [expr {$diff_extension + $diff_poly_space}]
# a stripe that passes a gate pad keeps metal spacing from it
variable pass_offset [expr {2 * $via1_half + $mmetal_spacing}]
variable pc_offset [dict create n $gate_to_polycont p [expr {$pdiff_to_polycont + $half_contact}]]

variable mirror 0
variable devices $::devices

# DRAWING PRIMITIVES
proc on_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc shape {layer x0 y0 x1 y1} {
    variable mirror
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    if {$mirror} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# the device table entry of one device
proc device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "device $name is missing from the table"
    }
    return [dict get $devices $name]
}

proc finger_width {name} {
    set d [device $name]
    return [on_grid [expr {[dict get $d w] / [dict get $d nf]}]]
}

proc length {name} {
    return [dict get [device $name] l]
}

proc kind {name} {
    return [expr {[string match *pfet* [dict get [device $name] model]] ? "p" : "n"}]
}

# CONTACT STACKS
proc via1_at {x y} {
    variable via1_half
    variable via1_end_enclosure
    variable via1_m1_enclosure
    set extra [expr {$via1_end_enclosure - $via1_m1_enclosure}]
    shape via1 [expr {$x - $via1_half}] [expr {$y - $via1_half}] [expr {$x + $via1_half}] [expr {$y + $via1_half}]
    shape m1 [expr {$x - $via1_half}] [expr {$y - $via1_half - $extra}] [expr {$x + $via1_half}] [expr {$y + $via1_half + $extra}]
    shape m2 [expr {$x - $via1_half - $extra}] [expr {$y - $via1_half}] [expr {$x + $via1_half + $extra}] [expr {$y + $via1_half}]
}

proc via2_at {x y} {
    variable via2_half
    variable m3_half
    variable via2_end_enclosure
    variable via2_m2_enclosure
    set extra [expr {$via2_end_enclosure - $via2_m2_enclosure}]
    shape via2 [expr {$x - $via2_half}] [expr {$y - $via2_half}] [expr {$x + $via2_half}] [expr {$y + $via2_half}]
    shape m2 [expr {$x - $via2_half - $extra}] [expr {$y - $via2_half}] [expr {$x + $via2_half + $extra}] [expr {$y + $via2_half}]
    shape m3 [expr {$x - $m3_half}] [expr {$y - $m3_half}] [expr {$x + $m3_half}] [expr {$y + $m3_half}]
}

proc stack_at {x y} {
    via1_at $x $y
    via2_at $x $y
}

proc wire2 {x0 x1 y} {
    variable via1_half
    variable via1_end_enclosure
    variable via1_m1_enclosure
    set extra [expr {$via1_half + $via1_end_enclosure - $via1_m1_enclosure}]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    shape m2 [expr {$x0 - $extra}] [expr {$y - $via1_half}] [expr {$x1 + $extra}] [expr {$y + $via1_half}]
}

proc riser {x y0 y1} {
    variable m3_half
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    shape m3 [expr {$x - $m3_half}] [expr {$y0 - $m3_half}] [expr {$x + $m3_half}] [expr {$y1 + $m3_half}]
}

proc stripe {x y0 y1} {
    variable via1_half
    shape m1 [expr {$x - $via1_half}] $y0 [expr {$x + $via1_half}] $y1
}

# poly contact with its pad, centred on x y; li_only leaves metal1 off
proc gate_pad {x y half_length {li_only 0}} {
    variable half_contact
    variable poly_contact_enclosure
    variable pad_poly_height
    variable pad_li_height
    variable pad_half_width
    variable pad_half_height
    set poly_half [expr {max($half_length, $half_contact + $poly_contact_enclosure)}]
    shape poly [expr {$x - $poly_half}] [expr {$y - $pad_poly_height}] [expr {$x + $poly_half}] [expr {$y + $pad_poly_height}]
    shape pc [expr {$x - $half_contact}] [expr {$y - $half_contact}] [expr {$x + $half_contact}] [expr {$y + $half_contact}]
    shape li [expr {$x - $half_contact}] [expr {$y - $pad_li_height}] [expr {$x + $half_contact}] [expr {$y + $pad_li_height}]
    if {!$li_only} {
        shape mcon [expr {$x - $half_contact}] [expr {$y - $half_contact}] [expr {$x + $half_contact}] [expr {$y + $half_contact}]
        shape m1 [expr {$x - $pad_half_width}] [expr {$y - $pad_half_height}] [expr {$x + $pad_half_width}] [expr {$y + $pad_half_height}]
    }
}

# TAP STRIPS
# contacts run along the strip; metal1 covers the whole strip when asked
proc tap_strip {kind x0 y0 x1 y1 {metal 1} {contacts 1}} {
    variable diff_surround
    variable tap_contact_enclosure
    variable metal_surround
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    shape $tap $x0 $y0 $x1 $y1
    if {!$contacts} {return}
    if {($x1 - $x0) >= ($y1 - $y0)} {
        set cx0 [expr {$x0 + $tap_contact_enclosure}]
        set cx1 [expr {$x1 - $tap_contact_enclosure}]
        set cy0 [expr {$y0 + $diff_surround}]
        set cy1 [expr {$y1 - $diff_surround}]
        shape li [expr {$cx0 - $metal_surround}] $cy0 [expr {$cx1 + $metal_surround}] $cy1
    } else {
        set cx0 [expr {$x0 + $diff_surround}]
        set cx1 [expr {$x1 - $diff_surround}]
        set cy0 [expr {$y0 + $tap_contact_enclosure}]
        set cy1 [expr {$y1 - $tap_contact_enclosure}]
        shape li $cx0 [expr {$cy0 - $metal_surround}] $cx1 [expr {$cy1 + $metal_surround}]
    }
    shape $contact $cx0 $cy0 $cx1 $cy1
    if {$metal} {
        shape mcon $cx0 $cy0 $cx1 $cy1
        shape m1 $x0 $y0 $x1 $y1
    }
}

# closed tap ring; metal lists the sides (left right top bottom) that carry metal1
proc tap_ring {kind x0 y0 x1 y1 metal} {
    variable tap_width
    variable diff_surround
    set w $tap_width
    tap_strip $kind $x0 $y0 [expr {$x0 + $w}] $y1 [expr {"left" in $metal}]
    tap_strip $kind [expr {$x1 - $w}] $y0 $x1 $y1 [expr {"right" in $metal}]
    tap_strip $kind [expr {$x0 + $w}] $y0 [expr {$x1 - $w}] [expr {$y0 + $w}] [expr {"bottom" in $metal}]
    tap_strip $kind [expr {$x0 + $w}] [expr {$y1 - $w}] [expr {$x1 - $w}] $y1 [expr {"top" in $metal}]
    foreach y [list $y0 [expr {$y1 - $w}]] {
        shape li [expr {$x0 + $diff_surround}] [expr {$y + $diff_surround}] [expr {$x1 - $diff_surround}] [expr {$y + $w - $diff_surround}]
    }
}

# ISLAND OF FINGERS
# Items alternate between source or drain regions {r|e|w NET} and gates {g DEVICE}.
# Every gate is contacted on the side that the fingers are aligned to (side bottom:
# standing on edge with the pads below it; side top: hanging from edge with the pads above).
# A region between fingers of unequal width steps down beside the narrower finger.
# Region e is an end wide enough for its metal1 to pass the neighbouring pad, and region w
# is the same between two gates. Returns the regions and gates as drawn.
proc island {u0 edge side items {options {}}} {
    variable sd
    variable step_width
    variable diff_poly_space
    variable diff_surround
    variable gate_to_diffcont
    variable gate_extension
    variable pc_offset
    variable half_contact
    variable poly_contact_enclosure
    variable poly_spacing
    variable pass_offset
    variable metal_surround
    variable metal_spacing
    variable pad_li_height
    variable mcon_end_enclosure
    variable contact_size
    set options [dict merge {dummies {} draw 1} $options]
    set dir [expr {$side eq "bottom" ? 1 : -1}]

    set gates {}
    foreach item $items {
        if {[lindex $item 0] eq "g"} {lappend gates [lindex $item 1]}
    }
    set type [kind [lindex $gates 0]]
    set pcy [expr {$edge - $dir * [dict get $pc_offset $type]}]
    # source and drain contacts stop short of the pad row, so their li clears the pads
    set pc_side_inset [expr {max($diff_surround, $pad_li_height + $metal_spacing + $metal_surround - [dict get $pc_offset $type])}]

    # region widths and positions
    set u $u0
    set layout {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] what name fixed
        if {$what eq "g"} {
            set l [length $name]
            lappend layout [list g $name $u [expr {$u + $l}] [finger_width $name]]
            set u [expr {$u + $l}]
            continue
        }
        set left [expr {$i > 0 ? [lindex $items $i-1 1] : ""}]
        set right [expr {$i < $count - 1 ? [lindex $items $i+1 1] : ""}]
        set half_l [expr {$left ne "" ? [length $left] / 2.0 : 0}]
        set half_r [expr {$right ne "" ? [length $right] / 2.0 : 0}]
        switch $what {
            e {
                set half [expr {$left ne "" ? $half_l : $half_r}]
                set width [expr {$pass_offset - $half + $gate_to_diffcont}]
            }
            w {
                set width [expr {2 * $pass_offset - $half_l - $half_r}]
            }
            default {
                set width $sd
                if {$left ne "" && $right ne ""} {
                    if {[finger_width $left] != [finger_width $right]} {
                        set width $step_width
                    }
                    set pad_l [expr {max($half_l, $half_contact + $poly_contact_enclosure)}]
                    set pad_r [expr {max($half_r, $half_contact + $poly_contact_enclosure)}]
                    set width [expr {max($width, $pad_l + $pad_r + $poly_spacing - $half_l - $half_r)}]
                }
            }
        }
        if {$fixed ne ""} {set width $fixed}
        set width [on_grid $width]
        lappend layout [list $what $name $u [expr {$u + $width}] $left $right]
        set u [expr {$u + $width}]
    }

    if {![dict get $options draw]} {
        return [dict create layout $layout end $u]
    }

    # diffusion and gates
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "p" ? "pdc" : "ndc"}]
    foreach part $layout {
        if {[lindex $part 0] eq "g"} {
            lassign $part - name a b w
            shape $diff $a $edge $b [expr {$edge + $dir * $w}]
            continue
        }
        lassign $part what name a b left right
        set wl [expr {$left ne "" ? [finger_width $left] : 0}]
        set wr [expr {$right ne "" ? [finger_width $right] : 0}]
        set common [expr {$left ne "" && $right ne "" ? min($wl, $wr) : max($wl, $wr)}]
        shape $diff $a $edge $b [expr {$edge + $dir * $common}]
        if {$left ne "" && $right ne "" && $wl != $wr} {
            if {$wl > $wr} {
                shape $diff $a $edge [expr {$b - $diff_poly_space}] [expr {$edge + $dir * $wl}]
            } else {
                shape $diff [expr {$a + $diff_poly_space}] $edge $b [expr {$edge + $dir * $wr}]
            }
        }
    }
    set regions {}
    set gate_list {}
    foreach part $layout {
        if {[lindex $part 0] eq "g"} {
            lassign $part - name a b w
            set far [expr {$edge + $dir * ($w + $gate_extension)}]
            shape poly $a $far $b $pcy
            if {[string match *lvt* [dict get [device $name] model]]} {
                shape pfetlvt $a $edge $b [expr {$edge + $dir * $w}]
            }
            set centre [expr {($a + $b) / 2.0}]
            set dummy [expr {[lsearch -exact [dict get $options dummies] $name] >= 0}]
            gate_pad $centre $pcy [expr {($b - $a) / 2.0}] $dummy
            lappend gate_list [list $name $centre]
            continue
        }
        lassign $part what name a b left right
        set wl [expr {$left ne "" ? [finger_width $left] : 0}]
        set wr [expr {$right ne "" ? [finger_width $right] : 0}]
        set common [expr {$left ne "" && $right ne "" ? min($wl, $wr) : max($wl, $wr)}]
        if {$what eq "e"} {
            set centre [expr {$left ne "" ? $b - $gate_to_diffcont : $a + $gate_to_diffcont}]
        } elseif {$left ne "" && $right ne "" && $wl != $wr} {
            set centre [expr {$wl > $wr ? $a + $gate_to_diffcont : $b - $gate_to_diffcont}]
        } else {
            set centre [expr {($a + $b) / 2.0}]
        }
        # a narrow finger keeps one whole contact, which moves toward the pads
        set inset [expr {min($pc_side_inset, $common - $diff_surround - $contact_size)}]
        set near [expr {$edge + $dir * $inset}]
        set far [expr {$edge + $dir * ($common - $diff_surround)}]
        set x0 [expr {$centre - $half_contact}]
        set x1 [expr {$centre + $half_contact}]
        shape $contact $x0 $near $x1 $far
        shape li $x0 [expr {$near - $dir * $metal_surround}] $x1 [expr {$far + $dir * $metal_surround}]
        shape mcon $x0 $near $x1 $far
        set m0 [expr {$near - $dir * $mcon_end_enclosure}]
        set m1 [expr {$far + $dir * $mcon_end_enclosure}]
        stripe $centre $m0 $m1
        lappend regions [list $name $centre [expr {min($m0, $m1)}] [expr {max($m0, $m1)}]]
    }
    return [dict create regions $regions gates $gate_list end $u pcy $pcy layout $layout]
}

# pins of one net among the regions of an island
proc pins {drawn name} {
    set found {}
    foreach region [dict get $drawn regions] {
        if {[lindex $region 0] eq $name} {lappend found $region}
    }
    return $found
}

proc gate_x {drawn name} {
    foreach gate [dict get $drawn gates] {
        if {[lindex $gate 0] eq $name} {return [lindex $gate 1]}
    }
    error "no gate $name in the island"
}

# metal1 stripe extended to y, then a via to the metal2 track there
proc land_on {region y} {
    variable via1_half
    variable via1_end_enclosure
    variable via1_m1_enclosure
    lassign $region - x lo hi
    set reach [expr {$via1_half + $via1_end_enclosure - $via1_m1_enclosure}]
    stripe $x [expr {min($lo, $y - $reach)}] [expr {max($hi, $y + $reach)}]
    via1_at $x $y
}
