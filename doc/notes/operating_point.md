# Operating points that took tens of minutes

Some open-loop and oscillator runs took 20 minutes and more for 45 ns, where the same deck had taken under a minute.

- Cause: the operating point failed every stepping method (first iteration, gmin stepping, source stepping), and
  ngspice fell back to its transient operating point. Its default runs 10 us of the whole circuit in 100 ns steps,
  and the ring and the TSPC divider force far shorter steps than that.
- The failures came after the sspd gained its dummy sampler: with SCLK low at time zero, the dummy's capacitor sits
  between two off switches. They also came at ss in the oscillator sweep before that change, so the dummy is not the
  only ill-conditioned node; the divider's dynamic nodes and the ring's balanced point are others.
- Fix: every deck gets `optran 1 1 1 5n 200n 0` in its .spiceinit, so the fallback runs 200 ns in 5 ns steps and
  takes seconds. The loop decks also set initial conditions on the sampler's hold and dummy capacitors, at the tap's
  average once it is known.
- Seen in: `python3 -m dryss.bench loop --corner tt` (second open-loop run) and `python3 -m dryss.bench tuning
  --corner ss` (second coarse point), both before the fix.
