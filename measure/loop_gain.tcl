#!/usr/bin/env tclsh

namespace eval loop_gain {
    variable points_per_decade 40
    variable start_hz 1
    variable stop_hz 1e9
}

proc loop_gain::fail {message} {
    puts stderr "loop_gain: $message"
    exit 1
}

# NETLIST AND RUN FOLDER
# A command bench reads signoff's netlist with continuation lines joined, so that an element is one
# line, and runs ngspice in its own folder with the kit's .spiceinit. The kit's .spiceinit reads PDK,
# which the shell may set to another kit.
proc loop_gain::prepare {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set env(PDK) ihp-sg13g2
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $env(SIGNOFF_DIR) .spiceinit]
    return $env(SIGNOFF_DIR)
}

proc loop_gain::read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# DECK
# Middlebrook's double injection. The deck carries a zero-volt source from the loop's input side X
# to its driven side Y, so V(X) - V(Y) is the injected voltage, and a current source into X, both
# with no dc. One ac run gives T_v = -V(Y)/V(X), the other T_i, and
# T = (T_v T_i - 1)/(T_v + T_i + 2). Taken the other way round the loop, the same sources give a
# wrong T, so X must be the side that the loop reads.
proc loop_gain::control {vsource isource x y voltage_data current_data} {
    variable points_per_decade
    variable start_hz
    variable stop_hz
    set sweep "ac dec $points_per_decade $start_hz $stop_hz"
    return [join [list \
        .control \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "alter @$vsource\[acmag\] = 1" \
        "alter @$isource\[acmag\] = 0" \
        $sweep \
        "wrdata $voltage_data v($x) v($y)" \
        "alter @$vsource\[acmag\] = 0" \
        "alter @$isource\[acmag\] = 1" \
        $sweep \
        "wrdata $current_data i($vsource)" \
        .endc \
        .end] \n]
}

# The circuit's own .end gives way to the control block; a deck with a control block of its own is refused.
proc loop_gain::compose {circuit vsource isource x y voltage_data current_data} {
    set lines {}
    foreach line [split $circuit \n] {
        if {[regexp -nocase {^\s*\.control\y} $line]} {
            fail "the circuit has a control block of its own"
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} break
        lappend lines $line
    }
    lappend lines [control $vsource $isource $x $y $voltage_data $current_data]
    return [join $lines \n]
}

# ngspice runs in DIR, where the kit's .spiceinit must already be, on one thread.
proc loop_gain::simulate {deck dir name} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $deck] >& [file tail $log]}]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        fail "$name: $line (see $log)"
    }
    if {$status} {
        fail "ngspice failed on $name, see $log"
    }
    return $log
}

proc loop_gain::run {circuit dir vsource isource x y {name loop} {feedback negative}} {
    set voltage_data [file join $dir $name.voltage.dat]
    set current_data [file join $dir $name.current.dat]
    file delete -force $voltage_data $current_data
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [compose $circuit $vsource $isource $x $y [file tail $voltage_data] [file tail $current_data]]
    close $handle
    simulate $deck $dir $name
    return [analyse $voltage_data $current_data $feedback]
}

# DATA
# A wrdata table of complex vectors: frequency, then the real and imaginary part of each vector.
proc loop_gain::read_table {path vectors} {
    if {![file exists $path]} {
        fail "no data in $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set columns [expr {1 + 2*$vectors}]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path: a row with [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path: '$field' is no number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        fail "$path: only [llength $rows] rows"
    }
    return $rows
}

proc loop_gain::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc loop_gain::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0} {
        fail "division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]]
}

# ANALYSIS
# The current through the voltage source runs from X to Y, so the driven side's current into X is
# -i and the input side takes 1 + i_driven of the injected unit current.
proc loop_gain::loop_gain {voltage_data current_data} {
    set voltages [read_table $voltage_data 2]
    set currents [read_table $current_data 1]
    if {[llength $voltages] != [llength $currents]} {
        fail "the two runs have [llength $voltages] and [llength $currents] points"
    }
    set result {}
    foreach row $voltages current_row $currents {
        lassign $row frequency xr xi yr yi
        lassign $current_row current_frequency ir ii
        if {abs($frequency - $current_frequency) > 1e-6*$frequency} {
            fail "the two runs' frequencies differ at $frequency Hz"
        }
        set tv [divide [list [expr {-$yr}] [expr {-$yi}]] [list $xr $xi]]
        set driven [list [expr {-$ir}] [expr {-$ii}]]
        set input [list [expr {1 + [lindex $driven 0]}] [lindex $driven 1]]
        set ti [divide [list [expr {-[lindex $driven 0]}] [expr {-[lindex $driven 1]}]] $input]
        set product [multiply $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1}] [lindex $product 1]]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend result [list $frequency {*}[divide $numerator $denominator]]
    }
    return $result
}

proc loop_gain::wrap {phase} {
    set phase [expr {fmod($phase, 360)}]
    if {$phase > 180} {
        set phase [expr {$phase - 360}]
    } elseif {$phase <= -180} {
        set phase [expr {$phase + 360}]
    }
    return $phase
}

# Phase is unwrapped from the lowest frequency, where a negative feedback loop's T is positive and
# real. Every fall through unity is a crossing; the least margin over all of them is reported.
proc loop_gain::analyse {voltage_data current_data {feedback negative}} {
    if {$feedback ni {negative positive}} {
        fail "feedback is negative or positive, not '$feedback'"
    }
    set pi 3.14159265358979
    set points {}
    set previous_phase {}
    foreach point [loop_gain $voltage_data $current_data] {
        lassign $point frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)*180/$pi}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous_phase < -180} { set phase [expr {$phase + 360}] }
        }
        set previous_phase $phase
        lappend points [list $frequency $magnitude $phase]
    }
    if {$feedback eq "positive"} {
        return [positive $points]
    }

    lassign [lindex $points 0] low_frequency low_magnitude low_phase
    if {abs($low_phase) > 45} {
        fail "the loop's phase at $low_frequency Hz is $low_phase degrees, so it is no negative feedback loop there"
    }
    set result [dict create loop_gain_db [expr {20*log10($low_magnitude)}] low_frequency_hz $low_frequency]

    set crossings 0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] f1 m1 p1
        lassign [lindex $points $k] f2 m2 p2
        if {$m1 >= 1 && $m2 < 1} {
            set fraction [expr {log($m1)/(log($m1) - log($m2))}]
            set unity [expr {exp(log($f1) + $fraction*(log($f2) - log($f1)))}]
            set margin [expr {180 + $p1 + $fraction*($p2 - $p1)}]
            incr crossings
            if {![dict exists $result phase_margin_deg] || $margin < [dict get $result phase_margin_deg]} {
                dict set result unity_hz $unity
                dict set result phase_margin_deg $margin
            }
        }
    }
    if {$crossings == 0} {
        fail "the loop gain never falls through unity between $low_frequency Hz and [lindex $points end 0] Hz"
    }
    dict set result crossings $crossings
    return $result
}

# A positive feedback loop's T is negative and real at the lowest frequency. Below unity there it
# has no crossing to judge, so its largest magnitude is reported. Where it peaks through unity, the
# margin at each crossing, up or down, is the phase's distance from -1. A loop at or above unity at
# the lowest frequency latches, and gets no margin.
proc loop_gain::positive {points} {
    lassign [lindex $points 0] low_frequency low_magnitude low_phase
    if {abs([wrap $low_phase]) < 135} {
        fail "the loop's phase at $low_frequency Hz is $low_phase degrees, so it is no positive feedback loop there"
    }
    set result [dict create loop_gain_db [expr {20*log10($low_magnitude)}] low_frequency_hz $low_frequency]

    set peak_frequency $low_frequency
    set peak $low_magnitude
    foreach point $points {
        lassign $point frequency magnitude
        if {$magnitude > $peak} {
            set peak $magnitude
            set peak_frequency $frequency
        }
    }
    dict set result peak_db [expr {20*log10($peak)}]
    dict set result peak_hz $peak_frequency

    set crossings 0
    if {$low_magnitude < 1} {
        for {set k 1} {$k < [llength $points]} {incr k} {
            lassign [lindex $points [expr {$k - 1}]] f1 m1 p1
            lassign [lindex $points $k] f2 m2 p2
            if {($m1 < 1) == ($m2 < 1)} continue
            set fraction [expr {log($m1)/(log($m1) - log($m2))}]
            set unity [expr {exp(log($f1) + $fraction*(log($f2) - log($f1)))}]
            set margin [expr {180 - abs([wrap [expr {$p1 + $fraction*($p2 - $p1)}]])}]
            incr crossings
            if {![dict exists $result phase_margin_deg] || $margin < [dict get $result phase_margin_deg]} {
                dict set result unity_hz $unity
                dict set result phase_margin_deg $margin
            }
        }
    }
    dict set result crossings $crossings
    return $result
}

proc loop_gain::report {result} {
    foreach key {loop_gain_db peak_db peak_hz unity_hz phase_margin_deg} {
        if {[dict exists $result $key]} {
            puts [format "%s = %.6g" $key [dict get $result $key]]
        }
    }
    puts "unity_crossings = [dict get $result crossings]"
}

# COMMAND LINE
# A trailing "positive" judges a positive feedback loop.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        run {
            if {[llength $argv] ni {7 8}} {
                loop_gain::fail "usage: run DECK DIR VSOURCE ISOURCE X Y \[negative|positive\]"
            }
            lassign $argv command deck dir vsource isource x y feedback
            if {$feedback eq ""} {
                set feedback negative
            }
            if {![file exists $deck]} {
                loop_gain::fail "no deck $deck"
            }
            set handle [open $deck]
            set circuit [read $handle]
            close $handle
            file mkdir $dir
            loop_gain::report [loop_gain::run $circuit $dir $vsource $isource $x $y loop $feedback]
        }
        analyse {
            if {[llength $argv] ni {3 4}} {
                loop_gain::fail "usage: analyse VOLTAGE_DATA CURRENT_DATA \[negative|positive\]"
            }
            lassign $argv command voltage_data current_data feedback
            if {$feedback eq ""} {
                set feedback negative
            }
            loop_gain::report [loop_gain::analyse $voltage_data $current_data $feedback]
        }
        default {
            loop_gain::fail "usage: run DECK DIR VSOURCE ISOURCE X Y, or analyse VOLTAGE_DATA CURRENT_DATA, each with an optional negative or positive"
        }
    }
}
