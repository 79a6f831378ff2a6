# vco

Three-stage current-starved ring with a 4-bit MIM band bank on every ring node, a V-to-I converter from VCTRL, a restoring buffer CK and a non-restoring tap TAP. 44 MOSFETs, 17 MIM groups, three res_high_po and 16 res_xhigh_po.

## Ports

| port | dir | function |
| --- | --- | --- |
| VDD, VSS | supply | 1.8 V at tt |
| NBIAS | in | gate of the 20 uA reference diode (nfet W = 4, L = 1) |
| VCTRL | in | tuning, window 0.28 to 0.72 of VDD, frequency rises with VCTRL |
| BAND3..BAND0 | in | band code, BAND0 least weight, higher code is a lower band |
| CK | out | rail-to-rail clock, R1 through two inverters |
| TAP | out | non-restoring starved copy of ring stage 1, driven from R3 |

Internal nodes the loop bench may need: ring nodes `R1`, `R2`, `R3` (start with `.ic v(X.r1)=0`), starving gates `PB` and `NB`, V-to-I source `VR`, buffer midpoint `CKB`, the plates' bias `MID`.

## Design

- Ring. Each stage is an inverter (pfet 6 um, nfet 3 um, L = 0.15) between a pfet_01v8_lvt starving device (24 um, L = 0.35) and an nfet starving device (9 um, L = 0.3). Stage 1 drives R1 from R3, stage 2 R2 from R1, stage 3 R3 from R2.
- Bias. The pfet_01v8_lvt diode on PB (4 um, L = 0.35) sums a 25 uA floor mirrored from NBIAS and the tuning current. A 1:6 copy feeds every starving pfet. A second copy on an nfet diode (NB) feeds the starving nfets at 1:6.
- V-to-I. An nfet_01v8_lvt (10 um, L = 0.5) with a res_high_po of 48 squares (about 16.6 kOhm) in its source sets the linear part. A long nfet_01v8 (1 um, L = 6) straight from VCTRL adds a square-law part in the upper half of the window. It offsets the ring's own compression (frequency goes roughly as the square root of the starving current near the band tops).
- Bank. On R1, R2, R3 and TAP, 1, 2, 4 and 8 MIM units of 1.3 x 1.3 um, bottom plate on the node, each switched to VSS by an nfet of 0.42, 0.42, 0.6 and 1.0 um. The switches stay small because their drain capacitance, in series with the off MIM, is what code 0 still sees.
- Plate DC paths. Every switched plate (R1S0 to TAPS3) has 0.25 MOhm of res_xhigh_po to MID, so an off plate swings about MID and never below ground. MID is a divider of two 10 kOhm res_high_po across VDD with a 50 fF MIM bypass. The strip is res_xhigh_po at its minimum width because the kit's model puts half of a strip's parasitic on each end, and res_high_po would need six times the area for the same resistance.
- Range. The floor sets each band's bottom and the floor plus the tuning current its top, so the ratio of the two currents sets the span. The ring compresses at band 0's top, most at ss, so the floor is low (25 uA) and the tuning current only a little higher than before (48 squares), which keeps Kvco near its chord (band_overlap.md).
- Loads. R1 carries the buffer's first inverter, R3 the tap stage, R2 a dummy inverter of the same size, so the three nodes see the same gate load. Each ring node and TAP carries a 3 fF wire load.
- Buffer. First inverter at the ring inverter's size (6 and 3 um), second inverter pfet 4 um, nfet 2 um, L = 0.15, for the divider and the duty corrector.
- Tap. Same four devices as a ring stage on the same PB and NB, with its own bank on the same BAND bits, so its edge follows the ring's in every band.

## Sizes

| device | W / L (um) | reason |
| --- | --- | --- |
| MP1-3, MPT | 6 / 0.15 | inverter pull-up, minimum length for band 0 speed, wide against the fixed loads |
| MN1-3, MNT | 3 / 0.15 | inverter pull-down |
| MPS1-3, MPST | 24 / 0.35 lvt | starving pfet, 1:6 of MPD, low Vt keeps PB near 1 V |
| MNS1-3, MNST | 9 / 0.3 | starving nfet, 1:6 of MND |
| MPD, MPN | 4 / 0.35 lvt | reference diode and its copy |
| MND | 1.5 / 0.3 | nfet diode for the starving nfets |
| MFL | 5 / 1 | 25 uA floor from NBIAS, sets the bands' bottoms |
| MV | 10 / 0.5 lvt | V-to-I, wide for a small Vgs change |
| RV | 1 / 48 res_high_po | degeneration, sets Kvco |
| MV2 | 1 / 6 | square-law slope in the upper window |
| MS*0..3 | 0.42, 0.42, 0.6, 1.0 / 0.15 | bank switches |
| C*0..3 | 1.3 x 1.3, MF 1, 2, 4, 8 | bank units |
| RP*0..3 | res_xhigh_po 0.35 / 34 | 0.25 MOhm plate DC path, about 7 ns on 8 units |
| RM1, RM2 | res_high_po 1 / 30.5 | 10 kOhm each, MID holds near 0.7 V with 12 plates on |
| CMID | cap_mim_m3_1 5 x 5 | bypass on MID |
| MB1P / MB1N, MDP / MDN | 6 / 3, L = 0.15 | buffer input and dummy, balance R1 and R2 against the tap on R3 |
| MB2P / MB2N | 4 / 2, L = 0.15 | CK driver |

## Unit bench

`benches/unit/vco.sp` takes NBIAS from the reference diode on a 20 uA bench source, loads CK with two inverters (nfet 1 um, pfet 2 um, L = 0.15) and TAP with a sampler switch held on into 25 fF plus one inverter (nfet 0.5 um, pfet 1 um). The vco alone is on VDD, so its current excludes the loads and the reference. Frequency comes from 8 periods of CK after 4 rising edges. The tap slope is the mean slope over the central 20% of its swing. The tap lag is TAP's rising mid-crossing minus CK's rising 0.9 V crossing, wrapped to half a period. About 30 s of CPU per corner.

## Figures at tt

From `python3 -m dryss.unit vco tt` (what `make unit CELL=vco CORNER=tt` runs) on the schematic after the range change
of band_overlap.md. The vco current includes the MID divider (90 uA) and the plates' paths to it.

| point | band | VCTRL (V) | f (GHz) | vco current (uA) | power (mW) | tap swing (V) | tap slope (V/ps) | tap lag (ps) | lag / period |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| near 1.2 GHz | 2 | 0.846 | 1.177 | 580 | 1.04 | 1.72 | 0.0062 | -78 | -0.092 |
| 0.6 GHz | 12 | 0.900 | 0.597 | 574 | 1.03 | 1.70 | 0.0030 | -83 | -0.050 |
| band 0, low edge | 0 | 0.504 | 1.160 | 475 | 0.85 | 1.68 | 0.0054 | -77 | -0.090 |
| band 0, high edge | 0 | 1.296 | 1.807 | 749 | 1.35 | 1.76 | 0.0119 | -78 | -0.141 |
| band 15, low edge | 15 | 0.504 | 0.362 | 439 | 0.79 | 1.73 | 0.0017 | -77 | -0.028 |
| band 15, high edge | 15 | 1.296 | 0.664 | 719 | 1.29 | 1.72 | 0.0037 | -82 | -0.054 |

- Near 1.2 GHz the vco draws 580 uA (1.04 mW), against 539 uA (0.97 mW) at 1.176 GHz before the change, from the same
  bench. The budget is 3 mW.
- Kvco at the first point (band 2, VCTRL 0.806 to 0.886 V): 826 MHz/V, against 506 MHz/V before the change. The bands
  are wider, so the loop's gain at a given frequency is higher.
- TAP rises about 78 ps before CK near 1.2 GHz, because CK goes through two inverters after R1 and TAP through one starved stage from R3.
- The tap slope per radian is about 0.84 V/rad near 1.2 GHz and 0.80 V/rad at 0.6 GHz, so dV/dphi stays a fixed share of the swing.

## Band plan at tt

From `build/vco_range/run.py final_edges tt` on the schematic (band_overlap.md names the script): every band at the
window's edges on the tuning bench's loaded-oscillator deck. Span is against the band centre, overlap against the next
lower band.

| band | f at 0.28 VDD (GHz) | f at 0.72 VDD (GHz) | span | overlap |
| --- | --- | --- | --- | --- |
| 0 | 1.175 | 1.838 | 44.0% | 41.7% |
| 1 | 1.036 | 1.664 | 46.5% | 48.4% |
| 2 | 0.931 | 1.537 | 49.1% | 50.7% |
| 3 | 0.835 | 1.402 | 50.7% | 59.0% |
| 4 | 0.770 | 1.327 | 53.2% | 58.1% |
| 5 | 0.699 | 1.217 | 54.1% | 61.5% |
| 6 | 0.640 | 1.129 | 55.2% | 63.5% |
| 7 | 0.590 | 1.047 | 55.8% | 67.3% |
| 8 | 0.553 | 0.988 | 56.4% | 66.8% |
| 9 | 0.515 | 0.923 | 56.8% | 68.3% |
| 10 | 0.481 | 0.867 | 57.3% | 69.8% |
| 11 | 0.452 | 0.816 | 57.6% | 71.6% |
| 12 | 0.426 | 0.775 | 58.1% | 72.2% |
| 13 | 0.403 | 0.734 | 58.2% | 72.8% |
| 14 | 0.381 | 0.697 | 58.6% | 74.3% |
| 15 | 0.362 | 0.664 | 58.8% |  |

The tt range is 0.362 to 1.838 GHz. The bands span 44 to 59% at tt against the 28% that ss needs, because the ring
compresses less at tt and in the slower bands.

Kvco deviation of band 0, the local slope between eight points over the middle 70% of the window against the chord
between its ends, from the runs of attempt 10 in band_overlap.md:

| corner | band 0 (GHz) | span | chord (GHz/V) | Kvco deviation | run |
| --- | --- | --- | --- | --- | --- |
| tt | 1.175 to 1.838 | 44.0% | 0.882 | -7.1 .. +4.9% | l_rv48_f5_x15 |
| ss | 1.080 to 1.476 | 31.0% | 0.552 | -11.5 .. +5.8% | n_rv48_x15 |
| ff | 1.371 to 2.389 | 54.2% | 1.288 | -6.7 .. +3.9% | m_rv48_x15 |

Band 0 is the band that compresses most. The slower bands were not swept for Kvco here. At ss band 0 misses the plan's ±8%. Before the change it read -7.3 .. +5.0% there (run base_b0), so the wider range costs linearity at the top of band 0 at ss, and this is not mended yet.

## Corners

From `python3 -m dryss.unit vco tt|ss|ff` on the schematic after the range change. The figures before it, from the
same bench with the plate DC paths, are in brackets.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| band 2 at 0.47 VDD (GHz) | 1.177 (1.176) | 1.011 (0.980) | 1.468 (1.482) |
| Kvco there (MHz/V) | 826 (506) | 551 (292) | 1210 (819) |
| power there (mW) | 1.04 (0.97) | 0.87 (0.80) | 1.34 (1.23) |
| band 0 at 0.72 VDD (GHz) | 1.807 (1.756) | 1.449 (1.396) | 2.334 (2.269) |
| band 15 at 0.28 VDD (GHz) | 0.362 (0.359) | 0.310 (0.288) | 0.454 (0.466) |
| band 12 at 0.50 VDD (GHz) | 0.597 | 0.474 | 0.812 |
| tap swing at the band 2 point (V) | 1.72 (1.62) | 1.59 (1.50) | 1.79 (1.66) |
| tap lag at the band 2 point (ps) | -78 (-63) | -116 (-102) | -52 (-38) |

0.6 to 1.2 GHz stays inside the band edges at ss and ff. The 0.6 GHz point moved from band 10 at 0.53 VDD to band 12 at
0.50 VDD, because the wider bands put band 10 at 0.70 GHz there. The tuning bench gives the overlaps at ss
(band_overlap.md).

## Design failures met

- Band 0 ran at 0.65 GHz with L = 0.3 inverters and 2 x 2 um MIM units. The units were far too large for the node, and the longer inverters were too slow. We cut the units to 1.3 x 1.3 um and took the inverters to L = 0.15. The starving devices stay long.
- The tuning current stopped rising above VCTRL = 1.1 V. A regular pfet diode put PB near 0.5 V, below the V-to-I source, so MV left saturation. We moved the diode, its copy and the starving pfets to pfet_01v8_lvt, which holds PB near 1 V.
- With starving devices much wider than the current needed, 30% more current gave 4% more frequency. We sized the starving devices at 1:4 of the diode so they set the current.
- Kvco deviated by -16 to +17% from the chord. The lvt V-to-I is convex at the bottom of the window and the ring compresses at the top. We widened MV and added the square-law device MV2, which brought it to -5.8 to +6.0%.
- An off bank plate had no DC path. It started at 0 V, dipped below ground on every low swing of its node and charged through the switch's junction for microseconds, so the ring drifted after every start and every band change. After a band step from 7 to 8 at tt the loaded ring sped up by 630 ppm between the first 35 ns after the step and 0.8 to 1.0 us after it, and by 208 ppm between 0.2 to 0.4 us and 0.8 to 1.0 us. We gave every switched plate a resistor to MID (see Design).
- A single 0.5 MOhm res_xhigh_po strip on each plate cut band 0 at the top of the window from 1.847 to 1.614 GHz at tt and from 1.487 to 1.268 GHz at ss, because the kit's model puts half of the strip's 2.2 fF of parasitic on the plate. Four legs of 17 um in series held band 0 at 1.783 and 1.425 GHz, but the kit's res_xhigh_po body is a voltage-dependent expression, and the 64 legs made a 40 ns run of the vco take 16.0 s of analysis against 2.65 s without them. One strip of 0.25 MOhm per plate gives 1.761 and 1.399 GHz in 6.3 s, and we kept it. With it the band step from 7 to 8 settles within the first 35 ns: the ring then moves 3 ppm at tt and 70 ppm at ss, and under 1 ppm between 0.2 to 0.4 us and 0.8 to 1.0 us.

- The bands at ss spanned only 17 to 23% of their centres, and band 0 overlapped band 1 by 2.30% (review finding L6). The floor (about 43 uA) was close to the tuning current at the window's top (33 uA at ss), and 36 squares of degeneration alone moved band 0's top at ss by 3.3% because the ring compresses there. We cut the floor to 25 uA and the degeneration to 48 squares, and widened the ring's inverters and starving devices by half so that band 0 stays above 1.2 GHz at ss with doubled wire loads. band_overlap.md gives the attempts and their runs.

The figures of the last two items come from a 40 ns run of the vco at the top of band 0 with a CK load and a tracking sampler on TAP, and from a 1.2 us run with a band step from 7 to 8 at 200 ns, at VCTRL = VDD/2, built beside the unit bench. They are not make targets. The settle bench's band_settle figure covers the band step in every corner's run.

## Hazards for integration

- Ring inverters are at L = 0.15, not twice the minimum. Band 0 needs the speed. Only the starving devices are long, so the flicker-noise estimate must use the drawn sizes.
- Kvco at the band 2 point moves from 551 MHz/V at ss to 1210 MHz/V at ff (292 to 819 before the range change). The lvt threshold of MV and the square-law device MV2 both shift with the corner. The trim must span this, and the loop's gain stack must be redone with these figures.
- TAP leads CK by 52 to 116 ps over the corners at the band 2 point.
- NBIAS sees the gate of MFL, 5 / 1 um, 1.25 times the reference diode.
- An extracted ring will run slower than these figures. The 3 fF wire loads are estimates. With them doubled, band 0 at the window's top at ss runs at 1.348 GHz (band_overlap.md, attempt 10).
- Band 0's Kvco at ss falls 11.5% below its chord at the top of the window, outside the plan's ±8% (Band plan at tt).
