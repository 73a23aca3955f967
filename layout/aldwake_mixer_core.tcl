# aldwake mixer core layout

# Size the devices
# Every MOSFET is drawn as single-finger units of w/nf, so nf is the unit count.
set main_w 40;      set main_l 0.15;      set main_nf 8
set aux_w 20;       set aux_l 0.15;       set aux_nf 4
set quad_w 20;      set quad_l 0.15;      set quad_nf 4
set load_w 200;     set load_l 1;         set load_nf 20
set load_rows 2
set cmfb_in_w 4;    set cmfb_in_l 0.5;    set cmfb_in_nf 1
set cmfb_tail_w 2;  set cmfb_tail_l 1;    set cmfb_tail_nf 1
set cmfb_bias_w 2;  set cmfb_bias_l 1;    set cmfb_bias_nf 1
set cmfb_load_w 2.4; set cmfb_load_l 1;   set cmfb_load_nf 1
set degen_w 5.73;   set degen_l 1.364
set degen_split_units 2
set degen_ground_units 2
set sense_w 1.41;   set sense_l 13.25
set mim_w 15.66;    set mim_l 15.66

# Set the drawing rules
set out build/layout
set unit_gap 0.5
set ring_side 0.7
set ring_end 0.5
set res_gap 0.8
set res_margin 0.8
set ring_gap 0.6
set group_gap 2.5
set spine_width 0.5
set track_width 0.6
set raised_width 0.3
# DP and DN run on third metal, with fourth-metal spines, because every
# femtofarad on them costs the auxiliary pair's IIP3 improvement.
set raised_nets {DP DN}
set raised {}

set top aldwake_mixer_core
# Start from an empty cell
# A .mag left by an earlier build would otherwise be read back and drawn over.
file mkdir $out
file delete {*}[glob -nocomplain $out/*.mag]
addpath $out
load $top -silent
box 0 0 0 0
set segments {}
set labels {}

# Report progress
proc step {text} { puts "aldwake_mixer_core: $text" }

# Paint and connect
# Coordinates are snapped to the 5 nm grid. A via whose centre is off the
# grid shrinks below its cut's enclosure when Magic snaps its edges, and
# Magic then writes no cut at all, which DRC does not see.
proc on_grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc fmt {value} { return [format %.3f [on_grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc via {type x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    via m1 $x $y 0.36
    via m2 $x $y 0.36
    via via1 $x $y 0.26
}

proc via2 {x y} {
    via m2 $x $y 0.40
    via m3 $x $y 0.40
    via via2 $x $y 0.28
}

proc via3 {x y} {
    via m3 $x $y 0.44
    via m4 $x $y 0.44
    via via3 $x $y 0.32
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc segment {net y x1 x2 width} {
    global segments
    hwire m2 $x1 $x2 $y $width
    lappend segments [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $width]
}

# Read generated geometry
proc read_geometry {path} {
    set file [open $path]
    set layer ""
    set geometry [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend geometry $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    return $geometry
}

proc layer_rects {geometry layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $geometry $layer]} { lappend rects {*}[dict get $geometry $layer] }
    }
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc overlapping {rects area} {
    lassign $area a b c d
    set hits {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} { lappend hits $r }
    }
    return $hits
}

proc shift {area dx dy} {
    lassign $area a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# Generate a device cell once for each parameter set
proc device {generator args} {
    global out top device_cache
    set key "$generator $args"
    if {[info exists device_cache($key)]} { return $device_cache($key) }
    set parameters [sky130::${generator}_defaults]
    foreach {name value} $args { dict set parameters $name $value }
    box 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$parameters
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    cellname filepath $def $out
    save
    load $top
    set device_cache($key) [list $def [read_geometry $out/$def.mag]]
    return $device_cache($key)
}

proc place {def x y} {
    getcell $def child 0 0 parent [fmt $x]um [fmt $y]um
}

# Describe a single-finger MOSFET unit
# A bare side keeps its contact bar in local interconnect only, which
# keeps first metal away from the bar beside it. The generator puts the
# drain on the left.
proc mos_unit {generator w l gate_side {bare ""}} {
    set topc [expr {$gate_side eq "top"}]
    set options [list w $w l $l nf 1 guard 0 topc $topc botc [expr {!$topc}]]
    if {$bare eq "left"} { lappend options viadrn 0 }
    if {$bare eq "right"} { lappend options viasrc 0 }
    lassign [device $generator {*}$options] def geometry
    set contacts [lsort -real -index 0 [layer_rects $geometry {ndiffc pdiffc}]]
    set metal [layer_rects $geometry {metal1 viali}]
    set bars {}
    foreach contact $contacts side {left right} {
        if {$side eq $bare} {
            lassign $contact cx1 cy1 cx2 cy2
            lappend bars [list [expr {$cx1 - 0.03}] $cy1 [expr {$cx2 + 0.03}] $cy2]
        } else {
            lappend bars [bounds [overlapping $metal $contact]]
        }
    }
    set gate [bounds [overlapping $metal [lindex [layer_rects $geometry polycont] 0]]]
    set diffusion [bounds [layer_rects $geometry {ndiff pdiff ndiffc pdiffc}]]
    return [dict create def $def bars $bars gate $gate diffusion $diffusion]
}

# Draw the tap ring on centre lines
proc ring {kind x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    if {$kind eq "ptap"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                      [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
            rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$a + 0.115}] [expr {$d + 0.115}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
            rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$b + 0.115}]
        }
    }
}

# Join two stacked rings
# Two n-wells this close must merge, so the gap between them is filled.
proc bridge {lower upper {well 0}} {
    set x1 [expr {max([lindex $lower 0], [lindex $upper 0]) + 0.6}]
    set x2 [expr {min([lindex $lower 2], [lindex $upper 2]) - 0.6}]
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - 0.25}] [lindex $lower 3] [expr {$x + 0.25}] [lindex $upper 1]
    }
    if {$well} {
        rect nwell [expr {min([lindex $lower 0], [lindex $upper 0]) - 0.265}] [expr {[lindex $lower 1] - 0.265}] \
            [expr {max([lindex $lower 2], [lindex $upper 2]) + 0.265}] [expr {[lindex $upper 3] + 0.265}]
    }
}

# Drop a via on a contact bar
# The bar is narrower than the via, so first metal runs past the via's ends.
proc bar_via {x y} {
    set y [on_grid $y]
    rect m1 $x [expr {$y - 0.19}] [expr {$x + 0.26}] [expr {$y + 0.19}]
    rect via1 $x [expr {$y - 0.13}] [expr {$x + 0.26}] [expr {$y + 0.13}]
}

# Choose which way each unit faces
# A unit may be drawn with its source on either side. The cheapest order
# is kept, where a DP or DN bar facing another net's bar across the unit
# gap costs one.
proc facing {pattern devices tie} {
    global raised_nets
    set paths [dict create 0 [list 0 {} $tie]]
    foreach tag $pattern {
        set choices [list [list $tie $tie]]
        if {$tag ne "D"} {
            lassign [dict get $devices $tag] gate source drain
            set choices [list [list $source $drain] [list $drain $source]]
        }
        set next [dict create]
        foreach choice $choices state {0 1} {
            if {$choice eq ""} { continue }
            lassign $choice left right
            set best {}
            dict for {previous path} $paths {
                lassign $path cost ends last
                if {$left ne $last && ([lsearch $raised_nets $left] >= 0 || [lsearch $raised_nets $last] >= 0)} { incr cost }
                if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost [linsert $ends end $choice] $right] }
            }
            dict set next $state $best
        }
        set paths $next
    }
    set best {}
    dict for {state path} $paths {
        if {$best eq "" || [lindex $path 0] < [lindex $best 0]} { set best $path }
    }
    return [lindex $best 1]
}

# Drop a contact and a via on a bare bar
# The bar's current then runs in local interconnect to this one contact,
# which only an extraction with resistance sees.
proc pad_via {bar y} {
    set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2.0}]
    set y [on_grid $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    via viali $x $y 0.17
    via via1 $x $y 0.26
    return $x
}

# Draw one row of MOSFET units
# Each tag of the pattern names a device {gate source drain}; tag D is a
# dummy tied to the ring net. Two gate nets at most: the first is strapped
# along the top, the second along the bottom. Source tracks sit below drain
# tracks, so spines reaching a row from below or above cross no raised track.
proc mos_row {generator w l pattern devices tie xc y0} {
    global unit_gap ring_side ring_end track_width raised_width raised_nets raised
    set gates {}
    set nets {}
    foreach terminal {1 2} {
        foreach tag $pattern {
            if {$tag eq "D"} { continue }
            set net [lindex [dict get $devices $tag] $terminal]
            if {$net ne $tie && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    foreach tag $pattern {
        if {$tag eq "D"} { continue }
        set gate [lindex [dict get $devices $tag] 0]
        if {[lsearch $gates $gate] < 0} { lappend gates $gate }
    }
    set upper [mos_unit $generator $w $l top]
    set lower [mos_unit $generator $w $l bottom]
    lassign [dict get $upper diffusion] dx1 dy1 dx2 dy2
    set pitch [expr {$dx2 - $dx1 + $unit_gap}]
    set count [llength $pattern]
    set width [expr {$count * $pitch - $unit_gap + 2 * $ring_side}]
    set reach [expr {[lindex [dict get $upper gate] 3] - $dy2}]
    set height [expr {$dy2 - $dy1 + 2 * $reach + 2 * $ring_end}]
    set x1 [expr {$xc - $width / 2.0}]
    set x2 [expr {$xc + $width / 2.0}]
    set y1 $y0
    set y2 [expr {$y0 + $height}]
    set diffusion_bottom [expr {$y1 + $ring_end + $reach}]

    # Place the units
    set units {}
    set faces [facing $pattern $devices $tie]
    for {set i 0} {$i < $count} {incr i} {
        set tag [lindex $pattern $i]
        set side top
        if {$tag ne "D" && [lindex [dict get $devices $tag] 0] eq [lindex $gates 1]} { set side bottom }
        set unit [expr {$side eq "top" ? $upper : $lower}]
        set bare ""
        if {$tag ne "D"} {
            lassign [lindex $faces $i] left_net right_net
            if {[lsearch $raised_nets $left_net] >= 0} { set bare left }
            if {[lsearch $raised_nets $right_net] >= 0} { set bare right }
            if {$bare ne ""} { set unit [mos_unit $generator $w $l $side $bare] }
        }
        lassign [dict get $unit diffusion] ux1 uy1
        set ox [expr {$x1 + $ring_side + $i * $pitch - $ux1}]
        set oy [expr {$diffusion_bottom - $uy1}]
        place [dict get $unit def] $ox $oy
        set bars {}
        foreach bar [dict get $unit bars] { lappend bars [shift $bar $ox $oy] }
        lappend units [dict create tag $tag side $side bars $bars gate [shift [dict get $unit gate] $ox $oy] \
            ends [lindex $faces $i] bare $bare]
    }

    # Strap the gates
    foreach gate $gates side {top bottom} {
        if {$gate eq ""} { continue }
        set pads {}
        foreach unit $units {
            set tag [dict get $unit tag]
            if {$tag ne "D" && [lindex [dict get $devices $tag] 0] eq $gate} { lappend pads [dict get $unit gate] }
        }
        lassign [bounds $pads] gx1 gy1 gx2 gy2
        set gx1 [expr {$gx1 - 0.1}]
        set gx2 [expr {$gx2 + 0.1}]
        set gy [expr {($gy1 + $gy2) / 2.0}]
        rect m1 $gx1 [expr {$gy - 0.13}] $gx2 [expr {$gy + 0.13}]
        foreach pad $pads { via via1 [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}] $gy 0.26 }
        segment $gate $gy [expr {$gx1 - 0.05}] [expr {$gx2 + 0.05}] 0.4
    }

    # Tie the dummies and the ring net to the ring
    set bottom_free [expr {[llength $gates] < 2}]
    foreach unit $units {
        set tag [dict get $unit tag]
        lassign [dict get $unit bars] left right
        if {$tag eq "D"} {
            lassign [dict get $unit gate] gx1 gy1 gx2 gy2
            rect m1 [lindex $left 0] [lindex $left 3] [lindex $right 2] $gy2
            foreach bar [list $left $right] {
                rect m1 [lindex $bar 0] [expr {$y1 - 0.115}] [lindex $bar 2] [lindex $bar 1]
            }
            continue
        }
        foreach bar [list $left $right] net [dict get $unit ends] {
            if {$net ne $tie} { continue }
            if {!$bottom_free} { error "row with two gate nets cannot tie $net" }
            rect m1 [lindex $bar 0] [expr {$y1 - 0.115}] [lindex $bar 2] [lindex $bar 1]
        }
    }

    # Run the source and drain tracks
    set bar [lindex [dict get $upper bars] 0]
    set span [expr {[lindex $bar 3] - [lindex $bar 1] - 0.4}]
    set count [llength $nets]
    if {$count > 0} {
        set track_pitch [expr {$span / $count}]
        set track [expr {min($track_width, $track_pitch - 0.25)}]
        if {$track < 0.4} { error "no room for $count tracks in a $w um finger" }
    }
    set index 0
    foreach net $nets {
        set ty [expr {$diffusion_bottom + ([lindex $bar 1] - $dy1) + 0.2 + ($index + 0.5) * $track_pitch}]
        set up [expr {[lsearch $raised_nets $net] >= 0}]
        set xs {}
        set pads {}
        foreach unit $units {
            set tag [dict get $unit tag]
            if {$tag eq "D"} { continue }
            lassign [dict get $unit bars] left right
            lassign [dict get $unit ends] left_net right_net
            foreach contact [list $left $right] contact_net [list $left_net $right_net] side {left right} {
                if {$contact_net ne $net} { continue }
                if {[dict get $unit bare] eq $side} {
                    set vx [pad_via $contact $ty]
                } else {
                    set vx [expr {$side eq "left" ? [lindex $contact 2] - 0.13 : [lindex $contact 0] + 0.13}]
                    bar_via [expr {$vx - 0.13}] $ty
                }
                lappend xs [lindex $contact [expr {$side eq "left" ? 2 : 0}]]
                if {$up} {
                    via2 $vx $ty
                    lappend pads $vx
                }
            }
        }
        if {$up} {
            set tx1 [expr {[tcl::mathfunc::min {*}$pads] - 0.2}]
            set tx2 [expr {[tcl::mathfunc::max {*}$pads] + 0.2}]
            hwire m3 $tx1 $tx2 $ty $raised_width
            lappend raised [list $net $ty $tx1 $tx2]
        } else {
            segment $net $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track
        }
        incr index
    }

    ring [expr {$generator eq "sky130_fd_pr__pfet_01v8_lvt" ? "ntap" : "ptap"}] $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Draw one row of resistor units
# Each tag names a resistor {upper lower}; tag D is a dummy tied to the
# ring. Tracks lists, for each head, the nets that share one track.
proc res_row {generator w l pattern resistors upper_tracks lower_tracks tie xc y0} {
    global res_gap res_margin
    lassign [device $generator w $w l $l guard 0] def geometry
    set heads [lsort -real -index 1 [layer_rects $geometry xpolycontact]]
    set metal [layer_rects $geometry {metal1 viali}]
    set terminals {}
    foreach head $heads { lappend terminals [bounds [overlapping $metal $head]] }
    lassign [bounds [layer_rects $geometry {xpolycontact metal1}]] bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1 + $res_gap}]
    set count [llength $pattern]
    set width [expr {$count * $pitch - $res_gap + 2 * $res_margin}]
    set height [expr {$by2 - $by1 + 2 * $res_margin}]
    set x1 [expr {$xc - $width / 2.0}]
    set x2 [expr {$xc + $width / 2.0}]
    set y1 $y0
    set y2 [expr {$y0 + $height}]

    # Place the units
    set placed {}
    for {set i 0} {$i < $count} {incr i} {
        set ox [expr {$x1 + $res_margin + $i * $pitch - $bx1}]
        set oy [expr {$y1 + $res_margin - $by1}]
        place $def $ox $oy
        set ends {}
        foreach terminal $terminals { lappend ends [shift $terminal $ox $oy] }
        lappend placed $ends
    }

    # Tie the dummies to the ring sides
    foreach tag $pattern ends $placed {
        if {$tag ne "D"} { continue }
        set ring_x [expr {[lindex $ends 0 0] < $xc ? $x1 : $x2}]
        foreach end $ends {
            lassign $end ex1 ey1 ex2 ey2
            rect m1 [expr {min($ex1, $ring_x)}] $ey1 [expr {max($ex2, $ring_x)}] $ey2
        }
    }

    # Run the tracks over the heads
    foreach tracks [list $lower_tracks $upper_tracks] side {0 1} {
        set count [llength $tracks]
        lassign [lindex $terminals $side] tx1 ty1 tx2 ty2
        set track_pitch [expr {($ty2 - $ty1 - 0.2) / $count}]
        set track [expr {min(0.8, $track_pitch - 0.3)}]
        set index 0
        foreach group $tracks {
            set ty [expr {$y1 + $res_margin - $by1 + $ty1 + 0.1 + ($index + 0.5) * $track_pitch}]
            foreach net $group {
                set xs {}
                foreach tag $pattern ends $placed {
                    if {$tag eq "D" || [lindex [dict get $resistors $tag] [expr {1 - $side}]] ne $net} { continue }
                    lassign [lindex $ends $side] ex1 ey1 ex2 ey2
                    set vias [expr {max(1, int(($ex2 - $ex1 - 0.2) / 1.2))}]
                    for {set v 0} {$v < $vias} {incr v} {
                        set vx [expr {$ex1 + ($v + 0.5) * ($ex2 - $ex1) / $vias}]
                        via1 $vx $ty
                        lappend xs $vx
                    }
                }
                if {$net eq $tie} {
                    lappend xs $x1 $x2
                    via1 $x1 $ty
                    via1 $x2 $ty
                }
                set sx1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set sx2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
                if {$net eq $tie} { hwire m2 $sx1 $sx2 $ty $track } else { segment $net $ty $sx1 $sx2 $track }
            }
            incr index
        }
    }

    ring ptap $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Build the interleaving patterns
proc common_centroid {a b units} {
    set body {}
    for {set i 0} {$i < $units} {incr i 2} { lappend body $a $b $b $a }
    return [list D {*}[lrange $body 0 [expr {2 * $units - 1}]] D]
}

proc cross_quad {units} {
    set pattern D
    for {set i 0} {$i < $units} {incr i 2} { lappend pattern 1 2 3 4 4 3 2 1 }
    lappend pattern D
    return $pattern
}

# Draw the degeneration string
step "drawing the degeneration string"
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt
set degen_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $degen_w]]
set sense_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $sense_w]]
# One unit from the source, parallel units to the tap, parallel units to
# ground, mirrored for the two sides.
set degen [dict create]
set sides {}
foreach side {P N} {
    set units [list ${side}S]
    dict set degen ${side}S [list S$side SA$side]
    for {set i 0} {$i < $degen_split_units} {incr i} {
        lappend units ${side}A$i
        dict set degen ${side}A$i [list T$side SA$side]
    }
    for {set i 0} {$i < $degen_ground_units} {incr i} {
        lappend units ${side}B$i
        dict set degen ${side}B$i [list T$side VSS]
    }
    lappend sides $units
}
set degen_pattern [list D {*}[lindex $sides 0] {*}[lreverse [lindex $sides 1]] D]
set degen_box [res_row $degen_gen $degen_w $degen_l $degen_pattern $degen \
    {{SP SN} {TP TN}} {{SAP SAN} VSS} VSS 0 0]

# Draw the auxiliary, main and quad rows
step "drawing the auxiliary pair, main pair and quad"
set aux [dict create P {AUXP TP DP} N {AUXN TN DN}]
set aux_box [mos_row $nfet [expr {double($aux_w) / $aux_nf}] $aux_l [common_centroid P N $aux_nf] $aux VSS 0 [expr {[lindex $degen_box 3] + $ring_gap}]]
bridge $degen_box $aux_box
set main [dict create P {RFP SP DP} N {RFN SN DN}]
set main_box [mos_row $nfet [expr {double($main_w) / $main_nf}] $main_l [common_centroid P N $main_nf] $main VSS 0 [expr {[lindex $aux_box 3] + $ring_gap}]]
bridge $aux_box $main_box
set quad [dict create 1 {LOGP DP IFP} 2 {LOGN DP IFN} 3 {LOGN DN IFP} 4 {LOGP DN IFN}]
set quad_box [mos_row $nfet [expr {double($quad_w) / $quad_nf}] $quad_l [cross_quad $quad_nf] $quad VSS 0 [expr {[lindex $main_box 3] + $ring_gap}]]
bridge $main_box $quad_box

# Draw the loads
step "drawing the loads"
set loads [dict create P {LG VDD IFP} N {LG VDD IFN}]
set per_row [expr {$load_nf / $load_rows}]
set y [expr {[lindex $quad_box 3] + $group_gap}]
set load_boxes {}
for {set row 0} {$row < $load_rows} {incr row} {
    set pattern [common_centroid P N $per_row]
    if {$row % 2} { set pattern [string map {P N N P} $pattern] }
    set box [mos_row $pfet [expr {double($load_w) / $load_nf}] $load_l $pattern $loads VDD 0 $y]
    if {$row > 0} { bridge [lindex $load_boxes end] $box 1 }
    lappend load_boxes $box
    set y [expr {[lindex $box 3] + $ring_gap}]
}

# Draw the sense resistors
step "drawing the sense resistors and the CMFB amplifier"
set sense [dict create P {IFP CM} N {IFN CM}]
set sense_box [res_row $sense_gen $sense_w $sense_l {D P N D} $sense {{IFP IFN}} {CM} VSS 0 [expr {$y - $ring_gap + $group_gap}]]

# Draw the CMFB amplifier
set tail [dict create B {NB VSS NB} T {NB VSS TAIL}]
set tail_box [mos_row $nfet [expr {double($cmfb_tail_w) / $cmfb_tail_nf}] $cmfb_tail_l [common_centroid B T $cmfb_tail_nf] $tail VSS 0 [expr {[lindex $sense_box 3] + $ring_gap}]]
bridge $sense_box $tail_box
set input [dict create P {CM TAIL X} N {VOCM TAIL CMO}]
set input_box [mos_row $nfet [expr {double($cmfb_in_w) / $cmfb_in_nf}] $cmfb_in_l [common_centroid P N $cmfb_in_nf] $input VSS 0 [expr {[lindex $tail_box 3] + $ring_gap}]]
bridge $tail_box $input_box
set bias [dict create B {IB_CM VDD IB_CM} M {IB_CM VDD NB}]
set bias_box [mos_row $pfet [expr {double($cmfb_bias_w) / $cmfb_bias_nf}] $cmfb_bias_l [common_centroid B M $cmfb_bias_nf] $bias VDD 0 [expr {[lindex $input_box 3] + $group_gap}]]
set amp_load [dict create P {X VDD X} N {X VDD CMO}]
set amp_load_box [mos_row $pfet [expr {double($cmfb_load_w) / $cmfb_load_nf}] $cmfb_load_l [common_centroid P N $cmfb_load_nf] $amp_load VDD 0 [expr {[lindex $bias_box 3] + $ring_gap}]]
bridge $bias_box $amp_load_box 1

# Place the MIM capacitors above a channel
step "placing the MIM capacitors"
# Order CM1 CC1 CC2 CM2, with every plate brought down into the channel.
lassign [device sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l] mim_def mim_geometry
set plate [bounds [layer_rects $mim_geometry metal3]]
set top_plate [bounds [layer_rects $mim_geometry mimcapcontact]]
set mim_pitch [expr {[lindex $plate 2] - [lindex $plate 0] + 2.0}]
set channel_nets {IFP IFN CM CMO}
set channel_y [expr {[lindex $amp_load_box 3] + 1.5}]
set channel_top [expr {$channel_y + [llength $channel_nets] * 1.0 + 2.5}]
set mim_y [expr {$channel_top - [lindex $plate 1]}]
set caps {{CMO IFP} {IFP CM} {IFN CM} {CMO IFN}}
set cap_pins {}
for {set i 0} {$i < 4} {incr i} {
    set mx [expr {($i - 1.5) * $mim_pitch}]
    place $mim_def $mx $mim_y
    lassign [lindex $caps $i] top_net bottom_net
    set px1 [expr {$mx + [lindex $top_plate 0]}]
    set px2 [expr {$mx + [lindex $top_plate 2]}]
    set plate_y [expr {$mim_y + [lindex $plate 1]}]
    set tx [expr {$px1 + 2.0}]
    set bx [expr {$px2 - 2.0}]
    vwire m4 $tx [expr {$mim_y + [lindex $top_plate 1] + 0.5}] [expr {$plate_y - 1.6}] 1.0
    lappend cap_pins [list $top_net $tx [expr {$plate_y - 1.6}] m4]
    lappend cap_pins [list $bottom_net $bx [expr {$plate_y + 0.5}] m3]
}

# Route the channel
set track_y [dict create]
set index 0
foreach net $channel_nets {
    dict set track_y $net [expr {$channel_y + 0.5 + $index * 1.0}]
    incr index
}
set channel_x [dict create]
foreach pin $cap_pins {
    lassign $pin net px py layer
    set ty [dict get $track_y $net]
    if {$layer eq "m4"} {
        via3 $px $py
    }
    vwire m3 $px $py $ty $spine_width
    via3 $px $ty
    dict lappend channel_x $net $px
}

# Place the spines
step "routing"
# SP and TP sit inside the auxiliary row, IFP just inside the quad row,
# each mirrored for the other side. The fourth-metal DP spine stays clear
# of all of them.
set aux_x [lindex $aux_box 2]
set quad_x [lindex $quad_box 2]
set spines [dict create \
    DP -3.0 DN 3.0 \
    SP [expr {-$aux_x + 1.0}] SN [expr {$aux_x - 1.0}] \
    TP [expr {-$aux_x + 3.0}] TN [expr {$aux_x - 3.0}] \
    IFP [expr {-$quad_x + 1.0}] IFN [expr {$quad_x - 1.0}] \
    LG [expr {[lindex $load_boxes 0 0] + 1.0}] \
    VSS [expr {[lindex $sense_box 0] + 1.0}] \
    CM 0.0 CMO 1.0 X -1.0 TAIL -2.0 NB 2.0 IB_CM -3.0 VDD 3.0]

# Join the rings to the supply spines
# VSS takes only the top of the quad ring, so its spine stays off the quad's DP track.
set ring_edges [dict create \
    VSS [list [lindex $quad_box 3] [lindex $sense_box 1] [lindex $sense_box 3]] \
    VDD [list [lindex $load_boxes end 1] [lindex $load_boxes end 3] [lindex $amp_load_box 1] [lindex $amp_load_box 3]]]
dict for {net edges} $ring_edges {
    set sx [dict get $spines $net]
    foreach ry $edges {
        via1 $sx $ry
        lappend segments [list $net $ry [expr {$sx - 0.2}] [expr {$sx + 0.2}] 0.4]
    }
}

# Run every track to its spine, or out of its ring for a port
# Ports that no spine carries end just outside their own ring, which keeps
# the LO and RF gates short.
set edge_ports {RFP AUXP LOGP RFN AUXN LOGN VOCM}
set spine_y [dict create]
set m2_items {}
foreach item $segments {
    lassign $item net y x1 x2 width
    set width [expr {max($width, 0.4)}]
    if {[lsearch $edge_ports $net] >= 0} {
        set ex [expr {[string match *P $net] ? $x1 - 2.0 : $x2 + 2.0}]
        set x1 [expr {min($x1, $ex)}]
        set x2 [expr {max($x2, $ex)}]
        lappend labels [list $net m2 [expr {$ex < 0 ? $ex : $ex - 0.4}] [expr {$y - 0.2}] \
            [expr {$ex < 0 ? $ex + 0.4 : $ex}] [expr {$y + 0.2}]]
    } elseif {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set x1 [expr {min($x1, $sx - 0.3)}]
        set x2 [expr {max($x2, $sx + 0.3)}]
        via2 $sx $y
        dict lappend spine_y $net $y
    }
    hwire m2 $x1 $x2 $y $width
    lappend m2_items [list $net $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]]
}
foreach net [dict keys $spine_y] {
    set ys [dict get $spine_y $net]
    set sx [dict get $spines $net]
    if {[dict exists $track_y $net]} {
        lappend ys [dict get $track_y $net]
        via3 $sx [dict get $track_y $net]
        dict lappend channel_x $net $sx
    }
    vwire m3 $sx [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] $spine_width
}

# Join the raised tracks on fourth metal
set raised_y [dict create]
foreach item $raised {
    lassign $item net y x1 x2
    set sx [dict get $spines $net]
    if {$sx < $x1 || $sx > $x2} { error "$net spine misses its track at [fmt $y]" }
    via3 $sx $y
    dict lappend raised_y $net $y
}
foreach net [dict keys $raised_y] {
    set ys [dict get $raised_y $net]
    vwire m4 [dict get $spines $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.22}] $raised_width
}

# Run the channel tracks
foreach net $channel_nets {
    set xs [dict get $channel_x $net]
    hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [dict get $track_y $net] 0.5
}

# Check the routing for shorts
# Magic's DRC cannot see two nets that touch, so overlapping tracks and
# spines of different nets stop the build here.
proc check_shorts {items kind space} {
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] net1 a1 b1 c1 d1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $items $j] net2 a2 b2 c2 d2
            if {$net1 eq $net2} { continue }
            if {$a1 < $c2 + $space && $c1 > $a2 - $space && $b1 < $d2 + $space && $d1 > $b2 - $space} {
                error "$kind of $net1 and $net2 touch near [fmt $a1] [fmt $b1]"
            }
        }
    }
}
check_shorts $m2_items "m2 tracks" 0.14
set m3_items {}
foreach net [dict keys $spine_y] {
    set ys [dict get $spine_y $net]
    if {[dict exists $track_y $net]} { lappend ys [dict get $track_y $net] }
    set sx [dict get $spines $net]
    lappend m3_items [list $net [expr {$sx - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.25}] [tcl::mathfunc::max {*}$ys]]
}
foreach item $raised {
    lassign $item net y x1 x2
    lappend m3_items [list $net $x1 [expr {$y - $raised_width / 2.0}] $x2 [expr {$y + $raised_width / 2.0}]]
}
check_shorts $m3_items "m3 spines" 0.3

# Label the ports
foreach net {IFP IFN CMO LG IB_CM} {
    set sx [dict get $spines $net]
    set sy [tcl::mathfunc::min {*}[dict get $spine_y $net]]
    lappend labels [list $net m3 [expr {$sx - 0.2}] $sy [expr {$sx + 0.2}] [expr {$sy + 0.4}]]
}
lassign $degen_box rx1 ry1
lappend labels [list VSS m1 [expr {$rx1 - 0.1}] [expr {$ry1 + 1.0}] [expr {$rx1 + 0.1}] [expr {$ry1 + 1.4}]]
lassign [lindex $load_boxes 0] lx1 ly1
lappend labels [list VDD m1 [expr {$lx1 - 0.1}] [expr {$ly1 + 1.0}] [expr {$lx1 + 0.1}] [expr {$ly1 + 1.4}]]
set order {RFP RFN AUXP AUXN LOGP LOGN IFP IFN VOCM IB_CM CMO LG VDD VSS}
foreach item $labels {
    lassign $item net layer x1 y1 x2 y2
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $net c $layer
    port make [expr {[lsearch $order $net] + 1}]
}

# Write the layout
select top cell
step "[fmt [expr {[box width] * 0.005}]] um x [fmt [expr {[box height] * 0.005}]] um"
cellname filepath $top $out
save
gds write $out/$top.gds
step "wrote $out/$top.gds"
quit -noprompt
