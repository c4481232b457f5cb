source $::env(AMBRA_PARAMS)
drc off
snap internal

namespace eval sense_logic {

source [file join [file dirname [info script]] primitives.tcl]

# HEIGHT OF THE LATCH
# Magic reads a GDS's implants back into diffusion and grows a pwell around it, so the latch's
# box is taken from its drawn layers with the implant enclosure added back.
proc latch_extent {} {
    variable implant_enclosure
    box -1000um -1000um 1000um 1000um
    select area *,-pwell
    lassign [select bbox] x0 y0 x1 y1
    box -1000um -1000um 1000um 1000um
    select area ndiff,pdiff,ndc,pdc,psd,nsd,psc,nsc,nfet,pfet,pfetlvt
    lassign [select bbox] a0 b0 a1 b1
    select clear
    set grow $implant_enclosure
    return [list [expr {min($y0, $b0 - $grow)}] [expr {max($y1, $b1 + $grow)}]]
}

if {![file exists sa_latch.gds]} {
    error "sa_latch.gds is missing, so sa_latch must be drawn first"
}
gds read sa_latch.gds
load sa_latch
units microns
lassign [latch_extent] latch_bottom latch_top
variable height [on_grid [expr {$latch_top - $latch_bottom}]]
units internal
cellname create sense_logic
load sense_logic

# DEVICE TABLE
# Every MOS device of the amplifier is drawn here except the read path, which the top cell
# draws. MTTP is drawn as two fingers, so the delay row stays as low as the rows beside it.
variable elsewhere {MCL MEN MPEN MPRE}
variable split {MTTP 2}
proc device {name} {
    variable devices
    variable split
    if {![dict exists $devices $name]} {
        error "device $name is missing from the table"
    }
    set found [dict get $devices $name]
    if {[dict exists $split $name]} {
        dict set found nf [expr {[dict get $found nf] * [dict get $split $name]}]
    }
    return $found
}

proc pad_half {name} {
    variable half_contact
    variable poly_contact_enclosure
    return [expr {max([length $name] / 2.0, $half_contact + $poly_contact_enclosure)}]
}

# ROW PLAN
# A row is a list of slots from left to right: {g PDEVICE NDEVICE} is a gate column and
# {r PSPEC NSPEC} the region before, between or after columns. A spec is a net, "-" for no
# diffusion, or {NET1 NET2} for an island that ends on NET1 and the next one that starts on
# NET2. A net written +NET crosses the gate row in metal1, so its contacts on both sides
# line up and keep the pass offset from the pads beside them.
proc crossing {net} {return [string match +* $net]}
proc bare {net} {return [string trimleft $net +]}

proc end_width {net half} {
    variable sd
    variable pass_offset
    variable gate_to_diffcont
    if {[crossing $net]} {
        return [expr {max($sd, $pass_offset - $half + $gate_to_diffcont)}]
    }
    return $sd
}

proc slot_device {slot side} {
    set name [lindex $slot [expr {$side eq "p" ? 1 : 2}]]
    return [expr {$name eq "-" ? "" : $name}]
}

proc plan_row {slots} {
    variable grid
    variable sd
    variable step_width
    variable pass_offset
    variable poly_spacing
    variable diff_spacing
    set count [llength $slots]
    set u 0
    set plan {}
    for {set i 0} {$i < $count} {incr i} {
        set slot [lindex $slots $i]
        if {[lindex $slot 0] eq "g"} {
            set lengths {}
            foreach side {p n} {
                set name [slot_device $slot $side]
                if {$name ne ""} {lappend lengths [length $name]}
            }
            if {[llength [lsort -unique -real $lengths]] != 1} {
                error "the gates of column $i need one length: $slot"
            }
            set l [lindex $lengths 0]
            lappend plan [list g $u [expr {$u + $l}] $slot]
            set u [expr {$u + $l}]
            continue
        }
        set left [expr {$i > 0 ? [lindex $slots $i-1] : ""}]
        set right [expr {$i < $count - 1 ? [lindex $slots $i+1] : ""}]
        set hl [expr {$left ne "" ? [length [lindex [concat [slot_device $left p] [slot_device $left n]] 0]] / 2.0 : 0}]
        set hr [expr {$right ne "" ? [length [lindex [concat [slot_device $right p] [slot_device $right n]] 0]] / 2.0 : 0}]
        set need 0
        if {$left ne "" && $right ne ""} {
            set pl [pad_half [lindex [concat [slot_device $left p] [slot_device $left n]] 0]]
            set pr [pad_half [lindex [concat [slot_device $right p] [slot_device $right n]] 0]]
            set need [expr {$pl + $pr + $poly_spacing - $hl - $hr}]
        }
        foreach side {p n} spec [lrange $slot 1 2] {
            set dl [expr {$left ne "" ? [slot_device $left $side] : ""}]
            set dr [expr {$right ne "" ? [slot_device $right $side] : ""}]
            if {$spec eq "-"} {
                if {$dl ne "" || $dr ne ""} {error "a gate of slot $i stands on no diffusion"}
                continue
            }
            if {[llength $spec] == 2} {
                lassign $spec a b
                set wa [expr {$a eq "-" ? 0 : [end_width $a $hl]}]
                set wb [expr {$b eq "-" ? 0 : [end_width $b $hr]}]
                set need [expr {max($need, $wa + $diff_spacing + $wb)}]
            } elseif {$dl ne "" && $dr ne ""} {
                if {[crossing $spec]} {
                    set w [expr {2 * $pass_offset - $hl - $hr}]
                } elseif {[finger_width $dl] != [finger_width $dr]} {
                    set w $step_width
                } else {
                    set w $sd
                }
                set need [expr {max($need, $w)}]
            } elseif {$dl ne "" || $dr ne ""} {
                set need [expr {max($need, [end_width $spec [expr {$dl ne "" ? $hl : $hr}]])}]
            } else {
                error "region $i has diffusion but no gate beside it"
            }
        }
        # an even number of grid steps keeps a centred contact on the grid
        set need [expr {ceil($need / (2 * $grid) - 1e-6) * 2 * $grid}]
        lappend plan [list r $u [expr {$u + $need}] $slot]
        set u [expr {$u + $need}]
    }
    return [dict create slots $plan length $u]
}

# islands of one side of a planned row, as {start items} lists
proc row_islands {plan side origin} {
    variable gate_to_diffcont
    set slots [dict get $plan slots]
    set count [llength $slots]
    set islands {}
    set items {}
    set start ""
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $slots $i] what a b slot
        set a [expr {$a + $origin}]
        set b [expr {$b + $origin}]
        if {$what eq "g"} {
            set name [slot_device $slot $side]
            if {$name ne ""} {lappend items [list g $name]}
            continue
        }
        set spec [lindex $slot [expr {$side eq "p" ? 1 : 2}]]
        set left [expr {$i > 0 ? [slot_device [lindex $slots $i-1 3] $side] : ""}]
        set right [expr {$i < $count - 1 ? [slot_device [lindex $slots $i+1 3] $side] : ""}]
        set hl [expr {$i > 0 ? ([lindex $slots $i-1 2] - [lindex $slots $i-1 1]) / 2.0 : 0}]
        set hr [expr {$i < $count - 1 ? ([lindex $slots $i+1 2] - [lindex $slots $i+1 1]) / 2.0 : 0}]
        if {$spec eq "-"} {continue}
        if {[llength $spec] == 2} {
            lassign $spec first second
            if {$first ne "-"} {
                lappend items [list [expr {[crossing $first] ? "e" : "r"}] [bare $first] [end_width $first $hl] $i]
            }
            if {$items ne ""} {lappend islands [list $start $items]}
            set items {}
            if {$second ne "-"} {
                set width [end_width $second $hr]
                set start [expr {$b - $width}]
                set items [list [list [expr {[crossing $second] ? "e" : "r"}] [bare $second] $width $i]]
            }
            continue
        }
        if {$left ne "" && $right ne ""} {
            lappend items [list r [bare $spec] [expr {$b - $a}] $i]
            continue
        }
        # an island end lines its contact up with the other side's contact when both cross
        set width [end_width $spec [expr {$left ne "" ? $hl : $hr}]]
        set kind r
        if {[crossing $spec]} {
            set kind e
            set other_left [slot_device [lindex $slots $i-1 3] [expr {$side eq "p" ? "n" : "p"}]]
            set other_right [expr {$i < $count - 1 ? [slot_device [lindex $slots $i+1 3] [expr {$side eq "p" ? "n" : "p"}]] : ""}]
            if {$i > 0 && $i < $count - 1 && $other_left ne "" && $other_right ne ""} {
                set width [expr {($b - $a) / 2.0 + $gate_to_diffcont}]
            }
        }
        if {$left ne ""} {
            lappend items [list $kind [bare $spec] $width $i]
            lappend islands [list $start $items]
            set items {}
        } else {
            set start [expr {$b - $width}]
            set items [list [list $kind [bare $spec] $width $i]]
        }
    }
    if {$items ne ""} {lappend islands [list $start $items]}
    return $islands
}

# every gate of a plan must sit between the nets that the table gives its source and drain
proc check_row {slots} {
    set count [llength $slots]
    for {set i 0} {$i < $count} {incr i} {
        set slot [lindex $slots $i]
        if {[lindex $slot 0] ne "g"} {continue}
        foreach side {p n} index {1 2} {
            set name [slot_device $slot $side]
            if {$name eq ""} {continue}
            if {[kind $name] ne $side} {error "$name is drawn in the wrong row"}
            set left [lindex $slots $i-1 $index]
            set right [lindex $slots $i+1 $index]
            if {[llength $left] == 2} {set left [lindex $left 1]}
            if {[llength $right] == 2} {set right [lindex $right 0]}
            set drawn [lsort [list [bare $left] [bare $right]]]
            set wanted [lsort [list [dict get [device $name] d] [dict get [device $name] s]]]
            if {$drawn ne $wanted} {
                error "$name is drawn between $drawn, but the table joins it to $wanted"
            }
        }
    }
}

# ROWS
# From the top: the SR latch, the settled AOI with the SAE NOR and the output buffer, the DONE
# latch with RUNB, and the SAE delay. Orientation 1 puts the PMOS row above the gate row. Pairs
# alternate, so each tap strip between two pairs serves both.
variable rows {
    S 1 {
        {r +SB +SB} {g MSBP MSBN} {r VDD VSS} {g MRBP MRBN} {r {+RB +Q} {+RB +Q}}
        {g MQP1 MQN1} {r VDD QM} {g MQP2 MQN2} {r {Q QB} VSS} {g MQBP2 MQBN2} {r VDD QBM}
        {g MQBP1 MQBN1} {r {+QB +RUN} {+QB +RUN}} {g MRUP MRUN} {r VDD VSS}
    }
    A -1 {
        {r +OUT +OUT} {g MOUTP MOUTN} {r VDD {VSS X}} {g MSTP1 MSTN1} {r XC XA} {g MSTP2 MSTN2}
        {r VDD XA2} {g MSTP3 MSTN3} {r XC VSS} {g MSTP6 MSTN6} {r X XB2} {g MSTP5 MSTN5}
        {r XC XB} {g MSTP4 MSTN4} {r {+X +SAE} {+X +SAE}} {g MSAP2 MSAN2} {r SAEM VSS}
        {g MSAP1 MSAN1} {r VDD SAE}
    }
    D 1 {
        {r +Z +Z} {g MDZP1 MDZN1} {r VDD ZM} {g MDZP2 MDZN2} {r {Z DONEB} VSS} {g MDBP2 MDBN2}
        {r VDD DBM} {g MDBP1 MDBN1} {r {+DONEB +DONE} {+DONEB +DONE}} {g MDIP MDIN}
        {r {VDD RUNB} VSS} {g MRNP2 MRNN2} {r VDD RM} {g MRNP1 MRNN1} {r +RUNB +RUNB}
    }
    T -1 {
        {r +END +END} {g MEDP MEDN} {r VDD VSS} {g - MDR} {r {- +ENB} {ND +ENB}}
        {g MENBP MENBN} {r VDD VSS} {g MTRP MTRN} {r {+NB NBB} {+NB NBB}} {g MTKP MTKN}
        {r VDD VSS} {g MTTP MTTN} {r +TRACK +TRACK} {g MTTP -} {r VDD -}
    }
}

# the MOS capacitor lies under the delay row's narrow NMOS, its gate hanging from MTRN
variable capacitor MCD
variable capacitor_row T
variable capacitor_gate MTRN

# every device of the table is drawn once, with all its fingers
set drawn [dict create $capacitor 1]
foreach {name orient slots} $rows {
    foreach slot $slots {
        if {[lindex $slot 0] ne "g"} {continue}
        foreach side {p n} {
            set device [slot_device $slot $side]
            if {$device ne ""} {dict incr drawn $device}
        }
    }
}
foreach name [dict keys $devices] {
    if {![string match M* $name] || $name in $elsewhere} {continue}
    if {![dict exists $drawn $name]} {error "$name of the table is not drawn"}
    if {[dict get $drawn $name] != [dict get [device $name] nf]} {
        error "$name has [dict get [device $name] nf] fingers, but [dict get $drawn $name] are drawn"
    }
}

variable plans [dict create]
foreach {name orient slots} $rows {
    check_row $slots
    dict set plans $name [plan_row $slots]
}

# widest finger of one side of a row
proc side_width {slots side} {
    set width 0
    foreach slot $slots {
        if {[lindex $slot 0] ne "g"} {continue}
        set name [slot_device $slot $side]
        if {$name ne ""} {set width [expr {max($width, [finger_width $name])}]}
    }
    return $width
}

# PLACEMENT (x)
# VDD and VSS run up the left and right edge in metal1, so the rows keep metal spacing from them.
variable strap_width 0.17
variable margin [expr {max($sub_surround, $strap_width + $mmetal_spacing + $pad_half_width - $gate_to_diffcont)}]
set row_length 0
foreach {name orient slots} $rows {
    set row_length [expr {max($row_length, [dict get $plans $name length])}]
}
variable width [on_grid [expr {$row_length + 2 * $margin}]]

# capacitor as far left as its gate can go while it still holds MTRN's gate
set slots [dict get $plans $capacitor_row slots]
set cap_length [length $capacitor]
foreach item $slots {
    lassign $item what a b slot
    if {$what eq "g" && [slot_device $slot n] eq $capacitor_gate} {
        set gate_a [expr {$a + $margin}]
        set gate_b [expr {$b + $margin}]
    }
}
set cap_gate [on_grid [expr {max($margin + $sd, $gate_b - $cap_length)}]]
if {$cap_gate > $gate_a} {
    error "$capacitor is shorter than $capacitor_gate, whose gate must join it"
}
set cap_x0 [expr {$cap_gate - $sd}]
set cap_x1 [expr {$cap_gate + $cap_length + $sd}]

# It sits deep enough in the NMOS row to keep its spacings from every gate and diffusion above it.
variable cap_offset 0
set count [llength $slots]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $slots $i] what a b slot
    set a [expr {$a + $margin}]
    set b [expr {$b + $margin}]
    set name [slot_device $slot n]
    if {$what eq "g"} {
        if {$name eq ""} {continue}
        set depth [finger_width $name]
        if {$name ne $capacitor_gate} {
            if {$b > $cap_gate - $poly_spacing && $a < $cap_gate + $cap_length + $poly_spacing} {
                set cap_offset [expr {max($cap_offset, $depth + 2 * $gate_extension + $poly_spacing)}]
            }
            if {$b > $cap_x0 - $diff_poly_space && $a < $cap_x1 + $diff_poly_space} {
                set cap_offset [expr {max($cap_offset, $depth + $gate_extension + $diff_poly_space)}]
            }
        }
    } elseif {[lindex $slot 2] ne "-"} {
        set depth 0
        foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$k < 0 || $k >= $count} {continue}
            set beside [slot_device [lindex $slots $k 3] n]
            if {$beside ne ""} {set depth [expr {max($depth, [finger_width $beside])}]}
        }
    } else {
        continue
    }
    if {$b > $cap_x0 - $diff_spacing && $a < $cap_x1 + $diff_spacing} {
        set cap_offset [expr {max($cap_offset, $depth + $diff_spacing)}]
    }
}

# PLACEMENT (y)
# A pair is the PMOS row, the shared gate row and the NMOS row. y is built up from the bottom
# edge, and the height left over is shared out between the gaps at the tap strips.
proc pair_sides {name} {
    variable rows
    variable capacitor
    variable capacitor_row
    variable cap_offset
    foreach {row orient slots} $rows {
        if {$row eq $name} {break}
    }
    set wp [side_width $slots p]
    set wn [side_width $slots n]
    if {$name eq $capacitor_row} {
        set wn [expr {max($wn, $cap_offset + [finger_width $capacitor])}]
    }
    return [list $wp $wn]
}

# the outer strips keep their well or implant inside the cell
proc tap_type {side} {return [expr {$side eq "p" ? "n" : "p"}]}
proc outer {type} {
    variable sub_surround
    variable implant_enclosure
    return [expr {$type eq "n" ? $sub_surround : $implant_enclosure}]
}
set bottom_type [tap_type [expr {[lindex $rows end-1] < 0 ? "p" : "n"}]]
set top_type [tap_type [expr {[lindex $rows 1] > 0 ? "p" : "n"}]]

set fixed [expr {[outer $bottom_type] + [outer $top_type] + $tap_width}]
set gaps 0
foreach {name orient slots} $rows {
    lassign [pair_sides $name] wp wn
    set fixed [expr {$fixed + $wp + $wn + [dict get $pc_offset p] + [dict get $pc_offset n] + 2 * $diff_spacing + $tap_width}]
    incr gaps 2
}
if {$fixed > $height} {
    error "the rows need [format %.3f $fixed] um, more than the latch's [format %.3f $height] um"
}
variable extra [expr {floor(($height - $fixed) / $gaps / $grid) * $grid}]

set y [expr {[outer $bottom_type] + $tap_width}]
variable strips [list [list $bottom_type [outer $bottom_type] $y]]
variable pairs [dict create]
set order {}
foreach {name orient slots} $rows {set order [linsert $order 0 $name $orient]}
set left_over [expr {$height - $fixed - $gaps * $extra}]
foreach {name orient} $order {
    lassign [pair_sides $name] wp wn
    set w [dict create p $wp n $wn]
    set first [expr {$orient < 0 ? "p" : "n"}]
    set second [expr {$orient < 0 ? "n" : "p"}]
    set far1 [expr {$y + $diff_spacing + $extra}]
    set edge1 [expr {$far1 + [dict get $w $first]}]
    set gate [expr {$edge1 + [dict get $pc_offset $first]}]
    set edge2 [expr {$gate + [dict get $pc_offset $second]}]
    set far2 [expr {$edge2 + [dict get $w $second]}]
    set y [expr {$far2 + $diff_spacing + $extra}]
    if {$name eq [lindex $order end-1]} {set y [expr {$y + $left_over}]}
    set below [lindex $strips end]
    if {[lindex $below 0] ne [tap_type $first]} {
        error "row $name does not alternate with the row below it, so they cannot share a tap strip"
    }
    set above [list [tap_type $second] $y [expr {$y + $tap_width}]]
    dict set pairs $name [dict create orient $orient gate $gate \
        edge [dict create $first $edge1 $second $edge2] strip [dict create $first $below $second $above]]
    lappend strips $above
    set y [expr {$y + $tap_width}]
}

# DEVICES
# The contacts of each row are kept as {net x lo hi slot}, the gate pads by device.
variable contacts [dict create]
variable pad_x [dict create]

# one more entry in the list that a nested dictionary keeps under its keys
proc append_entry {name keys value} {
    upvar $name table
    set entries [expr {[dict exists $table {*}$keys] ? [dict get $table {*}$keys] : {}}]
    lappend entries $value
    dict set table {*}$keys $entries
}

proc draw_row {name} {
    variable plans
    variable pairs
    variable margin
    variable contacts
    variable pad_x
    set pair [dict get $pairs $name]
    foreach side {p n} {
        set above [expr {($side eq "p") == ([dict get $pair orient] > 0)}]
        foreach island [row_islands [dict get $plans $name] $side $margin] {
            lassign $island start items
            set drawn [island $start [dict get $pair edge $side] [expr {$above ? "bottom" : "top"}] $items]
            set k 0
            foreach item $items {
                if {[lindex $item 0] eq "g"} {continue}
                append_entry contacts [list $name $side] [concat [lindex [dict get $drawn regions] $k] [lindex $item 3]]
                incr k
            }
            foreach gate [dict get $drawn gates] {
                lassign $gate device x
                append_entry pad_x [list $name $device] $x
            }
        }
    }
}

foreach {name orient slots} $rows {draw_row $name}

# the contacts of one net in a row, from the left
proc regions {row side net} {
    variable contacts
    set found {}
    foreach region [dict get $contacts $row $side] {
        if {[lindex $region 0] eq $net} {lappend found $region}
    }
    if {$found eq ""} {error "row $row has no $net contact on its $side side"}
    return [lsort -real -index 1 $found]
}

proc region {row side net {index 0}} {
    return [lindex [regions $row $side $net] $index]
}

proc contact_x {row side net {index 0}} {
    return [lindex [region $row $side $net $index] 1]
}

# the pad of a gate; the fingers of a split device count from the left
proc pad {row device {index 0}} {
    variable pad_x
    return [lindex [lsort -real [dict get $pad_x $row $device]] $index]
}

# MOS CAPACITOR
# MCD is drawn apart from the island procedure, because a gate this long would need a pad as
# long as itself in the gate row.
# MTRN's poly runs on down into it instead, and its two ends go to the tap strip.
set pair [dict get $pairs $capacitor_row]
set dir [expr {[dict get $pair orient] > 0 ? -1 : 1}]
set edge [dict get $pair edge n]
set cap_near [expr {$edge + $dir * $cap_offset}]
set cap_far [expr {$cap_near + $dir * [finger_width $capacitor]}]
lassign [dict get $pair strip n] - strip_y0 strip_y1
set rail [expr {$dir > 0 ? $strip_y0 : $strip_y1}]
shape ndiff $cap_x0 $cap_near $cap_x1 $cap_far
shape poly $cap_gate [expr {$cap_near - $dir * $gate_extension}] [expr {$cap_gate + $cap_length}] [expr {$cap_far + $dir * $gate_extension}]
foreach x [list [expr {$cap_gate - $gate_to_diffcont}] [expr {$cap_gate + $cap_length + $gate_to_diffcont}]] {
    set c0 [expr {$cap_near + $dir * $diff_surround}]
    set c1 [expr {$cap_far - $dir * $diff_surround}]
    shape ndc [expr {$x - $half_contact}] $c0 [expr {$x + $half_contact}] $c1
    shape li [expr {$x - $half_contact}] [expr {$c0 - $dir * $metal_surround}] [expr {$x + $half_contact}] [expr {$c1 + $dir * $metal_surround}]
    shape mcon [expr {$x - $half_contact}] $c0 [expr {$x + $half_contact}] $c1
    stripe $x [expr {$c0 - $dir * $mcon_end_enclosure}] $rail
}
set x [pad $capacitor_row $capacitor_gate]
set half [expr {[length $capacitor_gate] / 2.0}]
set gate_far [expr {$edge + $dir * ([finger_width $capacitor_gate] + $gate_extension)}]
shape poly [expr {$x - $half}] $gate_far [expr {$x + $half}] $cap_near

# TAP STRIPS, STRAPS AND WELLS
# each strip's metal1 reaches its own strap and stops short of the other
set clear [expr {$strap_width + $mmetal_spacing}]
foreach strip $strips {
    lassign $strip type y0 y1
    if {$type eq "n"} {
        tap_strip n $sub_surround $y0 [expr {$width - $clear}] $y1
        shape m1 0 $y0 $sub_surround $y1
    } else {
        tap_strip p $clear $y0 [expr {$width - $implant_enclosure}] $y1
        shape m1 [expr {$width - $implant_enclosure}] $y0 $width $y1
    }
}
foreach type {n p} x0 [list 0 [expr {$width - $strap_width}]] {
    set ends {}
    foreach strip $strips {
        if {[lindex $strip 0] eq $type} {lappend ends {*}[lrange $strip 1 2]}
    }
    shape m1 $x0 [tcl::mathfunc::min {*}$ends] [expr {$x0 + $strap_width}] [tcl::mathfunc::max {*}$ends]
}
foreach {name pair} $pairs {
    set orient [dict get $pair orient]
    lassign [dict get $pair strip p] - y0 y1
    set reach [expr {$orient > 0 ? $y1 + $sub_surround : $y0 - $sub_surround}]
    shape nwell 0 [expr {[dict get $pair edge p] - $orient * $sub_surround}] $width $reach
}

# WIRING HELPERS
# Metal2 tracks of a row: track 0 is the gate row, and track k > 0 counts away from it over
# the PMOS (p) or NMOS (n) row. The first track keeps the vias on the contacts clear of the
# gate pads' metal1.
variable first_track [expr {2 * $pad_half_height + $mmetal_spacing}]
proc track {row side k} {
    variable pairs
    variable first_track
    variable pitch
    set pair [dict get $pairs $row]
    set gate [dict get $pair gate]
    if {$k == 0} {return $gate}
    set up [expr {($side eq "p") == ([dict get $pair orient] > 0) ? 1 : -1}]
    return [expr {$gate + $up * ($first_track + ($k - 1) * $pitch)}]
}

proc hook {row side net index y} {
    land_on [region $row $side $net $index] $y
}

# metal2 along a track, over every x given
proc span {y args} {
    wire2 [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] $y
}

# gate pad reached from a track by a via on the pad and a metal2 jog
proc pad_jog {row device index side k} {
    variable mmetal_spacing
    set x [pad $row $device $index]
    set y0 [track $row p 0]
    set y1 [track $row $side $k]
    via1_at $x $y0
    shape m2 [expr {$x - $mmetal_spacing / 2.0}] $y0 [expr {$x + $mmetal_spacing / 2.0}] $y1
}

# via2 with its metal2 drawn along the poly, so that it fits between two gate pads
proc via2_across {x y} {
    variable via2_half
    variable via2_size
    variable via2_m2_enclosure
    variable via2_end_enclosure
    variable m3_half
    set half [expr {$via2_size / 2.0}]
    shape m2 [expr {$x - $half - $via2_m2_enclosure}] [expr {$y - $half - $via2_end_enclosure}] \
        [expr {$x + $half + $via2_m2_enclosure}] [expr {$y + $half + $via2_end_enclosure}]
    shape m3 [expr {$x - $m3_half}] [expr {$y - $m3_half}] [expr {$x + $m3_half}] [expr {$y + $m3_half}]
    shape via2 [expr {$x - $via2_half}] [expr {$y - $via2_half}] [expr {$x + $via2_half}] [expr {$y + $via2_half}]
}

# a riser landing straight on a gate pad
proc pad_landing {row device} {
    set x [pad $row $device]
    via1_at $x [track $row p 0]
    via2_across $x [track $row p 0]
}

# metal1 along the gate row
proc bar {row x0 x1} {
    variable pad_half_height
    set y [track $row p 0]
    shape m1 $x0 [expr {$y - $pad_half_height}] $x1 [expr {$y + $pad_half_height}]
}

# inner edge of the tap strip on one side of a row
proc rail_y {row side} {
    variable pairs
    set pair [dict get $pairs $row]
    lassign [dict get $pair strip $side] - y0 y1
    return [expr {abs($y0 - [dict get $pair gate]) < abs($y1 - [dict get $pair gate]) ? $y0 : $y1}]
}

# A pin's track runs out to the cell's edge, where its label sits; the top cell makes the ports.
proc pin_label {name layer x0 y0 x1 y1} {
    shape $layer $x0 $y0 $x1 $y1
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name center $layer
}

proc pin_wire {name x y side} {
    variable width
    variable via1_half
    variable via1_end_enclosure
    variable via1_m1_enclosure
    set reach [expr {$via1_half + $via1_end_enclosure - $via1_m1_enclosure}]
    set edge [expr {$side eq "left" ? 0 : $width}]
    set inner [expr {$side eq "left" ? $x + $reach : $x - $reach}]
    shape m2 $edge [expr {$y - $via1_half}] $inner [expr {$y + $via1_half}]
    set end [expr {$side eq "left" ? 2 * $via1_half : $width - 2 * $via1_half}]
    pin_label $name m2 $edge [expr {$y - $via1_half}] $end [expr {$y + $via1_half}]
}

# Nets between rows climb in metal3. Two risers may share a column only where they do not
# overlap, which is checked before they are drawn.
variable risers {}
proc climb {net x y0 y1} {
    variable risers
    lappend risers [list $net $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

# CROSSINGS AND SUPPLIES
foreach {row orient slots} $rows {
    set index 0
    foreach slot $slots {
        if {[lindex $slot 0] eq "r"} {
            foreach net [concat {*}[lindex $slot 1]] {
                if {![crossing $net]} {continue}
                set net [bare $net]
                set ends [dict create]
                foreach side {p n} {
                    foreach region [regions $row $side $net] {
                        if {[lindex $region 4] == $index} {dict set ends $side $region}
                    }
                }
                if {[dict size $ends] != 2} {
                    error "the $net contact of row $row has no partner across the gate row"
                }
                lassign [dict get $ends p] - x lo hi
                lassign [dict get $ends n] - u low high
                if {abs($x - $u) > $grid / 2} {
                    error "the $net contacts of row $row do not line up across the gate row"
                }
                stripe $x [expr {min($lo, $low)}] [expr {max($hi, $high)}]
            }
        }
        incr index
    }
    foreach {side net} {p VDD n VSS} {
        set rail [rail_y $row $side]
        foreach region [regions $row $side $net] {
            lassign $region - x lo hi
            stripe $x [expr {min($lo, $rail)}] [expr {max($hi, $rail)}]
        }
    }
}

# RISER COLUMNS
# Most risers land straight on a gate pad; QB, SB and TRACK use free columns between them.
set column [dict create]
foreach {net row device} {OUTP S MSBP X D MDZP1 Q A MSTP1 RB A MSTP3 EN D MDBP1 OUTN A MSTP5 RUNB A MSAP2} {
    dict set column $net [pad $row $device]
}
dict set column QB [on_grid [expr {([dict get $column OUTN] + [dict get $column RUNB]) / 2.0}]]
dict set column SB [expr {[dict get $column RUNB] + $riser_pitch}]
dict set column TRACK [dict get $column SB]

# ROW S: SR LATCH
set x [dict get $column OUTP]
pad_landing S MSBP
pin_wire OUTP $x [track S p 0] left
climb OUTP $x [track S p 0] [track A n 1]
via2_at $x [track A n 1]
span [track A n 1] $x [pad A MSTP2]
pad_jog A MSTP2 0 n 1

set x [dict get $column SB]
hook S p SB 0 [track S p 1]
span [track S p 1] [contact_x S p SB] [pad S MQP1]
pad_jog S MQP1 0 p 1
hook S p SB 0 [track S p 3]
span [track S p 3] [contact_x S p SB] $x
via2_at $x [track S p 3]
climb SB $x [track S p 3] [track A n 1]
via2_at $x [track A n 1]
span [track A n 1] [pad A MSTN6] $x
pad_jog A MSTN6 0 n 1

set x [dict get $column Q]
hook S p Q 0 [track S p 2]
hook S p Q 1 [track S p 2]
span [track S p 2] [contact_x S p Q 0] [contact_x S p Q 1]
hook S n Q 0 [track S n 1]
span [track S n 1] $x [contact_x S n Q] [pad S MQBP2]
via2_at $x [track S n 1]
pad_jog S MQBP2 0 n 1
climb Q $x [track S n 1] [track A p 0]
pad_landing A MSTP1

set x [dict get $column QB]
hook S p QB 0 [track S p 1]
hook S p QB 0 [track S p 2]
hook S p QB 1 [track S p 2]
span [track S p 1] [pad S MQP2] [contact_x S p QB 0]
pad_jog S MQP2 0 p 1
span [track S p 2] [contact_x S p QB 0] [contact_x S p QB 1] $x
via2_at $x [track S p 2]
climb QB $x [track S p 2] [track A p 1]
via2_at $x [track A p 1]
span [track A p 1] [pad A MOUTP] [pad A MSTP4] $x
pad_jog A MOUTP 0 p 1
pad_jog A MSTP4 0 p 1

set x [dict get $column RB]
hook S n RB 0 [track S n 2]
span [track S n 2] [contact_x S n RB] [pad S MQBP1] $x
pad_jog S MQBP1 0 n 2
via2_at $x [track S n 2]
climb RB $x [track S n 2] [track A p 0]
pad_landing A MSTP3

set x [dict get $column OUTN]
pad_jog S MRBP 0 n 3
pin_wire OUTN $x [track S n 3] left
via2_at $x [track S n 3]
climb OUTN $x [track S n 3] [track A p 0]
pad_landing A MSTP5

hook S p RUN 0 [track S p 1]
pin_wire RUN [contact_x S p RUN] [track S p 1] right

# ROW A: AOI, SAE NOR, OUTPUT BUFFER
foreach index {0 1 2} {hook A p XC $index [track A p 2]}
span [track A p 2] [contact_x A p XC 0] [contact_x A p XC 2]

set x [dict get $column X]
hook A p X 0 [track A p 3]
hook A p X 1 [track A p 3]
span [track A p 3] $x [contact_x A p X 0] [contact_x A p X 1]
via2_at $x [track A p 3]
climb X $x [track A p 3] [track D p 0]
pad_landing D MDZP1
hook A n X 0 [track A n 2]
hook A n X 1 [track A n 2]
span [track A n 2] [contact_x A n X 0] [contact_x A n X 1]

hook A n SAE 0 [track A n 3]
hook A n SAE 1 [track A n 3]
pin_wire SAE [contact_x A n SAE 1] [track A n 3] left

hook A p OUT 0 [track A p 4]
pin_wire OUT [contact_x A p OUT] [track A p 4] right

set x [dict get $column RUNB]
pad_landing A MSAP2
climb RUNB $x [track D p 1] [track S n 1]
via2_at $x [track S n 1]
span [track S n 1] $x [pad S MRUP]
pad_jog S MRUP 0 n 1

# ROW D: DONE LATCH AND RUNB
hook D p Z 0 [track D p 1]
hook D p Z 1 [track D p 1]
span [track D p 1] [contact_x D p Z 0] [contact_x D p Z 1] [pad D MDBP2]
pad_jog D MDBP2 0 p 1

hook D p DONEB 0 [track D p 2]
hook D p DONEB 1 [track D p 2]
span [track D p 2] [contact_x D p DONEB 0] [contact_x D p DONEB 1]
hook D n DONEB 0 [track D n 1]
span [track D n 1] [pad D MDZP2] [contact_x D n DONEB] [pad D MDIP]
pad_jog D MDZP2 0 n 1
pad_jog D MDIP 0 n 1
bar D [pad D MDIP] [pad D MRNP2]

hook D p DONE 0 [track D p 3]
pin_wire DONE [contact_x D p DONE] [track D p 3] right

set x [dict get $column RUNB]
hook D p RUNB 0 [track D p 1]
hook D p RUNB 1 [track D p 1]
pin_wire RUNB [contact_x D p RUNB 0] [track D p 1] right
via2_at $x [track D p 1]

set x [dict get $column EN]
pad_landing D MDBP1
via2_at $x [track D n 2]
pin_wire EN $x [track D n 2] right
pad_jog D MRNP1 0 n 2
climb EN $x [track T n 1] [track D p 0]

# ROW T: SAE DELAY
bar T [pad T MEDP] [contact_x T p ENB]

hook T p END 0 [track T p 2]
pin_wire END [contact_x T p END] [track T p 2] right

hook T n ND 0 [track T n 2]
pin_wire ND [contact_x T n ND] [track T n 2] right
pad_jog T MTRN 0 n 2

set x [dict get $column EN]
via2_at $x [track T n 1]
span [track T n 1] [pad T MENBP] $x
pad_jog T MENBP 0 n 1
# the jog stands closer to the via's wider pad than a spacing, so the gap between them is filled
shape m2 [pad T MENBP] [expr {[track T n 1] - $via2_half}] $x [expr {[track T n 1] + $via2_half}]

set y [track T p 0]
via1_at [contact_x T p NB] $y
span $y [contact_x T p NB] [pad T MTKP]
via1_at [pad T MTKP] $y

hook T p NBB 0 [track T p 1]
span [track T p 1] [contact_x T p NBB] [pad T MTTP 1]
pad_jog T MTTP 0 p 1
pad_jog T MTTP 1 p 1
hook T n NBB 0 [track T n 1]
span [track T n 1] [contact_x T n NBB] [pad T MTTN]
pad_jog T MTTN 0 n 1

set x [dict get $column TRACK]
hook T n TRACK 0 [track T n 3]
pin_wire TRACK [contact_x T n TRACK] [track T n 3] left
span [track T n 3] [contact_x T n TRACK] $x
via2_at $x [track T n 3]
climb TRACK $x [track T n 3] [track A p 1]
via2_at $x [track A p 1]
span [track A p 1] [pad A MSAP1] $x
pad_jog A MSAP1 0 p 1

# RISERS
foreach first $risers {
    lassign $first net x y0 y1
    foreach second $risers {
        lassign $second other u v0 v1
        if {$other eq $net} {continue}
        set apart [expr {max($v0 - $y1, $y0 - $v1)}]
        if {abs($u - $x) < $riser_pitch - $grid / 2 && $apart < $riser_pitch - $grid / 2} {
            error "the metal3 risers of $net and $other are too close for this table"
        }
    }
    riser $x $y0 $y1
}

# SUPPLY LABELS
set middle [expr {$height / 2.0}]
pin_label VDD m1 0 [expr {$middle - $pitch}] $strap_width [expr {$middle + $pitch}]
pin_label VSS m1 [expr {$width - $strap_width}] [expr {$middle - $pitch}] $width [expr {$middle + $pitch}]

}

# OUTPUT
select top cell
gds write $::env(AMBRA_GDS)
quit -noprompt
