# sspd

## Design

The cell buffers the reference into SCLK, samples the oscillator's tap at SCLK's rising edge, and passes the sample to
VS. VDC is the tap's average.

- Reference buffer. M1 and M2 make A (REF inverted), M3 and M4 drive SCLK, and M5 and M6 make SCLKB.
- Sampler. M13 (nfet_01v8_lvt) and M14 (pfet) form a transmission gate from TAP onto HOLD (C1, 10 fF). It tracks while
  SCLK is low and opens as SCLKB falls, so the sample is taken on SCLK's rising edge. The low-threshold nfet carries the
  gate near mid-rail, where the tap crosses in lock and where a plain nfet and the pfet both conduct poorly.
- Dummies. M15 and M16 sit on TAP with the opposite clocks. Their sizes null the net charge that TAP receives at the
  sampling edge with the 10 fF hold. M17 and M18 are half-size dummies on HOLD, turned on by PH2 after the sampler
  has opened.
- Transfer. PH2 = NOR(A, SCLKB) rises only after SCLKB has fallen and falls as soon as REF falls, before SCLKB rises. M19
  and M20 connect HOLD to VS (C2, 2.6 fF) during PH2 only. VS therefore never sees the tap directly. It holds the last
  sample for the whole reference period, and the sscp input does not follow the 1.2 GHz tap during tracking. The sscp
  reaches only 62% of a VS step within its first pulse, so it could not recover from that swing in time.
- Tap average. R1 (res_high_po_0p35, 74.5 kOhm) and C4 (985 fF) give 73 ns.
- Tap load dummy. M21 and M22 connect a second capacitor equal to C1 (C5, 10 fF) to TAP while SCLK is high, so TAP
  carries the same load in both halves of the reference cycle.

Charge sharing at each transfer moves VS by a fraction C1 / (C1 + C2 + load) of the difference to HOLD, measured at 0.73
with 3 fF of sscp input. In the loop this is a sampled pole at z = 0.27, a few degrees at a 2 MHz bandwidth. C2 was
halved with C1 to keep that fraction. With C1 halved and C2 kept at 1.5 x 1.5 um it measured 0.66 at tt, a pole at
z = 0.34 and about 3 degrees more lag at 1.6 MHz. The sscp's 3 fF input does not scale, so C2 at the kit's 1 um minimum
is as far as the ratio can follow.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | |
| VSS | supply | |
| REF | input | 50 MHz reference from off chip |
| TAP | inout | oscillator tap, sampled and averaged |
| SCLK | output | sampling clock, rail to rail, to the divider's retiming input and the pfd's replica flip-flop |
| VS | output | held sample, to sscp |
| VDC | output | tap average, to sscp |

Internal nodes: A, SCLKB, PH2, PH2B, HOLD, DUMMY_HOLD, N1. A loop bench that starts with the tap running can set an .ic
on the net joined to VDC (a port, so the parent's net name) at the tap's average, and `v(xNAME.hold)`,
`v(xNAME.dummy_hold)` and the VS net at the expected sample, to skip the 73 ns settling.

## Sizes

| device | size | reason |
|---|---|---|
| M1, M2 | pfet 2 um, nfet 1 um, L = 0.15 um | small first stage on REF |
| M3, M4 | pfet 6 um, nfet 3 um | drive 10 fF off cell plus the sampler gates |
| M5, M6 | pfet 4 um, nfet 2 um | fast SCLKB edge sets the sampling instant |
| M7 to M10 | NOR2, pfets 2 um, nfets 0.5 um | PH2, rise not critical |
| M11, M12 | pfet 1 um, nfet 0.5 um | PH2B |
| M13 | nfet_01v8_lvt 2 um | sampler, conducts at mid-rail |
| M14 | pfet 2 um | sampler, upper tap range |
| M15, M16 | nfet_01v8_lvt 0.8 um, pfet 1.5 um | TAP dummies, nfet narrowed from 1.4 um for zero net kick with the 10 fF hold |
| M17, M18 | nfet_01v8_lvt 1 um, pfet 1 um | HOLD dummies, half size |
| M19, M20 | nfet 0.5 um, pfet 1 um | transfer gate |
| C1 | cap_mim_m3_1 2.08 x 2.08 um | 9.9 fF hold, half the first cut's 19.8 fF, halves the sampler's Ron x C (design review L5, C2) |
| C2 | cap_mim_m3_1 1 x 1 um | 2.6 fF, halved with C1 so VS still takes 0.73 of HOLD's difference |
| R1 | res_high_po_0p35, L = 67 um | 74.5 kOhm |
| C4 | cap_mim_m3_1 22 x 22 um | 985 fF |
| C3 | 3 fF | wire load on SCLK |
| M21, M22, C5 | as M13, M14 and C1 (2.08 x 2.08 um) | dummy sampler on TAP while SCLK is high, equal load |

All MOSFETs have L = 0.15 um. 22 MOSFETs.

## Results

Every figure here comes from the schematic in the unit bench, not from the model. The "after" columns are the runs
`make unit CELL=sspd CORNER=tt`, `CORNER=ss` and `CORNER=ff` on the sizes above (folders build/unit/sspd/CORNER,
about 40 s of CPU each). The "before" columns come from the same deck on the first cut's sizes (C1 and C5 3 x 3 um,
C2 1.5 x 1.5 um, M15 1.4 um), run from a copy of the netlist with only those four sizes changed. That run is not a
make target.

The bench drives REF through 50 Ohm with 200 ps edges, and TAP from a 0.3 to 1.5 V trapezoid (edges a third of a ring
period) through 2 kOhm, as a stand-in for the vco's tap stage. SCLK carries 10 fF and VS 3 fF.

- Still tap at 0.9 V: the load on TAP while tracking (ac at 1.2 GHz), the pedestal, and the charge into TAP at the
  sampling edge, at the start of tracking and over a whole reference period.
- Shaped tap at N = 24, 400 ns: SCLK timing, the sampling instant, VS's transfer per cycle and VDC.
- Held slope at N = 24 and 12 (ring period 20 ns / N). A pair of 200 ns runs, the second with the tap 10 ps later,
  gives a first slope. The tap is then moved so that the held sample equals VDC, the lock point, and a second pair there
  gives the figures. The held sample is read on HOLD late in the hold phase, where it equals VS while the sscp conducts.
  The tap's own slope is read the same way at its rising mid-crossing one ring period before the sampling edge. The
  tap's edge shift is its rising mid-crossing at each SCLK edge against the crossing a ring period before, less one
  ring period.

### Held slope at the lock point

| figure | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|
| held dV/dphi at N = 24, V/rad | 0.344 | 0.191 | 0.422 | 0.374 | 0.258 | 0.436 |
| tap dV/dphi at N = 24, V/rad | 0.559 | 0.547 | 0.515 | 0.556 | 0.559 | 0.555 |
| held / tap at N = 24 | 0.62 | 0.35 | 0.82 | 0.67 | 0.46 | 0.79 |
| held dV/dphi at N = 12, V/rad | 0.414 | 0.288 | 0.473 | 0.427 | 0.324 | 0.469 |
| tap dV/dphi at N = 12, V/rad | 0.552 | 0.590 | 0.551 | 0.549 | 0.577 | 0.547 |
| held / tap at N = 12 | 0.75 | 0.49 | 0.86 | 0.78 | 0.56 | 0.86 |
| held dV/dphi, N = 12 over N = 24 | 1.20 | 1.51 | 1.12 | 1.14 | 1.25 | 1.08 |
| held slope at N = 24 / 12, mV/ps | 2.60 / 1.56 | 1.44 / 1.09 | 3.18 / 1.78 | 2.82 / 1.61 | 1.95 / 1.22 | 3.29 / 1.77 |
| tap delay to the lock point, N = 24 / 12, ps | 5 / 0 | -6 / -20 | 3 / 4 | 28 / 26 | 29 / 17 | 21 / 23 |

| spread of the held dV/dphi | before | after |
|---|---|---|
| over tt, ss, ff at N = 24 | 0.191 to 0.422, ±38% | 0.258 to 0.436, ±26% |
| over tt, ss, ff at N = 12 | 0.288 to 0.473, ±24% | 0.324 to 0.469, ±18% |
| over corners and N | 0.191 to 0.473, ±42% | 0.258 to 0.469, ±29% |

The spread is half the range over its middle. The change raised the held slope at ss by 35% at N = 24, cut the
N = 12 excess from 12 to 51% down to 8 to 25%, and narrowed the spread over corners and N from ±42% to ±29%. That is
still far outside the plan's ±8%. A factor for N in the trim table (1.14, taken at tt) leaves the spread over corners
at N = 24, ±26%, which is 18 points over the allowance. The tap's own slope stays between 0.55 and 0.58 V/rad, so the
loss is the sampler's, and mostly at ss.

- The sampler lags less after the change, so the loop locks with the tap 18 to 38 ps later against REF (the last
  row). The lock-point offset e0 of the loop bench moves with it.
- Read on HOLD 10 ps after SCLK's rising 50% crossing, as the loop bench reads its held sample, the slope at N = 24 is
  3.37 mV/ps at tt and 2.26 at ss, 19% and 16% above the value that VS carries (2.82 and 1.95). HOLD has not settled
  then. Same deck with that read added, at tt and ss, not kept.

### Other figures

| figure | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|
| load on TAP while tracking, at 1.2 GHz and 0.9 V, fF | 37.5 | 42.6 | 32.5 | 26.7 | 30.5 | 23.2 |
| pedestal (VS less a still 0.9 V tap), mV | 14.2 | 2.9 | 24.2 | 8.1 | -3.6 | 17.8 |
| net charge into TAP at the sampling edge, fC | 0.43 | 0.25 | 0.51 | -0.02 | -0.17 | 0.09 |
| net charge into TAP when tracking starts, fC | -0.53 | -0.35 | -0.60 | -0.07 | 0.10 | -0.17 |
| net charge into TAP per reference period, fC | -0.115 | -0.148 | -0.099 | -0.097 | -0.106 | -0.088 |
| TAP step at the sampling edge, peak to peak, mV | 75 | 84 | 75 | 87 | 89 | 92 |
| TAP step when tracking starts, peak to peak, mV | 122 | 95 | 151 | 115 | 90 | 137 |
| tap edge shift at the sampling edge, N = 24 / 12, ps | -6.2 / -11.0 | -0.7 / -0.8 | -10.1 / -18.5 | -8.0 / -14.0 | -4.6 / -5.9 | -11.1 / -20.0 |
| tap edge shift when tracking starts, N = 24 / 12, ps | 4.5 / 15.2 | 1.9 / 1.9 | 9.1 / 20.3 | 5.1 / 16.6 | 2.7 / 6.7 | 9.7 / 19.9 |
| VS transfer per cycle | 0.740 | 0.742 | 0.735 | 0.730 | 0.729 | 0.722 |
| REF 50% to SCLK 50% rising, ps | 130 | 155 | 109 | 129 | 155 | 109 |
| SCLK rise / fall, 10 to 90%, ps | 74 / 56 | 109 / 79 | 56 / 44 | 73 / 55 | 108 / 78 | 56 / 43 |
| SCLK duty, % | 50.1 | 50.0 | 50.1 | 50.1 | 50.0 | 50.1 |
| REF 50% to sampling instant, ps | 102 | 97 | 97 | 104 | 100 | 98 |
| VDC at 400 ns, V (tap average 0.900) | 0.898 | 0.892 | 0.900 | 0.898 | 0.892 | 0.900 |
| VDC over one reference period, peak to peak, mV | 2.6 | 3.3 | 2.9 | 2.8 | 3.4 | 3.1 |
| VDC at 200 ns less its final value, mV | -33 | -61 | -14 | -33 | -61 | -14 |
| cell supply, uA | 6.4 | 6.3 | 6.6 | 6.3 | 6.2 | 6.5 |

The figures once written here were taken before the dummy sampler (M21, M22, C5) was added for the spur. The before
columns include it, which is the likely reason their kick charges are larger.

- Kick. With C1 and C5 halved and M15 left at 1.4 um, the charge at the two SCLK edges grew by about 40% (0.60 and
  -0.69 fC at tt). Narrowing M15 to 0.8 um brings both within ±0.17 fC at every corner. The charge per reference
  period, about -0.1 fC (5 nA) whatever the sizes, is not traced yet.
- The tap edge shifts come from the doublets of gate charge and from C5 meeting the tap, on the bench's 2 kOhm tap
  node, whose only capacitance is the sampler's. They are of opposite sign half a reference period apart. The vco's
  tap carries its bank as well and reaches the ring only through the tap stage, so the ring should see less. That was
  not measured here; the loop bench's spur row covers it.
- Pedestal. At ff it offsets the lock point by about 5 ps (18 mV at 3.3 mV/ps).
- kT/C on 10 fF is 0.64 mV rms, 0.23 ps rms a sample at tt, inside the sampler's 1 ps jitter budget.
- The tap's load while tracking fell from 37 to 27 fF at tt.

## Failures met

- A regular nfet (1 um) sampler conducted poorly with the tap near 0.9 V. HOLD lagged TAP by more than 100 ps and the
  slope in VS was 1.6 to 2.7 mV/ps, depending on where the tap was sampled. The low-threshold nfet at 2 um gave
  3.1 mV/ps at mid-crossing at tt. A 4 um sampler gained only 6% more slope for twice the net kick, so we kept 2 um.
- Half-size TAP dummies left 0.28 fC net into TAP. Sweeping their widths, 1.4 um (nfet) and 1.5 um (pfet) brought it
  to 0.06 fC. Without them it was 0.76 fC.
- In the first whole-transistor loop run at tt the reference spur read -26.5 dBc. The ring's period was 816.7 ps
  while the sampler held and 811.6 ps while it tracked, a triangle of ±14 ps on the output edges at 50 MHz. The load
  change on TAP reaches the ring through the tap stage, which a ring node drives. Decoupling the vco's
  starving gates did not help (5.1 to 6.1 ps). A dummy sampler that puts an equal capacitor on TAP while SCLK is high
  brought the difference to 0.18 ps in the same 70 ns open-loop run of the whole core. The record is in
  doc/notes/spur.md.
- Halving C1 with the switches kept did not bring the held slope within ±8%. The plan expected the loss to scale with
  Ron x C, and at ss it does in part (held / tap 0.35 to 0.46 at N = 24), but at tt and ff the ratio hardly moved (0.62
  to 0.67, 0.82 to 0.79). The cause of the rest is not found. Diagnostic runs at ss on copies of the netlist with C1
  halved, not kept, gave held / tap at N = 24 of 0.46 as drawn, 0.37 with the pfet M14 held off,
  0.52 with three times the reference buffer (SCLK rise 74 ps instead of 109 ps), and 0.43 with the HOLD dummies M17
  and M18 held off. A faster clock helps but does not close the gap. The remaining ±26% over corners has to be
  re-split in the loop-gain budget or taken by the trim (design review C2).
- Halving C1 and C5 alone raised the charge into TAP at each SCLK edge by 40%, because M15 and M16 had been sized for
  the 20 fF hold. A sweep of M15 at 0.6 to 1.4 um with M16 kept, on the still-tap part of the bench at tt, ss and ff,
  put the null at 0.8 um. Widening both dummies made it worse (1.8 fC at 3 um).
