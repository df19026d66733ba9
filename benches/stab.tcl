# Loop-gain bench on the extracted core

source [file join [file dirname [info script]] run.tcl]

set folder [require_signoff stab]
cd $folder

# copy the extracted core with the two loops opened
lassign [subcircuit $env(SIGNOFF_NETLIST) core] ports lines
set lines [cut_gate $lines out {tf3 xfilter_xloop_xvdta3_fm2} out_sense]
set lines [cut_gate $lines xreplica_n {tfr xreplica_xstage_fm2} n_gate]
write_subcircuit [file join $folder core_open.spice] \
    "core, extracted, with the n input of VDTA3 on out_sense and the replica stage's n input on n_gate" \
    core_open "$ports out_sense n_gate" $lines
puts "stab: opened the out loop at VDTA3's n input and the replica loop at its stage's n input"

# run both loops
set found [require_measures [measures [simulate [stage stab/loop stab_loop {}]]] \
               {n_balance out_unity_hz out_pm_deg out_peak_db replica_unity_hz replica_pm_deg} stab_loop]
dict for {name value} $found {
    puts "$name = $value"
}
puts "pm_deg = [dict get $found out_pm_deg]"
puts "pm_deg = [dict get $found replica_pm_deg]"
