# divider

## Design

The divider counts CK through a /2/3 TSPC prescaler and a 4-bit ripple counter, so N = 2P + S with P = N[4:1] (6 to 12)
and S = N0. A flip-flop clocked from the tap retimes its output to DIV. A separate 3-bit counter on the tap's falling
edge makes PULSE, M ring cycles long, from each SCLK rising edge. Every flip-flop is a true single-phase (TSPC) cell.

- CK input. One inverter (nfet 1 um, pfet 2 um) makes CKB, and a second of the same size makes CKP, which clocks only
  the prescaler. The prescaler thus moves on CK's rising edge (review L8), and CK keeps its load of one inverter.
- Prescaler. PO = Q1 is a TSPC toggle whose first stage is NOR(PO, Q2), and Q2 = PO AND MC, registered. With MC low PO
  divides by 2. With MC high for one PO cycle that cycle divides by 3. PO is high for one CK period in either mode.
- Swallow. MC = N0 AND R (gate MCB). R is high for exactly one PO cycle a period, so odd N adds one CK cycle.
- Counter. c0 to c3 count down on PO rising, each bit clocked by the bit below. Read as its complement the count runs
  1, 2, ... P. The ripple only ever passes through lower values on the way, so "count covers P", the first stage of
  the R flop (NOR of c_i AND N_i+1), first becomes true at P itself. This avoids any arithmetic on N.
- Terminal count. The R flop samples that detect on PO rising. R presets the counter to 1 for one PO cycle. c1 to c3
  are preset by pulling their dynamic node Y low, which is safe to release in any clock phase. c0 is preset low with
  its pull-up cut. Its pending toggle completes when R falls, which happens while PO is still high, so the held PO edge
  is still counted and the period is P PO cycles.
- DIV source. R itself is high for one PO cycle, two CK cycles (three when it holds the swallow), once a period. So
  every tap phase samples it high at least once, and DIV never loses an edge.
- DIV retiming. TAP drives the matched starved stage to TAPB: pfet 0.7 um, nfet 2.5 um, and a starving nfet (1.5 / 0.3)
  on NSTARVE, the pfd's starving gate. The pfd puts the same stage on SCLK in front of its replica flop, so both
  flip-flops see alike falling edges on TAPB and SB and the stage's delay cancels in e0 (review L7, C1). Then 1/2 um
  inverters make TAPI (tap polarity) and TAPF. The retiming flop samples R on TAPI rising, and an inverter drives DIV.
- PULSE. All of it is clocked by TAPF rising, the tap's falling edge. While SCLK is low, SCLKB holds p0 to p2 at 111.
  The PULSE flop's first stage is NOR(SCLKB, DM, RST), so PULSE rises on the first tap falling edge after SCLK rises,
  half a ring cycle after the sampling instant in lock. The counter counts from that edge. DM = NOR(p_i AND M_i) goes
  high when the count reaches M, and PULSE falls on the next edge, M ring cycles after it rose. DM also parks p0 low
  (its first stage is NOR(p0, DM)), so the count stops and PULSE stays low until SCLK falls and rises again. M = 0
  gives DM high at once and no pulse. PULSE does not use the divider's state.
- Reset. RST presets the counter directly, holds PO low and R low, so DIV goes low on the next tap edge. RST in the
  PULSE flop holds PULSE low. The PULSE counter is not reset by RST, since SCLK low already holds it at 111. On
  release the count starts at 1 and the first DIV edge comes within N CK cycles.

182 MOSFETs and two 2 fF wire loads.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | |
| CK | input | restoring buffer output, rail to rail. Load: one 1/2 um inverter |
| TAP | input | non-restoring ring tap. Load: the matched stage's pfet 0.7 um and nfet 2.5 um |
| SCLK | input | buffered reference, rising edge is the sampling instant. Load: one 0.5/1 um inverter |
| N4 to N0 | input | divide ratio N, 12 to 24, static |
| M2 to M0 | input | pulse length in ring cycles, 0 to 7, static |
| RST | input | high holds the counters, DIV and PULSE low |
| NSTARVE | input | starving gate of the matched stage, from the pfd's NSTARVE. Load: one 1.5 / 0.3 nfet gate |
| DIV | output | one rising edge every N CK cycles, high for two CK cycles (three for odd N), static inverter output |
| PULSE | output | sscp conduction window, M ring cycles, TSPC output stage (see hazards) |

## Main sizes

All devices are nfet_01v8 or pfet_01v8 with L = 0.15 um.

| device | W (um) | reason |
|---|---|---|
| CK inverter | 1 / 2 | CK load fixed by the oscillator buffer |
| CKP inverter | 1 / 2 | prescaler clock of CK polarity |
| matched stage | nfet 2.5, pfet 0.7 | low switching point on the tap's slow rise at N = 12, as the pfd's |
| matched stage starving nfet | 1.5 / 0.3 | one copy of the pfd's nfet diode current, as the pfd's |
| TAPI, TAPF inverters | 1 / 2 | restore the slow tap edge, drive the clocks |
| TSPC stage one, data pfets | 1 | two or three in series |
| TSPC stage one, data nfets | 0.5 | light feedback load |
| TSPC precharge pfet | 0.7 | small clock load |
| TSPC stage two nfets | 1.5 | fast evaluate |
| TSPC stage three | 2 / 1 (PO 3 / 1.5) | drives the next bit and the detect |
| preset nfet on Y | 1.5 | beats the 0.7 um precharge pfet |
| R flop detect pfets | 1.5 | four in series, a full PO period to settle |
| R flop output pfet | 3 | R drives the counter presets, MCB and the retiming flop |
| PULSE output stage | pfet 3, nfets 1 | equal rise and fall, so the width is M cycles |
| DIV output inverter | 1 / 2 | pfd clock input and the logic |

## Retiming flip-flop (for the pfd replica)

DIV is launched by this circuit, clocked from TAP. The pfd's replica, clocked by SCLK, copies it from the matched stage on.

| stage | device | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| matched stage | pfet | 0.7 | TAPB | TAP | VDD |
| | nfet | 2.5 | TAPB | TAP | tapb_s |
| | nfet | 1.5, L 0.3 | tapb_s | NSTARVE | VSS |
| TAPI inverter | pfet | 2 | TAPI | TAPB | VDD |
| | nfet | 1 | TAPI | TAPB | VSS |
| stage one | pfet | 1 | dv_a | R | VDD |
| | pfet | 1 | dv_x | TAPI | dv_a |
| | nfet | 0.5 | dv_x | R | VSS |
| stage two | pfet | 0.7 | dv_y | TAPI | VDD |
| | nfet | 1 | dv_y | dv_x | dv_b |
| | nfet | 1 | dv_b | TAPI | VSS |
| stage three | pfet | 1.5 | dv_q | dv_y | VDD |
| | nfet | 1 | dv_q | dv_y | dv_c |
| | nfet | 1 | dv_c | TAPI | VSS |
| output | pfet | 2 | DIV | dv_q | VDD |
| | nfet | 1 | DIV | dv_q | VSS |

TAPI also drives the TAPF inverter (1/2 um), and DIV carries a 2 fF wire load plus the pfd and logic inputs. The flop
is positive-edge on TAPI, so DIV follows R at the next tap rising edge.

## Results

Unit bench: CK at 1.2 GHz through 50 Ohm with 30 ps edges, TAP a 0.3 to 1.5 V trapezoid with T/3 edges through 1 kOhm,
TAP's rising mid-crossing 0.3 T after CK's, SCLK at 50 MHz with 100 ps edges on a TAP rising mid-crossing, DIV loaded
with 5 fF and PULSE with 10 fF. NSTARVE comes from a pfd at the vco note's 1.2 GHz point (band 2, VCTRL 0.47 VDD) on
its own supply. Run by `python3 -m dryss.unit divider tt` (and ss, ff), which `make unit CELL=divider` runs.

| figure | tt | ss | ff |
|---|---|---|---|
| DIV period, N = 24 (CK periods) | 24.000 | 24.000 | 24.000 |
| DIV period, N = 12 | 12.000 | 12.000 | 12.000 |
| DIV period, N = 13 | 13.000 | 13.000 | 13.000 |
| PULSE width, M = 4 (CK periods) | 3.996 | 4.001 | 3.995 |
| PULSE width, M = 1 | 0.996 | 1.001 | 0.995 |
| PULSE width, M = 7 | 6.996 | 7.001 | 6.995 |
| SCLK rising to PULSE rising (ps) | 782 | 857 | 715 |
| TAP rising mid-crossing to DIV rising (ps) | 266 | 292 | 220 |
| supply current, N = 24, M = 4 (mA) | 0.252 | 0.242 | 0.268 |
| supply current, N = 13, M = 7 (mA) | 0.283 | 0.270 | 0.305 |

The supply rises by about 20 uA against the first cut, the CKP inverter driving the prescaler's clock gates. Speed
check in the run folder with the same deck and fck at 1.9 GHz (tt, build/timing/speed_s11, with the stage's first
2 um nfet): all three cases count right (24.000, 12.000, 13.000), PULSE is 4.008, 0.997 and 6.994 cycles, SCLK to
PULSE 591 ps. The check with the 2.5 um nfet is under Attempts on the row. The first
cut also counted right at ss and 1.5 GHz, and with RST held high at tt it drew 0.29 mA with DIV below 15 mV and
PULSE below 6 mV. Those checks were not run again.

SCLK to PULSE is half a ring cycle (the tap's falling edge) plus the stage, buffer and flop delay, so in ring cycles
it is 0.93 at 1.2 GHz and 1.12 at 1.9 GHz (tt). The bench's TAP falls only to 0.3 V through 1 kOhm, so the stage's
pfet pulls TAPB up more slowly here than on the ring's tap.

## Matched stage, e0 and retiming margin

Runs of `build/timing/run.py VARIANT CORNER N [aligned]`, a run-folder copy of the blocks bench's sampling deck (vco,
sspd, divider, pfd, helper pump off, dcc) free-running for 120 ns. N = 24 runs at the closed loop's band and VCTRL,
N = 12 at the band and VCTRL that the tuning bench's table puts at 0.6 GHz (1% to 3% off). "before" is the cut with the
0.5/1 um tap inverter and the prescaler on CKB, "after" this one. The other cells are the work tree's netlists as they
stood at 18:22 on the day of the runs, copied once so that both variants see the same vco and sspd. All figures come
from the schematic.

- e0 (dryss.timing.lock_offset) is DIV's delay from the tap's rising crossing of its average that launched it, less
  REFQ's delay from SCLK's rising mid-crossing, wrapped to a ring period. That is DIV minus REFQ as the loop shows it
  with the crossing on the sampling edge. In the closed loop runs the sampler holds the crossing -7, +5 and -2 ps from
  SCLK's edge (tt, ss, ff), so we take it on the edge.
- An aligned run moves the reference by the crossing's lead and the release by whole ring periods, so that DIV is
  launched by the crossing at a sampling edge, as after the helper has acquired. Its e0 is the mean over the cycles
  whose crossing lies within T/4 of the sampling edge.
- The retiming margin (dryss.timing.retiming_margin) takes R's unclean window from leaving 10% of VDD to reaching 90%
  (rising or falling) against TAPI's rising mid-crossings. "Setup" runs from the window's end to the TAPI edge that
  retimes it, the margin of review L8. "Hold" runs from the TAPI edge ahead of the window to its start.

| figure | variant | tt 24 | ss 24 | ff 24 | tt 12 | ss 12 | ff 12 |
|---|---|---|---|---|---|---|---|
| e0, free run (ps) | before | 109 | 116 | 97 | 134 | 162 | 110 |
| e0, free run (ps) | after | 41 | 44 | 37 | 43 | 57 | 44 |
| e0, aligned run (ps) | before | 112 | 121 | 100 | 139 | 148 | 106 |
| e0, aligned run (ps) | after | 40 | 45 | 38 | 49 | 42 | not run |
| retiming setup margin (ps) | before | 51 | -35 | 126 | 462 | 360 | 545 |
| retiming setup margin (ps) | after | 443 | 328 | 526 | 1230 | 1104 | 1364 |
| retiming hold margin (ps) | before | 530 | 577 | 507 | 927 | 932 | 930 |
| retiming hold margin (ps) | after | 139 | 211 | 107 | 161 | 208 | 112 |
| W (ring periods) | before | 0.212 | 0.212 | 0.239 | 0.253 | 0.234 | 0.272 |
| W (ring periods) | after | 0.214 | 0.212 | 0.242 | 0.254 | 0.234 | 0.273 |
| PULSE margin to SCLK (ps) | before | 633 | 645 | 799 | 411 | 597 | 287 |
| PULSE margin to SCLK (ps) | after | 686 | 717 | 647 | 473 | 684 | 460 |
| tap dV/dphi (V/rad) | before | 0.620 | 0.625 | 0.657 | 0.708 | 0.635 | 0.752 |
| tap dV/dphi (V/rad) | after | 0.596 | 0.608 | 0.649 | 0.695 | 0.625 | 0.732 |

- e0 is under the plan's 60 ps at every corner and both N, in free and aligned runs, 57 ps at worst (ss, N = 12, free
  run). The aligned cycles move by about 0.3 ps per ps of the crossing's lead (from the sampler's and the pfd's own
  activity at the edge). At ss, N = 12 the ring runs 3% fast and only one cycle is aligned. The ff, N = 12 aligned
  run was left out for time.
- The stage's delay cancels to within the slope effect. At tt, N = 24 the tap reaches TAPB in 115 ps and SCLK reaches
  SB in 72 ps, and both falling edges take 116 and 127 ps from 20% to 80%. Before, the tap inverter made TAPB in
  111 ps against 41 ps for SB, with edges of 73 and 35 ps.
- The free runs of the before variant read 25 to 46 ps below the closed loop's 149, 162 and 124 ps at N = 24. The
  loop's DIV sat six ring periods from REFQ (the helper never ran), which adds the period wander between the two
  crossings (5.5 ps at tt), its tap averaged 0.66 V against 0.76 V here, and the sspd netlist differs. The loop's own
  e0 with the matched stage is not measured yet.
- With the prescaler on CKB the retiming edge fell inside R's window at ss, N = 24 (-35 ps), as review L8 estimated.
  On CKP the setup margin is 328 ps or more. The hold side shrinks to 107 ps at ff, N = 24. R now starts to move
  about 250 ps after CK's rising edge at tt (205 ps at ff), and TAPI rises about 90 ps after it, since the tap leads
  CK by about 45 ps and the stage and one inverter follow.
- PULSE moves with the tap's falling edge through the stage's 0.7 um pfet, about 45 ps later than before at tt,
  N = 24. Its margin to SCLK stays 460 ps or more in these decks (M = 4).
- The stage's 2 um nfet and 0.7 um pfet load the tap by about 1.2 um of gate more than the old inverter, which lowers
  the tap's slope at its crossing by 1.1% to 4.0% (mean over the last 20 crossings, same decks; -4.0% at tt, N = 24).

## e0 and retiming margin in the benches

The sampling bench measures e0 (project row lock_offset, at most 60 ps), the retiming margin (project row
retiming_margin, at least 100 ps) and PULSE's margin to tracking with dryss.timing on free-running decks. It sets
the ring to N x 50 MHz by secant steps on short runs and places the reference so that the held sample equals the
tap's average, as the loop bench places it, so PULSE's retiming waits as it does in lock. The loop bench reads e0 in
lock at N = 24. These figures sat in the blocks bench until it was cut to what the model needs.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| e0, N = 24 / 12, sampling bench (ps) | 30.9 / 47.5 | 31.6 / 56.5 | 18.4 / 32.5 | `python3 -m dryss.bench sampling --corner tt|ss|ff` |
| e0 in lock, N = 24 (ps) | 30.6 | 34.4 | 20.9 | `python3 -m dryss.bench loop --corner tt|ss|ff` |
| retiming margin, setup / hold side, N = 24 (ps) | 454 / 133 | 349 / 198 | 514 / 113 | sampling bench |
| retiming margin, setup / hold side, N = 12 (ps) | 1263 / 144 | 1167 / 198 | 1336 / 103.7 | sampling bench |

The row is met at every corner with the stage's nfet at 2.5 um (attempt 2). The ff hold side at N = 12 meets its
row by 3.7 ps. The blocks bench's figures before the move, with its ring at the band's quadratic and the reference at
a fixed 15 ns, were 29.0 / 40.3, 28.5 / 53.6 and 16.8 / 31.8 ps of e0 and 100.2 ps at least for the retiming.

- A first cut of the sampling bench set VCTRL by the band's local Kvco alone and left the reference at 15 ns. At ff
  the ring then ran far enough off N x 50 MHz to slip against the reference, PULSE's retiming read every delay up to
  a ring period, and the figures read -64 ps of PULSE margin and 97.8 ps of retiming margin. Neither is a state of
  lock, so the bench now sets the ring and places the reference as above.

### Attempts on the row

| attempt | change (both matched stages) | e0 at ss, N = 12 (ps) | least retiming margin (ps) | run |
|---|---|---|---|---|
| 1 | the matched stage, nfet 2 um | 66.1 | 100.1 (ff, N = 12, hold) | blocks bench at tt, ss, ff |
| 2 | nfet 2.5 um | 53.6 | 100.2 (ff, N = 12, hold) | blocks bench at tt, ss, ff |
| trial | nfet 3 um | 46.9 | 99 (ff, N = 12, hold) | run-folder copy, see below |

- At N = 12 the tap rises half as steeply as at 24, so it spends longer between its average and the stage's switching
  point. A wider nfet lowers that point, which moves the tap's side earlier than SCLK's sharp side.
- The trials ran the blocks bench's own held-slope and sampling functions (then in dryss/bench.py, now in
  dryss/sampling.py) from a scratch script outside the tree, at the band and VCTRL that the committed tests/cases
  parameters give for N x 50 MHz, with only the two stages' widths changed in a copy of the netlists. The baseline reproduced the blocks bench's 66.1 ps exactly.
- nfet 3 um gave e0 of 46.9, 24.5 and 12.9 ps (ss N = 12, ss N = 24, ff N = 24) and 31.9 and 25.7 ps at tt and ff,
  N = 12, but the ff hold side at N = 12 fell to 99 ps, under its row. The tap's held slope fell 1.1% at ss, N = 12
  (0.5% for 2.5 um). We kept 2.5 um.
- The wider nfet did not open the ff hold side, against our expectation: it moved by 0.1 ps for 2.5 um and lost 1 ps
  for 3 um. Widening that side by delaying R, or moving TAPI earlier by other means, is the next step if a crossing
  of the specification's ranges takes it under 100 ps.
- The divider's unit bench at tt, ss and ff (Results above) and the 1.9 GHz speed check (tt, the deck of
  build/timing/speed_s11 run outside the tree on the new netlists) still count right: 24.000, 12.001
  and 13.000 periods, PULSE 4.007, 0.996 and 6.993 cycles, SCLK to PULSE 601 ps.

## Design failures met

- With the prescaler on CKB, R's window ended 35 ps after the retiming TAPI edge at ss, N = 24 (free run "before ss
  24"), and only 51 ps before it at tt. The prescaler now runs on CKP, of CK's polarity.
- e0 read 97 to 162 ps with the 0.5/1 um tap inverter and the replica's copy of it. The replica's inverter saw SCLK's
  41 ps edge, the divider's the tap's slow one. Trials of the matched stage, all with the same stage on both sides
  (run folders build/timing/s1 to s10, tt, N = 24):
  - pfet 1 um, nfet 1 um, starving nfet at one diode current: e0 94 ps. The 1 um pfet holds TAPB up until the tap is
    well past its average.
  - A starving pfet on the pfd's PB as well (one or a half diode current): 63 to 79 ps, no better. What remains is the
    tap's slope through the stage's switching point, not the threshold.
  - pfet 0.42 um with L = 0.3 or 0.5: TAPB rose only to 1.40 V between tap edges, and at L = 0.5 the flop got no clock.
  - nfet 4 um: e0 11 ps, but the tap's slope fell 6.4% from the extra gate. nfet 2 um with pfet 0.42 um gave e0 of 20
    to 52 ps at every corner and both N, and lowered the slope by 1.2% to 2.1%.
  - That stage lost every DIV and PULSE edge in the unit bench at 1.9 GHz (tt, run folder build/timing/speed): the
    0.42 um pfet could not lift TAPB in the tap's short low phase. pfet 0.7 um counts there (24.000, 12.000, 13.000)
    for e0 of 41 ps at tt, N = 24 against 36 ps. pfet 1 um with twice the starving current also counts but gave 57 ps.
    We kept pfet 0.7 um.
- A stage on the replica's side alone would have added its delay to e0 (review C1), so the stage sits on both sides.

- A 5-bit ripple counter directly on CK divided by 25 and 26 at 1.9 GHz (tt). The ripple through five bits and the
  five-high pfet detect took 680 ps against a 526 ps period. We moved to the /2/3 prescaler, which gives the counter and
  detect a full PO period (two CK periods).
- R dipped below mid-rail for 60 ps while high. The detect's series nfets shared charge with the flop's first-stage
  node when the preset moved the counter bits. We put the clock device next to that node, so the detect stack is cut
  off from it while the flop holds.
- DIV gave an extra edge just after RST fell, with the next period two cycles short, when RST held R high. RST now
  presets the counter directly and holds R low.
- PULSE measured 3.94 cycles for M = 4 because a TSPC output rises one stage later than it falls. The output stage is
  now pfet 3 um and nfets 1 um behind a faster second stage, giving 3.996.

## Hazards for integration

- Device count is 182 against a budget of 130. The share is prescaler 30, counter 46, terminal count flop 25, DIV
  retiming 11, tap and CK buffers with the matched stage 11, PULSE logic 59.
- PULSE comes straight from a TSPC output stage. It floats while TAP is high and dips to 1.66 V (tt) at each tap
  falling edge while high. A static buffer costs four more devices.
- The retiming edge sits between R's windows by the ring's own geometry (the tap leads CK by a fixed share of the
  period). A change of the vco's tap or buffer, or of R's load, moves it. The hold side is the nearer one, 107 ps at
  ff, N = 24.
- PULSE rises about 45 ps later than on the first cut (tt, N = 24). The end of conduction against the sampler's
  tracking (review C3, N = 16 and M = 7 the tightest) was not measured again.
- NSTARVE is the pfd's diode node, a DC net. A divider without the pfd beside it needs the same bias for its matched
  stage, or TAPB falls at a different rate and e0 moves.
- The presets of c1 (while c0 is low) and of p0 (while TAPF is low) fight a 0.7 um precharge pfet. The supply rises
  to 0.29 mA while RST is high. In normal running the c1 fight lasts one PO cycle a period, and the p0 fight half of
  each ring cycle while SCLK is low. Both are inside the supply figures above.
- At ff a 55 ps runt appears on DIV at the first tap edge of the run, from the TSPC nodes' starting values, while RST
  is still high. The bench skips the first DIV edge.
- In lock SCLK rises half a ring cycle before the tap's falling edge that samples it. Away from lock, SCLK can land on
  that edge and PULSE can be one cycle short for that sample.
- Internal nodes: CKP, PO, Q2, c0 to c3 (counter, complemented count), R, p0 to p2, DM, TAPB, tapb_s, TAPI, TAPF, dv_q.

## Not done

- Only the three N and M cases above are in the unit bench. N from 14 to 23 and M of 2, 3, 5, 6 were not run.
- e0 and the retiming margins were measured at 0.6 and 1.2 GHz only, and not in the closed loop.
- The flip-flop's own setup and hold window was measured only on the first cut (0.5/1 um tap inverter, tt), where a
  data edge from 110 ps before to 20 ps after TAPI's rising edge was not sampled cleanly.
