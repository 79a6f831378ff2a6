# CPU time of the loop run

The architecture budgets the transistor loop run at 20 minutes a corner on one core (aim 10), and the specification
replaces it by two shorter runs where it would pass 30 minutes. Our first whole-transistor run passed 30 minutes. With
the band plates' drift mended, the loop settles within 1 us, and the run now takes 16 to 18 minutes a corner.

## The run as it stands

From `python3 -m dryss.bench loop --corner tt|ss|ff` at commit f589e47, three runs side by side on this 8-core machine:

| part | simulated | tt | ss | ff |
|---|---|---|---|---|
| band search and Kvco, vco with its loads | 8 short runs | 87 s | 86 s | 110 s |
| three open-loop runs and two placement runs | 3 x 45 ns and 2 x 18 ns | 141 s | 133 s | 166 s |
| closed loop | 1.015 us | 765 s | 717 s | 818 s |
| whole command | | 993 s | 936 s | 1094 s |

The benches of one `signoff run signoff/dryss.toml` in the work tree at commit 840f9f9 took, in CPU seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 909 | 863 | 1204 |
| blocks | 571 | 547 | 1320 |
| loop (sampler nodes not yet forced, same decks otherwise) | 1027 | 974 | 1046 |

Together that is about 141 minutes of CPU. In the `.ci/run` on a clean clone of commit 72dd333, with nine benches on
eight cores, they took 153 minutes together (loop 1110, 1052 and 1093 s at tt, ss and ff; tuning 972, 954 and 1340 s;
blocks 588, 595 and 1468 s), and the run took 31 minutes. That is under the 200 minutes that keep CI within its 120
on a 2-core machine.

## The first run

From `python3 -m dryss.bench loop --corner tt` with every cell on transistors (the run recorded in
loop_closure.md), on this 8-core machine with four other ngspice runs beside it:

| part | simulated | CPU |
|---|---|---|
| band search and Kvco, vco with its loads | 20 short runs | about 4 min |
| four open-loop runs of the whole core | 4 x 70 ns | about 5 min |
| closed loop | 2.515 us | about 41 min |
| whole command | | 51 min (3067 s) |

- The core has 437 MOSFETs, 2508 circuit equations, and runs at the fixed 16.7 ps step (50 steps a cycle at 1.2 GHz):
  a 70 ns open-loop run took 4250 time points and 18453 Newton iterations in 76 s.
- Device evaluation takes three quarters of that time (55 s of 76), factor and solve the rest.
- Alone on the machine, a deck of 206 kit transistors evaluated in 2.4 us a device per iteration; in the loop run it
  was 6.8 us, most of it from the other runs sharing the memory bus.

## What was tried

| attempt | change | effect on a 25 ns open-loop run |
|---|---|---|
| 1 | `.option klu` | analysis 27.5 s to 23.7 s, kept |
| 2 | `.option reltol=3e-3` | iterations 6543 to 6403, no gain, not kept |
| 3 | `.option bypass=1` (inverter chain) | no change, not kept |
| 4 | open-loop runs 70 to 45 ns, band search as a binary search | about 4 min saved, kept |

The divider (179 MOSFETs against its budget of 130) and the pfd (70) are the largest cells. The loop runs whole in
every corner's bench, and signoff's time-out for it is set to 100 minutes. The two-run replacement that the
specification allows is not needed while the run stays under 30 minutes.

The loop bench in the run of `.ci/run`, with nine benches sharing eight cores, took 2382 s (40 min) of CPU at tt and
2333 s at ss.

## With the repairs of the review's L4 to L8

From `python3 -m dryss.bench tuning|blocks|loop --corner tt|ss|ff` on the committed design, up to seven runs side by
side on this 8-core machine, in CPU seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 1134 | 996 | 1772 |
| blocks | 767 | 725 | 933 |
| loop | 1081 | 1024 | 1153 |

- The loop run gained the trim counts, up to two more open-loop runs, longer placement runs and the model's own
  measurements (the sscp at every code and the filter's impedance, a few seconds), and stays near 18 minutes.
- The blocks bench gained the bands at presets a and b and the held slope, but its decks now reach their operating
  point by gmin stepping (operating_point.md) instead of the transient fallback, which the pfd in its sampling decks
  had cost it before.
- The tuning bench at ff takes 30 minutes, most of it the 1.1 us band-settle run at 2.4 GHz.
- Together the nine benches take about 160 minutes, and the logic bench under a minute. The fault on the sscp's trim
  legs reruns the blocks bench at three corners, about 40 minutes more, which brings CI to about 200. The fault on a
  band bit would rerun the tuning bench, about 65 minutes, and runs only in a release run.

## Tuning split from the band step, and the band-bit fault in CI

- The band step and the doubled wire loads moved to their own bench, `settle` (`make settle`). The fault on a band
  bit reruns only the tuning bench now, so it runs in every CI run.
- The tuning bench no longer runs a coarse run for every point. It runs the end bands (0 and 15) at each edge of the
  window and takes each band's step and length from the period interpolated between them, as the blocks bench
  already did at mid window. Its figures moved by 0.1% or less (range_high 1.834 to 1.835 GHz at tt).
- The band-step run now takes its step from band 7's own coarse frequency at mid window (50 steps a cycle there)
  instead of from band 7 at the window's top. With the step 20 ns into the run instead of 100 ns it read 8.6, 18.4
  and 2.7 ppm at tt, ss and ff against 3.1, 7.5 and 0.6, its windows then 80 ns nearer the run's start, so the step
  stays at 100 ns.
- Run at 25 steps a cycle of band 7's top (about 34 a cycle at its own frequency) as a scratch copy of the deck, the
  tt figure read 2.1 ppm against 3.1 at 50. We kept 50 steps a cycle, the rule here for frequency runs.

From `python3 -m dryss.bench tuning|settle|blocks|loop --corner tt|ss|ff` on the committed design, with up to ten
ngspice runs side by side on this 8-core machine, in CPU seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 385 | 356 | 549 |
| settle | 550 | 446 | 727 |
| blocks | 772 | 742 | 979 |
| loop | 1008 | 999 | 1113 |

Together that is 143 minutes. The two faults that rerun benches add the blocks bench (42 minutes) and the tuning bench
(22 minutes) at three corners, 207 minutes in all, at the 200-minute aim.

In the `.ci/run` on a clean clone of commit 2f9188d (this design, before the jitter bench), the benches took in CPU
seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 309 | 302 | 459 |
| settle | 439 | 356 | 591 |
| blocks | 700 | 671 | 850 |
| loop | 1003 | 986 | 1082 |
| tuning under the band-bit fault | 291 | 275 | 409 |
| blocks under the trim-mirror fault | 633 | 603 | 762 |

That is 179 minutes together, with the logic bench under a minute more. The spec group took 24 minutes and the faults
23 on this 8-core machine, and the whole run 51 minutes. The jitter bench adds about 6 minutes at ss alone
(jitter note).

In the `.ci/run` on a clean clone of commit 8f3a4fe, which adds the jitter bench, it took 480 s at ss, and the ten
benches with the two faults' reruns took 200 minutes of CPU together (tuning 403, 402 and 552 s; settle 440, 344 and
605 s; blocks 782, 755 and 932 s; loop 1132, 986 and 1075 s; the faults 307, 292 and 421 s and 652, 626 and 793 s).
The run took 51 minutes. Against the run before, the same benches took between 3% less and 33% more CPU, the most
for the tuning bench, with one more ngspice run beside them. The benches' CPU now sits at the 200-minute aim.

## Detector, sampling bench and settled starts

The blocks bench now measures the detector end to end at N = 12 and 24 (model note), its timing figures moved to the
sampling bench, and the loop bench's open-loop runs last 65 ns from the bank's settled state. From `python3 -m
dryss.bench blocks|sampling|loop|jitter --corner tt|ss|ff` on the committed design, with up to ten ngspice runs side
by side on this 8-core machine, in CPU seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| blocks | 1204 | 1187 | 1437 |
| sampling | 607 | 599 | 867 |
| loop | 1472 | 1458 | 1653 |
| jitter | | 574 | |

- In the blocks bench the 48 band runs take about 700 s, as before, and the detector about 370 s at N = 24 and 200 s
  at N = 12. The sampling bench's figures used to cost about 300 s inside the blocks bench. It now adds its own band
  search and a secant on VCTRL.
- With the tuning and settle benches as in the last clean-clone run (403, 402 and 552 s; 440, 344 and 605 s) and
  the two faults' reruns of the tuning and blocks benches, the benches come to about 310 minutes together,
  against the 200-minute aim. On a 2-core machine that is more than CI's 120 minutes. It stays listed in
  signoff/pending until the benches are cut back. The largest parts are the blocks bench under the trim-mirror fault
  (its detector runs again at three corners) and the loop bench.
- These figures are from a heavily loaded machine, where the same run took up to 1.5 times the CPU of a quieter one
  (the settle bench at tt took 819 s against 550 s before).

In the `.ci/run` on a clean clone of commit af92236 (this design), in CPU seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 509 | 487 | 675 |
| settle | 595 | 507 | 757 |
| blocks | 1186 | 1160 | 1430 |
| sampling | 577 | 593 | 696 |
| loop | 1456 | 1354 | 1517 |
| jitter | | 619 | |
| tuning under the band-bit fault | 431 | 429 | 535 |
| blocks under the trim-mirror fault | 987 | 1013 | 1357 |

That is 314 minutes together, with the logic bench under a minute more. The spec group took 38 minutes of the run and
the whole run 80 minutes on this 8-core machine, with at most eight benches side by side.

## With the ring's own bias

In the `.ci/run` on a clean clone of commit 2cc35e5 (the ring with its own bias, before the placement's second pair of
runs), the benches and the two faults that rerun them took 4773 s of CPU together, about 80 minutes, against about
310 in the run before the ring changed. The logic bench prints no CPU figure and is left out. The whole signoff run
took 20 minutes on this 8-core machine.

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 98 | 128 | 158 |
| settle | 194 | 152 | 241 |
| blocks | 252 | 235 | 293 |
| sampling | 146 | 143 | 229 |
| loop | 350 | 294 | 354 |
| jitter | | 226 | |
| tuning, band_bit_weight fault | 97 | 127 | 240 |
| blocks, trim_mirror_ratio fault | 251 | 249 | 318 |

- The loop bench fell from about 1450 s a corner to 290 to 350 s. Its decks and its closed run of 1 us are the same
  length as before, and fewer other runs shared the machine's memory than in the run of 314 minutes. We have not
  measured which part of the fall comes from the new ring and which from the lighter load.
- At this figure CI fits a 2-core machine's 120 minutes with room, so the aim of 200 minutes of bench CPU is met.

## Closed run of 1.2 us

The closed run grew from 1 to 1.2 us when the ss run with the 1.5 um bank units needed about 30 reference cycles to
reach its lock point (loop_closure note), and the settle bench at ss gained its slow-and-cold case of the ring bias.

The `.ci/run` on a clean clone of commit 5f9301e, with an empty HOME on this 8-core machine with nothing else running,
took 154.2 CPU minutes (9149 s of user and 104 s of system time) and 40 minutes 42 s of wall time. The spec stage
took 992 s of wall time and the faults stage 1409 s. The benches' own CPU in that run, in seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 153 | 200 | 260 |
| settle | 271 | 262 | 406 |
| blocks | 532 | 486 | 624 |
| sampling | 230 | 221 | 330 |
| loop | 576 | 554 | 641 |
| jitter | | 342 | |

- The whole run is 16 CPU minutes over the 138 of the design review's E5 run and 44 over the 110 that a 2-core
  machine needs. The longer closed run and the cold case account for a few minutes of it at most; we have not
  measured where the rest comes from. The cut to the budget is not made in this change.

## Faults on the trim bench, sweeps on the divider's input stages

Three changes cut the run to the budget before the extracted ring adds to every bench that holds the vco.

- The two circuit faults rerun the trim bench, a few seconds a corner, instead of the blocks bench (trim-mirror fault,
  2067 CPU s in the last run) and the tuning bench (band-bit fault, 804 s). The band-bit fault on the vco became a trim
  bit fault on the sscp (sscp note, Trim law). The logic's fault reruns the logic bench, under a minute.
- The frequency sweeps (tuning, the settle bench's band step, doubled wires and release sensitivity, the blocks
  bench's bands, and the band search and Kvco runs of the loop and sampling benches) carry only the divider's input
  stages, taken from the divider's own netlist by `divider_front` in dryss/decks.py: the devices gated by CK or TAP,
  the devices on their channels' nets (the matched stage's starving nfet), and the inverters that they drive. SCLK is
  held low and DIV high. The counters behind those stages load nothing that the ring sees and were two thirds of an
  oscillator deck's 391 MOSFETs. The runs that set a ring on N times the reference before a whole-divider deck (the
  sampling bench's lock runs, the loop bench's trim counts) keep the whole divider.
- The jitter bench's ring deck takes the same input stages from the netlist instead of writing them out by hand.

With DIV held low, as the jitter bench's deck has it, the front deck's operating point failed every stepping method at
ss and fell back to the transient one, 20 s a deck. DIV high converges in under a second. Eight points (bands 0, 5, 10
and 15 at both ends of the window) from `oscillator_frequencies` in a scratch harness on the schematic, the two
decks side by side:

| corner | CPU, whole divider (s) | CPU, input stages (s) | frequency against the whole divider (ppm) |
|---|---|---|---|
| tt | 69.0 | 42.8 (DIV low) | -34 to +16 |
| ss | 67.1 | 37.4 | -46 to +13 |
| ff | 118.8 | 73.4 | -375 to +330 at the window's bottom, -21 to +4 at its top |

At ff the points at the window's bottom differ most. There the 16-period runs start from an operating point that
differs between the two decks, and the ring's start transient is still in them (ring_start note).

The clean-clone `.ci/run` of commit 83eb91e, with an empty HOME on this 8-core machine with nothing else running, took
89.5 CPU minutes (5293 s of user and 74 s of system time) and 14 minutes 53 s of wall time. The spec stage took 798 s
of wall time and the faults stage 48 s. The benches' own CPU (`cpu_seconds`, their ngspice and Icarus children) in
that run, in seconds, against the run of 5f9301e:

| bench | tt | ss | ff | together | run of 5f9301e |
|---|---|---|---|---|---|
| tuning | 100 | 91 | 160 | 350 | 613 |
| settle | 163 | 173 | 259 | 595 | 939 |
| blocks | 425 | 412 | 551 | 1388 | 1642 |
| sampling | 179 | 190 | 307 | 676 | 781 |
| loop | 525 | 570 | 609 | 1703 | 1771 |
| jitter | | 370 | | 370 | 342 |
| trim | 2 | 2 | 3 | 6 | |
| faults: trim bench twice | | | | 12 | 2871 (tuning and blocks) |

- The benches took 5100 s together, against 8959 s. The rest of the run's 5368 s is pytest, the netlists, the logic
  bench (which prints no CPU figure) and signoff.
- The loop bench gained least: its closed run of the whole core is 70% of it and did not change.
- With the bands read on the input stages, the blocks bench's fitted bands at ff moved by up to about 400 ppm at the
  window's bottom, and the model's figures there with them: bandwidth 2.26 to 2.61 MHz and peaking 1.40 dB at ff,
  against 2.16 to 2.54 MHz and 1.38 dB. The committed parameter sets in tests/cases/ are still those of the whole
  divider's runs.
- At 89.5 minutes, 20.5 remain under the 110 that keep a 2-core CI within its 120 minutes, for the extracted ring.
- The clean-clone `.ci/run` of commit 36c2ab6 (the same design with its notes and plots), again with an empty HOME on
  this idle 8-core machine, took 89.6 CPU minutes (5304 s of user and 71 s of system time) and 14 minutes 44 s of wall
  time, with the same row figures. The run of commit c97eea0, which shares the netlist readers between benches and
  changes no deck, took 91.9 CPU minutes (5445 s of user and 72 s of system time) and 14 minutes 59 s of wall time on
  the same idle machine, again with the same row figures. The 2.5% between these runs is the spread of the machine.

## The loop at N = 12

The loop bench now closes the loop at N = 24 and N = 12 side by side, two ngspice runs at once in run folders of their
own, and every loop deck steps at most 16.7 ps (loop_closure note). At N = 12 that is twice the points of the 33 ps
step before, so the N = 12 closed run of 1.2 us costs about as much as N = 24's, and its open-loop runs read 105 ns.

The clean-clone `.ci/run` of commit f0df1ff, with an empty HOME on this 8-core machine with nothing else running, took
343 CPU minutes (20460 s of user and 117 s of system time) and 50 minutes 16 s of wall time. The spec stage took
2776 s of wall time and the faults stage 90 s. The benches' own CPU (`cpu_seconds`) in that run, in seconds:

| bench | tt | ss | ff | together | run of 83eb91e |
|---|---|---|---|---|---|
| tuning | 315 | 301 | 520 | 1136 | 350 |
| settle | 469 | 457 | 574 | 1500 | 595 |
| blocks | 1346 | 1300 | 1665 | 4311 | 1388 |
| sampling | 534 | 547 | 757 | 1838 | 676 |
| loop, N = 24 and 12 | 3454 | 3088 | 3555 | 10097 | 1704 (N = 24 alone) |
| jitter | | 970 | | 970 | 370 |
| trim | 3 | 3 | 4 | 10 | 6 |

- This machine was slower than the one of the run of 83eb91e. top showed 16% of its time stolen during the run, and
  a tuning bench at tt alone on the idle machine afterwards took 161 s of CPU, against 315 s inside the run and 100 s in
  the run of 83eb91e. The benches other than the loop, whose decks did not grow, took 2.9 times their CPU of that run.
- Scaled by that ratio the run would take about 118 CPU minutes and the loop benches about 58 (28 in the run of
  83eb91e). This is an estimate, not a measurement on an idle machine of the earlier kind, which this session did not
  have.
- As measured here the run is over the 150 CPU minutes that keep a 2-core CI within its 120 and over the 30 minutes of
  wall time. The loop bench is the largest part, and a cut would come from the N = 12 run's length (its record settles
  within about 30 of its 60 reference cycles) or from the open-loop runs. Neither was made in this change.
- An earlier clean-clone run of the previous commit, 114bc87, on this machine with three other workers' simulations
  beside it, took 249 CPU minutes and 67 minutes of wall time, where the design review measured 88 CPU minutes and 15
  minutes on an idle machine.

The clean-clone `.ci/run` of commit fd84307 (a tidier verdict in the loop module and the documents, the same decks),
again with an empty HOME on this machine with nothing else running, gave the same figures and verdicts and took 333
CPU minutes (19871 s of user and 132 s of system time) and 48 minutes 56 s of wall time.

## The flow and the duty bench

The clean-clone `.ci/run` of commit 68f1d6b, with an empty HOME on this 8-core machine, with the dcc's unit bench
and a trim and a duty bench run by hand beside it in its first minutes, took 429 CPU minutes (25577 s of user
and 183 s of system time) and 62 minutes 50 s of wall time.
It failed: the jitter bench stopped on the changed dcc (jitter note), so the jitter bench's CPU is missing from it.
The benches' own CPU (`cpu_seconds`, the flow's from its stage log) in that run, in seconds:

| bench | tt | ss | ff | together |
|---|---|---|---|---|
| tuning | 283 | 270 | 496 | 1049 |
| settle | 443 | 450 | 496 | 1389 |
| blocks | 1469 | 1412 | 1835 | 4716 |
| sampling | 607 | 600 | 792 | 1999 |
| loop, N = 24 and 12 | 3749 | 3496 | 4083 | 11328 |
| duty, 8 samples a corner | 459 | 435 | 424 | 1318 |
| flow, no corner | | | | 2157 |
| trim | 3 | 3 | 4 | 10 |

- The duty bench adds 22 CPU minutes and the flow 36, against 15.9 and 31.3 in their own runs on a lighter load.
- The flow started about 35 minutes into the spec stage, behind the loop benches, and its detailed route ran last,
  so it set the run's end. Its 17.5 minutes of wall time alone would fit beside the loop benches if it started first.
- The run is further over the 150 CPU minutes and the 30 minutes of wall time than before. No cut was made.

## Two whole runs at once

We started the clean-clone `.ci/run` of 783c5dd and `signoff run signoff/dryss.toml --release` in a second clone of
the same commit at the same time on the 8-core machine. The load stood at 22 to 25 for the next 95 minutes, the
jitter bench passed its 40 minutes in the first (command.log ends in its last stage, and no process was left), and
the loop benches, started at 05:07 to 05:20, were still in their closed runs after 80 to 95 minutes against
their 100. We stopped both runs. signoff's minutes are wall time, so a whole run needs the machine to itself, and the
release run of the core waits for a machine of its own.

The clean-clone `.ci/run` of e679dc4, started alone on the idle 8-core machine with an empty HOME, passed: SIGNOFF PASS
for the vco, SIGNOFF OPEN for the core with every failure on signoff/pending, faults 3 of 3, and the datasheet written
after the tests. It took 414 CPU minutes (24665 s of user and 149 s of system time) and 60 minutes 38 s of wall
time. The load stood near 11 through the spec stage and fell to 2 to 3 in the faults stage. The flow started about
35 minutes into the spec stage again and set the run's end. The run stays far over the 150 CPU minutes and the
30 minutes of wall time, and no cut was made.

The clean-clone `.ci/run` of 2306ad9, which adds the band retry's two fits to the logic, started alone on the idle
8-core machine with an empty HOME and passed with the verdicts of the run of e679dc4. It took 196 CPU minutes (11617 s
of user and 153 s of system time) and 32 minutes 18 s of wall time. The load stood near 11 ten and twenty minutes
in and near 2 at thirty. Every analog bench gave the same figures as in
the run of e679dc4 with under half its CPU, so the machine, not the design, moved these figures, and they compare
only with each other. The benches' own CPU (`cpu_seconds`, the flow's from its stage log), in seconds:

| bench | tt | ss | ff | together |
|---|---|---|---|---|
| tuning | 119 | 108 | 196 | 423 |
| settle | 212 | 211 | 285 | 707 |
| blocks | 571 | 544 | 704 | 1818 |
| sampling | 267 | 262 | 368 | 896 |
| loop, N = 24 and 12 | 1585 | 1449 | 1780 | 4813 |
| jitter | | 420 | | 420 |
| duty, 8 samples a corner | 223 | 217 | 242 | 681 |
| flow, no corner | | | | 1470 |
| trim | 2 | 2 | 3 | 7 |

- The loop benches take 41% of the run's CPU, as before. The flow's detailed route took 18.3 of its 24.5 CPU minutes.
- The run is 46 CPU minutes and 2.3 minutes of wall time over the aims. No cut was made.

The clean-clone `.ci/run` of bfed609, the same design with one Lagrange helper shared by the plant and the model,
started alone on the idle machine with an empty HOME and gave the same values.csv, the same verdicts and faults 3 of 3.
It took 210 CPU minutes (12486 s of user and 151 s of system time) and 33 minutes 40 s of wall time, with the load
near 11 twenty minutes in and near 2 at thirty. It is 60 CPU minutes and 3.7 minutes of wall time over the aims.

