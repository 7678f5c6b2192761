# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tw_lsup.tcl
# run from build/layout/tw_lsup; writes tw_lsup.gds there

set top_cell tw_lsup
source [file join [file dirname [info script]] devices.tcl]

array set device {
    MP1 {p 2 0.45 inb in vddd}
    MN1 {n 1 0.45 inb in vss}
    MN2 {n 4 0.45 shiftedb in vss}
    MN3 {n 4 0.45 shifted inb vss}
    MP2 {p 0.3 1 shiftedb shifted vdd}
    MP3 {p 0.3 1 shifted shiftedb vdd}
    MP4 {p 2 0.45 out shiftedb vdd}
    MN4 {n 1 0.45 out shiftedb vss}
    MP5 {p 2 0.45 outb shifted vdd}
    MN5 {n 1 0.45 outb shifted vss}
}

# columns: each nmos under its pmos. The 5 um after MP1 holds the tie of the vdd row
# and leaves 2 um of p-well between the vddd and vdd wells (NW.b1 asks 1.8 um).
set nmos {MN1 MN2 MN3 MN4 MN5}
set pmos_core {MP1}
set pmos_supply {MP2 MP3 MP4 MP5}
set centres {}
set x 0.0
foreach name [concat $pmos_core $pmos_supply] gap {5.0 1.0 1.0 1.0 0.0} {
    set width [mos_width $name]
    lappend centres [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $gap}]
}

# the pull-down pair sits 0.395 um left of its loads, so that each drain runs in line with
# its load's drain (0.81 um from the centre at L = 1 um, 0.415 um at 0.45 um)
set shift 0.395
set nmos_centres [lreplace $centres 1 2 [expr {[lindex $centres 1] - $shift}] [expr {[lindex $centres 2] - $shift}]]

set margin 1.2
set downs {}
set rowlinks {}

# nmos row: input inverter, pull-down pair, output inverters
row_at $nmos $nmos_centres 0.0
up $nmos
lappend links [finish_row $nmos vss]
take 1

# one channel under the pmos row. Where an nmos and a pmos terminal share an x,
# the nmos net takes the lower track, so their verticals never meet.
set top [channel 1 [expr {[row_top $nmos] + $margin}] {{vss} {in out} {inb outb} {shiftedb} {shifted} {vdd vddd}}]

# pmos row: MP1 in the vddd well, the cross-coupled pair and the output inverters in the vdd well
set y [expr {$top + $margin + 1.2}]
row_at [concat $pmos_core $pmos_supply] $centres $y
down [concat $pmos_core $pmos_supply] {D G S}
lappend downs [finish_row $pmos_core vddd] [finish_row $pmos_supply vdd]
take 2
foreach {upper lower} {MP2 MN2 MP3 MN3} {
    if {abs([lindex $term($upper,D) 0] - [lindex $term($lower,D) 0]) > 0.001} { error "drains of $upper and $lower out of line" }
}

foreach entry $rowlinks {
    lassign $entry number direction items
    connect $number $items $direction
}
draw_tracks
label_tracks {vddd vdd vss in out outb}

select top cell
puts "tw_lsup bbox [box values]"
gds write tw_lsup.gds
quit -noprompt
