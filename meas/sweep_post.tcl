# Bandpass figures at every DAC code

source [file join [file dirname [info script]] f0q.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set codes 64
set lines [list "code f0_hz q gain_db"]
set measured {}
set failed {}

# measure each code's response, carrying on past a failure
for {set code 0} {$code < $codes} {incr code} {
    set path [file join $folder bp_code$code.txt]
    if {[catch {f0q::measure [f0q::read_ac $path]} result]} {
        set reason [lindex [split $result \n] 0]
        puts "bp_codes: code $code failed: $reason"
        lappend lines "$code failed $reason"
        lappend failed $code
        continue
    }
    set f0 [dict get $result f0_hz]
    set q [dict get $result q]
    set gain [dict get $result gain_db]
    puts [format "bp_codes: code %d: f0 %.1f Hz, Q %.3f, gain %.3f dB" $code $f0 $q $gain]
    lappend lines [format "%d %.6g %.6g %.6g" $code $f0 $q $gain]
    lappend measured [list $code $f0 $q $gain]
}

# write the results file
set stream [open [file join $folder codes.txt] w]
puts $stream [join $lines \n]
close $stream

# summarise the measured codes
puts "sweep_codes_measured = [llength $measured]"
if {[llength $measured] > 0} {
    foreach {name column unit} {f0 1 _hz q 2 "" gain 3 _db} {
        set values [lsort -real -index $column $measured]
        puts [format "sweep_%s_min%s = %.6g" $name $unit [lindex $values 0 $column]]
        puts [format "sweep_%s_max%s = %.6g" $name $unit [lindex $values end $column]]
    }

    # check that f0 rises from each measured code to the next
    set falls {}
    set previous {}
    foreach row $measured {
        if {$previous ne {} && [lindex $row 1] <= [lindex $previous 1]} {
            lappend falls "[lindex $previous 0] to [lindex $row 0]"
        }
        set previous $row
    }
    if {[llength $falls] > 0} {
        puts "bp_codes: f0 does not rise from code [join $falls {, from code }]"
    }
    puts "sweep_f0_rises = [expr {[llength $falls] == 0}]"
}

if {[llength $failed] > 0} {
    puts stderr "Error: bp_codes: [llength $failed] of $codes codes failed to measure: [join $failed {, }]"
    exit 1
}
