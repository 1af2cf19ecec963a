# Deck handling shared by the command benches: a bench deck composed for the corner that signoff
# gives, run in the background on one thread, its echoed figures read back, the sampler deck's held
# samples fitted to the sample transfer, and the noise figure's terms. Sourced by benches/model.tcl,
# nf.tcl and run_deck.tcl, each of which defines fail.

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set blocks {bias lna aperture sampler holdbuf}
set pi 3.14159265358979
set fclk 8e6
set fin 433.92e6
set f_if 1.92e6
set hold_capacitance 100e-15

source [file join $root measure tone_fit.tcl]
source [file join $root measure noise_terms.tcl]

# the kit's ngspice set-up, as signoff gives it to a deck
set env(PDK) ihp-sg13g2
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $run_dir .spiceinit]

# A bench deck's own copies of the cells give way to the netlist that signoff made for this corner,
# its other includes are made absolute, and the given values follow its own .param defaults.
# The header's parameters are repeated there too: the last .param of a name wins, so a value given
# by --at would otherwise fall to a default of the deck or of benches/board.spice.
proc compose {template name params} {
    global root run_dir header netlist blocks
    set handle [open [file join $root benches $template]]
    set lines [split [read $handle] \n]
    close $handle

    set handle [open $header]
    set corner_params [regexp -all -inline -line -nocase {^\.param\s.*$} [read $handle]]
    close $handle

    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.control} $line]} {
            lappend deck {*}$corner_params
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

# SAMPLER AND APERTURE GENERATOR
# benches/model_sampler.sp drives a carrier current into the tank behind the silent LNA. The first
# four held samples recover from a 100 mV offset with no carrier, which gives the retention rho and
# the pedestal. Samples 5 to 17, from one clock after the carrier starts, then give the complex
# gain g of
# v[n] = rho v[n-1] + (1 - rho) (Re{g V_TANK e^(j w t_n)} + pedestal), against the tank's phasor, by
# a least-squares fit of the carrier's phase at each sample and an offset. The sample transfer, from
# the tank's amplitude to a new sample's step, is (1 - rho) |g|.
set held_names {hold_initial tank_re tank_im}
for {set n 0} {$n < 18} {incr n} { lappend held_names held_$n }

proc start_sampler {apsel params} {
    return [start model_sampler.sp sampler_apsel$apsel [concat $params [list apsel $apsel]]]
}

proc fit_sampler {job apsel} {
    global held_names pi fin
    set run [finish $job $held_names]
    set initial [dict get $run hold_initial]
    for {set n 0} {$n < 18} {incr n} { set held($n) [dict get $run held_$n] }

    set first_step [expr {$held(0) - $initial}]
    if {abs($first_step) < 0.02} {
        fail "sampler, APSEL=$apsel: the first aperture moved the hold by only [expr {$first_step*1e3}] mV of 100"
    }
    set retention [expr {($held(1) - $held(0))/$first_step}]
    set pedestal [expr {$initial + $first_step/(1 - $retention)}]

    set angles {}
    set drives {}
    for {set n 5} {$n < 18} {incr n} {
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
    set gain [expr {hypot($gain_re, $gain_im)}]

    # the phase of g is the aperture's end after the clock edge, within one carrier period
    set period_ns [expr {1e9/$fin}]
    set end_ns [expr {atan2($gain_im, $gain_re)/(2*$pi*$fin)*1e9}]
    set end_ns [expr {$end_ns - $period_ns*floor($end_ns/$period_ns)}]

    return [dict create gain $gain end_ns $end_ns retention $retention pedestal $pedestal \
        transfer [expr {(1 - $retention)*$gain}]]
}

# NOISE
# The noise figure's terms (measure/noise_terms.tcl) from a tank deck's folded_psd, gain2,
# source_psd and kelvin, the buffer's density at the IF referred to HOLD, and a sample transfer.
proc noise_figure {tank buffer_psd transfer} {
    global fclk f_if hold_capacitance
    set inputs [dict create fs $fclk f_if $f_if hold_f $hold_capacitance \
        buffer_psd $buffer_psd transfer $transfer]
    foreach key {folded_psd gain2 source_psd kelvin} {
        dict set inputs $key [dict get $tank $key]
    }
    if {[catch {noise_terms::refer $inputs} terms]} {
        fail $terms
    }
    return $terms
}
