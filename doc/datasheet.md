# Bobtrak datasheet

Bobtrak is a 433.92 MHz subsampling receiver front end for wake-up radios, a hard macro on IHP SG13G2. The antenna drives an external L-match into a current-reuse LNA, and the LNA drives an external LC tank. A CMOS transmission gate samples the tank onto a 100 fF cap_cmim hold capacitor for a short aperture once every 125 ns, and a PMOS source follower carries the held samples to IFOUT. While the gate holds, a switch of the same size puts 135 fF of cap_cmim on the tank in the hold capacitor's place, so the tank keeps one tuning and one loss whether the sampler tracks or holds. Because 433.92 MHz is 54.24 times the 8 MHz clock, the carrier aliases to a 1.92 MHz IF. A bias that sums a beta multiplier's current with a CTAT current feeds every block, so its outputs hold within 8% of typical at the three corners (start-up bench, landing check), and a sequencer in kit standard cells brings the macro out of power-down and raises READY once the IF has settled.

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

## Ports and supplies

| Port | Direction | Domain | Description |
| --- | --- | --- | --- |
| RFIN | in | VDDA | LNA input, behind the external L-match |
| TANK | inout | VDDA | LNA output after its coupling capacitor, the external tank and the sampler's input |
| CLK | in | VDDD | 8 MHz sampling clock, also the sequencer's clock |
| APSEL | in | VDDA | aperture select, static (0 about 0.43 ns, 1 about 2.6 ns at typical) |
| PD | in | VDDD | power-down, active high, the sequencer's only reset; its falling edge is the release |
| READY | out | VDDD | high once the IF is settled |
| IFOUT | out | VDDA | held IF samples into 1 pF |
| VDDA, VSSA | supply | | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | | sequencer, follows VDDA |

PD must be held high until both supplies are valid. The sequencer has no power-on reset, so with PD low at power-up its flops start in any state and READY can rise before the bias has started. Once PD has been high for one clock, both outputs are defined (sequencer reset test), and BIAS_EN falls within 2 ns of PD whether the clock runs or not.

## Board parts

The match and the tank are external. They were solved on the extracted core at typical with an allowance of 100 fF on each RF pin for its pad and ESD: the match for the least S11 (on the previous 90 nH tank; S11 reads -18.3 to -21.3 dB at the corners with the present one), the tank, with the sampler's hold-state load on it, for the gain from the port to TANK centred on 433.92 MHz (0.03 MHz above it at typical in the landing check). Inductors are taken with Q = 30 and capacitors with Q = 200 at 433.92 MHz. The board's tolerances are under Board tolerances below.

| Part | Value | Q | Place |
| --- | --- | --- | --- |
| LM | 134 nH | 30 | series, port to RFIN |
| CM | 0.44 pF | 200 | RFIN to ground |
| LT | 105 nH | 30 | TANK to ground, which also sets TANK and HOLD at 0 V |
| CT | 0.88 pF | 200 | TANK to ground |

## Board tolerances

Each board part alone at either end of its usual tolerance: the capacitance on RFIN and on TANK by 50 fF, the inductors LM and LT by 2% with their Q kept (`make board` on commit 3c9a82b, extracted core, doc/crossings.md gives every case). S11 is the worst over 433.05 to 434.79 MHz, the gain is the conversion gain at -60 dBm with the short aperture, and the noise figure is the specification's track-state figure.

| Part | S11, typical / slow / fast, dB | Gain, typical / slow / fast, dB | NF, typical / slow / fast, dB |
| --- | --- | --- | --- |
| C on RFIN -50 fF | -12.4 / -15.2 / -10.5 | 33.8 / 33.2 / 31.5 | 18.72 / 17.90 / 20.86 |
| C on RFIN +50 fF | -12.2 / -12.0 / -15.9 | 33.6 / 32.8 / 32.3 | 18.93 / 18.20 / 20.81 |
| C on TANK -50 fF | -9.2 / -9.0 / -10.0 | 32.6 / 34.5 / 29.0 | 20.60 / 18.81 / 23.37 |
| C on TANK +50 fF | -11.5 / -11.3 / -12.2 | 29.4 / 28.5 / 29.3 | 21.05 / 20.79 / 21.95 |
| LM -2% | -16.5 / -21.5 / -14.3 | 34.4 / 33.7 / 32.3 | 18.67 / 17.88 / 20.73 |
| LM +2% | -17.2 / -16.1 / -25.9 | 34.0 / 33.2 / 32.4 | 18.75 / 18.02 / 20.71 |
| LT -2% | -12.0 / -13.0 / -12.2 | 34.5 / 35.2 / 31.0 | 19.24 / 17.84 / 21.85 |
| LT +2% | -15.0 / -14.1 / -17.9 | 32.0 / 30.9 / 31.6 | 19.47 / 19.15 / 20.74 |

One case fails the specification's noise figure: at the fast corner with 50 fF less on TANK it reads 23.37 dB against 22 dB. The tank's centre already sits above the carrier at fast, and 50 fF less moves it further up, so the gain falls by 3.5 dB there. With 50 fF more on TANK at fast (21.95 dB) and with LT 2% low at fast (21.85 dB) the figure is within 0.15 dB of the limit. Every other case meets the specification's limits (S11 at most -7 dB, gain at least 6 dB). The thinnest S11 is -9.0 dB, at slow with 50 fF less on TANK. The tank's parts move S11 as much as the match's, since at the carrier the pair's gate-drain capacitance carries the tank's voltage back to the LNA's input. Parts at their tolerances together were not simulated.

## Operation

Release PD with CLK running. BIAS_EN follows two clocks later, the bias starts within about 0.6 us, and READY rises 46 clocks after BIAS_EN (5.9 us after the release). The IF's DC level is within 5 mV of its final value by then at every corner. The IF is the held sample sequence at 0.24 fs. A host filters IFOUT around 1.92 MHz ahead of its own sampling. The noise figure assumes that filter: a host that samples IFOUT once a clock without it folds the buffer's wideband noise, which the figure does not include.

APSEL chooses the aperture, AP's width above half supply: 0.432 ns with APSEL low and 2.595 ns with APSEL high at typical, 0.387 to 0.507 ns and 2.224 to 2.742 ns over the three corners (aperture bench, landing check). An inverter starved through an rppd into cap_cmim sets both, so they follow the passives' corners. Both stay outside 0.55 to 2.2 ns at the corners, where the hold-drive power's closed form is steep and the tank's charge sharing takes a third of the step into each track. The long aperture gives 0.28, 0.13 and 0.59 dB less conversion gain than the short one at typical, slow and fast, and our hold-state noise figure within 0.16 dB. The specification's track-state noise figure holds the switch on and does not depend on the aperture. The conversion gain and the noise figure are given for both apertures; the wake, supply and model figures use the short one (APSEL = 0).

## Supply current by block

Each block on a supply of its own, awake with the clock running and a -60 dBm tone, averaged over 25 clock periods (datasheet/block_current.sp, `signoff sim datasheet/datasheet.toml block_current` on the files of commit 3c9a82b, extracted LNA, sampler and hold buffer). The bias's figure includes the 4 uA that it sources into the LNA's mirror, and the hold buffer's includes the 2 uA that it sinks into the bias. The aperture generator takes no bias current. The sequencer's VDDD comes from the chip deck of the landing check and is in the results table (supply_current_corners).

| Block | typical, uA | slow, uA | fast, uA |
| --- | --- | --- | --- |
| LNA | 59.5 | 49.4 | 67.9 |
| Bias | 8.55 | 8.05 | 8.85 |
| Hold buffer | 8.10 | 7.50 | 8.49 |
| Aperture generator | 1.59 | 1.37 | 2.05 |
| Sampler | under 0.001 | under 0.001 | under 0.001 |
| Analog total (VDDA) | 77.8 | 66.4 | 87.3 |

## Noise figure

The noise figure is an estimate, because ngspice has no periodic noise analysis. The specification's figure takes .noise at HOLD with the switch held on, sums it over every image k fs +/- 1.92 MHz to 40 GHz with the source's own noise at each image, adds kT/C_H over fs/2 and the buffer's density at 1.92 MHz through the hold's sinc, and divides by the 290 K source's share at 433.92 MHz. Its parts as shares of the noise factor F, from the landing check (the folded part holds the source's noise at every image, the wanted one too, and the switch's own kT/C_H):

| Corner | Gain, source to HOLD | F folded | F kT/C_H | F buffer | NF |
| --- | --- | --- | --- | --- | --- |
| typical | 28.02 dB | 50.61 | 20.41 | 2.83 | 18.68 dB |
| slow | 27.97 dB | 42.80 | 17.43 | 1.82 | 17.93 dB |
| fast | 26.72 dB | 77.54 | 32.82 | 7.08 | 20.70 dB |

At the four crossings of the range that the corners leave out, the worst is 21.58 dB at ff, 1.08 V, 85 C, 0.42 dB inside the limit (`make crossings-noise` on commit 3c9a82b, doc/crossings.md).

We also keep a hold-state estimate of our own, closer to the sampler's real state. It takes .noise at TANK with the switch holding, and refers kT/C_H and the buffer to TANK through the sample transfer (1 - rho) |g| that the sampler deck fits on the transistors at each aperture. It reads 17.18 / 17.25 dB at typical, 16.62 / 16.64 dB at slow and 19.27 / 19.43 dB at fast with the short / long aperture (landing check), and at most 20.18 dB at the four crossings, against our own rows' 21 dB. Both estimates assume the host's filter ahead of its sampling (Operation).

## Results

Every row of the specification at every corner, with the netlists behind it. "Extracted core" means the drawn LNA, sampler and hold buffer as extracted (Magic, capacitance only), with the bias, the aperture generator and the sequencer's kit cells on schematics with junction areas and estimated wire loads. "Model" rows come from the real-number model fitted at that corner by the model bench. Rows of the project's own follow the specification's. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

<!-- results table: written by scripts/datasheet_table.py -->

From the landing check `bash .ci/run` on a clean clone of commit 3c9a82b on 2026-12-27 (signoff 1.6c).

| Row | Limit | Corner | Value | Unit | Status | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Conversion gain, buffer-output IF over port RF amplitude, -60 dBm at 433.92 MHz | at least 6 | typical | 34.32 | dB | met | extracted core |
| Conversion gain, buffer-output IF over port RF amplitude, -60 dBm at 433.92 MHz | at least 6 | slow | 33.51 | dB | met | extracted core |
| Conversion gain, buffer-output IF over port RF amplitude, -60 dBm at 433.92 MHz | at least 6 | fast | 32.46 | dB | met | extracted core |
| S11 over 433.05 to 434.79 MHz, switch holding | at most -7 | typical | -20.22 | dB | met | extracted core |
| S11 over 433.05 to 434.79 MHz, switch holding | at most -7 | slow | -21.27 | dB | met | extracted core |
| S11 over 433.05 to 434.79 MHz, switch holding | at most -7 | fast | -18.29 | dB | met | extracted core |
| Supply current while receiving, 1.2 V, 27 C, typical | at most 100 | typical | 79.03 | uA | met | extracted core |
| Analog power-down current, 1.32 V, 85 C, fast | at most 300 | fast | 68.98 | nA | met | extracted core |
| Release to READY with the IF DC within 5 mV of its final value | at most 10 | typical | 5.894 | us | met | extracted core |
| Release to READY with the IF DC within 5 mV of its final value | at most 10 | slow | 5.894 | us | met | extracted core |
| Release to READY with the IF DC within 5 mV of its final value | at most 10 | fast | 5.894 | us | met | extracted core |
| Noise figure estimate, track-state .noise (switch held on) folded over all sampling images, plus hold kT/C, against source noise in the wanted band | at most 22 | typical | 18.68 | dB | met | extracted core |
| Noise figure estimate, track-state .noise (switch held on) folded over all sampling images, plus hold kT/C, against source noise in the wanted band | at most 22 | slow | 17.93 | dB | met | extracted core |
| Noise figure estimate, track-state .noise (switch held on) folded over all sampling images, plus hold kT/C, against source noise in the wanted band | at most 22 | fast | 20.7 | dB | met | extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures | at least -20, at most 20 | typical apsel=0 | 8.214 | % | met | extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures | at least -20, at most 20 | typical apsel=1 | 1.107 | % | met | extracted core |
| Model against transistors, conversion gain | at least -1, at most 1 | typical | 0.2732 | dB | met | model fitted on the extracted core |
| Model against transistors, conversion gain | at least -1, at most 1 | slow | 0.471 | dB | met | model fitted on the extracted core |
| Model against transistors, conversion gain | at least -1, at most 1 | fast | -0.2511 | dB | met | model fitted on the extracted core |
| Whole circuit with its sequencer, from power-down to a received -60 dBm tone, conversion gain | at least 6 | typical | 32.03 | dB | met | extracted core |
| Whole circuit with its sequencer, every corner, conversion gain | at least 6 | typical | 32.03 | dB | met | extracted core |
| Whole circuit with its sequencer, every corner, conversion gain | at least 6 | slow | 30.86 | dB | met | extracted core |
| Whole circuit with its sequencer, every corner, conversion gain | at least 6 | fast | 31.63 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 1 | 34.65 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 2 | 34.39 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 3 | 34.56 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 4 | 34.03 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 5 | 34.28 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 6 | 34.05 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 7 | 34.33 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 8 | 34.09 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 9 | 34.88 | dB | met | extracted core |
| Conversion gain over mismatch at the typical corner | at least 6 | typical sample 10 | 34.97 | dB | met | extracted core |
| Bias start-up from enable and from a supply ramp, to within 5% of its final current | at most 10 | typical | 0.3721 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp, to within 5% of its final current | at most 10 | slow | 0.4097 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp, to within 5% of its final current | at most 10 | fast | 0.3755 | us | met | schematic bias |
| LNA between its match and tank, ring-down after a kick, late over early amplitude | at most -20 | typical | -25.69 | dB | met | extracted core |
| LNA between its match and tank, ring-down after a kick, late over early amplitude | at most -20 | slow | -20.94 | dB | met | extracted core |
| LNA between its match and tank, ring-down after a kick, late over early amplitude | at most -20 | fast | -21.9 | dB | met | extracted core |
| Sequencer self-checking bench around the model, failures | at most 0 | typical | 0 |  | met | RTL and model |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | typical | 0 |  | met | RTL and model |
| Sequencer through the stock flow, routing violations | at most 0 | typical | 0 |  | met | stock flow |
| Sequencer worst slack at the slow library with 5% derate | at least 0 | typical | 0.2998 | ns | met | stock flow |
| Sequencer worst slack at the fast library with 5% derate | at least 0 | typical | 0.1255 | ns | met | stock flow |
| IF DC level, untrimmed | no limit | typical | 438.7 | mV | measured (stretch) | extracted core |
| IF DC level, untrimmed | no limit | slow | 500.4 | mV | measured (stretch) | extracted core |
| IF DC level, untrimmed | no limit | fast | 360.6 | mV | measured (stretch) | extracted core |
| IF DC offset over mismatch, untrimmed, one sigma | no limit | typical, sigma of 10 samples | 2.759 | mV | measured (stretch) | extracted core |
| Noise figure, stretch, on the track-state estimate | at most 16 | typical | 18.68 | dB | missed (stretch) | extracted core |
| Noise figure, stretch, on the track-state estimate | at most 16 | slow | 17.93 | dB | missed (stretch) | extracted core |
| Noise figure, stretch, on the track-state estimate | at most 16 | fast | 20.7 | dB | missed (stretch) | extracted core |
| OOK sensitivity on the model at 1e-3 bit error rate, 10 kb/s | at most -98 | typical | -99.78 | dBm | met (stretch) | model |
| Conversion gain with the long aperture (APSEL = 1), -60 dBm at 433.92 MHz | at least 6 | typical | 34.04 | dB | met | extracted core |
| Conversion gain with the long aperture (APSEL = 1), -60 dBm at 433.92 MHz | at least 6 | slow | 33.38 | dB | met | extracted core |
| Conversion gain with the long aperture (APSEL = 1), -60 dBm at 433.92 MHz | at least 6 | fast | 31.87 | dB | met | extracted core |
| Noise figure on a 290 K source with the short aperture, 1 dB inside the specification's limit | at most 21 | typical | 17.18 | dB | met | extracted core |
| Noise figure on a 290 K source with the short aperture, 1 dB inside the specification's limit | at most 21 | slow | 16.62 | dB | met | extracted core |
| Noise figure on a 290 K source with the short aperture, 1 dB inside the specification's limit | at most 21 | fast | 19.27 | dB | met | extracted core |
| Noise figure on a 290 K source with the long aperture, 1 dB inside the specification's limit | at most 21 | typical | 17.25 | dB | met | extracted core |
| Noise figure on a 290 K source with the long aperture, 1 dB inside the specification's limit | at most 21 | slow | 16.64 | dB | met | extracted core |
| Noise figure on a 290 K source with the long aperture, 1 dB inside the specification's limit | at most 21 | fast | 19.43 | dB | met | extracted core |
| Centre of the gain from the port to TANK, against 433.92 MHz, on the extracted core with the board | at least -1, at most 1 | typical | 0.031 | MHz | met | model fitted on the extracted core |
| IF DC within 5 mV of its final value before READY rises, margin | at least 0 | typical | 4.625 | us | met | extracted core |
| IF DC within 5 mV of its final value before READY rises, margin | at least 0 | slow | 4.5 | us | met | extracted core |
| IF DC within 5 mV of its final value before READY rises, margin | at least 0 | fast | 4.875 | us | met | extracted core |
| LNA output and gate within 5% of their final values before READY rises, margin | at least 0 | typical | 3.375 | us | met | extracted core |
| LNA output and gate within 5% of their final values before READY rises, margin | at least 0 | slow | 2.25 | us | met | extracted core |
| LNA output and gate within 5% of their final values before READY rises, margin | at least 0 | fast | 4.25 | us | met | extracted core |
| Analog power-down current with the clock running, slow corner | at most 300 | slow | 0.08881 | nA | met | extracted core |
| Analog power-down current with the clock running, typical corner | at most 300 | typical | 1.488 | nA | met | extracted core |
| Wake aborted by power-down mid-count, READY high before the second release | at most 0 | typical | 0 |  | met | extracted core |
| Wake aborted by power-down mid-count, READY high before the second release | at most 0 | slow | 0 |  | met | extracted core |
| Wake aborted by power-down mid-count, READY high before the second release | at most 0 | fast | 0 |  | met | extracted core |
| Wake aborted by power-down mid-count, rising edges of READY over the run | at least 1, at most 1 | typical | 1 |  | met | extracted core |
| Wake aborted by power-down mid-count, rising edges of READY over the run | at least 1, at most 1 | slow | 1 |  | met | extracted core |
| Wake aborted by power-down mid-count, rising edges of READY over the run | at least 1, at most 1 | fast | 1 |  | met | extracted core |
| Wake aborted by power-down mid-count, second release to READY | at most 10 | typical | 5.895 | us | met | extracted core |
| Wake aborted by power-down mid-count, second release to READY | at most 10 | slow | 5.895 | us | met | extracted core |
| Wake aborted by power-down mid-count, second release to READY | at most 10 | fast | 5.895 | us | met | extracted core |
| Conversion gain of the model fitted at the corner, -60 dBm at 433.92 MHz | at least 6 | typical | 34.6 | dB | met | model fitted on the extracted core |
| Conversion gain of the model fitted at the corner, -60 dBm at 433.92 MHz | at least 6 | slow | 33.98 | dB | met | model fitted on the extracted core |
| Conversion gain of the model fitted at the corner, -60 dBm at 433.92 MHz | at least 6 | fast | 32.2 | dB | met | model fitted on the extracted core |
| Noise figure of the model fitted at the corner, from its own output noise and gain | at most 22 | typical | 17.78 | dB | met | model fitted on the extracted core |
| Noise figure of the model fitted at the corner, from its own output noise and gain | at most 22 | slow | 17.21 | dB | met | model fitted on the extracted core |
| Noise figure of the model fitted at the corner, from its own output noise and gain | at most 22 | fast | 19.87 | dB | met | model fitted on the extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures, slow and fast | at least -20, at most 20 | slow apsel=0 | 12.52 | % | met | extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures, slow and fast | at least -20, at most 20 | slow apsel=1 | 3.121 | % | met | extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures, slow and fast | at least -20, at most 20 | fast apsel=0 | 3.411 | % | met | extracted core |
| Hold-drive power at A = 100 mV against the closed form with the simulated r, both apertures, slow and fast | at least -20, at most 20 | fast apsel=1 | -5.812 | % | met | extracted core |
| Short aperture (APSEL = 0), AP above half supply, within 0.75 to 1.25 of its typical 0.432 ns | at least 0.324, at most 0.54 | typical | 0.4315 | ns | met | extracted core |
| Short aperture (APSEL = 0), AP above half supply, within 0.75 to 1.25 of its typical 0.432 ns | at least 0.324, at most 0.54 | slow | 0.5074 | ns | met | extracted core |
| Short aperture (APSEL = 0), AP above half supply, within 0.75 to 1.25 of its typical 0.432 ns | at least 0.324, at most 0.54 | fast | 0.3869 | ns | met | extracted core |
| Long aperture (APSEL = 1), AP above half supply, within 0.75 to 1.25 of its typical 2.592 ns | at least 1.944, at most 3.24 | typical | 2.595 | ns | met | extracted core |
| Long aperture (APSEL = 1), AP above half supply, within 0.75 to 1.25 of its typical 2.592 ns | at least 1.944, at most 3.24 | slow | 2.742 | ns | met | extracted core |
| Long aperture (APSEL = 1), AP above half supply, within 0.75 to 1.25 of its typical 2.592 ns | at least 1.944, at most 3.24 | fast | 2.224 | ns | met | extracted core |
| Long aperture over short aperture at the same corner | at least 1.6 | typical | 6.014 |  | met | extracted core |
| Long aperture over short aperture at the same corner | at least 1.6 | slow | 5.404 |  | met | extracted core |
| Long aperture over short aperture at the same corner | at least 1.6 | fast | 5.748 |  | met | extracted core |
| LNA self-bias loop, phase margin by double injection where R2 ends on GP | at least 60 | typical | 67.86 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection where R2 ends on GP | at least 60 | slow | 70.53 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection where R2 ends on GP | at least 60 | fast | 64.75 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 1 | 68.68 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 2 | 69.56 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 3 | 68.42 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 4 | 68.04 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 5 | 67.36 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 6 | 68.14 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 7 | 67.59 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 8 | 67.79 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 9 | 67.7 | deg | met | extracted core |
| LNA self-bias loop, phase margin by double injection over mismatch | at least 45 | typical sample 10 | 68.21 | deg | met | extracted core |
| Bias outputs after start-up from enable and from both supply ramps, lowest ratio to the design value | at least 0.8 | typical | 0.9984 |  | met | schematic bias |
| Bias outputs after start-up from enable and from both supply ramps, lowest ratio to the design value | at least 0.8 | slow | 0.9312 |  | met | schematic bias |
| Bias outputs after start-up from enable and from both supply ramps, lowest ratio to the design value | at least 0.8 | fast | 1.037 |  | met | schematic bias |
| Bias outputs after start-up from enable and from both supply ramps, highest ratio to the design value | at most 1.2 | typical | 1.001 |  | met | schematic bias |
| Bias outputs after start-up from enable and from both supply ramps, highest ratio to the design value | at most 1.2 | slow | 0.9352 |  | met | schematic bias |
| Bias outputs after start-up from enable and from both supply ramps, highest ratio to the design value | at most 1.2 | fast | 1.044 |  | met | schematic bias |
| Bias outputs at the fast corner, lowest ratio to the design value | at least 0.9 | fast | 1.037 |  | met | schematic bias |
| Bias outputs at the fast corner, highest ratio to the design value | at most 1.1 | fast | 1.044 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 1 | 0.9365 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 2 | 0.9742 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 3 | 0.9867 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 4 | 0.9374 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 5 | 0.9509 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 6 | 0.9858 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 7 | 0.9584 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 8 | 0.9573 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 9 | 1.009 |  | met | schematic bias |
| Bias outputs over mismatch, lowest ratio to the design value | at least 0.8 | typical sample 10 | 0.9863 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 1 | 1.064 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 2 | 1.038 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 3 | 1.047 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 4 | 1.039 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 5 | 1.029 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 6 | 1.03 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 7 | 0.9851 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 8 | 1.018 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 9 | 1.043 |  | met | schematic bias |
| Bias outputs over mismatch, highest ratio to the design value | at most 1.2 | typical sample 10 | 1.016 |  | met | schematic bias |
| Bias outputs at slow process and 1.08 V, 85 C, lowest ratio to the design value | at least 0.8 | slow temp=85 | 0.9333 |  | met | schematic bias |
| Bias outputs at slow process and 1.08 V, 85 C, highest ratio to the design value | at most 1.2 | slow temp=85 | 0.9361 |  | met | schematic bias |
| Bias outputs at fast process and 85 C, 1.08 V, lowest ratio to the design value | at least 0.8 | fast vdd=1.08 | 1.001 |  | met | schematic bias |
| Bias outputs at fast process and 85 C, 1.08 V, highest ratio to the design value | at most 1.2 | fast vdd=1.08 | 1.003 |  | met | schematic bias |
| Bias CTAT loop through XMA and the follower XMB, phase margin by double injection at the gate of XMB | at least 60 | typical | 68.49 | deg | met | schematic bias |
| Bias CTAT loop through XMA and the follower XMB, phase margin by double injection at the gate of XMB | at least 60 | slow | 67.34 | deg | met | schematic bias |
| Bias CTAT loop through XMA and the follower XMB, phase margin by double injection at the gate of XMB | at least 60 | fast | 74.67 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 1 | 69.07 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 2 | 69.04 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 3 | 67.94 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 4 | 68.58 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 5 | 68.45 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 6 | 67.85 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 7 | 67.77 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 8 | 68.34 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 9 | 67.87 | deg | met | schematic bias |
| Bias CTAT loop, phase margin by double injection at the gate of XMB over mismatch | at least 45 | typical sample 10 | 68.17 | deg | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency by double injection at the gate of XMPA | at most -3 | typical | -6.572 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency by double injection at the gate of XMPA | at most -3 | slow | -6.665 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency by double injection at the gate of XMPA | at most -3 | fast | -6.443 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 1 | -6.637 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 2 | -6.336 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 3 | -6.762 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 4 | -6.365 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 5 | -6.469 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 6 | -6.593 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 7 | -6.088 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 8 | -6.544 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 9 | -6.488 | dB | met | schematic bias |
| Bias beta multiplier, largest positive loop gain over frequency over mismatch | at most -3 | typical sample 10 | -6.568 | dB | met | schematic bias |
| Supply current while receiving after a wake by the sequencer, VDDA and VDDD, every corner | at most 100 | typical | 78.96 | uA | met | extracted core |
| Supply current while receiving after a wake by the sequencer, VDDA and VDDD, every corner | at most 100 | slow | 67.36 | uA | met | extracted core |
| Supply current while receiving after a wake by the sequencer, VDDA and VDDD, every corner | at most 100 | fast | 89.22 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 1 | 78.38 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 2 | 79.17 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 3 | 80.54 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 4 | 75.12 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 5 | 75.94 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 6 | 75.25 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 7 | 77.28 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 8 | 74.13 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 9 | 83.74 | uA | met | extracted core |
| Analog supply current while receiving over mismatch at typical, VDDA of the awake front end, at most 100 uA less 2 uA for the sequencer | at most 98 | typical sample 10 | 83.5 | uA | met | extracted core |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 1 | 0.3618 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 2 | 0.365 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 3 | 0.3755 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 4 | 0.3614 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 5 | 0.374 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 6 | 0.3585 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 7 | 0.3554 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 8 | 0.3706 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 9 | 0.3568 | us | met | schematic bias |
| Bias start-up from enable and from a supply ramp over mismatch, to within 5% of its final current | at most 10 | typical sample 10 | 0.3726 | us | met | schematic bias |
| LNA, worst distance from any point of N+ outside NWell to a substrate tie (LU.b) | at most 20 | typical | 8.5 | um | met | drawn GDS |
| LNA, least space beside a wide metal line less the rule there | at least 0 | typical | 0.36 | um | met | drawn GDS |
| Sampler, worst distance from any point of N+ outside NWell to a substrate tie (LU.b) | at most 20 | typical | 5.4 | um | met | drawn GDS |
| Sampler, least space beside a wide metal line less the rule there | at least 0 | typical | 99 | um | met | drawn GDS |
| Hold buffer, worst distance from any point of N+ outside NWell to a substrate tie (LU.b) | at most 20 | typical | 0 | um | met | drawn GDS |
| Hold buffer, least space beside a wide metal line less the rule there | at least 0 | typical | 99 | um | met | drawn GDS |
| LNA between its match and tank, S11 over 433.05 to 434.79 MHz, current from the bias cell | at most -7 | typical | -19.02 | dB | met | extracted lna |
| LNA between its match and tank, S11 over 433.05 to 434.79 MHz, current from the bias cell | at most -7 | slow | -21.61 | dB | met | extracted lna |
| LNA between its match and tank, S11 over 433.05 to 434.79 MHz, current from the bias cell | at most -7 | fast | -17.53 | dB | met | extracted lna |
| Sampler, worst held value against the input at the sampling instant, 100 mV tone at 1.92 MHz, long aperture from the aperture generator | at most 5 | typical | 1.522 | mV | met | extracted sampler |
| Sampler, worst held value against the input at the sampling instant, 100 mV tone at 1.92 MHz, long aperture from the aperture generator | at most 5 | slow | 1.742 | mV | met | extracted sampler |
| Sampler, worst held value against the input at the sampling instant, 100 mV tone at 1.92 MHz, long aperture from the aperture generator | at most 5 | fast | 2.44 | mV | met | extracted sampler |
| Hold buffer, gain from HOLD to IFOUT at 1.92 MHz into 1 pF, IB_BUF from the bias cell | at least -1 | typical | -0.2059 | dB | met | extracted holdbuf |
| Hold buffer, gain from HOLD to IFOUT at 1.92 MHz into 1 pF, IB_BUF from the bias cell | at least -1 | slow | -0.1989 | dB | met | extracted holdbuf |
| Hold buffer, gain from HOLD to IFOUT at 1.92 MHz into 1 pF, IB_BUF from the bias cell | at least -1 | fast | -0.2296 | dB | met | extracted holdbuf |

<!-- end of results table -->

## Curves

The curves come from `make datasheet` (scripts/datasheet_plots.py) on 2026-12-27, on the files of commit 3c9a82b, the circuits of the landing check, with its own runs in build/datasheet. Each picture names its source and runs.

![S11](img/ds_s11.png)

S11 on the extracted core stays under -18.2 dB across the band at every corner (-20.22, -21.27 and -18.29 dB at typical, slow and fast).

![Gain against level](img/ds_gain_level.png)

The model is linear. The transistors follow it within 0.66 dB up to -40 dBm at typical, part from it by 1 dB near -39.2 dBm, and lose the hold at -30 dBm (8.2 dB of gain), where negative tank swings open the switch's NMOS in hold.

![Gain across the band](img/ds_gain_band.png)

Across 433.05 to 434.79 MHz the model's gain moves by 0.20 dB (34.40 to 34.60 dB), with the tank centred on the carrier. Only the carrier's point is checked on transistors (34.32 dB, 0.28 dB under the model).

![Noise figure](img/ds_noise.png)

The picture gives the specification's track-state figure by its parts, as under Noise figure. The folded part, the source's noise at every image with the circuit's own and the switch's kT/C_H, is the largest at every corner, and the added kT/C_H the next (50.6 and 20.4 at typical, 42.8 and 17.4 at slow, 77.5 and 32.8 at fast).

![Wake](img/ds_wake.png)

![Sensitivity](img/ds_sensitivity.png)

The sensitivity curve runs the model with its typical fit, the folded noise as one seeded Gaussian sample a clock, 10 kb/s OOK and a detector that takes each bit's IF energy at 1.92 MHz against the record's mean energy. Bit error rates from 20,000 bits cross 1e-3 at -99.78 dBm in this run. The ook bench of the sign-off searches the same crossing with 2,000 bits a level first, and its figure is in the table.

The layouts of the drawn core:

![LNA](img/lna.png)

![Sampler](img/sampler.png)

![Hold buffer](img/holdbuf.png)

## Input range, power-down and offset

- Input range (conv at -60 to -30 dBm, `make crossings` on commit 3c9a82b, extracted core): against -60 dBm the gain falls 0.38 dB at -40 dBm at typical and 1.17 dB at fast, so the 1 dB point lies between -40 and -35 dBm at typical (2.54 dB down at -35 dBm on the datasheet's curve) and between -50 and -40 dBm at fast. At -30 dBm the hold is lost (8.2 dB of gain at typical, -0.5 dB at fast, the IF's DC level down from 439 to 146 mV at typical), because negative tank swings open the switch's NMOS in hold.
- Power-down current: 69.0 nA at fast, 1.32 V and 85 C, under the 300 nA limit, 1.49 nA at typical and 0.089 nA at slow (pd bench, landing check), and at most 69.0 nA at the crossings (`make crossings`). The clock may keep running in power-down. In power-down the sampler tracks the tank, which the tank inductor holds at ground.
- PD at power-up: PD must be high until both supplies are valid, because the sequencer has no power-on reset.
- IF DC level, untrimmed: 439 mV at typical, 500 mV at slow and 361 mV at fast, with a sigma of 2.8 mV over ten mismatch samples at typical (conv, landing check). A host should take the IF AC-coupled or subtract a measured DC.

## Not met and not run

- The aperture rows hold each width within 0.75 to 1.25 of its typical value at the three corners, but the crossings of passives against transistors leave them: 0.295 and 1.89 ns (0.68 and 0.73 of typical) at ss, 1.08 V, -20 C with bcs passives, and a short width of 0.550 ns (1.27) at ff, 1.32 V, 85 C with wcs passives (`make crossings`, doc/crossings.md). The widths follow the passives' R C. The hold-drive power stays within 20% at both, -10.8% and -12.4% at worst.
- The bias outputs at ff with wcs passives read 0.82 of design at 1.32 V and 0.79 at 1.08 V, under the 0.9 and 0.8 that our own rows hold at the fast corner, from the rppd's spread (`make crossings`).
- The noise figure's stretch target of 16 dB is missed at every corner by the specification's track-state figure (17.93 dB at best, slow). Our own rows hold the hold-state estimate at 21 dB or less at every corner with each aperture.
- The aborted-wake bench is a known numerical weakness: on the same circuit, ngspice stops it with a time step too small under some settings and runs it through under others, and a step across the reset's release can leave a flop in a false state (design notes, Benches). It runs by the trapezoidal rule at reltol = 1e-3 with ngspice's default absolute tolerances, and lands a step every 25 ps around each PD edge, as the wake bench does.
- Every configuration that simulates the aperture generator raises ngspice's iteration limit (itl1 = 2000), because the operating point at ss and -20 C otherwise fails through the generator's inverter chains (design notes, Aperture generator).
- The chip deck integrates by the trapezoidal rule at trtol = 1 to keep the wake on long steps. In the landing check it reads the conversion gain at typical 2.27 dB under the conv deck (31.42 against 33.69 dB). On the second release's circuit it read 0.35 dB under conv, and 0.45 dB under the same rule at trtol = 0.25 (design notes, Verification time). The larger gap of this release was not taken apart.
- The specification's noise figure fails at the fast corner with 50 fF less on TANK, 23.37 dB against 22 dB (Board tolerances). It is not mended in this release.
- The board's tolerances were run one part at a time; parts at their tolerances together were not.
- `make powerdown` on commit 3c9a82b gave READY on the right clock and met every row in 47 of its 48 runs (doc/crossings.md): READY 5.894 us after the release in every wake, and in every aborted wake that ran through READY low under PD and one rise 5.895 us after the second release. The aborted wake at tt, 1.08 V, 85 C stopped with a time step too small at 8.395 us and gave no figure, the deck's known numerical weakness on another case (design notes, Noise figure in the track state).
- The benches drive PD through 1 kOhm with no pad capacitance. A trial with 0.2 pF on PD gave, in one aborted wake at ff, 1.32 V, -20 C on gear, a READY 24 clocks after the second BIAS_EN instead of 46, as if the count had kept its state through the reset; whether the solver or the circuit is at fault was not shown (design notes, Benches). The macro's pins and pads are not assembled yet.
- The noise figure's seeded transient check last ran on the previous release (`make noise-check` on commit 1b503b7), once, at typical, outside CI, and was not run on the hold-state load and the 105 nH tank. It checks the hold-state estimate's folded part, with which it agreed within 0.39 dB, about one sigma of its mean. It cannot check kT/C_H or the buffer's share, because the devices are silent in transient, and it does not check the track-state figure.
- A differential sampler and a 2.4 GHz variant are not part of this release.
