# Supply current while filtering

source [file join [file dirname [info script]] run.tcl]

set folder [require_signoff idd]
link_logic
cd $folder

# check that every kit cell of the logic is in the netlist
set stream [open [file join $root build logic poltune_cal.spice] r]
set gates [read $stream]
close $stream
set stream [open $env(SIGNOFF_NETLIST) r]
set cells [read $stream]
close $stream
foreach {-> cell} [regexp -all -inline -line {^x\S+ .* (sg13g2_\w+)$} $gates] {
    if {![regexp -line "^\\.subckt $cell " $cells]} {
        puts stderr "Error: idd: kit cell $cell of the logic is missing from the bench's cell list"
        exit 2
    }
}

# run the analog circuit with the logic co-simulated, no tone
set names {t_done end_code5 end_code4 end_code3 end_code2 end_code1 end_code0 end_done end_fail end_vdd vdd_current vdd_current_before}
set analog [require_measures [measures [simulate [stage cal/tran idd_analog {".param tone=0"}]]] $names idd_analog]
set half [expr {[dict get $analog end_vdd] / 2.0}]
if {[dict get $analog end_done] < $half} {
    puts stderr "Error: idd: done never rose in the analog run"
    exit 1
}

# record the comparator's decisions as a source for the logic alone
# wrdata gives a time and a value column for each vector; cmp_q is the fifth.
set stream [open [file join $folder calibration.txt] r]
set points {}
set previous -1
while {[gets $stream line] >= 0} {
    set columns [regexp -all -inline {\S+} $line]
    if {[llength $columns] < 10} continue
    set time [lindex $columns 8]
    set level [expr {[lindex $columns 9] > $half}]
    if {$previous < 0} {
        lappend points 0 [expr {$level * 2.0 * $half}]
    } elseif {$level != $previous} {
        lappend points $time [expr {$previous * 2.0 * $half}] [expr {$time + 2e-9}] [expr {$level * 2.0 * $half}]
    }
    set previous $level
}
close $stream
if {$previous < 0} {
    puts stderr "Error: idd: the analog run wrote no comparator record"
    exit 1
}
puts "idd: [expr {([llength $points] - 2) / 4}] comparator edges recorded"
set stream [open [file join $folder decisions.spice] w]
puts $stream "vdecide decide_source 0 pwl($points)"
close $stream

# run the logic alone as kit cells on transistors with those decisions
set logic_names {t_done end_code5 end_code4 end_code3 end_code2 end_code1 end_code0 end_done end_fail vdd_current vdd_current_before}
# The logic is in a periodic state from a few clocks after done, so its run stops 45 us after
# done and averages 20 us windows from 5 us after done; both hold whole clock periods.
set stop [format %.4gu [expr {([dict get $analog t_done] + 45e-6) * 1e6}]]
set logic [require_measures [measures [simulate [stage idd/logic idd_logic [list ".param tstop=$stop"]]]] $logic_names idd_logic]

# check that the logic alone reached the same state at the same time
set code [landed_code $analog $half]
set logic_code [landed_code $logic $half]
if {$logic_code != $code || [dict get $logic end_done] < $half
        || abs([dict get $logic t_done] - [dict get $analog t_done]) > 0.1e-6} {
    puts stderr [format "Error: idd: the logic alone landed on code %d with done at %.3f us, the analog run on code %d at %.3f us" \
                     $logic_code [expr {[dict get $logic t_done] * 1e6}] $code [expr {[dict get $analog t_done] * 1e6}]]
    exit 1
}
puts [format "idd: code %d, done at %.2f us in both runs" $code [expr {[dict get $analog t_done] * 1e6}]]

# add the two supply currents; only gate inputs join the two runs
# i(vdd) flows into the source's positive node, so the supply current is its negative.
foreach {name measure} {idd_ua vdd_current idd_before_ua vdd_current_before} {
    set analog_ua [expr {-1e6 * [dict get $analog $measure]}]
    set logic_ua [expr {-1e6 * [dict get $logic $measure]}]
    puts [format "idd: %s analog %.4f uA, logic %.4f uA" $name $analog_ua $logic_ua]
    puts [format "%s = %.6g" $name [expr {$analog_ua + $logic_ua}]]
}
puts [format "idd_logic_ua = %.6g" [expr {-1e6 * [dict get $logic vdd_current]}]]
puts [format "t_done_us = %.6g" [expr {[dict get $analog t_done] * 1e6}]]
