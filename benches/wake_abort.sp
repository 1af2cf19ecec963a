Wake aborted mid-count by power-down, then a full wake, no carrier
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include ../cells/bobtrak.spice
.include ../build/sequencer/sequencer.spice
.include board.spice

* Over microseconds of clocked logic a relative tolerance of 1e-4 costs about three times the
* time steps of ngspice's default, so this deck goes back to 1e-3. It integrates by the trapezoidal
* rule, as the chip and idd decks do: with gear at 1e-3, READY and the count's top bit came out of
* the second reset at 1 at ss, 1.32 V, -20 C with no clock edge, a state that the trapezoidal rule
* does not give on the same circuit.
.option reltol=1e-3 method=trap

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VDDD VDDD 0 {vddd}
VSSD VSSD 0 0

* controls
* Release at 1 us, PD again at 3.96 us, 2.3 ns after a falling clock edge, release again at 5 us.
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
CPAD CLK 0 0.2p  ; clock pad and its ESD
VPD PDS 0 PWL(0 {vddd} 1u {vddd} 1.002u 0 3.96u 0 3.962u {vddd} 5u {vddd} 5.002u 0)
RPD PDS PD 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* STEP CONTROL AT THE RESET'S EDGES
* A step that spans a reset's edge can leave a flop's latch in the wrong state or stop the run
* with 'timestep too small' at node clk (ss, 1.08 V, 85 C at the first release, tt, 1.08 V, 85 C at
* PD's return). Each corner of a PULSE source is a breakpoint, on which ngspice lands a step and
* restarts its order, so each source below puts one every 25 ps from 1 ns before a PD edge to 3 ns
* after it. They drive 1 MOhm and touch no node of the macro.
VSTEP1 STEP1 0 PULSE(0 1 0.999u 25p 25p 25p 100p 40)
RSTEP1 STEP1 0 1meg
VSTEP2 STEP2 0 PULSE(0 1 3.959u 25p 25p 25p 100p 40)
RSTEP2 STEP2 0 1meg
VSTEP3 STEP3 0 PULSE(0 1 4.999u 25p 25p 25p 100p 40)
RSTEP3 STEP3 0 1meg

* macro with its board, port silent
VRF SRC 0 0
RRF SRC PORT 50
XMATCH PORT RFIN board_match
XDUT RFIN TANK CLK APSEL PD READY IFOUT VDDA VSSA VDDD VSSD bobtrak
XTANK TANK board_tank
CLOAD IFOUT 0 1p

.control
set num_threads=1
save v(vddd) v(ready)
tran 2n 12u 0 2n

* edges from the waveform itself, no measure that can fail
linearize v(vddd) v(ready)
let half = mean(v(vddd))/2
let t_release = 5.001e-6
let high = v(ready) gt half
let n = length(high)
let now = high[1,n-1]
let before = high[0,n-2]
let ready_rises = mean(now*(1 - before))*(n - 1)

let early = high*(time lt t_release)
let ready_under_pd = 0
if vecmax(early) gt 0
  let ready_under_pd = 1
end

let late = high*(time ge t_release)
let t_first = vecmin(time*late + 1*(1 - late))
let t_ready_us = (t_first - t_release)*1e6
if t_first ge 1
  let t_ready_us = 99
end

echo "ready_under_pd = $&ready_under_pd"
echo "ready_rises = $&ready_rises"
echo "t_ready_us = $&t_ready_us"
.endc
.end
