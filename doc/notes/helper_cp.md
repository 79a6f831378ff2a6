# helper_cp

Helper frequency loop charge pump, 100 uA nominal, 24 MOSFETs and two MIM gate reservoirs.

| port | dir | job |
|---|---|---|
| VDD, VSS | supply | |
| NBIAS | in | 20 uA reference gate |
| EN | in | high enables the pump |
| UP, DN | in | full-swing pulses from the pfd, 100 ps and up |
| VCTRL | inout | loop filter node |

## Design
- Source switching. The L = 1 um mirrors sit with their drains on VCTRL and the switches sit between mirror source and rail, so VCTRL never shares charge with a collapsed mirror drain.
- A dummy always-on pfet in series with the PG diode matches the UP switch drop at the same current density.
- EN low grounds the nfet mirror gate, lifts PG to VDD and blocks both NAND gates, so every path from VCTRL crosses two off devices.
- 10 x 10 um MIM caps hold PG and NBL against switch kicks.

| device | size | reason |
|---|---|---|
| M18 source mirror | 5 x 8/1 | 5 x the PG diode |
| M19 sink mirror | 5 x 4/1 | 5 x the NBIAS diode |
| M20 UP switch | 8/0.15 | small degeneration |
| M21 DN switch | 16/0.15 | small degeneration |
| M22 dummy | 1.6/0.15 | UP switch density |

## Figures (make unit CELL=helper_cp CORNER=...)
| corner | I_UP mid (uA) | I_DN mid (uA) | worst UP error (%) | worst DN error (%) | EN-low leakage (nA) | charge of a 100 ps pulse UP / DN (fC) |
|---|---|---|---|---|---|---|
| tt | 98.7 | 94.7 | 1.3 | 3.1 | 0.004 | 9.6 / 19.5 |
| ss | | | 1.5 | 4.2 | 0.015 | 6.9 / 19.4 |
| ff | | | 1.3 | 4.7 | 0.004 | 11.2 / 19.7 |

Errors are against the tt mid-window value of each side, over VCTRL from 0.28 to 0.72 of VDD.

## Failures met
- Drain switches with the mirror always on: the mirror drain fell to the rail between pulses, and a 100 ps pulse moved under 1 fC. Source switching fixed it.
- Source switching at first lost 25 % of the UP current to the switch drop. The dummy pfet in the diode path and a wider DN switch fixed it.

## Open
- A 100 ps DN pulse moves 19.5 fC against 11.8 fC ideal, because the DN mirror discharges its source node after the switch opens. UP moves 9.6 fC.
