#!/usr/bin/env tclsh
# Noise figure on a 290 K source. benches/nf.sp gives nf_track_db, the track-state figure at HOLD
# with kT/C_H and the buffer added, which the specification's row reads. Its hold-state terms, the
# folded tank noise, the gain to TANK and the buffer's noise with the switch holding, make our own
# figure at each aperture with the sample transfer (1 - rho) |g| that benches/model_sampler.sp fits
# (measure/noise_terms.tcl). The three decks run side by side on one thread each.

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
    gain_hold_db track_folded_db track_ktc_db track_buffer_db nf_track_db rppd_noise_ratio}]
foreach name {kelvin gain_tank_db gain_hold_db track_folded_db track_ktc_db track_buffer_db \
        nf_track_db rppd_noise_ratio} {
    puts "$name = [dict get $noise $name]"
}

foreach apsel {0 1} job $sampler_jobs suffix {short long} {
    set sampler [fit_sampler $job $apsel]
    set terms [noise_figure $noise [dict get $noise buffer_psd] [dict get $sampler transfer]]
    puts "transfer_$suffix = [dict get $sampler transfer]"
    foreach name {f_folded f_ktc f_buffer nf_db} {
        puts "${name}_$suffix = [dict get $terms $name]"
    }
}
