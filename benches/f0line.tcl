# DAC line and the model's f0 against code

source [file join [file dirname [info script]] run.tcl]
source [file join $root meas f0q.tcl]
source [file join $root benches model_params.tcl]
source [file join $root benches model_run.tcl]

set folder [require_signoff f0line]
cd $folder

# measure the DAC at every code and the filter at the reset code
lassign [model_params::measure_filter {32}] params names
model_params::write [file join $folder model_params.txt] $params $names

# run the model's bandpass at every code
model_run::compile
set line [model_run::codes [file join $folder model_params.txt]]
model_run::write_line [file join $folder model_codes.txt] $line

# step the line in LSBs of its own span
lassign [dict get $line 0] f0_low
lassign [dict get $line 63] f0_high
set lsb [expr {($f0_high - $f0_low) / 63.0}]
if {$lsb <= 0} {
    puts stderr "Error: f0line: the model's f0 falls from code 0 to code 63"
    exit 1
}
set step_min Inf
set step_max -Inf
set previous $f0_low
for {set code 1} {$code < 64} {incr code} {
    lassign [dict get $line $code] f0
    set step [expr {($f0 - $previous) / $lsb}]
    if {$step < $step_min} {
        set step_min $step
        set step_min_code $code
    }
    if {$step > $step_max} {
        set step_max $step
        set step_max_code $code
    }
    set previous $f0
}
puts [format "f0line: model f0 %.1f to %.1f kHz, LSB %.1f Hz" [expr {$f0_low / 1e3}] [expr {$f0_high / 1e3}] $lsb]
puts [format "f0line: smallest step %.3f LSB into code %d, largest %.3f LSB into code %d" \
          $step_min $step_min_code $step_max $step_max_code]
puts [format "f0_lsb_hz = %.6g" $lsb]
puts [format "step_min_lsb = %.4g" $step_min]
puts [format "step_max_lsb = %.4g" $step_max]
