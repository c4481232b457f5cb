source $::env(AMBRA_PARAMS)
drc off
snap internal
cellname rename (UNNAMED) bitline16

namespace eval bitline16 {

source [file join [file dirname [info script]] primitives.tcl]

# The column is planned like any island row, with u along the column and v across it, and
# painted with u up the page, so every shape has its axes exchanged.
rename shape shape_across
proc shape {layer u0 v0 u1 v1} {
    shape_across $layer $v0 $u0 $v1 $u1
}

# TABLE CHECKS
set rows [lsort -dictionary [dict keys $devices]]
if {[llength $rows] == 0 || [llength $rows] % 2} {
    error "the column is drawn in mirrored pairs, so it needs an even number of rows, not [llength $rows]"
}
set first [lindex $rows 0]
foreach name $rows {
    if {![regexp {^MS[0-9]+$} $name]} {
        error "$name is not a select device of the column"
    }
    set device [device $name]
    foreach key {w l nf d g s b model} {
        if {![dict exists $device $key]} {
            error "$name has no $key in the table"
        }
    }
    if {[dict get $device model] ne "nfet_01v8"} {
        error "$name is a [dict get $device model], and the column draws nfet_01v8 only"
    }
    if {[dict get $device nf] != 1} {
        error "$name is drawn as one finger"
    }
    foreach key {w l d b} {
        if {[dict get $device $key] != [dict get $devices $first $key]} {
            error "$name and $first differ in $key, so they cannot share the row pitch and the bitline"
        }
    }
}
set word_lines {}
set cells {}
foreach name $rows {
    lappend word_lines [dict get $devices $name g]
    lappend cells [dict get $devices $name s]
}
set bitline [dict get $devices $first d]
set body [dict get $devices $first b]
set nets [concat $word_lines $cells [list $bitline $body]]
if {[llength [lsort -unique $nets]] != [llength $nets]} {
    error "every row needs its own word line and cell net, apart from the bitline and the body"
}

# ROW PITCH
# A pair is source, gate, shared drain, gate, source. Both word lines of a pair take their
# poly contact at the same edge, so the shared drain widens until the two pads keep poly
# spacing. Pairs are parted by diffusion spacing.
proc pair_items {pair} {
    variable rows
    variable bitline
    set lower [lindex $rows [expr {2 * $pair}]]
    set upper [lindex $rows [expr {2 * $pair + 1}]]
    return [list [list r [dict get [device $lower] s]] [list g $lower] [list r $bitline] \
                 [list g $upper] [list r [dict get [device $upper] s]]]
}

set pair_length [dict get [island 0 0 bottom [pair_items 0] {draw 0}] end]
set pair_pitch [on_grid [expr {$pair_length + $diff_spacing}]]
set row_pitch [expr {$pair_pitch / 2.0}]
puts "bitline16 row pitch [format %.3f $row_pitch] um, pair [format %.3f $pair_length] um and diffusion spacing [format %.3f $diff_spacing] um"

# PLACEMENT (v)
# v = 0 is the diffusion edge that carries the word-line pads, and the p-tap strip runs along the far edge
set width [finger_width $first]
set tap_bottom [expr {$width + $diff_spacing}]
set tap_top [expr {$tap_bottom + $tap_width}]

# PAIRS
set pairs [expr {[llength $rows] / 2}]
set drawn {}
for {set pair 0} {$pair < $pairs} {incr pair} {
    lappend drawn [island [expr {$pair * $pair_pitch}] 0 bottom [pair_items $pair]]
}
set column_end [expr {($pairs - 1) * $pair_pitch + $pair_length}]

# BITLINE
# The metal2 track lies at the far end of the drain contacts, which leaves the near part of
# every source pad clear for the resistive element.
set drains {}
foreach island $drawn {
    lappend drains {*}[pins $island $bitline]
}
lassign [lindex $drains 0] - - - drain_top
set bitline_v [expr {$drain_top - $pad_half_height}]
foreach drain $drains {
    land_on $drain $bitline_v
}
wire2 [lindex $drains 0 1] [lindex $drains end 1] $bitline_v

# SUBSTRATE TAP
tap_strip p 0 $tap_bottom $column_end $tap_top

# PORT LABELS ON METAL
proc port_label {name layer u0 v0 u1 v1 index} {
    shape $layer $u0 $v0 $u1 $v1
    label $name center $layer
    port make $index
}
set index 1
set bitline_u [lindex $drains 0 1]
port_label $bitline m2 [expr {$bitline_u - $via1_half}] [expr {$bitline_v - $via1_half}] \
    [expr {$bitline_u + $via1_half}] [expr {$bitline_v + $via1_half}] $index
foreach name $rows {
    set island [lindex $drawn [expr {[lsearch -exact $rows $name] / 2}]]
    set u [gate_x $island $name]
    port_label [dict get [device $name] g] m1 [expr {$u - $pad_half_width}] [expr {[dict get $island pcy] - $pad_half_height}] \
        [expr {$u + $pad_half_width}] [expr {[dict get $island pcy] + $pad_half_height}] [incr index]
}
foreach name $rows {
    set island [lindex $drawn [expr {[lsearch -exact $rows $name] / 2}]]
    lassign [lindex [pins $island [dict get [device $name] s]] 0] - u lo hi
    port_label [dict get [device $name] s] m1 [expr {$u - $via1_half}] $lo [expr {$u + $via1_half}] $hi [incr index]
}
port_label $body m1 0 $tap_bottom $column_end $tap_top [incr index]

}

# OUTPUT
select top cell
gds write $::env(AMBRA_GDS)
quit -noprompt
