Model fit, sampler and aperture generator driven by a current into the tank, held samples
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include board.spice
.param fin=433.92e6
.param tank_r=5k
.param tank_amplitude=15m
.param carrier_start=0.52u
.param apsel=0

* The tank's phasor normalises the held samples, so this deck integrates by trap as the conv deck does.
.option method=trap

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* clock and controls, as in the conv deck
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
VEN ENS 0 {vddd}
REN ENS EN 1k
VSEL SELS 0 {apsel*vddd}
RSEL SELS APSEL 1k

* The LNA, silent behind its terminated match, and the board keep the tank's own impedance, and the
* carrier comes in as a current. It starts after four clocks, so the first held samples show the
* hold's own recovery.
VDDLNA VDDLNA 0 {vdd}
VRF SRC 0 0
RRF SRC PORT 50
XMATCH PORT RFIN board_match
XFE RFIN TANK CLK APSEL EN IFOUT VDDA VDDLNA VSSA frontend_core
XTANK TANK board_tank
CLOAD IFOUT 0 1p
ITANK 0 TANK SIN(0 {tank_amplitude/tank_r} {fin} {carrier_start})

* hold 100 mV off its resting value at the start
.ic v(xfe.hold)=0.1

.control
set num_threads=1
save v(tank) v(xfe.hold) v(ifout)
tran 25p 2.3u 0 50p

* held samples, 90 ns after each clock edge
let hold_initial = v(xfe.hold)[0]
echo "hold_initial = $&hold_initial"
let n = 0
while n < 18
  let t_at = 20.1e-9 + n*125e-9 + 90e-9
  meas tran held find v(xfe.hold) at=$&t_at
  echo "held_$&n = $&held"
  let n = n + 1
end

* tank phasor over the fitted samples' span, in a Hann window
linearize v(tank)
let tr = time
let pi2 = 2*3.14159265358979
let span = (time ge 0.6451e-6) & (time lt 2.2701e-6)
let window = span*(1 - cos(pi2*(time - 0.6451e-6)/1.625e-6))
let tank_re = 2*mean(v(tank)*cos(pi2*433.92e6*tr)*window)/mean(window)
let tank_im = -2*mean(v(tank)*sin(pi2*433.92e6*tr)*window)/mean(window)
echo "tank_re = $&tank_re"
echo "tank_im = $&tank_im"
.endc
.end
