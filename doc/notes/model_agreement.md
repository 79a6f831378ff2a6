# Model against transistors on the phase step

The loop bench runs the phase-domain model from the same start as its closed transistor run and prints
step_error_pct, the largest gap between the two phase-error records as a share of the step, after both are aligned
on the mean of their last 10 samples (the transistor run settles on its lock-point offset, the model on zero). The
specification allows 20%.

## How the bench builds the model

Up to the third attempt the loop bench measured every term again at the lock point: the sscp at every trim code,
the filter, dV/dphi read on the hold node late in the hold phase, Kvco as the secant of the last two open-loop
runs, and the delay from the sampling edge to PULSE. The model started from the step the closed run saw and from the
open-loop residual.

From the fourth attempt on:

- the detector's gain and its weights over the last five samples are the blocks bench's, measured end to end at the
  corner (model note, Detector gain) and committed in tests/cases/, scaled to the loop run's M and TRIM,
- R, C1 and C2 are fitted to the loop filter's impedance from 1 kHz to 1 GHz in the loop bench itself,
- Kvco is the secant of the last two open-loop runs, and the delay is measured on the closed run, as before,
- the model starts from the step the closed run saw and from the closed run's own frequency offset, VCTRL at its
  start against its mean over the last 40 reference cycles (closed_start_ppm), not from the open-loop residual,
- every run starts from the band bank's settled state, and the open-loop runs read the ring once settled
  (ring_start note).

## Attempts

| attempt | what changed | tt | ss | ff | run |
|---|---|---|---|---|---|
| 1 | first comparison, at the trim rule's codes, with the halved sscp and hold capacitor and the vco, divider and pfd before the repairs of the review's L6 to L8 | 22.0% | 32.1% | 35.1% | `python3 -m dryss.bench loop --corner tt,ss,ff` in a scratch work tree with those cells |
| 2 | the sampler's transfer of 0.73 of HOLD onto VS each cycle added to the model as a sampled pole, on the same records | 20.4% | 30.3% | 32.9% | the records of attempt 1, recomputed in a Python session (not kept as a make target) |
| 3 | every repair in place (wider vco bands, matched stage, prescaler on CK), the dcc started balanced | 55.5% | 24.7% | 30.6% | `python3 -m dryss.bench loop --corner tt,ss,ff` on the committed design |

- In attempt 1 the transistor record moved little for the first three or four reference cycles after the step, then
  faster than the model. At tt the error went -20.8, -18.0, -17.6, -17.0 and -15.1 ps over the first five cycles,
  where the model went -18.8, -17.5, -15.4, -13.4 and -11.6 ps. VCTRL, read at the sampling instants, moved by 0.2 mV
  in the first cycle and by under 0.1 mV in each of the next three.
- In attempt 3 at tt (M = 2, TRIM = 23) the model is the slower one: it takes 14 cycles to recover a quarter of the
  step, while the transistors recover four fifths of it in 11 and overshoot by 4 ps. At ss (M = 3) and ff the two
  differ mostly in the transistors' overshoot. With the codes M = 4 and TRIM = 12 at tt (a scratch run with a rule that
  prefers the longest conduction) the gap was 29.6%, so the share of the pump's charge that a short pulse delivers
  is one suspect: the model takes the sscp's settled current for the whole of M ring periods.
- The transfer pole of attempt 2 is a real part of the detector, but it takes only 1.5 to 2.9 points off. It is not in
  the model yet, because its share would need a measurement in the blocks bench.

With the matched stage's nfet at 2.5 um (divider note, a change for the lock_offset row and not an attempt on this
one) the same bench gave 29.5%, 24.7% and 28.1% at tt, ss and ff. Its tt run closed from an open-loop residual of
-47 ppm against +102 ppm in attempt 3, at the same codes.

The row stays on signoff/pending with the latest figures. The next attempt is to measure the sscp's charge per
pulse at each M (1 to 7) in the blocks bench, with VS stepped as the sampler's transfer steps it, and to give the
model that charge in place of Gm x M ring periods.
