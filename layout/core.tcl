# poltune core layout

# start a clean cell library
# Delete old cells first, because load would read one from disk and the generator paint over it.
set out_dir build/core
file mkdir $out_dir
source layout/devices.tcl
cd $out_dir
file delete {*}[glob -nocomplain *.mag]

# set the wire widths and pitches
set stub_width 0.21
set track_pitch 1.0
set track_gap 1.0
set trunk_pitch 1.0
set device_gap 0.8

# draw one resistor cell with the kit's generator
proc res_cell {name w l} {
    global cell_info
    load $name
    box values 0 0 0 0
    # Use no bar contacts: the kit's fail CntB.h1.
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 doports 1]]
    set ring [property FIXED_BBOX]
    select top cell
    set bbox [box values]
    findlabel R1
    set y1 [lindex [box values] 1]
    findlabel R2
    set y2 [lindex [box values] 1]
    set cell_info($name) [dict create type res w $w bbox $bbox ring $ring y1 $y1 y2 $y2]
    save $name
}

puts "core: drawing the device cells"
mos_cell n_in     sg13_lv_nmos 2   1    1
# Contact the cascodes' gates at the top, because a gate stub rising through 15 um of device
# couples the ref line to the drain.
mos_cell n_casc   sg13_lv_nmos 15  1.5  2 top
mos_cell p_mirror sg13_lv_pmos 1   3    1
mos_cell p_s      sg13_lv_pmos 2   4    1
mos_cell n_pass   sg13_lv_nmos 0.3 0.5  1
mos_cell p_pass   sg13_lv_pmos 0.3 0.5  1
mos_cell n_inv    sg13_lv_nmos 0.3 0.13 1
mos_cell p_inv    sg13_lv_pmos 0.3 0.13 1
mos_cell p_swhi   sg13_lv_pmos 2   0.13 1
mos_cell n_swlo   sg13_lv_nmos 1   0.13 1
res_cell r_lead   1   9
res_cell r_pre    0.5 48
cap_cell c_unit   36.5
cap_cell c_hold   25.8

# draw the MIM dummies: strips as long as a unit, and corner squares
# A strip 10 um wide, just over the 9.5 um gap, gives an edge unit the same neighbour edge, etch
# loading and fringe field that an inner unit sees, on under a quarter of the MIM of full units.
set dummy_width 10.0
cap_cell c_dummy_h 36.5 $dummy_width 0
cap_cell c_dummy_v $dummy_width 36.5 0
cap_cell c_dummy_c $dummy_width $dummy_width 0

proc split_band {left right width} {
    global device_gap
    set spare [expr {$width - [band_width $left] - [band_width $right] - 2 * $device_gap}]
    return [concat $left [list [list gap gap $spare]] $right]
}

# list the devices
# Each entry holds the instance, its cell, then the nets of d g s b (MOS) or r1 r2 b (rppd).
proc vdta {tag z x ref} {
    set fd $tag.fd
    set fm1 $tag.fm1
    set fm2 $tag.fm2
    set sd3 $tag.sd3
    set sm3 $tag.sm3
    set sm4 $tag.sm4
    # Give the cascodes' drains the middle strip: one shared diffusion and no run beside the ring.
    return [list \
        cascode [list \
            [list $tag.mf1 n_casc $fm1 $ref $fd vss] \
            [list $tag.mf2 n_casc $fm2 $ref $z vss] \
            [list $tag.ms3 n_casc $sm3 $ref $sd3 vss] \
            [list $tag.ms4 n_casc $sm4 $ref $x vss]] \
        mirror [list \
            [list $tag.mpf1 p_mirror $fd $fd vdd vdd] \
            [list $tag.mpf2 p_mirror $z $fd vdd vdd] \
            [list $tag.mps3 p_s $sd3 $sd3 vdd vdd] \
            [list $tag.mpx p_s $x $sd3 vdd vdd]]]
}

# expand the filter's VDTAs v1 to v3 and the replica's vr, whose p and n are rp and rn
set vdta_1 [vdta v1 v1 v2 vcm]
set vdta_2 [vdta v2 v2 out vcm]
set vdta_3 [vdta v3 out v2 vcm]
set vdta_r [vdta vr z x_off t_cm]

# list the common-centroid input array
# The 2u/1u F and S input devices of all four VDTAs share this row, so that a process gradient
# moves the replica's gm as it moves the filter's and the replica's calibration transfers to the
# filter. Each pair is mirrored about the row's centre, the replica's pairs sit on it, and a
# dummy closes each end. Columns: d g s b.
set band_input {
    {dummy_l n_in vss     vss  vss  vss}
    {v1.mf1b n_in v1.fm1  in1  tf1  vss}
    {v1.ms3b n_in v1.sm3  v1   ts1  vss}
    {v2.mf1b n_in v2.fm1  in3  tf2  vss}
    {v2.ms3b n_in v2.sm3  v2   ts2  vss}
    {v3.mf1b n_in v3.fm1  in4  tf3  vss}
    {v3.ms3b n_in v3.sm3  vcm  ts3  vss}
    {vr.mf1b n_in vr.fm1  rp   tfr  vss}
    {vr.ms3b n_in vr.sm3  z    vdd  vss}
    {vr.ms4b n_in vr.sm4  t_cm vdd  vss}
    {vr.mf2b n_in vr.fm2  rn   tfr  vss}
    {v3.ms4b n_in v3.sm4  out  ts3  vss}
    {v3.mf2b n_in v3.fm2  out  tf3  vss}
    {v2.ms4b n_in v2.sm4  vcm  ts2  vss}
    {v2.mf2b n_in v2.fm2  in2  tf2  vss}
    {v1.ms4b n_in v1.sm4  vcm  ts1  vss}
    {v1.mf2b n_in v1.fm2  out  tf1  vss}
    {dummy_r n_in vss     vss  vss  vss}
}

# put the cascodes beside the array, the replica's next to its pairs
set band_a [concat \
    [dict get $vdta_1 cascode] [dict get $vdta_2 cascode] \
    $band_input \
    [dict get $vdta_r cascode] [dict get $vdta_3 cascode]]

# put each VDTA's mirrors above its own cascodes, in the same order
set band_b [split_band \
    [concat [dict get $vdta_1 mirror] [dict get $vdta_2 mirror]] \
    [concat [dict get $vdta_r mirror] [dict get $vdta_3 mirror]] [band_width $band_a]]

# collect the lead bars, replica switches and precharge switches
# Keep the dummy and z-n switches together at the end, so that n stays off the control tracks.
set band_d [concat \
    [list \
        [list r1 r_lead v1 v1c vss] \
        [list r2 r_lead v2 v2c vss]] \
    [tgate pcm t_cm rp rep_rst] \
    [tgate pstep t_step rp rep_run] \
    [list \
        [list mn_run n_inv rep_run rep_rst vss vss] \
        [list mp_run p_inv rep_run rep_rst vdd vdd] \
        [list mn_pre n_inv pre_b rep_pre vss vss] \
        [list mp_pre p_inv pre_b rep_pre vdd vdd] \
        [list sw_hi p_swhi pre_hi pre_b vdd vdd]] \
    [list \
        [list sw_lo n_swlo pre_lo rep_pre vss vss]] \
    [tgate dummy rn rn rep_run] \
    [tgate zn z rn rep_rst]]

# stand the precharge bars beside the MIM array, so that their 48 um sets no band's height
set bars {
    {r_hi r_pre pre_hi z vss}
    {r_lo r_pre pre_lo z vss}
}

set bands [list $band_a $band_b $band_d]
set ports {vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr}

load core

# lay out each band's row from x = 0, as yet at y = 0
# A band is a row of devices with a channel above it. Every terminal rises on a Metal2 stub to its
# net's Metal3 track in that channel. Devices hang from the row's top edge, so that short devices
# beside tall ones keep short stubs.
set band_pins {}
set band_heights {}
foreach band $bands {
    set height [tcl::mathfunc::max {*}[lmap entry $band {lindex [device_size $entry] 1}]]
    set x 0.0
    set pins {}
    foreach entry $band {
        lassign [device_size $entry] w h
        set pins [concat $pins [device_pins $entry $x [expr {$height - $h}]]]
        set x [expr {$x + $w + $device_gap}]
    }
    lappend band_pins $pins
    lappend band_heights $height
    # check that the stubs of one band clear each other on Metal2
    set xs [lsort -real [lmap pin $pins {lindex $pin 4}]]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set gap [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
        if {$gap < 0.43} {
            puts stderr "stubs [lindex $xs [expr {$i - 1}]] and [lindex $xs $i] are $gap apart"
            exit 1
        }
    }
}
set last_band [expr {[llength $bands] - 1}]

# plan the MIM array and hold cap, as yet at y = 0
# C1 on the corners, C2 on the edges, Crep in the centre, so that all three share one centroid.
# A ring of dummies closes the array, each strip across the same gap as the units. Top plates:
# C1 joins through a U of TopMetal1 inside the ring, C2 through two TopMetal1 lines in the gaps,
# and all three leave on TopMetal2.
set unit_pitch 46.0
set pad_half [expr {36.5 / 2.0 - 0.2}]
set plate_half [expr {36.5 / 2.0 + 0.6}]
set ring_offset [expr {$unit_pitch - 36.5 / 2.0 + $dummy_width / 2.0}]
set ring_half [expr {$ring_offset + $dummy_width / 2.0 + 0.6}]
set hold_pad_half [expr {25.8 / 2.0 - 0.2}]
set hold_plate_half [expr {25.8 / 2.0 + 0.6}]
set hx 16.0
set ax [expr {$hx + $hold_plate_half + 4.0 + $ring_half}]
# Drop n beside its own switches and bring it over from the hold cap on TopMetal1, clear of v1c.
set rn_xs [lmap pin [lsearch -all -inline -index 0 [lindex $band_pins end] rn] {lindex $pin 4}]
set rn_drop [lindex $rn_xs [expr {[llength $rn_xs] / 2}]]
set rn_drop [expr {min($rn_drop, $ax + 10.0 - 4.0)}]
set drop [dict create \
    rn $rn_drop \
    vss [expr {$hx + 8.0}] \
    v1c [expr {$ax + 10.0}] \
    v2c [expr {$ax + $unit_pitch - 8.0}] \
    z [expr {$ax + 1.5 * $unit_pitch}]]

# plan the precharge bars right of the array, z at their lower ends
set bar_x [expr {$ax + 2 * $unit_pitch + $ring_half + 3.0}]
set bar_origin {}
foreach entry $bars {
    lassign [dict get $cell_info(r_pre) bbox] bx1 by1 bx2 by2
    set x [expr {$bar_x - $bx1}]
    lappend bar_origin $x
    dict set drop [lindex $entry 2] $x
    set bar_x [expr {$bar_x + $bx2 - $bx1 + $device_gap}]
}

# name the replica's inputs as quiet nets
# They take the lowest track with vss above it and keep their trunks 3 um from any other,
# because n holds the auto-zero on 1 pF and a neighbour's edge would kick the ramp.
set quiet_nets {rp rn}
set quiet_space 3.0

# plan the trunks
# A net with pins in more than one band gets a Metal4 trunk at the mean of its pins, kept clear
# of the other trunks and of the array's drops.
set net_pins [dict create]
set b 0
foreach pins $band_pins {
    foreach pin $pins {
        dict lappend net_pins [lindex $pin 0] [list $b [lindex $pin 4]]
    }
    incr b
}
dict for {net x} $drop {dict lappend net_pins $net [list $last_band $x]}
set wanted {}
dict for {net pins} $net_pins {
    set in_bands [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    if {[llength $in_bands] > 1} {
        set xs [lmap pin $pins {lindex $pin 1}]
        lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
}
set trunk_x [dict create]
set taken [lmap x [dict values $drop] {list $x $trunk_pitch}]
set wanted [lsort -real -index 1 $wanted]
set wanted [concat [lsearch -all -inline -regexp -index 0 $wanted "^([join $quiet_nets |])\$"] \
    [lsearch -all -inline -not -regexp -index 0 $wanted "^([join $quiet_nets |])\$"]]
foreach item $wanted {
    lassign $item net x
    set own [expr {[lsearch -exact $quiet_nets $net] >= 0 ? $quiet_space : $trunk_pitch}]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach entry $taken {
            lassign $entry t space
            set space [expr {max($space, $own)}]
            if {abs($t - $x) < $space} {
                set x [expr {$t + $space}]
                set clear 0
            }
        }
    }
    dict set trunk_x $net $x
    lappend taken [list $x $own]
}

# pack the channels
# Stubs are Metal2 and tracks Metal3, so a stub may cross any track: nets share a track
# wherever their spans leave a gap, first come first served from the left.
set band_tracks {}
set band_track_count {}
set b 0
foreach pins $band_pins {
    set span [dict create]
    foreach pin $pins {dict lappend span [lindex $pin 0] [lindex $pin 4]}
    if {$b == $last_band} {
        dict for {net x} $drop {dict lappend span $net $x}
    }
    dict for {net xs} $span {
        if {[dict exists $trunk_x $net]} {dict lappend span $net [dict get $trunk_x $net]}
    }
    set intervals {}
    dict for {net xs} $span {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
        lappend intervals [list $net $x1 $x2]
    }
    set order [lsort -real -index 1 $intervals]
    set first [lsearch -all -inline -regexp -index 0 $order "^([join $quiet_nets |])\$"]
    if {[llength $first] > 0} {
        set order [concat [lrange $first 0 0] [lsearch -all -inline -index 0 $order vss] [lrange $first 1 end] \
            [lsearch -all -inline -not -regexp -index 0 $order "^([join [concat $quiet_nets vss] |])\$"]]
    }
    set used {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net x1 x2
        set t 0
        while {$t < [llength $used]} {
            set free 1
            foreach span [lindex $used $t] {
                lassign $span s1 s2
                if {$x1 < $s2 + $track_gap && $s1 < $x2 + $track_gap} {set free 0}
            }
            if {$free} break
            incr t
        }
        if {$t == [llength $used]} {lappend used {}}
        lset used $t [concat [lindex $used $t] [list [list $x1 $x2]]]
        dict set tracks $net [list $t $x1 $x2]
    }
    lappend band_tracks $tracks
    lappend band_track_count [llength $used]
    incr b
}

# stack the bands
set band_y {}
set channel_y {}
set y 0.0
foreach height $band_heights count $band_track_count {
    lappend band_y $y
    set c [expr {$y + $height + 1.5}]
    lappend channel_y $c
    set y [expr {$c + ($count - 1) * $track_pitch + 1.5}]
}
set channel_top [expr {$y - 1.5}]

# place the devices
puts "core: placing [llength [lsearch -all -inline -not -index 1 [concat {*}$bands] gap]] devices in [llength $bands] bands"
set b 0
foreach band $bands {
    set x 0.0
    set y [lindex $band_y $b]
    set height [lindex $band_heights $b]
    foreach entry $band {
        lassign [device_size $entry] w h
        place_device $entry $x [expr {$y + $height - $h}]
        set x [expr {$x + $w + $device_gap}]
    }
    incr b
}

set exit_y [expr {$channel_top + 3.0}]

# place the precharge bars with their lower ends 2 um above the landings
set drop_top [dict create]
set bar_y [expr {$exit_y + 2.0 - [dict get $cell_info(r_pre) y2]}]
foreach entry $bars x $bar_origin {
    lassign [dict get $cell_info(r_pre) bbox] bx1 by1 bx2 by2
    place_device $entry [expr {$x + $bx1}] [expr {$bar_y + $by1}]
    set y_top [expr {$bar_y + [dict get $cell_info(r_pre) y1]}]
    set y_bottom [expr {$bar_y + [dict get $cell_info(r_pre) y2]}]
    foreach y [list $y_top $y_bottom] {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        kitvia via2 $x $y
    }
    rect m3 [expr {$x - 0.25}] [expr {$y_top - 0.2}] [expr {$x + 0.25}] [expr {$y_top + 0.2}]
    kitvia via3 $x $y_top
    dict set drop_top [lindex $entry 2] $y_top
    vwire m3 $x $exit_y $y_bottom
}
set trunk_ys [dict create]
set b 0
foreach pins $band_pins tracks $band_tracks {
    set dy [lindex $band_y $b]
    set cy [lindex $channel_y $b]
    foreach pin $pins {
        lassign $pin net x y kind jog
        set y [expr {$y + $dy}]
        set ty [expr {$cy + [lindex [dict get $tracks $net] 0] * $track_pitch}]
        switch $kind {
            strip - gate - rtop {
                m2stub $x $y $ty
            }
            jog {
                # Take short gates over on Metal3, because a Metal2 stub beside the source would break M2.b.
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.1}]
                kitvia via2 $x $y
                hwire m3 $y [expr {$x - 0.15}] [expr {$jog + 0.15}]
                kitvia via2 $jog $y
                m2stub $jog $y $ty
            }
            ring {
                kitvia via1 $x $y
                m2stub $x $y $ty
            }
            rbottom {
                hwire m2 $y [expr {$x - 0.15}] [expr {$jog + 0.1}] 0.3
                m2stub $jog $y $ty
            }
        }
    }
    if {$b == $last_band} {
        dict for {net x} $drop {
            set ty [expr {$cy + [lindex [dict get $tracks $net] 0] * $track_pitch}]
            set top [expr {[dict exists $drop_top $net] ? [dict get $drop_top $net] : $exit_y}]
            if {$net eq "rn"} {set top [expr {$exit_y - 1.0}]}
            vwire m4 $x [expr {$ty - 0.15}] [expr {$top + 0.15}]
            kitvia via3 $x $ty
        }
    }
    dict for {net track} $tracks {
        lassign $track t x1 x2
        set ty [expr {$cy + $t * $track_pitch}]
        hwire m3 $ty $x1 $x2
        if {[dict exists $trunk_x $net]} {
            kitvia via3 [dict get $trunk_x $net] $ty
            dict lappend trunk_ys $net $ty
        }
    }
    incr b
}

# draw the trunks
dict for {net tx} $trunk_x {
    set ys [dict get $trunk_ys $net]
    vwire m4 $tx [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# label the ports on their lowest tracks
foreach net $ports {
    set b 0
    foreach tracks $band_tracks {
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] t x1 x2
            set ty [expr {[lindex $channel_y $b] + $t * $track_pitch}]
            box values $x1 [expr {$ty - 0.105}] [expr {$x1 + 0.3}] [expr {$ty + 0.105}]
            label $net c m3
            break
        }
        incr b
    }
}

# place the MIM array above the last channel
set ay [expr {$exit_y + $ring_half + 5.0}]
set hy [expr {$exit_y + 20.0}]

foreach {r c name} {0 0 c1a 0 2 c1b 2 0 c1c 2 2 c1d 0 1 c2a 1 0 c2b 1 2 c2c 2 1 c2d 1 1 crep} {
    place_cap c_unit [expr {$ax + $c * $unit_pitch}] [expr {$ay + $r * $unit_pitch}] $name
}
place_cap c_hold $hx $hy chold

# place the dummies on the ring, at the array's pitch along each side
set ring [list [expr {-$ring_offset}] 0.0 $unit_pitch [expr {2 * $unit_pitch}] [expr {2 * $unit_pitch + $ring_offset}]]
set ring_first [lindex $ring 0]
set ring_last [lindex $ring end]
set k 0
foreach dx $ring {
    foreach dy $ring {
        set edge_x [expr {$dx == $ring_first || $dx == $ring_last}]
        set edge_y [expr {$dy == $ring_first || $dy == $ring_last}]
        if {!$edge_x && !$edge_y} continue
        set cell [expr {$edge_x && $edge_y ? "c_dummy_c" : ($edge_x ? "c_dummy_v" : "c_dummy_h")}]
        place_cap $cell [expr {$ax + $dx}] [expr {$ay + $dy}] cdummy$k
        incr k
    }
}

# strap the bottom plates, the dummies' too
# Use narrow straps rather than one sheet, so that the top-plate wiring in the gaps sees no vss below.
foreach d $ring {
    hwire m5 [expr {$ay + $d}] [expr {$ax + $ring_first - 1.0}] [expr {$ax + $ring_last + 1.0}] 2.0
    vwire m5 [expr {$ax + $d}] [expr {$ay + $ring_first - 1.0}] [expr {$ay + $ring_last + 1.0}] 2.0
}
hwire m5 $hy $hx [expr {$ax + $ring_first}] 2.0

# tie the dummies' top plates to vss through a TopMetal1 ring and a TopVia1 in every gap
set x1 [expr {$ax + $ring_first}]
set x2 [expr {$ax + $ring_last}]
set y1 [expr {$ay + $ring_first}]
set y2 [expr {$ay + $ring_last}]
hwire m6 $y1 [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] 2.0
hwire m6 $y2 [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] 2.0
vwire m6 $x1 [expr {$y1 - 1.0}] [expr {$y2 + 1.0}] 2.0
vwire m6 $x2 [expr {$y1 - 1.0}] [expr {$y2 + 1.0}] 2.0
for {set k -1} {$k < 3} {incr k} {
    set d [expr {($k + 0.5) * $unit_pitch}]
    kitvia via5 [expr {$ax + $d}] $y1 0.9
    kitvia via5 [expr {$ax + $d}] $y2 0.9
    kitvia via5 $x1 [expr {$ay + $d}] 0.9
    kitvia via5 $x2 [expr {$ay + $d}] 0.9
}

# join C1 with a U of TopMetal1
set left [expr {$ax - $pad_half - 4.0}]
set right [expr {$ax + 2 * $unit_pitch + $pad_half + 4.0}]
set bottom [expr {$ay - $pad_half - 4.0}]
set top_c1 [expr {$ay + 2 * $unit_pitch}]
vwire m6 $left [expr {$bottom - 1.0}] [expr {$top_c1 + 1.0}] 2.0
vwire m6 $right [expr {$bottom - 1.0}] [expr {$top_c1 + 1.0}] 2.0
hwire m6 $bottom [expr {$left - 1.0}] [expr {$right + 1.0}] 2.0
foreach r {0 2} {
    set cy [expr {$ay + $r * $unit_pitch}]
    hwire m6 $cy $left [expr {$ax - $pad_half + 1.0}] 2.0
    hwire m6 $cy [expr {$ax + 2 * $unit_pitch + $pad_half - 1.0}] $right 2.0
}

# join C2 with two TopMetal1 lines in the gaps
set low [expr {$ay + $unit_pitch / 2.0}]
set high [expr {$ay + 1.5 * $unit_pitch}]
hwire m6 $low [expr {$ax - 1.0}] [expr {$ax + 2 * $unit_pitch + 1.0}] 2.0
hwire m6 $high [expr {$ax - 1.0}] [expr {$ax + 2 * $unit_pitch + 1.0}] 2.0
foreach {c from to} [list 0 $low [expr {$ay + $unit_pitch}] \
                          2 $low [expr {$ay + $unit_pitch}] \
                          1 $low $ay \
                          0 $high [expr {$ay + $unit_pitch}] \
                          2 $high [expr {$ay + $unit_pitch}] \
                          1 $high [expr {$ay + 2 * $unit_pitch}]] {
    vwire m6 [expr {$ax + $c * $unit_pitch}] $from $to 2.0
}

# bring the plates out to landing pads below the array
# Each landing steps down TopVia1 and Via4 to Metal4, which drops into the last channel.
proc landing {x y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    kitvia via5 $x $y 0.9
    rect m5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    kitvia via4 $x $y
}
proc top_via {x y} {
    rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    kitvia via6 $x $y 2.0
}

# Take v1c over the bottom dummies on TopMetal2, because TopMetal1 would short it to their plates.
set x [dict get $drop v1c]
top_via $x $bottom
vwire m7 $x $exit_y $bottom 3.0
top_via $x $exit_y
landing $x $exit_y

set x [dict get $drop v2c]
top_via $x $ay
vwire m7 $x $exit_y $ay 3.0
top_via $x $exit_y
landing $x $exit_y

# Take Crep sideways into the column gap, because a run over a C2 unit would couple z to v2c.
set x [dict get $drop z]
set cy [expr {$ay + $unit_pitch}]
top_via [expr {$ax + $unit_pitch}] $cy
hwire m7 $cy [expr {$ax + $unit_pitch - 1.5}] [expr {$x + 1.5}] 3.0
vwire m7 $x $exit_y $cy 3.0
top_via $x $exit_y
landing $x $exit_y
kitvia via3 $x $exit_y
hwire m3 $exit_y [expr {$x - 0.15}] [expr {[lindex $bar_origin end] + 0.105}]

# Run n 1 um below the other landings, because TopMetal1 beside the C1 ring couples it to v1c.
set x [dict get $drop rn]
set y [expr {$exit_y - 1.0}]
vwire m6 $hx $y [expr {$hy - $hold_pad_half + 1.0}] 2.0
hwire m6 $y [expr {$hx - 1.0}] [expr {$x + 1.0}] 2.0
landing $x $y

set x [dict get $drop vss]
vwire m5 $x [expr {$exit_y - 0.75}] [expr {$hy - $hold_plate_half + 1.0}] 2.0
kitvia via4 $x $exit_y

# write the library and the GDS
select top cell
lassign [box values] x1 y1 x2 y2
save core
gds write core.gds
puts "core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um, written to $out_dir/core.gds"
quit -noprompt
