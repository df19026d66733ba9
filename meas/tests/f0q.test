# Tests of the f0, Q and gain measurement

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. f0q.tcl]
set cases [file normalize [file join [file dirname [info script]] .. .. tests cases]]

# Write a second-order bandpass as ngspice wrdata text
proc biquad {path f0 q gain {start 1e4} {stop 1e6} {perdecade 200}} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2 * $pi * $f0}]
    set stream [open $path w]
    puts $stream " frequency       h               h"
    set count [expr {int(round(log10($stop / $start) * $perdecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$start * 10.0 ** ($i / double($perdecade))}]
        set w [expr {2 * $pi * $f}]
        # H = gain (w0/q) jw / (w0^2 - w^2 + j w w0/q)
        set nr 0.0
        set ni [expr {$gain * $w0 / $q * $w}]
        set dr [expr {$w0 * $w0 - $w * $w}]
        set di [expr {$w * $w0 / $q}]
        set d2 [expr {$dr * $dr + $di * $di}]
        puts $stream [format " %.8e %.8e %.8e" $f [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]]
    }
    close $stream
}

# Write a second-order lowpass or highpass as ngspice wrdata text
proc second_order {path kind f0 q gain {start 100} {stop 1e6} {perdecade 200}} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2 * $pi * $f0}]
    set stream [open $path w]
    puts $stream " frequency       h               h"
    set count [expr {int(round(log10($stop / $start) * $perdecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$start * 10.0 ** ($i / double($perdecade))}]
        set w [expr {2 * $pi * $f}]
        # H = gain w0^2 / (w0^2 - w^2 + j w w0/q), or gain (-w^2) over the same
        set nr [expr {$kind eq "lowpass" ? $gain * $w0 * $w0 : -$gain * $w * $w}]
        set dr [expr {$w0 * $w0 - $w * $w}]
        set di [expr {$w * $w0 / $q}]
        set d2 [expr {$dr * $dr + $di * $di}]
        puts $stream [format " %.8e %.8e %.8e" $f [expr {$nr * $dr / $d2}] [expr {-$nr * $di / $d2}]]
    }
    close $stream
}

# Add two responses point by point
proc sum {first second} {
    set total {}
    foreach one $first two $second {
        lappend total [list [lindex $one 0] [expr {[lindex $one 1] + [lindex $two 1]}] [expr {[lindex $one 2] + [lindex $two 2]}]]
    }
    return $total
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [makeDirectory f0q_scratch]

test f0q-1.1 {known bandpass: f0, Q and unity gain} -body {
    biquad $scratch/a.txt 100e3 5 1.0
    set r [f0q::measure [f0q::read_ac $scratch/a.txt]]
    list [near [dict get $r f0_hz] 100e3 200] [near [dict get $r q] 5 0.02] [near [dict get $r gain_db] 0 0.02]
} -result {1 1 1}

test f0q-1.2 {half the frequency, half the Q, half the gain} -body {
    biquad $scratch/b.txt 50e3 2.5 0.5
    set r [f0q::measure [f0q::read_ac $scratch/b.txt]]
    list [near [dict get $r f0_hz] 50e3 100] [near [dict get $r q] 2.5 0.01] [near [dict get $r gain_db] -6.0206 0.02]
} -result {1 1 1}

test f0q-1.3 {gain above unity reads positive in dB} -body {
    biquad $scratch/c.txt 120e3 8 2.0
    set r [f0q::measure [f0q::read_ac $scratch/c.txt]]
    list [near [dict get $r gain_db] 6.0206 0.03] [near [dict get $r q] 8 0.04]
} -result {1 1}

test f0q-1.4 {band edges lie on the right sides at the analytic values} -body {
    biquad $scratch/d.txt 100e3 5 1.0
    set r [f0q::measure [f0q::read_ac $scratch/d.txt]]
    set root [expr {sqrt(1 + 1 / 100.0)}]
    set low [expr {100e3 * ($root - 0.1)}]
    set high [expr {100e3 * ($root + 0.1)}]
    list [near [dict get $r low_hz] $low 100] [near [dict get $r high_hz] $high 100] \
        [expr {[dict get $r low_hz] < [dict get $r f0_hz] && [dict get $r f0_hz] < [dict get $r high_hz]}]
} -result {1 1 1}

test f0q-1.5 {coarse sweep still lands within 1%} -body {
    biquad $scratch/e.txt 97e3 5 1.0 1e4 1e6 20
    set r [f0q::measure [f0q::read_ac $scratch/e.txt]]
    list [near [dict get $r f0_hz] 97e3 970] [near [dict get $r q] 5 0.1]
} -result {1 1}

test f0q-2.1 {the larger of two peaks wins when it comes first} -body {
    biquad $scratch/low.txt 30e3 10 1.0
    biquad $scratch/high.txt 300e3 10 0.5
    set r [f0q::measure [sum [f0q::read_ac $scratch/low.txt] [f0q::read_ac $scratch/high.txt]]]
    near [dict get $r f0_hz] 30e3 300
} -result 1

test f0q-2.2 {the larger of two peaks wins when it comes second} -body {
    biquad $scratch/low.txt 30e3 10 0.5
    biquad $scratch/high.txt 300e3 10 1.0
    set r [f0q::measure [sum [f0q::read_ac $scratch/low.txt] [f0q::read_ac $scratch/high.txt]]]
    near [dict get $r f0_hz] 300e3 3e3
} -result 1

test f0q-3.1 {peak at the end of the sweep fails} -body {
    biquad $scratch/f.txt 2e6 5 1.0
    f0q::measure [f0q::read_ac $scratch/f.txt]
} -returnCodes error -match glob -result {*peak lies at the edge*}

test f0q-3.2 {a missing file fails} -body {
    f0q::read_ac $scratch/none.txt
} -returnCodes error -match glob -result {*no AC data file*}

test f0q-3.3 {an empty file fails} -body {
    f0q::read_ac $cases/ac_empty.txt
} -returnCodes error -match glob -result {*too few*}

test f0q-3.4 {a garbled number fails} -body {
    f0q::read_ac $cases/ac_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test f0q-3.5 {a magnitude-only file fails} -body {
    f0q::read_ac $cases/ac_two_columns.txt
} -returnCodes error -match glob -result {*expected frequency, real and imaginary*}

test f0q-3.6 {falling frequencies fail} -body {
    f0q::read_ac $cases/ac_reversed.txt
} -returnCodes error -match glob -result {*must rise*}

test f0q-4.1 {code margin near the bottom} -body {
    f0q::code_margin 5
} -result 5

test f0q-4.2 {code margin near the top} -body {
    f0q::code_margin 60
} -result 3

test f0q-4.3 {code margin at the rails} -body {
    list [f0q::code_margin 0] [f0q::code_margin 63]
} -result {0 0}

test f0q-4.4 {a code out of range fails} -body {
    f0q::code_margin 64
} -returnCodes error -match glob -result {*not an integer from 0 to 63*}

test f0q-4.5 {a code that is not a number fails} -body {
    f0q::code_margin {}
} -returnCodes error -match glob -result {*not an integer*}

test f0q-5.1 {clock cycles from release to done} -body {
    f0q::clock_cycles 2.2e-6 77.51e-6 0.5e-6 1e-6
} -result 76

test f0q-5.2 {release just before an edge counts that edge} -body {
    f0q::clock_cycles 2.49e-6 10.52e-6 0.5e-6 1e-6
} -result 9

test f0q-5.3 {done before release fails} -body {
    f0q::clock_cycles 10e-6 2e-6 0.5e-6 1e-6
} -returnCodes error -match glob -result {*does not follow*}

test f0q-5.4 {a garbled time fails} -body {
    f0q::clock_cycles 2e-6 failed 0.5e-6 1e-6
} -returnCodes error -match glob -result {*not a number*}

test f0q-6.1 {magnitude at f0 is the gain, at a band edge 3 dB less} -body {
    biquad $scratch/g.txt 100e3 5 2.0
    set points [f0q::read_ac $scratch/g.txt]
    set root [expr {sqrt(1 + 1 / 100.0)}]
    list [near [f0q::magnitude_at $points 100e3] 2.0 0.002] \
        [near [f0q::magnitude_at $points [expr {100e3 * ($root + 0.1)}]] [expr {2.0 / sqrt(2)}] 0.003]
} -result {1 1}

test f0q-6.2 {a frequency outside the sweep fails} -body {
    biquad $scratch/h.txt 100e3 5 1.0
    f0q::magnitude_at [f0q::read_ac $scratch/h.txt] 5e6
} -returnCodes error -match glob -result {*outside the sweep*}

test f0q-6.3 {a garbled frequency fails} -body {
    biquad $scratch/k.txt 100e3 5 1.0
    f0q::magnitude_at [f0q::read_ac $scratch/k.txt] abc
} -returnCodes error -match glob -result {*not a positive number*}

test f0q-7.1 {known lowpass: DC gain, f0 and Q} -body {
    second_order $scratch/lp_a.txt lowpass 100e3 5 1.0
    set r [f0q::measure_lowpass [f0q::read_ac $scratch/lp_a.txt]]
    list [near [dict get $r dc_gain_db] 0 0.001] [near [dict get $r f0_hz] 100e3 1] [near [dict get $r q] 5 0.001]
} -result {1 1 1}

test f0q-7.2 {half the frequency, half the Q, half the gain} -body {
    second_order $scratch/lp_b.txt lowpass 50e3 2.5 0.5
    set r [f0q::measure_lowpass [f0q::read_ac $scratch/lp_b.txt]]
    list [near [dict get $r dc_gain_db] -6.0206 0.001] [near [dict get $r f0_hz] 50e3 1] [near [dict get $r q] 2.5 0.001]
} -result {1 1 1}

test f0q-7.3 {gain above unity reads positive in dB} -body {
    second_order $scratch/lp_c.txt lowpass 130e3 10 2.0
    set r [f0q::measure_lowpass [f0q::read_ac $scratch/lp_c.txt]]
    list [near [dict get $r dc_gain_db] 6.0206 0.001] [near [dict get $r f0_hz] 130e3 1] [near [dict get $r q] 10 0.002]
} -result {1 1 1}

test f0q-7.4 {two corners read in both orders} -body {
    second_order $scratch/lp_low.txt lowpass 70e3 5 1.0
    second_order $scratch/lp_high.txt lowpass 140e3 5 1.0
    set low [f0q::measure_lowpass [f0q::read_ac $scratch/lp_low.txt]]
    set high [f0q::measure_lowpass [f0q::read_ac $scratch/lp_high.txt]]
    list [near [dict get $low f0_hz] 70e3 1] [near [dict get $high f0_hz] 140e3 1]
} -result {1 1}

test f0q-7.5 {at Q 1 f0 is the corner, not the peak near 0.71 f0} -body {
    second_order $scratch/lp_d.txt lowpass 80e3 1 1.0
    set r [f0q::measure_lowpass [f0q::read_ac $scratch/lp_d.txt]]
    list [near [dict get $r f0_hz] 80e3 1] [near [dict get $r q] 1 0.001]
} -result {1 1}

test f0q-7.6 {a lowpass without a peak} -body {
    second_order $scratch/lp_e.txt lowpass 120e3 0.6 1.0
    set r [f0q::measure_lowpass [f0q::read_ac $scratch/lp_e.txt]]
    list [near [dict get $r f0_hz] 120e3 1] [near [dict get $r q] 0.6 0.001]
} -result {1 1}

test f0q-7.7 {coarse sweep still lands within 1%} -body {
    second_order $scratch/lp_f.txt lowpass 97e3 5 1.0 100 1e6 20
    set r [f0q::measure_lowpass [f0q::read_ac $scratch/lp_f.txt]]
    list [near [dict get $r f0_hz] 97e3 970] [near [dict get $r q] 5 0.05] [near [dict get $r dc_gain_db] 0 0.001]
} -result {1 1 1}

test f0q-8.1 {corner above the sweep fails} -body {
    second_order $scratch/lp_g.txt lowpass 2e6 5 1.0
    f0q::measure_lowpass [f0q::read_ac $scratch/lp_g.txt]
} -returnCodes error -match glob -result {*corner lies outside*}

test f0q-8.2 {corner below the sweep fails} -body {
    second_order $scratch/lp_h.txt lowpass 1e3 5 1.0 1e4 1e6
    f0q::measure_lowpass [f0q::read_ac $scratch/lp_h.txt]
} -returnCodes error -match glob -result {*corner lies outside*}

test f0q-8.3 {a sweep that starts too near the corner fails} -body {
    second_order $scratch/lp_k.txt lowpass 100e3 5 1.0 1e4 1e6
    f0q::measure_lowpass [f0q::read_ac $scratch/lp_k.txt]
} -returnCodes error -match glob -result {*does not start on the low-frequency plateau*}

test f0q-8.4 {a sweep that starts off the plateau fails} -body {
    second_order $scratch/lp_m.txt lowpass 100e3 5 1.0
    biquad $scratch/bump.txt 1e3 1 0.05 100 1e6
    f0q::measure_lowpass [sum [f0q::read_ac $scratch/lp_m.txt] [f0q::read_ac $scratch/bump.txt]]
} -returnCodes error -match glob -result {*does not start on the low-frequency plateau*}

test f0q-8.5 {an inverted lowpass fails} -body {
    second_order $scratch/lp_n.txt lowpass 100e3 5 -1.0
    f0q::measure_lowpass [f0q::read_ac $scratch/lp_n.txt]
} -returnCodes error -match glob -result {*not a non-inverting lowpass*}

test f0q-8.6 {a bandpass is not a lowpass} -body {
    biquad $scratch/lp_p.txt 100e3 5 1.0 100 1e6
    f0q::measure_lowpass [f0q::read_ac $scratch/lp_p.txt]
} -returnCodes error -match glob -result {*not a second-order lowpass*}

test f0q-8.7 {a highpass is not a lowpass} -body {
    second_order $scratch/lp_r.txt highpass 100e3 5 1.0
    f0q::measure_lowpass [f0q::read_ac $scratch/lp_r.txt]
} -returnCodes error -match glob -result {*not a second-order lowpass*}

test f0q-8.8 {a missing file fails} -body {
    f0q::measure_lowpass [f0q::read_ac $scratch/none.txt]
} -returnCodes error -match glob -result {*no AC data file*}

test f0q-8.9 {a garbled file fails} -body {
    f0q::measure_lowpass [f0q::read_ac $cases/ac_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test f0q-8.10 {an empty file fails} -body {
    f0q::measure_lowpass [f0q::read_ac $cases/ac_empty.txt]
} -returnCodes error -match glob -result {*too few*}

test f0q-8.11 {seven points are too few near the corner} -body {
    f0q::measure_lowpass [f0q::read_ac $cases/lp_short.txt]
} -returnCodes error -match glob -result {*too few for a lowpass fit*}

test f0q-8.12 {four points are too few} -body {
    f0q::measure_lowpass {{1e2 1 0} {1e3 1 0} {1e4 1 0} {1e5 0 -5}}
} -returnCodes error -match glob -result {*too few for a lowpass*}

removeDirectory f0q_scratch
cleanupTests
