# poltune ramp sense layout

# set the capacitor sizes, as in spice/ramp_sense.spice
set cs_size 18.2
set ct_size 8.29

# start a clean cell library
# Keep it apart from build/core, because core.tcl deletes every .mag there and both draw cells
# named n_pass and p_pass.
set out_dir build/ramp_sense
file mkdir $out_dir
source layout/devices.tcl
cd $out_dir
file delete {*}[glob -nocomplain *.mag]

# set the wire widths and pitches
set stub_width 0.21
set track_pitch 1.0
set track_gap 1.0
set device_gap 0.8

puts "ramp_sense: drawing the device cells"
mos_cell n_pass sg13_lv_nmos 0.3 0.5  1
mos_cell p_pass sg13_lv_pmos 0.3 0.5  1
mos_cell n_inv  sg13_lv_nmos 0.3 0.13 1
mos_cell p_inv  sg13_lv_pmos 0.3 0.13 1
mos_cell n_slow sg13_lv_nmos 0.3 2    1
mos_cell p_slow sg13_lv_pmos 0.3 2    1
cap_cell c_s $cs_size
cap_cell c_t $ct_size

# list the devices
# The row is a mirror image about its centre, so that inp and inn see the same wiring:
# reset_p pairs with reset_n, device for device and in reverse order, and in reset_n the pass
# devices take inn on the outer strip, as reset_p puts inp there. The step drivers fill the
# middle with widths in mirror order too. Columns: d g s b.
set left [tgate reset_p inp ref rep_rst]
set right [list \
    {reset_n.mpi p_inv reset_n.onb rep_rst vdd vdd} \
    {reset_n.mni n_inv reset_n.onb rep_rst vss vss} \
    {reset_n.mp p_pass inn reset_n.onb ref vdd} \
    {reset_n.mn n_pass ref rep_rst inn vss}]
set drivers {
    {mna_run   n_slow run   rep_rst vss   vss}
    {mpa_run   p_slow run_b rep_rst vdd   vdd}
    {mnb_run   n_slow run   rep_pre vss   vss}
    {mpb_run   p_slow run   rep_pre run_b vdd}
    {mp_delay  p_slow delay run     vdd   vdd}
    {mn_delay  n_slow delay run     vss   vss}
    {mp_step   p_slow step  delay   vdd   vdd}
    {mn_step   n_slow step  delay   vss   vss}
}
set band [concat $left $drivers $right]
set ports {vdd vss z ref rep_rst rep_pre inp inn}

load ramp_sense

# lay out the row from x = 0
# Devices hang from the row's top edge, and every terminal rises on a Metal2 stub to its net's
# Metal3 track in the channel above.
set height [tcl::mathfunc::max {*}[lmap entry $band {lindex [device_size $entry] 1}]]
set row_width [band_width $band]
set pins {}
set x 0.0
foreach entry $band {
    lassign [device_size $entry] w h
    place_device $entry $x [expr {$height - $h}]
    set pins [concat $pins [device_pins $entry $x [expr {$height - $h}]]]
    set x [expr {$x + $w + $device_gap}]
}
puts "ramp_sense: placed [llength $band] devices in a row [format %.2f $row_width] um wide"

# check that the stubs clear each other on Metal2
set xs [lsort -real [lmap pin $pins {lindex $pin 4}]]
for {set i 1} {$i < [llength $xs]} {incr i} {
    set gap [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
    if {$gap < 0.43} {
        puts stderr "stubs [lindex $xs [expr {$i - 1}]] and [lindex $xs $i] are $gap apart"
        exit 1
    }
}

# plan the capacitor row, mirrored about the device row's centre
# Ct's twin, Cs, Cs's twin, Ct from left to right. Each input joins the bottom plate of its
# 18.2u MIM to the top plate of its Ct-sized MIM beside it, so inp and inn carry the same plates
# and the same landing. The outer plates (vss, step) and inner top plates (z, vss) drop
# at mirrored places too.
set cap_gap 6.0
set cs_plate [expr {$cs_size / 2.0 + 0.6}]
set ct_plate [expr {$ct_size / 2.0 + 0.6}]
set centre [expr {$row_width / 2.0}]
set cs_dx [expr {$cap_gap / 2.0 + $cs_plate}]
set ct_dx [expr {$cs_dx + $cs_plate + $cap_gap + $ct_plate}]
set drop_dx [dict create \
    outer [expr {$ct_dx + $ct_size / 4.0}] \
    input [expr {$cs_dx + $cs_size / 4.0}] \
    inner [expr {$cs_dx - $cs_size / 4.0}]]
set drops [list \
    [list vss  [expr {$centre - [dict get $drop_dx outer]}]] \
    [list inp  [expr {$centre - [dict get $drop_dx input]}]] \
    [list z    [expr {$centre - [dict get $drop_dx inner]}]] \
    [list vss  [expr {$centre + [dict get $drop_dx inner]}]] \
    [list inn  [expr {$centre + [dict get $drop_dx input]}]] \
    [list step [expr {$centre + [dict get $drop_dx outer]}]]]

# pack the channel
# Stubs are Metal2 and tracks Metal3, so a stub may cross any track. inp and inn take the
# lowest track, nearest their switches, and the other nets share tracks wherever their spans
# leave a gap, first come first served from the left.
set quiet_nets {inp inn}
set span [dict create]
foreach pin $pins {dict lappend span [lindex $pin 0] [lindex $pin 4]}
foreach drop $drops {dict lappend span {*}$drop}
set intervals {}
dict for {net xs} $span {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
    lappend intervals [list $net $x1 $x2]
}
set order [lsort -real -index 1 $intervals]
set order [concat [lsearch -all -inline -regexp -index 0 $order "^([join $quiet_nets |])\$"] \
    [lsearch -all -inline -not -regexp -index 0 $order "^([join $quiet_nets |])\$"]]
set used {}
set tracks [dict create]
foreach item $order {
    lassign $item net x1 x2
    set t 0
    while {$t < [llength $used]} {
        set free 1
        foreach busy [lindex $used $t] {
            lassign $busy s1 s2
            if {$x1 < $s2 + $track_gap && $s1 < $x2 + $track_gap} {set free 0}
        }
        if {$free} break
        incr t
    }
    if {$t == [llength $used]} {lappend used {}}
    lset used $t [concat [lindex $used $t] [list [list $x1 $x2]]]
    dict set tracks $net [list $t $x1 $x2]
}
set channel_y [expr {$height + 1.5}]
set channel_top [expr {$channel_y + ([llength $used] - 1) * $track_pitch}]
set exit_y [expr {$channel_top + 3.0}]
puts "ramp_sense: [llength $used] tracks; inp on [dict get $tracks inp], inn on [dict get $tracks inn]"

foreach pin $pins {
    lassign $pin net x y kind jog
    set ty [expr {$channel_y + [lindex [dict get $tracks $net] 0] * $track_pitch}]
    switch $kind {
        strip - gate {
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
    }
}

# draw the tracks and the Metal4 drops up to the capacitor landings
dict for {net track} $tracks {
    lassign $track t x1 x2
    hwire m3 [expr {$channel_y + $t * $track_pitch}] $x1 $x2
}
foreach drop $drops {
    lassign $drop net x
    set ty [expr {$channel_y + [lindex [dict get $tracks $net] 0] * $track_pitch}]
    vwire m4 $x [expr {$ty - 0.15}] [expr {$exit_y + 0.15}]
    kitvia via3 $x $ty
}

# label the ports on their tracks
foreach net $ports {
    lassign [dict get $tracks $net] t x1 x2
    set ty [expr {$channel_y + $t * $track_pitch}]
    box values $x1 [expr {$ty - 0.105}] [expr {$x1 + 0.3}] [expr {$ty + 0.105}]
    label $net c m3
}

set plate_y [expr {$exit_y + 4.0}]
set cs_y [expr {$plate_y + $cs_plate}]
set ct_y [expr {$plate_y + $ct_plate}]
place_cap c_t [expr {$centre - $ct_dx}] $ct_y ct_ramp
place_cap c_s [expr {$centre - $cs_dx}] $cs_y cs
place_cap c_s [expr {$centre + $cs_dx}] $cs_y cs_ref
place_cap c_t [expr {$centre + $ct_dx}] $ct_y ct

# join the plates to the landings
# A bottom plate leaves on a Metal5 tab, a top plate on TopMetal1. The landing steps TopVia1
# and Via4 down to the Metal4 drop.
proc landing {x y {top 1}} {
    if {$top} {
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        kitvia via5 $x $y 0.9
    }
    rect m5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    kitvia via4 $x $y
}

foreach side {-1 1} {
    set outer [expr {$centre + $side * [dict get $drop_dx outer]}]
    set input [expr {$centre + $side * [dict get $drop_dx input]}]
    set inner [expr {$centre + $side * [dict get $drop_dx inner]}]
    set ct_x [expr {$centre + $side * $ct_dx}]

    # outer plate of the small MIM: vss on the left, step on the right
    vwire m5 $outer $exit_y [expr {$plate_y + 1.0}] 2.0
    landing $outer $exit_y 0

    # input: bottom plate of the large MIM and top plate of the small one
    vwire m5 $input $exit_y [expr {$plate_y + 1.0}] 2.0
    set tap [expr {$ct_x - $side * $ct_size / 4.0}]
    vwire m6 $tap [expr {$exit_y - 1.0}] $ct_y 2.0
    hwire m6 $exit_y [expr {min($tap, $input) - 1.0}] [expr {max($tap, $input) + 1.0}] 2.0
    landing $input $exit_y

    # inner top plate of the large MIM: z on the left, vss on the right
    vwire m6 $inner [expr {$exit_y - 1.0}] $cs_y 2.0
    landing $inner $exit_y
}

# write the library and the GDS
select top cell
lassign [box values] x1 y1 x2 y2
save ramp_sense
gds write ramp_sense.gds
puts "ramp_sense: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um, written to $out_dir/ramp_sense.gds"
quit -noprompt
