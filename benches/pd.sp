Power-down current with the clock running
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include ../cells/bobtrak.spice
.include ../build/sequencer/sequencer.spice
.include board.spice

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VDDD VDDD 0 {vddd}
VSSD VSSD 0 0

* controls, PD held high
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
CPAD CLK 0 0.2p  ; clock pad and its ESD
VPD PDS 0 {vddd}
RPD PDS PD 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* macro with its board
VRF SRC 0 0
RRF SRC PORT 50
XMATCH PORT RFIN board_match
XDUT RFIN TANK CLK APSEL PD READY IFOUT VDDA VSSA VDDD VSSD bobtrak
XTANK TANK board_tank
CLOAD IFOUT 0 1p

* supply charge, 1 V a 10 fC
* Averaging the sampled current misses the clock's gate charge by about 0.1 nA, which exceeds the whole
* leakage at slow. This integrator shares the solver's own charge steps, so it cancels over whole periods.
BQALL 0 QALL I=-i(VDDA)
CQALL QALL 0 10f
.ic v(qall)=0

.control
set num_threads=1
save v(qall)
tran 1n 3u 0 2n

* mean current over 16 clock periods
let to_na = 10e-15/2e-6*1e9
meas tran qall1 find v(qall) at=1u
meas tran qall2 find v(qall) at=3u
let ipd_na = (qall2 - qall1)*to_na
echo "ipd_na = $&ipd_na"
.endc
.end
