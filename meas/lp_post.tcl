# Lowpass figures at each DAC code of the lp bench

source [file join [file dirname [info script]] f0q.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set status 0

# measure each code's response
foreach code {32 11 55} {
    set path [file join $folder lp_code$code.txt]
    if {[catch {f0q::measure_lowpass [f0q::read_ac $path]} result]} {
        puts stderr "Error: code $code: $result"
        set status 1
        continue
    }
    puts [format "code %d: DC gain %.4f dB, f0 %.1f Hz, Q %.3f" $code \
              [dict get $result dc_gain_db] [dict get $result f0_hz] [dict get $result q]]
    puts [format "dc_gain_db = %.6g" [dict get $result dc_gain_db]]
    puts [format "f0_hz = %.6g" [dict get $result f0_hz]]
    puts [format "q = %.6g" [dict get $result q]]
}
exit $status
