# Phase-domain model and gain trim

The model (dryss/model.py) works out the loop's bandwidth, peaking and step response from one corner's fitted
parameters (dryss/parameters.py), with the band and codes that the control logic would choose. The gain trim rule
(dryss/trim.py) is shared bit for bit with the RTL through the generated header rtl/trim_table.svh.

## Loop equations

Every phase is in radians of ring phase. The sampler compares the ring with the reference directly, so no 1/N
appears in the loop.

| term | expression | unit |
|---|---|---|
| detector | Kpd = k(N) x gain(TRIM) x M, with k(N) the measured gain per unit of M and of gain(TRIM) | A/rad |
| detector's weights | w_0 to w_4 at N, the share of a pulse's charge that the error at its own sample and at each of the four before carries | |
| code gain | gain(TRIM) = `sscp_code_gain[TRIM]`, Gm = `sscp_gm_s` at code 16 | |
| filter | Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))) | Ohm |
| oscillator | 2 pi Kvco / s | rad/(V s) |
| delay | `sample_delay_s` + M / (2 N fref) | s |

- Kvco is the local slope at the lock point, from the quadratic through the band's three measured points (presets
  a, mid and b). The trim sees the chord between presets a and b instead, and the difference is part of the loop-gain
  budget.
- k(N) and each weight are straight lines between their values measured at N = 12 and 24.
- Tp/Tref is M/N exactly, because the pump conducts for M ring periods.

## Detector gain, measured end to end

The blocks bench measures the detector on transistors (dryss/detector.py): the vco, sampler, divider, pfd and sscp
with their loads, the pump's output into VCTRL held by a source, at the band, VCTRL and codes of each N.

- A first run of 40 ns with no reference edge gives the band bank's settled state and the tap's average
  (doc/notes/ring_start.md). The two runs after it start there, with VDC and the sampler's nodes on that average.
- A short run reads the ring's frequency and where the ring crosses at the first sampling edge.
- A first measuring run places the first sampling edge on that crossing, with the reference period matched to the
  ring, and holds the reference at 0, -20 and +20 ps for 2, 6 and 6 cycles. A second run does the same about the lock
  point that the first one's fit gives, with the reference period matched to the ring as the first run saw it under
  the sampler's load. Its record is the one fitted.
- Each sample's phase is read from CK's rising edge, moved by the tap's mean lag behind CK over the 10 ns before the
  first sample. The tap's own crossing is moved by the sampler's first hold (below). Each pulse's charge is the pump's
  current integrated from one sampling edge to the next, read through 500 Ohm and 2 pF, because trap integration rings
  point to point in the current of a source that holds a node directly.
- The record is fitted by least squares as Q_k = sum_j h_j theta_(k-j) + offset over the last five samples, from
  the fifth sample on. G = sum h_j is the settled charge per radian, G x fref the settled Kpd, and w_j = h_j / G the
  weights. w_0 is the share of a step that the first pulse delivers.
- A pulse's charge follows the phase at earlier samples because the transfer gate shares the hold node with VS's old
  value, and because the sscp's output reaches only part of a VS step within one pulse (sspd note). On the first
  blocks runs' records at tt and ss (N = 24, 16 cycles), one or two sampled first-order sections left 2.5 to 6 times
  the rms misfit of the five weights.
- The product Gm x gain(TRIM) x dV/dphi x M/N, with the hold node's slope at the sampling instant, is printed beside
  it as a cross-check.

## Sampled loop

The pump delivers one charge packet a reference period, so we model the loop in discrete time, exactly.

- The state is the VCTRL node, the C1 node and the ring phase, all as deviations from lock. Between samples it
  evolves as x' = A x, and one period is Phi = expm(A Tref).
- At each sample the pump's charge Q = Kpd x Tref x sum_j w_j e_(k-j), with e = phi_ref - phi_ring, lands on VCTRL
  as one packet, at the delay above. Its effect one period later is Gamma = expm(A (Tref - delay)) [1/C2, 0, 0].
  The four earlier errors join the state.
- With C2 = 0 the VCTRL node drops out, and a packet moves the ring phase at once by 2 pi Kvco R Q.
- With all the weight on the present sample the closed loop is x[k+1] = (Phi - Kpd Tref Gamma c) x[k] +
  Kpd Tref Gamma r[k], where c reads the ring phase. The earlier errors add a shift register to it.
- Bandwidth and peaking come from the closed loop's H(z) on z = exp(j w Tref) up to fref/2. This is the ring phase
  at the sampling instants against the reference phase. The bandwidth is its first fall through -3 dB, and the
  peaking its largest gain in dB.
- The step response runs the same recursion. The error is the ring's edge minus the reference edge in seconds, as
  `measure.phase_errors` gives it on the transistor run. A reference that moves later reads negative at first, and
  a ring that starts fast drifts negative. The loop bench's closed run starts the model's two filter nodes at
  offset x f / Kvco from the lock point, the offset being the run's own: VCTRL at its start against its mean over the
  last 40 reference cycles.
- `step_error_pct` aligns the two runs on the mean of their last ten samples, because the transistor run settles on
  its lock-point offset e0 rather than zero. It then gives the largest gap as a percentage of the step.

Against the continuous-time loop the sampling alone raises the bandwidth by about 15% at the loop's 2 to 2.5 MHz
(at tt, N = 24 the model gives 1.94 MHz with fref at 5 GHz and 2.23 MHz at 50 MHz, both without C2 and delay). C2
adds another 8%. The 2 to 4 ns delay adds under 2%.

## Logic's choices

| step | model |
|---|---|
| band search | binary search on 64-cycle counts at the mid preset, the slowest band whose count reaches 64, then the closer of it and the next slower band (the searched band on a tie) |
| trim counts | 256-cycle counts at presets a and b, rounded down, delta = count_b - count_a |
| band retry | if 256 lies outside the counts extrapolated to the window's edges (count_a - 3/14 delta, count_b + 3/14 delta), one band toward it, never past code 0 or 15, and the counts again |
| codes | `trim_rule(delta, N)`, or the default codes on TRIM_FAIL |

## Trim rule

The loop gain is proportional to TRIM x M x delta x k(N). The logic holds TARGET[N], the product TRIM x M x delta that puts the loop gain at the geometric centre of the range the
filter allows.

- The trim fails (TRIM_FAIL, default codes kept) if delta <= 0, 2 x TARGET[N] < 23 x delta, or
  2 x TARGET[N] > 63 x M_CAP[N] x delta.
- Otherwise M runs from 1 to M_CAP[N] (outer) and TRIM from 12 to 31 (inner), and the pair with the least
  |TRIM x M x delta - TARGET[N]| is kept. The first found wins a tie.
- M_CAP[N] is 5 at N = 12 and 13, 6 at 14 and 15, and 7 from 16 to 24, so conduction ends 100 ps before the sampler
  tracks again.

The tables are a design constant. `make trim-tables` (`python -m dryss.trim_tables --write-tables` with the tt, ss
and ff sets of tests/cases/) derives them from the model and writes them into dryss/trim.py and rtl/trim_table.svh.
The rule itself (dryss/trim.py) imports only the constants of dryss/parameters.py, which the model imports too, so
the derivation (dryss/trim_tables.py) is the only module that imports both the model and the rule.

- At each N it takes the logic's band at each corner and finds, with the sampled loop, the lowest and highest Kpd at
  which the bandwidth lies within 1.5 to 4 MHz and the peaking within 1.5 dB. The span is about 2.35:1 at every
  corner, set by the bandwidth at both ends.
- Each span is turned into products TRIM x M x delta with that corner's k(N) / 16 and the unrounded chord count of
  its band, so a corner's own count rounding stays out of the table.
- TARGET[N] is the geometric centre of the part that the three corners' spans share. The sampler's slope, which the
  trim cannot see, then spreads the loop gain evenly about it. The spans overlap at every N.
- The delay depends on M, so the spans are found again at the M the rule picks at each corner, until M repeats.
- The default codes are the rule's choice at tt, N = 18.

The tables as committed, from the sets in tests/cases/:

| N | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M_CAP | 5 | 5 | 6 | 6 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| TARGET | 3487 | 3294 | 3136 | 3013 | 2901 | 2753 | 2674 | 2617 | 2500 | 2526 | 2490 | 2585 | 2566 |

Default codes: M = 1, TRIM = 26.

The measured detector lowered every TARGET by 11 to 42% against the tables from the late-hold slope, because its
delayed weights cost phase margin and narrow the gain span that keeps the peaking within 1.5 dB.

## Detector against the product

From the blocks bench at each corner (`python3 -m dryss.bench blocks --corner tt|ss|ff`, schematic), the detector
measured end to end beside Gm x gain(TRIM) x dV/dphi x M/N with the hold node's slope at the sampling instant. The
codes are the ones the trim rule gave at the tables in force when the bench ran.

| corner | N | M, TRIM | Kpd measured (uA/rad) | product (uA/rad) | measured / product | w_0 | w_1 | fit rms (% of the swing) |
|---|---|---|---|---|---|---|---|---|
| tt | 24 | 1, 30 | 0.187 | 0.234 | 0.80 | 0.02 | 0.38 | 1.0 |
| tt | 12 | 2, 16 | 0.464 | 0.591 | 0.78 | 0.34 | 0.28 | 0.8 |
| ss | 24 | 2, 24 | 0.247 | 0.315 | 0.78 | -0.02 | 0.31 | 1.4 |
| ss | 12 | 2, 23 | 0.452 | 0.609 | 0.74 | 0.50 | 0.04 | 4.1 |
| ff | 24 | 1, 23 | 0.236 | 0.240 | 0.98 | 0.07 | 0.54 | 0.8 |
| ff | 12 | 1, 22 | 0.309 | 0.354 | 0.87 | 0.23 | 0.50 | 2.1 |

- The settled gain is 0.74 to 0.98 of the product. The sscp's Gm is measured with VS held for 100 ns, while in the
  loop it conducts for M ring periods after each sample and reaches only part of its settled current in that time.
  The product's Gm x gain(TRIM) term is therefore the one that differs, and the gap is smallest at ff, where the
  sscp is fastest.
- The late-hold slope that the model took before is about 0.6 of the sampling-instant slope (0.35 against 0.59 V/rad
  at tt, N = 24), so the old Kpd sat about 20% under the measured settled gain, not the 1.6 times that a fit of the
  transistors' step response suggested.
- What the old model missed is the timing. At N = 24 the first pulse after a step carries almost none of it (w_0 of
  -0.02 to 0.07), and the next one 0.31 to 0.54: the pump answers a phase step one reference period late. At N = 12,
  with the pulse twice as long in time, the first pulse carries 0.23 to 0.50.

## Failures met

- The first blocks runs with the detector stored the hold node's slope against the ring's lag, the opposite sign of
  dV/dphi everywhere else. The plant's sscp then pushed the wrong way, and the logic's cold start found no lock at
  N = 24 at tt and ss, nor at either N at ff. The detector now stores the slope against the ring's lead. The
  committed sets come from the blocks runs after the fix.
- The first detector records held each offset for 4 cycles and matched the reference to a ring read during the bank's
  start transient. The phase drifted by about 5 ps a cycle, no level settled, and the fitted gain moved by 16% with
  the form of the fit. The runs now start from the bank's settled state, read the ring there, and hold the offsets
  for 6 cycles.

## Figures

Model figures from the sets in tests/cases/ (blocks runs of the schematic of commit 5912601 in its work tree) with the
trim tables written from them, by
`python3 -m dryss.model --sweep` and the logic's cold start on the same sets:

| corner | bandwidth over N = 12 to 24 (MHz) | worst peaking (dB) | N = 12: band, delta, M, TRIM | N = 24: band, delta, M, TRIM | lock time at N = 12 and 24 (us) |
|---|---|---|---|---|---|
| tt | 2.72 to 2.95 | 1.04 | 15, 236, 2, 16 | 2, 156, 2, 29 | 22.85, 22.77 |
| ss | 1.78 to 2.09 | 0.91 | 13, 172, 2, 22 | 0, 106, 5, 17 | 23.53, 25.41 |
| ff | 2.25 to 2.46 | 1.40 | 15, 375, 1, 20 | 9, 206, 2, 22 | 22.91, 22.31 |

- No trim failed and no band retry was needed at any N or corner.
- The closed-loop frequency response is evaluated with python-control, as a discrete-time state-space system with
  the reference period as its sample time.
- Lock time comes from the logic's cold start around the plant (doc/notes/logic.md).
- `make model N=12` also prints jitter, a model estimate from the jitter bench's open-loop source spectra at ss
  (tests/cases/jitter_sources_ss.csv, written by `make cases`). Each group's spectrum is scaled to N x 50 MHz, which
  keeps its time-jitter spectrum, and passed through the model's loop at that N (dryss/phase_noise.py).
- The trim bench runs the same sweep on each committed set with the sscp's gain law just measured in place of the
  set's code gains (sscp note, Model row), so a change to the sweep moves the row trim_bandwidth_low too.

## Detector at ff and N = 12 with the ring's own bias

In the first clean-clone run of the ring with its own bias, the detector run at ff and N = 12 (band 15, M 1, TRIM 20)
fitted 3.6% rms with a first weight of -0.14, and the model's loop there peaked by 1.77 dB at any gain that met the
bandwidth rows. Three things in the bench hid the cause, and one in the sscp was it.

- The tap's crossing of its average, which the bench read the phase from, moved by 22 ps against CK at the first
  sample and stayed there, while the ring held its period. The phase is now read from CK with the tap's lag taken
  before the first sample.
- Every sample lay 4 to 57 ps on one side of the lock point. The bench now runs the record again about the first
  record's lock point.
- The ring runs slower under the sampler's load than in the short run that sets the reference period, by about 3 ps
  a reference period at ff, so the phase drifted by 45 ps over the record against steps of 20 ps. The second run's
  period follows the ring as the first run saw it.
- The pump's current, read through a source that held VCTRL directly, rang point to point under trap integration by
  up to 4 uA after each pulse. It is now read through 500 Ohm and 2 pF.

With all four, scratch runs of the detector on the schematic showed the first pulse after each phase step at ff and
N = 12 moving the wrong way, by about a third of the settled charge (first weight -0.36, fit 5.8% rms), at M 1 and
TRIM 31 too (-0.28) and at M 2 and TRIM 12 (-0.15). A kick of fixed size against a small settled gain pointed at the sscp's input: M7's gate-drain capacitance
carries a VS step straight into XA, which drives the A legs. A capacitor from VS to XB gave a first weight of +0.11 and
1.4% rms there (sscp note, Neutralised input), and every corner then shares a span of loop gain at every N in
`make trim-tables`.
