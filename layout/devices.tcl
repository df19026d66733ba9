# Layout drawing procedures

# Both layout scripts source this file from the project's root before they leave it.

# paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# draw one of the kit's vias centred on a point
# The kit's via procs read the box in internal units, so switch units around them.
proc kitvia {kind x y {size 0.21}} {
    set h [expr {$size / 2.0}]
    box values [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    units internal
    if {$kind eq "via1"} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::${kind}_draw
    }
    units microns
}

# paint a vertical wire
proc vwire {layer x y1 y2 {width 0.21}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

# paint a horizontal wire
proc hwire {layer y x1 x2 {width 0.21}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}

# draw one cell per device size with the kit's generators
# Gates are contacted at one end only, mostly the bottom, so that the source and drain stubs rise
# freely. The generator then puts the guard ring too close to the gate's far end (pSD.j), so
# set_y_to_guard moves it out.
array set cell_info {}

proc mos_cell {name kind w l nf {gate_side bottom}} {
    global cell_info
    load $name
    box values 0 0 0 0
    set top [expr {$gate_side eq "top"}]
    set params [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}] viagate 1 set_y_to_guard 0.4 doports 1]]
    # Below 0.58 um the generator's source, drain and gate vias crowd each other (V1.b), so
    # move the gate contact away and pad the first metal (M1.d).
    set narrow [expr {$w < 0.58}]
    if {$narrow} {dict set params gate_to_polycont 0.45}
    # On wide devices keep Metal2 to the top 1.5 um of each source and drain, where the stubs
    # start, because full-length Metal2 strips couple drain to source and gate.
    set wide [expr {$w > 5}]
    if {$wide} {
        set cover [expr {int(ceil(150.0 / $w))}]
        dict set params viasrc -$cover
        dict set params viadrn -$cover
    }
    sg13g2::${kind}_draw $params
    set ring [property FIXED_BBOX]
    select top cell
    set bbox [box values]
    set first_drain [expr {$nf == 1 ? "D" : "D0"}]
    set first_source [expr {$nf == 1 ? "S" : "S1"}]
    set first_gate [expr {$nf == 1 ? "G" : "G0"}]
    findlabel $first_drain
    set xd [lindex [box values] 0]
    set ysd [lindex [box values] 1]
    if {$wide} {set ysd [expr {$ysd + $w / 2.0 - 0.75}]}
    findlabel $first_source
    set pitch [expr {[lindex [box values] 0] - $xd}]
    findlabel $first_gate
    set yg [lindex [box values] 1]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$xd + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$xd + ($k + 0.5) * $pitch}]
    }
    if {$narrow} {
        foreach x $strips {rect m1 [expr {$x-0.15}] [expr {$ysd-0.16}] [expr {$x+0.15}] [expr {$ysd+0.16}]}
        foreach x $gates {rect m1 [expr {$x-0.15}] [expr {$yg-0.16}] [expr {$x+0.15}] [expr {$yg+0.16}]}
    }
    set cell_info($name) [dict create type mos l $l bbox $bbox ring $ring \
        strips $strips ysd $ysd gates $gates yg $yg]
    save $name
}

proc cap_cell {name w {l ""} {doports 1}} {
    global cell_info
    if {$l eq ""} {set l $w}
    load $name
    box values 0 0 0 0
    # Call cap_cmim_draw directly, because the gencell wrapper clips w and l to 30 um.
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports $doports]]
    select top cell
    set cell_info($name) [dict create type cap w $w l $l bbox [box values]]
    save $name
}

# measure devices and rows
# A gap entry {gap gap W} only holds W um of a row free.
proc device_size {entry} {
    global cell_info
    if {[lindex $entry 1] eq "gap"} {return [list [lindex $entry 2] 0.0]}
    lassign [dict get $cell_info([lindex $entry 1]) bbox] bx1 by1 bx2 by2
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

proc band_width {band} {
    global device_gap
    set width [expr {-$device_gap}]
    foreach entry $band {set width [expr {$width + [lindex [device_size $entry] 0] + $device_gap}]}
    return $width
}

proc tgate {tag a b on} {
    return [list \
        [list $tag.mn n_pass $a $on $b vss] \
        [list $tag.mp p_pass $b $tag.onb $a vdd] \
        [list $tag.mni n_inv $tag.onb $on vss vss] \
        [list $tag.mpi p_inv $tag.onb $on vdd vdd]]
}

proc place_device {entry x y} {
    global cell_info
    lassign $entry inst cell
    if {$cell eq "gap"} return
    lassign [dict get $cell_info($cell) bbox] bx1 by1 bx2 by2
    box values 0 0 0 0
    set use [getcell $cell]
    select cell $use
    identify [string map {. _} $inst]
    select cell [string map {. _} $inst]
    move to $x $y
}

# draw the stubs and tracks
proc m2stub {x y_from y_to} {
    global stub_width
    vwire m2 $x [expr {min($y_from, $y_to) - 0.105}] [expr {max($y_from, $y_to) + 0.105}] $stub_width
    kitvia via2 $x $y_to
}

proc place_cap {cell cx cy name} {
    box values 0 0 0 0
    set use [getcell $cell]
    select cell $use
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
}

# list the pins of one device whose bounding box starts at x y
# A pin is: net x y kind rise, where kind says how its stub starts and rise is the x it rises at.
proc device_pins {entry x y} {
    global cell_info
    lassign $entry inst cell
    if {$cell eq "gap"} {return {}}
    set nets [lrange $entry 2 end]
    set info $cell_info($cell)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set pins {}
    switch [dict get $info type] {
        mos {
            lassign $nets d g s b
            set k 0
            foreach xs [dict get $info strips] {
                set sx [expr {$ox + $xs}]
                lappend pins [list [expr {$k % 2 ? $s : $d}] $sx [expr {$oy + [dict get $info ysd]}] strip $sx]
                incr k
            }
            # Jog the gates of short devices past the source (see the stubs below).
            set short [expr {[dict get $info l] < 0.44}]
            set jog [expr {$ox + [lindex [dict get $info strips] end] + 0.6}]
            foreach xg [dict get $info gates] {
                set gx [expr {$ox + $xg}]
                set gy [expr {$oy + [dict get $info yg]}]
                if {$short} {
                    lappend pins [list $g $gx $gy jog $jog]
                } else {
                    lappend pins [list $g $gx $gy gate $gx]
                }
            }
            lappend pins [list $b [expr {$ox + $rx1}] [expr {$oy + $ry2}] ring [expr {$ox + $rx1}]]
        }
        res {
            lassign $nets r1 r2 b
            set y1 [dict get $info y1]
            set y2 [dict get $info y2]
            set jog [expr {$ox + [dict get $info w] / 2.0 + 0.6}]
            foreach net [list $r1 $r2] ry [list $y1 $y2] other [list $y2 $y1] {
                if {$ry > $other} {
                    lappend pins [list $net $ox [expr {$oy + $ry}] rtop $ox]
                } else {
                    lappend pins [list $net $ox [expr {$oy + $ry}] rbottom $jog]
                }
            }
            lappend pins [list $b [expr {$ox + $rx1}] [expr {$oy + $ry2}] ring [expr {$ox + $rx1}]]
        }
    }
    return $pins
}
