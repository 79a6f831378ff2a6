# Reference spur

The specification asks for a reference spur of at most -35 dBc at 1.2 GHz with the helper loop disabled, from the
locked transistor run (-45 dBc stretch). The loop bench takes it from the output's rising edges over the last 40
reference cycles: the 50 MHz part of their deviation from a straight line gives the phase modulation index, and the
spur is 20 log10(beta / 2).

## Attempts

| attempt | change | figure | run |
|---|---|---|---|
| 1 | first whole-transistor loop | -26.5 dBc | `python3 -m dryss.bench loop --corner tt` |
| 2 | 1 pF MIM on each of the vco's starving gates PB and NB | period difference between the sampler's two phases 6.1 ps (5.1 ps before) | 70 ns open-loop run of the whole core at tt, on a copy |
| 3 | dummy sampler puts an equal capacitor on TAP while SCLK is high (sspd M21, M22, C5) | period difference 0.18 ps | the same open-loop run, on a copy, then taken into the sspd |

## What the first run showed

- VCTRL's 50 MHz part was 0.17 mV. With Kvco at 534 MHz/V that alone gives about -61 dBc, so the filter ripple is not
  the cause.
- The output edges moved in a triangle of ±14 ps a reference period. The ring ran 816.7 ps a period while the sampler
  held and 811.6 ps while it tracked TAP with its 20 fF hold capacitor.
- Decoupling the vco's starving gates cut their ripple from 24 and 32 mV to 3.5 and 2.5 mV peak to peak but left the
  period step, so the step does not come through the bias lines.
- Keeping TAP's load the same in both phases removed the step. The figure of the whole loop with the dummy is in
  loop_closure.md.
