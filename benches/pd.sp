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

* the same blocks fed one by one, to print each branch
VDDBIAS VDDBIAS 0 {vdd}
VDDLNA VDDLNA 0 {vdd}
VDDAP VDDAP 0 {vdd}
VDDSAMP VDDSAMP 0 {vdd}
VDDBUF VDDBUF 0 {vdd}
XSEQB CLK PD ENB READYB VDDD VSSD sequencer
VRFB SRCB 0 0
RRFB SRCB PORTB 50
XMATCHB PORTB RFINB board_match
XBIASB ENB IB_LNAB IB_BUFB IB_APB VDDBIAS VSSA bias
XLNAB RFINB TANKB IB_LNAB ENB VDDLNA VSSA lna
XAPB CLK APSEL ENB IB_APB APB APBB VDDAP VSSA aperture
XSAMPB TANKB HOLDB APB APBB VDDSAMP VSSA sampler
XBUFB HOLDB IFOUTB IB_BUFB VDDBUF VSSA holdbuf
XTANKB TANKB board_tank
CLOADB IFOUTB 0 1p

* isolated capacitors
* In power-down the hold capacitor and, with APSEL low, the long-aperture capacitor sit behind off
* switches, so only leakage sets them; at ss and -20 C that is too little for the operating point to
* converge. .ic starts them where the leakage leaves them at the other corners: HOLD at the tank's
* 0 V, LONG at DELAY1, which the power-down preset holds at VDDA.
.ic v(xdut.xfrontend.xcore.hold)=0 v(holdb)=0 v(xdut.xfrontend.xcore.xaperture.long)={vdd} v(xapb.long)={vdd}

* supply charge, 1 V a 10 fC
* Averaging the sampled current misses the clock's gate charge by about 0.1 nA, which exceeds the whole
* leakage at slow. These integrators share the solver's own charge steps, so it cancels over whole periods.
BQALL 0 QALL I=-i(VDDA)
CQALL QALL 0 10f
BQBIAS 0 QBIAS I=-i(VDDBIAS)
CQBIAS QBIAS 0 10f
BQLNA 0 QLNA I=-i(VDDLNA)
CQLNA QLNA 0 10f
BQAP 0 QAP I=-i(VDDAP)
CQAP QAP 0 10f
BQSAMP 0 QSAMP I=-i(VDDSAMP)
CQSAMP QSAMP 0 10f
BQBUF 0 QBUF I=-i(VDDBUF)
CQBUF QBUF 0 10f
.ic v(qall)=0 v(qbias)=0 v(qlna)=0 v(qap)=0 v(qsamp)=0 v(qbuf)=0

.control
set num_threads=1
save v(qall) v(qbias) v(qlna) v(qap) v(qsamp) v(qbuf)
tran 1n 3u 0 2n

* mean current over 16 clock periods
let to_na = 10e-15/2e-6*1e9
meas tran qall1 find v(qall) at=1u
meas tran qall2 find v(qall) at=3u
meas tran qbias1 find v(qbias) at=1u
meas tran qbias2 find v(qbias) at=3u
meas tran qlna1 find v(qlna) at=1u
meas tran qlna2 find v(qlna) at=3u
meas tran qap1 find v(qap) at=1u
meas tran qap2 find v(qap) at=3u
meas tran qsamp1 find v(qsamp) at=1u
meas tran qsamp2 find v(qsamp) at=3u
meas tran qbuf1 find v(qbuf) at=1u
meas tran qbuf2 find v(qbuf) at=3u
let ipd_na = (qall2 - qall1)*to_na
let bias_na = (qbias2 - qbias1)*to_na
let lna_na = (qlna2 - qlna1)*to_na
let aperture_na = (qap2 - qap1)*to_na
let sampler_na = (qsamp2 - qsamp1)*to_na
let holdbuf_na = (qbuf2 - qbuf1)*to_na
echo "ipd_na = $&ipd_na"
echo "bias_na = $&bias_na"
echo "lna_na = $&lna_na"
echo "aperture_na = $&aperture_na"
echo "sampler_na = $&sampler_na"
echo "holdbuf_na = $&holdbuf_na"
.endc
.end
