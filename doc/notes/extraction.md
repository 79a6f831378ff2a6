# The drawn oscillator and its extraction

The whole vco is drawn in Magic by layout/vco.tcl (`make drawing`) and signed off on its own by signoff/vco.toml:
DRC in Magic and KLayout, LVS in Netgen against the schematic's netlist, capacitance extraction and the row vco_top.
The benches of the core simulate the extracted vco through its layout key in signoff/dryss.toml. Every figure here
names its run. "Extracted" means Magic's capacitance-only extraction of the drawn cell, as signoff makes it;
"schematic" means the bare schematic, which no longer carries any stand-in or wire load.

## Sources of the printed figures

Every command bench prints, after its figures, one line "source of NAME: WORDS" for each of them from the table in
dryss/sources.py, and fails without printing a figure when one has no entry. The table holds four sources: model,
schematic with the extracted vco, extracted vco alone, and RTL around the model. The transistor figures of the benches
that hold the core are the schematic with the extracted vco. The trim bench holds only the bias and the sscp and takes
the same words, since every block it holds is its schematic. Bandwidth, peaking and every figure named model_ are the
model's, lock time and the logic bench's counts are the RTL around the model, and the settle bench's parasitic sums on
R1 to TAP are the extracted vco alone. Jitter reads "model estimate from .noise and the ISF on the schematic with the
extracted vco", and step_error_pct "model against the schematic with the extracted vco". The tuning bench's bias
margins add that their operating point comes from the vco's own schematic. A figure at one N (phase_pp_n12_ps) takes
the source of its name without the N. The parameter sets and the jitter spectra carry the same words with their bench,
corner and commit. The run's cpu_seconds and analysis_seconds carry no source, and the flow's figures have none yet,
because the routed logic is none of the four. signoff's values.csv says "schematic" for every row, so the datasheet
takes its labels from this table.

## What is drawn

| cell | holds | size (um) |
|---|---|---|
| vco_stage, four times | one ring stage or the tap with its starving devices, degeneration, four bank switches, 15 MIM units and four plate resistors | 24.32 x 69.39 |
| vco_clock | the CK buffer on R1 and its dummy on R2, as columns of single-finger devices | 25.9 x 12.6 |
| vco_pbias | the floor with its degeneration, the V-to-I, the PB and NB diodes, drawn as the stages draw their mirrors | 24.5 x 56.4 |
| vco_filter | the ring bias's reference, its 45 x 45 um MIM filter, RF in 14 segments, the bypass gates and their delay | 103.1 x 50.0 |
| vco_mid | the mid-supply divider for the plate resistors and its MIM | 19.0 x 14.9 |

- The four stages abut in a row, IN to OUT on metal2. R1 and R2 drop on metal4 into the clock cell under the row,
  and R3 rises at the tap's input and comes back through the row on metal4, 2.9 um under the MID bus, to the first
  stage's input. PB and NB come up left of the row from the floor cell to their buses.
- The bias cells sit under the clock cell, the mid-supply cell over the first stage. VDD runs down the left side and
  VSS down the right.
- The cell is 20818 um² (its bounding box, signoff's area_vco, stretch row). Every port and every net that a bench
  probes (R1 to R3, the plates, PB, NB, VG, VREF, MID) carries the schematic's name in the top cell.
- MIM units are 1.65 um square (1.5 um before band_order missed at ff, below), and the CK buffer's first stage and
  its dummy are 8/4 um (16/8 before vco_top's margin at ss, below).

## Where the capacitance sits

Extracted vco (`signoff extract signoff/vco.toml vco`, then `python3 -m dryss.layout`), in fF:

| net | to VSS and substrate | to its own plates | to other nets | total | largest couplings |
|---|---|---|---|---|---|
| R1 | 7.66 | 6.47 | 8.67 | 22.80 | PS1 2.66, VDD 2.30, NS1 1.34 |
| R2 | 7.63 | 6.47 | 8.75 | 22.85 | PS2 2.66, VDD 2.30, NS2 1.34 |
| R3 | 11.92 | 6.41 | 9.10 | 27.43 | PS3 2.68, VDD 2.16, NS3 1.34 |
| TAP | 4.50 | 6.39 | 5.85 | 16.73 | PST 2.66, NST 1.34, VDD 1.29 |

- A ring node carries 23 to 27 fF of wiring, close to the schematic's former stand-in (18 fF and 8.6 fF of plate
  coupling, 26.6 fF).
- R3 carries its return wire, 4.6 fF more than R1. R1 and R2 carry their drop into the clock cell, 3.2 fF more to
  VSS than the tap, which drives the sampler alone.
- The plate couplings (6.4 fF) load the node through the off switches at band 0.

## Extracted against schematic

Band 0 at the window's top and band 15 at its bottom, GHz, from the tuning bench at each corner, extracted
(`python3 -m dryss.bench tuning --corner C`) and bare schematic (`signoff sim signoff/dryss.toml tuning --corner C
--schematic`), work-tree runs of the design as committed:

| corner | band 0 top, extracted | schematic | ratio | band 15 bottom, extracted | schematic | ratio |
|---|---|---|---|---|---|---|
| tt | 1.736 | 2.563 | 0.68 | 0.234 | 0.283 | 0.82 |
| ss | 1.397 | 2.084 | 0.67 | 0.212 | 0.255 | 0.83 |
| ff | 2.381 | 3.478 | 0.68 | 0.291 | 0.371 | 0.79 |

- The ring's own devices set more of the node at band 15, where the bank's MIM units are switched in, so the
  wiring costs it less.
- On the bare schematic the bands no longer keep their order at ss (a band step of -1.4%), because the bank's
  switched share of a node is larger there than on the drawn ring. The benches no longer simulate the schematic's vco.

## vco_top and range_high at ss

The row vco_top asks band 0 at the window's top to pass 1.2 GHz on the vco alone, its CK and TAP loaded by kit
devices sized as the divider's, sampler's and dcc's inputs (benches/vco_top.sp, `signoff run signoff/vco.toml`).

| attempt | change | vco_top tt, ss, ff (GHz) | R1, R2, R3 totals (fF) |
|---|---|---|---|
| 1 | first assembly: clock cell above the row, R1 and R2 rising 46 um to it, R3's return over the top cells | 1.450, 1.168, 1.983 | 25.9, 26.0, 35.4 |
| 2 | clock cell under the row, where R1 and R2 drop 23 um, and R3's return inside the row under the MID bus | 1.513, 1.219, 2.070 | 24.6, 24.6, 26.4 |
| 3 | MIM units from 1.5 to 1.65 um, for band_order at ff | 1.500, 1.208, 2.051 | 25.5, 25.6, 27.4 |
| 4 | the CK buffer's first stage and its dummy from 16/8 to 8/4 um | 1.729, 1.393, 2.370 | 23.4, 23.4, 27.4 |
| 5 | R1's and R2's metal4 ends at the clock cell's gate bars, without the stubs under them | 1.738, 1.400, 2.383 | 22.8, 22.9, 27.4 |

- The second attempt met the row at every corner, and the third left 0.7% of margin at ss, with range_high at
  1.206 GHz in the tuning bench. Each ring node drove a ring stage and one more inverter of the ring's size, for
  equal loads. Half that inverter on R1 and R2 is still twice the gate of MB2, which it drives alone, and it gave
  band 0 15% at ss. R3 now carries more gate than R1 and R2.

## band_order at ff

The least step between adjacent bands' centres fell to 1.89% at ff on the extracted ring (band 14 to 15, and 2.23% at
10 to 11), against the project row's 2%, because the extracted node is heavier than the stand-in and one unit is a
smaller share of it. Units of 1.65 um instead of 1.5 um took it to 2.25% at ff (`python3 -m dryss.bench tuning
--corner ff` on a work-tree copy), with band 15 at 0.261 GHz.

## fmax_doubled_wires

The settle bench's doubled-wire case now doubles the extracted parasitic capacitance on R1, R2, R3 and TAP, about
25 fF a node, which is a far heavier case than the doubled 3 fF wire estimate that it stood in for before the ring was
drawn. Band 0 then read 0.984 GHz at ss with the 1.5 um units and the 16/8 buffer (`make settle CORNER=ss`), and
reads 1.131 GHz with the design as committed. A ring that passed 1.2 GHz with its extracted load doubled would need
6% more speed at ss, which we have not found without new inverter sizes and a new jitter estimate, so the row stays
pending.

## Folded fingers and joined segments

signoff's extraction gives each finger of a device as a transistor of its own, 146 against the schematic's 60, and
each segment of a poly resistor as a resistor of its own, 63 against 33. The tuning bench at ss took 185 s of CPU on
it against 119 s on the schematic (work-tree runs, the machine loaded alike). `python3 -m dryss.layout --fold` writes
signoff's extraction again as the benches simulate it (build/layout/vco.spice, the layout key's `extracted`), which
signoff checks against the schematic and its own capacitance.

- Fingers of one model, W and L between the same nets become one device with m, each net's junction area and
  perimeter shared evenly among them. In BSIM4 that is the same device, so the fold changes no figure: band 0 at the
  window's top at ss read 1.20838 GHz on signoff's netlist and on the folded one (2.5 ppm apart), and 0.54224 GHz
  at the bottom on both, in one deck (1.5 um units).
- Series segments of one resistor become one resistor of their summed length, where the net between two segments
  touches nothing else and is no port, and identical parallel resistors one with m. The parasitic capacitance of
  an inner net moves to the chain's two ends in proportion to its place along it. This takes RF's 14 segments, RD's 8
  and RM1's and RM2's 5 each to single resistors. Each segment of the kit's poly resistor has a voltage-dependent
  body that ngspice evaluates at every iteration, and with the fingers folded alone the first clean-clone run took
  135 CPU minutes. Band 0 at the window's top at ss read 1.3885255 GHz with the segments and 1.3885237 GHz with them
  joined (1.3 ppm), in one deck of 60 ns that took 9.5 to 10.5 s of CPU with the segments, 7.2 to 7.6 s joined and
  6.9 to 7.1 s on the bare schematic, on an idle machine.
- The operating point of the tuning deck at ss once landed on the folded netlist with VG at 6.55 V and VREF at
  0.57 V, and the ring ran from that bias. The decks now give VG and VREF a .nodeset at 0.6 of VDD, near where they
  settle at every corner.
