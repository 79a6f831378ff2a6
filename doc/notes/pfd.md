# pfd

Phase-frequency detector with a reference replica of the divider's retiming flip-flop behind the same matched starved stage, and a lock window W from two copies of the oscillator's starved stage. 73 MOSFETs, 8 MIM groups, one res_high_po, three 2 fF wire loads.

| port | dir | job |
|---|---|---|
| VDD, VSS | supply | |
| SCLK | in | sampling clock, its rising edge is the reference |
| DIV | in | retimed divider output |
| VCTRL, BAND3..0 | in | same tuning as the oscillator |
| NBIAS | in | floor current of the window V-to-I |
| UP, DN | out | part of each pulse beyond W, to helper_cp |
| INWIN | out | high when the last reference cycle stayed inside W |
| NSTARVE | out | gate of the starving nfets (the V-to-I copy's nfet diode), to the divider's matched stage |

## Design

- Matched stage. SCLK drives the same starved stage as the divider's TAP (pfet 0.7, nfet 2.5, starving nfet 1.5 / 0.3 on NSTARVE) to SB, so the replica and the retiming flip-flop see alike edges and the stage's delay cancels (review L7, C1). Only the falling output edge, the one that clocks both flip-flops, is starved. Both stages hang on the same NSTARVE, the nfet diode of this cell's V-to-I copy, so they carry the same current at every VCTRL and band.
- Reference replica. SB drives a copy of the divider's TAPI inverter (pfet 2 / nfet 1 to SI), stage two and three of its TSPC flop (dv_y, dv_c, dv_q) and its output inverter (pfet 2 / nfet 1) with the same 2 fF wire load, so REFQ has DIV's clock-to-output delay. SI also carries two dummy gates (pfet 2, nfet 1.5, drains on their own rails) for the divider flop's stage-one clock devices and its TAPF inverter, which TAPI drives and SI otherwise would not. Its data is fixed high, so the devices that only pass data are left out. A flop gives one rising edge per two clock edges, so RST pulls dv_y low (MRC) and REFQ falls. dv_y stays low until SCLK falls, so the clear holds after RST ends.
- Edge state. UPB is REFQ inverted, pulled low through REFQ in series with dv_y and pulled high by MU3 once dv_y falls. The divider cell is the first cut's (armed node DNA, dynamic node DNB). Both sides then clear two gates after RST, so UP and DN tails match.
- REFQ and DIV see the same gates: a 0.42 um pfet, a 1 um nfet to their edge node and a 1 um nfet in the window stack.
- Reset. RST = NOR(UPB, DNB), 125 ps wide at tt.
- Window source. WIN_SOURCE is an AOI21 that is high while exactly one side is active. Its pull-down also holds REFQ and DIV in series, so the window ends at the second raw edge and not one reset later.
- Window line. WIN_SOURCE drives stage A (nfet-starved fall to SA), SA drives stage B (pfet-starved rise to WIN_DELAYED). Each stage is the oscillator's inverter (4 / 2 um) with the oscillator's starving device for its timed edge and a full copy of the band bank. Stage B has both starving devices. Stage A has no starving pfet, so an ended window pulls SA back at once and does not fire later. PB and NSTARVE (the nfet diode) come from a full copy of the oscillator's V-to-I, floor mirror and diodes. We use two stages, each lighter than a ring stage (one ring inverter and a 2 fF wire on each node, against two inverters and 3 fF in the ring).
- Outputs. ORDB is WIN_DELAYED inverted with a low threshold (pfet 0.42 / nfet 4). UP = NOR(UPB, ORDB) and DN = NOR(DNB, ORDB). Inside the window the line never fires, so UP and DN stay low. Outside it, the early side carries |e| - W plus a tail and the late side the same tail.
- INWIN. WINS is pulled high by an hvt pfet while ORDB is low (window passed with one side active) and pulled low at RST while ORDB is high. INWIN is WINS inverted. It changes at most once a cycle, at the window edge or at RST, and holds between. Stage B's starved fall keeps ORDB low for about W after the window ends, which is longer than RST.

Internal nodes for .ic: x.dv_q high (replica clear), x.dnb high (divider cell clear), x.wins low (inside). Others that may help: SB, SI, REFQ, UPB, RST, WIN_SOURCE, SA, WIN_DELAYED, ORDB, PB. The nfet diode's node is the port NSTARVE (NB before the matched stage).

## Sizes

| device | W / L (um) | reason |
|---|---|---|
| MR1P / MR1N | 0.7 / 2.5, L 0.15 | matched stage, as the divider's |
| MRS | 1.5 / 0.3 | matched stage's starving nfet, as the divider's |
| MR2P / MR2N | 2 / 1, L 0.15 | TAPI inverter of the divider |
| MRL1 / MRL2 | 2 / 1.5, L 0.15 | dummy gates on SI for the divider's TAPI load |
| MR4, MR6, MR7, MR8 | 0.7, 1.5, 1, 1 | TSPC stages two and three of the divider |
| MR9 / MR10 | 2 / 1 | DIV output inverter of the divider |
| MRC | 1 | clears dv_y, beats the 0.7 um precharge |
| MU1 / MU2 | 0.42 / 1 | same gate load as DIV's cell |
| MU3, MU4 | 3, 1 | fast UPB clear, no fight with MU2 |
| MD1 | 0.42 hvt | re-arm, low leakage while DNA is low |
| MD2, MD3 | 1.5, 2 | disarm and clear |
| MD9 | 0.42 / 1 | holds DNB low if DIV falls first |
| MS1, MS2 / MS3, MS4 | 3 / 1 | reset NOR |
| MX1, MX2, MX3 | 4, 3, 3 | AOI pull-up into a ring inverter |
| MX6, MX7 | 1 | end the window at the second edge |
| MPD, MPN | 4 / 0.35 lvt | as vco |
| MFL | 8 / 1 | 40 uA floor, as vco |
| MV, RV, MV2 | 10 / 0.5 lvt, 1 / 52, 1 / 6 | V-to-I, as vco |
| MND | 1.5 / 0.3 | as vco, its gate is NSTARVE |
| MPSB | 16 / 0.35 lvt | starving pfet, as vco |
| MNSA, MNSB | 6 / 0.3 | starving nfet, as vco |
| MPA, MPB / MNA, MNB | 4 / 2, L 0.15 | ring inverter, as vco |
| MS*0..3, C*0..3 | 0.42, 0.42, 0.6, 1.0; 1.3 x 1.3 MF 1, 2, 4, 8 | bank, as vco |
| MO1 / MO2 | 0.42 / 4 | low threshold, early window edge |
| MO3..MO10 | 1.5 / 0.64 | output NORs |
| MW1 | 1 hvt | low leakage while WINS is low |
| MW2, MW3, MW4 / MW5 | 1, 1, 1 / 0.5 | INWIN sample and driver |

## Unit bench

`benches/unit/pfd.sp` drives SCLK and DIV at 50 MHz through 50 Ohm with 100 ps edges. DIV steps through errors of -600, -400, -150, 0, +150, +400, +600 ps, two reference cycles each, against the aligned position (DIV's mid-crossing on REFQ's, tref = 230 ps after SCLK's at tt). One pfd runs at the 1.2 GHz point (BAND 0010, VCTRL 0.47 VDD), one at the 0.6 GHz point (BAND 1010, 0.53 VDD). UP and DN carry 3 um nfet and pfet gates, INWIN 5 fF, NSTARVE the divider's 1.5 / 0.3 um starving gate. Widths are the integral of each output over a case's second cycle. W is WIN_SOURCE rising to WIN_DELAYED rising. The functional window is 600 ps less the mean net width (early minus late) at +-600 ps. About 45 s of CPU.

## Figures

From `make unit CELL=pfd CORNER=tt`, with the matched stage. Error e is DIV's edge minus the aligned edge.

| e (ps) | -600 | -400 | -150 | 0 | +150 | +400 | +600 |
|---|---|---|---|---|---|---|---|
| UP (ps) | 108 | 108 | 0.05 | 0.06 | 0.06 | 256 | 457 |
| DN (ps) | 471 | 263 | 0.03 | 0.03 | 0.03 | 103 | 102 |
| INWIN | 0 | 0 | 1 | 1 | 1 | 0 | 0 |

The net is 363 and 155 ps at -600 and -400 and 153 and 355 ps at +400 and +600, so it follows |e| - 241 ps on both sides.

| figure | tt | ss | ff |
|---|---|---|---|
| SCLK to REFQ, mid-crossings (ps) | 241 | 272 | 207 |
| W at 1.2 GHz point (ps) | 182 | 215 | 148 |
| W / T there | 0.218 | 0.218 | 0.221 |
| functional window at 1.2 GHz point (ps) | 241 | 290 | 188 |
| functional window / T there | 0.289 | 0.294 | 0.281 |
| W at 0.6 GHz point (ps) | 419 | 534 | 313 |
| W / T there | 0.253 | 0.246 | 0.260 |
| functional window at 0.6 GHz point (ps) | 481 | not measured | 345 |
| functional window / T there | 0.290 | | 0.286 |
| reset pulse (ps) | 125 | 160 | 98 |
| INWIN at -600 .. +600 | 0 0 1 1 1 0 0 | 0 0 1 1 1 0 0 | 0 0 1 1 0 0 0 |

SCLK to REFQ was 141, 181 and 113 ps before the matched stage, and 230, 262 and 198 ps with its first nfet of 2 um. The 2.5 um nfet moved REFQ 10 ps later at tt. No run separated the cause; the likely one is the wider nfet's drain on SB, whose fall the starving device sets. W, the windows and the reset pulse moved by 2 ps or less.
T is from the vco note (1.201, 1.015, 1.494 GHz at band 2 and 0.47 VDD, 0.603, 0.460, 0.830 GHz at band 10 and 0.53 VDD). The ss and ff columns are from `make unit CELL=pfd CORNER=ss` and `CORNER=ff`. The bench keeps tt's aligned position (tref = 241 ps), so at ss DIV sits 31 ps early and at ff 34 ps late. At ff, +150 ps is then +184 ps, past the INWIN threshold there, and both outputs carry about 62 ps of equal overlap. At ss the 0.6 GHz window is longer than 600 ps, so +-600 ps does not measure it.

On the first cut (tap inverter copy, no SI load) a run-folder deck drove the replica and a transistor copy of the divider's flop from the same SCLK, both starting clear. REFQ rose 2.7 ps before DIV at tt, 1.2 ps after at ss and 5.2 ps before at ff. With the matched stage, e0 against the divider's own tap is in the divider note (section Matched stage, e0 and retiming margin).

## Design failures met

- With the matched stage in front of both flip-flops, SB to SI was 24 ps faster than the divider's TAPB to TAPI (tt, free-running deck), because TAPI also drives the flop's stage-one clock pfet and nfet and the TAPF inverter. Dummy gates of 3 and 2 um on SI overshot by 7 ps, so they are 2 and 1.5 um.
- INWIN read high at every error in the first cut. Its sampler raced the reset pulse against a slow window edge. The window now ends at the second edge, and INWIN is set by the window edge and cleared at RST only while the window has not passed.
- With RST clearing the replica, UPB rose 150 ps after DNB (four gates against two). A window restarted after reset and UP carried an extra 100 to 250 ps. MU3 and MU4 now clear UPB from dv_y, two gates after RST like DNB.
- With both starving devices in stage A, an ended window still fired once SA had passed stage B's threshold, so INWIN fell already at 150 ps. Stage A now has no starving pfet.
- The window first ended through RST, 176 ps after the second edge, which again let late windows fire. The window pull-down now uses REFQ and DIV directly.
- A reset NOR built as a C-element (series pull-down) shared charge from its pfet stack onto RST (0.4 V) and was slow. We went back to the NOR.
- A MIM cap on SI standing in for the missing clock loads made REFQ 3 to 21 ps slower than the divider flop across corners. Without it the match is within 5.2 ps, so it is left out.
- The functional window is 10% to 34% longer than W between the labels, the AOI rise and ORDB fall in front of and behind the line. It tracks the ring at 0.28 to 0.29 T at every point and corner, so it is T/3.5, not T/4.

## Hazards for integration

- The functional window is about T/3.5. W between WIN_SOURCE and WIN_DELAYED is 0.22 T at 1.2 GHz and 0.25 T at 0.6 GHz. A model of the helper loop should use the functional window.
- REFQ is held by dv_q alone while SCLK is low. If DIV lags SCLK by more than 10 ns, dv_q must hold low for up to 10 ns. A run-folder leakage deck gives 6.6 nA off current for MR6 (1.5 um pfet) at ss, 125 C, which would lift dv_q past the inverter threshold in about 1 ns. REFQ would then fall without a reset and the next DIV edge would give DN. This was not simulated in a transient. It only arises with more than 180 degrees of lag, during acquisition.
- SCLK to REFQ now depends on NSTARVE, so on VCTRL and band, as the divider's tap to DIV does. The aligned position of the bench is the 1.2 GHz pfd's at tt, so the 0.6 GHz pfd and the other corners sit some tens of ps off it.
- NSTARVE leaves the cell to the divider's matched stage. Noise or leakage on that wire moves TAPB's edge against SB's, so it should run beside the pfd's own supply and away from CK.
- RST also clears the replica while SCLK is low if the reset comes late, by beating the 0.7 um precharge. This was not exercised by the bench.
