# Calibration bench: whole circuit to done, then the bandpass at the landed code
#
# Runs as a signoff command bench: reads SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST, runs benches/cal/tran.sp and benches/cal/ac.sp there, and
# prints code, cycles, code_margin, fail, done, f0_hz, q, gain_db and
# tone_error_pct, the error of the tone amplitude at out after done against
# the AC response at the landed code. At ss_cold it also runs
# benches/cal/powerup.sp and prints powerup_code_offset, the power-up landing
# less the settled one.

source [file join [file dirname [info script]] run.tcl]
source [file join $root meas f0q.tcl]

set folder [require_signoff cal]
link_logic

# calibrate from reset release to done
cd $folder
set found [measures [simulate [stage cal/tran cal_tran {".param tone=5m"}]]]
require_measures $found {end_code5 end_code4 end_code3 end_code2 end_code1 end_code0 end_done end_fail end_vdd out_high out_low} cal_tran
set half [expr {[dict get $found end_vdd] / 2.0}]
set code [landed_code $found $half]
set params {}
foreach bit {5 4 3 2 1 0} {
    lappend params ".param code$bit=[expr {($code >> $bit) & 1}]"
}
set done [expr {[dict get $found end_done] > $half}]
set fail [expr {[dict get $found end_fail] > $half}]
puts "cal: landed on code $code, done $done, fail $fail"
puts "code = $code"
puts "done = $done"
puts "fail = $fail"
puts "code_margin = [f0q::code_margin $code]"

# count clock edges from reset release to done
if {$done && [string is double -strict [dict get $found t_done]]} {
    set cycles [f0q::clock_cycles [dict get $found t_release] [dict get $found t_done] [dict get $found t_first_edge] 1e-6]
    puts "cal: done after $cycles clock cycles"
    puts "cycles = $cycles"
} else {
    puts "cal: done never rose, so no cycle count"
}

# measure the bandpass at the landed code
simulate [stage cal/ac cal_ac $params]
set response [f0q::measure [f0q::read_ac [file join $folder response.txt]]]
puts [format "cal: f0 %.1f Hz, Q %.3f, gain %.3f dB at code %d" \
          [dict get $response f0_hz] [dict get $response q] [dict get $response gain_db] $code]
puts [format "f0_hz = %.6g" [dict get $response f0_hz]]
puts [format "q = %.6g" [dict get $response q]]
puts [format "gain_db = %.6g" [dict get $response gain_db]]

# compare the tone after done with the AC response at its frequency
set tone 5e-3
set tone_frequency 100e3
set expected [expr {$tone * [f0q::magnitude_at [f0q::read_ac [file join $folder response.txt]] $tone_frequency]}]
set amplitude [expr {([dict get $found out_high] - [dict get $found out_low]) / 2.0}]
set error [expr {100.0 * abs($amplitude - $expected) / $expected}]
puts [format "cal: tone at out %.3f mV after done, %.3f mV from the AC response" [expr {$amplitude * 1e3}] [expr {$expected * 1e3}]]
puts [format "tone_error_pct = %.4g" $error]

# power up at ss_cold, where the DAC's bias lines settle slowest, and release reset after the wait
if {$env(SIGNOFF_CORNER) eq "ss_cold"} {
    set wait 100e-6
    set powered [measures [simulate [stage cal/powerup cal_powerup [list ".param twait=$wait"]]]]
    set powered [require_measures $powered {end_code5 end_code4 end_code3 end_code2 end_code1 end_code0 end_done end_vdd} cal_powerup]
    set powerup_code [landed_code $powered $half]
    set powerup_done [expr {[dict get $powered end_done] > $half}]
    puts [format "cal: released %.0f us after a 2 us supply ramp, landed on code %d, done %d" [expr {$wait * 1e6}] $powerup_code $powerup_done]
    puts "powerup_code = $powerup_code"
    puts "powerup_done = $powerup_done"
    if {$powerup_done} {
        puts "powerup_code_offset = [expr {$powerup_code - $code}]"
    } else {
        puts "cal: done never rose after power-up, so no offset"
    }
}
