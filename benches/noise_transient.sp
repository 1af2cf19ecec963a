Noise check in transient, seeded current into TANK sized from the hold-state .noise
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice
.param fin=433.92e6
.param pin_dbm=-60
.param record=50u
.param noise_step=0.1n

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
BTEMP TEMPC 0 V=temper

* parameters for the control block
BRECORD RECORD 0 V={record}
BSTEP STEP 0 V={noise_step}

* port in 50 ohm; its tone is switched off after the gain run
VRF SRC 0 dc 0 ac 1 SIN(0 {2*sqrt(0.1*pwr(10, pin_dbm/10))} {fin})
RRF SRC PORT 50
XMATCH PORT RFIN board_match

* clock and controls
* The clock's edges sit 25 ps off the 50 ps grid of the noise source's breakpoints. Where an edge and a
* breakpoint fell at the same instant, ngspice cut the step to 2.5e-23 s at the first edge and stopped.
VCLK CLKS 0 PULSE(0 {vddd} 20.025n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* front end, tank and load
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VSSA frontend
XTANK TANK board_tank
CLOAD IFOUT 0 1p

* seeded noise current into TANK
* trrandom takes its delay before sigma, so sigma is 1 here and the sized current is set as the gain of
* GNOISE. Unlike trnoise, trrandom repeats with the seed. Each new value is a breakpoint and costs about
* eight time steps. The values change half a step away from the clock's edges: on the same grid the run
* stopped with a time step too small at the first edge.
VNOISE NOISE 0 dc 0 ac 0 trrandom(2 {noise_step} {noise_step/2} 1 0)
GNOISE 0 TANK NOISE 0 0

.control
set num_threads=1
op
let kelvin = v(tempc) + 273.15
let source_psd = 4*1.380649e-23*kelvin*50
let tstop = v(record) + 1u
let noise_step = v(step)
set tstop = "$&tstop"

* SIZING FROM THE HOLD STATE

* tank noise on the nf bench's grid and images
noise v(tank) vrf lin 6250 0.32e6 2000e6
setplot noise1
let n = floor(frequency/0.32e6 + 0.5)
let r = n - 25*floor(n/25)
let image = (r eq 6) | (r eq 19)
let wanted = n eq 1356
let tank_psd = onoise_spectrum^2
let folded = mean(tank_psd*image)*length(image)
let gain2 = mean((onoise_spectrum/inoise_spectrum)^2*wanted)*length(wanted)
let f_folded = folded/(op1.source_psd*gain2)
let folded_nv = sqrt(folded)*1e9
set folded_nv = "$&folded_nv"
echo "f_folded = $&f_folded"
echo "folded_nv = $&folded_nv"

* transimpedance from a unit current into TANK
alter @vrf[acmag] = 0
alter @vnoise[acmag] = 1
alter @gnoise[gain] = 1
ac lin 6250 0.32e6 2000e6
let z2 = mag(v(tank))^2

* current that gives the hold-state noise at the carrier
* The held sequence has a one-sided density of 2 sigma^2 step sinc^2(f step), so the sinc at the
* carrier is divided out of sigma.
let x = pi*frequency*op1.noise_step
let held = (sin(x)/x)^2
let wanted = noise1.wanted
let image = noise1.image
let current_psd = mean(noise1.tank_psd*wanted)/mean(z2*wanted)
let held_carrier = mean(held*wanted)/mean(wanted)
let sigma = sqrt(current_psd/(2*op1.noise_step*held_carrier))
let injected = current_psd/held_carrier*z2*held
let folded_injected = mean(injected*image)*length(image)
let shape_db = 10*log10(folded_injected/noise1.folded)
let band = (frequency ge 424e6) & (frequency le 444e6)
let tank_band_nv = sqrt(mean(injected*band)/mean(band))*1e9
let current_pa = sqrt(current_psd)*1e12
let sigma_ua = sigma*1e6
let tank_ohm = sqrt(mean(z2*wanted)/mean(wanted))
let tank_carrier_nv = sqrt(mean(noise1.tank_psd*wanted)/mean(wanted))*1e9
set sigma = "$&sigma"
echo "tank_carrier_nv = $&tank_carrier_nv"
echo "tank_ohm = $&tank_ohm"
echo "current_pa = $&current_pa"
echo "sigma_ua = $&sigma_ua"
echo "shape_db = $&shape_db"
echo "tank_band_nv = $&tank_band_nv"

* TANK TO IF GAIN

* tone at the port and no noise, 25 samples after 1 us as in the conv bench
* Each transient starts from a reset circuit.
reset
save v(port) v(tank) v(ifout)
tran 20p 4.125u 1u 20p
linearize v(port) v(tank) v(ifout)
let tr = time - 1u
let pi2 = 2*pi
let if_re = mean(v(ifout)*cos(pi2*1.92e6*tr))
let if_im = mean(v(ifout)*sin(pi2*1.92e6*tr))
let tank_re = mean(v(tank)*cos(pi2*433.92e6*tr))
let tank_im = mean(v(tank)*sin(pi2*433.92e6*tr))
let port_re = mean(v(port)*cos(pi2*433.92e6*tr))
let port_im = mean(v(port)*sin(pi2*433.92e6*tr))
let if_amp = 2*sqrt(if_re^2 + if_im^2)
let tank_amp = 2*sqrt(tank_re^2 + tank_im^2)
let port_amp = 2*sqrt(port_re^2 + port_im^2)
let gain_db = 20*log10(if_amp/port_amp)
let gain_tank_if_db = 20*log10(if_amp/tank_amp)
let if_predicted_nv = $folded_nv*if_amp/tank_amp
echo "gain_db = $&gain_db"
echo "gain_tank_if_db = $&gain_tank_if_db"
echo "if_predicted_nv = $&if_predicted_nv"

* NOISE RECORD

* port terminated and silent, sized current on
reset
alter @vrf[sin] = [ 0 0 433.92e6 ]
alter @gnoise[gain] = $sigma
tran 20p $tstop 1u 20p
linearize v(tank) v(ifout)
set filetype=binary
write noise_transient.raw v(tank) v(ifout)
.endc
.end
