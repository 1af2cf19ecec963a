Wake from power-down, READY and IF settling, no carrier
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/sampler.spice
.include ../cells/holdbuf.spice
.include ../cells/frontend.spice
.include ../cells/bobtrak.spice
.include ../build/sequencer/sequencer.spice
.include board.spice

* Over microseconds of clocked logic a relative tolerance of 1e-4 costs about three times the
* time steps of ngspice's default, so this deck goes back to 1e-3.
.option reltol=1e-3

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VDDD VDDD 0 {vddd}
VSSD VSSD 0 0

* controls, release at 1 us
VCLK CLKS 0 PULSE(0 {vddd} 20n 0.2n 0.2n 62.3n 125n)
RCLK CLKS CLK 100
CPAD CLK 0 0.2p  ; clock pad and its ESD
VPD PDS 0 PWL(0 {vddd} 1u {vddd} 1.002u 0)
RPD PDS PD 1k
VSEL SELS 0 0
RSEL SELS APSEL 1k

* STEP CONTROL AT THE RESET'S EDGES
* A step that spans the reset's release can leave a flop's slave latch in the wrong state: at tt,
* 1.32 V, 85 C the first synchroniser flop came out of reset at 1 with CLK low, so READY rose a clock
* early. Each corner of a PULSE source is a breakpoint, on which ngspice lands a step and restarts
* its order, so the source below puts one every 25 ps from 1 ns before PD's edge to 3 ns after it.
* It drives 1 MOhm and touches no node of the macro.
VSTEP STEP 0 PULSE(0 1 0.999u 25p 25p 25p 100p 40)
RSTEP STEP 0 1meg

* macro with its board, port silent
VRF SRC 0 0
RRF SRC PORT 50
XMATCH PORT RFIN board_match
XDUT RFIN TANK CLK APSEL PD READY IFOUT VDDA VSSA VDDD VSSD bobtrak
XTANK TANK board_tank
CLOAD IFOUT 0 1p

.control
set num_threads=1
save v(vddd) v(pd) v(ready) v(ifout) v(xdut.xfrontend.xcore.xlna.out) v(xdut.xfrontend.xcore.xlna.gn) v(xdut.xfrontend.xcore.xlna.fb) v(xdut.xfrontend.xcore.xlna.gp)
* Final values from 1 us after READY. In runs to 15.5 us at every corner, the IF's mean over one
* microsecond starting 1 to 4 us after READY lay within 0.3 mV of its mean from 14.5 to 15.5 us,
* and the LNA's within 0.001%.
tran 2n 8.9u 0 2n
let half = mean(v(vddd))/2
meas tran t_release when v(pd)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran if_final avg v(ifout) from=7.9u to=8.9u
meas tran out_final avg v(xdut.xfrontend.xcore.xlna.out) from=7.9u to=8.9u
meas tran gate_final avg v(xdut.xfrontend.xcore.xlna.gn) from=7.9u to=8.9u
meas tran fb_final avg v(xdut.xfrontend.xcore.xlna.fb) from=7.9u to=8.9u
meas tran gp_final avg v(xdut.xfrontend.xcore.xlna.gp) from=7.9u to=8.9u

* per-period means, last period outside the bands
linearize v(ready) v(ifout) v(xdut.xfrontend.xcore.xlna.out) v(xdut.xfrontend.xcore.xlna.gn) v(xdut.xfrontend.xcore.xlna.fb) v(xdut.xfrontend.xcore.xlna.gp)
let half = tran1.half
let t_release = tran1.t_release
let t_ready = tran1.t_ready
let if_final = tran1.if_final
let out_final = tran1.out_final
let gate_final = tran1.gate_final
let fb_final = tran1.fb_final
let gp_final = tran1.gp_final
let if_band = 5e-3
let last_if = 0
let last_lna = 0
let rises = 0
let was_high = 0
let k = 0
while k < 71
  let t1 = 0.02e-6 + k*125e-9
  let t2 = t1 + 125e-9
  let sel = (time ge t1) & (time lt t2)
  let npts = mean(sel)*length(sel)
  let ifmean = mean(v(ifout)*sel)*length(sel)/npts
  let outmean = mean(v(xdut.xfrontend.xcore.xlna.out)*sel)*length(sel)/npts
  let gatemean = mean(v(xdut.xfrontend.xcore.xlna.gn)*sel)*length(sel)/npts
  let fbmean = mean(v(xdut.xfrontend.xcore.xlna.fb)*sel)*length(sel)/npts
  let gpmean = mean(v(xdut.xfrontend.xcore.xlna.gp)*sel)*length(sel)/npts
  let readymean = mean(v(ready)*sel)*length(sel)/npts
  if t1 gt t_release
    if abs(ifmean - if_final) gt if_band
      let last_if = t2
    end
    if abs(outmean - out_final) gt 0.05*abs(out_final)
      let last_lna = t2
    end
    if abs(gatemean - gate_final) gt 0.05*abs(gate_final)
      let last_lna = t2
    end
    if abs(fbmean - fb_final) gt 0.05*abs(fb_final)
      let last_lna = t2
    end
    if abs(gpmean - gp_final) gt 0.05*abs(gp_final)
      let last_lna = t2
    end
  end
  if readymean gt half
    if was_high eq 0
      let rises = rises + 1
    end
    let was_high = 1
  else
    let was_high = 0
  end
  let k = k + 1
end

let ready_us = (t_ready - t_release)*1e6
let if_settled_us = (last_if - t_release)*1e6
let lna_settled_us = (last_lna - t_release)*1e6
let t_ready_us = ready_us
if if_settled_us gt t_ready_us
  let t_ready_us = if_settled_us
end
if rises ne 1
  let t_ready_us = 99
end
let if_margin_us = ready_us - if_settled_us
let lna_margin_us = ready_us - lna_settled_us
let if_final_mv = if_final*1e3
echo "t_ready_us = $&t_ready_us"
echo "ready_rise_us = $&ready_us"
echo "if_settled_us = $&if_settled_us"
echo "lna_settled_us = $&lna_settled_us"
echo "if_margin_us = $&if_margin_us"
echo "lna_margin_us = $&lna_margin_us"
echo "ready_rises = $&rises"
echo "if_final_mv = $&if_final_mv"
.endc
.end
