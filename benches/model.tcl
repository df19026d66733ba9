# Model bench

source [file join [file dirname [info script]] run.tcl]
source [file join $root meas f0q.tcl]
source [file join $root benches model_params.tcl]
source [file join $root benches model_run.tcl]

set folder [require_signoff model]
cd $folder

# measure the blocks at the corner
set start [clock milliseconds]
set params [model_params::measure_all]
model_params::write [file join $folder model_params.txt] $params
puts [format "model: block measurements took %.0f s" [expr {([clock milliseconds] - $start) / 1e3}]]

# check the model's transconductances at codes between the fit codes
model_run::compile
set check_codes {11 32 55}
set measured [model_params::core_ac $check_codes]
model_run::simulate gm [list +params=[file join $folder model_params.txt]]
set stream [open [file join $folder model_gm.txt] r]
set model_gm [dict create]
while {[gets $stream row] >= 0} {
    lassign $row code stage re im
    dict set model_gm $code,$stage [list $re $im]
}
close $stream
set worst 0.0
foreach name {gm_f1 gm_f2 gm_f3 gm_s1 gm_s2 gm_s3} stage {0 1 2 3 4 5} {
    foreach code $check_codes pair [dict get $measured $name] {
        lassign $pair re im
        lassign [dict get $model_gm $code,$stage] model_re model_im
        set error [expr {100.0 * hypot($model_re - $re, $model_im - $im) / hypot($re, $im)}]
        if {$error > $worst} {
            set worst $error
            set worst_at "$name at code $code"
        }
    }
}
puts [format "model: transconductances at codes %s within %.3f%% of the transistors', the most at %s" \
          [join $check_codes ", "] $worst $worst_at]
puts [format "model_gm_fit_err_pct = %.4g" $worst]

# run the model at every code
set line [model_run::codes [file join $folder model_params.txt]]
model_run::write_line [file join $folder model_codes.txt] $line
set f0s {}
set qs {}
set gains {}
foreach code [lsort -integer [dict keys $line]] {
    lassign [dict get $line $code] f0 q gain
    lappend f0s $f0
    lappend qs $q
    lappend gains $gain
}
puts [format "model: f0 %.1f to %.1f kHz, Q %.3f to %.3f, gain %.3f to %.3f dB over codes 0 to 63" \
          [expr {[tcl::mathfunc::min {*}$f0s] / 1e3}] [expr {[tcl::mathfunc::max {*}$f0s] / 1e3}] \
          [tcl::mathfunc::min {*}$qs] [tcl::mathfunc::max {*}$qs] \
          [tcl::mathfunc::min {*}$gains] [tcl::mathfunc::max {*}$gains]]
puts [format "model_f0_min_hz = %.6g" [tcl::mathfunc::min {*}$f0s]]
puts [format "model_f0_max_hz = %.6g" [tcl::mathfunc::max {*}$f0s]]
puts [format "model_q_min = %.6g" [tcl::mathfunc::min {*}$qs]]
puts [format "model_q_max = %.6g" [tcl::mathfunc::max {*}$qs]]
puts [format "model_gain_min_db = %.6g" [tcl::mathfunc::min {*}$gains]]
puts [format "model_gain_max_db = %.6g" [tcl::mathfunc::max {*}$gains]]

# calibrate the model with the logic acting
set found [model_run::simulate cal [list +params=[file join $folder model_params.txt]]]
set found [require_measures $found {code cycles done fail ramp_ratio threshold_ratio} model_cal]
set code [expr {int([dict get $found code])}]
if {![dict get $found done]} {
    puts stderr "Error: model: the model's calibration never raised done"
    exit 1
}
puts "model: calibration landed on code $code after [dict get $found cycles] clock cycles, fail [dict get $found fail]"
puts "model_code = $code"
puts "model_cycles = [dict get $found cycles]"
puts "model_fail = [dict get $found fail]"
puts [format "model: first ramp ratio %.3f in the model, %.3f on transistors at code %d" \
          [dict get $found ramp_ratio] [dict get $params ramp_ratio] [dict get $params ramp_code]]
puts [format "model_ramp_ratio = %.6g" [dict get $found ramp_ratio]]
puts [format "model: threshold %.4f vdd in the model, %.4f on transistors" \
          [dict get $found threshold_ratio] [dict get $params threshold_ratio]]
puts [format "model_threshold_ratio = %.6g" [dict get $found threshold_ratio]]

# record a long tone at the landed code's f0
lassign [dict get $line $code] f0_model q_model gain_model
set found [model_run::simulate tone [list +params=[file join $folder model_params.txt] +code=$code \
                                        +tone_hz=$f0_model +amplitude=5e-3 +seed=1 +temp=$env(SIGNOFF_TEMP)]]
set found [require_measures $found {tone_mv ac_mv tone_error_pct thd_pct} model_tone]
puts [format "model_thd_pct = %.4g" [dict get $found thd_pct]]
puts [format "model_tone_error_pct = %.4g" [dict get $found tone_error_pct]]

# run the transistors at the same code
set bits {}
foreach bit {5 4 3 2 1 0} {
    lappend bits ".param code$bit=[expr {($code >> $bit) & 1}]"
}
simulate [stage cal/ac model_ac $bits]
set response [f0q::measure [f0q::read_ac [file join $folder response.txt]]]
set f0_transistors [dict get $response f0_hz]
set error [expr {100.0 * abs($f0_model - $f0_transistors) / $f0_transistors}]
puts [format "model: at code %d the model gives f0 %.1f Hz, Q %.3f, gain %.3f dB; the transistors %.1f Hz, Q %.3f, gain %.3f dB" \
          $code $f0_model $q_model $gain_model $f0_transistors [dict get $response q] [dict get $response gain_db]]
puts [format "f0_hz = %.6g" $f0_transistors]
puts [format "model_f0_hz = %.6g" $f0_model]
puts [format "f0_err_pct = %.4g" $error]
puts [format "model: the whole bench took %.0f s" [expr {([clock milliseconds] - $start) / 1e3}]]
