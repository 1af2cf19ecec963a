# tclsh scripts/crossings.tcl ?JOBS? ?table? ?powerdown|noise|board?
# Runs each block's shortest benches at the crossings of the specification's ranges, the input-range
# conv runs and the mismatch runs, outside CI, then writes doc/crossings.md from what they printed.
# The powerdown set runs every bench that starts in power-down at each process with each supply and
# temperature limit, and the noise set runs the noise figure and the LNA's loop gain at the four
# crossings that the corners leave out. The board set runs S11, the conversion gain and the noise
# figure with one board part at a time at either end of its tolerance, at the three corners. Each set
# writes its own section of the same file.

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 4}]
set table_only [expr {"table" in [lrange $argv 1 end]}]
set set_name crossings
foreach name {powerdown noise board} {
    if {$name in [lrange $argv 1 end]} {
        set set_name $name
    }
}
set out build/$set_name
file mkdir $out

# CASES
# label, configuration, bench, extra arguments, crossing as written in the table
set main signoff/bobtrak.toml
set private crossings/crossings.toml
set cases {}
# the slow corner, then the four crossings that the three corners leave out
set crossings {
    slow      {--corner slow}                                   {ss, 1.08 V, -20 C, wcs passives (slow corner)}
    slow_hot  {--corner slow --at temp=85}                      {ss, 1.08 V, 85 C, wcs passives}
    fast_low  {--corner fast --at vdd=1.08 --at vddd=1.08}      {ff, 1.08 V, 85 C, bcs passives}
    ss_bcs    {--corner ss_bcs}                                 {ss, 1.08 V, -20 C, bcs passives}
    ff_wcs    {--corner ff_wcs}                                 {ff, 1.32 V, 85 C, wcs passives}
}
if {$set_name eq "crossings"} {
    foreach bench {s11 stability startup pd conv hdp aperture idd lna_loop bias_loop} {
        foreach {name arguments words} $crossings {
            set config [expr {[string match *_?cs $name] ? $private : $main}]
            if {$bench eq "hdp"} {
                lappend arguments --at apsel=0,1
            }
            # the bias bench has no sequencer supply
            if {$bench eq "startup"} {
                set arguments [string map {"--at vddd=1.08" ""} $arguments]
            }
            lappend cases [list $bench.$name $config $bench [concat $arguments --samples 0] $words]
        }
    }
    foreach corner {typical fast} {
        lappend cases [list conv.range_$corner $main conv \
            [list --corner $corner --samples 0 --at pin_dbm=-60,-50,-40,-30] "$corner, -60 to -30 dBm"]
    }
    # each case takes one core; the mismatch cases take three, since their samples run side by side
    lappend cases [list startup.mismatch $main startup {--corner typical --samples 10 -j 3} "typical, 10 samples"]
    foreach apsel {0 1} {
        lappend cases [list hdp.mismatch_$apsel $private hdp \
            [list --corner typical --samples 10 -j 3 --at apsel=$apsel] "typical, APSEL = $apsel, 10 samples"]
    }
} elseif {$set_name eq "noise"} {
    foreach bench {nf lna_loop} {
        foreach {name arguments words} [lrange $crossings 3 end] {
            set config [expr {[string match *_?cs $name] ? $private : $main}]
            lappend cases [list $bench.$name $config $bench [concat $arguments --samples 0] $words]
        }
    }
} elseif {$set_name eq "board"} {
    # one part at a time, with the parameters of benches/board.spice
    set tolerances {
        crfin_low  c_rfin_extra=-50e-15  {C on RFIN -50 fF}
        crfin_high c_rfin_extra=50e-15   {C on RFIN +50 fF}
        ctank_low  c_tank_extra=-50e-15  {C on TANK -50 fF}
        ctank_high c_tank_extra=50e-15   {C on TANK +50 fF}
        lm_low     l_match_scale=0.98    {LM -2%}
        lm_high    l_match_scale=1.02    {LM +2%}
        lt_low     l_tank_scale=0.98     {LT -2%}
        lt_high    l_tank_scale=1.02     {LT +2%}
    }
    foreach bench {s11 conv nf} {
        foreach corner {typical slow fast} {
            foreach {name setting words} $tolerances {
                lappend cases [list $bench.${corner}_$name $main $bench \
                    [list --corner $corner --samples 0 --at $setting] "$corner, $words"]
            }
        }
    }
} else {
    # each case sweeps both temperature limits at one process and supply, so it takes two cores
    set process {slow ss typical tt fast ff}
    foreach bench {wake wake_abort pd startup} {
        foreach {corner words} $process {
            foreach vdd {1.08 1.32} {
                set arguments [list --corner $corner --samples 0 -j 2 --at vdd=$vdd --at temp=-20,85]
                if {$bench ne "startup"} {
                    lappend arguments --at vddd=$vdd
                }
                lappend cases [list $bench.${corner}_$vdd $main $bench $arguments "$words, $vdd V, -20 and 85 C"]
            }
        }
    }
}

# RUN POOL
set pending $cases
set running 0
set results [dict create]

proc start_next {} {
    global pending running out
    if {[llength $pending] == 0} return
    set case [lindex $pending 0]
    set pending [lrange $pending 1 end]
    lassign $case label config bench arguments
    set command [concat [list signoff sim $config $bench -j 1 --out $out/$label] $arguments]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $label]
    incr running
    puts "started $label"
}

proc collect {channel label} {
    global running results
    dict append results $label [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            dict append results $label "\nexit: $message"
        }
        set handle [open $::out/$label.out w]
        puts -nonewline $handle [dict get $results $label]
        close $handle
        incr running -1
        puts "finished $label"
        start_next
        if {$running == 0} {set ::done 1}
    }
}

# the table alone can be written again from the outputs that the runs left
if {$table_only} {
    foreach case $cases {
        set label [lindex $case 0]
        set handle [open $out/$label.out]
        dict set results $label [read $handle]
        close $handle
    }
} else {
    for {set i 0} {$i < $jobs} {incr i} {
        start_next
    }
    vwait done
}

# TABLE
# the figures of each bench that the table shows, read from each run's own log
set shown {
    s11 {s11_max_db gain_tank_db}
    stability {ringdown_db}
    startup {t_start_us ratio_min ratio_max}
    pd {ipd_na}
    wake {t_ready_us if_margin_us lna_margin_us}
    wake_abort {ready_under_pd ready_rises t_ready_us}
    conv {gain_db if_dc_mv lna_ua}
    hdp {error_pct aperture_ns}
    aperture {aperture_short_ns aperture_long_ns aperture_ratio apb_lead_min_ps apb_lag_min_ps}
    idd {idd_ua}
    nf {nf_track_db gain_hold_db track_folded_db track_ktc_db track_buffer_db nf_db_short nf_db_long f_folded_short
        f_ktc_short f_buffer_short f_ktc_long f_buffer_long gain_tank_db}
    lna_loop {phase_margin_deg}
    bias_loop {ctat_phase_margin_deg core_loop_peak_db}
}
if {$set_name eq "board"} {
    dict set shown conv {gain_db}
    dict set shown nf {nf_track_db nf_db_short nf_db_long}
}

proc run_figures {folder bench} {
    global shown
    set found {}
    foreach run [lsort [glob -nocomplain -type d $folder/spec/$bench/*]] {
        set text ""
        foreach log {run.log post.log command.log} {
            if {[file exists $run/$log]} {
                set handle [open $run/$log]
                append text [read $handle] \n
                close $handle
            }
        }
        set values {}
        foreach name [dict get $shown $bench] {
            if {[regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
                lappend values "$name=$value"
            } else {
                lappend values "$name=none"
            }
        }
        lappend found "[file tail $run]: [join $values {, }]"
    }
    return $found
}

proc cell_text {text} {
    return [string map {| /} [string trim $text]]
}

set finished [tcl::mathfunc::max {*}[lmap case $cases {file mtime $out/[lindex $case 0].out}]]
set date [clock format $finished -format %Y-%m-%d -gmt 1]
set commit [exec git rev-parse --short HEAD]
set lines {}
foreach case $cases {
    lassign $case label config bench arguments words
    set figures [run_figures $out/$label $bench]
    set rows {}
    foreach line [split [dict get $results $label] \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict value]} {
            lappend rows "$row $verdict: $value"
        } elseif {[regexp {^exit: } $line]} {
            lappend rows [string trim $line]
        }
    }
    lappend lines "| $label | [cell_text $words] | [cell_text [join $figures {<br>}]] | [cell_text [join $rows {<br>}]] |"
}

# The sets share doc/crossings.md, in this order, and each keeps the others' sections as they stand.
set markers [dict create \
    crossings "# Crossings and input range" \
    noise "## Noise figure and the LNA's loop at the crossings" \
    powerdown "## Power-down states at the limits of the range" \
    board "## S11, gain and noise figure over the board's tolerances"]
set kept [dict create crossings "" noise "" powerdown "" board ""]
if {[file exists doc/crossings.md]} {
    set handle [open doc/crossings.md]
    set text [read $handle]
    close $handle
    set starts {}
    dict for {name marker} $markers {
        set at [string first $marker $text]
        if {$at >= 0} {
            lappend starts [list $at $name]
        }
    }
    set starts [lsort -integer -index 0 $starts]
    foreach start $starts next [concat [lrange $starts 1 end] [list [list [string length $text] {}]]] {
        if {$start eq {}} continue
        lassign $start at name
        set end [expr {[lindex $next 0] - 1}]
        dict set kept $name [string trimright [string range $text $at $end]]
    }
}

set target [dict get {crossings crossings powerdown powerdown noise crossings-noise board board} $set_name]
set written "Written by scripts/crossings.tcl from the runs of `make $target` on $date at commit $commit (extracted LNA, sampler and hold buffer,\
schematic bias and aperture generator, signoff [lindex [exec signoff --version] end])."
set section [list [dict get $markers $set_name] ""]
if {$set_name eq "crossings"} {
    lappend section "$written Each line is one `signoff sim` case, with the figures that its bench\
printed and the verdict of each row that the case reaches. Passives against transistors use the corners of\
crossings/crossings.toml."
} elseif {$set_name eq "noise"} {
    lappend section "$written The noise figure on a 290 K source, the track-state figure of the specification's\
row with its parts as shares of the wanted source noise, and our hold-state estimate at both apertures with its terms\
(folded, kT/C_H and buffer, referred to TANK), and the LNA's loop gain, at the crossings of the range that the\
three corners leave out. Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each\
row that the case reaches."
} elseif {$set_name eq "board"} {
    lappend section "$written S11, the conversion gain and the noise figure at the three corners,\
with one board part of benches/board.spice at a time at either end of its tolerance: the capacitance on RFIN\
and on TANK by 50 fF, the inductors LM and LT by 2%, each with its Q-setting resistance. The figures are recorded, and\
nothing is tuned to them. Each line is one `signoff sim` case, with the figures that its bench printed and the verdict\
of each row that the case reaches."
} else {
    lappend section "$written Every bench that starts in power-down runs at\
each process with each limit of the supply and the temperature, with the passives of that process's corner. Each line is one\
`signoff sim` case over both temperatures, with the figures that its bench printed and the verdict of each row that the case\
reaches; a run that gave no figure is named in the rows column."
}
set column [expr {$set_name eq "board" ? "Corner and part" : "Crossing"}]
lappend section "" "| Case | $column | Figures | Rows |" "| --- | --- | --- | --- |" {*}$lines
dict set kept $set_name [join $section \n]

set table [open doc/crossings.md w]
set first 1
foreach name {crossings noise powerdown board} {
    if {[dict get $kept $name] eq ""} continue
    if {!$first} {
        puts $table ""
    }
    puts $table [dict get $kept $name]
    set first 0
}
close $table
puts "wrote the $set_name section of doc/crossings.md"
