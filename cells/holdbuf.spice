.subckt holdbuf HOLD IFOUT IB_BUF VDDA VSSA
* current mirror, 2 uA in, 6 uA out
XMD IB_BUF IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long L for r_o and matching
XMS1 IFOUT IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of XMD, three give 6 uA
XMS2 IFOUT IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of XMD, three give 6 uA
XMS3 IFOUT IB_BUF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of XMD, three give 6 uA

* source follower
XMF VSSA HOLD IFOUT IFOUT sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; own n-well tied to the source, no body effect; gate adds about 10 fF to HOLD
.ends
