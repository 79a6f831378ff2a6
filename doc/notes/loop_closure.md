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
- Three open-loop runs of 45 ns follow, with both pumps off and VCTRL and the C1 node set by initial condition. The
  first is at the mid preset. Each next VCTRL moves by the frequency error over Kvco (the band's local slope first,
  then the secant of the two runs), so VCTRL and C1 are corrected twice.
- The reference edge is moved onto the tap's crossing of VDC as the last open-loop run saw it. Two short runs of about
  18 ns then read the held sample with the reference there and 20 ps later, which gives the held sample's own slope
  (3.5 mV/ps at tt, against the tap's 5.3). The lock point is where the held sample equals VDC, and the reference is
  placed 20 ps after it.
- The closed loop runs 1 us with the helper pump disabled, as manual mode starts it. The first held sample of that run,
  over the held slope, is the step it saw (step_applied_ps).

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

The same bench at ss and ff, at commit f589e47, in the form of step 10:

| corner | phase_pp_ps | frequency_error_ppm | spur_dbc | step_applied_ps | open-loop residual (ppm) | CPU (s) |
|---|---|---|---|---|---|---|
| ss | 14.75 | 19.3 | -51.7 | 17.9 | -443 | 936 |
| ff | 3.46 | 1.09 | -64.3 | 20.6 | 22 | 1094 |

- At ss the lock row is missed. The band's Kvco falls from about 274 MHz/V near VCTRL = 1.14 V toward the window's top,
  so the secant correction leaves the ring 443 ppm slow. The phase rises from 49 to 104 ps over 14 cycles as the loop
  takes out the step and that offset, then falls slowly to 90 ps as C1 charges, 14.75 ps over the last 40 cycles.
- Attempts at the ss lock row so far: the first whole-transistor run (808 ps, cycles slipped), the form of step 8
  (9.87 ps, 10.7 ppm, residual -13 ppm, VCTRL 0.94 V), the form of step 9 (15.8 ps) and this run (14.75 ps). With the
  0.25 MOhm plates band 1 at ss sits lower, so the run picks VCTRL 1.16 V, near the window's top (1.23 V), where Kvco
  sags. The next attempt is to repeat the open-loop correction until the residual is under 50 ppm, then the sscp gain
  and trim rule of the review's L4, which set how fast C1 takes an offset out.
