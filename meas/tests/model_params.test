# Tests of the model parameter measurements

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. benches model_params.tcl]
set cases [file normalize [file join [file dirname [info script]] .. .. tests cases]]
set scratch [makeDirectory model_params_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc near_pair {value expected tolerance} {
    set scale [expr {hypot([lindex $expected 0], [lindex $expected 1])}]
    expr {hypot([lindex $value 0] - [lindex $expected 0], [lindex $value 1] - [lindex $expected 1]) <= $tolerance * $scale}
}

# Complex helpers for the network below
proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc plus {args} {
    set sum {0.0 0.0}
    foreach a $args {
        set sum [model_params::add $sum $a]
    }
    return $sum
}

# Write the five excitations of core_ac for a linear filter with known figures
# in1 and in4 sit at zero; the lead of node k is r in series with c; the gate on out_sense
# has the admittance y_gate.
proc filter_tables {figures frequencies} {
    set tables {}
    foreach port {0 1 2 3 4} {
        set table [dict create frequency $frequencies]
        foreach f $frequencies {
            set w [expr {2 * acos(-1) * $f}]
            dict with figures {}
            set drive [dict create out_sense {0 0} in3 {0 0} v1 {0 0} v2 {0 0} out {0 0}]
            switch $port {
                0 { dict set drive out_sense {-1.0 0.0} }
                1 { dict set drive in3 {1.0 0.0} }
                2 { dict set drive v1 {1.0 0.0} }
                3 { dict set drive v2 {1.0 0.0} }
                4 { dict set drive out {1.0 0.0}; dict set drive out_sense {1.0 0.0} }
            }
            dict with drive {}
            set lead1 [model_params::divide {1.0 0.0} [list $r1 [expr {-1.0 / ($w * $c1)}]]]
            set lead2 [model_params::divide {1.0 0.0} [list $r2 [expr {-1.0 / ($w * $c2)}]]]
            set y1 [list $g_v1 [expr {$w * $cp_v1}]]
            set y2 [list $g_v2 [expr {$w * $cp_v2}]]
            set yo [list $g_out [expr {$w * $c_out}]]
            set i_lead1 [times $lead1 $v1]
            set i_lead2 [times $lead2 $v2]
            set v_v1c [model_params::subtract $v1 [times [list $r1 0] $i_lead1]]
            set v_v2c [model_params::subtract $v2 [times [list $r2 0] $i_lead2]]
            set dev1 [plus [model_params::negate [times $gm_f1 $out]] [model_params::negate [times $y1 $v1]]]
            set dev2 [plus [times $gm_f2 $in3] [times $gm_s1 $v1] [model_params::negate [times $gm_s3 $out]] \
                          [model_params::negate [times $y2 $v2]]]
            set core_out [plus [model_params::negate [times $gm_f3 $out_sense]] [times $gm_s2 $v2] \
                              [model_params::negate [times [model_params::subtract $yo $y_gate] $out]]]
            set i_sense [times $y_gate $out_sense]
            set values [dict create i_hold1 [model_params::subtract $dev1 $i_lead1] \
                            i_hold2 [model_params::subtract $dev2 $i_lead2] \
                            i_hold_out [model_params::subtract $core_out $i_sense] i_lead1 $i_lead1 i_lead2 $i_lead2 \
                            i_sense $i_sense v_v1 $v1 v_v2 $v2 v_out $out v_out_sense $out_sense v_in3 $in3 \
                            v_v1c $v_v1c v_v2c $v_v2c]
            dict for {name value} $values {
                dict lappend table $name $value
            }
        }
        lappend tables $table
    }
    return $tables
}

set filter [dict create gm_f1 {5.3e-6 -6.8e-8} gm_f2 {1.2e-6 -4.6e-8} gm_f3 {9.9e-6 -8.0e-8} \
                gm_s1 {5.4e-6 -9.1e-8} gm_s2 {9.9e-6 -1.1e-7} gm_s3 {1.2e-6 -6.3e-8} \
                c1 8.1e-12 r1 2380.0 cp_v1 4.4e-14 g_v1 1.6e-8 c2 8.0e-12 r2 2500.0 cp_v2 1.3e-13 g_v2 4.0e-8 \
                c_out 3.0e-13 g_out 6.6e-8 y_gate {0.0 2.4e-9}]

# Write a ramp transient: release at 8.995 us, where rep_rst crosses half the supply, z rising
# from there at a known slope, n jumping just after it
proc ramp_table {path {rising 0} {decay 0.0}} {
    set stream [open $path w]
    puts $stream " time supply auto_zero z n t_cm t_step inp"
    for {set k 0} {$k <= 1800} {incr k} {
        set t [expr {$k * 1e-8}]
        set after [expr {max(0.0, $t - 8.995e-6)}]
        set high [expr {$rising ? ($t >= 9e-6) : ($t < 9e-6)}]
        set auto_zero [expr {$high ? 1.2 : 0.0}]
        set z [expr {$decay > 0 ? 0.6006 + 3e4 * (1 - exp(-$decay * $after)) / $decay : 0.6006 + 3e4 * $after}]
        set n [expr {0.6006 + ($t >= 9.01e-6 ? 2e-4 : 0.0)}]
        set inp [expr {0.637 + 0.67 * 3e4 * $after}]
        puts $stream [format " %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" $t 1.2 $auto_zero $z $n 0.6 0.615 $inp]
    }
    close $stream
}

test model-1.1 {a row short of a number fails} -body {
    model_params::read_table $cases/model_table_short.txt {i_z v_p} 1
} -returnCodes error -match glob -result {*expected 5 numbers*}

test model-1.2 {a garbled number fails} -body {
    model_params::read_table $cases/model_table_garbled.txt {i_z v_p} 1
} -returnCodes error -match glob -result {*not a number 'nan'*}

test model-1.3 {a missing file fails} -body {
    model_params::read_table $scratch/none.txt {i_z v_p} 1
} -returnCodes error -match glob -result {*no data file*}

test model-1.4 {columns in another order fail} -body {
    model_params::read_table $cases/model_table_garbled.txt {v_p i_z} 1
} -returnCodes error -match glob -result {*expected columns*}

test model-1.5 {values and the frequency lookup} -body {
    set stream [open $scratch/t.txt w]
    puts $stream " frequency a a b b\n 1e3 1 2 3 4\n 1e5 5 6 7 8"
    close $stream
    set table [model_params::read_table $scratch/t.txt {a b} 1]
    list [model_params::at $table frequency a 1e5] [model_params::at $table frequency b 1e3]
} -result {{5.0 6.0} {3.0 4.0}}

test model-1.6 {a frequency that was not run fails} -body {
    model_params::at [model_params::read_table $scratch/t.txt {a b} 1] frequency a 1e4
} -returnCodes error -match glob -result {*no point at 1e4 Hz*}

test model-2.1 {the filter's figures come back from a known network} -body {
    set tables [filter_tables $filter {1e3 1e5}]
    set found [model_params::core_figures $tables 1e5]
    set result {}
    foreach name {gm_f1 gm_f2 gm_f3 gm_s1 gm_s2 gm_s3} {
        lappend result [near_pair [dict get $found $name] [dict get $filter $name] 1e-9]
    }
    foreach name {c1 r1 cp_v1 g_v1 c2 r2 cp_v2 g_v2 c_out g_out} {
        lappend result [near [dict get $found $name] [dict get $filter $name] 1e-6]
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test model-2.2 {the out_sense gate's capacitance stays in c_out and out of gm_f3} -body {
    set other [dict replace $filter y_gate {0.0 0.0}]
    set one [model_params::core_figures [filter_tables $filter {1e5}] 1e5]
    set two [model_params::core_figures [filter_tables $other {1e5}] 1e5]
    list [near_pair [dict get $one gm_f3] [dict get $two gm_f3] 1e-12] \
        [near [dict get $one c_out] [dict get $filter c_out] 1e-6]
} -result {1 1}

test model-2.3 {the two leads are told apart} -body {
    set found [model_params::core_figures [filter_tables $filter {1e5}] 1e5]
    list [near [dict get $found r1] 2380.0 1e-9] [near [dict get $found r2] 2500.0 1e-9] \
        [near [dict get $found c2] 8.0e-12 1e-9]
} -result {1 1 1}

test model-2.4 {four excitations fail} -body {
    model_params::core_figures [lrange [filter_tables $filter {1e5}] 0 3] 1e5
} -returnCodes error -match glob -result {*needs five excitations*}

test model-3.1 {a divider of 12.5 kOhm to 0.6 V over a stage of 20 nS} -body {
    set idle [list [list 0.55 [expr {-2e-8 * 0.55 + 1e-9}]] [list 0.65 [expr {-2e-8 * 0.65 + 1e-9}]]]
    set precharge {}
    foreach point $idle {
        lassign $point v i
        lappend precharge [list $v [expr {$i + (0.6 - $v) / 12.5e3}]]
    }
    set r [model_params::thevenin $idle $precharge]
    list [near [dict get $r r_precharge] 12.5e3 1e-9] [near [dict get $r v_precharge] 0.6 1e-9]
} -result {1 1}

test model-3.2 {the points may come in either order} -body {
    set r [model_params::thevenin [lreverse $idle] [lreverse $precharge]]
    list [near [dict get $r r_precharge] 12.5e3 1e-9] [near [dict get $r v_precharge] 0.6 1e-9]
} -result {1 1}

test model-3.3 {swapped lines, a divider that pushes z away, fail} -body {
    model_params::thevenin $precharge $idle
} -returnCodes error -match glob -result {*does not pull z back*}

test model-3.4 {two points at one level fail} -body {
    model_params::thevenin {{0.6 1e-9} {0.6 2e-9}} $precharge
} -returnCodes error -match glob -result {*share one level*}

test model-4.1 {samples between points and the one fall} -body {
    list [model_params::sample {0 1 2} {0 10 30} 1.5] [model_params::falling {0 1 2 3} {1.2 1.2 0 0} 0.6]
} -result {20.0 1.5}

test model-4.2 {a rise where a fall is wanted fails} -body {
    model_params::falling {0 1 2 3} {0 0 1.2 1.2} 0.6
} -returnCodes error -match glob -result {*rises through*}

test model-4.3 {no fall fails} -body {
    model_params::falling {0 1 2} {1.2 1.2 1.2} 0.6
} -returnCodes error -match glob -result {*0 times, not once*}

test model-4.4 {a time outside the waveform fails} -body {
    model_params::sample {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside the waveform*}

test model-5.1 {a known ramp: ratio, stored offset, hold step and sense gain} -body {
    ramp_table $scratch/ramp.txt
    set table [model_params::read_table $scratch/ramp.txt {supply auto_zero z n t_cm t_step inp}]
    set r [model_params::ramp_figures $table 1e-6]
    list [near [dict get $r ramp_ratio] [expr {3e4 * 7.995e-6 / 0.015}] 1e-9] [near [dict get $r replica_offset] 6e-4 1e-6] \
        [near [dict get $r hold_step] 2e-4 1e-6] [near [dict get $r sense_gain] 0.67 1e-6]
} -result {1 1 1 1}

test model-5.3 {a straight ramp has no bend, a bent one gives its decay rate} -body {
    ramp_table $scratch/ramp_bent.txt 0 1.5e4
    set bent [model_params::ramp_figures [model_params::read_table $scratch/ramp_bent.txt {supply auto_zero z n t_cm t_step inp}] 1e-6]
    set straight [model_params::ramp_figures [model_params::read_table $scratch/ramp.txt {supply auto_zero z n t_cm t_step inp}] 1e-6]
    list [near [dict get $bent ramp_decay] 1.5e4 20] [near [dict get $straight ramp_decay] 0 1]
} -result {1 1}

test model-5.2 {a release that rises instead of falling fails} -body {
    ramp_table $scratch/ramp_rising.txt 1
    model_params::ramp_figures [model_params::read_table $scratch/ramp_rising.txt {supply auto_zero z n t_cm t_step inp}] 1e-6
} -returnCodes error -match glob -result {*rises through*}

set bisection [dict create low 0.2097 high 0.20972 low_rise 0.25164 high_rise 0.25166 \
                   low_input -9.0e-5 high_input -6.0e-5 vd 1.2 q_first 3e-8 delay 1.8e-8]

test model-6.1 {threshold, offset with its sign, and delay} -body {
    set r [model_params::comparator_figures $bisection]
    list [near [dict get $r threshold_ratio] [expr {0.25165 / 1.2}] 1e-9] [near [dict get $r cmp_offset] 7.5e-5 1e-9] \
        [near [dict get $r cmp_delay] 1.8e-8 1e-9]
} -result {1 1 1}

test model-6.2 {q rising with inp above inn gives a negative offset} -body {
    set r [model_params::comparator_figures [dict replace $bisection low_input 6.0e-5 high_input 9.0e-5]]
    near [dict get $r cmp_offset] -7.5e-5 1e-9
} -result 1

test model-6.3 {a wide bracket fails} -body {
    model_params::comparator_figures [dict replace $bisection low 0.15 high 0.3]
} -returnCodes error -match glob -result {*not a narrow bracket*}

test model-6.4 {swapped rises fail} -body {
    model_params::comparator_figures [dict replace $bisection low_rise 0.25166 high_rise 0.25164]
} -returnCodes error -match glob -result {*is not above*}

test model-6.5 {a timed decision that q had already taken fails} -body {
    model_params::comparator_figures [dict replace $bisection q_first 1.2]
} -returnCodes error -match glob -result {*before the timed decision set q*}

test model-7.1 {devices are found in either terminal order, with their sizes} -body {
    lassign [subcircuit $cases/model_core.spice ramp_sense] ports lines
    list [model_params::size [model_params::device $lines cap_cmim {inp z}]] \
        [dict get [model_params::size [model_params::device $lines cap_cmim {step inn}]] w]
} -result {{l 1.82e-5 w 1.82e-5} 8.3e-6}

test model-7.2 {a missing device fails} -body {
    lassign [subcircuit $cases/model_core.spice ramp_sense] ports lines
    model_params::device $lines cap_cmim {inp inn}
} -returnCodes error -match glob -result {*found 0 cap_cmim devices*}

test model-7.3 {two devices where one must be fail} -body {
    lassign [subcircuit $cases/model_core_twin.spice core] ports lines
    model_params::device $lines cap_cmim {z vss}
} -returnCodes error -match glob -result {*found 2 cap_cmim devices*}

test model-7.4 {the probe copy moves both leads and the n input of VDTA3, and nothing else} -body {
    model_params::probe_core $cases/model_core.spice $scratch/probe.spice
    lassign [subcircuit $scratch/probe.spice core_probe] ports lines
    list [lrange $ports end-4 end] [lindex $lines 0] [lindex $lines 1] [lindex $lines 3] [lindex $lines 6]
} -result {{xfilter_xloop_v1 v1_lead xfilter_xloop_v2 v2_lead out_sense} {X1 v1_lead xfilter_xloop_v1c vss rppd l=9u w=1u} {X2 xfilter_xloop_v2c v2_lead vss rppd l=9u w=1u} {X4 tf3 out_sense xfilter_xloop_xvdta3_fm2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0} {X7 tf1 out xfilter_xloop_xvdta1_fm2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0}}

test model-7.5 {two leads on v1 fail} -body {
    model_params::probe_core $cases/model_core_twin.spice $scratch/twin.spice
} -returnCodes error -match glob -result {*2 devices moved onto v1_lead*}

test model-7.6 {a netlist without the core fails} -body {
    model_params::probe_core $cases/model_op.txt $scratch/none.spice
} -returnCodes error -match glob -result {*no subcircuit core*}

test model-7.7 {a net the core lacks fails} -body {
    model_params::expose_core $cases/model_core.spice core_replica {xreplica_n xreplica_p} $scratch/replica.spice
} -returnCodes error -match glob -result {*no net xreplica_p*}

test model-8.1 {nodesets skip branch currents and model nodes} -body {
    model_params::write_nodesets $cases/model_op.txt $scratch/nodeset.spice
    set stream [open $scratch/nodeset.spice r]
    set text [string trim [read $stream]]
    close $stream
    split $text \n
} -result {{.nodeset v(vdd)=1.2000000000e+00} {.nodeset v(xcore.xfilter_xloop_v1)=5.9982001234e-01} {.nodeset v(out)=6.0012345678e-01}}

test model-8.2 {a garbled operating point fails} -body {
    model_params::write_nodesets $cases/model_op_garbled.txt $scratch/garbled.spice
} -returnCodes error -match glob -result {*not a number '5.99820O1234e-01'*}

test model-8.3 {codes outside the DAC fail} -body {
    list [model_params::code_params 37] [catch {model_params::code_params 64}] [catch {model_params::code_params x}]
} -result {{{.param code5=1} {.param code4=0} {.param code3=0} {.param code2=1} {.param code1=0} {.param code0=1}} 1 1}

test model-8.4 {a measurement called outside the run folder fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    model_params::dac
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -returnCodes error -match glob -result {*from the run folder*}

test model-8.5 {mean and spread} -body {
    lassign [model_params::mean {1.0 2.0 3.0}] mean spread
    list [near $mean 2.0 1e-12] [near $spread 1.0 1e-12]
} -result {1 1}

# Return a full set of parameters for two fit codes
proc full_set {} {
    set params [dict create corner tt vdd 1.2 temp 27.0 fit_codes {21 42} measure_hz 1e5 ramp_code 32]
    foreach name {itail_filter itail_replica} {
        set values {}
        for {set code 0} {$code < 64} {incr code} {
            lappend values [expr {4.7e-8 + 1e-9 * $code}]
        }
        dict set params $name $values
    }
    foreach name {gm_f1 gm_f2 gm_f3 gm_s1 gm_s2 gm_s3 gm_r} {
        dict set params $name {{4.7e-6 -6.6e-8} {6.0e-6 -7.1e-8}}
        dict set params ${name}_lf {4.7e-6 6.0e-6}
    }
    foreach name {g_v1 g_v2 g_out g_z} {
        dict set params $name {1.4e-8 1.8e-8}
    }
    foreach name {c1 r1 cp_v1 c2 r2 cp_v2 c_out c_rep c_z r_precharge v_precharge t_cm t_step t_thr
        replica_offset hold_step cs ct cs_twin ct_twin c_in_p c_in_n sense_gain threshold_ratio
        cmp_offset cmp_delay ramp_ratio ramp_decay} {
        dict set params $name 1.5
    }
    return $params
}

test model-9.1 {every name is written once, counts before per-code figures} -body {
    model_params::write $scratch/params.txt [full_set]
    set stream [open $scratch/params.txt r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set names {}
    foreach line $lines {
        if {![string match #* $line]} {
            lappend names [lindex $line 0]
        }
    }
    list [llength $names] [llength [lsort -unique $names]] \
        [lsearch -inline $lines {fit_codes *}] [lsearch -inline $lines {gm_f2 *}] \
        [lsearch -inline $lines {g_z *}] [llength [lsearch -inline $lines {itail_replica *}]]
} -result {54 54 {fit_codes 2 21 42} {gm_f2 2 4.7e-06 -6.6e-08 6e-06 -7.1e-08} {g_z 2 1.4e-08 1.8e-08} 65}

test model-9.2 {a missing name fails} -body {
    model_params::write $scratch/params.txt [dict remove [full_set] hold_step]
} -returnCodes error -match glob -result {*no value for hold_step*}

test model-9.3 {a per-code figure short of a code fails} -body {
    model_params::write $scratch/params.txt [dict replace [full_set] g_out {1.4e-8}]
} -returnCodes error -match glob -result {*g_out has 1 values for 2 fit codes*}

test model-9.4 {a real number where a complex one belongs fails} -body {
    model_params::write $scratch/params.txt [dict replace [full_set] gm_r {4.7e-6 6.0e-6}]
} -returnCodes error -match glob -result {*not a real and imaginary part*}

test model-9.5 {a figure that is not a number fails} -body {
    model_params::write $scratch/params.txt [dict replace [full_set] cmp_delay failed]
} -returnCodes error -match glob -result {*cmp_delay has 'failed', not a number*}

test model-9.6 {63 tail currents fail} -body {
    model_params::write $scratch/params.txt [dict replace [full_set] itail_filter [lrange [dict get [full_set] itail_filter] 1 end]]
} -returnCodes error -match glob -result {*itail_filter has 63 values, not 64*}

cleanupTests
