# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tw_lsdn.tcl
# run from build/layout/tw_lsdn; writes tw_lsdn.gds there

set top_cell tw_lsdn
source [file join [file dirname [info script]] devices.tcl]

array set device {
    MP1 {p 1 0.45 inb in vddd}
    MN1 {n 0.5 0.45 inb in vss}
    MP2 {p 2 0.45 out inb vddd}
    MN2 {n 1 0.45 out inb vss}
}

# columns: each nmos under its pmos
set nmos {MN1 MN2}
set pmos {MP1 MP2}
set centres {}
set x 0.0
foreach name $pmos {
    set width [mos_width $name]
    lappend centres [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 1.0}]
}

set margin 1.2
set downs {}
set rowlinks {}

row_at $nmos $centres 0.0
up $nmos
lappend links [finish_row $nmos vss]
take 1

# vss takes the lowest track, under the pmos sources
set top [channel 1 [expr {[row_top $nmos] + $margin}] {{vss} {in out} {inb} {vddd} {vdd}}]

set y [expr {$top + $margin + 1.2}]
row_at $pmos $centres $y
down $pmos {D G S}
lappend downs [finish_row $pmos vddd]
take 2

foreach entry $rowlinks {
    lassign $entry number direction items
    connect $number $items $direction
}

# vdd reaches no device here; its port is a track across the cell
dict lappend spans "1 vdd" [lindex $term(MP1,D) 0] [lindex $term(MP2,S) 0]
draw_tracks
label_tracks {vdd vddd vss in out}

select top cell
puts "tw_lsdn bbox [box values]"
gds write tw_lsdn.gds
quit -noprompt
