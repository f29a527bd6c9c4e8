# CI run time

`.ci/run` on a clean clone of commit 90811d6 took 33 minutes on 8 cores and 219 minutes of user CPU time, over the 200 CPU-minutes that finding 26 of the design review allows. A 2-core machine would then need close to two hours.

## Cause

The file times in the run folders of that CI run show where the time went, with eight runs sharing the machine. Each startup run took about 9 minutes, so the five corners took 46 minutes. load_step took 24 minutes, loop 20, the psr bench's mismatch samples about 63, and the iq bench 5. The startup and iq decks give `tran` only a print step (20 ns over 320 us, and 50 ns over 410 us). ngspice then holds its internal step to the print step, even while nothing moves. Most of startup's 320 us is settled output.

## Fix

Both decks now give `tran` a maximum step of 200 and 500 ns, and ngspice's error control still shortens the step at every edge. We compared the two decks with `signoff sim` on one core:

- startup at tt took 80 s instead of 451 s.
- iq at tt took 46 s instead of 242 s.

In the CI run of commit 59613cf the startup figures at all five corners agree with those of 90811d6. Settling times moved by at most 0.08 us and peaks by less than 0.1 mV. The iq figures agree to every printed digit. That run took 26 minutes and 160 minutes of user CPU time.

load_step with a 100 ns maximum moved the overshoot by up to 9 mV at tt (284.0 against 275.0 mV), because its 1 us load edges need the fine step. It keeps its 10 ns step.

## Later runs

The same decks took 29 minutes and 178 CPU-minutes on commit db99060, 34 minutes and 214 CPU-minutes on commit f6aac93 (spec items 1493 s against 1096 s on 59613cf) and 31 minutes and 193 CPU-minutes on commit 49418ea; neither f6aac93 nor 49418ea changed a circuit or bench. No other simulation ran beside the last two runs, so that spread is the machine's own, and the bound holds only on the faster runs.

The loop bench then grew to 52 cases with two regulator copies each, a buffered break with a replica load and an FB break, and CI took 42 minutes and 266 CPU-minutes on commit 199b7cf and 39 minutes and 195 CPU-minutes on commit cb2143e. The loop bench now runs two closed copies with no replica load and no FB break, which took 2 min 50 s of CPU at tt against 4 min 4 s (signoff sim of the loop bench at tt), and CI took 24 minutes and 154 CPU-minutes on commit a2c6cf6 and 24 minutes and 157 CPU-minutes on commit 562c64b, both within the bound. A run a third slower than these would still miss it.
