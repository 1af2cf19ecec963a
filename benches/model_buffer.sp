Model fit, hold buffer with its bias: level, gain and noise at the IF
.include ../cells/bias.spice
.include ../cells/holdbuf.spice
.param hold_level=0

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VEN ENS 0 {vddd}
REN ENS EN 1k

* buffer driven at its gate, loaded as in the conv deck
XBIAS EN IB_LNA IB_BUF VDDA VSSA bias
XLOAD1 IB_LNA IB_LNA VSSA VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VHOLD HOLD 0 dc {hold_level} ac 1
XHOLDBUF HOLD IFOUT IB_BUF VDDA VSSA holdbuf
CLOAD IFOUT 0 1p

.control
set num_threads=1
op
let if_level = v(ifout)
let buffer_ua = -i(vdda)*1e6

* gain and noise at the IF
ac lin 1 1.92e6 1.92e6
let buffer_gain = mag(v(ifout))
let buffer_phase = ph(v(ifout))

noise v(ifout) vhold lin 1 1.92e6 1.92e6
setplot noise1
let buffer_psd = inoise_spectrum^2

echo "if_level = $&op1.if_level"
echo "buffer_gain = $&ac1.buffer_gain"
echo "buffer_phase = $&ac1.buffer_phase"
echo "buffer_psd = $&buffer_psd"
.endc
.end
