# Dryss

Dryss is an integer-N sub-sampling PLL on SKY130 that makes the 0.6 to 1.2 GHz core clock of a many-core
accelerator from a 50 MHz reference, with N from 12 to 24. A sampling phase detector samples the oscillator's tap at
each reference edge and drives a sub-sampling charge pump, so the divider's noise is not multiplied by N squared. A
helper frequency loop (divider, pfd, helper pump) pulls the oscillator into capture and is turned off in lock. A
duty-cycle corrector drives a tapered buffer into a 1 pF clock spine. The supply is 1.8 V ±5% and the junction range
-40 to 125 C.

Every analog block is a transistor-level xschem leaf schematic on the kit's devices (xschem/), and the level above
them is hand-written SPICE (spice/dryss.spice). The control logic is synthesisable SystemVerilog (rtl/), and a
phase-domain model in Python (dryss/model.py) gives the loop's bandwidth, peaking, step response and, with the RTL
around it, the lock time. The oscillator with its band bank is drawn in Magic (layout/vco.tcl) and signed off alone
(signoff/vco.toml), and every bench that holds the vco simulates its extraction.

```
                 +-----------+  VS, VDC  +---------+  ISS   +-------------+  VCTRL  +---------+  CK  +-----+    +-------+
 REF 50 MHz ---->| sspd      |---------->| sscp    |------->| loop_filter |-------->|   vco   |--+-->| dcc |--->| spine |--> 1 pF
                 | buffer,   |           | gm set  |        | R, C1, C2,  |         | ring,   |  |   +-----+    +-------+  |
                 | sampler,  |<----------| by R,   |        | presets     |         | bank,   |  |      ^ far-end sense      |
                 | dummy     |   TAP     | trim    |<--+    +-------------+         | tap     |  |      +--------------------+
                 +-----------+           +---------+   | PULSE (M ring cycles       +---------+  |
                    | SCLK                             |  after each sample)           ^ BAND     |
                    +----------------------------------+-----------------------+       |          |
                    v                                                          |  +---------+     |
                 +-----------------+  UP/DN beyond W  +-----------+            +--| divider |<----+ CK, TAP
                 | pfd, replica FF,|----------------->| helper_cp |--> VCTRL      +---------+
                 | window W ~ T/4  |<----------------------------------- DIV -------+
                 +-----------------+
                    | INWIN to the control logic
   bias (beta multiplier) feeds every block's reference current
```

## Results

The rows of the table below come from the clean-clone `.ci/run` of commit 2306ad9 (its
build/signoff/dryss/spec/values.csv and each bench's command.log), the design with the dcc mended for slow and cold
and the band retry's two fits. Every row but the logic bench's and the flow's has the figure that it had in the
clean-clone run of e679dc4.
The tables after the results table are from the clean-clone run of commit f0df1ff, before the dcc changed, unless
they say otherwise. Both runs are `python3 -m dryss.bench tuning|settle|blocks|sampling|loop|jitter|trim` at each corner
(what `make tuning`, `make settle`, `make blocks`, `make sampling`, `make loop`, `make jitter` and `make trim` run),
`python3 -m dryss.duty`, `python3 -m dryss.flow` and `python3 -m dryss.logic`. Each bench prints the source of every
figure from the project's table of sources (dryss/sources.py), and the rows below carry it. The transistor figures
come from the schematic of every block with the drawn vco's extraction in its place ("schematic with the extracted
vco"), the trim and duty figures from the schematic of blocks without the vco. Bandwidth and peaking come from the
model fitted to the blocks bench at each corner, lock time from the RTL around the model, and jitter is a model
estimate. signoff's own values.csv labels every row "schematic", which is its column, not ours. "open" rows stand in
signoff/pending with their reasons. The limits are the specification's, and the project's own rows are marked so.

| row | limit | tt | ss | ff | verdict |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.6 | 0.233 | 0.212 | 0.291 | met |
| range_high (GHz) | at least 1.2 | 1.736 | 1.397 | 2.381 | met |
| band_overlap (%) | at least 3 | 127.9 | 92.3 | 44.3 | met |
| band_order, least step between band centres (%, project row) | at least 2 | 2.87 | 3.47 | 2.51 | met |
| band_settle (ppm, project row) | at most 20 | 0.19 | 0.70 | 0.86 | met |
| bypass_release (ppm, project row) | at most 100 | 22.2 | 61.9 | 21.9 | met |
| bypass_release_cold, at ss, 1.71 V, -40 C (ppm, project row) | at most 100 |  | 24.9 |  | met |
| fmax_doubled_wires, every capacitor card on the ring's nets doubled (GHz, project row) | at least 1.2 | 1.405 | 1.131 | 1.922 | open (ss), three recorded attempts |
| trim_law, the sscp's gain from proportion to TRIM (codes, project row) | at most 1 | 0.67 | 0.89 | 0.54 | met |
| trim_bandwidth_low, least bandwidth over N with the measured trim law (MHz, model, project row) | at least 1.5 | 2.65 | 1.80 | 2.25 | met |
| pump_compliance (%) | at most 10 | 3.06 | 2.99 | 3.36 | met |
| pulse_in_hold (ps, project row) | at least 100 | 482 | 405 | 526 | met |
| lock_offset, e0 at N = 12 and 24 (ps, project row) | at most 60 | 4.5 | 7.8 | 3.2 | met |
| retiming_margin (ps, project row) | at least 100 | 197.7 | 265.2 | 155.5 | met |
| lock_time_n12 (us, RTL around the model) | at most 40 | 22.97 | 22.85 | 23.61 | met |
| lock_time_n24 (us, RTL around the model) | at most 40 | 23.37 | 26.83 | 23.43 | met |
| bandwidth_low (MHz, model) | at least 1.5 | 2.65 | 1.80 | 2.25 | met |
| bandwidth_high (MHz, model) | at most 4 | 2.83 | 2.25 | 2.42 | met |
| peaking (dB, model) | at most 1.5 | 1.03 | 0.89 | 1.39 | met |
| lock_typical (ps) | at most 10 | 0.99 |  |  | met |
| lock_frequency_typical (ppm) | at most 100 | 0.33 |  |  | met |
| lock, N = 24 (ps) | at most 10 | 0.99 | 1.46 | 1.46 | met |
| lock_frequency, N = 24 (ppm) | at most 100 | 0.33 | 1.56 | 1.51 | met |
| lock_n12 (ps, project row) | at most 10 | 0.90 | 2.33 | 1.51 | met |
| lock_frequency_n12 (ppm, project row) | at most 100 | 0.48 | 1.91 | 1.65 | met |
| spur, N = 24 (dBc) | at most -35 | -63.4 | -53.2 | -66.5 | met |
| step_applied (ps, project row) | 17 to 23 | 19.6 | 19.0 | 19.3 | met |
| model_agreement, N = 24, from the transistors' first error (%, model against transistors) | at most 20 | 9.5 | 7.2 | 16.1 | met |
| model_agreement_n12 (%, model against transistors, project row) | at most 20 | 13.2 | 19.9 | 15.4 | met, by 0.1 at ss |
| power (mW) | at most 20 | 10.05 |  |  | met |
| jitter (ps, 10 kHz to 25 MHz at 1.2 GHz, model estimate) | at most 12 |  | 9.13 |  | met |
| jitter_stretch (ps, model estimate) | at most 9 |  | 9.13 |  | missed (stretch, gates nothing) |
| logic_failed, logic_passed (RTL around the model) | 0, at least 8 | 1 failed, 29 passed | | | logic_failed open (drift_out_of_band), logic_passed met |
| duty_low, far-end duty after correction, 0.6 and 1.2 GHz, 42% and 58% in, worst of 8 mismatch samples (%, schematic of blocks without the vco) | at least 48 | 49.46 | 50.07 | 49.24 | met |
| duty_high, as duty_low (%) | at most 52 | 49.88 | 50.72 | 49.80 | met |
| flow_route, detailed-route violations of the logic (routed layout) | at most 0 | 0 | | | met |
| flow_antenna, antenna violations of the logic (routed layout) | at most 0 | 0 | | | met |
| flow_setup_slow, setup slack at the slow Liberty corner with a 5% derate (ns, routed layout) | at least 0 | +0.490 | | | met |
| flow_hold_slow, hold slack at the slow corner (ns, routed layout) | at least 0 | +0.543 | | | met |
| flow_setup_fast, setup slack at the fast Liberty corner (ns, routed layout) | at least 0 | +2.846 | | | met |
| flow_hold_fast, hold slack at the fast corner (ns, routed layout) | at least 0 | +0.191 | | | met |
| vco_top, band 0 at the window's top on the vco alone (GHz, extracted vco alone, signoff/vco.toml) | at least 1.2 | 1.738 | 1.400 | 2.383 | met |

Jitter at ss by source group, a model estimate from .noise and the ISF on the schematic with the extracted vco
(the jitter bench in the clean-clone run of e679dc4, 1067 s of CPU, doc/notes/jitter.md):

| group | ps alone | share |
|---|---|---|
| ring devices | 6.58 | 51.9% |
| bias chain, with the NB path | 5.68 | 38.8% |
| filter resistor | 2.47 | 7.4% |
| sscp | 0.93 | 1.0% |
| dcc and spine | 0.85 | 0.9% |
| tap, sampler, reference buffer | under 0.06 each | under 0.01% |
| total | 9.13 | |

Other figures of the same run, schematic with the extracted vco unless the row says otherwise:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| floor's margin above saturation, window's bottom and top, deck with the vco's own schematic (V) | 0.958, 0.475 | 0.817, 0.384 | 1.101, 0.562 | tuning |
| V-to-I's margin above saturation, window's bottom and top, deck with the vco's own schematic (V) | 1.210, 0.105 | 1.128, 0.110 | 1.307, 0.110 | tuning |
| precharge's tail time constant (ns) and the gate's distance from its reference when BYPASS falls (uV) | 8.5, 0.02 | 12.3, 0.06 (9.8, 0.02 at -40 C) | 6.0, 0.01 | settle |
| detector Kpd measured at N = 24 / 12 (uA/rad) | 0.123 / 0.188 | 0.119 / 0.154 | 0.105 / 0.128 | blocks |
| measured over Gm x gain(TRIM) x dV/dphi x M/N, N = 24 / 12 | 0.82 / 0.84 | 0.83 / 0.81 | 0.75 / 0.81 | blocks |
| first pulse's share of the settled charge, N = 24 / 12 | 0.02 / 0.08 | 0.01 / 0.04 | 0.01 / 0.02 | blocks |
| codes of the detector runs, M and TRIM at N = 24 / 12 | 2, 28 / 3, 13 | 3, 28 / 2, 24 | 2, 22 / 1, 25 | blocks |
| detector fit, rms of the charge at N = 24 / 12 (%) | 1.4 / 0.8 | 1.3 / 1.8 | 0.9 / 0.8 | blocks |
| sscp output at code 16 (uA/V) | 1.39 | 1.19 | 1.65 | blocks |
| filter R (kOhm) and C1 (pF), fitted | 8.00, 120.5 | 9.58, 134.7 | 6.69, 106.8 | blocks |
| band, M and TRIM of the loop run, N = 24 / 12 | 1, 2, 28 / 13, 3, 13 | 0, 3, 28 / 9, 2, 24 | 7, 2, 22 / 15, 1, 25 | loop |
| Kvco about the lock point and chord between presets a and b, N = 24 / 12 (MHz/V) | 1590, 1427 / 1059, 930 | 963, 1018 / 920, 801 | 1874, 1779 / 1482, 1387 | loop |
| open-loop residual and drift between its two halves, N = 24 / 12 (ppm) | +2.7, +2.2 / +3.9, +0.5 | -11.1, +4.0 / -14.2, +0.6 | -5.9, +20.7 / -4.9, -11.9 | loop |
| closed run's first error against where it settles, N = 24 / 12 (ps) | -21.9 / -17.9 | -29.1 / -21.9 | -19.1 / -15.7 | loop |
| spur and power at N = 12 (dBc, mW) | -78.9, 7.32 | -82.9, 6.40 | -72.0, 7.74 | loop |
| CPU time of the bench in the clean-clone run (s): tuning, settle, blocks, sampling, loop, trim | 315, 469, 1346, 534, 3454, 3 | 301, 457, 1300, 547, 3088, 3 (jitter 970) | 520, 574, 1665, 757, 3555, 4 | all |

- The vco is drawn in Magic (layout/vco.tcl) and signed off alone by signoff/vco.toml: SIGNOFF PASS in the same run
  (DRC in Magic and KLayout, LVS, extraction, vco_top, the bank_open fault), 20818 um2. Every bench that holds the
  vco simulates its extraction with the parallel fingers and resistor segments folded (doc/notes/extraction.md).
- The loop bench closes the loop at N = 24 and N = 12 side by side at every corner, in manual mode at the codes that
  the trim rule gives for the 256-cycle counts the bench reads at presets a and b, from the band bank's settled state.
  Every loop deck steps at most 16.7 ps, because at N = 12 the ring's edges span too few steps of 50 a cycle and the
  period took 1.15 ps of numerical scatter a cycle, which was the wander that the first run at N = 12 showed
  (doc/notes/loop_closure.md). Kvco comes from the band's curve about the lock point.
- The model agrees with the transistors within 20% at N = 24 and N = 12 at every corner. At ss and N = 12 it is
  19.98% in the run of 68f1d6b (20.05% in the run of f0df1ff, before the dcc changed), met by 0.02 points after two
  recorded attempts (doc/notes/model_agreement.md): the transistors recover faster than the model over the first six
  cycles at every corner, and that term is not found.
- The duty bench (`python3 -m dryss.duty`, cells bias, dcc and spine, schematic with mismatch, 8 fixed seeds a corner)
  drives the dcc at 42% and 58% at 0.6 and 1.2 GHz through 1 kOhm with the CK buffer's edges, the dcc's required
  correction range against the CK buffer's own 50.2 to 50.7%. The far end settles between 49.24 and 50.72% over every
  case and sample, VC moves at most 0.54 mV over a case's last 50 cycles (the bench fails above 2 mV), and the bench
  took 22 CPU minutes for its 24 samples in the run of 68f1d6b. Meeting the 2 mV rule took a zero in the dcc's
  integrator, a wider input pair and twice its tail current, and the spine's receiver was sized for matching (dcc and
  spine notes, with the duty budget).
- Power by block at 1.2 GHz at tt: the dcc draws 0.12 mW and the spine buffer with its 1 pF wire 5.25 mW (duty bench,
  the worse input, run of 68f1d6b), 5.37 of the loop's 10.05 mW, and the logic about 4.6 mW more (flow estimate,
  Control logic below).
- The logic keeps EN_DCC high from the first acquire through loss of lock and relock (Control logic below), and the
  decoded divided count has a register of its own (doc/notes/logic.md). Both moved the lock times by under 2 us.
- The faults, each on a short bench: band_search_sign on logic_passed (6 with the fault), trim_mirror_ratio on the
  model row trim_bandwidth_low (1.26, 1.02 and 1.07 MHz at tt, ss and ff, with the sscp's law measured with the fault
  and the model run on the corner's committed set), trim_bit_weight on trim_law (4.17 codes).
- The committed parameter sets in tests/cases/ were written again by the blocks bench of the extracted design, with
  their source. The trim tables stay as written from the sets before; on the new sets the generator would move TARGET
  by 0.2 to 3.5% (doc/notes/model.md).
- The range sweep (`make range-sweep`, doc/range_sweep.md and doc/plots/range_sweep.png, a clean clone of 2e36d18,
  67 CPU minutes and 22 minutes of wall time) ran every band at the window's bottom, middle and top on the extracted
  ring at tt, ss, ff and the four crossings. range_low, range_high and band_overlap hold at all seven. Band 0 at slow
  and cold reaches 1.2099 GHz, the thinnest margin, and band 15 at fast and hot 0.492 GHz. At ff with high passives,
  -40 C and 1.89 V, bands 0 to 2 die out at the window's bottom (crossings_vco_stall on signoff/pending).
- Each block's shortest bench ran once at the four crossings (doc/notes/crossings.md, work-tree runs of 081ba07, the
  vco on its extraction and the other cells on their schematics). At slow and cold the dcc's loop cycled at 1.2 GHz
  and the far end lost clock edges. VMID at 0.7 VDD and M16 at 0.42 um mend it, with duty_low and duty_high still met
  at tt, ss and ff over eight samples (dcc note). The spine's receiver leaves the far end at 47.84% at slow and cold
  and 51.62% at fast and hot, and the loop filter leaks 4.34 nA at fast and hot. Both stand on signoff/pending.
- At fast, hot and high supply (ff_hot_high_supply: ff, 1.89 V, 125 C) band 15 is the one band that reaches 0.6 GHz,
  near the window's bottom. The band retry takes the wider of the straight line through the trim counts and the
  parabola through them and the search's mid count, and the logic bench's slowest_band_hot_high_supply locks there
  (logic note, RTL around the model). The model on that point's blocks set misses bandwidth and peaking at N = 12 to
  15 (further_point_loop_gain on signoff/pending).
- Three recorded attempts at band 0's speed (vco note) reach fmax_doubled_wires in scratch runs on the extracted
  netlist, 1.2345 GHz at ss with a 4/2 um CK buffer first stage and MV2 at twice its W/L, but widen the stall at ff
  with high passives and take the V-to-I out of saturation at slow and cold. They are not adopted, and the row stays
  open at 1.131 GHz. Three recorded attempts on the bank for drift_out_of_band (logic note) gave at best a 7.1% lead
  of band 0 over band 1 against the 8.7% the case needs.
- The datasheet (doc/datasheet.md) is written by `make datasheet` from the last sign-off run, and `.ci/run` writes it
  after the tests.
- Plots: doc/plots/tuning_tt.png (bands at the window's edges), lock_tt.png, lock_ss.png and lock_ff.png (the step at
  N = 24 and 12, transistors against the model, and VCTRL), made by `python3 -m dryss.plots` from the bench folders of
  the same run; phase_noise_ss.png (phase noise in lock by source, model estimate) from the work-tree jitter run of the
  changed dcc named at the jitter table (9.11 ps), by `python3 -m dryss.plots phase-noise build/jitter/ss ss`; vco_layout.png, the drawn vco, from `make layout`.
- The clean-clone `.ci/run` of commit f0df1ff on this 8-core machine, with an empty HOME and nothing else running,
  passed with SIGNOFF PASS for the vco and SIGNOFF OPEN for the core, every failure on signoff/pending. It took 343
  CPU minutes (20460 s of user and 117 s of system time) and 50 minutes 16 s of wall time, over the 150 CPU minutes
  and 30 minutes that we aim at. The machine lost 16% of its time to steal during the run, and the benches other
  than the loop took 2.9 times their CPU in the run of 83eb91e (89.5 CPU minutes on an idle machine then). Scaled by
  that ratio, an estimate and not a measurement, the run would take about 118 CPU minutes there, the loop benches
  about 58 of them against 28 at N = 24 alone (doc/notes/loop_cpu_time.md). A second clean-clone run, of fd84307,
  gave the same figures in 333 CPU minutes and 48 minutes 56 s.
- The clean-clone `.ci/run` of commit 68f1d6b, with the flow and the duty bench, took 429 CPU minutes and 62 minutes
  50 s, and failed: SIGNOFF PASS for the vco, SIGNOFF FAIL for the core, because the jitter bench stopped on the
  changed dcc. Every other failure in it was on signoff/pending. The jitter bench was mended afterwards.
- The clean-clone `.ci/run` of commit e679dc4, alone on this idle 8-core machine with an empty HOME, passed: SIGNOFF
  PASS for the vco, SIGNOFF OPEN for the core with every failure on signoff/pending, faults 3 of 3, and the datasheet
  written after the tests. It took 414 CPU minutes (24665 s of user and 149 s of system time) and 60 minutes 38 s of
  wall time, far over the 150 CPU minutes and 30 minutes that we aim at (doc/notes/loop_cpu_time.md).
- The clean-clone `.ci/run` of commit 2306ad9, alone on this idle 8-core machine with an empty HOME, passed with the
  same verdicts: SIGNOFF PASS for the vco, SIGNOFF OPEN for the core with logic_failed and fmax_doubled_wires on
  signoff/pending, faults 3 of 3, and the datasheet written. It took 196 CPU minutes (11617 s of user and 153 s of
  system time) and 32 minutes 18 s of wall time, still over the 150 CPU minutes and 30 minutes that we aim at. Its
  benches gave the figures of the run of e679dc4 with under half their CPU, so the two runs' CPU figures do not
  compare (doc/notes/loop_cpu_time.md).
- The clean-clone `.ci/run` of commit bfed609, which shares one Lagrange helper between the plant and the model, gave
  the same values.csv and verdicts in 210 CPU minutes (12486 s of user and 151 s of system time) and 33 minutes 40 s
  of wall time, alone on the idle machine. doc/datasheet.md comes from this run.

## Using it

Set-up and the main job, on a machine with ngspice, xschem, signoff and the SKY130 kit under $PDK_ROOT:

    make loop

It makes a Python venv (.venv) with the packages of requirements.txt, netlists the schematics, draws and extracts the
vco, and runs the closed loop on transistors at `CORNER=tt` and `N=24`. It prints each stage as it starts and the
closed run's simulated time every 100 ns, then its figures with the source of each, then each loop row at that
corner against its limit, and last whether the loop locked. `N=12` is held to the project's rows lock_n12,
lock_frequency_n12 and model_agreement_n12, and any other N to the specification's rows, which are N = 24's. A corner
other than tt, ss and ff, or an N outside 12 to 24, is refused before anything runs. In `signoff run` the loop bench
closes the loop at N = 24 and N = 12 side by side at every corner.

The tests, which CI runs through `.ci/run`:

    make test

It runs pytest on the measurement code, then `signoff run signoff/dryss.toml` whole, and prints signoff/pending.

| target | what it does |
|---|---|
| `make loop CORNER=ss N=24` | closed loop on transistors at a corner and one N |
| `make tuning CORNER=ff` | every band at the window's edges on the loaded, extracted vco, band order, and the floor's and V-to-I's saturation margins; also takes the crossings ss_cold, ff_hot, ss_low_passives and ff_high_passives and the further point ff_hot_high_supply (`python3 -m dryss.bench tuning --corner ff_hot`) |
| `make settle CORNER=ff` | the ring's settling after a band step, band 0 with the parasitic capacitance on the ring's nodes and the tap doubled, and the ring's move after BYPASS falls |
| `make jitter` | the jitter estimate at ss from .noise and the ISF, and the plot of phase noise by source |
| `make blocks CORNER=tt` | what the model needs at a corner (bands at the presets, the detector end to end, pumps, filter), the fitted parameters (build/blocks/tt/parameters.json), the model's bandwidth and peaking over N = 12 to 24, and the lock time from the logic's cold start; also takes ff_hot_high_supply |
| `make sampling CORNER=tt` | the sampler's and divider's timing: PULSE's margin to tracking, e0 and the retiming margin at N = 12 and 24 |
| `make trim CORNER=tt` | the sscp's gain at every trim code against the proportion to the code that the trim rule assumes, and the model's bandwidth and peaking over N on the corner's committed parameter set with that measured law |
| `make model N=12 CORNER=tt` | the model at one N from the corner's last blocks run, or else from tests/cases/: band, codes, bandwidth, peaking, jitter (model estimate from the jitter bench's source spectra at ss) and lock time |
| `make logic` | the logic bench, RTL under Icarus around the plant |
| `make flow` | the logic through the kit's stock OpenROAD flow on sky130hd into build/flow (flow/run.sh), timed at the slow and fast Liberty corners on its extracted wires, with its area, cells and power |
| `make cases` | copies the three corners' fitted parameters and the jitter bench's source spectra into tests/cases/ |
| `make trim-tables` | writes the trim rule's tables from tests/cases/ |
| `make duty CORNER=tt` | the dcc and spine with the 1 pF wire at 0.6 and 1.2 GHz with 42% and 58% inputs, without mismatch (signoff runs eight mismatch samples a corner): far-end duty, the input duty corrected, VC's last move, dcc and spine power |
| `make range-sweep` | every band at the window's bottom, middle and top on the extracted vco at tt, ss, ff and the four crossings, `JOBS=3` corners at once, with its progress and a summary against range_low, range_high and band_overlap; writes doc/range_sweep.md (committed, failures included) and build/range_sweep/range_sweep.csv |
| `make unit CELL=sscp CORNER=tt` | one block's unit bench (benches/unit/), the vco on its extraction; `CORNER` may also be a crossing or the further point, as for `make tuning` |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run under build/signoff (`BUILD=` another folder, `RUN=` the run's name) |
| `make netlists` | xschem netlists of every leaf cell into build/netlist/ |
| `make drawing` | draws the vco in Magic (layout/vco.tcl) into build/layout, extracts it with `signoff extract` and folds its parallel fingers into the netlist that the benches simulate (build/layout/vco.spice) |
| `make layout` | the drawing, then `signoff run signoff/vco.toml` (DRC in Magic and KLayout, LVS, extraction, vco_top), where the extracted capacitance sits, the picture doc/plots/vco_layout.png, and the tuning and loop benches at tt on the extracted vco |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
signoff/dryss.toml at the typical, slow and fast corners and holds each figure to the specification's limits, which
signoff/dryss.limits.toml carries unchanged. signoff/vco.toml signs off the drawn oscillator alone (DRC, LVS,
extraction and vco_top against signoff/vco.limits.toml), and `make test` runs both. Only a last line of SIGNOFF PASS is signed off. A run whose failures
are all listed in signoff/pending ends SIGNOFF OPEN, which is not a sign-off. signoff/pending names every row not met
yet, every miss at the specification's crossings and every part not built yet, each with its reason.

### Release

`signoff run CONFIG --release` holds the release bars, under which nothing may be open. We started it once for each
configuration on a clone of commit 783c5dd on this machine, and the vco's ran to its end.

The drawn oscillator, `signoff run signoff/vco.toml --release` (3.3 CPU minutes, 1 minute 14 s of wall time):

```
signoff 1.6c: vco (analog, sky130); logs in build/signoff/vco
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 4 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 4 s
PASS  drc          1 of 1 items passed, 12 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         2 of 2 items passed, 64 s
        note: stretch row area_vco, measured: 20817.59 (no limit) at the bounding box of vco
        note: decks with kit devices that are in no layout: oscillator (29)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 9 s
figures: vco.area_um2=20818
SIGNOFF PASS vco: 6 passed; not applicable: lef, rebuilt, goals
```

The core's release run, `signoff run signoff/dryss.toml --release`, started beside the clean-clone `.ci/run` of the
same commit on the same machine. Under that load its jitter bench and loop benches ran toward or past their minutes,
which signoff counts in wall time, so we stopped both runs before either printed its verdict (CPU note, two whole runs
at once). The core's release run has not been made again. It cannot pass while signoff/pending holds items, since a
release allows nothing open.

## Blocks

| cell | ports | job |
|---|---|---|
| bias | VDD VSS EN NBIAS PBIAS | beta multiplier in res_high_po with start-up, 20 uA |
| vco | VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP | starved three-stage ring on a filtered, degenerated ring bias of its own (BYPASS precharges its filter), 1:1 starving mirrors, 4-bit MIM bank with a DC path on every plate, V-to-I, restoring buffer CK, non-restoring tap |
| divider | VDD VSS CK TAP SCLK N4 N3 N2 N1 N0 M2 M1 M0 RST DIV PULSE | /2/3 prescaler and counter, DIV retimed from the tap, PULSE of M ring cycles after each sampling edge |
| pfd | VDD VSS SCLK DIV VCTRL BAND3 BAND2 BAND1 BAND0 NBIAS UP DN INWIN | PFD with reset delay, replica flip-flop on SCLK, window W from replica ring stages |
| helper_cp | VDD VSS NBIAS EN UP DN VCTRL | helper pump, about 100 uA |
| sspd | VDD VSS REF TAP SCLK VS VDC | reference buffer, sampler with dummies and transfer gate, tap average |
| sscp | VDD VSS NBIAS VS VDC PULSE EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCTRL | transconductor with gm set by res_high_po and a neutralised input, 5-bit output trim, steered output |
| loop_filter | VDD VSS VCTRL PRESET PSEL1 PSEL0 | R, C1, C2 with presets on VCTRL and the C1 node |
| dcc | VDD VSS NBIAS CK EN SENSE SENSEB OUT | integrating duty corrector on the spine's far end |
| spine | VDD VSS IN OUT FAR OUTB | tapered spine buffer and far-end receiver |

The spine wire (200 Ohm and 1 pF in five sections) is in the top level, spice/dryss.spice. Each block has a note in
doc/notes/ with its sizes, its unit-bench figures and the failures met while designing it.

## Model and trim

The phase-domain model (dryss/model.py) reads one corner's fitted parameters (dryss/parameters.py), which the blocks
bench measures and writes. It models the loop in discrete time, one charge packet a reference period:

| term | from |
|---|---|
| detector gain k(N) x gain(TRIM) x M, and its weights over the last five samples | the charge per pulse against phase, measured end to end at N = 12 and 24, and the sscp at every trim code |
| filter R, C1, C2 | a fit to the loop filter's impedance |
| Kvco | the local slope of the band's quadratic through three measured points |
| delay | sampling edge to PULSE, plus half the conduction |

The control logic chooses the band as its search does, counts the divided clock for 256 cycles at presets a and b,
and picks M and TRIM together by one rule (dryss/trim.py), so that TRIM x M x delta lies nearest TARGET[N]. TRIM stays
in 12 to 31 and M under 5, 6 or 7 by N, so the pump's conduction ends before the sampler tracks again. TARGET is the
geometric centre of the loop gains that meet the bandwidth and peaking rows at tt, ss and ff together, from the
model. `make trim-tables` writes the tables into dryss/trim.py and rtl/trim_table.svh from the committed parameter
sets, and the RTL matches the Python rule at every N and count difference (a case of the logic bench).
doc/notes/model.md has the equations.

## Control logic

The logic (rtl/) runs from the 50 MHz reference. After reset it starts the bias, searches the band, trims the gain,
releases the presets with the helper pump on, hands over to the sampler after 32 cycles inside the pfd's window, and
then watches 64-cycle counts for loss of lock. BYPASS is high from reset through the 64-cycle bias state, so the vco's ring
bias filter is precharged before the band search. DIV is counted in its own domain by a Gray counter that a two-flop
synchroniser brings to the reference. doc/notes/logic.md has the ports and the sequence.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual, 2 restart (reads 0) | enable 1, manual 0 | read, write |
| 1 | DIVN | 4:0 N, 12 to 24 | 24 | read, write |
| 2 | PULSE | 2:0 M, manual value; reads the M output | 4 | read, write |
| 3 | BAND | 3:0 manual value; reads the BAND output | 0 | read, write |
| 4 | TRIM | 4:0 manual value; reads the TRIM output | 16 | read, write |
| 5 | STATUS | 3:0 state, 4 LOCKED, 5 NO_BAND, 6 TRIM_FAIL, 7 BAD_N, 8 RETRY, 9 ACQUIRE_TIMEOUT | | read |
| 6 | COUNT | 11:0 last 64- or 256-cycle count | 0 | read |
| 7 | LOSSES | 7:0 loss-of-lock events, saturating | 0 | read, a write clears |

- N outside 12 to 24 is refused with BAD_N, and the old N is kept. A write of N or M restarts the sequence.
- Acquisition times out after 400 cycles, sets ACQUIRE_TIMEOUT and searches the band again.
- Manual mode passes the bias state and enters the locked state with BAND, TRIM and M from the registers, the presets
  released, the helper off and the loss-of-lock watch running. The transistor loop run starts as manual mode does.

Every output to the core is a flip-flop that follows the state one reference period late.

| output | high in, or value | reset |
|---|---|---|
| EN_BIAS | every state but IDLE | low |
| EN_SSCP | ACQUIRE, HANDOVER, LOCKED | low |
| EN_HELPER | ACQUIRE, HANDOVER | low |
| EN_DCC | from the first ACQUIRE (LOCKED in manual mode) until IDLE or a start by register, through loss of lock, relock and the search after an acquire time-out | low |
| BYPASS | IDLE, BIAS | high |
| RST | IDLE, BIAS | high |
| PRESET | BIAS through MID, and NO_BAND, in automatic mode only | low |
| PSEL[1:0] | 01 in TRIM_A, 10 in TRIM_B, TRIM_RULE and RETRY, 00 otherwise | 00 |
| BAND[3:0] | the code under test in SEARCH, the search's result otherwise, the BAND register in manual mode | 8 |
| M[2:0] | the trim's result, PULSE held to the cap for N in manual mode | default code |
| TRIM[4:0] | the trim's result, the TRIM register in manual mode | default code |
| N[4:0] | DIVN in every state | 24 |

- EN_DCC. Once the loop has acquired, the core clock keeps running until the user starts the sequence again (a CTRL
  write that restarts, enables, or enters or leaves manual mode, or a valid DIVN or any PULSE write) or disables the
  logic. Through a loss of lock the dcc keeps its correction for the relock. After an acquire time-out the logic searches the band again on its own with EN_DCC high,
  so the clock runs on, off frequency, while STATUS shows LOCKED low.
- Before the first acquire EN_DCC is low, and the spine carries the dcc's uncorrected path. That is not a usable clock.
  With EN low the dcc passes CK with its own distortion, and a 42% clock at 1.2 GHz leaves the spine's far end at
  58.3% at tt, 65.3% at ss and 52.8% at ff (the dcc note's `make unit CELL=dcc` runs on the schematic, with VMID at
  0.7 VDD since the dcc's mend for slow and cold; before it the same clock was swallowed at ss). Nothing may run from
  the spine before the first acquire.
  The band search and the trim count DIV, and the divider is clocked from the ring's restoring buffer, not the spine.

The logic bench (`make logic`, `python3 -m dryss.logic`) runs the RTL under Icarus with cocotb, around a
large-signal plant (dryss/plant.py) stepped once a reference period from the parameter sets in tests/cases/. It
prints each case and then `failed` and `passed`. A failing case stays in the list.

The logic goes through the kit's stock OpenROAD flow on sky130hd by one script, flow/run.sh (`make flow`,
`python3 -m dryss.flow`), with REF at 20 ns and DIV as a 5 ns clock of its own, asynchronous to REF, whose crossing
into the synchroniser is bounded by name (doc/notes/logic.md, Flow). It is routed with no violation and times with
positive slack at both Liberty corners with a 5% derate. Figures of the routed layout with its extracted wires, from
`python3 -m dryss.flow` in the work tree of cb94824 with the band retry's two fits:

| figure | value |
|---|---|
| area of the cells (um2) | 61199, 45% of the core |
| cells, of which flip-flops | 6287, 655 |
| worst setup slack, slow and fast corners (ns) | +0.490, +2.846 (REG_ADDR to REG_RDATA through the read mux) |
| worst hold slack, slow and fast corners (ns) | +0.543, +0.191 |
| power at the typical corner (mW) | 4.61, with 0.1 transitions a REF cycle on each data input and DIV at 20 ns |
| CPU and wall time of the flow's stages (min) | 23.5 and 12.8 on 2 cores |

Before the retry's two fits the same flow gave 52640 um2, 5486 cells and 3.34 mW (a checkout of b683e62, same
session). The power is OpenSTA's estimate from an assumed activity, not a simulation of the sequence. Of it,
1.43 mW is the clock trees, 1.51 mW the flip-flops and 1.66 mW the rest. That is over the plan's 0.5 mW for the logic.
It sits outside the power row, which is judged on the transistors, and with it the PLL draws about 14.7 mW at tt
against the 20 mW row.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | the core's top level, and behavioural stand-ins used only while closing the loop |
| dryss/ | one module a bench (tuning, settle, blocks, sampling, loop, jitter, duty, flow) with their deck helpers (decks.py) and the detector measurement, measurement code, corner and crossing set-up, the extraction's reader, fold and picture (layout.py), plots, the model and its jitter from source spectra, the trim rule and its table generator, the plant and the logic runner |
| benches/unit/ | one unit bench per block |
| flow/ | the logic's OpenROAD flow script, its settings, constraints and timing session |
| layout/ | vco.tcl, Magic Tcl that draws the vco: four ring stages with their bank columns, the CK buffer, the ring bias, its filter and the mid-supply divider (`make drawing`) |
| benches/ | vco_top.sp, the deck of signoff/vco.toml's row on the vco alone |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| rtl/ | control logic in SystemVerilog, and the trim tables generated by dryss/trim.py |
| tests/ | pytest cases of the measurement code, the model, the trim rule and the plant |
| tests/logic/ | cocotb cases of the logic bench and the reset test |
| tests/cases/ | the fitted parameter sets of tt, ss, ff and the further point ff_hot_high_supply that the logic bench runs on (the jitter bench reads ss's), and the jitter bench's source spectra that `make model` reads, written by `make cases` |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review table, notes, plots |

Python packages: numpy, scipy, control, matplotlib, cocotb and pytest from PyPI (requirements.txt). ngspice 45,
xschem, Icarus Verilog 13, Magic, Netgen, KLayout and its Python module (for `make layout`'s picture) and signoff come
with the machine.
