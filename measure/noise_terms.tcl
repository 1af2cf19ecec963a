# The noise figure's terms, each referred to TANK as a density over the first Nyquist band of the
# held samples, against the source's noise in the wanted band.
#
#   folded     the tank's noise at every image k fs +/- f_IF, source and front end together (.noise)
#   kT/C_H     one sample's variance k T / C_H spread over fs/2, divided by T^2, where
#              T = (1 - rho) |g| is the sample transfer that the sampler deck fits on the transistors
#              (v[n] = rho v[n-1] + (1 - rho) g v_TANK[n]): a tank amplitude of 1 moves a new sample by
#              T, so T^2 refers the hold's noise to TANK. Holding the variance at k T / C_H through the
#              recursion would scale the term by (1 - rho^2), 0.97 to 0.93 for the fitted rho; it is
#              left out, which reads the term that much high.
#   buffer     the buffer's density at f_IF referred to HOLD, divided by T^2 and by the hold's
#              sinc^2(f_IF/fs): the held signal loses sinc(f_IF/fs) to the zero-order hold, and the
#              buffer's noise comes after it. The host filters the IF ahead of its own sampling, so the
#              buffer's density at f_IF is the one that counts.
#
# Inputs are a dict: folded_psd, gain2 (|V_TANK/V_SRC|^2 at the carrier), source_psd (4 k 290 K R_S),
# kelvin (the circuit's), hold_f, fs, f_if, buffer_psd and transfer. The result adds tank_psd (the
# three terms' sum) and f_folded, f_ktc, f_buffer, f_total, nf_db.

namespace eval noise_terms {
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979
}

proc noise_terms::refer {inputs} {
    variable boltzmann
    variable pi
    foreach key {folded_psd gain2 source_psd kelvin hold_f fs f_if buffer_psd transfer} {
        if {![dict exists $inputs $key]} {
            error "noise terms: no $key"
        }
        set value [dict get $inputs $key]
        if {![string is double -strict $value]} {
            error "noise terms: $key is '$value', not a number"
        }
        set $key $value
    }
    foreach key {gain2 source_psd kelvin hold_f fs transfer} {
        if {[set $key] <= 0} {
            error "noise terms: $key must be above zero, not [set $key]"
        }
    }
    if {$f_if <= 0 || $f_if >= $fs/2} {
        error "noise terms: f_if of $f_if is not inside the first Nyquist band of $fs"
    }

    set x [expr {$pi*$f_if/$fs}]
    set sinc2 [expr {(sin($x)/$x)**2}]
    set ktc_psd [expr {$boltzmann*$kelvin/$hold_f/($fs/2)/$transfer**2}]
    set buffer_tank [expr {$buffer_psd/$transfer**2/$sinc2}]
    set source_out [expr {$source_psd*$gain2}]
    set f_folded [expr {$folded_psd/$source_out}]
    set f_ktc [expr {$ktc_psd/$source_out}]
    set f_buffer [expr {$buffer_tank/$source_out}]
    set f_total [expr {$f_folded + $f_ktc + $f_buffer}]
    return [dict create tank_psd [expr {$folded_psd + $ktc_psd + $buffer_tank}] hold_sinc2 $sinc2 \
        f_folded $f_folded f_ktc $f_ktc f_buffer $f_buffer f_total $f_total \
        nf_db [expr {10*log10($f_total)}]]
}
