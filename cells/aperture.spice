.subckt aperture CLK APSEL EN IB_AP AP APB VDDA VSSA
* starving bias
* Every copy has its diode's length and a whole number of its fingers, so the ratios hold at every corner.
XM1 IB_AP IB_AP VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u  ; two 0.25 um fingers, the PMOS unit, in moderate inversion at 2 uA
XM2 NBIAS IB_AP VDDA VDDA sg13_lv_pmos w=0.25u l=1u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; one PMOS unit, 1 uA into the NMOS diode
XM3 NBIAS NBIAS VSSA VSSA sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; NMOS unit, 1 uA in moderate inversion, 0.44 V at slow leaves XM2 0.6 V
XM4 NBIAS ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, only holds NBIAS at VSSA in power-down

* enable inverter
XM5 ENB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
XM6 ENB EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, minimum

* clock gate
XM7 CLKGB CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small input load on the clock pin
XM8 CLKGB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static input, minimum
XM9 CLKGB EN GATE_MID VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; EN next to the output, so the running clock never charges GATE_MID from VDDA in power-down
XM10 GATE_MID CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stack of two, twice the PMOS width per device
XM10K GATE_MID ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum keeper, holds GATE_MID at VSSA in power-down, where the running clock pumped it 0.18 V under VSSA through XM10
XM11 CLKG CLKGB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; sharp rising edge, it starts AP
XM12 CLKG CLKGB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS for equal edges

* starved delay chain
* Only the falling edge of DELAY1, the rising edge of DELAY2 and the falling edge of DELAYB set the
* aperture, and the chain recovers in the clock's low half.
XM13 RAILP1 IB_AP VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=10 as=0.55p ad=0.475p ps=7.4u pd=6.3u  ; ten PMOS units, about 10 uA into the rising edge of DELAY2
XM14 DELAY1 CLKG RAILP1 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, the node capacitance and the copied current set the delay
XM15 DELAY1 CLKG RAILN1 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XM16 RAILN1 NBIAS VSSA VSSA sg13_lv_nmos w=2.8u l=1u ng=7 as=0.592p ad=0.592p ps=6.16u pd=6.16u  ; seven NMOS units, about 7 uA, sets the short aperture to 0.5 ns at typical
XM17 RAILP2 IB_AP VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=10 as=0.55p ad=0.475p ps=7.4u pd=6.3u  ; as XM13
XM18 DELAY2 DELAY1 RAILP2 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XM14
XM19 DELAY2 DELAY1 RAILN2 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XM15
XM20 RAILN2 NBIAS VSSA VSSA sg13_lv_nmos w=2.8u l=1u ng=7 as=0.592p ad=0.592p ps=6.16u pd=6.16u  ; as XM16
XM21 RAILP3 IB_AP VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=10 as=0.55p ad=0.475p ps=7.4u pd=6.3u  ; as XM13
XM22 DELAYB DELAY2 RAILP3 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XM14
XM23 DELAYB DELAY2 RAILN3 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XM15
XM24 RAILN3 NBIAS VSSA VSSA sg13_lv_nmos w=2.8u l=1u ng=7 as=0.592p ad=0.592p ps=6.16u pd=6.16u  ; as XM16

* power-down presets
XM25 DELAY1 EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, cut starving rails would otherwise leave DELAY1 floating
XM26 DELAY2 ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, same for DELAY2
XM27 DELAYB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, keeps the NAND input off mid-rail

* long aperture
XM28 SELECTB APSEL VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
XM29 SELECTB APSEL VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, minimum
XM30 LONG APSEL DELAY1 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; low resistance against 4 fF
XM31 LONG SELECTB DELAY1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; PMOS half of the gate, so LONG charges to VDDA
XM31K LONG APSEL VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum keeper, holds LONG at DELAY1's idle level while APSEL is low, where only leakage set it
XC1 LONG VSSA cap_cmim w=1.74u l=1.74u  ; 4.6 fF, adds about 0.55 ns at typical, trimmed from 1.77 um for the junction of XM31K

* pulse
* The NOR copy of the pulse starts one inverter earlier and ends one later than the NAND, so APB
* encloses AP by 30 to 100 ps and the dummy on HOLD takes its charge after the switch has turned off.
XM32 DELAYD DELAYB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small load on the slow DELAYB
XM33 DELAYD DELAYB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XM34 PULSE_UP CLKG VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives 3 fF of driver gate
XM34E PULSEB ENB PULSE_UP VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; cuts XM34 in power-down, next to the output so that PULSE_UP stays at VDDA
XM35 PULSEB DELAYB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ends the pulse, same as XM34
XM36 PULSEB CLKG NAND_MID VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; CLKG arrives last, so it sits next to the output
XM37 NAND_MID DELAYB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stack of two, as XM36
XM37K PULSEB ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, holds AP high in power-down, so the switch ties HOLD to the grounded tank
XM38 PULSE CLKGB NOR_MID VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; PMOS stack of two at twice the NAND width
XM39 NOR_MID DELAYD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM38
XM40 PULSE CLKGB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; parallel, small
XM41 PULSE DELAYD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; parallel, small

* drivers
XM42 AP PULSEB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 15 fF of switch gate and wire
XM43 AP PULSEB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the PMOS for equal edges
XM44 APB PULSE VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch PMOS and dummy, about 20 fF
XM45 APB PULSE VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the PMOS for equal edges

* wire loads, estimated
CW1 NBIAS VSSA 3f
CW2 IB_AP VSSA 4f
CW3 ENB VSSA 3f
CW4 CLKGB VSSA 2f
CW5 CLKG VSSA 2f
CW6 DELAY1 VSSA 1f
CW7 DELAY2 VSSA 1f
CW8 DELAYB VSSA 1f
CW9 DELAYD VSSA 1f
CW10 LONG VSSA 1f
CW11 SELECTB VSSA 2f
CW12 PULSEB VSSA 1f
CW13 PULSE VSSA 1f
CW14 AP VSSA 2f
CW15 APB VSSA 2f
.ends
