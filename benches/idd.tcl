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

# read the comparator's decisions from the analog run
# wrdata gives a time and a value column for each vector; cmp_q is the fifth.
set stream [open [file join $folder calibration.txt] r]
set decisions {}
set previous -1
while {[gets $stream line] >= 0} {
    set columns [regexp -all -inline {\S+} $line]
    if {[llength $columns] < 10} continue
    set level [expr {[lindex $columns 9] > $half}]
    if {$previous < 0} {
        set first $level
    } elseif {$level != $previous} {
        lappend decisions [lindex $columns 8] $level
    }
    set previous $level
}
close $stream
if {$previous < 0} {
    puts stderr "Error: idd: the analog run wrote no comparator record"
    exit 1
}
puts "idd: [expr {[llength $decisions] / 2}] comparator edges recorded"

# map the analog run's time onto the logic run's
# The search runs at five times the clock rate, so the logic run reaches its state after done
# sooner; from a falling edge two periods after done the clock is the product's 1 MHz again.
# The first 40 ns after each clock edge keep their length and the rest of the half period
# shrinks, so no decision moves toward the edge that samples it.
set period 1e-6
set speed 5
set switch [expr {(ceil([dict get $analog t_done] / $period) + 2) * $period}]
proc remap {time} {
    global period speed switch
    if {$time >= $switch} {
        return [expr {$switch / $speed + $time - $switch}]
    }
    set half_period [expr {$period / 2.0}]
    set edge [expr {floor($time / $half_period) * $half_period}]
    set delay [expr {$time - $edge}]
    if {$delay < 40e-9} {
        return [expr {$edge / $speed + $delay}]
    }
    set rest [expr {($half_period / $speed - 40e-9) / ($half_period - 40e-9)}]
    return [expr {$edge / $speed + 40e-9 + ($delay - 40e-9) * $rest}]
}
set after 13e-6
set stop [remap [expr {[dict get $analog t_done] + $after}]]

# write the clock, reset and decisions for the logic run
# The analog run's clock rises at 0.5 us and every 1 us after it, with 2 ns edges.
set vdd_level [expr {2.0 * $half}]
set clock [list 0 0]
for {set cycle 0} {[remap [expr {$cycle * $period}]] < $stop} {incr cycle} {
    foreach {edge from to} [list [expr {($cycle + 0.5) * $period}] 0 $vdd_level [expr {($cycle + 1) * $period}] $vdd_level 0] {
        set start [remap $edge]
        lappend clock $start $from [expr {$start + 2e-9}] $to
    }
}
set release [remap 5.2e-6]
set points [list 0 [expr {$first * $vdd_level}]]
foreach {time level} $decisions {
    set start [remap $time]
    lappend points $start [expr {(1 - $level) * $vdd_level}] [expr {$start + 2e-9}] [expr {$level * $vdd_level}]
}
proc pwl_source {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ [format %.9e $time] [format %.4g $value]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}
set stream [open [file join $folder drive.spice] w]
puts $stream [pwl_source vclock clock_source $clock]
puts $stream [pwl_source vreset reset_source [list 0 0 $release 0 [expr {$release + 2e-9}] $vdd_level]]
puts $stream [pwl_source vdecide decide_source $points]
close $stream

# run the logic alone as kit cells on transistors with those inputs
set logic_names {t_done end_code5 end_code4 end_code3 end_code2 end_code1 end_code0 end_done end_fail vdd_current vdd_current_before}
set logic [require_measures [measures [simulate [stage idd/logic idd_logic [list ".param tstop=[format %.6g $stop]"]]]] $logic_names idd_logic]

# check that the logic alone reached the same state at the same clock
set code [landed_code $analog $half]
set logic_code [landed_code $logic $half]
set expected [remap [dict get $analog t_done]]
if {$logic_code != $code || [dict get $logic end_done] < $half
        || abs([dict get $logic t_done] - $expected) > 20e-9} {
    puts stderr [format "Error: idd: the logic alone landed on code %d with done at %.3f us, the analog run on code %d at %.3f us (%.3f us in the logic run's time)" \
                     $logic_code [expr {[dict get $logic t_done] * 1e6}] $code [expr {[dict get $analog t_done] * 1e6}] [expr {$expected * 1e6}]]
    exit 1
}
puts [format "idd: code %d, done at %.2f us in the analog run and at %.3f us in the logic run" $code [expr {[dict get $analog t_done] * 1e6}] [expr {[dict get $logic t_done] * 1e6}]]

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
