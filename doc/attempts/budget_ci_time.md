# budget_ci_time: CI within 45 minutes on 8 cores and 300 CPU minutes

## Attempt 1: 50 ps, one conversion a deck, fewer runs at once

What was changed: the chain decks went from a 25 ps to a 50 ps largest step
(within the convergence budget, `doc/convergence.md`), every chain reading
became a conversion of its own read once the hold had settled, and the
model bench ran three decks at a time.

What it gave: the model bench grew to sixteen chain conversions a corner
(about 110 CPU minutes each), and CI of commit e1bbff1 was stopped at its
120 minutes inside `signoff run signoff/daprsa.toml`.

## Attempt 2: line runs with vb held from a source

What was changed: the transfer bench's search and the model's nine line
levels read the whole chain with vb held from a source, whose operating
point already has the lines' bias at that vb (100-160 ns a reading instead
of a 250 ns conversion); every deck of a mismatch sample draws the same die;
the model's TAC deck reads 120 ns after STOP instead of 180.

What it gave: 114 minutes of wall time and 808 CPU minutes in CI of commit d73895b
(`doc/ci_cpu.md`): 13 transfer runs of 1110-1280 CPU seconds, three model
runs of 6116-6739, three convert runs of about 50 minutes' wall each and three
flags runs of about 27. The model runs started behind the transfer runs and
ended the spec check with six cores idle.

## Attempt 3: the short tests and configurations side by side

What was changed: `make test` builds first and then runs the Python tests,
the logic's tests and each signoff configuration as parallel make targets;
the model bench runs six chain decks at a time, so its levels take two
rounds and its conversions one. The deck texts are unchanged.

What it gave: not measured in a full CI run in the session that made it
(commit a152ba2); the CI run of the submission gives its time.

## Attempt 4: fewer instances a line, three model decks at a time

What was changed: the submission of attempt 3 ended SIGNOFF FAIL on the
spec check after 6789 s of CI, most likely on the flow bench under the
inherited -j (doc/failures.md). Six model decks a run also oversubscribed
the cores, so the model runs went back to three decks at a time. Each line's parallel units (the 4 x 4 nfet arrays at vbn, the 7 x 7
nfet diode, the trim DAC's 16 diode units and 31 bit units) became one
instance each with the simulator's multiplier m and the kit's mismatch
multiplier mult: the same devices, 107 fewer instances a line. Two more
levers were measured and dropped: a largest step of 100 or 200 ps made a
held-level deck slower, not faster (292 and 293 s against 268 s at 50 ps,
development runs at tt), and moved its reading by 0.0024 T.

What it gave: a held-level deck at tt took 218 s against 268 s (-19 %,
the same reading within 0.001 T); a transfer run at tt 1088-1107 CPU
seconds against 1110-1280 (development run of the transfer bench at tt
with its 10 mismatch samples, beside the unit tests). CI of c035272 on a
clean clone: 84 minutes of wall time and 633 CPU minutes, against 114 and
808 for d73895b (`doc/ci_cpu.md`): transfer runs of 874-954 CPU seconds,
model runs of 5096-5509, convert decks of 25.8-30.2 CPU minutes and flags
decks of 12.4-13.9. Still over 45 minutes and 300 CPU minutes.

## Where the time goes

A conversion on the chain is 200-285 ns of simulated time at about 1.25 CPU
seconds a nanosecond, because the 60 line stages switch somewhere in every
nanosecond. The rows' own conversions (2 and 50 ns at 13 transfer runs, 5
intervals at 3 model corners, three 64-sample conversions of 1.5 us) come to
about 300 CPU minutes before any search, block run or planted fault. Most of
each conversion is line A's bias settling after the hold (vp at about 18 ns
with a 28 ns tail, 0.1 % at 156 ns), so the budget needs a faster line bias,
which belongs to the lines' rework.
