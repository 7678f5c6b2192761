# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tw_follower.tcl
# run from build/layout/tw_follower; writes tw_follower.gds there

set top_cell tw_follower
source [file join [file dirname [info script]] devices.tcl]

# devices: model, finger width, l, drain gate source (nets of tw_follower)
array set device {
    XM1  {n 1 4 pa nb vss}
    XM2  {p 10 1 pa pa vdd}
    XM3  {p 10 1 nw pa net1}
    XM4  {n 10 1 nw nw vss}
    XM5  {n 10 1 pbias nw net2}
    XM6  {p 8 2 pbias pbias vdd}
    XM7  {p 8 2 yn pbias vdd}
    XM8  {n 4 1 zn yn net3}
    XM9  {n 4 2 net3 zn vss}
    XM10 {n 4 2 vfp zn vss}
    XM11 {p 3.3 0.45 net4 net4 vdd}
    XM12 {p 8 1 vfp vfp net4}
    XM13 {p 8 2 vfn pbias vdd}
    XM14 {n 4 1 vfn vfn net5}
    XM15 {n 1.65 0.45 net5 net5 vss}
    XM16 {p 8 2 tail pbias vdd}
    XM17 {p 10 0.5 foldl inn tail}
    XM18 {p 10 0.5 foldr inp tail}
    XM19 {n 4 2 foldl zn vss}
    XM20 {n 4 2 foldr zn vss}
    XM21 {n 4 1 zp yn foldl}
    XM22 {n 4 1 gb yn foldr}
    XM23 {p 8 2 net6 yp vdd}
    XM24 {p 8 2 net7 yp vdd}
    XM25 {p 8 1 yp zp net6}
    XM26 {p 8 1 ga zp net7}
    XM27 {p 4 1 gb vfp ga}
    XM28 {n 2 1 ga vfn gb}
    XM29 {p 3.3 0.45 out ga vdd}
    XM30 {n 1.65 0.45 out gb vss}
}

# dummies at both ends of the matched groups, every terminal on the well or the rail
foreach name {dM17 dM18} { set device($name) {p 10 0.5 tail tail tail} }
foreach name {dM19 dM20} { set device($name) {n 4 2 vss vss vss} }
foreach name {dM23 dM24} { set device($name) {p 8 2 vdd vdd vdd} }
foreach name {dM25 dM26} { set device($name) {p 8 1 vdd vdd vdd} }

# finger counts, the gates joined by the generator's metal1 bars
foreach {names count} {{XM2} 2 {XM3} 16 {XM5} 8 {XM16} 4 {XM17 XM18 dM17 dM18} 2
        {XM19 XM20 dM19 dM20} 3 {XM23 XM24 dM23 dM24} 3 {XM29 XM30} 10} {
    foreach name $names { set mos_extra($name) [list nf $count conn_gates 1] }
}

# the pin on the even strips of each fingered device, and the end of the gate bar that the
# gate leaves from. With an even count the sources take the outer strips, as the kit's model
# assumes, so that the drain carries the junction area of the schematic.
array set fingers {
    XM2  {S left}   XM3  {S left}   XM5  {S left}   XM16 {S left}
    XM17 {S right}  XM18 {S right}  dM17 {S left}   dM18 {S left}
    XM19 {S left}   XM20 {S left}   dM19 {S left}   dM20 {S left}
    XM23 {S left}   XM24 {S left}   dM23 {S left}   dM24 {S left}
    XM29 {S left}   XM30 {S left}
}

# channel side of each terminal: up to the channel above the row, down to the one below
array set leave {
    XM1  {D up G up S down}      XM4  {D up G up S down}      XM5  {D up G up S down}
    XM9  {D up G up S down}      XM10 {D up G up S down}      XM15 {D up G up S down}
    XM19 {D up G up S down}      XM20 {D up G up S down}
    dM19 {D down G down S down}  dM20 {D down G down S down}
    XM8  {D down G down S down}  XM14 {D up G up S down}
    XM21 {D up G down S down}    XM22 {D up G down S down}    XM28 {D up G up S up}
    XM30 {D up G up S down}
    XM12 {D down G down S up}    XM17 {D down G down S up}    XM18 {D down G up S up}
    dM17 {D up G up S up}        dM18 {D up G up S up}
    XM25 {D up G down S up}      XM26 {D down G down S up}    XM27 {D down G down S down}
    dM25 {D up G up S up}        dM26 {D up G up S up}        XM29 {D down G down S up}
    XM2  {D down G down S up}    XM3  {D down G down S up}    XM6  {D down G down S up}
    XM7  {D down G down S up}    XM13 {D down G down S up}    XM11 {D down G down S up}
    XM16 {D down G down S up}
    XM23 {D down G down S up}    XM24 {D down G down S up}
    dM23 {D up G up S up}        dM24 {D up G up S up}
}

# terminals wired apart from the channels: the output devices' drains take a link per strip,
# and their rails run straight to the supply spines
set own_pins {XM29,D XM29,S XM30,D XM30,S}

# a fingered device: the strips of drain and source alternate, and the strips of each are
# joined by a metal2 strap near the end that faces their channel. Where both leave on one
# side, the even strips' strap lies farther in and leaves from the first strip, clear of the
# other strap. strips(NAME,PIN) keeps every strip's x for nets that take one link per strip.
proc place_fingers {name x y} {
    global device term placed fingers leave strips mos_extra
    lassign [mos_params $name] generator w l params
    set cell [generate_mos $name $x $y]
    lassign [dict get $cell outline] fx0 fy0 fx1 fy1
    set count [dict get $mos_extra($name) nf]
    set offset_x [expr {$x - $fx0}]
    set offset_y [expr {$y - $fy0}]

    set xs {}
    dict for {label position} $cell {
        if {[regexp {^[DS]\d+$} $label]} { lappend xs [lindex $position 0] }
    }
    set xs [lsort -real $xs]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set first [expr {$offset_x + [lindex $xs 0]}]
    set middle [expr {$offset_y + [lindex [dict get $cell D0] 1]}]
    set gate [expr {[lindex [dict get $cell G] 1] - [lindex [dict get $cell D0] 1]}]

    lassign $fingers($name) even bar
    set directions $leave($name)
    set odd [expr {$even eq "D" ? "S" : "D"}]
    set strips($name,$even) {}
    set strips($name,$odd) {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend strips($name,[expr {$index % 2 ? $odd : $even}]) [expr {$first + $index * $pitch}]
    }

    # strap heights
    set half [expr {$w / 2.0}]
    set side_even [dict get $directions $even]
    set side_odd [dict get $directions $odd]
    foreach pin [list $even $odd] {
        set side [dict get $directions $pin]
        set depth 0.35
        if {$side_even eq $side_odd && $pin eq $even} { set depth 0.95 }
        set sign [expr {$side eq "up" ? 1 : -1}]
        set strap_y [expr {$middle + $sign * ($half - $depth)}]
        set pin_xs $strips($name,$pin)
        foreach strip_x $pin_xs { cut via1 $strip_x $strap_y 0.2 }
        if {[llength $pin_xs] > 1} {
            hwire metal2 $strap_y [expr {[lindex $pin_xs 0] - 0.15}] [expr {[lindex $pin_xs end] + 0.15}] 0.3
        }
        set exit_x [expr {$pin eq $even ? [lindex $pin_xs 0] : [lindex $pin_xs end]}]
        set term($name,$pin) [list $exit_x $strap_y]
        set strap($pin) $strap_y
    }

    # gate at one end of the bar on its side
    set sign [expr {[dict get $directions G] eq "up" ? 1 : -1}]
    set gate_y [expr {$middle + $sign * $gate}]
    set gate_x [expr {$bar eq "left" ? $first : $first + $count * $pitch}]
    rect metal1 [expr {$gate_x - 0.225}] [expr {$gate_y - 0.105}] [expr {$gate_x + 0.225}] [expr {$gate_y + 0.105}]
    set term($name,G) [list $gate_x $gate_y]
    set strips($name,ystrap) [array get strap]

    set placed($name) [list $x $y [expr {$x + $fx1 - $fx0}] [expr {$y + $fy1 - $fy0}]]
    return [expr {$fx1 - $fx0}]
}

# place_mos takes fingered devices to place_fingers
rename place_mos place_single
proc place_mos {name x y} {
    global fingers
    if {[info exists fingers($name)]} { return [place_fingers $name $x $y] }
    return [place_single $name $x $y]
}

# links of a set of devices to the channels above and below, as leave gives them; a single
# device whose gate leaves downwards uses its lower contact
proc route {names} {
    global term device leave fingers own_pins links downs
    foreach name $names {
        lassign $device($name) type w l drain gate source
        foreach pin {D G S} net [list $drain $gate $source] {
            if {"$name,$pin" in $own_pins} continue
            set side [dict get $leave($name) $pin]
            lassign $term($name,$pin) x y
            if {$pin eq "G" && $side eq "down" && ![info exists fingers($name)]} {
                set y [expr {2 * [lindex $term($name,D) 1] - $y}]
            }
            if {$side eq "up"} { lappend links [list $x $y $net metal2 $name,$pin] } else { lappend downs [list $x $y $net metal2 $name,$pin] }
        }
    }
}

# one link for every strip of a pin, for the output devices' heavy nets
proc strip_links {name pin} {
    global strips device term
    lassign $device($name) type w l drain gate source
    set net [expr {$pin eq "D" ? $drain : $source}]
    set y [lindex $term($name,$pin) 1]
    set result {}
    foreach x $strips($name,$pin) { lappend result [list $x $y $net metal2 $name,$pin] }
    return $result
}

# series units of one resistor side by side on a shared guard ring; neighbours are joined on
# metal2 at alternate ends. Returns the links of both ends and of the ring tie, and the right edge.
proc resistor_units {name first last count length x y first_side} {
    global resistor_tops
    set pitch 1.62
    set heads {}
    for {set index 0} {$index < $count} {incr index} {
        set unit $name[expr {$index + 1}]
        set unit_x [expr {$x + $index * $pitch}]
        box values [snap $unit_x] [snap $y] [snap $unit_x] [snap $y]
        magic::gencell sg13g2::rppd $unit w 0.5 l $length bar 0 guard 1
        set cell [outline "rppd $length" sg13g2::rppd scratch$unit w 0.5 l $length bar 0 guard 1]
        lassign [dict get $cell outline] fx0 fy0 fx1 fy1
        lassign [dict get $cell R1] ux uy
        lassign [dict get $cell R2] lx ly
        lappend heads [list [expr {$unit_x - $fx0 + $ux}] [expr {$y - $fy0 + $uy}] [expr {$unit_x - $fx0 + $lx}] [expr {$y - $fy0 + $ly}]]
    }
    set right [expr {$x + ($count - 1) * $pitch + $fx1 - $fx0}]
    set resistor_tops($name) [expr {$y + $fy1 - $fy0}]

    # hops between neighbours, alternately at the far and the near end of the first unit
    set side [expr {$first_side eq "top" ? "bottom" : "top"}]
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $heads [expr {$index - 1}]] ax ay bx by
        lassign [lindex $heads $index] cx cy dx dy
        if {$side eq "top"} { hwire metal2 $ay [expr {$ax - 0.15}] [expr {$cx + 0.15}] 0.3 } else { hwire metal2 $by [expr {$bx - 0.15}] [expr {$dx + 0.15}] 0.3 }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }

    # ends, and the ring tie along the bottom edge
    lassign [lindex $heads 0] ax ay bx by
    lassign [lindex $heads end] cx cy dx dy
    set last_side [expr {$count % 2 ? ($first_side eq "top" ? "bottom" : "top") : $first_side}]
    set ends {}
    lappend ends [list [expr {$first_side eq "top" ? $ax : $bx}] [expr {$first_side eq "top" ? $ay : $by}] $first metal2 $name,1 $first_side]
    lappend ends [list [expr {$last_side eq "top" ? $cx : $dx}] [expr {$last_side eq "top" ? $cy : $dy}] $last metal2 $name,$count $last_side]
    rect metal1 [expr {$x - 1.4}] [expr {$y - 0.2}] $right [expr {$y + 0.08}]
    cut via1 [expr {$x - 1.2}] [expr {$y - 0.06}] 0.2
    lappend ends [list [expr {$x - 1.2}] [expr {$y - 0.06}] vss metal2 $name,ring bottom]
    return [list $ends $right]
}

# a resistor's ends into the channels under and over it
proc resistor_links {ends below above} {
    global rowlinks
    foreach end $ends {
        lassign $end x y net layer what side
        if {$side eq "top"} { lappend rowlinks [list $above up [list $end]] } else { lappend rowlinks [list $below down [list $end]] }
    }
}

proc total_width {names gap} {
    set width [expr {-$gap}]
    foreach name $names { set width [expr {$width + [mos_width $name] + $gap}] }
    return $width
}

set gap 1.0
set well_gap 5.0
set margin 1.2
set links {}
set downs {}
set rowlinks {}

# floorplan: the resistor column at the left, its spines, then the rows with the bias at the
# left, the input stage in the middle, the class-AB control and the output at the right, and
# the compensation beside the output
set top [channel 0 0.0 {{net2} {zp} {zn} {vss}}]
set y_column [expr {$top + 1.6}]
set y1 [expr {$top + $margin + 0.6}]

# resistor column: units of one length for each resistor, R4 nearest the rows
set x 0.0
foreach {name first last count length side} {
    R2 net2 vss 2 57.5 bottom
    R1 vdd net1 4 60 top
    R3 zn yn 7 55 bottom
    R4 zp yp 7 55 bottom
} {
    lassign [resistor_units X$name $first $last $count $length $x $y_column $side] ends right
    resistor_links $ends 0 4
    set x [expr {$right + 2.0}]
}
set column_top [tcl::mathfunc::max {*}[lmap name {XR1 XR2 XR3 XR4} { set resistor_tops($name) }]]

set left_spines {zp zn yn yp pa nw pbias vfp vfn}
set x_spines [expr {$x + 1.0}]
set x_rows [expr {$x_spines + 0.8 * [llength $left_spines] + 2.0}]

# columns
set row4_bias {XM6 XM7 XM13 XM11}
set x_mirror [expr {$x_rows + [mos_width XM2] + [mos_width XM3] + 2 * $well_gap + [total_width $row4_bias $gap] + 6.0}]
set sinks {dM19 XM19 XM20 dM20}
set pair {dM17 XM17 XM18 dM18}
set loads {dM23 XM23 XM24 dM24}
set cascodes {dM25 XM25 XM26 dM26}
set x_pair [expr {$x_mirror + [total_width $loads $gap] + 4.0}]
set centre_pair [expr {$x_pair + [total_width $sinks $gap] / 2.0}]
set x_right [expr {$x_pair + [total_width $sinks $gap] + 4.0}]

# C3 and C4 sit between the class-AB control and the output devices, so that gb, whose every
# femtofarad costs about a quarter of a degree of phase margin at 2 pF, stays short; each
# plate is w + 1.2 um wide
set x_gb_caps [expr {$x_right + [mos_width XM27] + 2.5}]
set x_output [expr {$x_gb_caps + (7.8 + 1.2) + 2.0 + (3.0 + 1.2) + 3.0}]

# row 1: nmos bias, then the folding sinks between their dummies under the input pair
set row1 [concat {XM1 XM4 XM5 XM9 XM10 XM15} $sinks]
row [lrange $row1 0 5] $x_rows $y1 $gap
row $sinks $x_pair $y1 $gap
route $row1
lappend downs [finish_row $row1 vss]
take 1
set top [channel 1 [expr {[row_top $row1] + $margin}] {
    {pa} {nb} {nw} {pbias} {vfp} {net3} {zn} {net5} {foldl} {foldr} {yn} {vss}
}]

# row 2: nmos cascodes over their sinks, the floating pair's nmos, the output nmos
set y2 [expr {$top + $margin + 0.6}]
row {XM8 XM14} $x_rows $y2 $gap
row_at {XM21 XM22} [centres {XM19 XM20}] $y2
# XM28 stands 1.2 um right of XM27 so that their drains and sources, which swap ga and gb,
# do not meet on one line
row_at XM28 [list [expr {$x_right + [mos_width XM27] / 2.0 + 1.2}]] $y2
place_mos XM30 $x_output $y2
set row2 {XM8 XM14 XM21 XM22 XM28 XM30}
route $row2
lappend downs [finish_row $row2 vss]
take 2
set top [channel 2 [expr {[row_top $row2] + $margin}] {
    {vfn} {zp} {gb} {ga} {out} {vss} {za} {zb} {inn} {foldl} {foldr} {vfp}
}]
set channel2_top $top

# row 3: pmos in wells of their own, the input pair in the tail well between its dummies,
# each cascode under its load, the floating pair's pmos and the output pmos
set y3 [expr {$top + $margin + 1.2}]
place_mos XM12 [expr {$x_rows + 2.5}] $y3
row $pair [expr {$centre_pair - [total_width $pair $gap] / 2.0}] $y3 $gap
set load_centres {}
for {set index 0} {$index < 4} {incr index} {
    lappend load_centres [expr {$x_mirror + [mos_width XM23] / 2.0 + $index * ([mos_width XM23] + $gap)}]
}
row_at $cascodes $load_centres $y3
place_mos XM27 $x_right $y3
place_mos XM29 $x_output $y3
set row3 [concat XM12 $pair $cascodes XM27 XM29]
route $row3
lappend links [finish_row XM12 net4] [finish_row $pair tail] [finish_row XM25 net6] [finish_row XM26 net7]
lappend links [finish_row dM25 vdd] [finish_row dM26 vdd] [finish_row XM29 vdd]
lappend downs [finish_row XM27 ga]
take 3
set top [channel 3 [expr {[row_top $row3] + $margin + 0.6}] {
    {inp} {vdd} {tail} {net4} {net6} {net7} {yp} {pa} {nw} {pbias} {yn} {vfn}
}]

# row 4: the ptat pair side by side, XM3 in its own well; the pmos bias; the tail over the
# input pair; the loads between their dummies
set y4 [expr {$top + $margin + 1.2}]
set x [expr {[row XM2 $x_rows $y4 $gap] + $well_gap}]
set x [expr {[row XM3 $x $y4 $gap] + $well_gap}]
row $row4_bias $x $y4 $gap
place_mos XM16 [expr {$centre_pair - [mos_width XM16] / 2.0}] $y4
row $loads $x_mirror $y4 $gap
set row4 [concat XM2 XM3 $row4_bias XM16 $loads]
route $row4
lappend links [finish_row XM2 vdd] [finish_row XM3 net1] [finish_row [concat $row4_bias XM16 $loads] vdd]
take 4
set top [channel 4 [expr {max([row_top $row4] + $margin + 0.6, $column_top + $margin)}] {{vdd} {net1} {yn} {yp}}]

# compensation over channel 2: C3 and C4 left of the output devices, C1, C2 and the nulling
# resistors right of the supply spines
proc cap_group {list x} {
    global y_caps
    set links {}
    foreach {name top_net bottom_net w} $list {
        lassign [place_cap $name $w $x $y_caps down [expr {$w > 3.0 ? 1.0 : 0.9}]] centre base right
        lappend links [list $centre [expr {$y_caps - 2.1}] $top_net metal4 $name,top] [list $base [expr {$y_caps - 1.6}] $bottom_net metal4 $name,bottom]
        set x [expr {$right + 2.0}]
    }
    return [list $links $x]
}
set y_caps [expr {$channel2_top + 4.0}]
lassign [cap_group {XC3 gb zb 7.8 XC4 zb out 3} $x_gb_caps] cap_links
lappend rowlinks [list 2 down $cap_links]
set x_supply [expr {[row_right {XM29 XM30}] + 2.5}]
lassign [cap_group {XC1 ga za 9.2 XC2 za out 3} [expr {$x_supply + 3.0}]] cap_links x
lappend rowlinks [list 2 down $cap_links]
set y_nulling [expr {$channel2_top + 1.6}]
foreach {name first last count length} {R5 za out 4 32.5 R6 out zb 6 30} {
    lassign [resistor_units X$name $first $last $count $length [expr {$x + 1.4}] $y_nulling bottom] ends right
    resistor_links $ends 2 3
    set x [expr {$right + 2.0}]
}

# output drains: every strip to the out track, where the two devices' strips line up
lappend rowlinks [list 2 down [strip_links XM29 D]] [list 2 up [strip_links XM30 D]]

# metal2 verticals of two nets into one channel must not meet
proc check_verticals {} {
    global rowlinks channel_track
    set verticals {}
    foreach entry $rowlinks {
        lassign $entry number direction items
        foreach item $items {
            lassign $item x y net layer what
            if {$layer ne "metal2"} continue
            set track $channel_track($number,$net)
            lappend verticals [list $x [expr {min($y, $track)}] [expr {max($y, $track)}] $net $what]
        }
    }
    set clashes {}
    foreach one $verticals {
        foreach other $verticals {
            lassign $one x y0 y1 net what
            lassign $other ox oy0 oy1 onet owhat
            if {$net eq $onet || $ox < $x || abs($ox - $x) >= 0.42} continue
            if {$oy0 < $y1 + 0.2 && $y0 < $oy1 + 0.2} { lappend clashes "$what/$owhat" }
        }
    }
    if {[llength $clashes]} { error "metal2 verticals meet: $clashes" }
}
check_verticals

# wiring
foreach entry $rowlinks {
    lassign $entry number direction items
    connect $number $items $direction
}

# spines: the bias nets left of the rows, the fold nodes over the pair, the supplies right of
# the output devices, where the output's rails join them
set x $x_spines
foreach net $left_spines { set spine_x($net) $x; set x [expr {$x + 0.8}] }
foreach net {foldl foldr} {
    set xs [concat [dict get $spans "1 $net"] [dict get $spans "2 $net"]]
    set spine_x($net) [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
}
if {abs($spine_x(foldl) - $spine_x(foldr)) < 0.8} { error "fold spines too close" }
set spine_x(vdd) $x_supply
set spine_x(vss) $x_supply
set spine_foot(vdd) [lindex [dict get $strips(XM29,ystrap) S] 0]
set spine_foot(vss) [lindex [dict get $strips(XM30,ystrap) S] 0]
foreach net [array names spine_x] {
    set ys {}
    if {[info exists spine_foot($net)]} { lappend ys $spine_foot($net) }
    dict for {key xs} $spans {
        lassign $key number other
        if {$other eq $net} { lappend ys $channel_track($number,$net) }
    }
    if {[llength $ys] < 2} { error "spine for $net reaches [llength $ys] channel" }
    set width [expr {$net in {vdd vss} ? 1.0 : 0.3}]
    vwire metal4 $spine_x($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $width
}
draw_tracks

# output rails: the source strap of each output device runs on to its supply spine, 0.6 um
# wide, with two vias at each level, for the quiescent current and the load's transients
foreach {name net} {XM29 vdd XM30 vss} {
    set y [lindex [dict get $strips($name,ystrap) S] 0]
    hwire metal2 $y [lindex $strips($name,S) 0] [expr {$x_supply + 0.5}] 0.6
    rect metal3 [expr {$x_supply - 0.5}] [expr {$y - 0.3}] [expr {$x_supply + 0.5}] [expr {$y + 0.3}]
    foreach offset {-0.25 0.25} {
        cut via2 [expr {$x_supply + $offset}] $y 0.2
        cut via3 [expr {$x_supply + $offset}] $y 0.2
    }
}

label_tracks {vdd vss nb inp inn out}

select top cell
puts "tw_follower bbox [box values]"
gds write tw_follower.gds
quit -noprompt
