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

So far the vco's tuning bench, the settle bench's ring bias run and the bias cell have run there. The other blocks' benches have not, and
signoff/pending keeps that item.

## Tuning bench

From `python3 -m dryss.bench tuning --corner CROSSING` on the schematic of commit 2244cb7 in its work tree (ring bias
of its own, stand-in load of the drawn stage, no layout). Margins are the drain-source voltage above saturation at band 0.

| figure | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| lowest band 15 (GHz), range_low at most 0.6 | 0.110 | 0.577 | 0.425 | 0.191 (bands 4 to 15) |
| band 0 at the window's top (GHz), range_high at least 1.2 | 1.219 | 1.929 | 1.501 | 2.127 |
| least overlap (%), band_overlap at least 3 | 256.5 | 40.2 | 67.7 | 94.6 (running bands) |
| least span (%) | 116.2 | 36.7 | 53.7 | 68.7 (running bands) |
| least step between band centres (%), band_order at least 2 | 4.16 | 2.80 | 3.32 | none, bands 0 to 3 stall at the bottom |
| stalled points | 0 | 0 | 0 | 4 |
| floor margin, window's bottom and top (V) | 0.824, 0.374 | 0.910, 0.465 | 0.732, 0.292 | 1.163, 0.597 |
| V-to-I margin, window's bottom and top (V) | 1.033, 0.037 | 1.234, 0.190 | 1.103, 0.076 | 1.328, 0.103 |

- range_low, range_high, band_overlap and band_order hold at slow and cold, fast and hot and ss with low passives.
  range_low at fast and hot is the thinnest: band 15 at the window's bottom runs at 0.577 GHz against the 0.6 limit
  and the plan's 0.57.
- At ff with high passives, -40 C and 1.89 V, bands 0 to 3 stop oscillating at the window's bottom (0.28 VDD). In a
  40 ns run of band 0 there the ring's swing shrinks over five cycles and R1 settles at 0.81 V. NS1 sits at 0.06 V,
  so the starving nfet is in triode and acts as a source resistor, and the wide inverters then have too little gain
  for three stages. The bias cell's current is lowest there (high passives), so the floor is too, while the
  inverters are strong (fast and cold). Bands 4 to 15 run. This stays open on signoff/pending: the floor cannot rise
  without lifting band 15 at fast and hot above 0.6 GHz, and a floor that tracks the passives less, or narrower
  inverters, are the next things to try.
- The V-to-I keeps 37 mV above saturation at the window's top at slow and cold. Before the starving pfets and the PB
  diode went from 80 to 120 um it sat 21 to 31 mV inside triode there, and band 0 topped out at 1.16 GHz.
- The bands at slow and cold span more than their centres, because the floor falls with the bias cell's current
  there while the V-to-I still reaches its full current at the window's top.

## Ring bias precharge

From the settle bench's ring bias run alone (`bypass_release` in dryss/settle.py, called from a scratch script) at the
two crossings, on the schematic of commit 5912601 in its work tree.

| figure | ss_cold | ff_hot |
|---|---|---|
| precharge's tail time constant (ns) | 78.9 | 7.3 |
| gate's distance from its reference when BYPASS falls | 12.5 mV | 0.5 uV |
| ring's move from the first band count to the end of the trim (ppm), bypass_release at most 100 | 15650 | 3 |

- At slow and cold the bypass gate's reference sits near 0.93 V, where neither of the gate's devices is far above
  threshold, so the capacitor is still 12.5 mV short after the bias state's 320 ns and the ring moves by 1.6% through
  the band search and the trim. The band search and the trim then see a ring whose floor is still rising. This stays open
  on signoff/pending, with the low-Vt gates tried (vco note).

## Attempts on range at the crossings

The first cut of the ring (K8 in the design review) bottomed at 0.654 GHz at fast and hot, and its tuning bench
stopped at slow and cold. Each row below is a schematic run of the tuning bench at that crossing.

| attempt | change | ff_hot, band 15 at the bottom (GHz) | ss_cold, band 0 at the top (GHz) |
|---|---|---|---|
| 1 | own ring bias, 1:1 mirrors, starving pfets 80 um, stand-in 13 fF | 0.586 | 1.202 |
| 2 | stand-in 15 fF after the stage was drawn at the ring's sizes, bank switches 0.8 and 1.6 um | 0.555 | 1.161 |
| 3 | starving pfets and PB diode 120 um, floor a quarter lower, reference at the floor's size | 0.579 | 1.219 |

The 120 um pfets alone, with the floor of attempt 2, gave 1.231 GHz at slow and cold and 0.655 GHz at fast and hot,
so attempt 3 took the floor down with them.

## Bias cell at slow and cold

The tuning bench's slow and cold run first stalled with its operating point near zero current: the bias cell did not
start. In a scratch run of the cell alone after a 20 ns supply ramp, PBIAS and NBIAS sat near 0.58 V with START high
for 2 us. The start-up device M7 ran from PBIAS to NBIAS, so its kick needed a pfet's and an nfet's gate voltage in
series, about 1.9 V there. M7 now pulls PBIAS to VSS. The cell then starts at every corner and crossing, with NBIAS at
0.791 V at ss, -40 C and 0.776 to 0.788 V elsewhere, as before (bias note).
