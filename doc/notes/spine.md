# spine

## Design

The spine buffer is a chain of four inverters that tapers by about four a stage, from a 0.84/1.9 um input that the dcc
drives to a 48/120 um output that drives the 1 pF, 200 Ohm clock spine. The chain does not invert, so OUT and FAR follow
IN. An inverter at the far end of the wire (FAR is an input here), the receiver, makes OUTB, the far-end complement,
which the dcc averages as SENSEB against FAR as SENSE.

The wire sets the far-end edges, not the driver. The five-section model (40 Ohm and 200 fF each) gives 220 ps from 10 to
90% at its far end even with an ideal step at its near end, so the far-end edge target of about 100 ps cannot be met with
this wire. We sized the last stage until a wider one bought little: 32/72 um gave 336 ps, 48/120 um gives about 290 ps,
and 64/130 um gave 282 ps for 0.3 mW more.

The receiver's threshold sets where OUTB switches on the slow far-end edge, and so the set point of the whole loop: at
1.2 GHz each mV off VDD/2 moves the far-end duty by about 0.024%. The receiver sits outside the dcc's loop, so its
mismatch reaches the duty whole. We sized it for matching, an 8/0.15 um pfet and a 4.5/0.3 um nfet, and set the nfet's
width so that the far-end duty is centred between ss and ff (Receiver).

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | |
| VSS | supply | |
| IN | input | from the dcc's OUT |
| OUT | output | near end of the spine wire |
| FAR | input | far end of the spine wire, also the dcc's SENSE |
| OUTB | output | far-end complement, the dcc's SENSEB |

## Sizes

All devices have L = 0.15 um unless given.

| device | size | reason |
|---|---|---|
| M1, M2 | pfet 1.9 um, nfet 0.84 um | small load for the dcc |
| M3, M4 | pfet 7.2 um, nfet 3.2 um | taper of about 4 |
| M5, M6 | pfet 28 um nf = 2, nfet 12 um nf = 2 | taper of about 4 |
| M7, M8 | pfet 120 um nf = 12, nfet 48 um nf = 8 | drives the wire, P/N set for equal far-end delays |
| M9 | pfet 8 um | receiver, wide for matching. A longer pfet cannot bring the threshold up to VDD/2 |
| M10 | nfet 4.5 um, L = 0.3 um | receiver, long for matching, its width centres the far-end duty at ss and ff |

10 MOSFETs.

## Results

The spine has no unit bench of its own. It runs inside the dcc's, `make unit CELL=dcc CORNER=tt` (and ss, ff), with
the dcc driving IN and the five-section wire between OUT and FAR, on the schematic without mismatch. Figures are at
1.2 GHz with a 42% input and the loop settled. Before the receiver changed they were 303, 321 and 288 ps, 274, 297 and
255 ps, and 5.18, 4.65 and 5.78 mW.

| figure | tt | ss | ff |
|---|---|---|---|
| far-end rise, 10 to 90%, ps | 311 | 329 | 296 |
| far-end fall, 90 to 10%, ps | 281 | 305 | 262 |
| supply power with the 1 pF wire, mW | 5.25 | 4.71 | 5.86 |

The duty bench (dcc note) runs the dcc and the spine with eight mismatch samples at each corner and gives 4.71 to 5.85 mW
for the spine at 1.2 GHz.

The spine's own duty distortion, IN to FAR at VDD/2 with a 50% input through 50 Ohm, was -0.2% at tt in the sizing runs
(rising delay 297 ps against falling 299 ps, design runs without junction areas, not a committed bench). The dcc corrects what is left, because it senses FAR.

## Receiver

The receiver's threshold moves with the corner and with mismatch, and the far-end duty follows it. With the first sizes
(2.4/0.15 um pfet, 0.84/0.15 um nfet) the threshold sat 45.7 mV above VDD/2 at ss and 42.5 mV below at ff with 12.5 mV
of sigma, and the far end sat at 51.31% at ss and 49.20% at ff at 1.2 GHz without mismatch, so the worst of eight
samples could pass 52%.

Thresholds are the inverter's DC operating point with its input tied to its output, as offsets from VDD/2 in mV, with
the sigma of 120 to 400 instances with the kit's mismatch (design runs, not a committed bench).

| pfet, nfet (W/L, um) | tt | ss | ff | ss less ff | sigma |
|---|---|---|---|---|---|
| 2.4/0.15, 0.84/0.15 (first) | -8.6 | +45.7 | -42.5 | 88 | 12.4 to 12.5 |
| 9.6/0.15, 3.36/0.15 (four times the area) | -31.9 | +18.1 | -59.6 | 78 | 3.8 to 4.1 |
| 6/0.5, 2.1/0.5 (both long) | -173.7 | -112.9 | -212.8 | 100 | 2.7 |
| 8/0.25, 1/1 | -37.6 | +61.3 | -96.8 | 158 | 3.0 |
| 8/0.15, 2/0.3 | +23.2 | +77.0 | +6.1 | 71 | 3.2 to 3.4 |
| 8/0.15, 3.5/0.3 | -15.2 | +31.1 | -31.6 | 63 | 2.4 to 2.6 |
| 8/0.15, 4.5/0.3 (chosen) | -33.9 | +8.4 | -48.8 | 57 | 2.5 to 2.7 |

- A long pfet cannot reach VDD/2. With both devices at L = 0.5 um, a P/N ratio of 2.9 left the threshold 174 mV below
  VDD/2 at tt and a ratio of 7 still 144 mV, and long devices spread the corners further apart (100 to 158 mV from ss to
  ff). The pfet stays at L = 0.15 um and gets its matching from width.
- A long nfet raises the threshold and narrows the corner spread: 57 to 71 mV from ss to ff at L = 0.3 um.
- The DC threshold is not the whole story. With a 3.5/0.3 um nfet the far end still sat at 51.3% at ss, although the DC
  threshold there was only 31 mV high, because the long nfet switches later on the slow far-end edge. So the nfet's
  width was set in the closed loop, from the duty bench's start runs without mismatch (design runs with the dcc's zero
  but its first input pair and tail), far end at 1.2 GHz:

| nfet W at L = 0.3 um | ss, % | ff, % | midpoint, % |
|---|---|---|---|
| 3.5 um | 51.28 to 51.32 | 49.84 to 49.89 | 50.6 |
| 4.0 um | 50.84 to 50.88 | 49.58 to 49.65 | 50.2 |
| 4.5 um (chosen) | 50.47 to 50.52 | 49.37 to 49.41 | 49.9 |
| 5.0 um | 50.15 to 50.21 | 49.18 to 49.22 | 49.7 |

- Load. The receiver's gates take 19.9 fF of charge over a full swing at tt, against 4.0 fF before, so the far end
  carries 16 fF more, 1.6% of the wire's 1 pF (a transient of the two inverters alone, a design run). The far-end
  edges are 7 to 8 ps slower and the spine's supply power is 0.06 to 0.08 mW higher in the unit bench.
- The duty bench with the final dcc gives 50.49% at ss and 49.32% at ff at 1.2 GHz without mismatch, and 49.24 to 50.72%
  over all corners with eight mismatch samples each (dcc note).

## Design failures

- Far-end edges stayed near 300 ps however wide the last stage. Cause: the wire's own RC, 220 ps with an ideal driver.
  Fix: none in this cell. We kept the last stage where more width bought little and report the edge as measured.
- Far-end duty settled 0.6% low at tt with a minimum-ratio receiver (1/0.42 um). Cause: its threshold sat below VDD/2,
  so OUTB spent longer low on the slow far-end edges. Fix: a wider receiver pfet (M9).
- The far-end duty sat 1.3% high at ss with the 2.4/0.15 and 0.84/0.15 um receiver, and its threshold had 12.5 mV of
  sigma. Cause: small devices, and a threshold that moves with the corner. Fix: an 8/0.15 um pfet and a 4.5/0.3 um nfet
  (Receiver).
