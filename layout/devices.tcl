# open the cell named by top_cell; the generated devices are saved in cells/ of the run folder
crashbackups stop
drc off
load $top_cell -force
units microns
snap internal
set scratch [file normalize cells]
file mkdir $scratch

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# label positions and outline of a generated cell, from its saved .mag
proc read_cell {def} {
    global scratch
    load $def
    cellname filepath $def $scratch
    save
    set file [open $scratch/$def.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text all x0 y0 x1 y1
    set result [dict create outline [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]]
    foreach {all x0 y0 x1 y1 label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set result $label [list [expr {($x0 + $x1) * $scale / 2}] [expr {($y0 + $y1) * $scale / 2}]]
    }
    return $result
}

# one generated cell per size, read once
proc outline {key args} {
    global sizes
    if {![info exists sizes($key)]} {
        load scratch -force
        box values 0 0 0 0
        magic::gencell {*}$args
        set sizes($key) [read_cell [instance list celldef [lindex $args 1]]]
        load $::top_cell
    }
    return $sizes($key)
}

# generator parameters of one device, with its own additions from mos_extra(NAME)
proc mos_params {name} {
    global device mos_extra
    lassign $device($name) type w l
    set generator [expr {$type eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
    set params [list w $w l $l nf 1 m 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
    # narrow devices get room beside the contacts for a via landing
    if {$w < 0.5} { lappend params set_x_to_guard 1.0 }
    if {[info exists mos_extra($name)]} { lappend params {*}$mos_extra($name) }
    return [list $generator $w $l $params]
}

# key of a device's generated cell in the outline cache
proc mos_key {name} {
    global mos_extra
    lassign [mos_params $name] generator w l params
    set key "$generator $w $l"
    if {[info exists mos_extra($name)]} { append key " $mos_extra($name)" }
    return $key
}

# terminals: term(NAME,PIN) = {x y}
# a device's PCell at x y; returns the labels and outline of its generated cell
proc generate_mos {name x y} {
    lassign [mos_params $name] generator w l params
    set cell [outline [mos_key $name] $generator scratch$name {*}$params]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell $generator $name {*}$params
    return $cell
}

proc place_mos {name x y} {
    global device term placed
    lassign [mos_params $name] generator w l params
    set cell [generate_mos $name $x $y]
    lassign [dict get $cell outline] fx0 fy0 fx1 fy1
    foreach pin {D G S} {
        lassign [dict get $cell $pin] px py
        set term($name,$pin) [list [expr {$x - $fx0 + $px}] [expr {$y - $fy0 + $py}]]
    }
    set placed($name) [list $x $y [expr {$x + $fx1 - $fx0}] [expr {$y + $fy1 - $fy0}]]

    # metal1 landings: the kit's contacts alone are under the minimum area
    lassign $term($name,G) gx gy
    lassign $term($name,D) dx dy
    lassign $term($name,S) sx sy
    rect metal1 [expr {$gx - 0.225}] [expr {$gy - 0.105}] [expr {$gx + 0.225}] [expr {$gy + 0.105}]
    set bottom [expr {2 * $dy - $gy}]
    rect metal1 [expr {$gx - 0.225}] [expr {$bottom - 0.105}] [expr {$gx + 0.225}] [expr {$bottom + 0.105}]
    if {$w < 0.5} {
        rect metal1 [expr {$dx - 0.37}] [expr {$dy - 0.105}] [expr {$dx + 0.13}] [expr {$dy + 0.105}]
        rect metal1 [expr {$sx - 0.13}] [expr {$sy - 0.105}] [expr {$sx + 0.37}] [expr {$sy + 0.105}]
        set term($name,D) [list [expr {$dx - 0.12}] $dy]
        set term($name,S) [list [expr {$sx + 0.12}] $sy]
    }
    return [expr {$fx1 - $fx0}]
}

proc mos_width {name} {
    lassign [mos_params $name] generator w l params
    lassign [dict get [outline [mos_key $name] $generator scratch$name {*}$params] outline] fx0 fy0 fx1 fy1
    return [expr {$fx1 - $fx0}]
}

# a row from x0 with a fixed gap; returns the right end
proc row {names x0 y gap} {
    set x $x0
    foreach name $names {
        set x [expr {$x + [place_mos $name $x $y] + $gap}]
    }
    return [expr {$x - $gap}]
}

# a row centred on given x positions
proc row_at {names centres y} {
    foreach name $names centre $centres {
        place_mos $name [expr {$centre - [mos_width $name] / 2.0}] $y
    }
}

proc centres {names} {
    global placed
    set result {}
    foreach name $names {
        lassign $placed($name) x0 y0 x1 y1
        lappend result [expr {($x0 + $x1) / 2.0}]
    }
    return $result
}

# wells and tie strap along the bottom ring of a row; the strap is one more terminal
proc finish_row {names rail} {
    global placed term device
    set x0 1e9; set x1 -1e9; set y0 1e9; set y1 -1e9
    foreach name $names {
        lassign $placed($name) a b c d
        set x0 [expr {min($x0, $a)}]; set x1 [expr {max($x1, $c)}]
        set y0 [expr {min($y0, $b)}]; set y1 [expr {max($y1, $d)}]
    }
    set tie [expr {$x0 - 1.2}]
    rect metal1 [expr {$tie - 0.2}] [expr {$y0 - 0.2}] $x1 [expr {$y0 + 0.08}]
    cut via1 $tie [expr {$y0 - 0.06}] 0.2
    if {[lindex $device([lindex $names 0]) 0] eq "p"} {
        rect nwell [expr {$tie - 0.9}] [expr {$y0 - 0.9}] [expr {$x1 + 0.9}] [expr {$y1 + 0.9}]
    }
    return [list $tie [expr {$y0 - 0.06}] $rail metal2 tie]
}

# connections: each is {x y net layer what}, reaching a channel on metal2 or, from above, on metal4
set links {}

proc up {names {skip {}}} {
    global term device links
    foreach name $names {
        lassign $device($name) type w l drain gate source
        foreach pin {D G S} net [list $drain $gate $source] {
            if {"$name,$pin" in $skip} continue
            lassign $term($name,$pin) x y
            lappend links [list $x $y $net metal2 $name,$pin]
        }
    }
}

proc down {names pins} {
    global term device downs
    foreach name $names {
        lassign $device($name) type w l drain gate source
        foreach pin $pins {
            set net [expr {$pin eq "D" ? $drain : ($pin eq "G" ? $gate : $source)}]
            lassign $term($name,$pin) x y
            lappend downs [list $x $y $net metal2 $name,$pin]
        }
    }
}

# a channel: tracks from the bottom, each a list of nets that share it
proc channel {number y0 tracks} {
    global channel_track shields
    set y [expr {$y0 + 0.6}]
    foreach track $tracks {
        foreach net $track {
            if {$net eq "shield"} { lappend shields [list $number $y]; continue }
            set channel_track($number,$net) $y
        }
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.1}]
}

# wire a set of terminals into channel number; direction up or down
set spans {}
proc connect {number items direction} {
    global channel_track spans
    foreach item $items {
        lassign $item x y net layer what
        if {![info exists channel_track($number,$net)]} {
            error "no track for $net in channel $number ($what)"
        }
        set ty $channel_track($number,$net)
        if {$layer eq "metal2"} {
            if {![string match ?R* $what]} { cut via1 $x $y 0.2 }
            if {$direction eq "up"} { vwire metal2 $x [expr {$y - 0.15}] [expr {$ty + 0.15}] 0.2 } else { vwire metal2 $x [expr {$ty - 0.15}] [expr {$y + 0.15}] 0.2 }
            cut via2 $x $ty 0.2
        } else {
            vwire metal4 $x [expr {$ty - 0.15}] [expr {$y + 0.15}] 0.3
            cut via3 $x $ty 0.2
        }
        dict lappend spans "$number $net" $x
    }
}

# tracks run over their terminals and out to the spine of their net
proc draw_tracks {} {
    global spans channel_track spine_x
    set seen {}
    dict for {key xs} $spans {
        lassign $key number net
        if {[dict exists $seen $net] && ![info exists spine_x($net)]} { error "$net reaches more than one channel without a spine" }
        dict set seen $net 1
    }
    dict for {key xs} $spans {
        lassign $key number net
        set y $channel_track($number,$net)
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[info exists spine_x($net)]} {
            set lo [expr {min($lo, $spine_x($net))}]
            set hi [expr {max($hi, $spine_x($net))}]
            cut via3 $spine_x($net) $y 0.2
        }
        set hi [expr {max($hi, $lo + 0.3)}]
        hwire metal3 $y [expr {$lo - 0.15}] [expr {$hi + 0.15}] 0.3
    }
}

proc row_top {names} {
    global placed
    set top -1e9
    foreach name $names { set top [expr {max($top, [lindex $placed($name) 3])}] }
    return $top
}

proc row_right {names} {
    global placed
    set right -1e9
    foreach name $names { set right [expr {max($right, [lindex $placed($name) 2])}] }
    return $right
}

# take the links and downs gathered for one row
proc take {number} {
    global links downs rowlinks
    lappend rowlinks [list $number up $links] [list [expr {$number - 1}] down $downs]
    set links {}
    set downs {}
}

# capacitors: top plate through TopVia1 and bottom plate on metal5, both down on metal4.
# A plate of 3 um or less needs its bottom tab nearer the corner (base 0.9) to clear the top tab.
proc place_cap {name w x y {side down} {base 1.0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    set plate [expr {$w + 1.2}]
    set centre [expr {$x + $plate / 2.0}]
    if {$side eq "down"} {
        set tab [expr {$y - 2.1}]
        rect metal6 [expr {$centre - 1.0}] [expr {$y - 3.0}] [expr {$centre + 1.0}] [expr {$y + 1.8}]
    } else {
        set tab [expr {$y + $plate + 2.1}]
        rect metal6 [expr {$centre - 1.0}] [expr {$y + $plate - 1.8}] [expr {$centre + 1.0}] [expr {$y + $plate + 3.0}]
    }
    cut via5 $centre $tab 0.62
    rect metal5 [expr {$centre - 0.45}] [expr {$tab - 0.45}] [expr {$centre + 0.45}] [expr {$tab + 0.45}]
    cut via4 $centre $tab 0.2
    set base [expr {$x + $base}]
    rect metal5 [expr {$base - 0.5}] [expr {$y - 2.0}] [expr {$base + 0.5}] [expr {$y + 0.5}]
    cut via4 $base [expr {$y - 1.6}] 0.2
    return [list $centre $base [expr {$x + $plate}]]
}

# port labels on the first track found for each net
proc label_tracks {nets} {
    global spans channel_track
    foreach net $nets {
        set found 0
        dict for {key xs} $spans {
            lassign $key number other
            if {$other ne $net} continue
            set x [tcl::mathfunc::min {*}$xs]
            set y $channel_track($number,$net)
            box values [snap $x] [snap $y] [snap $x] [snap $y]
            label $net c metal3
            set found 1
            break
        }
        if {!$found} { error "no track to label $net" }
    }
}
