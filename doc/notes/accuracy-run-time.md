# The accuracy bench's run time

The accuracy bench swept the load with `dc vgload` over 391 points in the two ranges. With the core extracted a run took 6.7 minutes at the review of the drawn core, and with 105 runs (five corners at three supplies, and 30 mismatch samples at each of three corners) it was most of the hour that CI took.

## Cause

The log of each run says "Starting dynamic gmin stepping" at every point of both sweeps (766 times in 391 points at tt, 1.8 V, schematic core). At each point of a DC sweep ngspice first tries Newton iteration from the previous point's solution, and falls back to a whole operating-point search when that fails. Here it failed at every point. The load's form is not the cause: a current source swept in its place gave the same count. Nor is the iteration limit: with `itl2=500` every point still fell back, and the run took 2.5 minutes instead of 40 s. A shunt of 1 Gohm from every node (`rshunt`), which would settle a node left floating at DC, and looser tolerances (`reltol=1e-2`, `abstol=1e-10`) changed nothing either. We did not find which node keeps the iteration from converging; in a transient run the capacitors' companion conductances let each step converge from the last, and no step falls back.

## Fix

The bench now ramps the load conductance over 1 s in a transient run (`tran 5m 1 0 5m`, at least 200 points in each range). The loop settles in microseconds, so each time point is a DC operating point. On the netlists of commit fd21bbc (the old sweep from that commit's bench, the ramp from the new one) the two agree:

| Run | Old sweep, max / min of VOUT | Ramp, max / min | Largest difference over the curve |
|---|---|---|---|
| tt, 1.8 V, schematic core | +0.504 / -0.630 % | +0.504 / -0.630 % | 0.010 mV |
| ff_hot_1v6, 1.6 V, extracted core | +0.921 / -0.754 % | +0.921 / -0.754 % | 0.006 mV |
| ss_cold, 1.6 V, extracted core | +0.359 / -0.374 % | +0.359 / -0.374 % | 0.003 mV |

The gate voltage at 20 mA, which the gate-floor row reads, agrees within 0.01 mV. A run with the core extracted now takes 18 s of wall time and 15 s of user time instead of 127 s and 125 s (ff_hot_1v6, 1.6 V, `signoff sim` with one core while the crossings run shared the machine; the old sweep took 305 s at ss_cold, 1.6 V, under the same load). The post-processor reads only a transient plot with at least 200 points that covers 0.1 mA to full load, so a run of the old sweep is refused rather than read.
