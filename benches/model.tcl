#!/usr/bin/env tclsh
# Fits the real-number model's parameters from block simulations at the corner that signoff gives,
# runs the model in Icarus, runs the conv deck on the same netlists, and prints the model's gain,
# its error against the transistors, and the model's own noise figure.

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set blocks {bias lna aperture sampler holdbuf}
set pi 3.14159265358979
set fclk 8e6
set fin 433.92e6

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

source [file join $root measure tone_fit.tcl]

# DECKS
# A bench deck's own copies of the cells give way to the netlist that signoff made for this corner,
# its other includes are made absolute, and the fitted values follow its own .param defaults.
proc compose {template name params} {
    global root run_dir header netlist blocks
    set handle [open [file join $root benches $template]]
    set lines [split [read $handle] \n]
    close $handle

    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.control} $line]} {
            foreach {key value} $params {
                lappend deck ".param $key=$value"
            }
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {[file rootname [file tail $path]] in $blocks} continue
            set line ".include [file normalize [file join $root benches $path]]"
        }
        lappend deck $line
    }

    set path [file join $run_dir $name.sp]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    return $path
}

# A deck runs in the background from start, so that independent decks overlap on one thread each,
# and finish waits for it and takes every echoed "name = number"; a missing name or an ngspice
# error fails the bench.
proc start {template name params} {
    global run_dir
    set deck [compose $template $name $params]
    set log [file join $run_dir $name.log]
    return [list [open |[list ngspice -b $deck >& $log] w] $name $log]
}

proc finish {job expected} {
    lassign $job channel name log
    if {[catch {close $channel}]} {
        fail "ngspice failed on $name, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        fail "$name: $line"
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            if {[string is double -strict $value]} {
                dict set values $key $value
            }
        }
    }
    foreach key $expected {
        if {![dict exists $values $key]} {
            fail "$name printed no $key, see $log"
        }
    }
    return $values
}

# the kit's ngspice set-up, as signoff gives it to a deck
set env(PDK) ihp-sg13g2
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $run_dir .spiceinit]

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
# The first four held samples recover from a 100 mV offset with no carrier, which gives the
# retention rho and the pedestal. The last 13 samples then give the complex gain g of
# v[n] = rho v[n-1] + (1 - rho) (Re{g V_TANK e^(j w t_n)} + pedestal), against the tank's phasor, by
# a least-squares fit of the carrier's phase at each sample and an offset.
set source_amplitude [expr {2*sqrt(0.1*pow(10, -60/10.0))}]
set carrier_gain [expr {hypot([dict get $tank gain_re], [dict get $tank gain_im])}]
set held_names {hold_initial tank_re tank_im}
for {set n 0} {$n < 21} {incr n} { lappend held_names held_$n }

proc start_sampler {apsel} {
    global tank source_amplitude carrier_gain
    return [start model_sampler.sp sampler_apsel$apsel [list \
        tank_r [dict get $tank tank_r] \
        tank_amplitude [expr {$carrier_gain*$source_amplitude}] apsel $apsel]]
}

proc fit_sampler {job apsel} {
    global held_names pi fin
    set run [finish $job $held_names]
    set initial [dict get $run hold_initial]
    for {set n 0} {$n < 21} {incr n} { set held($n) [dict get $run held_$n] }

    set first_step [expr {$held(0) - $initial}]
    if {abs($first_step) < 0.02} {
        fail "sampler, APSEL=$apsel: the first aperture moved the hold by only [expr {$first_step*1e3}] mV of 100"
    }
    set retention [expr {($held(1) - $held(0))/$first_step}]
    set pedestal [expr {$initial + $first_step/(1 - $retention)}]

    set angles {}
    set drives {}
    for {set n 8} {$n < 21} {incr n} {
        lappend drives [expr {($held($n) - $retention*$held([expr {$n - 1}]))/(1 - $retention) - $pedestal}]
        set turns [expr {$fin*(20.1e-9 + $n*125e-9)}]
        lappend angles [expr {2*$pi*($turns - floor($turns))}]
    }
    if {[catch {tone_fit::fit $angles $drives} fitted]} {
        fail "sampler, APSEL=$apsel: $fitted"
    }
    lassign $fitted held_re sine_part
    set held_im [expr {-$sine_part}]
    set tank_re [dict get $run tank_re]
    set tank_im [dict get $run tank_im]
    set tank_power [expr {$tank_re**2 + $tank_im**2}]
    set gain_re [expr {($held_re*$tank_re + $held_im*$tank_im)/$tank_power}]
    set gain_im [expr {($held_im*$tank_re - $held_re*$tank_im)/$tank_power}]

    # the phase of g is the aperture's end after the clock edge, within one carrier period
    set period_ns [expr {1e9/$fin}]
    set end_ns [expr {atan2($gain_im, $gain_re)/(2*$pi*$fin)*1e9}]
    set end_ns [expr {$end_ns - $period_ns*floor($end_ns/$period_ns)}]

    return [dict create gain [expr {hypot($gain_re, $gain_im)}] end_ns $end_ns \
        retention $retention pedestal $pedestal]
}

set short_job [start_sampler 0]
if {!$ook} {
    set long_job [start_sampler 1]
}
set short [fit_sampler $short_job 0]

# HOLD BUFFER
set buffer [finish [start model_buffer.sp buffer [list hold_level [dict get $short pedestal]]] \
    {if_level buffer_gain buffer_phase buffer_psd}]
set buffer_gain [dict get $buffer buffer_gain]
set buffer_offset [expr {[dict get $buffer if_level] - $buffer_gain*[dict get $short pedestal]}]

# NOISE
# The nf bench's terms, referred to TANK: the folded tank noise, kT/C_H over fs/2 and the buffer,
# the last two through the charge-sharing ratio. One sample's variance is the sum over fs/2.
set boltzmann 1.380649e-23
set kelvin [dict get $tank kelvin]
set hold_capacitance 100e-15
set share [expr {[dict get $tank tank_c]/([dict get $tank tank_c] + $hold_capacitance)}]
set tank_psd [expr {[dict get $tank folded_psd] \
    + $boltzmann*$kelvin/$hold_capacitance/($fclk/2)/$share**2 \
    + [dict get $buffer buffer_psd]/$share**2}]
set noise_rms [expr {sqrt($tank_psd*$fclk/2)}]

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

proc compile {bench} {
    global root run_dir
    set sources [list [file join $root model $bench.sv] [file join $root model bobtrak_model.sv] \
        [file join $root rtl sequencer.sv]]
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
if {[catch {exec vvp -n $image +noise_bins=64 +kelvin=$kelvin >& $log}]} {
    fail "the model's run failed, see $log"
}
set model [read_figures $log {gain_db nf_db}]

set conv [finish $conv_job {gain_db}]

puts "gain_db = [dict get $model gain_db]"
puts "nf_db = [dict get $model nf_db]"
puts "transistor_gain_db = [dict get $conv gain_db]"
puts "gain_error_db = [expr {[dict get $model gain_db] - [dict get $conv gain_db]}]"
