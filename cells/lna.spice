.subckt lna RFIN TANK IB_LNA EN VDDA VSSA
* input dc block
XCIN RFIN GN cap_cmim w=57.7u l=57.7u  ; 5 pF, because the match's series inductor grounds RFIN at dc

* nmos bias
XMB IB_LNA IB_LNA SB VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit finger of the main device
XSB SB EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; copies the footer drop, and cuts the diode in power-down
XCB IB_LNA VSSA cap_cmim w=36.5u l=36.5u  ; 2 pF, makes the diode node an ac ground so R_g alone sets the input real part
XRG GN IB_LNA VSSA rppd w=0.66u l=7.4u  ; R_g, 3 kOhm: less noise current into GN and more gate voltage per source volt than 2 kOhm, 1.3 dB of noise figure at typical with the match solved again for each

* current-reuse pair
XMN OUT GN SN VSSA sg13_lv_nmos w=24u l=0.7u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  ; 12 diode fingers give 14 times IB_LNA, because the output sits higher than the diode
XMP OUT GP VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; gm near the nmos's, r_o near 90 kOhm
XCP GN GP cap_cmim w=36.5u l=36.5u  ; 2 pF, fifteen times the pmos gate capacitance

* pmos bias
XRB1 OUT FB VSSA rhigh w=0.5u l=36u  ; 107 kOhm, with C_FB the loop's dominant pole near 30 kHz
XRB2 FB GP VSSA rhigh w=0.5u l=3u  ; 10 kOhm puts the pole at GP near 7 MHz, and less would load GN through XCP
XCF1 VDDA FB VDDA VDDA sg13_lv_pmos w=144u l=10u ng=9 as=29.76p ad=29.76p ps=163.7u pd=163.7u  ; 30 pF with XCF2, inverted at every corner, for 64 degrees of loop phase margin at fast
XCF2 VDDA FB VDDA VDDA sg13_lv_pmos w=144u l=10u ng=9 as=29.76p ad=29.76p ps=163.7u pd=163.7u

* footer switch
XSW SN EN VSSA VSSA sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u  ; minimum length, 4 mV drop at 70 uA

* output coupling
XCO TANK OUT cap_cmim w=57.7u l=57.7u  ; 5 pF
.ends
