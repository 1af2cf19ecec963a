.subckt bias EN IB_LNA IB_BUF VDDA VSSA
* enable inverter
XINP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, drives only switch gates
XINN ENB EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; longer than minimum to cut its leakage with EN low

* CORE, BETA MULTIPLIER
XMPA DA0 PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit, 0.52 uA, long L for r_o
XMPB PG PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit, diode
XSWA DA ENB DA0 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L, sits on the high side of the copy
XMC1 DA DA NG VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lifts DA one gate-source voltage above NG
XMC2 PG DA NB VSSA sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice XMC1, so NB sits a little above NG and the pair sees equal drains over supply
XMN1 NG NG N1S VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; unit diode, W/L of 2 keeps NG near 0.15 V at fast, where the pair still saturates
XMN2 NB NG NS VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; four units, ln 4 sets the drop on R
XMN3 NB NG NS VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 NB NG NS VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 NB NG NS VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR NS RB VSSA rppd w=0.5u l=170u  ; near 86 kOhm, 0.52 uA a branch
XSW1 N1S EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bottom switch, the twin of XSWB so the drops cancel
XSWB RB EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; full gate drive at the bottom, a PMOS under PG starves at slow and cold

* core start-up
* The pull-up, the sense clamp and the injector switch all follow EN, so the
* injector cannot fight the power-down clamps on PG and NG.
XSU1 SU ENB VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, stacked, its own enable
XSU6 SN ENB SU VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; the stack keeps the pull-up near 0.15 uA
XSU2 SN NG VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sense, a copy of XMN1, so it outpulls the pull-up at every corner
XSU3 PG SN SI VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; injector, PG to NG
XSU4 SI EN NG VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cuts the injector in power-down
XSU5 SN ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds SN low in power-down

* core power-down clamps
XCPG PG EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small
XCNG NG ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small

* CTAT BRANCH
* XMB forces the gate-source voltage of XMA across XR2, so the branch carries Vgs/R, which falls
* with temperature while the core's current rises.
XPCA DC PC VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit, 0.63 uA
XPCB PC PC VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit, diode
XSWC D ENB DC VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L, sits on the high side of the copy
XMA D A VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; moderate inversion, its Vgs falls about 0.8 mV/K
XMB PC D A VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; follower, two gate-source voltages fit above VSSA at slow
XR2 A RC VSSA rppd w=0.5u l=800u  ; near 410 kOhm, rhigh's -2300 ppm/K would cancel the CTAT slope
XCCOMP D VSSA cap_cmim w=11u l=11u  ; about 180 fF, the dominant pole of the loop through XMA and XMB, which had 33 degrees of phase margin without it
XSWD RC EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; bottom switch, full gate drive

* ctat start-up
XSV1 SV ENB VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, as XSU1
XSV6 SM ENB SV VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XSU6
XSV2 SM A VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sense, a copy of XMA
XSV3 PC SM SJ VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; injector, PC to D
XSV4 SJ EN D VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cuts the injector in power-down
XSV5 SM ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds SM low in power-down

* ctat power-down clamps
XCPC PC EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small
XCD D ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; turns XMB off, small

* SUM, 1 UA
* The copies weigh the core and the CTAT branch about 48 to 52, which flattens the sum at 27 C.
XSP SS PG VDDA VDDA sg13_lv_pmos w=1.8u l=2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; core share, about 0.48 uA
XSC SS PC VDDA VDDA sg13_lv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; CTAT share, about 0.51 uA
XSWS NSUM ENB SS VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; minimum L, its gate drive is only V(SS) at slow
XNS NSUM NSUM VSSA VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; diode, strong inversion, where the drain voltage moves the copies least
XCNS NSUM ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small
XNP DN NSUM VSSA VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; copy of XNS, feeds PSUM
XSWN PSUM EN DN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L
XPS PSUM PSUM VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; diode for the IB_LNA source, long L for r_o
XCPS PSUM EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small

* IB_LNA, 4 uA source
XOL1 DL PSUM VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four units of XPS
XOL2 DL PSUM VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOL3 DL PSUM VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOL4 DL PSUM VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWL IB_LNA ENB DL VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; minimum L, 4 uA on a gate drive of V(DL)
XCL IB_LNA ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; LNA mirror off in power-down

* IB_BUF, 2 uA sink
XOB1 DB NSUM VSSA VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; two units of XNS
XOB2 DB NSUM VSSA VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWF IB_BUF EN DB VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L
XCB IB_BUF EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; buffer mirror off in power-down

* wire loads, estimated
CW1 PG VSSA 6f
CW2 NG VSSA 6f
CW3 NB VSSA 3f
CW4 NS VSSA 5f
CW5 DA VSSA 2f
CW6 SU VSSA 1f
CW7 SN VSSA 2f
CW8 SI VSSA 1f
CW9 ENB VSSA 8f
CW10 DL VSSA 3f
CW11 DB VSSA 2f
CW13 PC VSSA 5f
CW14 D VSSA 3f
CW15 A VSSA 12f
CW16 SM VSSA 2f
CW17 SJ VSSA 1f
CW18 NSUM VSSA 6f
CW19 PSUM VSSA 4f
CW20 SS VSSA 2f
CW21 DA0 VSSA 1f
.ends
