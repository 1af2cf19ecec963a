# Crossings and input range

Written by scripts/crossings.tcl from the runs of `make crossings` on 2026-12-26 at commit 3528479 (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches. Passives against transistors use the corners of crossings/crossings.toml.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| s11.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: s11_max_db=-1.643274e+01, gain_tank_db=3.542002e+01 | s11 met on the schematic: -16.43274 dB (at most -7) at slow |
| s11.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: s11_max_db=-1.548316e+01, gain_tank_db=3.204589e+01 | s11 met on the schematic: -15.48316 dB (at most -7) at slow temp=85.0 |
| s11.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: s11_max_db=-2.177327e+01, gain_tank_db=3.121994e+01 | s11 met on the schematic: -21.77327 dB (at most -7) at fast vdd=1.08 vddd=1.08 |
| s11.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: s11_max_db=-2.071933e+01, gain_tank_db=3.408103e+01 | s11 met on the schematic: -20.71933 dB (at most -7) at ss_bcs |
| s11.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: s11_max_db=-1.722775e+01, gain_tank_db=3.355369e+01 | s11 met on the schematic: -17.22775 dB (at most -7) at ff_wcs |
| stability.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ringdown_db=-21.7854 | lna_stability met on the schematic: -21.7854 dB (at most -20) at slow |
| stability.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ringdown_db=-22.9537 | lna_stability met on the schematic: -22.9537 dB (at most -20) at slow temp=85.0 |
| stability.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ringdown_db=-24.5805 | lna_stability met on the schematic: -24.5805 dB (at most -20) at fast vdd=1.08 vddd=1.08 |
| stability.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ringdown_db=-23.6087 | lna_stability met on the schematic: -23.6087 dB (at most -20) at ss_bcs |
| stability.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ringdown_db=-22.1212 | lna_stability met on the schematic: -22.1212 dB (at most -20) at ff_wcs |
| startup.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: t_start_us=0.409776, ratio_min=0.931234, ratio_max=0.935223<br>slow_temp_85: t_start_us=0.549284, ratio_min=0.933265, ratio_max=0.936119<br>slow_vdd_1.08: t_start_us=0.409776, ratio_min=0.931234, ratio_max=0.935223 | bias_startup met on the schematic: 0.409776 us (at most 10) at slow<br>bias_outputs_low met on the schematic: 0.931234 (at least 0.8) at slow<br>bias_outputs_high met on the schematic: 0.935223 (at most 1.2) at slow<br>bias_outputs_fast_low met on the schematic: 0.931234 (at least 0.9) at slow<br>bias_outputs_fast_high met on the schematic: 0.935223 (at most 1.1) at slow<br>bias_outputs_slow_hot_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85<br>bias_outputs_slow_hot_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85<br>bias_outputs_fast_low_supply_low met on the schematic: 0.931234 (at least 0.8) at slow vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.935223 (at most 1.2) at slow vdd=1.08 |
| startup.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: t_start_us=0.549284, ratio_min=0.933265, ratio_max=0.936119<br>slow_temp_85.0_vdd_1.08: t_start_us=0.549284, ratio_min=0.933265, ratio_max=0.936119 | bias_startup met on the schematic: 0.549284 us (at most 10) at slow temp=85.0<br>bias_outputs_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85.0<br>bias_outputs_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0<br>bias_outputs_fast_low met on the schematic: 0.933265 (at least 0.9) at slow temp=85.0<br>bias_outputs_fast_high met on the schematic: 0.936119 (at most 1.1) at slow temp=85.0<br>bias_outputs_slow_hot_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85.0<br>bias_outputs_slow_hot_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0<br>bias_outputs_fast_low_supply_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85.0 vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0 vdd=1.08 |
| startup.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_temp_85_vdd_1.08: t_start_us=0.455808, ratio_min=1.00125, ratio_max=1.00305<br>fast_vdd_1.08: t_start_us=0.455808, ratio_min=1.00125, ratio_max=1.00305 | bias_startup met on the schematic: 0.455808 us (at most 10) at fast vdd=1.08<br>bias_outputs_low met on the schematic: 1.00125 (at least 0.8) at fast vdd=1.08<br>bias_outputs_high met on the schematic: 1.00305 (at most 1.2) at fast vdd=1.08<br>bias_outputs_fast_low met on the schematic: 1.00125 (at least 0.9) at fast vdd=1.08<br>bias_outputs_fast_high met on the schematic: 1.00305 (at most 1.1) at fast vdd=1.08<br>bias_outputs_slow_hot_low met on the schematic: 1.00125 (at least 0.8) at fast temp=85 vdd=1.08<br>bias_outputs_slow_hot_high met on the schematic: 1.00305 (at most 1.2) at fast temp=85 vdd=1.08<br>bias_outputs_fast_low_supply_low met on the schematic: 1.00125 (at least 0.8) at fast vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 1.00305 (at most 1.2) at fast vdd=1.08 |
| startup.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: t_start_us=0.390086, ratio_min=1.15912, ratio_max=1.1664<br>ss_bcs_temp_85: t_start_us=0.537492, ratio_min=1.17483, ratio_max=1.18142<br>ss_bcs_vdd_1.08: t_start_us=0.390086, ratio_min=1.15912, ratio_max=1.1664 | bias_startup met on the schematic: 0.390086 us (at most 10) at ss_bcs<br>bias_outputs_low met on the schematic: 1.15912 (at least 0.8) at ss_bcs<br>bias_outputs_high met on the schematic: 1.1664 (at most 1.2) at ss_bcs<br>bias_outputs_fast_low met on the schematic: 1.15912 (at least 0.9) at ss_bcs<br>bias_outputs_fast_high missed on the schematic: 1.1664 (at most 1.1) at ss_bcs<br>bias_outputs_slow_hot_low met on the schematic: 1.17483 (at least 0.8) at ss_bcs temp=85<br>bias_outputs_slow_hot_high met on the schematic: 1.18142 (at most 1.2) at ss_bcs temp=85<br>bias_outputs_fast_low_supply_low met on the schematic: 1.15912 (at least 0.8) at ss_bcs vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 1.1664 (at most 1.2) at ss_bcs vdd=1.08<br>exit: child process exited abnormally |
| startup.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: t_start_us=0.401319, ratio_min=0.815661, ratio_max=0.82262<br>ff_wcs_temp_85: t_start_us=0.401319, ratio_min=0.815661, ratio_max=0.82262<br>ff_wcs_vdd_1.08: t_start_us=99, ratio_min=0.787214, ratio_max=0.790222 | bias_startup met on the schematic: 0.401319 us (at most 10) at ff_wcs<br>bias_outputs_low met on the schematic: 0.815661 (at least 0.8) at ff_wcs<br>bias_outputs_high met on the schematic: 0.82262 (at most 1.2) at ff_wcs<br>bias_outputs_fast_low missed on the schematic: 0.815661 (at least 0.9) at ff_wcs<br>bias_outputs_fast_high met on the schematic: 0.82262 (at most 1.1) at ff_wcs<br>bias_outputs_slow_hot_low met on the schematic: 0.815661 (at least 0.8) at ff_wcs temp=85<br>bias_outputs_slow_hot_high met on the schematic: 0.82262 (at most 1.2) at ff_wcs temp=85<br>bias_outputs_fast_low_supply_low missed on the schematic: 0.787214 (at least 0.8) at ff_wcs vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.790222 (at most 1.2) at ff_wcs vdd=1.08<br>exit: child process exited abnormally |
| pd.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ipd_na=0.0742944 | powerdown_current met on the schematic: 0.0742944 nA (at most 300) at slow<br>powerdown_current_slow met on the schematic: 0.0742944 nA (at most 300) at slow<br>powerdown_current_typical met on the schematic: 0.0742944 nA (at most 300) at slow |
| pd.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ipd_na=1.3112 | powerdown_current met on the schematic: 1.3112 nA (at most 300) at slow temp=85.0<br>powerdown_current_slow met on the schematic: 1.3112 nA (at most 300) at slow temp=85.0<br>powerdown_current_typical met on the schematic: 1.3112 nA (at most 300) at slow temp=85.0 |
| pd.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ipd_na=56.9074 | powerdown_current met on the schematic: 56.9074 nA (at most 300) at fast vdd=1.08 vddd=1.08<br>powerdown_current_slow met on the schematic: 56.9074 nA (at most 300) at fast vdd=1.08 vddd=1.08<br>powerdown_current_typical met on the schematic: 56.9074 nA (at most 300) at fast vdd=1.08 vddd=1.08 |
| pd.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ipd_na=0.0744724 | powerdown_current met on the schematic: 0.0744724 nA (at most 300) at ss_bcs<br>powerdown_current_slow met on the schematic: 0.0744724 nA (at most 300) at ss_bcs<br>powerdown_current_typical met on the schematic: 0.0744724 nA (at most 300) at ss_bcs |
| pd.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ipd_na=67.4022 | powerdown_current met on the schematic: 67.4022 nA (at most 300) at ff_wcs<br>powerdown_current_slow met on the schematic: 67.4022 nA (at most 300) at ff_wcs<br>powerdown_current_typical met on the schematic: 67.4022 nA (at most 300) at ff_wcs |
| conv.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: gain_db=34.5559, if_dc_mv=500.451, lna_ua=49.4404 | conversion_gain met on the schematic: 34.5559 dB (at least 6) at slow<br>if_dc_level measured on the schematic: 500.451 mV (no limit) at slow |
| conv.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: gain_db=31.3699, if_dc_mv=448.557, lna_ua=51.6168 | conversion_gain met on the schematic: 31.3699 dB (at least 6) at slow temp=85.0<br>if_dc_level measured on the schematic: 448.557 mV (no limit) at slow temp=85.0 |
| conv.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: gain_db=30.4105, if_dc_mv=358.252, lna_ua=60.315 | conversion_gain met on the schematic: 30.4105 dB (at least 6) at fast vdd=1.08 vddd=1.08<br>if_dc_level measured on the schematic: 358.252 mV (no limit) at fast vdd=1.08 vddd=1.08 |
| conv.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: gain_db=33.4463, if_dc_mv=513.857, lna_ua=60.3535 | conversion_gain met on the schematic: 33.4463 dB (at least 6) at ss_bcs<br>if_dc_level measured on the schematic: 513.857 mV (no limit) at ss_bcs |
| conv.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: gain_db=32.5437, if_dc_mv=344.186, lna_ua=55.708 | conversion_gain met on the schematic: 32.5437 dB (at least 6) at ff_wcs<br>if_dc_level measured on the schematic: 344.186 mV (no limit) at ff_wcs |
| hdp.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow_apsel_0.0: error_pct=6.936, aperture_ns=0.5069<br>slow_apsel_1.0: error_pct=-0.674, aperture_ns=2.7513 | hold_drive_power met on the schematic: 6.936 % (at least -20, at most 20) at slow apsel=0.0; 2 values from -0.674 to 6.936<br>hold_drive_power_corners met on the schematic: 6.936 % (at least -20, at most 20) at slow apsel=0.0; 2 values from -0.674 to 6.936 |
| hdp.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_apsel_0.0_temp_85.0: error_pct=4.773, aperture_ns=0.4419<br>slow_apsel_1.0_temp_85.0: error_pct=-5.791, aperture_ns=2.9515 | hold_drive_power met on the schematic: -5.791 % (at least -20, at most 20) at slow apsel=1.0 temp=85.0; 2 values from -5.791 to 4.773<br>hold_drive_power_corners met on the schematic: -5.791 % (at least -20, at most 20) at slow apsel=1.0 temp=85.0; 2 values from -5.791 to 4.773 |
| hdp.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_apsel_0.0_vdd_1.08_vddd_1.08: error_pct=-0.539, aperture_ns=0.3503<br>fast_apsel_1.0_vdd_1.08_vddd_1.08: error_pct=-8.526, aperture_ns=2.2217 | hold_drive_power met on the schematic: -8.526 % (at least -20, at most 20) at fast apsel=1.0 vdd=1.08 vddd=1.08; 2 values from -8.526 to -0.539<br>hold_drive_power_corners met on the schematic: -8.526 % (at least -20, at most 20) at fast apsel=1.0 vdd=1.08 vddd=1.08; 2 values from -8.526 to -0.539 |
| hdp.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs_apsel_0.0: error_pct=5.645, aperture_ns=0.2940<br>ss_bcs_apsel_1.0: error_pct=-10.775, aperture_ns=1.8959 | hold_drive_power met on the schematic: -10.775 % (at least -20, at most 20) at ss_bcs apsel=1.0; 2 values from -10.775 to 5.645<br>hold_drive_power_corners met on the schematic: -10.775 % (at least -20, at most 20) at ss_bcs apsel=1.0; 2 values from -10.775 to 5.645 |
| hdp.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs_apsel_0.0: error_pct=9.454, aperture_ns=0.5473<br>ff_wcs_apsel_1.0: error_pct=-12.357, aperture_ns=3.2002 | hold_drive_power met on the schematic: -12.357 % (at least -20, at most 20) at ff_wcs apsel=1.0; 2 values from -12.357 to 9.454<br>hold_drive_power_corners met on the schematic: -12.357 % (at least -20, at most 20) at ff_wcs apsel=1.0; 2 values from -12.357 to 9.454 |
| aperture.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: aperture_short_ns=0.50685, aperture_long_ns=2.74108, aperture_ratio=5.40806, apb_lead_min_ps=67, apb_lag_min_ps=94 | aperture_short met on the schematic: 0.50685 ns (at least 0.324, at most 0.54) at slow<br>aperture_long met on the schematic: 2.74108 ns (at least 1.944, at most 3.24) at slow<br>aperture_ratio met on the schematic: 5.40806 (at least 1.6) at slow |
| aperture.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: aperture_short_ns=0.44185, aperture_long_ns=2.93185, aperture_ratio=6.6354, apb_lead_min_ps=69, apb_lag_min_ps=96.7 | aperture_short met on the schematic: 0.44185 ns (at least 0.324, at most 0.54) at slow temp=85.0<br>aperture_long met on the schematic: 2.93185 ns (at least 1.944, at most 3.24) at slow temp=85.0<br>aperture_ratio met on the schematic: 6.6354 (at least 1.6) at slow temp=85.0 |
| aperture.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: aperture_short_ns=0.35045, aperture_long_ns=2.2045, aperture_ratio=6.29048, apb_lead_min_ps=47, apb_lag_min_ps=53.9 | aperture_short met on the schematic: 0.35045 ns (at least 0.324, at most 0.54) at fast vdd=1.08 vddd=1.08<br>aperture_long met on the schematic: 2.2045 ns (at least 1.944, at most 3.24) at fast vdd=1.08 vddd=1.08<br>aperture_ratio met on the schematic: 6.29048 (at least 1.6) at fast vdd=1.08 vddd=1.08 |
| aperture.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: aperture_short_ns=0.29535, aperture_long_ns=1.89265, aperture_ratio=6.40816, apb_lead_min_ps=66.3, apb_lag_min_ps=94.7 | aperture_short missed on the schematic: 0.29535 ns (at least 0.324, at most 0.54) at ss_bcs<br>aperture_long missed on the schematic: 1.89265 ns (at least 1.944, at most 3.24) at ss_bcs<br>aperture_ratio met on the schematic: 6.40816 (at least 1.6) at ss_bcs<br>exit: child process exited abnormally |
| aperture.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: aperture_short_ns=0.54985, aperture_long_ns=3.19678, aperture_ratio=5.8139, apb_lead_min_ps=32, apb_lag_min_ps=38 | aperture_short missed on the schematic: 0.54985 ns (at least 0.324, at most 0.54) at ff_wcs<br>aperture_long met on the schematic: 3.19678 ns (at least 1.944, at most 3.24) at ff_wcs<br>aperture_ratio met on the schematic: 5.8139 (at least 1.6) at ff_wcs<br>exit: child process exited abnormally |
| idd.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: idd_ua=67.1514 | supply_current met on the schematic: 67.1514 uA (at most 100) at slow |
| idd.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: idd_ua=69.2521 | supply_current met on the schematic: 69.2521 uA (at most 100) at slow temp=85.0 |
| idd.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: idd_ua=79.9198 | supply_current met on the schematic: 79.9198 uA (at most 100) at fast vdd=1.08 vddd=1.08 |
| idd.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: idd_ua=81.7739 | supply_current met on the schematic: 81.7739 uA (at most 100) at ss_bcs |
| idd.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: idd_ua=73.5138 | supply_current met on the schematic: 73.5138 uA (at most 100) at ff_wcs |
| lna_loop.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: phase_margin_deg=70.5247 | lna_loop_phase_margin met on the schematic: 70.5247 deg (at least 60) at slow |
| lna_loop.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: phase_margin_deg=67.0084 | lna_loop_phase_margin met on the schematic: 67.0084 deg (at least 60) at slow temp=85.0 |
| lna_loop.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: phase_margin_deg=67.6461 | lna_loop_phase_margin met on the schematic: 67.6461 deg (at least 60) at fast vdd=1.08 vddd=1.08 |
| lna_loop.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: phase_margin_deg=71.468 | lna_loop_phase_margin met on the schematic: 71.468 deg (at least 60) at ss_bcs |
| lna_loop.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: phase_margin_deg=62.8293 | lna_loop_phase_margin met on the schematic: 62.8293 deg (at least 60) at ff_wcs |
| bias_loop.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ctat_phase_margin_deg=67.3449, core_loop_peak_db=-6.66514 | bias_ctat_loop_phase_margin met on the schematic: 67.3449 deg (at least 60) at slow<br>bias_core_loop_peak met on the schematic: -6.66514 dB (at most -3) at slow |
| bias_loop.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ctat_phase_margin_deg=73.0662, core_loop_peak_db=-6.46664 | bias_ctat_loop_phase_margin met on the schematic: 73.0662 deg (at least 60) at slow temp=85.0<br>bias_core_loop_peak met on the schematic: -6.46664 dB (at most -3) at slow temp=85.0 |
| bias_loop.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ctat_phase_margin_deg=75.4662, core_loop_peak_db=-6.39903 | bias_ctat_loop_phase_margin met on the schematic: 75.4662 deg (at least 60) at fast vdd=1.08 vddd=1.08<br>bias_core_loop_peak met on the schematic: -6.39903 dB (at most -3) at fast vdd=1.08 vddd=1.08 |
| bias_loop.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ctat_phase_margin_deg=63.9365, core_loop_peak_db=-6.51258 | bias_ctat_loop_phase_margin met on the schematic: 63.9365 deg (at least 60) at ss_bcs<br>bias_core_loop_peak met on the schematic: -6.51258 dB (at most -3) at ss_bcs |
| bias_loop.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ctat_phase_margin_deg=78.3974, core_loop_peak_db=-6.62912 | bias_ctat_loop_phase_margin met on the schematic: 78.3974 deg (at least 60) at ff_wcs<br>bias_core_loop_peak met on the schematic: -6.62912 dB (at most -3) at ff_wcs |
| conv.range_typical | typical, -60 to -30 dBm | typical_pin_dbm_-30.0: gain_db=7.68787, if_dc_mv=144.957, lna_ua=63.2556<br>typical_pin_dbm_-40.0: gain_db=33.462, if_dc_mv=431.93, lna_ua=59.9093<br>typical_pin_dbm_-50.0: gain_db=33.6632, if_dc_mv=439.022, lna_ua=59.5581<br>typical_pin_dbm_-60.0: gain_db=33.6855, if_dc_mv=439.667, lna_ua=59.5234 | conversion_gain met on the schematic: 7.68787 dB (at least 6) at typical pin_dbm=-30.0; 4 values from 7.6879 to 33.685<br>if_dc_level measured on the schematic: 439.667 mV (no limit) at typical pin_dbm=-60.0; 4 values from 144.96 to 439.67 |
| conv.range_fast | fast, -60 to -30 dBm | fast_pin_dbm_-30.0: gain_db=-0.382208, if_dc_mv=133.05, lna_ua=70.8044<br>fast_pin_dbm_-40.0: gain_db=30.1832, if_dc_mv=355.822, lna_ua=68.2359<br>fast_pin_dbm_-50.0: gain_db=31.425, if_dc_mv=361.542, lna_ua=67.9692<br>fast_pin_dbm_-60.0: gain_db=31.5143, if_dc_mv=361.994, lna_ua=67.9443 | conversion_gain missed on the schematic: -0.382208 dB (at least 6) at fast pin_dbm=-30.0; 4 values from -0.38221 to 31.514, 1 outside<br>if_dc_level measured on the schematic: 361.994 mV (no limit) at fast pin_dbm=-60.0; 4 values from 133.05 to 361.99<br>exit: child process exited abnormally |
| startup.mismatch | typical, 10 samples | typical: t_start_us=0.358641, ratio_min=0.998366, ratio_max=1.00077<br>typical_sample_1: t_start_us=0.372504, ratio_min=0.936451, ratio_max=1.06397<br>typical_sample_10: t_start_us=0.371298, ratio_min=0.986288, ratio_max=1.01649<br>typical_sample_2: t_start_us=0.365476, ratio_min=0.974164, ratio_max=1.03814<br>typical_sample_3: t_start_us=0.360352, ratio_min=0.986683, ratio_max=1.04696<br>typical_sample_4: t_start_us=0.369685, ratio_min=0.937404, ratio_max=1.03944<br>typical_sample_5: t_start_us=0.374131, ratio_min=0.950905, ratio_max=1.02925<br>typical_sample_6: t_start_us=0.373734, ratio_min=0.98577, ratio_max=1.03024<br>typical_sample_7: t_start_us=0.371139, ratio_min=0.958389, ratio_max=0.985085<br>typical_sample_8: t_start_us=0.378921, ratio_min=0.957331, ratio_max=1.01769<br>typical_sample_9: t_start_us=0.351725, ratio_min=1.00851, ratio_max=1.04345<br>typical_temp_85: t_start_us=0.444754, ratio_min=0.986174, ratio_max=0.988766<br>typical_vdd_1.08: t_start_us=0.410713, ratio_min=0.976449, ratio_max=0.977375 | bias_startup met on the schematic: 0.358641 us (at most 10) at typical<br>bias_outputs_low met on the schematic: 0.998366 (at least 0.8) at typical<br>bias_outputs_high met on the schematic: 1.00077 (at most 1.2) at typical<br>bias_outputs_fast_low met on the schematic: 0.998366 (at least 0.9) at typical<br>bias_outputs_fast_high met on the schematic: 1.00077 (at most 1.1) at typical<br>bias_outputs_mismatch_low met on the schematic: 0.936451 (at least 0.8) at typical sample 1; 10 values from 0.93645 to 1.0085<br>bias_outputs_mismatch_high met on the schematic: 1.06397 (at most 1.2) at typical sample 1; 10 values from 0.98508 to 1.064<br>bias_outputs_slow_hot_low met on the schematic: 0.986174 (at least 0.8) at typical temp=85<br>bias_outputs_slow_hot_high met on the schematic: 0.988766 (at most 1.2) at typical temp=85<br>bias_outputs_fast_low_supply_low met on the schematic: 0.976449 (at least 0.8) at typical vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.977375 (at most 1.2) at typical vdd=1.08<br>bias_startup_mismatch met on the schematic: 0.378921 us (at most 10) at typical sample 8; 10 values from 0.35173 to 0.37892 |
| hdp.mismatch_0 | typical, APSEL = 0, 10 samples | typical_apsel_0.0: error_pct=4.986, aperture_ns=0.4318<br>typical_apsel_0.0_sample_1: error_pct=4.028, aperture_ns=0.4178<br>typical_apsel_0.0_sample_10: error_pct=4.936, aperture_ns=0.4058<br>typical_apsel_0.0_sample_2: error_pct=5.075, aperture_ns=0.4112<br>typical_apsel_0.0_sample_3: error_pct=5.824, aperture_ns=0.4642<br>typical_apsel_0.0_sample_4: error_pct=5.446, aperture_ns=0.4460<br>typical_apsel_0.0_sample_5: error_pct=4.559, aperture_ns=0.4013<br>typical_apsel_0.0_sample_6: error_pct=5.346, aperture_ns=0.4163<br>typical_apsel_0.0_sample_7: error_pct=4.347, aperture_ns=0.4067<br>typical_apsel_0.0_sample_8: error_pct=4.236, aperture_ns=0.4155<br>typical_apsel_0.0_sample_9: error_pct=3.902, aperture_ns=0.4115 | hold_drive_power met on the schematic: 4.986 % (at least -20, at most 20) at typical apsel=0.0<br>hold_drive_power_corners met on the schematic: 4.986 % (at least -20, at most 20) at typical apsel=0.0<br>hdp_mismatch measured on the schematic: 4.028 % (no limit) at typical apsel=0.0 sample 1; 10 values from 3.902 to 5.824<br>aperture_mismatch measured on the schematic: 0.4178 ns (no limit) at typical apsel=0.0 sample 1; 10 values from 0.4013 to 0.4642 |
| hdp.mismatch_1 | typical, APSEL = 1, 10 samples | typical_apsel_1.0: error_pct=-1.756, aperture_ns=2.6041<br>typical_apsel_1.0_sample_1: error_pct=-2.936, aperture_ns=2.5342<br>typical_apsel_1.0_sample_10: error_pct=-2.440, aperture_ns=2.5481<br>typical_apsel_1.0_sample_2: error_pct=-2.301, aperture_ns=2.5581<br>typical_apsel_1.0_sample_3: error_pct=-0.352, aperture_ns=2.7146<br>typical_apsel_1.0_sample_4: error_pct=-1.334, aperture_ns=2.6438<br>typical_apsel_1.0_sample_5: error_pct=-3.077, aperture_ns=2.5131<br>typical_apsel_1.0_sample_6: error_pct=-2.771, aperture_ns=2.5299<br>typical_apsel_1.0_sample_7: error_pct=-2.993, aperture_ns=2.5240<br>typical_apsel_1.0_sample_8: error_pct=-2.108, aperture_ns=2.5924<br>typical_apsel_1.0_sample_9: error_pct=-2.426, aperture_ns=2.5588 | hold_drive_power met on the schematic: -1.756 % (at least -20, at most 20) at typical apsel=1.0<br>hold_drive_power_corners met on the schematic: -1.756 % (at least -20, at most 20) at typical apsel=1.0<br>hdp_mismatch measured on the schematic: -2.936 % (no limit) at typical apsel=1.0 sample 1; 10 values from -3.077 to -0.352<br>aperture_mismatch measured on the schematic: 2.5342 ns (no limit) at typical apsel=1.0 sample 1; 10 values from 2.5131 to 2.7146 |

## Noise figure and the LNA's loop at the crossings

Written by scripts/crossings.tcl from the runs of `make crossings-noise` on 2026-12-27 at commit 3c9a82b (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). The noise figure on a 290 K source, the track-state figure of the specification's row with its parts as shares of the wanted source noise, and our hold-state estimate at both apertures with its terms (folded, kT/C_H and buffer, referred to TANK), and the LNA's loop gain, at the crossings of the range that the three corners leave out. Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| nf.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: nf_track_db=21.1341, gain_hold_db=25.5769, track_folded_db=19.0608, track_ktc_db=16.3088, track_buffer_db=8.15822, nf_db_short=19.497788355638058, nf_db_long=19.406030076565738, f_folded_short=48.42753993760932, f_ktc_short=35.25508706314985, f_buffer_short=5.397091419172447, f_ktc_long=33.63999264672024, f_buffer_long=5.149841647800394, gain_tank_db=25.3634 | noise_figure met on the schematic: 21.1341 dB (at most 22) at slow temp=85.0<br>noise_figure_stretch missed on the schematic: 21.1341 dB (at most 16) at slow temp=85.0<br>noise_figure_margin_short met on the schematic: 19.49779 dB (at most 21) at slow temp=85.0<br>noise_figure_margin_long met on the schematic: 19.40603 dB (at most 21) at slow temp=85.0 |
| nf.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: nf_track_db=21.5792, gain_hold_db=25.6191, track_folded_db=19.6571, track_ktc_db=16.2666, track_buffer_db=9.59666, nf_db_short=20.05328839110046, nf_db_long=20.183462366251863, f_folded_short=54.52527793963768, f_ktc_short=38.43502130927849, f_buffer_short=8.274269958845737, f_ktc_long=40.96966840195436, f_buffer_long=8.81992737181927, gain_tank_db=25.4812 | noise_figure met on the schematic: 21.5792 dB (at most 22) at fast vdd=1.08 vddd=1.08<br>noise_figure_stretch missed on the schematic: 21.5792 dB (at most 16) at fast vdd=1.08 vddd=1.08<br>noise_figure_margin_short met on the schematic: 20.05329 dB (at most 21) at fast vdd=1.08 vddd=1.08<br>noise_figure_margin_long met on the schematic: 20.18346 dB (at most 21) at fast vdd=1.08 vddd=1.08 |
| nf.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: nf_track_db=18.1536, gain_hold_db=28.1357, track_folded_db=16.6642, track_ktc_db=12.2432, track_buffer_db=3.45418, nf_db_short=16.776874294937983, nf_db_long=16.617067461463645, f_folded_short=32.13814122480143, f_ktc_short=13.664770022495476, f_buffer_short=1.8059100698360129, f_ktc_long=12.145532964992555, f_buffer_long=1.605130583895457, gain_tank_db=28.0118 | noise_figure met on the schematic: 18.1536 dB (at most 22) at ss_bcs<br>noise_figure_stretch missed on the schematic: 18.1536 dB (at most 16) at ss_bcs<br>noise_figure_margin_short met on the schematic: 16.77687 dB (at most 21) at ss_bcs<br>noise_figure_margin_long met on the schematic: 16.61707 dB (at most 21) at ss_bcs |
| nf.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: nf_track_db=20.1105, gain_hold_db=26.9017, track_folded_db=18.1864, track_ktc_db=14.984, track_buffer_db=7.16537, nf_db_short=18.745827422627602, nf_db_long=18.905697139561582, f_folded_short=42.84128844515411, f_ktc_short=27.527316116906807, f_buffer_short=4.548803276424183, f_ktc_long=29.938135598744747, f_buffer_long=4.947183689221358, gain_tank_db=26.6715 | noise_figure met on the schematic: 20.1105 dB (at most 22) at ff_wcs<br>noise_figure_stretch missed on the schematic: 20.1105 dB (at most 16) at ff_wcs<br>noise_figure_margin_short met on the schematic: 18.74583 dB (at most 21) at ff_wcs<br>noise_figure_margin_long met on the schematic: 18.9057 dB (at most 21) at ff_wcs |
| lna_loop.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: phase_margin_deg=67.009 | lna_loop_phase_margin met on the schematic: 67.009 deg (at least 60) at slow temp=85.0 |
| lna_loop.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: phase_margin_deg=67.6468 | lna_loop_phase_margin met on the schematic: 67.6468 deg (at least 60) at fast vdd=1.08 vddd=1.08 |
| lna_loop.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: phase_margin_deg=71.4684 | lna_loop_phase_margin met on the schematic: 71.4684 deg (at least 60) at ss_bcs |
| lna_loop.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: phase_margin_deg=62.8301 | lna_loop_phase_margin met on the schematic: 62.8301 deg (at least 60) at ff_wcs |

## Power-down states at the limits of the range

Written by scripts/crossings.tcl from the runs of `make powerdown` on 2026-12-27 at commit 3c9a82b (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). Every bench that starts in power-down runs at each process with each limit of the supply and the temperature, with the passives of that process's corner. Each line is one `signoff sim` case over both temperatures, with the figures that its bench printed and the verdict of each row that the case reaches; a run that gave no figure is named in the rows column.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| wake.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08_vddd_1.08: t_ready_us=5.89443, if_margin_us=4.50045, lna_margin_us=2.25045<br>slow_temp_85.0_vdd_1.08_vddd_1.08: t_ready_us=5.89442, if_margin_us=4.50045, lna_margin_us=2.75045 | wake_time met on the schematic: 5.89443 us (at most 10) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.8944 to 5.8944<br>wake_if_settled_at_ready met on the schematic: 4.50045 us (at least 0) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 4.5004 to 4.5004<br>wake_lna_settled_at_ready met on the schematic: 2.25045 us (at least 0) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 2.2504 to 2.7504 |
| wake.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32_vddd_1.32: t_ready_us=5.89429, if_margin_us=4.50033, lna_margin_us=2.75033<br>slow_temp_85.0_vdd_1.32_vddd_1.32: t_ready_us=5.8943, if_margin_us=4.50034, lna_margin_us=3.25034 | wake_time met on the schematic: 5.8943 us (at most 10) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 5.8943 to 5.8943<br>wake_if_settled_at_ready met on the schematic: 4.50033 us (at least 0) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.5003 to 4.5003<br>wake_lna_settled_at_ready met on the schematic: 2.75033 us (at least 0) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 2.7503 to 3.2503 |
| wake.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08_vddd_1.08: t_ready_us=5.89435, if_margin_us=4.62539, lna_margin_us=3.00039<br>typical_temp_85.0_vdd_1.08_vddd_1.08: t_ready_us=5.89434, if_margin_us=4.75038, lna_margin_us=3.37538 | wake_time met on the schematic: 5.89435 us (at most 10) at typical temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.8943 to 5.8944<br>wake_if_settled_at_ready met on the schematic: 4.62539 us (at least 0) at typical temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 4.6254 to 4.7504<br>wake_lna_settled_at_ready met on the schematic: 3.00039 us (at least 0) at typical temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 3.0004 to 3.3754 |
| wake.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32_vddd_1.32: t_ready_us=5.89425, if_margin_us=4.7503, lna_margin_us=3.3753<br>typical_temp_85.0_vdd_1.32_vddd_1.32: t_ready_us=5.89426, if_margin_us=4.7503, lna_margin_us=3.7503 | wake_time met on the schematic: 5.89426 us (at most 10) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 5.8943 to 5.8943<br>wake_if_settled_at_ready met on the schematic: 4.7503 us (at least 0) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.7503 to 4.7503<br>wake_lna_settled_at_ready met on the schematic: 3.3753 us (at least 0) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 3.3753 to 3.7503 |
| wake.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08_vddd_1.08: t_ready_us=5.89429, if_margin_us=4.87534, lna_margin_us=3.75034<br>fast_temp_85.0_vdd_1.08_vddd_1.08: t_ready_us=5.89428, if_margin_us=4.87533, lna_margin_us=4.00033 | wake_time met on the schematic: 5.89429 us (at most 10) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.8943 to 5.8943<br>wake_if_settled_at_ready met on the schematic: 4.87533 us (at least 0) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 4.8753 to 4.8753<br>wake_lna_settled_at_ready met on the schematic: 3.75034 us (at least 0) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 3.7503 to 4.0003 |
| wake.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32_vddd_1.32: t_ready_us=5.89421, if_margin_us=4.87527, lna_margin_us=4.00027<br>fast_temp_85.0_vdd_1.32_vddd_1.32: t_ready_us=5.89422, if_margin_us=4.87527, lna_margin_us=4.25027 | wake_time met on the schematic: 5.89422 us (at most 10) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 5.8942 to 5.8942<br>wake_if_settled_at_ready met on the schematic: 4.87527 us (at least 0) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.8753 to 4.8753<br>wake_lna_settled_at_ready met on the schematic: 4.00027 us (at least 0) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.0003 to 4.2503 |
| wake_abort.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>slow_temp_85.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.895 to 5.895 |
| wake_abort.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>slow_temp_85.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.895 to 5.895 |
| wake_abort.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>typical_temp_85.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=0, t_ready_us=99 | wake_abort_ready_under_pd not measured: 1 of 2 runs gave no value: at typical temp=85.0 vdd=1.08 vddd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.395e-06, timestep = 2.5e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/powerdown/wake_abort.typical_1.08/spec/wake_abort/typical_temp_85.0_vdd_1.08_vddd_1.08/run.log<br>wake_abort_ready_rises not measured: 1 of 2 runs gave no value: at typical temp=85.0 vdd=1.08 vddd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.395e-06, timestep = 2.5e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/powerdown/wake_abort.typical_1.08/spec/wake_abort/typical_temp_85.0_vdd_1.08_vddd_1.08/run.log<br>wake_abort_ready_time not measured: 1 of 2 runs gave no value: at typical temp=85.0 vdd=1.08 vddd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.395e-06, timestep = 2.5e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/powerdown/wake_abort.typical_1.08/spec/wake_abort/typical_temp_85.0_vdd_1.08_vddd_1.08/run.log<br>exit: child process exited abnormally |
| wake_abort.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>typical_temp_85.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.895 to 5.895 |
| wake_abort.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>fast_temp_85.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.895 to 5.895 |
| wake_abort.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>fast_temp_85.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.895 to 5.895 |
| pd.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08_vddd_1.08: ipd_na=0.0888143<br>slow_temp_85.0_vdd_1.08_vddd_1.08: ipd_na=1.33594 | powerdown_current met on the schematic: 1.33594 nA (at most 300) at slow temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.088814 to 1.3359<br>powerdown_current_slow met on the schematic: 1.33594 nA (at most 300) at slow temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.088814 to 1.3359<br>powerdown_current_typical met on the schematic: 1.33594 nA (at most 300) at slow temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.088814 to 1.3359 |
| pd.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32_vddd_1.32: ipd_na=0.266208<br>slow_temp_85.0_vdd_1.32_vddd_1.32: ipd_na=1.84047 | powerdown_current met on the schematic: 1.84047 nA (at most 300) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.26621 to 1.8405<br>powerdown_current_slow met on the schematic: 1.84047 nA (at most 300) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.26621 to 1.8405<br>powerdown_current_typical met on the schematic: 1.84047 nA (at most 300) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.26621 to 1.8405 |
| pd.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08_vddd_1.08: ipd_na=0.367905<br>typical_temp_85.0_vdd_1.08_vddd_1.08: ipd_na=10.208 | powerdown_current met on the schematic: 10.208 nA (at most 300) at typical temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.3679 to 10.208<br>powerdown_current_slow met on the schematic: 10.208 nA (at most 300) at typical temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.3679 to 10.208<br>powerdown_current_typical met on the schematic: 10.208 nA (at most 300) at typical temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.3679 to 10.208 |
| pd.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32_vddd_1.32: ipd_na=1.01606<br>typical_temp_85.0_vdd_1.32_vddd_1.32: ipd_na=12.6225 | powerdown_current met on the schematic: 12.6225 nA (at most 300) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 1.0161 to 12.623<br>powerdown_current_slow met on the schematic: 12.6225 nA (at most 300) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 1.0161 to 12.623<br>powerdown_current_typical met on the schematic: 12.6225 nA (at most 300) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 1.0161 to 12.623 |
| pd.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08_vddd_1.08: ipd_na=1.78564<br>fast_temp_85.0_vdd_1.08_vddd_1.08: ipd_na=57.3462 | powerdown_current met on the schematic: 57.3462 nA (at most 300) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 1.7856 to 57.346<br>powerdown_current_slow met on the schematic: 57.3462 nA (at most 300) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 1.7856 to 57.346<br>powerdown_current_typical met on the schematic: 57.3462 nA (at most 300) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 1.7856 to 57.346 |
| pd.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32_vddd_1.32: ipd_na=4.20521<br>fast_temp_85.0_vdd_1.32_vddd_1.32: ipd_na=68.9775 | powerdown_current met on the schematic: 68.9775 nA (at most 300) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 4.2052 to 68.978<br>powerdown_current_slow met on the schematic: 68.9775 nA (at most 300) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 4.2052 to 68.978<br>powerdown_current_typical met on the schematic: 68.9775 nA (at most 300) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 4.2052 to 68.978 |
| startup.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08: t_start_us=0.409665, ratio_min=0.931234, ratio_max=0.935223<br>slow_temp_85.0_vdd_1.08: t_start_us=0.558003, ratio_min=0.933265, ratio_max=0.936119 | bias_startup met on the schematic: 0.558003 us (at most 10) at slow temp=85.0 vdd=1.08; 2 values from 0.40967 to 0.558<br>bias_outputs_low met on the schematic: 0.931234 (at least 0.8) at slow temp=-20.0 vdd=1.08; 2 values from 0.93123 to 0.93327<br>bias_outputs_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93612<br>bias_outputs_fast_low met on the schematic: 0.931234 (at least 0.9) at slow temp=-20.0 vdd=1.08; 2 values from 0.93123 to 0.93327<br>bias_outputs_fast_high met on the schematic: 0.936119 (at most 1.1) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93612<br>bias_outputs_slow_hot_low met on the schematic: 0.931234 (at least 0.8) at slow temp=-20.0 vdd=1.08; 2 values from 0.93123 to 0.93327<br>bias_outputs_slow_hot_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93612<br>bias_outputs_fast_low_supply_low met on the schematic: 0.931234 (at least 0.8) at slow temp=-20.0 vdd=1.08; 2 values from 0.93123 to 0.93327<br>bias_outputs_fast_low_supply_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93612 |
| startup.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32: t_start_us=0.296753, ratio_min=0.979227, ratio_max=0.982172<br>slow_temp_85.0_vdd_1.32: t_start_us=0.428643, ratio_min=0.972899, ratio_max=0.975738 | bias_startup met on the schematic: 0.428643 us (at most 10) at slow temp=85.0 vdd=1.32; 2 values from 0.29675 to 0.42864<br>bias_outputs_low met on the schematic: 0.972899 (at least 0.8) at slow temp=85.0 vdd=1.32; 2 values from 0.9729 to 0.97923<br>bias_outputs_high met on the schematic: 0.982172 (at most 1.2) at slow temp=-20.0 vdd=1.32; 2 values from 0.97574 to 0.98217<br>bias_outputs_fast_low met on the schematic: 0.972899 (at least 0.9) at slow temp=85.0 vdd=1.32; 2 values from 0.9729 to 0.97923<br>bias_outputs_fast_high met on the schematic: 0.982172 (at most 1.1) at slow temp=-20.0 vdd=1.32; 2 values from 0.97574 to 0.98217<br>bias_outputs_slow_hot_low met on the schematic: 0.972899 (at least 0.8) at slow temp=85.0 vdd=1.32; 2 values from 0.9729 to 0.97923<br>bias_outputs_slow_hot_high met on the schematic: 0.982172 (at most 1.2) at slow temp=-20.0 vdd=1.32; 2 values from 0.97574 to 0.98217<br>bias_outputs_fast_low_supply_low met on the schematic: 0.972899 (at least 0.8) at slow temp=85.0 vdd=1.32; 2 values from 0.9729 to 0.97923<br>bias_outputs_fast_low_supply_high met on the schematic: 0.982172 (at most 1.2) at slow temp=-20.0 vdd=1.32; 2 values from 0.97574 to 0.98217 |
| startup.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08: t_start_us=0.358865, ratio_min=0.973596, ratio_max=0.974524<br>typical_temp_85.0_vdd_1.08: t_start_us=0.501582, ratio_min=0.966734, ratio_max=0.967081 | bias_startup met on the schematic: 0.501582 us (at most 10) at typical temp=85.0 vdd=1.08; 2 values from 0.35886 to 0.50158<br>bias_outputs_low met on the schematic: 0.966734 (at least 0.8) at typical temp=85.0 vdd=1.08; 2 values from 0.96673 to 0.9736<br>bias_outputs_high met on the schematic: 0.974524 (at most 1.2) at typical temp=-20.0 vdd=1.08; 2 values from 0.96708 to 0.97452<br>bias_outputs_fast_low met on the schematic: 0.966734 (at least 0.9) at typical temp=85.0 vdd=1.08; 2 values from 0.96673 to 0.9736<br>bias_outputs_fast_high met on the schematic: 0.974524 (at most 1.1) at typical temp=-20.0 vdd=1.08; 2 values from 0.96708 to 0.97452<br>bias_outputs_slow_hot_low met on the schematic: 0.966734 (at least 0.8) at typical temp=85.0 vdd=1.08; 2 values from 0.96673 to 0.9736<br>bias_outputs_slow_hot_high met on the schematic: 0.974524 (at most 1.2) at typical temp=-20.0 vdd=1.08; 2 values from 0.96708 to 0.97452<br>bias_outputs_fast_low_supply_low met on the schematic: 0.966734 (at least 0.8) at typical temp=85.0 vdd=1.08; 2 values from 0.96673 to 0.9736<br>bias_outputs_fast_low_supply_high met on the schematic: 0.974524 (at most 1.2) at typical temp=-20.0 vdd=1.08; 2 values from 0.96708 to 0.97452 |
| startup.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32: t_start_us=0.278279, ratio_min=1.01718, ratio_max=1.02286<br>typical_temp_85.0_vdd_1.32: t_start_us=0.403723, ratio_min=1.0028, ratio_max=1.00784 | bias_startup met on the schematic: 0.403723 us (at most 10) at typical temp=85.0 vdd=1.32; 2 values from 0.27828 to 0.40372<br>bias_outputs_low met on the schematic: 1.0028 (at least 0.8) at typical temp=85.0 vdd=1.32; 2 values from 1.0028 to 1.0172<br>bias_outputs_high met on the schematic: 1.02286 (at most 1.2) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229<br>bias_outputs_fast_low met on the schematic: 1.0028 (at least 0.9) at typical temp=85.0 vdd=1.32; 2 values from 1.0028 to 1.0172<br>bias_outputs_fast_high met on the schematic: 1.02286 (at most 1.1) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229<br>bias_outputs_slow_hot_low met on the schematic: 1.0028 (at least 0.8) at typical temp=85.0 vdd=1.32; 2 values from 1.0028 to 1.0172<br>bias_outputs_slow_hot_high met on the schematic: 1.02286 (at most 1.2) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229<br>bias_outputs_fast_low_supply_low met on the schematic: 1.0028 (at least 0.8) at typical temp=85.0 vdd=1.32; 2 values from 1.0028 to 1.0172<br>bias_outputs_fast_low_supply_high met on the schematic: 1.02286 (at most 1.2) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229 |
| startup.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08: t_start_us=0.333757, ratio_min=1.02429, ratio_max=1.02644<br>fast_temp_85.0_vdd_1.08: t_start_us=0.454811, ratio_min=1.00125, ratio_max=1.00305 | bias_startup met on the schematic: 0.454811 us (at most 10) at fast temp=85.0 vdd=1.08; 2 values from 0.33376 to 0.45481<br>bias_outputs_low met on the schematic: 1.00125 (at least 0.8) at fast temp=85.0 vdd=1.08; 2 values from 1.0012 to 1.0243<br>bias_outputs_high met on the schematic: 1.02644 (at most 1.2) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264<br>bias_outputs_fast_low met on the schematic: 1.00125 (at least 0.9) at fast temp=85.0 vdd=1.08; 2 values from 1.0012 to 1.0243<br>bias_outputs_fast_high met on the schematic: 1.02644 (at most 1.1) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264<br>bias_outputs_slow_hot_low met on the schematic: 1.00125 (at least 0.8) at fast temp=85.0 vdd=1.08; 2 values from 1.0012 to 1.0243<br>bias_outputs_slow_hot_high met on the schematic: 1.02644 (at most 1.2) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264<br>bias_outputs_fast_low_supply_low met on the schematic: 1.00125 (at least 0.8) at fast temp=85.0 vdd=1.08; 2 values from 1.0012 to 1.0243<br>bias_outputs_fast_low_supply_high met on the schematic: 1.02644 (at most 1.2) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264 |
| startup.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32: t_start_us=0.281056, ratio_min=1.06638, ratio_max=1.075<br>fast_temp_85.0_vdd_1.32: t_start_us=0.375516, ratio_min=1.03687, ratio_max=1.04382 | bias_startup met on the schematic: 0.375516 us (at most 10) at fast temp=85.0 vdd=1.32; 2 values from 0.28106 to 0.37552<br>bias_outputs_low met on the schematic: 1.03687 (at least 0.8) at fast temp=85.0 vdd=1.32; 2 values from 1.0369 to 1.0664<br>bias_outputs_high met on the schematic: 1.075 (at most 1.2) at fast temp=-20.0 vdd=1.32; 2 values from 1.0438 to 1.075<br>bias_outputs_fast_low met on the schematic: 1.03687 (at least 0.9) at fast temp=85.0 vdd=1.32; 2 values from 1.0369 to 1.0664<br>bias_outputs_fast_high met on the schematic: 1.075 (at most 1.1) at fast temp=-20.0 vdd=1.32; 2 values from 1.0438 to 1.075<br>bias_outputs_slow_hot_low met on the schematic: 1.03687 (at least 0.8) at fast temp=85.0 vdd=1.32; 2 values from 1.0369 to 1.0664<br>bias_outputs_slow_hot_high met on the schematic: 1.075 (at most 1.2) at fast temp=-20.0 vdd=1.32; 2 values from 1.0438 to 1.075<br>bias_outputs_fast_low_supply_low met on the schematic: 1.03687 (at least 0.8) at fast temp=85.0 vdd=1.32; 2 values from 1.0369 to 1.0664<br>bias_outputs_fast_low_supply_high met on the schematic: 1.075 (at most 1.2) at fast temp=-20.0 vdd=1.32; 2 values from 1.0438 to 1.075 |

## S11, gain and noise figure over the board's tolerances

Written by scripts/crossings.tcl from the runs of `make board` on 2026-12-26 at commit 3528479 (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). S11, the conversion gain and the noise figure at typical and at the slow corner, with one board part of benches/board.spice at a time at either end of its tolerance: the capacitance on RFIN and on TANK by 50 fF, the inductors LM and LT by 2%, each with its Q-setting resistance. The figures are recorded, and nothing is tuned to them. Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches.

| Case | Corner and part | Figures | Rows |
| --- | --- | --- | --- |
| s11.typical_crfin_low | typical, C on RFIN -50 fF | typical_c_rfin_extra_-5e-14: s11_max_db=-1.244366e+01, gain_tank_db=3.359176e+01 | s11 met on the schematic: -12.44366 dB (at most -7) at typical c_rfin_extra=-5e-14 |
| s11.typical_crfin_high | typical, C on RFIN +50 fF | typical_c_rfin_extra_5e-14: s11_max_db=-1.225711e+01, gain_tank_db=3.376979e+01 | s11 met on the schematic: -12.25711 dB (at most -7) at typical c_rfin_extra=5e-14 |
| s11.typical_ctank_low | typical, C on TANK -50 fF | typical_c_tank_extra_-5e-14: s11_max_db=-9.306602e+00, gain_tank_db=3.209660e+01 | s11 met on the schematic: -9.306602 dB (at most -7) at typical c_tank_extra=-5e-14 |
| s11.typical_ctank_high | typical, C on TANK +50 fF | typical_c_tank_extra_5e-14: s11_max_db=-1.140484e+01, gain_tank_db=2.963683e+01 | s11 met on the schematic: -11.40484 dB (at most -7) at typical c_tank_extra=5e-14 |
| s11.typical_lm_low | typical, LM -2% | typical_l_match_scale_0.98: s11_max_db=-1.667420e+01, gain_tank_db=3.432370e+01 | s11 met on the schematic: -16.6742 dB (at most -7) at typical l_match_scale=0.98 |
| s11.typical_lm_high | typical, LM +2% | typical_l_match_scale_1.02: s11_max_db=-1.720515e+01, gain_tank_db=3.415956e+01 | s11 met on the schematic: -17.20515 dB (at most -7) at typical l_match_scale=1.02 |
| s11.typical_lt_low | typical, LT -2% | typical_l_tank_scale_0.98: s11_max_db=-1.147908e+01, gain_tank_db=3.376356e+01 | s11 met on the schematic: -11.47908 dB (at most -7) at typical l_tank_scale=0.98 |
| s11.typical_lt_high | typical, LT +2% | typical_l_tank_scale_1.02: s11_max_db=-1.395655e+01, gain_tank_db=3.183676e+01 | s11 met on the schematic: -13.95655 dB (at most -7) at typical l_tank_scale=1.02 |
| s11.slow_crfin_low | slow, C on RFIN -50 fF | slow_c_rfin_extra_-5e-14: s11_max_db=-1.117814e+01, gain_tank_db=3.449053e+01 | s11 met on the schematic: -11.17814 dB (at most -7) at slow c_rfin_extra=-5e-14 |
| s11.slow_crfin_high | slow, C on RFIN +50 fF | slow_c_rfin_extra_5e-14: s11_max_db=-1.164323e+01, gain_tank_db=3.470178e+01 | s11 met on the schematic: -11.64323 dB (at most -7) at slow c_rfin_extra=5e-14 |
| s11.slow_ctank_low | slow, C on TANK -50 fF | slow_c_tank_extra_-5e-14: s11_max_db=-7.751944e+00, gain_tank_db=3.302460e+01 | s11 met on the schematic: -7.751944 dB (at most -7) at slow c_tank_extra=-5e-14 |
| s11.slow_ctank_high | slow, C on TANK +50 fF | slow_c_tank_extra_5e-14: s11_max_db=-1.203006e+01, gain_tank_db=3.007592e+01 | s11 met on the schematic: -12.03006 dB (at most -7) at slow c_tank_extra=5e-14 |
| s11.slow_lm_low | slow, LM -2% | slow_l_match_scale_0.98: s11_max_db=-1.413321e+01, gain_tank_db=3.534404e+01 | s11 met on the schematic: -14.13321 dB (at most -7) at slow l_match_scale=0.98 |
| s11.slow_lm_high | slow, LM +2% | slow_l_match_scale_1.02: s11_max_db=-1.630690e+01, gain_tank_db=3.520976e+01 | s11 met on the schematic: -16.3069 dB (at most -7) at slow l_match_scale=1.02 |
| s11.slow_lt_low | slow, LT -2% | slow_l_tank_scale_0.98: s11_max_db=-9.540125e+00, gain_tank_db=3.492271e+01 | s11 met on the schematic: -9.540125 dB (at most -7) at slow l_tank_scale=0.98 |
| s11.slow_lt_high | slow, LT +2% | slow_l_tank_scale_1.02: s11_max_db=-1.488301e+01, gain_tank_db=3.243182e+01 | s11 met on the schematic: -14.88301 dB (at most -7) at slow l_tank_scale=1.02 |
| conv.typical_crfin_low | typical, C on RFIN -50 fF | typical_c_rfin_extra_-5e-14: gain_db=33.2146 | conversion_gain met on the schematic: 33.2146 dB (at least 6) at typical c_rfin_extra=-5e-14<br>if_dc_level measured on the schematic: 439.664 mV (no limit) at typical c_rfin_extra=-5e-14 |
| conv.typical_crfin_high | typical, C on RFIN +50 fF | typical_c_rfin_extra_5e-14: gain_db=32.9437 | conversion_gain met on the schematic: 32.9437 dB (at least 6) at typical c_rfin_extra=5e-14<br>if_dc_level measured on the schematic: 439.674 mV (no limit) at typical c_rfin_extra=5e-14 |
| conv.typical_ctank_low | typical, C on TANK -50 fF | typical_c_tank_extra_-5e-14: gain_db=32.349 | conversion_gain met on the schematic: 32.349 dB (at least 6) at typical c_tank_extra=-5e-14<br>if_dc_level measured on the schematic: 439.666 mV (no limit) at typical c_tank_extra=-5e-14 |
| conv.typical_ctank_high | typical, C on TANK +50 fF | typical_c_tank_extra_5e-14: gain_db=28.8176 | conversion_gain met on the schematic: 28.8176 dB (at least 6) at typical c_tank_extra=5e-14<br>if_dc_level measured on the schematic: 439.717 mV (no limit) at typical c_tank_extra=5e-14 |
| conv.typical_lm_low | typical, LM -2% | typical_l_match_scale_0.98: gain_db=33.7703 | conversion_gain met on the schematic: 33.7703 dB (at least 6) at typical l_match_scale=0.98<br>if_dc_level measured on the schematic: 439.666 mV (no limit) at typical l_match_scale=0.98 |
| conv.typical_lm_high | typical, LM +2% | typical_l_match_scale_1.02: gain_db=33.398 | conversion_gain met on the schematic: 33.398 dB (at least 6) at typical l_match_scale=1.02<br>if_dc_level measured on the schematic: 439.669 mV (no limit) at typical l_match_scale=1.02 |
| conv.typical_lt_low | typical, LT -2% | typical_l_tank_scale_0.98: gain_db=33.8332 | conversion_gain met on the schematic: 33.8332 dB (at least 6) at typical l_tank_scale=0.98<br>if_dc_level measured on the schematic: 439.659 mV (no limit) at typical l_tank_scale=0.98 |
| conv.typical_lt_high | typical, LT +2% | typical_l_tank_scale_1.02: gain_db=30.9513 | conversion_gain met on the schematic: 30.9513 dB (at least 6) at typical l_tank_scale=1.02<br>if_dc_level measured on the schematic: 439.704 mV (no limit) at typical l_tank_scale=1.02 |
| conv.slow_crfin_low | slow, C on RFIN -50 fF | slow_c_rfin_extra_-5e-14: gain_db=33.994 | conversion_gain met on the schematic: 33.994 dB (at least 6) at slow c_rfin_extra=-5e-14<br>if_dc_level measured on the schematic: 500.447 mV (no limit) at slow c_rfin_extra=-5e-14 |
| conv.slow_crfin_high | slow, C on RFIN +50 fF | slow_c_rfin_extra_5e-14: gain_db=33.67 | conversion_gain met on the schematic: 33.67 dB (at least 6) at slow c_rfin_extra=5e-14<br>if_dc_level measured on the schematic: 500.46 mV (no limit) at slow c_rfin_extra=5e-14 |
| conv.slow_ctank_low | slow, C on TANK -50 fF | slow_c_tank_extra_-5e-14: gain_db=33.2795 | conversion_gain met on the schematic: 33.2795 dB (at least 6) at slow c_tank_extra=-5e-14<br>if_dc_level measured on the schematic: 500.45 mV (no limit) at slow c_tank_extra=-5e-14 |
| conv.slow_ctank_high | slow, C on TANK +50 fF | slow_c_tank_extra_5e-14: gain_db=29.1368 | conversion_gain met on the schematic: 29.1368 dB (at least 6) at slow c_tank_extra=5e-14<br>if_dc_level measured on the schematic: 500.509 mV (no limit) at slow c_tank_extra=5e-14 |
| conv.slow_lm_low | slow, LM -2% | slow_l_match_scale_0.98: gain_db=34.628 | conversion_gain met on the schematic: 34.628 dB (at least 6) at slow l_match_scale=0.98<br>if_dc_level measured on the schematic: 500.45 mV (no limit) at slow l_match_scale=0.98 |
| conv.slow_lm_high | slow, LM +2% | slow_l_match_scale_1.02: gain_db=34.2386 | conversion_gain met on the schematic: 34.2386 dB (at least 6) at slow l_match_scale=1.02<br>if_dc_level measured on the schematic: 500.453 mV (no limit) at slow l_match_scale=1.02 |
| conv.slow_lt_low | slow, LT -2% | slow_l_tank_scale_0.98: gain_db=34.9697 | conversion_gain met on the schematic: 34.9697 dB (at least 6) at slow l_tank_scale=0.98<br>if_dc_level measured on the schematic: 500.442 mV (no limit) at slow l_tank_scale=0.98 |
| conv.slow_lt_high | slow, LT +2% | slow_l_tank_scale_1.02: gain_db=31.3956 | conversion_gain met on the schematic: 31.3956 dB (at least 6) at slow l_tank_scale=1.02<br>if_dc_level measured on the schematic: 500.492 mV (no limit) at slow l_tank_scale=1.02 |
| nf.typical_crfin_low | typical, C on RFIN -50 fF | typical_c_rfin_extra_-5e-14: nf_db_short=17.07112414706303, nf_db_long=17.10291948171203 | noise_figure met on the schematic: 17.10292 dB (at most 22) at typical c_rfin_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 17.10292 dB (at most 16) at typical c_rfin_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 17.07112 dB (at most 21) at typical c_rfin_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 17.10292 dB (at most 21) at typical c_rfin_extra=-5e-14 |
| nf.typical_crfin_high | typical, C on RFIN +50 fF | typical_c_rfin_extra_5e-14: nf_db_short=17.21585634217066, nf_db_long=17.239799755141952 | noise_figure met on the schematic: 17.2398 dB (at most 22) at typical c_rfin_extra=5e-14<br>noise_figure_stretch missed on the schematic: 17.2398 dB (at most 16) at typical c_rfin_extra=5e-14<br>noise_figure_margin_short met on the schematic: 17.21586 dB (at most 21) at typical c_rfin_extra=5e-14<br>noise_figure_margin_long met on the schematic: 17.2398 dB (at most 21) at typical c_rfin_extra=5e-14 |
| nf.typical_ctank_low | typical, C on TANK -50 fF | typical_c_tank_extra_-5e-14: nf_db_short=18.913607909854758, nf_db_long=18.964732281250217 | noise_figure met on the schematic: 18.96473 dB (at most 22) at typical c_tank_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 18.96473 dB (at most 16) at typical c_tank_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 18.91361 dB (at most 21) at typical c_tank_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 18.96473 dB (at most 21) at typical c_tank_extra=-5e-14 |
| nf.typical_ctank_high | typical, C on TANK +50 fF | typical_c_tank_extra_5e-14: nf_db_short=19.22470008082176, nf_db_long=19.27636435829487 | noise_figure met on the schematic: 19.27636 dB (at most 22) at typical c_tank_extra=5e-14<br>noise_figure_stretch missed on the schematic: 19.27636 dB (at most 16) at typical c_tank_extra=5e-14<br>noise_figure_margin_short met on the schematic: 19.2247 dB (at most 21) at typical c_tank_extra=5e-14<br>noise_figure_margin_long met on the schematic: 19.27636 dB (at most 21) at typical c_tank_extra=5e-14 |
| nf.typical_lm_low | typical, LM -2% | typical_l_match_scale_0.98: nf_db_short=16.99836122724684, nf_db_long=17.027058213984176 | noise_figure met on the schematic: 17.02706 dB (at most 22) at typical l_match_scale=0.98<br>noise_figure_stretch missed on the schematic: 17.02706 dB (at most 16) at typical l_match_scale=0.98<br>noise_figure_margin_short met on the schematic: 16.99836 dB (at most 21) at typical l_match_scale=0.98<br>noise_figure_margin_long met on the schematic: 17.02706 dB (at most 21) at typical l_match_scale=0.98 |
| nf.typical_lm_high | typical, LM +2% | typical_l_match_scale_1.02: nf_db_short=17.07263057924606, nf_db_long=17.09584783158609 | noise_figure met on the schematic: 17.09585 dB (at most 22) at typical l_match_scale=1.02<br>noise_figure_stretch missed on the schematic: 17.09585 dB (at most 16) at typical l_match_scale=1.02<br>noise_figure_margin_short met on the schematic: 17.07263 dB (at most 21) at typical l_match_scale=1.02<br>noise_figure_margin_long met on the schematic: 17.09585 dB (at most 21) at typical l_match_scale=1.02 |
| nf.typical_lt_low | typical, LT -2% | typical_l_tank_scale_0.98: nf_db_short=17.768456155507003, nf_db_long=17.816559041619474 | noise_figure met on the schematic: 17.81656 dB (at most 22) at typical l_tank_scale=0.98<br>noise_figure_stretch missed on the schematic: 17.81656 dB (at most 16) at typical l_tank_scale=0.98<br>noise_figure_margin_short met on the schematic: 17.76846 dB (at most 21) at typical l_tank_scale=0.98<br>noise_figure_margin_long met on the schematic: 17.81656 dB (at most 21) at typical l_tank_scale=0.98 |
| nf.typical_lt_high | typical, LT +2% | typical_l_tank_scale_1.02: nf_db_short=17.964518771994875, nf_db_long=17.991700398617954 | noise_figure met on the schematic: 17.9917 dB (at most 22) at typical l_tank_scale=1.02<br>noise_figure_stretch missed on the schematic: 17.9917 dB (at most 16) at typical l_tank_scale=1.02<br>noise_figure_margin_short met on the schematic: 17.96452 dB (at most 21) at typical l_tank_scale=1.02<br>noise_figure_margin_long met on the schematic: 17.9917 dB (at most 21) at typical l_tank_scale=1.02 |
| nf.slow_crfin_low | slow, C on RFIN -50 fF | slow_c_rfin_extra_-5e-14: nf_db_short=15.95132804254526, nf_db_long=15.989779793863105 | noise_figure met on the schematic: 15.98978 dB (at most 22) at slow c_rfin_extra=-5e-14<br>noise_figure_stretch met on the schematic: 15.98978 dB (at most 16) at slow c_rfin_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 15.95133 dB (at most 21) at slow c_rfin_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 15.98978 dB (at most 21) at slow c_rfin_extra=-5e-14 |
| nf.slow_crfin_high | slow, C on RFIN +50 fF | slow_c_rfin_extra_5e-14: nf_db_short=16.131964540892287, nf_db_long=16.16145639230439 | noise_figure met on the schematic: 16.16146 dB (at most 22) at slow c_rfin_extra=5e-14<br>noise_figure_stretch missed on the schematic: 16.16146 dB (at most 16) at slow c_rfin_extra=5e-14<br>noise_figure_margin_short met on the schematic: 16.13196 dB (at most 21) at slow c_rfin_extra=5e-14<br>noise_figure_margin_long met on the schematic: 16.16146 dB (at most 21) at slow c_rfin_extra=5e-14 |
| nf.slow_ctank_low | slow, C on TANK -50 fF | slow_c_tank_extra_-5e-14: nf_db_short=17.715758160752117, nf_db_long=17.774786732365186 | noise_figure met on the schematic: 17.77479 dB (at most 22) at slow c_tank_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 17.77479 dB (at most 16) at slow c_tank_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 17.71576 dB (at most 21) at slow c_tank_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 17.77479 dB (at most 21) at slow c_tank_extra=-5e-14 |
| nf.slow_ctank_high | slow, C on TANK +50 fF | slow_c_tank_extra_5e-14: nf_db_short=18.352720744130863, nf_db_long=18.414900180749534 | noise_figure met on the schematic: 18.4149 dB (at most 22) at slow c_tank_extra=5e-14<br>noise_figure_stretch missed on the schematic: 18.4149 dB (at most 16) at slow c_tank_extra=5e-14<br>noise_figure_margin_short met on the schematic: 18.35272 dB (at most 21) at slow c_tank_extra=5e-14<br>noise_figure_margin_long met on the schematic: 18.4149 dB (at most 21) at slow c_tank_extra=5e-14 |
| nf.slow_lm_low | slow, LM -2% | slow_l_match_scale_0.98: nf_db_short=15.88853411392169, nf_db_long=15.922522572282908 | noise_figure met on the schematic: 15.92252 dB (at most 22) at slow l_match_scale=0.98<br>noise_figure_stretch met on the schematic: 15.92252 dB (at most 16) at slow l_match_scale=0.98<br>noise_figure_margin_short met on the schematic: 15.88853 dB (at most 21) at slow l_match_scale=0.98<br>noise_figure_margin_long met on the schematic: 15.92252 dB (at most 21) at slow l_match_scale=0.98 |
| nf.slow_lm_high | slow, LM +2% | slow_l_match_scale_1.02: nf_db_short=15.96360049520398, nf_db_long=15.991649405604974 | noise_figure met on the schematic: 15.99165 dB (at most 22) at slow l_match_scale=1.02<br>noise_figure_stretch met on the schematic: 15.99165 dB (at most 16) at slow l_match_scale=1.02<br>noise_figure_margin_short met on the schematic: 15.9636 dB (at most 21) at slow l_match_scale=1.02<br>noise_figure_margin_long met on the schematic: 15.99165 dB (at most 21) at slow l_match_scale=1.02 |
| nf.slow_lt_low | slow, LT -2% | slow_l_tank_scale_0.98: nf_db_short=16.557112755491758, nf_db_long=16.612711175080577 | noise_figure met on the schematic: 16.61271 dB (at most 22) at slow l_tank_scale=0.98<br>noise_figure_stretch missed on the schematic: 16.61271 dB (at most 16) at slow l_tank_scale=0.98<br>noise_figure_margin_short met on the schematic: 16.55711 dB (at most 21) at slow l_tank_scale=0.98<br>noise_figure_margin_long met on the schematic: 16.61271 dB (at most 21) at slow l_tank_scale=0.98 |
| nf.slow_lt_high | slow, LT +2% | slow_l_tank_scale_1.02: nf_db_short=17.02494503966903, nf_db_long=17.05687870256584 | noise_figure met on the schematic: 17.05688 dB (at most 22) at slow l_tank_scale=1.02<br>noise_figure_stretch missed on the schematic: 17.05688 dB (at most 16) at slow l_tank_scale=1.02<br>noise_figure_margin_short met on the schematic: 17.02495 dB (at most 21) at slow l_tank_scale=1.02<br>noise_figure_margin_long met on the schematic: 17.05688 dB (at most 21) at slow l_tank_scale=1.02 |
