# Closing the loop, block by block

We closed the loop first on behavioural stand-ins of every leaf cell (spice/behavioural/cells.spice), then swapped
the cells for their transistor schematics one at a time. Each swap was run with the loop bench at tt and N = 24:

    python3 -m dryss.bench loop --corner tt [--behavioural]

The behavioural stand-ins have the leaf cells' ports. The vco is a quadrature oscillator at 1.18 GHz plus
450 MHz/V about 0.9 V, the sampler an ideal switch onto 20 fF, the sscp a 10 uA/V transconductor gated by a pulse
1 ns after each sampling edge, and the filter the plan's R, C1 and C2. The product never uses them.

## How the loop run starts

- The band is the one whose mid-window frequency lies nearest N x 50 MHz, found by a binary search over short runs of
  the loaded vco, as the logic's band search does.
- Two runs of the loaded vco at presets a and b give the 256-cycle counts that the logic's trim would read, and the
  trim rule (dryss/trim.py) turns their difference into M and TRIM. The loop runs at those codes.
- Open-loop runs of 65 ns follow, with both pumps off, VCTRL held by a source and the C1 node set by initial
  condition. Each reads the ring over the two reference periods from 25 ns. The first is at the mid preset and gives
  VDC and the band bank's settled state to every later run (doc/notes/ring_start.md). Each next VCTRL moves by the
  frequency error over Kvco (the band's local slope first, then the secant of the last two runs), until the ring is
  within 50 ppm of N x 50 MHz or four runs are done.
- The reference edge is moved onto the tap's crossing of VDC as the last open-loop run saw it. Two runs of about 24 ns
  then read the held sample with the reference there and 20 ps later, 10 ps after the sampling edge, which gives the
  held sample's own slope. The lock point is where the held sample equals VDC, and the reference is placed 20 ps after
  it.
- The closed loop runs 1.2 us with the helper pump disabled, as manual mode starts it. The first held sample of that
  run, over the held slope, is the step it saw (step_applied_ps). The lock figures come from its last 40 reference
  cycles. With 1 us the ss run of the 1.5 um bank, which starts 29 ps from where it settles, was still approaching
  its lock point 10 cycles in, and the last 40 cycles read 10.2 ps peak to peak, where the same record settles within
  0.7 ps after 30 cycles (`python3 -m dryss.bench loop --corner ss` in the work tree).
- The model then runs from the same step and the closed run's own frequency offset, with the detector measured end
  to end in the blocks bench (doc/notes/model_agreement.md).
- The ring's first node is forced high at time zero in every deck. With the prescaler on CK, a ring left at its
  balanced point failed the operating point at tt.

## Runs

Each row is one run of the loop bench at tt and N = 24, with the cells not yet swapped as stand-ins. Phase figures are
the output's rising edge against SCLK at each reference edge. "Step seen" is the first cycle's error against the last
one's up to step 7, and from step 8 on the first held sample of the closed run over the held sample's slope
(step_applied_ps).

| step | cells on transistors | phase_pp_ps | frequency_error_ppm | spur_dbc | step seen (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | none | 0.16 | 0.21 | -90.8 | 20.3 | 12 |
| 2 | bias, loop_filter | 0.16 | 0.21 | -90.8 | 20.3 | 64 |
| 3 | and sspd | 1.99 | 2.37 | -81.2 | 141 | 107 |
| 4 | and sscp | 1.57 | 1.82 | -79.5 | 152 | 250 |
| 5 | and pfd, helper_cp | 1.51 | 1.79 | -79.8 | 153 | 519 |
| 5b | the same, bench mended | 0.009 | 0.008 | -83.5 | 18.4 | 606 |
| 6 | every cell (first sscp and pfd) | 5.05 | 7.3 | -26.5 | -12.7 | 3067 |
| 7 | every cell (second sscp, pfd and sspd) | 17.0 | 26.6 | -50.8 | not settled | 2382 |
| 8 | and a 0.5 MOhm DC path on every band plate, held-slope placement, 1 us closed | 2.85 | 1.55 | -58.5 | 19.8 | 953 |
| 9 | 0.25 MOhm plate paths, sampler nodes by .nodeset, 100 GOhm shunt | 19.6 | 8.3 | -60.0 | 19.9 | 1027 |
| 10 | sampler nodes forced once VDC is known | 2.66 | 1.50 | -59.0 | 18.3 | 993 |

- Steps 3 to 5 lock, but their step was far from 20 ps. The bench read the held sample after the sspd's transfer gate
  had shared it with VS, and it turned a sample near the top of the tap's swing into time by the slope at the
  crossing. We mended the bench (step 5b): it reads the hold node 10 ps after SCLK's crossing, and it places the
  reference in two moves, the second from a sample where the tap is straight.
- Step 6 locks at tt within the lock rows (5.05 ps peak to peak against 10 ps, 7.3 ppm against 100 ppm) and draws
  6.97 mW. Its spur misses the -35 dBc row; doc/notes/spur.md has the cause. Its phase still drifted by 2.6 ps over the
  last 40 cycles, and it settled 12.7 ps away from where the step was placed, so the step it showed was -12.7 ps, not
  20 ps. We have not found the cause yet. The ring's period step between the sampler's two phases (spur.md) moves
  the edge against the sampling instant and is the first suspect.
- Step 7 is the loop bench in `signoff run signoff/dryss.toml` from `.ci/run`, with the cascoded sscp, the second
  pfd and the sspd's dummy sampler, and with VS, the hold and the dummy set by initial condition. The spur met its row
  (-50.8 dBc), but the phase swung from +62 to -37 ps in the first 11 cycles and then drifted 0.7 ps a cycle to the end,
  so lock_typical is missed (17.0 ps). At ss the same run slipped cycles (808 ps, 5275 ppm). We have not yet found
  whether the faster sscp (its first pulse now delivers all of a step, against 62% before) or the new start state
  causes it; it is the first thing to run next, one change at a time on the loop bench at tt.
- Step 8 is the first run with the band plates' DC paths (vco.md) and the step placed by the held sample's own slope.
  The phase rises from 38.9 to 69 ps in eight cycles and settles there, and lock_typical is met. Runs 8 to 10 are
  `python3 -m dryss.bench loop --corner tt`, except run 9, which is the loop bench of `signoff run
  signoff/dryss.toml` in the work tree.
- Step 9 took the plates to 0.25 MOhm (vco.md) and the operating point's second fix (operating_point.md). VS then
  started at 0.08 V against VDC at 0.66 V, and the first pump pulse kicked the phase to -42 ps before it swung to +85 ps.
  The lock settled by the last 40 cycles, but not to 10 ps.
- Step 10 forces the sampler's nodes again once VDC is known (operating_point.md), and meets every lock row at tt.

## Other corners

The same bench at ss and ff, in the form of step 10, at commit f589e47:

| corner | phase_pp_ps | frequency_error_ppm | spur_dbc | step_applied_ps | open-loop residual (ppm) | CPU (s) |
|---|---|---|---|---|---|---|
| ss | 14.75 | 19.3 | -51.7 | 17.9 | -443 | 936 |
| ff | 3.46 | 1.09 | -64.3 | 20.6 | 22 | 1094 |

At ss the band's Kvco fell toward the window's top, so the secant correction left the ring 443 ppm slow, and the
loop was still pulling that in over the last 40 cycles.

## Lock at ss, attempts

| attempt | what changed | ss phase_pp_ps | run |
|---|---|---|---|
| 1 | the first whole-transistor run | 808 (cycles slipped) | first CI run |
| 2 | plate DC paths, step placed by the held slope (form of step 8) | 9.87 | `python3 -m dryss.bench loop --corner ss` |
| 3 | 0.25 MOhm plates and the sampler nodes by .nodeset (form of step 9) | 15.8 | same |
| 4 | sampler nodes forced once VDC is known (step 10) | 14.75 | same, commit f589e47 |
| 5 | open-loop corrections repeated to 50 ppm (four runs), codes M = 5, TRIM = 27 | 12.56 | scratch work tree of 0bc8c7a |
| 6 | halved sscp gm and hold capacitor, trim rule's codes (M = 5, TRIM = 31) | 5.03 | same |
| 7 | every repair in place, M = 3, TRIM = 25 | 6.75 | `python3 -m dryss.bench loop --corner ss` with the matched stage's first 2 um nfet |

The lock row is met at ss since attempt 6. What it needed was loop gain at ss: the first sampler lost half of the
tap's slope there (held dV/dphi about 0.19 V/rad against 0.34 at tt), and the codes did not follow Kvco.

## The loop with every repair

`python3 -m dryss.bench loop --corner tt|ss|ff` on the committed design, with the matched stage's nfet at 2.5 um
(divider note) and the trim tables written again from the blocks benches of that design:

| corner | phase_pp_ps | frequency_error_ppm | spur_dbc | power_mw | step_applied_ps | M, TRIM | e0 in lock (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.66 | 0.90 | -58.1 | 7.23 | 19.3 | 2, 23 | 27.7 | 1008 |
| ss | 6.05 | 0.16 | -55.4 | 6.53 | 18.4 | 3, 25 | 23.6 | 999 |
| ff | 2.87 | 1.83 | -60.5 | 8.33 | 19.9 | 2, 18 | 21.5 | 1113 |

- Before the dcc's integrator was started balanced (operating_point.md), the same decks missed the lock at tt (30.3
  ps) and ff (22.0 ps): the spine stayed still for 0.7 us and started in the middle of the closed run, which moved the
  ring. A scratch run at tt with M = 4 and TRIM = 12 missed as well (19.1 ps); with the dcc started balanced it
  locked (5.61 ps).
- The lock-transient plots (doc/plots/lock_tt.png, lock_ss.png, lock_ff.png) show the transistors' step against the
  model's.

## The loop at N = 12

The loop bench closes the loop at N = 24 and N = 12 side by side, each in a run folder of its own, and prints the
N = 12 figures with n12 before the unit (phase_pp_n12_ps). lock_n12, lock_frequency_n12 and model_agreement_n12 hold
them to the lock rows' limits as project rows.

The first `make loop CORNER=tt N=12` on the extracted ring (commit 114bc87, rerun here in the work tree) missed lock:
10.67 ps over the last 40 cycles, the record still creeping by about 0.3 ps a cycle and wandering by a few ps on top.
Its open-loop readings scattered by 50 to 100 ppm, and the secant over 0.07 mV gave a Kvco of 454 MHz/V against the
band's 930.

### Cause of the wander

The loop decks took their step as 50 steps a ring cycle, 33 ps at 0.6 GHz. The ring's edges take about as long in a
slow band as in a fast one, so at N = 12 an edge spanned only a few steps, and the ring's period carried a numerical
error from cycle to cycle. Found on two copies of the last open-loop deck of that run (tt, band 13, VCTRL held, pumps
off, 305 ns), read over the last 200 ns:

| step | period, mean (ps) | period, cycle to cycle (ps rms) | 20 ns windows against their mean (ppm) |
|---|---|---|---|
| 33.3 ps (50 a cycle) | 1666.46 | 1.15 | -36 to +52 |
| 16.7 ps (100 a cycle) | 1664.78 | 0.125 | -17 to +24 |

- The 1.15 ps of scatter a cycle is not the ring's: the same deck at half the step has a tenth of it. Over a
  reference period of 12 cycles it moves the sampled phase by a few ps, which the loop then corrects, and that is the
  wander of the closed run. The open-loop readings' scatter of 50 to 100 ppm over one reference period is the same
  error read over 12 cycles.
- The coarse step also reads the ring 0.1% slow. Every deck of one run shares the step, so this moves no figure of
  the loop, but it is why the open-loop runs and the closed run must share it.
- No slow start of the band showed in the 305 ns run at 16.7 ps: its 20 ns windows from 25 ns on agree within the
  scatter above, with no trend.

### Fix

- Every loop deck's step is at most 16.7 ps (50 steps a cycle at 1.2 GHz), whatever N.
- The open-loop reading is two halves of whole reference periods, each of at least 24 ring cycles (two reference
  periods at N = 12), read from 25 ns.
- Kvco for the corrections and for the model is the chord of the band's curve over 50 mV about the level where the
  quadratic through presets a, mid and b reaches the target, measured on the vco with its loads. The open-loop runs
  start at that level and stop within 20 ppm of the target (50 ppm before).

`python3 -m dryss.bench loop --corner tt --n 12` with the finer step and the longer reading (Kvco still from that
quadratic, 930.7 MHz/V) locked: 1.35 ps and 1.21 ppm, the open loop ending -12.4 ppm off with a drift of 1.7 ppm
between its halves. The record rises smoothly from 106.6 ps, overshoots to 130.0 ps at cycle 12 and settles to
124.6 ps, with no wander.

With every part of the fix, from `python3 -m dryss.bench loop --corner tt|ss|ff --n 12` in the work tree (the
schematic with the extracted vco):

| corner | lock_n12 (ps) | lock_frequency_n12 (ppm) | band, M, TRIM | open loop: runs, last offset, drift between halves (ppm) | Kvco, and chord a to b (MHz/V) |
|---|---|---|---|---|---|
| tt | 0.99 | 0.61 | 13, 3, 13 | 3, +3.9, +0.5 | 1059, 930 |
| ss | 2.36 | 1.89 | 9, 2, 24 | 2, -14.2, +0.6 | 920, 801 |
| ff | 0.54 | 0.63 | 15, 1, 25 | 3, -4.9, -11.9 | 1482, 1387 |

- At ff with M = 1 the review saw a cycle-to-cycle wander of about 2 ps and 7.96 ps over the last 40 cycles. With the
  16.7 ps step the same codes give 0.54 ps, so the short pulse of one ring cycle caused no limit cycle there. The
  wander was the step's.
- At ff the quadratic through the presets put the first open-loop run 3.9% off the target (band 15 is curved at the
  window's top), and the local Kvco brought it within 407 ppm in one correction and within 5 ppm in two.
