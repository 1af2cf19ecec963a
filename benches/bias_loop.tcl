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
    ctat {instance xmb net d gate ctat_gate vsource vctat isource ictat}
    core {instance xmpa net pg gate core_gate vsource vcore isource icore}
}

proc edit_bias {lines breaks} {
    set inside 0
    set found {}
    set edited {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+bias\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            dict for {loop split} $breaks {
                dict with split {
                    lappend edited "[string toupper $vsource] $gate $net dc 0 ac 0" "[string toupper $isource] 0 $gate dc 0 ac 0"
                }
            }
            set inside 0
        } elseif {$inside} {
            set fields [regexp -all -inline {\S+} $line]
            dict for {loop split} $breaks {
                if {[string tolower [lindex $fields 0]] ne [dict get $split instance]} continue
                if {[string tolower [lindex $fields 2]] ne [dict get $split net]} {
                    fail "[lindex $fields 0]'s gate is on [lindex $fields 2], not [dict get $split net]"
                }
                lset fields 2 [dict get $split gate]
                set line [join $fields " "]
                lappend found $loop
            }
        }
        lappend edited $line
    }
    foreach loop [dict keys $breaks] {
        if {[llength [lsearch -all $found $loop]] != 1} {
            fail "found [llength [lsearch -all $found $loop]] instances [dict get $breaks $loop instance] in the bias cell, not one"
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
