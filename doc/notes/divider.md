# divider

## Design

The divider counts CK through a /2/3 TSPC prescaler and a 4-bit ripple counter, so N = 2P + S with P = N[4:1] (6 to 12)
and S = N0. A flip-flop clocked from the tap retimes its output to DIV. A separate 3-bit counter on the tap's falling
edge makes PULSE, M ring cycles long, from each SCLK rising edge. Every flip-flop is a true single-phase (TSPC) cell.

- CK input. One inverter (nfet 1 um, pfet 2 um) makes CKB, which clocks only the prescaler.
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
- DIV retiming. TAP drives one inverter (0.5/1 um) to TAPB, then 1/2 um inverters make TAPI (tap polarity) and TAPF.
  The retiming flop samples R on TAPI rising, and an inverter drives DIV.
- PULSE. All of it is clocked by TAPF rising, the tap's falling edge. While SCLK is low, SCLKB holds p0 to p2 at 111.
  The PULSE flop's first stage is NOR(SCLKB, DM, RST), so PULSE rises on the first tap falling edge after SCLK rises,
  half a ring cycle after the sampling instant in lock. The counter counts from that edge. DM = NOR(p_i AND M_i) goes
  high when the count reaches M, and PULSE falls on the next edge, M ring cycles after it rose. DM also parks p0 low
  (its first stage is NOR(p0, DM)), so the count stops and PULSE stays low until SCLK falls and rises again. M = 0
  gives DM high at once and no pulse. PULSE does not use the divider's state.
- Reset. RST presets the counter directly, holds PO low and R low, so DIV goes low on the next tap edge. RST in the
  PULSE flop holds PULSE low. The PULSE counter is not reset by RST, since SCLK low already holds it at 111. On
  release the count starts at 1 and the first DIV edge comes within N CK cycles.

179 MOSFETs and two 2 fF wire loads.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | |
| CK | input | restoring buffer output, rail to rail. Load: one 1/2 um inverter |
| TAP | input | non-restoring ring tap. Load: one 0.5/1 um inverter |
| SCLK | input | buffered reference, rising edge is the sampling instant. Load: one 0.5/1 um inverter |
| N4 to N0 | input | divide ratio N, 12 to 24, static |
| M2 to M0 | input | pulse length in ring cycles, 0 to 7, static |
| RST | input | high holds the counters, DIV and PULSE low |
| DIV | output | one rising edge every N CK cycles, high for two CK cycles (three for odd N), static inverter output |
| PULSE | output | sscp conduction window, M ring cycles, TSPC output stage (see hazards) |

## Main sizes

All devices are nfet_01v8 or pfet_01v8 with L = 0.15 um.

| device | W (um) | reason |
|---|---|---|
| CK inverter | 1 / 2 | CK load fixed by the oscillator buffer |
| TAP first inverter | 0.5 / 1 | only load on the ring tap |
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

DIV is launched by this circuit, clocked from TAP. The replica clocked by SCLK should copy it from the first inverter on.

| stage | device | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| tap buffer | pfet | 1 | TAPB | TAP | VDD |
| | nfet | 0.5 | TAPB | TAP | VSS |
| | pfet | 2 | TAPI | TAPB | VDD |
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
with 5 fF and PULSE with 10 fF. Run by `make unit CELL=divider CORNER=tt` (and ss, ff).

| figure | tt | ss | ff |
|---|---|---|---|
| DIV period, N = 24 (CK periods) | 24.000 | 24.000 | 24.000 |
| DIV period, N = 12 | 12.000 | 12.000 | 12.000 |
| DIV period, N = 13 | 13.000 | 13.000 | 13.000 |
| PULSE width, M = 4 (CK periods) | 3.996 | 4.001 | 3.994 |
| PULSE width, M = 1 | 0.996 | 1.001 | 0.994 |
| PULSE width, M = 7 | 6.996 | 7.001 | 6.994 |
| SCLK rising to PULSE rising (ps) | 710 | 766 | 661 |
| TAP rising mid-crossing to DIV rising (ps) | 221 | 273 | 179 |
| supply current, N = 24, M = 4 (mA) | 0.232 | 0.221 | 0.247 |
| supply current, N = 13, M = 7 (mA) | 0.263 | 0.249 | 0.284 |

Speed checks in the run folder with the same deck and fck changed: at tt and 1.9 GHz all three cases count right
(24.000, 12.000, 13.000). PULSE is 4.008, 0.995 and 6.994 cycles, SCLK to PULSE 535 ps, supply 0.33 to 0.36 mA.
At ss, 1.5 GHz also counts right (24.000, 12.000, 13.000). With RST held high at tt the supply is 0.29 mA, DIV stays below 15 mV and
PULSE below 6 mV.

SCLK to PULSE is half a ring cycle (the tap's falling edge) plus the tap buffer and flop delay, so in ring cycles it
is 0.85 at 1.2 GHz and 1.02 at 1.9 GHz (tt).

## Retiming window

A run-folder deck of the flop alone (the circuit above taken from the netlist, same TAP shape, tt, 1.2 GHz) steps its
data input against TAP's rising 0.9 V crossing:

| data edge | captured up to | missed from | clock to DIV at the limit |
|---|---|---|---|
| rising | +150 ps | +160 ps | 256 ps (nominal 223 ps) |
| falling | +70 ps | +75 ps | 462 ps (nominal 253 ps) |

A data edge between about +40 ps and +170 ps after TAP's rising mid-crossing is not sampled cleanly. The window sits
after the crossing because the tap buffer delays the clock by about 150 ps.

In the divider R moves a fixed delay after a CK falling edge. Sweeping TAP's phase in a run-folder copy of the unit
bench (tt, 1.2 GHz, N = 24), DIV moves with TAP from 0 to 0.73 T, jumps one CK period earlier between 0.73 and 0.74 T
(clock to DIV 305 ps at 0.74 T, 216 ps at 0.73 T), and is clean again by 0.8 T. So a TAP rising mid-crossing about
0.74 T after CK's rising crossing (about 200 ps after CK's falling crossing) must be avoided at tt. Elsewhere DIV moves
with TAP only. Because R is high for two CK cycles or more, the hazard is a one-cycle shift of DIV, never a lost
edge. The window moves with the corner (about 1.5 times the logic delay at ss).

## Design failures met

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

- Device count is 179 against a budget of 130. The share is prescaler 30, counter 46, terminal count flop 25, DIV
  retiming 11, tap and CK buffers 8, PULSE logic 59.
- PULSE comes straight from a TSPC output stage. It floats while TAP is high and dips to 1.66 V (tt) at each tap
  falling edge while high. A static buffer costs four more devices.
- Keep TAP's rising mid-crossing out of the window above (about 0.74 T after CK's rising crossing at tt, 1.2 GHz).
  Clocking the prescaler from CK instead of CKB would move that window by half a period if the oscillator lands there.
- The presets of c1 (while c0 is low) and of p0 (while TAPF is low) fight a 0.7 um precharge pfet. The supply rises
  to 0.29 mA while RST is high. In normal running the c1 fight lasts one PO cycle a period, and the p0 fight half of
  each ring cycle while SCLK is low. Both are inside the supply figures above.
- At ff a 55 ps runt appears on DIV at the first tap edge of the run, from the TSPC nodes' starting values, while RST
  is still high. The bench skips the first DIV edge.
- In lock SCLK rises half a ring cycle before the tap's falling edge that samples it. Away from lock, SCLK can land on
  that edge and PULSE can be one cycle short for that sample.
- Internal nodes: PO, Q2, c0 to c3 (counter, complemented count), R, p0 to p2, DM, TAPI, TAPF, dv_q.

## Not done

- Only the three N and M cases above are in the unit bench. N from 14 to 23 and M of 2, 3, 5, 6 were not run.
- The retiming window was measured at tt and 1.2 GHz only.
