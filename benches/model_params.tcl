# Model parameter measurements

source [file join [file dirname [info script]] run.tcl]

namespace eval model_params {
    variable measure_hz 1e5
    variable low_hz 1e3
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable order {
        corner vdd temp itail_filter itail_replica fit_codes measure_hz
        gm_f1 gm_f2 gm_f3 gm_s1 gm_s2 gm_s3 gm_r
        gm_f1_lf gm_f2_lf gm_f3_lf gm_s1_lf gm_s2_lf gm_s3_lf gm_r_lf
        c1 r1 cp_v1 g_v1 c2 r2 cp_v2 g_v2 c_out g_out
        c_rep c_z g_z r_precharge v_precharge t_cm t_step t_thr
        replica_offset hold_step cs ct cs_twin ct_twin c_in_p c_in_n
        sense_gain threshold_ratio cmp_offset cmp_delay ramp_code ramp_ratio ramp_decay
    }
}

# Complex arithmetic on {real imaginary} pairs

proc model_params::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model_params::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model_params::negate {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

proc model_params::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "model_params: division by a zero complex value"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Simulator output

# Read an ngspice wrdata table with a single scale and vector names
# A complex vector has two columns under its name. Returns a dict of name to the list of its
# values, pairs for a complex vector; the scale is under its own name.
proc model_params::read_table {path names {complex 0}} {
    variable number
    if {![file exists $path]} {
        error "model_params: no data file $path"
    }
    set stream [open $path r]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    if {[llength $lines] < 2} {
        error "model_params: $path holds no data"
    }

    # check the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [list [lindex $header 0]]
    foreach name $names {
        lappend expected $name
        if {$complex} {
            lappend expected $name
        }
    }
    if {[string tolower $header] ne [string tolower $expected]} {
        error "model_params: $path: expected columns '$expected', found '$header'"
    }

    # collect the columns
    set table [dict create [lindex $header 0] {}]
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $expected]} {
            error "model_params: $path: expected [llength $expected] numbers, got '$line'"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "model_params: $path: not a number '$word' in '$line'"
            }
        }
        dict lappend table [lindex $header 0] [expr {double([lindex $words 0])}]
        set column 1
        foreach name $names {
            if {$complex} {
                dict lappend table $name [list [expr {double([lindex $words $column])}] \
                                              [expr {double([lindex $words [expr {$column + 1}]])}]]
                incr column 2
            } else {
                dict lappend table $name [expr {double([lindex $words $column])}]
                incr column
            }
        }
    }
    return $table
}

# Return the value of a table's vector at the row whose scale equals the frequency
proc model_params::at {table scale name frequency} {
    set index [lsearch -exact -real [dict get $table $scale] $frequency]
    if {$index < 0} {
        error "model_params: no point at $frequency Hz in [dict get $table $scale]"
    }
    return [lindex [dict get $table $name] $index]
}

# Return the named measures of a log as numbers; a missing or garbled one is an error
proc model_params::require {text names deck} {
    variable number
    set found [measures $text]
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name] || ![regexp $number [dict get $found $name]]} {
            error "model_params: $deck printed no value for $name"
        }
        dict set values $name [expr {double([dict get $found $name])}]
    }
    return $values
}

# Turn an operating point written by wrdata into nodeset lines
proc model_params::write_nodesets {path target} {
    variable number
    if {![file exists $path]} {
        error "model_params: no operating point in $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $lines] != 2 || [llength $names] != [llength $values] || [llength $names] < 2} {
        error "model_params: $path is not an operating point"
    }
    set stream [open $target w]
    foreach name $names value $values {
        if {![regexp $number $value]} {
            close $stream
            error "model_params: $path: not a number '$value' for $name"
        }
        if {[string first # $name] < 0 && [string first ( $name] < 0} {
            puts $stream ".nodeset v($name)=$value"
        }
    }
    close $stream
}

# Netlist

# Return the words of the one instance of a kit device that joins the given nets
# The nets are the device's first two terminals, in either order.
proc model_params::device {lines model nets} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set index [lsearch -exact -nocase $words $model]
        if {![string match -nocase x* [lindex $words 0]] || $index < 3} {
            continue
        }
        if {[lsort [lrange $words 1 2]] eq [lsort $nets]} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "model_params: found [llength $found] $model devices between $nets, not one; the measurement needs the extracted netlist"
    }
    return [lindex $found 0]
}

# Return a device's w and l in metres
proc model_params::size {words} {
    set size [dict create]
    foreach word $words {
        if {[regexp -nocase {^(w|l)=([0-9.eE+-]+)(u?)$} $word -> key value unit]} {
            dict set size [string tolower $key] [expr {$value * ($unit eq "" ? 1.0 : 1e-6)}]
        }
    }
    if {![dict exists $size w] || ![dict exists $size l]} {
        error "model_params: no w and l in '[join $words]'"
    }
    return $size
}

# Write the probe copy of the extracted core
# The leads of C1 and C2 get ports of their own at the v1 and v2 ends, and VDTA3's n input is
# cut off out onto out_sense, so that the deck can measure each port's current.
proc model_params::probe_core {netlist path} {
    lassign [subcircuit $netlist core] ports lines
    set result {}
    set moved [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set index [lsearch -exact -nocase $words rppd]
        foreach {node lead} {xfilter_xloop_v1 v1_lead xfilter_xloop_v2 v2_lead} {
            if {$index == 4 && [lsort [lrange $words 1 2]] eq [lsort [list $node ${node}c]]} {
                lset words [expr {[lindex $words 1] eq $node ? 1 : 2}] $lead
                set line [join $words]
                dict incr moved $lead
            }
        }
        lappend result $line
    }
    set result [cut_gate $result out {tf3 xfilter_xloop_xvdta3_fm2} out_sense]
    foreach port {v1_lead v2_lead} {
        if {![dict exists $moved $port] || [dict get $moved $port] != 1} {
            set count [expr {[dict exists $moved $port] ? [dict get $moved $port] : 0}]
            error "model_params: $count devices moved onto $port in the core's netlist, not one; the measurement needs the extracted core"
        }
    }
    write_subcircuit $path "core, extracted, with the leads of C1 and C2 and the n input of VDTA3 on ports of their own" \
        core_probe "$ports xfilter_xloop_v1 v1_lead xfilter_xloop_v2 v2_lead out_sense" $result
}

# Write a copy of the extracted core with some of its inner nets on ports
proc model_params::expose_core {netlist name nets path} {
    lassign [subcircuit $netlist core] ports lines
    foreach net $nets {
        set count 0
        foreach line $lines {
            incr count [llength [lsearch -all -exact [lrange [regexp -all -inline {\S+} $line] 1 end] $net]]
        }
        if {$count == 0} {
            error "model_params: no net $net in the core's netlist; the measurement needs the extracted core"
        }
    }
    write_subcircuit $path "core, extracted, with [join $nets {, }] on ports" $name "$ports [join $nets]" $lines
}

# Return the kit sizes of the replica's and the ramp sense's capacitors as .param lines
proc model_params::capacitor_params {} {
    global env
    lassign [subcircuit $env(SIGNOFF_NETLIST) core] ports core
    lassign [subcircuit $env(SIGNOFF_NETLIST) ramp_sense] ports sense
    set params {}
    foreach {name lines nets} [list c_rep $core {z vss} cs $sense {z inp} ct_twin $sense {inp vss} \
                                   cs_twin $sense {vss inn} ct $sense {inn step}] {
        set size [size [device $lines cap_cmim $nets]]
        lappend params ".param ${name}_w=[dict get $size w] ${name}_l=[dict get $size l]"
    }
    return $params
}

# Simulation

# Stage a deck, find its operating point, and run the deck with that point as nodesets
# The kit's MOS model needs a thousand Newton steps and gmin stepping for a cold operating point
# of the DAC, and every AC or DC analysis starts cold. Nodesets from a first run of the deck with
# its control section cut to an operating point bring each later one down to a few steps. They
# only seed the Newton iteration, so the points found are the circuit's own.
proc model_params::run {deck name params} {
    global env
    set folder $env(SIGNOFF_DIR)
    set nodesets [file join $folder ${name}_nodeset.spice]
    set path [stage $deck ${name}_op $params]
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {![regsub {\.control.*\.endc} $text ".control\nop\nset wr_singlescale\nset wr_vecnames\nwrdata ${name}_op.txt all\nquit\n.endc" text]} {
        error "model_params: $deck has no control section"
    }
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    file delete [file join $folder ${name}_op.txt]
    simulate $path
    write_nodesets [file join $folder ${name}_op.txt] $nodesets
    lappend params ".include $nodesets"
    return [simulate [stage $deck $name $params]]
}

# Return the code pins of a code as .param lines
proc model_params::code_params {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "model_params: code '$code' is not 0 to 63"
    }
    set params {}
    foreach bit {5 4 3 2 1 0} {
        lappend params ".param code$bit=[expr {($code >> $bit) & 1}]"
    }
    return $params
}

# Stop unless the caller works in the run folder, where the decks write their data
proc model_params::in_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || [file normalize [pwd]] ne [file normalize $env(SIGNOFF_DIR)]} {
        error "model_params: call the measurements from the run folder \$SIGNOFF_DIR"
    }
}

# Report a part's time
proc model_params::timed {part script} {
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    puts [format "model_params: %s took %.1f s" $part [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $result
}

# Figures from the simulation data

# Return the filter's figures at one frequency from the five excitations of core_ac
# ports holds the tables of the excitations in order: out_sense, in3, v1, v2 and out. Each
# transconductance is read from the input that the bandpass drives, because a stage's two inputs
# differ by its mirror's lag: gm_f1, gm_f3 and gm_s3 from out, the others from in3, v1 and v2.
proc model_params::core_figures {ports frequency} {
    if {[llength $ports] != 5} {
        error "model_params: core_figures needs five excitations, got [llength $ports]"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set names {i_hold1 i_hold2 i_hold_out i_lead1 i_lead2 i_sense v_v1 v_v2 v_out v_out_sense v_in3 v_v1c v_v2c}
    set index 0
    foreach table $ports {
        foreach name $names {
            set $name [at $table frequency $name $frequency]
        }
        switch $index {
            0 {
                # current into out from the core alone, the n input of VDTA3 driven
                set gm_f3 [divide [add $i_hold_out $i_sense] [negate $v_out_sense]]
            }
            1 {
                set gm_f2 [divide $i_hold2 $v_in3]
            }
            2 {
                set gm_s1 [divide $i_hold2 $v_v1]
                set y_v1 [divide [add $i_hold1 $i_lead1] [negate $v_v1]]
                set lead1 [divide [subtract $v_v1 $v_v1c] $i_lead1]
                set load1 [divide $i_lead1 $v_v1c]
            }
            3 {
                set gm_s2 [divide $i_hold_out $v_v2]
                set y_v2 [divide [add $i_hold2 $i_lead2] [negate $v_v2]]
                set lead2 [divide [subtract $v_v2 $v_v2c] $i_lead2]
                set load2 [divide $i_lead2 $v_v2c]
            }
            4 {
                set gm_f1 [divide $i_hold1 [negate $v_out]]
                set gm_s3 [divide $i_hold2 [negate $v_out]]
                set y_out [divide $i_hold_out [negate $v_out]]
            }
        }
        incr index
    }
    set y_out [subtract $y_out $gm_f3]
    dict create gm_f1 $gm_f1 gm_f2 $gm_f2 gm_f3 $gm_f3 gm_s1 $gm_s1 gm_s2 $gm_s2 gm_s3 $gm_s3 \
        c1 [expr {[lindex $load1 1] / $omega}] r1 [lindex $lead1 0] \
        cp_v1 [expr {[lindex $y_v1 1] / $omega}] g_v1 [lindex $y_v1 0] \
        c2 [expr {[lindex $load2 1] / $omega}] r2 [lindex $lead2 0] \
        cp_v2 [expr {[lindex $y_v2 1] / $omega}] g_v2 [lindex $y_v2 0] \
        c_out [expr {[lindex $y_out 1] / $omega}] g_out [lindex $y_out 0]
}

# Return the Thevenin resistance and open-circuit level of the precharge divider
# Each line holds two points of the current into z against the forced level, with the
# precharge off (idle) and on; the divider's current is their difference.
proc model_params::thevenin {idle precharge} {
    set lines {}
    foreach points [list $idle $precharge] {
        if {[llength $points] != 2} {
            error "model_params: the precharge lines need two points each, got [llength $points]"
        }
        lassign $points first second
        lassign $first v1 i1
        lassign $second v2 i2
        if {$v2 == $v1} {
            error "model_params: the precharge points share one level, $v1 V"
        }
        set slope [expr {($i2 - $i1) / ($v2 - $v1)}]
        lappend lines [list [expr {$i1 - $slope * $v1}] $slope]
    }
    lassign $lines line_idle line_precharge
    set offset [expr {[lindex $line_precharge 0] - [lindex $line_idle 0]}]
    set slope [expr {[lindex $line_precharge 1] - [lindex $line_idle 1]}]
    if {$slope >= 0} {
        error "model_params: the precharge divider does not pull z back (slope $slope A/V)"
    }
    dict create r_precharge [expr {-1.0 / $slope}] v_precharge [expr {-$offset / $slope}]
}

# Interpolate a sampled waveform at a time
proc model_params::sample {times values time} {
    set count [llength $times]
    if {$count < 2 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "model_params: $time s lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Return the time at which a waveform falls through a level, the one fall there must be
proc model_params::falling {times values level} {
    set found {}
    set previous [lindex $values 0]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set value [lindex $values $k]
        if {$previous >= $level && $value < $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend found [expr {$t0 + ($t1 - $t0) * ($previous - $level) / ($previous - $value)}]
        } elseif {$previous < $level && $value >= $level} {
            error "model_params: the waveform rises through $level at [lindex $times $k] s"
        }
        set previous $value
    }
    if {[llength $found] != 1} {
        error "model_params: the waveform falls through $level [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Return the ramp's figures from the transient of one ramp
# Samples are taken 5 ns before release and before the strobe eight clocks later, the hold
# node 100 ns after release, and inp over the ramp from 1 us after release.
proc model_params::ramp_figures {table period} {
    set times [dict get $table time]
    set release [falling $times [dict get $table auto_zero] [expr {[lindex [dict get $table supply] 0] / 2.0}]]
    set before [expr {$release - 5e-9}]
    set strobe [expr {$release + 8 * $period - 5e-9}]
    set early [expr {$release + $period}]
    foreach {name time} [list z_start $before z_end $strobe z_early $early] {
        set $name [sample $times [dict get $table z] $time]
    }
    foreach {name time} [list inp_early $early inp_end $strobe] {
        set $name [sample $times [dict get $table inp] $time]
    }
    set t_cm [sample $times [dict get $table t_cm] $before]
    set t_step [sample $times [dict get $table t_step] $before]
    set n_stored [sample $times [dict get $table n] $before]
    set n_held [sample $times [dict get $table n] [expr {$release + 100e-9}]]
    if {$t_step <= $t_cm} {
        error "model_params: t_step ($t_step V) is not above t_cm ($t_cm V) at release"
    }
    if {$z_end <= $z_start || $z_end <= $z_early} {
        error "model_params: z did not rise over the ramp ($z_start, $z_early, $z_end V)"
    }

    # read the ramp's bend from its slope over the second and third clocks against the seventh and eighth
    set slopes {}
    foreach first {1 6} {
        set from [sample $times [dict get $table z] [expr {$release + $first * $period}]]
        set to [sample $times [dict get $table z] [expr {$release + ($first + 2) * $period}]]
        lappend slopes [expr {($to - $from) / (2 * $period)}]
    }
    lassign $slopes early late
    if {$early <= 0 || $late <= 0} {
        error "model_params: z does not rise over the ramp's early and late clocks ($early, $late V/s)"
    }
    dict create ramp_decay [expr {log($early / $late) / (5 * $period)}] \
        ramp_ratio [expr {($z_end - $z_start) / ($t_step - $t_cm)}] \
        replica_offset [expr {$n_stored - $t_cm}] hold_step [expr {$n_held - $n_stored}] \
        sense_gain [expr {($inp_end - $inp_early) / ($z_end - $z_early)}]
}

# Return the comparator's figures from the bisection's printout
proc model_params::comparator_figures {values} {
    dict with values {
        if {$high <= $low || $high - $low > 1e-3} {
            error "model_params: the bisection ended on $low to $high of vdd, not a narrow bracket"
        }
        if {$high_rise <= $low_rise} {
            error "model_params: the rise that set q ($high_rise V) is not above the one that did not ($low_rise V)"
        }
        if {$q_first > $vd / 2} {
            error "model_params: the cycle before the timed decision set q"
        }
        if {$delay <= 0} {
            error "model_params: q rose $delay s after the strobe"
        }
    }
    dict create threshold_ratio [expr {([dict get $values low_rise] + [dict get $values high_rise]) / 2.0 / [dict get $values vd]}] \
        cmp_offset [expr {-([dict get $values low_input] + [dict get $values high_input]) / 2.0}] \
        cmp_delay [dict get $values delay]
}

# Return the capacitance seen by a drive, from its current and voltage at a frequency
proc model_params::capacitance {current voltage frequency} {
    expr {[lindex [divide [negate $current] $voltage] 1] / (2 * acos(-1) * $frequency)}
}

# Return the mean of a list and its spread as a fraction of the mean
proc model_params::mean {values} {
    if {[llength $values] == 0} {
        error "model_params: no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set spread [expr {$mean == 0 ? 0.0 : ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / abs($mean)}]
    list $mean $spread
}

# Measurements at the corner

# Return the corner's name, supply and temperature, the last two as the simulator took them
proc model_params::corner {} {
    in_folder
    global env
    set log [simulate [stage model/caps model_corner [capacitor_params]]]
    if {![regexp -line {^Doing analysis at TEMP = ([-+0-9.eE]+)} $log -> temp]} {
        error "model_params: the simulator gave no temperature"
    }
    set values [require $log supply caps]
    dict create corner $env(SIGNOFF_CORNER) vdd [dict get $values supply] temp [expr {double($temp)}]
}

# Return the unit tail currents of the filter line (rep_on low) and the replica line (rep_on high)
# Each quarter of the codes runs from nodesets at its own lowest code. An operating point
# converges in a few steps from nodesets with a few low bits fewer on. A bit that must turn off
# (its inverter), or bit 4 or 5 turning on from code 0 at ss_cold and ss_hot, took gmin stepping
# of about a second each.
proc model_params::dac {} {
    in_folder
    set result [dict create]
    foreach line {0 1} name {itail_filter itail_replica} column {filter replica} {
        set codes {}
        set values {}
        foreach {first last} {0 15 16 31 32 47 48 63} {
            file delete dac_tails.txt
            run model/dac model_dac_${name}_$first [list ".param line=$line first_code=$first last_code=$last" {*}[code_params $first]]
            set table [read_table dac_tails.txt {filter replica}]
            lappend codes {*}[dict get $table codes]
            lappend values {*}[dict get $table $column]
        }
        for {set code 0} {$code < 64} {incr code} {
            if {[lindex $codes $code] != $code} {
                error "model_params: the DAC runs gave codes '$codes', not 0 to 63"
            }
        }
        foreach value $values {
            if {$value <= 0} {
                error "model_params: a unit tail of the $column line carries $value A"
            }
        }
        dict set result $name $values
    }
    return $result
}

# Return the filter's transconductances and node admittances at the fit codes
# Single capacitances and resistances are the mean over the fit codes.
proc model_params::core_ac {codes} {
    in_folder
    global env
    variable measure_hz
    variable low_hz
    probe_core $env(SIGNOFF_NETLIST) core_probe.spice
    set names {gm_f1 gm_f2 gm_f3 gm_s1 gm_s2 gm_s3}
    set result [dict create fit_codes $codes measure_hz $measure_hz]
    foreach code $codes {
        set ports {}
        foreach port {0 1 2 3 4} {
            file delete core_ac_port$port.txt
        }
        run model/core_ac model_core_ac_$code [code_params $code]
        foreach port {0 1 2 3 4} {
            lappend ports [read_table core_ac_port$port.txt \
                               {i_hold1 i_hold2 i_hold_out i_lead1 i_lead2 i_sense v_v1 v_v2 v_out v_out_sense v_in3 v_v1c v_v2c} 1]
        }
        set high [core_figures $ports $measure_hz]
        set low [core_figures $ports $low_hz]
        foreach name $names {
            dict lappend result $name [dict get $high $name]
            dict lappend result ${name}_lf [lindex [dict get $low $name] 0]
        }
        foreach name {g_v1 g_v2 g_out c1 r1 cp_v1 c2 r2 cp_v2 c_out} {
            dict lappend result $name [dict get $high $name]
        }
    }
    foreach name {c1 r1 cp_v1 c2 r2 cp_v2 c_out} {
        lassign [mean [dict get $result $name]] value spread
        dict set result $name $value
        dict set result spread_$name $spread
    }
    return $result
}

# Return the replica stage's transconductance, the capacitance and conductance on z in the release
# state, the string's taps and the precharge divider, at the fit codes
proc model_params::replica {codes} {
    in_folder
    global env
    variable measure_hz
    variable low_hz
    expose_core $env(SIGNOFF_NETLIST) core_replica {xreplica_p xreplica_n} core_replica.spice
    set result [dict create]
    set c_z {}
    foreach code $codes {
        foreach file {replica_p.txt replica_z.txt replica_precharge.txt} {
            file delete $file
        }
        set log [run model/replica model_replica_$code [code_params $code]]
        set drive_p [read_table replica_p.txt {i_z v_p v_z} 1]
        set drive_z [read_table replica_z.txt {i_z v_p v_z} 1]
        set gm [divide [at $drive_p frequency i_z $measure_hz] [at $drive_p frequency v_p $measure_hz]]
        set gm_low [divide [at $drive_p frequency i_z $low_hz] [at $drive_p frequency v_p $low_hz]]
        set y_z [divide [negate [at $drive_z frequency i_z $measure_hz]] [at $drive_z frequency v_z $measure_hz]]
        dict lappend result gm_r $gm
        dict lappend result gm_r_lf [lindex $gm_low 0]
        dict lappend result g_z [lindex $y_z 0]
        lappend c_z [expr {[lindex $y_z 1] / (2 * acos(-1) * $measure_hz)}]

        # take the taps and the divider from the first fit code; neither depends on the code
        if {$code eq [lindex $codes 0]} {
            dict for {name value} [require $log {t_cm t_step t_thr} replica] {
                dict set result $name $value
            }
            set table [read_table replica_precharge.txt {forced_idle i_idle forced_precharge i_precharge}]
            set idle {}
            set precharge {}
            foreach level [dict get $table forced_idle] current [dict get $table i_idle] \
                level_on [dict get $table forced_precharge] current_on [dict get $table i_precharge] {
                lappend idle [list $level $current]
                lappend precharge [list $level_on $current_on]
            }
            set result [dict merge $result [thevenin $idle $precharge]]
        }
    }
    lassign [mean $c_z] value spread
    dict set result c_z $value
    dict set result spread_c_z $spread
    return $result
}

# Return the figures of one ramp at a code, from the calibration's control sequence
proc model_params::ramp {code} {
    in_folder
    file delete ramp.txt
    run model/ramp model_ramp [code_params $code]
    set table [read_table ramp.txt {supply auto_zero z n t_cm t_step inp}]
    return [dict merge [ramp_figures $table 1e-6] [dict create ramp_code $code]]
}

# Return the capacitors, the other capacitance on the comparator inputs, and the threshold,
# offset and delay of the ramp sense with the comparator
proc model_params::ramp_sense {} {
    in_folder
    variable measure_hz
    file delete caps.txt
    simulate [stage model/caps model_caps [capacitor_params]]
    set table [read_table caps.txt {i_c_rep i_cs i_ct i_cs_twin i_ct_twin} 1]
    set result [dict create]
    foreach name {c_rep cs ct cs_twin ct_twin} {
        dict set result $name [capacitance [at $table frequency i_$name $measure_hz] {1.0 0.0} $measure_hz]
    }

    # other capacitance on inp and inn
    foreach file {sense_inp.txt sense_inn.txt} {
        file delete $file
    }
    simulate [stage model/sense_ac model_sense_ac {}]
    foreach input {inp inn} own {{cs ct_twin} {cs_twin ct}} {
        set table [read_table sense_$input.txt {i_drive v_drive} 1]
        set total [capacitance [at $table frequency i_drive $measure_hz] [at $table frequency v_drive $measure_hz] $measure_hz]
        dict set result c_in_[string index $input 2] \
            [expr {$total - [dict get $result [lindex $own 0]] - [dict get $result [lindex $own 1]]}]
    }

    # threshold, offset and delay
    set log [run model/sense_tran model_sense_tran {}]
    set values [require $log {low high low_rise high_rise low_input high_input vd q_first delay} sense_tran]
    return [dict merge $result [comparator_figures $values]]
}

# Run every measurement and return all the parameters
proc model_params::measure_all {{codes {0 21 42 63}} {ramp_code 32}} {
    set params [timed corner {corner}]
    set params [dict merge $params [timed dac {dac}]]
    set params [dict merge $params [timed core_ac {core_ac $codes}]]
    set params [dict merge $params [timed replica {replica $codes}]]
    set params [dict merge $params [timed ramp {ramp $ramp_code}]]
    set params [dict merge $params [timed ramp_sense {ramp_sense}]]
    return $params
}

# Run the filter's measurements alone and return their parameters, with the names to write
proc model_params::measure_filter {codes} {
    set params [timed corner {corner}]
    set params [dict merge $params [timed dac {dac}]]
    set params [dict merge $params [timed core_ac {core_ac $codes}]]
    set names {
        corner vdd temp itail_filter itail_replica fit_codes measure_hz
        gm_f1 gm_f2 gm_f3 gm_s1 gm_s2 gm_s3 gm_f1_lf gm_f2_lf gm_f3_lf gm_s1_lf gm_s2_lf gm_s3_lf
        c1 r1 cp_v1 g_v1 c2 r2 cp_v2 g_v2 c_out g_out
    }
    return [list $params $names]
}

# Parameter file

# Write the parameters as 'name value ...' lines; a missing or malformed one is an error
# Per-code figures start with their count, complex ones as real and imaginary pairs.
proc model_params::write {path params {names {}}} {
    variable order
    variable number
    if {$names eq {}} {
        set names $order
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model_params: no value for $name"
        }
    }
    set codes [dict get $params fit_codes]
    set count [llength $codes]
    if {$count == 0} {
        error "model_params: no fit codes"
    }
    foreach code $codes {
        code_params $code
    }

    set lines [list "# poltune model parameters at [dict get $params corner], SI units" \
                   "# Complex figures are real and imaginary parts at measure_hz, and g_*, c_*, cp_*, r1 and r2 are read there too." \
                   "# gm_f1, gm_f3 and gm_s3 are read from out, the filter's other gm from in3, v1 and v2." \
                   "# cmp_offset is positive when q rises with inp below inn by that much." \
                   "# cmp_delay is timed 1% of vdd above the threshold."]
    foreach name [lsort [dict keys $params spread_*]] {
        lappend lines [format "# %s is the mean over the fit codes, spread %.3g%%" \
                           [string range $name 7 end] [expr {100 * [dict get $params $name]}]]
    }
    foreach name $names {
        set value [dict get $params $name]
        if {$name eq "corner"} {
            if {![regexp {^\w+$} $value]} {
                error "model_params: corner '$value' is not a name"
            }
            lappend lines "corner $value"
            continue
        }
        if {$name eq "fit_codes"} {
            lappend lines "fit_codes $count [join $codes]"
            continue
        }
        if {$name in {itail_filter itail_replica}} {
            set shape 64
        } elseif {[string match gm_* $name] && ![string match *_lf $name]} {
            set shape pairs
        } elseif {[string match gm_*_lf $name] || $name in {g_v1 g_v2 g_out g_z}} {
            set shape counted
        } else {
            set shape 1
        }
        set words {}
        switch $shape {
            64 {
                if {[llength $value] != 64} {
                    error "model_params: $name has [llength $value] values, not 64"
                }
                set flat $value
            }
            pairs {
                if {[llength $value] != $count} {
                    error "model_params: $name has [llength $value] values for $count fit codes"
                }
                set flat {}
                foreach pair $value {
                    if {[llength $pair] != 2} {
                        error "model_params: $name has '$pair', not a real and imaginary part"
                    }
                    lappend flat {*}$pair
                }
                lappend words $count
            }
            counted {
                if {[llength $value] != $count} {
                    error "model_params: $name has [llength $value] values for $count fit codes"
                }
                set flat $value
                lappend words $count
            }
            1 {
                if {[llength $value] != 1} {
                    error "model_params: $name has [llength $value] values, not one"
                }
                set flat $value
            }
        }
        foreach item $flat {
            if {![regexp $number $item] || ![string is double -strict $item]} {
                error "model_params: $name has '$item', not a number"
            }
            lappend words [format %.10g $item]
        }
        lappend lines "$name [join $words]"
    }
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
}
