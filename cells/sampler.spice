.subckt sampler TANK HOLD AP APB VDDA VSSA
* transmission gate
XMN TANK AP HOLD VSSA sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; R_on near 140 ohm at TANK = 0 V, R_on C_H near 15 ps
XMP TANK APB HOLD VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; no channel near 0 V, its overlap is the fine trim of the pedestal

* charge-injection dummy
* Only about a third of the switch's channel charge reaches HOLD, because the tank side is far
* stiffer when AP falls, so the dummy is near a quarter of the switch rather than half.
XMD HOLD APB HOLD VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; with XMP, held value within 4 mV of TANK over -100 to +100 mV at 100 fF, every corner

* hold capacitor
* The plan's 150 fF took a tenth of the tank's charge at every aperture and left the hold-drive
* power 26% under the closed form with the 1 ns aperture, so the hold capacitor is 100 fF.
XCH HOLD VSSA cap_cmim w=8.16u l=8.16u  ; 100 fF, about a thirteenth of the tank capacitance

* hold-state load
* While the switch holds, an equal switch puts a capacitor of C_H and the follower's gate on the tank,
* so the tank keeps one tuning and one loss in track and in hold. APB encloses AP, so it lets go
* before the switch closes and takes the tank again after the sample.
XML TANK APB LOAD VSSA sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; as XMN, the same series loss
XCL LOAD VSSA cap_cmim w=9.5u l=9.5u  ; 135 fF, C_H with the follower's gate and HOLD's wiring
.ends
