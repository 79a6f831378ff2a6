# Band overlap at ss

The specification asks for adjacent bands to overlap by at least 3% inside the tuning window at every corner.

| attempt | change | figure | run |
|---|---|---|---|
| 1 | first-cut vco | 0.72% at ss (band 0 against band 1); 15.0% at tt | tuning bench in `signoff run signoff/dryss.toml`, from `.ci/run` |

- At ss each band spans 18 to 23% of its centre across the window, against 28 to 36% at tt. The ring's gain falls
  with the corner (Kvco at the 1.2 GHz point is 318 MHz/V at ss and 534 at tt), while the bank steps by the same
  capacitance ratio, so the fast end, where the step is largest, loses its overlap first.
- The plan asks for every band to span at least 28% at every corner. The V-to-I's lvt device and the square-law
  branch set the slope; at ss they need more gain, or the bank's fast-end step must shrink.
- Not mended yet. The row stays on the pending list with this figure.
