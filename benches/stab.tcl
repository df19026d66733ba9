# Loop-gain bench on the extracted core

source [file join [file dirname [info script]] run.tcl]

set folder [require_signoff stab]
cd $folder

# Cut a gate off its net in the core's netlist and give it a port of its own. The gate is the
# one device on the net whose channel joins the two nets given.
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
        puts stderr "Error: stab: found $found devices with gate $net between $ends in the core's netlist, not one; the bench needs the extracted core"
        exit 2
    }
    return $result
}

# copy the extracted core with the two loops opened
set stream [open $env(SIGNOFF_NETLIST) r]
set lines {}
set ports {}
while {[gets $stream line] >= 0} {
    if {$ports eq {}} {
        regexp -nocase {^\.subckt core (.*)$} $line -> ports
    } elseif {[regexp -nocase {^\.ends} $line]} {
        break
    } else {
        lappend lines $line
    }
}
close $stream
if {$ports eq {} || $lines eq {}} {
    puts stderr "Error: stab: no subcircuit core in $env(SIGNOFF_NETLIST)"
    exit 2
}
set lines [cut_gate $lines out {tf3 xfilter_xloop_xvdta3_fm2} out_sense]
set lines [cut_gate $lines xreplica_n {tfr xreplica_xstage_fm2} n_gate]
set stream [open [file join $folder core_open.spice] w]
puts $stream "* core, extracted, with the n input of VDTA3 on out_sense and the replica stage's n input on n_gate"
puts $stream ".subckt core_open $ports out_sense n_gate"
puts $stream [join $lines \n]
puts $stream ".ends core_open"
close $stream
puts "stab: opened the out loop at VDTA3's n input and the replica loop at its stage's n input"

# run both loops
set found [require_measures [measures [simulate [stage stab/loop stab_loop {}]]] \
               {n_balance out_unity_hz out_pm_deg out_peak_db replica_unity_hz replica_pm_deg} stab_loop]
dict for {name value} $found {
    puts "$name = $value"
}
puts "pm_deg = [dict get $found out_pm_deg]"
puts "pm_deg = [dict get $found replica_pm_deg]"
