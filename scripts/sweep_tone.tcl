# Long tone records of the model

source [file join [file dirname [info script]] .. benches run.tcl]
source [file join $root meas f0q.tcl]
source [file join $root benches model_run.tcl]

# Return a file's text
proc read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

set config [expr {[llength $argv] > 0 ? [lindex $argv 0] : "signoff/poltune.toml"}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
set amplitudes {1e-3 2e-3 5e-3 10e-3 15e-3 20e-3}
set settle 40
set record 200
cd $root

# run the model bench for the corner's parameters and landed code
set out [file join build sweep_tone $corner]
file mkdir [file dirname $out]
puts "sweep_tone: signoff sim $config model --corner $corner -j 1 --out $out"
set status [catch {exec signoff sim $config model --corner $corner -j 1 --out $out > $out.log 2>@1} message]
set folder [file join $root $out spec model $corner]
if {$status || ![file exists [file join $folder model_cal.log]]} {
    puts stderr "Error: sweep_tone: the model bench failed at $corner, see $out.log"
    exit 1
}
set landed [measures [read_file [file join $folder model_cal.log]]]
set code [expr {int([dict get $landed code])}]
set line [dict create]
foreach {code_read f0 q gain} [read_file [file join $folder model_codes.txt]] {
    dict set line $code_read $f0
}
set tone_hz [dict get $line $code]
if {![regexp -line {^temp\s+(\S+)$} [read_file [file join $folder model_params.txt]] -> temp]} {
    puts stderr "Error: sweep_tone: the model's parameters at $corner give no temperature"
    exit 1
}
puts [format "sweep_tone: the model landed on code %d, f0 %.1f Hz" $code $tone_hz]

# record each amplitude at f0, without noise and with the sources' noise
set env(SIGNOFF_DIR) [file join $root build sweep_tone $corner tone]
file mkdir $env(SIGNOFF_DIR)
model_run::compile
set rows {}
foreach amplitude $amplitudes {
    set row [list [expr {$amplitude * 1e3}]]
    foreach noise {0 1} {
        set found [model_run::simulate tone [list +params=[file join $folder model_params.txt] +code=$code \
                                                +tone_hz=$tone_hz +amplitude=$amplitude +seed=1 +noise=$noise \
                                                +temp=$temp +settle=$settle +record=$record]]
        set found [require_measures $found {tone_mv ac_mv tone_error_pct thd_pct} tone]
        if {!$noise} {
            lappend row [dict get $found tone_mv] [dict get $found ac_mv] [dict get $found tone_error_pct]
        }
        lappend row [dict get $found thd_pct]
    }
    lappend rows $row
}

# write the page
set commit [exec git -C $root rev-parse --short HEAD]
set changed [expr {[exec git -C $root status --porcelain --untracked-files=no] eq "" ? "" : " with uncommitted changes"}]
set stream [open [file join $root doc sweep_tone.md] w]
puts $stream "# Model tone records at f0"
puts $stream ""
puts $stream "The real-number model (model/poltune_model.sv) takes its parameters from the model bench's transistor measurements at $corner (extracted core and ramp sense), calibrates with the logic, and is then driven at in3 with a tone at its own f0 at the landed code. Each record settles for $settle periods and is read over the next $record periods ([format %.1f [expr {$record / $tone_hz * 1e3}]] ms, bins of [format %.0f [expr {$tone_hz / $record}]] Hz) at the model's fixed step of 2 ns. THD takes harmonics 2 to 5. Each amplitude runs twice: without noise, for the distortion alone, and with the thermal noise of the four 10 kOhm sources (seed 1), which sets a floor in the harmonics' bins at small amplitudes. The transistors' own noise is not in the model. The figures are the model's, not the transistors'."
puts $stream ""
puts $stream "They were made on [clock format [clock seconds] -format {%d %B %Y} -gmt 1] on commit $commit$changed by `tclsh scripts/sweep_tone.tcl $config $corner` (`make sweep-tone`), which first runs `signoff sim $config model --corner $corner -j 1 --out $out`. The model landed on code $code, where its f0 is [format %.2f [expr {$tone_hz / 1e3}]] kHz."
puts $stream ""
puts $stream "| Input, mV peak | Output, mV peak | Model AC response, mV peak | Tone against AC, % | THD without noise, % | THD with source noise, % |"
puts $stream "|---|---|---|---|---|---|"
foreach row $rows {
    puts $stream [format "| %.0f | %.4f | %.4f | %.3f | %.4f | %.4f |" {*}$row]
}
close $stream
puts "sweep_tone: wrote doc/sweep_tone.md"
