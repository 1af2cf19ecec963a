.subckt aperture CLK APSEL EN AP APB VDDA VSSA
* enable inverter
XM2 ENB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
XM3 ENB EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, minimum

* clock gate
XM4 CLKGB CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small input load on the clock pin
XM5 CLKGB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static input, minimum
XM6 CLKGB EN GATE_MID VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; EN next to the output, so the running clock never charges GATE_MID from VDDA in power-down
XM7 GATE_MID CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stack of two, twice the PMOS width per device
XM7K GATE_MID ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum keeper, holds GATE_MID at VSSA in power-down, where the running clock pumped it 0.18 V under VSSA through XM7
XM8 CLKG CLKGB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; sharp rising edge, it starts AP
XM9 CLKG CLKGB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS for equal edges

* start of the pulse
* The start passes eleven inverters against the three that follow RAMP. At ss and cold their delay
* grows by about as much as the threshold inverter's slower crossing of the ramp, so the short width
* keeps to the R C spread of the passives (five inverters left it 1.33 times typical at slow).
XM8C CLKG_DB CLKG VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XM8
XM9C CLKG_DB CLKG VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8D CLKG_D CLKG_DB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XM8
XM9D CLKG_D CLKG_DB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8E0 CLKG_E0 CLKG_D VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; start delay, as XM8
XM9E0 CLKG_E0 CLKG_D VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8E1 CLKG_E1 CLKG_E0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; start delay, as XM8
XM9E1 CLKG_E1 CLKG_E0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8E2 CLKG_E2 CLKG_E1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; start delay, as XM8
XM9E2 CLKG_E2 CLKG_E1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8E3 CLKG_E3 CLKG_E2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; start delay, as XM8
XM9E3 CLKG_E3 CLKG_E2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8E4 CLKG_E4 CLKG_E3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; start delay, as XM8
XM9E4 CLKG_E4 CLKG_E3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8E5 CLKG_E5 CLKG_E4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; start delay, as XM8
XM9E5 CLKG_E5 CLKG_E4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8A START_B CLKG_E5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XM8, drives the NOR
XM9A START_B CLKG_E5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS
XM8B START START_B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XM8, drives the NAND
XM9B START START_B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS

* RC DELAY
* The delay stage is an inverter starved by an rppd rather than a current mirror. RAMP follows CLKG
* through XR, and the threshold inverter ends the aperture where RAMP crosses a steady fraction of
* VDDA (0.51 to 0.53 at every corner), so the width goes as R C and not with the thresholds.
XM10 RC_IN CLKGB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a twentieth of XR, so its spread barely moves the width
XM11 RC_IN CLKGB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets RAMP in the clock's low half
XR RC_IN RAMP VSSA rppd w=0.5u l=77.6u  ; 40 kOhm, with its own capacitance and the gates on RAMP
XC1 RAMP VSSA cap_cmim w=2.11u l=2.11u  ; 7 fF, with the gates and the resistor body sets the short aperture, 0.43 ns at typical

* threshold inverters
XM12 TRIP_B RAMP VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; twice the NMOS, switches near VDDA/2
XM13 TRIP_B RAMP VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; wide, so TRIP_B swings fast while RAMP creeps through the threshold
XM14 TRIP TRIP_B VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small load on TRIP_B
XM15 TRIP TRIP_B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XM14A DELAYB TRIP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XM8B
XM15A DELAYB TRIP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; half the PMOS

* long aperture
XM16 SELECTB APSEL VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum
XM17 SELECTB APSEL VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, minimum
XM18 LONG APSEL RAMP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2 um, so that the long capacitor still follows RAMP at ss; 1 um left the long width 0.86 times typical at ss and typical passives
XM19 LONG SELECTB RAMP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; PMOS half of the gate, as XM18
XM19K LONG SELECTB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum keeper, holds LONG at RAMP's idle level while APSEL is low, where only leakage would set it
XC2 LONG VSSA cap_cmim w=6.48u l=6.48u  ; 64 fF, sets the long aperture alone, 2.6 ns at typical

* pulse
* The NOR copy of the pulse starts one inverter earlier and ends one later than the NAND, so APB
* encloses AP by 20 to 110 ps at half supply. The dummy on HOLD and the sampler's hold-state load
* therefore switch outside the aperture.
XM20 DELAYD DELAYB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small load on DELAYB
XM21 DELAYD DELAYB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XM22 PULSE_UP START VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives 3 fF of driver gate
XM22E PULSEB ENB PULSE_UP VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; cuts XM22 in power-down, next to the output so that PULSE_UP stays at VDDA
XM23 PULSEB DELAYB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ends the pulse, same as XM22
XM24 PULSEB START NAND_MID VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; START arrives last, so it sits next to the output
XM25 NAND_MID DELAYB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stack of two, as XM24
XM25K PULSEB ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, holds AP high in power-down, so the switch ties HOLD to the grounded tank
XM26 PULSE START_B NOR_MID VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; PMOS stack of two at twice the NAND width
XM27 NOR_MID DELAYD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM26
XM28 PULSE START_B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; parallel, small
XM29 PULSE DELAYD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; parallel, small

* drivers
XM30 AP PULSEB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 15 fF of switch gate and wire
XM31 AP PULSEB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the PMOS for equal edges
XM32 APB PULSE VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch PMOS, dummy and hold-state load, about 35 fF
XM33 APB PULSE VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half the PMOS for equal edges

* wire loads, estimated
CW2 ENB VSSA 3f
CW3 CLKGB VSSA 2f
CW4 CLKG VSSA 1f
CW4C CLKG_DB VSSA 1f
CW4D CLKG_D VSSA 1f
CW4E0 CLKG_E0 VSSA 1f
CW4E1 CLKG_E1 VSSA 1f
CW4E2 CLKG_E2 VSSA 1f
CW4E3 CLKG_E3 VSSA 1f
CW4E4 CLKG_E4 VSSA 1f
CW4E5 CLKG_E5 VSSA 1f
CW4A START_B VSSA 2f
CW4B START VSSA 2f
CW5 RC_IN VSSA 1f
CW6 RAMP VSSA 1f
CW7 DELAYB VSSA 1f
CW7A TRIP_B VSSA 1f
CW7B TRIP VSSA 1f
CW8 DELAYD VSSA 1f
CW9 LONG VSSA 1f
CW10 SELECTB VSSA 2f
CW11 PULSEB VSSA 1f
CW12 PULSE VSSA 1f
CW13 AP VSSA 2f
CW14 APB VSSA 2f
.ends
