Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan and the limits. They
worked concrete cases by hand and from the kit's model files, with no circuit simulation. Each finding below was
shown with a failing case, and the plan was changed before any circuit was drawn. A second reading of the plan
added cases S1 to S4. The status column says what has been run, with figures on the schematic from the runs that
the README's Results name; a finding stays open until its test or run exists and passes.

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
     - range met at tt, ss and ff; overlap 15.3% at tt and 29.5% at ff but 2.30% at ss, listed as pending
   * - R2
     - A restoring buffer feeding the sampler fixes the edge rate, so dV/dphi scales as 1/f and N = 12 trims to about
       5.9 MHz when N = 24 trims to 2.5 MHz.
     - blocks bandwidth rows
     - The sampler is fed by a non-restoring tap, a starved copy of a ring stage.
     - blocks bench, dV/dphi at N = 12 and 24
     - the held slope moves 0.41 to 0.51 V/rad from N = 24 to 12 at tt; bandwidth rows met at every corner (model)
   * - R3
     - A delay-based pump pulse spreads about 2.3:1 from ff to ss, beyond the filter's 2.2:1 allowance.
     - blocks bandwidth_low at ff
     - The sscp conducts for M ring cycles counted from the tap, so Tp/Tref = M/N.
     - blocks bench, Tp/Tref at N = 12 and 24
     - PULSE lasts M ring cycles (5 at N = 12, 7 at N = 24 in the blocks run); in the free-running run a pulse whose
       sampling edge falls near its retiming edge comes out one cycle short; bandwidth rows met (model)
   * - R4
     - The loop-gain budget was added in quadrature. Stacked, it reached x/÷1.76 against the filter's x/÷1.45.
     - risks bandwidth and peaking rows
     - gm x R is a resistor ratio, Kvco within ±8% of its chord over the middle 70%, trim rounding within ±4%,
       budget stacked to x/÷1.36.
     - bandwidth and peaking rows from the fitted model
     - bandwidth 2.18 to 2.66 MHz and peaking at most 0.83 dB over N and corners (model)
   * - R5
     - The lock window ignored the sampler's reference path and grew at ss, leaving 27 to 75 ps against an offset of
       110 to 256 ps.
     - risks lock time at ss
     - The pfd takes its reference from SCLK through a replica of the retiming flip-flop, which is clocked from the
       tap, and W comes from replica ring stages at about T/4. The offset must stay under 60 ps.
     - blocks bench, lock-point offset and W; logic bench cases from both sides of the window
     - W is 0.21 T at N = 24 and 0.30 T at N = 12 (tt); e0 17 to 54 ps (L7) over N = 12 and 24 and the corners; the
       logic bench acquires from 0.35, 1 and 8 ring periods on both sides with ss parameters
   * - R6
     - The slow pole decays in about 1 us, so a preset 0.4 mV off moves the 20 ps step response by 8.6 ps.
     - blocks model agreement, risks lock rows
     - The loop run corrects VCTRL and the C1 node twice from the open-loop frequency, then closes the loop with the
       step. Manual mode enters the locked state directly.
     - loop bench
     - lock met at tt, ss and ff (2.66, 6.05 and 2.87 ps), with the open-loop corrections repeated until the ring
       is within 50 ppm (four runs at most); model agreement 25 to 30%, listed
   * - R7
     - A band whose Kvco sags above mid window cannot reach a target 8.3% above its middle, and the search had no retry.
     - risks lock time
     - After trim, a target outside the two trim counts steps the band and trims once more.
     - logic bench case at a band boundary
     - logic bench cases band_boundary_retry and band_boundary_no_retry pass
   * - R8
     - At 1.71 V a ladder across VDD moves the mid preset 1.1% and the trim chord to 0.532 V.
     - risks lock time and bandwidth at ss and ff
     - Window and presets are fractions of VDD, and the chord's ±5% is in the budget.
     - tuning bench and pump_compliance at every corner
     - pump_compliance 3.1% at tt, 3.0% at ss and 3.4% at ff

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
     - fixed; pulse_in_hold 520, 422 and 585 ps at tt, ss and ff against 100 ps, with the reference placed as in
       lock
   * - S2
     - With 3% overlap, a band retry can leave a band that reaches the target for one that does not, and the fastest
       band can step past the last code.
     - risks lock time
     - Retry only when the target lies outside the full window extrapolated from the two trim counts, never past an
       end code, and hold the Kvco limit across the whole window.
     - logic bench case
     - logic bench cases band_retry_end_code, far_band_reaches and far_band_no_band pass
   * - S3
     - After drift out of the band at hot and low supply, the logic waits in acquire for ever.
     - clock stays off frequency
     - Acquire times out after about 400 cycles and restarts from the band search, reporting the event in STATUS.
     - logic bench case
     - logic bench case drift_out_of_band passes
   * - S4
     - A duty bench driven by a 50% clock passes with a corrector that corrects nothing.
     - spine duty rows
     - The duty bench drives the dcc with the worst duty of the vco's CK buffer, above and below 50%, and the dcc's
       required correction range is 42% to 58% at 1.2 GHz.
     - dcc unit bench at 42% and 58%; duty bench (duty_low, duty_high)
     - fixed; the duty bench drives the dcc at 42% and 58% at 0.6 and 1.2 GHz through 1 kOhm with the CK buffer's
       edges, and prints the input duty it corrected (41.97 to 58.03%) beside the far-end duty, 49.24 to 50.72% over
       eight mismatch samples at tt, ss and ff (`signoff sim signoff/dryss.toml duty` at each corner, dcc note)

The first whole-transistor loop was reviewed again from its netlists and waveforms (L1 to L10), and the plan as
changed was read once more (C1 to C5). The status column gives the figures of the design as it stands, all on the
schematic or from the model fitted to it, from the runs that the README's Results name (the tuning, blocks and loop
benches run by `python3 -m dryss.bench` at each corner on the committed design).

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
     - fixed; band_settle 3.1, 7.4 and 0.7 ppm at tt, ss and ff
   * - L2
     - The loop bench turned the held error into time with the tap's slope, so its 20 ps step was about 0 ps.
     - blocks model agreement, hides the lock figures' start
     - The reference is placed with the held sample's own slope, from two short runs 20 ps apart, and the closed run
       prints the step it saw.
     - loop bench, project row step_applied (17 to 23 ps)
     - fixed; step_applied 19.3, 18.4 and 19.9 ps at tt, ss and ff
   * - L3
     - At -40 C the dynamic nodes of the divider and pfd had no DC path, and the ff loop deck fell back to the
       transient operating point.
     - no loop figure at ff
     - ``.option rshunt=1e11`` in the loop decks, the sampler's isolated nodes forced once VDC is known, and the
       ring's first node held high at time zero (operating_point note).
     - loop rows at ff
     - fixed; every loop deck reaches its operating point at tt, ss and ff, and ff locks (2.87 ps)
   * - L4, C3
     - At TRIM 16 and M 4 the loop runs near 6.5 MHz with 2.3 dB of peaking at tt; the codes that meet the rows lie
       where a trim step is ±8 to ±17%.
     - bandwidth and peaking rows
     - Halve the sscp's gm and let the trim rule choose M and TRIM together, TRIM 12 to 31, M capped by N.
     - model's bandwidth and peaking rows; loop run at the rule's codes
     - fixed; R1 of the sscp doubled (5.25 uA/V at code 16, tt), and the rule of dryss/trim.py in the RTL and the
       model; bandwidth 2.18 to 2.52, 2.21 to 2.31 and 2.27 to 2.66 MHz and peaking at most 0.67, 0.54 and 0.83 dB
       at tt, ss and ff over N = 12 to 24 (model); the loop bench runs at the rule's codes
   * - L5, C2
     - The sampler loads the tap, so the held slope is 0.38 V/rad at tt and 0.29 at ss and moves 25% with N.
     - bandwidth rows over N
     - Halve the hold capacitor and its dummy, measure the held slope at N = 12 and 24, and give the trim table a
       factor for N.
     - blocks bench
     - hold and dummy capacitors halved (9.9 fF); held dV/dphi read late in the hold phase 0.41, 0.37 and 0.49
       V/rad at N = 24 and 0.51, 0.44 and 0.52 at N = 12 (tt, ss, ff), a spread of about ±15% that the trim tables
       absorb by centring TARGET on all three corners; over the plan's ±8%
   * - L6
     - Bands spanned 18 to 23% at ss and overlapped 0.72%, and band 0 had no margin for the drawn ring's wiring.
     - band_overlap at ss, range_high after extraction
     - More tuning-current range and a stronger band 0.
     - band_overlap at every corner; project row fmax_doubled_wires (at least 1.2 GHz)
     - fixed; floor current 40 to 25 uA, 48 squares of degeneration and a stronger ring; band_overlap 41.8, 22.1
       and 60.6% and band 0 with doubled wire loads 1.67, 1.35 and 2.16 GHz at tt, ss and ff; band 0's Kvco falls
       11.5% under its chord near the window's top at ss (vco note)
   * - L7, C1
     - The lock-point offset was read off lock, and the pfd's replica flip-flop sees SCLK's edge, not the tap's.
     - risks the helper handover
     - One matched starved stage in front of both flip-flops; e0 measured in lock at N = 12 and 24.
     - project row lock_offset (at most 60 ps), sampling bench at N = 12 and 24
     - fixed; stage built in the divider and the pfd, its nfet 2.5 um in the second attempt; e0 at N = 24 and 12 is
       31 and 47 ps at tt, 32 and 57 ps at ss, 18 and 33 ps at ff in the sampling bench (divider note)
   * - L8
     - DIV's retiming lands in the prescaler's unclean window at ss (estimate).
     - risks the handover at ss
     - Clock the prescaler from CK and print the retiming margin.
     - project row retiming_margin (at least 100 ps), sampling bench at N = 12 and 24
     - fixed; the prescaler runs on CK, and the least margin is 132.8, 197.7 and 103.7 ps at tt, ss and ff in the
       sampling bench, set by the hold side; the operating point then needed the ring's first node forced high
       (operating_point note)
   * - L9
     - The ring draws 0.8 mW against 3 mW planned, with no jitter figure.
     - risks the jitter row
     - Estimate the schematic ring's jitter at ss before drawing it.
     - jitter bench
     - open; the bench is built (jitter note) and gives 32.7 ps at ss on the schematic, model estimate, 94% of it
       from the bias chain's noise through the starving mirrors; the ring's own devices give -88.5 dBc/Hz at 1 MHz
   * - L10, C5
     - The loop run cost 52 to 54 minutes a corner.
     - CI time on a 2-core machine
     - With L1 and L2 mended, a closed run of 1 us.
     - loop bench CPU time at every corner
     - fixed; a closed run of 1 us, and 1008, 999 and 1113 s of CPU at tt, ss and ff; the band step in its own
       bench and the tuning bench's coarse runs cut to the end bands; in CI the benches and the two faults that
       rerun them took 179 minutes of CPU together, and the jitter bench adds about 6 (loop_cpu_time note)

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
     - open; measured end to end, the settled gain is 0.74 to 0.98 of the product and about 1.1 to 1.2 times the
       late-hold model's, and at N = 24 a pulse's charge follows the sample before its own; the model, the trim
       tables (TARGET 10 to 42% lower) and the loop's comparison take it; model_agreement 36.9%, 63.6% and 15.0% at
       tt, ss and ff, after four attempts (model_agreement note)
   * - K4
     - The ring was still settling while the loop bench read it open-loop and while the closed run started:
       about -900 ppm at 5 to 15 ns, still moving past 45 ns at ss.
     - model_agreement and step_applied, and a fourth open-loop run at ss
     - Find the node that settles, start every run from its settled state, read the ring once settled, print the
       drift over the open-loop run's last two windows.
     - loop bench's open-loop drift, step_applied and model_agreement at every corner
     - fixed; the band bank's floating plates started 0.9 V off and the disabled sscp's dump buffer moved VCTRL by
       up to 0.2 mV (ring_start note); every run starts from the bank's settled state and the open-loop runs hold
       VCTRL, and their drift between two reference periods is -26.9, +4.5 and +46.2 ppm at tt, ss and ff
   * - K5
     - `make model` printed a stale line and no jitter.
     - the specification's `make model`
     - The jitter bench's open-loop source spectra at ss committed in tests/cases/, scaled to N x 50 MHz and passed
       through the model's loop at that N.
     - tests/test_phase_noise.py (white source through a first-order loop, and a 1/f^2 source through its
       high-pass), `make model`
     - fixed; `make model N=12` prints 34.7 ps at tt, a model estimate from the ss spectra, and the model at ss and
       N = 24 gives the jitter bench's own 46.3 ps
   * - K6
     - One 913-line bench script, and two import circles (bench and jitter, model and trim).
     - readers and changes
     - One module a bench, the deck helpers in a module that imports no bench, the N range and trim constants in
       dryss/parameters.py, and the table generator apart from the rule.
     - reading, once; the tuning and settle benches at tt before and after
     - fixed; no module imports one that imports it back; after the split the tuning bench at tt read 0.363 to
       1.835 GHz and 41.8% overlap and the settle bench 3.06 ppm and 1.671 GHz, the figures of before
   * - K7
     - The trim rule's four lanes made a 32.6 ns path in the 20 ns reference cycle at the slow Liberty corner
       (slack -12.8 ns).
     - flow_setup_slow, once the flow exists
     - Register between the lane products, their errors and the compare, and compare the four lanes at once.
     - flow bench (flow_setup_slow), on the routed layout with its extracted wires
     - fixed; the routed logic has +0.480 ns of setup slack at the slow Liberty corner with the 5% derate, on the
       register read port, and no trim path is among the worst; the band search's count path has +2.37 ns
       (`python3 -m dryss.flow` in the work tree, logic note, Flow)
   * - K2, D1
     - The bias chain set 94% of the jitter estimate at ss (31.8 of 32.7 ps): the floor copied the bias cell's noise
       through its gate and 1:6 mirrors copied PB's noise into every stage; the planned 1:2 mirrors still gave 4.1 ps.
     - jitter
     - A ring bias of its own in the vco: a degenerated floor whose gate comes from a local replica through about
       17 kHz of res_xhigh_po and MIM, bypassed and precharged while BYPASS is high; PB and NB diodes at 1:1 with the
       starving devices, all degenerated; the NB path counted in the bias group.
     - jitter bench at ss (bias group with the NB path), the logic bench's BYPASS case and the reset test
     - fixed; the bias group is 3.39 ps alone at ss in attempt 1 and 4.59 ps in attempt 2, against 50.6 ps
       before, and 5.50 ps through the slower loop of the later parameter sets (jitter note)
   * - K3
     - The ring's own devices sat 13 to 15 dB above a ring's thermal floor, from the starving devices' channel noise.
     - jitter
     - Starving devices at low gm/I by about 0.1 V of source degeneration, more ring current, inverters wide enough
       for the stand-in load.
     - jitter bench at ss (ring group), fmax_doubled_wires, range and overlap
     - open; the ring group is 5.28 ps at ss in attempt 1, 5.50 ps in attempt 2 and 6.50 ps through the slower
       loop of the later parameter sets, against the 4 ps budget, and
       the free ring reads -93.6 dBc/Hz at 1 MHz against -88.5; the inverters stay at L = 0.15, because band 0 at ss
       with the stand-in load has only 1.400 GHz at that length (vco and jitter notes)
   * - K8
     - Band 15 bottomed at 0.654 GHz at fast and hot at low supply, and the tuning bench stopped at slow and cold.
     - range_low at a crossing
     - The floor set so that band 15 reaches about 0.57 GHz at fast and hot; the tuning bench runs longer coarse runs
       for a slow ring and prints stalled points; the bias cell's start-up mended (it did not start at slow and cold).
     - tuning bench at the four crossings (crossings note)
     - fixed at the two crossings; band 15 reaches 0.577 GHz at fast and hot and band 0 1.219 GHz at slow and cold,
       with every band in order and no stalled point, after three recorded attempts; at ff with high passives, -40 C
       and 1.89 V bands 0 to 3 stall at the window's bottom, which stays open on signoff/pending
   * - D2
     - A bypass that shorts only the filter resistor leaves the capacitor charging through a high-impedance
       reference, and the ring relaxes through the band search and the trim.
     - bypass_release, lock time
     - A replica at the floor's density and twice its current precharges the capacitor through a wide switch; a
       minimum-size switch opens about 100 ns later and takes back the wide one's charge.
     - settle bench at every corner: bypass_release_ppm (project row, at most 100), the precharge's time constant
       and how far the gate sits from its reference when BYPASS falls
     - fixed at the corners; bypass_release 35.9, 47.5 and 74.2 ppm at tt, ss and ff, the precharge's tail time
       constant 11.6, 13.8 and 6.1 ns read at 1 ns steps (clean-clone run of 5912601); open at ss, 1.71 V, -40 C, where
       the switch barely conducts and the gate is 12.5 mV short when BYPASS falls (vco and crossings notes)
   * - D3
     - Doubled 3 fF wires were a milder stand-in than extraction, and longer inverters spent band 0's margin.
     - fmax_doubled_wires, range_high
     - One stage with its bank column drawn in Magic (layout/vco.tcl) and extracted; its load a node times 1.5 on
       every ring node beside the wires.
     - `make stand-in`; tuning and settle benches with the stand-in
     - fixed; 15 fF a node to VSS and 0.5 to 3.7 fF to the plates (stand_in note); band 0 at the window's top at ss
       1.400 GHz, and 1.350 GHz with the wires doubled (clean-clone run)
   * - D4
     - PB could not hold a high-overdrive diode, a degenerated floor and the V-to-I at ss, 1.71 V.
     - range_high, Kvco
     - Low gm/I by degeneration of about 0.1 V, pfets wide for PB's headroom, and the floor's and V-to-I's margins
       printed at both ends of the window.
     - tuning bench at the corners and the crossings
     - fixed; the V-to-I keeps 37 mV above saturation at the window's top at ss, 1.71 V, -40 C and 94 mV at ss
   * - D5
     - Simulating the ring through the 18 us after BYPASS falls would cost about 48 CPU minutes a corner.
     - CI time
     - The ring bias alone over the 18 us with the ring's nodes held, and a sensitivity of the ring's frequency to
       the floor's gate from two short ring runs.
     - settle bench, bypass_release_ppm
     - fixed; the whole settle bench takes 138 to 241 s of CPU a corner in the clean-clone run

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
     - fixed; a native precharge switch (nfet_03v3_nvt, 4 / 0.5 um) gives a tail of 9.5 ns at slow and cold and
       5.8 to 11.9 ns at tt, ss and ff; bypass_release_cold 6.7 ppm (settle bench at ss in the work tree, vco note)
   * - F5
     - At slow and cold the late bypass gate's time constant is near 1 us against its 100 ns on-time, so it returns
       a tenth of the wide gate's kick: 236 ppm with the precharge finished.
     - bypass_release at slow and cold
     - Half-size dummies on the wide and the late switch take back their charge, the late switch is native too, and
       it opens 50 to 110 ns after BYPASS falls, before the band search's first count.
     - settle bench at every corner and its slow-and-cold case
     - fixed; bypass_release 4.0, 34.5 and 1.3 ppm at tt, ss and ff and 6.7 ppm at slow and cold, and 7.8 to
       14.5 ppm at the other three crossings (settle bench and its ring bias run, vco and crossings notes)
   * - E2
     - At ff, 1.89 V, -40 C with high passives, bands 0 to 3 stopped oscillating at the window's bottom.
     - a ring left without a clock at that crossing
     - A floor that tracks the passives less, or a run of the band search and the helper loop there that shows no
       ring left stalled.
     - tuning bench at the crossing (stalled points)
     - open after three recorded attempts; the floor is not the cause (x0.5 to x2 left it), a small-signal run of one
       stage shows the degenerated source nodes' phase lead, and the cuts in degeneration that cure it took the jitter
       at ss to 17.5 and 10.8 ps; bands 0 to 2 still stall (3 points, tuning bench); the band search and helper run
       has not been made (vco note)
   * - F4
     - With the bare extracted stage's load, band 15 at fast and hot ran at 0.667 GHz at the window's bottom, over
       range_low's 0.6 GHz.
     - range_low at fast and hot once the ring is drawn
     - Band 15 moved down by the bank: units of 1.5 um with switches of 0.42, 0.56, 1.06 and 2.12 um, so the bits
       keep their order and band 0 keeps 1.2 GHz at slow and cold.
     - tuning bench at the crossings, and scratch runs of the two ends with the bare and the stand-in loads
     - fixed on the schematic; band 15 at fast and hot 0.543 GHz with the bare stage and 0.483 GHz with the stand-in,
       band 0 at slow and cold 1.208 GHz with the stand-in (crossings note); to be run again on the extracted ring

The rows below make the benches ready for the drawn oscillator's extraction and mend the model's start, the faults and
CI's CPU, on the schematic, before the layout key goes in. The figures come from the clean-clone `.ci/run` of commit
83eb91e unless the row says otherwise.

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
     - open at ss; 12.1%, 20.1% and 8.7% at tt, ss and ff (45.9% at ss before), attempt 5 in the model_agreement
       note; at ss the transistors now recover more slowly than the model after the fourth cycle
   * - E4
     - logic_failed is 1 without any fault while drift_out_of_band is a listed miss, so band_search_sign, judged on
       it, could catch nothing.
     - one of the faults void
     - The fault is judged on logic_passed.
     - faults stage
     - fixed; the fault takes logic_passed to 6 against the row's 8 (27 without it)
   * - F2
     - The band-bit fault patched the vco's schematic alone, which the benches no longer simulate once the layout key
       is given.
     - a fault that would crash or pass
     - The fault of a bit at the wrong weight moves to the sscp, which stays a schematic: TRIM2 and TRIM3 exchanged,
       on the trim bench (a few seconds a corner), whose project row trim_law holds the sscp's gain within one code
       of the proportion to TRIM that the trim rule assumes. The trim-mirror fault is judged on the same row instead
       of bandwidth_low. The drawn bank is to get its own fault, an open connection under LVS, with the drawn
       oscillator.
     - faults stage
     - fixed; trim_law 0.54 to 0.89 codes without a fault, 4.17 with the exchanged bits and 6.40 to 6.47 with the
       legs at half weight (sscp note)
   * - F1
     - The tuning bench read the floor's and the V-to-I's operating points inside the vco, and the settle bench
       doubled capacitors whose names begin with CW, which an extracted netlist renumbers or lacks.
     - six rows stop once the layout key is given
     - The margins come from a deck whose vco is the project's own schematic netlist, printed as
       ``*_margin_*_schematic_v``. The doubled-wire case adds a copy of every capacitor card that touches R1, R2, R3 or
       TAP. The frequency sweeps take the divider's input stages from its netlist by its port names.
     - tuning and settle benches; unit tests of the card reader and of the input stages on schematic-like and
       extraction-like netlists (tests/test_netlists.py)
     - fixed; on the schematic the doubled case now doubles the stand-in, its plate couplings and the wire load,
       26.6 fF a node, and fmax_doubled_wires reads 1.132 GHz at ss (1.337 with the wire load alone doubled), open
       until the drawn oscillator's extraction replaces the stand-in (stand_in note)
   * - F3
     - The jitter bench took VCTRL from the committed ss parameter set and never checked the ring's frequency.
     - an estimate at the wrong frequency on the extracted ring
     - A secant of up to three short runs sets VCTRL on the ring that the bench simulates, and the bench stops when
       the kicked runs' ring is more than 0.5% from 1.2 GHz.
     - jitter bench at ss
     - fixed; at the model's VCTRL the secant's first run read the ring 0.76% fast, and at its 0.9149 V the kicked
       runs read it 0.043% fast; the estimate is 9.04 ps against 8.83 (jitter note), and the stretch goal of 9 ps is
       missed by 0.04 ps
   * - E5
     - The clean-clone run took 154 CPU minutes and 41 minutes of wall time, over the 110 that keep a 2-core CI
       within its 120, before the extracted ring adds to every bench that holds the vco.
     - CI may land nothing on a 2-core machine
     - Each circuit fault reruns the trim bench. The frequency sweeps carry the divider's input stages only, about
       40% less CPU a deck and within 50 ppm at the window's top.
     - the clean-clone run's CPU (loop_cpu_time note)
     - fixed; 89.5 CPU minutes and 14 minutes 53 s of wall time on 8 cores; the faults stage 48 s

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
     - met; the first assembly gave 1.168 GHz at ss on the vco alone. The CK buffer moved under the ring row, R3's
       return went inside the row, and the CK buffer's first stage and its dummy went from 16/8 to 8/4 um (attempts
       1 to 5, extraction note): vco_top 1.738, 1.400 and 2.383 GHz and range_high 1.736, 1.397 and 2.381 GHz at tt,
       ss and ff, band_overlap at least 44%
   * - D3
     - Doubled wires were a milder stand-in than extraction.
     - the ring's speed after drawing
     - The drawn ring's own extraction replaces the stand-in and the wire estimate on the schematic.
     - tuning and settle benches on the extracted ring
     - fixed; a ring node carries 23 to 27 fF of extracted wiring, and the ring runs at 0.67 to 0.68 of its bare
       schematic at band 0's top and 0.79 to 0.83 at band 15's bottom. The doubled-wire case now doubles that
       extraction and reads 1.131 GHz at ss, which stays open (fmax_doubled_wires)
   * - F4
     - The stand-in's margin held band 15 under 0.6 GHz at fast and hot; a bare stage's load gave 0.667 GHz.
     - range_low at fast and hot
     - The crossings' tuning bench runs on the extracted ring.
     - tuning bench at ff_hot
     - fixed; band 15 at the window's bottom reads 0.492 GHz at ff_hot on the extracted ring, and band 0 at its top
       1.210 GHz at ss_cold (crossings note)
   * - F1
     - Benches read devices that the extracted netlist renumbers.
     - six rows stop on the extracted ring
     - Benches read nets only.
     - tuning, settle, blocks, sampling, loop and jitter benches on the extracted ring
     - fixed; every bench runs on the extraction. The tuning deck's operating point at ss first landed with VG at
       6.55 V, and VG and VREF now get a .nodeset at 0.6 of VDD (extraction note)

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
     - fixed; signoff's own column is signoff's and still reads "schematic", so the README and the datasheet take
       their labels from the project's table
   * - G2
     - Band 0 at slow and cold passes 1.2 GHz by 0.8%, and fmax_doubled_wires reads 1.131 GHz at ss.
     - range_high with no margin at a crossing
     - Up to three recorded attempts at band 0's speed before the range sweep.
     - the range sweep and the crossings' tuning runs
     - open; belongs to the range sweep's part, fmax_doubled_wires on signoff/pending
   * - G3
     - ``make loop N=12`` missed lock at tt (10.67 ps) and the model was 22 to 38% off at N = 12. The open-loop
       readings scattered by 50 to 100 ppm and a secant over 0.07 mV gave half the band's Kvco.
     - the bottom of the range not shown on transistors
     - The loop decks' step is at most 16.7 ps at any N, because at 33 ps the ring's period carried 1.15 ps of
       numerical scatter a cycle, which was the wander. The open-loop reading spans at least 24 ring cycles a half,
       Kvco is measured about the lock point, and the loop bench closes N = 12 beside N = 24 with three project rows.
     - loop bench at tt, ss and ff: lock_n12, lock_frequency_n12, model_agreement_n12 (loop_closure and
       model_agreement notes)
     - lock_n12 1.02, 2.38 and 1.25 ps at tt, ss and ff; model_agreement_n12 13.9, 19.98 and 16.9% in the
       clean-clone run of 68f1d6b (20.05% at ss before the dcc changed), met by 0.02 points at ss
   * - G4
     - EN_DCC was high only in the locked state, and the dcc's uncorrected path swallows a 42% clock at ss, so every
       loss of lock stopped the core clock.
     - the core clock stops when the loop unlocks
     - EN_DCC rises at the first acquire and stays high through loss of lock, relock and the logic's own search after
       an acquire time-out. It is low before the first acquire and after a start by register.
     - logic bench: loss-of-lock, manual, bypass and band-retry cases check EN_DCC every cycle; reset test
     - fixed; the README's pins table says what the spine carries before the first acquire
   * - G5
     - The planned duty bench costs 30 to 70 CPU minutes and could read an unsettled corrector.
     - duty rows judged on unsettled runs, or CI over time
     - One ngspice session a sample, VC started near its settled value, a failure when VC moves more than 2 mV over
       the last 50 cycles.
     - the duty bench
     - fixed; one session a sample with its four cases, each started from a table of where it settles, 75 steps a
       cycle, and a failure when VC moves more than 2 mV over a case's last 50 cycles; the largest move is 0.54 mV
       and the bench takes 15.9 CPU minutes for 24 samples (`signoff sim`, dcc note). Getting there took a zero in
       the integrator, a wider input pair and twice the tail, three recorded attempts
   * - G6
     - The duty budget leaves out the spine's far-end receiver, and the dcc's own set point is 1.3% off at ss.
     - duty_high at ss with mismatch
     - A duty budget over spread, input pair and receiver, and a receiver sized for matching.
     - the duty bench, the dcc note's duty budget
     - fixed; the receiver is an 8/0.15 um pfet and a 4.5/0.3 um nfet, its threshold sigma 2.6 mV (12.5 before), and
       it centres the nominal far end at 50.49% at ss and 49.32% at ff (51.31 and 49.20 before); nominal and three
       sigma give 50.77% and 49.04%, and the worst of eight samples is 50.72% at ss and 49.24% at ff
   * - G7
     - The band search's count path had +2.53 ns before placement at the slow corner and -2.58 ns under another
       mapping, and the DIV-domain flip-flops are untimed unless the flow declares DIV.
     - negative slack after routing
     - The decoded count has a register of its own, shared by both snapshots, and each count's window moves by that
       cycle. The flow declares DIV as a clock of its own.
     - logic bench (count_windows case), flow bench (flow_setup_slow, flow_hold_fast)
     - fixed; the count path starts at the register, +2.37 ns after routing at the slow corner (+4.54 before
       placement); the flow's constraints declare DIV as a 5 ns clock asynchronous to REF and bound the Gray count
       into div_sync.first by name, with +1.38 ns on the DIV counter and 0.84 of the 5 ns bound used
       (`python3 -m dryss.flow` in the work tree, logic note, Flow)
   * - G8
     - Both circuit faults were judged on trim_law, a transistor figure, so no fault moved a row of the model.
     - the specification's fault on a model row missing
     - The trim bench runs the model on the corner's committed set with the sscp's law it has just measured, and
       prints the bandwidth and peaking over N = 12 to 24. trim_mirror_ratio is judged on the new project row
       trim_bandwidth_low (at least 1.5 MHz).
     - faults stage
     - fixed; the mirror fault takes the least bandwidth to 1.26, 1.02 and 1.07 MHz at tt, ss and ff (2.65, 1.80 and
       2.25 without it), sscp note; trim_bit_weight stays on trim_law, because it moves no model row past a limit
