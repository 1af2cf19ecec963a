LNA between its match and tank, ring-down after a kick at the port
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
VEN ENS 0 {vddd}
VSEL SELS 0 0

* kick, a 20 mV step at the port 10 ns after an aperture
VKICK KICK 0 PULSE(0 20m 30n 50p 50p 1u 2u)

* receiver with the clock stopped
RRF1 KICK PORT1 50
XMATCH1 PORT1 RFIN1 board_match
VCLK1 CLK1 0 0
REN1 ENS EN1 1k
RSEL1 SELS APSEL1 1k
XFE1 RFIN1 TANK1 CLK1 APSEL1 EN1 IFOUT1 VDDA VSSA frontend
XTANK1 TANK1 board_tank
CLOAD1 IFOUT1 0 1p

* receiver with the clock running, first aperture at 20 ns
RRF2 KICK PORT2 50
XMATCH2 PORT2 RFIN2 board_match
VCLK2 CLKS2 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK2 CLKS2 CLK2 100
REN2 ENS EN2 1k
RSEL2 SELS APSEL2 1k
XFE2 RFIN2 TANK2 CLK2 APSEL2 EN2 IFOUT2 VDDA VSSA frontend
XTANK2 TANK2 board_tank
CLOAD2 IFOUT2 0 1p

.control
set num_threads=1
save v(tank1) v(tank2)
tran 20p 100n 0 20p
meas tran early1 pp v(tank1) from=32n to=42n
meas tran late1 pp v(tank1) from=82n to=92n
meas tran early2 pp v(tank2) from=32n to=42n
meas tran late2 pp v(tank2) from=82n to=92n
let ring1 = 20*log10(late1/early1)
let ring2 = 20*log10(late2/early2)
let ringdown_db = ring1
if ring2 gt ring1
  let ringdown_db = ring2
end
echo "ringdown_static_db = $&ring1"
echo "ringdown_clocked_db = $&ring2"
echo "ringdown_db = $&ringdown_db"
.endc
.end
