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

.control
set num_threads=1
save @vdda[i] @vddbias[i] @vddlna[i] @vddap[i] @vddsamp[i] @vddbuf[i]
tran 1n 3u 0 2n
meas tran iavg avg @vdda[i] from=1u to=3u
meas tran ibias avg @vddbias[i] from=1u to=3u
meas tran ilna avg @vddlna[i] from=1u to=3u
meas tran iap avg @vddap[i] from=1u to=3u
meas tran isamp avg @vddsamp[i] from=1u to=3u
meas tran ibuf avg @vddbuf[i] from=1u to=3u
let ipd_na = -iavg*1e9
let bias_na = -ibias*1e9
let lna_na = -ilna*1e9
let aperture_na = -iap*1e9
let sampler_na = -isamp*1e9
let holdbuf_na = -ibuf*1e9
echo "ipd_na = $&ipd_na"
echo "bias_na = $&bias_na"
echo "lna_na = $&lna_na"
echo "aperture_na = $&aperture_na"
echo "sampler_na = $&sampler_na"
echo "holdbuf_na = $&holdbuf_na"
.endc
.end
