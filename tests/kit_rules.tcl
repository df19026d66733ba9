# Kit rule check on drawn layouts

package require tcltest
namespace import ::tcltest::*
configure -verbose {fail error}

cd [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder build/kit_rules
set start [clock milliseconds]

# Run the check and return its verdict, exit code and figures
proc check {gds cell} {
    global python
    set status [catch {exec $python scripts/kit_rules.py $gds $cell 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind pid child
        if {$kind eq "CHILDSTATUS"} {
            set code $child
        }
    }
    set verdict none
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^kit_rules: (PASS|FAIL|ERROR)} $line -> word]} {
            set verdict [string tolower $word]
        } elseif {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $verdict $code $figures
}

# Spaces are exact to the database unit, and a distance off the axes can
# read up to 2 nm low, because the tie reach is a 360-sided polygon.
proc same {figure expected measured} {
    if {$expected eq "inf" || $measured eq "inf"} {
        return [expr {$expected eq $measured}]
    }
    if {![string is double -strict $measured]} {
        return 0
    }
    set tolerance [expr {$figure eq "LU.b.max_distance" ? 0.002 : 0.0005}]
    expr {abs($expected - $measured) <= $tolerance}
}

# Compare one case with what it states
proc judge {name expected_verdict expected gds cell} {
    lassign [check $gds $cell] verdict code figures
    set codes {pass 0 fail 1 error 2}
    set ok [expr {$verdict eq $expected_verdict && $code == [dict get $codes $expected_verdict]}]
    set found {}
    foreach pair $expected {
        lassign [split $pair =] figure value
        set measured missing
        if {[dict exists $figures $figure]} {
            set measured [dict get $figures $figure]
        }
        lappend found $figure=$measured
        if {![same $figure $value $measured]} {
            set ok 0
        }
    }
    set result [expr {$ok ? "passed" : "FAILED"}]
    puts [format "kit_rules: %-20s expected %-5s %-45s measured %-5s (exit %d) %s: %s" \
        $name $expected_verdict [join $expected] $verdict $code [join $found] $result]
    return $ok
}

# draw the layouts
if {[catch {exec $python tests/cases/kit_rule_layouts.py $folder 2>@1} output]} {
    puts $output
    puts "kit_rules: the test layouts could not be drawn"
    puts "kit_rules: 0 passed, 1 failed"
    exit 1
}
puts $output

# run every case
set stream [open $folder/cases.tsv]
foreach row [split [string trim [read $stream]] \n] {
    lassign [split $row \t] name gds cell verdict figures text
    test kit_rules-$name $text -body {
        judge $name $verdict [split $figures] $gds $cell
    } -result 1
}
close $stream

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "kit_rules: [expr {([clock milliseconds] - $start) / 1000.0}] s"
puts "kit_rules: $passed passed, $failed failed"
exit [expr {$failed > 0}]
