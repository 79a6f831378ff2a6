# Closing the loop, block by block

We closed the loop first on behavioural stand-ins of every leaf cell (spice/behavioural/cells.spice), then swapped
the cells for their transistor schematics one at a time. Each swap was run with the loop bench at tt and N = 24:

    python3 -m dryss.bench loop --corner tt [--behavioural]

The behavioural stand-ins have the leaf cells' ports. The vco is a quadrature oscillator at 1.18 GHz plus
450 MHz/V about 0.9 V, the sampler an ideal switch onto 20 fF, the sscp a 10 uA/V transconductor gated by a pulse
1 ns after each sampling edge, and the filter the plan's R, C1 and C2. The product never uses them.

## How the loop run starts

- The band is the one whose mid-window frequency lies nearest N x 50 MHz, found by sweeping the loaded vco.
- Three open-loop runs of 70 ns follow, with both pumps off and VCTRL and the C1 node set by initial condition.
  The first is at the mid preset. Each next VCTRL moves by the frequency error over Kvco (the band's local slope
  first, then the secant of the two runs), so VCTRL and C1 are corrected twice.
- The held sample in the last open-loop run tells where the sampler sits against its lock point (VS = VDC). The
  reference is then moved so that the first sample comes 20 ps late, which is the 20 ps phase step.
- The closed loop runs 2.5 us with the helper pump disabled, as manual mode starts it.

## Runs

| step | cells on transistors | phase_pp_ps | frequency_error_ppm | spur_dbc | first error against final (ps) |
|---|---|---|---|---|---|
| behavioural | none | 0.16 | 0.21 | -90.8 | 20.3 |
