# Command bench helpers

set root [file normalize [file join [file dirname [info script]] ..]]

# Stop unless signoff has set up the run
proc require_signoff {bench} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "Error: $bench: $name is not set; run this through signoff"
            exit 2
        }
    }
    return $env(SIGNOFF_DIR)
}

# Copy a deck into the run folder with its includes resolved and params added
proc stage {deck name params} {
    global root env
    set stream [open [file join $root benches $deck.sp] r]
    set text [read $stream]
    close $stream
    set text [string map [list {$ROOT} $root header.spice $env(SIGNOFF_HEADER) cells.spice $env(SIGNOFF_NETLIST)] $text]
    set lines [split $text \n]
    set text [join [linsert $lines 1 {*}$params] \n]
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Run ngspice in the run folder and return its output; any error stops the bench
proc simulate {deck} {
    set log [file rootname $deck].log
    puts "run: [file tail $deck]"
    set status [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {$status || [regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted} $text problem]} {
        if {![info exists problem]} {
            set problem $message
        }
        puts stderr "Error: ngspice failed on [file tail $deck]: $problem (see $log)"
        exit 1
    }
    return $text
}

# Read 'name = value' lines of .meas
proc measures {text} {
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $text] {
        dict set found [string tolower $name] $value
    }
    return $found
}

# Return the named measures as numbers; a missing one stops the bench
proc require_measures {found names deck} {
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            puts stderr "Error: $deck printed no value for $name"
            exit 1
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}

# Read the landed code from the end_code measures
proc landed_code {values half} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set code [expr {$code * 2 + ([dict get $values end_code$bit] > $half)}]
    }
    return $code
}

# Link the compiled logic into the run folder, since d_cosim lowers the case of its path
proc link_logic {} {
    global root env
    set logic [file join $root build logic poltune_cal.vvp]
    if {![file exists $logic]} {
        puts stderr "Error: $logic is missing; run make rtl"
        exit 2
    }
    set link [file join $env(SIGNOFF_DIR) poltune_cal.vvp]
    file delete $link
    file link -symbolic $link $logic
}

# Return the ports and the device lines of a subcircuit, continuations joined
proc subcircuit {path name} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set text [regsub -all {\n\+} $text " "]
    set ports {}
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} {
                set inside 1
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            return [list [string trim $ports] $lines]
        } else {
            lappend lines $line
        }
    }
    error "no subcircuit $name in $path"
}

# Cut a gate off its net and give it a port of its own. The gate is the one device on the net
# whose channel joins the two nets given.
proc cut_gate {lines net ends port} {
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [llength $words] > 5 && [lindex $words 2] eq $net
                && [lsort [list [lindex $words 1] [lindex $words 3]]] eq [lsort $ends]} {
            lset words 2 $port
            set line [join $words]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "found $found devices with gate $net between $ends, not one; the bench needs the extracted core"
    }
    return $result
}

# Write a subcircuit under a comment line
proc write_subcircuit {path comment name ports lines} {
    set stream [open $path w]
    puts $stream "* $comment"
    puts $stream ".subckt $name $ports"
    puts $stream [join $lines \n]
    puts $stream ".ends $name"
    close $stream
}
