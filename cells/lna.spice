.subckt lna RFIN TANK IB_LNA EN VDDA VSSA
* input dc block
XCIN RFIN GN cap_cmim w=57.7u l=57.7u  ; 5 pF, the match's series inductor grounds RFIN at dc

* nmos bias
XMB IB_LNA IB_LNA SB VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB SB EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; copies the footer's drop so the ratio holds
XCB IB_LNA VSSA cap_cmim w=36.5u l=36.5u  ; 2 pF, makes the diode node an ac ground so R_g alone sets the input real part
XRG GN IB_LNA VSSA rppd w=1u l=7.4u  ; R_g, 2 kOhm, the real part that the match turns into 50 Ohm

* current-reuse pair
XMN OUT GN SN VSSA sg13_lv_nmos w=24u l=0.7u ng=12 as=6.9p ad=6.7p ps=20.6u pd=20.4u  ; 14 times the diode, 70 uA
XMP OUT GP VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=20 as=9.8p ad=9.6p ps=29.6u pd=29.2u
XCP GN GP cap_cmim w=36.5u l=36.5u  ; 2 pF, well above the pmos gate capacitance

* pmos bias
XRB1 OUT FB VSSA rhigh w=0.5u l=36u  ; the pmos carries the nmos current at dc
XRB2 FB GP VSSA rhigh w=0.5u l=36u
XCF FB VDDA cap_cmim w=18u l=18u  ; 0.5 pF, keeps the output off the input through the bias resistors

* footer switch
XSW SN EN VSSA VSSA sg13_lv_nmos w=14u l=0.13u ng=7 as=3.4p ad=3.3p ps=10.6u pd=10.4u  ; minimum length, a few tens of ohm on

* output coupling
XCO OUT TANK cap_cmim w=57.7u l=57.7u  ; 5 pF

* wire loads, estimated
CW1 RFIN VSSA 20f
CW2 GN VSSA 25f
CW3 OUT VSSA 25f
CW4 TANK VSSA 25f
CW5 GP VSSA 15f
CW6 IB_LNA VSSA 5f
CW7 SN VSSA 5f
CW8 EN VSSA 5f
.ends
