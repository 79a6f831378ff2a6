# Band overlap at ss

The specification asks for adjacent bands to overlap by at least 3% inside the tuning window at every corner.

| attempt | change | figure | run |
|---|---|---|---|
| 1 | first-cut vco | 0.72% at ss (band 0 against band 1); 15.0% at tt | tuning bench in `signoff run signoff/dryss.toml`, from `.ci/run` |
| 2 | 0.25 MOhm DC path on every switched plate (vco.md) | 2.30% at ss (band 0 against band 1, band 0 spans 1.189 to 1.410 GHz); 15.3% at tt, 29.5% at ff | tuning bench in `signoff run signoff/dryss.toml` from the work tree |

- At ss each band spans 18 to 23% of its centre across the window, against 28 to 36% at tt. The ring's gain falls
  with the corner (Kvco at the 1.2 GHz point is 318 MHz/V at ss and 534 at tt), while the bank steps by the same
  capacitance ratio, so the fast end, where the step is largest, loses its overlap first.
- The plan asks for every band to span at least 28% at every corner. The V-to-I's lvt device and the square-law
  branch set the slope; at ss they need more gain, or the bank's fast-end step must shrink.
- The plate DC paths did not target the overlap. Their plates no longer drift during the bench's short runs, and
  their small parasitic and loss cost band 0 about 6% at ss, so band 0's span fell to 17% of its centre.
- Not mended yet. The row stays on the pending list with the figure of attempt 2. The repair the plan names is more
  tuning-current range in the V-to-I (L6).
