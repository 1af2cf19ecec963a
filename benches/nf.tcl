#!/usr/bin/env tclsh
# Noise figure on a 290 K source at both apertures. benches/nf.sp gives the folded tank noise, the
# gain to TANK and the buffer's noise by .noise with the switch holding; benches/model_sampler.sp,
# once with each aperture, gives the sample transfer (1 - rho) |g| that refers kT/C_H and the buffer
# to TANK (measure/noise_terms.tcl). The three decks run side by side on one thread each.
# nf_db, which the specification's row reads, is the larger of the two apertures' figures.

proc fail {message} {
    puts stderr "nf: $message"
    exit 1
}

source [file join [pwd] benches decks.tcl]

set noise_job [start nf.sp noise {}]
set sampler_jobs {}
foreach apsel {0 1} {
    lappend sampler_jobs [start_sampler $apsel {}]
}

set noise [finish $noise_job {kelvin source_psd buffer_psd folded_psd gain2 gain_tank_db \
    nf_held_on_db rppd_noise_ratio}]
foreach name {kelvin gain_tank_db nf_held_on_db rppd_noise_ratio} {
    puts "$name = [dict get $noise $name]"
}

set worst {}
foreach apsel {0 1} job $sampler_jobs suffix {short long} {
    set sampler [fit_sampler $job $apsel]
    set terms [noise_figure $noise [dict get $noise buffer_psd] [dict get $sampler transfer]]
    puts "transfer_$suffix = [dict get $sampler transfer]"
    foreach name {f_folded f_ktc f_buffer nf_db} {
        puts "${name}_$suffix = [dict get $terms $name]"
    }
    if {$worst eq {} || [dict get $terms nf_db] > $worst} {
        set worst [dict get $terms nf_db]
    }
}
puts "nf_db = $worst"
