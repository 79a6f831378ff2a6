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
- A short run reads the ring's frequency and where the tap crosses its average at the first sampling edge.
- The measuring run places the first sampling edge on that crossing, with the reference period matched to the ring,
  and holds the reference at 0, -20 and +20 ps for 2, 6 and 6 cycles. Each pulse's charge is the pump's current
  integrated from one sampling edge to the next, and each sample's phase is read from the waveform.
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
| TARGET | 3911 | 3931 | 3985 | 4092 | 4132 | 4164 | 4247 | 4305 | 4274 | 4358 | 4354 | 4476 | 4403 |

Default codes: M = 2, TRIM = 21.

## Figures

Model figures from the parameters that `python3 -m dryss.bench blocks --corner tt|ss|ff` wrote on the schematic
(the sets in tests/cases/), as the blocks bench prints them:

| corner | bandwidth over N = 12 to 24 (MHz) | worst peaking (dB) | N = 12: band, delta, M, TRIM | N = 24: band, delta, M, TRIM |
|---|---|---|---|---|
| tt | 2.20 to 2.53 | 0.67 | 12, 109, 2, 18 | 2, 95, 2, 23 |
| ss | 2.15 to 2.33 | 0.55 | 9, 78, 2, 25 | 0, 62, 3, 24 |
| ff | 2.26 to 2.66 | 0.83 | 15, 162, 1, 24 | 5, 128, 2, 17 |

- No trim failed and no band retry was needed at any N or corner.
- The closed-loop frequency response is evaluated with python-control, as a discrete-time state-space system with
  the reference period as its sample time.
- Lock time comes from the logic's cold start around the plant (doc/notes/logic.md): 20.9 and 22.9 us at tt, 23.3
  and 24.6 us at ss, 21.5 and 22.1 us at ff, at N = 12 and 24. Jitter is not estimated yet, because the jitter
  bench is not built, and `make model` says so.
