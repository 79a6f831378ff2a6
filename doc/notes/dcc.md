# dcc

## Design

The dcc is an integrating duty-cycle corrector. It averages the spine's far end (SENSE) and its complement (SENSEB),
integrates the difference on a capacitor as VC, and lets VC set the delay of CK's rising edge. The set point is equal
averages, which is 50% duty whatever VDD is.

- Averaging. R1 with C1 and R2 with C2 (50 kOhm, 0.53 pF, 26 ns) filter SENSE and SENSEB into SENSE_AVG and
  SENSEB_AVG. A 2% duty error gives 72 mV between them.
- Integrator. A five-transistor OTA (M1 to M5) drives C3 (2.1 pF) through RZ (15 kOhm) at VC, with CP (50 fF) from VC
  to ground. SENSE_AVG is on the output side, so a high far-end duty pulls VC down. The pair is nfet_01v8_lvt, W = 8 um,
  L = 2 um: 16 um2 each for matching, wide for gm, and lvt keeps the 8.4 uA tail in saturation with the inputs near
  0.9 V. RZ puts a zero near the averaging pole, which damps the loop where VC settles low and the loop gain is highest.
  CP filters the ripple that reaches VC through RZ.
- Edge correction. Two inverting stages, each with a footed pull-down. M13, gated by VC, sets how fast STAGE1 falls, and
  so when CK's rising edge reaches the output. M16, gated by the fixed VMID, does the same for the falling edge in
  STAGE2. M16 has its minimum width and VMID is high enough that its delay holds across the corners (Slow and cold).
  Raising VC speeds the rising edge and lengthens the output's high time. The pull-ups are plain, so the fast edges are
  not starved.
- Output. M17 to M20 buffer STAGE2 to OUT, which drives the spine's 0.84/1.9 um input.
- Mid reference. R3 and R4 set VMID = 0.7 VDD (1.26 V at tt), decoupled by C4. VMID gates M16 and is VC's reset value.

The feet have L = 1 um so that the delay follows VC smoothly. The delay is still steep at low VC and flat at high VC, so
the loop gain moves by more than ten times with the operating point. With a 58% input at 1.2 GHz VC settles near 1.0 V,
where the loop is fastest, and with a 42% input at 0.6 GHz at ff it settles between 1.50 and 1.68 V, where it is slowest.

VC carries 13 to 44 mV of ripple at the clock rate. FOOT1 swings about 0.9 V each cycle and couples through M13's
gate-drain capacitance, and only CP and M13's own gate hold VC against RZ. VCAP, C3's side of RZ, moves by 0.25 mV
(tt, 58% at 1.2 GHz). The ripple repeats every cycle, so the loop sets VCAP to take it in.

With EN low, M6 cuts the OTA's tail and M9 with M10 tie VC to VMID. OUT then follows CK without correction, apart from the
corrector's own distortion at VMID, which stretches the high time: a 42% input at 1.2 GHz reaches the far end at 58% at
tt, 65% at ss and 53% at ff (Unit bench). When EN rises the integrator starts from VMID.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | |
| VSS | supply | |
| NBIAS | input | 20 uA reference, mirrored by M5 at 8.4 uA |
| CK | input | oscillator clock, rail to rail |
| EN | input | high runs the loop. Low holds VC at VMID |
| SENSE | input | spine far end (spine FAR) |
| SENSEB | input | far-end complement (spine OUTB) |
| OUT | output | corrected clock to the spine's IN |

Internal nodes that the loop bench may want for .ic: xdcc.vc (settles between 0.89 and 1.68 V), xdcc.vmid (0.7 VDD),
xdcc.sense_avg and xdcc.senseb_avg (near VDD/2). VCAP needs none: with VC held at the operating point, RZ carries no
current and VCAP equals VC.

## Sizes

| device | size | reason |
|---|---|---|
| R1, R2 | res_high_po_0p35, L = 50 um | 50 kOhm, 26 ns with C1, C2 |
| C1, C2 | cap_mim_m3_1, 16 x 16 um | 0.53 pF, ripple of tens of mV |
| M1, M2 | nfet_01v8_lvt, W = 8 um, L = 2 um | 16 um2 each for offset, wide for gm, lvt for headroom |
| M3, M4 | pfet_01v8, W = 8 um, L = 4 um | mirror node near VC, long L for matching |
| M5 | nfet_01v8, W = 1.68 um, L = 1 um | 8.4 uA tail from NBIAS |
| M6 | nfet_01v8, W = 1 um, L = 0.15 um | cuts the tail when EN is low |
| C3 | cap_mim_m3_1, 32 x 32 um | 2.1 pF, sets the loop bandwidth |
| RZ | res_high_po_0p35, L = 15 um | 15 kOhm, zero at 32 ns with C3, near the averaging pole |
| CP | cap_mim_m3_1, 5 x 5 um | 50 fF, ripple through RZ. 200 fF left the loop ringing at ss |
| R3, R4 | res_high_po_0p35, L = 60 um, 140 um | VMID = 0.7 VDD at 9 uA, gate drive for M16 at ss_cold |
| C4 | cap_mim_m3_1, 20 x 20 um | 0.8 pF, holds VMID against kicks from M16 |
| M7, M8 | pfet 0.84 um, nfet 0.42 um | EN inverter |
| M9, M10 | nfet, pfet, 0.42 um | reset switch from VC to VMID |
| M11, M14 | pfet_01v8, W = 1 um | plain pull-ups of the two stages |
| M12, M15 | nfet_01v8, W = 2 um | wide, so the foot sets the current |
| M13 | nfet_01v8, W = 1 um, L = 1 um | foot driven by VC |
| M16 | nfet_01v8, W = 0.42 um, L = 1 um | foot at VMID, minimum width holds its delay at tt and ff |
| M17 to M20 | 1/0.42 um, then 3/1.3 um | output buffer |

L = 0.15 um unless given. 20 MOSFETs.

## Unit bench

Runs `make unit CELL=dcc CORNER=tt`, `CORNER=ss` and `CORNER=ff` on the schematic, without mismatch. The bench feeds CK
through 50 Ohm with 30 ps edges, holds EN low for 20 ns, and closes the loop through the spine and the five-section wire.
Duty is measured at VDD/2 at the far end over the last 20 cycles. Settling is the last time VCAP is more than 10 mV from
its final value, from the start of the run. The last case keeps EN low.

| case | figure | tt | ss | ff |
|---|---|---|---|---|
| 1.2 GHz, 42% in | far-end duty, % | 49.53 | 50.42 | 49.31 |
| | settling, ns | 147 | 164 | 128 |
| 1.2 GHz, 58% in | far-end duty, % | 49.57 | 50.44 | 49.37 |
| | settling, ns | 151 | 175 | 131 |
| 0.6 GHz, 42% in | far-end duty, % | 49.56 | 50.10 | 49.47 |
| | settling, ns | 297 | 273 | 604 |
| 1.2 GHz, 42% in, EN low | far-end duty, % | 58.26 | 65.26 | 52.76 |
| 1.2 GHz, 42% in | dcc power, uW | 122 | 105 | 141 |
| 0.6 GHz, 42% in | dcc power, uW | 79 | 71 | 89 |

With VMID at 0.6 VDD and M16 at 0.72 um (Slow and cold) the same bench gave 49.51 to 50.45% at the far end, 97 to
293 ns of settling, 122, 106 and 141 uW at 1.2 GHz, and the EN-low case read 35.72%, 0.00% and 41.91%. The ff case at
0.6 GHz now settles more slowly because VC settles higher, where the loop is slowest.

Before the changes below the same bench gave 255 to 1137 ns of settling (1137 at ff and 0.6 GHz) and 116, 100 and
134 uW, and the EN-low case read 33.22% at tt and 40.60% at ff.

Correction range. The bench corrects 42% and 58% at 1.2 GHz (67 ps either way) and 42% at 0.6 GHz (133 ps) at every
corner. An open-loop sweep with VC forced (a design run on the schematic before the changes below, not a committed
bench, 1.2 GHz, 50% input, VC from 0.95 to 1.7 V) gave the reach of the corrector at the far end:

| corner | far-end duty reached | as edge shift |
|---|---|---|
| tt | below 15% to 83% | beyond -290 ps to +278 ps |
| ss | 0% (stalled low) to 100% (stalled high), 62% to 75% between 1.1 and 1.2 V | unbounded both ways |
| ff | 28% to 71% | -180 ps to +171 ps |

The ff corner sets the range: about 170 ps either way, which is input duty from about 30% to 70% at 1.2 GHz and from
about 40% to 60% at 0.6 GHz. At ff with a 42% input at 0.6 GHz VC settles at 1.57 V without mismatch and at up to 1.68 V
in the duty bench's samples, close to the top of its range. A stalled output reads as 0% or 100% at the sense inputs,
which drives VC back into range, so the loop recovers from either end (with VMID at 0.6 VDD the ss runs started from a
stalled output and settled).

## Duty bench

`python3 -m dryss.duty` is a command bench of signoff/dryss.toml (cells bias, dcc and spine) for the rows duty_low and
duty_high, eight mismatch samples at tt, ss and ff. `make duty CORNER=tt` runs it by hand without mismatch.

- Circuit. The bias cell makes NBIAS, with EN high. CK comes from a pulse source through 1 kOhm, about the output
  resistance of the vco's CK buffer (pfet 4 um, nfet 2 um, 0.6 to 0.9 mA at 0.9 V across it at tt), with the buffer's
  10 to 90% edges: 47 and 37 ps at tt, 57 and 49 at ss, 39 and 30 at ff near 1.2 GHz, 4 to 9 ps slower near 0.6 GHz
  (oscillator deck with the divider's front and the dcc on CK, extracted vco, a design run). The spine drives the
  five-section 200 Ohm, 1 pF wire of spice/dryss.spice, and the dcc senses its far end and the receiver's output. The
  dcc, the spine and the bias have a supply each, so that their power is read apart.
- Cases. 0.6 and 1.2 GHz, each with a 42% and a 58% input, the dcc's required correction range. These are wider than
  the CK buffer's own duty, 50.16 to 50.71% in the design review's locked loop runs without mismatch. One ngspice
  session runs a sample's four cases, switched by alterparam and reset.
- Start values. VC, SENSE_AVG, SENSEB_AVG and VMID start where each case settles, from a table in the bench by corner and
  case. The table comes from nominal runs, `python3 -m dryss.duty --corner C --starts`, 2 us a case from VC at VMID, and
  must be made again whenever the dcc, the spine or the bias changes. A sample then settles from its own mismatch only.
- Length. The 42% case at 0.6 GHz runs 500 cycles, the 58% case at 0.6 GHz 150, and each 1.2 GHz case 200. The last 50
  cycles of each are judged. In the same runs with whole waveforms stored, the slowest sample was within 2 mV from 275,
  100 and 125 cycles on.
- The 2 mV rule. VC is averaged over each of the last 50 cycles. When the largest and smallest of these differ by more
  than 2 mV in any case, the bench prints which case and exits 1, so the rows get no value.
- Figures. duty_min_pct and duty_max_pct: far-end duty at VDD/2 over the last 50 cycles, the worst of both frequencies
  and both inputs. input_duty_min_pct and input_duty_max_pct: the same at the dcc's CK pin, the range that the bench
  shows to be corrected. vc_drift_mv: VC's largest move over any case. dcc_power_uw and spine_power_mw: supply power at
  1.2 GHz over the last 50 cycles, the worse of the two inputs. A missing case or figure fails the bench.
- Numerics. 75 steps a cycle at the default reltol. At 50 steps a cycle VC sat in a numerical limit cycle of 2 to 4 mV
  with a 42% input at 0.6 GHz at ff, 40 mV from where it settled at 75 or 100 steps, because 2 mV of VC is about 0.005%
  of duty there. reltol = 3e-4 instead scattered the far end's high time by 10 ps from cycle to cycle (ff, 58% at
  0.6 GHz). At 75 and 100 steps the high time held within 0.04 ps.
- Mismatch through reset. A sample keeps its mismatch across alterparam and reset. With the header of signoff's tt
  sample 3, `python3 -m dryss.duty --repeat` ran the 42% case at 0.6 GHz first and again after the other three: far end
  49.6633% and VC 1.25819 V both times, as in signoff's own run of that sample, against 49.6629% and VC 1.29395 V with
  the mismatch switched off in the same deck.
- CPU. The three signoff runs below took 435, 392 and 419 s of user CPU for their 8 samples at tt, ss and ff (signoff
  with 3 cores, /usr/bin/time), 20.8 CPU minutes for the 24 samples, 45 to 63 s a sample, at a 5-minute load average
  of about 3.5 with these runs. `make duty CORNER=tt` takes 40 s.

## Duty bench results

Runs `signoff sim signoff/dryss.toml duty --corner tt`, `--corner ss` and `--corner ff` on the committed design, the
schematic with mismatch, 8 fixed seeds at each corner. Ranges are over the 8 samples.

| figure | tt | ss | ff |
|---|---|---|---|
| duty_low: lowest far-end duty, % | 49.46 | 50.07 | 49.24 |
| duty_high: highest far-end duty, % | 49.88 | 50.72 | 49.80 |
| input duty at CK, % | 42.01 to 58.03 | 41.96 to 58.01 | 42.03 to 58.03 |
| VC's largest move over the last 50 cycles, mV | 0.47 | 0.09 | 0.31 |
| dcc power at 1.2 GHz, worse input, uW | 121 to 122 | 104 to 105 | 141 to 143 |
| spine power at 1.2 GHz, worse input, mW | 5.24 to 5.25 | 4.71 | 5.85 |

| far-end duty by case, % | tt | ss | ff |
|---|---|---|---|
| 0.6 GHz, 42% in | 49.56 to 49.84 | 50.07 to 50.35 | 49.40 to 49.67 |
| 0.6 GHz, 58% in | 49.65 to 49.88 | 50.13 to 50.39 | 49.58 to 49.80 |
| 1.2 GHz, 42% in | 49.46 to 49.74 | 50.35 to 50.67 | 49.24 to 49.51 |
| 1.2 GHz, 58% in | 49.50 to 49.78 | 50.40 to 50.72 | 49.31 to 49.58 |

Both rows are met at every corner. The samples' standard deviation is 0.08 to 0.13% in each case. SENSEB_AVG settles
above SENSE_AVG by the OTA's offset, -1.3 to +13.5 mV over all samples and cases, with a mean of +2.5 to +9.1 mV that
grows with VC (M3 and M4 at different drain voltages) and a spread of 2.5 to 2.6 mV from sample to sample.

## Duty budget

At 1.2 GHz, where the far-end edges take the largest share of the period. A duty error d needs 2 VDD d between the
averages, 36 mV per 1% at 1.8 V.

| term | before | now |
|---|---|---|
| nominal far-end duty, no mismatch, worst corner | 51.31% (ss, 58% in), 51.09% in the unit bench | 50.48% (ss, 58% in), 49.33% (ff, 42% in) |
| OTA offset, one sigma | about 2.5 mV, 0.07% | 2.6 mV, 0.07% |
| receiver threshold, one sigma | 12.5 mV, 0.29% | 2.6 mV, 0.06% |
| both, three sigma | 0.90% | 0.28% |
| nominal and three sigma | 52.21%, over 52 | 50.76% and 49.05% |

- Nominal spread. From this bench's start runs without mismatch: before the changes 49.92 to 49.93% at tt, 51.29 to
  51.31% at ss and 49.20 to 49.24% at ff at 1.2 GHz. Now 49.54 to 49.71% at tt, 50.17 to 50.48% at ss and 49.33 to
  49.64% at ff over the four cases.
- OTA offset. Before: a DC run of the old OTA alone (tt_mm, 16 seeds, VC held at 1.1 V, a design run) gave -6.3 to
  +2.5 mV, about 2.5 mV of sigma. Now: the spread of the averages' difference over the duty bench's samples, above.
- Receiver. The inverter's DC threshold with its input tied to its output, 400 instances with mismatch at each corner (a
  design run): 12.4 to 12.5 mV of sigma before, 2.5 to 2.7 mV now. It sits outside the loop. With the old receiver the
  far-end duty at 1.2 GHz moved by 0.024% per mV of threshold across the corners (threshold 45.7 mV above VDD/2 at ss and
  42.5 mV below at ff, far end 51.31% and 49.24%).
- Mismatch inside the loop, such as M13 against M16, moves VC and not the duty: VC spreads over 1.508 to 1.677 V at ff
  with a 42% input at 0.6 GHz.

The worst of the 8 samples, 50.72% at ss and 49.24% at ff, lies inside the budget's 50.76% and 49.05%.

## Receiver

The far-end receiver in the spine cell (M9, M10) went from a 2.4/0.15 um pfet and a 0.84/0.15 um nfet to an 8/0.15 um
pfet and a 4.5/0.3 um nfet, for matching, and its nfet's width centres the far-end duty between ss and ff: 50.49% and
49.32% at 1.2 GHz, against 51.31% and 49.20% before. It adds 16 fF to the far end (the spine note gives the sizes, the
sweep and the load).

## Attempts

The bench's first runs failed its own rule. Each attempt below was run with `signoff sim signoff/dryss.toml duty` on the
schematic with mismatch, 8 fixed seeds a corner.

| attempt | change | figures | run |
|---|---|---|---|
| first cut | the design as it was, the bench at 50 steps a cycle | tt: far end 49.57 to 50.41%, VC still ringing with a 58% input at 1.2 GHz, 2.45 mV over the last 50 cycles (seed 7). The run also failed on the table of sources, which did not list the new figures yet | tt, 450 and 650 cycles |
| 1 | RZ (15 kOhm) in series with C3 and CP (50 fF) at VC, with the receiver resized | tt 49.48 to 49.90%, ss 49.87 to 50.80%. ff failed the rule: 8.23 and 7.86 mV with a 42% input at 0.6 GHz (seeds 4 and 6) | tt, ss, ff, 500 cycles a case |
| 2 | input pair from W = 2, L = 8 um to W = 8, L = 2 um, the same area, about four times the gm | tt 49.46 to 49.83%, ss 49.99 to 50.74%, ff 49.23 to 49.80%, VC within 1.88 mV. Reruns of single samples showed that ff seed 8 sat in the numerical limit cycle, and that at reltol = 1e-4 seed 6 still moved 3.1 mV over the last 50 of 550 cycles | tt, ss, ff, 750 and 400 cycles |
| 3 | tail from 4.2 to 8.4 uA (M5 W = 1.68 um), the bench at 75 steps a cycle | the results above | tt, ss, ff, 500, 150 and 200 cycles |

Without RZ the loop rang where VC settles low: from a start 20 mV off, at ss with a 58% input at 1.2 GHz, VC still moved
5.5 mV over 50 cycles after 500 (nominal design runs). RZ alone at 14 kOhm damped it within 200 cycles, and CP of
200 fF let it overshoot by 60% again. The pair and the tail speed the slow end, which RZ leaves as it was.

## Slow and cold

At the crossing ss_cold (ss transistors, 1.71 V, -40 C, high passives) the corrector with VMID = 0.6 VDD and M16 at
0.72 um did not settle at 1.2 GHz. VC cycled by 40 to 60 mV every 22 to 36 clock cycles, and at the low end of each
cycle the far end lost two or three pulses (crossings note, dcc). VMID = 0.7 VDD with M16 at its minimum width mends it.

Cause. Both, the loop's gain and the stages' delay, and each needs the other.

- Both feet run close to their threshold at ss_cold. M16's gate sat at 1.03 V and M13's near 1.08 V, so each stage
  took most of a half period at 1.2 GHz, and the correction was a small difference of two long delays. In the
  crossings note's scratch run of the 42% case with the dcc's nodes stored, STAGE2 was still falling, at 0.37 to
  0.5 V, when the next rising edge began, and STAGE1 had to fall below about 0.6 V before M14 turned on.
- Open loop, the averages' difference against VC is 7.4 times as steep at the set point as at ss, and the set point
  sits 8 mV of VC above the point where stage two swallows the pulse (table below).
- With RZ halved to 7.5 kOhm and nothing else changed, the closed loop settles at 1.0763 V with every edge passed. So
  the loop's own gain and phase at -40 C make it oscillate. That run sits 1.7 mV above the lost-pulse point, so it is a
  diagnostic and no mend.
- Once it oscillates VC ramps at 3.5 to 4 mV a cycle, about the tail's 8.4 uA into C3, so the OTA slews and the swing
  reaches 40 to 60 mV. That crosses the lost-pulse point, the averages see the lost pulses, and VC jumps back.

Open-loop sweeps, scratch decks on the schematic without mismatch: the duty bench's circuit with VC forced from 1.25
to 0.95 V over 1.5 us, 42% input at 1.2 GHz. The slope is in mV of the averages' difference (SENSE less SENSEB,
cycle by cycle) per mV of VC, at the point where the averages meet.

| design, corner | averages meet at VC, V | slope | first lost pulse at VC, V |
|---|---|---|---|
| VMID 0.6 VDD, M16 0.72 um, ss | 1.1125 | 6.9 | 1.0549 |
| VMID 0.6 VDD, M16 0.72 um, ss_cold | 1.0825 | 50.9 | 1.0746 |
| VMID 0.7 VDD, M16 0.42 um, ss_cold | 1.0992 | 18.3 | 1.0824 |

Mend. VMID goes from 0.6 to 0.7 VDD (R3 and R4 from 80 and 120 um to 60 and 140 um, the same 9 uA) and M16 from
0.72 to 0.42 um.

- More gate drive on M16 shortens stage two's falling delay most where the nfet threshold is highest, at ss_cold. The
  minimum width keeps that delay close to the old one at tt, and only a little shorter at ff, where the reach for a
  42% input at 0.6 GHz is short.
- Stage one then needs less delay, so VC settles higher with more overdrive on M13. The slope at ss_cold falls from
  50.9 to 18.3 and the lost-pulse point moves to 17 mV below the set point.
- M13 and M16 no longer balance at VC = VMID. VMID stays VC's reset value, and with EN low OUT now stretches the high
  time (Unit bench).
- The cost is reach at ff. With a 42% input at 0.6 GHz VC settles at 1.571 V instead of 1.527 V without mismatch, and
  at up to 1.677 V in the duty bench's samples instead of 1.634 V. Every sample still settles, within 0.31 mV.

We tried the other sizes below in scratch decks first: the duty bench's circuit, schematic, no mismatch. The first
figures are from the open-loop sweep at ss_cold above. The closed-loop runs start from VC at VMID and run 1.5 us at
ss_cold (42% at 1.2 GHz) or 2 us at ff (42% at 0.6 GHz), and VC's move is over the last 50 cycles. A higher VC at ff
leaves less reach. In the same sweep at ff with the old sizes (42% at 0.6 GHz, VC from 1.3 to 1.85 V over 2 us) the
averages' difference grows by about 0.27 mV per mV of VC near 1.6 V and by under 0.1 above 1.7 V.

| change | ss_cold open loop: meet, slope, lost pulse | ss_cold closed loop | ff closed loop, VC |
|---|---|---|---|
| none | 1.0825 V, 50.9, 1.0746 V | moves 39.18 mV, 817 far edges for 900 at CK | 1.527 V |
| RZ 7.5 kOhm | not run | settles at 1.0763 V, every edge | not run |
| VMID 0.65 VDD, M16 0.58 um | 1.0925 V, 27.4, 1.0799 V | settles at 1.0852 V, every edge | 1.585 V |
| VMID 0.65 VDD, M16 0.5 um | 1.0792 V, 67.2, 1.0729 V | not run | 1.393 V |
| VMID 0.7 VDD, M16 0.48 um | not run | settles at 1.1086 V, every edge | 1.708 V |
| VMID 0.7 VDD, M16 0.42 um (kept) | 1.0992 V, 18.3, 1.0824 V | settles at 1.0930 V, every edge | 1.571 V |
| VMID 0.75 VDD, M16 0.42/1.3 um | 1.0992 V, 18.8, 1.0826 V | not run | 1.578 V |
| M14 and M17 at 2 um | not run | moves 58.99 mV, 675 far edges for 900 | not run |
| M17 at 2 um | 1.0892 V, 45.4, 1.0807 V | not run | 1.783 V |
| M17 at 3 um | 1.0892 V, 65.3, 1.0832 V | not run | 1.748 V |
| VMID 0.7 VDD, M16 0.42 um, M17 at 2 um | 1.1125 V, 14.7, 1.0916 V | not run | 1.803 V |

A wider M17 raises the buffer's threshold. That shortens stage two's falling delay at ff as much as at ss_cold, so it
eats the reach at ff. A wider M14 makes stage one's edge count sooner, so VC settles lower, where M13 is steeper.
Beyond 0.7 VDD the gain at ss_cold stops improving.

Attempts. One change went into the schematic, the kept one.

| attempt | change | figures | run |
|---|---|---|---|
| 1 | VMID 0.7 VDD (R3 60 um, R4 140 um), M16 0.42 um | ss_cold: VC moves at most 0.16 mV over the last 50 cycles in all four cases, every far-end edge passes over the second microsecond, far end 48.87, 48.93, 47.84 and 47.85%. tt, ss, ff with mismatch: both rows met (Duty bench results) | start runs at ss_cold, tt, ss and ff, signoff at tt, ss and ff |

- Start runs. `python3 -m dryss.duty --corner C --starts`, schematic, no mismatch, 2 us a case from VC at VMID. At
  ss_cold VC settles at 1.1183, 0.9681, 1.0930 and 1.0003 V (0.6 GHz 42% and 58%, 1.2 GHz 42% and 58%). VC moves
  0.163 mV over the last 50 cycles with a 42% input at 0.6 GHz and 0.000 mV in the other three cases. From 1 to 2 us the
  far end crosses VDD/2 rising once for every CK edge, 600 and 1200 times, with periods within 3 ps of the clock's.
  The STARTS table of the duty bench holds these values, and those of tt, ss and ff from the same runs.
- Duty bench at ss_cold without mismatch, `python3 -m dryss.duty --corner ss_cold`, from the new STARTS entry: far
  end 47.84 to 48.93%, VC moves at most 0.18 mV over the last 50 cycles, dcc 96 uW at 1.2 GHz.
- Unit bench at ss_cold, `python3 -m dryss.unit dcc ss_cold`, schematic: far end 47.84% and 47.85% at 1.2 GHz, 48.77%
  at 0.6 GHz, VCAP within 10 mV after 141, 148 and 201 ns, dcc 100 uW at 1.2 GHz, 65.79% with EN low. A copy of its
  deck with the nodes stored (the crossings note's scratch deck, one case a run) passes every one of the 420 edges after
  350 ns with a 42% and with a 58% input at 1.2 GHz, and VC moves 0.10 and 0.12 mV over the last 50 cycles. With the
  old sizes the 58% case cycled there.
- The far end at ss_cold sits under 48% at 1.2 GHz. That is the receiver's threshold, 97.8 mV under VDD/2 there
  (crossings note, spine), which this change does not touch. The rows are set at tt, ss and ff only, and nothing was
  run with mismatch at ss_cold.
- CPU. The 27 scratch runs took 58 to 97 s each, 35 CPU minutes in all, and the two unit-deck copies 18 s each. One
  scratch run, meant to halve the OTA's tail, changed the bias cell's start-up device instead and is left out above, so
  the tail was not tried. The four start runs took 336 to 367 s, the unit benches 59 to 77 s and the duty bench at
  ss_cold 45 s. The three signoff runs took 435, 392 and 419 s of user CPU for their 8 samples (signoff with 3 cores,
  /usr/bin/time), at a 5-minute load average of about 3.5.

## Design failures

- VC and VMID sat 0.2 V high while EN was low, and the loop started from there. Cause: the OTA kept pushing its tail
  current through the reset switch into the divider. Fix: M6 cuts the tail when EN is low.
- At VMID = VDD/2 the delay-control curve was very steep and stage two stalled at ss. Cause: the feet ran near
  threshold. Fix: VMID = 0.6 VDD with L = 1 um feet.
- Far-end duty settled 0.5% low. Cause: the averages differ from the VDD/2 crossing, mostly through the far-end
  receiver's threshold on the slow edges. Fix: the receiver's P/N ratio in the spine cell.
- A narrow OTA load (W = 2 um, L = 8 um) put the mirror node far below VC, and the mismatch run gave offsets from -5 to
  -17 mV. Cause: the different drain voltages of M3 and M4. Fix: a wide load, W = 8 um, L = 4 um.
- VC rang for microseconds with a 58% input at 1.2 GHz, and crept for microseconds with a 42% input at 0.6 GHz at ff.
  Cause: the loop gain moves by more than ten times with VC, and the averaging pole left the fast end lightly damped.
  Fix: the zero of RZ with C3, and four times the pair's gm and twice the tail for the slow end (Attempts).
- The far-end duty sat 1.3% high at ss and the worst of eight samples could pass 52%. Cause: the receiver's threshold
  moves with the corner and had 12.5 mV of sigma. Fix: a receiver sized for matching and centred at ss and ff.
- At ss_cold the loop cycled by 40 to 60 mV at 1.2 GHz and the far end lost pulses. Cause: both feet ran near
  threshold, so the loop's gain was 7.4 times that at ss and the set point sat 8 mV of VC above the point where stage
  two swallows the pulse. Fix: VMID = 0.7 VDD with M16 at 0.42 um (Slow and cold).
