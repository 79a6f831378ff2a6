# loop_filter

## Design

The filter is R1 (8 kOhm) in series with C1 (120 pF) from VCTRL to VSS, shunted by C2 (2 pF). The node between R1 and
C1 is labelled NC1.

The preset ladder's tap is NC1 itself. Two halves of about 600 Ohm run from NC1 to the rails, each through a gate switch
(M1 to VDD, M2 to VSS). M7 and M8 join VCTRL to NC1 while PRESET is high, so both filter nodes sit at the same voltage
and releasing them moves no charge between C1 and C2. With PRESET low, M1 and M2 are off and no ladder current flows.
The whole ladder then floats at the NC1 voltage, so the only leakage into the filter is that of the ladder's switches.
We chose this over a pass gate from a separate tap because a pass gate at mid-supply needed about 100 um devices for a
few hundred ohms, and those leak into NC1 when off.

Two shift branches move the tap away from 0.50 of VDD.

| PSEL1 PSEL0 | branch on | tap |
|---|---|---|
| 00 | none | 0.50 |
| 01 | R5 through M5 and M6, NC1 to the lower gate node | 0.346 |
| 10 | R4 through M3 and M4, upper gate node to NC1 | 0.654 |
| 11 | none (M4 and M6 off) | 0.50 |

The series pairs decode the code with one inverter (M11, M12) for PSEL1. All levels are fractions of VDD.

PRESET goes through a small inverter (M13, M14) and a strong buffer (M15, M16) to PRESETI, which drives M2 and M7.
M9 and M10 invert PRESETI to PRESETB for M1 and M8. M1 turns off one fast stage after M2, which keeps the release step
small and makes it independent of the PRESET driver.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | |
| VSS | supply | |
| VCTRL | inout | oscillator control, pump outputs |
| PRESET | input | high holds VCTRL and NC1 at the preset |
| PSEL1 | input | preset select, high bit |
| PSEL0 | input | preset select, low bit |

Internal node NC1 (top of C1) is the one the loop bench sets with .ic, as v(xNAME.nc1).

## Sizes

| device | size | reason |
|---|---|---|
| R1 | res_high_po_1p41, L = 33.55 um | 8.00 kOhm, same 1.41 um width as the sscp gm resistor |
| C1 | cap_mim_m3_1, 49.85 x 49.85 um, MF = 24 | 24 units of 5.0 pF |
| C2 | cap_mim_m3_1, 31.48 x 31.48 um | 2.0 pF |
| R2, R3 | res_high_po_5p73, L = 9.3 um | ladder halves, about 600 Ohm each |
| R4 | res_high_po_5p73, L = 8.01 um | sets the 0.654 tap with M3 and M4 |
| R5 | res_high_po_5p73, L = 8.33 um | sets the 0.346 tap with M5 and M6 |
| M1 | pfet_01v8_hvt, W = 110 um, L = 0.15 um, nf = 10 | about 37 Ohm, hvt for low leakage |
| M2 | nfet_01v8, W = 37 um, L = 0.3 um, nf = 6 | about 37 Ohm, matches M1 so 00 stays at 0.50 |
| M3, M4 | pfet_01v8, W = 120 um, L = 0.15 um, nf = 8 | low on-resistance in the shift branch |
| M5, M6 | nfet_01v8, W = 40 um, L = 0.15 um, nf = 4 | low on-resistance in the shift branch |
| M7, M8 | nfet 5 um, pfet 10 um, L = 0.15 um | about 1.4 kOhm at mid-supply, ample for C2 |
| M9, M10 | pfet 30 um nf = 4, nfet 15 um nf = 2 | fast PRESETB edge into the M1 gate |
| M13, M14 | pfet 4 um, nfet 2 um | light load on the PRESET driver |
| M15, M16 | pfet 16 um nf = 2, nfet 8 um | drives M2, M7 and M9, M10 |
| M11, M12 | pfet 1 um, nfet 0.5 um | static PSEL1 inverter |

16 MOSFETs.

We used the wide 5.73 um symbol for the ladder because the 1.41 um symbol would need about 1.4 um of length for
600 Ohm, where the contact heads dominate.

## Results

Runs `make unit CELL=loop_filter CORNER=tt`, `CORNER=ss` and `CORNER=ff`.

| figure | tt | ss | ff |
|---|---|---|---|
| R1, kOhm | 8.00 | 9.58 | 6.69 |
| C1, pF | 120.5 | 134.8 | 106.8 |
| C2, pF | 2.01 | 2.26 | 1.78 |
| preset 00, of VDD | 0.5000 | 0.5047 | 0.4954 |
| preset 01, of VDD | 0.3459 | 0.3549 | 0.3377 |
| preset 10, of VDD | 0.6540 | 0.6594 | 0.6472 |
| preset 11, of VDD | 0.5000 | 0.5047 | 0.4954 |
| chord 10 minus 01, of VDD | 0.3081 | 0.3044 | 0.3095 |
| ladder current 00, mA | 1.41 | 1.11 | 1.77 |
| ladder current 01 or 10, mA | 1.84 | 1.44 | 2.32 |
| settling time constant, step 10 to 00, ns | 39.3 | 52.1 | 29.2 |
| settling time constant, step 01 to 10, ns | 27.5 | 36.7 | 20.5 |
| settling to 1 mV, step 10 to 00, ns | 216 | 257 | 166 |
| NC1 step at release, PRESET through 50 Ohm, mV | +0.24 | +0.06 | +0.30 |
| NC1 step at release, PRESET through 3 kOhm, mV | +0.24 | +0.05 | +0.32 |
| leakage out of the filter, PRESET low, VCTRL 0.5 / 0.9 / 1.3 V, pA | -3.6 / 2.9 / 9.0 | 581 / 678 / 768 | -7.3 / -0.6 / 5.0 |
| supply current, PRESET low, nA | 1.8 | 28 | 0.5 |

The ss corner is the 125 C check of leakage, and gives 0.58 to 0.77 nA against the 1 nA limit. At 125 C it is dominated by the
drain junctions of M5, M6 and M2 (out of the filter), partly cancelled by those of M3, M4 and M1. The supply current with
PRESET low is buffer leakage, with no ladder current.

The mid preset moves by ±0.5% of VDD over the corners because the on-resistances of M1 (pfet) and M2 (nfet) track
differently with process and temperature. The chord moves by ±1.2%.

## Bench

The bench drives VCTRL with an AC source and PRESET low. At 100 MHz the real part of the admittance gives R1 and the
imaginary part C2. At 10 kHz the branch current over the NC1 voltage gives C1. A second instance, with PRESET driven
through 50 Ohm and 300 fF on VCTRL, gives the preset levels by operating point, the settling by a transient (code 01,
then 10 at 20 ns, then 00 at 320 ns), and the release step at 620 ns. A third instance repeats the transient with
PRESET through 3 kOhm. The time constant is the time from 63.2% to 86.5%
of each step. Leakage is the DC current of the VCTRL source with PRESET low, positive when the filter is discharged.

## Failures met

- A `mult` on res_high_po has no effect in ngspice, because the kit's model uses it only for mismatch. The first ladder
  drew 0.34 mA instead of 1.4 mA. We use single resistors of the 5.73 um symbol instead.
- With the shift switches M3, M4 at 40 um, each had about 110 Ohm, nearly half of the shift branch, and the 10 level
  would move with the pfet corner. We widened them to 120 um and M5, M6 to 40 um.
- pfet_01v8 at L = 0.15 um leaks about 3.4 nA per um at 125 C with the gate at the source. M1 is the hvt device, which
  leaks about 5 pA per um.
- The first gate drive turned M1 off about 100 ps before M2, and the lower half pulled NC1 down by 1.3 to 2.8 mV at
  release. Driving M2 from PRESET itself gave the opposite sign and depended on the PRESET driver (0.3 mV at 50 Ohm,
  1.4 mV at 3 kOhm). The internal buffer M13 to M16 now drives both, and the step is about 0.3 mV for either driver.
- In code 01 at ff the node between M3 and M4 floats between two off switches, and the operating point needed source
  stepping. The bench sets a .nodeset on it and on the node between M5 and M6.
