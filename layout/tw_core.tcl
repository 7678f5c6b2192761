# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tw_core.tcl
# run from build/layout/tw_core; writes tw_core.gds there

set top_cell tw_core
source [file join [file dirname [info script]] devices.tcl]

# devices: model w l drain gate source (nets of tw_core)
array set device {
    iMN1   {n 2 4 ibias ibias vss}
    iMN2   {n 2 4 pbias ibias vss}
    iMP2   {p 2 4 pbias pbias vdd}
    iMP3   {p 2 4 nb pbias vdd}
    iMN3   {n 2 4 nb nb vss}
    iMP4   {p 0.6 4 vnc pbias vdd}
    iMN4   {n 0.5 7.5 vnc vnc vss}
    iMN5   {n 0.6 4 vpc ibias vss}
    iMP5   {p 0.5 7 vpc vpc vdd}
    iMN6   {n 1.36 4 pg ibias vss}
    iMN7   {n 0.5 63 pg vh vss}
    iMP11  {p 2 8 pxm pg vdd}
    iMP21  {p 4 2 pg vpc pxm}
    iMP12  {p 2 8 pxm pg vdd}
    iMP22  {p 4 2 pg vpc pxm}
    iMP13  {p 2 8 pxm pg vdd}
    iMP23  {p 4 2 pg vpc pxm}
    iMP31  {p 2 8 pxl pg vdd}
    iMP32  {p 4 2 ng vpc pxl}
    iMN11  {n 3 3 ng vnc nxm}
    iMN21  {n 1 10 nxm ng vss}
    iMN12  {n 3 3 ng vnc nxm}
    iMN22  {n 1 10 nxm ng vss}
    iMN301 {n 1 10 nx1 ng vss}
    iMN401 {n 3 3 sinkc vnc nx1}
    iMN302 {n 1 10 nx2 ngf vss}
    iMN402 {n 3 3 sinkc vncf nx2}
    iMN303 {n 1 10 nx3 ngf vss}
    iMN403 {n 3 3 sinkc vncf nx3}
    iMN304 {n 1 10 nx4 ngf vss}
    iMN404 {n 3 3 sinkc vncf nx4}
    iMN305 {n 1 10 nx5 ngf vss}
    iMN405 {n 3 3 sinkc vncf nx5}
    iMN306 {n 1 10 nx6 ngf vss}
    iMN406 {n 3 3 sinkc vncf nx6}
    iMN307 {n 1 10 nx7 ngf vss}
    iMN407 {n 3 3 sinkc vncf nx7}
    iMN308 {n 1 10 nx8 ngf vss}
    iMN408 {n 3 3 sinkc vncf nx8}
    iMN309 {n 1 10 nx9 ngf vss}
    iMN409 {n 3 3 sinkc vncf nx9}
    iMN310 {n 1 10 nx10 ngf vss}
    iMN410 {n 3 3 sinkc vncf nx10}
    iMP401 {p 2 8 px1 pg vdd}
    iMP501 {p 4 2 src vpc px1}
    iMP402 {p 2 8 px2 pgf vdd}
    iMP502 {p 4 2 src vpc px2}
    iMP403 {p 2 8 px3 pgf vdd}
    iMP503 {p 4 2 src vpc px3}
    iMP404 {p 2 8 px4 pgf vdd}
    iMP504 {p 4 2 src vpc px4}
    iMP405 {p 2 8 px5 pgf vdd}
    iMP505 {p 4 2 src vpc px5}
    iMP406 {p 2 8 px6 pgf vdd}
    iMP506 {p 4 2 src vpc px6}
    iMP407 {p 2 8 px7 pgf vdd}
    iMP507 {p 4 2 src vpc px7}
    iMP408 {p 2 8 px8 pgf vdd}
    iMP508 {p 4 2 src vpc px8}
    iMP409 {p 2 8 px9 pgf vdd}
    iMP509 {p 4 2 src vpc px9}
    iMP410 {p 2 8 px10 pgf vdd}
    iMP510 {p 4 2 src vpc px10}
    iMN8   {n 1 0.45 ngf fast ng}
    iMP8   {p 1 0.45 ngf fastb ng}
    iMN9   {n 1 0.45 ngf fastb vss}
    iMP9   {p 1 0.45 pgf fastb pg}
    iMN10  {n 1 0.45 pgf fast pg}
    iMP10  {p 1 0.45 pgf fast vdd}
    iMN17  {n 1 0.45 vncf fast vnc}
    iMP7   {p 1 0.45 vncf fastb vnc}
    iMN18  {n 1 0.45 vncf fastb vss}
    iMN13  {n 1 0.45 vint rstb sinkc}
    iMN14  {n 1 0.45 dumpn rst sinkc}
    iMN15  {n 4 1 vdd vdump dumpn}
    iMP6   {p 0.5 8 vdump pbias vdd}
    iMN16  {n 0.5 50 vdump vdump vss}
    gMP1   {p 1 0.45 dumpon cmpo vdd}
    gMP2   {p 1 0.45 dumpon rstb vdd}
    gMN1   {n 1 0.45 dumpon cmpo mid}
    gMN2   {n 1 0.45 mid rstb vss}
    gMP3   {p 1 0.45 inton dumpon vdd}
    gMN3   {n 0.5 0.45 inton dumpon vss}
    gMP7   {p 1 0.45 gint inton top}
    gMN6   {n 1 0.45 gint inton von}
    gMP8   {p 1 0.45 gdump dumpon top}
    gMN7   {n 1 0.45 gdump dumpon von}
    gMP4   {p 4 1 vint gint src}
    gMP5   {p 4 1 dump gdump src}
    gMN4   {n 0.5 2.5 dump dump vss}
    gMP9   {p 2 1 von von top}
    gMN5   {n 1 0.45 vint rst vinit}
    gMP6   {p 1 0.45 vint rstb vinit}
    gMP10  {p 2 0.45 leadp fastb vdd}
    gMP11  {p 2 0.45 lead dumpon leadp}
    gMN8   {n 0.5 0.45 lead dumpon vss}
    gMN9   {n 0.5 0.45 lead fastb vss}
    bMP1   {p 1 0.45 cmpob cmpo vdd}
    bMN1   {n 0.5 0.45 cmpob cmpo vss}
    bMN2   {n 0.3 1 cs pch cmpob}
    bMP2   {p 0.3 1 cs pchb cmpob}
    bMN3   {n 0.3 1 csc crs cs}
    bMP3   {p 0.3 1 csc crsb cs}
    bMN4   {n 0.3 1 vh shr cs}
    bMP4   {p 0.3 1 vh shrb cs}
    bMN5   {n 4 0.45 bottom hrst vss}
    bMN6   {n 1 0.45 vh hrst tap}
    bMP7   {p 1 0.45 clockb pch vdd}
    bMN7   {n 0.5 0.45 clockb pch vss}
    bMP8   {p 1 0.45 clock clockb vdd}
    bMN8   {n 0.5 0.45 clock clockb vss}
    bMN9   {n 0.5 0.45 master clock cmpob}
    bMP9   {p 0.5 0.45 master clockb cmpob}
    bMP10  {p 1 0.45 masterb master vdd}
    bMN10  {n 0.5 0.45 masterb master vss}
    bMP11  {p 1 0.45 masterf masterb vdd}
    bMN11  {n 0.5 0.45 masterf masterb vss}
    bMN12  {n 0.5 0.45 master clockb masterf}
    bMP12  {p 0.5 0.45 master clock masterf}
    bMN13  {n 0.5 0.45 slave clockb masterb}
    bMP13  {p 0.5 0.45 slave clock masterb}
    bMP14  {p 1 0.45 slaveb slave vdd}
    bMN14  {n 0.5 0.45 slaveb slave vss}
    bMP15  {p 1 0.45 slavef slaveb vdd}
    bMN15  {n 0.5 0.45 slavef slaveb vss}
    bMN16  {n 0.5 0.45 slave clock slavef}
    bMP16  {p 0.5 0.45 slave clockb slavef}
    bMP17  {p 1 0.45 dec slaveb vdd}
    bMN17  {n 0.5 0.45 dec slaveb vss}
}

# dummies at the ends of the matched rows, every terminal on the rail
foreach name {dMN1 dMN2} { set device($name) {n 1 10 vss vss vss} }
foreach name {dMN3 dMN4} { set device($name) {n 3 3 vss vss vss} }
foreach name {dMP1 dMP2} { set device($name) {p 4 2 vdd vdd vdd} }
foreach name {dMP3 dMP4} { set device($name) {p 2 8 vdd vdd vdd} }

proc draw_spines {} {
    global spans channel_track spine_x shields shield_spines spine_foot
    foreach net [array names spine_x] {
        set ys {}
        if {[info exists spine_foot($net)]} { lappend ys $spine_foot($net) }
        dict for {key xs} $spans {
            lassign $key number other
            if {$other eq $net} { lappend ys $channel_track($number,$net) }
        }
        if {$net eq "vss"} {
            set rails $ys
            foreach shield $shields { lappend ys [lindex $shield 1] }
        }
        if {[llength $ys] < 2} { error "spine for $net reaches [llength $ys] channel" }
        vwire metal4 $spine_x($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.3
    }

    # grounded lines beside the vh, src and sinkc spines, tied to every vss track they cross
    foreach x $shield_spines {
        set ys $rails
        foreach y $rails { cut via3 $x $y 0.2 }
        dict for {key xs} $spans {
            lassign $key number other
            if {$other in {vh src}} { lappend ys $channel_track($number,$other) }
        }
        vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.3
    }
}

# floorplan
set x_rows 40.0
set gap 1.0
set margin 1.2
set downs {}
set rowlinks {}
set shields {}

# bridge and integrator strings: column of rppd bars, bottoms level
set resistors {
    gR15 lower8 vss 150  gR14 lower8 lower7 150  gR13 lower6 lower7 150  gR12 lower6 lower5 150  gR11 lower4 lower5 150
    gR10 lower4 lower3 150  gR9 lower2 lower3 150  gR8 lower2 lower1 150  gR7 von lower1 150
    gR1 vdd upper1 150  gR2 upper2 upper1 150  gR3 upper2 upper3 150  gR4 upper4 upper3 150  gR5 upper4 upper5 150  gR6 top upper5 150
    bR1 vdd tap 192  bR2 bottom tap 192
}

set y_channel0 -6.0
set top [channel 0 $y_channel0 {{vss} {tap}}]
set y_column [expr {$top + 1.5}]
set column_top [expr {$y_column + 192.0 + 2.0}]

# row 1: bias mirrors and range switches
set row1 {iMN7 iMN16 iMN4 iMN3 iMN1 iMN2 iMN5 iMN6 iMN15 iMN14 iMN9 iMN8 iMN10 iMN17 iMN18}
set y [expr {$top + 3.0}]
set right1 [row $row1 $x_rows $y $gap]
up $row1
lappend links [finish_row $row1 vss]
take 1
set top [channel 1 [expr {[row_top $row1] + $margin}] {
    {vh} {shield} {vss} {vdd} {ibias} {pbias} {nb} {vnc} {vncf} {vpc} {vdump} {dumpn} {pg} {ng} {ngf} {pgf} {fast} {fastb} {sinkc} {rst}
}]

# row 2: nmos sink units, common centroid with the reference pair in the middle
set row2 {dMN1 iMN302 iMN303 iMN304 iMN305 iMN306 iMN21 iMN22 iMN301 iMN307 iMN308 iMN309 iMN310 dMN2}
set right2 [row $row2 $x_rows [expr {$top + $margin + 0.6}] $gap]
up $row2
lappend links [finish_row $row2 vss]
take 2

# row 3: nmos cascodes, each over its unit
set row3 {dMN3 iMN402 iMN403 iMN404 iMN405 iMN406 iMN11 iMN12 iMN401 iMN407 iMN408 iMN409 iMN410 dMN4}
set top [channel 2 [expr {[row_top $row2] + $margin}] {{nxm nx1 nx2 nx3 nx4 nx5 nx6 nx7 nx8 nx9 nx10} {vss} {ng} {ngf}}]
row_at $row3 [centres $row2] [expr {$top + $margin + 0.6}]
set skip {}
foreach name [lrange $row3 1 end-1] { lappend skip $name,S }
up $row3 $skip
down [lrange $row3 1 end-1] S
lappend links [finish_row $row3 vss]
take 3
set top [channel 3 [expr {[row_top $row3] + $margin}] {{ng} {vnc} {vncf} {vss} {sinkc}}]

# rows 4 and 5: pmos cascodes under the pmos source units
set row5 {dMP3 iMP402 iMP403 iMP404 iMP405 iMP401 iMP11 iMP12 iMP31 iMP13 iMP406 iMP407 iMP408 iMP409 iMP410 dMP4}
set row4 {dMP1 iMP502 iMP503 iMP504 iMP505 iMP501 iMP21 iMP22 iMP32 iMP23 iMP506 iMP507 iMP508 iMP509 iMP510 dMP2}
set pitch5 [expr {[mos_width iMP11] + $gap + 0.4}]
set centres5 {}
for {set index 0} {$index < [llength $row5]} {incr index} { lappend centres5 [expr {$x_rows + [mos_width iMP11] / 2.0 + $index * $pitch5}] }
row_at $row4 $centres5 [expr {$top + $margin + 1.2}]
up $row4
lappend links [finish_row $row4 vdd]
take 4
set top [channel 4 [expr {[row_top $row4] + $margin + 0.6}] {{pxl px1 px2 px3 px4 px5 px6 px7 px8 px9 px10} {pxm} {ng} {pg} {vpc} {vdd} {src}}]
row_at $row5 $centres5 [expr {$top + $margin + 1.2}]
set skip {}
foreach name [lrange $row5 1 end-1] { lappend skip $name,D }
up $row5 $skip
down [lrange $row5 1 end-1] D
lappend links [finish_row $row5 vdd]
take 5
set top [channel 5 [expr {[row_top $row5] + $margin + 0.6}] {{vdd} {pg} {pgf}}]

# row 6: pmos bias mirrors and range switches
set row6 {iMP2 iMP3 iMP4 iMP6 iMP5 iMP8 iMP9 iMP10 iMP7}
row $row6 $x_rows [expr {$top + $margin + 1.2}] $gap
up $row6
lappend links [finish_row $row6 vdd]
take 6
set top [channel 6 [expr {[row_top $row6] + $margin + 0.6}] {
    {vdd} {pbias} {nb} {vnc} {vncf} {vdump} {vpc} {ngf} {ng} {pgf} {pg} {fastb} {fast}
}]

# the Cs plates of the bridge face up: their own spines rise straight to the switches in rows 7 and 8,
# because every femtofarad on cs or csc adds to the hold step. C7 faces up the same way,
# its top plate on lead and its bottom plate on vint.
proc cap_row {list x y} {
    global downs spine_x spine_foot
    foreach {name net w} $list {
        if {$net in {cs csc lead}} {
            lassign [place_cap $name $w $x $y up] centre base right
            set spine_x($net) $centre
            set spine_foot($net) [expr {$y + $w + 1.2 + 2.1}]
            set bottom [expr {$net eq "lead" ? "vint" : "vss"}]
            lappend downs [list $base [expr {$y - 1.6}] $bottom metal4 $name,bottom]
            set x [expr {$right + 2.0}]
            continue
        }
        lassign [place_cap $name $w $x $y] centre base right
        lappend downs [list $centre [expr {$y - 2.1}] $net metal4 $name,top] [list $base [expr {$y - 1.6}] vss metal4 $name,bottom]
        set x [expr {$right + 2.0}]
    }
    return $right
}

# integrator 4 x 31.5 um and hold 81.6 um squares drawn as equal parallel plates within the PCell limit of 30 um.
# The three rows fill the height that the resistor column needs, each over a channel of its own,
# so that the vint and vh drops pass no logic track.
set top [channel 11 [expr {$top + 1.0}] {{von} {vss} {vint}}]
set y [expr {$top + 4.0}]
set right_caps [cap_row {gC1a vint 28.175 gC1b vint 28.175 gC1c vint 28.175 gC1d vint 28.175 gC1e vint 28.175 gC5 von 25} $x_rows $y]
lappend rowlinks [list 11 down $downs]
set downs {}
set top [channel 12 [expr {$y + 28.175 + 1.2 + $margin}] {{top} {vss} {vh}}]
set y [expr {$top + 4.0}]
lappend right_caps [cap_row {bC3a vh 27.2 bC3b vh 27.2 bC3c vh 27.2 bC3d vh 27.2 bC3e vh 27.2 gC6 top 25} $x_rows $y]
lappend rowlinks [list 12 down $downs]
set downs {}
set top [channel 13 [expr {$y + 27.2 + 1.2 + $margin}] {{vint} {shield} {ibias} {vss} {vh}}]
set y [expr {$top + 4.0}]
lappend right_caps [cap_row {bC1 cs 2.0 bC2 csc 8.96 gC7 lead 2.1 bC3f vh 27.2 bC3g vh 27.2 bC3h vh 27.2 bC3i vh 27.2 iC1 ibias 12} $x_rows $y]
lappend rowlinks [list 13 down $downs]
set downs {}
set top [expr {$y + 27.2 + 1.2}]

# row 7: switches on vint and vh at the left, integrator control, then the decision latch
set row7 {iMN13 gMN5 bMN6 bMN4 bMN3 bMN2 bMN1 bMN5 gMN4 gMN6 gMN7 gMN3 gMN8 gMN9 gMN2 gMN1 bMN7 bMN8 bMN9 bMN12 bMN10 bMN11 bMN13 bMN16 bMN14 bMN15 bMN17}
set height7 0
foreach name $row7 {
    lassign [mos_params $name] generator w l params
    lassign [dict get [outline "$generator $w $l" $generator scratch$name {*}$params] outline] fx0 fy0 fx1 fy1
    set height7 [expr {max($height7, $fy1 - $fy0)}]
}
row $row7 $x_rows [expr {max($top + 3.6, $column_top + 1.0 - $margin - $height7)}] $gap
up $row7
lappend links [finish_row $row7 vss]
take 7
set channel7_y [expr {max([row_top $row7] + $margin, $column_top + 1.0)}]

# row 8 is placed after channel 7, which also takes the tops of the resistor column
set row8 {gMP6 gMP4 gMP5 bMP4 bMP3 bMP2 bMP1 gMP9 gMP7 gMP8 gMP3 gMP11 gMP10 gMP2 gMP1 bMP7 bMP8 bMP9 bMP12 bMP10 bMP11 bMP13 bMP16 bMP14 bMP15 bMP17}
set top [channel 7 $channel7_y {
    {vint} {shield} {vh} {shield} {cs} {vss} {csc} {sinkc} {vinit} {tap} {pg} {bottom} {top} {von} {dump} {vdd}
    {rstb} {rst} {shr} {hrst} {gint} {inton} {gdump} {dumpon} {lead} {fastb} {mid} {cmpo} {crs} {pch} {cmpob}
    {clockb} {clock} {master} {masterb} {masterf} {slave} {slaveb} {slavef} {dec}
}]
row $row8 $x_rows [expr {$top + $margin + 1.2}] $gap
up $row8
lappend links [finish_row $row8 vdd]
take 8
set top [channel 8 [expr {[row_top $row8] + $margin + 0.6}] {
    {vint} {shield} {vh} {shield} {cs} {vdd} {csc} {src} {vinit} {top} {von} {dump}
    {rstb} {shrb} {gint} {inton} {gdump} {dumpon} {lead} {leadp} {fastb} {cmpo} {crsb} {pchb} {pch} {cmpob}
    {clockb} {clock} {master} {masterb} {masterf} {slave} {slaveb} {slavef} {dec} {hrstb}
}]

# spines: analog on the left, vint and vh outermost beside vss, and the logic that spans the whole height on the right
set left_spines {vint vss vh shield vdd src shield ibias pbias nb vnc vncf vpc vdump pg ng ngf pgf shield sinkc tap top von vinit}
set right_spines {rst fast fastb}
set local_spines {dump rstb cmpo pch cmpob clock clockb master masterb masterf slave slaveb slavef dec gint gdump dumpon inton}
set x [expr {$x_rows - 2.0 - 0.8 * [llength $left_spines]}]
set shield_spines {}
foreach net $left_spines {
    if {$net eq "shield"} { lappend shield_spines $x } else { set spine_x($net) $x }
    set x [expr {$x + 0.8}]
}
set x [expr {[tcl::mathfunc::max $right1 $right2 [row_right $row3] [row_right $row4] [row_right $row5] [row_right $row6] [row_right $row7] [row_right $row8] {*}$right_caps] + 2.0}]
foreach net $right_spines { set spine_x($net) $x; set x [expr {$x + 0.8}] }

# resistor column right of the logic spines
set x_column [expr {$x + 2.0}]
set pitch_column 2.5
set index 0
set resistor_ends {}
foreach {name upper lower length} $resistors {
    set x [expr {$x_column + $index * $pitch_column}]
    box values [snap $x] [snap $y_column] [snap $x] [snap $y_column]
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 1
    set cell [outline "rppd $length" sg13g2::rppd scratch$name w 0.5 l $length bar 0 guard 1]
    lassign [dict get $cell outline] fx0 fy0 fx1 fy1
    lassign [dict get $cell R1] ux uy
    lassign [dict get $cell R2] lx ly
    lappend resistor_ends [list [expr {$x - $fx0 + $ux}] [expr {$y_column - $fy0 + $uy}] $upper up $name]
    lappend resistor_ends [list [expr {$x - $fx0 + $lx}] [expr {$y_column - $fy0 + $ly}] $lower down $name]
    incr index
}
set x_last [expr {$x_column + ($index - 1) * $pitch_column + $fx1 - $fx0}]
rect metal1 [expr {$x_column - 1.4}] [expr {$y_column - 0.2}] $x_last [expr {$y_column + 0.08}]
cut via1 [expr {$x_column - 1.2}] [expr {$y_column - 0.06}] 0.2
lappend rowlinks [list 0 down [list [list [expr {$x_column - 1.2}] [expr {$y_column - 0.06}] vss metal2 column_tie]]]
foreach end $resistor_ends {
    lassign $end x y net direction name
    set partners [lsearch -all -inline -index 2 $resistor_ends $net]
    foreach other $partners {
        lassign $other ox oy onet odirection oname
        if {$odirection eq $direction && $ox > $x && abs($ox - $x) < $pitch_column + 0.1} { hwire metal2 $y $x $ox 0.3 }
    }
    if {[string match upper* $net] || [string match lower* $net]} continue
    if {$net eq "tap" && $name eq "bR2"} continue
    if {$direction eq "up"} {
        lappend rowlinks [list 7 up [list [list $x $y $net metal2 $name]]]
    } else {
        lappend rowlinks [list 0 down [list [list $x $y $net metal2 $name]]]
    }
}

# wiring
foreach entry $rowlinks {
    lassign $entry number direction items
    connect $number $items $direction
}

# nets of rows 7 and 8 alone join across channel 7 over their own terminals, where no other metal4 runs
foreach net $local_spines {
    set xs [concat [dict get $spans "7 $net"] [dict get $spans "8 $net"]]
    set x [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    set taken [lmap other [array names spine_x] { set spine_x($other) }]
    while {[llength [lmap other $taken { if {abs($other - $x) < 0.8} { set other } else continue }]]} {
        set x [expr {$x + 0.8}]
    }
    set spine_x($net) $x
}

# hrstb reaches no device in tw_bridge; its port is a stub
dict lappend spans "8 hrstb" [expr {$x_rows + 2.0}] [expr {$x_rows + 4.0}]
draw_spines
draw_tracks

# vss shields beside vint and vh
foreach shield $shields {
    lassign $shield number y
    set hi -1e9
    foreach net {vint vh} {
        if {[dict exists $spans "$number $net"]} { set hi [expr {max($hi, [tcl::mathfunc::max {*}[dict get $spans "$number $net"]])}] }
    }
    hwire metal3 $y [expr {$spine_x(vss) - 0.15}] [expr {$hi + 0.15}] 0.3
    cut via3 $spine_x(vss) $y 0.2
}

# port and probe labels on the lowest track of each net
proc label_net {net} {
    global channel_track spans
    foreach number {0 1 2 3 4 5 6 7 8 11 12 13} {
        if {[dict exists $spans "$number $net"]} {
            set x [tcl::mathfunc::min {*}[dict get $spans "$number $net"]]
            set y $channel_track($number,$net)
            box values [snap $x] [snap $y] [snap $x] [snap $y]
            label $net c metal3
            return
        }
    }
    error "no track to label $net"
}
foreach net {vdd vss ibias vint vinit cmpo nb dec rst rstb fast fastb pch pchb shr shrb crs crsb hrst hrstb vh src} {
    label_net $net
}

select top cell
puts "tw_core bbox [box values]"
gds write tw_core.gds
quit -noprompt
