# Bobtrak

Bobtrak is a 433.92 MHz subsampling receiver front end for wake-up radios, a hard macro on IHP SG13G2. The antenna drives an external L-match into a current-reuse LNA, which drives an external LC tank. A CMOS transmission gate samples the tank onto a cap_cmim hold capacitor for a short aperture once every 125 ns, and a PMOS source follower carries the held samples to IFOUT. Because 433.92 MHz is 54.24 times the 8 MHz sampling clock, the carrier aliases to the 1.92 MHz IF. A beta-multiplier bias feeds every block, and a sequencer in kit standard cells brings the macro out of power-down and raises READY.

```
 board                           bobtrak macro                                        board
 50 ohm - L-match - RFIN -> [5 pF] -> LNA -> [5 pF] -> TANK -> gate -> HOLD -> PMOS follower -> IFOUT - 1 pF
                                       ^                 |       ^       |           ^
                                     IB_LNA          90 nH || C  AP,APB  C_H 100 fF   IB_BUF
                                       |                        |                    |
                                       |                aperture generator <- CLK, APSEL
                                       |                        ^ IB_AP              |
                                       +---------- bias (beta multiplier) -----------+
                                                            ^ BIAS_EN
                                    CLK, PD -> sequencer -> BIAS_EN, READY
```

## Results

Every figure below is from transistor-level schematics with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification holds on extracted layout are met only on the schematic so far. The rows with no figure are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, buffer-output IF over port RF amplitude, -60 dBm at 433.92 MHz | at least 6 | 29.463 | dB | slow | 29.463 | 32.466 | met on the schematic |
| S11 over 433.05 to 434.79 MHz, switch holding | at most -7 | -13.246 | dB | slow | -24.865 | -13.246 | met on the schematic |
| Supply current while receiving, 1.2 V, 27 C, typical | at most 100 | 92.916 | uA | typical | 92.916 | 92.916 | met on the schematic |
| Analog power-down current, 1.32 V, 85 C, fast | at most 300 | 48.396 | nA | fast | 48.396 | 48.396 | met on the schematic |
| Release to READY with the IF DC within 5 mV of its final value | at most 10 | 5.8944 | us | slow | 5.8942 | 5.8944 | met on the schematic |
| Noise figure estimate, .noise of the front end as it stands when the switch closes, folded over all sampling images, plus hold kT/C, against source noise in the wanted band | at most 22 | 20.156 | dB | slow | 18.855 | 20.156 | met on the schematic |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures | at least -20, at most 20 | -18.356 | % | typical apsel=1 | -18.356 | 6.601 | met on the schematic |
| Model against transistors, conversion gain | at least -1, at most 1 |  | dB |  |  |  | not measured |
| Whole circuit with its sequencer, from power-down to a received -60 dBm tone, conversion gain | at least 6 | 32.416 | dB | typical | 32.416 | 32.416 | met on the schematic |
| Whole circuit with its sequencer, every corner, conversion gain | at least 6 | 29.33 | dB | slow | 29.33 | 32.416 | met on the schematic |
| Conversion gain over mismatch at the typical corner | at least 6 | 32.216 | dB | typical sample 6 | 32.216 | 32.618 | met on the schematic |
| Bias start-up from enable and from a supply ramp, to within 5% of its final current | at most 10 | 0.58 | us | fast | 0.30951 | 0.58 | met on the schematic |
| LNA between its match and tank, ring-down after a kick, late over early amplitude | at most -20 | -23.977 | dB | slow | -26.971 | -23.977 | met on the schematic |
| Sequencer self-checking bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the stock flow, routing violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst slack at the slow library with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst slack at the fast library with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| IF DC level, untrimmed | no limit | 440.8 | mV | typical | 394.54 | 466.29 | measured on the schematic (stretch) |
| IF DC offset over mismatch, untrimmed, one sigma | no limit | 5.1092 | mV | typical, sigma of 10 samples | 5.1092 | 5.1092 | measured on the schematic (stretch) |
| Noise figure, stretch | at most 16 | 20.156 | dB | slow | 18.855 | 20.156 | missed on the schematic (stretch) |
| OOK sensitivity on the model at 1e-3 bit error rate, 10 kb/s | at most -98 |  | dBm |  |  |  | not measured (stretch) |
| IF DC within 5 mV of its final value before READY rises, margin | at least 0 | 5.3753 | us | fast | 5.3753 | 5.3754 | met on the schematic |
| LNA output and gate within 5% of their final values before READY rises, margin | at least 0 | 2.0004 | us | slow | 2.0004 | 4.8753 | met on the schematic |

Results from `bash .ci/run` (`make check`, signoff 1.6c) on a clean clone on 2026-12-24, build/signoff/bobtrak/spec/table.md. The last line of its signoff run was SIGNOFF OPEN. That run took 28 minutes of wall time and 133 CPU minutes on 8 cores, so a 2-core machine should need a little over an hour (an estimate, not run). The three chip corners are the longest decks and finish last.

## Layout

The LNA, the sampler with its hold capacitor and the hold buffer are drawn by layout/draw_core.py from the kit's PCells. Each has a configuration of kind analog of its own (signoff/lna.toml, signoff/sampler.toml, signoff/holdbuf.toml) that runs DRC, LVS, extraction and one row on that block. Every bench of the whole macro simulates their extraction, with the bias and the aperture generator on schematics. The board's match and tank were solved on the extracted core at typical, with 100 fF of pad allowance on RFIN and on TANK (benches/board.spice gives the estimate and its reason).

| Cell | Size |
| --- | --- |
| lna | 223.7 x 60.9 um |
| sampler | 9.4 x 17.0 um |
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
| APSEL | in | VDDA | aperture select, static (0 about 0.5 ns, 1 about 1 ns) |
| PD | in | VDDD | power-down, active high, the sequencer's only reset; its falling edge is the release |
| READY | out | VDDD | high once the IF is settled |
| IFOUT | out | VDDA | held IF samples into 1 pF |
| VDDA, VSSA | supply | | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | | sequencer, follows VDDA |

PD must be held high until both supplies are valid. The sequencer has no power-on reset, so with PD low at power-up its flops start in any state and READY can rise before the bias has started.

## Using it

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice, Yosys with read_slang, KLayout, tclsh and Python 3 with NumPy, pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`.

```
make            # synthesise the sequencer, draw the core, then the front end receiving a -60 dBm tone at typical
make check      # unit tests, then signoff run on every configuration in signoff/, side by side
make layout     # draw the LNA, sampler and hold buffer into build/gds/ and their pictures into doc/img/
make crossings  # the crossing, input-range and mismatch runs outside CI, into doc/crossings.md
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints.

## Layout of the project

| Folder | Contents |
| --- | --- |
| cells/ | one hand-written subcircuit a block, and frontend.spice and bobtrak.spice above them |
| layout/ | the layout script of the drawn core and the measurement of two kit rules on its GDS |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a figure group, and the board's lumped parts |
| measure/ | the hold-drive power measurement |
| scripts/ | sequencer synthesis, its SPICE netlist writer, and the crossings runner |
| crossings/ | the corners of passives against transistors, kept out of signoff/ so that CI does not run them |
| signoff/ | the configuration of the whole macro, one configuration a drawn block, the copy of the locked limits, the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the design review table, the design notes, the crossings table and the layout pictures |
