# Figures at each DAC code of the bp and lp benches

source [file join [file dirname [info script]] f0q.tcl]

# pick the measurement and the figures that it prints
set kind [lindex $argv 0]
switch -- $kind {
    bp {
        set measure f0q::measure
        set names {f0_hz q gain_db}
        set progress "code %d: f0 %.1f Hz, Q %.3f, gain %.3f dB"
    }
    lp {
        set measure f0q::measure_lowpass
        set names {dc_gain_db f0_hz q}
        set progress "code %d: DC gain %.4f dB, f0 %.1f Hz, Q %.3f"
    }
    default {
        puts stderr "usage: tclsh meas/codes_post.tcl bp|lp"
        exit 2
    }
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set status 0

# measure each code's response
foreach code {32 11 55} {
    set path [file join $folder ${kind}_code$code.txt]
    if {[catch {$measure [f0q::read_ac $path]} result]} {
        puts stderr "Error: code $code: $result"
        set status 1
        continue
    }
    set values [lmap name $names {dict get $result $name}]
    puts [format $progress $code {*}$values]
    foreach name $names value $values {
        puts [format "%s = %.6g" $name $value]
    }
}
exit $status
