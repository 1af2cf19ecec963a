Noise figure estimate, .noise at TANK with the switch holding, folded over the sampling images
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
BTEMP TEMPC 0 V=temper

* receiver as it stands when the switch closes: clock low, switch holding
VRF SRC 0 dc 0 ac 1
RRF SRC PORT 50
XMATCH PORT RFIN board_match
VCLK CLKS 0 0
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VSSA frontend
XTANK TANK board_tank
CLOAD IFOUT 0 1p

* hold buffer alone, its noise referred to its gate
XBIASB ENS IB_LNAB IB_BUFB IB_APB VDDA VSSA bias
XLOADB1 IB_LNAB IB_LNAB VSSA VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOADB2 IB_APB IB_APB VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VHOLDB HOLDB 0 dc 0 ac 1
XBUFB HOLDB IFOUTB IB_BUFB VDDA VSSA holdbuf
CLOADB IFOUTB 0 1p

* kit resistor alone, to show that rppd is noisy in .noise
VRCHK RCHKA 0 dc 0 ac 1
XRCHK RCHKA RCHKB VSSA rppd w=1u l=7.4u
CRCHK RCHKB 0 1f
VRDC RDCA 0 1m
XRDC RDCA 0 VSSA rppd w=1u l=7.4u

* for information: the switch held on, with C_H on the tank for good
VRFH SRCH 0 dc 0 ac 1
RRFH SRCH PORTH 50
XMATCHH PORTH RFINH board_match
XBIASH ENS IB_LNAH IB_BUFH IB_APH VDDA VSSA bias
XLNAH RFINH TANKH IB_LNAH ENS VDDA VSSA lna
XSAMPLERH TANKH HOLDH VDDA VSSA VDDA VSSA sampler
XTANKH TANKH board_tank
XLOADH1 IB_BUFH IB_BUFH VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOADH2 IB_APH IB_APH VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
let kelvin = v(tempc) + 273.15
let kb = 1.380649e-23
let src_psd = 4*kb*kelvin*50
let rppd_ohm = -1m/i(vrdc)

* buffer at the IF, referred to HOLD
noise v(ifoutb) vholdb lin 1 1.92e6 1.92e6
setplot noise1
let buf_psd = inoise_spectrum^2

* tank noise on the 0.32 MHz grid that holds every image k fs +/- 1.92 MHz up to 2 GHz
noise v(tank) vrf lin 6250 0.32e6 2000e6
setplot noise2
let n = floor(frequency/0.32e6 + 0.5)
let r = n - 25*floor(n/25)
let image = (r eq 6) | (r eq 19)
let wanted = n eq 1356
let folded = mean(onoise_spectrum^2 * image)*length(image)
let gain2 = mean((onoise_spectrum/inoise_spectrum)^2 * wanted)*length(wanted)
let source_out = op1.src_psd*gain2

* kT/C_H over fs/2 and the buffer, both referred to TANK through the charge-sharing ratio
let chold = 100e-15
let ctank = 1.5e-12
let share = ctank/(ctank + chold)
let ktc_psd = op1.kb*op1.kelvin/chold/4e6/share^2
let buf_tank = noise1.buf_psd/share^2
let f_total = (folded + ktc_psd + buf_tank)/source_out
let nf_db = 10*log10(f_total)
let f_folded = folded/source_out
let f_ktc = ktc_psd/source_out
let f_buffer = buf_tank/source_out
let gain_tank_db = 10*log10(gain2)
echo "nf_db = $&nf_db"
echo "f_folded = $&f_folded"
echo "f_ktc = $&f_ktc"
echo "f_buffer = $&f_buffer"
echo "gain_tank_db = $&gain_tank_db"

* switch held on, for information only
noise v(tankh) vrfh lin 6250 0.32e6 2000e6
setplot noise4
let n = floor(frequency/0.32e6 + 0.5)
let r = n - 25*floor(n/25)
let image = (r eq 6) | (r eq 19)
let wanted = n eq 1356
let folded_h = mean(onoise_spectrum^2 * image)*length(image)
let gain2_h = mean((onoise_spectrum/inoise_spectrum)^2 * wanted)*length(wanted)
let nf_held_on_db = 10*log10((folded_h + noise2.buf_tank)/(op1.src_psd*gain2_h))
echo "nf_held_on_db = $&nf_held_on_db"

* rppd noise over 4kTR at low frequency, near 1 when the resistor is noisy
noise v(rchkb) vrchk lin 1 1e6 1e6
let rppd_noise_ratio = onoise_spectrum^2/(4*op1.kb*op1.kelvin*op1.rppd_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
