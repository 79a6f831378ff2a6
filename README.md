# Dryss

Dryss is an integer-N sub-sampling PLL on SKY130 that makes the 0.6 to 1.2 GHz core clock of a many-core
accelerator from a 50 MHz reference, with N from 12 to 24. A sampling phase detector samples the oscillator's tap at
each reference edge and drives a sub-sampling charge pump, so the divider's noise is not multiplied by N squared. A
helper frequency loop (divider, pfd, helper pump) pulls the oscillator into capture and is turned off in lock. A
duty-cycle corrector drives a tapered buffer into a 1 pF clock spine. The supply is 1.8 V ±5% and the junction range
-40 to 125 C.

Every analog block is a transistor-level xschem leaf schematic on the kit's devices (xschem/), and the level above
them is hand-written SPICE (spice/dryss.spice). The control logic, the phase-domain model and the drawn oscillator are
not built yet (see signoff/pending).

```
                 +-----------+  VS, VDC  +---------+  ISS   +-------------+  VCTRL  +---------+  CK  +-----+    +-------+
 REF 50 MHz ---->| sspd      |---------->| sscp    |------->| loop_filter |-------->|   vco   |--+-->| dcc |--->| spine |--> 1 pF
                 | buffer,   |           | gm set  |        | R, C1, C2,  |         | ring,   |  |   +-----+    +-------+  |
                 | sampler,  |<----------| by R,   |        | presets     |         | bank,   |  |      ^ far-end sense      |
                 | dummy     |   TAP     | trim    |<--+    +-------------+         | tap     |  |      +--------------------+
                 +-----------+           +---------+   | PULSE (M ring cycles       +---------+  |
                    | SCLK                             |  after each sample)           ^ BAND     |
                    +----------------------------------+-----------------------+       |          |
                    v                                                          |  +---------+     |
                 +-----------------+  UP/DN beyond W  +-----------+            +--| divider |<----+ CK, TAP
                 | pfd, replica FF,|----------------->| helper_cp |--> VCTRL      +---------+
                 | window W ~ T/4  |<----------------------------------- DIV -------+
                 +-----------------+
                    | INWIN to the control logic
   bias (beta multiplier) feeds every block's reference current
```

## Results

Every figure comes from the schematic: transistor cells with estimated wire loads and no layout. None comes from the
model or an extracted layout yet. The tuning and blocks figures come from `signoff run signoff/dryss.toml` in the work
tree at commit 840f9f9, and the loop figures from `python3 -m dryss.bench loop --corner tt|ss|ff` (what `make loop`
runs) at commit f589e47, with the same decks as signoff's loop bench. "open" rows stand in signoff/pending with their
reasons. The limits are the specification's, and the project's own rows are marked so.

| row | limit | tt | ss | ff | verdict |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.6 | 0.359 | 0.289 | 0.474 | met |
| range_high (GHz) | at least 1.2 | 1.774 | 1.410 | 2.310 | met |
| band_overlap (%) | at least 3 | 15.3 | 2.30 | 29.5 | open (ss) |
| band_settle (ppm, project row) | at most 20 | 2.38 | 6.46 | 0.66 | met |
| pump_compliance (%) | at most 10 | 3.06 | 2.99 | 3.36 | met |
| pulse_in_hold (ps, project row) | at least 100 | 351 | 550 | 492 | met |
| lock_typical (ps) | at most 10 | 2.66 | | | met |
| lock_frequency_typical (ppm) | at most 100 | 1.50 | | | met |
| lock (ps) | at most 10 | 2.66 | 14.75 | 3.46 | open (ss) |
| lock_frequency (ppm) | at most 100 | 1.50 | 19.3 | 1.09 | met |
| spur (dBc) | at most -35 | -59.0 | -51.7 | -64.3 | met |
| step_applied (ps, project row) | 17 to 23 | 18.3 | 17.9 | 20.6 | met |
| power (mW) | at most 20 | 7.03 | 5.87 | 8.13 | met (tt row) |
| lock time, bandwidth, peaking, model agreement | | | | | open: model not written |
| jitter, duty cycle | | | | | open: benches not written |
| logic and flow rows | | | | | open: logic not written |

Other figures of the same runs:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| dV/dphi at N = 24 / 12 (V/rad) | 0.53 / 0.63 | 0.49 / 0.62 | 0.58 / 0.68 | blocks |
| pfd window W at N = 24 / 12 (ring periods) | 0.21 / 0.25 | 0.21 / 0.24 | 0.24 / 0.27 | blocks |
| held sample's slope (mV/ps) | 3.45 | 3.08 | 3.85 | loop |
| Kvco at the lock point (MHz/V) | 503 | 274 | 680 | loop |
| open-loop residual before closing (ppm) | -20 | -443 | 22 | loop |
| lock-point offset e0 (ps) | 149 | 162 | 124 | loop |

The loop runs at N = 24 with TRIM 16 and M 4 at every corner. At ss the two open-loop corrections leave the ring 443
ppm slow, and the loop is still pulling that in over the last 40 cycles (doc/notes/loop_closure.md). e0 is over the
plan's 60 ps at every corner, which the matched stage of the review's L7 is meant to mend.

The loop run at tt takes 993 s (16.5 minutes) of CPU, within the plan's 20-minute budget but not its aim of 10; see
doc/notes/loop_cpu_time.md. Plots of the tt runs: doc/plots/tuning_tt.png (bands at the window's edges) and
doc/plots/lock_tt.png (the 20 ps step and VCTRL), made by `python3 -m dryss.plots` from the benches' folders.

## Using it

Set-up and the main job, on a machine with ngspice, xschem, signoff and the SKY130 kit under $PDK_ROOT:

    make loop

It makes a Python venv (.venv) with the packages of requirements.txt, netlists the schematics, and runs the closed
loop on transistors at `CORNER=tt` and `N=24`. It prints each stage as it starts and the closed run's simulated time
every 100 ns, then its figures, then each of the specification's loop rows at that corner against its limit, and last
whether the loop locked. A corner other than tt, ss and ff, or an N outside 12 to 24, is refused before anything
runs.

The tests, which CI runs through `.ci/run`:

    make test

It runs pytest on the measurement code, then `signoff run signoff/dryss.toml` whole, and prints signoff/pending.

| target | what it does |
|---|---|
| `make loop CORNER=ss N=24` | closed loop on transistors at a corner |
| `make tuning CORNER=ff` | every band at the window's edges on the loaded vco, and the settling after a band step |
| `make blocks CORNER=tt` | pump compliance, dV/dphi, Tp/Tref and PULSE placement |
| `make unit CELL=sscp CORNER=tt` | one block's unit bench (benches/unit/) |
| `make netlists` | xschem netlists of every leaf cell into build/netlist/ |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
signoff/dryss.toml at the typical, slow and fast corners and holds each figure to the specification's limits, which
signoff/dryss.limits.toml carries unchanged. Only a last line of SIGNOFF PASS is signed off. A run whose failures
are all listed in signoff/pending ends SIGNOFF OPEN, which is not a sign-off. signoff/pending names every row not met
yet and every part of the specification not built yet, each with its reason.

## Blocks

| cell | ports | job |
|---|---|---|
| bias | VDD VSS EN NBIAS PBIAS | beta multiplier in res_high_po with start-up, 20 uA |
| vco | VDD VSS NBIAS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP | starved three-stage ring, 4-bit MIM bank with a DC path on every plate, V-to-I, restoring buffer CK, non-restoring tap |
| divider | VDD VSS CK TAP SCLK N4 N3 N2 N1 N0 M2 M1 M0 RST DIV PULSE | /2/3 prescaler and counter, DIV retimed from the tap, PULSE of M ring cycles after each sampling edge |
| pfd | VDD VSS SCLK DIV VCTRL BAND3 BAND2 BAND1 BAND0 NBIAS UP DN INWIN | PFD with reset delay, replica flip-flop on SCLK, window W from replica ring stages |
| helper_cp | VDD VSS NBIAS EN UP DN VCTRL | helper pump, about 100 uA |
| sspd | VDD VSS REF TAP SCLK VS VDC | reference buffer, sampler with dummies and transfer gate, tap average |
| sscp | VDD VSS NBIAS VS VDC PULSE EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCTRL | transconductor with gm set by res_high_po, 5-bit output trim, steered output |
| loop_filter | VDD VSS VCTRL PRESET PSEL1 PSEL0 | R, C1, C2 with presets on VCTRL and the C1 node |
| dcc | VDD VSS NBIAS CK EN SENSE SENSEB OUT | integrating duty corrector on the spine's far end |
| spine | VDD VSS IN OUT FAR OUTB | tapered spine buffer and far-end receiver |

The spine wire (200 Ohm and 1 pF in five sections) is in the top level, spice/dryss.spice. Each block has a note in
doc/notes/ with its sizes, its unit-bench figures and the failures met while designing it.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | the core's top level, and behavioural stand-ins used only while closing the loop |
| dryss/ | bench scripts, measurement code, corner set-up, plots |
| benches/unit/ | one unit bench per block |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | pytest cases of the measurement code |
| doc/ | design review table, notes, plots |

Python packages: numpy, scipy, control, matplotlib, cocotb and pytest from PyPI (requirements.txt). ngspice 45,
xschem and signoff come with the machine.
