# Tests of the sweep over every DAC code

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set cases [file join $root tests cases]
source [file join $root scripts sweep_codes.tcl]

# Write a second-order bandpass as ngspice wrdata text
proc biquad {path f0 q gain} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2 * $pi * $f0}]
    set stream [open $path w]
    puts $stream " frequency       h               h"
    for {set i 0} {$i <= 100} {incr i} {
        set f [expr {1e4 * 10.0 ** ($i / 50.0)}]
        set w [expr {2 * $pi * $f}]
        set ni [expr {$gain * $w0 / $q * $w}]
        set dr [expr {$w0 * $w0 - $w * $w}]
        set di [expr {$w * $w0 / $q}]
        set d2 [expr {$dr * $dr + $di * $di}]
        puts $stream [format " %.8e %.8e %.8e" $f [expr {$ni * $di / $d2}] [expr {$ni * $dr / $d2}]]
    }
    close $stream
}

# Write responses for every code, f0 rising and Q falling with the code
proc sweep_files {folder} {
    file delete -force $folder
    file mkdir $folder
    for {set code 0} {$code < 64} {incr code} {
        biquad $folder/bp_code$code.txt [expr {60e3 + 1e3 * $code}] [expr {5.5 - $code / 100.0}] 1.0
    }
}

# Run the post script on a folder and return its exit status and output
proc post {folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $root meas sweep_post.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

# Return the value printed under a name
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return none
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc slurp {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

set scratch [makeDirectory sweep_scratch]

test sweep-1.1 {every code measured, in order, with its own figures} -body {
    sweep_files $scratch/good
    lassign [post $scratch/good] status output
    set rows [sweep::read_codes $scratch/good/codes.txt]
    list $status [dict size $rows] \
        [near [lindex [dict get $rows 5] 0] 65e3 10] [near [lindex [dict get $rows 60] 0] 120e3 10] \
        [near [lindex [dict get $rows 0] 1] 5.5 0.01] [near [lindex [dict get $rows 63] 1] 4.87 0.01] \
        [near [lindex [dict get $rows 20] 2] 0 0.01] [regexp -line {^bp_codes: code 63: f0 123000} $output]
} -result {0 64 1 1 1 1 1 1}

test sweep-1.2 {extremes come from opposite ends for f0 and Q} -body {
    lassign [post $scratch/good] status output
    list [near [figure $output sweep_f0_min_hz] 60e3 10] [near [figure $output sweep_f0_max_hz] 123e3 20] \
        [near [figure $output sweep_q_min] 4.87 0.01] [near [figure $output sweep_q_max] 5.5 0.01] \
        [figure $output sweep_codes_measured] [figure $output sweep_f0_rises]
} -result {1 1 1 1 64 1}

test sweep-1.3 {a missing and a garbled code fail, and the rest are measured} -body {
    sweep_files $scratch/broken
    file delete $scratch/broken/bp_code17.txt
    file copy -force $cases/ac_garbled.txt $scratch/broken/bp_code40.txt
    lassign [post $scratch/broken] status output
    set rows [sweep::read_codes $scratch/broken/codes.txt]
    list $status [regexp -line {^bp_codes: code 17 failed: .*no AC data file} $output] \
        [regexp -line {^bp_codes: code 40 failed: .*not a number} $output] \
        [lindex [dict get $rows 17] 0] [lindex [dict get $rows 40] 0] [dict size $rows] \
        [figure $output sweep_codes_measured] [near [lindex [dict get $rows 63] 0] 123e3 20]
} -result {1 1 1 failed failed 64 62 1}

test sweep-1.4 {f0 that falls between two codes is named} -body {
    sweep_files $scratch/fall
    biquad $scratch/fall/bp_code31.txt 89e3 5.2 1.0
    lassign [post $scratch/fall] status output
    list $status [figure $output sweep_f0_rises] [regexp -line {^bp_codes: f0 does not rise from code 30 to 31$} $output]
} -result {0 0 1}

test sweep-1.5 {an empty run folder fails} -body {
    file delete -force $scratch/empty
    file mkdir $scratch/empty
    lassign [post $scratch/empty] status output
    list $status [figure $output sweep_codes_measured] [regexp {64 of 64 codes failed} $output]
} -result {1 0 1}

test sweep-2.1 {a results file reads into figures and failures} -body {
    write $scratch/codes.txt "code f0_hz q gain_db\n0 65403.1 5.13 0.89\n1 failed f0q: the peak lies at the edge\n"
    set rows [sweep::read_codes $scratch/codes.txt]
    list [dict get $rows 0] [lindex [dict get $rows 1] 0] [lrange [sweep::failures $rows] 0 1]
} -result {{65403.1 5.13 0.89} failed {{1 {f0q: the peak lies at the edge}} {2 {not in the results file}}}}

test sweep-2.2 {a garbled number fails} -body {
    sweep::read_codes $cases/codes_garbled.txt
} -returnCodes error -match glob -result {*not a number 'O.889455'*}

test sweep-2.3 {a code given twice fails} -body {
    sweep::read_codes $cases/codes_duplicate.txt
} -returnCodes error -match glob -result {*code 1 appears twice}

test sweep-2.4 {a code beyond the DAC fails} -body {
    sweep::read_codes [write $scratch/beyond.txt "64 65403.1 5.13 0.89\n"]
} -returnCodes error -match glob -result {*not an integer from 0 to 63*}

test sweep-2.5 {a missing figure fails} -body {
    sweep::read_codes [write $scratch/short.txt "3 65403.1 5.13\n"]
} -returnCodes error -match glob -result {*expected code, f0_hz, q and gain_db*}

test sweep-2.6 {a missing or empty file fails} -body {
    list [catch {sweep::read_codes $scratch/none.txt} one] $one \
        [catch {sweep::read_codes [write $scratch/blank.txt "code f0_hz q gain_db\n"]} two] $two
} -match glob -result {1 {no file *none.txt} 1 {*holds no codes}}

test sweep-3.1 {span names the codes of the lowest and highest values in both orders} -body {
    set rising {{0 70e3 5.1 0.9} {1 80e3 5.0 0.7} {2 90e3 4.9 0.8}}
    list [sweep::span $rising 1] [sweep::span $rising 2] [sweep::span $rising 3]
} -result {{70e3 0 90e3 2} {4.9 2 5.1 0} {0.7 1 0.9 0}}

test sweep-3.2 {falls finds each step down and none on a rising line} -body {
    list [sweep::falls {{0 70e3} {1 80e3} {2 79e3} {4 81e3} {5 81e3}}] [sweep::falls {{0 70e3} {1 80e3} {3 90e3}}]
} -result {{{1 2} {4 5}} {}}

test sweep-3.3 {the f0 difference is the transistors' from the model's, signed} -body {
    list [format %.3f [sweep::difference 101e3 100e3]] [format %.3f [sweep::difference 98e3 100e3]]
} -result {1.000 -2.000}

# Build a state of five corners from one results file, with the model given at some
proc page_state {rows models} {
    set state [dict create]
    foreach corner $sweep::corners {
        dict set state $corner [dict create status 0 seconds 150.0 rows $rows model missing schematic {gmdac, rstring}]
        if {[dict exists $models $corner]} {
            dict set state $corner model read
            dict set state $corner model_rows [dict get $models $corner]
        }
    }
    return $state
}

set facts [dict create date "1 January 2000" commit abc1234 changes "" config signoff/poltune.toml command "tclsh scripts/sweep_codes.tcl"]
set rows [dict create]
for {set code 0} {$code < 64} {incr code} {
    dict set rows $code [list [expr {60e3 + 1e3 * $code}] 5.0 0.5]
}

test sweep-4.1 {without the model's file the page says so and shows no model columns} -body {
    set problems [sweep::write_page $scratch/page.md [page_state $rows {}] $facts]
    set text [slurp $scratch/page.md]
    list $problems [regexp {The model's line was not run: \S+ is missing at every corner} $text] \
        [string match "*Model f0*" $text] [regexp -line {^\| 10 \| 70\.00 \| 5\.000 \| 0\.500 \|$} $text] \
        [regexp {Every code was measured at every corner} $text] [regexp {with gmdac and rstring simulated} $text]
} -result {0 1 0 1 1 1}

test sweep-4.2 {the model's figures and the f0 difference stand beside the transistors'} -body {
    set model [dict create 10 {68e3 4.9 0.4} 11 {failed {no peak}}]
    sweep::write_page $scratch/page.md [page_state $rows [dict create ss_hot $model]] $facts
    set text [slurp $scratch/page.md]
    list [regexp -line {^\| 10 \| 70\.00 \| 5\.000 \| 0\.500 \| 68\.00 \| 4\.900 \| 0\.400 \| \+2\.94 \|$} $text] \
        [regexp -line {^\| 11 \| 71\.00 \| 5\.000 \| 0\.500 \| failed \| failed \| failed \|  \|$} $text] \
        [regexp -line {^\| 12 \| 72\.00 \| 5\.000 \| 0\.500 \| missing \|} $text] \
        [regexp {not run at tt, ss_cold, ff_hot and ff_cold, where} $text]
} -result {1 1 1 1}

test sweep-4.3 {a failed code and a failed run are listed and counted} -body {
    set broken $rows
    dict set broken 7 {failed {f0q: a -3 dB edge lies outside the sweep}}
    set state [page_state $broken {}]
    dict set state ff_hot status "exit 1"
    set problems [sweep::write_page $scratch/page.md $state $facts]
    set text [slurp $scratch/page.md]
    list $problems [regexp -line {^- tt: code 7 failed: f0q: a -3 dB edge} $text] \
        [regexp -line {^- ff_hot: the signoff run failed \(exit 1\)} $text] [regexp -line {^\| tt \| 63 \|} $text]
} -result {6 1 1 1}

cleanupTests
