Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
who had only the requirements and the plan. Findings R1 to R11 come from that review, and Q1 to Q4
from a second reading of the plan and the specification. Each row gives the failing case, its
severity, the fix taken into the design, and the bench or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The series inductor of the L-match gives RFIN a DC path of about 60 ohm to the grounded
       port. R_g at 5 uA cannot hold the NMOS gate up, so the LNA is off at every corner.
     - serious
     - An on-chip cap_cmim DC block of 5 pF between RFIN and the gates, with R_g on the gate side.
     - conv (prints the LNA current and the gate-to-diode voltage), chip
   * - R2
     - R_g ends on the mirror diode, which is no AC ground (about 14 kOhm at 5 uA). The real part
       at RFIN is 10 to 16 kOhm and S11 is near -2.3 dB.
     - serious
     - The diode node is bypassed to VSSA by 2 pF of cap_cmim.
     - s11 and stability at every corner
   * - R3
     - Track-state .noise puts C_H on a tank centred for holding: 26.5 dB against 22 dB.
     - serious
     - A hold-state load keeps one tuning in both states (W1).
     - nf (nf_track_db) at every corner
   * - R4
     - With zero core current in power-down the start-up injector is fully on and fights the
       clamps, about 0.5 uA at the fast corner.
     - serious
     - The start-up pull-up, its sense node and the injector's series switch all follow EN.
     - pd at fast (bias branch printed), startup at every corner
   * - R5
     - Gates clamped to a rail still leave wide NMOS devices and the aperture logic leaking 100 to
       250 nA at 1.32 V, 85 C, fast.
     - serious (estimate)
     - A minimum-length footer switch under the LNA stack, series switches in every bias branch,
       the clock gate in front of the aperture chain, and a branch-by-branch leakage print.
     - pd, which prints the leakage of each block
   * - R6
     - The LNA load was taken as the tank alone. With Q = 30 and both r_o the load is near
       3 kOhm, the stage gives about 16 dB and the noise figure estimate rises to about 18 dB.
     - moderate
     - The budget uses R_tank in parallel with both r_o, with LNA channels of 0.5 um and more.
     - nf and conv at every corner
   * - R7
     - At TANK = 0 V the PMOS of the gate has no channel, so the NMOS channel charge is not
       cancelled and the hold-drive power passes only for a narrow NMOS width.
     - moderate
     - An NMOS dummy on HOLD driven by APB, sized with the PMOS to null the pedestal. The long
       aperture still missed by 26% at 150 fF, so C_H is 100 fF (see the design notes).
     - hdp at both apertures
   * - R8
     - A DFT of 25 held samples omits the zero-order-hold droop, and dividing by the nominal
       316 uV instead of the measured port amplitude moves the gain by up to 5 dB.
     - moderate
     - The IF is the 1.92 MHz DFT of the continuous IFOUT over exactly 3.125 us, and the port
       amplitude is the 433.92 MHz DFT of the port node over the same record.
     - conv and chip
   * - R9
     - IFOUT cannot see the LNA, and READY comes from a fixed count, so a dead or slow LNA or a
       late bias still passes the wake row. A supply ramp timed from its start means nothing.
     - moderate
     - The wake figure is the later of READY and the IF settling, READY rising twice fails, the
       chip record starts 0.25 us after READY, and ramps are timed from VDDA reaching 1.08 V.
     - wake, chip, startup
   * - R10
     - ngspice's maximum step is global, so the chip deck pays the carrier's fine step over the
       whole wake.
     - moderate
     - The carrier starts after READY from a delayed source, and chip and idd set the maximum
       step long and a tight truncation-error tolerance, so the step shortens only while the
       carrier runs.
     - the CI run's own time
   * - R11
     - In hold the NMOS gate sits at 0 V, so a tank swing below about -0.2 V at the fast corner
       opens it, and the hold is lost above roughly -40 dBm.
     - moderate
     - No binding row is affected. The upper end of the input range is a datasheet entry.
     - a conv run at -40 dBm and the fast corner, outside CI, still to be run
   * - Q1
     - READY comes from a fixed count. A bias that settles late lets the IF enter its 5 mV band
       after READY while the wake figure, the later of the two, still passes.
     - serious
     - The wake bench prints the margin from the IF settling to READY's rise, and a row of the
       project's own holds it at zero or more at every corner.
     - wake (if_margin_us, row wake_if_settled_at_ready)
   * - Q2
     - The binding gain, S11 and noise rows ask for extracted layout, but no configuration of kind
       analog and no extracted netlist were planned.
     - serious
     - The drawn LNA, sampler and hold buffer each get a configuration of kind analog, and conv,
       s11 and nf simulate their extracted netlists once drawn.
     - not built yet, listed in signoff/pending
   * - Q3
     - The chip record starts 0.25 us after READY, so an LNA that is still settling at READY loses
       gain that the 22 dB of margin hides.
     - moderate
     - The wake bench also holds the LNA output and gate voltages within 5% of their final values
       from READY on, in a row of the project's own.
     - wake (lna_margin_us, row wake_lna_settled_at_ready)
   * - Q4
     - With PD low at power-up the sequencer's flops start in any state, so READY can be high
       while the bias is still starting.
     - moderate
     - PD is the only reset. The port table and the datasheet require PD to be held high until
       both supplies are valid.
     - README port table

Review of the first cut and of the plan for the drawn core
----------------------------------------------------------

The first cut was read as netlists and waveforms and its landing check repeated on a clean clone.
Extra runs on copies of the benches measured how the match and tank respond to added capacitance and
how the macro enters power-down. The plan for the drawn core and for the model, the sequencer's bench
and flow and the datasheet was read by one reviewer with no part in it. Rows S1 to S5 and P1 to P5
come from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - This table claimed that conv prints the LNA current and the gate-to-diode voltage (R1), and
       conv printed neither.
     - moderate
     - The LNA has a supply pin of its own inside the front end (frontend_core), so conv feeds it
       from its own source and prints lna_ua, and it prints gate_to_diode_mv from GN and IB_LNA.
     - conv (lna_ua, gate_to_diode_mv)
   * - S2
     - The match and tank were tuned to the schematic's estimated capacitance on RFIN and TANK.
       100 fF more on TANK cost 7.3 dB of gain at typical and 200 fF more on RFIN failed S11.
     - serious
     - RFIN and TANK are drawn on the top plates of their 5 pF capacitors at the cell's edges
       (12 fF each extracted, against 20 and 25 fF estimated). Each pin carries a 100 fF pad
       allowance in the board file, and the match (134 nH, 0.46 pF) and tank (90 nH, 1.22 pF)
       were solved once on the extracted core at typical.
     - s11, conv and chip at every corner on the extracted core; lna_s11 in the LNA's own
       configuration
   * - S3
     - The long aperture's hold-drive power passed at -18.4% and the noise figure at slow at
       20.2 dB. Extraction adds capacitance to HOLD and TANK.
     - moderate
     - HOLD is drawn about 4 fF in all and TANK 1.4 fF inside the sampler. On the extracted core
       hdp gives +5.3% and -18.3% at typical.
     - hdp and nf on the extracted core
   * - S4
     - Above about -36 dBm at typical and -42 dBm at fast the gain falls by 1 dB and then
       collapses, because negative tank swings open the switch in hold.
     - moderate
     - No binding row is affected. The input range is measured outside CI.
     - the input-range runs of `make crossings` (doc/crossings.md)
   * - S5
     - The pd deck at the slow corner found no operating point, and at typical a wake with PD
       raised again 3 us after a release, 2 ns edge, CLK low, stopped ngspice with 'timestep too
       small' at node clk.
     - serious
     - Both causes are numerical. In power-down the hold capacitor and the long-aperture
       capacitor sit behind off switches, and at ss, -20 C the leakage that sets them is too
       small for the operating point to converge; pd starts them with .ic where the leakage
       leaves them at the other corners (moving them changes the current by picoamperes). The
       aborted wake runs through at reltol=1e-4 and with a 0.1 nA absolute tolerance at 1e-3,
       so wake_abort uses the latter. No floating or fought node was found in the power-down
       path. The tolerance is no robust cure: with C_H at 80 fF the stall came back, and it stands
       in signoff/pending as wake_abort_numerics. pd also integrates supply charge now, because averaging the sampled current read
       0.1 nA off and slow came out negative.
     - pd at every corner with the row powerdown_current_slow; wake_abort (PD at 3.96 us, 2.3 ns
       after a falling clock edge) with rows on READY under PD, its rises and its time
   * - P1
     - Once a cell has its layout key, a patch to its schematic changes nothing that is
       simulated, so the planted S11 fault in cells/lna.spice would go uncaught.
     - serious
     - The S11 fault joins the bypass plate to GN in the layout script and redraws the cells in
       its build step. The layout fault leaves out the LNA's tie row.
     - faults of signoff/bobtrak.toml (spec:s11) and signoff/lna.toml (drc, LU.b)
   * - P2
     - Three configurations of kind analog add DRC, LVS, extraction and a fault to a CI run that
       `make check` ran one configuration after another, and an OOK search at 20,000 bits a level
       would take 17 to 28 minutes in one command.
     - moderate
     - `make check` runs the configurations side by side. The OOK search steps down 2 dB at a time
       with 2,000 bits a level and spends 20,000 bits only on the two levels that bracket 1e-3.
     - the CI run's own time, in the README; ook (benches/ook.tcl)
   * - P3
     - A noise check with seeded sources into the sampler alone reproduces the nf bench's folding
       sum by construction, and one DFT bin of one record scatters by several dB.
     - serious
     - The check keeps the match, LNA, bias and tank in the transient, injects seeded noise
       current into TANK sized from the hold-state .noise, and averages 101 bins from 1 to 3 MHz
       of a 50 us record.
     - `make noise-check` at typical, outside CI: +0.16 dB against the folded term, 0.39 dB of
       scatter (design notes)
   * - P4
     - A sequencer with its second synchroniser stage left out of the reset passes a bench that
       checks only release, count and READY.
     - serious
     - The sequencer's bench (tb/sequencer_tb.sv) checks that BIAS_EN and READY are low 2 ns
       after PD rises, with the clock running and with it stopped, and the planted logic fault is
       exactly this slip.
     - seq (failures, unknown_outputs) and the fault tests/faults/sequencer_sync_reset.patch
   * - P5
     - `--at vdd=1.08` at the fast corner leaves vddd at 1.32 V, and a miss with passives against
       transistors can't be an `at` row.
     - moderate
     - The crossings give vddd with vdd, and passives against transistors run from corners of
       their own in crossings/crossings.toml, outside signoff/.
     - `make crossings` (doc/crossings.md)
   * - X1
     - The crossings show the hold-drive power 18 to 22% under the closed form for apertures of
       0.7 to 1.3 ns away from typical: -21.8% at slow with the short setting (1.14 ns there),
       -21.9% at slow and 85 C, -21.5% at fast and 1.08 V and at ff with wcs passives.
     - moderate
     - The aperture followed the bias current, which ran from 0.52 to 1.48 times typical over the
       corners. The second release held the bias, and the fourth places both apertures outside the
       band at every corner (T6 below). Our own row at slow and fast (hold_drive_power_corners) is
       met and has left signoff/pending.
     - hold_drive_power_corners; `make crossings` (doc/crossings.md)

Review of the drawn core and of the plan for the second release
---------------------------------------------------------------

The landed macro was read as netlists, benches, measurement code and documents, and its landing
check repeated on a clean clone. Extra runs on copies of the extracted LNA probed its self-bias loop
by double injection and by a current step into GP. The plan for the second release was then read by
one reviewer with no part in it. The rows below are the cases that the bias and the LNA's loop
answer, and T6, which the fourth release answers. T9 to T15 (the noise figure's method, the project's
own measurements and CI's time) are answered in the tables below or not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The LNA's self-bias loop (OUT, 107 kOhm, FB with 0.5 pF, 107 kOhm, GP) has 26 dB of loop
       gain and a phase margin near 15 degrees. A current step into GP rings at 2.0 to 4.6 MHz
       with a damping ratio of 0.14, and the stability row watches TANK at the carrier, where the
       tank inductor shorts these frequencies. Its clocked case has no aperture in its windows.
     - serious
     - R2 from FB to GP falls to 10 kOhm and FB gets 30 pF of PMOS capacitance to VDDA, so FB
       is the dominant pole. 20 pF left 57 degrees at fast. The stability bench's clock is shifted
       so that an aperture falls in each window of its clocked case.
     - lna_loop at every corner (lna_loop_phase_margin) and over ten samples
       (lna_loop_phase_margin_mismatch); the method's two-pole check in tests/test_loop_gain.py;
       stability
   * - T2
     - Capacitance at FB alone would need 65 to 70 pF for 60 degrees, and FB would then settle
       through 149 kOhm after READY at slow.
     - serious
     - The changed split of T1. The wake bench also watches FB and GP, which settle with R1
       (C_FB + C_GP).
     - wake (wake_lna_settled_at_ready) at every corner
   * - T3
     - The bias's outputs spread 0.52 to 1.48 times typical, so the macro draws 45 uA at slow and
       139 uA at fast, the LNA runs on half its current at slow, and the apertures overlap between
       settings across corners.
     - serious
     - The beta-multiplier core (its current rises with temperature) is summed about 48 to 52
       with a CTAT branch, the gate-source voltage of XMA across a second rppd, and every output
       mirrors the sum. rhigh in the CTAT branch was tried and rejected, because its own
       temperature coefficient flattens the branch. The rppd's own spread of about 10% is common
       to both branches and stays in the outputs.
     - startup at every corner and at the slow-hot and fast-low-supply crossings
       (bias_outputs_low and _high, bias_outputs_fast_low and _high, the crossing rows), over ten
       samples (bias_outputs_mismatch_low and _high); the bias loop bench; the passives against
       the transistors in a private run, in the design notes
   * - T4
     - The fast corner's supply budget did not close (87 uA times 1.15), and the LNA drew 3% more
       than its bias ratio at fast.
     - moderate
     - IB_LNA is 4 uA (59.5 uA in the LNA at typical, block current run) on the held bias, and the
       whole macro is held under 100 uA at every corner (91.2 uA at fast in the landing check).
     - chip (supply_current_corners), idd at typical
   * - T5
     - The supply's margin at typical was about 2.5 sigma of the LNA's mismatch, and no row held the
       supply over mismatch.
     - moderate
     - A row over ten samples at typical on the front end's analog supply, held 2 uA under the
       limit for the sequencer's VDDD, which mismatch does not move.
     - conv (supply_current_mismatch)
   * - T6
     - The hold-drive power at slow and fast stood as out of reach, and the long setting sat in the
       0.65 to 1.3 ns band where apertures read 18 to 23% under the closed form, even with the bias
       held.
     - serious
     - The band's cause was taken apart (design notes): the closed form's jump term, a quarter to
       a third of the power there, loses about a third to the tank's charge sharing, and the
       closed form rises 1 to 3% for every 10 ps of aperture, so the edges' shape moves it too.
       Both settings now sit outside 0.55 to 2.2 ns at every corner (0.43 and 2.6 ns at typical),
       from an inverter starved through an rppd whose widths follow mostly the passives, so
       hold_drive_power_corners is met and has left signoff/pending. The crossings of passives
       against transistors leave the aperture rows (0.68 to 1.27 of typical), with the hold-drive
       power still within 20% there; the design notes list them. C_H stays at 100 fF.
     - hdp at every corner (hold_drive_power, hold_drive_power_corners); aperture at every corner
       (aperture_short, aperture_long, aperture_ratio); the aperture and hdp runs of `make
       crossings` (doc/crossings.md); studies/hdp_cause
   * - T7
     - The start-up bench drove stand-in loads and judged only IB_LNA above 0.5 uA, so a CTAT branch
       stuck at zero passed. The block benches of the LNA, sampler and buffer put ideal current
       sources where the bias stands.
     - moderate
     - The start-up bench loads the bias with the LNA, the aperture generator and the hold buffer,
       judges every output within 0.8 to 1.2 of its design value in every case, and prints the
       core, CTAT and summed currents. The block benches take their current from the bias cell.
     - startup (bias_startup) and the planted fault tests/faults/bias_ctat_startup.patch; lna_s11,
       sampler_hold and holdbuf_gain in their own configurations
   * - T8
     - The aperture's starving NMOS copies were 1 um long against a 5 um diode, so their ratio held
       only where it was trimmed.
     - moderate
     - Every starving copy has its diode's length and scales by width. The fourth release
       replaces the starved chain by an inverter starved through an rppd (see T6).
     - aperture at every corner (aperture_short, aperture_long, aperture_ratio), sampler_hold

Review of the held bias and of the plan for the fourth release
--------------------------------------------------------------

The landed release was read as netlists, benches and documents, and its landing check repeated on a
clean clone. The plan for the fourth release was then read by one reviewer with no part in it. The
rows below are the cases that the noise figure's method and margin, the verification-time work and
the power-down states answer.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The noise figure took the source's noise at the circuit's temperature. On a 290 K source the
       estimate read about 21.5 dB at fast and 22.1 dB at ff, 1.08 V, 85 C, over the limit.
     - serious
     - The source's resistor sits at 290 K in every .noise (dtemp set after the operating point),
       and the source's noise at the other images scales with it. Own rows hold the figure at
       21 dB or less at every corner with each aperture, and R_g of 3 kOhm, the match solved again
       and the tank centred on the carrier bring the worst case to 19.6 dB at ff, 1.08 V, 85 C.
     - nf at every corner (noise_figure, noise_figure_margin_short, noise_figure_margin_long);
       nf at the four crossings (`make crossings-noise`, doc/crossings.md)
   * - N2
     - kT/C_H and the buffer were referred to TANK through the charge-sharing ratio squared (0.88),
       while the transistors' sample transfer (1 - rho) g is near 1.06; the buffer's term lacked
       the hold's sinc squared.
     - moderate
     - Both terms are referred through the sample transfer that the sampler deck fits at each
       aperture, and the buffer's also through sinc^2(f_IF/fs); the datasheet states the host's
       filter ahead of its sampling. The tank capacitance no longer enters the estimate.
     - nf (a command bench that runs the noise deck and the sampler deck at both apertures), the
       model bench's noise, tests/test_noise_terms.py
   * - N3
     - The tank was tuned high on the extracted core: the gain's centre sat 3.3 to 4.2 MHz above
       the carrier.
     - moderate
     - The tank's capacitor solved again on the extracted core (1.245 pF), and a row on the
       centre of the gain from the port to TANK at typical.
     - model (tank_centre)
   * - N4
     - A larger C_H fails the stability row's clocked case and the long aperture's hold-drive power.
     - serious
     - C_H stays at 100 fF. The margin comes from the gain ahead of the sampler at fixed current,
       and the hold-drive power from the apertures' place (T6).
     - stability and hdp at every corner
   * - N5
     - Gain ahead of the sampler by more LNA current or a higher-impedance tank breaks the supply
       and stability rows.
     - serious
     - More LNA current is not used. R_g of 3 kOhm and the centred tank carry no DC current. The
       tank's inductance went from 90 to 105 nH only with the hold-state load (W1), where the
       stability row sets its limit (W2).
     - idd, supply_current_corners, supply_current_mismatch, stability
   * - N6
     - CI took 280 to 326 CPU minutes, where two cores for 120 minutes allow 240 at most, and the
       chip deck was only about a quarter of them.
     - serious
     - Each bench's CPU time at each corner from a landing check (design notes, Verification time),
       then cuts where the time was: chip on the trapezoidal rule with a three-cycle record, idd on
       the trapezoidal rule, hdp with a 50 ps step limit, conv and the model's sampler decks on
       shorter records, wake's final values 4 us after READY, and the planted bias fault on the
       noise figure's .noise. Every row keeps its corners, samples and limits.
     - the landing check on eight cores and on two (README)
   * - N7
     - The pd deck stopped at typical on a clock edge, and the start-up bench's case with EN low
       found no operating point at ss, 1.32 V, -20 C.
     - moderate
     - LONG is held at VDDA by a keeper whenever APSEL is low, and in power-down AP stays high so
       that HOLD follows the grounded tank. The pd deck lost its .ic on both nodes and the per-block
       copy whose separate supplies were where it stopped.
     - pd at the three corners (powerdown_current, powerdown_current_slow,
       powerdown_current_typical); pd, startup, wake and wake_abort at each process with each
       supply and temperature limit (`make powerdown`, doc/crossings.md)
   * - V1
     - The landing check of 1b503b7 took 207 CPU minutes, and that of 3528479, on the same
       circuits, 106 minutes on two cores, where a check past 120 minutes there does not land. The
       logic's numerics and the drawn bias and generator add more.
     - serious
     - Cuts where the time was (design notes, Verification time): the planted bias fault on the
       model's tank centre at typical, two-cycle records in conv and chip, hdp's and the sampler deck's
       records started earlier, wake's final values 1 us after READY, the aborted wake ending 1 us
       after it, and the OOK search on Verilator with the model's seeds set where they are drawn.
       Every row keeps its corners, samples and limits.
     - the landing check's per-bench table, on two cores and on six (README, design notes)
   * - V2
     - A deck that reads the power-down current after a wake reads the LNA's nodes settling in
       weak inversion, not leakage.
     - serious
     - pd stays its own deck from the power-down operating point, and the aborted wake stays its
       own deck too.
     - pd at every corner
   * - V5
     - The bias loop bench names the schematic's instances XMB and XMPA, which extraction
       renumbers.
     - moderate
     - The bench finds each break device by the nets on its gate and channel and fails where none
       or more than one matches; the start-up bench reaches the bias only by its nets PG, PC and
       PSUM. The README lists the nets that the drawn bias must label.
     - bias_loop at every corner and over mismatch, figures unchanged; a renamed copy of the bias
       with drain and source swapped (the bench's own run on a scratch copy)
   * - V6
     - The wake deck at tt, 1.32 V, 85 C gives READY one clock early, and the aborted-wake deck
       stops with 'timestep too small' at three combinations at 1.08 V.
     - serious
     - The first synchroniser flop came out of reset at 1 with CLK low, where one step spanned the
       reset's release. wake and wake_abort land a step every 25 ps around each PD edge through a
       PULSE source of their own, at no tolerance changed. chip and idd print READY's rising
       edges and give no figure unless there is exactly one.
     - wake, wake_abort, chip and idd at every corner; `make powerdown` (doc/crossings.md)

Review of the hold-state load
-----------------------------

The specification's noise figure is taken in the track state, with the switch held on, and read
26.5 dB at typical against its 22 dB limit. The sampler's change and the new tank were reviewed
before landing against the specification, with runs on copies of the extracted netlists at the
three corners and at ff, 1.08 V, 85 C. The sampler departs from the transmission gate onto C_H that
the specification names by one added branch, and the README and the datasheet state it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - With the switch on, C_H, the switch and the follower's gate detune the tank to about 415 MHz,
       and the gain from the port to HOLD at the carrier is 8 dB under the gain to TANK while
       holding, so the track-state figure reads 26.5 dB at typical.
     - serious
     - The sampler adds a hold-state load: an NMOS equal to the switch, gate on APB, into 135 fF of
       cap_cmim. APB encloses AP, so the load lets go before the switch closes and takes the tank
       after the sample. The tank sees one capacitance and one series loss in both states, and the
       track-state gain to HOLD is within 0.3 dB of the hold-state gain to TANK at the corners.
     - nf at every corner (noise_figure); `make crossings-noise` (doc/crossings.md)
   * - W2
     - With the load, a 120 nH tank gives the specification's figure 1 dB of margin at fast but
       the stability row's clocked case -19.85 dB at slow, because C_H gives back its held ring
       to a tank of about 1 pF.
     - serious
     - The tank is 105 nH and 0.88 pF: -20.9 dB at slow for the clocked case, and 20.7 dB at fast
       and 21.6 dB at ff, 1.08 V, 85 C for the noise figure. The two rows trade through the tank's
       capacitance (doc/attempts).
     - stability and nf at every corner; `make crossings-noise`
   * - W3
     - About 0.4 pF of the tank's capacitance is now on the chip and its pad, so 50 fF less on TANK at the fast
       corner moves the centre far enough to put the noise figure over its limit (23.3 dB with the
       120 nH tank).
     - serious
     - None in this release. The 105 nH tank did not mend it: 23.37 dB at fast with 50 fF less on
       TANK (`make board` on 3c9a82b). The board's tolerance runs now include the fast corner, and
       the datasheet gives every case and names this one as failing.
     - `make board` (doc/crossings.md, datasheet)
   * - W4
     - The extra gate on APB slows its edges, so at fast APB leads AP by about 20 ps at half supply
       instead of 30 ps, and the load and the switch conduct together for a few picoseconds as the
       switch opens.
     - minor
     - None. The sample is taken as AP falls, where the load takes the tank again 22 ps after the
       switch has passed its threshold at fast and 86 ps at slow. The aperture bench prints APB's
       lead and lag.
     - aperture at every corner (apb_lead_min_ps, apb_lag_min_ps printed)
   * - W5
     - The load's channel charge leaves the tank 25 to 45 ps before each aperture and moves the IF's
       DC level by -1.1 mV at typical.
     - minor
     - None. The IF DC level is reported untrimmed, as the specification asks.
     - conv (if_dc_level, if_dc_offset_sigma)
