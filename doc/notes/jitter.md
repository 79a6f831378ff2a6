# jitter

The specification's jitter row is a model estimate from .noise and the impulse sensitivity function (ISF), at 1.2 GHz
at the slow corner, integrated from 10 kHz to 25 MHz. ngspice has no periodic noise analysis and its devices are
silent in a transient, so every figure here is an estimate and is labelled so.

## Method

The `jitter` bench (dryss/jitter.py, `make jitter`, `python3 -m dryss.bench jitter --corner ss`) works at N = 24 on
the band that the model puts at 1.2 GHz, with the loop's codes from the trim rule and VCTRL set on the simulated ring
(last section). The loop's transfer comes from the fitted parameters of the ss blocks bench that the project commits
(tests/cases/parameters_ss.json, `make cases`), as the logic bench's plants do. At tt and ff the bench prints no
estimate, since the row is judged at ss only.

- Ring sensitivity. One pair of transients at 200 steps a cycle takes 20 kicks of 2 fC (10 ps wide) on each ring
  node R1, R2 and R3 and on TAP, the nodes taking turns three cycles apart, and each node's kicks stepping through
  the cycle. The second run takes the kicks with the opposite sign, so the difference of the two is twice the linear
  response. The ring's phase shift two cycles after a kick over its charge is the ISF Gamma in rad/C. The deck holds
  the vco with what loads it: the sampler and the pfd (held still, REF and DIV low), the dcc, and the divider's two
  input stages as kit devices.
- Tap sensitivity. TAP is not in the ring. For TAP we take the shift of its rising crossing at its mid-level against
  R1's rising edge, which follows the same edge of R3, per charge, h in s/C, which the sampler reads once a reference
  period. Each kick is read against the crossing before it, which drops the ring's phase from earlier kicks, and the
  shifts of the three crossings after it are summed, since the tap takes more than a cycle to recover. Each run's
  crossing is the one nearest its R1 edge plus the tap's delay, so that a glitch from a kick on the tap's falling edge
  is not read. TAP's kicks also move the ring a little, through the tap stage's gate on R3. That part is read as for
  the ring's nodes, and TAP's ISF joins the ring group. The bench prints `tap_floor_ps`, the tap term from the same
  reading of the last crossing before each kick, with no kick between.
- Device noise. At 24 phases of one cycle of the same run, a DC deck of the vco holds R1, R2, R3 and TAP at their
  voltages there, each through a noiseless 1 Ohm probe (`noisy=0`), and holds the starving gates PB and NB with ideal
  sources. `.noise` at each probe gives the short-circuit noise current into that node, S(f), from 1 kHz to 1 GHz.
  Its level at 100 MHz is taken as white (W), and the rest of the spectrum at each offset as its slow part.
- Ring phase noise, per node: S_phi(f) = (<Gamma^2 W> + <Gamma sqrt(S(f) - W)>^2) / (2 pi f)^2, averages over the
  cycle. White noise folds from every harmonic of the ISF and takes the mean square. The slow part moves alike over
  the cycle and takes the square of the mean, which counts the nfet's and pfet's flicker as fully correlated within a
  node, an upper bound.
- Bias chain. The reference, the floor mirror, the V-to-I and both diodes with the NB mirror, seen by the ring
  through its two starving gates PB and NB. One run of the loaded ring holds PB and NB with sources at their mean
  levels over the cycle and moves one of them by 5 mV either way in turn, eight cycles a step, in the order +, -, -, +
  for each gate, so that the ring's drift after its start cancels. Its frequencies give the sensitivities a and b in
  Hz/V (a is negative, b positive, and the bench stops otherwise). `.noise` on the vco with its bias then reads a
  noiseless sum a V(PB) + b V(NB), which keeps the correlation of the two gates' noise, as frequency noise S_f, and
  S_phi = S_f / f^2. The group needs only PB, NB and the vco's ports.
- In-band sources. The sampler's kT/C is the integrated noise on the hold node while it tracks a quiet tap, over the
  held slope dV/dphi at N = 24. The sscp's output current noise while conducting is gated by the duty M/N (white
  times M/N, slow part times (M/N)^2) and referred to phase by the model's Kpd. The filter resistor's 4kTR reaches
  VCTRL through the C1/C2 divider. The reference buffer (REF to A to SCLK and SCLKB in the sampler) is kicked on each
  node after REF edges driven through 50 Ohm with 200 ps edges, and SCLK's rising crossing gives h for each node as
  for the tap.
- Dcc and spine. The dcc and the spine buffer drive the core's spine wire, with the dcc sensing the far end, and CK
  comes from a clean source of the vco's period, high time and edges (CK's 10 to 90% times in the kicked run). One
  pair of transients at 200 steps a cycle takes 20 kicks of each sign on each of the dcc's and the spine buffer's
  stage outputs, taking turns three cycles apart, each node's charge sized to move it by about 20 mV. A kick's reading
  is the shift of the far end's next two rising crossings and of its next two falling ones at mid-supply, each summed
  and read against the crossing before the kick, since the chain's delay passes a cycle. `.noise` at 24 phases gives
  each node's noise current as for the ring, with CK, VC and VMID held, and each edge's time noise follows as for the
  tap, with every clock edge an independent sample.
- The dcc's loop. A kick on the integrator's capacitor (VCAP, C3's side of RZ) gives the far end's rising edge per
  volt of VC, and one on VMID its falling edge per volt of VMID. The kick went onto VC itself until the dcc got RZ
  and CP. There only CP's 50 fF holds the charge, and the spike moved the far end's edges by over 40 ps, so that a
  cycle of the reading held no edge and the bench stopped (clean-clone run of 68f1d6b). Both give how much the far end's average and its complement's move per
  second of the edge's shift. With those gains a linear stand-in for the clock path closes the dcc's loop in `.noise`
  and `.ac`. The noise of the integrator, the sense resistors and VMID reaches the rising edge through that loop, the
  rising edge's own noise passes 1 - L and the falling edge's passes L, with L the loop's correction of the rising
  edge.
- Loop. The ring, bias and filter terms pass through 1 - H, the tap, sampler, sscp and reference buffer terms through
  H, with H the model's closed loop from the reference phase to the ring's (dryss/model.py, SampledLoop). The dcc and
  spine come after the ring, outside the loop, and pass unchanged. The offsets end at 25 MHz, half the reference,
  where the sampled loop's transfer ends too.
- Not in the estimate: the vco's own CK buffer between R1 and CK, the spine wire's resistors, the spine's sense
  inverter (OUTB, which the dcc sees only through its averaging), the helper pump (off in lock), and correlation
  between source groups.

## Known-answer check

tests/test_jitter.py runs in pytest.

- A noiseless 1 Ohm probe reads 4kT/R of a 10 kOhm resistor at 27 C to 1%.
- A plain ring of three kit inverters (pfet 2 um, nfet 1 um, 20 fF a node, 1.659 GHz at tt) gets its ISF on R1 from
  20 kicks of each sign as above. A seeded noise current into R1 (independent Gaussian samples every 10 ps, 3.2 uA
  rms, linear between them) then walks its edges against a quiet run. Over 300 cycles the variance of the walk's
  steps came out 1.07 times the prediction at one cycle and 1.00 times at five (1.45 at ten, from 30 blocks). A
  factor of 2 in the noise would read 0.5 or 2, and one of 2 pi in the phase 0.025 or 39. The test holds the ratio
  between 0.7 and 1.4 at one and five cycles.
- The check runs the same functions as the bench (kick_times, kick_source, ring_isf, ring_phase_noise).

## First estimate at ss

From `python3 -m dryss.bench jitter --corner ss` on the schematic (estimated wire loads, no layout), band 0 at VCTRL
0.705 V, M = 3 and TRIM = 24, the ring at 1.1998 GHz. A model estimate from .noise and the ISF.

| source group | alone (ps rms) | share of the variance |
|---|---|---|
| bias chain (reference, floor mirror, V-to-I, PB diode) | 31.8 | 94.4% |
| ring devices (R1, R2, R3) | 7.56 | 5.35% |
| filter resistor | 1.10 | 0.11% |
| sscp | 0.99 | 0.09% |
| tap | 0.69 | 0.04% |
| sampler kT/C (555 uV rms on the hold node) | 0.07 | under 0.01% |
| reference buffer | 0.06 | under 0.01% |
| total, 10 kHz to 25 MHz | 32.7 | |

- The free-running ring's own devices give -88.5 dBc/Hz at 1 MHz, and with the bias chain -75.8 dBc/Hz, against the
  plan's -96. The estimate misses the row's 12 ps and the plan's 4 ps for the oscillator by far.
- The bias chain's noise, referred to VCTRL, is 386 nV/rtHz at 1 MHz and 264 nV/rtHz at 10 MHz. Band 0 sits near the
  bottom of its window at ss (0.705 V), where the V-to-I carries little of PB's current, so the floor mirror and the PB
  diode set the ring's current, and the 1:6 starving mirrors copy their noise into every stage. The ring's Kvco there
  is 576 MHz/V.
- Most of the variance lies between 100 kHz and 3 MHz (doc/plots/phase_noise_ss.png), inside the loop's 2.2 MHz, where
  1 - H still passes the bias chain's steep spectrum.
- The ring's ISF has an rms of 2.6e13 rad/C on each node, and the three nodes' ISFs are copies a third of a cycle
  apart, as a three-stage ring should give.
- CPU: 370 s at ss, most of it the two kicked runs of the vco with its loads (about 170 s each).

The row stood on signoff/pending with this figure then. The attempts below took it off.

## Estimate on the model with the measured detector

The same bench on the same schematic, after the model took the detector's gain and weights measured end to end and
the trim tables were written again from them (model note). Band 0 at VCTRL 0.705 V, M = 2 and TRIM = 21, the ring
at 1.1998 GHz, from `python3 -m dryss.bench jitter --corner ss`. A model estimate from .noise and the ISF.

| source group | alone (ps rms) | share of the variance |
|---|---|---|
| bias chain | 45.0 | 94.5% |
| ring devices | 10.7 | 5.4% |
| filter resistor | 1.56 | 0.11% |
| sscp | 0.98 | 0.04% |
| tap | 0.69 | 0.02% |
| sampler kT/C | 0.04 | under 0.01% |
| reference buffer | 0.06 | under 0.01% |
| total, 10 kHz to 25 MHz | 46.3 | |

- The free-running ring reads -88.5 dBc/Hz at 1 MHz from its own devices and -75.8 with the bias chain, as before.
  The estimate rose because the loop's gain at low offsets fell. The trim now aims at a TARGET about 40% lower at
  N = 24, since the detector answers a step one reference period late and a higher gain would peak, so 1 - H passes
  more of the bias chain's steep spectrum.
- `make model` reads these open-loop spectra from tests/cases/jitter_sources_ss.csv and gives 46.33 ps at ss and
  N = 24, the bench's figure, and 39.0 ps at ss and N = 12.
- CPU: 574 s at ss with ten ngspice runs side by side.

## Where the bias chain's noise comes from

Scratch copies of the bias-chain deck (build/explore, outside the make targets) at the same bias point, with one
part at a time made noiseless. At that point PB carries 36.0 uA: 26.2 uA from the floor mirror MFL, 9.3 uA from the
V-to-I and 0.5 uA from the square-law device.

| deck | noise at PB, 10 kHz / 100 kHz / 1 MHz / 10 MHz (nV/rtHz) | bias group alone (ps) |
|---|---|---|
| as built | 467 / 183 / 85.2 / 57.9 | 31.8 |
| NBIAS from an ideal source (no bias cell noise) | 218 / 84.7 / 37.5 / 24.2 | 14.0 |
| and MFL an ideal current source | 86.0 / 33.0 / 16.1 / 12.3 | 6.1 |
| and the V-to-I an ideal current source | 85.9 / 32.6 / 15.2 / 11.0 | |

- At 1 MHz the bias cell's noise, reaching the floor through MFL's gate, is 81% of PB's noise power, MFL's own 16%,
  the V-to-I under 1%, and the PB diode and the rest 3%.
- Making MPD and MPN 16 times larger at the same W/L, or MFL, or MV, moved the bias group by under 12% either way, so
  device area is not the lever.
- An RC low-pass on MFL's gate inside the vco would take out the bias cell's share above its corner: from the spectra
  above, a corner at 20 kHz leaves 14.2 ps and one at 100 kHz 15.9 ps. Its time constant (8 us at 20 kHz) would hold
  the floor off its value through the first band counts after power-up unless it is bypassed at start.
- MFL's own noise then dominates. A resistor in its place would be quieter (about 0.7 pA/rtHz white and no flicker
  for 26 uA) but ties the floor to VDD minus PB's Vsg, so supply noise would reach the ring's current at 1/R.

- Two more copies of the deck, with MFL's gate on an ideal source (a filtered reference) and 20 kOhm of res_high_po
  under its source, gave 6.6 ps for the bias group at the same PB current (36.0 uA). With the PB and NB diodes, MFL
  and the V-to-I three times wider, so that the starving mirrors run at 1:2 instead of 1:6 and PB carries 106 uA, and
  6.7 kOhm under MFL, it gave 4.1 ps. The wider chain alone, with MFL's gate still on NBIAS, gave 31.9 ps: the bias
  cell's noise scales with the floor's current.
- So the floor wants a degenerated device whose gate comes from a local reference through a low-pass of 20 kHz or
  less (from the spectra above, a 100 kHz corner leaves about 7.5 ps of the bias cell's noise, 20 kHz about 2.4 ps).
  A corner that low holds the floor off its value for tens of microseconds after power-up, so the filter needs a
  bypass while the logic is in reset, and the vco has no pin for it yet.
- A scratch build of that floor with real devices (a 1:15 degenerated nfet reference fed from NBIAS through a pfet
  mirror, res_xhigh_po in series to MFL's gate and a 30 x 20 um nfet as its capacitor, about 5 pF, with the 1:2
  mirrors) gave 28.0, 23.0 and 13.9 ps for 0.5, 2 and 8 MOhm of filter resistor. The filter resistor's own noise
  above the corner falls only as sqrt(R) C, so the filter needs a larger capacitor as well.

These are estimates on copies of one deck, not attempts on the row.

## Attempts at ss

Each attempt is a changed vco schematic, run through the blocks bench at ss for its parameter set and then through
`python3 -m dryss.bench jitter --corner ss`, a model estimate from .noise and the ISF on the schematic (stand-in load
of the drawn stage, no layout). The bench counts the dcc and spine and the NB path from here on. On the schematic
before the attempts it gives 51.7 ps with these groups (bias chain 50.6 ps), against the 46.3 ps of the older groups.

| group, ps alone (share) | before | attempt 1 | attempt 2 |
|---|---|---|---|
| ring devices | 10.7 (4.3%) | 5.28 (62.9%) | 5.50 (53.4%) |
| bias chain, with the NB path | 50.6 (95.6%) | 3.39 (26.0%) | 4.59 (37.2%) |
| filter resistor | 1.57 | 1.88 (8.0%) | 2.02 (7.2%) |
| sscp | 0.98 | 0.88 (1.8%) | 0.76 (1.0%) |
| dcc and spine | 0.70 | 0.78 (1.4%) | 0.80 (1.1%) |
| tap, sampler, reference buffer | under 0.07 each | under 0.07 each | under 0.06 each |
| total, 10 kHz to 25 MHz | 51.7 | **6.66** | **7.53** |

- Attempt 1. The vco's own ring bias: a 1:3 pfet mirror of the bias cell's diode into a degenerated half-width
  replica of the floor, its gate through 2.3 MOhm and 4 pF (about 17 kHz) to the floor, bypassed and precharged while
  BYPASS is high. The PB and NB diodes at 1:1 with the starving devices, every one of them degenerated by about
  0.1 V. Inverters 16 and 8 um at L = 0.15, starving pfets 80 um, starving nfets 24 um, so that band 0 passes 1.2 GHz
  at ss with the stand-in load (stand_in note). Band 0 at VCTRL 0.955 V, M 1 and TRIM 24, from the trim tables then in
  force, at 1.207 GHz. The free-running ring reads -93.6 dBc/Hz at 1 MHz from its own devices and -92.1 with the bias
  chain, against -88.5 and -75.8 before. The ring's devices now set most of the figure.
- Attempt 2. The schematic as committed: starving pfets and the PB diode 120 um, so that PB keeps the V-to-I in
  saturation at the top of the window at ss, 1.71 V, -40 C, the floor's reference at the floor's own size and current
  (a 1:6 pfet mirror) for a faster precharge, a floor about a quarter lower so that band 15 reaches 0.57 GHz at fast
  and hot, and the sscp's trim legs at a quarter of their current, since the higher Kvco left the trim no code at N = 12. The loop runs at the trim
  tables written from the blocks runs of this schematic. Band 0 at VCTRL 0.911 V, M 3 and TRIM 26, at 1.209 GHz. The
  free-running ring reads -93.2 dBc/Hz at 1 MHz from its own devices and -91.0 with the bias chain. The wider pfets
  run at a higher gm/I and the lower floor leaves the V-to-I a larger share, so both the ring and the bias group rose
  against attempt 1.

The row's 12 ps and the 9 ps stretch are met on the schematic, and the plan's 6 ps aim for the schematic is missed by
1.5 ps with attempt 2 (attempt 1 came closer, at 6.66 ps, but missed range_high at slow and cold). The ring's own
devices are the largest group: 5.5 ps against their 4 ps budget. A third attempt was not run.

## Estimate after the detector and sscp changes

The ring of attempt 2 is unchanged. Its reference now runs at twice the floor's current with a wider bypass gate
(vco note), the blocks bench reads the detector's phase from CK about the lock point, and the sscp's input carries a
neutralising capacitor (sscp note). The parameter sets and trim tables were written again from those blocks runs. The
loop at ss and N = 24 now runs at M 5 and TRIM 17, the model's bandwidth on the committed ss set is 1.78 to 2.09 MHz
over N against 1.95 to 2.25 before, and the weights of the measured detector reach further back. From
`python3 -m dryss.bench jitter --corner ss` in the work tree of commit 5912601, the same as its clean-clone run (model
estimate from .noise and the ISF on the schematic):

| group | ps alone | share |
|---|---|---|
| ring devices | 6.50 | 53.1% |
| bias chain, with the NB path | 5.50 | 38.0% |
| filter resistor | 2.37 | 7.1% |
| sscp | 0.90 | 1.0% |
| dcc and spine | 0.80 | 0.8% |
| tap, sampler, reference buffer | under 0.06 each | under 0.01% |
| total, 10 kHz to 25 MHz | **8.92** | |

The row's 12 ps is met and the 9 ps stretch by 0.08 ps. The free-running ring reads -93.2 dBc/Hz at 1 MHz from its
own devices and -91.0 with the bias chain, as in attempt 2. What grew is the share of that noise which the slower
loop leaves in. `make model` reads these spectra from
tests/cases/jitter_sources_ss.csv.

CPU: 251 and 224 s at ss for attempts 1 and 2, with seven other runs beside each.


## Estimate with the native bypass switch and 1.5 um bank units

The ring's devices and bias chain are unchanged. The bypass switch is native with dummies, the bank's units are 1.5 um
with wider switches for bits 1 to 3 (vco note), and the parameter sets, trim tables and source spectra were written
again from blocks runs of that schematic. The loop at ss and N = 24 runs in band 0 at VCTRL 0.926 V, M 3 and TRIM 29,
and the ring at that point at 1.210 GHz. From `make jitter` in the work tree of this note's commit (model estimate from
.noise and the ISF on the schematic):

| group | ps alone | share |
|---|---|---|
| ring devices | 6.50 | 54.2% |
| bias chain, with the NB path | 5.37 | 37.0% |
| filter resistor | 2.33 | 7.0% |
| sscp | 0.89 | 1.0% |
| dcc and spine | 0.81 | 0.8% |
| tap, sampler, reference buffer | under 0.06 each | under 0.01% |
| total, 10 kHz to 25 MHz | **8.83** | |

The row's 12 ps and the 9 ps stretch are met. The free ring reads -93.3 dBc/Hz at 1 MHz from its own devices and
-91.2 with the bias chain. Two scratch runs of this bench on the attempts on the floor in the vco note, with the
committed parameter set of the time, gave 17.5 ps with no degeneration on the starving nfets and 10.8 ps with half of
it, against 8.97 ps for the same bench on the ring they started from.

## VCTRL from the simulated ring

The parameter set's lock point put this bench's ring at 1.210 GHz on the schematic (section above), and an extracted
oscillator would run far from 1.2 GHz there. So the bench starts at that lock point and sets VCTRL by a secant on the
ring it simulates. Each step runs the kicked runs' ring deck without kicks for 11.3 ns at 50 steps a cycle of
1.2 GHz, reads R1's rising crossings after the first 3 ns, and moves VCTRL by the frequency error over Kvco (the
parameter set's Kvco first, then the secant's slope). It stops within 0.1% of 1.2 GHz or after three runs. Every later
deck takes the secant's VCTRL, and the filter resistor's noise keeps the model's Kvco, as the loop's transfer does.

- The bench stops when the secant asks for a VCTRL outside the tuning window, when a run's ring moves by more than
  0.02% from the first half of its cycles to the second, or when the nearest run is more than 0.5% from 1.2 GHz.
- After the kicked runs it stops when their ring is more than 0.5% from 1.2 GHz. It prints `vctrl_runs` and
  `ring_offset_pct`, the kicked runs' offset.
- The ring deck's operating point falls back to ngspice's transient one. The secant's runs cut that from 200 to
  60 ns, about 9 s a run instead of 23, and read the ring up to about 100 ppm slow against 200 ns. With 20 ns the ring
  read 0.16% slow and was still speeding up.
- At 50 steps a cycle the secant reads the ring about 0.1% slow against the kicked runs' 200.

The ring deck's divider input stages are now taken from the divider's own netlist (`divider_front` in dryss/decks.py),
the devices gated by CK or TAP and the stage that they drive, where the deck used to write them out by hand at the
divider's sizes without their junction areas.

From `python3 -m dryss.bench jitter --corner ss` on the schematic, in the work tree of this change, the first run with
seven other benches running beside it and the hand-written stages, the second alone with the stages from the netlist:

| figure | model's VCTRL (section above) | secant, hand-written stages | secant, stages from the netlist |
|---|---|---|---|
| VCTRL | 0.9257 V | 0.9148 V, 2 runs | 0.9149 V, 2 runs |
| ring in the kicked runs | 1.210 GHz | 1.2005 GHz (+0.043%) | 1.2005 GHz (+0.043%) |
| rms jitter, 10 kHz to 25 MHz | 8.83 ps | 9.02 ps | **9.04 ps** |
| CPU | 342 s (clean-clone run) | 404.5 s, 18 s of it in the secant | 370.7 s |

- The first secant run read 1.2092 GHz (+0.77%) and the second 1.1993 GHz (-0.06%). The old point, 0.8% off, would
  now stop the bench.
- The stretch goal of 9 ps is now missed by 0.04 ps. It gates nothing, and the row's 12 ps holds.
- The estimate rose 2%. At the lower VCTRL the ring and bias groups' open-loop phase noise rose by about 2% and 4% in
  power against tests/cases/jitter_sources_ss.csv, and the same phase is about 0.8% more time at 1.2005 GHz than at
  1.210 GHz.
- The same run with the full 200 ns operating point gave 9.03 ps at VCTRL 0.9147 V, and its secant took 46 s.

## Estimate on the extracted ring

The bench now simulates the drawn vco's extraction (extraction note), on the parameter sets written again from blocks
runs of it. `make jitter` in the work tree of the design as committed, a model estimate from .noise and the ISF:
band 0 at ss, VCTRL 0.9203 V from the secant in two runs, the kicked runs' ring 0.042% under 1.2 GHz.

| group | ps alone | share |
|---|---|---|
| ring devices | 6.53 | 51.9% |
| bias chain, with the NB path | 5.64 | 38.8% |
| filter resistor | 2.48 | 7.5% |
| sscp | 0.93 | 1.1% |
| dcc and spine | 0.81 | 0.8% |
| tap, sampler, reference buffer | under 0.06 each | under 0.01% |
| total | 9.07 | |

- The jitter row (12 ps) is met. The stretch goal of 9 ps is missed by 0.07 ps, against 0.04 on the schematic with the
  stand-in.
- The free-running ring reads -93.1 dBc/Hz at 1 MHz from its own devices and -90.8 dBc/Hz with its bias.
