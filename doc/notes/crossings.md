# Crossings

The specification asks each block's shortest bench to run once, outside CI, at the crossings its ranges allow: slow
and cold, fast and hot at low supply, and passives against transistors. dryss/corners.py names them, and every bench
takes them as `--corner` (`python3 -m dryss.bench tuning --corner ss_cold`).

| crossing | transistors | VDD (V) | junction (C) | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

So far the vco's tuning bench, the settle bench's ring bias run and the bias cell have run there. The other blocks'
benches have not, and signoff/pending keeps that item.

## Tuning bench

From `python3 -m dryss.bench tuning --corner CROSSING` on the schematic of this note's commit in its work tree (ring
bias with the native precharge switch, bank units of 1.5 um, stand-in load of the drawn stage, no layout). Margins
are the drain-source voltage above saturation at band 0.

| figure | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| lowest band 15 (GHz), range_low at most 0.6 | 0.094 | 0.483 | 0.363 | 0.160 |
| band 0 at the window's top (GHz), range_high at least 1.2 | 1.208 | 1.915 | 1.488 | 2.110 |
| least overlap (%), band_overlap at least 3 | 251.6 | 39.4 | 66.7 | 96.9 (running bands) |
| least span (%) | 116.2 | 37.0 | 54.0 | 70.9 (running bands) |
| least step between band centres (%), band_order at least 2 | 4.63 | 4.14 | 3.95 | none, bands 0 to 2 stall at the bottom |
| stalled points | 0 | 0 | 0 | 3 |
| floor margin, window's bottom and top (V) | 0.825, 0.374 | 0.907, 0.465 | 0.735, 0.313 | 1.163, 0.597 |
| V-to-I margin, window's bottom and top (V) | 1.034, 0.037 | 1.232, 0.190 | 1.106, 0.097 | 1.328, 0.103 |

- range_low, range_high, band_overlap and band_order hold at slow and cold, fast and hot and ss with low passives.
  range_high at slow and cold is the thinnest: band 0 at the window's top runs at 1.208 GHz.
- At ff with high passives, -40 C and 1.89 V, bands 0 to 2 stop oscillating at the window's bottom (0.28 VDD), and
  band 3 starts there at 0.844 GHz. The floor is not the cause, and the cuts in degeneration that cure it cost the
  jitter row its margin (vco note, attempts on the floor). This stays open on signoff/pending.
- The bands at slow and cold span more than their centres, because the floor falls with the bias cell's current
  there while the V-to-I still reaches its full current at the window's top.

## The two ends with the drawn stage's loads

The stand-in load errs on the safe side for band 0 and on the unsafe side for band 15. Band 15 at fast and hot is
therefore checked with the bare extracted stage instead of the stand-in, and band 0 at slow and cold with the
stand-in and its margin. Each figure is a scratch run of 40 ns at the point, with CK's edges after 10 ns, on the
schematic of this note's commit, with the loads edited in a copy of its netlist.

| case | load a ring node and TAP | band 15 at ff_hot, 0.28 VDD (GHz), at most 0.58 | band 0 at ss_cold, 0.72 VDD (GHz), at least 1.2 |
|---|---|---|---|
| bare extracted stage, 1.5 um units | 9.94 fF to VSS, 0.35, 0.73, 1.50 and 2.97 fF to the plates, no wire load | 0.543 | 1.344 |
| stand-in and its margin, with the wire load | 15 fF, 0.6, 1.2, 2.3 and 4.5 fF, and 3 fF | 0.483 (tuning bench) | 1.208 (tuning bench) |
| bare extracted stage, 1.3 um units, before | 9.93 fF, 0.29, 0.60, 1.22 and 2.41 fF, no wire load | 0.668 | |

- With the 1.3 um units of the previous schematic, band 15 at fast and hot ran at 0.668 GHz with the bare stage's load
  (0.667 GHz in the design review's run), 11% over range_low. The 1.5 um units take it to 0.543 GHz.
- The drawn ring adds its own wiring to the bare stage's load, so the extracted ring's band 15 will sit between the
  two rows. The tuning bench runs on the extracted ring when it is drawn.

## Ring bias precharge

From the settle bench's ring bias run alone (`bypass_release` in dryss/settle.py, called from a scratch script on
this note's schematic) at the four crossings with the 64-cycle bias state. The slow and cold case is also the settle
bench's own second case at ss, row bypass_release_cold.

| figure | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| precharge's tail time constant (ns) | 9.5 | 7.5 | 8.2 | 9.0 |
| late switch opens after BYPASS falls (ns) | 98 | 58 | 54 | 104 |
| gate's distance from its reference when BYPASS falls (uV) | 0.01 | 0.04 | 0.03 | 0.01 |
| ring's move from the first band count to the end of the trim (ppm), at most 100 | 6.7 | 14.5 | 12.7 | 7.8 |

- The settle bench's slow-and-cold case first stopped in its sensitivity runs: with the 1.5 um units band 8 at preset a
  runs near 0.15 GHz there, and the 20 ns coarse run gave three edges. It now falls back to the longer coarse runs
  that the tuning bench uses for a slow ring (`longer_coarse_frequency` in dryss/decks.py).
- The first cut's transmission gate left the capacitor 12.5 mV short at slow and cold after the 16-cycle state
  (15650 ppm), and 98 uV short after 64 cycles (354 ppm), with a tail of 141 ns. The native switch finishes it in
  under 10 ns there (vco note, attempts on the release).

## Attempts on range at the crossings

The first cut of the ring (K8 in the design review) bottomed at 0.654 GHz at fast and hot, and its tuning bench
stopped at slow and cold. Each row below is a schematic run of the tuning bench at that crossing.

| attempt | change | ff_hot, band 15 at the bottom (GHz) | ss_cold, band 0 at the top (GHz) |
|---|---|---|---|
| 1 | own ring bias, 1:1 mirrors, starving pfets 80 um, stand-in 13 fF | 0.586 | 1.202 |
| 2 | stand-in 15 fF after the stage was drawn at the ring's sizes, bank switches 0.8 and 1.6 um | 0.555 | 1.161 |
| 3 | starving pfets and PB diode 120 um, floor a quarter lower, reference at the floor's size | 0.579 | 1.219 |
| 4 | bank units 1.5 um with switches of 0.42, 0.56, 1.06 and 2.12 um | 0.483 (0.543 with the bare stage's load) | 1.208 |

The 120 um pfets alone, with the floor of attempt 2, gave 1.231 GHz at slow and cold and 0.655 GHz at fast and hot,
so attempt 3 took the floor down with them.

## Bias cell at slow and cold

The tuning bench's slow and cold run first stalled with its operating point near zero current: the bias cell did not
start. In a scratch run of the cell alone after a 20 ns supply ramp, PBIAS and NBIAS sat near 0.58 V with START high
for 2 us. The start-up device M7 ran from PBIAS to NBIAS, so its kick needed a pfet's and an nfet's gate voltage in
series, about 1.9 V there. M7 now pulls PBIAS to VSS. The cell then starts at every corner and crossing, with NBIAS at
0.791 V at ss, -40 C and 0.776 to 0.788 V elsewhere, as before (bias note).

## Range at the crossings on the extracted ring

The tuning bench at each crossing on the drawn vco's extraction (`python3 -m dryss.bench tuning --corner C`, work-tree
runs of the design as committed with the drawn oscillator, 1.65 um bank units and the CK buffer's first stage at
8/4 um).

| crossing | band 0 at the top (GHz) | band 15 at the bottom (GHz) | least band step (%) |
|---|---|---|---|
| ss_cold | 1.2099 | 0.0944 | 3.18 |
| ff_hot | 1.9743 | 0.4924 | 2.65 |
| ss_low_passives | 1.5175 | 0.3640 | 2.37 |
| ff_high_passives | 2.1651 | 0.1610 | bands 0 and 1 stall at the bottom |

- Band 15 at fast and hot stays under 0.6 GHz with the drawn ring's own load, which the stand-in and the bare stage
  only bounded (F4 in the design review).
- Band 0 at slow and cold passes 1.2 GHz by 0.8%, the thinnest margin of the range at any corner or crossing.
- At ff with high passives, -40 C and 1.89 V, band 0 and band 1 still stop at the window's bottom (two stalled
  points, three on the schematic with the stand-in), so E2 stays open as listed.
