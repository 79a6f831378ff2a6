# pfd

Phase-frequency detector with a reference replica flip-flop and a lock window W from a replica starved ring stage, 70 MOSFETs and four MIM caps.

| port | dir | job |
|---|---|---|
| VDD, VSS | supply | |
| SCLK | in | sampling clock, rising edge is the reference |
| DIV | in | retimed divider output |
| VCTRL, BAND3..0 | in | same tuning as the oscillator |
| NBIAS | in | floor current of the window V-to-I |
| UP, DN | out | part of each pulse beyond W, to helper_cp |
| INWIN | out | high when the last cycle stayed inside W |

## Design
- Three edge cells of one kind (armed node A, dynamic node B with a weak keeper, output inverter). The replica cell is clocked by SCLK and feeds the REF cell, so the REF path carries one flip-flop delay more than DIV, as the retiming flip-flop gives DIV.
- The replica is cleared while the REF cell is disarmed (UPAB). Clearing it from RST deadlocked at power-up with REFQ high and the REF cell disarmed.
- RST is a NOR of the two B nodes. The reset pulse is 147 ps at tt.
- One window line for both outputs. ORB (NOR of UP and DN) drives a starved copy of a ring stage with a 4-bit MIM bank, and UP = UPI and delayed OR, DN = DNI and delayed OR. Inside W both outputs carry the same overlap, so the net pump charge follows |e| - W.
- INWIN is a TSPC flip-flop with a keeper that samples the delayed OR at the rise of RST.

Internal nodes for .ic: x.repb, x.upb, x.dnb (high = cell clear).

## Figures (make unit CELL=pfd CORNER=...)
| figure | tt | ss |
|---|---|---|
| SCLK to replica output (ps) | 96 | 120 |
| SCLK to UP (ps) | 245 | 316 |
| W at 0.9 V, BAND 0111 (ps) | 309 | 386 |
| W at 0.76 V, BAND 1111 (ps) | 512 | 618 |
| reset pulse (ps) | 147 | 183 |

UP and DN widths at tt (ps, error e = DIV edge minus aligned edge), all with INWIN high:

| e (ps) | -400 | -100 | +100 | +400 | -600 at 0.6 GHz | +600 at 0.6 GHz |
|---|---|---|---|---|---|---|
| UP | 80 | 0.8 | 0.3 | 66 | 68 | 53 |
| DN | 101 | 0.8 | 0.3 | 37 | 86 | 28 |

The stand-in ring (three copies of the line stage) runs at 1.10 GHz at 0.9 V, BAND 0111, and near 0.6 GHz at 0.76 V, BAND 1111, so W is about T/2.9 and T/3.3, above the T/4 aim.

## Open
- INWIN reads high in every bench case, also at 400 ps and 600 ps error, so its sampling race (delayed OR against RST) is wrong and needs a fix.
- W must be retuned to T/4 against the real oscillator stage, V-to-I and bank, and the replica cell must become a copy of the divider's retiming flip-flop.
