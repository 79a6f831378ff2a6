# Operating points that took tens of minutes

Some open-loop and oscillator runs took 20 minutes and more for 45 ns, where the same deck had taken under a minute,
and one open-loop run at ff started with VCTRL at 0.24 V instead of its initial condition of 0.945 V.

- Cause: the operating point failed every stepping method (first iteration, gmin stepping, source stepping), and
  ngspice fell back to its transient operating point. Its default runs 10 us of the whole circuit in 100 ns steps,
  and the ring forces far shorter steps than that. The fallback also drops every .ic, which is how VCTRL was lost.
- What made the operating point fail: nodes that float at time zero (with SCLK low the sampler's hold, dummy and VS
  capacitors sit between off switches), and forcing the ring's first node low in the whole core. Forcing that node
  was still needed in the oscillator decks, where the sampler's nodes converge only as .nodeset.
- First fix: the loop decks set the sampler's nodes by .ic at the tap's average and leave the transistor ring to start by
  itself, which it does within 2 ns. The oscillator decks force the ring's first node and guide the sampler's nodes
  by .nodeset. With these, the operating point converged by gmin stepping in one open-loop deck at each of tt, ss
  and ff and in six oscillator points at ss and ff (runs on copies of the benches' decks, operating point only).
- Guard: a loop deck whose log shows the transient fallback stops the bench with an error, since its result would
  not start from the stated VCTRL. Every deck also gets `optran 1 1 1 5n 200n 0` in its .spiceinit, so where an
  oscillator deck does fall back, the fallback runs 200 ns in 5 ns steps.
- Seen in: `python3 -m dryss.bench loop --corner tt` and `--corner ff` (open-loop runs) and
  `python3 -m dryss.bench tuning --corner ss` (second coarse point), before the fix.
- At ff the first open-loop run fell back as well, with `.option rshunt=1e12` already in the deck. We took copies of
  that deck to their first time point. With the sampler's hold, dummy and VS nodes forced by .ic, every stepping
  method failed, with or without KLU, with 100 gmin steps and with 1000 iterations. With those nodes guided by
  .nodeset, or left out, source stepping converged. With them forced and `rshunt=1e9`, gmin stepping converged.
  The .nodeset form converged by gmin stepping at tt and ss as well.
- Second fix: every deck guided the sampler's nodes by .nodeset, and `.option rshunt=1e11` replaced 1e12, which
  still failed at ff once VDC was forced. 100 GOhm leaks 10 pA from a 1 V node, which moves the held sample by about
  10 uV over a reference period.
- That fix cost the tt lock. Left to leakage, VS sat at 0.08 V at time zero against VDC at 0.66 V, and the first
  transfer keeps about a quarter of VS's old value, so the first pump pulse kicked the loop by about 40 ps and the phase
  swung from +10 to -42 and +85 ps before it settled (19.6 ps peak to peak over the last 40 cycles, in the loop bench
  of `signoff run signoff/dryss.toml`).
- Third fix: once a run knows the tap's average, the sampler's nodes are forced to it by .ic. Only the first open-loop
  run, where VDC is not known yet, guides them by .nodeset. Copies of that run's decks converged by gmin stepping at
  tt, ss and ff in this form, while forcing the sampler's nodes with VDC free fell back at tt and ff.

## Prescaler on CK

- Symptom: with the divider's prescaler moved from CKB to CK (review finding L8) and the pfd added to the oscillator
  decks to bias the divider's matched stage, every stepping method failed in the oscillator decks at tt and ss, and in
  the loop's first open-loop run at tt. The transient fallback then took 50 to 90 s a run, six times the run itself,
  and the loop bench stopped on its guard.
- Cause: the operating point is solved with the ring held by its initial condition. Held low, or left at its
  balanced point in the core, CK sits where the prescaler's flip-flops have no single solution that stepping finds.
- Fix: every deck forces the ring's first node high at time zero. The loop decks keep 100 GOhm on every node, and the
  oscillator decks take 1 GOhm, the value with which copies of their decks converged at tt, ss and ff. Copies of the
  loop's open-loop deck converged at tt, ss and ff with the ring held high (by gmin or source stepping).
- Side effect: with CK held at a rail at time zero, the spine's far end and its complement sit at the rails, the dcc's
  integrator started saturated, and the spine stayed still for the first 0.7 us of the closed run, which read 4.1 mW
  at tt against 7.0 mW before. The loop decks now start the dcc's VC at 0.6 VDD and its two averages at VDD / 2.
- Seen in: copies of the tuning and blocks benches' first decks and of the loop's open0 deck at tt, ss and ff, and
  `python3 -m dryss.bench loop --corner tt|ss|ff`.
