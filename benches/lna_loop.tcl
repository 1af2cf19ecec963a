#!/usr/bin/env tclsh

set root [pwd]
source [file join $root measure loop_gain.tcl]

proc fail {message} {
    puts stderr "lna_loop: $message"
    exit 1
}

set run_dir [loop_gain::prepare]
set mode [expr {[llength $argv] ? [lindex $argv 0] : "split"}]
if {$mode ni {split step}} {
    fail "unknown mode $mode"
}

# NETLIST COPY
# Inside the LNA the element whose two ends are FB and GP is R2, whatever extraction named it.
proc is_r2 {line} {
    set fields [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $fields] < 4} {
        return 0
    }
    lassign $fields name first second
    if {[lsort [list $first $second]] ne {fb gp}} {
        return 0
    }
    if {[string match r* $name]} {
        return 1
    }
    return [expr {[string match x* $name] && [lindex $fields 4] in {rhigh rppd rsil}}]
}

# split: R2's GP end moves to GP_RETURN, a zero-volt source joins GP_RETURN to GP, and a current
# source feeds GP. step: a current source feeds GP alone.
proc edit_lna {lines mode} {
    set inside 0
    set found {}
    set edited {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+lna\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            if {$mode eq "split"} {
                lappend edited "VLOOP gp gp_return dc 0 ac 0" "ILOOP 0 gp dc 0 ac 0"
            } else {
                lappend edited "ISTEP 0 gp dc 0 pwl(0 0 {step_at} 0 {step_at + 1n} {step_current})"
            }
            set inside 0
        } elseif {$inside && [is_r2 $line]} {
            lappend found $line
            if {$mode eq "split"} {
                set fields [regexp -all -inline {\S+} $line]
                foreach k {1 2} {
                    if {[string tolower [lindex $fields $k]] eq "gp"} {
                        lset fields $k gp_return
                    }
                }
                set line [join $fields " "]
            }
        }
        lappend edited $line
    }
    if {$mode eq "split" && [llength $found] != 1} {
        fail "found [llength $found] resistors between FB and GP in the LNA, not one: [join $found {; }]"
    }
    return $edited
}

set netlist [file join $run_dir netlist.spice]
set handle [open $netlist w]
puts $handle [join [edit_lna [loop_gain::read_netlist $env(SIGNOFF_NETLIST)] $mode] \n]
close $handle

# DECK
# The bias cell feeds IB_LNA, and its other two outputs sink into the diodes that the hold buffer
# and the aperture generator put there.
set circuit [join [list \
    "LNA self-bias loop" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $netlist" \
    ".include [file join $root benches board.spice]" \
    "" \
    "* supplies and enable" \
    "VDDA VDDA 0 {vdd}" \
    "VSSA VSSA 0 0" \
    "VEN ENS 0 {vddd}" \
    "REN ENS EN 1k" \
    "" \
    "* bias and its other loads" \
    "XBIAS EN IB_LNA IB_BUF VDDA VSSA bias" \
    "XLOADB IB_BUF IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
    "" \
    "* port, match, LNA and tank" \
    "RRF 0 PORT 50" \
    "XMATCH PORT RFIN board_match" \
    "XDUT RFIN TANK IB_LNA EN VDDA VSSA lna" \
    "XTANK TANK board_tank"] \n]

if {$mode eq "split"} {
    set result [loop_gain::run $circuit $run_dir v.xdut.vloop i.xdut.iloop xdut.gp xdut.gp_return lna_loop]
    puts "method: double injection at the GP end of R2"
    loop_gain::report $result
    exit 0
}

# STEP
# Without a split the loop is judged by a 200 nA step into GP. The first excursion is GP charging
# through R2 before the loop acts, so the damping ratio comes from the decay between the later
# extremes of the ringing, and the phase margin from that of a second-order loop with that ratio.
set pi 3.14159265358979
set step_at 20e-6
set stop [expr {$step_at + 20e-6}]
set deck [file join $run_dir lna_step.sp]
set handle [open $deck w]
puts $handle [join [list \
    $circuit \
    ".param step_at=$step_at step_current=200n" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "save v(xdut.gp)" \
    "tran 2n $stop 0 2n" \
    "linearize v(xdut.gp)" \
    "wrdata lna_step.dat v(xdut.gp)" \
    ".endc" \
    ".end"] \n]
close $handle
loop_gain::simulate $deck $run_dir lna_step

set handle [open [file join $run_dir lna_step.dat]]
set before {}
set times {}
set after {}
foreach line [split [string trim [read $handle]] \n] {
    lassign [regexp -all -inline {\S+} $line] time value
    if {![string is double -strict $time] || ![string is double -strict $value]} continue
    if {$time > $step_at - 2e-6 && $time < $step_at} {
        lappend before $value
    } elseif {$time > $step_at} {
        lappend times $time
        lappend after $value
    }
}
close $handle
if {[llength $before] < 10 || [llength $after] < 1000} {
    fail "the step run has too few points"
}
set initial [expr {[tcl::mathop::+ {*}$before]/[llength $before]}]
set tail [lrange $after end-99 end]
set final [expr {[tcl::mathop::+ {*}$tail]/[llength $tail]}]
set swing [expr {$final - $initial}]
if {abs($swing) < 1e-4} {
    fail "the step moved GP by only [expr {$swing*1e6}] uV"
}

# extremes of the excursion from the final value, one between each pair of crossings
set extremes {}
set sign 0
foreach time $times value $after {
    set excursion [expr {($value - $final)/$swing}]
    set now [expr {$excursion > 0 ? 1 : -1}]
    if {$now != $sign} {
        lappend extremes [list $time $excursion]
        set sign $now
    } elseif {abs($excursion) > abs([lindex $extremes end 1])} {
        lset extremes end [list $time $excursion]
    }
}
set ringing {}
foreach extreme [lrange $extremes 1 end] {
    if {abs([lindex $extreme 1]) < 0.01} break
    lappend ringing $extreme
}
if {[llength $ringing] < 3} {
    fail "GP rings through fewer than three extremes above 1% of the step, so the step gives no damping ratio"
}
lassign [lindex $ringing 0] first_time first
lassign [lindex $ringing 2] third_time third
set decrement [expr {log($first/$third)}]
set damping [expr {$decrement/sqrt(4*$pi*$pi + $decrement*$decrement)}]
set margin [expr {atan(2*$damping/sqrt(sqrt(1 + 4*pow($damping, 4)) - 2*$damping*$damping))*180/$pi}]
puts "method: step into GP; the phase margin is that of a second-order loop with the ringing's damping ratio"
puts [format "ring_hz = %.6g" [expr {1/($third_time - $first_time)}]]
puts [format "damping_ratio = %.6g" $damping]
puts [format "phase_margin_deg = %.6g" $margin]
