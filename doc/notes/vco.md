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

- Ring. Each stage is an inverter (pfet 4 um, nfet 2 um, L = 0.15) between a pfet_01v8_lvt starving device (16 um, L = 0.35) and an nfet starving device (6 um, L = 0.3). Stage 1 drives R1 from R3, stage 2 R2 from R1, stage 3 R3 from R2.
- Bias. The pfet_01v8_lvt diode on PB (4 um, L = 0.35) sums a 40 uA floor mirrored from NBIAS and the tuning current. A 1:4 copy feeds every starving pfet. A second copy on an nfet diode (NB) feeds the starving nfets at 1:4.
- V-to-I. An nfet_01v8_lvt (10 um, L = 0.5) with a res_high_po of 52 squares (about 18 kOhm) in its source sets the linear part. A long nfet_01v8 (1 um, L = 6) straight from VCTRL adds a square-law part in the upper half of the window. It offsets the ring's own compression (frequency goes roughly as the square root of the starving current near the band tops).
- Bank. On R1, R2, R3 and TAP, 1, 2, 4 and 8 MIM units of 1.3 x 1.3 um, bottom plate on the node, each switched to VSS by an nfet of 0.42, 0.42, 0.6 and 1.0 um. The switches stay small because their drain capacitance, in series with the off MIM, is what code 0 still sees.
- Plate DC paths. Every switched plate (R1S0 to TAPS3) has 0.25 MOhm of res_xhigh_po to MID, so an off plate swings about MID and never below ground. MID is a divider of two 10 kOhm res_high_po across VDD with a 50 fF MIM bypass. The strip is res_xhigh_po at its minimum width because the kit's model puts half of a strip's parasitic on each end, and res_high_po would need six times the area for the same resistance.
- Loads. R1 carries the buffer's first inverter, R3 the tap stage, R2 a dummy inverter of the same size, so the three nodes see the same gate load. Each ring node and TAP carries a 3 fF wire load.
- Buffer. First inverter at the ring inverter's size, second inverter pfet 4 um, nfet 2 um, L = 0.15, for the divider and the duty corrector.
- Tap. Same four devices as a ring stage on the same PB and NB, with its own bank on the same BAND bits, so its edge follows the ring's in every band.

## Sizes

| device | W / L (um) | reason |
| --- | --- | --- |
| MP1-3, MPT | 4 / 0.15 | inverter pull-up, minimum length for band 0 speed |
| MN1-3, MNT | 2 / 0.15 | inverter pull-down |
| MPS1-3, MPST | 16 / 0.35 lvt | starving pfet, 1:4 of MPD, low Vt keeps PB near 1 V |
| MNS1-3, MNST | 6 / 0.3 | starving nfet, 1:4 of MND |
| MPD, MPN | 4 / 0.35 lvt | reference diode and its copy |
| MND | 1.5 / 0.3 | nfet diode for the starving nfets |
| MFL | 8 / 1 | 40 uA floor from NBIAS |
| MV | 10 / 0.5 lvt | V-to-I, wide for a small Vgs change |
| RV | 1 / 52 res_high_po | degeneration, sets Kvco |
| MV2 | 1 / 6 | square-law slope in the upper window |
| MS*0..3 | 0.42, 0.42, 0.6, 1.0 / 0.15 | bank switches |
| C*0..3 | 1.3 x 1.3, MF 1, 2, 4, 8 | bank units |
| RP*0..3 | res_xhigh_po 0.35 / 34 | 0.25 MOhm plate DC path, about 7 ns on 8 units |
| RM1, RM2 | res_high_po 1 / 30.5 | 10 kOhm each, MID holds near 0.7 V with 12 plates on |
| CMID | cap_mim_m3_1 5 x 5 | bypass on MID |
| MB1P / MB1N, MDP / MDN | 4 / 2, L = 0.15 | buffer input and dummy, balance R1 and R2 against the tap on R3 |
| MB2P / MB2N | 4 / 2, L = 0.15 | CK driver |

## Unit bench

`benches/unit/vco.sp` takes NBIAS from the reference diode on a 20 uA bench source, loads CK with two inverters (nfet 1 um, pfet 2 um, L = 0.15) and TAP with a sampler switch held on into 25 fF plus one inverter (nfet 0.5 um, pfet 1 um). The vco alone is on VDD, so its current excludes the loads and the reference. Frequency comes from 8 periods of CK after 4 rising edges. The tap slope is the mean slope over the central 20% of its swing. The tap lag is TAP's rising mid-crossing minus CK's rising 0.9 V crossing, wrapped to half a period. About 30 s of CPU per corner.

## Figures at tt

From `make unit CELL=vco CORNER=tt` on the schematic with the plate DC paths. The vco current now includes the MID
divider (90 uA) and the plates' paths to it.

| point | band | VCTRL (V) | f (GHz) | vco current (uA) | power (mW) | tap swing (V) | tap slope (V/ps) | tap lag (ps) | lag / period |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| near 1.2 GHz | 2 | 0.846 | 1.176 | 539 | 0.97 | 1.62 | 0.0055 | -63 | -0.074 |
| 0.6 GHz | 10 | 0.954 | 0.603 | 538 | 0.97 | 1.65 | 0.0030 | -71 | -0.043 |
| band 0, low edge | 0 | 0.504 | 1.340 | 481 | 0.87 | 1.60 | 0.0056 | -59 | -0.078 |
| band 0, high edge | 0 | 1.296 | 1.756 | 654 | 1.18 | 1.66 | 0.0093 | -67 | -0.118 |
| band 15, low edge | 15 | 0.504 | 0.359 | 443 | 0.80 | 1.71 | 0.0018 | -62 | -0.022 |
| band 15, high edge | 15 | 1.296 | 0.515 | 613 | 1.10 | 1.70 | 0.0028 | -76 | -0.039 |

- Kvco at the first point (band 2, VCTRL 0.806 to 0.886 V): 506 MHz/V.
- TAP rises about 63 ps before CK near 1.2 GHz, because CK goes through two inverters after R1 and TAP through one starved stage from R3.
- The tap slope per radian is about 0.74 V/rad near 1.2 GHz and 0.79 V/rad at 0.6 GHz, so dV/dphi stays a fixed share of the swing.

## Band plan at tt

From a 16-band sweep run at tt beside the unit bench, with the same loads and 10 VCTRL points across the window per band, on the vco before the plate DC paths. It is not a make target and was not run again. The tuning bench gives the bands of the vco as it stands at the window's edges (README, Results). Span is against the band centre, overlap against the next lower band, Kvco deviation is the local slope over the middle 70% of the window (0.623 to 1.177 V) against the chord between those presets.

| band | f at 0.28 VDD (GHz) | f at 0.72 VDD (GHz) | span | overlap | chord (GHz/V) | Kvco deviation |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 1.388 | 1.851 | 28.6% | 13.9% | 0.614 | -5.6 .. +4.2% |
| 1 | 1.178 | 1.596 | 30.1% | 19.1% | 0.554 | -5.8 .. +4.4% |
| 2 | 1.034 | 1.426 | 31.9% | 19.4% | 0.521 | -5.8 .. +4.4% |
| 3 | 0.904 | 1.256 | 32.5% | 25.1% | 0.467 | -5.7 .. +4.5% |
| 4 | 0.823 | 1.164 | 34.3% | 23.3% | 0.453 | -5.4 .. +4.3% |
| 5 | 0.735 | 1.041 | 34.4% | 25.2% | 0.406 | -5.4 .. +4.4% |
| 6 | 0.666 | 0.947 | 34.8% | 25.8% | 0.373 | -5.5 .. +4.3% |
| 7 | 0.608 | 0.864 | 34.9% | 28.1% | 0.341 | -5.7 .. +6.0% |
| 8 | 0.563 | 0.806 | 35.6% | 27.8% | 0.324 | -5.6 .. +4.3% |
| 9 | 0.520 | 0.744 | 35.5% | 28.4% | 0.298 | -5.6 .. +4.4% |
| 10 | 0.483 | 0.693 | 35.6% | 29.0% | 0.278 | -5.6 .. +4.4% |
| 11 | 0.452 | 0.647 | 35.5% | 29.8% | 0.260 | -5.5 .. +4.4% |
| 12 | 0.425 | 0.610 | 35.8% | 30.0% | 0.246 | -5.6 .. +4.4% |
| 13 | 0.400 | 0.575 | 35.8% | 30.2% | 0.232 | -5.6 .. +4.4% |
| 14 | 0.378 | 0.543 | 35.8% | 30.6% | 0.219 | -5.7 .. +4.3% |
| 15 | 0.358 | 0.515 | 35.8% | | 0.208 | -5.6 .. +4.4% |

The tt range was 0.36 to 1.85 GHz. With the plate DC paths the tuning bench reads 0.359 to 1.774 GHz, 7% short of 1.9 GHz.

## Corners

From `make unit CELL=vco CORNER=tt|ss|ff` on the schematic with the plate DC paths.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| band 2 at 0.47 VDD (GHz) | 1.176 | 0.980 | 1.482 |
| Kvco there (MHz/V) | 506 | 292 | 819 |
| power there (mW) | 0.97 | 0.80 | 1.23 |
| band 0 at 0.72 VDD (GHz) | 1.756 | 1.396 | 2.269 |
| band 15 at 0.28 VDD (GHz) | 0.359 | 0.288 | 0.466 |
| band 10 at 0.53 VDD (GHz) | 0.603 | 0.458 | 0.833 |
| tap swing at the band 2 point (V) | 1.62 | 1.50 | 1.66 |
| tap lag at the band 2 point (ps) | -63 | -102 | -38 |

0.6 to 1.2 GHz stays inside the band edges at ss and ff. The band overlaps and Kvco linearity were not swept here at ss and ff; the tuning bench gives the overlaps (README, Results).

## Design failures met

- Band 0 ran at 0.65 GHz with L = 0.3 inverters and 2 x 2 um MIM units. The units were far too large for the node, and the longer inverters were too slow. We cut the units to 1.3 x 1.3 um and took the inverters to L = 0.15. The starving devices stay long.
- The tuning current stopped rising above VCTRL = 1.1 V. A regular pfet diode put PB near 0.5 V, below the V-to-I source, so MV left saturation. We moved the diode, its copy and the starving pfets to pfet_01v8_lvt, which holds PB near 1 V.
- With starving devices much wider than the current needed, 30% more current gave 4% more frequency. We sized the starving devices at 1:4 of the diode so they set the current.
- Kvco deviated by -16 to +17% from the chord. The lvt V-to-I is convex at the bottom of the window and the ring compresses at the top. We widened MV and added the square-law device MV2, which brought it to -5.8 to +6.0%.
- An off bank plate had no DC path. It started at 0 V, dipped below ground on every low swing of its node and charged through the switch's junction for microseconds, so the ring drifted after every start and every band change. After a band step from 7 to 8 at tt the loaded ring sped up by 630 ppm between the first 35 ns after the step and 0.8 to 1.0 us after it, and by 208 ppm between 0.2 to 0.4 us and 0.8 to 1.0 us. We gave every switched plate a resistor to MID (see Design).
- A single 0.5 MOhm res_xhigh_po strip on each plate cut band 0 at the top of the window from 1.847 to 1.614 GHz at tt and from 1.487 to 1.268 GHz at ss, because the kit's model puts half of the strip's 2.2 fF of parasitic on the plate. Four legs of 17 um in series held band 0 at 1.783 and 1.425 GHz, but the kit's res_xhigh_po body is a voltage-dependent expression, and the 64 legs made a 40 ns run of the vco take 16.0 s of analysis against 2.65 s without them. One strip of 0.25 MOhm per plate gives 1.761 and 1.399 GHz in 6.3 s, and we kept it. With it the band step from 7 to 8 settles within the first 35 ns: the ring then moves 3 ppm at tt and 70 ppm at ss, and under 1 ppm between 0.2 to 0.4 us and 0.8 to 1.0 us.

The figures of the last two items come from a 40 ns run of the vco at the top of band 0 with a CK load and a tracking sampler on TAP, and from a 1.2 us run with a band step from 7 to 8 at 200 ns, at VCTRL = VDD/2, built beside the unit bench. They are not make targets. The tuning bench's band_settle figure covers the band step in every corner's run.

## Hazards for integration

- Ring inverters are at L = 0.15, not twice the minimum. Band 0 needs the speed. Only the starving devices are long, so the flicker-noise estimate must use the drawn sizes.
- Kvco at the band 2 point moves from 292 MHz/V at ss to 819 MHz/V at ff. The lvt threshold of MV and the square-law device MV2 both shift with the corner. The trim must span this.
- TAP leads CK by 38 to 102 ps over the corners at the band 2 point.
- NBIAS sees the gate of MFL, 8 / 1 um, twice the reference diode.
- An extracted ring will run slower than these figures. The 3 fF wire loads are estimates.
