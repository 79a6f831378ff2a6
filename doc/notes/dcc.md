# dcc

## Design

The dcc is an integrating duty-cycle corrector. It averages the spine's far end (SENSE) and its complement (SENSEB),
integrates the difference on a capacitor as VC, and lets VC set the delay of CK's rising edge. The set point is equal
averages, which is 50% duty whatever VDD is.

- Averaging. R1 with C1 and R2 with C2 (50 kOhm, 0.53 pF, 26 ns) filter SENSE and SENSEB into SENSE_AVG and
  SENSEB_AVG. A 2% duty error gives 72 mV between them.
- Integrator. A five-transistor OTA (M1 to M5) drives C3 (2.1 pF) at VC. SENSE_AVG is on the output side, so a high
  far-end duty pulls VC down. The pair is nfet_01v8_lvt, W = 2 um, L = 8 um, sized for matching, and lvt keeps the tail
  in saturation with the inputs near 0.9 V. The 4.2 uA tail and the long pair keep gm low, so C3 stays small.
- Edge correction. Two inverting stages, each with a footed pull-down. M13, gated by VC, sets how fast STAGE1 falls, and
  so when CK's rising edge reaches the output. M16, gated by the fixed VMID, does the same for the falling edge in
  STAGE2. M16 is narrower than M13 so that the two delays match when VC = VMID. Raising VC speeds the rising edge and
  lengthens the output's high time. The pull-ups are plain, so the fast edges are not starved.
- Output. M17 to M20 buffer STAGE2 to OUT, which drives the spine's 0.84/1.9 um input.
- Mid reference. R3 and R4 set VMID = 0.6 VDD (1.08 V at tt), decoupled by C4. VMID gates M16 and is VC's reset value.

The feet have L = 1 um so that the delay follows VC smoothly. The delay is still steep below VMID and flat above it, so
the loop gain moves with the operating point. The loop is slowest where VC settles high, at 0.6 GHz with a 42% input
at ff.

With EN low, M6 cuts the OTA's tail and M9 with M10 tie VC to VMID. OUT then follows CK without correction, apart from the
corrector's own distortion at VMID, which roughly doubles the input's duty error at 1.2 GHz at tt (42% in, 33% out). At
ss a 42% input at 1.2 GHz is swallowed and OUT stays low while EN is low. When EN rises the integrator starts from VMID.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | |
| VSS | supply | |
| NBIAS | input | 20 uA reference, mirrored by M5 at 4.2 uA |
| CK | input | oscillator clock, rail to rail |
| EN | input | high runs the loop. Low holds VC at VMID |
| SENSE | input | spine far end (spine FAR) |
| SENSEB | input | far-end complement (spine OUTB) |
| OUT | output | corrected clock to the spine's IN |

Internal nodes that the loop bench may want for .ic: xdcc.vc (settles between 0.95 and 1.35 V), xdcc.vmid (0.6 VDD),
xdcc.sense_avg and xdcc.senseb_avg (near VDD/2).

## Sizes

| device | size | reason |
|---|---|---|
| R1, R2 | res_high_po_0p35, L = 50 um | 50 kOhm, 26 ns with C1, C2 |
| C1, C2 | cap_mim_m3_1, 16 x 16 um | 0.53 pF, ripple of tens of mV |
| M1, M2 | nfet_01v8_lvt, W = 2 um, L = 8 um | 16 um2 each for offset, lvt for headroom |
| M3, M4 | pfet_01v8, W = 8 um, L = 4 um | mirror node near VC, long L for matching |
| M5 | nfet_01v8, W = 0.84 um, L = 1 um | 4.2 uA tail from NBIAS |
| M6 | nfet_01v8, W = 1 um, L = 0.15 um | cuts the tail when EN is low |
| C3 | cap_mim_m3_1, 32 x 32 um | 2.1 pF, sets the loop bandwidth |
| R3, R4 | res_high_po_0p35, L = 80 um, 120 um | VMID = 0.6 VDD at 9 uA |
| C4 | cap_mim_m3_1, 20 x 20 um | 0.8 pF, holds VMID against kicks from M16 |
| M7, M8 | pfet 0.84 um, nfet 0.42 um | EN inverter |
| M9, M10 | nfet, pfet, 0.42 um | reset switch from VC to VMID |
| M11, M14 | pfet_01v8, W = 1 um | plain pull-ups of the two stages |
| M12, M15 | nfet_01v8, W = 2 um | wide, so the foot sets the current |
| M13 | nfet_01v8, W = 1 um, L = 1 um | foot driven by VC |
| M16 | nfet_01v8, W = 0.72 um, L = 1 um | foot at VMID, narrower to balance at VC = VMID |
| M17 to M20 | 1/0.42 um, then 3/1.3 um | output buffer |

L = 0.15 um unless given. 20 MOSFETs.

## Results

Runs `make unit CELL=dcc CORNER=tt`, `CORNER=ss` and `CORNER=ff`. The bench feeds CK through 50 Ohm with 30 ps
edges, holds EN low for 20 ns, and closes the loop through the spine and the five-section wire. Duty is measured at
VDD/2 at the far end over the last 20 cycles. Settling is the last time VC is more than 10 mV from its final value.
The last case keeps EN low.

| case | figure | tt | ss | ff |
|---|---|---|---|---|
| 1.2 GHz, 42% in | far-end duty, % | 49.89 | 50.55 | 49.21 |
| | settling, ns | 255 | 572 | 239 |
| 1.2 GHz, 58% in | far-end duty, % | 50.00 | 51.09 | 49.14 |
| | settling, ns | 333 | 465 | 287 |
| 0.6 GHz, 42% in | far-end duty, % | 49.73 | 50.56 | 49.41 |
| | settling, ns | 719 | 501 | 1137 |
| 1.2 GHz, 42% in, EN low | far-end duty, % | 33.22 | 0.00 | 40.60 |
| 1.2 GHz, 42% in | dcc power, uW | 116 | 100 | 134 |
| 0.6 GHz, 42% in | dcc power, uW | 73 | 65 | 82 |

Correction range. The bench corrects 42% and 58% at 1.2 GHz (67 ps either way) and 42% at 0.6 GHz (133 ps) at every
corner. An open-loop sweep with VC forced (a design run, not a committed bench, 1.2 GHz, 50% input, VC from 0.95 to
1.7 V) gives the reach of the corrector at the far end:

| corner | far-end duty reached | as edge shift |
|---|---|---|
| tt | below 15% to 83% | beyond -290 ps to +278 ps |
| ss | 0% (stalled low) to 100% (stalled high), 62% to 75% between 1.1 and 1.2 V | unbounded both ways |
| ff | 28% to 71% | -180 ps to +171 ps |

The ff corner sets the range: about 170 ps either way, which is input duty from about 30% to 70% at 1.2 GHz and from
about 40% to 60% at 0.6 GHz. At ff with a 42% input at 0.6 GHz VC settles at 1.53 V, close to the top of its range. A
stalled output reads as 0% or 100% at the sense inputs, which drives VC back into range, so the loop recovers from
either end (the ss runs start from a stalled output at VMID and settle).

Offset. A DC run of the OTA alone with the kit's mismatch models (tt_mm, 16 seeds, VC held at 1.1 V) gave input offsets
from -6.3 mV to +2.5 mV, of which about -3 mV is systematic, from the different drain voltages of M3 and M4. 6.3 mV
between SENSE_AVG and SENSEB_AVG is 0.18% of duty. This was a design run and is not a committed bench.

The 0.6 GHz case with a 58% input is left out of the bench to keep it under two minutes of CPU.

## Design failures

- VC and VMID sat 0.2 V high while EN was low, and the loop started from there. Cause: the OTA kept pushing its tail
  current through the reset switch into the divider. Fix: M6 cuts the tail when EN is low.
- At VMID = VDD/2 the delay-control curve was very steep and stage two stalled at ss. Cause: the feet ran near
  threshold. Fix: VMID = 0.6 VDD with L = 1 um feet.
- Far-end duty settled 0.5% low. Cause: the averages differ from the VDD/2 crossing, mostly through the far-end
  receiver's threshold on the slow edges. Fix: the receiver's P/N ratio in the spine cell.
- A narrow OTA load (W = 2 um, L = 8 um) put the mirror node far below VC, and the mismatch run gave offsets from -5 to
  -17 mV. Cause: the different drain voltages of M3 and M4. Fix: a wide load, W = 8 um, L = 4 um.
