# Crossings and input range

Written by scripts/crossings.tcl from the runs of `make crossings` on 2026-12-25 (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches. Passives against transistors use the corners of crossings/crossings.toml.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| s11.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: s11_max_db=-1.555004e+01, gain_tank_db=3.101211e+01 | s11 met on the schematic: -15.55004 dB (at most -7) at slow |
| s11.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: s11_max_db=-1.933276e+01, gain_tank_db=3.234464e+01 | s11 met on the schematic: -19.33276 dB (at most -7) at slow temp=85.0 |
| s11.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: s11_max_db=-1.652675e+01, gain_tank_db=3.280986e+01 | s11 met on the schematic: -16.52675 dB (at most -7) at fast vdd=1.08 vddd=1.08 |
| s11.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: s11_max_db=-1.655482e+01, gain_tank_db=2.927010e+01 | s11 met on the schematic: -16.55482 dB (at most -7) at ss_bcs |
| s11.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: s11_max_db=-1.383322e+01, gain_tank_db=3.545016e+01 | s11 met on the schematic: -13.83322 dB (at most -7) at ff_wcs |
| stability.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ringdown_db=-23.8562 | lna_stability met on the schematic: -23.8562 dB (at most -20) at slow |
| stability.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ringdown_db=-25.0897 | lna_stability met on the schematic: -25.0897 dB (at most -20) at slow temp=85.0 |
| stability.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ringdown_db=-27.7822 | lna_stability met on the schematic: -27.7822 dB (at most -20) at fast vdd=1.08 vddd=1.08 |
| stability.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ringdown_db=-25.419 | lna_stability met on the schematic: -25.419 dB (at most -20) at ss_bcs |
| stability.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ringdown_db=-24.747 | lna_stability met on the schematic: -24.747 dB (at most -20) at ff_wcs |
| startup.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: t_start_us=0.375297 | bias_startup met on the schematic: 0.375297 us (at most 10) at slow |
| startup.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: t_start_us=0.439395 | bias_startup met on the schematic: 0.439395 us (at most 10) at slow temp=85.0 |
| startup.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08: t_start_us=0.292922 | bias_startup met on the schematic: 0.292922 us (at most 10) at fast vdd=1.08 |
| startup.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: t_start_us=0.337975 | bias_startup met on the schematic: 0.337975 us (at most 10) at ss_bcs |
| startup.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: t_start_us=0.5 | bias_startup met on the schematic: 0.5 us (at most 10) at ff_wcs |
| pd.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: ipd_na=0.0459675 | powerdown_current met on the schematic: 0.0459675 nA (at most 300) at slow<br>powerdown_current_slow met on the schematic: 0.0459675 nA (at most 300) at slow |
| pd.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: ipd_na=1.27627 | powerdown_current met on the schematic: 1.27627 nA (at most 300) at slow temp=85.0<br>powerdown_current_slow met on the schematic: 1.27627 nA (at most 300) at slow temp=85.0 |
| pd.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: ipd_na=41.8273 | powerdown_current met on the schematic: 41.8273 nA (at most 300) at fast vdd=1.08 vddd=1.08<br>powerdown_current_slow met on the schematic: 41.8273 nA (at most 300) at fast vdd=1.08 vddd=1.08 |
| pd.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: ipd_na=0.0458778 | powerdown_current met on the schematic: 0.0458778 nA (at most 300) at ss_bcs<br>powerdown_current_slow met on the schematic: 0.0458778 nA (at most 300) at ss_bcs |
| pd.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: ipd_na=48.4186 | powerdown_current met on the schematic: 48.4186 nA (at most 300) at ff_wcs<br>powerdown_current_slow met on the schematic: 48.4186 nA (at most 300) at ff_wcs |
| conv.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow: gain_db=30.089, if_dc_mv=466.426, lna_ua=36.1501 | conversion_gain met on the schematic: 30.089 dB (at least 6) at slow<br>if_dc_level measured on the schematic: 466.426 mV (no limit) at slow |
| conv.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: gain_db=31.5026, if_dc_mv=446.452, lna_ua=66.5157 | conversion_gain met on the schematic: 31.5026 dB (at least 6) at slow temp=85.0<br>if_dc_level measured on the schematic: 446.452 mV (no limit) at slow temp=85.0 |
| conv.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: gain_db=31.3473, if_dc_mv=380.841, lna_ua=96.7142 | conversion_gain met on the schematic: 31.3473 dB (at least 6) at fast vdd=1.08 vddd=1.08<br>if_dc_level measured on the schematic: 380.841 mV (no limit) at fast vdd=1.08 vddd=1.08 |
| conv.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: gain_db=28.6616, if_dc_mv=468.929, lna_ua=37.8146 | conversion_gain met on the schematic: 28.6616 dB (at least 6) at ss_bcs<br>if_dc_level measured on the schematic: 468.929 mV (no limit) at ss_bcs |
| conv.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: gain_db=33.2188, if_dc_mv=376.837, lna_ua=91.2888 | conversion_gain met on the schematic: 33.2188 dB (at least 6) at ff_wcs<br>if_dc_level measured on the schematic: 376.837 mV (no limit) at ff_wcs |
| hdp.slow | ss, 1.08 V, -20 C, wcs passives (slow corner) | slow_apsel_0.0: error_pct=-21.835, aperture_ns=1.1397<br>slow_apsel_1.0: error_pct=-11.171, aperture_ns=2.2173 | hold_drive_power missed on the schematic: -21.835 % (at least -20, at most 20) at slow apsel=0.0; 2 values from -21.835 to -11.171, 1 outside<br>exit: child process exited abnormally |
| hdp.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_apsel_0.0_temp_85.0: error_pct=-19.167, aperture_ns=0.6698<br>slow_apsel_1.0_temp_85.0: error_pct=-21.874, aperture_ns=1.3051 | hold_drive_power missed on the schematic: -21.874 % (at least -20, at most 20) at slow apsel=1.0 temp=85.0; 2 values from -21.874 to -19.167, 1 outside<br>exit: child process exited abnormally |
| hdp.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_apsel_0.0_vdd_1.08_vddd_1.08: error_pct=-3.163, aperture_ns=0.3849<br>fast_apsel_1.0_vdd_1.08_vddd_1.08: error_pct=-21.515, aperture_ns=0.8230 | hold_drive_power missed on the schematic: -21.515 % (at least -20, at most 20) at fast apsel=1.0 vdd=1.08 vddd=1.08; 2 values from -21.515 to -3.163, 1 outside<br>exit: child process exited abnormally |
| hdp.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs_apsel_0.0: error_pct=-18.105, aperture_ns=1.0934<br>ss_bcs_apsel_1.0: error_pct=-11.030, aperture_ns=2.0133 | hold_drive_power met on the schematic: -18.105 % (at least -20, at most 20) at ss_bcs apsel=0.0; 2 values from -18.105 to -11.03 |
| hdp.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs_apsel_0.0: error_pct=-4.428, aperture_ns=0.3748<br>ff_wcs_apsel_1.0: error_pct=-21.535, aperture_ns=0.9653 | hold_drive_power missed on the schematic: -21.535 % (at least -20, at most 20) at ff_wcs apsel=1.0; 2 values from -21.535 to -4.428, 1 outside<br>exit: child process exited abnormally |
| conv.range_typical | typical, -60 to -30 dBm | typical_pin_dbm_-30.0: gain_db=7.95662, if_dc_mv=151.876, lna_ua=76.509<br>typical_pin_dbm_-40.0: gain_db=32.6361, if_dc_mv=433.475, lna_ua=73.691<br>typical_pin_dbm_-50.0: gain_db=32.8408, if_dc_mv=439.855, lna_ua=73.3915<br>typical_pin_dbm_-60.0: gain_db=32.855, if_dc_mv=440.485, lna_ua=73.3614 | conversion_gain met on the schematic: 7.95662 dB (at least 6) at typical pin_dbm=-30.0; 4 values from 7.9566 to 32.855<br>if_dc_level measured on the schematic: 440.485 mV (no limit) at typical pin_dbm=-60.0; 4 values from 151.88 to 440.49 |
| conv.range_fast | fast, -60 to -30 dBm | fast_pin_dbm_-30.0: gain_db=-2.98661, if_dc_mv=144.641, lna_ua=113.975<br>fast_pin_dbm_-40.0: gain_db=30.6585, if_dc_mv=385.756, lna_ua=112.179<br>fast_pin_dbm_-50.0: gain_db=32.1539, if_dc_mv=393.572, lna_ua=112.001<br>fast_pin_dbm_-60.0: gain_db=32.2461, if_dc_mv=393.947, lna_ua=111.984 | conversion_gain missed on the schematic: -2.98661 dB (at least 6) at fast pin_dbm=-30.0; 4 values from -2.9866 to 32.246, 1 outside<br>if_dc_level measured on the schematic: 393.947 mV (no limit) at fast pin_dbm=-60.0; 4 values from 144.64 to 393.95<br>exit: child process exited abnormally |
| startup.mismatch | typical, 10 samples | typical: t_start_us=0.309513<br>typical_sample_1: t_start_us=0.317903<br>typical_sample_10: t_start_us=0.307328<br>typical_sample_2: t_start_us=0.322147<br>typical_sample_3: t_start_us=0.304953<br>typical_sample_4: t_start_us=0.315346<br>typical_sample_5: t_start_us=0.306796<br>typical_sample_6: t_start_us=0.31679<br>typical_sample_7: t_start_us=0.315335<br>typical_sample_8: t_start_us=0.317185<br>typical_sample_9: t_start_us=0.325311 | bias_startup met on the schematic: 0.309513 us (at most 10) at typical<br>bias_startup_mismatch met on the schematic: 0.325311 us (at most 10) at typical sample 9; 10 values from 0.30495 to 0.32531 |
| hdp.mismatch_0 | typical, APSEL = 0, 10 samples | typical_apsel_0.0: error_pct=5.271, aperture_ns=0.5089<br>typical_apsel_0.0_sample_1: error_pct=6.558, aperture_ns=0.5419<br>typical_apsel_0.0_sample_10: error_pct=4.694, aperture_ns=0.5115<br>typical_apsel_0.0_sample_2: error_pct=-11.441, aperture_ns=0.6461<br>typical_apsel_0.0_sample_3: error_pct=3.589, aperture_ns=0.4697<br>typical_apsel_0.0_sample_4: error_pct=4.789, aperture_ns=0.5055<br>typical_apsel_0.0_sample_5: error_pct=5.087, aperture_ns=0.5039<br>typical_apsel_0.0_sample_6: error_pct=3.720, aperture_ns=0.4907<br>typical_apsel_0.0_sample_7: error_pct=-4.256, aperture_ns=0.5961<br>typical_apsel_0.0_sample_8: error_pct=4.597, aperture_ns=0.5648<br>typical_apsel_0.0_sample_9: error_pct=7.313, aperture_ns=0.5349 | hold_drive_power met on the schematic: 5.271 % (at least -20, at most 20) at typical apsel=0.0<br>hdp_mismatch measured on the schematic: 6.558 % (no limit) at typical apsel=0.0 sample 1; 10 values from -11.441 to 7.313<br>aperture_mismatch measured on the schematic: 0.5419 ns (no limit) at typical apsel=0.0 sample 1; 10 values from 0.4697 to 0.6461 |
| hdp.mismatch_1 | typical, APSEL = 1, 10 samples | typical_apsel_1.0: error_pct=-18.301, aperture_ns=1.0758<br>typical_apsel_1.0_sample_1: error_pct=-18.015, aperture_ns=1.1549<br>typical_apsel_1.0_sample_10: error_pct=-18.401, aperture_ns=1.0411<br>typical_apsel_1.0_sample_2: error_pct=-17.464, aperture_ns=1.4207<br>typical_apsel_1.0_sample_3: error_pct=-18.379, aperture_ns=1.0102<br>typical_apsel_1.0_sample_4: error_pct=-18.609, aperture_ns=1.0642<br>typical_apsel_1.0_sample_5: error_pct=-18.099, aperture_ns=1.0657<br>typical_apsel_1.0_sample_6: error_pct=-18.442, aperture_ns=1.0072<br>typical_apsel_1.0_sample_7: error_pct=-17.373, aperture_ns=1.3138<br>typical_apsel_1.0_sample_8: error_pct=-17.888, aperture_ns=1.2344<br>typical_apsel_1.0_sample_9: error_pct=-18.248, aperture_ns=1.1294 | hold_drive_power met on the schematic: -18.301 % (at least -20, at most 20) at typical apsel=1.0<br>hdp_mismatch measured on the schematic: -18.015 % (no limit) at typical apsel=1.0 sample 1; 10 values from -18.609 to -17.373<br>aperture_mismatch measured on the schematic: 1.1549 ns (no limit) at typical apsel=1.0 sample 1; 10 values from 1.0072 to 1.4207 |

## Noise figure and the LNA's loop at the crossings

Written by scripts/crossings.tcl from the runs of `make crossings-noise` on 2026-12-26 at commit ef9ba11 (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). The noise figure on a 290 K source at both apertures, with its terms for each (folded, kT/C_H and buffer, referred to TANK), and the LNA's loop gain, at the crossings of the range that the three corners leave out. Each line is one `signoff sim` case, with the figures that its bench printed and the verdict of each row that the case reaches.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| nf.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: nf_db_short=18.811936449803074, nf_db_long=18.937107390506295, f_folded_short=38.6523849250947, f_ktc_short=32.59293933528641, f_buffer_short=4.82121272846938, f_ktc_long=34.53058361165387, f_buffer_long=5.107832942509261, gain_tank_db=26.0512 | noise_figure met on the schematic: 18.93711 dB (at most 22) at slow temp=85.0<br>noise_figure_stretch missed on the schematic: 18.93711 dB (at most 16) at slow temp=85.0<br>noise_figure_margin_short met on the schematic: 18.81194 dB (at most 21) at slow temp=85.0<br>noise_figure_margin_long met on the schematic: 18.93711 dB (at most 21) at slow temp=85.0 |
| nf.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: nf_db_short=19.52635222879506, nf_db_long=19.55562903927679, f_folded_short=44.380070600565354, f_ktc_short=37.59763214740135, f_buffer_short=7.689830580249054, f_ktc_long=38.101158077896876, f_buffer_long=7.792816563065543, gain_tank_db=25.6567 | noise_figure met on the schematic: 19.55563 dB (at most 22) at fast vdd=1.08 vddd=1.08<br>noise_figure_stretch missed on the schematic: 19.55563 dB (at most 16) at fast vdd=1.08 vddd=1.08<br>noise_figure_margin_short met on the schematic: 19.52635 dB (at most 21) at fast vdd=1.08 vddd=1.08<br>noise_figure_margin_long met on the schematic: 19.55563 dB (at most 21) at fast vdd=1.08 vddd=1.08 |
| nf.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: nf_db_short=16.38057793644829, nf_db_long=16.459487023080626, f_folded_short=27.83917464572454, f_ktc_short=13.823670488579182, f_buffer_short=1.793959903073859, f_ktc_long=14.528948200536078, f_buffer_long=1.8854869643437047, gain_tank_db=27.8916 | noise_figure met on the schematic: 16.45949 dB (at most 22) at ss_bcs<br>noise_figure_stretch missed on the schematic: 16.45949 dB (at most 16) at ss_bcs<br>noise_figure_margin_short met on the schematic: 16.38058 dB (at most 21) at ss_bcs<br>noise_figure_margin_long met on the schematic: 16.45949 dB (at most 21) at ss_bcs |
| nf.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: nf_db_short=18.36810532900722, nf_db_long=18.522869140465176, f_folded_short=35.52663063226303, f_ktc_short=28.62471586020174, f_buffer_short=4.525529715643228, f_ktc_long=30.776066711784534, f_buffer_long=4.86565543969098, gain_tank_db=26.9842 | noise_figure met on the schematic: 18.52287 dB (at most 22) at ff_wcs<br>noise_figure_stretch missed on the schematic: 18.52287 dB (at most 16) at ff_wcs<br>noise_figure_margin_short met on the schematic: 18.36811 dB (at most 21) at ff_wcs<br>noise_figure_margin_long met on the schematic: 18.52287 dB (at most 21) at ff_wcs |
| lna_loop.slow_hot | ss, 1.08 V, 85 C, wcs passives | slow_temp_85.0: phase_margin_deg=67.0082 | lna_loop_phase_margin met on the schematic: 67.0082 deg (at least 60) at slow temp=85.0 |
| lna_loop.fast_low | ff, 1.08 V, 85 C, bcs passives | fast_vdd_1.08_vddd_1.08: phase_margin_deg=67.6452 | lna_loop_phase_margin met on the schematic: 67.6452 deg (at least 60) at fast vdd=1.08 vddd=1.08 |
| lna_loop.ss_bcs | ss, 1.08 V, -20 C, bcs passives | ss_bcs: phase_margin_deg=71.4679 | lna_loop_phase_margin met on the schematic: 71.4679 deg (at least 60) at ss_bcs |
| lna_loop.ff_wcs | ff, 1.32 V, 85 C, wcs passives | ff_wcs: phase_margin_deg=62.8284 | lna_loop_phase_margin met on the schematic: 62.8284 deg (at least 60) at ff_wcs |

## Power-down states at the limits of the range

Written by scripts/crossings.tcl from the runs of `make powerdown` on 2026-12-26 at commit dc175c5 (extracted LNA, sampler and hold buffer, schematic bias and aperture generator, signoff 1.6c). Every bench that starts in power-down runs at each process with each limit of the supply and the temperature, with the passives of that process's corner. Each line is one `signoff sim` case over both temperatures, with the figures that its bench printed and the verdict of each row that the case reaches; a run that gave no figure is named in the rows column.

| Case | Crossing | Figures | Rows |
| --- | --- | --- | --- |
| wake.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08_vddd_1.08: t_ready_us=5.89442, if_margin_us=4.37545, lna_margin_us=2.25045<br>slow_temp_85.0_vdd_1.08_vddd_1.08: t_ready_us=5.8944, if_margin_us=4.50044, lna_margin_us=2.75044 | wake_time met on the schematic: 5.89442 us (at most 10) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.8944 to 5.8944<br>wake_if_settled_at_ready met on the schematic: 4.37545 us (at least 0) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 4.3754 to 4.5004<br>wake_lna_settled_at_ready met on the schematic: 2.25045 us (at least 0) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 2.2504 to 2.7504 |
| wake.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32_vddd_1.32: t_ready_us=5.89429, if_margin_us=4.50033, lna_margin_us=2.75033<br>slow_temp_85.0_vdd_1.32_vddd_1.32: t_ready_us=5.89429, if_margin_us=4.62533, lna_margin_us=3.12533 | wake_time met on the schematic: 5.89429 us (at most 10) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.8943 to 5.8943<br>wake_if_settled_at_ready met on the schematic: 4.50033 us (at least 0) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.5003 to 4.6253<br>wake_lna_settled_at_ready met on the schematic: 2.75033 us (at least 0) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 2.7503 to 3.1253 |
| wake.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08_vddd_1.08: t_ready_us=99, if_margin_us=Error:, lna_margin_us=ready_rises<br>typical_temp_85.0_vdd_1.08_vddd_1.08: t_ready_us=5.89434, if_margin_us=4.75038, lna_margin_us=3.37538 | wake_time not measured: 1 of 2 runs gave no value: at typical temp=-20.0 vdd=1.08 vddd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.52e-06, timestep = 2.5e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/powerdown/wake.typical_1.08/spec/wake/typical_temp_-20.0_vdd_1.08_vddd_1.08/run.log<br>wake_if_settled_at_ready not measured: 1 of 2 runs gave no value: at typical temp=-20.0 vdd=1.08 vddd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.52e-06, timestep = 2.5e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/powerdown/wake.typical_1.08/spec/wake/typical_temp_-20.0_vdd_1.08_vddd_1.08/run.log<br>wake_lna_settled_at_ready not measured: 1 of 2 runs gave no value: at typical temp=-20.0 vdd=1.08 vddd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.52e-06, timestep = 2.5e-21: trouble with node "clk", tran simulation(s) aborted and 1 more; see build/powerdown/wake.typical_1.08/spec/wake/typical_temp_-20.0_vdd_1.08_vddd_1.08/run.log<br>exit: child process exited abnormally |
| wake.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32_vddd_1.32: t_ready_us=5.89425, if_margin_us=4.7503, lna_margin_us=3.3753<br>typical_temp_85.0_vdd_1.32_vddd_1.32: t_ready_us=5.89426, if_margin_us=4.7503, lna_margin_us=3.7503 | wake_time met on the schematic: 5.89426 us (at most 10) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 5.8943 to 5.8943<br>wake_if_settled_at_ready met on the schematic: 4.7503 us (at least 0) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.7503 to 4.7503<br>wake_lna_settled_at_ready met on the schematic: 3.3753 us (at least 0) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 3.3753 to 3.7503 |
| wake.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08_vddd_1.08: t_ready_us=5.89429, if_margin_us=4.87533, lna_margin_us=3.62533<br>fast_temp_85.0_vdd_1.08_vddd_1.08: t_ready_us=5.89428, if_margin_us=4.87533, lna_margin_us=4.00033 | wake_time met on the schematic: 5.89429 us (at most 10) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.8943 to 5.8943<br>wake_if_settled_at_ready met on the schematic: 4.87533 us (at least 0) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 4.8753 to 4.8753<br>wake_lna_settled_at_ready met on the schematic: 3.62533 us (at least 0) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 3.6253 to 4.0003 |
| wake.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32_vddd_1.32: t_ready_us=5.89422, if_margin_us=4.87527, lna_margin_us=4.00027<br>fast_temp_85.0_vdd_1.32_vddd_1.32: t_ready_us=5.89423, if_margin_us=4.87527, lna_margin_us=4.12527 | wake_time met on the schematic: 5.89423 us (at most 10) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 5.8942 to 5.8942<br>wake_if_settled_at_ready met on the schematic: 4.87527 us (at least 0) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.8753 to 4.8753<br>wake_lna_settled_at_ready met on the schematic: 4.00027 us (at least 0) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 4.0003 to 4.1253 |
| wake_abort.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>slow_temp_85.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at slow temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.895 to 5.895 |
| wake_abort.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>slow_temp_85.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at slow temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.895 to 5.895 |
| wake_abort.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>typical_temp_85.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at typical temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at typical temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at typical temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 5.895 to 5.895 |
| wake_abort.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>typical_temp_85.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at typical temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.895 to 5.895 |
| wake_abort.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.771<br>fast_temp_85.0_vdd_1.08_vddd_1.08: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at fast temp=-20.0 vdd=1.08 vddd=1.08; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 5.771 to 5.895 |
| wake_abort.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895<br>fast_temp_85.0_vdd_1.32_vddd_1.32: ready_under_pd=0, ready_rises=1, t_ready_us=5.895 | wake_abort_ready_under_pd met on the schematic: 0 (at most 0) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 0 to 0<br>wake_abort_ready_rises met on the schematic: 1 (at least 1, at most 1) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 1 to 1<br>wake_abort_ready_time met on the schematic: 5.895 us (at most 10) at fast temp=-20.0 vdd=1.32 vddd=1.32; 2 values from 5.895 to 5.895 |
| pd.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08_vddd_1.08: ipd_na=0.0595337<br>slow_temp_85.0_vdd_1.08_vddd_1.08: ipd_na=1.01931 | powerdown_current met on the schematic: 1.01931 nA (at most 300) at slow temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.059534 to 1.0193<br>powerdown_current_slow met on the schematic: 1.01931 nA (at most 300) at slow temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.059534 to 1.0193<br>powerdown_current_typical met on the schematic: 1.01931 nA (at most 300) at slow temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.059534 to 1.0193 |
| pd.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32_vddd_1.32: ipd_na=0.17398<br>slow_temp_85.0_vdd_1.32_vddd_1.32: ipd_na=1.34305 | powerdown_current met on the schematic: 1.34305 nA (at most 300) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.17398 to 1.3431<br>powerdown_current_slow met on the schematic: 1.34305 nA (at most 300) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.17398 to 1.3431<br>powerdown_current_typical met on the schematic: 1.34305 nA (at most 300) at slow temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.17398 to 1.3431 |
| pd.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08_vddd_1.08: ipd_na=0.244208<br>typical_temp_85.0_vdd_1.08_vddd_1.08: ipd_na=7.3985 | powerdown_current met on the schematic: 7.3985 nA (at most 300) at typical temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.24421 to 7.3985<br>powerdown_current_slow met on the schematic: 7.3985 nA (at most 300) at typical temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.24421 to 7.3985<br>powerdown_current_typical met on the schematic: 7.3985 nA (at most 300) at typical temp=85.0 vdd=1.08 vddd=1.08; 2 values from 0.24421 to 7.3985 |
| pd.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32_vddd_1.32: ipd_na=0.656229<br>typical_temp_85.0_vdd_1.32_vddd_1.32: ipd_na=8.84232 | powerdown_current met on the schematic: 8.84232 nA (at most 300) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.65623 to 8.8423<br>powerdown_current_slow met on the schematic: 8.84232 nA (at most 300) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.65623 to 8.8423<br>powerdown_current_typical met on the schematic: 8.84232 nA (at most 300) at typical temp=85.0 vdd=1.32 vddd=1.32; 2 values from 0.65623 to 8.8423 |
| pd.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08_vddd_1.08: ipd_na=1.12444<br>fast_temp_85.0_vdd_1.08_vddd_1.08: ipd_na=38.3689 | powerdown_current met on the schematic: 38.3689 nA (at most 300) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 1.1244 to 38.369<br>powerdown_current_slow met on the schematic: 38.3689 nA (at most 300) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 1.1244 to 38.369<br>powerdown_current_typical met on the schematic: 38.3689 nA (at most 300) at fast temp=85.0 vdd=1.08 vddd=1.08; 2 values from 1.1244 to 38.369 |
| pd.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32_vddd_1.32: ipd_na=2.63092<br>fast_temp_85.0_vdd_1.32_vddd_1.32: ipd_na=44.8598 | powerdown_current met on the schematic: 44.8598 nA (at most 300) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 2.6309 to 44.86<br>powerdown_current_slow met on the schematic: 44.8598 nA (at most 300) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 2.6309 to 44.86<br>powerdown_current_typical met on the schematic: 44.8598 nA (at most 300) at fast temp=85.0 vdd=1.32 vddd=1.32; 2 values from 2.6309 to 44.86 |
| startup.slow_1.08 | ss, 1.08 V, -20 and 85 C | slow_temp_-20.0_vdd_1.08: t_start_us=0.416838, ratio_min=0.926179, ratio_max=0.935217<br>slow_temp_85.0_vdd_1.08: t_start_us=0.570898, ratio_min=0.924063, ratio_max=0.936107 | bias_startup met on the schematic: 0.570898 us (at most 10) at slow temp=85.0 vdd=1.08; 2 values from 0.41684 to 0.5709<br>bias_outputs_low met on the schematic: 0.924063 (at least 0.8) at slow temp=85.0 vdd=1.08; 2 values from 0.92406 to 0.92618<br>bias_outputs_high met on the schematic: 0.936107 (at most 1.2) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93611<br>bias_outputs_fast_low met on the schematic: 0.924063 (at least 0.9) at slow temp=85.0 vdd=1.08; 2 values from 0.92406 to 0.92618<br>bias_outputs_fast_high met on the schematic: 0.936107 (at most 1.1) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93611<br>bias_outputs_slow_hot_low met on the schematic: 0.924063 (at least 0.8) at slow temp=85.0 vdd=1.08; 2 values from 0.92406 to 0.92618<br>bias_outputs_slow_hot_high met on the schematic: 0.936107 (at most 1.2) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93611<br>bias_outputs_fast_low_supply_low met on the schematic: 0.924063 (at least 0.8) at slow temp=85.0 vdd=1.08; 2 values from 0.92406 to 0.92618<br>bias_outputs_fast_low_supply_high met on the schematic: 0.936107 (at most 1.2) at slow temp=85.0 vdd=1.08; 2 values from 0.93522 to 0.93611 |
| startup.slow_1.32 | ss, 1.32 V, -20 and 85 C | slow_temp_-20.0_vdd_1.32: t_start_us=0.322361, ratio_min=0.973322, ratio_max=0.982165<br>slow_temp_85.0_vdd_1.32: t_start_us=0.455431, ratio_min=0.965009, ratio_max=0.975725 | bias_startup met on the schematic: 0.455431 us (at most 10) at slow temp=85.0 vdd=1.32; 2 values from 0.32236 to 0.45543<br>bias_outputs_low met on the schematic: 0.965009 (at least 0.8) at slow temp=85.0 vdd=1.32; 2 values from 0.96501 to 0.97332<br>bias_outputs_high met on the schematic: 0.982165 (at most 1.2) at slow temp=-20.0 vdd=1.32; 2 values from 0.97572 to 0.98216<br>bias_outputs_fast_low met on the schematic: 0.965009 (at least 0.9) at slow temp=85.0 vdd=1.32; 2 values from 0.96501 to 0.97332<br>bias_outputs_fast_high met on the schematic: 0.982165 (at most 1.1) at slow temp=-20.0 vdd=1.32; 2 values from 0.97572 to 0.98216<br>bias_outputs_slow_hot_low met on the schematic: 0.965009 (at least 0.8) at slow temp=85.0 vdd=1.32; 2 values from 0.96501 to 0.97332<br>bias_outputs_slow_hot_high met on the schematic: 0.982165 (at most 1.2) at slow temp=-20.0 vdd=1.32; 2 values from 0.97572 to 0.98216<br>bias_outputs_fast_low_supply_low met on the schematic: 0.965009 (at least 0.8) at slow temp=85.0 vdd=1.32; 2 values from 0.96501 to 0.97332<br>bias_outputs_fast_low_supply_high met on the schematic: 0.982165 (at most 1.2) at slow temp=-20.0 vdd=1.32; 2 values from 0.97572 to 0.98216 |
| startup.typical_1.08 | tt, 1.08 V, -20 and 85 C | typical_temp_-20.0_vdd_1.08: t_start_us=0.374797, ratio_min=0.966396, ratio_max=0.974507<br>typical_temp_85.0_vdd_1.08: t_start_us=0.516611, ratio_min=0.956579, ratio_max=0.967045 | bias_startup met on the schematic: 0.516611 us (at most 10) at typical temp=85.0 vdd=1.08; 2 values from 0.3748 to 0.51661<br>bias_outputs_low met on the schematic: 0.956579 (at least 0.8) at typical temp=85.0 vdd=1.08; 2 values from 0.95658 to 0.9664<br>bias_outputs_high met on the schematic: 0.974507 (at most 1.2) at typical temp=-20.0 vdd=1.08; 2 values from 0.96705 to 0.97451<br>bias_outputs_fast_low met on the schematic: 0.956579 (at least 0.9) at typical temp=85.0 vdd=1.08; 2 values from 0.95658 to 0.9664<br>bias_outputs_fast_high met on the schematic: 0.974507 (at most 1.1) at typical temp=-20.0 vdd=1.08; 2 values from 0.96705 to 0.97451<br>bias_outputs_slow_hot_low met on the schematic: 0.956579 (at least 0.8) at typical temp=85.0 vdd=1.08; 2 values from 0.95658 to 0.9664<br>bias_outputs_slow_hot_high met on the schematic: 0.974507 (at most 1.2) at typical temp=-20.0 vdd=1.08; 2 values from 0.96705 to 0.97451<br>bias_outputs_fast_low_supply_low met on the schematic: 0.956579 (at least 0.8) at typical temp=85.0 vdd=1.08; 2 values from 0.95658 to 0.9664<br>bias_outputs_fast_low_supply_high met on the schematic: 0.974507 (at most 1.2) at typical temp=-20.0 vdd=1.08; 2 values from 0.96705 to 0.97451 |
| startup.typical_1.32 | tt, 1.32 V, -20 and 85 C | typical_temp_-20.0_vdd_1.32: t_start_us=0.304931, ratio_min=1.01182, ratio_max=1.02285<br>typical_temp_85.0_vdd_1.32: t_start_us=0.430386, ratio_min=0.995552, ratio_max=1.0078 | bias_startup met on the schematic: 0.430386 us (at most 10) at typical temp=85.0 vdd=1.32; 2 values from 0.30493 to 0.43039<br>bias_outputs_low met on the schematic: 0.995552 (at least 0.8) at typical temp=85.0 vdd=1.32; 2 values from 0.99555 to 1.0118<br>bias_outputs_high met on the schematic: 1.02285 (at most 1.2) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229<br>bias_outputs_fast_low met on the schematic: 0.995552 (at least 0.9) at typical temp=85.0 vdd=1.32; 2 values from 0.99555 to 1.0118<br>bias_outputs_fast_high met on the schematic: 1.02285 (at most 1.1) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229<br>bias_outputs_slow_hot_low met on the schematic: 0.995552 (at least 0.8) at typical temp=85.0 vdd=1.32; 2 values from 0.99555 to 1.0118<br>bias_outputs_slow_hot_high met on the schematic: 1.02285 (at most 1.2) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229<br>bias_outputs_fast_low_supply_low met on the schematic: 0.995552 (at least 0.8) at typical temp=85.0 vdd=1.32; 2 values from 0.99555 to 1.0118<br>bias_outputs_fast_low_supply_high met on the schematic: 1.02285 (at most 1.2) at typical temp=-20.0 vdd=1.32; 2 values from 1.0078 to 1.0229 |
| startup.fast_1.08 | ff, 1.08 V, -20 and 85 C | fast_temp_-20.0_vdd_1.08: t_start_us=0.349205, ratio_min=1.01742, ratio_max=1.0264<br>fast_temp_85.0_vdd_1.08: t_start_us=0.473579, ratio_min=0.992388, ratio_max=1.00296 | bias_startup met on the schematic: 0.473579 us (at most 10) at fast temp=85.0 vdd=1.08; 2 values from 0.3492 to 0.47358<br>bias_outputs_low met on the schematic: 0.992388 (at least 0.8) at fast temp=85.0 vdd=1.08; 2 values from 0.99239 to 1.0174<br>bias_outputs_high met on the schematic: 1.0264 (at most 1.2) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264<br>bias_outputs_fast_low met on the schematic: 0.992388 (at least 0.9) at fast temp=85.0 vdd=1.08; 2 values from 0.99239 to 1.0174<br>bias_outputs_fast_high met on the schematic: 1.0264 (at most 1.1) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264<br>bias_outputs_slow_hot_low met on the schematic: 0.992388 (at least 0.8) at fast temp=85.0 vdd=1.08; 2 values from 0.99239 to 1.0174<br>bias_outputs_slow_hot_high met on the schematic: 1.0264 (at most 1.2) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264<br>bias_outputs_fast_low_supply_low met on the schematic: 0.992388 (at least 0.8) at fast temp=85.0 vdd=1.08; 2 values from 0.99239 to 1.0174<br>bias_outputs_fast_low_supply_high met on the schematic: 1.0264 (at most 1.2) at fast temp=-20.0 vdd=1.08; 2 values from 1.003 to 1.0264 |
| startup.fast_1.32 | ff, 1.32 V, -20 and 85 C | fast_temp_-20.0_vdd_1.32: t_start_us=0.298759, ratio_min=1.0618, ratio_max=1.07495<br>fast_temp_85.0_vdd_1.32: t_start_us=0.400499, ratio_min=1.03058, ratio_max=1.04372 | bias_startup met on the schematic: 0.400499 us (at most 10) at fast temp=85.0 vdd=1.32; 2 values from 0.29876 to 0.4005<br>bias_outputs_low met on the schematic: 1.03058 (at least 0.8) at fast temp=85.0 vdd=1.32; 2 values from 1.0306 to 1.0618<br>bias_outputs_high met on the schematic: 1.07495 (at most 1.2) at fast temp=-20.0 vdd=1.32; 2 values from 1.0437 to 1.075<br>bias_outputs_fast_low met on the schematic: 1.03058 (at least 0.9) at fast temp=85.0 vdd=1.32; 2 values from 1.0306 to 1.0618<br>bias_outputs_fast_high met on the schematic: 1.07495 (at most 1.1) at fast temp=-20.0 vdd=1.32; 2 values from 1.0437 to 1.075<br>bias_outputs_slow_hot_low met on the schematic: 1.03058 (at least 0.8) at fast temp=85.0 vdd=1.32; 2 values from 1.0306 to 1.0618<br>bias_outputs_slow_hot_high met on the schematic: 1.07495 (at most 1.2) at fast temp=-20.0 vdd=1.32; 2 values from 1.0437 to 1.075<br>bias_outputs_fast_low_supply_low met on the schematic: 1.03058 (at least 0.8) at fast temp=85.0 vdd=1.32; 2 values from 1.0306 to 1.0618<br>bias_outputs_fast_low_supply_high met on the schematic: 1.07495 (at most 1.2) at fast temp=-20.0 vdd=1.32; 2 values from 1.0437 to 1.075 |
