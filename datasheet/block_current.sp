Supply current of each block while receiving, front end awake with a -60 dBm tone
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../benches/board.spice
.param fin=433.92e6

* The front end is wired as in frontend_core, with each block on a supply source of its own.
.option method=trap

* supplies
VDDBIAS VDDBIAS 0 {vdd}
VDDLNA VDDLNA 0 {vdd}
VDDAP VDDAP 0 {vdd}
VDDSAMP VDDSAMP 0 {vdd}
VDDBUF VDDBUF 0 {vdd}
VSSA VSSA 0 0

* port tone, -60 dBm
VRF SRC 0 SIN(0 632.5u {fin})
RRF SRC PORT 50
XMATCH PORT RFIN board_match

* clock and controls
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* blocks
XBIAS EN IB_LNA IB_BUF VDDBIAS VSSA bias
XLNA RFIN TANK IB_LNA EN VDDLNA VSSA lna
XAPERTURE CLK APSEL EN AP APB VDDAP VSSA aperture
XSAMPLER TANK HOLD AP APB VDDSAMP VSSA sampler
XHOLDBUF HOLD IFOUT IB_BUF VDDBUF VSSA holdbuf

* wire loads between blocks, estimated as in frontend_core
CW1 IB_LNA VSSA 10f
CW2 IB_BUF VSSA 10f
CW4 AP VSSA 8f
CW5 APB VSSA 8f
CW6 HOLD VSSA 3f
CW7 TANK VSSA 15f

* tank and load
XTANK TANK board_tank
CLOAD IFOUT 0 1p

* Each figure is the mean over the 25 clock periods of conv's record.
.control
set num_threads=1
save @vddbias[i] @vddlna[i] @vddap[i] @vddsamp[i] @vddbuf[i]
tran 25p 4.125u 1u 50p
linearize @vddbias[i] @vddlna[i] @vddap[i] @vddsamp[i] @vddbuf[i]
let bias_ua = -mean(@vddbias[i])*1e6
let lna_ua = -mean(@vddlna[i])*1e6
let aperture_ua = -mean(@vddap[i])*1e6
let sampler_ua = -mean(@vddsamp[i])*1e6
let holdbuf_ua = -mean(@vddbuf[i])*1e6
let idda_ua = bias_ua + lna_ua + aperture_ua + sampler_ua + holdbuf_ua
echo "bias_ua = $&bias_ua"
echo "lna_ua = $&lna_ua"
echo "aperture_ua = $&aperture_ua"
echo "sampler_ua = $&sampler_ua"
echo "holdbuf_ua = $&holdbuf_ua"
echo "idda_ua = $&idda_ua"
.endc
.end
