# Stand-in load of a ring node from one extracted stage

Before the inverter length and the ring's power are chosen, the design review (D3) asks for one ring stage with its
bank column drawn and extracted, and for its extracted load a node, with margin, as the stand-in for the drawn ring.
We drew that stage in Magic (layout/vco.tcl, cell `vco_stage`) and extracted its capacitance. Every figure here comes
from the extracted layout of one stage, not of the whole ring, from `make stand-in` (Magic 8.3.629, sky130A tech,
capacitance only, `ext2spice cthresh 0`).

## What we drew

One stage as in the schematic's ring stage 1 and its bank, with the source degeneration resistors. The sizes are Tcl
variables at the top of layout/vco.tcl, named after these devices.

| device | kit device | W / L (um) | drawn as | terminals |
|---|---|---|---|---|
| RPS | res_high_po | 2 / 0.8 | one strip, body on the substrate | VDD, PSOURCE |
| MPS | pfet_01v8_lvt | 120 / 0.35 | 12 fingers of 10 | gate PB, PSOURCE to PS |
| MP | pfet_01v8 | 16 / 0.15 | 1 finger | gate IN, PS to OUT |
| MN | nfet_01v8 | 8 / 0.15 | 1 finger | gate IN, NS to OUT |
| MNS | nfet_01v8 | 24 / 0.3 | 4 fingers of 6 | gate NB, NS to NSOURCE |
| RNS | res_high_po | 2 / 0.51 | one strip | NSOURCE, VSS |
| C0 to C3 | cap_mim_m3_1 | 1.5 x 1.5, 1, 2, 4 and 8 units | top plate on OUT, bottom plate on S0 to S3 | as XC10 OUT S0 to XC13 OUT S3 |
| MS0 to MS3 | nfet_01v8 | 0.42, 0.56, 1.06, 2.12 / 0.15 | 1 finger | gate BAND0 to BAND3, S0 to S3 to VSS |
| RP0 to RP3 | res_xhigh_po | 0.35 / 34 | four strips in one guard ring | S0 to S3, MID |

- The ring node takes the MiM's top plate (capm, reached from metal4) and each switched plate net its metal3 bottom
  plate, so the bottom plate's parasitic sits on the plate side, in series with the off switch. The kit's Magic
  extraction writes the capm plate as the device's first pin, so the caps come out as `OUT S0` to `OUT S3`.
- RNS is drawn at L 0.51 for 0.3. The kit's generator stops at 0.5, and at 0.5 the body between its contacts is
  0.34 um long, which Magic flags against the 0.35 um width rule (poly.1a).
- The stage is 27.56 x 59.39 um in three columns. The inverter stack sits on the left, from VSS up RNS, MNS, MN, MP,
  MPS and RPS, each transistor in its own guard ring. The inverter column sets the stage's height. The four switches
  and the bank are in the middle, the plate resistors on the right.
- Each bit is one column of units 0.84 um apart (capm.2a) on one metal3 plate, 0.14 um around them (capm.3), bits 0
  to 3 from the left. The 15 units are 33.8 um² of MiM. At 1.3 um they were 25.4 um² on 47.5 um² of plate, against 100.5 um² of plate in the first drawing. We paint
  the units with the generator's cap and contact sizes, because its cells carry a bottom contact each and so a plate
  four times the MiM area. Plates stand 1.2 um apart and the lowest unit 1.34 um above the tracks, so that a unit
  keeps 1.34 um from another net's metal3 (capm.11).
- Each plate drops to its metal3 track below the bank on metal2. The tracks join each plate to its switch's drain
  and its resistor.
- The stage tiles. VDD, VSS, PB and NB (metal1), BAND0 to BAND3 (metal2) and MID (metal3) run across it. IN enters on
  metal2 at the left edge and OUT leaves at the same height at the right edge. Between the drains and the right edge
  OUT climbs to metal4 on each side of the bank and crosses the top plates there.
- Magic's DRC (style drc(full)) finds 0 errors.
- The extracted netlist has the stage's devices at these sizes. MPS and MNS come out as their fingers, the plate
  resistors as the kit's fixed-width res_xhigh_po_0p35, and RPS and RNS with their bodies on VSS.

## Extracted capacitance by net

Parasitic capacitors only, since the device models carry their own gate, junction and MiM capacitance. "To VSS"
includes the substrate, which the guard rings tie to VSS.

| net | to VSS (fF) | to other nets (fF) | total (fF) | largest couplings (fF) |
|---|---|---|---|---|
| OUT | 2.24 | 11.39 | 13.63 | S3 2.97, PS 2.66, S2 1.50 |
| IN | 0.75 | 1.11 | 1.86 | OUT 0.47, VDD 0.27, PS 0.22 |
| PS | 0.52 | 23.91 | 24.43 | PSOURCE 14.50, PB 3.93, OUT 2.66 |
| NS | 1.10 | 5.59 | 6.69 | NSOURCE 3.27, OUT 1.34, NB 0.80 |
| S0 | 2.03 | 2.95 | 4.99 | S1 1.99, OUT 0.35, BAND3 0.11 |
| S1 | 1.20 | 5.15 | 6.35 | S2 2.00, S0 1.99, OUT 0.73 |
| S2 | 1.37 | 6.10 | 7.47 | S3 2.17, S1 2.00, OUT 1.50 |
| S3 | 2.56 | 5.75 | 8.31 | OUT 2.97, S2 2.17, BAND3 0.13 |

## Where it sits

| part of OUT | fF | where |
|---|---|---|
| to VSS | 2.24 | the drain strips, the metal2 from the drains to the left stack and from the right stack to the edge, the metal4 across the bank's gaps |
| to S0, S1, S2, S3 | 0.35, 0.73, 1.50, 2.97 | the metal4 on each unit and between the units, over its bit's plate |
| to other nets | 5.83 | MP's and MN's source strips beside the drains (PS 2.66, NS 1.34), MP's drain over its n-well, IN 0.47 |

- OUT to VSS fell from 5.84 fF in the first drawing to 2.24 fF, since OUT no longer carries the metal3 plates.
- Bit 0, a single unit with no strap, couples 0.35 fF, about what each unit shows across the bank. So nearly all of
  the plate coupling is the metal4 on a unit seen against the bottom plate, which Magic counts although the top
  plate lies between them. The figures to the plates are high.
- The couplings to PS and NS grow with MP's and MN's widths. Against the first drawing (MP 6, MN 3 um) they are
  about 2.5 times larger.
- IN's 1.86 fF is the metal1 strap between the two gates and the metal2 stub to the left edge.

## Stand-in a ring node

A ring node carries one stage's drains and bank and the next stage's gate wiring, so its stand-in is OUT plus IN.
We split it in two. (a) is all of OUT and IN except OUT's couplings to the plates, and loads the node at every code.
(b) is OUT's coupling to each plate, which loads the node through that plate's switch. Both carry a margin of 1.5
and are rounded up.

| | (a) to VSS, fF a node | (b) to S0, S1, S2, S3, fF a node |
|---|---|---|
| this drawing, extracted | 9.94 | 0.35, 0.73, 1.50, 2.97 |
| this drawing, x 1.5 | **15** (14.91) | **0.6, 1.2, 2.3, 4.5** (0.52, 1.10, 2.25, 4.46) |
| 1.3 um units, extracted | 9.93 | 0.29, 0.60, 1.22, 2.41 |
| first drawing (bottom plates on OUT, earlier sizes), x 1.5 | 16 (15.45) | 0.5, 1.7, 4.8, 5.7 (0.48, 1.68, 4.70, 5.66) |
| schematic wire load (CW1, CW2, CW3, CWT) | 3 | |

- The benches apply (a) as a capacitor from each ring node to VSS, and (b) as four capacitors from each ring node to
  each of its plates, one a bit.
- The IN to OUT coupling (0.47 fF) appears on both nets, so (a) counts it once from each of the node's two stages,
  with no Miller factor. IN's coupling to the plates is under 0.01 fF and is left out.
- The design review puts band 0's limit at ss at about 10 fF of extracted load a node, worked out at the earlier
  inverter sizes. (a) is 9.94 fF before its margin and 15 fF with it.
- The figure is one stage's. The drawn ring adds the wire from stage 3 back to stage 1 and the wiring to the tap
  stage and the buffer, which this stage does not have.

## The ring's sizes against the stand-in

The vco schematic carries (a) and (b) on R1, R2, R3 and TAP, beside its 3 fF wire loads, and the ring was sized for
them (vco note). With the 13 fF stand-in of the first sizes, band 0 at the window's top at ss ran at 1.389 GHz. The stage was
then drawn again at the ring's final sizes (inverters 16 and 8 um, starving devices 120 and 24 um, switches 0.42,
0.42, 0.8 and 1.6 um), and (a) came to 15 fF, which the schematic now carries. The bank's units then grew from 1.3
to 1.5 um, with switches of 0.42, 0.56, 1.06 and 2.12 um, to hold band 15 at fast and hot (vco note). (a) stayed at
9.94 fF and the couplings to the plates grew by about a fifth, to 0.6, 1.2, 2.3 and 4.5 fF with the margin.

## Doubled wires on the stand-in

The extracted netlist keeps the ring's net names but has no wire-load capacitors of its own name, so the settle
bench's doubled-wire case no longer picks the CW capacitors. It adds a copy of every capacitor card in the vco that
touches R1, R2, R3 or TAP, beside the card, and runs band 0 at the window's top. On an extraction those cards are the
parasitics. On the schematic they are the stand-in (a), its plate couplings (b) and the 3 fF wire load, 26.6 fF a
node, where the case used to double the 3 fF alone. The bank's MIM capacitors are subcircuit instances and stay as
they are.

| band 0 at the window's top (GHz) | tt | ss | ff |
|---|---|---|---|
| 3 fF wire load doubled (clean-clone run of 5f9301e) | 1.640 | 1.337 | 2.211 |
| every capacitor card on the ring's nets doubled | 1.389 | 1.132 | 1.874 |
| every card doubled, but (b) added to ground (scratch) | 1.275 | 1.038 | 1.721 |

From the settle bench's doubled_wires function run alone on the schematic in the work tree of the change (`settle`
bench's function, scratch harness). The second row is what fmax_doubled_wires prints now. The row misses 1.2 GHz at
ss by 6% and stays on signoff/pending with that figure. The stand-in already carries one and a half times the drawn
stage's extracted load, so the case doubles three times that load, and the drawn oscillator's own extraction decides.
We have made no attempt on the ring for it.

## The stand-in retired

The stand-in loads, the plate couplings and the wire estimates left the vco's schematic when the drawn oscillator's
extraction went into every bench that holds the vco (extraction note). The stage cell of this note is now one of the
four stages of the drawn vco, and `make stand-in` went with it.
