#!/usr/bin/env tclsh

set root [pwd]
source [file join $root measure loop_gain.tcl]

proc fail {message} {
    puts stderr "bias_loop: $message"
    exit 1
}

set run_dir [loop_gain::prepare]

# NETLIST COPY
# Each break moves one gate to a node of its own, which the loop's sources join back to the old net.
# The CTAT loop is broken at the gate of XMB, which both the path through XMA and the positive path
# through the PC mirror pass. A break at the source of XMB would leave the PC mirror loop closed,
# and its gain there is well above unity. The core is broken at the gate of XMPA, because every
# core loop returns to the PMOS side through XMPA.
set breaks {
    ctat {gate d channel pc node ctat_gate vsource vctat isource ictat}
    core {gate pg channel da0 node core_gate vsource vcore isource icore}
}

# Inside the bias the device to break is the MOSFET with its gate on the break's gate net and one
# channel end on its channel net, whatever extraction named it. Magic orders drain and source by
# position, so either end may match. A break device drawn as several fingers extracts as several
# matches and fails the bench, because breaking one finger would leave the loop closed.
proc is_break {line split} {
    set fields [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $fields] < 6 || ![string match {[mx]*} [lindex $fields 0]]} {
        return 0
    }
    lassign $fields name drain gate source body model
    if {![string match sg13_*mos $model] || $gate ne [dict get $split gate]} {
        return 0
    }
    return [expr {[dict get $split channel] in [list $drain $source]}]
}

proc edit_bias {lines breaks} {
    set inside 0
    set found [dict create]
    set edited {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+bias\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            dict for {loop split} $breaks {
                dict with split {
                    lappend edited "[string toupper $vsource] $node $gate dc 0 ac 0" "[string toupper $isource] 0 $node dc 0 ac 0"
                }
            }
            set inside 0
        } elseif {$inside} {
            dict for {loop split} $breaks {
                if {![is_break $line $split]} continue
                dict lappend found $loop $line
                set fields [regexp -all -inline {\S+} $line]
                lset fields 2 [dict get $split node]
                set line [join $fields " "]
            }
        }
        lappend edited $line
    }
    dict for {loop split} $breaks {
        set matches {}
        if {[dict exists $found $loop]} {
            set matches [dict get $found $loop]
        }
        if {[llength $matches] != 1} {
            set message "found [llength $matches] MOSFETs in the bias cell with the gate on [string toupper [dict get $split gate]] and a channel end on [string toupper [dict get $split channel]], not one, for the $loop break"
            if {[llength $matches]} {
                append message ": [join $matches {; }]"
            }
            fail $message
        }
    }
    return $edited
}

set netlist [file join $run_dir netlist.spice]
set handle [open $netlist w]
puts $handle [join [edit_bias [loop_gain::read_netlist $env(SIGNOFF_NETLIST)] $breaks] \n]
close $handle

# DECK
# IB_LNA sinks into a copy of the LNA's mirror diode and IB_BUF into a PMOS diode as in the hold
# buffer. The sense sources only confirm that both branches run.
set circuit [join [list \
    "Bias self-bias loops" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $netlist" \
    "" \
    "* supplies and enable" \
    "VDDA VDDA 0 {vdd}" \
    "VSSA VSSA 0 0" \
    "VEN ENS 0 {vddd}" \
    "REN ENS EN 1k" \
    "" \
    "* bias and its loads" \
    "XBIAS EN IB_LNA IB_BUF VDDA VSSA bias" \
    "VSENSEL IB_LNA LNA_DIODE 0" \
    "XLOADL LNA_DIODE LNA_DIODE VSSA VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
    "XLOADB IB_BUF IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"] \n]

# OPERATING POINT
# The core has a second, dead operating point and the CTAT branch one of its own. A loop measured
# there reads near zero gain and looks stable, so the drops across XR and XR2 must show current.
set deck [file join $run_dir bias_op.sp]
set handle [open $deck w]
puts $handle [join [list \
    $circuit \
    ".control" \
    "set num_threads=1" \
    "op" \
    "let core_drop = v(xbias.ns) - v(xbias.rb)" \
    "let ctat_drop = v(xbias.a) - v(xbias.rc)" \
    "let ib_lna = i(vsensel)" \
    "echo core_drop = \$&core_drop" \
    "echo ctat_drop = \$&ctat_drop" \
    "echo ib_lna = \$&ib_lna" \
    ".endc" \
    ".end"] \n]
close $handle
set handle [open [loop_gain::simulate $deck $run_dir bias_op]]
set text [read $handle]
close $handle
foreach name {core_drop ctat_drop ib_lna} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in the operating point, see bias_op.log"
    }
    set op($name) $value
}
if {$op(core_drop) < 10e-3} {
    fail "the core carries no current, [format %.3g $op(core_drop)] V across XR"
}
if {$op(ctat_drop) < 50e-3} {
    fail "the CTAT branch carries no current, [format %.3g $op(ctat_drop)] V across XR2"
}
puts [format "ib_lna_ua = %.6g" [expr {$op(ib_lna)*1e6}]]

# LOOPS
# Both splits stay in every deck. The pair not driven has no ac, and its zero-volt source keeps
# that loop closed.
set ctat [loop_gain::run $circuit $run_dir v.xbias.vctat i.xbias.ictat xbias.ctat_gate xbias.d ctat_loop]
set core [loop_gain::run $circuit $run_dir v.xbias.vcore i.xbias.icore xbias.core_gate xbias.pg core_loop positive]

puts "method: double injection at the gates of XMB (CTAT loop) and XMPA (core loop)"
foreach {key name} {loop_gain_db ctat_loop_gain_db unity_hz ctat_unity_hz phase_margin_deg ctat_phase_margin_deg} {
    puts [format "%s = %.6g" $name [dict get $ctat $key]]
}
foreach {key name} {loop_gain_db core_loop_gain_db peak_db core_loop_peak_db unity_hz core_unity_hz phase_margin_deg core_phase_margin_deg} {
    if {[dict exists $core $key]} {
        puts [format "%s = %.6g" $name [dict get $core $key]]
    }
}
