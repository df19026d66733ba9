# Bandpass and lowpass f0, Q and gain from AC data

namespace eval f0q {
    namespace export read_ac measure measure_lowpass code_margin clock_cycles
}

# Read an ngspice wrdata file of one complex vector: frequency, real, imaginary
proc f0q::read_ac {path} {
    if {![file exists $path]} {
        error "f0q: no AC data file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set points {}
    set previous -1
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq "frequency" && [llength $points] == 0} {
            continue
        }
        if {[llength $words] != 3} {
            error "f0q: $path: expected frequency, real and imaginary, got '$line'"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "f0q: $path: not a number '$word' in '$line'"
            }
        }
        lassign $words frequency real imaginary
        if {$frequency <= $previous || $frequency <= 0} {
            error "f0q: $path: frequencies must rise, got $frequency after $previous"
        }
        set previous $frequency
        lappend points [list [expr {double($frequency)}] [expr {double($real)}] [expr {double($imaginary)}]]
    }
    if {[llength $points] < 5} {
        error "f0q: $path: only [llength $points] points, too few for a bandpass"
    }
    return $points
}

# Return the magnitude at each point; a zero response is an error
proc f0q::magnitudes {points} {
    set magnitudes {}
    foreach point $points {
        lassign $point frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            error "f0q: zero response at $frequency Hz"
        }
        lappend magnitudes $magnitude
    }
    return $magnitudes
}

# Find the peak, then fit a second-order bandpass to the points around it
proc f0q::measure {points} {
    set decibels {}
    foreach magnitude [f0q::magnitudes $points] {
        lappend decibels [expr {20.0 * log10($magnitude)}]
    }

    set last [expr {[llength $points] - 1}]
    set top 0
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $decibels $i] > [lindex $decibels $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $last} {
        error "f0q: the peak lies at the edge of the sweep, so f0 is outside it"
    }

    # check that both -3 dB edges lie inside the sweep
    set edge_db [expr {[lindex $decibels $top] - 10.0 * log10(2.0)}]
    set inside_low 0
    for {set i $top} {$i >= 0} {incr i -1} {
        if {[lindex $decibels $i] <= $edge_db} {
            set inside_low 1
            break
        }
    }
    set inside_high 0
    for {set i $top} {$i <= $last} {incr i} {
        if {[lindex $decibels $i] <= $edge_db} {
            set inside_high 1
            break
        }
    }
    if {!$inside_low || !$inside_high} {
        error "f0q: a -3 dB edge lies outside the sweep"
    }

    # take the points above -6 dB, at least the peak and its neighbours
    set first [expr {$top - 1}]
    while {$first > 0 && [lindex $decibels [expr {$first - 1}]] > [lindex $decibels $top] - 6.0} {
        incr first -1
    }
    set final [expr {$top + 1}]
    while {$final < $last && [lindex $decibels [expr {$final + 1}]] > [lindex $decibels $top] - 6.0} {
        incr final
    }

    # fit x/|H|^2 = a x^2 + b x + c with x = (f/fpeak)^2, exact for a second-order bandpass
    set reference [lindex $points $top 0]
    set samples {}
    for {set i $first} {$i <= $final} {incr i} {
        lassign [lindex $points $i] frequency real imaginary
        set x [expr {($frequency / $reference) ** 2}]
        lappend samples [list $x [expr {$x / ($real * $real + $imaginary * $imaginary)}]]
    }
    lassign [f0q::fit_quadratic $samples] a b c
    set p [expr {$a > 0 && $c > 0 ? sqrt($a * $c) : -1}]
    if {$p <= 0 || $b + 2.0 * $p <= 0} {
        error "f0q: the response near its peak is not a bandpass"
    }

    set f0 [expr {$reference * ($c / $a) ** 0.25}]
    set inverse_gain2 [expr {$b + 2.0 * $p}]
    set q [expr {sqrt($p / $inverse_gain2)}]
    set half [expr {0.5 / $q}]
    set root [expr {sqrt(1.0 + $half * $half)}]
    return [dict create f0_hz $f0 q $q gain_db [expr {-10.0 * log10($inverse_gain2)}] \
                low_hz [expr {$f0 * ($root - $half)}] high_hz [expr {$f0 * ($root + $half)}]]
}

# Read the DC gain on the plateau, then fit a second-order lowpass to the points around its corner
proc f0q::measure_lowpass {points} {
    if {[llength $points] < 5} {
        error "f0q: only [llength $points] points, too few for a lowpass"
    }
    set magnitudes [f0q::magnitudes $points]

    # find where the phase has fallen by 90 degrees from its start
    lassign [lrange [lindex $points 0] 1 2] start_real start_imaginary
    set start_phase [expr {atan2($start_imaginary, $start_real)}]
    set pi [expr {acos(-1)}]
    set last [expr {[llength $points] - 1}]
    set previous 0.0
    set turns 0.0
    set corner -1
    for {set i 1} {$i <= $last} {incr i} {
        lassign [lindex $points $i] frequency real imaginary
        set phase [expr {atan2($imaginary, $real) - $start_phase + $turns}]
        while {$phase - $previous > $pi} {
            set phase [expr {$phase - 2.0 * $pi}]
            set turns [expr {$turns - 2.0 * $pi}]
        }
        while {$phase - $previous < -$pi} {
            set phase [expr {$phase + 2.0 * $pi}]
            set turns [expr {$turns + 2.0 * $pi}]
        }
        if {$phase <= -0.5 * $pi} {
            set corner $i
            break
        }
        set previous $phase
    }
    if {$corner < 0 || $corner == $last} {
        error "f0q: the phase does not fall by 90 degrees inside the sweep, so the corner lies outside it"
    }

    # take the points within an octave of the corner and above half its magnitude
    set reference [lindex $points $corner 0]
    set floor [expr {0.5 * [lindex $magnitudes $corner]}]
    set first [expr {$corner - 1}]
    while {$first > 0 && [lindex $points [expr {$first - 1}] 0] >= 0.5 * $reference
           && [lindex $magnitudes [expr {$first - 1}]] >= $floor} {
        incr first -1
    }
    set final [expr {$corner + 1}]
    while {$final < $last && [lindex $points [expr {$final + 1}] 0] <= 2.0 * $reference
           && [lindex $magnitudes [expr {$final + 1}]] >= $floor} {
        incr final
    }
    if {$final - $first < 3} {
        error "f0q: only [expr {$final - $first + 1}] points near the corner, too few for a lowpass fit"
    }

    # fit 1/|H|^2 = a x^2 + b x + c with x = (f/fcorner)^2, exact for a second-order lowpass
    set samples {}
    for {set i $first} {$i <= $final} {incr i} {
        set x [expr {([lindex $points $i 0] / $reference) ** 2}]
        lappend samples [list $x [expr {1.0 / [lindex $magnitudes $i] ** 2}]]
    }
    lassign [f0q::fit_quadratic $samples] a b c
    set p [expr {$a > 0 && $c > 0 ? sqrt($a * $c) : -1}]
    if {$p <= 0 || $b + 2.0 * $p <= 0} {
        error "f0q: the response near its corner is not a lowpass"
    }

    # check that the fit follows the points it was made from
    # The extracted filter fits within 0.01%, so a point 2% off the fit means another shape.
    for {set i $first} {$i <= $final} {incr i} {
        set x [expr {([lindex $points $i 0] / $reference) ** 2}]
        set deviation [expr {[lindex $magnitudes $i] ** 2 * ($a * $x * $x + $b * $x + $c) - 1.0}]
        if {abs($deviation) > 0.02} {
            error "f0q: the response near its corner is not a second-order lowpass ([format %.1f [expr {100.0 * $deviation}]]% off the fit at [lindex $points $i 0] Hz)"
        }
    }

    set f0 [expr {$reference * ($c / $a) ** 0.25}]
    if {$f0 <= [lindex $points $first 0] || $f0 >= [lindex $points $final 0]} {
        error "f0q: the fitted corner $f0 Hz lies outside the points it was fitted to"
    }
    set q [expr {sqrt($p / ($b + 2.0 * $p))}]

    # read the DC gain where the response is flat, below a thirtieth of f0
    # A second-order lowpass of Q above 0.5 stays within 0.01 dB of its DC gain there.
    set dc_gain_db [expr {20.0 * log10([lindex $magnitudes 0])}]
    set flat 0
    for {set i 0} {$i <= $last && [lindex $points $i 0] <= $f0 / 30.0} {incr i} {
        set step [expr {20.0 * log10([lindex $magnitudes $i]) - $dc_gain_db}]
        if {abs($step) > 0.05} {
            error "f0q: the response moves by [format %.3f $step] dB at [lindex $points $i 0] Hz, so the sweep does not start on the low-frequency plateau"
        }
        incr flat
    }
    if {$flat < 3} {
        error "f0q: only $flat points below f0/30 = [format %.4g [expr {$f0 / 30.0}]] Hz, so the sweep does not start on the low-frequency plateau"
    }

    # check that the plateau is in phase with the input
    set start_degrees [expr {$start_phase * 180.0 / $pi}]
    if {abs($start_degrees) > 10.0} {
        error "f0q: the response starts at [format %.1f $start_degrees] degrees, so it is not a non-inverting lowpass"
    }

    return [dict create dc_gain_db $dc_gain_db f0_hz $f0 q $q]
}

# Fit y = a x^2 + b x + c to {x y} samples by least squares
proc f0q::fit_quadratic {samples} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach sample $samples {
        lassign $sample x y
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $y * $x ** $k}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments m0 m1 m2
    return [f0q::solve3 [list [list $s4 $s3 $s2] [list $s3 $s2 $s1] [list $s2 $s1 $s0]] [list $m2 $m1 $m0]]
}

# Solve a 3 by 3 linear system by Cramer's rule
proc f0q::solve3 {matrix vector} {
    set determinant [f0q::det3 $matrix]
    if {$determinant == 0} {
        error "f0q: the fit is singular"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend solution [expr {[f0q::det3 $replaced] / $determinant}]
    }
    return $solution
}

proc f0q::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Distance of a landed code from the nearer end of the DAC's range
proc f0q::code_margin {code {top 63}} {
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "f0q: code '$code' is not an integer from 0 to $top"
    }
    return [expr {min($code, $top - $code)}]
}

# Clock edges after reset release up to the one that raised done
proc f0q::clock_cycles {release done first_edge period} {
    foreach {name value} [list release $release done $done "first edge" $first_edge period $period] {
        if {![string is double -strict $value]} {
            error "f0q: $name time '$value' is not a number"
        }
    }
    if {$period <= 0 || $done <= $release} {
        error "f0q: done at $done s does not follow reset release at $release s"
    }
    set last [expr {floor(($done - $first_edge) / $period)}]
    set before [expr {floor(($release - $first_edge) / $period)}]
    return [expr {int($last - $before)}]
}

# Magnitude at one frequency, interpolated linearly in log frequency
proc f0q::magnitude_at {points frequency} {
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "f0q: frequency '$frequency' is not a positive number"
    }
    set previous ""
    foreach point $points {
        lassign $point at real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$at == $frequency} {
            return $magnitude
        }
        if {$at > $frequency && $previous ne ""} {
            lassign $previous below below_magnitude
            set share [expr {log($frequency / $below) / log($at / $below)}]
            return [expr {$below_magnitude + $share * ($magnitude - $below_magnitude)}]
        }
        set previous [list $at $magnitude]
    }
    error "f0q: $frequency Hz lies outside the sweep"
}
