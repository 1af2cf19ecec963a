# Design notes

Each entry is a failure met while the first cut was built or the core was drawn, with its cause and the fix.

The block figures below come from each block's own decks, run with `signoff sim` at typical, slow and fast while the first cut was built; those decks are not kept. Figures of the rows come from the landing check that the README names, and the hold-drive power attempts from hdp runs at typical.

## LNA

- The mirror gave about 17 instead of 14 (86 uA). The output sits about 0.35 V above the diode, and at L = 0.5 um channel-length modulation adds about 20%. We went to L = 0.7 um and 12 diode fingers in the main device, which gives 72 uA at typical.
- S11 fell from -28 dB to -17 dB after the tank was retuned. The impedance at RFIN follows the tank's phase through the gate-drain capacitance, so the match was solved again after the final tank tuning.
- A single bias resistor from the output to the PMOS gate fed the output back to the input. It is split into two rhigh of about 107 kOhm with 0.5 pF to VDDA at the middle.
- Placing the 2 pF bypass on the gate side of R_g shunts the input and leaves S11 near -0.3 dB. This slip is kept as the planted fault of the s11 row.
- The PMOS self-bias loop (107 kOhm, 0.5 pF at FB, 107 kOhm) had 26.5 dB of loop gain and 20 degrees of phase margin at typical on the extracted LNA (lna_loop bench), and a current step into GP rang at 2.9 MHz. R2 from FB to GP is now 10 kOhm and FB has 30 pF of PMOS gate capacitance to VDDA, which is inverted at every corner. The plan's 20 pF gave 60.5 degrees at typical and 56.7 degrees at fast on the schematic, because the second pole sits at OUT, where XCO's 5 pF reaches a TANK that the tank inductor shorts at these frequencies. The margin also falls with the LNA's current (61, 65 and 68 degrees at fast for 3.2, 4.8 and 7.4 uA into IB_LNA), so it rests on the held bias.
- A smaller R2 loads GN through XCP. 5 kOhm bought about 2.5 degrees for 1.5 dB of tank gain, against 0.8 dB at 10 kOhm (schematic). On the extracted LNA with the new bias, 10 kOhm costs 1.4 dB of tank gain and raises the noise figure from 18.8 to 19.4 dB at typical.
- The loop bench's first fallback, a current step into GP, read the first overshoot of GP and reported a damping of 0.18 on a well-damped loop, because GP first charges through R2 before the loop acts. The step mode now takes the decay between later ringing peaks, and runs only when asked.
- The kit's .spiceinit reads PDK, which the shell may set to another kit, so ngspice found no PSP model. The loop benches set PDK=ihp-sg13g2 for their own ngspice, as the model bench does.

## Bias

- The start-up pull-up, a single 0.3/20 um PMOS, drew 0.54 uA at all times. A stack of two 0.15/20 um devices draws 0.14 uA.
- With a 52 kOhm resistor each core branch ran 1.37 uA. The rppd was lengthened to 128 um (67 kOhm) for 1.02 uA.
- The NMOS sink mirrors gave 2.3 times instead of 2. The diode sits at 0.28 V and the outputs near 0.7 V, so the output units were narrowed to 1.7 um.
- The first release's outputs ran from 0.52 times typical at the slow corner to 1.48 times at the fast corner (beta multiplier with a resistor that moves 10% and a core in moderate inversion from -20 to 85 C). Longer and wider core devices did not reduce it. The second release sums the core with a CTAT branch (XMA's gate-source voltage across a second rppd, forced by the follower XMB) about 48 to 52, and every output mirrors the sum. The figures below come from `signoff sim` runs of the start-up and bias loop benches at the three corners and the crossings, with a private configuration for typical transistors against wcs and bcs passives.
- An rhigh in the CTAT branch gave a flat branch current (0.549, 0.546 and 0.521 uA at -20, 27 and 85 C), because its -2300 ppm/K cancels the gate-source voltage's slope, and its outputs ran from 0.79 to 1.26 of typical. The rppd (+170 ppm/K) gives 0.726, 0.634 and 0.502 uA. Its spread of about 10% scales both branches alike and stays in the outputs (0.90 with wcs passives, 1.13 with bcs).
- A PMOS series switch between a PMOS diode and its NMOS has only V(PG) of gate drive. At slow and -20 C the CTAT branch built that way sat at 0.07 uA. The diode branches now switch at their foot with NMOS (XSW1, XSWB, XSWD).
- Below 1 uA the lv NMOS has a poor output resistance. W/L = 1 devices gained 48% from 0.4 to 0.9 V of drain at L = 1 um and 20% at L = 8 um, and the core moved 9% from 1.08 to 1.32 V at fast. XMC1 and XMC2 now hold the pair's drains at the diode's level, the sum and output mirrors are 0.5/8 um in strong inversion, and the sums use PMOS copies. The outputs still gain about 4% from 1.08 to 1.32 V at fast.
- A core pair at W/L = 8 sat NG at 0.07 V at fast and left the pair in its linear region. W/L = 2 keeps NG near 0.15 V.
- The CTAT loop (XMA's drain D driving the follower XMB, whose source sets XMA's gate) had 27 dB of loop gain and 33 degrees of phase margin (bias loop bench, typical). A 180 fF cap_cmim from D to VSSA makes D the dominant pole, for 67 to 75 degrees over the corners. The core's own loop is positive feedback at about -6.5 dB and never reaches unity.
- Without its own start-up the CTAT branch still leaves zero current by leakage, in 9.5 us at typical and 0.7 us at fast, and never at slow. The planted fault that removes it is therefore caught at slow.

## Aperture generator

- The first aperture was 1.68 ns instead of 0.5 ns. The 2 uA starving current was too little for 0.3 um inverters, so the inverters went to minimum width and the mirror ratio to five.
- With 0.25 um starving devices the aperture grew to 4.6 ns, because the 1 um diode sat in weak inversion while the short copies had a higher threshold. All starving devices now share the diode's length and scale by width.
- An NMOS-only switch on the APSEL capacitor charged it only to VDD - Vt, so the long/short ratio ran from 1.6 to 2.9 over corners. A transmission gate and a smaller capacitor give 1.8 to 2.4.
- The 1:4 branch to the NMOS bias diode cost 0.6 uA, so it was cut to 0.14 uA with wider starving NMOS devices.

- The second release gives every starving copy its diode's length (1 um) and builds each copy from fingers of exactly the diode's width. A first try with one 0.4 um diode finger against one 2.8 um copy gave ratios of 7.7, 9.5 and 6.5 at typical, slow and fast instead of 7, because narrow devices have their own threshold. With fingers the NMOS copy gives 7.07, 6.76 and 7.37 uA from an ideal 2 uA sink (the earlier 5 um diode gave 7.13, 9.66 and 5.69 uA).
- With copies that track and a bias that holds, the apertures still stretched at slow (0.745 and 1.430 ns against 0.499 and 1.051 ns at typical, 0.381 and 0.895 ns at fast). In a starved chain each stage waits for the previous ramp to cross the next device's threshold, so the delay goes roughly as C Vth / I, and every stage slowed 1.4 to 1.55 times at slow.
- The fourth release starves one inverter through an rppd (40 kOhm) into RAMP and ends the aperture with a threshold inverter that switches at 0.51 to 0.53 of VDDA at every corner, so the widths follow R C. The bias's IB_AP output and the generator's starving mirrors are gone. Each step below is an `aperture` run (benches/aperture.sp, both settings side by side) at typical, slow and fast on the schematic generator; the figures are short and long width and their ratio to typical.
  1. A cap_cmim charged by a 10 uA copy of IB_AP and ended by the threshold inverter: the short width 1.53 times typical at slow. The bias current goes roughly as 1/R, so this is an R C delay with a threshold term added.
  2. The RC stage with five inverters on the start path against three after RAMP: 0.473 and 2.608 ns at typical, 1.33 and 1.05 at slow, 0.84 and 0.88 at fast.
  3. Two matched RC lines, the start line with 8 fF and the end line with 8 fF plus the aperture's capacitance, so that the inverter delays and the threshold crossings cancel: 1.32 at slow for the short width, and the operating point failed at ss, -20 C.
  4. Threshold inverters skewed towards the PMOS (1.6/0.3 um) on step 2: 0.85 at fast, still 1.33 at slow.
  5. Runs at one corner of each kind on the circuit of step 6 with a 1 um gate on the long capacitor: the passives alone at wcs (tt, 1.2 V, 27 C) give 1.18 and 1.20, and the transistors alone at slow (ss, 1.08 V, -20 C, typical passives) 1.02 and 0.865. The passives' +/-10% in R and in C set most of the spread, and the long width fell at ss because the 1 um gate no longer let the 64 fF follow RAMP. The gate is now 2 um.
  6. Eleven inverters on the start path. At ss and cold their delay grows by about as much as the threshold inverter's slower crossing of the ramp, so the short width keeps to the passives' spread. With 7 fF and 64 fF on RAMP: 0.432 and 2.592 ns at typical, 1.17 and 1.06 at slow, 0.90 and 0.86 at fast, a ratio of 5.4 to 6.0, APB ahead of AP by 32 to 67 ps and after it by 38 to 94 ps. The generator draws 1.5 and 2.4 uA at typical for the two settings, and 2.0 and 3.5 uA at fast, against 3.8 uA for the starved chain. The own rows aperture_short, aperture_long and aperture_ratio hold these widths within 0.75 to 1.25 of typical at every corner.
- In the landing check of commit 3528479 the power-down current at fast is 67.4 nA against 44.9 nA with the starved chain, under the 300 nA limit. The RC generator has more gates held in power-down (the start path's eleven inverters and the 2 um gate on the long capacitor), and no run split the 22 nA between them. The awake supply current fell from 81.2 to 79.0 uA at typical, because the generator takes no bias current.
- The crossings of passives against transistors move the widths the other way, 0.68 and 0.73 of typical at ss, 1.08 V, -20 C with bcs passives and 1.27 for the short width at ff, 1.32 V, 85 C with wcs passives (`make crossings`; the Crossings section below).
- With the RC stage, the operating point at ss and -20 C failed in most decks that hold the generator, and which ones failed changed with unrelated edits (a resistor's length by 0.1 um, a second copy of the block). There the direct Newton pass, the gmin steps and the source steps each fail within ngspice's default of 100 iterations, and the solution ends in NaN. The same ten failing decks all solve with itl1 = 2000, which bounds the iterations only, so every configuration that simulates the generator sets it in its [spice] options.

- The start-up bench found no operating point with EN low at ss, 1.32 V and -20 C. Case 1 alone failed the same way, and a 1 GOhm test resistor on LONG alone let it solve. LONG, the long-aperture capacitor's node, sits behind an off transmission gate whenever APSEL is low, so only femtoamperes set it (two solved points put it at 0.26 mV and 0.96 V). XM31K, a minimum PMOS gated by APSEL, now holds LONG at VDDA, DELAY1's idle level, and XC1 went from 1.77 to 1.74 um to give back the keeper's junction. The crossing starts in 0.316 us (`signoff sim` of startup on the extracted core; the test resistors went on op-only copies of its generated deck).
- The pd deck stopped at typical on a falling clock edge at 1.583 us, at vddsamp#branch. In power-down HOLD sat behind the off switch and climbed from the deck's .ic of 0 V by 0.29 mV/us on about 33 fA of well leakage. In power-down the generator now holds AP high (XM37K pulls PULSEB low, XM34E cuts XM34's pull-up), so the NMOS switch ties HOLD to TANK, which the tank inductor grounds, and nothing is added on HOLD. The .ic on HOLD and LONG is gone from the deck. The deck then stopped at the same edge at vddbuf#branch, one of the separate supplies of the copy of every block that printed each block's share. Those supplies carried picoamperes through the 30 pF and 1.2 pF of MOS capacitance in the LNA and the buffer, and in the last steps before both stops their currents jumped by nanoamperes while no analog node moved by more than nanovolts. The copy is dropped, so the deck no longer splits the current by block, and pd runs at every corner: 1.00 nA at typical, 0.059 nA at slow and 44.9 nA at fast, against 0.042 nA at slow and 46.7 nA at fast with the .ic. With the copy still in place the new presets added 17 pA at slow, all of it in the aperture generator. hdp at typical reads +7.014% and -17.820% against +7.243% and -17.688% on the same deck before, with the long aperture at 1.0485 against 1.0500 ns, and wake and wake_abort at typical are unchanged (`signoff sim` runs of pd, hdp, wake and wake_abort on the extracted core, commit 4449c93).

- The three devices added for the power-down states shift the mismatch draws of every device after the aperture generator in a netlist, so every mismatch row now reads other samples. In the start-up bench the enable case's bias, which comes first, reads the same ratios sample by sample, while the two supply-ramp cases read new ones. Over the new draws (landing check of 3cce3c4) the IF DC offset's sigma is 2.4 mV against 4.0 mV, the bias outputs span 0.922 to 1.072 against 0.927 to 1.068, and the analog supply peaks at 84.5 against 84.7 uA.

## Sampler and hold-drive power

- Counting every positive step of the hold node over the whole record includes the carrier that still reaches HOLD through the off switch. That ripple is no hold drive, so the measurement counts only charge taken while the gate tracks, plus the jump into each track.
- With the 1 ns aperture the hold-drive power came out 26% under the closed form. We made three attempts, each an hdp run at typical:
  1. First cut (switch 4 um, PMOS 4 um, dummy 2 um, C_H 150 fF): +0.01% and -26.3% for the short and long aperture. HOLD stepped up by about 13 mV after each aperture.
  2. Dummy 1.2 um and PMOS 2 um, which brings that pedestal within about 1 mV over TANK = -100 to +100 mV: -0.8% and -26.4%. The pedestal was not the cause. Splitting the measured charge showed that the jump into each track is lost. The switch drags the tank toward the held value by C_H/(C_H + C_tank) while HOLD slews, and the opposing motions net out. An ideal track/hold fed with the simulated TANK is already 10% low for the long aperture.
  3. A trial with aperture drivers three times stronger gave -24.0% and -22.2%, with the apertures stretched to 0.77 and 1.32 ns, so it was not kept. A wider switch (12 um) gave -1.2% and -24.0%.
  4. C_H of 100 fF, with 100 mV on TANK: +6.6% and -18.4%, met. This costs about 0.4 dB of noise figure through kT/C_H.
- Apertures of about 0.65 to 1.3 ns read 18 to 23% under the closed form at every corner. We took the cause apart at typical with the decks of studies/hdp_cause on the extracted core (commit 13f0c9b, `signoff sim` with the same measurement as hdp). With the aperture generator of that release, a stiff 100 mV source on TANK gave +10.4% and -7.8% for the 0.50 and 1.05 ns apertures, against +6.0% and -17.8% with the board's tank. With ideal 30 ps gate pulses the stiff source gave +29.9%, +2.9% and +3.3% at 0.5, 1.05 and 2.0 ns, and the board's tank +27.7%, -8.0% and -6.2%. Over a sweep of the ideal pulses from 0.3 to 3.2 ns the tank costs 2 to 5 points at 0.3 to 0.5 ns and at 2.4 to 2.8 ns, and 9 to 11 points from 0.8 to 2.0 ns.
- Two effects add in the band. The closed form's jump term, the step from the held value to the value where the next track begins, is 23 to 32% of the power from 0.8 to 2.0 ns and 10% or less near 0.5 ns and from 2.6 to 2.9 ns, where the time from one aperture's end to the next one's start is close to a whole number of carrier cycles. The switch drags the tank toward the held value by C_H/(C_H + C_tank) when it closes, so about a third of that jump is lost. The closed form also rises by 1 to 3% for every 10 ps of aperture from 0.55 to 1.6 ns, against almost nothing from 0.3 to 0.55 ns and from 2.2 to 2.85 ns, so the difference between the switch's own window and AP's width at half supply, which the edges' shape sets, moves the figure by about 10 points in the band. The switch itself settles in about 15 ps, so its settling is not the cause.
- The lever is therefore the apertures' place: both settings outside 0.55 to 2.2 ns at every corner, which needs the apertures to hold over the corners (see the aperture generator). With 0.432 and 2.592 ns at typical, hdp read +5.6% and -1.7% at typical, +7.5% and -0.6% at slow and +2.8% and -7.4% at fast (`signoff sim` of hdp on the extracted core with the final generator, before the port tone went from 2.1 to 2.23 mV to bring TANK from 94 back to 100 mV at typical).
- The hdp bench first drove about 150 mV onto TANK. The port tone is now sized for 100 mV at typical, as the row asks.
- The operating points of conv, s11, nf and stability converge through ngspice's dynamic gmin stepping (see each run.log). The sign-off prints this as a transient fallback note. The supply current at that point (s11 prints it: 90.8 uA at typical on the first release's bias, 79.1, 67.7 and 88.4 uA at typical, slow and fast on the second's) is the awake current.

## Board tolerances

- `make board` on commit 3c9a82b ran S11, conv and nf at the three corners, the fast one added after a review of the hold-state load found the noise figure over its limit there with 50 fF less on TANK on the 120 nH tank. On the 105 nH tank it still fails there, 23.37 dB against 22 dB, and reads 21.95 dB with 50 fF more and 21.85 dB with LT 2% low, at fast. Every other case meets the specification's limits, S11 at -9.0 dB at worst. About 0.4 pF of the tank's 1.28 pF now sits on the chip or its pad, and the fast corner already sets the centre above the carrier, so 50 fF less moves it about 8 MHz further and takes 3.5 dB of gain. Centring the tank between the typical and fast corners, or more of its capacitance on the board with the gain that costs, was not tried. The entries below are of the previous release.
- `make board` (commit 3528479) ran S11, conv and nf at typical and slow with each board part alone at either end of its tolerance: 50 fF on RFIN and on TANK, 2% on LM and LT. Every case meets the specification's limits, and the datasheet gives the table. We report them and tuned nothing to them.
- The thinnest case is S11 at slow with 50 fF less on TANK, -7.8 dB against -7 dB. The match is sharp on its own (50 fF on RFIN takes S11 from -20.7 to -12.4 dB at typical), because R_g sets the LNA's input near 3 kOhm behind an L-match from 50 ohm, whose Q is near 8.
- The tank's parts move S11 as far as the match's do. The LNA has no path from TANK back to its input at the carrier except the pair's own capacitances (its self-bias loop passes only up to tens of kHz), so we take the gate-drain capacitance, multiplied by the LNA's gain at the carrier, as the path by which the tank's tuning reaches the match. This was reasoned from the circuit and not separated by a run.
- With 50 fF more on TANK the conversion gain falls by 4.9 dB at typical, with 50 fF less by 1.4 dB. The gain from the port to TANK has a -3 dB bandwidth of 10.5 MHz (Q 41) at typical, against the tank impedance's own Q of 25 (studies/tank on commit 13f0c9b, `signoff sim` of tank_bandwidth), because the match's response and the Miller path narrow it. A 50 fF step moves the tank by about 3.6 MHz, a third of that bandwidth. Parts at their tolerances together were not run.

## Benches

- In a landing check before the fix, chip at typical gave 28.7 dB where conv, on the same circuit, gave 32.5 dB. chip lets the step grow through the wake and relies on the truncation-error tolerance once the carrier starts, and at trtol=1 with reltol=1e-3 gear's numerical damping lowers the tank's Q. A conv deck with chip's step control gave 28.6 dB at trtol=1, 31.1 dB at 0.5 and 32.4 dB at 0.25, against 32.5 dB with its own fixed 50 ps step, so chip and idd now use trtol=0.25.

- The chip and idd decks stopped at 5.895 us at typical with 'timestep too small, trouble with node clk', on a clock edge during the wake, once the hold capacitor had changed. The clock reached the pin through 100 ohm with nothing else on the node. The decks of the whole macro now load CLK with 0.2 pF of pad and ESD, and the same deck runs through (a shortened chip run to 6.2 us at typical).

- `{param}` expressions are not evaluated inside `.control`, so half-supply thresholds are taken from a measured supply vector.
- A noise sweep of one point leaves only its spectrum plot, so the plots that follow are numbered one lower than after a longer sweep.

- The pd deck found no operating point at slow. In power-down the hold capacitor and, with APSEL low, the long-aperture capacitor sit behind off switches, and at ss and -20 C their leakage is too small for Newton to converge; leaks on those two nodes alone let it solve, and moving them from VSSA to VDDA changed the current by 3 pA, so the cause is numerical. The deck starts both nodes with .ic where the leakage leaves them at typical and fast. It also integrates each supply's charge over 16 clock periods, because averaging the sampled current read about 0.1 nA off and gave -0.03 nA at slow (runs in the power-down study, pd at three corners afterwards: 1.19, 0.046 and 48.4 nA).
- The landing check of the held bias (commit 09cdc35) stopped the pd deck at slow with 'timestep too small' on the rising clock edge at 1.27 us, at vddbuf#branch, where the first release had run through. GATE_MID, between the clock gate's two NMOS, floats in power-down whenever CLK is low: each falling edge pumped it to 0.18 V under VSSA through XM10's gate overlap, and each rising edge snapped it back. A tighter abstol (1e-14) stopped the deck at its first step, so no tolerance was kept. A minimum keeper, XM10K with its gate on ENB, now holds GATE_MID at VSSA in power-down, where no node should float, and the deck runs through at the rows' corners: 0.042 nA at slow and 46.7 nA at fast (`signoff sim` runs of pd). The change was made because the deck stopped; awake, the keeper is off and adds about 0.1 fF to GATE_MID. The pumped node had also leaked: on copies of the typical deck at reltol = 1e-3 the aperture generator draws 0.41 nA in power-down with the keeper against 0.84 nA without it (0.88 and 1.31 nA for the whole macro). The deck itself stays fragile: with the keeper it stops at typical, which is no row's corner, on the falling clock edge at 1.58 us at vddsamp#branch, and runs through at reltol = 1e-3. Every node of the powered-down macro moves on femtoamperes, so a clock edge can leave Newton without convergence; the cause inside the solver was not found.
- A wake aborted by PD 2.3 ns after a falling clock edge stopped ngspice with 'timestep too small' at node clk at typical, while the same run passed at reltol=1e-4, with a 10 ns PD edge, or with CLK high. With abstol at 0.1 nA it runs through at reltol=1e-3, and READY stays low under PD and rises once, 5.895 us after the second release, at every corner (wake_abort runs). That cure is not robust: with C_H at 80 fF the landing check stopped the same deck at typical at 3.96125 us. The deck passes as the circuit stands, so the case is no longer listed in signoff/pending, and the datasheet names it as a known weakness.

- The landing check of commit 63aa866 (R_g of 3 kOhm, the match and the tank solved again) stopped wake_abort at fast with 'timestep too small' at node clk at 3.96087 us, 0.87 ns into PD's rising edge, on the deck's tolerances reltol = 1e-3, abstol = 1e-10 and chgtol = 1e-15 that had cleared the same stall at typical before. Copies of the deck at fast (`signoff sim` runs) showed that the stall comes and goes with the solver's settings on the same circuit: the project's reltol = 1e-4 stopped at a rising clock edge at 3.895 us, and the old tolerances with itl4 = 100 stopped at 3.96087 us again, while reltol = 1e-3 alone, the old tolerances with the trapezoidal rule, and the old tolerances with 0.2 pF on PD all ran through. The cause inside the solver was not found, and the tuned absolute tolerances are gone.
- With reltol = 1e-3 alone (gear), the deck ran through at typical, slow, fast and ff, 1.32 V, -20 C, but at ss, 1.32 V, -20 C READY rose 1 ns after the second release. A run that saved the sequencer's nodes showed READY and count_5, both 0 through the reset, going to 1 as their reset released, 19 ns before the next rising clock edge, with CLK low; a flop cannot change state there. The same case by the trapezoidal rule gives READY 5.895 us after the release, as at every other corner, and so does gear with a 0.5 ns step limit instead of 2 ns. So gear at reltol = 1e-3 can leave a latch in a false state in this deck, and it now integrates by the trapezoidal rule at reltol = 1e-3, as the chip and idd decks do. It ran through with the right READY at typical, fast and ss, 1.32 V, -20 C (`signoff sim` runs) and at eleven of the twelve combinations of `make powerdown` on commit dc175c5 (doc/crossings.md). At ff, 1.08 V, -20 C READY came 5.771 us after the release, one clock early, while the same case with a 0.5 ns step limit gives 5.895 us; a 2 ns step can still carry a latch into a false state across the reset's edges. A 0.5 ns limit throughout would about double the deck's time, and is left to the release that takes up the aborted-wake deck. The wake deck keeps gear at 1e-3. It stopped at tt, 1.08 V, -20 C at a rising clock edge at 4.52 us in the same set (twice), where the trapezoidal rule runs through with READY 5.894 us after the release (a copy of the deck); its other READY times agree at every combination.
- A pad of 0.2 pF on PD, as CLK has, was tried in every deck of the whole macro and taken back. With it, `make powerdown` on commit ef9ba11 stopped wake at ss, 1.32 V (both temperatures) at a rising clock edge at 5.395 us, where the same case at -20 C without the pad runs through, and stopped wake_abort at ss, 1.32 V, -20 C. In wake_abort at ff, 1.32 V, -20 C (gear, reltol = 1e-3) it ran through, but READY came 24 clocks after the second BIAS_EN, the count that the first wake had reached when PD rose, as if the count's flops had kept their state through 1 us of reset; BIAS_EN fell with PD and rose again. The rows passed (READY rose once, within 10 us). The same case without the pad gives 46 clocks. Like the false state above it is most likely the solver's, but that was not shown, and the macro's pins and pads are not assembled yet; the datasheet lists it.
- `make powerdown` on commit 047cd52, the first run on the fourth release's aperture generator, gave four wrong runs of 48. wake_abort stopped with 'timestep too small' at node clk at ss, 1.08 V, 85 C (1.0006 us, on PD's release), tt, 1.08 V, 85 C (3.96115 us, on PD's return) and ff, 1.08 V, -20 C (10.02 us, a rising clock edge in the second count), and wake gave READY 5.769 us after the release, one clock early, at tt, 1.32 V, 85 C. Copies with the previous release's wake and wake_abort decks (commit be0733b) stop and err in the same four cases (`signoff sim` runs), so the shorter records were not the cause. A copy of wake that saved both synchroniser flops to 1.2 us showed the first flop's output at 1.26 V 0.4 ns after the reset's release, with CLK low and its data tied high. One step of 0.37 ns had spanned the release, with the flop's RESET_B going from 0.24 to 1.2 V inside it. A flop cannot take its data with the clock low, so that step carried the slave latch's loop into the wrong state, and the second flop took the 1 at the first clock edge. wake and wake_abort now land a step every 25 ps from 1 ns before to 3 ns after each PD edge, through a PULSE source of their own into 1 MOhm, whose corners are breakpoints. With it, wake gives READY 5.894 us after the release at tt, 1.32 V, 85 C in 243 CPU seconds, and the three aborted wakes run through with READY 5.895 us after the second release in 324 to 376 CPU seconds (`signoff sim` runs, on a machine shared with a landing check). The one at ff, 1.08 V, -20 C stopped on a clock edge far from PD's, and runs through too, so for that case the source only changed the step history. Five more sources with breakpoints every 50 ps from 0.2 ns before to 0.75 ns after every rising clock edge gave the same answers for about 30% more time, so they were not kept. By the trapezoidal rule instead, wake also gives READY on the right clock at tt, 1.32 V, 85 C, but the IF's mean over each clock period then wanders between 404.6 and 412.1 mV long after the wake, where gear holds it within a few tenths of a millivolt, and the IF's margin at slow and fast falls to 0.25 us. The ringing that each aperture leaves on the tank has died out by the next sample in the circuit, so the wander is the rule's own, and wake stays on gear. chip and idd hold the sequencer too, and need only READY to rise once and the macro to be awake, so they now print READY's rising edges over the whole run and give no figure unless there is exactly one. `make powerdown` on commit 8b54915 then gave READY on the right clock and every row met in all 48 runs (doc/crossings.md).
- The stability bench's clocked case had no aperture in its windows. Its clock now starts at 36 ns, so apertures fall at 36 and 161 ns inside windows one clock period apart. Each aperture stirs the tank by 4 to 5 mV of its own, which read -14.4 dB at typical on the first try, so a third clocked receiver without the kick is subtracted. The late window then shows the ring that HOLD sampled at 36 ns and gives back at 161 ns (-21.0, -29.4 and -22.6 dB at typical, slow and fast, `signoff sim` runs of stability).

## Model

The model (model/bobtrak_model.sv) is fitted by the model bench at each corner from four block runs: the match, LNA and tank in AC with the switch holding, the tank's impedance, the sampler and aperture generator in a 4.2 us transient with the carrier injected as a current into the tank, and the hold buffer in AC. One held sample a clock follows v[n] = rho v[n-1] + (1 - rho)(g v_TANK(t_end) + pedestal).

- The first fit read 0.9 dB above the conv deck at typical (33.80 against 32.84 dB). Phasors from a copy of conv placed the whole difference at the port. The IF over the source agreed within 0.05 dB, but the port's carrier amplitude was 0.516 of the source's against 0.465 in AC. The same deck with a 10 ps step gave 0.466, and with the trapezoidal rule 0.472. So Gear's error at the 50 ps step had raised the port's amplitude, while the tank's moved only 0.1 dB. conv and the model's sampler deck now integrate by trap. With trap, conv gives 33.74, 30.12 and 33.27 dB at typical, slow and fast, against 32.84, 30.07 and 32.24 dB with Gear (`signoff sim` runs of conv). The chip and idd decks kept Gear and trtol = 0.25, so chip's gain read up to 1 dB low, until both moved to the trapezoidal rule (Verification time, below).
- The retention rho comes out negative (-0.16 for the short aperture, -0.28 for the long one). The charge that HOLD returns to the tank at each aperture rings in the tank and is still swinging when the switch opens, so the held value overshoots. One pole per sample is still exact, because the tank forgets between samples (16 ns decay time against 125 ns).
- The first sampler runs took the deck's own .param defaults over the fitted values, so both apertures came out alike. The fitted values now follow the deck's own.
- The planted bias fault moved the gain's upper half-power point past 448 MHz, and the fit stopped. The AC sweep now runs from 374 to 494 MHz.

## Noise check

`make noise-check` ran again on the fourth release (commit 1b503b7, the RC aperture generator; about 133 CPU minutes on one thread, on 2026-12-26). The seeded current into TANK is 8.17 pA/sqrt(Hz) (sigma 0.580 uA) to reproduce the hold-state .noise at the carrier. This white current folds 0.17 dB more noise than the estimate sums, and the tank's transient noise from 424 to 444 MHz lands 0.15 dB under its AC prediction. Over the 50 us record the IF noise averages 119.6 nV/sqrt(Hz) over 101 bins from 1 to 3 MHz, against 114.4 nV/sqrt(Hz) from the folded term, the tank-to-IF gain of -0.37 dB and the hold's droop. The ratio is +0.39 dB with 0.36 dB of uncertainty in the mean, so the folding still agrees with the estimate within about one sigma. The run of the previous release follows.

The noise figure estimate's folded term was checked in transient at typical on the extracted core, with the match, LNA, bias and tank in place (`make noise-check`, 100 minutes on one thread, run on 2026-12-25 on cells unchanged since commit 0d9b315). A seeded Gaussian current into TANK (trrandom, 0.1 ns steps, sigma 0.635 uA, 8.95 pA/sqrt(Hz)) reproduces the hold-state .noise at the carrier. Over every image up to 2 GHz this white current folds 0.19 dB more noise than the estimate sums, and the tank's transient noise from 424 to 444 MHz lands 0.05 dB under its AC prediction. Over a 50 us record the IF noise averages 122.9 nV/sqrt(Hz) over 101 bins from 1 to 3 MHz, against 120.7 nV/sqrt(Hz) from the folded term and the tank-to-IF gain of -0.34 dB. The ratio is +0.16 dB with 0.39 dB of scatter (one sigma of the mean), so the folding agrees with the estimate. The devices are silent in transient, so kT/C_H and the buffer's share are not part of this check.

- With the trrandom values changing on the clock's grid, the first transient stopped with a time step too small at 20 ns. The values now change half a step away from the clock's edges.
- A second transient in the same circuit stopped the same way, so each transient of the deck starts after a reset, which also keeps the noise sequence repeatable.
- With the RC aperture generator the deck's second transient stopped again at the first clock edge, even after a reset, and it also stopped with the edge moved by 50 ps: the noise source's breakpoints lie on a 50 ps grid. The clock's edges now sit 25 ps off that grid.

## Drawn core

- Once the LNA's wire loads left its schematic, the plain schematic missed S11 (-5.7 dB at slow, -6.7 dB in the LNA's own bench at typical). The impedance at RFIN depends on the capacitance at GN, which the extraction puts at 52 fF (most of it the Metal5 bottom plates of the 5 pF capacitors) against the 25 fF estimate. Every bench now simulates the extracted LNA, sampler and hold buffer, and the match and tank were solved again on the extracted core at typical with 100 fF of pad allowance on RFIN and TANK: 134 nH and 0.46 pF, 90 nH and 1.22 pF (s11 at typical -18.0 dB, tank gain 34.1 dB, from `signoff sim` sweeps of a copy of the s11 deck with the board values as parameters).
- The hold buffer's first drawing failed NBL.a. The DRC deck derives a buried layer under wells of 3 um or more, and in the follower's well it merged with the ntap1's own into a piece under 1 um wide. The tap moved under the follower, so that well is 1.8 um wide. The same run failed Gat.b where a 0.13 um poly strap met the 1 um and 0.5 um gates; the strap is now as wide as the contact pad on long gates.
- The sampler's own bench first drove AP and APB from pulse sources that switched together, and the held value sat 6.5 mV low. The dummy and the PMOS overlap cancel the pedestal only when APB rises after AP falls, and the aperture generator gives that lag (45, 94 and 31 ps at typical, slow and fast). The bench now drives the sampler from the aperture generator itself, and the held error is 1.8, 1.8 and 2.8 mV against the 5 mV limit of the row.
- On the extracted core with the board solved again, the noise figure at slow rose from 20.16 to 20.48 dB (limit 22 dB), because the tank peaks at 437.6 MHz at slow and the gain to TANK fell 0.28 dB, which raises the kT/C and buffer shares alike. Per-device .noise of the buffer at slow showed that 74% of its noise was the bias core's current noise on IB_BUF, copied three times by the mirror, and only 6% the follower itself. The mirror's output gates now take their bias through 150 kOhm of rhigh with about 1.2 pF of PMOS gate capacitance to VDDA (a pole near 0.6 MHz). The buffer's share fell from 26.3 to 4.8 and the noise figure is 19.55 dB at slow and 18.07 dB at typical (nf runs on the extracted core). The first drawing of that filter failed M1.d on the lone gate-contact pads, which are now 0.38 um squares.
- The crossings runner passed `--at vddd` to the bias start-up bench, which has no sequencer supply, and signoff refused the case. The runner now gives vddd only to benches that use it.

## Crossings

`make crossings` ran again on commit 3c9a82b, with the sampler's hold-state load and the 105 nH tank. doc/crossings.md holds every case. Its heading names the commit at which the table was written, which differs from 3c9a82b in comments and documents only, and so does the board's section. Every block works at every crossing, and the crossings miss the same rows as on the fourth release below (the aperture rows and the bias outputs at the crossings of passives against transistors, with the same figures to the third digit). At the five cases (the slow corner and the four crossings): S11 -16.9 to -25.5 dB, conversion gain 30.5 to 34.6 dB, the supply current 67.2 to 81.8 uA, the hold-drive power -9.3 to +12.5%, the ring-down at most -20.9 dB (slow), the LNA loop's phase margin 62.8 to 71.5 degrees, the bias's loops unchanged, and the power-down current at most 69.0 nA. Against -60 dBm the gain falls 0.38 dB at -40 dBm at typical and 1.17 dB at fast, and the hold is lost at -30 dBm at both. Over ten mismatch samples at typical the hold-drive power reads +7.1 to +8.9% with the short aperture and -0.4 to +2.5% with the long one, and the bias's start-up and outputs read as before.

`make crossings` ran again on the fourth release (commit 3528479, the RC aperture generator), with the aperture and idd benches added to its set. doc/crossings.md holds every case. Every block works at every crossing. What the crossings miss:

- The aperture rows at the two crossings of passives against transistors: the short width reads 0.295 ns (0.68 of typical) and the long 1.89 ns (0.73) at ss, 1.08 V, -20 C with bcs passives, and the short 0.550 ns (1.27) at ff, 1.32 V, 85 C with wcs passives. The widths follow R C, and the passives' corners move R and C by 10% each whatever the transistors do, while the start path's inverters, which keep the short width steady at the corners, pull the other way at these two. The hold-drive power stays within 20% there (+5.6% and -10.8% at ss with bcs passives, -12.4% worst at ff with wcs passives), which is what the apertures' place is for, so we list them and keep the rows at the three corners.
- The bias outputs at ff with wcs passives, 0.82 of design at 1.32 V and 0.79 at 1.08 V, under the fast rows' 0.9 and the 1.08 V row's 0.8. The rppd's spread is nearly the whole of it, as in the second release's runs below, and the aperture generator no longer takes a bias current.
- At the five cases (the slow corner and the four crossings): S11 -15.5 to -21.8 dB, conversion gain 30.4 to 34.6 dB, the supply current 67.2 to 81.8 uA, the hold-drive power -8.5 to +6.9%, the LNA loop's phase margin 62.8 to 71.5 degrees, the bias's CTAT loop 63.9 to 78.4 degrees and its core loop at most -6.4 dB, the ring-down at most -21.8 dB, and the power-down current at most 67.4 nA (ff, 1.32 V, 85 C, wcs passives).
- Mismatch at typical over ten samples: the hold-drive power +3.9 to +5.8% with the short aperture at 0.40 to 0.46 ns and -3.1 to -0.4% with the long one at 2.51 to 2.71 ns, and the bias's start-up 0.35 to 0.44 us with its outputs at 0.94 to 1.06 of design.
- `make crossings-noise` on the same commit: the noise figure, the worse aperture, is 18.88, 19.60, 16.46 and 18.41 dB at slow and 85 C, fast and 1.08 V, ss with bcs passives and ff with wcs passives, against the own rows' 21 dB, and the LNA loop's phase margin 62.8 to 71.5 degrees.

The sections below come from earlier releases.

The crossing runs are in doc/crossings.md, made by `make crossings` on the drawn core (commit b20311f, before the hold buffer's gate filter; the pd cases again on f02b046 after the power-down deck was mended). Every block works at every crossing, and every row that the crossings reach is met except the hold-drive power.

- The hold-drive power is held at typical by the specification. Away from typical, apertures of 0.7 to 1.3 ns read 18 to 22% under the closed form: -21.8% at slow with the short setting, whose aperture stretches to 1.14 ns on the bias's low current there, -21.9% at slow and 85 C, -21.5% at fast and 1.08 V and at ff with wcs passives. We keep it as a row of our own at slow and fast (hold_drive_power_corners) in signoff/pending. The cause is the bias current's spread over corners (0.52 to 1.48 times typical), which also sets the aperture; it is not mended yet. We made one attempt. The switch drags the tank toward the held value by C_H/(C_H + C_tank) while it tracks, and a schematic trial at 75 fF moved every case up by 5 to 7 points. With C_H at 80 fF (commit 8273584) hdp on the extracted core gave +8.1% and -14.9% at typical, -17.9% and -8.6% at slow and -3.0% and -13.3% at fast, and the long aperture -18.4% at slow and 85 C, -18.3% at fast and 1.08 V and -18.6% at ff with wcs passives, for 0.43 dB more noise figure (19.99 dB at slow) and a held error of up to 4.4 mV in the sampler's own row (limit 5 mV). Its landing check stopped wake_abort at typical with 'timestep too small' at node clk at 3.96125 us, the stall that the deck's tolerance had cleared at 100 fF, so the change was taken back and the row stays in signoff/pending.
- Two more attempts changed only the aperture generator, which stays schematic, and ran hdp at the three corners on a copy of the project. Halving both apertures (starving mirrors twice as wide, long-aperture capacitor 8.6 fF) gave 0.24 and 0.61 ns at typical with +1.5% and -3.9%, +6.9% and -20.6% at slow (0.48 and 1.18 ns) and -5.1% and +0.6% at fast. A shorter long aperture on top of that (1.7 fF) moved slow's to 0.78 ns and -22.9%. Measured over every run so far, apertures under about 0.62 ns and over 2 ns read within 11% of the closed form, and those from 0.65 to 1.3 ns read 18 to 23% under it, whatever the corner. The bias spreads the aperture 2.8 times from fast to slow, so no pair of apertures keeps all four cases out of that band, and neither attempt was kept. The row stood out of reach with these three attempts. The second release takes the mark off, because this analysis covers only the pairs tried: a pair outside 0.62 to 2.0 ns at every corner, or C_H of 80 fF with the aborted-wake deck mended, was not ruled out.
- The second release (the held bias, the LNA loop's repair and the aperture generator's copies) has not had `make crossings` run on it. Its new benches ran at the four crossings with `signoff sim`: the LNA loop's phase margin is 67.0, 67.6, 71.3 and 62.8 degrees at slow and 85 C, fast and 1.08 V, ss with bcs passives and ff with wcs passives, and the bias's CTAT loop 73.1, 75.5, 63.9 and 78.4 degrees. The start-up bench's outputs run 0.92 to 0.94, 0.99 to 1.00, 1.15 to 1.17 and 0.81 to 0.82 times typical at the same four, inside the 0.8 to 1.2 of the bias rows, with the passives' spread (the rppd's) as nearly the whole of the last two. nf at the same four crossings, on the files of commit f7df513, gives 20.62, 21.26, 19.40 and 19.99 dB against the 22 dB limit; fast at 1.08 V is the thinnest, where the tank's gain falls to 23.4 dB and kT/C_H is the largest share. The source's noise there is still taken at the circuit's temperature. These figures come before the 290 K source and the levers; the section on the noise figure's margin gives the present ones.
- Input range: the gain falls 0.22 dB at -40 dBm at typical and 1.6 dB at fast, and the hold is lost at -30 dBm (8.0 dB at typical, -3.0 dB at fast), because negative tank swings open the switch's NMOS in hold. The 1 dB point at fast lies between -50 and -40 dBm.
- Mismatch at typical over 10 samples: bias start-up 0.305 to 0.325 us; the short aperture 0.47 to 0.65 ns with hold-drive power errors of -11.4 to +7.3%, the long aperture 1.01 to 1.42 ns with -18.6 to -17.4%.

- `make powerdown` on commit dc175c5 (R_g of 3 kOhm, the board solved again, the aborted-wake deck on the trapezoidal rule) solved 46 of its 48 runs with every row met. Two are wrong for numerical reasons (Benches, above): wake stopped at tt, 1.08 V, -20 C, and wake_abort gave READY a clock early at ff, 1.08 V, -20 C. Power-down current runs from 0.060 to 44.9 nA and the bias outputs from 0.92 to 1.07 of their design values.
- With LONG and HOLD defined in power-down, `make powerdown` on commit 0064336 ran pd, startup, wake and wake_abort at each process with 1.08 and 1.32 V and -20 and 85 C, 48 runs in all, and every one solved and met the rows that it reaches. The power-down current runs from 0.059 nA (ss, 1.08 V, -20 C) to 44.9 nA (ff, 1.32 V, 85 C), the bias outputs from 0.92 to 1.07 of their design values, and READY rises 5.894 to 5.895 us after the release everywhere, once in each aborted wake (doc/crossings.md).

## Noise figure's margin

The noise figure is the thinnest binding row. Its estimate changed in method first, and then three levers gave it margin. Each figure below names the runs it comes from; "the landing check" is that of commit 63aa866 (`bash .ci/run` on a clean clone, 2026-12-26), whose figures for every row below are the same in the check of 9baab0f.

### Method

- The source's noise is now taken at 290 K whatever the circuit's temperature. The port resistor's dtemp is set to 16.85 C less the circuit's after the operating point, in the nf deck and the model's tank deck, so its noise at every image scales with the source. An instance's temp= does not do it in this ngspice: a pair of 50 ohm resistors at 85 C, one at temp=16.85, gave 317 K for that one in .noise, 27 K high, while dtemp altered after the operating point gave 290 K within 1e-6 at -20, 27 and 85 C (hand runs of a two-resistor deck).
- kT/C_H and the buffer are referred to TANK through the sample transfer (1 - rho) |g| that benches/model_sampler.sp fits on the transistors at each aperture, and no longer through C_tank/(C_tank + C_H) squared with C_tank of 1.5 pF (0.879). The transfer is 1.06 to 1.11 (short) and 1.05 to 1.09 (long) at the three corners, so the two terms fall to 0.71 to 0.78 of their old size. The tank capacitance no longer enters the estimate. C_H is taken at its drawn 100 fF at every corner, not at the MIM corner's value. The nf bench's sampler decks drive the tank at the deck's own 15 mV, where the model bench drives it at what a -60 dBm tone gives; both give a transfer of 1.1127 at typical in the landing check.
- The buffer's noise comes after the hold, whose zero-order hold passes sinc^2(0.24) = 0.824 of the signal's power at the IF, so its term is divided by that. The datasheet states that the host filters the IF ahead of its own sampling, so the buffer's density at 1.92 MHz is the one that counts.
- The referral is measure/noise_terms.tcl, shared by the nf bench and the model bench, with known-answer tests (tests/test_noise_terms.py: a kT/C term of known size through a transfer of 2, the transfer's square both ways, the sinc at fs/4, and inputs that are missing, garbled or out of range).
- nf is now a command bench (benches/nf.tcl) that runs the noise deck and the sampler deck at both apertures side by side, and prints the figure and terms for each. These hold-state figures are now our own rows (nf_db_short, nf_db_long); the specification's row reads the track-state figure (next section). conv runs at APSEL = 1 as the bench conv_long.

Each step at the three corners, short aperture, on the design as it stood (commit 11caf8a; the old figures from nf there, the others from nf with the new method before any lever, `signoff sim` runs):

| Corner | Old method | Source at 290 K | Fitted transfer | Hold's sinc^2 (new method) |
| --- | --- | --- | --- | --- |
| typical | 19.39 dB | 19.53 dB | 18.86 dB | 18.90 dB |
| slow | 18.74 dB | 18.21 dB | 17.65 dB | 17.68 dB |
| fast | 20.67 dB | 21.52 dB | 20.97 dB | 21.03 dB |

The new method read 21.09 dB at fast with the long aperture and 21.67 dB at ff, 1.08 V, 85 C, over the 21 dB that the own rows now hold.

### Levers

Per-device .noise at fast, with the centred tank and R_g still at 2 kOhm (a copy of the nf deck with a contribution summary, images from 394 to 474 MHz), put 21% of the folded noise in R_g, 14% in the source, 4% each in the match's and the tank's inductor losses, 5% in R2 and about half in the LNA's two devices. R_g is the input's real part, so with the match presenting about its value, R_g adds as much noise at the gate as the source does.

- The tank centred on the extracted core. The gain from the port to TANK peaked at 437.49 MHz at typical (model bench's tank fit), 3.6 MHz high. CT went from 1.22 to 1.245 pF, and the centre now reads -0.08 MHz from the carrier at typical (tank_centre, landing check). At fast the noise figure fell from 21.09 to 20.44 dB with the long aperture (nf's noise deck on a copy, same transfer).
- R_g from 2 to 3 kOhm (rppd 0.66 by 7.4 um in the same place, so the drawing only narrows). A larger R_g puts less noise current into GN and, with the match solved for it, steps the source up further, so each source volt gives more gate voltage. Sweeps of the match at typical on copies of the s11 and noise decks (extracted LNA, centred tank) gave, each with its own best match: 2 kOhm, 128 nH and 0.46 pF, S11 -19.9 dB and 18.26 dB; 3 kOhm, 134 nH and 0.44 pF, S11 -20.7 dB and 16.97 dB. At 3.5 and 4 kOhm the figure fell further (16.66 and 16.34 dB with 0.46 pF) but S11 at slow rose to -13.3 and -11.4 dB, and the board's tolerances (checked in a later release) move S11 by several dB, so 3 kOhm is kept.
- The match solved again at typical for 3 kOhm: CM from 0.46 to 0.44 pF, LM unchanged.
- Not used: more LNA current, a larger C_H and a higher-impedance tank, for the reasons in the plan; the buffer's current, because its term is now 2 to 6% of the total.

Neither lever carries DC current: the LNA draws 59.5, 49.4 and 67.9 uA at typical, slow and fast in conv of the landing check, as before, and the supply rows read 81.17 uA (idd) and 69.48 to 91.24 uA (supply_current_corners), against 81.16 and 69.48 to 91.26 uA before.

### Terms

Landing check, both apertures (F is the noise factor's part, each referred to TANK; gain from the source to TANK):

| Corner | Gain to TANK | F folded | F kT/C_H, short / long | F buffer, short / long | NF short | NF long |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 27.80 dB | 30.14 | 17.34 / 18.21 | 2.35 / 2.46 | 16.97 dB | 17.06 dB |
| slow | 28.36 dB | 24.10 | 13.30 / 13.76 | 1.37 / 1.42 | 15.89 dB | 15.94 dB |
| fast | 26.50 dB | 41.58 | 30.49 / 31.21 | 6.25 / 6.39 | 18.94 dB | 18.99 dB |

At the four crossings (`make crossings-noise` on commit ef9ba11, doc/crossings.md):

| Crossing | Gain to TANK | F folded | F kT/C_H, short / long | F buffer, short / long | NF short | NF long |
| --- | --- | --- | --- | --- | --- | --- |
| ss, 1.08 V, 85 C, wcs passives | 26.05 dB | 38.65 | 32.59 / 34.53 | 4.82 / 5.11 | 18.81 dB | 18.94 dB |
| ff, 1.08 V, 85 C, bcs passives | 25.66 dB | 44.38 | 37.60 / 38.10 | 7.69 / 7.79 | 19.53 dB | 19.56 dB |
| ss, 1.08 V, -20 C, bcs passives | 27.89 dB | 27.84 | 13.82 / 14.53 | 1.79 / 1.89 | 16.38 dB | 16.46 dB |
| ff, 1.32 V, 85 C, wcs passives | 26.98 dB | 35.53 | 28.62 / 30.78 | 4.53 / 4.87 | 18.37 dB | 18.52 dB |

The worst case anywhere is 19.56 dB at ff, 1.08 V, 85 C with the long aperture, 1.44 dB inside the own rows' 21 dB and 2.44 dB inside the specification's 22 dB (it read 21.67 dB there with the new method before the levers). The LNA loop's phase margin there is 67.0, 67.6, 71.5 and 62.8 degrees.

### What moved with it

- Conversion gain rose 2.4 to 2.8 dB (31.54 to 34.51 dB short, 31.27 to 33.91 dB long) and the OOK sensitivity on the model reads -99.5 dBm, which now meets its stretch row.
- S11 reads -16.4 to -23.9 dB at the corners (landing check), against -16.8 to -25.0 dB. In the LNA's own configuration, whose TANK carries the board's tank without the rest of the core, S11 reads -15.8 to -10.7 dB (slow the worst) against -17.8 to -15.8 dB; its tank now sits further from the centred core's, and S11 follows the tank's phase through the gate-drain capacitance (LNA, above). That cause was not checked by a run.
- The stability row holds: -20.88 dB at typical (its clocked case, -21.0 dB before), -21.75 dB at slow and -22.48 dB at fast, against -24.81 and -22.61 dB before. At slow the static ring now binds: R_g loads the input less, so the match and the tank ring longer after the kick.
- The LNA loop's phase margin moved by 0.2 degree at most (64.7 to 70.5 degrees).
- The model's error against the transistors reads +0.06 to +0.40 dB at the three corners (landing check), against -0.14 to -0.28 dB before, inside its 1 dB row. Its cause was not looked into.
- The gain ahead of the sampler rose 2.1 dB at typical, and the input range shrank with it: against -60 dBm the gain falls 0.30 and 2.3 dB at -40 and -35 dBm at typical (0.2 and 1.7 dB on the first release's curves) and 1.1 dB at -40 dBm at fast, and the hold is lost at -30 dBm at both (conv at -60 to -30 dBm, `signoff sim` runs on commit bc9e42e).

## Noise figure in the track state

The specification's row is the track-state figure: .noise at HOLD with the switch held on (AP at VDDA, APB at VSSA), summed over every image k fs +/- 1.92 MHz to 40 GHz with a 1/f^2 tail, plus kT/C_H over fs/2 and the buffer's density at the IF, against the 290 K source at 433.92 MHz. The nf bench prints it as nf_track_db from two linear sweeps of 8 MHz steps that land on the images. The source's resistor is silent in that deck (noisy=0), and its 290 K noise is added through its transfer at every image. The attempts are in doc/attempts (noise_figure_1 and noise_figure_2).

- The figure read 26.49 dB at typical against 22 dB (nf on commit 5ced0ca). With the switch on, C_H, the switch and the follower's gate add about 0.13 pF to a tank that was centred with the switch holding, and the tank peaked near 415 MHz, so the gain from the port to HOLD at the carrier was 19.46 dB against 27.8 dB to TANK while holding. The folded noise and kT/C_H do not fall with the detuned gain. The sampler now has a hold-state load (an NMOS equal to the switch, gate on APB, into 135 fF of cap_cmim), so the tank carries the same capacitance and series loss in track and in hold, and the board's tank was solved again with it.
- With the load and the old 90 nH tank, a study deck gave 19.35 dB at typical but 21.24 dB at fast. The tank went to 120 nH and 0.72 pF for more gain ahead of the sampler: 18.25, 17.57 and 20.25 dB at the three corners and 21.13 dB at ff, 1.08 V, 85 C.
- At 120 nH the stability row's clocked case read -19.85 dB at slow, over its -20 dB limit (`make check` on the work tree of commit de5ba93). C_H gives back the ring that it held at the previous aperture, and the step that this makes on the tank goes as C_H over the tank's capacitance, about 1 pF there against 1.4 pF before. At 105 and 110 nH the clocked case read -20.92 and -20.55 dB at slow, and the noise figure 21.50 and 21.36 dB at ff, 1.08 V, 85 C. The tank is now 105 nH and 0.88 pF: 18.68, 17.93 and 20.70 dB at the three corners, and -20.94 dB for the clocked case at slow (`signoff sim` runs on commit 04449a8's board). `make crossings-noise` on commit 3c9a82b gave 21.13, 21.58, 18.15 and 20.11 dB at ss, 1.08 V, 85 C, ff, 1.08 V, 85 C, ss with bcs passives and ff with wcs passives, and at most 20.18 dB for our hold-state estimate.
- The LNA's own S11 bench loaded TANK with the board's tank alone. Once the core's share of the tank grew with the load and the smaller CT, that tank sat far above the carrier, and S11 read -5.83 dB at slow. The bench now loads TANK with its next stage, the sampler holding and the hold buffer with the core's wire loads, as the whole macro does: -16.5 to -17.6 dB at the three corners with the 120 nH tank.
- In the same check the aborted-wake deck stopped at typical with a time step too small at 6.52 us, on a clock edge at node clk. At 105 nH it runs through with READY 5.895 us after the second release. Nothing was changed for it; the deck's numerical weakness is described under Benches above.
- `make powerdown` on commit 3c9a82b gave READY on the right clock and met every row in 47 of its 48 runs. The aborted wake at tt, 1.08 V, 85 C stopped with a time step too small at 8.395 us, on a clock edge of the second count at node clk, and gave no figure. The same deck runs through at the three corners and at the other eleven combinations of that bench. It is the deck's numerical weakness again (Benches, above), met here on another case, and it is left open: breakpoints at every clock edge, which cost about 30% more time, were not tried on it.

## Verification time

We timed the landing check of commit 9253970 on a clean clone (`bash .ci/run` on 2026-12-25, with a wrapper around ngspice that logged each run's user and system time). The whole check took 279.2 CPU minutes, 264.2 of them in ngspice. The other 15.0 went to Icarus (most of it the OOK search's bit runs), KLayout, Magic, netgen, Yosys, OpenROAD and Python. Its wall time, 54.7 minutes, includes trial runs of ours that shared the machine.

| Bench | Runs | CPU minutes |
| --- | --- | --- |
| chip | typical, slow, fast | 22.1, 23.4, 22.0 |
| hdp | typical, slow and fast at both apertures | 7.1 to 7.7 each, 44.8 in all |
| conv | three corners and ten samples at typical | 2.2 to 2.7 each, 33.7 in all |
| fault bias_lna_one_unit | the model bench again at three corners | 21.3 |
| model | at each corner conv (2.2 to 2.8), two sampler decks (2.1 to 2.2 each), tank and buffer (under 0.3) | 20.9 |
| wake_abort | typical, slow, fast | 6.3, 6.1, 6.3 |
| wake | typical, slow, fast | 6.0, 6.3, 5.7 |
| idd | typical | 13.7 |
| startup | three corners, two crossings, ten samples | 0.3 to 0.6 each, 5.5 in all |
| sampler_hold, sampler configuration | typical, slow, fast | 1.7, 1.8, 1.8 |
| pd | slow, fast | 2.7, 2.5 |
| ook | tank and both sampler decks at typical (the Icarus runs are in the 15.0 above) | 4.5 |
| stability | typical, slow, fast | 0.7, 1.0, 0.8 |
| fault bias_ctat_startup | startup at three corners | 1.1 |
| nf, s11, lna_loop, bias_loop, lna_s11, holdbuf_gain, fault bypass_on_gate | every corner and sample of their rows | 1.8 in all |

Each cut below keeps the bench's corners, samples and rows. The figures before and after come from `signoff sim` runs of the old and new deck at the same corner, all on the extracted core except the model rows, which come from the model fitted on it.

- The chip deck ran gear at trtol = 0.25 from start to end, because gear at a looser tolerance damps the tank. A copy that stopped where the tone starts took 11.4 CPU minutes at typical against 2.5 at the default tolerance, so half of the deck's time went to the wake, which needs no fine step. The deck now integrates by the trapezoidal rule at trtol = 1, which does not damp the tank, and takes its gain from three IF cycles (1.5625 us, 678 carrier cycles) in a Hann window instead of six, because the record holds no whole number of clock periods. On the old step control the window changed the gain by +0.005 dB at typical and -0.006 dB at fast. With both changes the gain reads 30.738, 31.531 and 28.832 dB at typical, slow and fast, against 30.657, 31.479 and 28.565 dB, and the supply current 81.140, 69.478 and 91.253 uA against 81.104, 69.463 and 91.187 uA. The same rule at trtol = 0.25 gave 31.184 dB at typical and conv gives 31.088 dB, so the new figures are the truer ones. 8.1 CPU minutes a corner.
- The idd deck used chip's step control for a figure that needs no accurate tank. At the default tolerance gear read the digital supply 6% low (1.084 against 1.152 uA) and charge integrators on the supplies left the operating point unsolved at slow, so the deck integrates by the trapezoidal rule at the default tolerance: 81.159 uA at typical against 81.103 uA, and 69.465 and 91.327 uA at slow and fast against chip's 69.463 and 91.187 uA. About 4 CPU minutes.
- The hdp deck held a 20 ps step limit through the whole record, where the apertures' edges set their own steps. At 50 ps the error reads +7.243% and -17.688% at typical against +6.900% and -17.829% for APSEL = 0 and 1, -22.780% and -18.097% at slow against -22.828% and -18.630%, and +0.732% and -18.247% at fast against +0.756% and -18.233%. About 3.2 CPU minutes a run.
- The conv deck takes its gain from three IF cycles in a Hann window, as chip does, and its currents from the first 12 clock periods. The gain reads 31.088, 32.065 and 28.784 dB at typical, slow and fast against 31.090, 32.067 and 28.788 dB, and the IF level, port level and currents are unchanged in their printed digits. About 1.6 CPU minutes a run.
- The model's sampler decks fit the sample gain by least squares over 13 held samples, with the tank's phasor in a Hann window over the same span, instead of a DFT over 25. The model's error against the transistors reads -0.144, -0.160 and -0.284 dB at typical, slow and fast against -0.150, -0.162 and -0.291 dB. The OOK search receives with the short aperture only, so it no longer fits the long one.
- The wake deck took its final values from 15 to 16 us. Taken from 11 to 12 us, 4 us after READY, they lie within 0.15 mV (IF) and 0.01% (LNA) of those at every corner, and every figure of the deck is unchanged. The deck now stops at 12 us.
- The planted bias fault (one unit of the IB_LNA source) reran the model bench at three corners. It now aims at the noise figure's .noise, which it lifts to 25.1, 24.7 and 26.2 dB at typical, slow and fast against the 22 dB limit.

The landing check of commit 8e55233 on a clean clone, restricted to two cores (`taskset -c 0,1 bash .ci/run`), took 155.2 CPU minutes and 77.9 minutes of wall time, with the same wrapper around ngspice and Icarus. The `make powerdown` runs shared the machine's other six cores for its first 30 minutes.

| Bench | Before | After |
| --- | --- | --- |
| chip | 67.5 | 24.5 (8.4, 8.2, 7.9 at typical, slow, fast) |
| conv | 33.7 | 23.6 |
| hdp | 44.8 | 19.0 |
| wake_abort | 18.7 | 18.3 |
| model | 20.9 | 15.5 |
| wake | 18.0 | 14.3 |
| ook, ngspice and Icarus | 4.5 and about 14 | 1.8 and 13.0 |
| sampler_hold | 5.3 | 5.7 |
| startup | 5.5 | 5.3 |
| idd | 13.7 | 4.0 |
| stability | 2.5 | 2.5 |
| pd | 5.2 (two corners) | 2.0 (three corners) |
| the three faults | 22.6 | 1.4 |
| everything else | about 2 | about 4 |

The aborted wake and the OOK search's Icarus runs are now the largest items that no cut has reached.

The noise figure's release added benches and so time. The landing check of commit 9baab0f on 8 cores (a clean clone, the same wrapper) took 191.9 CPU minutes, three runs of ours sharing its first 16 minutes; that of 63aa866 alone took 179.6. In CPU minutes, from the check of 9baab0f against the two-core check of 8e55233 above:

| Bench | 8e55233 | 9baab0f |
| --- | --- | --- |
| chip | 24.5 | 26.9 |
| conv | 23.6 | 24.1 |
| hdp | 19.0 | 21.3 |
| wake_abort | 18.3 | 20.1 (the trapezoidal rule) |
| wake | 14.3 | 17.9 |
| model | 15.5 | 17.0 |
| nf | under 0.5 | 10.9 (two sampler decks a corner) |
| fault bias_lna_one_unit | under 0.5 | 10.1 (nf at three corners) |
| conv_long | none | 5.1 |
| Icarus (OOK search and the model's gain run) | 13.0 | 10.8 |

The same check restricted to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone) took 90.9 minutes of wall time and 181.3 CPU minutes, with the same verdicts and tables. The nf bench's two sampler decks, and the same decks again under the planted bias fault, are the new cost. They repeat the model bench's sampler decks, which no result may be shared from.


Every transient bench that holds the fourth release's aperture generator takes about 10% more CPU time. We put it down to the generator's extra devices (eleven inverters on its start path, the RC stage and its threshold inverters) and the steps around its edges, which no run separated. The landing check of commit 1b503b7 on 8 cores (a clean clone, the same wrapper around ngspice and vvp) took 207.3 CPU minutes and 31.9 minutes of wall time, with the noise check of ours on one core throughout. The two-core check of 3528479 (the same circuits and CI) took 206.3 CPU minutes and 106.1 minutes. In CPU minutes from the wrapper, against the check of 9baab0f above:

| Bench | 9baab0f | 1b503b7 |
| --- | --- | --- |
| chip | 26.9 | 30.5 (9.9 to 10.4 a corner) |
| conv | 24.1 | 27.0 |
| hdp | 21.3 | 23.4 (3.7 to 4.1 a run) |
| wake_abort | 20.1 | 21.4 |
| wake | 17.9 | 17.8 |
| model, nf, conv_long and ook's decks, run from their command benches | about 35 | 37.4 |
| fault bias_lna_one_unit (nf at three corners) | 10.1 | 12.7 |
| startup | 5.3 | 7.6 |
| Icarus (vvp) | 10.8 | 8.1 |
| aperture | none | 0.5 |

The chip deck at about 10 CPU minutes a corner and the aborted wake at about 7 set the wall time on 8 cores, and the 207 CPU minutes are far above the 120 aimed at.

### Fifth release's cuts

A machine of two cores must finish the landing check within 120 minutes, and the check of 1b503b7 took 207 CPU minutes. Each cut below keeps the bench's corners, samples and rows. Its figures come from `signoff sim` runs of the old and new deck at the three corners, or from one longer run read both ways.

- The planted bias fault is judged by the tank's centre in the model fitted at typical, which a fourth of IB_LNA moves 3.19 MHz above the carrier against the row's 1 MHz (model on a patched copy; the model's noise figure reads 22.46 dB there). That row runs the model bench at typical alone, about 3.5 CPU minutes. On the noise figure the fault reran nf's three decks at every corner, 12.7 CPU minutes. The LNA loop's phase margin, an AC run, also catches it (52.5, 52.9 and 53.3 degrees at typical, slow and fast against 60), and judged the fault in the check of 04e1246, but it moves no figure of the model.
- The conv deck records two IF cycles (1.0417 us, 452 carrier cycles) from 0.5 us, where it recorded three from 1 us. DC and the carrier still fall on whole bins of the Hann window. Read both ways from runs to 2.5625 us, the gain is 33.6868, 34.5562 and 31.5165 dB at typical, slow and fast against 33.6855, 34.5559 and 31.5143 dB, the IF level moves by 0.1 mV at slow and less elsewhere, and the currents, now over the record's first 8 clock periods rather than 12, by under 0.01 uA. 64 CPU seconds at typical against 112.
- chip takes the same two-cycle record from 0.25 us after READY and stops at 7.75 us. The gain reads 31.416, 32.007 and 29.853 dB against 31.431, 32.012 and 29.855 dB, and the currents are unchanged. The wake, at trtol = 1, takes 345 of the deck's 612 CPU seconds at typical. An `option trtol` given at a `stop` takes effect only in the next analysis (a resumed run of an LC test deck kept its old step count), so one run cannot loosen the wake and hold the carrier fine, and that part stays.
- hdp records its 25 clock periods from 0.5 us rather than 1 us. Read both ways, the error differs by at most 0.24 points at the three corners with both apertures. The record's start alone moves the figure by up to 1.8 points (+5.14, +6.79, +6.79, +5.46 and +4.99% at typical with the short aperture, for starts from 0.5 to 1 us in steps of 125 ns), since each aperture's charge is counted from the value held before it.
- The sampler deck fits samples 5 to 17, where it fitted 8 to 20, and stops at 2.3 us. Sample 5 comes one clock after the carrier starts, seven of the tank's time constants. The transfers and gains moved by at most 0.15% and the aperture's end by 0.5 ps, model_agreement by 0.001 dB and nf by 0.002 dB at typical.
- The wake deck takes its final values from 1 us after READY, and stops at 8.9 us rather than 12 us. In runs to 15.5 us at the three corners, the IF's mean over one microsecond, started anywhere from 1 to 4 us after READY, lay within 0.3 mV of its mean from 14.5 to 15.5 us, with no trend, and the LNA's nodes within 0.001%. Every figure of the deck is unchanged at the three corners.
- The aborted-wake deck stops at 12 us rather than 13 us, 1.1 us after READY. Moving its three PD edges 0.5 us earlier as well stopped it at slow with 'timestep too small' at node clk at 3.4607 us, on PD's rising edge, so the edges stay where they were and the run is the old one up to 12 us.
- The OOK search runs its testbench as built by Verilator rather than in vvp. At first the two disagreed (1 and 4 errors in 2000 bits at -100 dBm). Verilator 5.046 drops a seed of $dist_normal that is set outside the process that draws from it, so the noise and the data started from seed 0, and its $random has a generator of its own. The model now sets its noise seed where it samples, and the testbench draws its data from $dist_uniform over the whole int range, which is the sequence of Icarus's $random. Both simulators then give the same data, noise draws, held samples and errors at -100 and -102 dBm, and the same sensitivity, -100.098 dBm. The bit runs take 27 CPU seconds against about 416 in vvp (the bench's time less its decks'), and the build 9.
- A 50 ps step limit in the sampler configuration's sampler_hold deck, against its 20 ps, read the held error 1.744 against 1.833 mV at typical, so that limit stays.

The landing checks of commits 04e1246 and f706fca (clean clones on six cores, `taskset -c 2-7 bash .ci/run`, the same wrapper around ngspice) took 129.5 and 133.8 CPU minutes and 23.2 and 23.3 minutes of wall time. In the check of f706fca, 130.1 CPU minutes went to ngspice and 3.7 to everything else (Icarus, Verilator, KLayout, Magic, netgen, Yosys, OpenROAD and Python). A two-core check of ours shared the machine's other two cores throughout both. f706fca differs from 04e1246 in the bias fault's row and in documents, and its table.md files are the same. The two-core check of f706fca (`taskset -c 0,1 bash .ci/run`) took 65.9 minutes and 130.9 CPU minutes, with the six-core check on the other cores for its first 23 minutes. The check of 88344ad on eight cores with nothing else running, after one shared Tcl proc and documents, took 127.4 CPU minutes and 17.5 minutes, with the same table.md files. In CPU minutes, against the check of 1b503b7 above:

| Bench | 1b503b7 | 04e1246 | f706fca |
| --- | --- | --- | --- |
| chip | 30.5 | 21.9 | 22.6 |
| wake_abort | 21.4 | 20.0 | 15.6 |
| hdp | 23.4 | 16.5 | 15.4 |
| wake | 17.8 | 10.5 | 13.0 |
| conv | 27.0 | 11.8 | 12.7 |
| model, nf, conv_long and ook's decks | 37.4 | 23.6 | 25.1 |
| startup | 7.6 | 7.4 | 6.7 |
| fault bias_lna_one_unit | 12.7 (nf at three corners) | 0.1 (lna_loop at three corners) | 3.6 (model at typical) |
| aperture | 0.5 | 0.4 | 0.3 |
| Icarus (vvp) | 8.1 | within the tools below, with the OOK search's Verilator build and bit runs | the same |
| the other ngspice runs (idd, stability, sampler_hold, pd, the loop benches and the other faults), and the tools outside ngspice | about 12.8 | 14.1 and 3.2 | 15.1 and 3.7 |

The same decks took 10.5 and 13.0 minutes (wake) and 20.0 and 15.6 minutes (wake_abort) in the two checks, so a single bench's time scatters by up to a quarter from one check to the next on a shared machine. chip's wake and the aborted wake are now the largest items. hdp on a deck without the LNA and the bias, and the aborted wake as the last part of the wake deck, were not tried, because the check is inside the plan's aim of 170 CPU minutes (Bobtrak architecture, Fifth release, Verification time) without them.

### Hold-state load and the 105 nH tank

`make check` on the work tree of commit 04449a8 took 27.7 minutes and 207.6 CPU minutes (user and system) on eight cores, against 127.4 CPU minutes for the check of 88344ad. Two aborted-wake runs of ours shared its first eight minutes. The landing check of 3c9a82b on two cores (`taskset -c 0,1 bash .ci/run` on a clean clone) took 100.9 minutes and 200.4 CPU minutes, with twelve to twenty simulations of ours on the other six cores throughout. The check of b5d112a on eight cores with nothing else running took 28.2 minutes and 204.3 CPU minutes. The change did not cost the time: conv at typical took 77 s on the files of 88344ad and 75 s on those of 04449a8, and hdp at typical with the short aperture 234 s and 238 s, each pair run side by side on an otherwise idle machine (`signoff sim` runs). The same conv deck took 189 s inside the eight-core check, so on this machine a run slows by more than half when every core is busy, and CPU minutes from a loaded machine read high.

## Sign-off observations

These were seen while the core was drawn. None fails a check, and nothing was changed to work round them.

- The extraction gives the sampler's dummy (drain and source both on HOLD) the whole N+ area of the HOLD net (as = 2.36 um2, ps = 28 um) on top of the per-terminal values, so HOLD's junctions add up to about 4.3 um2 and 41 um against about 2.35 um2 and 16 um drawn. That overstates HOLD's capacitance by a few fF and makes the hold-drive power and noise figures slightly pessimistic.
- Magic puts each resistor body on a floating net tied to ground through 1e15 ohm, so about 4.4 fF of each rhigh body and 1.3 fF of the rppd lands on ground instead of on the resistor's ends.
- `signoff extract` deletes the previous extracted netlist when LVS fails, while `signoff sim` still simulates the unmatched extraction. The planted S11 fault relies on the latter, and it is caught by the s11 row.

