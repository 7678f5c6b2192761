# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tw_schmitt.tcl
# run from build/layout/tw_schmitt; writes tw_schmitt.gds there

set top_cell tw_schmitt
source [file join [file dirname [info script]] devices.tcl]

# devices: model w l drain gate source (nets of tw_schmitt)
array set device {
    XM1  {n 2 4 pbias nb vss}
    XM2  {p 8 2 pbias pbias vdd}
    XM3  {p 8 2 tail pbias vdd}
    XM4  {p 8 2 tail pbias vdd}
    XM5  {p 12 1 first vp tail}
    XM6  {p 12 1 stage1 vint tail}
    XM7  {n 1.6 6.4 first first vss}
    XM8  {n 1.6 6.4 stage1 first vss}
    XM26 {n 0.5 5 stage1 stage1 vss}
    XM9  {p 8 2 stage2 pbias vdd}
    XM10 {p 8 2 stage2 pbias vdd}
    XM11 {n 2.4 1.2 stage2 stage1 vss}
    XM12 {n 2.4 1.2 stage2 stage1 vss}
    XM13 {p 2 0.45 cmpo stage2 vdd}
    XM14 {p 2 0.45 cmpo rstb vdd}
    XM15 {n 2 0.45 cmpo stage2 force}
    XM16 {n 2 0.45 force rstb vss}
    XM17 {p 2 0.45 cmpob cmpo vdd}
    XM18 {n 1 0.45 cmpob cmpo vss}
    XM19 {p 10 0.45 drive cmpob vdd}
    XM20 {n 4 0.45 drive cmpob vss}
    XM21 {p 40 0.45 string0 calb vdd}
    XM22 {n 4 0.45 fastnode fast vinit}
    XM23 {p 4 0.45 vinit fastb fastnode}
    XM24 {n 4 0.45 slow fastb vinit}
    XM25 {p 4 0.45 vinit fast slow}
}

# the gate contacts of the stage1 loads cover part of L only, since the poly heads of
# full-length contacts add 1.7 fF to stage1
set mos_extra(XM26) {polycov 20}
set mos_extra(XM11) {polycov 30}
set mos_extra(XM12) {polycov 30}

# dummies beside the input pair and the load mirror, every terminal on the rail
foreach name {dM1 dM2} { set device($name) {p 12 1 vdd vdd vdd} }
foreach name {dM3 dM4} { set device($name) {n 1.6 6.4 vss vss vss} }

set gap 1.0
set margin 1.2
set links {}
set downs {}
set rowlinks {}
set shields {}

# divider slots: 24, 9 and 8 units mirrored about the centre unit of R2, a dummy at each end
set half {}
foreach repeat {1 2 3 4} { lappend half A A B A C }
set divider_slots [concat D $half B [lreverse $half] D]

# restart string slots: 32 series units (U), the half unit above the taps (H1), the quarter
# units above and below the slow tap (Q1, Q2), the half unit under the fast tap (H2) and
# the 5 units to vss (B), each group mirrored about the centre unit of B
set half {}
foreach other {H1 Q1 B Q2 H2 Q2 B Q1} { lappend half U U $other }
set string_slots [concat D $half B [lreverse $half] D]

# head nets of each unit, {name upper lower} by slot: a group's units take their names in
# chain order from the left or the right end, series units alternate their ends and
# parallel units all have their first net at the bottom
proc chain_nets {slots groups} {
    set heads {}
    foreach {group direction names nets series} $groups {
        set indices [lsearch -all $slots $group]
        if {$direction eq "left"} { set indices [lreverse $indices] }
        foreach index $indices name $names count [lsequence [llength $names]] {
            if {$series} {
                set lower [lindex $nets $count]
                set upper [lindex $nets [expr {$count + 1}]]
                if {$count % 2} { lassign [list $upper $lower] lower upper }
            } else {
                lassign $nets lower upper
            }
            dict set heads $index [list $name $upper $lower]
        }
    }
    return $heads
}

proc lsequence {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} { lappend result $index }
    return $result
}

proc names {prefix first last} {
    set result {}
    for {set index $first} {$index <= $last} {incr index} { lappend result $prefix$index }
    return $result
}

proc nets {first prefix count last} {
    return [concat $first [names $prefix 1 $count] $last]
}

# divider chains: R1 from vdd rightwards, R2 and R3 from vp leftwards
set divider_heads [chain_nets $divider_slots [list \
    A right [names XR 1 24] [nets vdd upper 23 vp] 1 \
    B left [names XR 25 33] [nets vp lower 8 vss] 1 \
    C left [names XR 34 41] [nets vp feedback 7 drive] 1]]

# restart string: string0 at its right end, above XM21
set string_heads [chain_nets $string_slots [list \
    U left [names XR 42 73] [nets string0 string 31 string32] 1 \
    H1 left {XR74 XR75} {string32 string33} 0 \
    Q1 left {XR76 XR77 XR78 XR79} {slow string33} 0 \
    Q2 left {XR80 XR81 XR82 XR83} {slow fastnode} 0 \
    H2 left {XR84 XR85} {string34 fastnode} 0 \
    B left {XR86 XR87 XR88 XR89 XR90} [nets string34 bottom 4 vss] 1]]
dict set divider_heads 0 {dR1 vss vss}
dict set divider_heads [expr {[llength $divider_slots] - 1}] {dR2 vss vss}
dict set string_heads 0 {dR3 vss vss}
dict set string_heads [expr {[llength $string_slots] - 1}] {dR4 vss vss}

# nets of the hops along one end of an array, one track for each group
proc hop_tracks {slots heads end groups {own {}}} {
    set tracks {}
    foreach group $groups {
        set track {}
        foreach index [lsearch -all $slots $group] {
            set net [lindex [dict get $heads $index] [expr {$end eq "top" ? 1 : 2}]]
            if {[string match {*[0-9]} $net] && $net ni $track && $net ni $own} { lappend track $net }
        }
        lappend tracks $track
    }
    return $tracks
}

# a row of rppd units from x0 on a fixed pitch; ends go to the channels above and below,
# the guard rings join on a metal1 strap along their bottom edges, tied to vss below
proc resistor_array {slots heads x0 y0 pitch w l above below} {
    global rowlinks
    set ups {}
    set downs {}
    foreach index [lsequence [llength $slots]] {
        lassign [dict get $heads $index] name upper lower
        set x [expr {$x0 + $index * $pitch}]
        box values [snap $x] [snap $y0] [snap $x] [snap $y0]
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 1
        set cell [outline "rppd $w $l" sg13g2::rppd scratch$name w $w l $l bar 0 guard 1]
        lassign [dict get $cell outline] fx0 fy0 fx1 fy1
        lassign [dict get $cell R1] ux uy
        lassign [dict get $cell R2] lx ly
        lappend ups [list [expr {$x - $fx0 + $ux}] [expr {$y0 - $fy0 + $uy}] $upper metal2 $name]
        lappend downs [list [expr {$x - $fx0 + $lx}] [expr {$y0 - $fy0 + $ly}] $lower metal2 $name]
    }
    set right [expr {$x0 + ([llength $slots] - 1) * $pitch + $fx1 - $fx0}]
    rect metal1 [expr {$x0 - 1.4}] [expr {$y0 - 0.2}] $right [expr {$y0 + 0.08}]
    cut via1 [expr {$x0 - 1.2}] [expr {$y0 - 0.06}] 0.2
    lappend downs [list [expr {$x0 - 1.2}] [expr {$y0 - 0.06}] vss metal2 ring_tie]
    lappend rowlinks [list $above up $ups] [list $below down $downs]
    return [list $right [expr {$y0 + $fy1 - $fy0}]]
}

# the pmos of the comparator connect down from their lower gate contact
proc lower_gates {names} {
    global term
    foreach name $names {
        lassign $term($name,G) x y
        lassign $term($name,D) dx dy
        set term($name,G) [list $x [expr {2 * $dy - $y}]]
    }
}

# source and drain connect at the end of their strip that faces the channel
proc strip_ends {names side {pins {D S}}} {
    global term device
    foreach name $names {
        set offset [expr {[lindex $device($name) 1] / 2.0 - 0.3}]
        if {$offset <= 0} continue
        if {$side eq "bottom"} { set offset [expr {-$offset}] }
        foreach pin $pins {
            lassign $term($name,$pin) x y
            set term($name,$pin) [list $x [expr {$y + $offset}]]
        }
    }
}

# floorplan: divider on the left, comparator rows on the right with the restart
# string above them
set x_divider 0.0
set pitch_divider 1.62
set pitch_string 2.12
set x_spine [expr {$x_divider + [llength $divider_slots] * $pitch_divider + 1.2}]
set x_rows [expr {$x_spine + 4.0}]

# row 1: nmos, output stage and second stage at the left, then the stage1 loads beside the
# load mirror and its dummies, which sit under the input pair. XM15 stands off XM13 so that
# the stage2 and cmpo verticals of the output inverter do not run side by side.
set offset15 1.5
set row1 {XM20 XM18 XM16 XM15 XM12 XM11 XM26 dM3 XM8 XM7 dM4 XM1}
set right1 [row [lrange $row1 0 2] $x_rows 0.0 $gap]
set right1 [row [lrange $row1 3 end] [expr {$right1 + $gap + $offset15}] 0.0 $gap]
strip_ends $row1 top
up $row1
lappend links [finish_row $row1 vss]
take 1

# channel 1: comparator and divider bottom ends. The divider hops share the tracks of pmos
# nets that stay right of the divider, and vp and vint share the top track over a vss shield.
set divider_groups {C B A}
set hops [hop_tracks $divider_slots $divider_heads bottom $divider_groups]
set top [channel 1 [expr {[row_top $row1] + $margin}] [list \
    {force first} cmpo vss cmpob rstb drive [concat nb [lindex $hops 0]] vdd stage2 \
    [concat pbias [lindex $hops 1]] [concat tail [lindex $hops 2]] shield {vp vint}]]

# stage1 runs on metal3 just over its short devices instead of in the channel, because every
# femtofarad there adds about 1.5 ns at vL
set channel_track(1,stage1) [expr {[row_top {XM12 XM11 XM26 dM3 XM8}] + 0.35}]

# row 2: output stage, second-stage sources, the input pair between its tail halves with
# XM6's drain straight over XM8's, then the bias diode, the restart switch and the tap
# select, which connect up to channel 2
proc drain_offset {name} {
    lassign [mos_params $name] generator w l params
    set cell [outline [mos_key $name] $generator scratch$name {*}$params]
    return [expr {[lindex [dict get $cell D] 0] - [lindex [dict get $cell outline] 0]}]
}
set row2left {XM19 XM17 XM14 XM13 XM10 XM9 XM3}
set pair {dM1 XM5 XM6 dM2}
set row2p [concat $row2left $pair XM4 XM2]
set restartp {XM21 XM23 XM25}
set restartn {XM22 XM24}
set y2 [expr {$top + $margin + 1.2}]
set right2 [row $row2left $x_rows $y2 $gap]
set x_pair [expr {[lindex $term(XM8,D) 0] - [drain_offset XM6] - [mos_width dM1] - [mos_width XM5] - 2 * $gap}]
if {$x_pair < $right2 + $gap} { error "input pair overlaps the row on its left" }
set right2 [row [concat $pair XM4 XM2] $x_pair $y2 $gap]
set right2 [row $restartp [expr {$right2 + $gap}] $y2 $gap]
row $restartn [expr {$right2 + 4.0}] $y2 $gap
lower_gates $row2p
strip_ends $row2p bottom
strip_ends [concat {XM23 XM25} $restartn] top
strip_ends XM21 top D
strip_ends XM21 bottom S
down $row2p {D G S}
down XM21 S
up XM21 {XM21,S}
up [concat {XM23 XM25} $restartn]
lappend downs [finish_row [concat $row2p $restartp] vdd]
lappend links [finish_row $restartn vss]
take 2

# divider above channel 1, left of row 2
lassign [resistor_array $divider_slots $divider_heads $x_divider [expr {$top + $margin + 0.6}] $pitch_divider 0.5 150 3 1] divider_right divider_top
set top_hops [hop_tracks $divider_slots $divider_heads top $divider_groups]
channel 3 [expr {$divider_top + $margin}] [concat $top_hops {{vss}}]

# channel 2: restart controls at the bottom, string ends at the top
set string_groups {U B}
set bottom_hops [hop_tracks $string_slots $string_heads bottom $string_groups {string0 string32 string34}]
set top [channel 2 [expr {[row_top [concat $row2p $restartp $restartn]] + $margin}] [concat {
    {rst cal} {vinit} {fast} {fastb} {calb} {fastnode} {string0} {vss} {slow} {string32} {string34}
} $bottom_hops]]

# restart string above channel 2
set x_string [expr {$x_rows - 1.0}]
lassign [resistor_array $string_slots $string_heads $x_string [expr {$top + $margin + 0.6}] $pitch_string 1 30 4 2] string_right string_top
set top_hops [hop_tracks $string_slots $string_heads top $string_groups]
channel 4 [expr {$string_top + $margin}] [concat $top_hops {{string33} {fastnode} {vss}}]

# wiring
foreach entry $rowlinks {
    lassign $entry number direction items
    connect $number $items $direction
}

# spines: vss between the divider and the rows, fastnode over the string near its taps
set spine_x(vss) $x_spine
set spine_x(fastnode) [expr {$x_string + ([llength $string_slots] - 1.5) * $pitch_string + 1.06}]
foreach net [array names spine_x] {
    set ys {}
    dict for {key xs} $spans {
        lassign $key number other
        if {$other eq $net} { lappend ys $channel_track($number,$net) }
    }
    vwire metal4 $spine_x($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.3
}

# rst and cal reach no device in this cell; their ports are stubs
dict lappend spans "2 rst" [expr {$x_rows + 2.0}] [expr {$x_rows + 4.0}]
dict lappend spans "2 cal" [expr {$x_rows + 8.0}] [expr {$x_rows + 10.0}]
draw_tracks

# vss shield under vp and vint, tied to the spine
foreach shield $shields {
    lassign $shield number y
    set lo [tcl::mathfunc::min {*}[dict get $spans "1 vp"]]
    set hi [tcl::mathfunc::max {*}[dict get $spans "1 vint"]]
    hwire metal3 $y [expr {$lo - 0.15}] [expr {$hi + 1.0}] 0.3
    cut via3 $x_spine $y 0.2
}

# port and probe labels, each on one track of its net
foreach net {vdd vss nb vint rst rstb cal calb fast fastb cmpo cmpob vinit vp} {
    foreach number {1 2 3 4} {
        if {[dict exists $spans "$number $net"]} {
            set x [tcl::mathfunc::min {*}[dict get $spans "$number $net"]]
            set y $channel_track($number,$net)
            box values [snap $x] [snap $y] [snap $x] [snap $y]
            label $net c metal3
            break
        }
    }
}

select top cell
puts "tw_schmitt bbox [box values]"
gds write tw_schmitt.gds
quit -noprompt
