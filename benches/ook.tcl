# OOK sensitivity on the fitted model, sourced by benches/model.tcl after its fit. 2,000 bits a
# level find the first level, in 2 dB steps down, whose bit error rate is over 1e-3. The two levels
# that bracket it then run 20,000 bits each, and the sensitivity is interpolated in log(BER).

# VERILATOR BUILD
# The search runs the testbench compiled by Verilator, whose bit runs take about a fifteenth of the
# CPU time of vvp. No delay of the testbench or model is ever zero, so Verilator's zero-delay
# scheduling is left out.
set build_dir [file join $run_dir ook_tb.verilator]
set log [file join $run_dir ook_tb.verilator.log]
set sources [model_sources ook_tb]
if {[catch {exec verilator --binary --timing --no-sched-zero-delay -j 1 -DFITTED -I$run_dir \
        --Mdir $build_dir --top-module ook_tb {*}$sources >& $log}]} {
    fail "verilator failed on ook_tb, see $log"
}
set image [file join $build_dir Vook_tb]
set target 1e-3

proc bit_errors {level bits} {
    global image run_dir
    set log [file join $run_dir [format "ook_%.1f_%d.log" $level $bits]]
    if {[catch {exec $image +level_dbm=$level +bits=$bits >& $log}]} {
        fail "the OOK run at $level dBm failed, see $log"
    }
    set figures [read_figures $log {bits errors}]
    set rate [expr {double([dict get $figures errors])/[dict get $figures bits]}]
    puts stderr [format "ook: %.1f dBm, %d bits, BER %.2e" $level $bits $rate]
    return $rate
}

# COARSE SEARCH
set level -90.0
set found 0
for {set step 0} {$step < 10} {incr step} {
    if {[bit_errors $level 2000] > $target} {
        set found 1
        break
    }
    set level [expr {$level - 2}]
}
if {!$found} {
    fail "no level down to $level dBm gave a bit error rate over $target"
}

# FINE BRACKET
set low $level
set high [expr {$level + 2}]
set low_rate [bit_errors $low 20000]
set high_rate [bit_errors $high 20000]
for {set step 0} {$step < 6} {incr step} {
    if {$low_rate <= $target} {
        set high $low
        set high_rate $low_rate
        set low [expr {$low - 1}]
        set low_rate [bit_errors $low 20000]
    } elseif {$high_rate > $target} {
        set low $high
        set low_rate $high_rate
        set high [expr {$high + 1}]
        set high_rate [bit_errors $high 20000]
    } elseif {$high_rate == 0 && $high - $low > 1} {
        set high [expr {$high - 1}]
        set high_rate [bit_errors $high 20000]
    } else {
        break
    }
}
if {!($high_rate <= $target && $high_rate > 0 && $low_rate > $target)} {
    fail "no bracket of $target: $low_rate at $low dBm, $high_rate at $high dBm"
}

set fraction [expr {(log10($target) - log10($low_rate))/(log10($high_rate) - log10($low_rate))}]
puts "rate_low = $low_rate"
puts "rate_high = $high_rate"
puts "sensitivity_dbm = [expr {$low + $fraction*($high - $low)}]"
