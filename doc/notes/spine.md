# spine

## Design

The spine buffer is a chain of four inverters that tapers by about four a stage, from a 0.84/1.9 um input that the dcc
drives to a 48/120 um output that drives the 1 pF, 200 Ohm clock spine. The chain does not invert, so OUT and FAR follow
IN. A small inverter at the far end of the wire (FAR is an input here) makes OUTB, the far-end complement, which the dcc
averages as SENSEB against FAR as SENSE.

The wire sets the far-end edges, not the driver. The five-section model (40 Ohm and 200 fF each) gives 220 ps from 10 to
90% at its far end even with an ideal step at its near end, so the far-end edge target of about 100 ps cannot be met with
this wire. We sized the last stage until a wider one bought little: 32/72 um gave 336 ps, 48/120 um gives about 290 ps,
and 64/130 um gave 282 ps for 0.3 mW more.

The receiver's P/N ratio sets where OUTB switches on the slow far-end edge, and so the set point of the whole loop: a
threshold off VDD/2 by a few tens of mV moves the far-end duty by about 1%. We trimmed M9 so that the far-end duty
sits near 50% at tt and the ss and ff shifts are about equal and opposite.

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

All devices have L = 0.15 um.

| device | size | reason |
|---|---|---|
| M1, M2 | pfet 1.9 um, nfet 0.84 um | small load for the dcc |
| M3, M4 | pfet 7.2 um, nfet 3.2 um | taper of about 4 |
| M5, M6 | pfet 28 um nf = 2, nfet 12 um nf = 2 | taper of about 4 |
| M7, M8 | pfet 120 um nf = 12, nfet 48 um nf = 8 | drives the wire, P/N set for equal far-end delays |
| M9, M10 | pfet 2.4 um, nfet 0.84 um | receiver, threshold near VDD/2, twice minimum for matching |

10 MOSFETs.

## Results

The spine has no bench of its own. It runs inside the dcc bench, `make unit CELL=dcc CORNER=tt` (and ss, ff), with
the dcc driving IN and the five-section wire between OUT and FAR. Figures are at 1.2 GHz with the loop settled.

| figure | tt | ss | ff |
|---|---|---|---|
| far-end rise, 10 to 90%, ps | 303 | 321 | 288 |
| far-end fall, 90 to 10%, ps | 274 | 297 | 255 |
| supply power with the 1 pF wire, mW | 5.18 | 4.65 | 5.78 |

The spine's own duty distortion, IN to FAR at VDD/2 with a 50% input through 50 Ohm, was -0.2% at tt in the sizing runs
(rising delay 297 ps against falling 299 ps, design runs without junction areas, not a committed bench). The dcc corrects what is left, because it senses FAR.

## Design failures

- Far-end edges stayed near 300 ps however wide the last stage. Cause: the wire's own RC, 220 ps with an ideal driver.
  Fix: none in this cell. We kept the last stage where more width bought little and report the edge as measured.
- Far-end duty settled 0.6% low at tt with a minimum-ratio receiver (1/0.42 um). Cause: its threshold sat below VDD/2,
  so OUTB spent longer low on the slow far-end edges. Fix: a wider receiver pfet (M9).
