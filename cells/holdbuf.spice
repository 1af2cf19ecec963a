.subckt holdbuf HOLD IFOUT IB_BUF VDDA VSSA
* current mirror, 2 uA in, 6 uA out
XMD IB_BUF IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long L for r_o and matching
XMS1 IFOUT FG VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of XMD, three give 6 uA
XMS2 IFOUT FG VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of XMD, three give 6 uA
XMS3 IFOUT FG VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of XMD, three give 6 uA

* mirror gate filter
* The bias current's own noise is copied three times into the follower and was the largest part of the
* buffer's noise at the IF. The filter's pole (0.57 MHz at slow, 0.73 MHz at typical) takes most of it
* out at 1.92 MHz.
XR1 IB_BUF RM VSSA rhigh w=0.5u l=25u  ; half of 150 kOhm, more would add its own noise above the bias's
XR2 RM FG VSSA rhigh w=0.5u l=25u  ; second half, side by side with XR1
XMC VDDA FG VDDA VDDA sg13_lv_pmos w=15u l=8u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u  ; gate capacitor near 1.2 pF to VDDA, so supply noise stays common to the mirror

* source follower
XMF VSSA HOLD IFOUT IFOUT sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; own n-well tied to the source, no body effect; gate adds about 10 fF to HOLD
.ends
