# sscp

## Design

The cell is a transconductor whose current is set by R1 alone, with a 5-bit output trim, cascoded output mirrors and
output steering.

- Core. M7 and M8 (pfet_01v8_lvt, each in its own well with body at source) are source followers on VS and VDC. M9 and
  M10 hold their currents at 6 uA, so their source-gate voltages are fixed and SA - SB = VS - VDC. M11 and M12 close the
  loop of each follower and take whatever R1 does not: 6 uA -+ (VS - VDC) / R1. This is a super source follower, and
  its accuracy does not rest on the input devices' gm. M5 and M6 feed 12 uA into SA and SB.
- Trim legs. Nfet units of M11 (128 units of 0.42 / 1 um) are copied by legs of 1, 2, 4, 8 and 16 units. Side A legs
  (M13 to M17, gate XA) feed the pfet mirror M28 and M29, which sources into the output. Side B legs (M18 to M22, gate
  XB) sink from the output. At code 16 each side carries half of M11, so the output is ideally -(VS - VDC) / R1 x TRIM / 16.
  The two legs of a bit share one switch (M23 to M27) in their sources. Their sum does not depend on the signal, so the
  switch drop only scales both legs alike.
- Cascodes. One gate voltage, NCAS, drives four nfet cascodes at the same current density. M53 and M54 hold the drains
  of M11 and M12 (KA, KB), M45 and M46 hold the drains of the A and B legs (LA, LB). All of them sit near 0.2 V, so the
  legs copy M11 at equal drain voltage and neither side follows VCTRL. M47 and M48 cascode the pfet mirror. Its diode
  is taken from the cascode drain (NP), so M28 and M29 see the same source-drain voltage, about 0.2 V. M49 and M50 make
  NCAS from 1 uA in a long nfet diode, M51 and M52 make PCAS from 1 uA in a narrow pfet diode.
- Steering. With G = PULSE and EN high, M30 and M32 connect OP and ON to VCTRL. Otherwise M31 and M33 take both currents
  to DUMP, which M40 to M44 hold at VCTRL as a unity-gain buffer. Little charge moves when the current changes path.
- Gain as a resistor ratio. R1 is res_high_po_1p41, the width of the loop filter's 8 kOhm resistor, so Gm x R is a
  resistor ratio. Gm x R1 is 0.948, 0.952 and 0.943 at tt, ss and ff. The 5% shortfall is the followers' finite loop
  gain. R1 is sized for 10 uA/V with it included.

We chose pfet followers because the input range of 0.5 to 1.2 V needs the followers' sources inside the supply. The
pfet source sits about 0.4 V above its gate, so at 1.2 V input M5 still has about 0.2 V.

Output headroom. The sink needs a leg's 0.2 V plus the saturation voltage of M46, and the source needs the 0.2 V across
M29 plus that of M48. At ss (1.71 V) the window ends at 1.23 V, and the source current starts to fall above about
1.3 V.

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

Internal nodes: PB, NB, NCAS, PCAS, SA, SB, XA, XB, KA, KB, LA, LB, NP, NPX, OPX, OP, ON, DUMP, G, GB, BD, BT, T0 to T4.
None needs an .ic.

## Sizes

| device | size | reason |
|---|---|---|
| M1 | nfet 0.8 / 1 um | 4 uA from NBIAS |
| M2 | pfet 16 / 1 um | PB diode at low density, so the copies need little headroom |
| M3, M4 | pfet 8 / 1 um, nfet 4 / 1 um | 2 uA into a wide nfet diode NB |
| M5, M6 | pfet 48 / 1 um | 12 uA into SA and SB |
| M7, M8 | pfet_01v8_lvt 32 / 0.5 um, body at source | followers, low source-gate voltage |
| M9, M10 | nfet 12 / 1 um | 6 uA through the followers |
| M11, M12 | nfet 0.42 / 1 um x 128 | feedback devices, 6 uA plus signal, 128 leg units |
| R1 | res_high_po_1p41, L = 815.2 um | 188 kOhm at tt, sets Gm (407.6 um in the first cut) |
| C1 | MIM 2 x 2 um, VS to XB | neutralises M7's gate-drain charge on XA |
| M13 to M22 | nfet 0.42 / 1 um x 1, 2, 4, 8, 16 | binary trim legs |
| M23 to M27 | nfet 4 / 0.15 um x 1, 2, 4, 8, 16 | trim switches, drop under 0.1 mV |
| M53, M54 | nfet 4 / 0.5 um | cascodes of M11 and M12 |
| M45, M46 | nfet 2 / 0.5 um | leg cascodes, same density as M53 |
| M49, M50 | pfet 4 / 1 um, nfet 0.42 / 5 um | 1 uA into a long diode, NCAS |
| M51, M52 | nfet 2 / 1 um, pfet 0.42 / 2 um | 1 uA into a narrow diode, PCAS |
| M28, M29 | pfet 4 / 0.5 um | source mirror, light gate load for speed |
| M47, M48 | pfet 4 / 0.5 um | mirror cascodes |
| M30, M31 | pfet 0.42 / 0.15 um | source steering |
| M32, M33 | nfet 0.42 / 0.15 um | sink steering |
| M34 to M39 | minimum NAND2 and inverter | G and GB |
| M40, M41 | pfet 6 / 1 um | buffer mirror load |
| M42, M43 | nfet_01v8_lvt 8 / 1 um | buffer pair, works down to 0.5 V VCTRL |
| M44 | nfet 2.4 / 1 um | 12 uA tail, low buffer output resistance |

54 MOSFETs. The cell draws 41 uA at every corner.

## Results

Runs `make unit CELL=sscp CORNER=tt`, `CORNER=ss` and `CORNER=ff`. The bench makes NBIAS with a 20 uA source into an
nfet diode (4 / 1 um), drives VS and VDC as common mode plus and minus half of VS - VDC, and holds VCTRL with a source.
Code 16 throughout unless stated.

Tuning window. VDC is 0.5 VDD, VS - VDC is +100 mV (sink), -100 mV (source) and 0 (offset), and VCTRL sweeps 0.28 to
0.72 VDD. Each current's error is its largest departure from its own value at VCTRL = 0.5 VDD, as in the blocks bench.

| figure | tt | ss | ff |
|---|---|---|---|
| sink current at 0.5 VDD, nA | -1012 | -844 | -1211 |
| source current at 0.5 VDD, nA | 1002 | 838 | 1197 |
| sscp_window_error_pct, worst of the two | 0.33 | 0.41 | 0.46 |
| offset across the window, nA | -3.6 to 1.3 | -2.1 to 3.0 | -5.7 to 0.8 |

The same bench on the previous netlist gives 11.5% and -64 to 62 nA at tt.

Other figures. Gm is the chord over VS - VDC of +-150 mV. Linearity error is the largest departure from that chord,
in percent of the current at 150 mV. Current error compares the current at +-150 mV with 10 uA/V x 150 mV = 1.5 uA,
offset included. The nine points are common mode 0.5, 0.9 and 1.2 V by VCTRL 0.5, 0.9 and 1.3 V.

| figure | tt | ss | ff |
|---|---|---|---|
| Gm, common mode 0.9 V, VCTRL 0.9 V, uA/V | 10.07 | 8.43 | 12.00 |
| Gm over the nine points, uA/V | 9.76 to 10.69 | 8.04 to 9.27 | 11.69 to 12.35 |
| Gm x R1 at 0.9 V, 0.9 V | 0.948 | 0.952 | 0.943 |
| R1, kOhm | 94.2 | 112.9 | 78.6 |
| linearity error, worst of nine, % | 0.56 | 1.08 | 0.14 |
| offset over the nine points, nA | -3.9 to 1.4 | -5.0 to 2.8 | -5.7 to 1.1 |
| current error at 0.9 V, 0.9 V, % | 0.8 | 15.7 | 20.3 |
| current error, worst of nine, % | 7.1 | 19.9 | 23.8 |
| current at +150 mV, code 8 / 16 / 31, nA | -765 / -1512 / -2887 | -640 / -1265 / -2420 | -914 / -1804 / -3433 |
| current with EN low at +150 mV, pA | 0.0001 | 0.13 | 0.09 |
| charge per pulse into VCTRL at VS = VDC, fC | -0.12 | -0.23 | -0.10 |
| charge per pulse at VS - VDC = 100 mV, fC | -3.51 | -3.07 | -4.14 |
| Gm from the pulsed charge, uA/V | 10.17 | 8.54 | 12.14 |
| share of a VS step delivered in the first pulse | 0.995 | 0.873 | 0.957 |
| overshoot of the current after a 10 mV step, % | 36 | 40 | 22 |

The pulse is 3.33 ns every 20 ns, and the charge is integrated over one whole period, so it includes the switching
charge and any leakage while off. The 100 mV step comes 1.5 ns before a pulse. The overshoot is measured with PULSE
held high. The previous netlist gave a first-pulse share of 0.62 and no overshoot at tt.

At ss and ff Gm moves with R1, which is the intent. The loop filter's resistor moves with it, so the current errors at
ss and ff are that movement, not a loss of compliance. Gm rises with common mode by 9% at tt and 15% at ss, most of it
between 0.9 and 1.2 V, where M5 and M6 come close to the edge of saturation and their output resistance adds to 1 / R1.

Code 31 gives 1.909 times code 16 against 1.9375, and code 8 gives 0.506. At code 31 the legs carry nearly twice the
current of their cascodes' design point, so LA and LB sit lower than KA and KB and the legs lose about 1.5%.

## Gm halved

R1 is now 815.2 um long (188 kOhm at tt), twice the first cut's, so Gm is halved and Gm x R stays a ratio of two
res_high_po_1p41 resistors. With the first Gm the codes that met the bandwidth rows lay between 3 and 11, where a
binary step is 8 to 17%. The figures above are of the first cut. `make unit CELL=sscp CORNER=tt|ss|ff` on the halved
cell gives:

| figure | tt | ss | ff |
|---|---|---|---|
| Gm, common mode 0.9 V, VCTRL 0.9 V, uA/V | 5.20 | 4.38 | 6.18 |
| sscp_window_error_pct, worst of the two | 0.58 | 0.72 | 0.68 |

The blocks bench measures the output at every code around VDC (5.25, 4.42 and 6.26 uA/V at code 16). Code 31 gives
1.884 times code 16 and code 12 gives 0.748 at tt, and the model uses those measured ratios.

## Output at a quarter

The ring with its own bias and 1:1 mirrors has a higher Kvco, and with the output above the trim rule found no code for
N = 12 at its lowest, M = 1 and TRIM = 12 (`make trim-tables` on the first blocks runs of that ring). We first doubled
R1 again, which halves Gm. The blocks bench's detector runs then fitted 5 to 9% rms at tt and ff against about 1%
before, and the charge answered a phase step over four to six reference periods: R1's time constant at SA and SB had
doubled and slowed the core past a reference period. R1 went back to 815.2 um. With M11 and M12 at 64 units the
detector fitted within 0.7 to 2.8% at every corner, but the rule still needed TRIM 9.5 at ff and N = 12 (target 3545
from a count difference of 375). M11 and M12 are now 128 units, so every trim leg copies a quarter of the first cut's
current at the same Gm, and the core keeps its speed.

## Neutralised input

M7's gate-drain capacitance carries every VS step into XA at once, and XA, the follower's slow gain node, drives the A
legs. The first pulse after a step therefore moved the wrong way, by about a third of the settled charge at ff and
N = 12 (band 15, M 1, TRIM 20), where the gain is lowest. C1, a 2 x 2 um MIM from VS to XB, carries the same step into
XB, so both sides' legs move alike and the kick cancels at the output.

| detector run (blocks bench) | first weight without C1 | with C1 | fit rms without, with (%) |
|---|---|---|---|
| ff, N = 12, M 1, TRIM 20 | -0.36 | +0.11 | 5.8, 1.4 |
| ff, N = 24, M 2, TRIM 20 | +0.03 | +0.00 | 1.3, 1.0 |
| tt, N = 12, M 2, TRIM 16 | +0.03 | +0.05 | 1.7, 1.2 |
| ss, N = 24, M 4, TRIM 20 | +0.04 | +0.01 | 0.7, 1.3 |

These are scratch runs of the blocks bench's detector on the schematic of commit 662b8b0, with its first replica at
twice the floor's current. An ideal 8 fF capacitor gave +0.11 at ff and N = 12 and 16 fF gave +0.16. In the clean-clone
run of 5912601 the first weight at ff and N = 12 is +0.02 and the fit 0.8% rms. C1 loads VS by about 10 fF, so VS takes a held step over more pulses and
the later weights grow at tt and ss.

## Hazards

- The core rings. The current overshoots its settled value by 36% at tt after a small step and settles within about
  20 ns, one reference period. The charge of the first pulse therefore depends on the pulse width. The follower loops
  had the same ringing before, but the slower pfet mirror then filtered it from the output.
- NCAS and PCAS are fed by 1 uA each and charge the cascode gates slowly at power-up, so the output current comes
  late. A loop bench that starts at power-up should set them with .ic (NCAS 0.91 V, PCAS 0.55 V at tt).

## Failures met

- An nfet input (nfet_01v8_lvt, W = 16 um, L = 0.5 um) needed 0.5 V of gate-source voltage, which put SA at 25 mV for
  0.5 V input and collapsed the sink below it. Gm at 0.5 V common mode fell to about 4 uA/V. The pfet followers with
  their body at source cover 0.5 to 1.2 V.
- With the followers at 2 uA and a 32 / 2 um pfet source mirror, the first pulse after a VS step carried 33% of the
  settled charge. Smaller mirrors and faster followers raised it.
- With the followers at 6 uA and M7 at L = 1 um, M5 lost its headroom at 1.2 V common mode and the linearity error
  reached 25%. The 0.5 um followers run at a lower source-gate voltage and keep M5 in saturation.
- The first dump buffer (4 uA tail) let DUMP sag 35 mV when the two output currents differed. A 12 uA tail fixed it.
- Without cascodes the output currents moved 11.5% (sink) and 6.8% (source) across the tuning window, and the offset
  at VS = VDC moved from -64 to 62 nA. The B legs' drains followed VCTRL and so did the drain of M29, each against a
  reference at another voltage. Both output paths are now cascoded, which holds them within 0.5%.
- With only the legs cascoded, their drains sat near 0.2 V while M11 sat at SA, near 1.3 V. In weak inversion the drain
  voltage moves the current through DIBL, so the legs gave about 0.6 of their nominal share and Gm x R1 fell to 0.80, with
  0.77 to 0.83 over the corners. Cascoding M11 and M12 from the same NCAS brought it to 0.943 to 0.952.
- The cascoded output with the core at 4 uA gave a first-pulse share of 0.45, since LB and the mirror's NPX add about
  1 ns each. An 8 / 1 um mirror was the slowest part. Shorter mirror devices (4 / 0.5 um) and M11 at 6 uA gave 0.995.
- A 2 / 0.5 um source mirror left 0.14 V across M29 at tt and the source error rose to 1.8%. The 4 / 0.5 um mirror and a
  longer PCAS diode (0.42 / 2 um) put 0.19 to 0.27 V across it.
- The blocks bench first measured the pump currents across the window by a DC sweep and then by one operating point
  a point. Both found the cascoded cell's output at -0.84 to -1.16 uA for the same -1.01 uA point, because the
  cascode bias nodes settle in more than one DC state. From the bias's power-up every transient settled at -1.01 uA
  within 0.4% across the window, so the bench now averages settled transients (`make blocks`, pump_error_pct 3.06%
  at tt, set by the helper pump). The cell itself is unchanged; which DC states are reachable in silicon is not
  known yet.

## Trim law

The trim rule picks TRIM as if the sscp's gain were proportional to the code (dryss/trim.py), so the trim bench
(`make trim`, `python3 -m dryss.bench trim`) measures the output at every code around VDC, as the blocks bench does,
and compares codes 12 to 31 with that proportion. The law's slope is the least-squares fit through zero, and the
error of each code is read in codes. The project row trim_law allows one code.

| figure | tt | ss | ff |
|---|---|---|---|
| largest error from the law (codes), trim_law | 0.67 | 0.89 | 0.54 |
| code with the largest error | 16 | 16 | 16 |
| least and largest step between adjacent codes (codes) | 0.58, 1.63 | 0.42, 1.87 | 0.68, 1.48 |
| CPU of the bench (s) | 2.9 | 2.5 | 3.2 |

From `python3 -m dryss.bench trim --corner tt|ss|ff` on the schematic in the work tree of the change. Code 16, the
first with the 16-unit legs alone, lies 0.5 to 0.9 codes above the law at every corner: the step from 15 to 16 is 1.5
to 1.9 codes and the next 0.4 to 0.7. The DAC stays monotonic.

### Model row

The bench then runs the model on the corner's committed parameter set (tests/cases/) with the law it has just measured
in place of the set's code gains. The logic's band, counts and codes come from the set's bands, as in the blocks
bench, and the loop runs with the measured gain at the code chosen. It prints the bandwidth range and the worst peaking
over N = 12 to 24 as model_bandwidth_min_mhz, model_bandwidth_max_mhz and model_peaking_db. The project row
trim_bandwidth_low holds the smallest of them to the specification's 1.5 MHz.

- The law keeps the measured Gm at code 16, not only the ratios to it, because a fault on the 16-unit legs halves code
  16 itself. Ratios alone would show that fault as a gain rise at every code.
- The detector's records keep their gain per unit of code gain, so each moves with the law at its own code.
- Without a fault the bench's Gm and ratios equal the set's at every corner to five digits, so the model gives the
  set's own figures.
- The model adds about 0.3 s of CPU a corner.

Two faults are planted on the sscp, each a patch on its schematic that the faults stage applies to a copy:

| fault | what the patch does | judged on |
|---|---|---|
| trim_mirror_ratio | the 16-unit legs M17 and M22 drawn with 8 units | trim_bandwidth_low |
| trim_bit_weight | TRIM2 and TRIM3 exchanged on the trim switches | trim_law |

| run | figure | tt | ss | ff |
|---|---|---|---|---|
| no fault | model bandwidth (MHz) | 2.74 to 2.87 | 1.80 to 2.27 | 2.26 to 2.43 |
| | model peaking (dB) | 1.04 | 0.89 | 1.39 |
| trim_mirror_ratio | trim_law (codes) | 6.44 | 6.40 | 6.47 |
| | Gm at code 16 (uA/V) | 0.730 | 0.631 | 0.860 |
| | model bandwidth (MHz) | 1.27 to 2.84 | 1.02 to 2.27 | 1.07 to 2.36 |
| | model peaking (dB) | 1.41 | 1.20 | 1.99 |
| trim_bit_weight | trim_law (codes) | 4.17 | 4.17 | 4.17 |
| | model bandwidth (MHz) | 2.27 to 3.43 | 1.62 to 2.75 | 1.87 to 2.90 |
| | model peaking (dB) | 1.30 | 0.94 | 1.49 |

From `signoff sim signoff/dryss.toml trim --corner tt|ss|ff` on the work tree of the change and on copies of it with
each patch applied and the sscp's netlist made again. The law is the schematic sscp's, the loop is the model's on the
committed sets. Each corner took 2.5 to 4.1 s of ngspice CPU.

- The mirror fault leaves 8 of code 16's 16 units, so Gm at code 16 falls to 0.52 to 0.53 of the set's. Every N whose
  code is 16 or more loses gain, and the smallest bandwidth falls to 1.27, 1.02 and 1.07 MHz (N = 23, 23 and 18). N = 12
  and 17 at tt keep theirs, because the rule picks TRIM 13 there. At ff the peaking passes 1.5 dB as well.
- The bit fault moves a code by 4 up or down, so the loop gain spreads both ways but stays inside the specification at
  every corner. Its closest figure is the peaking at ff, N = 13, 0.01 dB under 1.5, so it stays judged on trim_law.

The mirror fault was once judged on bandwidth_low, which reran the blocks bench with its detector runs at every corner,
about 34 CPU minutes in the clean-clone run of 83eb91e. The bit fault takes the place of the band-bit fault on the
vco's schematic, which the benches no longer see once they simulate the drawn oscillator's extraction.
