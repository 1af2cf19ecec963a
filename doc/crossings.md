# Crossings and input range

Written by scripts/crossings.tcl from the runs of `make crossings` on 2026-12-27 at commit 228076e (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches. Passives against transistors use the corners of crossings/crossings.toml.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| s11.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: s11_max_db=-2.126723e+01, gain_tank_db=3.391014e+01 | s11 met on the schematic: -21.26723 dB (at most -7) at slow |
| s11.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: s11_max_db=-1.863419e+01, gain_tank_db=3.085240e+01 | s11 met on the schematic: -18.63419 dB (at most -7) at slow temp=85.0 |
| s11.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: s11_max_db=-1.692908e+01, gain_tank_db=3.123358e+01 | s11 met on the schematic: -16.92908 dB (at most -7) at fast vdd=1.08 vddd=1.08 |
| s11.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: s11_max_db=-1.810093e+01, gain_tank_db=3.474076e+01 | s11 met on the schematic: -18.10093 dB (at most -7) at ss_bcs |
| s11.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: s11_max_db=-2.549020e+01, gain_tank_db=3.265470e+01 | s11 met on the schematic: -25.4902 dB (at most -7) at ff_wcs |
| stability.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ringdown_db=-20.9362 | lna_stability met on the schematic: -20.9362 dB (at most -20) at slow |
| stability.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ringdown_db=-22.5803 | lna_stability met on the schematic: -22.5803 dB (at most -20) at slow temp=85.0 |
| stability.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ringdown_db=-26.8394 | lna_stability met on the schematic: -26.8394 dB (at most -20) at fast vdd=1.08 vddd=1.08 |
| stability.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ringdown_db=-27.2029 | lna_stability met on the schematic: -27.2029 dB (at most -20) at ss_bcs |
| stability.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ringdown_db=-23.0923 | lna_stability met on the schematic: -23.0923 dB (at most -20) at ff_wcs |
| startup.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: t_start_us=0.409665, ratio_min=0.931234, ratio_max=0.935223<br>slow_temp_85: t_start_us=0.558003, ratio_min=0.933265, ratio_max=0.936119<br>slow_vdd_1.08: t_start_us=0.409665, ratio_min=0.931234, ratio_max=0.935223 | bias_startup met on the schematic: 0.409665 us (at most 10) at slow<br>bias_outputs_low met on the schematic: 0.931234 (at least 0.8) at slow<br>bias_outputs_high met on the schematic: 0.935223 (at most 1.2) at slow<br>bias_outputs_fast_low met on the schematic: 0.931234 (at least 0.9) at slow<br>bias_outputs_fast_high met on the schematic: 0.935223 (at most 1.1) at slow<br>bias_outputs_slow_hot_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85<br>bias_outputs_slow_hot_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85<br>bias_outputs_fast_low_supply_low met on the schematic: 0.931234 (at least 0.8) at slow vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.935223 (at most 1.2) at slow vdd=1.08 |
| startup.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: t_start_us=0.558003, ratio_min=0.933265, ratio_max=0.936119<br>slow_temp_85.0_vdd_1.08: t_start_us=0.558003, ratio_min=0.933265, ratio_max=0.936119 | bias_startup met on the schematic: 0.558003 us (at most 10) at slow temp=85.0<br>bias_outputs_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85.0<br>bias_outputs_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0<br>bias_outputs_fast_low met on the schematic: 0.933265 (at least 0.9) at slow temp=85.0<br>bias_outputs_fast_high met on the schematic: 0.936119 (at most 1.1) at slow temp=85.0<br>bias_outputs_slow_hot_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85.0<br>bias_outputs_slow_hot_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0<br>bias_outputs_fast_low_supply_low met on the schematic: 0.933265 (at least 0.8) at slow temp=85.0 vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.936119 (at most 1.2) at slow temp=85.0 vdd=1.08 |
| startup.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_temp_85_vdd_1.08: t_start_us=0.454811, ratio_min=1.00125, ratio_max=1.00305<br>fast_vdd_1.08: t_start_us=0.454811, ratio_min=1.00125, ratio_max=1.00305 | bias_startup met on the schematic: 0.454811 us (at most 10) at fast vdd=1.08<br>bias_outputs_low met on the schematic: 1.00125 (at least 0.8) at fast vdd=1.08<br>bias_outputs_high met on the schematic: 1.00305 (at most 1.2) at fast vdd=1.08<br>bias_outputs_fast_low met on the schematic: 1.00125 (at least 0.9) at fast vdd=1.08<br>bias_outputs_fast_high met on the schematic: 1.00305 (at most 1.1) at fast vdd=1.08<br>bias_outputs_slow_hot_low met on the schematic: 1.00125 (at least 0.8) at fast temp=85 vdd=1.08<br>bias_outputs_slow_hot_high met on the schematic: 1.00305 (at most 1.2) at fast temp=85 vdd=1.08<br>bias_outputs_fast_low_supply_low met on the schematic: 1.00125 (at least 0.8) at fast vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 1.00305 (at most 1.2) at fast vdd=1.08 |
| startup.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: t_start_us=0.389368, ratio_min=1.15912, ratio_max=1.1664<br>ss_bcs_temp_85: t_start_us=0.536311, ratio_min=1.17483, ratio_max=1.18142<br>ss_bcs_vdd_1.08: t_start_us=0.389368, ratio_min=1.15912, ratio_max=1.1664 | bias_startup met on the schematic: 0.389368 us (at most 10) at ss_bcs<br>bias_outputs_low met on the schematic: 1.15912 (at least 0.8) at ss_bcs<br>bias_outputs_high met on the schematic: 1.1664 (at most 1.2) at ss_bcs<br>bias_outputs_fast_low met on the schematic: 1.15912 (at least 0.9) at ss_bcs<br>bias_outputs_fast_high missed on the schematic: 1.1664 (at most 1.1) at ss_bcs<br>bias_outputs_slow_hot_low met on the schematic: 1.17483 (at least 0.8) at ss_bcs temp=85<br>bias_outputs_slow_hot_high met on the schematic: 1.18142 (at most 1.2) at ss_bcs temp=85<br>bias_outputs_fast_low_supply_low met on the schematic: 1.15912 (at least 0.8) at ss_bcs vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 1.1664 (at most 1.2) at ss_bcs vdd=1.08<br>exit: child process exited abnormally |
| startup.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: t_start_us=0.407045, ratio_min=0.815661, ratio_max=0.82262<br>ff_wcs_temp_85: t_start_us=0.407045, ratio_min=0.815661, ratio_max=0.82262<br>ff_wcs_vdd_1.08: t_start_us=99, ratio_min=0.787214, ratio_max=0.790222 | bias_startup met on the schematic: 0.407045 us (at most 10) at ff_wcs<br>bias_outputs_low met on the schematic: 0.815661 (at least 0.8) at ff_wcs<br>bias_outputs_high met on the schematic: 0.82262 (at most 1.2) at ff_wcs<br>bias_outputs_fast_low missed on the schematic: 0.815661 (at least 0.9) at ff_wcs<br>bias_outputs_fast_high met on the schematic: 0.82262 (at most 1.1) at ff_wcs<br>bias_outputs_slow_hot_low met on the schematic: 0.815661 (at least 0.8) at ff_wcs temp=85<br>bias_outputs_slow_hot_high met on the schematic: 0.82262 (at most 1.2) at ff_wcs temp=85<br>bias_outputs_fast_low_supply_low missed on the schematic: 0.787214 (at least 0.8) at ff_wcs vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.790222 (at most 1.2) at ff_wcs vdd=1.08<br>exit: child process exited abnormally |
| pd.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ipd_na=0.0888143 | powerdown_current met on the schematic: 0.0888143 nA (at most 300) at slow<br>powerdown_current_slow met on the schematic: 0.0888143 nA (at most 300) at slow<br>powerdown_current_typical met on the schematic: 0.0888143 nA (at most 300) at slow |
| pd.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ipd_na=1.33594 | powerdown_current met on the schematic: 1.33594 nA (at most 300) at slow temp=85.0<br>powerdown_current_slow met on the schematic: 1.33594 nA (at most 300) at slow temp=85.0<br>powerdown_current_typical met on the schematic: 1.33594 nA (at most 300) at slow temp=85.0 |
| pd.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ipd_na=57.3462 | powerdown_current met on the schematic: 57.3462 nA (at most 300) at fast vdd=1.08 vddd=1.08<br>powerdown_current_slow met on the schematic: 57.3462 nA (at most 300) at fast vdd=1.08 vddd=1.08<br>powerdown_current_typical met on the schematic: 57.3462 nA (at most 300) at fast vdd=1.08 vddd=1.08 |
| pd.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ipd_na=0.0885504 | powerdown_current met on the schematic: 0.0885504 nA (at most 300) at ss_bcs<br>powerdown_current_slow met on the schematic: 0.0885504 nA (at most 300) at ss_bcs<br>powerdown_current_typical met on the schematic: 0.0885504 nA (at most 300) at ss_bcs |
| pd.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ipd_na=68.9777 | powerdown_current met on the schematic: 68.9777 nA (at most 300) at ff_wcs<br>powerdown_current_slow met on the schematic: 68.9777 nA (at most 300) at ff_wcs<br>powerdown_current_typical met on the schematic: 68.9777 nA (at most 300) at ff_wcs |
| conv.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: gain_db=33.5095, if_dc_mv=500.376, lna_ua=49.4395 | conversion_gain met on the schematic: 33.5095 dB (at least 6) at slow<br>if_dc_level measured on the schematic: 500.376 mV (no limit) at slow |
| conv.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: gain_db=30.4837, if_dc_mv=448.002, lna_ua=51.6164 | conversion_gain met on the schematic: 30.4837 dB (at least 6) at slow temp=85.0<br>if_dc_level measured on the schematic: 448.002 mV (no limit) at slow temp=85.0 |
| conv.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: gain_db=30.8827, if_dc_mv=356.974, lna_ua=60.3155 | conversion_gain met on the schematic: 30.8827 dB (at least 6) at fast vdd=1.08 vddd=1.08<br>if_dc_level measured on the schematic: 356.974 mV (no limit) at fast vdd=1.08 vddd=1.08 |
| conv.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: gain_db=34.5572, if_dc_mv=512.401, lna_ua=60.3548 | conversion_gain met on the schematic: 34.5572 dB (at least 6) at ss_bcs<br>if_dc_level measured on the schematic: 512.401 mV (no limit) at ss_bcs |
| conv.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: gain_db=31.9749, if_dc_mv=344.124, lna_ua=55.7074 | conversion_gain met on the schematic: 31.9749 dB (at least 6) at ff_wcs<br>if_dc_level measured on the schematic: 344.124 mV (no limit) at ff_wcs |
| hdp.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow_apsel_0.0: error_pct=12.523, aperture_ns=0.5069<br>slow_apsel_1.0: error_pct=3.121, aperture_ns=2.7511 | hold_drive_power met on the schematic: 12.523 % (at least -20, at most 20) at slow apsel=0.0; 2 values from 3.121 to 12.523<br>hold_drive_power_corners met on the schematic: 12.523 % (at least -20, at most 20) at slow apsel=0.0; 2 values from 3.121 to 12.523 |
| hdp.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_apsel_0.0_temp_85.0: error_pct=10.069, aperture_ns=0.4407<br>slow_apsel_1.0_temp_85.0: error_pct=-1.257, aperture_ns=2.9513 | hold_drive_power met on the schematic: 10.069 % (at least -20, at most 20) at slow apsel=0.0 temp=85.0; 2 values from -1.257 to 10.069<br>hold_drive_power_corners met on the schematic: 10.069 % (at least -20, at most 20) at slow apsel=0.0 temp=85.0; 2 values from -1.257 to 10.069 |
| hdp.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_apsel_0.0_vdd_1.08_vddd_1.08: error_pct=1.577, aperture_ns=0.3498<br>fast_apsel_1.0_vdd_1.08_vddd_1.08: error_pct=-6.650, aperture_ns=2.2211 | hold_drive_power met on the schematic: -6.65 % (at least -20, at most 20) at fast apsel=1.0 vdd=1.08 vddd=1.08; 2 values from -6.65 to 1.577<br>hold_drive_power_corners met on the schematic: -6.65 % (at least -20, at most 20) at fast apsel=1.0 vdd=1.08 vddd=1.08; 2 values from -6.65 to 1.577 |
| hdp.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs_apsel_0.0: error_pct=8.039, aperture_ns=0.2937<br>ss_bcs_apsel_1.0: error_pct=-9.258, aperture_ns=1.8959 | hold_drive_power met on the schematic: -9.258 % (at least -20, at most 20) at ss_bcs apsel=1.0; 2 values from -9.258 to 8.039<br>hold_drive_power_corners met on the schematic: -9.258 % (at least -20, at most 20) at ss_bcs apsel=1.0; 2 values from -9.258 to 8.039 |
| hdp.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs_apsel_0.0: error_pct=12.256, aperture_ns=0.5470<br>ff_wcs_apsel_1.0: error_pct=-5.704, aperture_ns=3.2000 | hold_drive_power met on the schematic: 12.256 % (at least -20, at most 20) at ff_wcs apsel=0.0; 2 values from -5.704 to 12.256<br>hold_drive_power_corners met on the schematic: 12.256 % (at least -20, at most 20) at ff_wcs apsel=0.0; 2 values from -5.704 to 12.256 |
| aperture.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: aperture_short_ns=0.507375, aperture_long_ns=2.7419, aperture_ratio=5.40409, apb_lead_min_ps=46, apb_lag_min_ps=110.9 | aperture_short met on the schematic: 0.507375 ns (at least 0.324, at most 0.54) at slow<br>aperture_long met on the schematic: 2.7419 ns (at least 1.944, at most 3.24) at slow<br>aperture_ratio met on the schematic: 5.40409 (at least 1.6) at slow |
| aperture.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: aperture_short_ns=0.441075, aperture_long_ns=2.94045, aperture_ratio=6.66655, apb_lead_min_ps=46.7, apb_lag_min_ps=113.6 | aperture_short met on the schematic: 0.441075 ns (at least 0.324, at most 0.54) at slow temp=85.0<br>aperture_long met on the schematic: 2.94045 ns (at least 1.944, at most 3.24) at slow temp=85.0<br>aperture_ratio met on the schematic: 6.66655 (at least 1.6) at slow temp=85.0 |
| aperture.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: aperture_short_ns=0.349775, aperture_long_ns=2.21155, aperture_ratio=6.32278, apb_lead_min_ps=31, apb_lag_min_ps=66 | aperture_short met on the schematic: 0.349775 ns (at least 0.324, at most 0.54) at fast vdd=1.08 vddd=1.08<br>aperture_long met on the schematic: 2.21155 ns (at least 1.944, at most 3.24) at fast vdd=1.08 vddd=1.08<br>aperture_ratio met on the schematic: 6.32278 (at least 1.6) at fast vdd=1.08 vddd=1.08 |
| aperture.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: aperture_short_ns=0.294, aperture_long_ns=1.89407, aperture_ratio=6.44243, apb_lead_min_ps=45, apb_lag_min_ps=111.2 | aperture_short missed on the schematic: 0.294 ns (at least 0.324, at most 0.54) at ss_bcs<br>aperture_long missed on the schematic: 1.89407 ns (at least 1.944, at most 3.24) at ss_bcs<br>aperture_ratio met on the schematic: 6.44243 (at least 1.6) at ss_bcs<br>exit: child process exited abnormally |
| aperture.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: aperture_short_ns=0.549625, aperture_long_ns=3.19763, aperture_ratio=5.81783, apb_lead_min_ps=20, apb_lag_min_ps=47 | aperture_short missed on the schematic: 0.549625 ns (at least 0.324, at most 0.54) at ff_wcs<br>aperture_long met on the schematic: 3.19763 ns (at least 1.944, at most 3.24) at ff_wcs<br>aperture_ratio met on the schematic: 5.81783 (at least 1.6) at ff_wcs<br>exit: child process exited abnormally |
| idd.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: idd_ua=67.2312 | supply_current met on the schematic: 67.2312 uA (at most 100) at slow |
| idd.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: idd_ua=69.3569 | supply_current met on the schematic: 69.3569 uA (at most 100) at slow temp=85.0 |
| idd.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: idd_ua=79.9616 | supply_current met on the schematic: 79.9616 uA (at most 100) at fast vdd=1.08 vddd=1.08 |
| idd.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: idd_ua=81.7959 | supply_current met on the schematic: 81.7959 uA (at most 100) at ss_bcs |
| idd.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: idd_ua=73.5943 | supply_current met on the schematic: 73.5943 uA (at most 100) at ff_wcs |
| lna_loop.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: phase_margin_deg=70.5251 | lna_loop_phase_margin met on the schematic: 70.5251 deg (at least 60) at slow |
| lna_loop.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: phase_margin_deg=67.009 | lna_loop_phase_margin met on the schematic: 67.009 deg (at least 60) at slow temp=85.0 |
| lna_loop.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: phase_margin_deg=67.6468 | lna_loop_phase_margin met on the schematic: 67.6468 deg (at least 60) at fast vdd=1.08 vddd=1.08 |
| lna_loop.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: phase_margin_deg=71.4684 | lna_loop_phase_margin met on the schematic: 71.4684 deg (at least 60) at ss_bcs |
| lna_loop.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: phase_margin_deg=62.8301 | lna_loop_phase_margin met on the schematic: 62.8301 deg (at least 60) at ff_wcs |
| bias_loop.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ctat_phase_margin_deg=67.3449, core_loop_peak_db=-6.66514 | bias_ctat_loop_phase_margin met on the schematic: 67.3449 deg (at least 60) at slow<br>bias_core_loop_peak met on the schematic: -6.66514 dB (at most -3) at slow |
| bias_loop.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ctat_phase_margin_deg=73.0662, core_loop_peak_db=-6.46664 | bias_ctat_loop_phase_margin met on the schematic: 73.0662 deg (at least 60) at slow temp=85.0<br>bias_core_loop_peak met on the schematic: -6.46664 dB (at most -3) at slow temp=85.0 |
| bias_loop.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ctat_phase_margin_deg=75.4662, core_loop_peak_db=-6.39903 | bias_ctat_loop_phase_margin met on the schematic: 75.4662 deg (at least 60) at fast vdd=1.08 vddd=1.08<br>bias_core_loop_peak met on the schematic: -6.39903 dB (at most -3) at fast vdd=1.08 vddd=1.08 |
| bias_loop.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ctat_phase_margin_deg=63.9365, core_loop_peak_db=-6.51258 | bias_ctat_loop_phase_margin met on the schematic: 63.9365 deg (at least 60) at ss_bcs<br>bias_core_loop_peak met on the schematic: -6.51258 dB (at most -3) at ss_bcs |
| bias_loop.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ctat_phase_margin_deg=78.3974, core_loop_peak_db=-6.62912 | bias_ctat_loop_phase_margin met on the schematic: 78.3974 deg (at least 60) at ff_wcs<br>bias_core_loop_peak met on the schematic: -6.62912 dB (at most -3) at ff_wcs |
| conv.range_typical | typical, -60 to -30 dBm | typical_pin_dbm_-30.0: gain_db=8.18995, if_dc_mv=145.941, lna_ua=63.2357<br>typical_pin_dbm_-40.0: gain_db=33.9395, if_dc_mv=431.117, lna_ua=59.9239<br>typical_pin_dbm_-50.0: gain_db=34.3019, if_dc_mv=438.036, lna_ua=59.5595<br>typical_pin_dbm_-60.0: gain_db=34.3232, if_dc_mv=438.736, lna_ua=59.5235 | conversion_gain met on the schematic: 8.18995 dB (at least 6) at typical pin_dbm=-30.0; 4 values from 8.1899 to 34.323<br>if_dc_level measured on the schematic: 438.736 mV (no limit) at typical pin_dbm=-60.0; 4 values from 145.94 to 438.74 |
| conv.range_fast | fast, -60 to -30 dBm | fast_pin_dbm_-30.0: gain_db=-0.479855, if_dc_mv=127.894, lna_ua=71.2471<br>fast_pin_dbm_-40.0: gain_db=31.2837, if_dc_mv=353.232, lna_ua=68.319<br>fast_pin_dbm_-50.0: gain_db=32.3769, if_dc_mv=360.132, lna_ua=67.9777<br>fast_pin_dbm_-60.0: gain_db=32.4558, if_dc_mv=360.562, lna_ua=67.9445 | conversion_gain missed on the schematic: -0.479855 dB (at least 6) at fast pin_dbm=-30.0; 4 values from -0.47985 to 32.456, 1 outside<br>if_dc_level measured on the schematic: 360.562 mV (no limit) at fast pin_dbm=-60.0; 4 values from 127.89 to 360.56<br>exit: child process exited abnormally |
| startup.mismatch | typical, 10 samples | typical: t_start_us=0.372062, ratio_min=0.998366, ratio_max=1.00077<br>typical_sample_1: t_start_us=0.361761, ratio_min=0.936451, ratio_max=1.06397<br>typical_sample_10: t_start_us=0.372556, ratio_min=0.986288, ratio_max=1.01649<br>typical_sample_2: t_start_us=0.365025, ratio_min=0.974164, ratio_max=1.03814<br>typical_sample_3: t_start_us=0.375466, ratio_min=0.986683, ratio_max=1.04696<br>typical_sample_4: t_start_us=0.361393, ratio_min=0.937404, ratio_max=1.03944<br>typical_sample_5: t_start_us=0.373985, ratio_min=0.950905, ratio_max=1.02925<br>typical_sample_6: t_start_us=0.358498, ratio_min=0.98577, ratio_max=1.03024<br>typical_sample_7: t_start_us=0.355373, ratio_min=0.958389, ratio_max=0.985085<br>typical_sample_8: t_start_us=0.370643, ratio_min=0.957331, ratio_max=1.01769<br>typical_sample_9: t_start_us=0.356835, ratio_min=1.00851, ratio_max=1.04345<br>typical_temp_85: t_start_us=0.446321, ratio_min=0.986174, ratio_max=0.988766<br>typical_vdd_1.08: t_start_us=0.411697, ratio_min=0.976449, ratio_max=0.977375 | bias_startup met on the schematic: 0.372062 us (at most 10) at typical<br>bias_outputs_low met on the schematic: 0.998366 (at least 0.8) at typical<br>bias_outputs_high met on the schematic: 1.00077 (at most 1.2) at typical<br>bias_outputs_fast_low met on the schematic: 0.998366 (at least 0.9) at typical<br>bias_outputs_fast_high met on the schematic: 1.00077 (at most 1.1) at typical<br>bias_outputs_mismatch_low met on the schematic: 0.936451 (at least 0.8) at typical sample 1; 10 values from 0.93645 to 1.0085<br>bias_outputs_mismatch_high met on the schematic: 1.06397 (at most 1.2) at typical sample 1; 10 values from 0.98508 to 1.064<br>bias_outputs_slow_hot_low met on the schematic: 0.986174 (at least 0.8) at typical temp=85<br>bias_outputs_slow_hot_high met on the schematic: 0.988766 (at most 1.2) at typical temp=85<br>bias_outputs_fast_low_supply_low met on the schematic: 0.976449 (at least 0.8) at typical vdd=1.08<br>bias_outputs_fast_low_supply_high met on the schematic: 0.977375 (at most 1.2) at typical vdd=1.08<br>bias_startup_mismatch met on the schematic: 0.375466 us (at most 10) at typical sample 3; 10 values from 0.35537 to 0.37547 |
| hdp.mismatch_0 | typical, APSEL = 0, 10 samples | typical_apsel_0.0: error_pct=8.214, aperture_ns=0.4312<br>typical_apsel_0.0_sample_1: error_pct=7.280, aperture_ns=0.4175<br>typical_apsel_0.0_sample_10: error_pct=7.858, aperture_ns=0.4054<br>typical_apsel_0.0_sample_2: error_pct=7.880, aperture_ns=0.4108<br>typical_apsel_0.0_sample_3: error_pct=8.912, aperture_ns=0.4640<br>typical_apsel_0.0_sample_4: error_pct=8.898, aperture_ns=0.4462<br>typical_apsel_0.0_sample_5: error_pct=7.397, aperture_ns=0.4009<br>typical_apsel_0.0_sample_6: error_pct=8.232, aperture_ns=0.4160<br>typical_apsel_0.0_sample_7: error_pct=7.053, aperture_ns=0.4064<br>typical_apsel_0.0_sample_8: error_pct=7.733, aperture_ns=0.4155<br>typical_apsel_0.0_sample_9: error_pct=7.265, aperture_ns=0.4113 | hold_drive_power met on the schematic: 8.214 % (at least -20, at most 20) at typical apsel=0.0<br>hold_drive_power_corners met on the schematic: 8.214 % (at least -20, at most 20) at typical apsel=0.0<br>hdp_mismatch measured on the schematic: 7.28 % (no limit) at typical apsel=0.0 sample 1; 10 values from 7.053 to 8.912<br>aperture_mismatch measured on the schematic: 0.4175 ns (no limit) at typical apsel=0.0 sample 1; 10 values from 0.4009 to 0.464 |
| hdp.mismatch_1 | typical, APSEL = 1, 10 samples | typical_apsel_1.0: error_pct=1.107, aperture_ns=2.6036<br>typical_apsel_1.0_sample_1: error_pct=-0.188, aperture_ns=2.5339<br>typical_apsel_1.0_sample_10: error_pct=0.316, aperture_ns=2.5477<br>typical_apsel_1.0_sample_2: error_pct=0.510, aperture_ns=2.5577<br>typical_apsel_1.0_sample_3: error_pct=2.505, aperture_ns=2.7143<br>typical_apsel_1.0_sample_4: error_pct=1.624, aperture_ns=2.6434<br>typical_apsel_1.0_sample_5: error_pct=-0.384, aperture_ns=2.5128<br>typical_apsel_1.0_sample_6: error_pct=-0.006, aperture_ns=2.5296<br>typical_apsel_1.0_sample_7: error_pct=-0.320, aperture_ns=2.5238<br>typical_apsel_1.0_sample_8: error_pct=0.856, aperture_ns=2.5921<br>typical_apsel_1.0_sample_9: error_pct=0.328, aperture_ns=2.5584 | hold_drive_power met on the schematic: 1.107 % (at least -20, at most 20) at typical apsel=1.0<br>hold_drive_power_corners met on the schematic: 1.107 % (at least -20, at most 20) at typical apsel=1.0<br>hdp_mismatch measured on the schematic: -0.188 % (no limit) at typical apsel=1.0 sample 1; 10 values from -0.384 to 2.505<br>aperture_mismatch measured on the schematic: 2.5339 ns (no limit) at typical apsel=1.0 sample 1; 10 values from 2.5128 to 2.7143 |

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

Written by scripts/crossings.tcl from the runs of `make board` on 2026-12-27 at commit 228076e (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). S11, the conversion gain and the noise figure at the three corners, with one board part of benches/board.spice at a time at either end of its tolerance: the capacitance on RFIN and on TANK by 50 fF, the inductors LM and LT by 2%, each with its Q-setting resistance. The figures are recorded, and nothing is tuned to them. Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches.

| Case | Corner and part | Figures | Rows |
| --- | --- | --- | --- |
| s11.typical_crfin_low | typical, C on RFIN -50 fF | typical_c_rfin_extra_-5e-14: s11_max_db=-1.243038e+01, gain_tank_db=3.376869e+01 | s11 met on the schematic: -12.43038 dB (at most -7) at typical c_rfin_extra=-5e-14 |
| s11.typical_crfin_high | typical, C on RFIN +50 fF | typical_c_rfin_extra_5e-14: s11_max_db=-1.220347e+01, gain_tank_db=3.396233e+01 | s11 met on the schematic: -12.20347 dB (at most -7) at typical c_rfin_extra=5e-14 |
| s11.typical_ctank_low | typical, C on TANK -50 fF | typical_c_tank_extra_-5e-14: s11_max_db=-9.215492e+00, gain_tank_db=3.208533e+01 | s11 met on the schematic: -9.215492 dB (at most -7) at typical c_tank_extra=-5e-14 |
| s11.typical_ctank_high | typical, C on TANK +50 fF | typical_c_tank_extra_5e-14: s11_max_db=-1.149560e+01, gain_tank_db=2.978415e+01 | s11 met on the schematic: -11.4956 dB (at most -7) at typical c_tank_extra=5e-14 |
| s11.typical_lm_low | typical, LM -2% | typical_l_match_scale_0.98: s11_max_db=-1.652950e+01, gain_tank_db=3.452440e+01 | s11 met on the schematic: -16.5295 dB (at most -7) at typical l_match_scale=0.98 |
| s11.typical_lm_high | typical, LM +2% | typical_l_match_scale_1.02: s11_max_db=-1.723944e+01, gain_tank_db=3.436996e+01 | s11 met on the schematic: -17.23944 dB (at most -7) at typical l_match_scale=1.02 |
| s11.typical_lt_low | typical, LT -2% | typical_l_tank_scale_0.98: s11_max_db=-1.202441e+01, gain_tank_db=3.416924e+01 | s11 met on the schematic: -12.02441 dB (at most -7) at typical l_tank_scale=0.98 |
| s11.typical_lt_high | typical, LT +2% | typical_l_tank_scale_1.02: s11_max_db=-1.502953e+01, gain_tank_db=3.246461e+01 | s11 met on the schematic: -15.02953 dB (at most -7) at typical l_tank_scale=1.02 |
| s11.slow_crfin_low | slow, C on RFIN -50 fF | slow_c_rfin_extra_-5e-14: s11_max_db=-1.516117e+01, gain_tank_db=3.346062e+01 | s11 met on the schematic: -15.16117 dB (at most -7) at slow c_rfin_extra=-5e-14 |
| s11.slow_crfin_high | slow, C on RFIN +50 fF | slow_c_rfin_extra_5e-14: s11_max_db=-1.196133e+01, gain_tank_db=3.321192e+01 | s11 met on the schematic: -11.96133 dB (at most -7) at slow c_rfin_extra=5e-14 |
| s11.slow_ctank_low | slow, C on TANK -50 fF | slow_c_tank_extra_-5e-14: s11_max_db=-9.008596e+00, gain_tank_db=3.400983e+01 | s11 met on the schematic: -9.008596 dB (at most -7) at slow c_tank_extra=-5e-14 |
| s11.slow_ctank_high | slow, C on TANK +50 fF | slow_c_tank_extra_5e-14: s11_max_db=-1.125054e+01, gain_tank_db=2.878595e+01 | s11 met on the schematic: -11.25054 dB (at most -7) at slow c_tank_extra=5e-14 |
| s11.slow_lm_low | slow, LM -2% | slow_l_match_scale_0.98: s11_max_db=-2.147243e+01, gain_tank_db=3.399681e+01 | s11 met on the schematic: -21.47243 dB (at most -7) at slow l_match_scale=0.98 |
| s11.slow_lm_high | slow, LM +2% | slow_l_match_scale_1.02: s11_max_db=-1.607480e+01, gain_tank_db=3.363116e+01 | s11 met on the schematic: -16.0748 dB (at most -7) at slow l_match_scale=1.02 |
| s11.slow_lt_low | slow, LT -2% | slow_l_tank_scale_0.98: s11_max_db=-1.296246e+01, gain_tank_db=3.521128e+01 | s11 met on the schematic: -12.96246 dB (at most -7) at slow l_tank_scale=0.98 |
| s11.slow_lt_high | slow, LT +2% | slow_l_tank_scale_1.02: s11_max_db=-1.408594e+01, gain_tank_db=3.130252e+01 | s11 met on the schematic: -14.08594 dB (at most -7) at slow l_tank_scale=1.02 |
| s11.fast_crfin_low | fast, C on RFIN -50 fF | fast_c_rfin_extra_-5e-14: s11_max_db=-1.047908e+01, gain_tank_db=3.153346e+01 | s11 met on the schematic: -10.47908 dB (at most -7) at fast c_rfin_extra=-5e-14 |
| s11.fast_crfin_high | fast, C on RFIN +50 fF | fast_c_rfin_extra_5e-14: s11_max_db=-1.592038e+01, gain_tank_db=3.277847e+01 | s11 met on the schematic: -15.92038 dB (at most -7) at fast c_rfin_extra=5e-14 |
| s11.fast_ctank_low | fast, C on TANK -50 fF | fast_c_tank_extra_-5e-14: s11_max_db=-1.004400e+01, gain_tank_db=2.890884e+01 | s11 met on the schematic: -10.044 dB (at most -7) at fast c_tank_extra=-5e-14 |
| s11.fast_ctank_high | fast, C on TANK +50 fF | fast_c_tank_extra_5e-14: s11_max_db=-1.216573e+01, gain_tank_db=3.006815e+01 | s11 met on the schematic: -12.16573 dB (at most -7) at fast c_tank_extra=5e-14 |
| s11.fast_lm_low | fast, LM -2% | fast_l_match_scale_0.98: s11_max_db=-1.426576e+01, gain_tank_db=3.246738e+01 | s11 met on the schematic: -14.26576 dB (at most -7) at fast l_match_scale=0.98 |
| s11.fast_lm_high | fast, LM +2% | fast_l_match_scale_1.02: s11_max_db=-2.585450e+01, gain_tank_db=3.277068e+01 | s11 met on the schematic: -25.8545 dB (at most -7) at fast l_match_scale=1.02 |
| s11.fast_lt_low | fast, LT -2% | fast_l_tank_scale_0.98: s11_max_db=-1.221716e+01, gain_tank_db=3.098376e+01 | s11 met on the schematic: -12.21716 dB (at most -7) at fast l_tank_scale=0.98 |
| s11.fast_lt_high | fast, LT +2% | fast_l_tank_scale_1.02: s11_max_db=-1.792333e+01, gain_tank_db=3.227602e+01 | s11 met on the schematic: -17.92333 dB (at most -7) at fast l_tank_scale=1.02 |
| conv.typical_crfin_low | typical, C on RFIN -50 fF | typical_c_rfin_extra_-5e-14: gain_db=33.7909 | conversion_gain met on the schematic: 33.7909 dB (at least 6) at typical c_rfin_extra=-5e-14<br>if_dc_level measured on the schematic: 438.728 mV (no limit) at typical c_rfin_extra=-5e-14 |
| conv.typical_crfin_high | typical, C on RFIN +50 fF | typical_c_rfin_extra_5e-14: gain_db=33.5827 | conversion_gain met on the schematic: 33.5827 dB (at least 6) at typical c_rfin_extra=5e-14<br>if_dc_level measured on the schematic: 438.743 mV (no limit) at typical c_rfin_extra=5e-14 |
| conv.typical_ctank_low | typical, C on TANK -50 fF | typical_c_tank_extra_-5e-14: gain_db=32.6398 | conversion_gain met on the schematic: 32.6398 dB (at least 6) at typical c_tank_extra=-5e-14<br>if_dc_level measured on the schematic: 438.733 mV (no limit) at typical c_tank_extra=-5e-14 |
| conv.typical_ctank_high | typical, C on TANK +50 fF | typical_c_tank_extra_5e-14: gain_db=29.4135 | conversion_gain met on the schematic: 29.4135 dB (at least 6) at typical c_tank_extra=5e-14<br>if_dc_level measured on the schematic: 438.778 mV (no limit) at typical c_tank_extra=5e-14 |
| conv.typical_lm_low | typical, LM -2% | typical_l_match_scale_0.98: gain_db=34.3917 | conversion_gain met on the schematic: 34.3917 dB (at least 6) at typical l_match_scale=0.98<br>if_dc_level measured on the schematic: 438.729 mV (no limit) at typical l_match_scale=0.98 |
| conv.typical_lm_high | typical, LM +2% | typical_l_match_scale_1.02: gain_db=34.0464 | conversion_gain met on the schematic: 34.0464 dB (at least 6) at typical l_match_scale=1.02<br>if_dc_level measured on the schematic: 438.738 mV (no limit) at typical l_match_scale=1.02 |
| conv.typical_lt_low | typical, LT -2% | typical_l_tank_scale_0.98: gain_db=34.4938 | conversion_gain met on the schematic: 34.4938 dB (at least 6) at typical l_tank_scale=0.98<br>if_dc_level measured on the schematic: 438.751 mV (no limit) at typical l_tank_scale=0.98 |
| conv.typical_lt_high | typical, LT +2% | typical_l_tank_scale_1.02: gain_db=32.0386 | conversion_gain met on the schematic: 32.0386 dB (at least 6) at typical l_tank_scale=1.02<br>if_dc_level measured on the schematic: 438.735 mV (no limit) at typical l_tank_scale=1.02 |
| conv.slow_crfin_low | slow, C on RFIN -50 fF | slow_c_rfin_extra_-5e-14: gain_db=33.2162 | conversion_gain met on the schematic: 33.2162 dB (at least 6) at slow c_rfin_extra=-5e-14<br>if_dc_level measured on the schematic: 500.373 mV (no limit) at slow c_rfin_extra=-5e-14 |
| conv.slow_crfin_high | slow, C on RFIN +50 fF | slow_c_rfin_extra_5e-14: gain_db=32.7825 | conversion_gain met on the schematic: 32.7825 dB (at least 6) at slow c_rfin_extra=5e-14<br>if_dc_level measured on the schematic: 500.383 mV (no limit) at slow c_rfin_extra=5e-14 |
| conv.slow_ctank_low | slow, C on TANK -50 fF | slow_c_tank_extra_-5e-14: gain_db=34.5179 | conversion_gain met on the schematic: 34.5179 dB (at least 6) at slow c_tank_extra=-5e-14<br>if_dc_level measured on the schematic: 500.412 mV (no limit) at slow c_tank_extra=-5e-14 |
| conv.slow_ctank_high | slow, C on TANK +50 fF | slow_c_tank_extra_5e-14: gain_db=28.4644 | conversion_gain met on the schematic: 28.4644 dB (at least 6) at slow c_tank_extra=5e-14<br>if_dc_level measured on the schematic: 500.389 mV (no limit) at slow c_tank_extra=5e-14 |
| conv.slow_lm_low | slow, LM -2% | slow_l_match_scale_0.98: gain_db=33.651 | conversion_gain met on the schematic: 33.651 dB (at least 6) at slow l_match_scale=0.98<br>if_dc_level measured on the schematic: 500.374 mV (no limit) at slow l_match_scale=0.98 |
| conv.slow_lm_high | slow, LM +2% | slow_l_match_scale_1.02: gain_db=33.2004 | conversion_gain met on the schematic: 33.2004 dB (at least 6) at slow l_match_scale=1.02<br>if_dc_level measured on the schematic: 500.378 mV (no limit) at slow l_match_scale=1.02 |
| conv.slow_lt_low | slow, LT -2% | slow_l_tank_scale_0.98: gain_db=35.2207 | conversion_gain met on the schematic: 35.2207 dB (at least 6) at slow l_tank_scale=0.98<br>if_dc_level measured on the schematic: 500.387 mV (no limit) at slow l_tank_scale=0.98 |
| conv.slow_lt_high | slow, LT +2% | slow_l_tank_scale_1.02: gain_db=30.9038 | conversion_gain met on the schematic: 30.9038 dB (at least 6) at slow l_tank_scale=1.02<br>if_dc_level measured on the schematic: 500.38 mV (no limit) at slow l_tank_scale=1.02 |
| conv.fast_crfin_low | fast, C on RFIN -50 fF | fast_c_rfin_extra_-5e-14: gain_db=31.4704 | conversion_gain met on the schematic: 31.4704 dB (at least 6) at fast c_rfin_extra=-5e-14<br>if_dc_level measured on the schematic: 360.559 mV (no limit) at fast c_rfin_extra=-5e-14 |
| conv.fast_crfin_high | fast, C on RFIN +50 fF | fast_c_rfin_extra_5e-14: gain_db=32.303 | conversion_gain met on the schematic: 32.303 dB (at least 6) at fast c_rfin_extra=5e-14<br>if_dc_level measured on the schematic: 360.563 mV (no limit) at fast c_rfin_extra=5e-14 |
| conv.fast_ctank_low | fast, C on TANK -50 fF | fast_c_tank_extra_-5e-14: gain_db=29.0053 | conversion_gain met on the schematic: 29.0053 dB (at least 6) at fast c_tank_extra=-5e-14<br>if_dc_level measured on the schematic: 360.562 mV (no limit) at fast c_tank_extra=-5e-14 |
| conv.fast_ctank_high | fast, C on TANK +50 fF | fast_c_tank_extra_5e-14: gain_db=29.32 | conversion_gain met on the schematic: 29.32 dB (at least 6) at fast c_tank_extra=5e-14<br>if_dc_level measured on the schematic: 360.607 mV (no limit) at fast c_tank_extra=5e-14 |
| conv.fast_lm_low | fast, LM -2% | fast_l_match_scale_0.98: gain_db=32.2994 | conversion_gain met on the schematic: 32.2994 dB (at least 6) at fast l_match_scale=0.98<br>if_dc_level measured on the schematic: 360.563 mV (no limit) at fast l_match_scale=0.98 |
| conv.fast_lm_high | fast, LM +2% | fast_l_match_scale_1.02: gain_db=32.4188 | conversion_gain met on the schematic: 32.4188 dB (at least 6) at fast l_match_scale=1.02<br>if_dc_level measured on the schematic: 360.562 mV (no limit) at fast l_match_scale=1.02 |
| conv.fast_lt_low | fast, LT -2% | fast_l_tank_scale_0.98: gain_db=31.0436 | conversion_gain met on the schematic: 31.0436 dB (at least 6) at fast l_tank_scale=0.98<br>if_dc_level measured on the schematic: 360.591 mV (no limit) at fast l_tank_scale=0.98 |
| conv.fast_lt_high | fast, LT +2% | fast_l_tank_scale_1.02: gain_db=31.6238 | conversion_gain met on the schematic: 31.6238 dB (at least 6) at fast l_tank_scale=1.02<br>if_dc_level measured on the schematic: 360.544 mV (no limit) at fast l_tank_scale=1.02 |
| nf.typical_crfin_low | typical, C on RFIN -50 fF | typical_c_rfin_extra_-5e-14: nf_track_db=18.7178, nf_db_short=17.245520765280993, nf_db_long=17.322771815249226 | noise_figure met on the schematic: 18.7178 dB (at most 22) at typical c_rfin_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 18.7178 dB (at most 16) at typical c_rfin_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 17.24552 dB (at most 21) at typical c_rfin_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 17.32277 dB (at most 21) at typical c_rfin_extra=-5e-14 |
| nf.typical_crfin_high | typical, C on RFIN +50 fF | typical_c_rfin_extra_5e-14: nf_track_db=18.9276, nf_db_short=17.36921164120398, nf_db_long=17.4479247439271 | noise_figure met on the schematic: 18.9276 dB (at most 22) at typical c_rfin_extra=5e-14<br>noise_figure_stretch missed on the schematic: 18.9276 dB (at most 16) at typical c_rfin_extra=5e-14<br>noise_figure_margin_short met on the schematic: 17.36921 dB (at most 21) at typical c_rfin_extra=5e-14<br>noise_figure_margin_long met on the schematic: 17.44792 dB (at most 21) at typical c_rfin_extra=5e-14 |
| nf.typical_ctank_low | typical, C on TANK -50 fF | typical_c_tank_extra_-5e-14: nf_track_db=20.5971, nf_db_short=19.18319651684487, nf_db_long=19.24171200441004 | noise_figure met on the schematic: 20.5971 dB (at most 22) at typical c_tank_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 20.5971 dB (at most 16) at typical c_tank_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 19.1832 dB (at most 21) at typical c_tank_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 19.24171 dB (at most 21) at typical c_tank_extra=-5e-14 |
| nf.typical_ctank_high | typical, C on TANK +50 fF | typical_c_tank_extra_5e-14: nf_track_db=21.0475, nf_db_short=19.378283212221618, nf_db_long=19.465059307320736 | noise_figure met on the schematic: 21.0475 dB (at most 22) at typical c_tank_extra=5e-14<br>noise_figure_stretch missed on the schematic: 21.0475 dB (at most 16) at typical c_tank_extra=5e-14<br>noise_figure_margin_short met on the schematic: 19.37828 dB (at most 21) at typical c_tank_extra=5e-14<br>noise_figure_margin_long met on the schematic: 19.46506 dB (at most 21) at typical c_tank_extra=5e-14 |
| nf.typical_lm_low | typical, LM -2% | typical_l_match_scale_0.98: nf_track_db=18.6665, nf_db_short=17.163627503679034, nf_db_long=17.241148893163235 | noise_figure met on the schematic: 18.6665 dB (at most 22) at typical l_match_scale=0.98<br>noise_figure_stretch missed on the schematic: 18.6665 dB (at most 16) at typical l_match_scale=0.98<br>noise_figure_margin_short met on the schematic: 17.16363 dB (at most 21) at typical l_match_scale=0.98<br>noise_figure_margin_long met on the schematic: 17.24115 dB (at most 21) at typical l_match_scale=0.98 |
| nf.typical_lm_high | typical, LM +2% | typical_l_match_scale_1.02: nf_track_db=18.7465, nf_db_short=17.23325597838231, nf_db_long=17.310422792946355 | noise_figure met on the schematic: 18.7465 dB (at most 22) at typical l_match_scale=1.02<br>noise_figure_stretch missed on the schematic: 18.7465 dB (at most 16) at typical l_match_scale=1.02<br>noise_figure_margin_short met on the schematic: 17.23326 dB (at most 21) at typical l_match_scale=1.02<br>noise_figure_margin_long met on the schematic: 17.31042 dB (at most 21) at typical l_match_scale=1.02 |
| nf.typical_lt_low | typical, LT -2% | typical_l_tank_scale_0.98: nf_track_db=19.2407, nf_db_short=17.774612985102294, nf_db_long=17.843414802810745 | noise_figure met on the schematic: 19.2407 dB (at most 22) at typical l_tank_scale=0.98<br>noise_figure_stretch missed on the schematic: 19.2407 dB (at most 16) at typical l_tank_scale=0.98<br>noise_figure_margin_short met on the schematic: 17.77461 dB (at most 21) at typical l_tank_scale=0.98<br>noise_figure_margin_long met on the schematic: 17.84341 dB (at most 21) at typical l_tank_scale=0.98 |
| nf.typical_lt_high | typical, LT +2% | typical_l_tank_scale_1.02: nf_track_db=19.4719, nf_db_short=17.901476477486092, nf_db_long=17.98303524924645 | noise_figure met on the schematic: 19.4719 dB (at most 22) at typical l_tank_scale=1.02<br>noise_figure_stretch missed on the schematic: 19.4719 dB (at most 16) at typical l_tank_scale=1.02<br>noise_figure_margin_short met on the schematic: 17.90148 dB (at most 21) at typical l_tank_scale=1.02<br>noise_figure_margin_long met on the schematic: 17.98304 dB (at most 21) at typical l_tank_scale=1.02 |
| nf.slow_crfin_low | slow, C on RFIN -50 fF | slow_c_rfin_extra_-5e-14: nf_track_db=17.8987, nf_db_short=16.596894659484008, nf_db_long=16.613980138094377 | noise_figure met on the schematic: 17.8987 dB (at most 22) at slow c_rfin_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 17.8987 dB (at most 16) at slow c_rfin_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 16.59689 dB (at most 21) at slow c_rfin_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 16.61398 dB (at most 21) at slow c_rfin_extra=-5e-14 |
| nf.slow_crfin_high | slow, C on RFIN +50 fF | slow_c_rfin_extra_5e-14: nf_track_db=18.205, nf_db_short=16.85743198551423, nf_db_long=16.87435076575753 | noise_figure met on the schematic: 18.205 dB (at most 22) at slow c_rfin_extra=5e-14<br>noise_figure_stretch missed on the schematic: 18.205 dB (at most 16) at slow c_rfin_extra=5e-14<br>noise_figure_margin_short met on the schematic: 16.85743 dB (at most 21) at slow c_rfin_extra=5e-14<br>noise_figure_margin_long met on the schematic: 16.87435 dB (at most 21) at slow c_rfin_extra=5e-14 |
| nf.slow_ctank_low | slow, C on TANK -50 fF | slow_c_tank_extra_-5e-14: nf_track_db=18.8075, nf_db_short=17.289368462136608, nf_db_long=17.31260068844681 | noise_figure met on the schematic: 18.8075 dB (at most 22) at slow c_tank_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 18.8075 dB (at most 16) at slow c_tank_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 17.28937 dB (at most 21) at slow c_tank_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 17.3126 dB (at most 21) at slow c_tank_extra=-5e-14 |
| nf.slow_ctank_high | slow, C on TANK +50 fF | slow_c_tank_extra_5e-14: nf_track_db=20.7912, nf_db_short=19.42728844261216, nf_db_long=19.443359972154653 | noise_figure met on the schematic: 20.7912 dB (at most 22) at slow c_tank_extra=5e-14<br>noise_figure_stretch missed on the schematic: 20.7912 dB (at most 16) at slow c_tank_extra=5e-14<br>noise_figure_margin_short met on the schematic: 19.42729 dB (at most 21) at slow c_tank_extra=5e-14<br>noise_figure_margin_long met on the schematic: 19.44336 dB (at most 21) at slow c_tank_extra=5e-14 |
| nf.slow_lm_low | slow, LM -2% | slow_l_match_scale_0.98: nf_track_db=17.882, nf_db_short=16.564517181229427, nf_db_long=16.581968866454766 | noise_figure met on the schematic: 17.882 dB (at most 22) at slow l_match_scale=0.98<br>noise_figure_stretch missed on the schematic: 17.882 dB (at most 16) at slow l_match_scale=0.98<br>noise_figure_margin_short met on the schematic: 16.56452 dB (at most 21) at slow l_match_scale=0.98<br>noise_figure_margin_long met on the schematic: 16.58197 dB (at most 21) at slow l_match_scale=0.98 |
| nf.slow_lm_high | slow, LM +2% | slow_l_match_scale_1.02: nf_track_db=18.0155, nf_db_short=16.71206773292712, nf_db_long=16.73003632333491 | noise_figure met on the schematic: 18.0155 dB (at most 22) at slow l_match_scale=1.02<br>noise_figure_stretch missed on the schematic: 18.0155 dB (at most 16) at slow l_match_scale=1.02<br>noise_figure_margin_short met on the schematic: 16.71207 dB (at most 21) at slow l_match_scale=1.02<br>noise_figure_margin_long met on the schematic: 16.73004 dB (at most 21) at slow l_match_scale=1.02 |
| nf.slow_lt_low | slow, LT -2% | slow_l_tank_scale_0.98: nf_track_db=17.8361, nf_db_short=16.397854537817054, nf_db_long=16.418821408365204 | noise_figure met on the schematic: 17.8361 dB (at most 22) at slow l_tank_scale=0.98<br>noise_figure_stretch missed on the schematic: 17.8361 dB (at most 16) at slow l_tank_scale=0.98<br>noise_figure_margin_short met on the schematic: 16.39785 dB (at most 21) at slow l_tank_scale=0.98<br>noise_figure_margin_long met on the schematic: 16.41882 dB (at most 21) at slow l_tank_scale=0.98 |
| nf.slow_lt_high | slow, LT +2% | slow_l_tank_scale_1.02: nf_track_db=19.1458, nf_db_short=17.869700113229896, nf_db_long=17.883733544962382 | noise_figure met on the schematic: 19.1458 dB (at most 22) at slow l_tank_scale=1.02<br>noise_figure_stretch missed on the schematic: 19.1458 dB (at most 16) at slow l_tank_scale=1.02<br>noise_figure_margin_short met on the schematic: 17.8697 dB (at most 21) at slow l_tank_scale=1.02<br>noise_figure_margin_long met on the schematic: 17.88373 dB (at most 21) at slow l_tank_scale=1.02 |
| nf.fast_crfin_low | fast, C on RFIN -50 fF | fast_c_rfin_extra_-5e-14: nf_track_db=20.8581, nf_db_short=19.49479959495128, nf_db_long=19.65177988200783 | noise_figure met on the schematic: 20.8581 dB (at most 22) at fast c_rfin_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 20.8581 dB (at most 16) at fast c_rfin_extra=-5e-14<br>noise_figure_margin_short met on the schematic: 19.4948 dB (at most 21) at fast c_rfin_extra=-5e-14<br>noise_figure_margin_long met on the schematic: 19.65178 dB (at most 21) at fast c_rfin_extra=-5e-14 |
| nf.fast_crfin_high | fast, C on RFIN +50 fF | fast_c_rfin_extra_5e-14: nf_track_db=20.814, nf_db_short=19.30718210741507, nf_db_long=19.472342719615813 | noise_figure met on the schematic: 20.814 dB (at most 22) at fast c_rfin_extra=5e-14<br>noise_figure_stretch missed on the schematic: 20.814 dB (at most 16) at fast c_rfin_extra=5e-14<br>noise_figure_margin_short met on the schematic: 19.30718 dB (at most 21) at fast c_rfin_extra=5e-14<br>noise_figure_margin_long met on the schematic: 19.47234 dB (at most 21) at fast c_rfin_extra=5e-14 |
| nf.fast_ctank_low | fast, C on TANK -50 fF | fast_c_tank_extra_-5e-14: nf_track_db=23.3665, nf_db_short=22.15472189335726, nf_db_long=22.3236527255739 | noise_figure missed on the schematic: 23.3665 dB (at most 22) at fast c_tank_extra=-5e-14<br>noise_figure_stretch missed on the schematic: 23.3665 dB (at most 16) at fast c_tank_extra=-5e-14<br>noise_figure_margin_short missed on the schematic: 22.15472 dB (at most 21) at fast c_tank_extra=-5e-14<br>noise_figure_margin_long missed on the schematic: 22.32365 dB (at most 21) at fast c_tank_extra=-5e-14<br>exit: child process exited abnormally |
| nf.fast_ctank_high | fast, C on TANK +50 fF | fast_c_tank_extra_5e-14: nf_track_db=21.9447, nf_db_short=20.07746408445628, nf_db_long=20.21949391264846 | noise_figure met on the schematic: 21.9447 dB (at most 22) at fast c_tank_extra=5e-14<br>noise_figure_stretch missed on the schematic: 21.9447 dB (at most 16) at fast c_tank_extra=5e-14<br>noise_figure_margin_short met on the schematic: 20.07746 dB (at most 21) at fast c_tank_extra=5e-14<br>noise_figure_margin_long met on the schematic: 20.21949 dB (at most 21) at fast c_tank_extra=5e-14 |
| nf.fast_lm_low | fast, LM -2% | fast_l_match_scale_0.98: nf_track_db=20.7283, nf_db_short=19.31582452828276, nf_db_long=19.475691883049922 | noise_figure met on the schematic: 20.7283 dB (at most 22) at fast l_match_scale=0.98<br>noise_figure_stretch missed on the schematic: 20.7283 dB (at most 16) at fast l_match_scale=0.98<br>noise_figure_margin_short met on the schematic: 19.31582 dB (at most 21) at fast l_match_scale=0.98<br>noise_figure_margin_long met on the schematic: 19.47569 dB (at most 21) at fast l_match_scale=0.98 |
| nf.fast_lm_high | fast, LM +2% | fast_l_match_scale_1.02: nf_track_db=20.7101, nf_db_short=19.2574894369092, nf_db_long=19.41773092534984 | noise_figure met on the schematic: 20.7101 dB (at most 22) at fast l_match_scale=1.02<br>noise_figure_stretch missed on the schematic: 20.7101 dB (at most 16) at fast l_match_scale=1.02<br>noise_figure_margin_short met on the schematic: 19.25749 dB (at most 21) at fast l_match_scale=1.02<br>noise_figure_margin_long met on the schematic: 19.41773 dB (at most 21) at fast l_match_scale=1.02 |
| nf.fast_lt_low | fast, LT -2% | fast_l_tank_scale_0.98: nf_track_db=21.8475, nf_db_short=20.556899255377388, nf_db_long=20.719341775600526 | noise_figure met on the schematic: 21.8475 dB (at most 22) at fast l_tank_scale=0.98<br>noise_figure_stretch missed on the schematic: 21.8475 dB (at most 16) at fast l_tank_scale=0.98<br>noise_figure_margin_short met on the schematic: 20.5569 dB (at most 21) at fast l_tank_scale=0.98<br>noise_figure_margin_long met on the schematic: 20.71934 dB (at most 21) at fast l_tank_scale=0.98 |
| nf.fast_lt_high | fast, LT +2% | fast_l_tank_scale_1.02: nf_track_db=20.7422, nf_db_short=19.08113336296236, nf_db_long=19.233397825132613 | noise_figure met on the schematic: 20.7422 dB (at most 22) at fast l_tank_scale=1.02<br>noise_figure_stretch missed on the schematic: 20.7422 dB (at most 16) at fast l_tank_scale=1.02<br>noise_figure_margin_short met on the schematic: 19.08113 dB (at most 21) at fast l_tank_scale=1.02<br>noise_figure_margin_long met on the schematic: 19.2334 dB (at most 21) at fast l_tank_scale=1.02 |
