# sspd

## Design

The cell buffers the reference into SCLK, samples the oscillator's tap at SCLK's rising edge, and passes the sample to
VS. VDC is the tap's average.

- Reference buffer. M1 and M2 make A (REF inverted), M3 and M4 drive SCLK, and M5 and M6 make SCLKB.
- Sampler. M13 (nfet_01v8_lvt) and M14 (pfet) form a transmission gate from TAP onto HOLD (C1, 20 fF). It tracks while
  SCLK is low and opens as SCLKB falls, so the sample is taken on SCLK's rising edge. The low-threshold nfet carries the
  gate near mid-rail, where the tap crosses in lock and where a plain nfet and the pfet both conduct poorly.
- Dummies. M15 and M16 sit on TAP with the opposite clocks. Their sizes null the net charge that TAP receives at the
  sampling edge. M17 and M18 are half-size dummies on HOLD, turned on by PH2 after the sampler has opened.
- Transfer. PH2 = NOR(A, SCLKB) rises only after SCLKB has fallen and falls as soon as REF falls, before SCLKB rises. M19
  and M20 connect HOLD to VS (C2, 5.6 fF) during PH2 only. VS therefore never sees the tap directly. It holds the last
  sample for the whole reference period, and the sscp input does not follow the 1.2 GHz tap during tracking. The sscp
  reaches only 62% of a VS step within its first pulse, so it could not recover from that swing in time.
- Tap average. R1 (res_high_po_0p35, 74.5 kOhm) and C4 (985 fF) give 73 ns.
- Tap load dummy. M21 and M22 connect a second 20 fF capacitor (C5) to TAP while SCLK is high, so TAP carries the same
  load in both halves of the reference cycle.

Charge sharing at each transfer moves VS by a fraction C1 / (C1 + C2 + load) of the difference to HOLD, measured at 0.74
with 3 fF of sscp input. In the loop this is a sampled pole at z = 0.26, a few degrees at a 2 MHz bandwidth.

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

Internal nodes: A, SCLKB, PH2, PH2B, HOLD, N1. A loop bench that starts with the tap running can set an .ic on the
net joined to VDC (a port, so the parent's net name) at the tap's average, and `v(xNAME.hold)` and the VS net at the
expected sample, to skip the 73 ns settling.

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
| M15, M16 | nfet_01v8_lvt 1.4 um, pfet 1.5 um | TAP dummies, sized for zero net kick |
| M17, M18 | nfet_01v8_lvt 1 um, pfet 1 um | HOLD dummies, half size |
| M19, M20 | nfet 0.5 um, pfet 1 um | transfer gate |
| C1 | cap_mim_m3_1 3 x 3 um | 20.3 fF hold |
| C2 | cap_mim_m3_1 1.5 x 1.5 um | 5.6 fF, small so VS takes most of HOLD |
| R1 | res_high_po_0p35, L = 67 um | 74.5 kOhm |
| C4 | cap_mim_m3_1 22 x 22 um | 985 fF |
| C3 | 3 fF | wire load on SCLK |
| M21, M22, C5 | as M13, M14 and C1 | dummy sampler on TAP while SCLK is high |

All MOSFETs have L = 0.15 um. 22 MOSFETs.

## Results

Runs `make unit CELL=sspd CORNER=tt`, `CORNER=ss` and `CORNER=ff`. The bench drives REF through 50 Ohm with 200 ps
edges and TAP from a 0.3 to 1.5 V trapezoid at 1.2 GHz (edges a third of a period) through 2 kOhm. SCLK carries 10 fF
and VS 3 fF. The tap's rising mid-crossing is placed about 50 ps after REF. The sampling instant is the time at which
TAP had the value held in VS, less the pedestal measured with a still tap at 0.9 V. The slope comes from a second run
with the tap 10 ps later.

| figure | tt | ss | ff |
|---|---|---|---|
| load on TAP while tracking, at 1.2 GHz and 0.9 V, fF | 35 | 40 | 30 |
| REF 50% to SCLK 50% rising, ps | 128 | 153 | 108 |
| SCLK rise / fall, 10 to 90%, ps | 71 / 55 | 104 / 77 | 55 / 43 |
| SCLK duty, % | 50.1 | 50.0 | 50.1 |
| REF 50% to sampling instant, ps | 102 | 95 | 97 |
| sampling instant less SCLK 50% rising, ps | -27 | -58 | -11 |
| slope seen in VS, mV/ps | 3.15 | 1.98 | 3.48 |
| VS with the tap near mid-crossing, V | 0.913 | 0.886 | 0.901 |
| VS transfer per cycle | 0.74 | 0.74 | 0.74 |
| pedestal (VS less a still 0.9 V tap), mV | 8.0 | 0.0 | 14.1 |
| net charge into TAP at the sampling edge, fC | -0.061 | -0.069 | -0.017 |
| TAP step at the sampling edge, peak to peak, mV | 79 | 81 | 87 |
| net charge into TAP when tracking starts, fC | -0.036 | -0.020 | -0.056 |
| TAP step when tracking starts, peak to peak, mV | 104 | 79 | 132 |
| VDC at 400 ns, V (tap average 0.900) | 0.898 | 0.892 | 0.900 |
| VDC ripple between samples, peak to peak, mV | 2.5 | 2.2 | 3.2 |
| VDC over one reference period, peak to peak, mV | 3.0 | 3.5 | 3.3 |
| VDC at 200 ns less its final value, mV | -31 | -57 | -13 |

The TAP steps are doublets from the gate charge of the sampler and its dummies, whose clocks are one inverter apart.
They are seen through the 2 kOhm source and carry almost no net charge. The still-tap run has no charge sharing. When
tracking starts with the tap away from the held value, C1 takes C1 x (TAP - VS), up to about 12 fC. At N = 24 the tap
is back at the sampled phase when SCLK falls, so this is small in lock.

The slope in VS is below the tap's own slope (about 4 mV/ps at TAP) because the 2 kOhm source and the sampler's on
resistance filter the tap before it is held. At ss the slower SCLKB edge and weaker sampler lower it to 2.0 mV/ps.

The load on TAP while tracking is 35 fF at tt, above the 25 fF aimed for. C1 gives 20 fF, and the sampler, the TAP
dummies and the end of R1 give the rest. A smaller C1 would lower the transfer to VS and raise kT/C, so we kept 20 fF and
leave the tap buffer to be sized for 35 fF.

The cell draws 6 uA from VDD at every corner, most of it switching SCLK.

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
