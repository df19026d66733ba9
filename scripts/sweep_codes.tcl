# Bandpass sweep over every DAC code

namespace eval sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ff_hot ss_hot ff_cold}
    variable codes 64
    variable parallel 3
    variable model_file build/sweep_codes/model/spec/model/%s/model_codes.txt
    variable running 0
}

# Read lines 'code f0_hz q gain_db' or 'code failed reason' into a dict by code
proc sweep::read_codes {path} {
    variable codes
    if {![file exists $path]} {
        error "no file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set rows [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || $words eq {code f0_hz q gain_db}} {
            continue
        }
        set code [lindex $words 0]
        if {![string is digit -strict $code] || $code >= $codes} {
            error "$path: code '$code' is not an integer from 0 to [expr {$codes - 1}] in '$line'"
        }
        set code [scan $code %d]
        if {[dict exists $rows $code]} {
            error "$path: code $code appears twice"
        }
        if {[lindex $words 1] eq "failed"} {
            dict set rows $code [list failed [lrange $words 2 end]]
            continue
        }
        if {[llength $words] != 4} {
            error "$path: expected code, f0_hz, q and gain_db, got '$line'"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp $number $word]} {
                error "$path: not a number '$word' in '$line'"
            }
        }
        lassign $words -> f0 q gain
        if {$f0 <= 0 || $q <= 0} {
            error "$path: f0 and Q must be positive in '$line'"
        }
        dict set rows $code [list [expr {double($f0)}] [expr {double($q)}] [expr {double($gain)}]]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no codes"
    }
    return $rows
}

# Return the measured rows of a results dict as {code f0 q gain}, by code
proc sweep::measured {rows} {
    set result {}
    foreach code [lsort -integer [dict keys $rows]] {
        set row [dict get $rows $code]
        if {[lindex $row 0] ne "failed"} {
            lappend result [list $code {*}$row]
        }
    }
    return $result
}

# Return the codes that are missing or failed, with their reasons
proc sweep::failures {rows} {
    variable codes
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $rows $code]} {
            lappend result [list $code "not in the results file"]
        } elseif {[lindex [dict get $rows $code] 0] eq "failed"} {
            lappend result [list $code [join [lindex [dict get $rows $code] 1]]]
        }
    }
    return $result
}

# Return the lowest and highest value of a column with their codes
proc sweep::span {measured column} {
    set sorted [lsort -real -index $column $measured]
    return [list [lindex $sorted 0 $column] [lindex $sorted 0 0] [lindex $sorted end $column] [lindex $sorted end 0]]
}

# Return the steps between measured codes where f0 does not rise
proc sweep::falls {measured} {
    set result {}
    set previous {}
    foreach row $measured {
        if {$previous ne {} && [lindex $row 1] <= [lindex $previous 1]} {
            lappend result [list [lindex $previous 0] [lindex $row 0]]
        }
        set previous $row
    }
    return $result
}

# Return the transistors' f0 less the model's, in percent of the model's
proc sweep::difference {f0 model} {
    return [expr {100.0 * ($f0 - $model) / $model}]
}

# Start one corner's signoff run in the background
proc sweep::start {config corner} {
    variable root
    variable state
    variable running
    set out [file join build sweep_codes $corner]

    # clear the last results, since a run that stops before signoff empties the folder leaves them
    file delete -force [file join $root $out]
    set command [list signoff sim $config bp_codes --corner $corner -j 1 --out $out]
    dict set state $corner command $command
    dict set state $corner started [clock milliseconds]
    set log [open [file join $root build sweep_codes $corner.log] w]
    dict set state $corner log $log
    puts "sweep: $corner started: [join $command]"
    if {[catch {open |[list {*}$command 2>@1] r} pipe]} {
        dict set state $corner status "signoff did not start: $pipe"
        close $log
        return
    }
    incr running
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list sweep::collect $corner $pipe]
}

# Copy a run's output to its log, and finish the corner at the end of it
proc sweep::collect {corner pipe} {
    variable state
    variable running
    set log [dict get $state $corner log]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^(Error|SIGNOFF|Schematic|bp_codes )} $line]} {
            puts "sweep: $corner: $line"
        }
        if {[regexp {^(Error|SIGNOFF ERROR)|exited with} $line]} {
            dict set state $corner message $line
        }
        if {[regexp {Schematic of ([^;]+);} $line -> cells]} {
            dict set state $corner schematic $cells
        }
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit [lindex $code 2]" : $message}]
    }
    close $log
    set seconds [expr {([clock milliseconds] - [dict get $state $corner started]) / 1000.0}]
    dict set state $corner status $status
    dict set state $corner seconds $seconds
    puts [format "sweep: %s finished after %.1f min, %s" $corner [expr {$seconds / 60.0}] \
              [expr {$status eq "0" ? "exit 0" : $status}]]
    incr running -1
}

# Run every corner, at most the set number at once
proc sweep::run_all {config} {
    variable corners
    variable parallel
    variable running
    variable state
    set state [dict create]
    set waiting $corners
    while {[llength $waiting] > 0 || $running > 0} {
        while {[llength $waiting] > 0 && $running < $parallel} {
            start $config [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        if {$running > 0} {
            vwait ::sweep::running
        }
    }
    return $state
}

# Read each corner's results and the model's, noting what could not be read
proc sweep::gather {state} {
    variable corners
    variable model_file
    foreach corner $corners {
        set path [file join build sweep_codes $corner spec bp_codes $corner codes.txt]
        if {[catch {read_codes $path} rows]} {
            dict set state $corner error $rows
        } else {
            dict set state $corner rows $rows
        }
        set path [format $model_file $corner]
        if {![file exists $path]} {
            dict set state $corner model missing
        } elseif {[catch {read_codes $path} rows]} {
            dict set state $corner model error
            dict set state $corner model_error $rows
        } else {
            dict set state $corner model read
            dict set state $corner model_rows $rows
        }
    }
    return $state
}

# Join names with commas and a last 'and'
proc sweep::series {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Format a value with a fixed number of decimals, or a word for none
proc sweep::cell {value {format %.3f}} {
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

# Write the results page and return the number of problems found
proc sweep::write_page {path state facts} {
    variable corners
    variable codes
    variable model_file
    variable parallel
    set problems 0
    set lines {}

    # introduce the run
    lappend lines "# Bandpass response at every DAC code" ""
    lappend lines "The bp_codes bench (benches/sweep/bp_codes.sp) runs the bandpass AC response from 10 kHz to 1 MHz at each DAC code from 0 to [expr {$codes - 1}] in one ngspice run. in3 is driven through 10 kOhm, the other inputs are held at vcm through 10 kOhm, out is loaded with 0.2 pF, and the replica and comparator are idle, as in the bp bench. meas/sweep_post.tcl measures f0, Q and gain at each code with the fit of meas/f0q.tcl." ""
    set schematic {}
    foreach corner $corners {
        if {[dict exists $state $corner schematic]} {
            set schematic [split [string map {", " ,} [dict get $state $corner schematic]] ,]
        }
    }
    set where "The figures come from the extracted core and ramp sense (transistors, capacitance only)"
    if {[llength $schematic] > 0} {
        append where ", with [series $schematic] simulated from their schematics"
    }
    lappend lines "$where. They were made on [dict get $facts date] by `[dict get $facts command]`, which runs `signoff sim [dict get $facts config] bp_codes --corner CORNER -j 1 --out build/sweep_codes/CORNER` at each corner, at most $parallel corners at a time and on one thread each. The checkout was commit [dict get $facts commit][dict get $facts changes]. The wall time of a corner is that of its signoff run, extraction included, with the other runs of the machine beside it." ""

    # summarise each corner
    lappend lines "## Summary" ""
    lappend lines "| Corner | Codes measured | f0, kHz | Q | Gain, dB | f0 rises with every code | Wall time, min |"
    lappend lines "|---|---|---|---|---|---|---|"
    set failures {}
    foreach corner $corners {
        set status [expr {[dict exists $state $corner status] ? [dict get $state $corner status] : "not run"}]
        set minutes [expr {[dict exists $state $corner seconds] ? [format %.1f [expr {[dict get $state $corner seconds] / 60.0}]] : ""}]
        if {$status ne "0"} {
            set failure "$corner: the signoff run failed ($status)"
            if {[dict exists $state $corner message]} {
                append failure " with '[dict get $state $corner message]'"
            }
            lappend failures "$failure, see build/sweep_codes/$corner.log."
            incr problems
        }
        if {![dict exists $state $corner rows]} {
            lappend failures "$corner: no results, [dict get $state $corner error]."
            incr problems
            lappend lines "| $corner | 0 | | | | | $minutes |"
            continue
        }
        set rows [dict get $state $corner rows]
        foreach failure [failures $rows] {
            lappend failures "$corner: code [lindex $failure 0] failed: [lindex $failure 1]."
            incr problems
        }
        set measured [measured $rows]
        if {[llength $measured] == 0} {
            lappend lines "| $corner | 0 | | | | | $minutes |"
            continue
        }
        set ranges {}
        foreach {column format scale} {1 %.2f 1e-3 2 %.3f 1 3 %.3f 1} {
            lassign [span $measured $column] low low_code high high_code
            lappend ranges "[format $format [expr {$low * $scale}]] (code $low_code) to [format $format [expr {$high * $scale}]] (code $high_code)"
        }
        set falls [falls $measured]
        if {[llength $falls] == 0} {
            set rises yes
        } else {
            set steps {}
            foreach step $falls {
                lappend steps "[lindex $step 0] to [lindex $step 1]"
            }
            set rises "no, it falls from code [join $steps {, }]"
        }
        lappend lines "| $corner | [llength $measured] | [join $ranges { | }] | $rises | $minutes |"
    }
    lappend lines ""

    # say plainly where the model's line was not run
    set read {}
    set missing {}
    foreach corner $corners {
        switch [dict get $state $corner model] {
            read { lappend read $corner }
            missing { lappend missing $corner }
            error {
                lappend failures "$corner: the model's results could not be read ([dict get $state $corner model_error])."
                incr problems
            }
        }
    }
    set file [format $model_file CORNER]
    if {[llength $missing] == [llength $corners]} {
        lappend lines "The model's line was not run: $file is missing at every corner, so the tables hold the transistors' figures alone." ""
    } else {
        if {[llength $read] > 0} {
            lappend lines "The model's line is the real-number model's bandpass at each code (model/poltune_model.sv), with its parameters measured on the transistors at each corner by the model bench, which the script runs first as `signoff sim [dict get $facts config] model --corner [join $corners ,] -j $parallel --out build/sweep_codes/model`. It comes from $file, and the f0 difference is that of the transistors from the model, in percent of the model's f0."
        }
        if {[llength $missing] > 0} {
            lappend lines "The model's line was not run at [series $missing], where that file is missing."
        }
        lappend lines ""
    }

    # list the failures
    lappend lines "## Failures" ""
    if {[llength $failures] == 0} {
        lappend lines "Every code was measured at every corner." ""
    } else {
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    }

    # tabulate each corner by code
    foreach corner $corners {
        if {![dict exists $state $corner rows]} {
            continue
        }
        set rows [dict get $state $corner rows]
        set model [expr {[dict get $state $corner model] eq "read"}]
        lappend lines "## $corner" ""
        if {$model} {
            set model_rows [dict get $state $corner model_rows]
            lappend lines "| Code | f0, kHz | Q | Gain, dB | Model f0, kHz | Model Q | Model gain, dB | f0 difference, % |"
            lappend lines "|---|---|---|---|---|---|---|---|"
        } else {
            lappend lines "| Code | f0, kHz | Q | Gain, dB |"
            lappend lines "|---|---|---|---|"
        }
        for {set code 0} {$code < $codes} {incr code} {
            set row [expr {[dict exists $rows $code] ? [dict get $rows $code] : {missing missing missing}}]
            if {[lindex $row 0] eq "failed"} {
                set row {failed failed failed}
            }
            lassign $row f0 q gain
            set fields [list $code [cell [expr {[string is double -strict $f0] ? $f0 * 1e-3 : $f0}] %.2f] [cell $q] [cell $gain]]
            if {$model} {
                set other [expr {[dict exists $model_rows $code] ? [dict get $model_rows $code] : {missing missing missing}}]
                if {[lindex $other 0] eq "failed"} {
                    set other {failed failed failed}
                }
                lassign $other model_f0 model_q model_gain
                set change [expr {[string is double -strict $f0] && [string is double -strict $model_f0] ? [difference $f0 $model_f0] : ""}]
                lappend fields [cell [expr {[string is double -strict $model_f0] ? $model_f0 * 1e-3 : $model_f0}] %.2f] \
                    [cell $model_q] [cell $model_gain] [cell $change %+.2f]
            }
            lappend lines "| [join $fields { | }] |"
        }
        lappend lines ""
    }

    set stream [open $path w]
    puts -nonewline $stream [join $lines \n]
    close $stream
    return $problems
}

# Describe the checkout that the run used, with changes to the files it reads
proc sweep::checkout {config} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes {}
    set read [list benches/sweep meas spice xschem layout signoff scripts/sweep_codes.tcl $config]
    foreach line [split [exec git -C $root status --porcelain --untracked-files=all -- {*}$read] \n] {
        set name [string range $line 3 end]
        if {$name ne "" && $name ne "doc/sweep_codes.md"} {
            lappend changes $name
        }
    }
    set text ""
    if {[llength $changes] > 0} {
        set text ", with uncommitted changes in [series $changes]"
    }
    return [list $commit $text]
}

# run the sweep when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/sweep_codes.tcl ?CONFIG?"
        exit 2
    }
    set config [expr {[llength $argv] ? [lindex $argv 0] : "signoff/poltune.toml"}]
    cd $sweep::root
    if {![file exists $config]} {
        puts stderr "Error: sweep: no configuration $config"
        exit 2
    }
    file mkdir build/sweep_codes

    # describe the run before it starts
    lassign [sweep::checkout $config] commit changes
    set facts [dict create date [string trimleft [clock format [clock seconds] -format "%d %B %Y"] 0] \
                   commit $commit changes $changes config $config \
                   command [string trim "tclsh scripts/sweep_codes.tcl [lindex $argv 0]"]]

    # run the model bench at every corner for its line, then the transistors
    set command [list signoff sim $config model --corner [join $sweep::corners ,] -j $sweep::parallel \
                     --out build/sweep_codes/model]
    puts "sweep: [join $command]"
    if {[catch {exec {*}$command > build/sweep_codes/model.log 2>@1}]} {
        puts "sweep: the model bench failed at one corner or more, see build/sweep_codes/model.log"
    }
    set state [sweep::gather [sweep::run_all $config]]
    set problems [sweep::write_page doc/sweep_codes.md $state $facts]
    puts "sweep: wrote doc/sweep_codes.md"
    if {$problems > 0} {
        puts stderr "Error: sweep: $problems problems, listed under Failures in doc/sweep_codes.md"
        exit 1
    }
    puts "sweep: every code measured at every corner"
}
