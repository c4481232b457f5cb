source $::env(AMBRA_PARAMS)
drc off
snap internal
# The kit's SRAM library has a cell named sense_amp on Magic's search path. The cell is therefore
# made by renaming the empty start cell and is never loaded by name before it exists.
cellname rename (UNNAMED) sense_amp

namespace eval sense_amp {

source [file join [file dirname [info script]] primitives.tcl]

# RULES THE RULESET LACKS
variable head_length 2.16          ;# licon.1c + li.5, Magic's xpc extension
variable res_width 0.35
variable res_length_delta 0.16     ;# extracted l is the body plus this
variable res_spacing 0.21          ;# poly.2 between precision resistors
variable res_diff_spacing 0.525    ;# rpm.3 + rpm.6 + nsd.5a
variable res_implant_margin 0.20   ;# rpm.3, urpm grows this far past the poly
variable mcon_size 0.17
variable implant_spacing 0.38      ;# psd.2
variable res_psdm_enclosure 0.11   ;# rpm.4
variable via3_size 0.20            ;# via3.1
variable via3_m3_edge 0.06         ;# via3.4
variable via3_m3_enclosure 0.09    ;# via3.5
variable via3_m4_enclosure 0.065   ;# m4.3
variable m4_spacing 0.30           ;# m4.2
variable m3_min_area 0.24          ;# m3.6
variable via3_half [expr {$via3_size / 2.0 + $via3_m3_edge}]
variable via3_pad_half [on_grid [expr {max($via3_size / 2.0 + $via3_m3_enclosure, $m3_min_area / (4 * $m3_half))}]]
variable m4_half [expr {$via3_size / 2.0 + $via3_m4_enclosure}]
variable spacings [dict create m1 $mmetal_spacing m2 $mmetal_spacing m3 $m3_spacing m4 $m4_spacing]
variable column_step [expr {$m3_half + $m3_spacing / 2.0}]

# SUBCELLS AND THEIR PINS
foreach cell {sa_latch sense_logic} {
    if {![file exists $cell.gds]} {
        error "$cell.gds is missing: $cell is drawn before sense_amp"
    }
    gds read $cell.gds
}

# Magic's internal unit under snap internal is the 5 nm grid
proc in_um {values} {
    variable grid
    return [lmap value $values {expr {$value * $grid}}]
}

proc in_internal {values} {
    variable grid
    return [lmap value $values {expr {round($value / $grid)}}]
}

# Magic rounds a cell read from GDS out to the lambda grid, so edges are taken from one layer
proc layer_bounds {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set found [in_um [select bbox]]
    select clear
    if {[llength $found] != 4} {
        error "$cell has no $layer"
    }
    return $found
}

# label box of a pin in a loaded subcell, in the subcell's own coordinates
proc pin_box {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    set found [in_um [box values]]
    if {$found eq {0.0 0.0 0.0 0.0}} {
        error "$cell has no label $name"
    }
    return $found
}

proc label_layer {cell rect} {
    load $cell
    box values {*}[in_internal $rect]
    select clear
    select area labels
    set found [lindex [setlabel layer] 0]
    select clear
    switch $found {
        metal1 {return m1}
        metal2 {return m2}
    }
    error "a pin of $cell is labelled on $found, not on metal1 or metal2"
}

proc centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# the latch's well reaches its sides and top; its bottom tap sets the foot of the band
lassign [layer_bounds sa_latch nwell] latch_x0 latch_well_bottom - latch_y1
set tap_bottom [lindex [layer_bounds sa_latch psd] 1]
set latch_diff_x0 [lindex [layer_bounds sa_latch ndiff,pdiff,psd,nsd] 0]
set latch_y0 [expr {$tap_bottom - $implant_enclosure}]
set latch_pins [dict create]
foreach name {VIN VREF OUTP OUTN TRACK SAE VDD} {
    dict set latch_pins $name [pin_box sa_latch $name]
}

# the logic block's extent in its own coordinates, its rightmost diffusion and metal3, and its pins
set drawn_layers nwell,ndiff,pdiff,psd,nsd,poly,li,m1,m2,m3
lassign [layer_bounds sense_logic $drawn_layers] logic_x0 logic_y0 logic_x1 -
set logic_diff_x1 [lindex [layer_bounds sense_logic ndiff,pdiff,psd,nsd] 2]
set logic_m3 [layer_bounds sense_logic m3]
set logic_pins [dict create]
foreach name {EN END ND TRACK SAE OUTP OUTN RUN RUNB OUT DONE VDD VSS} {
    set rect [pin_box sense_logic $name]
    dict set logic_pins $name [list $rect [label_layer sense_logic $rect]]
}

load sense_amp
box values 0 0 0 0
getcell sa_latch child 0 0 parent 0 0

# DEVICE TABLE CHECKS
foreach name {MCL MEN MPEN MPRE} {
    if {[dict get [device $name] nf] != 1} {
        error "$name is drawn from a one-finger entry"
    }
}
dict set devices MPEN nf 2   ;# two fingers side by side, which LVS merges
foreach {name model} {RL res_high_po_0p35 RD res_xhigh_po_0p35} {
    if {[dict get [device $name] model] ne $model} {
        error "$name must be $model, the resistor that is drawn for it"
    }
}

# POLY RESISTORS
# A resistor is drawn as equal straight segments standing in columns, each with a contact head
# at both ends; the heads of neighbouring columns are joined in li, so the segments are in series.
proc segments {name span {even 0}} {
    variable head_length
    variable res_length_delta
    set total [dict get [device $name] l]
    set longest [expr {$span - 2 * $head_length + $res_length_delta}]
    set count [expr {int(ceil($total / $longest - 1e-9))}]
    if {$even && $count % 2} {incr count}
    return [list $count [on_grid [expr {$total / $count - $res_length_delta}]]]
}

proc res_column {type x bottom body} {
    variable head_length
    variable res_width
    set x0 [expr {$x - $res_width / 2.0}]
    set x1 [expr {$x + $res_width / 2.0}]
    set top [expr {$bottom + 2 * $head_length + $body}]
    shape xpc $x0 $bottom $x1 [expr {$bottom + $head_length}]
    shape $type $x0 [expr {$bottom + $head_length}] $x1 [expr {$top - $head_length}]
    shape xpc $x0 [expr {$top - $head_length}] $x1 $top
    return $top
}

# columns at xs from left to right, the first joint at the top or the bottom
proc res_chain {type xs bottom body first} {
    variable head_length
    variable res_width
    variable metal_surround
    foreach x $xs {
        set top [res_column $type $x $bottom $body]
    }
    set half [expr {$res_width / 2.0}]
    set k 0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set y0 [expr {($k % 2 == 0) == ($first eq "top") ? $top - $head_length : $bottom}]
        shape li [expr {$a - $half}] [expr {$y0 + $metal_surround}] [expr {$b + $half}] [expr {$y0 + $head_length - $metal_surround}]
        incr k
    }
    return $top
}

# li to metal1 to metal2 on a resistor head
proc head_via {x y} {
    variable mcon_size
    set half [expr {$mcon_size / 2.0}]
    shape mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via1_at $x $y
}

# via1 on a horizontal metal1 strip that is narrower than a via1 pad; Magic's contact tile
# is the cut with its metal enclosure
proc via1_on_strip {x y} {
    variable via1_half
    variable via1_end_enclosure
    variable via1_m1_enclosure
    set extra [expr {$via1_end_enclosure - $via1_m1_enclosure}]
    shape via1 [expr {$x - $via1_half}] [expr {$y - $via1_half}] [expr {$x + $via1_half}] [expr {$y + $via1_half}]
    shape m2 [expr {$x - $via1_half - $extra}] [expr {$y - $via1_half}] [expr {$x + $via1_half + $extra}] [expr {$y + $via1_half}]
}

# A pin on the block's far (left) edge is lifted to metal4 right at the edge, with every pad
# kept inside the block: the via stands off the edge by the full metal2 end enclosure, and the
# pads take their wider enclosure on the inner side.
proc far_via_x {x0} {
    variable via2_size
    variable via2_end_enclosure
    return [expr {$x0 + $via2_size / 2.0 + $via2_end_enclosure}]
}

proc far_stack {x0 x1 y layer} {
    variable via1_half
    variable m1_pad_y
    variable via2_half
    variable via3_half
    variable m3_half
    variable via3_pad_half
    variable m4_half
    set x [far_via_x $x0]
    set reach [expr {$x - $x0}]
    set shapes {}
    if {$layer eq "m1"} {
        lappend shapes [list via1 {*}[pad_rect $x $y $via1_half $via1_half]]
        lappend shapes [list m1 {*}[pad_rect $x $y $via1_half $m1_pad_y]]
    }
    lappend shapes [list m2 $x0 [expr {$y - $via2_half}] [expr {$x + $reach}] [expr {$y + $via2_half}]]
    lappend shapes [list via2 {*}[pad_rect $x $y $via2_half $via2_half]]
    lappend shapes [list m3 [expr {$x - $m3_half}] [expr {$y - $via3_pad_half}] [expr {$x + $reach}] [expr {$y + $via3_pad_half}]]
    lappend shapes [list via3 {*}[pad_rect $x $y $via3_half $via3_half]]
    lappend shapes [list m4 {*}[pad_rect $x $y $m4_half $m4_half]]
    return $shapes
}


# PLACEMENT (y)
# The read-path column stands left of sa_latch: the PMOS switches hang from the band's top in a
# well that joins the latch's, MCL and MEN stand on their pads above the column's p-tap at the
# foot, which runs into the latch's own bottom tap. y is the latch's.
set n_pc [dict get $pc_offset n]
set p_pc [dict get $pc_offset p]
set pad_poly_half [expr {$half_contact + $poly_surround}]

set tap_top [expr {$tap_bottom + $tap_width}]
set n_pcy [expr {$tap_top + max($mmetal_spacing + $pad_half_height, $pdiff_to_polycont + $half_contact)}]
set n_edge [expr {$n_pcy + $n_pc}]
set mcl_top [expr {$n_edge + [finger_width MCL]}]

set well_top $latch_y1
set ntap_top [expr {$well_top - $sub_surround}]
set ntap_bottom [expr {$ntap_top - $tap_width}]
set p_top [expr {$ntap_bottom - $diff_spacing}]
set p_edge [expr {$p_top - max([finger_width MPEN], [finger_width MPRE])}]
set p_pcy [expr {$p_edge - $p_pc}]
set well_bottom [expr {$p_edge - $sub_surround}]
# the PMOS pads clear the poly of MCL's gate, which overhangs its diffusion
if {$p_pcy - $pad_poly_half - $poly_spacing < $mcl_top + $gate_extension
    || $well_bottom - $mcl_top < $ndiff_to_nwell} {
    error "MCL at [finger_width MCL] um does not fit under the switches in the band"
}

# PLACEMENT (x)
set n_items {{r VIN} {g MCL} {r CS} {g MEN} {r BL}}
set p_items {{e VIN} {g MPRE} {r VDD} {g MPEN} {r LT} {g MPEN} {r VDD}}
set planned [island 0 0 bottom $n_items {draw 0}]
set n_length [dict get $planned end]
set p_length [dict get [island 0 0 bottom $p_items {draw 0}] end]
# Beside the latch's well only MCL's source reaches up; MEN and its drain stay below the well,
# where the column needs only diffusion spacing from the latch.
if {$n_edge + [finger_width MEN] + $ndiff_to_nwell > $latch_well_bottom} {
    error "MEN reaches up beside the latch's well"
}
foreach part [dict get $planned layout] {
    lassign $part what name a b
    if {$what eq "r" && $name eq "CS"} {set mcl_reach [expr {$b - $diff_poly_space}]}
}
set column_x0 [expr {min($latch_x0 - $ndiff_to_nwell - $mcl_reach,
                         $latch_diff_x0 - $diff_spacing - max($n_length, $p_length))}]
set column_x1 [expr {$column_x0 + max($n_length, $p_length)}]

set span [expr {$latch_y1 - $latch_y0 - 2 * $res_implant_margin}]
set res_top [expr {$latch_y1 - $res_implant_margin}]
set res_pitch [expr {$res_width + $res_spacing}]
# both ends of RL are taken at the top of the band, so it has an even number of segments
lassign [segments RL $span 1] rl_count rl_body
lassign [segments RD $span] rd_count rd_body
set rl_height [expr {$rl_body + 2 * $head_length}]
set rd_height [expr {$rd_body + 2 * $head_length}]
set rl_right [expr {$column_x0 - $res_diff_spacing - $res_width / 2.0}]
set rl_xs {}
for {set k [expr {$rl_count - 1}]} {$k >= 0} {incr k -1} {
    lappend rl_xs [expr {$rl_right - $k * $res_pitch}]
}
# high_po and xhigh_po take different implants, which keep apart
set rd_right [expr {[lindex $rl_xs 0] - $res_width - 2 * $res_implant_margin - $res_spacing}]
set rd_xs {}
for {set k [expr {$rd_count - 1}]} {$k >= 0} {incr k -1} {
    lappend rd_xs [expr {$rd_right - $k * $res_pitch}]
}
set strip_x0 [expr {[lindex $rd_xs 0] - $res_width / 2.0}]

# the logic block keeps its implants and diffusion clear of the resistors
set logic_gap [expr {max($implant_spacing + $res_psdm_enclosure,
                         $res_diff_spacing - ($logic_x1 - $logic_diff_x1))}]
set near_edge [on_grid [expr {$strip_x0 - $logic_gap}]]
set logic_dy [on_grid [expr {$latch_y0 - $logic_y0}]]
set foot_x0 [expr {$near_edge + $implant_spacing + $implant_enclosure}]


# READ-PATH COLUMN: MCL AND MEN
set nm [island $column_x0 $n_edge bottom $n_items]
# MCL's source steps down to MEN; the island contacts only the common part, so the rest of the
# step gets its own contact for the whole width of MCL
foreach part [dict get $nm layout] {
    lassign $part what name a b
    if {$what eq "r" && $name eq "CS"} {set cs_x [expr {$a + $gate_to_diffcont}]}
}
set cs_near [expr {$n_edge + [finger_width MEN] - $diff_surround - $contact_size}]
set cs_far [expr {$mcl_top - $diff_surround}]
shape ndc [expr {$cs_x - $half_contact}] $cs_near [expr {$cs_x + $half_contact}] $cs_far
shape li [expr {$cs_x - $half_contact}] [expr {$cs_near - $metal_surround}] [expr {$cs_x + $half_contact}] [expr {$cs_far + $metal_surround}]
shape mcon [expr {$cs_x - $half_contact}] $cs_near [expr {$cs_x + $half_contact}] $cs_far
stripe $cs_x [lindex [pins $nm CS] 0 2] [expr {$cs_far + $mcon_end_enclosure}]

# READ-PATH COLUMN: MPEN AND MPRE
set pm [island $column_x0 $p_edge bottom $p_items]
set mpen_pads {}
foreach gate [dict get $pm gates] {
    lassign $gate name x
    if {$name eq "MPEN"} {lappend mpen_pads $x}
}
shape m1 [lindex $mpen_pads 0] [expr {$p_pcy - $pad_half_height}] [lindex $mpen_pads end] [expr {$p_pcy + $pad_half_height}]
tap_strip n $column_x0 $ntap_bottom $column_x1 $ntap_top
foreach region [pins $pm VDD] {stripe [lindex $region 1] [lindex $region 2] $ntap_bottom}
# the well runs into the latch's so that the two merge
shape nwell [expr {$column_x0 - $sub_surround}] $well_bottom [expr {$latch_x0 + $sub_surround}] $well_top

# p-tap along the foot, which overlaps the latch's bottom tap so that the two merge
tap_strip p $foot_x0 $tap_bottom $latch_x0 $tap_top
set merge_x [expr {$latch_x0 + $implant_enclosure + $tap_width}]
tap_strip p $latch_x0 $tap_bottom $merge_x $tap_top 0 0
shape m1 $latch_x0 $tap_bottom $merge_x $tap_top

# VIN runs from MCL's drain up to MPRE's
set vin_x [lindex [pins $nm VIN] 0 1]
set rl_vin_y [expr {$p_top - $pad_half_height}]
set rl_lt_y [expr {$rl_vin_y - $pitch}]
stripe $vin_x [lindex [pins $nm VIN] 0 3] [expr {$rl_vin_y + $pad_half_height}]


# RESISTORS
set rl_bottom [expr {$res_top - $rl_height}]
set rd_bottom [expr {$res_top - $rd_height}]
res_chain xhrpoly $rl_xs $rl_bottom $rl_body bottom
set rd_top [res_chain uhrpoly $rd_xs $rd_bottom $rd_body top]

# RL: LT at the top of its left column, VIN at the top of its right column
set lt_x [lindex [pins $pm LT] 0 1]
head_via [lindex $rl_xs 0] $rl_lt_y
land_on [lindex [pins $pm LT] 0] $rl_lt_y
wire2 [lindex $rl_xs 0] $lt_x $rl_lt_y
head_via [lindex $rl_xs end] $rl_vin_y
via1_at $vin_x $rl_vin_y
wire2 [lindex $rl_xs end] $vin_x $rl_vin_y


# LATCH PINS
# Four pins sit between the latch's small rows. They are reached through the free metal2 band
# over the PMOS pair, above the latch's VDD rail.
lassign [dict get $latch_pins VDD] - vdd_y0 - vdd_y1
set pin_y [expr {$vdd_y0 - $mmetal_spacing - 2 * $pad_half_height}]
set band_y [expr {$vdd_y1 + $mmetal_spacing + $via1_half}]
set vdd_track [expr {($vdd_y0 + $vdd_y1) / 2.0}]
set vin_track $band_y
set track_track [expr {$vin_track + $pitch}]
set outn_track [expr {$track_track + $pitch}]

# VIN: MCL's drain to the latch input
lassign [centre [dict get $latch_pins VIN]] vin_pin_x -
via1_at $vin_pin_x $pin_y
shape m2 [expr {$vin_pin_x - $via1_half}] $pin_y [expr {$vin_pin_x + $via1_half}] $vin_track
via1_at $vin_x $vin_track
wire2 $vin_x $vin_pin_x $vin_track

# OUTP leaves the latch's left side at the pin row
lassign [centre [dict get $latch_pins OUTP]] outp_x -
via1_at $outp_x $pin_y

# OUTN rises into the band and crosses the latch
lassign [centre [dict get $latch_pins OUTN]] outn_x -
via1_at $outn_x $pin_y
shape m2 [expr {$outn_x - $via1_half}] $pin_y [expr {$outn_x + $via1_half}] $outn_track

# TRACK: metal3 from the middle of the latch's TRACK wire up to the band
lassign [centre [dict get $latch_pins TRACK]] track_x track_y
via2_at $track_x $track_y
riser $track_x $track_y $track_track
via2_at $track_x $track_track

# SAE: the latch's SAE wire runs out to the left at the height of its label
lassign [dict get $latch_pins SAE] sae_x0 sae_y0 sae_x1 sae_y1
set sae_track [expr {($sae_y0 + $sae_y1) / 2.0}]

# VDD: the switches' right VDD contact drops in metal3 to a metal2 track onto the latch's rail
set vdd_region [lindex [pins $pm VDD] end]
set vdd_x [lindex $vdd_region 1]
set vdd_from [expr {([lindex $vdd_region 2] + [lindex $vdd_region 3]) / 2.0}]
stack_at $vdd_x $vdd_from
riser $vdd_x $vdd_from $vdd_track
via2_at $vdd_x $vdd_track
set rail_via_x [expr {$latch_x0 + $sub_surround + $via1_end_enclosure + $via1_size}]
via1_on_strip $rail_via_x $vdd_track


# GATES OF THE READ PATH
# EN at MPRE's pad, RUNB from the joined MPEN pads through metal3, RUN at MEN's pad
set mpre_x [gate_x $pm MPRE]
via1_at $mpre_x $p_pcy
set runb_x [lindex $mpen_pads 0]
set runb_track [expr {$p_pcy - 2 * $via2_half - $mmetal_spacing}]
stack_at $runb_x $p_pcy
riser $runb_x $p_pcy $runb_track
via2_at $runb_x $runb_track
set men_x [gate_x $nm MEN]
set mcl_x [gate_x $nm MCL]
via1_at $men_x $n_pcy


# LOGIC BLOCK
# The block stands left of the resistors with its foot on the band's. Its pins sit on either
# side edge. Each net meets the read path's end of it in a metal3 column over the resistors: a
# pin on the near edge comes to the column in metal2, a pin on the far edge in metal4, which
# crosses the block above its own metal3. The block is placed as drawn or mirrored, whichever
# lets every pin be routed.
variable mirrored 0
proc logic_x {x} {
    variable mirrored
    variable near_edge
    variable logic_x0
    variable logic_x1
    return [expr {$mirrored ? $near_edge + $logic_x0 - $x : $near_edge - $logic_x1 + $x}]
}

proc placed_pin {name} {
    variable logic_pins
    variable logic_dy
    lassign [dict get $logic_pins $name] rect layer
    lassign $rect x0 y0 x1 y1
    set a [logic_x $x0]
    set b [logic_x $x1]
    return [list [list [expr {min($a, $b)}] [expr {$y0 + $logic_dy}] [expr {max($a, $b)}] [expr {$y1 + $logic_dy}]] $layer]
}

proc near_side {x0 x1} {
    variable near_edge
    variable logic_x0
    variable logic_x1
    set middle [expr {($x0 + $x1) / 2.0}]
    return [expr {$near_edge - $middle < ($logic_x1 - $logic_x0) / 2.0}]
}

# The read path's end of each net is a metal2 track that runs from x at y, a resistor head, or
# the foot tap, which starts at x.
set tap_mid [expr {($tap_bottom + $tap_top) / 2.0}]
set ends [dict create \
    EN    [list track $mpre_x $p_pcy] \
    RUNB  [list track $runb_x $runb_track] \
    RUN   [list track $men_x $n_pcy] \
    TRACK [list track $track_x $track_track] \
    SAE   [list track [expr {($sae_x0 + $sae_x1) / 2.0}] $sae_track] \
    OUTP  [list track $outp_x $pin_y] \
    OUTN  [list track $outn_x $outn_track] \
    VDD   [list track $rail_via_x $vdd_track] \
    VSS   [list tap $foot_x0 $tap_mid] \
    END   [list head [lindex $rd_xs 0] [list $rd_bottom [expr {$rd_bottom + $head_length}]]] \
    ND    [list head [lindex $rd_xs end] [expr {$rd_count % 2 ?
        [list [expr {$rd_top - $head_length}] $rd_top] : [list $rd_bottom [expr {$rd_bottom + $head_length}]]}]]]

proc pad_rect {x y half_x half_y} {
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# the metal2 of wire2
proc wire_rect {x0 x1 y} {
    variable via1_half
    variable m1_pad_y
    return [list [expr {min($x0, $x1) - $m1_pad_y}] [expr {$y - $via1_half}] [expr {max($x0, $x1) + $m1_pad_y}] [expr {$y + $via1_half}]]
}

set m2_pad_x [expr {$via2_half + $via2_end_enclosure - $via2_m2_enclosure}]
set m1_pad_y [expr {$via1_half + $via1_end_enclosure - $via1_m1_enclosure}]
set head_reach [expr {$m1_pad_y + $metal_surround}]

# shapes already drawn that the routes must clear, as net layer x0 y0 x1 y1
set fixed [list \
    [list LT m2 {*}[wire_rect [lindex $rl_xs 0] $lt_x $rl_lt_y]] \
    [list LT m1 {*}[pad_rect [lindex $rl_xs 0] $rl_lt_y $via1_half $m1_pad_y]] \
    [list VIN m2 {*}[wire_rect [lindex $rl_xs end] $vin_x $rl_vin_y]] \
    [list VIN m1 {*}[pad_rect [lindex $rl_xs end] $rl_vin_y $via1_half $m1_pad_y]] \
    [list VIN m2 {*}[wire_rect $vin_x $vin_pin_x $vin_track]] \
    [list RUNB m2 {*}[pad_rect $runb_x $p_pcy $m2_pad_x $via2_half]] \
    [list RUNB m2 {*}[pad_rect $runb_x $runb_track $m2_pad_x $via2_half]] \
    [list RUNB m3 {*}[pad_rect $runb_x [expr {($p_pcy + $runb_track) / 2.0}] $m3_half [expr {($p_pcy - $runb_track) / 2.0 + $m3_half}]]] \
    [list VDD m2 {*}[pad_rect $vdd_x $vdd_from $m2_pad_x $via2_half]] \
    [list VDD m3 {*}[pad_rect $vdd_x [expr {($vdd_from + $vdd_track) / 2.0}] $m3_half [expr {($vdd_from - $vdd_track) / 2.0 + $m3_half}]]] \
    [list EN m2 {*}[wire_rect $mpre_x $mpre_x $p_pcy]] \
    [list RUN m2 {*}[wire_rect $men_x $men_x $n_pcy]] \
    [list VCLAMP m1 {*}[pad_rect $mcl_x $n_pcy $pad_half_width $pad_half_height]] \
    [list RUN m1 {*}[pad_rect $men_x $n_pcy $pad_half_width $pad_half_height]] \
    [list TRACK m3 {*}[pad_rect $track_x [expr {($track_y + $track_track) / 2.0}] $m3_half [expr {($track_track - $track_y) / 2.0 + $m3_half}]]]]

# ROUTES
# shapes of a via with its pads, as layer x0 y0 x1 y1
proc via1_shapes {x y} {
    variable via1_half
    variable m1_pad_y
    return [list [list via1 {*}[pad_rect $x $y $via1_half $via1_half]] \
                 [list m1 {*}[pad_rect $x $y $via1_half $m1_pad_y]] \
                 [list m2 {*}[pad_rect $x $y $m1_pad_y $via1_half]]]
}

proc via2_shapes {x y} {
    variable via2_half
    variable m2_pad_x
    variable m3_half
    return [list [list via2 {*}[pad_rect $x $y $via2_half $via2_half]] \
                 [list m2 {*}[pad_rect $x $y $m2_pad_x $via2_half]] \
                 [list m3 {*}[pad_rect $x $y $m3_half $m3_half]]]
}

# via3 with a metal3 pad long enough in y for the minimum area
proc via3_shapes {x y} {
    variable via3_half
    variable m3_half
    variable via3_pad_half
    variable m4_half
    return [list [list via3 {*}[pad_rect $x $y $via3_half $via3_half]] \
                 [list m3 {*}[pad_rect $x $y $m3_half $via3_pad_half]] \
                 [list m4 {*}[pad_rect $x $y $m4_half $m4_half]]]
}

# the shapes of one net's route through the column at x, which a straight metal2 run or a
# resistor head does without
proc route_shapes {name x} {
    variable ends
    variable via1_half
    variable via2_half
    variable m1_pad_y
    variable mmetal_spacing
    variable m3_half
    variable via3_pad_half
    variable m4_half
    variable mcon_size
    variable head_reach
    lassign [placed_pin $name] rect layer
    lassign $rect lx0 ly0 lx1 ly1
    set y_pin [expr {($ly0 + $ly1) / 2.0}]
    set near [near_side $lx0 $lx1]
    lassign [dict get $ends $name] kind from to
    set shapes {}
    if {$kind eq "head"} {
        lassign $to lo hi
        set to [expr {min(max($y_pin, $lo + $head_reach), $hi - $head_reach)}]
        set x $from
        set half [expr {$mcon_size / 2.0}]
        lappend shapes [list mcon {*}[pad_rect $x $to $half $half]] {*}[via1_shapes $x $to]
    }
    set jog [expr {abs($y_pin - $to) >= 0.001}]
    # two via2 pads nearer than the metal2 spacing leave a notch, so a near pin's short jog stays in metal2
    set short [expr {$near && $jog && abs($y_pin - $to) < 2 * $via2_half + $mmetal_spacing}]
    if {$near && $kind eq "track" && !$jog} {
        set x $from
    } elseif {$x eq ""} {
        return {}
    }
    if {$near} {
        # a metal1 pin is a narrow rail, so its via pad hangs out over the gap to the resistors
        set start [expr {$layer eq "m1" ? $lx0 + $via1_half : $lx0}]
        if {$layer eq "m1"} {lappend shapes {*}[via1_shapes $start $y_pin]}
        lappend shapes [list m2 {*}[wire_rect $start $x $y_pin]]
        if {$jog && !$short} {lappend shapes {*}[via2_shapes $x $y_pin]}
    } else {
        lappend shapes {*}[far_stack $lx0 $lx1 $y_pin $layer]
        set start [far_via_x $lx0]
        lappend shapes [list m4 [expr {min($start, $x) - $m4_half}] [expr {$y_pin - $m4_half}] [expr {max($start, $x) + $m4_half}] [expr {$y_pin + $m4_half}]]
        lappend shapes {*}[via3_shapes $x $y_pin]
    }
    if {$short} {
        lappend shapes [list m2 [expr {$x - $m1_pad_y}] [expr {min($y_pin, $to) - $via1_half}] \
                            [expr {$x + $m1_pad_y}] [expr {max($y_pin, $to) + $via1_half}]]
    } elseif {$jog} {
        set half_length [expr {max(abs($y_pin - $to) / 2.0 + $m3_half, $via3_pad_half)}]
        lappend shapes [list m3 {*}[pad_rect $x [expr {($y_pin + $to) / 2.0}] $m3_half $half_length]]
        lappend shapes {*}[via2_shapes $x $to]
    }
    switch $kind {
        track {lappend shapes [list m2 {*}[wire_rect $x $from $to]]}
        tap {lappend shapes {*}[via1_shapes $x $to]}
    }
    return $shapes
}

proc too_close {a b} {
    variable spacings
    lassign $a layer ax0 ay0 ax1 ay1
    lassign $b other bx0 by0 bx1 by1
    if {$layer ne $other || ![dict exists $spacings $layer]} {return 0}
    set dx [expr {max(0.0, max($ax0, $bx0) - min($ax1, $bx1))}]
    set dy [expr {max(0.0, max($ay0, $by0) - min($ay1, $by1))}]
    return [expr {hypot($dx, $dy) < [dict get $spacings $layer] - 0.001}]
}

# shapes of every other net that the route of name at x would come too close to
proc clashes {name x placed} {
    variable fixed
    variable far_room
    set mine [route_shapes $name $x]
    foreach shape $mine {
        if {[lindex $shape 0] eq "m4" && !$far_room} {return 1}
    }
    foreach item [concat $fixed $placed] {
        set other [lindex $item 0]
        if {$other eq $name} {continue}
        foreach shape $mine {
            if {[too_close $shape [lrange $item 1 end]]} {return 1}
        }
    }
    return 0
}

# a column for every net, tried from the block outwards, with backtracking
proc assign {names columns placed chosen} {
    variable tries
    if {[llength $names] == 0} {return $chosen}
    if {[incr tries] > 20000} {return ""}
    set name [lindex $names 0]
    set rest [lrange $names 1 end]
    variable ends
    variable via1_half
    lassign [dict get $ends $name] kind from
    set options [expr {[route_shapes $name ""] ne "" ? {{}} : $columns}]
    if {$kind eq "tap"} {
        set options [lmap x $options {expr {$x - $via1_half >= $from ? $x : [continue]}}]
    }
    foreach x $options {
        if {$x ne "" && $x in [dict values $chosen]} {continue}
        if {[clashes $name $x $placed]} {continue}
        set shapes {}
        foreach shape [route_shapes $name $x] {lappend shapes [list $name {*}$shape]}
        set found [assign $rest $columns [concat $placed $shapes] [dict merge $chosen [dict create $name $x]]]
        if {$found ne ""} {return $found}
    }
    return ""
}

set order {END ND VDD VSS EN RUN RUNB OUTP OUTN TRACK SAE}
foreach mirrored {0 1} {
    set edge_m3 [expr {$mirrored ? $logic_x1 - [lindex $logic_m3 0] : [lindex $logic_m3 2] - $logic_x0}]
    # a far pin's via stack needs the block's own metal3 to keep clear of the far edge
    set far_m3 [expr {$mirrored ? $logic_x1 - [lindex $logic_m3 2] : [lindex $logic_m3 0] - $logic_x0}]
    set far_room [expr {$far_m3 >= 2 * ($via2_size / 2.0 + $via2_end_enclosure) + $m3_spacing - 0.001}]
    set first_column [expr {$near_edge - ($logic_x1 - $logic_x0) + $edge_m3 + $m3_spacing + $m3_half}]
    set columns {}
    for {set x $first_column} {$x < $latch_x0 - $m3_spacing - $m3_half} {set x [expr {$x + $column_step}]} {
        lappend columns [on_grid $x]
    }
    set tries 0
    set chosen [assign $order $columns {} [dict create]]
    if {$chosen ne ""} {break}
}
if {$chosen eq ""} {
    error "the logic pins cannot all be reached through the columns over the resistors"
}

box values 0 0 0 0
set origin [expr {$mirrored ? $near_edge + $logic_x0 : $near_edge - $logic_x1}]
getcell sense_logic {*}[expr {$mirrored ? "h" : ""}] child 0 0 parent [um $origin] [um $logic_dy]

# DRAWN ROUTES
foreach name $order {
    foreach item [route_shapes $name [dict get $chosen $name]] {shape {*}$item}
}

# PORT LABELS ON METAL
proc port_label {name layer x0 y0 x1 y1 index} {
    shape $layer $x0 $y0 $x1 $y1
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name center $layer
    if {$index ne ""} {port make $index}
}
set bl_region [lindex [pins $nm BL] 0]
port_label VDD m1 $column_x0 $ntap_bottom [expr {$column_x0 + 2 * $pitch}] $ntap_top 1
port_label VSS m1 $foot_x0 $tap_bottom [expr {$foot_x0 + 2 * $pitch}] $tap_top 2
port_label EN m2 [expr {$mpre_x - $via1_half}] [expr {$p_pcy - $via1_half}] [expr {$mpre_x + $via1_half}] [expr {$p_pcy + $via1_half}] 3
lassign [centre [dict get $latch_pins VREF]] vref_x vref_y
port_label BL m1 [expr {[lindex $bl_region 1] - $via1_half}] [lindex $bl_region 2] [expr {[lindex $bl_region 1] + $via1_half}] [lindex $bl_region 3] 4
port_label VREF m1 [expr {$vref_x - $via1_half}] [expr {$vref_y - $via1_half}] [expr {$vref_x + $via1_half}] [expr {$vref_y + $via1_half}] 5
port_label VCLAMP m1 [expr {$mcl_x - $pad_half_width}] [expr {$n_pcy - $pad_half_height}] [expr {$mcl_x + $pad_half_width}] [expr {$n_pcy + $pad_half_height}] 6
foreach {name index} {OUT 7 DONE 8} {
    lassign [placed_pin $name] rect layer
    port_label $name $layer {*}$rect $index
}
port_label VIN m2 [expr {$vin_x - $via1_half}] [expr {$vin_track - $via1_half}] [expr {$vin_x + $via1_half}] [expr {$vin_track + $via1_half}] ""

}

# OUTPUT
select top cell
gds write $::env(AMBRA_GDS)
quit -noprompt
