# Bandpass figures of the core bench

source [file join [file dirname [info script]] f0q.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# measure the response
if {[catch {f0q::measure [f0q::read_ac [file join $folder core_q.txt]]} result]} {
    puts stderr "Error: $result"
    exit 1
}
puts [format "core: f0 %.1f Hz, Q %.3f, gain %.3f dB" \
          [dict get $result f0_hz] [dict get $result q] [dict get $result gain_db]]
puts [format "f0_hz = %.6g" [dict get $result f0_hz]]
puts [format "q = %.6g" [dict get $result q]]
puts [format "gain_db = %.6g" [dict get $result gain_db]]
