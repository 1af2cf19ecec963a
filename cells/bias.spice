.subckt bias EN IB_LNA IB_BUF IB_AP VDDA VSSA
* enable inverter
XINP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, drives only switch gates
XINN ENB EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; longer than minimum to cut its leakage with EN low

* core PMOS mirror
XMPA DA PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit, 1 uA, long L for r_o
XMPB PG PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit, diode

* core switches
XSWA NG ENB DA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L, a few mV drop
XSWB NB ENB PG VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L, a few mV drop

* core NMOS pair, K = 4
XMN1 NG NG VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit diode, moderate inversion at 1 uA
XMN2 NB NG NS VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four units, ln 4 sets the drop on R
XMN3 NB NG NS VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 NB NG NS VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 NB NG NS VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR NS VSSA VSSA rppd w=0.5u l=128u  ; near 67 kOhm, 1 uA a branch

* start-up
* The pull-up, the sense clamp and the injector switch all follow EN, so the
* injector cannot fight the power-down clamps on PG and NG.
XSU1 SU ENB VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, stacked, its own enable
XSU6 SN ENB SU VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; the stack keeps the pull-up near 0.15 uA
XSU2 SN NG VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sense, holds SN low once the core conducts
XSU3 PG SN SI VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; injector, PG to NG
XSU4 SI EN NG VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cuts the injector in power-down
XSU5 SN ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds SN low in power-down

* power-down clamps
XCPG PG EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small
XCNG NG ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no current, small

* IB_LNA, 5 uA source
XOL1 DL PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; five core units
XOL2 DL PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOL3 DL PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOL4 DL PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOL5 DL PG VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWL IB_LNA ENB DL VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; minimum L, 5 uA
XCL IB_LNA ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; LNA mirror off in power-down

* IB_BUF, 2 uA sink
XOB1 DB NG VSSA VSSA sg13_lv_nmos w=1.7u l=2u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u  ; two units, narrowed for the higher Vds than the diode
XOB2 DB NG VSSA VSSA sg13_lv_nmos w=1.7u l=2u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XSWF IB_BUF EN DB VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L
XCB IB_BUF EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; buffer mirror off in power-down

* IB_AP, 2 uA sink
XOA1 DP NG VSSA VSSA sg13_lv_nmos w=1.7u l=2u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u  ; two units, narrowed for the higher Vds than the diode
XOA2 DP NG VSSA VSSA sg13_lv_nmos w=1.7u l=2u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XSWP IB_AP EN DP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum L
XCA IB_AP EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; aperture mirrors off in power-down

* wire loads, estimated
CW1 PG VSSA 6f
CW2 NG VSSA 6f
CW3 NB VSSA 3f
CW4 NS VSSA 5f
CW5 DA VSSA 2f
CW6 SU VSSA 1f
CW7 SN VSSA 2f
CW8 SI VSSA 1f
CW9 ENB VSSA 5f
CW10 DL VSSA 3f
CW11 DB VSSA 2f
CW12 DP VSSA 2f
.ends
