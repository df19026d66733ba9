# Model runs from a bench's folder

namespace eval model_run {}

# Compile the model, its bench and the calibration logic into the run folder
proc model_run::compile {} {
    global root env
    set sources [list [file join $root model poltune_model.sv] [file join $root model poltune_model_bench.sv] \
                     [file join $root rtl poltune_cal.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $env(SIGNOFF_DIR) model.vvp] {*}$sources 2>@1} message]} {
        puts stderr "Error: model: iverilog failed: $message"
        exit 1
    }
}

# Run the model in one mode and return its 'name = value' lines; a fatal error stops the bench
proc model_run::simulate {mode arguments} {
    global env
    set log [file join $env(SIGNOFF_DIR) model_$mode.log]
    puts "run: model, $mode"
    set status [catch {exec vvp -n [file join $env(SIGNOFF_DIR) model.vvp] +mode=$mode \
                           +folder=$env(SIGNOFF_DIR) {*}$arguments > $log 2>@1} message]
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {$status || [regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $text problem]} {
        if {![info exists problem]} {
            set problem $message
        }
        puts stderr "Error: model: the $mode run failed: $problem (see $log)"
        exit 1
    }
    foreach line [split $text \n] {
        if {[string match "model: *" $line]} {
            puts $line
        }
    }
    return [measures $text]
}

# Run the bandpass at every code and measure each response
proc model_run::codes {params} {
    global env
    model_run::simulate codes [list +params=$params]
    set line [dict create]
    for {set code 0} {$code < 64} {incr code} {
        set result [f0q::measure [f0q::read_ac [file join $env(SIGNOFF_DIR) model_bp_code$code.txt]]]
        dict set line $code [list [dict get $result f0_hz] [dict get $result q] [dict get $result gain_db]]
    }
    return $line
}

# Write a line of figures against code as 'code f0_hz q gain_db'
proc model_run::write_line {path line} {
    set stream [open $path w]
    foreach code [lsort -integer [dict keys $line]] {
        puts $stream [format "%d %.6g %.6g %.6g" $code {*}[dict get $line $code]]
    }
    close $stream
}
