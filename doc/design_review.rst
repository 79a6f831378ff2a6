Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan and the limits. They
worked concrete cases by hand and from the kit's model files, with no circuit simulation. Each finding below was
shown with a failing case, and the plan was changed before any circuit was drawn. A second reading of the plan
added cases S1 to S4.

Each status starts with one word for the finding's state now: fixed or met where its test or run passes, open, or out
of reach after recorded attempts. Its figures name the run that made them and their source, which is the model, the
RTL around the model, the schematic with the extracted vco (every bench that holds the vco simulates the drawn vco's
extraction), the schematic of blocks without the vco, or a drawn or routed layout. "The run of 68f1d6b" is the
clean-clone ``.ci/run`` of that commit. Its jitter bench stopped on the changed dcc, so the jitter figures come from a
work-tree run of b0c48d2 with the mended bench. The README's Results now give the clean-clone run of e679dc4, after
the dcc's mend for slow and cold, in which every row keeps the verdict it had in the run of 68f1d6b. A finding stays
open until its test or run exists and passes.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Inverters 1.5 times slower at ss and 0.73 times at ff, and MIM from 0.69 to 1.32 of typical, left a tt range of
       0.45 to 1.6 GHz short at both ends, with bands overlapping under 1% at cap-high.
     - blocks range and overlap rows
     - tt covers about 0.4 to 1.9 GHz, every band spans at least 28% inside the window, overlap aim 6% at tt and 4%
       at ss and ff.
     - tuning bench at tt, ss, ff; ``make range-sweep`` at the crossings
     - open; met at tt, ss and ff with range 0.233 to 1.736, 0.212 to 1.397 and 0.291 to 2.381 GHz, band_overlap 127.9,
       92.3 and 44.3% and every band spanning at least 81.9, 66.8 and 40.1% (tuning bench, run of 68f1d6b, schematic
       with the extracted vco), but ``make range-sweep`` at the crossings is not written yet (signoff/pending)
   * - R2
     - A restoring buffer feeding the sampler fixes the edge rate, so dV/dphi scales as 1/f and N = 12 trims to about
       5.9 MHz when N = 24 trims to 2.5 MHz.
     - blocks bandwidth rows
     - The sampler is fed by a non-restoring tap, a starved copy of a ring stage.
     - blocks bench, dV/dphi at N = 12 and 24
     - fixed; the hold node's slope at the sampling instant is 0.77 and 0.82 V/rad at N = 24 and 12 at tt, 0.58 and 0.67
       at ss and 0.77 and 0.76 at ff (blocks bench, run of 68f1d6b, schematic with the extracted vco), and bandwidth_low
       is met at every corner (model, same run)
   * - R3
     - A delay-based pump pulse spreads about 2.3:1 from ff to ss, beyond the filter's 2.2:1 allowance.
     - blocks bandwidth_low at ff
     - The sscp conducts for M ring cycles counted from the tap, so Tp/Tref = M/N.
     - blocks bench, Tp/Tref at N = 12 and 24
     - fixed; PULSE lasts 6.97 ring cycles at N = 24 and 4.98 at N = 12 (M = 7 and 5), Tp/Tref 0.290 to 0.291 and 0.415
       at tt, ss and ff, with no pulse a cycle short (sampling bench, run of 68f1d6b, schematic with the extracted vco).
       The bandwidth rows are met (model, same run).
   * - R4
     - The loop-gain budget was added in quadrature. Stacked, it reached x/÷1.76 against the filter's x/÷1.45.
     - risks bandwidth and peaking rows
     - gm x R is a resistor ratio, Kvco within ±8% of its chord over the middle 70%, trim rounding within ±4%,
       budget stacked to x/÷1.36.
     - bandwidth and peaking rows from the fitted model
     - met; bandwidth 2.65 to 2.83, 1.80 to 2.25 and 2.25 to 2.42 MHz and peaking 1.03, 0.89 and 1.39 dB at tt, ss and
       ff over N = 12 to 24 (model fitted to the blocks bench, run of 68f1d6b)
   * - R5
     - The lock window ignored the sampler's reference path and grew at ss, leaving 27 to 75 ps against an offset of
       110 to 256 ps.
     - risks lock time at ss
     - The pfd takes its reference from SCLK through a replica of the retiming flip-flop, which is clocked from the
       tap, and W comes from replica ring stages at about T/4. The offset must stay under 60 ps.
     - blocks bench, lock-point offset and W; logic bench cases from both sides of the window
     - fixed; W is 0.19, 0.18 and 0.30 T at N = 24 and 0.32, 0.30 and 0.29 T at N = 12 at tt, ss and ff, and e0 at most
       4.5, 7.8 and 3.2 ps over both N (sampling bench, run of 68f1d6b, schematic with the extracted vco). The logic
       bench's six acquire cases from 0.35, 1 and 8 ring periods on both sides pass with ss parameters (same run, RTL
       around the model).
   * - R6
     - The slow pole decays in about 1 us, so a preset 0.4 mV off moves the 20 ps step response by 8.6 ps.
     - blocks model agreement, risks lock rows
     - The loop run corrects VCTRL and the C1 node twice from the open-loop frequency, then closes the loop with the
       step. Manual mode enters the locked state directly.
       Instead, the open-loop runs repeat the correction, from the band bank's settled state with VCTRL held, until the
       ring is within 20 ppm of N x 50 MHz (loop_closure note).
     - loop bench
     - met; lock 1.06, 1.32 and 1.06 ps at N = 24 and 1.02, 2.38 and 1.25 ps at N = 12 at tt, ss and ff, after two or
       three open-loop runs that ended 1.8 to 13.8 ppm off (loop bench, run of 68f1d6b, schematic with the extracted
       vco). model_agreement reads 10.3, 7.1 and 15.3% and model_agreement_n12 13.9, 19.98 and 16.9%, all met.
   * - R7
     - A band whose Kvco sags above mid window cannot reach a target 8.3% above its middle, and the search had no retry.
     - risks lock time
     - After trim, a target outside the two trim counts steps the band and trims once more.
     - logic bench case at a band boundary
     - fixed; band_boundary_retry and band_boundary_no_retry pass (logic bench, run of 68f1d6b, RTL around the model)
   * - R8
     - At 1.71 V a ladder across VDD moves the mid preset 1.1% and the trim chord to 0.532 V.
     - risks lock time and bandwidth at ss and ff
     - Window and presets are fractions of VDD, and the chord's ±5% is in the budget.
     - tuning bench and pump_compliance at every corner
     - met; pump_compliance 3.06, 2.99 and 3.36% at tt, ss and ff (blocks bench, run of 68f1d6b, schematic with the
       extracted vco)

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - PULSE placed by the divider's own phase can fall in the sampler's tracking phase after the helper is turned
       off, and the loop then has no gain while the count still reads right.
     - blocks lock in manual mode
     - PULSE is generated from SCLK, retimed on the tap's falling edge, and lasts M ring cycles, whatever the
       divider's phase.
     - sampling bench figure pulse_margin_ps at two divider phases, and its own row pulse_in_hold
     - fixed; pulse_in_hold 482, 405 and 526 ps at tt, ss and ff against 100 ps, at two divider phases with the
       reference placed as in lock (sampling bench, run of 68f1d6b, schematic with the extracted vco)
   * - S2
     - With 3% overlap, a band retry can leave a band that reaches the target for one that does not, and the fastest
       band can step past the last code.
     - risks lock time
     - Retry only when the target lies outside the full window extrapolated from the two trim counts, never past an
       end code, and hold the Kvco limit across the whole window.
     - logic bench case
     - fixed; band_retry_end_code, far_band_reaches and far_band_no_band pass (logic bench, run of 68f1d6b, RTL around
       the model)
   * - S3
     - After drift out of the band at hot and low supply, the logic waits in acquire for ever.
     - clock stays off frequency
     - Acquire times out after about 400 cycles and restarts from the band search, reporting the event in STATUS.
     - logic bench case
     - open; drift_out_of_band fails (logic bench, run of 68f1d6b, RTL around the model) and stays in as a listed miss
       on signoff/pending. The acquire times out and the search restarts, but after the case's drift no band reaches
       1.2 GHz, because band 0's top lies only 4.8% above band 1's where 8.7% is needed (logic note).
   * - S4
     - A duty bench driven by a 50% clock passes with a corrector that corrects nothing.
     - spine duty rows
     - The duty bench drives the dcc with the worst duty of the vco's CK buffer, above and below 50%, and the dcc's
       required correction range is 42% to 58% at 1.2 GHz.
     - dcc unit bench at 42% and 58%; duty bench (duty_low, duty_high)
     - met; duty_low 49.45, 50.04 and 49.24% and duty_high 49.88, 50.72 and 49.82% at tt, ss and ff, the worst of eight
       mismatch samples, with the dcc's input at 41.97 to 58.03% at 0.6 and 1.2 GHz (duty bench, run of 68f1d6b,
       schematic of bias, dcc and spine without the vco)

The first whole-transistor loop was reviewed again from its netlists and waveforms (L1 to L10), and the plan as
changed was read once more (C1 to C5). Each status names its run and source, as above.

.. list-table:: Findings of the review of the first transistor loop
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1, C4
     - An off band plate had no DC path, dipped below ground each cycle and charged through the switch's junction,
       so the ring sped up by up to 5700 ppm over microseconds after every start and band change.
     - blocks the lock rows, biases every band count
     - 0.25 MOhm of res_xhigh_po at minimum width from every switched plate to a mid-supply divider. The plan's 0.5
       MOhm in one strip put too much of the strip's parasitic on the plate (band 0 lost 13%), and four legs cost
       the vco six times its simulation time (vco note, Design failures met).
     - settle bench, project row band_settle (at most 20 ppm)
     - fixed; band_settle 0.29, 1.01 and 0.03 ppm at tt, ss and ff (settle bench, run of 68f1d6b, schematic with the
       extracted vco)
   * - L2
     - The loop bench turned the held error into time with the tap's slope, so its 20 ps step was about 0 ps.
     - blocks model agreement, hides the lock figures' start
     - The reference is placed with the held sample's own slope, from two short runs 20 ps apart, and the closed run
       prints the step it saw.
     - loop bench, project row step_applied (17 to 23 ps)
     - fixed; step_applied 19.5, 19.4 and 19.3 ps at N = 24 and 18.9, 18.8 and 18.8 ps at N = 12 at tt, ss and ff (loop
       bench, run of 68f1d6b, schematic with the extracted vco)
   * - L3
     - At -40 C the dynamic nodes of the divider and pfd had no DC path, and the ff loop deck fell back to the
       transient operating point.
     - no loop figure at ff
     - ``.option rshunt=1e11`` in the loop decks, the sampler's isolated nodes forced once VDC is known, and the
       ring's first node held high at time zero (operating_point note).
     - loop rows at ff
     - fixed; the loop bench stops on any deck whose operating point falls back to the transient method, and in the run
       of 68f1d6b it ran at tt, ss and ff and locked at ff with 1.06 ps at N = 24 and 1.25 ps at N = 12 (schematic with
       the extracted vco)
   * - L4, C3
     - At TRIM 16 and M 4 the loop runs near 6.5 MHz with 2.3 dB of peaking at tt; the codes that meet the rows lie
       where a trim step is ±8 to ±17%.
     - bandwidth and peaking rows
     - Halve the sscp's gm and let the trim rule choose M and TRIM together, TRIM 12 to 31, M capped by N.
     - model's bandwidth and peaking rows; loop run at the rule's codes
     - fixed; bandwidth 2.65 to 2.83, 1.80 to 2.25 and 2.25 to 2.42 MHz and peaking 1.03, 0.89 and 1.39 dB at tt, ss and
       ff over N = 12 to 24 (model, run of 68f1d6b), and the loop bench locks at the rule's codes, M and TRIM 2 and 28,
       3 and 28, 2 and 22 at N = 24 (schematic with the extracted vco). The sscp's legs later went to a quarter of their
       current for the ring's higher Kvco, 1.39 uA/V at code 16 at tt (blocks bench, same run, sscp note).
   * - L5, C2
     - The sampler loads the tap, so the held slope is 0.38 V/rad at tt and 0.29 at ss and moves 25% with N.
     - bandwidth rows over N
     - Halve the hold capacitor and its dummy, measure the held slope at N = 12 and 24, and give the trim table a
       factor for N.
     - blocks bench
     - fixed; the detector is measured end to end (K1), and the hold node's slope at the sampling instant moves from
       N = 24 to 12 by +6, +14 and -1% at tt, ss and ff (0.77 to 0.82, 0.58 to 0.67 and 0.77 to 0.76 V/rad, blocks
       bench, run of 68f1d6b, schematic with the extracted vco). Over corners and N it spreads ±17%, over the plan's
       ±8%, which the trim tables absorb with bandwidth met at every corner (model).
   * - L6
     - Bands spanned 18 to 23% at ss and overlapped 0.72%, and band 0 had no margin for the drawn ring's wiring.
     - band_overlap at ss, range_high after extraction
     - More tuning-current range and a stronger band 0.
     - band_overlap at every corner; project row fmax_doubled_wires (at least 1.2 GHz)
     - fixed for band_overlap, open for fmax_doubled_wires; band_overlap 127.9, 92.3 and 44.3% at tt, ss and ff
       (tuning bench, run of 68f1d6b, schematic with the extracted vco). With every parasitic capacitor on the ring's
       nodes doubled band 0 reads 1.131 GHz at ss (settle bench, same run), on signoff/pending after three recorded
       attempts (G2)
   * - L7, C1
     - The lock-point offset was read off lock, and the pfd's replica flip-flop sees SCLK's edge, not the tap's.
     - risks the helper handover
     - One matched starved stage in front of both flip-flops; e0 measured in lock at N = 12 and 24.
     - project row lock_offset (at most 60 ps), sampling bench at N = 12 and 24
     - fixed; e0 is -3.8 and 4.5 ps at N = 24 and 12 at tt, -4.6 and 7.8 ps at ss and -0.7 and -3.2 ps at ff, against
       60 ps (sampling bench, run of 68f1d6b, schematic with the extracted vco). The stage's nfet is 2.5 um after two
       attempts (divider note).
   * - L8
     - DIV's retiming lands in the prescaler's unclean window at ss (estimate).
     - risks the handover at ss
     - Clock the prescaler from CK and print the retiming margin.
     - project row retiming_margin (at least 100 ps), sampling bench at N = 12 and 24
     - fixed; retiming_margin 197.7, 265.2 and 155.5 ps at tt, ss and ff, set by the hold side at N = 24 (sampling
       bench, run of 68f1d6b, schematic with the extracted vco)
   * - L9
     - The ring draws 0.8 mW against 3 mW planned, with no jitter figure.
     - risks the jitter row
     - Estimate the schematic ring's jitter at ss before drawing it.
     - jitter bench
     - met; jitter 9.11 ps at ss against 12 ps, the ring's devices alone giving 6.56 ps and the bias chain 5.68 ps
       (jitter bench, work-tree run of b0c48d2, model estimate from .noise and the ISF on the schematic with the
       extracted vco). In the run of 68f1d6b the bench stopped on the changed dcc, and no clean-clone run of the mended
       bench has been made.
   * - L10, C5
     - The loop run cost 52 to 54 minutes a corner.
     - CI time on a 2-core machine
     - With L1 and L2 mended, a closed run of 1 us.
       Instead, the closed run lasts 1.2 us, because the ss run of the 1.5 um bank units needed about 30 reference
       cycles to reach its lock point, and N = 12 runs beside N = 24 (loop_closure note).
     - loop bench CPU time at every corner
     - open; the loop bench took 3749, 3496 and 4083 s of CPU at tt, ss and ff for N = 24 and 12 side by side, and the
       whole run 429 CPU minutes and 62 minutes 50 s of wall time, against the 150 and 30 that the README aims at (run
       of 68f1d6b on a loaded machine, loop_cpu_time note). No cut has been made since N = 12 joined the loop bench.

The loop as it first locked at tt, ss and ff was reviewed from its netlists, notes, plots and the waveforms of one CI
run (K1 to K8). The plan as changed by K1 to K6 was read again (D1 to D5), and the ring's bias and devices were
redesigned for K2, K3 and K8 with those fixes.

.. list-table:: Findings of the review of the loop at three corners
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K1
     - The model took the hold node's slope late in the hold phase as its detector gain, and the transistors' step
       response fitted about 1.6 times that gain; the model also started from an open-loop residual averaged over
       the ring's start.
     - model_agreement, and the bandwidth and peaking rows that rest on the gain
     - Measure the detector end to end as charge per pulse against the tap's phase, at N = 12 and 24, at the trim
       rule's codes, at every corner, with the first cycle's share; the model, the trim tables and the loop's
       comparison take it, and the model starts from the closed run's own offset.
     - blocks bench (kpd beside the product), model_agreement at every corner
     - met; the detector measured end to end reads 0.82, 0.83 and 0.75 of the product at N = 24 and 0.84, 0.81 and 0.81
       at N = 12 at tt, ss and ff (blocks bench, run of 68f1d6b, schematic with the extracted vco), and model_agreement
       reads 10.3, 7.1 and 15.3% and model_agreement_n12 13.9, 19.98 and 16.9% (loop bench, same run, model against that
       schematic). The N = 12 row is met by 0.02 points at ss, and the term by which the transistors recover faster than
       the model over the first six cycles is not found (model_agreement note).
   * - K4
     - The ring was still settling while the loop bench read it open-loop and while the closed run started:
       about -900 ppm at 5 to 15 ns, still moving past 45 ns at ss.
     - model_agreement and step_applied, and a fourth open-loop run at ss
     - Find the node that settles, start every run from its settled state, read the ring once settled, print the
       drift over the open-loop run's last two windows.
     - loop bench's open-loop drift, step_applied and model_agreement at every corner
     - fixed; the open-loop runs drift by -9.3, +3.9 and -16.9 ppm between their halves at N = 24 and -3.7, +1.1 and
       -6.4 ppm at N = 12 at tt, ss and ff, and step_applied is 18.8 to 19.5 ps (loop bench, run of 68f1d6b, schematic
       with the extracted vco)
   * - K5
     - `make model` printed a stale line and no jitter.
     - the specification's `make model`
     - The jitter bench's open-loop source spectra at ss committed in tests/cases/, scaled to N x 50 MHz and passed
       through the model's loop at that N.
     - tests/test_phase_noise.py (white source through a first-order loop, and a 1/f^2 source through its
       high-pass), `make model`
     - fixed; tests/test_phase_noise.py passes in the pytest stage of the run of 68f1d6b. The spectra in tests/cases/
       were written again from the jitter bench on the extracted ring, and no run of ``make model`` on them is recorded,
       so its jitter figure has no run behind it now (34.7 ps at tt and N = 12 came from the schematic's spectra).
   * - K6
     - One 913-line bench script, and two import circles (bench and jitter, model and trim).
     - readers and changes
     - One module a bench, the deck helpers in a module that imports no bench, the N range and trim constants in
       dryss/parameters.py, and the table generator apart from the rule.
     - reading, once; the tuning and settle benches at tt before and after
     - open; the benches keep one module each, but a reading of commit 081ba07 finds one circle again, dryss/sources.py
       importing dryss/phase_noise.py, which imports sources inside a function. The split itself left the tuning and
       settle benches' figures at tt as they were (schematic of that time).
   * - K7
     - The trim rule's four lanes made a 32.6 ns path in the 20 ns reference cycle at the slow Liberty corner
       (slack -12.8 ns).
     - flow_setup_slow, once the flow exists
     - Register between the lane products, their errors and the compare, and compare the four lanes at once.
     - flow bench (flow_setup_slow), on the routed layout with its extracted wires
     - fixed; flow_setup_slow is +0.480 ns at the slow Liberty corner with the 5% derate, on the register read port
       (flow bench, run of 68f1d6b, routed layout with its extracted wires)
   * - K2, D1
     - The bias chain set 94% of the jitter estimate at ss (31.8 of 32.7 ps): the floor copied the bias cell's noise
       through its gate and 1:6 mirrors copied PB's noise into every stage; the planned 1:2 mirrors still gave 4.1 ps.
     - jitter
     - A ring bias of its own in the vco: a degenerated floor whose gate comes from a local replica through about
       17 kHz of res_xhigh_po and MIM, bypassed and precharged while BYPASS is high; PB and NB diodes at 1:1 with the
       starving devices, all degenerated; the NB path counted in the bias group.
     - jitter bench at ss (bias group with the NB path), the logic bench's BYPASS case and the reset test
     - fixed; the bias chain with the NB path is 5.68 ps alone at ss, 38.9% of the variance, against 50.6 ps before
       (jitter bench, work-tree run of b0c48d2, model estimate from .noise and the ISF on the schematic with the
       extracted vco). The logic bench's bypass_sequence and reset cases pass (run of 68f1d6b, RTL around the model).
   * - K3
     - The ring's own devices sat 13 to 15 dB above a ring's thermal floor, from the starving devices' channel noise.
     - jitter
     - Starving devices at low gm/I by about 0.1 V of source degeneration, more ring current, inverters wide enough
       for the stand-in load.
     - jitter bench at ss (ring group), fmax_doubled_wires, range and overlap
     - open; the ring's devices give 6.56 ps alone at ss against their 4 ps budget (jitter bench, work-tree run of
       b0c48d2, model estimate from .noise and the ISF on the schematic with the extracted vco), while the jitter row is
       met with 9.11 ps. The inverters stay at L = 0.15 for band 0's speed, 1.397 GHz at ss (tuning bench, run of
       68f1d6b), after two recorded attempts (jitter note).
   * - K8
     - Band 15 bottomed at 0.654 GHz at fast and hot at low supply, and the tuning bench stopped at slow and cold.
     - range_low at a crossing
     - The floor set so that band 15 reaches about 0.57 GHz at fast and hot; the tuning bench runs longer coarse runs
       for a slow ring and prints stalled points; the bias cell's start-up mended (it did not start at slow and cold).
     - tuning bench at the four crossings (crossings note)
     - fixed at ff_hot and ss_cold, open at ff_high_passives; band 15 reaches 0.492 GHz at fast and hot and band 0
       1.2099 GHz at slow and cold, with every band in order (range sweep of 2e36d18, extracted vco, doc/range_sweep.md);
       at ff with high passives bands 0 to 2 die out at the window's bottom (E2, crossings_vco_stall on
       signoff/pending)
   * - D2
     - A bypass that shorts only the filter resistor leaves the capacitor charging through a high-impedance
       reference, and the ring relaxes through the band search and the trim.
     - bypass_release, lock time
     - A replica at the floor's density and twice its current precharges the capacitor through a wide switch; a
       minimum-size switch opens about 100 ns later and takes back the wide one's charge.
     - settle bench at every corner: bypass_release_ppm (project row, at most 100), the precharge's time constant
       and how far the gate sits from its reference when BYPASS falls
     - met; bypass_release 22.2, 61.9 and 22.0 ppm at tt, ss and ff and 24.8 ppm at ss, 1.71 V, -40 C, with the
       precharge's tail 8.5, 12.3, 6.0 and 9.8 ns and the gate 0.01 to 0.06 uV from its reference when BYPASS falls
       (settle bench, run of 68f1d6b, schematic with the extracted vco), the slow-and-cold case closed by E1
   * - D3
     - Doubled 3 fF wires were a milder stand-in than extraction, and longer inverters spent band 0's margin.
     - fmax_doubled_wires, range_high
     - One stage with its bank column drawn in Magic (layout/vco.tcl) and extracted; its load a node times 1.5 on
       every ring node beside the wires.
     - `make stand-in`; tuning and settle benches with the stand-in
     - replaced by the drawing; the stand-in gave way to the drawn vco's extraction (second D3 below), and band 0
       with its extracted capacitance doubled reads 1.131 GHz at ss (settle bench, run of 68f1d6b), open as
       fmax_doubled_wires
   * - D4
     - PB could not hold a high-overdrive diode, a degenerated floor and the V-to-I at ss, 1.71 V.
     - range_high, Kvco
     - Low gm/I by degeneration of about 0.1 V, pfets wide for PB's headroom, and the floor's and V-to-I's margins
       printed at both ends of the window.
     - tuning bench at the corners and the crossings
     - fixed; the V-to-I keeps 105, 110 and 110 mV above saturation at the window's top at tt, ss and ff (tuning bench,
       run of 68f1d6b, deck with the vco's own schematic), and 37 mV at ss, 1.71 V, -40 C in the crossings' tuning run
       of the schematic before the vco was drawn, the crossings note recording none from the later runs on the extracted
       ring
   * - D5
     - Simulating the ring through the 18 us after BYPASS falls would cost about 48 CPU minutes a corner.
     - CI time
     - The ring bias alone over the 18 us with the ring's nodes held, and a sensitivity of the ring's frequency to
       the floor's gate from two short ring runs.
     - settle bench, bypass_release_ppm
     - fixed; the whole settle bench, the ring bias's 18 us included, took 443, 450 and 496 s of CPU at tt, ss and ff
       (run of 68f1d6b)

The loop with the vco's own ring bias was reviewed from its netlists, notes, plots and one CI run on a fresh clone
(E1 to E5), and the plan as changed by those findings was read once more (F1 to F5). The rows below are the ring
bias's release and the floor at the crossings, which were mended on the schematic before the ring is drawn.

.. list-table:: Findings of the review of the loop with its own ring bias
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - At ss, 1.71 V, -40 C the precharge switch sits near threshold, so the 16-cycle bias state left the floor's
       gate 12.5 mV short when BYPASS fell (15650 ppm through the trim), and 64 cycles still left 98 uV (354 ppm).
     - the trim's Kvco at slow and cold; bypass_release at that crossing
     - A 64-cycle bias state in the RTL, the logic bench and the settle bench, with a precharge tail under about
       128 ns at slow and cold; the settle bench at ss runs the ring bias alone at -40 C as a second case.
     - settle bench at ss: bypass_release_cold (project row, at most 100 ppm); the logic bench's BYPASS case
     - fixed; bypass_release_cold 24.8 ppm with a precharge tail of 9.8 ns at ss, 1.71 V, -40 C (settle bench at ss, run
       of 68f1d6b, schematic with the extracted vco), and the logic bench's bypass_sequence case passes with the
       64-cycle bias state (same run, RTL around the model)
   * - F5
     - At slow and cold the late bypass gate's time constant is near 1 us against its 100 ns on-time, so it returns
       a tenth of the wide gate's kick: 236 ppm with the precharge finished.
     - bypass_release at slow and cold
     - Half-size dummies on the wide and the late switch take back their charge, the late switch is native too, and
       it opens 50 to 110 ns after BYPASS falls, before the band search's first count.
     - settle bench at every corner and its slow-and-cold case
     - met; bypass_release 22.2, 61.9 and 22.0 ppm at tt, ss and ff and 24.8 ppm at slow and cold (settle bench, run of
       68f1d6b, schematic with the extracted vco). The other three crossings read 7.8 to 14.5 ppm in scratch runs of the
       ring bias on the schematic before the vco was drawn (crossings note), and no later run of them is recorded.
   * - E2
     - At ff, 1.89 V, -40 C with high passives, bands 0 to 3 stopped oscillating at the window's bottom.
     - a ring left without a clock at that crossing
     - A floor that tracks the passives less, or a run of the band search and the helper loop there that shows no
       ring left stalled.
     - tuning bench at the crossing (stalled points)
     - open after three recorded attempts (vco note); the floor is not the cause, and the cuts in degeneration that
       cure it took the jitter at ss to 17.5 and 10.8 ps. On the extracted ring bands 0 to 2 die out at the window's
       bottom (range sweep of 2e36d18, 50 ns runs). Every target from 0.6 to 1.2 GHz lies in band 3 or a slower band
       there, whose bottom runs, but no run of the band search and the helper loop at that crossing has been made
       (crossings_vco_stall on signoff/pending)
   * - F4
     - With the bare extracted stage's load, band 15 at fast and hot ran at 0.667 GHz at the window's bottom, over
       range_low's 0.6 GHz.
     - range_low at fast and hot once the ring is drawn
     - Band 15 moved down by the bank: units of 1.5 um with switches of 0.42, 0.56, 1.06 and 2.12 um, so the bits
       keep their order and band 0 keeps 1.2 GHz at slow and cold.
     - tuning bench at the crossings, and scratch runs of the two ends with the bare and the stand-in loads
     - fixed; on the extracted ring band 15 at fast and hot reads 0.492 GHz at the window's bottom (range sweep of
       2e36d18, doc/range_sweep.md), between the bare stage's 0.543 and the stand-in's 0.483 GHz on the schematic

The rows below make the benches ready for the drawn oscillator's extraction and mend the model's start, the faults and
CI's CPU, on the schematic, before the layout key goes in. Each status names its run.

.. list-table:: Benches, model, faults and CPU before the extracted ring
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E3
     - The model started from the placed step while the transistor loop settles 5 to 11 ps further on, so at ss it
       compared a 19.2 ps step with a record that starts 28.8 ps from where it settles: 45.9%.
     - model_agreement missed by the comparison
     - The model starts from the closed run's own first error against the mean of its last 10 samples, and from
       its frequency offset, and the gap is a share of that error. step_applied keeps the placed step.
     - loop bench at every corner, model_agreement
     - met; model_agreement 10.3, 7.1 and 15.3% at tt, ss and ff (loop bench, run of 68f1d6b, model against the
       schematic with the extracted vco), met at every corner since the first clean-clone run of the drawn oscillator,
       70e04b3 (attempt 5 in the model_agreement note)
   * - E4
     - logic_failed is 1 without any fault while drift_out_of_band is a listed miss, so band_search_sign, judged on
       it, could catch nothing.
     - one of the faults void
     - The fault is judged on logic_passed.
     - faults stage
     - fixed; band_search_sign takes logic_passed to 7 against the row's 8, and 29 cases pass without it (logic bench
       on a scratch copy with the fault and on the work tree of the band retry's two fits, RTL around the model)
   * - F2
     - The band-bit fault patched the vco's schematic alone, which the benches no longer simulate once the layout key
       is given.
     - a fault that would crash or pass
     - The fault of a bit at the wrong weight moves to the sscp, which stays a schematic: TRIM2 and TRIM3 exchanged,
       on the trim bench (a few seconds a corner), whose project row trim_law holds the sscp's gain within one code
       of the proportion to TRIM that the trim rule assumes. The trim-mirror fault is judged on the same row instead
       of bandwidth_low. The drawn bank is to get its own fault, an open connection under LVS, with the drawn
       oscillator.
       G8 later moved the trim-mirror fault to the model row trim_bandwidth_low.
     - faults stage
     - fixed; trim_law 0.67, 0.89 and 0.54 codes at tt, ss and ff without a fault and 4.17 with the exchanged bits, and
       the mirror fault takes trim_bandwidth_low to 1.26, 1.02 and 1.07 MHz (trim bench and faults stage, run of
       68f1d6b, schematic of bias and sscp without the vco, the bandwidth from the model). The drawn bank's fault
       bank_open is caught by LVS in signoff/vco.toml (same run, drawn layout).
   * - F1
     - The tuning bench read the floor's and the V-to-I's operating points inside the vco, and the settle bench
       doubled capacitors whose names begin with CW, which an extracted netlist renumbers or lacks.
     - six rows stop once the layout key is given
     - The margins come from a deck whose vco is the project's own schematic netlist, printed as
       ``*_margin_*_schematic_v``. The doubled-wire case adds a copy of every capacitor card that touches R1, R2, R3 or
       TAP. The frequency sweeps take the divider's input stages from its netlist by its port names.
     - tuning and settle benches; unit tests of the card reader and of the input stages on schematic-like and
       extraction-like netlists (tests/test_netlists.py)
     - fixed; the tuning and settle benches run on the extracted ring and print every row's figure in the run of
       68f1d6b, the doubled-wire case adding a copy of the 22.8, 22.8, 27.4 and 16.7 fF of parasitics on R1, R2, R3 and
       TAP (extracted vco alone), and tests/test_netlists.py passes in its pytest stage. fmax_doubled_wires itself reads
       1.131 GHz at ss and stays open on signoff/pending (G2).
   * - F3
     - The jitter bench took VCTRL from the committed ss parameter set and never checked the ring's frequency.
     - an estimate at the wrong frequency on the extracted ring
     - A secant of up to three short runs sets VCTRL on the ring that the bench simulates, and the bench stops when
       the kicked runs' ring is more than 0.5% from 1.2 GHz.
     - jitter bench at ss
     - fixed; in the run of 68f1d6b the secant read the ring 0.70% fast at the model's 0.9294 V and 0.044% slow at
       0.9203 V in its second run (jitter bench, schematic with the extracted vco), before the bench stopped on the
       changed dcc. The mended bench gives 9.11 ps in the work-tree run of b0c48d2 (model estimate), 0.11 ps over the
       9 ps stretch.
   * - E5
     - The clean-clone run took 154 CPU minutes and 41 minutes of wall time, over the 110 that keep a 2-core CI
       within its 120, before the extracted ring adds to every bench that holds the vco.
     - CI may land nothing on a 2-core machine
     - Each circuit fault reruns the trim bench. The frequency sweeps carry the divider's input stages only, about
       40% less CPU a deck and within 50 ppm at the window's top.
     - the clean-clone run's CPU (loop_cpu_time note)
     - open; the faults stage took 85 s of wall time, but with the loop at N = 12, the duty bench and the flow the run
       of 68f1d6b took 429 CPU minutes and 62 minutes 50 s of wall time, against the 150 CPU minutes and 30 minutes that
       the README aims at (loop_cpu_time note). The run of 83eb91e took 89.5 CPU minutes when this finding was closed.

The drawn oscillator
--------------------

The whole vco is drawn (layout/vco.tcl) and signed off alone by signoff/vco.toml, and every bench that holds the vco
simulates its extraction through the layout key in signoff/dryss.toml. The figures come from work-tree runs of the
benches on the design as committed, named in the extraction note, unless the row says otherwise.

.. list-table:: Review findings checked on the extracted ring
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L6
     - Band 0 had no margin for the drawn ring's wiring.
     - range_high after extraction
     - A stronger band 0, checked again on the extracted ring.
     - vco_top in signoff/vco.toml, range_high and band_overlap in the tuning bench at every corner
     - met; vco_top 1.738, 1.400 and 2.383 GHz (vco run, extracted vco alone) and range_high 1.736, 1.397 and
       2.381 GHz at tt, ss and ff (tuning bench, run of 68f1d6b, schematic with the extracted vco), and 1.2099 GHz at
       slow and cold (range sweep of 2e36d18). The first assembly gave 1.168 GHz at ss, before five recorded attempts
       (extraction note)
   * - D3
     - Doubled wires were a milder stand-in than extraction.
     - the ring's speed after drawing
     - The drawn ring's own extraction replaces the stand-in and the wire estimate on the schematic.
     - tuning and settle benches on the extracted ring
     - fixed; a ring node carries 23 to 27 fF of extracted wiring (extraction note). The doubled-wire case doubles
       that extraction and reads 1.131 GHz at ss (settle bench, run of 68f1d6b), open as fmax_doubled_wires after three
       recorded attempts (G2)
   * - F4
     - The stand-in's margin held band 15 under 0.6 GHz at fast and hot; a bare stage's load gave 0.667 GHz.
     - range_low at fast and hot
     - The crossings' tuning bench runs on the extracted ring.
     - tuning bench at ff_hot
     - fixed; band 15 at the window's bottom reads 0.492 GHz at ff_hot on the extracted ring, and band 0 at its top
       1.2099 GHz at ss_cold (range sweep of 2e36d18, doc/range_sweep.md)
   * - F1
     - Benches read devices that the extracted netlist renumbers.
     - six rows stop on the extracted ring
     - Benches read nets only.
     - tuning, settle, blocks, sampling, loop and jitter benches on the extracted ring
     - fixed; the tuning, settle, blocks, sampling and loop benches ran on the extraction in the run of 68f1d6b, and the
       jitter bench in the work-tree run of b0c48d2. The tuning deck's operating point at ss once put VG at 6.55 V, and
       VG and VREF now get a .nodeset at 0.6 of VDD (extraction note).

The loop at N = 12, the core clock and the labels
-------------------------------------------------

The review of the drawn oscillator back in the loop (G1 to G8) ran the loop at N = 12 for the first time and read the
logic, the faults and the labels. The figures below come from the clean-clone run that the README's Results name,
unless the row says otherwise.

.. list-table:: Findings of the review of the drawn oscillator in the loop
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - Every bench that holds the vco simulates its extraction, but the parameter sets, ``make model`` and the jitter
       spectra said "schematic", and signoff's values.csv says "schematic" for every row.
     - figures labelled by the wrong source
     - One table of sources in the project (dryss/sources.py): model; schematic with the extracted vco; extracted vco
       alone; RTL around the model. Every bench prints a source line for each figure and stops on a figure with
       none. The parameter sets and the jitter spectra carry their source.
     - tests/test_sources.py (jitter, range, spur and lock-time labels, every row's figure covered, an unknown figure
       refused)
     - fixed; every bench in the run of 68f1d6b printed a source for each figure, and tests/test_sources.py passes in
       its pytest stage. signoff's values.csv still reads "schematic", its own column, so the README takes its labels
       from the project's table, and since that run the trim and duty benches name the schematic of blocks without the
       vco (04933d5).
   * - G2
     - Band 0 at slow and cold passes 1.2 GHz by 0.8%, and fmax_doubled_wires reads 1.131 GHz at ss.
     - range_high with no margin at a crossing
     - Up to three recorded attempts at band 0's speed before the range sweep.
     - the range sweep and the crossings' tuning runs
     - open after three recorded attempts (vco note, attempts on band 0's speed, scratch runs on the extracted
       netlist). A 4/2 um CK buffer first stage with MV2 at twice its W/L takes band 0 at slow and cold to 1.352 GHz
       and the doubled case at ss to 1.2345 GHz, with band 15 at fast and hot at 0.527 GHz. It widens the stall at ff
       with high passives to band 3 and takes the V-to-I 51 mV out of saturation at slow and cold, and it needs the
       redraw and every bench again, so it is not adopted yet. Band 0 at slow and cold stays at 1.2099 GHz (range
       sweep of 2e36d18) and fmax_doubled_wires on signoff/pending
   * - G3
     - ``make loop N=12`` missed lock at tt (10.67 ps) and the model was 22 to 38% off at N = 12. The open-loop
       readings scattered by 50 to 100 ppm and a secant over 0.07 mV gave half the band's Kvco.
     - the bottom of the range not shown on transistors
     - The loop decks' step is at most 16.7 ps at any N, because at 33 ps the ring's period carried 1.15 ps of
       numerical scatter a cycle, which was the wander. The open-loop reading spans at least 24 ring cycles a half,
       Kvco is measured about the lock point, and the loop bench closes N = 12 beside N = 24 with three project rows.
     - loop bench at tt, ss and ff: lock_n12, lock_frequency_n12, model_agreement_n12 (loop_closure and
       model_agreement notes)
     - met; lock_n12 1.02, 2.38 and 1.25 ps, lock_frequency_n12 0.62, 1.91 and 1.85 ppm and model_agreement_n12 13.9,
       19.98 and 16.9% at tt, ss and ff (loop bench, run of 68f1d6b, schematic with the extracted vco, the last row
       model against it), met by 0.02 points at ss (20.05% in the clean-clone run of f0df1ff, before the dcc changed)
   * - G4
     - EN_DCC was high only in the locked state, and the dcc's uncorrected path swallows a 42% clock at ss, so every
       loss of lock stopped the core clock.
     - the core clock stops when the loop unlocks
     - EN_DCC rises at the first acquire and stays high through loss of lock, relock and the logic's own search after
       an acquire time-out. It is low before the first acquire and after a start by register.
     - logic bench: loss-of-lock, manual, bypass and band-retry cases check EN_DCC every cycle; reset test
     - fixed; band_retry_end_code, loss_of_lock_recovery, manual_mode, bypass_sequence and both reset cases pass with
       EN_DCC checked every period (logic bench, run of 68f1d6b, RTL around the model), and the README's pins table says
       what the spine carries before the first acquire
   * - G5
     - The planned duty bench costs 30 to 70 CPU minutes and could read an unsettled corrector.
     - duty rows judged on unsettled runs, or CI over time
     - One ngspice session a sample, VC started near its settled value, a failure when VC moves more than 2 mV over
       the last 50 cycles.
     - the duty bench
     - fixed; VC moves at most 0.54 mV over a case's last 50 cycles, and the bench took 22 CPU minutes for its 24
       samples (duty bench, run of 68f1d6b, schematic of bias, dcc and spine with mismatch), 15.9 on a lighter load (dcc
       note). Getting there took a zero in the integrator, a wider input pair and twice the tail, three recorded
       attempts.
   * - G6
     - The duty budget leaves out the spine's far-end receiver, and the dcc's own set point is 1.3% off at ss.
     - duty_high at ss with mismatch
     - A duty budget over spread, input pair and receiver, and a receiver sized for matching.
     - the duty bench, the dcc note's duty budget
     - met; the worst of eight samples is 50.72% at ss and 49.24% at ff (duty bench, run of 68f1d6b, schematic of bias,
       dcc and spine with mismatch), inside the budget's 50.77% and 49.04%. The receiver's threshold sigma is 2.6 mV
       against 12.5 before, from design runs with mismatch (dcc note).
   * - G7
     - The band search's count path had +2.53 ns before placement at the slow corner and -2.58 ns under another
       mapping, and the DIV-domain flip-flops are untimed unless the flow declares DIV.
     - negative slack after routing
     - The decoded count has a register of its own, shared by both snapshots, and each count's window moves by that
       cycle. The flow declares DIV as a clock of its own.
     - logic bench (count_windows case), flow bench (flow_setup_slow, flow_hold_fast)
     - fixed; the count path starts at its register, +2.37 ns after routing at the slow corner
       (``python3 -m dryss.flow`` in the work tree, routed layout, logic note). In the run of 68f1d6b the flow bench
       meets flow_setup_slow with +0.480 ns and flow_hold_fast with +0.193 ns, the DIV counter has +1.38 ns of its 5 ns
       clock (routed layout with its extracted wires), and count_windows passes (logic bench, RTL around the model).
   * - G8
     - Both circuit faults were judged on trim_law, a transistor figure, so no fault moved a row of the model.
     - the specification's fault on a model row missing
     - The trim bench runs the model on the corner's committed set with the sscp's law it has just measured, and
       prints the bandwidth and peaking over N = 12 to 24. trim_mirror_ratio is judged on the new project row
       trim_bandwidth_low (at least 1.5 MHz).
     - faults stage
     - fixed; the mirror fault takes trim_bandwidth_low to 1.26, 1.02 and 1.07 MHz at tt, ss and ff against 2.65, 1.80
       and 2.25 without it (faults stage and trim bench, run of 68f1d6b, model with the sscp's law measured on the
       schematic of bias and sscp). trim_bit_weight stays on trim_law (4.17 codes), because it moves no model row past a
       limit.

Every block at the crossings
----------------------------

Each block's shortest bench ran once at the four crossings (crossings note), and the range sweep covers every band
there. What failed is below. The figures come from work-tree runs of 081ba07 and 783c5dd and the range sweep of
2e36d18, named in the crossings and dcc notes.

.. list-table:: Findings of the crossings
   :header-rows: 1
   :widths: 4 30 12 30 24 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - X1
     - At ss_cold the dcc's loop cycled by 40 to 60 mV at 1.2 GHz and the far end lost two or three clock edges a cycle.
     - the core clock loses edges at slow and cold
     - VMID at 0.7 VDD instead of 0.6 and M16 at 0.42 um, which cut the loop's slope at ss_cold from 50.9 to 18.3 and
       put the lost-pulse point 17 mV under the set point.
     - dcc unit bench and the duty bench's start runs at ss_cold; the duty bench at tt, ss and ff with mismatch
     - fixed; every far-end edge passes and VC moves at most 0.18 mV at ss_cold, and duty_low and duty_high hold at
       tt, ss and ff with eight samples each (schematic of blocks without the vco, dcc note)
   * - X2
     - The spine's receiver moves its threshold with temperature, so the far end reads 47.84% at ss_cold and 51.62% at
       ff_hot without mismatch.
     - duty_low at slow and cold
     - None yet. The receiver was centred between ss and ff, which pair slow with hot and fast with cold.
     - the duty bench's start runs at the crossings
     - open; crossings_spine_duty on signoff/pending
   * - X3
     - At ff_hot the loop filter's switches leak 4.34 nA into it, and at ss_low_passives the preset chord sits 6.5%
       under tt's.
     - the 1 nA leakage budget and R8's 5% chord allowance
     - None yet.
     - loop_filter unit bench at the crossings
     - open; crossings_loop_filter on signoff/pending
   * - X4
     - At ff the fast bands start slowly at the window's bottom, and the tuning bench reads them after 3 ns and 16
       cycles. At ff with high passives band 2 dies out after 20 ns and read as running.
     - stalled rings read as running, overlap read high
     - The range sweep runs the window's bottom for at least 50 ns, reads the last 16 cycles, calls a ring that stops
       before the run's end stalled and marks a point still drifting by more than 1%.
     - the range sweep (tests/test_range_sweep.py for the readings)
     - fixed in the range sweep; the tuning bench keeps its short runs, which read 44.3% against the sweep's 36.1%
       least overlap at ff, with no verdict changed
   * - X5
     - The bias cell's current runs 14.0 uA at ss_cold and ff_high_passives and 29 to 31 uA at ff_hot and
       ss_low_passives, because the crossings pair temperature and passives so that they add.
     - every block's bias at the crossings
     - None needed for the blocks' own benches, which take an ideal 20 uA. The tuning bench and the range sweep hold
       the bias cell.
     - bias unit bench at the crossings
     - open as a gap; no block bench fed by the bias cell, and no loop, has run at the crossings
   * - X6
     - ff, 1.89 V, 125 C, N = 12: the retry's straight line put band 15's bottom above the target, so NO_BAND.
     - no lock at 0.6 GHz
     - Wider of the line and the parabola through the mid count.
     - slowest_band_hot_high_supply
     - fixed (logic bench, RTL around the model)
