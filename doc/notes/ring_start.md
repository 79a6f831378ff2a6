# The ring's start transient in the loop and detector decks

The loop bench reads the ring open-loop, corrects VCTRL, places the reference and closes the loop. In the first
three-corner runs the ring was still settling while it was read: about -900 ppm at 5 to 15 ns at tt and ss, and
at ss still moving past 45 ns. The open-loop residual that the model started from was an average over that
transient, and the closed run started inside it too.

## Cause

The band bank's plates whose switch is off start wrong. At time zero the ring is stopped with its first node
forced high, so every floating plate sits at the bank's mid-supply node and its capacitor holds about 0.9 V. Once
the ring runs, that charge drives the plates about 0.2 V below their settled level and below ground on each low
swing, the off switch's junction conducts, and the ring runs slow until the plates' 0.5 MOhm paths to mid-supply
have taken the charge away. Each plate's error halves about every 5 ns.

Found on scratch copies of the open-loop deck (pumps off, N = 24, 150 ns, tt band 2 and ss band 1), with every
candidate node saved. Frequencies are over 5 ns windows, each against the same phase of the last reference period,
in ppm.

| window (ns) | tt as built | tt, plates and mid started settled | ss as built | ss, plates and mid started settled |
|---|---|---|---|---|
| 5 to 10 | -1131 | +212 | -1509 | +228 |
| 10 to 15 | -454 | +45 | -657 | -68 |
| 15 to 20 | -82 | +141 | -546 | -82 |
| 25 to 30 | -217 | -14 | -224 | -27 |
| 60 to 65 | +88 | +98 | +126 | +142 |

- Ruled out on the same runs: the dcc's integrator and averages (forced, no change), the bias cell's NBIAS and
  PBIAS (under 0.04 mV of movement), and the vco's PB, NB and floor nodes (about 0.1 mV).
- VDC matters only where it is not forced. Charging through the sampler's filter it adds about +200 ppm at tt and
  +130 ppm at ss to the first open-loop run, which has no VDC yet. Every later run forces it.
- Each sampling edge moves the ring by 100 to 200 ppm for part of the reference period, and VCTRL relaxes from each
  edge's kick through R and C2 in about 16 ns. A frequency is therefore read over whole reference periods, with one
  reference edge at the same place in each window.
- A slower part of about +100 ppm remains after the plates are started settled. It is VCTRL, moved by the disabled
  sscp. With the pump off, the dump buffer's source BT follows VS, and the buffer's input device XM42 has its gate on
  VCTRL, so about 26 fF couples BT's movement onto VCTRL. The first sample puts VS about 160 mV below VDC, BT rises
  9 mV at tt and 13 mV at ss, and VCTRL - nc1 reads +125 and +167 uV in the first window. After that BT keeps
  following VS as the open-loop phase slips. A fit of the sscp pin's current to its internal nodes explains 98% (tt)
  and 99.9% (ss) of it, and the DC leakage is only 0.05 to 0.12 nA.

In the same runs, against the 130 to 150 ns window, in ppm over 20 ns windows aligned to the reference:

| window (ns) | ss, VCTRL free | ss, VCTRL held | tt, VCTRL free | tt, VCTRL held |
|---|---|---|---|---|
| 5 to 25 | +99 | +13 | +213 | +76 |
| 25 to 45 | +66 | +14 | +69 | -15 |
| 45 to 65 | +56 | +4 | +90 | -19 |
| 65 to 85 | +47 | +11 | +52 | +5 |
| 105 to 125 | +43 | +15 | +86 | +33 |

- With VCTRL held, what remains is scatter of about 15 ppm at ss and 40 ppm at tt with no trend, and a ring-side
  +80 ppm at tt that is gone by 20 ns.
- Held by a source only at the sscp's pin, the runs match the fully held ones within 6 ppm. The helper pump, the
  pfd's replica and the vco each move under 15 aC a window against 200 to 500 aC for the sscp.
- In lock the reference sits on the lock point, so VS stays near VDC and BT near its balanced start. The closed
  run is not held.

## Fix

- The first open-loop run's last reference period gives VDC and the bank's state: the mid node's mean, and each
  floating plate's mean voltage across its capacitor, referred to its ring node's value at time zero.
- Every later open-loop, placement and closed run starts from those values (`decks.bank_states`).
- In every open-loop and placement run VCTRL is held by a source at its value, with the C1 node started there, so
  the disabled sscp cannot move it. Each open-loop run lasts 65 ns and reads the ring over the two reference periods
  from 25 ns.
- Reading from 5 ns with the plates started settled and VCTRL free put VCTRL about 80 ppm low at tt, and the closed
  run then spent about 20 reference cycles pulling it back (loop bench at tt, first try of this fix, lock 14.8 ps).
- The bench prints each open-loop run's offset and its drift from the first reference period to the second, and
  the loop's figures carry the last run's drift (open_loop_drift_ppm).
- The detector measurement starts the same way: a 40 ns run with no reference edge gives the state and the tap's
  average, and the runs that read the ring and the detector start from them.
- The model starts from the closed run's own offset: VCTRL at its start against the mean VCTRL over the last 40
  reference cycles, through the local Kvco (closed_start_ppm).
