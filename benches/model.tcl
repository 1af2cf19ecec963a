#!/usr/bin/env tclsh
# Fits the real-number model's parameters from block simulations at the corner that signoff gives,
# runs the model in Icarus, runs the conv deck on the same netlists, and prints the model's gain,
# its error against the transistors, and the model's own noise figure.

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

source [file join [pwd] benches decks.tcl]

# TRANSISTORS
# The OOK search receives with the short aperture alone, so it fits neither conv nor the long one.
set ook [expr {[lindex $argv 0] eq "ook"}]
if {!$ook} {
    set conv_job [start conv.sp conv {}]
}

# MATCH, LNA AND TANK
set tank [finish [start model_tank.sp tank {}] {
    lna_ua kelvin gain_peak gain_centre_hz gain_q gain_re gain_im port_re port_im
    tank_r tank_centre_hz tank_q tank_c tank_l folded_psd gain2 source_psd
}]

# SAMPLER AND APERTURE GENERATOR
# The sampler deck's carrier is the one that a -60 dBm tone puts on the tank (benches/decks.tcl fits
# it).
set source_amplitude [expr {2*sqrt(0.1*pow(10, -60/10.0))}]
set carrier_gain [expr {hypot([dict get $tank gain_re], [dict get $tank gain_im])}]
set sampler_params [list tank_r [dict get $tank tank_r] \
    tank_amplitude [expr {$carrier_gain*$source_amplitude}]]

set short_job [start_sampler 0 $sampler_params]
if {!$ook} {
    set long_job [start_sampler 1 $sampler_params]
}
set short [fit_sampler $short_job 0]

# HOLD BUFFER
set buffer [finish [start model_buffer.sp buffer [list hold_level [dict get $short pedestal]]] \
    {if_level buffer_gain buffer_phase buffer_psd}]
set buffer_gain [dict get $buffer buffer_gain]
set buffer_offset [expr {[dict get $buffer if_level] - $buffer_gain*[dict get $short pedestal]}]

# NOISE
# The nf bench's terms on a 290 K source, referred to TANK through the short aperture's sample
# transfer (measure/noise_terms.tcl). One sample's variance is the sum over fs/2.
set terms [noise_figure $tank [dict get $buffer buffer_psd] [dict get $short transfer]]
set noise_rms [expr {sqrt([dict get $terms tank_psd]*$fclk/2)}]

# MODEL
# The resonator takes its centre and Q from the half-power points and is scaled to the AC gain at
# the carrier, where the model is compared.
set centre [dict get $tank gain_centre_hz]
set quality [dict get $tank gain_q]
set detuning [expr {$quality*($fin/$centre - $centre/$fin)}]
set parameters [list \
    TANK_GAIN [expr {$carrier_gain*sqrt(1 + $detuning**2)}] \
    TANK_CENTRE_HZ $centre \
    TANK_Q $quality \
    TANK_PHASE [expr {atan2([dict get $tank gain_im], [dict get $tank gain_re]) + atan($detuning)}] \
    PORT_RATIO [expr {hypot([dict get $tank port_re], [dict get $tank port_im])}] \
    SAMPLE_GAIN [dict get $short gain] \
    APERTURE_END_NS [dict get $short end_ns] \
    RETENTION [dict get $short retention] \
    PEDESTAL_V [dict get $short pedestal] \
    BUFFER_GAIN $buffer_gain \
    BUFFER_OFFSET_V $buffer_offset \
    NOISE_RMS_V $noise_rms]
if {!$ook} {
    set long [fit_sampler $long_job 1]
    lappend parameters \
        SAMPLE_GAIN_LONG [dict get $long gain] \
        APERTURE_END_LONG_NS [dict get $long end_ns] \
        RETENTION_LONG [dict get $long retention] \
        PEDESTAL_LONG_V [dict get $long pedestal]
}
set overrides {}
foreach {name value} $parameters {
    lappend overrides ".$name\([format %.6g $value]\)"
    puts "fit_[string tolower $name] = [format %.6g $value]"
}
set handle [open [file join $run_dir fitted.svh] w]
puts $handle "// Written by benches/model.tcl: the model's parameters fitted at corner $env(SIGNOFF_CORNER)."
puts $handle "`define MODEL_PARAMETERS [join $overrides {, }]"
close $handle

# A testbench of the model with the model and the sequencer's RTL under it
proc model_sources {bench} {
    global root
    return [list [file join $root model $bench.sv] [file join $root model bobtrak_model.sv] \
        [file join $root rtl sequencer.sv]]
}

proc compile {bench} {
    global run_dir
    set sources [model_sources $bench]
    set image [file join $run_dir $bench.vvp]
    set log [file join $run_dir $bench.iverilog.log]
    if {[catch {exec iverilog -g2012 -DFITTED -I $run_dir -o $image {*}$sources >& $log}]} {
        fail "iverilog failed on $bench, see $log"
    }
    return $image
}

# Figures that one model run prints, "name = number" each
proc read_figures {log names} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "the model printed no $name, see $log"
        }
        dict set figures $name $value
    }
    return $figures
}

if {$ook} {
    source [file join $root benches ook.tcl]
    exit 0
}

set image [compile gain_tb]
set log [file join $run_dir gain_tb.log]
if {[catch {exec vvp -n $image +noise_bins=64 +source_k=290 >& $log}]} {
    fail "the model's run failed, see $log"
}
set model [read_figures $log {gain_db nf_db}]

set conv [finish $conv_job {gain_db}]

puts "gain_db = [dict get $model gain_db]"
puts "nf_db = [dict get $model nf_db]"
puts "transistor_gain_db = [dict get $conv gain_db]"
puts "gain_error_db = [expr {[dict get $model gain_db] - [dict get $conv gain_db]}]"

# the centre of the gain from the port to TANK, against the carrier
puts "tank_centre_offset_mhz = [expr {([dict get $tank gain_centre_hz] - $fin)/1e6}]"
