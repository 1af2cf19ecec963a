Hold-drive power, real tank, ideal aperture pulses of width apw
.include ../../cells/bias.spice
.include ../../cells/lna.spice
.include ../../cells/sampler.spice
.include ../../cells/holdbuf.spice
.include ../../benches/board.spice
.param fin=433.92e6
.param vport=2.1m
.param apw=1n
.param stiff=0
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VRF SRC 0 SIN(0 {2*vport*(1-stiff)} {fin})
RRF SRC PORT 50
XMATCH PORT RFIN board_match
VEN ENS 0 {vddd}
REN ENS EN 1k
* ideal pulses, 30 ps edges, APB encloses AP by 50 ps each side
VAP AP 0 PULSE(0 {vdd} 20n 30p 30p {apw-30p} 125n)
VAPB APB 0 PULSE({vdd} 0 {20n-50p} 30p 30p {apw+70p} 125n)
Xbias EN IB_LNA IB_BUF VDDA VSSA bias
Xlna RFIN TANK IB_LNA EN VDDA VSSA lna
Xsampler TANK HOLD AP APB VDDA VSSA sampler
Xholdbuf HOLD IFOUT IB_BUF VDDA VSSA holdbuf
CW1 IB_LNA VSSA 10f
CW2 IB_BUF VSSA 10f
CW6 HOLD VSSA 3f
CW7 TANK VSSA 15f
XTANK TANK board_tank
CLOAD IFOUT 0 1p
.control
set num_threads=1
save v(tank) v(hold) v(ap)
tran 10p 4.125u 1u 50p
let hold = v(hold)
let ap = v(ap)
let tank = v(tank)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hdp.dat tank hold ap
.endc
.end
