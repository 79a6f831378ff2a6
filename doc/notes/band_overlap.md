# Band overlap at ss

The specification asks for adjacent bands to overlap by at least 3% inside the tuning window at every corner. The plan
aims at 6% at tt and 4% at ss and ff, asks every band to span at least 28% of its centre inside the window at every
corner, and asks band 0 to pass 1.2 GHz at ss with twice the estimated wire loads.

## Cause

- The floor current is about 43 uA at every corner, while the tuning current at the window's top falls from 43.5 uA
  at tt to 33 uA at ss. The bands at ss span only the ratio of about 1.8 between the two currents, 17 to 23% of
  their centres.
- The ring compresses at band 0's top. With the first cut's ring at ss, 45% more tuning current (36 squares of
  degeneration instead of 52) moved band 0's top by only 3.3%, so more tuning current alone cannot reach 28%.
- The bottom of every band is set by the floor alone, so a lower floor widens every band at once. The ring then needs
  more strength at the top of the window to keep band 0 above 1.2 GHz with the doubled wire loads.

## Fix

- Floor from 40 to 25 uA (MFL 8 to 5 um), degeneration from 52 to 48 squares.
- Ring, tap, buffer input and dummy inverters from 4 / 2 to 6 / 3 um, starving devices from 16 / 6 to 24 / 9 um, so
  each stage gets 1:6 of the bias diodes instead of 1:4. The self-loaded ring gains against the fixed loads (bank,
  wire, sampler), which is what lifts band 0.
- The plate resistors are as they were.

## Attempts

All at ss on the tuning bench's loaded-oscillator deck unless the row says otherwise: the vco with the divider, the
tracking sampler and the dcc as loads, 50 steps a cycle after a coarse run, from the schematic. Each run is
`build/vco_range/run.py NAME CORNER POINTS [changes]`, which carries a copy of the tuning bench's oscillator deck and
writes the frequencies to `build/vco_range/NAME/CORNER/edges.csv`. Kvco deviation is the local slope between ten
points (the window's edges and eight points over its middle 70%) against the chord over the middle 70%.

| attempt | change | figure | run |
|---|---|---|---|
| 1 | first-cut vco | 0.72% at ss (band 0 against band 1); 15.0% at tt | tuning bench in `signoff run signoff/dryss.toml`, from `.ci/run` |
| 2 | 0.25 MOhm DC path on every switched plate (vco.md) | 2.30% at ss (band 0 spans 1.189 to 1.410 GHz); 15.3% at tt, 29.5% at ff | tuning bench in `signoff run signoff/dryss.toml` from the work tree |
| 2 again | none | band 0 1.1887 to 1.4103 GHz, band 1 top 1.2160 GHz, overlap 2.30% | base |
| 2 again | none, band 0 over the window | band 0 span 17.1%, Kvco -7.3 to +5.0% of its chord | base_b0 |
| 3 | degeneration 36 squares | band 0 1.1936 to 1.4575 GHz, span 19.9%; overlap 5.5% | rv36 |
| 4 | 36 squares, floor 25 uA | band 0 0.9657 to 1.3700 GHz, span 34.6%; overlap 22.0% | a_rv36_f5 |
| 4 | same, wire loads 6 fF | band 0 top 1.2168 GHz | a_cw6 |
| 4 | same, at tt | band 0 Kvco -14.4 to +8.0% of its chord | a_tt_b0 |
| 5 | 36 squares, floor 20 uA | band 0 0.8702 to 1.3353 GHz, span 42%; overlap 31.8% | b_rv36_f4 |
| 6 | attempt 4 with MV2 twice and three times as wide, at tt | band 0 Kvco -14.8 to +8.5% and -16.7 to +10.2% | c_mv2w2, d_mv2w3 |
| 7 | floor 25 uA, 52 or 44 squares, at tt | band 0 Kvco -5.5 to +4.1% (52), -9.3 to +5.6% (44) | e_rv52_f5, f_rv44_f5 |
| 7 | 52 squares, floor 25 uA, wire loads 6 fF | band 0 top 1.1539 GHz | g_rv52_f5_cw6 |
| 8 | 44 squares, inverters 6 / 3 um, starving devices kept, wire loads 6 fF | band 0 top 1.0551 GHz | h_rv44_f5_inv15_cw6 |
| 9 | 44 squares, inverters 3 / 1.5 um, wire loads 6 fF | band 0 top 1.2071 GHz; at tt band 0 Kvco -17.0 to +9.9% | i_rv44_f5_inv3_cw6, j_rv44_f5_inv3 |
| 10 | 48 squares, floor 25 uA, inverters 6 / 3 um, starving devices 24 / 9 um, wire loads 6 fF | band 0 0.9771 to 1.3476 GHz, span 31.9%; band 1 top 1.2137 GHz, overlap 24.2% | k_rv48_f5_x15_cw6 |
| 10 | same, 3 fF | band 0 1.0803 to 1.4760 GHz, span 31.0%, Kvco -11.5 to +5.8% | n_rv48_x15 |
| 10 | same, at tt | band 0 1.1745 to 1.8379 GHz, span 44.0%, Kvco -7.1 to +4.9% | l_rv48_f5_x15 |
| 10 | same, at ff | band 0 1.3706 to 2.3887 GHz, span 54.2%, Kvco -6.7 to +3.9% | m_rv48_x15 |
| 11 | attempt 10 with 52 squares, 3 fF | band 0 1.0784 to 1.4598 GHz, span 30.0%, Kvco -10.0 to +5.1%; not kept | o_rv52_x15 |

- A lower floor (attempts 4, 5) widens the bands and leaves band 0's top nearly where it was. More tuning current
  (attempts 3, 4) pushes band 0 into the ring's compression, and Kvco falls 14% below its chord at the top of the
  window at tt.
- MV2's square law adds most in the middle of the window, where the ring still answers, so a wider MV2 (attempt 6)
  does not offset the compression.
- Wider inverters alone (attempt 8) add their own gate load and slow the ring. Narrower ones (attempt 9) speed the
  bottom and compress the top. Wider inverters with the starving current scaled with them (attempt 10) keep the
  compression of the first cut's ring at tt and lift band 0 against the fixed loads.
- Attempt 10 is the schematic now. Attempt 11 shows that the degeneration is not what bends band 0 at ss: with 52
  squares band 0 still falls 10% below its chord there, and its span drops to 30%.

## Result

From the schematic of attempt 10. The ss row comes from the tuning bench's own function (`tuning` in dryss/tuning.py)
run by `build/vco_range/tuning_run.py ss`, on the vco as built and the other cells' netlists as copied to build/vco_range/cells before the divider's port
change, because `python3 -m dryss.bench tuning --corner ss` stopped on the divider netlist of the work tree, whose port list
had grown (NSTARVE) while the bench's deck had not. The tt and ff rows come from `build/vco_range/run.py final_edges
tt|ff`, every band at the window's edges on the same deck.

| corner | range (GHz) | least overlap | least span | band_settle (ppm) | band 0 top, wire loads doubled (GHz) | run |
|---|---|---|---|---|---|---|
| ss | 0.312 to 1.476 | 22.2% (band 0 on band 1) | 31.0% (band 0) | 11.2 | 1.348 | tuning_run.py ss |
| tt | 0.362 to 1.838 | 41.7% (band 0 on band 1) | 44.0% (band 0) | not run | not run | final_edges tt |
| ff | 0.462 to 2.389 | 60.4% (band 0 on band 1) | 54.2% (band 0) | not run | not run | final_edges ff |

- Overlap, span, range_low and range_high are met at every corner, with margin over the plan's 4 and 6%.
- band_settle at ss rose from 6.46 to 11.2 ppm, inside the project's 20 ppm. Band 0 at the window's top at ss with the
  wire loads doubled runs at 1.348 GHz, 12% over 1.2 GHz.
- The bands at tt and ff span far more than the 28% that ss needs, so Kvco at a given frequency rose: near 1.2 GHz
  826 MHz/V at tt against 506 before (vco.md, Corners). The loop's trim and gain stack must take the new figures.
- Band 0's Kvco at ss falls 11.5% below its chord at the top of the window (vco.md, Band plan), outside the plan's
  ±8%, where the first cut read -7.3%. It is not mended.
- The signoff tuning bench was not run on this vco. Its band_overlap row stays open until it is.
