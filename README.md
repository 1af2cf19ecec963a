# Bobtrak

Bobtrak is a 433.92 MHz subsampling receiver front end for wake-up radios, a hard macro on IHP SG13G2. The antenna drives an external L-match into a current-reuse LNA, which drives an external LC tank. A CMOS transmission gate samples the tank onto a cap_cmim hold capacitor for a short aperture once every 125 ns, and a PMOS source follower carries the held samples to IFOUT. While the gate holds, an equal switch puts a load of the hold capacitor's size on the tank, so the tank keeps one tuning whether the sampler tracks or holds. Because 433.92 MHz is 54.24 times the 8 MHz sampling clock, the carrier aliases to the 1.92 MHz IF. A bias that sums a beta multiplier's current with a CTAT current feeds every block, and a sequencer in kit standard cells brings the macro out of power-down and raises READY.

```
 board                           bobtrak macro                                        board
 50 ohm - L-match - RFIN -> [5 pF] -> LNA -> [5 pF] -> TANK -> gate -> HOLD -> PMOS follower -> IFOUT - 1 pF
                                       ^                 |       ^       |           ^
                                     IB_LNA         105 nH || C  AP,APB  C_H 100 fF   IB_BUF
                                       |                        |                    |
                                       |                aperture generator <- CLK, APSEL
                                       +------ bias (beta multiplier + CTAT) --------+
                                                            ^ BIAS_EN
                                    CLK, PD -> sequencer -> BIAS_EN, READY
```

## Departure from the named topology

The specification names a CMOS transmission gate onto a cap_cmim hold capacitor. The sampler keeps that gate and adds one branch, a hold-state load: an NMOS of the switch's size with its gate on APB, into 135 fF of cap_cmim. The specification's noise figure is taken with the switch held on, and with C_H on it the tank, centred with the switch holding, peaked near 415 MHz, which gave 26.5 dB against the 22 dB limit. With the load the tank carries the same capacitance and series loss in track and in hold, and the board's tank is tuned with it. APB encloses AP, so the load lets go before the switch closes and takes the tank again after the sample. The Design review covers the change in its section Review of the hold-state load.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at every corner with its curves. The table below gives each row's worst case. The benches of the whole macro simulate the extraction of the drawn LNA, sampler and hold buffer (Magic, capacitance only) with the bias, the aperture generator and the sequencer's kit cells on schematics with junction areas and estimated wire loads, which the last column calls the extracted core. The bias start-up bench loads the bias's schematic with the LNA, the aperture generator and the hold buffer. The two loop benches break their loops inside a copy of the netlist, the LNA's self-bias loop on its extraction and the bias's CTAT and core loops on its schematic. Both find the device to break by the nets on its terminals, not by its instance name, which extraction does not keep. The model rows come from the real-number model fitted by the model bench at each corner, the sequencer's rows from its Icarus bench and the stock OpenROAD flow. The three drawn blocks also pass DRC and LVS in configurations of their own, whose rows close the table.

<!-- results summary: written by scripts/datasheet_table.py -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Conversion gain, buffer-output IF over port RF amplitude, -60 dBm at 433.92 MHz | at least 6 | 32.456 | dB | fast | 32.456 | 34.323 | met | extracted core |
| S11 over 433.05 to 434.79 MHz, switch holding | at most -7 | -18.295 | dB | fast | -21.267 | -18.295 | met | extracted core |
| Supply current while receiving, 1.2 V, 27 C, typical | at most 100 | 79.027 | uA | typical | 79.027 | 79.027 | met | extracted core |
| Analog power-down current, 1.32 V, 85 C, fast | at most 300 | 68.978 | nA | fast | 68.978 | 68.978 | met | extracted core |
| Release to READY with the IF DC within 5 mV of its final value | at most 10 | 5.8944 | us | slow | 5.8942 | 5.8944 | met | extracted core |
| Noise figure estimate, track-state .noise (switch held on) folded over all sampling images, plus hold kT/C, against source noise in the wanted band | at most 22 | 20.698 | dB | fast | 17.927 | 20.698 | met | extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures | at least -20, at most 20 | 8.214 | % | typical apsel=0 | 1.107 | 8.214 | met | extracted core |
| Model against transistors, conversion gain | at least -1, at most 1 | 0.471 | dB | slow | -0.2511 | 0.471 | met | model fitted on the extracted core |
| Whole circuit with its sequencer, from power-down to a received -60 dBm tone, conversion gain | at least 6 | 32.034 | dB | typical | 32.034 | 32.034 | met | extracted core |
| Whole circuit with its sequencer, every corner, conversion gain | at least 6 | 30.856 | dB | slow | 30.856 | 32.034 | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | 34.029 | dB | typical sample 4 | 34.029 | 34.971 | met | extracted core |
| Bias start-up from enable and from a supply ramp, to within 5% of its final current | at most 10 | 0.40967 | us | slow | 0.37206 | 0.40967 | met | schematic bias |
| LNA between its match and tank, ring-down after a kick, late over early amplitude | at most -20 | -20.936 | dB | slow | -25.686 | -20.936 | met | extracted core |
| Sequencer self-checking bench around the model, failures | at most 0 | 0 |  | typical | 0 | 0 | met | RTL and model |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 |  | typical | 0 | 0 | met | RTL and model |
| Sequencer through the stock flow, routing violations | at most 0 | 0 |  | typical | 0 | 0 | met | stock flow |
| Sequencer worst slack at the slow library with 5% derate | at least 0 | 0.2998 | ns | typical | 0.2998 | 0.2998 | met | stock flow |
| Sequencer worst slack at the fast library with 5% derate | at least 0 | 0.1255 | ns | typical | 0.1255 | 0.1255 | met | stock flow |
| IF DC level, untrimmed | no limit | 438.74 | mV | typical | 360.56 | 500.38 | measured (stretch) | extracted core |
| IF DC offset over mismatch, untrimmed, one sigma | no limit | 2.759 | mV | typical, sigma of 10 samples | 2.759 | 2.759 | measured (stretch) | extracted core |
| Noise figure, stretch, on the track-state estimate | at most 16 | 20.698 | dB | fast | 17.927 | 20.698 | missed (stretch) | extracted core |
| OOK sensitivity on the model at 1e-3 bit error rate, 10 kb/s | at most -98 | -99.777 | dBm | typical | -99.777 | -99.777 | met (stretch) | model |
| Conversion gain with the long aperture (APSEL = 1), -60 dBm at 433.92 MHz | at least 6 | 31.868 | dB | fast | 31.868 | 34.04 | met | extracted core |
| Noise figure on a 290 K source with the short aperture, 1 dB inside the specification's limit | at most 21 | 19.266 | dB | fast | 16.619 | 19.266 | met | extracted core |
| Noise figure on a 290 K source with the long aperture, 1 dB inside the specification's limit | at most 21 | 19.426 | dB | fast | 16.638 | 19.426 | met | extracted core |
| Centre of the gain from the port to TANK, against 433.92 MHz, on the extracted core with the board | at least -1, at most 1 | 0.031 | MHz | typical | 0.031 | 0.031 | met | model fitted on the extracted core |
| IF DC within 5 mV of its final value before READY rises, margin | at least 0 | 4.5004 | us | slow | 4.5004 | 4.8753 | met | extracted core |
| LNA output and gate within 5% of their final values before READY rises, margin | at least 0 | 2.2504 | us | slow | 2.2504 | 4.2503 | met | extracted core |
| Analog power-down current with the clock running, slow corner | at most 300 | 0.088814 | nA | slow | 0.088814 | 0.088814 | met | extracted core |
| Analog power-down current with the clock running, typical corner | at most 300 | 1.4876 | nA | typical | 1.4876 | 1.4876 | met | extracted core |
| Wake aborted by power-down mid-count, READY high before the second release | at most 0 | 0 |  | typical | 0 | 0 | met | extracted core |
| Wake aborted by power-down mid-count, rising edges of READY over the run | at least 1, at most 1 | 1 |  | typical | 1 | 1 | met | extracted core |
| Wake aborted by power-down mid-count, second release to READY | at most 10 | 5.895 | us | typical | 5.895 | 5.895 | met | extracted core |
| Conversion gain of the model fitted at the corner, -60 dBm at 433.92 MHz | at least 6 | 32.205 | dB | fast | 32.205 | 34.596 | met | model fitted on the extracted core |
| Noise figure of the model fitted at the corner, from its own output noise and gain | at most 22 | 19.868 | dB | fast | 17.215 | 19.868 | met | model fitted on the extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures, slow and fast | at least -20, at most 20 | 12.523 | % | slow apsel=0 | -5.812 | 12.523 | met | extracted core |
| Short aperture (APSEL = 0), AP above half supply, within 0.75 to 1.25 of its typical 0.432 ns | at least 0.324, at most 0.54 | 0.50738 | ns | slow | 0.38693 | 0.50738 | met | extracted core |
| Long aperture (APSEL = 1), AP above half supply, within 0.75 to 1.25 of its typical 2.592 ns | at least 1.944, at most 3.24 | 2.2241 | ns | fast | 2.2241 | 2.7419 | met | extracted core |
| Long aperture over short aperture at the same corner | at least 1.6 | 5.4041 |  | slow | 5.4041 | 6.0144 | met | extracted core |
| LNA self-bias loop, phase margin by double injection where R2 ends on GP | at least 60 | 64.747 | deg | fast | 64.747 | 70.525 | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | 67.363 | deg | typical sample 5 | 67.363 | 69.564 | met | extracted core |
| Bias outputs after start-up from enable and from both supply ramps, lowest ratio to the design value | at least 0.8 | 0.93123 |  | slow | 0.93123 | 1.0369 | met | schematic bias |
| Bias outputs after start-up from enable and from both supply ramps, highest ratio to the design value | at most 1.2 | 1.0438 |  | fast | 0.93522 | 1.0438 | met | schematic bias |
| Bias outputs at the fast corner, lowest ratio to the design value | at least 0.9 | 1.0369 |  | fast | 1.0369 | 1.0369 | met | schematic bias |
| Bias outputs at the fast corner, highest ratio to the design value | at most 1.1 | 1.0438 |  | fast | 1.0438 | 1.0438 | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | 0.93645 |  | typical sample 1 | 0.93645 | 1.0085 | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | 1.064 |  | typical sample 1 | 0.98508 | 1.064 | met | schematic bias |
| Bias outputs at slow process and 1.08 V, 85 C, lowest ratio to the design value | at least 0.8 | 0.93327 |  | slow temp=85 | 0.93327 | 0.93327 | met | schematic bias |
| Bias outputs at slow process and 1.08 V, 85 C, highest ratio to the design value | at most 1.2 | 0.93612 |  | slow temp=85 | 0.93612 | 0.93612 | met | schematic bias |
| Bias outputs at fast process and 85 C, 1.08 V, lowest ratio to the design value | at least 0.8 | 1.0012 |  | fast vdd=1.08 | 1.0012 | 1.0012 | met | schematic bias |
| Bias outputs at fast process and 85 C, 1.08 V, highest ratio to the design value | at most 1.2 | 1.003 |  | fast vdd=1.08 | 1.003 | 1.003 | met | schematic bias |
| Bias CTAT loop through XMA and the follower XMB, phase margin by double injection at the gate of XMB | at least 60 | 67.345 | deg | slow | 67.345 | 74.674 | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | 67.768 | deg | typical sample 7 | 67.768 | 69.069 | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency by double injection at the gate of XMPA | at most -3 | -6.4428 | dB | fast | -6.6651 | -6.4428 | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | -6.0883 | dB | typical sample 7 | -6.762 | -6.0883 | met | schematic bias |
| Supply current while receiving after a wake by the sequencer, VDDA and VDDD, every corner | at most 100 | 89.217 | uA | fast | 67.362 | 89.217 | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | 83.74 | uA | typical sample 9 | 74.13 | 83.74 | met | extracted core |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | 0.37547 | us | typical sample 3 | 0.35537 | 0.37547 | met | schematic bias |
| LNA, worst distance from any point of N+ outside NWell to a substrate tie (LU.b) | at most 20 | 8.5 | um | typical | 8.5 | 8.5 | met | drawn GDS |
| LNA, least space beside a wide metal line less the rule there | at least 0 | 0.36 | um | typical | 0.36 | 0.36 | met | drawn GDS |
| Sampler, worst distance from any point of N+ outside NWell to a substrate tie (LU.b) | at most 20 | 5.4 | um | typical | 5.4 | 5.4 | met | drawn GDS |
| Sampler, least space beside a wide metal line less the rule there | at least 0 | 99 | um | typical | 99 | 99 | met | drawn GDS |
| Hold buffer, worst distance from any point of N+ outside NWell to a substrate tie (LU.b) | at most 20 | 0 | um | typical | 0 | 0 | met | drawn GDS |
| Hold buffer, least space beside a wide metal line less the rule there | at least 0 | 99 | um | typical | 99 | 99 | met | drawn GDS |
| LNA between its match and tank, S11 over 433.05 to 434.79 MHz, current from the bias cell | at most -7 | -17.533 | dB | fast | -21.607 | -17.533 | met | extracted lna |
| Sampler, worst held value against the input at the sampling instant, 100 mV tone at 1.92 MHz, long aperture from the aperture generator | at most 5 | 2.4399 | mV | fast | 1.5218 | 2.4399 | met | extracted sampler |
| Hold buffer, gain from HOLD to IFOUT at 1.92 MHz into 1 pF, IB_BUF from the bias cell | at least -1 | -0.22961 | dB | fast | -0.22961 | -0.19889 | met | extracted holdbuf |

<!-- end of results summary -->

Results from `bash .ci/run` (`make check`, signoff 1.6c) on a clean clone of commit 3c9a82b on 2026-12-27, restricted to two cores, build/signoff/NAME/spec/table.md of each configuration, written here by scripts/datasheet_table.py; the status column drops signoff's words "on the schematic", which its models kind prints for every simulated row.

- The last lines were SIGNOFF PASS for bobtrak, holdbuf, lna and sampler, and signoff/pending is empty. The four planted faults of bobtrak and the layout fault of lna were caught.
- The hold-drive power is within 13% of its closed form at every corner with both apertures (0.43 and 2.6 ns at typical), and the apertures hold within 0.86 to 1.18 of their typical widths at the corners.
- The specification's noise figure, track-state .noise folded over all sampling images plus hold kT/C against the source noise in the wanted band, is an estimate on a 290 K source: 18.68 dB at typical, 17.93 dB at slow and 20.70 dB at fast, against 22 dB. At the four crossings that the corners leave out it reads at most 21.58 dB, at ff, 1.08 V, 85 C (`make crossings-noise` on commit 3c9a82b). It misses its 16 dB stretch row at every corner. Our own hold-state estimate, .noise at TANK with the switch holding and kT/C_H and the buffer referred through the fitted sample transfer, reads at most 19.43 dB at the corners against our own rows' 21 dB.
- The OOK sensitivity on the model, -99.8 dBm, meets its stretch row.
- With the board's parts at their tolerances one at a time (`make board` on commit 3c9a82b), the specification's noise figure fails in one case: 23.37 dB at fast with 50 fF less on TANK, against 22 dB. The datasheet gives every case.
- `make powerdown` on commit 3c9a82b gave READY on the right clock and met every row in 47 of its 48 runs. The aborted wake at tt, 1.08 V, 85 C stopped with a time step too small and gave no figure, a numerical weakness of that deck that the design notes describe; it is not mended in this release.

| Landing check | Cores | Wall time | CPU time (user and system) | Sharing the machine |
| --- | --- | --- | --- | --- |
| b5d112a (3c9a82b with comments and documents) | 8 | 28.2 min | 204.3 min | nothing |
| 3c9a82b (the hold-state load and the 105 nH tank) | 2 (`taskset -c 0,1 bash .ci/run`) | 100.9 min | 200.4 min | crossing, power-down, board-tolerance and datasheet runs of ours on the other six cores, twelve to twenty simulations at a time, throughout |
| 04449a8 (the same circuits; `make check` on the work tree, not a clean clone) | 8 | 27.7 min | 207.6 min | two aborted-wake runs of ours for its first eight minutes |
| 88344ad (after f706fca, one shared proc for the model's sources and documents) | 8 | 17.5 min | 127.4 min | nothing |
| f706fca | 2 (`taskset -c 0,1 bash .ci/run`) | 65.9 min | 130.9 min | the six-core check below on the other six cores for its first 23 minutes |
| f706fca | 6 (`taskset -c 2-7 bash .ci/run`) | 23.3 min | 133.8 min | the two-core check above on the other two cores throughout |
| 04e1246 (the bias fault on the LNA loop's row) | 6 (`taskset -c 2-7 bash .ci/run`) | 23.2 min | 129.5 min | a two-core check of a958002, stopped unfinished, on the other two cores throughout |
| 1b503b7 (the previous release) | 8 | 31.9 min | 207.3 min | the noise check of ours on one core throughout |
| 3528479 (the previous release's circuits and CI) | 2 (`taskset -c 0,1 bash .ci/run`) | 106.1 min | 206.3 min | crossing, board-tolerance and datasheet runs of ours on five of the other cores and the noise check on the sixth, throughout |

The checks of b5d112a on eight cores and of 3c9a82b on two, and `make check` of 04449a8 on eight, gave the same verdicts, caught faults and table.md files. 3c9a82b and b5d112a differ in comments and documents only. Later commits change documents and the datasheet plot script, which CI does not run. On this machine a simulation slows by more than half when every core is busy, so both checks read high in CPU minutes: conv and hdp at typical took the same time on the files of 88344ad and of 04449a8 when run side by side on an idle machine (design notes, Verification time). The two-core check was not repeated with the machine to itself. CI aims at 30 minutes on 8 cores and at 120 CPU minutes. The other rows are checks of the previous release. The design notes (Verification time) give each bench's share and every cut's effect on its figures.

## Layout

The LNA, the sampler with its hold capacitor and the hold buffer are drawn by layout/draw_core.py from the kit's PCells. Each has a configuration of kind analog of its own (signoff/lna.toml, signoff/sampler.toml, signoff/holdbuf.toml) that runs DRC, LVS, extraction and one row on that block. Every bench of the whole macro simulates their extraction, with the bias and the aperture generator on schematics. When the bias is drawn, its layout must label the nets that its benches reach by name: D, PC, PG and DA0 (the bias loop bench's breaks), A, RC, NS and RB (that bench's operating point) and PSUM (a probe of the start-up bench). The board's match and tank were solved on the extracted core at typical, with 100 fF of pad allowance on RFIN and on TANK (benches/board.spice gives the estimate and its reason): the match for the least S11, the tank for the gain's centre on the carrier. The file also takes c_rfin_extra and c_tank_extra (shunt capacitance added to each pin's allowance, 0 by default) and l_match_scale and l_tank_scale (on LM and LT with their series resistance, 1 by default), which `make board` sets through `--at` to the parts' tolerances.

| Cell | Size |
| --- | --- |
| lna | 223.7 x 60.9 um |
| sampler | 20.1 x 18.4 um |
| holdbuf | 30.6 x 25.0 um |

![LNA](doc/img/lna.png)

![Sampler](doc/img/sampler.png)

![Hold buffer](doc/img/holdbuf.png)

## Ports

| Port | Direction | Domain | Description |
| --- | --- | --- | --- |
| RFIN | in | VDDA | LNA input, behind the external L-match |
| TANK | inout | VDDA | LNA output after the coupling capacitor, external tank, sampler input |
| CLK | in | VDDD | 8 MHz sampling clock, also the sequencer clock |
| APSEL | in | VDDA | aperture select, static (0 about 0.43 ns, 1 about 2.6 ns, at typical) |
| PD | in | VDDD | power-down, active high, the sequencer's only reset; its falling edge is the release |
| READY | out | VDDD | high once the IF is settled |
| IFOUT | out | VDDA | held IF samples into 1 pF |
| VDDA, VSSA | supply | | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | | sequencer, follows VDDA |

PD must be held high until both supplies are valid. The sequencer has no power-on reset, so with PD low at power-up its flops start in any state and READY can rise before the bias has started.

## Using it

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice, Yosys with read_slang, Icarus Verilog, Verilator 5.046 or later (for the OOK search), KLayout, tclsh and Python 3 with NumPy, pytest and the klayout module, OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `make datasheet` also needs matplotlib.

```
make            # synthesise the sequencer, draw the core, then the front end receiving a -60 dBm tone at typical
make check      # unit tests, then signoff run on every configuration in signoff/, side by side
make layout     # draw the LNA, sampler and hold buffer into build/gds/ and their pictures into doc/img/
make crossings  # the crossing, input-range and mismatch runs outside CI, into doc/crossings.md
make powerdown  # pd, startup, wake and wake_abort at each process with each supply and temperature limit, outside CI, into doc/crossings.md
make crossings-noise  # the track-state noise figure, our hold-state figure at both apertures and the LNA's loop at the four crossings, outside CI, into doc/crossings.md
make board      # s11, conv and nf at the three corners with each board part at either end of its tolerance, outside CI, into doc/crossings.md
make flow       # the sequencer through the stock OpenROAD flow, into build/flow
make datasheet  # the datasheet's curves outside CI, into doc/img/ds_*.png
make noise-check  # the seeded transient check of the noise estimate outside CI, about 100 minutes
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints.

## Layout of the project

| Folder | Contents |
| --- | --- |
| cells/ | one hand-written subcircuit a block, and frontend.spice and bobtrak.spice above them |
| layout/ | the layout script of the drawn core and the measurement of two kit rules on its GDS |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the macro and its gain and OOK testbenches |
| tb/ | the sequencer's self-checking testbench around the model |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, and its script |
| benches/ | ngspice decks, one a figure group, the board's lumped parts, and the command benches that run several decks (model, nf, the loop benches, run_deck.tcl for a deck with a setting of its own) |
| measure/ | the hold-drive power measurement, the IF noise of the noise check, the double-injection loop gain that the loop benches call, the model bench's tone fit, and the noise figure's referral of each term to TANK |
| scripts/ | sequencer synthesis, its SPICE netlist writer, the crossings runner, and the datasheet's curves and tables |
| crossings/ | the corners of passives against transistors, kept out of signoff/ so that CI does not run them |
| datasheet/, noise/ | the trace benches of the datasheet and the noise check, each a configuration outside signoff/ |
| studies/ | studies run by hand outside CI, each with its configuration: the hold-drive power's error taken apart (hdp_cause) and the tank's bandwidth (tank) |
| signoff/ | the configuration of the whole macro, one configuration a drawn block, the copy of the locked limits, the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design notes, the crossings table and the pictures |
