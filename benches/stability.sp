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

* kick, a 20 mV step at the port 6 ns before the clocked receiver's first aperture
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

* receiver with the clock running, apertures at 36 and 161 ns
* Each of its windows holds an aperture, so the switch closes on the ringing tank. The windows sit
* one clock period apart. The ring sampled at 36 ns is held and given back to the tank at 161 ns,
* so the late window shows what the switched circuit carries over one period. Every aperture also
* stirs the tank by 4 to 5 mV of its own, so a third receiver without the kick is subtracted.
RRF2 KICK PORT2 50
XMATCH2 PORT2 RFIN2 board_match
VCLK2 CLKS2 0 PULSE(0 {vddd} 36n 0.2n 0.2n 62.3n 125n)
RCLK2 CLKS2 CLK2 100
REN2 ENS EN2 1k
RSEL2 SELS APSEL2 1k
XFE2 RFIN2 TANK2 CLK2 APSEL2 EN2 IFOUT2 VDDA VSSA frontend
XTANK2 TANK2 board_tank
CLOAD2 IFOUT2 0 1p

* clocked receiver without the kick
RRF3 0 PORT3 50
XMATCH3 PORT3 RFIN3 board_match
RCLK3 CLKS2 CLK3 100
REN3 ENS EN3 1k
RSEL3 SELS APSEL3 1k
XFE3 RFIN3 TANK3 CLK3 APSEL3 EN3 IFOUT3 VDDA VSSA frontend
XTANK3 TANK3 board_tank
CLOAD3 IFOUT3 0 1p

.control
set num_threads=1
save v(tank1) v(tank2) v(tank3)
tran 20p 167n 0 20p
meas tran early1 pp v(tank1) from=32n to=42n
meas tran late1 pp v(tank1) from=82n to=92n
let ring = v(tank2) - v(tank3)
meas tran early2 pp ring from=32n to=42n
meas tran late2 pp ring from=157n to=167n
meas tran stir pp v(tank3) from=157n to=167n
let ring1 = 20*log10(late1/early1)
let ring2 = 20*log10(late2/early2)
let ringdown_db = ring1
if ring2 gt ring1
  let ringdown_db = ring2
end
echo "ringdown_static_db = $&ring1"
echo "ringdown_clocked_db = $&ring2"
let aperture_stir_mv = stir * 1000
echo "aperture_stir_mv = $&aperture_stir_mv"
echo "ringdown_db = $&ringdown_db"
.endc
.end
