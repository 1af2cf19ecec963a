.subckt sampler TANK HOLD AP APB VDDA VSSA
* transmission gate
XMN TANK AP HOLD VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; R_on near 150 ohm at TANK = 0 V, R_on C_H near 25 ps
XMP TANK APB HOLD VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; no channel at 0 V, its overlap cancels the NMOS gate feedthrough

* charge-injection dummy
XMD HOLD APB HOLD VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the switch, takes back half its channel charge

* hold capacitor
XCH HOLD VSSA cap_cmim w=10u l=10u  ; 150 fF, a tenth of the tank capacitance

* wire loads, estimated
CW1 TANK VSSA 5f
CW2 HOLD VSSA 3f
CW3 AP VSSA 4f
CW4 APB VSSA 4f
.ends
