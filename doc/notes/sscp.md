# sscp

## Design

The cell is a transconductor whose current is set by R1 alone, with a 5-bit output trim and output steering.

- Core. M7 and M8 (pfet_01v8_lvt, each in its own well with body at source) are source followers on VS and VDC. M9 and
  M10 hold their currents at 4 uA, so their source-gate voltages are fixed and SA - SB = VS - VDC. M11 and M12 close the
  loop of each follower and take whatever R1 does not: 4 uA -+ (VS - VDC) / R1. This is a super source follower, and
  its accuracy does not rest on the input devices' gm. M5 and M6 feed 8 uA into SA and SB.
- Trim legs. Nfet units of M11 (32 units of 0.42 / 1 um) are copied by legs of 1, 2, 4, 8 and 16 units. Side A legs
  (M13 to M17, gate XA) feed the pfet mirror M28 and M29, which sources into the output. Side B legs (M18 to M22, gate
  XB) sink from the output. At code 16 each side carries half of M11, so the output is ideally -(VS - VDC) / R1 x TRIM / 16.
  The two legs of a bit share one switch (M23 to M27) in their sources. Their sum does not depend on the signal, so the
  switch drop only scales both legs alike.
- Steering. With G = PULSE and EN high, M30 and M32 connect OP and ON to VCTRL. Otherwise M31 and M33 take both currents
  to DUMP, which M40 to M44 hold at VCTRL as a unity-gain buffer. M32 and M33 run as cascodes, so ON stays near 0.85 V
  in both states, and OP stays near 1.0 V. Little charge moves when the current changes path.
- Gain as a resistor ratio. R1 is res_high_po_1p41, the width of the loop filter's 8 kOhm resistor, so Gm x R is a
  resistor ratio. Gm x R1 is 0.883, 0.899 and 0.868 at tt, ss and ff. It falls short of 1 by two errors of similar size.
  An operating point of the unit bench deck at +100 mV, tt, gives SA - SB of 93.5 mV (the followers' finite loop
  gain), and the legs deliver 95% of their share of the R1 current (their drains sit lower than those of M11 and M12).
  R1 is sized for 10 uA/V with both included.

We chose pfet followers because the input range of 0.5 to 1.2 V needs the followers' sources inside the supply. The
pfet source sits 0.36 V above its gate, so at 1.2 V input M5 still has 0.24 V. An nfet follower would put SA near VSS
at 0.5 V input.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | |
| VSS | supply | |
| NBIAS | input | bias gate, 20 uA diode |
| VS | input | held sample from sspd |
| VDC | input | tap average from sspd |
| PULSE | input | high for M ring cycles after each sample |
| EN | input | high enables the output |
| TRIM4 to TRIM0 | input | output ratio TRIM / 16, code 16 nominal |
| VCTRL | inout | output, sinks current when VS > VDC |

Internal nodes: PB, NB, SA, SB, XA, XB, NP, OP, ON, DUMP, G, GB, BD, BT, T0 to T4. None needs an .ic.

## Sizes

| device | size | reason |
|---|---|---|
| M1 | nfet 0.8 / 1 um | 4 uA from NBIAS |
| M2 | pfet 16 / 1 um | PB diode at low density, so the copies need little headroom |
| M3, M4 | pfet 8 / 1 um, nfet 4 / 1 um | 2 uA into a wide nfet diode NB |
| M5, M6 | pfet 32 / 1 um | 8 uA into SA and SB |
| M7, M8 | pfet_01v8_lvt 32 / 0.5 um, body at source | followers, low source-gate voltage |
| M9, M10 | nfet 8 / 1 um | 4 uA through the followers |
| M11, M12 | nfet 0.42 / 1 um x 32 | feedback devices, 4 uA plus signal |
| R1 | res_high_po_1p41, L = 382.5 um | 88.4 kOhm, sets Gm |
| M13 to M22 | nfet 0.42 / 1 um x 1, 2, 4, 8, 16 | binary trim legs |
| M23 to M27 | nfet 4 / 0.15 um x 1, 2, 4, 8, 16 | trim switches, drop under 0.1 mV |
| M28, M29 | pfet 8 / 1 um | source mirror, diode drain near ON |
| M30, M31 | pfet 0.42 / 0.15 um | source steering |
| M32, M33 | nfet 0.42 / 0.15 um | sink steering, cascodes when on |
| M34 to M39 | minimum NAND2 and inverter | G and GB |
| M40, M41 | pfet 6 / 1 um | buffer mirror load |
| M42, M43 | nfet_01v8_lvt 8 / 1 um | buffer pair, works down to 0.5 V VCTRL |
| M44 | nfet 2.4 / 1 um | 12 uA tail, low buffer output resistance |

44 MOSFETs. The cell draws 31 uA at every corner.

## Results

Runs `make unit CELL=sscp CORNER=tt`, `CORNER=ss` and `CORNER=ff`. The bench makes NBIAS with a 20 uA source into an
nfet diode (4 / 1 um), drives VS and VDC as common mode plus and minus half of VS - VDC, and holds VCTRL with a source.
Code 16 throughout unless stated. Gm is the chord over VS - VDC of +-150 mV. Linearity error is the largest departure
from that chord, in percent of the current at 150 mV. Current error compares the current at +-150 mV with
10 uA/V x 150 mV = 1.5 uA, offset included. Offset is the output current at VS = VDC.

| figure | tt | ss | ff |
|---|---|---|---|
| Gm, common mode 0.9 V, VCTRL 0.9 V, uA/V | 9.99 | 8.48 | 11.77 |
| Gm over common mode 0.5 to 1.2 V and VCTRL 0.5 to 1.3 V, uA/V | 9.59 to 10.26 | 8.32 to 8.59 | 11.07 to 12.20 |
| Gm x R1 at 0.9 V, 0.9 V | 0.883 | 0.899 | 0.868 |
| linearity error, worst of nine, % | 0.37 | 0.41 | 0.56 |
| offset at 0.9 V, 0.9 V, nA | -31 | 2 | -42 |
| offset over the nine points, nA | -71 to 67 | -32 to 86 | -101 to 67 |
| current error at 0.9 V, 0.9 V, % | 2.3 | 15.2 | 20.7 |
| current error, worst of nine, % | 7.7 | 22.0 | 28.6 |
| current at +150 mV, code 8 / 16 / 31, nA | -767 / -1531 / -2955 | -639 / -1272 / -2449 | -905 / -1810 / -3501 |
| current with EN low at +150 mV, pA | 0.0001 | 0.13 | 0.09 |
| charge per pulse into VCTRL at VS = VDC, fC | -0.24 | -0.19 | -0.26 |
| charge per pulse at VS - VDC = 100 mV, fC | -3.69 | -3.10 | -4.34 |
| Gm from the pulsed charge, uA/V | 10.33 | 8.74 | 12.23 |
| share of a VS step delivered in the first pulse | 0.62 | 0.52 | 0.63 |

The nine points are common mode 0.5, 0.9 and 1.2 V by VCTRL 0.5, 0.9 and 1.3 V. The pulse is 3.33 ns every 20 ns, and
the charge is integrated over one whole period, so it includes the switching charge and any leakage while off. The
step comes 1.5 ns before a pulse.

At ss and ff Gm moves with R1 (88.4, 105.9 and 73.8 kOhm at tt, ss and ff, read from a copy of R1 in the bench),
which is the intent. The loop filter's
resistor moves with it. The current errors at ss and ff are that movement, not a loss of compliance. The compliance
figure is the worst current error of the nine points at tt, 7.7% at VCTRL 0.5 V, inside the 10% allowed. Over the nine
points Gm spans 7% at tt, 3% at ss and 10% at ff, most of it from common mode.

Code 31 gives 1.930 times code 16 against 1.9375, and code 8 gives 0.501.

The offset at VS = VDC is 31 nA at the middle of the range but reaches 71 nA at the VCTRL extremes, where the output
legs' drain voltages differ most from their references. In lock it needs VS - VDC of about 3 to 7 mV to cancel, under
3 ps of static phase error at 3 mV/ps. The charge per pulse at VS = VDC, 0.24 fC, is of the same order.

## Failures met

- An nfet input (nfet_01v8_lvt, W = 16 um, L = 0.5 um) needed 0.5 V of gate-source voltage, which put SA at 25 mV for
  0.5 V input and collapsed the sink below it. Gm at 0.5 V common mode fell to about 4 uA/V. The pfet followers with
  their body at source cover 0.5 to 1.2 V.
- With the followers at 2 uA and a 32 / 2 um pfet source mirror, the first pulse after a VS step carried 33% of the
  settled charge. With that mirror the second pulse still reached only 74%. An 8 / 1 um mirror brought the second
  pulse to 99%, and faster followers (4 uA) raised the first to 62%.
- With the followers at 6 uA and M7 at L = 1 um, M5 lost its headroom at 1.2 V common mode and the linearity error
  reached 25%. At 4 uA with L = 1 um, Gm there still rose to 12.2 uA/V. The 0.5 um followers at 4 uA run at a lower
  source-gate voltage and keep M5 in saturation.
- The first dump buffer (4 uA tail) let DUMP sag 35 mV when the two output currents differed. ON and OP then jumped at
  each switch-over, and the pulsed Gm was 17% above the DC Gm. A 12 uA tail cut that to 5%, and 3% in the final sizing.
