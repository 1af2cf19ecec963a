Bias start-up from enable and from supply ramps
.include ../cells/bias.spice

.param tevent=1u

* Each case has its own bias and consumer stand-ins: the LNA mirror diode with
* its 2 kOhm gate resistor, 2 pF bypass and a 5 pF DC block on the gate side,
* and the PMOS mirror diodes of the hold buffer and the aperture generator.

* CASE 1, ENABLE WITH THE SUPPLY UP
VDD1 VDDA1 0 {vdd}
VEN1 ENS1 0 PWL(0 0 {tevent} 0 {tevent+1n} {vdd})
REN1 ENS1 EN1 1k
XB1 EN1 IB_LNA1 IB_BUF1 IB_AP1 VDDA1 0 bias
VML1 IB_LNA1 LD1 0
XML1 LD1 LD1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRG1 LD1 LG1 0 rppd w=1u l=7.5u
XCB1 LD1 0 cap_cmim w=36.5u l=36.5u
XCG1 LG1 0 cap_cmim w=57.7u l=57.7u
VMB1 BD1 IB_BUF1 0
XMB1 BD1 BD1 VDDA1 VDDA1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VMA1 AD1 IB_AP1 0
XMA1 AD1 AD1 VDDA1 VDDA1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASE 2, SLOW SUPPLY RAMP WITH EN HIGH
VDD2 VDDA2 0 PWL(0 0 {tevent} 0 {tevent+10u} {vdd})
REN2 VDDA2 EN2 1k
XB2 EN2 IB_LNA2 IB_BUF2 IB_AP2 VDDA2 0 bias
VML2 IB_LNA2 LD2 0
XML2 LD2 LD2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRG2 LD2 LG2 0 rppd w=1u l=7.5u
XCB2 LD2 0 cap_cmim w=36.5u l=36.5u
XCG2 LG2 0 cap_cmim w=57.7u l=57.7u
VMB2 BD2 IB_BUF2 0
XMB2 BD2 BD2 VDDA2 VDDA2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VMA2 AD2 IB_AP2 0
XMA2 AD2 AD2 VDDA2 VDDA2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASE 3, FAST SUPPLY RAMP WITH EN HIGH
VDD3 VDDA3 0 PWL(0 0 {tevent} 0 {tevent+10n} {vdd})
REN3 VDDA3 EN3 1k
XB3 EN3 IB_LNA3 IB_BUF3 IB_AP3 VDDA3 0 bias
VML3 IB_LNA3 LD3 0
XML3 LD3 LD3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRG3 LD3 LG3 0 rppd w=1u l=7.5u
XCB3 LD3 0 cap_cmim w=36.5u l=36.5u
XCG3 LG3 0 cap_cmim w=57.7u l=57.7u
VMB3 BD3 IB_BUF3 0
XMB3 BD3 BD3 VDDA3 VDDA3 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VMA3 AD3 IB_AP3 0
XMA3 AD3 AD3 VDDA3 VDDA3 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save i(VML1) i(VML2) i(VML3) i(VMB1) i(VMA1) v(EN1) v(VDDA1) v(VDDA2) v(VDDA3)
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

* Settling is read from the waveform rather than from crossing measures, because
* a current that never overshoots has no upper crossing and a failed measure
* keeps a stale value. A case counts as settled only if it is inside its band
* for the last 4 us and its final current is above 0.5 uA.
let t_end = vecmax(time)
meas tran final1 find i(VML1) at=24u
meas tran final2 find i(VML2) at=24u
meas tran final3 find i(VML3) at=24u
meas tran final_buf find i(VMB1) at=24u
meas tran final_ap find i(VMA1) at=24u
let out1 = abs(i(VML1) - final1) gt 0.05*abs(final1)
let out2 = abs(i(VML2) - final2) gt 0.05*abs(final2)
let out3 = abs(i(VML3) - final3) gt 0.05*abs(final3)
let last1 = vecmax(time*out1)
let last2 = vecmax(time*out2)
let last3 = vecmax(time*out3)
let t_en_us = 99
let t_ramp_slow_us = 99
let t_ramp_fast_us = 99
if (last1 lt t_end - 4e-6) and (final1 gt 0.5e-6)
  let t_en_us = (last1 - t_en)*1e6
end
if (last2 lt t_end - 4e-6) and (final2 gt 0.5e-6)
  let t_ramp_slow_us = (last2 - t_slow)*1e6
end
if (last3 lt t_end - 4e-6) and (final3 gt 0.5e-6)
  let t_ramp_fast_us = (last3 - t_fast)*1e6
end
* a case inside its band before its event counts as zero
if t_ramp_slow_us lt 0
  let t_ramp_slow_us = 0
end
if t_ramp_fast_us lt 0
  let t_ramp_fast_us = 0
end
if t_en_us lt 0
  let t_en_us = 0
end
let t_start_us = max(t_en_us, max(t_ramp_slow_us, t_ramp_fast_us))

* final currents, enable case
let ib_lna_ua = final1*1e6
let ib_buf_ua = final_buf*1e6
let ib_ap_ua = final_ap*1e6

echo "t_en_us = $&t_en_us"
echo "t_ramp_slow_us = $&t_ramp_slow_us"
echo "t_ramp_fast_us = $&t_ramp_fast_us"
echo "t_start_us = $&t_start_us"
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_ap_ua = $&ib_ap_ua"
.endc
.end
