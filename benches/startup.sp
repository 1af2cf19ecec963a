Bias start-up from enable and from supply ramps, loaded by its consumers
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/aperture.spice
.include ../cells/holdbuf.spice
.include board.spice

.param tevent=1u

* Each case has its own bias and the blocks around it: the LNA between its match and tank, the
* aperture generator with the clock held low and the sampler's gates as its load, and the hold
* buffer with HOLD returned to ground and 1 pF on IFOUT. Zero-volt sources read both outputs.

* CASE 1, ENABLE WITH THE SUPPLY UP
VDD1 VDDA1 0 {vdd}
VEN1 ENS1 0 PWL(0 0 {tevent} 0 {tevent+1n} {vdd})
REN1 ENS1 EN1 1k
XB1 EN1 IB_LNA1 IB_BUF1 VDDA1 0 bias
VML1 IB_LNA1 LN1 0
VRF1 SRC1 0 0
RRF1 SRC1 PORT1 50
XMATCH1 PORT1 RFIN1 board_match
XL1 RFIN1 TANK1 LN1 EN1 VDDA1 0 lna
XTANK1 TANK1 board_tank
RCLK1 CLK1 0 100
RSEL1 APSEL1 0 1k
XA1 CLK1 APSEL1 EN1 AP1 APB1 VDDA1 0 aperture
XCA1 AP1 0 cap_cmim w=3.2u l=3.2u  ; sampler switch and dummy gates, about 15 fF
XCAB1 APB1 0 cap_cmim w=3.7u l=3.7u  ; about 20 fF
VMB1 BB1 IB_BUF1 0
XRH1 HOLD1 0 0 rppd w=0.5u l=20u
XH1 HOLD1 IFOUT1 BB1 VDDA1 0 holdbuf
CL1 IFOUT1 0 1p

* CASE 2, SLOW SUPPLY RAMP WITH EN HIGH
VDD2 VDDA2 0 PWL(0 0 {tevent} 0 {tevent+10u} {vdd})
REN2 VDDA2 EN2 1k
XB2 EN2 IB_LNA2 IB_BUF2 VDDA2 0 bias
VML2 IB_LNA2 LN2 0
VRF2 SRC2 0 0
RRF2 SRC2 PORT2 50
XMATCH2 PORT2 RFIN2 board_match
XL2 RFIN2 TANK2 LN2 EN2 VDDA2 0 lna
XTANK2 TANK2 board_tank
RCLK2 CLK2 0 100
RSEL2 APSEL2 0 1k
XA2 CLK2 APSEL2 EN2 AP2 APB2 VDDA2 0 aperture
XCA2 AP2 0 cap_cmim w=3.2u l=3.2u  ; sampler switch and dummy gates, about 15 fF
XCAB2 APB2 0 cap_cmim w=3.7u l=3.7u  ; about 20 fF
VMB2 BB2 IB_BUF2 0
XRH2 HOLD2 0 0 rppd w=0.5u l=20u
XH2 HOLD2 IFOUT2 BB2 VDDA2 0 holdbuf
CL2 IFOUT2 0 1p

* CASE 3, FAST SUPPLY RAMP WITH EN HIGH
VDD3 VDDA3 0 PWL(0 0 {tevent} 0 {tevent+10n} {vdd})
REN3 VDDA3 EN3 1k
XB3 EN3 IB_LNA3 IB_BUF3 VDDA3 0 bias
VML3 IB_LNA3 LN3 0
VRF3 SRC3 0 0
RRF3 SRC3 PORT3 50
XMATCH3 PORT3 RFIN3 board_match
XL3 RFIN3 TANK3 LN3 EN3 VDDA3 0 lna
XTANK3 TANK3 board_tank
RCLK3 CLK3 0 100
RSEL3 APSEL3 0 1k
XA3 CLK3 APSEL3 EN3 AP3 APB3 VDDA3 0 aperture
XCA3 AP3 0 cap_cmim w=3.2u l=3.2u  ; sampler switch and dummy gates, about 15 fF
XCAB3 APB3 0 cap_cmim w=3.7u l=3.7u  ; about 20 fF
VMB3 BB3 IB_BUF3 0
XRH3 HOLD3 0 0 rppd w=0.5u l=20u
XH3 HOLD3 IFOUT3 BB3 VDDA3 0 holdbuf
CL3 IFOUT3 0 1p

* BRANCH PROBES
* Unit copies on the enable case's mirror gates read the core, CTAT and summed currents: one core
* PMOS on PG, one CTAT PMOS on PC, and one IB_LNA unit on PSUM, which carries the sum.
XPRC PRC XB1.PG VDDA1 VDDA1 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPRC PRC 0 0
XPRT PRT XB1.PC VDDA1 VDDA1 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPRT PRT 0 0
XPRS PRS XB1.PSUM VDDA1 VDDA1 sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPRS PRS 0 0

.control
set num_threads=1
save i(VML1) i(VML2) i(VML3) i(VMB1) i(VMB2) i(VMB3) i(VPRC) i(VPRT) i(VPRS) v(EN1) v(VDDA1) v(VDDA2) v(VDDA3)
tran 2n 24u 0 20n

* events
meas tran vsupply find v(VDDA1) at=24u
let vramp = vsupply - 1e-3
if vramp gt 1.08
  let vramp = 1.08
end
let t_en = vecmin(time + 1*(v(EN1) lt vsupply/2))
let t_slow = vecmin(time + 1*(v(VDDA2) lt vramp))
let t_fast = vecmin(time + 1*(v(VDDA3) lt vramp))
let t_end = vecmax(time)

* SETTLING
* Settling is read from the waveforms rather than from crossing measures, because a current that
* never overshoots has no upper crossing and a failed measure keeps a stale value. A case has
* started once both outputs stay within 5% of their final values for the last 4 us, and
* every final value lies within 0.8 to 1.2 of its design value (4 uA, 2 uA).
let ratio_min = 1e3
let ratio_max = 0
let t_start_us = 0
foreach case 1 2 3
  meas tran lna_final_$case find i(VML$case) at=24u
  meas tran buf_final_$case find i(VMB$case) at=24u
  let lna_final = lna_final_$case
  let buf_final = buf_final_$case
  let lna_ratio = lna_final/4e-6
  let buf_ratio = buf_final/2e-6
  let out_lna = abs(i(VML$case) - lna_final) gt 0.05*abs(lna_final)
  let out_buf = abs(i(VMB$case) - buf_final) gt 0.05*abs(buf_final)
  let last = max(vecmax(time*out_lna), vecmax(time*out_buf))
  let low = min(lna_ratio, buf_ratio)
  let high = max(lna_ratio, buf_ratio)
  let ratio_min = min(ratio_min, low)
  let ratio_max = max(ratio_max, high)
  if $case eq 1
    let t_event = t_en
  end
  if $case eq 2
    let t_event = t_slow
  end
  if $case eq 3
    let t_event = t_fast
  end
  let t_case_us = 99
  if (last lt t_end - 4e-6) and (low ge 0.8) and (high le 1.2)
    let t_case_us = max((last - t_event)*1e6, 0)
  end
  let t_start_us = max(t_start_us, t_case_us)
  if $case eq 1
    let t_en_us = t_case_us
    let ib_lna_ratio = lna_ratio
    let ib_buf_ratio = buf_ratio
    let ib_lna_ua = lna_final*1e6
    let ib_buf_ua = buf_final*1e6
  end
  if $case eq 2
    let t_ramp_slow_us = t_case_us
  end
  if $case eq 3
    let t_ramp_fast_us = t_case_us
  end
end

* branch currents, enable case
meas tran core_final find i(VPRC) at=24u
meas tran ctat_final find i(VPRT) at=24u
meas tran sum_final find i(VPRS) at=24u
let i_core_ua = core_final*1e6
let i_ctat_ua = ctat_final*1e6
let i_sum_ua = sum_final*1e6

echo "t_en_us = $&t_en_us"
echo "t_ramp_slow_us = $&t_ramp_slow_us"
echo "t_ramp_fast_us = $&t_ramp_fast_us"
echo "t_start_us = $&t_start_us"
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_lna_ratio = $&ib_lna_ratio"
echo "ib_buf_ratio = $&ib_buf_ratio"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "i_core_ua = $&i_core_ua"
echo "i_ctat_ua = $&i_ctat_ua"
echo "i_sum_ua = $&i_sum_ua"
.endc
.end
