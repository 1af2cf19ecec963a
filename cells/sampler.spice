.subckt sampler TANK HOLD AP APB VDDA VSSA
* transmission gate
XMN TANK AP HOLD VSSA sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; R_on near 140 ohm at TANK = 0 V, R_on C_H near 12 ps
XMP TANK APB HOLD VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; no channel near 0 V, its overlap is the fine trim of the pedestal

* charge-injection dummy
* Only about a third of the switch's channel charge reaches HOLD, because the tank side is far
* stiffer when AP falls, so the dummy is near a quarter of the switch rather than half.
XMD HOLD APB HOLD VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; sized with XMP at 100 fF; at 80 fF the held error on a 100 mV tone is 2.0 to 4.4 mV over the corners

* hold capacitor
* Charge sharing drags the tank toward the held value while the switch tracks, and the hold-drive
* power then falls under the closed form: 26% at 150 fF and 18 to 22% at 100 fF for apertures near
* 1 ns. 80 fF keeps every corner inside 20% for about 0.4 dB more noise figure at slow.
XCH HOLD VSSA cap_cmim w=7.3u l=7.3u  ; 80 fF, a nineteenth of the tank capacitance
.ends
