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

Every block's shortest bench has now run there, as have the vco's tuning bench and the settle bench's ring bias run.
The shortest benches come first below, and the vco's range runs after them.

## Shortest benches at the crossings

Each block's shortest bench ran once at tt, ss, ff and the four crossings, on the work tree of commit 081ba07 with two
edits that change no tt, ss or ff figure, the duty bench's crossing edges (dryss/duty.py) and a 160 ns run for band 15
at the window's bottom in the vco's unit bench (below).

- Unit benches. `python3 -m dryss.unit CELL CORNER` for bias, vco, divider, pfd, helper_cp, sspd, sscp, loop_filter
  and dcc, run folders build/unit/CELL/CORNER. Every cell is its schematic except the vco, which is its extraction
  (build/layout/vco.spice). dryss/unit.py writes the schematic of every cell, so the vco's runs went through
  build/unit/scratch/unit_extracted.py, which calls the same runner with the extraction in place of the vco's schematic.
- Spine. `python3 -m dryss.duty --corner C --starts`, the duty bench's start runs, with the bias, the dcc and the
  spine on their schematics, no mismatch, 2 us a case from VC at VMID. Run folders build/duty/C, logs in
  build/unit/spine/C.
- Causes. Scratch runs named in each section, with their decks and logs in build/unit/scratch.
- CPU. The 68 bench runs took 61.6 CPU minutes, 2 to 7 s for the bias, helper_cp and loop_filter, 20 to 82 s for the
  divider, pfd, sspd, sscp and dcc, 94 to 129 s for the extracted vco, and 4.6 to 5.2 minutes for each start run of the
  duty bench. The scratch runs took under 2 minutes. Other workers' sign-off runs kept 8 to 16 ngspice jobs on the
  8 cores through the first half, so these CPU figures compare only with each other.

| block | works at every crossing | misses at a crossing |
|---|---|---|
| bias | yes | current 14.0 to 31.0 uA against 20.1 to 20.7 uA at the corners |
| vco | no, band 0 stops at the window's bottom at ff_high_passives | none in its bench besides that stall |
| divider | yes | none in its bench |
| pfd | yes | INWIN clears inside the functional window on the late side at ss_cold and ff_hot, as at ff |
| helper_cp | yes | none |
| sspd | yes | held slope at ss_cold the lowest yet, spread ±34% against the plan's ±8% (±29% at the corners) |
| sscp | yes, at the common mode the loop uses | no output at 1.2 V common mode at ss_cold |
| loop_filter | yes | leakage 4.34 nA at ff_hot against 1 nA, preset chord 6.5% under tt's at ss_low_passives against ±5% |
| dcc | yes, after its mend below | at ss_cold its loop did not settle at 1.2 GHz and the far end lost pulses, mended by VMID at 0.7 VDD and M16 at 0.42 um |
| spine | no, at ss_cold | without mismatch 47.87% at ss_cold, under 48%, and 51.62% at ff_hot (47.84% at ss_cold after the dcc's mend) |

No circuit was changed for these runs. The dcc was mended afterwards (dcc, below, and the dcc note, slow and cold), and the
other misses stand on signoff/pending as crossing items.

We did not run the blocks, sampling, trim, jitter and loop benches at the crossings, nor the settle bench beyond its
ring bias run, the divider's retiming margins (build/timing), the duty bench with mismatch, or any unit bench fed by
the bias cell instead of its ideal 20 uA source.

## bias

From `python3 -m dryss.unit bias C`, work tree of 081ba07, schematic. R1 and the voltage across it come from a scratch
operating point of the cell alone at each corner (build/unit/scratch/biasdiag).

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| NBIAS diode current (uA) | 20.10 | 20.31 | 20.68 | 14.30 | 29.19 | 30.96 | 13.97 |
| PBIAS diode current (uA) | 20.26 | 20.47 | 20.82 | 14.47 | 29.48 | 31.36 | 14.04 |
| cell supply current (uA) | 40.72 | 41.00 | 42.06 | 29.05 | 59.08 | 62.39 | 28.67 |
| NBIAS (V) | 0.781 | 0.776 | 0.787 | 0.791 | 0.788 | 0.836 | 0.754 |
| start-up after a 10 ns ramp ends, to 90% (ns) | 27 | 39 | 19 | 36 | 41 | 59 | 18 |
| start-up after EN rises, to 90% and 99% (ns) | 34, 34 | 48, 48 | 23, 24 | 43, 43 | 39, 54 | 59, 93 | 23, 23 |
| supply current with EN low (nA) | 0.014 | 0.80 | 0.011 | 0.009 | 1.31 | 0.80 | 0.011 |
| change over VDD 1.71 to 1.89 V (%) | 2.17 | 1.93 | 2.47 | 2.36 | 2.19 | 2.39 | 2.35 |
| R1 (kOhm) | 7.47 | 8.93 | 6.24 | 8.20 | 6.80 | 6.70 | 8.33 |
| voltage across R1 (mV) | 150 | 182 | 129 | 118 | 200 | 209 | 116 |

- The cell starts at every crossing and holds its current within 2.4% over the supply.
- Its current does not hold. It is 29 to 31% low at ss_cold and ff_high_passives and 45 to 54% high at ff_hot and
  ss_low_passives, against the bias note's 3% over the corners.
- The current is the voltage across R1 over R1. That voltage, the gate-source difference of M4 and the 16 units of M3,
  grows with temperature (116 to 118 mV at -40 C, 150 mV at 27 C, 182 to 209 mV at 125 C), and R1 follows the passive
  corner. The specification's ss and ff corners pair 125 C with high passives and -40 C with low ones, so the two cancel
  there. The crossings pair cold with high passives and hot with low ones, so they add.
- Every other unit bench feeds its block an ideal 20 uA, so its crossing figures leave this out. In the core the
  helper pump, the dcc's tail, the sscp's followers and the vco's floor copy NBIAS. The tuning bench and the duty bench
  carry the bias cell, so their crossing figures include it.

## vco

From `python3 -m dryss.unit vco C` with the extracted vco (above), work tree of 081ba07. The points are the bench's own,
band 2 at 0.5 VDD, band 0 and band 15 at the window's edges (0.28 and 0.72 VDD) and band 15 at 0.45 VDD.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| band 2, 0.5 VDD (GHz) | 1.154 | 1.022 | 1.545 | 0.643 | 1.568 | 1.115 | 1.376 |
| Kvco there (MHz/V) | 1540 | 1132 | 1949 | 1434 | 1154 | 1230 | 1575 |
| band 0, window's bottom (GHz) | 0.755 | 0.706 | 1.600 | 0.368 | 1.264 | 0.724 | stops |
| band 0, window's top (GHz) | 1.732 | 1.393 | 2.373 | 1.223 | 1.954 | 1.496 | 2.181 |
| band 15, window's bottom (GHz) | 0.233 | 0.211 | 0.287 | 0.122 | 0.406 | 0.293 | 0.200 |
| band 15, window's top (GHz) | 0.849 | 0.623 | 1.305 | 0.507 | 1.126 | 0.846 | 0.937 |
| band 15, 0.45 VDD (GHz) | 0.472 | 0.378 | 0.680 | 0.237 | 0.776 | 0.543 | 0.450 |
| vco power at band 2, 0.5 VDD (mW) | 3.90 | 3.24 | 5.05 | 2.59 | 4.36 | 3.60 | 4.49 |
| vco power at band 0, window's top (mW) | 5.88 | 4.52 | 8.03 | 4.41 | 5.84 | 5.13 | 7.06 |
| tap swing at band 2 (V) | 1.69 | 1.54 | 1.76 | 1.73 | 1.45 | 1.60 | 1.70 |
| tap lag at band 2 (ps) | -115 | -148 | -82 | -179 | -103 | -144 | -82 |

- The ring runs at every point at ss_cold, ff_hot and ss_low_passives, and the bench's range holds there. Band 15 at
  the window's bottom is 0.406 GHz at most (ff_hot) and band 0 at the window's top 1.223 GHz at least (ss_cold, 1.9%
  above 1.2 GHz).
- At ff_high_passives the bench fails at band 0 at the window's bottom. Its CK count of 1.83 GHz is the ring's start.
  A scratch run of that point for 60 ns (build/unit/scratch/vcodiag) gives the last CK edge at 9.8 ns, and the ring
  nodes swing 50 mV at 20 ns and less after. This is the stall of bands 0 and 1 recorded below, not a new one.
- Band 15 at the window's bottom runs at 0.122 GHz at ss_cold, so the bench's 80 ns run held fewer than 12 periods and
  the first ss_cold run failed on its count (build/unit/vco/ss_cold/run_band15_80ns.log). That point now runs 160 ns.
  Only that point's run grows, and at tt, ss and ff its twelfth edge falls before 80 ns, so the longer run measures the
  same edges there.
- The bench feeds NBIAS from an ideal 20 uA, so these figures leave out the bias cell's move at the crossings. The
  tuning bench's crossing runs below carry the bias cell.
- The vco note's unit-bench figures are of the schematic with 1.5 um units. On the extraction the ring runs at band 2
  and 0.5 VDD at 1.154 GHz at tt against 1.149 GHz there.

## divider

From `python3 -m dryss.unit divider C`, work tree of 081ba07, schematic. CK is the bench's ideal 1.2 GHz source.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| DIV period, N = 24, 12, 13 (CK periods) | 24.000, 12.000, 13.000 | 24.000, 12.000, 13.000 | 24.000, 12.000, 13.000 | 24.000, 12.000, 13.000 | 24.000, 12.000, 13.000 | 24.000, 12.000, 13.000 | 24.000, 12.000, 13.000 |
| PULSE width, M = 4 (CK periods) | 3.996 | 4.002 | 3.995 | 3.979 | 3.997 | 4.002 | 3.995 |
| PULSE width, M = 1 | 0.996 | 1.001 | 0.995 | 0.979 | 0.996 | 1.001 | 0.995 |
| PULSE width, M = 7 | 6.996 | 7.001 | 6.995 | 6.978 | 6.996 | 7.001 | 6.995 |
| SCLK rising to PULSE rising (ps) | 782 | 857 | 715 | 982 | 745 | 857 | 715 |
| TAP rising mid-crossing to DIV rising (ps) | 266 | 292 | 220 | 283 | 240 | 289 | 225 |
| supply current, N = 24, M = 4 (mA) | 0.252 | 0.242 | 0.268 | 0.213 | 0.267 | 0.243 | 0.267 |
| supply current, N = 13, M = 7 (mA) | 0.283 | 0.270 | 0.305 | 0.237 | 0.300 | 0.270 | 0.304 |

- The divider counts right and makes PULSE within 0.021 CK periods at every crossing. SCLK to PULSE is longest at
  ss_cold, 200 ps over tt.
- Not run: the retiming margins of the divider note (build/timing/run.py). Its hold side, 107 ps at ff and N = 24
  against 100 ps, is the one a crossing could close, and ff_high_passives and ff_hot are the ones to run.

## pfd

From `python3 -m dryss.unit pfd C`, work tree of 081ba07, schematic. The 1.2 and 0.6 GHz points are the bench's
settings, band 2 at 0.47 VDD and band 10 at 0.53 VDD, whatever the ring runs at the crossing. The bench keeps tt's
aligned position (241 ps after SCLK), so at each crossing DIV sits early or late by that corner's SCLK to REFQ less 241
ps. Net is UP less DN.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| SCLK to REFQ, mid-crossings (ps) | 241 | 272 | 207 | 324 | 211 | 268 | 212 |
| W at the 1.2 GHz point (ps) | 182 | 215 | 148 | 255 | 153 | 193 | 179 |
| functional window at the 1.2 GHz point (ps) | 241 | 290 | 188 | 350 | 201 | 265 | 218 |
| W at the 0.6 GHz point (ps) | 419 | 534 | 313 | not measured | 307 | 376 | 476 |
| functional window at the 0.6 GHz point (ps) | 481 | 584 | 344 | 598 or more | 350 | 458 | 499 |
| reset pulse (ps) | 125 | 160 | 98 | 164 | 122 | 160 | 98 |
| INWIN at -600 .. +600 ps | 0 0 1 1 1 0 0 | 0 0 1 1 1 0 0 | 0 0 1 1 0 0 0 | 0 0 1 1 1 0 0 | 0 0 1 1 0 0 0 | 0 0 1 1 1 0 0 | 0 0 1 1 1 0 0 |
| net at -600 and +600 ps (ps) | -363, 355 | -342, 278 | -385, 439 | -357, 144 | -369, 429 | -363, 308 | -360, 403 |
| UP and DN at +400 ps (ps) | 256, 103 | 209, 132 | 315, 77 | 64, 75 | 331, 102 | 241, 135 | 280, 77 |

- The pfd works at every crossing. Outside the window the net follows the error with the right sign, and where INWIN
  is high both outputs stay under 1 ps, except 8 and 10 ps at +150 ps at ff_high_passives.
- At ss_cold the +400 ps case lies 317 ps after that crossing's own aligned position, inside its 350 ps functional
  window, yet INWIN is low and the outputs carry 64 and 75 ps, a net of -10 ps. ff_hot does the same at +150 ps
  (+180 ps from its own position, 39 and 43 ps), as ff does in the pfd note. INWIN clears before the functional window
  ends on the late side, so over that band neither INWIN nor a net pump output acts. The band search and the helper
  loop were not run at the crossings, so what this costs in acquisition is not known.
- At ss_cold the 0.6 GHz point's window is longer than the bench's 600 ps. W's measure there reads the wrong edge
  (261 ns) and is left out.

## helper_cp

From `python3 -m dryss.unit helper_cp C`, work tree of 081ba07, schematic, NBIAS from the bench's 20 uA source. Errors
are against the tt mid-window currents over VCTRL from 0.28 to 0.72 VDD.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| I_UP at mid window (uA) | 98.7 | 98.8 | 99.1 | 96.4 | 98.5 | 98.8 | 99.1 |
| I_DN at mid window (uA) | 94.7 | 93.6 | 96.6 | 93.7 | 94.1 | 93.6 | 96.6 |
| worst UP error (%) | 1.3 | 1.5 | 1.3 | 3.5 | 1.9 | 1.5 | 1.3 |
| worst DN error (%) | 3.1 | 4.2 | 4.7 | 4.2 | 3.6 | 4.2 | 4.7 |
| EN-low leakage (nA) | 0.004 | 0.015 | 0.004 | 0.004 | 0.071 | 0.015 | 0.004 |
| charge of a 100 ps pulse, UP and DN (fC) | 9.6, 19.5 | 7.2, 20.1 | 10.6, 19.0 | 5.2, 17.9 | 15.2, 19.4 | 6.6, 18.7 | 11.7, 20.3 |

- The pump works at every crossing. Its worst error, 4.7%, stays within the 10% of pump_compliance, whose figure the
  blocks bench reads the same way.
- A 100 ps UP pulse moves 5.2 fC at ss_cold and 15.2 fC at ff_hot. DN's pulse then moves 3.4 times UP's charge at
  ss_cold and 1.3 times at ff_hot, against 2.0 times at tt.
- With the bias cell in place of the 20 uA source the pump's currents would follow the cell's current, 0.70 to 1.54
  times its tt value (bias, above). That was not run.

## sspd

From `python3 -m dryss.unit sspd C`, work tree of 081ba07, schematic, with the bench's shaped tap through 2 kOhm.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| held dV/dphi at N = 24 (V/rad) | 0.374 | 0.258 | 0.436 | 0.236 | 0.362 | 0.272 | 0.437 |
| held dV/dphi at N = 12 (V/rad) | 0.427 | 0.324 | 0.469 | 0.248 | 0.418 | 0.324 | 0.480 |
| tap dV/dphi at N = 24 (V/rad) | 0.556 | 0.559 | 0.555 | 0.640 | 0.544 | 0.583 | 0.545 |
| held over tap, N = 24 and 12 | 0.67, 0.78 | 0.46, 0.56 | 0.79, 0.86 | 0.37, 0.40 | 0.67, 0.77 | 0.47, 0.55 | 0.80, 0.89 |
| tap delay to the lock point, N = 24 and 12 (ps) | 28, 26 | 29, 17 | 21, 23 | 42, 30 | 18, 10 | 39, 25 | 12, 15 |
| load on TAP while tracking (fF) | 26.7 | 30.5 | 23.2 | 29.8 | 24.0 | 26.2 | 27.5 |
| pedestal (mV) | 8.1 | -3.6 | 17.8 | 5.9 | -11.8 | -7.7 | 17.9 |
| net charge into TAP at the sampling edge and when tracking starts (fC) | -0.02, -0.07 | -0.17, 0.10 | 0.09, -0.17 | 0.16, -0.21 | -0.24, 0.19 | -0.08, 0.02 | -0.01, -0.08 |
| VS transfer per cycle | 0.730 | 0.729 | 0.722 | 0.726 | 0.726 | 0.727 | 0.722 |
| SCLK rise and fall, 10 to 90% (ps) | 73, 55 | 108, 78 | 56, 43 | 102, 62 | 90, 67 | 108, 78 | 56, 43 |
| REF 50% to sampling instant (ps) | 104 | 100 | 98 | 91 | 94 | 100 | 98 |
| VDC at 400 ns (V) | 0.898 | 0.892 | 0.900 | 0.894 | 0.899 | 0.900 | 0.892 |
| cell supply (uA) | 6.3 | 6.2 | 6.5 | 5.8 | 7.1 | 6.2 | 6.5 |

- The sampler works at every crossing, and its kicks stay within ±0.24 fC.
- Its held slope at ss_cold is the lowest of any run, 0.236 V/rad at N = 24 with 0.37 of the tap's slope. Over the
  corners, the crossings and both N the held dV/dphi spans 0.236 to 0.480 V/rad, ±34%, against ±29% over the corners
  and the plan's ±8%, a miss the sspd note already lists. The tap's own slope rises at ss_cold (0.640 V/rad), so the
  loss is the sampler's, as at ss.

## sscp

From `python3 -m dryss.unit sscp C`, work tree of 081ba07, schematic, NBIAS from the bench's 20 uA source, code 16.
The node voltages come from a scratch operating point of the same deck at VS = VDC (build/unit/scratch/sscpdiag).

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| Gm, common mode 0.9 V, VCTRL 0.9 V (uA/V) | 1.339 | 1.128 | 1.596 | 1.332 | 1.459 | 1.482 | 1.212 |
| Gm, common mode 0.5 V (uA/V) | 1.299 | 1.088 | 1.556 | 1.200 | 1.360 | 1.435 | 1.178 |
| Gm, common mode 1.2 V (uA/V) | 1.483 | 1.324 | 1.670 | 0.000 | 1.507 | 1.679 | 1.284 |
| linearity error at common mode 0.9 V, worst VCTRL (%) | 0.005 | 0.010 | 0.004 | 0.92 | 0.004 | 0.004 | 0.004 |
| Gm x R1 | 0.252 | 0.254 | 0.250 | 0.275 | 0.250 | 0.250 | 0.254 |
| sscp_window_error_pct | 0.46 | 0.63 | 0.44 | 0.29 | 0.65 | 0.49 | 0.56 |
| offset across the window (nA) | -0.48 to 0.50 | -0.32 to 0.86 | -0.73 to 0.41 | -0.58 to -0.04 | -0.48 to 1.15 | -0.32 to 0.86 | -0.73 to 0.41 |
| current at +150 mV, code 8, 16, 31 (nA) | -101, -201, -386 | -86, -169, -324 | -121, -239, -460 | -101, -200, -384 | -111, -219, -419 | -112, -222, -426 | -92, -182, -349 |
| cell supply (uA) | 39.1 | 38.8 | 39.7 | 32.8 | 45.1 | 38.8 | 39.8 |
| share of a VS step in the first pulse | 0.65 | 0.34 | 0.75 | 0.51 | 0.55 | 0.23 | 1.20 |
| overshoot after a 10 mV step (%) | 95 | 137 | 61 | 113 | 72 | 53 | 139 |
| SA at common mode 0.9 and 1.2 V (V) | 1.291, 1.579 | 1.200, 1.488 | not run | 1.505, 1.704 | not run | not run | not run |

- The cell works at every crossing at the common mode the loop uses, VDC near 0.5 VDD (0.89 to 0.90 V in the sspd's
  bench). Gm moves with R1, as at the corners, and the window error stays under 0.7%.
- At ss_cold it gives no output at 1.2 V common mode, inside the 0.5 to 1.2 V range that the sscp note claims, and its
  linearity error at 0.9 V rises to 0.92%. The lvt pfet followers M7 and M8 need 0.61 V of source-gate voltage
  at ss and -40 C (0.30 V at ss, 0.39 V at tt), so SA sits at 1.505 V for a 0.9 V input and at 1.704 V, 6 mV under
  VDD, for 1.2 V. M5 then has no headroom, and XA falls to 9 mV.
- The bench's current error, against the halved cell's 5 uA/V, reads 66 to 78% at every corner and crossing alike, so
  it says nothing of the crossings. The first-pulse share spans 0.34 to 0.75 over the corners and 0.23 to 1.20 over
  the crossings, and the overshoot 61 to 137% and 53 to 139%. The sscp note's figures for these are of the first cut,
  and it gives them no budget.

## loop_filter

From `python3 -m dryss.unit loop_filter C`, work tree of 081ba07, schematic. Leakage is positive when the filter is
discharged. The device currents come from a scratch operating point of the cell at VCTRL = 0.5 V with PRESET low
(build/unit/scratch/lfdiag).

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| R1 (kOhm) | 8.00 | 9.58 | 6.69 | 8.79 | 7.29 | 7.18 | 8.93 |
| C1 (pF) | 120.5 | 134.8 | 106.8 | 134.7 | 106.9 | 106.9 | 134.7 |
| C2 (pF) | 2.01 | 2.26 | 1.78 | 2.26 | 1.78 | 1.78 | 2.26 |
| preset 00, 01, 10 (of VDD) | 0.500, 0.346, 0.654 | 0.505, 0.355, 0.659 | 0.495, 0.338, 0.647 | 0.496, 0.337, 0.648 | 0.506, 0.361, 0.656 | 0.506, 0.365, 0.653 | 0.497, 0.334, 0.655 |
| ladder current 00 and 01 (mA) | 1.41, 1.84 | 1.11, 1.44 | 1.77, 2.32 | 1.22, 1.60 | 1.45, 1.88 | 1.44, 1.85 | 1.35, 1.79 |
| settling time constants, 10 to 00 and 01 to 10 (ns) | 39.3, 27.5 | 52.1, 36.7 | 29.2, 20.5 | 48.1, 34.1 | 32.2, 22.6 | 32.5, 23.1 | 47.6, 33.0 |
| settling to 1 mV, 10 to 00 (ns) | 216 | 257 | 166 | 246 | 179 | 180 | 249 |
| NC1 step at release, 50 Ohm and 3 kOhm driver (mV) | 0.24, 0.24 | 0.06, 0.05 | 0.30, 0.32 | 0.13, 0.14 | 0.50, 0.51 | 0.57, 0.53 | -0.03, -0.01 |
| leakage at VCTRL 0.5, 0.9, 1.3 V (pA) | -4, 3, 9 | 581, 678, 768 | -7, -1, 5 | -5, 1, 6 | -4339, -2394, -795 | 581, 678, 768 | -7, -1, 5 |
| supply current, PRESET low (nA) | 1.8 | 28 | 0.5 | 0.01 | 1656 | 28 | 0.5 |
| M1's and M2's off current at 0.5 V (nA) | not run | 0.13, 0.39 | not run | not run | 5.43, 0.77 | 0.13, 0.39 | not run |

- The filter, its presets and its release work at every crossing. The mid preset stays within 0.495 to 0.507 of VDD.
- The chord from preset 01 to preset 10 is 0.288 of VDD at ss_low_passives, 6.5% under tt's 0.308, against the ±5%
  that the design review's loop-gain budget allows it (R8). It is 0.295 at ff_hot and 0.304 to 0.321 elsewhere. We did
  not separate the cause by a run. The likely one is the shift switches M3 to M6, which are weakest at ss and 125 C and
  make the largest share of each shift branch when the ladder's resistors are low, as the loop filter note found for
  M3 and M4 at 40 um.
- At ff_hot 4.34 nA leaks into the filter at VCTRL = 0.5 V, against the 1 nA limit of the loop filter note, and
  2.39 nA at 0.9 V. M1, the 110 um hvt pfet from VDD to the ladder, passes 5.43 nA off at ff and 125 C (0.13 nA
  at ss), and M2 takes back only 0.77 nA. ss_low_passives reads as ss, because the passives do not leak.
- The loop bench has not run at ff_hot, so the static phase error that this current costs is not measured.

## dcc

From `python3 -m dryss.unit dcc C`, work tree of 081ba07, schematic. The bench takes NBIAS from a 20 uA source, drives
CK through 50 Ohm with 30 ps edges and closes the loop through the spine and its wire. Duty is over the last 20 cycles.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| far-end duty, 1.2 GHz, 42% and 58% in (%) | 49.51, 49.56 | 50.38, 50.45 | 49.31, 49.38 | 48.37, 43.76 | 51.60, 51.65 | 50.36, 50.43 | 49.33, 49.40 |
| far-end duty, 0.6 GHz, 42% in (%) | 49.64 | 50.14 | 49.49 | 48.88 | 50.60 | 50.14 | 49.50 |
| far-end duty with EN low, 1.2 GHz, 42% in (%) | 35.72 | 0.00 | 41.91 | 0.00 | 38.65 | 0.00 | 41.64 |
| settling of VCAP to 10 mV, 1.2 GHz 42%, 58% and 0.6 GHz 42% (ns) | 143, 115, 251 | 207, 136, 280 | 130, 97, 293 | 223, 65, 181 | 133, 100, 363 | 143, 77, 114 | 214, 172, 244 |
| far-end rise and fall, 1.2 GHz, 42% in (ps) | 311, 281 | 329, 305 | 296, 262 | 324, 280 | 316, 298 | 329, 305 | 296, 261 |
| dcc power, 1.2 and 0.6 GHz, 42% in (uW) | 122, 79 | 106, 71 | 141, 89 | 95, 66 | 125, 81 | 110, 76 | 136, 84 |
| spine power, 1.2 GHz, 42% in (mW) | 5.25 | 4.71 | 5.86 | 3.81 | 4.97 | 4.71 | 5.86 |

- The dcc works at ff_hot, ss_low_passives and ff_high_passives. The last two read within 0.06% of ss and ff here and
  in the spine's start runs, so the passives barely touch the loop.
- At ss_cold the corrector does not settle at 1.2 GHz. In this bench the 58% case holds VC in a cycle of 60 mV that
  repeats every 36 clock cycles, and in the spine's start run the 42% case does the same with 40 mV about every 22
  cycles. At the low end of each cycle STAGE2 rises only to 1.3 to 1.56 V, OUT makes a runt of 1.1 to 1.2 V or nothing,
  and the spine passes no edge for two or three cycles (scratch runs of those cases with the dcc's nodes stored,
  build/unit/scratch/dccunitdiag and dccdiag). The averages then see the lost pulses, VC jumps back, and the cycle
  repeats. The far end loses clock edges, which no duty figure shows, and this bench's 65 ns of settling for the 58%
  case does not show the cycle either. At ss the duty bench's 42% case holds VC at 1.106 V with every pulse passed.
- Two scratch runs of the duty bench's circuit at ss_cold and 1.2 GHz, 1.5 us from VC at VMID
  (build/unit/scratch/dccexp), do the same. With a 50% input VC moves 46 mV over the last 50 cycles and far-end periods
  reach 3.3 ns. With a 42% input and an ideal 20 uA in place of the bias cell VC moves 61 mV. So neither the input's
  duty nor the bias cell's low current is the cause, and the corrector's loop does not hold still at ss_cold at 1.2 GHz.
  The likely reason is a higher loop gain at -40 C, where M13's threshold is highest and the delay it sets turns
  steeper with VC where the loop settles. The loop gain there was not measured in these runs.

Mend. The loop's gain at ss_cold was 7.4 times that at ss, and its set point sat 8 mV of VC above the point where stage
two swallows a pulse (dcc note, slow and cold, open-loop sweeps). VMID at 0.7 VDD with M16 at 0.42 um takes the slope
from 50.9 to 18.3 and the lost-pulse point to 17 mV under the set point. After the mend, on the schematic without
mismatch, the duty bench's start runs at ss_cold pass every far-end edge from 1 to 2 us with VC moving at most
0.163 mV, the far end sits at 47.84 to 48.93%, and `python3 -m dryss.duty --corner ss_cold` moves VC by at most
0.18 mV (work tree of 2e36d18 with the mend). The duty bench's STARTS table now holds ss_cold. The duty rows at tt, ss
and ff hold with eight mismatch samples each (dcc note).

## spine

From `python3 -m dryss.duty --corner C --starts` on the work tree of 081ba07, the duty bench's start runs with the bias
cell making NBIAS, the dcc and the spine, all on the schematic, CK through 1 kOhm with the CK buffer's edges, and no
mismatch. The tt, ss and ff columns are the start runs of the same cells and deck in build/duty/C from before these
runs, measured again from their stored waveforms with the bench's own measure_case. Each figure is over the last 50
cycles of 2 us. The receiver's thresholds come from a scratch operating point of its two devices with input tied to
output (build/unit/scratch/rxdiag).

| figure | tt | ss | ff | ss_cold | ff_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| far-end duty, 0.6 GHz, 42% and 58% in (%) | 49.67, 49.71 | 50.13, 50.20 | 49.54, 49.66 | 48.89, 48.94 | 50.57, 50.71 | 50.09, 50.17 | 49.56, 49.69 |
| far-end duty, 1.2 GHz, 42% and 58% in (%) | 49.54, 49.58 | 50.43, 50.49 | 49.32, 49.38 | 49.49, 47.87 | 51.57, 51.62 | 50.37, 50.44 | 49.35, 49.41 |
| VC's largest move over 50 cycles (mV) | 0.43 | 0.00 | 0.00 | 39.18 | 0.00 | 0.00 | 0.00 |
| VC, 1.2 GHz, 42% and 58% in (V) | 1.143, 0.985 | 1.106, 0.956 | 1.216, 1.019 | 1.097, 0.989 | 1.113, 0.919 | 1.104, 0.955 | 1.221, 1.022 |
| dcc power at 1.2 GHz, worse input (uW) | 122 | 105 | 141 | 93 | 129 | 114 | 132 |
| spine power at 1.2 GHz, worse input (mW) | 5.25 | 4.71 | 5.85 | 4.55 | 4.96 | 4.71 | 5.85 |
| receiver's DC threshold from VDD/2 (mV) | -33.9 | +8.4 | -49.1 | -97.8 | +59.7 | +8.4 | -49.1 |

- The spine works at ff_hot, ss_low_passives and ff_high_passives, and at ss_cold at 0.6 GHz.
- At ss_cold the 42% case at 1.2 GHz loses pulses (dcc, above) and fails the bench's 2 mV rule about 20 times over.
  Its 58% case settles, at 47.87% without mismatch, under duty_low's 48%. At ff_hot the far end sits at 51.57 to
  51.62%, 0.38% under 52%, which leaves 0.10% after the duty budget's three sigma of 0.28%.
- Both duties come from the receiver's threshold, which sits 97.8 mV under VDD/2 at ss_cold and 59.7 mV over it at
  ff_hot, against +8.4 and -49.1 mV at ss and ff between which the receiver was centred. At the spine note's 0.024% a
  mV that predicts 47.9% and 52.0%, against 47.87% and 51.62% run.
- The duty rows are set at tt, ss and ff only. They were not run with mismatch at the crossings. The bench's STARTS
  table holds ss_cold since the dcc's mend, and the far end there then sits at 47.84% at 1.2 GHz, still from the
  receiver's threshold. The receiver is not mended, and the item stands on signoff/pending.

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

## Range sweep

`make range-sweep` on a clean clone of 2e36d18 (doc/range_sweep.md, its plot doc/plots/range_sweep.png) ran every band
at the window's bottom, middle and top at tt, ss, ff and the four crossings on the extracted ring, 67 CPU minutes and
22 minutes of wall time with four corners at once. The dcc's mend came after it and changes no device that CK drives.

- range_low, range_high and band_overlap hold at every corner and crossing. Band 0 at slow and cold reaches 1.2099 GHz,
  still the thinnest margin, and band 15 at fast and hot 0.492 GHz.
- At ff with high passives bands 0 to 2 die out at the window's bottom. The tuning bench's short run and the sweep's
  first cut read band 2 there at 0.753 GHz from the ring's decaying start, and the sweep now runs the window's bottom
  for at least 50 ns and calls a ring stalled when it stops before the run's end. Every target from 0.6 to 1.2 GHz
  lies inside band 3 or a slower band there, and band 3's bottom runs, at 0.475 GHz.
  No run of the band search and the helper loop at that crossing has been made, and the item stays on
  signoff/pending.
- At ff the fast bands start slowly at the window's bottom. Band 3's bottom still moves by 3.7% between the last two
  groups of 16 cycles of a 50 ns run, and bands 0 and 1 run at 1.68 and 1.49 GHz there, against 1.72 and 1.64 GHz
  at the window's middle, so their lower half barely tunes. The tuning bench reads those points after 3 ns and 16
  cycles, 1.586 and 1.322 GHz, which moves its least overlap at ff from 36.1 to 44.3%. No row changes its verdict,
  and the loop at ff locks in band 7 at N = 24 and band 15 at N = 12.

## Fast, hot and high supply

The crossings above take fast and hot at low supply. At high supply the ring runs faster, and band 15 keeps least
reach below 600 MHz. dryss/corners.py names that point ff_hot_high_supply (ff, 1.89 V, 125 C, low passives) beside
the crossings. It is not a sign-off corner, and the range sweep does not cover it. Band 15's bottom reads 0.545 GHz
there in a short run (below), where the range sweep read 0.492 GHz at ff_hot after at least 50 ns.

| run | what it gave |
|---|---|
| `python3 -m dryss.unit loop_filter ff_hot_high_supply` | presets a, mid and b at 0.358, 0.506 and 0.659 VDD, against 0.338, 0.495 and 0.647 at ff |
| `python3 -m dryss.bench blocks --corner ff_hot_high_supply`, 520 s of CPU | the parameter set in tests/cases/, band 15 at 0.727, 1.155 and 1.346 GHz at the window's presets; the RTL with the band retry's two fits, cold started on that set by `dryss.logic.cold_start`, locks in 24.33 and 24.23 us at N = 12 and 24 |
| scratch run of `oscillator_frequencies` at the filter's presets | band 15 at 0.545 GHz at the window's bottom and 1.385 GHz at its top, the counts of the logic note |

- The band retry's straight line stopped the logic in NO_BAND at N = 12 there. The mend and its case are in the logic
  note (band 15 at fast, hot and high supply).
- The model on the blocks bench's set, with the trim tables fitted at tt, ss and ff, gives more than 4 MHz of
  bandwidth at N = 12 to 14 and more than 1.5 dB of peaking at N = 12 to 15, at most 4.41 MHz and 2.21 dB at N = 12.
  No mend has been made, and the item stays on signoff/pending.
- The blocks bench's loop filter there gives 7.29 kOhm and 106.9 pF, its helper pump 147 and 139 uA, and its sscp
  1.52 uA/V at code 16 (1.65 at ff).

The loop bench, the jitter bench and the duty bench have not run at this point.
