# Dryss

Dryss is an integer-N sub-sampling PLL on SKY130 that makes the 0.6 to 1.2 GHz core clock of a many-core
accelerator from a 50 MHz reference, with N from 12 to 24. A sampling phase detector samples the oscillator's tap at
each reference edge and drives a sub-sampling charge pump, so the divider's noise is not multiplied by N squared. A
helper frequency loop (divider, pfd, helper pump) pulls the oscillator into capture and is turned off in lock. A
duty-cycle corrector drives a tapered buffer into a 1 pF clock spine. The supply is 1.8 V ±5% and the junction range
-40 to 125 C.

Every analog block is a transistor-level xschem leaf schematic on the kit's devices (xschem/), and the level above
them is hand-written SPICE (spice/dryss.spice). The control logic is synthesisable SystemVerilog (rtl/), and a
phase-domain model in Python (dryss/model.py) gives the loop's bandwidth, peaking, step response and, with the RTL
around it, the lock time. The oscillator with its band bank is drawn in Magic (layout/vco.tcl) and signed off alone
(signoff/vco.toml), and every bench that holds the vco simulates its extraction.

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

Every transistor figure comes from the schematic: transistor cells with the stand-in load of one drawn and extracted
vco stage on every ring node, estimated wire loads elsewhere, and no layout of the whole. Lock time, bandwidth and
peaking come from the model fitted to the blocks bench at each corner. The figures come from the benches as signoff
ran them in the clean-clone `.ci/run` of commit 83eb91e (build/signoff/dryss/spec/values.csv), that is `python3 -m
dryss.bench tuning|settle|blocks|sampling|loop|jitter|trim` at each corner (what `make tuning`, `make settle`, `make
blocks`, `make sampling`, `make loop`, `make jitter` and `make trim` run) and `python3 -m dryss.logic`. "open"
rows stand in signoff/pending with their reasons. The limits are the specification's, and the project's own rows are
marked so.

| row | limit | tt | ss | ff | verdict |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.6 | 0.233 | 0.217 | 0.282 | met |
| range_high (GHz) | at least 1.2 | 1.700 | 1.386 | 2.292 | met |
| band_overlap (%) | at least 3 | 96.7 | 72.6 | 24.3 | met |
| band_order, least step between band centres (%, project row) | at least 2 | 4.57 | 4.91 | 3.34 | met |
| band_settle (ppm, project row) | at most 20 | 0.04 | 0.88 | 0.33 | met |
| bypass_release (ppm, project row) | at most 100 | 3.98 | 34.5 | 1.31 | met |
| bypass_release_cold, at ss, 1.71 V, -40 C (ppm, project row) | at most 100 | | 6.71 | | met |
| fmax_doubled_wires, every capacitor card on the ring's nets doubled (GHz, project row) | at least 1.2 | 1.389 | 1.132 | 1.874 | open (ss) |
| trim_law, the sscp's gain from proportion to TRIM (codes, project row) | at most 1 | 0.67 | 0.89 | 0.54 | met |
| pump_compliance (%) | at most 10 | 3.06 | 2.99 | 3.36 | met |
| pulse_in_hold (ps, project row) | at least 100 | 485 | 405 | 530 | met |
| lock_offset, e0 at N = 12 and 24 (ps, project row) | at most 60 | 4.9 | 7.1 | 0.7 | met |
| retiming_margin (ps, project row) | at least 100 | 175.5 | 235.7 | 129.7 | met |
| lock_time_n12 (us, model and RTL) | at most 40 | 23.65 | 23.15 | 23.51 | met |
| lock_time_n24 (us, model and RTL) | at most 40 | 23.39 | 26.35 | 23.85 | met |
| bandwidth_low (MHz, model) | at least 1.5 | 2.62 | 1.70 | 2.26 | met |
| bandwidth_high (MHz, model) | at most 4 | 2.94 | 2.26 | 2.61 | met |
| peaking (dB, model) | at most 1.5 | 1.05 | 0.92 | 1.40 | met |
| lock_typical (ps) | at most 10 | 1.09 | | | met |
| lock_frequency_typical (ppm) | at most 100 | 0.67 | | | met |
| lock (ps) | at most 10 | 1.09 | 2.66 | 1.02 | met |
| lock_frequency (ppm) | at most 100 | 0.67 | 0.30 | 1.77 | met |
| spur (dBc) | at most -35 | -66.5 | -57.9 | -72.7 | met |
| step_applied (ps, project row) | 17 to 23 | 19.8 | 19.2 | 19.5 | met |
| model_agreement, from the transistors' first error (%) | at most 20 | 12.1 | 20.1 | 8.7 | open (ss) |
| power (mW) | at most 20 | 10.00 | 9.03 | 12.00 | met (tt row) |
| logic_failed, logic_passed | 0, at least 8 | 1 failed, 27 passed | | | logic_failed open (drift_out_of_band), logic_passed met |
| jitter (ps, 10 kHz to 25 MHz at 1.2 GHz, model estimate) | at most 12 | | 9.04 | | met |
| jitter_stretch (ps) | at most 9 | | 9.04 | | missed (stretch, gates nothing) |
| duty cycle | | | | | open: bench not written |
| flow rows | | | | | open: flow not written |

Jitter at ss by source group, a model estimate from .noise and the ISF on the schematic (`python3 -m dryss.bench jitter
--corner ss`, doc/notes/jitter.md):

| group | ps alone | share |
|---|---|---|
| ring devices | 6.63 | 53.7% |
| bias chain, with the NB path | 5.55 | 37.7% |
| filter resistor | 2.35 | 6.7% |
| sscp | 0.90 | 1.0% |
| dcc and spine | 0.81 | 0.8% |
| tap, sampler, reference buffer | under 0.06 each | under 0.01% |
| total | 9.04 | |

Other figures of the same runs:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| floor's margin above saturation, window's bottom and top, schematic deck (V) | 0.958, 0.475 | 0.817, 0.384 | 1.101, 0.562 | tuning |
| V-to-I's margin above saturation, window's bottom and top, schematic deck (V) | 1.210, 0.105 | 1.128, 0.110 | 1.307, 0.110 | tuning |
| precharge's tail time constant (ns) and the gate's distance from its reference when BYPASS falls (uV) | 8.2, 0.02 | 11.9, 0.01 (9.5, 0.01 at -40 C) | 5.8, 0.07 | settle |
| detector Kpd measured at N = 24 / 12 (uA/rad) | 0.140 / 0.191 | 0.122 / 0.154 | 0.116 / 0.134 | blocks |
| measured over Gm x gain(TRIM) x dV/dphi x M/N, N = 24 / 12 | 0.81 / 0.81 | 0.82 / 0.83 | 0.76 / 0.82 | blocks |
| first pulse's share of the settled charge, N = 24 / 12 | 0.01 / 0.02 | 0.02 / 0.03 | 0.04 / -0.07 | blocks |
| codes of the detector runs, M and TRIM at N = 24 / 12 | 2, 29 / 2, 19 | 3, 29 / 2, 23 | 2, 22 / 1, 24 | blocks |
| detector fit, rms of the charge at N = 24 / 12 (%) | 1.4 / 1.0 | 1.3 / 1.8 | 1.0 / 0.9 | blocks |
| sscp output at code 16 (uA/V) | 1.39 | 1.19 | 1.65 | blocks |
| filter R (kOhm) and C1 (pF), fitted | 8.00, 120.5 | 9.58, 134.7 | 6.69, 106.8 | blocks |
| band, M and TRIM of the loop run | 1, 2, 29 | 0, 5, 17 | 7, 2, 22 | loop |
| local Kvco and chord between presets a and b (MHz/V) | 1461, 1320 | 956, 940 | 1786, 1680 | loop |
| open-loop residual and drift between its two reference periods (ppm) | -9.2, +19.7 | +2.4, +14.8 | +12.0, +64.7 | loop |
| closed run's first error against where it settles (ps) | -21.9 | -28.8 | -18.6 | loop |
| CPU time of the bench in the clean-clone run (s): tuning, settle, blocks, sampling, loop, trim | 100, 163, 425, 179, 525, 2 | 91, 173, 412, 190, 570, 2 (jitter 370) | 160, 259, 551, 307, 609, 3 | all |

- The vco has a ring bias of its own: two copies of the floor at twice its current, filtered at about 17 kHz into the
  floor's gate, bypassed and precharged while BYPASS is high, and 1:1 degenerated starving mirrors
  (doc/notes/vco.md). The bypass switch is a native nfet with a half-size dummy, and a small native switch with its
  own dummy settles what is left 50 to 110 ns later, so the precharge finishes and the release holds at slow and cold
  too. Its ring is sized for the extracted load of one drawn stage times 1.5 (doc/notes/stand_in.md), and its bank's
  1.5 um units keep band 15 under 0.6 GHz at fast and hot with a bare drawn stage's load.
- The sscp carries a 2 x 2 um MIM from VS to XB, so that a VS step no longer reaches the output through M7's
  gate-drain capacitance the wrong way first (doc/notes/sscp.md). The blocks bench reads the detector's phase from CK
  and fits a record placed about the lock point (doc/notes/model.md).
- The committed parameter sets in tests/cases/ come from blocks runs of this schematic at the trim tables then in
  force, and `make trim-tables` wrote the tables from them. The blocks rows above come from a second blocks run at
  each corner, which measures the detector at the new tables' codes. Every corner shares a span of loop gain at every N.
- The tuning bench also ran at the specification's crossings (doc/notes/crossings.md): range holds at slow and cold
  (1.208 GHz) and fast and hot at low supply (0.483 GHz, and 0.543 GHz with a bare drawn stage's load), in work-tree
  runs on the schematic. At ff with high passives, -40 C and 1.89 V, bands 0 to 2 stop oscillating at the window's
  bottom, which stays open after three recorded attempts (vco note). The ring bias's release moves the ring by
  6.7 to 14.5 ppm at the four crossings.
- The loop runs at N = 24 in manual mode at the codes that the trim rule gives for the 256-cycle counts the bench
  reads at presets a and b, from the band bank's settled state. The reference is placed with two pairs of short runs,
  the second about the first pair's lock point, because the held sample is not linear over the 27 ps that the tap's
  crossing missed the lock point by at ss. The closed run lasts 1.2 us, because at ss it starts 29 ps from where it
  settles and needs about 30 reference cycles to get there (doc/notes/loop_closure.md).
- Plots: doc/plots/tuning_tt.png (bands at the window's edges), lock_tt.png, lock_ss.png and lock_ff.png (the step,
  transistors against the model, and VCTRL) and phase_noise_ss.png (phase noise in lock by source, model estimate),
  made by `python3 -m dryss.plots` from the bench folders of the clean-clone run of 83eb91e (phase_noise_ss.png from a
  work-tree jitter run of the same design, 9.04 ps), and doc/plots/vco_stage.png, the drawn stage, from `make
  stand-in`.
- The frequency sweeps (tuning, settle, the blocks bench's bands, the band searches) carry only the divider's input
  stages, taken from its netlist, and read the ring within 50 ppm of the whole divider at the window's top
  (doc/notes/loop_cpu_time.md). The bands at ff moved by up to about 400 ppm at the window's bottom, and with them
  the model's bandwidth and peaking at ff and the detector's first share at ff and N = 12.
- The benches read nets, not devices, so that they run on an extracted vco: the margins come from a deck with the
  vco's own schematic, the doubled-wire case copies every capacitor card on R1, R2, R3 and TAP (which on the
  schematic doubles the stand-in too, doc/notes/stand_in.md), and the jitter bench sets VCTRL by a secant on its own
  ring and stops when it runs more than 0.5% from 1.2 GHz.
- The model of the loop bench starts from the closed run's own first error against where it settles
  (doc/notes/model_agreement.md, attempt 5).
- The faults: band_search_sign on logic_passed (6 with the fault), and trim_mirror_ratio and trim_bit_weight on
  trim_law (6.47 and 4.17 codes), each on a short bench.
- The clean-clone `.ci/run` of commit 83eb91e on this 8-core machine, with an empty HOME and nothing else running,
  gave SIGNOFF OPEN with every failure on signoff/pending and took 89.5 CPU minutes and 14 minutes 53 s of wall time,
  under the 110 CPU minutes that a 2-core machine needs (doc/notes/loop_cpu_time.md).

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
| `make tuning CORNER=ff` | every band at the window's edges on the loaded, extracted vco, band order, and the floor's and V-to-I's saturation margins; also takes the crossings ss_cold, ff_hot, ss_low_passives and ff_high_passives (`python3 -m dryss.bench tuning --corner ff_hot`) |
| `make settle CORNER=ff` | the ring's settling after a band step, band 0 with the parasitic capacitance on the ring's nodes and the tap doubled, and the ring's move after BYPASS falls |
| `make jitter` | the jitter estimate at ss from .noise and the ISF, and the plot of phase noise by source |
| `make blocks CORNER=tt` | what the model needs at a corner (bands at the presets, the detector end to end, pumps, filter), the fitted parameters (build/blocks/tt/parameters.json), the model's bandwidth and peaking over N = 12 to 24, and the lock time from the logic's cold start |
| `make sampling CORNER=tt` | the sampler's and divider's timing: PULSE's margin to tracking, e0 and the retiming margin at N = 12 and 24 |
| `make trim CORNER=tt` | the sscp's gain at every trim code against the proportion to the code that the trim rule assumes |
| `make model N=12 CORNER=tt` | the model at one N from the corner's last blocks run, or else from tests/cases/: band, codes, bandwidth, peaking, jitter (model estimate from the jitter bench's source spectra at ss) and lock time |
| `make logic` | the logic bench, RTL under Icarus around the plant |
| `make cases` | copies the three corners' fitted parameters and the jitter bench's source spectra into tests/cases/ |
| `make trim-tables` | writes the trim rule's tables from tests/cases/ |
| `make unit CELL=sscp CORNER=tt` | one block's unit bench (benches/unit/) |
| `make netlists` | xschem netlists of every leaf cell into build/netlist/ |
| `make drawing` | draws the vco in Magic (layout/vco.tcl) into build/layout, extracts it with `signoff extract` and folds its parallel fingers into the netlist that the benches simulate (build/layout/vco.spice) |
| `make layout` | the drawing, then `signoff run signoff/vco.toml` (DRC in Magic and KLayout, LVS, extraction, vco_top), where the extracted capacitance sits, the picture doc/plots/vco_layout.png, and the tuning and loop benches at tt on the extracted vco |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
signoff/dryss.toml at the typical, slow and fast corners and holds each figure to the specification's limits, which
signoff/dryss.limits.toml carries unchanged. signoff/vco.toml signs off the drawn oscillator alone (DRC, LVS,
extraction and vco_top against signoff/vco.limits.toml), and `make test` runs both. Only a last line of SIGNOFF PASS is signed off. A run whose failures
are all listed in signoff/pending ends SIGNOFF OPEN, which is not a sign-off. signoff/pending names every row not met
yet and every part of the specification not built yet, each with its reason.

## Blocks

| cell | ports | job |
|---|---|---|
| bias | VDD VSS EN NBIAS PBIAS | beta multiplier in res_high_po with start-up, 20 uA |
| vco | VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP | starved three-stage ring on a filtered, degenerated ring bias of its own (BYPASS precharges its filter), 1:1 starving mirrors, 4-bit MIM bank with a DC path on every plate, V-to-I, restoring buffer CK, non-restoring tap |
| divider | VDD VSS CK TAP SCLK N4 N3 N2 N1 N0 M2 M1 M0 RST DIV PULSE | /2/3 prescaler and counter, DIV retimed from the tap, PULSE of M ring cycles after each sampling edge |
| pfd | VDD VSS SCLK DIV VCTRL BAND3 BAND2 BAND1 BAND0 NBIAS UP DN INWIN | PFD with reset delay, replica flip-flop on SCLK, window W from replica ring stages |
| helper_cp | VDD VSS NBIAS EN UP DN VCTRL | helper pump, about 100 uA |
| sspd | VDD VSS REF TAP SCLK VS VDC | reference buffer, sampler with dummies and transfer gate, tap average |
| sscp | VDD VSS NBIAS VS VDC PULSE EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCTRL | transconductor with gm set by res_high_po and a neutralised input, 5-bit output trim, steered output |
| loop_filter | VDD VSS VCTRL PRESET PSEL1 PSEL0 | R, C1, C2 with presets on VCTRL and the C1 node |
| dcc | VDD VSS NBIAS CK EN SENSE SENSEB OUT | integrating duty corrector on the spine's far end |
| spine | VDD VSS IN OUT FAR OUTB | tapered spine buffer and far-end receiver |

The spine wire (200 Ohm and 1 pF in five sections) is in the top level, spice/dryss.spice. Each block has a note in
doc/notes/ with its sizes, its unit-bench figures and the failures met while designing it.

## Model and trim

The phase-domain model (dryss/model.py) reads one corner's fitted parameters (dryss/parameters.py), which the blocks
bench measures and writes. It models the loop in discrete time, one charge packet a reference period:

| term | from |
|---|---|
| detector gain k(N) x gain(TRIM) x M, and its weights over the last five samples | the charge per pulse against phase, measured end to end at N = 12 and 24, and the sscp at every trim code |
| filter R, C1, C2 | a fit to the loop filter's impedance |
| Kvco | the local slope of the band's quadratic through three measured points |
| delay | sampling edge to PULSE, plus half the conduction |

The control logic chooses the band as its search does, counts the divided clock for 256 cycles at presets a and b,
and picks M and TRIM together by one rule (dryss/trim.py), so that TRIM x M x delta lies nearest TARGET[N]. TRIM stays
in 12 to 31 and M under 5, 6 or 7 by N, so the pump's conduction ends before the sampler tracks again. TARGET is the
geometric centre of the loop gains that meet the bandwidth and peaking rows at tt, ss and ff together, from the
model. `make trim-tables` writes the tables into dryss/trim.py and rtl/trim_table.svh from the committed parameter
sets, and the RTL matches the Python rule at every N and count difference (a case of the logic bench).
doc/notes/model.md has the equations.

## Control logic

The logic (rtl/) runs from the 50 MHz reference. After reset it starts the bias, searches the band, trims the gain,
releases the presets with the helper pump on, hands over to the sampler after 32 cycles inside the pfd's window, and
then watches 64-cycle counts for loss of lock. BYPASS is high from reset through the 64-cycle bias state, so the vco's ring
bias filter is precharged before the band search. DIV is counted in its own domain by a Gray counter that a two-flop
synchroniser brings to the reference. doc/notes/logic.md has the ports and the sequence.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual, 2 restart (reads 0) | enable 1, manual 0 | read, write |
| 1 | DIVN | 4:0 N, 12 to 24 | 24 | read, write |
| 2 | PULSE | 2:0 M, manual value; reads the M output | 4 | read, write |
| 3 | BAND | 3:0 manual value; reads the BAND output | 0 | read, write |
| 4 | TRIM | 4:0 manual value; reads the TRIM output | 16 | read, write |
| 5 | STATUS | 3:0 state, 4 LOCKED, 5 NO_BAND, 6 TRIM_FAIL, 7 BAD_N, 8 RETRY, 9 ACQUIRE_TIMEOUT | | read |
| 6 | COUNT | 11:0 last 64- or 256-cycle count | 0 | read |
| 7 | LOSSES | 7:0 loss-of-lock events, saturating | 0 | read, a write clears |

- N outside 12 to 24 is refused with BAD_N, and the old N is kept. A write of N or M restarts the sequence.
- Acquisition times out after 400 cycles, sets ACQUIRE_TIMEOUT and searches the band again.
- Manual mode passes the bias state and enters the locked state with BAND, TRIM and M from the registers, the presets
  released, the helper off and the loss-of-lock watch running. The transistor loop run starts as manual mode does.

Every output to the core is a flip-flop that follows the state one reference period late.

| output | high in, or value | reset |
|---|---|---|
| EN_BIAS | every state but IDLE | low |
| EN_SSCP | ACQUIRE, HANDOVER, LOCKED | low |
| EN_HELPER | ACQUIRE, HANDOVER | low |
| EN_DCC | from the first ACQUIRE (LOCKED in manual mode) until IDLE or a start by register, through loss of lock, relock and the search after an acquire time-out | low |
| BYPASS | IDLE, BIAS | high |
| RST | IDLE, BIAS | high |
| PRESET | BIAS through MID, and NO_BAND, in automatic mode only | low |
| PSEL[1:0] | 01 in TRIM_A, 10 in TRIM_B, TRIM_RULE and RETRY, 00 otherwise | 00 |
| BAND[3:0] | the code under test in SEARCH, the search's result otherwise, the BAND register in manual mode | 8 |
| M[2:0] | the trim's result, PULSE held to the cap for N in manual mode | default code |
| TRIM[4:0] | the trim's result, the TRIM register in manual mode | default code |
| N[4:0] | DIVN in every state | 24 |

- EN_DCC. Once the loop has acquired, the core clock keeps running until the user starts the sequence again (a CTRL
  write that restarts, enables, or enters or leaves manual mode, or a valid DIVN or any PULSE write) or disables the
  logic. Through a loss of lock the dcc keeps its correction for the relock. After an acquire time-out the logic searches the band again on its own with EN_DCC high,
  so the clock runs on, off frequency, while STATUS shows LOCKED low.
- Before the first acquire EN_DCC is low, and the spine carries the dcc's uncorrected path. That is not a usable clock.
  With EN low the dcc passes CK with its own distortion, and a 42% clock at 1.2 GHz leaves the spine's far end at
  33.2% at tt and 40.6% at ff. At ss the same clock is swallowed and the spine stays low (0.00%). These figures are
  the dcc note's `make unit CELL=dcc` runs on the schematic. Nothing may run from the spine before the first acquire.
  The band search and the trim count DIV, and the divider is clocked from the ring's restoring buffer, not the spine.

The logic bench (`make logic`, `python3 -m dryss.logic`) runs the RTL under Icarus with cocotb, around a
large-signal plant (dryss/plant.py) stepped once a reference period from the parameter sets in tests/cases/. It
prints each case and then `failed` and `passed`. A failing case stays in the list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | the core's top level, and behavioural stand-ins used only while closing the loop |
| dryss/ | one module a bench (tuning, settle, blocks, sampling, loop, jitter) with their deck helpers (decks.py) and the detector measurement, measurement code, corner and crossing set-up, the extraction's reader, fold and picture (layout.py), plots, the model and its jitter from source spectra, the trim rule and its table generator, the plant and the logic runner |
| benches/unit/ | one unit bench per block |
| layout/ | vco.tcl, Magic Tcl that draws the vco: four ring stages with their bank columns, the CK buffer, the ring bias, its filter and the mid-supply divider (`make drawing`) |
| benches/ | vco_top.sp, the deck of signoff/vco.toml's row on the vco alone |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| rtl/ | control logic in SystemVerilog, and the trim tables generated by dryss/trim.py |
| tests/ | pytest cases of the measurement code, the model, the trim rule and the plant |
| tests/logic/ | cocotb cases of the logic bench and the reset test |
| tests/cases/ | the fitted parameter sets of tt, ss and ff that the logic bench and the jitter bench run on, and the jitter bench's source spectra that `make model` reads, written by `make cases` |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review table, notes, plots |

Python packages: numpy, scipy, control, matplotlib, cocotb and pytest from PyPI (requirements.txt). ngspice 45,
xschem, Icarus Verilog 13, Magic, Netgen, KLayout and its Python module (for `make layout`'s picture) and signoff come
with the machine.
