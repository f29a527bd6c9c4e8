Design review
=============

The plan (*Boaquell architecture*) was reviewed by reading it against the
specification and its locked rows and working concrete cases through it, in
three passes: ordinary operation, limits and mode changes, and the budgets.
The table keeps the nine findings of *Design review of the architecture*
under the same numbers, each with its failing case, its severity, the fix as
built and the testbench rows that cover it.

Figures in the failing cases are the review's estimates for the plan. Figures
in the other columns were measured on the schematic (signoff sim, typical
corner) unless another corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 32 9 32 23

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The local loop from VOUT through Cc, the cascode and VB to the buffer
       and pass device crosses over near 38 MHz at 20 mA with about
       -30 degrees of margin. The low-power range at 2 mA is worse.
     - serious
     - A series R1-C1 runs from VB to VIN (res_high_po of 10.5 squares,
       about 3.8 kohm, and cap_mim_m3_1 of about 15 pF), as in Sections 3.1 to
       3.3 of *High Power Supply Rejection Capacitor-less Low Dropout
       Regulators* (I. Sularea et al.). Cc of about 11.3 pF runs from VOUT
       into the cascode source X, and the cascode leg carries twice the diode
       current.
     - ``loop`` at VB over 52 cases (pm_fast, pm_lp) and ``load_step``
       at 20 mA (undershoot).
   * - 2
     - With the break at FB the local loop stays closed inside the return
       ratio. The bench then shows about 100 degrees near 1.5 MHz while the
       regulator oscillates at tens of MHz.
     - serious
     - The loop testbench takes the loop gain at VB, where both loops are
       open, by Middlebrook's double injection on two closed copies of the
       top (a series voltage and a shunt current), so the EA side needs no
       copy of its load. ``tests/test_netlists.py`` compares the bench's copy
       of the top with the top-level netlist.
     - pm_fast and pm_lp. The FB break, printed beside them until the bench
       took double injection, read about 74 and 78 degrees (fast and low
       power) where the VB break read about 51 and 48.
   * - 3
     - The lvt pass device leaks about 0.9 mA at ff and 105 C. VOUT then
       rises at light load, and EN low no longer turns the output off.
     - serious
     - A replica of a tenth of the pass device (700 um, L = 0.4 um) is held
       off, and its leakage is mirrored 1 to 16 into VOUT, and another 1 to
       120 in the fast range, as a bleeder that stays on while EN is low.
       The pass device uses L = 0.4 um.
     - ``accuracy`` at 0.1 mA and ff_hot (vout_high, vout_low), ``iq`` at tt
       and ``startup`` from EN low.
   * - 4
     - The 0.5 pF across the IBIAS source modulates the reference current at
       1 MHz. Through the cascode gate this reaches VOUT at about -25 dB
       (fast) and -22 dB (low power), which alone uses up the PSR rows.
     - serious
     - The IBIAS diode node has its own MIM capacitor, and the NMOS bias line
       is low-passed to VSS (res_high_po and cap_mim_m3_1). The PMOS line is
       referred and filtered to VIN, so the PMOS mirrors follow the supply.
     - ``psr``, which keeps the real IBIAS source (1 uA with 10 Mohm and
       0.5 pF across it).
   * - 5
     - In the low-power range the unswitched enhancer pair and the doubled
       diode-load current bring the offset to 4.2 mV, or 2.1% at VOUT against
       the 1.5% allowed.
     - serious
     - The input and enhancer pairs are pfet_01v8_lvt 25/4 (about 100 um²
       each) with 25 um² NMOS loads. The left NMOS mirror leg is cascoded
       like the right one to give both legs the same VDS, and the PMOS output
       mirror is pfet_01v8_lvt with L = 10 um.
     - vout_high_mismatch and vout_low_mismatch (30 samples, 3 sigma), with
       ``accuracy`` sweeping both ranges.
   * - 6
     - The enhancer's injection equals about 0.41 pF against the 0.77 pF
       needed at tt, and
       its gain runs from 1.6 times typical at ss_cold to 0.63 times at
       ff_hot.
     - minor
     - The pair is degenerated with res_high_po on a 2.25 uA tail, with Cin of
       about 5 pF and Rin of about 16 kohm. The gain is not yet set by a
       resistor ratio over corners.
     - psr_fast and psr_lp at every corner. The crossings run is not built
       yet.
   * - 7
     - Dropping the buffer pull-up from 20 to 5 uA in 10 ns pulls the pass
       gate down by about 50 mV. At 2 mA this lifts VOUT by 0.13 to 0.25 V,
       and raising RANGE gives the mirror image.
     - serious
     - Four buffer and pass slices keep the same current density in both
       ranges. Slices 2 to 4 are parked and released by a control node
       charged by a few tenths of a microampere into 6 pF, which stretches
       each change over several microseconds. An RC edge released them within a fraction of a
       microsecond and gave a 235 mV spike.
     - ``function`` changes RANGE at 2 mA in both directions and prints
       range_fall_peak_mv and range_rise_peak_mv (30 and 35 mV).
   * - 8
     - With EN low a 1 mA ideal sink drags VOUT below ground until the drain
       junction breaks down near -12 V.
     - minor
     - Every bench load is a conductance sized for its current at 1.2 V, or
       a transistor current sink that stays off until EN rises.
     - ``startup``, which prints vout_disabled_v.
   * - 9
     - The pass gate is about 12.5 pF, and a 20 uA follower cannot give more
       than 0.47 mS at 105 C. The gate pole stays at or below 6 MHz.
     - minor
     - Each follower slice runs at 9 uA, giving 36 uA in the fast range.
     - ``loop`` at ff_hot.

Note that with no load the output sits near 1.21 V at tt. The pass slices
then leak more than the bleeder and divider take, because the gate cannot
reach VIN. The specification states accuracy from 0.1 mA, where the output
regulates.

Later cases
-----------

Two more cases came from a second reading of the plan. Both hold for the plan,
and nothing was simulated for either when it was raised.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - \#
     - Failing case
     - Fix
     - Covered by
   * - A
     - Resistor loads damp the output, so the stability and PSR rows can pass
       while a constant-current load fails. In the fast range at 20 mA and
       100 pF the margin is 77 degrees with a resistor load and 51 degrees
       with a transistor current sink. Before the fix the sink case read
       23 degrees and the resistor case 41 (first compensation).
     - ``loop``, ``psr`` and ``load_step`` run both a resistor load and an
       NMOS current sink (a 1 to 100 mirror fed by a bench reference). Each
       row reports the worse of the two.
     - pm_fast, pm_lp, psr_fast, psr_lp and undershoot.
   * - B
     - The output collapses if the load rises to 20 mA as soon as RANGE goes
       high, because the slices are released slowly.
     - The load must stay at 2 mA or less until 40 us after RANGE rises,
       and must be 2 mA or less before RANGE falls. The README states this
       rule, and the datasheet will.
     - ``function`` applies 20 mA exactly 40 us after RANGE rises at every
       corner and prints load_after_wait_drop_mv. The settled window after
       that step counts in vout_err_pct (function_tt, function).

Review of the first circuit
---------------------------

Four findings came from reading the first circuit's netlists and its runs at
tt, ss_cold and ff_hot on the schematic. The numbering follows *Design review
of the architecture*.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Supply rejection at 1 MHz is set by the pass device's gds and the
       local loop through Cc. With L = 0.35 um, gm/gds is 10 to 11 at 20 mA,
       and psr_fast read -22.7, -14.8 and -21.9 dB.
     - serious
     - The enhancer injects at PD, so its whole differential current reaches
       VB through the PMOS output mirror. The pass device is L = 0.4 um and
       7 mm, the followers 90 um and C1 about 14 pF. The note on supply
       rejection lists the attempts.
     - ``psr`` at every corner with the core extracted (psr_fast, psr_lp),
       and ``pass_op``, which prints gm, gds and Cgd at 20 and 2 mA.
   * - 11
     - VB's range exceeded the EA's output stage. At ss_cold and 20 mA VB sat
       at 0.21 V with 70 mV on the cascode, and at ff_hot and 0.1 mA the PMOS
       mirror was in triode, so VOUT rose by 7 %.
     - serious
     - Wide followers lift VB to about 0.25 V at ss_cold. The longer pass
       device and a bleeder of several times its off current keep the pass
       gate well below VIN at light load at ff_hot.
     - ``loop`` prints dc_gain_fast_db and dc_gain_lp_db beside the margins,
       and ``accuracy`` at ff_hot and 0.1 mA (vout_high).
   * - 12
     - With EN low the output sat at 0.57 V with 1 mA at ff_hot, and at
       0.56 V with no load at tt, because the pass device leaks with its gate
       at VIN.
     - serious
     - An NMOS switch from VOUT to VSS, driven by the inverted EN, holds the
       disabled output near ground.
     - ``startup`` prints vout_disabled_v with a resistor and with a
       current-sink load that turns on with EN. It reads at most 37 mV at
       ff_hot.
   * - 13
     - The load-release overshoot is not bounded by any row.
     - minor
     - None. The figure is printed and stated in the datasheet.
     - ``load_step`` prints overshoot_mv at every corner.

Review of the changed plan
--------------------------

The changes above (enhancer injection at PD and its bias from VIN, the EA's
mirrors and compensation, the followers, the pass device and the bleeder)
were reviewed against the specification and the changed plan alone, by
working cases through them with hand analysis and single-device runs. No
regulator simulation was run for the review. The answers below come from the
regulator's testbenches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The high-pass and the pair's gate load give only 53 to 57 degrees of
       lead at the pair's drains, and the PMOS mirror takes more, so the
       injected current arrives 30 to 49 degrees behind the null. That limits
       the enhancer to a few dB, and the stretch row is out of reach.
     - serious
     - Partly confirmed. The enhancer gains 9 to 14 dB in the fast range
       (psr, enhancer on and off), more than the phase estimate, because
       VREF_PSR is not quiet (C6 below). The stretch row stays unmet.
     - psr_fast, psr_lp and psr_fast_stretch at every corner.
   * - C2
     - The wider VREF_PSR-side device makes the DC imbalance at PD worse, by
       280 to 416 nA, which would move VOUT by 3 to 7.6 %.
     - serious
     - Not confirmed. With equal widths VOUT reads 0.7 to 1.8 % high at every
       corner (accuracy, copy of the project), and with the 10 % wider device
       0.8 % low to 0.9 % high. The estimate leaves out the error of the
       cascoded left path, which the simulation includes.
     - vout_high, vout_low and both mismatch rows at every corner.
   * - C3
     - The budget rows sum to 26 to 27 uA in the low-power range, above the
       25 uA limit.
     - serious
     - The table was corrected from the iq bench, which reads 24.9 uA at tt.
       The margin is 0.1 uA, so any further current in that range must be
       found elsewhere.
     - iq_lp.
   * - C4
     - The plan did not say where the ratio B = 2 sits. A 1:2 left NMOS
       mirror would pull twice the enhancer current out of PD.
     - serious
     - The left NMOS mirror is 1:1, the PMOS mirror and the right NMOS mirror
       are 1:2. The plan's text is unchanged, and the EA netlist states it.
     - accuracy and iq in the low-power range.
   * - C5
     - With Cc of 10 pF the current-buffer pole gm_X/Cc is at most 2 MHz in
       the low-power range, below the local loop's crossover.
     - serious
     - Not a failure in simulation. The worst margin is 50.7 degrees in the
       fast range and 57.3 degrees in the low-power range (loop, broken at
       VB, schematic), with Cc as in the first circuit.
     - pm_fast and pm_lp at every corner with the core extracted.
   * - C6
     - VREF_PSR is not quiet with 1 Mohm and 5 pF. It carries about half of
       the ripple that Cin's current brings through Rin.
     - minor
     - Confirmed, and kept. The enhancer was tuned with that node as it is,
       and a copy with 50 pF there read 8 dB worse in the fast range.
       Both ends of that network are res_high_po and MIM, like Rin and Cin.
     - psr at every corner.
   * - C7
     - The enhancer tail keeps only about 0.1 V, below the 4 UT rule at
       105 C.
     - minor
     - A drop of 0.15 V was tried on a copy. It gained 1 to 2 dB in the fast
       range but moved the output offset by 0.4 % and took
       vout_low_mismatch to -3.5 % at ff_hot, so the 0.1 V drop stays.
     - psr and the mismatch rows at ff_hot.
   * - C8
     - L = 0.4 um does not halve gds. It cuts it by about 20 %.
     - minor
     - Confirmed. The pass device's comment says so, and the pass_op bench
       prints gm/gds of 12.3 to 14.0 at 20 mA.
     - pass_op.
   * - C9
     - In the low-power range the left diode's mismatch counts 4 to 6 times
       and the enhancer pair's 2 to 3 times, more than the random budget
       allows for.
     - minor
     - Confirmed in size. The left diode and mirror are 7.5/7.5 um and the
       pair 50/8 um. Three sigma of VOUT stays within 3 % at every corner,
       with 0.2 to 0.3 % to spare.
     - vout_high_mismatch and vout_low_mismatch at every corner.

Review of the drawn core
------------------------

These findings came from the drawn core, the model and the datasheet, run at
the three corners of that time and at crossings of the specification's
ranges. The numbering follows *Design review of the architecture*. Findings
16 to 20, 23 and 24 concern the model, the output in motion, the bleeder's
current when hot and the loop that a sink at VOUT adds, and are not covered
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - Supply rejection misses where low VIN meets heat: psr_fast and psr_lp
       read -17.1 and -16.6 dB at ff, 1.6 V, 105 C with the passives low,
       and -20.9 and -19.0 dB at ss, 1.6 V, 105 C.
     - serious
     - Mended at the five corners and ten of the eleven crossings. Attempt 4 of the
       note on supply rejection at low VIN with heat was not enough, and the
       canceller of attempt 8 that met the rows for a while was a second
       mechanism and is gone (finding 28). The enhancer set by ratios of
       attempt 12 reads -25.2 dB fast and -22.1 dB low power at ff_hot_1v6
       at worst (signoff run on commit 5ee2420), and at worst -23.9 and -20.8 dB
       over the crossings (finding 40; crossings runs on commits 43d2c90 and
       5ee2420). The design's goal of -27 and -23 dB is
       still missed at ff_hot_1v6 and ff_hot, and stands in the pending list.
     - psr_fast and psr_lp at the five locked corners, and ``make crossings``.
   * - 15
     - Above 3 to 5 MHz the enhancer makes PSR worse than without it, and
       with a sink load the ripple is amplified (+0.8 dB at 28 MHz at
       ss_cold).
     - minor
     - Not mended. The psr bench prints the highest PSR from 10 kHz to
       100 MHz (psr_fast_peak_db, psr_lp_peak_db). With the enhancer set by
       ratios it reads up to +2.3 dB at ss_cold in the fast range (signoff
       run on commit 5ee2420) and +2.4 dB over the crossings; the pending
       list holds it.
     - ``psr`` at every corner and in the crossings run.
   * - 21
     - The accuracy bench's DC sweep fell back to gmin stepping at nearly
       every point and took 6.7 minutes a run with the core extracted, so CI
       took about an hour.
     - serious
     - Mended. The bench ramps the load over 1 s in a transient run, which
       agrees with the old sweep within 0.01 mV in the three runs compared,
       and runs in 18 s instead of 127 s with the core extracted.
       See the note on the accuracy bench's run time.
     - The time of CI, given in the README.
   * - 22
     - Comments said what runs contradict: a 6 uA enhancer tail (it runs in
       triode at 3.2 to 3.5 uA), a quiet VREF_PSR (it carries about half of
       VIN's ripple), and finding 3 above with the first bleeder's sizes.
     - minor
     - The comments in the bias block and the enhancer, and finding 3, now
       give the figures from the runs.
     - Reading the netlists against ``psr`` and the enhancer's operating
       point.
   * - 25
     - A constant-gm bias for the enhancer could stay at zero current after
       EN rises with no row seeing the lost rejection.
     - minor
     - The constant-gm bias was tried with a start-up path (attempt 1 of the
       note on supply rejection at low VIN) and not kept, so the design has
       no bias that sets its own current.
     - Nothing in the design needs it.
   * - 26
     - Later work could undo the CI time bound.
     - minor
     - CI's time on eight cores and its user CPU time are measured on each
       landing and given in the README.
     - ``.ci/run`` on a clean clone.
   * - 27
     - Fast devices with the passives high were in no run.
     - minor
     - The crossings add ff at -40 C and 1.95 V and ff at 1.6 V and 105 C,
       both with the passives high.
     - ``make crossings`` and *Crossings*.
   * - 39
     - With a DC current sink, pm_fast read 44.9 degrees at ss_cold and
       33.6 at ss, 1.95 V, -40 C.
     - serious
     - R1 of 11 squares, Cc of 11 pF; the cold crossings at 1.95 V still
       miss.
     - ``loop`` with three loads; ``make crossings``.
   * - 40
     - At ff, 1.95 V, 105 C with the passives high, which no run covered,
       psr_fast read -23.9 dB and psr_fast_load -22.3 dB (commit 43d2c90).
     - minor
     - Not mended in the enhancer. R1 and C1 of finding 41 put psr_fast
       there at -24.2 dB; psr_fast_load still reads -22.5 dB.
     - ``make crossings``; pending list.
   * - 41
     - The loop bench took no load between 5 and 20 mA; pm_fast read
       43.9 degrees at ss_cold, DC source, 8 mA.
     - minor
     - R1 of 11 squares, C1 of 86 um; the bench adds 8, 10 and 14 mA.
     - ``loop``; ``make crossings``.
   * - 42
     - By double injection, pm_fast read 44.8 degrees at ss_cold and 44.2 at
       tt with the passives high.
     - minor
     - The loop bench takes double injection; R1 of 10.5 squares, C1 of
       86.5 um, Cc of 75 um.
     - ``loop``; ``make crossings``.

Review of the constant-gm enhancer
----------------------------------

Before attempt 1 was built, the changed plan (the enhancer tail fed from a
constant-gm reference with a start-up path, VREF_PSR 0.2 V lower, a shorter
pair and R1 of 13 squares) was read against the specification alone by a
reviewer with no part in it, who worked cases with hand analysis and ngspice
runs of the enhancer and its bias. The plan gave three resistors in squares
where the netlist gives their lengths at w = 0.35 um, so three of the
findings below rest on values three times too small. Attempt 1 was then built
and not kept (see the note on supply rejection at low VIN).

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - A VREF_PSR drop resistor of 215 squares (70 kohm) leaves the tail
       22 to 47 mV, in triode, so its current is not the reference's.
     - serious
     - Not confirmed for the netlist, whose resistor is 215 um long at
       w = 0.35 um (614 squares, about 200 kohm). The tail then had 0.21 to
       0.25 V (operating point at tt and ff_hot_1v6).
     - The enhancer's operating point in attempt 1.
   * - G2
     - A reference resistor of 300 squares gives about 1.2 uA a branch, three
       times the plan's 0.36 uA.
     - serious
     - Not confirmed for the netlist (300 um, 857 squares). The reference ran
       at 0.36 uA at tt, 0.25 uA at ss_cold and 0.49 uA at ff_hot.
     - The same operating point.
   * - G3
     - The low-power quiescent current goes over 25 uA: the reference and
       its start-up add about 1 uA to 24.0 uA.
     - serious
     - Confirmed in part. Attempt 1 read 24.85 uA at tt with a 3.4 uA tail,
       and 25.37 uA with a 3.9 uA tail.
     - iq_lp.
   * - G4
     - A pfet_01v8 of 0.42/20 um stops ngspice at ss with a negative Pclm.
     - minor
     - Not seen in signoff's runs at ss_cold and ss_hot. The design no longer
       has the device.
     - None needed.
   * - G5
     - The tail line's filter corner is near 850 kHz, not 300 kHz.
     - minor
     - Not confirmed for the netlist (180 um, 514 squares, with 3.2 pF).
     - None needed.
   * - G6
     - R1 from 10 to 13 squares moves the phase of the R1-C1 branch by only
       2 to 3 degrees.
     - minor
     - Not confirmed. On the regulator R1 of 12 squares gains 1 to 2 dB at
       every corner and costs 6 degrees of margin at ss_cold.
     - psr_fast, psr_lp and pm_fast at every corner.

Review of the output-side sink
------------------------------

The plan for attempt 7 of the note on supply rejection at low VIN with heat (a
sink from VOUT to VSS that takes VIN's ripple through a capacitor and its bias
from a replica of pass slice 1, beside an enhancer with Cin of 0.8 pF) was read
against the specification by a reviewer with no part in it. The reviewer
modelled the sink beside the four pass slices alone, with VOUT held at 1.2 V
and the pass gate following VIN, over tt, ss and ff, -40, 27 and 105 C and
1.6, 1.8 and 1.95 V, with 40 mismatch seeds. The error amplifier, buffer and
enhancer were not in those runs. The sink was then built as the canceller
(attempt 8 of that note), and the last column gives where each finding
stands with it. Figures there come from the signoff run on commit 35486b4
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The plan's text gives the sink 0.7 mA at tt and 20 mA; its sizes give
       about 2 mA (the replica carries 28.8 uA into a 60 to 1 mirror), which
       alone would cancel twice the pass device's gds.
     - serious
     - Confirmed. The prototype read 1.6 mA and 29 mS there; the text came
       from an earlier variant. As built, the sink carries 1.3 to 2.1 mA at 20 mA over the five corners (operating point of the psr deck on commit 35486b4) at
       20 mA over the five corners.
     - The canceller's operating point.
   * - S2
     - The sink's gm falls by 14 % from 1.95 to 1.6 V while the pass
       device's gds rises by 37 %, because the replica's VSD shrinks with VIN.
       Over the whole range the ratio spans 0.70 to 1.39, and ff at 1.95 V and
       -40 C would read about -19 to -24 dB fast.
     - serious
     - Confirmed in part, not mended. A replica whose drain was held at VOUT
       by a controlled source (an analysis run, not a design) moved the null
       by the same 1.2 to 1.8 mS at every locked corner and did not narrow its
       spread, so the replica's VSD is not what sets it. The crossings run
       reads -26.6 dB at ff, 1.95 V, -40 C with the passives low and
       -22.9 dB with them high.
     - psr at the five corners and in the crossings run; pending list.
   * - S3
     - ss_hot reads -24.2 dB fast on the schematic, 0.2 dB inside the limit,
       and the extracted core may move it.
     - serious
     - Mended. With the canceller drawn in the core and extracted, ss_hot
       reads -25.2 dB fast and -25.4 dB low power.
     - psr_fast and psr_lp.
   * - S4
     - Mismatch spreads the sink's gm by 4.8 % (fast) and 9.1 % (low power)
       at one sigma, mostly from the lvt replica, which could take ss_hot to
       about -21.7 dB fast and -19 dB low power at three sigma.
     - serious
     - Measured, not mended; see C2 below.
     - Scratch runs with mismatch; pending list.
   * - S5
     - At 0.1 mA the sink over-cancels by 2 to 3 times, so PSR there is 1 to
       7 dB worse than without it.
     - minor
     - Confirmed, and worse than estimated. Without a knee the fast range read
       -9.2 dB at 0.1 mA at tt against -23.0 dB with the canceller's feed on
       VSS. A 160 kohm resistor beside the diode, switched on in the fast range,
       now keeps the sink nearly off up to about a tenth of full load. At ff_hot
       the pass device carries the bleeder's milliamperes even at 0.1 mA, and the
       fast range still reads -16.1 dB at 0.1 mA against -25.2 dB with the feed on VSS (scratch sweep of the psr deck on commit 35486b4) there.
     - A scratch sweep of the psr deck from 0.1 to 20 mA; no row.
   * - S6
     - The replica closes a new path from VG1 to VOUT. It opposes the pass
       device with a ratio of 0.06 to 0.43, cuts DC loop gain by up to 4.9 dB
       and adds a doublet near 28 kHz with a 5.7 us tail.
     - minor
     - Measured. pm_fast reads 56.8 degrees (ss_cold) at worst over the five corners and
       45.9 degrees (ss, 1.95 V, -40 C) over the crossings, where the loop bench now finds a
       crossover in every case.
     - loop at every corner and in the crossings.
   * - S7
     - A switch in the sink's source would cost 33 to 43 % of its gm.
     - minor
     - The switch is in the source, in the prototype as in the design, because
       its gate is only at VIN and a drain-side switch would have about 0.4 V of
       gate drive at 1.6 V. An earlier version of this table said the scratch
       copy had it in the drain; it did not. Its cost is in every figure above.
     - The netlist.
   * - S8
     - A RANGE change kicks the sink's gate by 21 mV, for 10 to 20 mV at the
       output.
     - minor
     - Measured. The function bench reads the peaks at a RANGE change within
       1 mV of the design's before the canceller.
     - function.
   * - S9
     - The sink has no enable of its own and draws 112 uA with EN low at ff,
       105 C, 1.95 V if VG1 is not parked at VIN.
     - minor
     - VG1 is parked at VIN while EN is low, so the replica is off. The
       startup bench reads 38 mV at the output with EN low at ff_hot, as
       before the canceller.
     - startup with EN low.
   * - S10
     - The model has no element for the sink, and with PSR the difference of
       two nearly equal currents a 10 % error in either moves the model's PSR
       by 2 to 3 dB.
     - serious
     - Confirmed in part. The model takes the canceller's current into its
       output node's residual conductance to VIN, so it has no named element
       for it. With the ripple this small, a 0.35 % difference between the
       schematic slices' gm and the drawn core's moved model_lp to 3.3 dB at
       ss_cold; the model now takes the pass device's gm from the opened loop's
       VB to VOUT response and reads 2.2 dB (tt, low-power range) at worst.
     - model_fast and model_lp.

Review of the canceller as built
--------------------------------

Before the canceller was drawn, its plan as it then stood (the kit's
resistors and MIM capacitor, the lag resistor, the schematic's figures with
the core extracted) was read against the specification alone by a second
reviewer with no part in it. The reviewer built decks of the canceller beside
the four pass slices with VOUT held and the gates driven from VIN, and left out
the EA, followers, enhancer, divider and bleeder, so every PSR figure in the
failing cases is the reviewer's estimate from ripple currents. The plan had
no knee and a 550 um fast sink. The canceller has since been taken out of the
design (finding 28), so the rows below are kept as they were found, and C4's
question is closed with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The canceller does not follow VIN and is stronger when cold: its
       transadmittance stays near 17 mS from 1.6 to 1.95 V at tt while gds
       falls from 16.6 to 12.0 mS, and rises to 26 mS at ff and -40 C. At ff,
       -40 C, 1.95 V the estimate is -19 to -21 dB fast.
     - serious
     - Confirmed, not mended. The crossings run reads -22.9 dB at ff,
       1.95 V, -40 C with the passives high. The null wants about 30 mS per
       volt more sink as VIN falls (note on supply rejection at low VIN with
       heat, attempt 8), and a bias that follows VIN - VOUT would cost the
       low-power range's quiescent current unless gated and scaled with the
       load.
     - The crossings run; pending list.
   * - C2
     - Mismatch: the canceller's current spreads by 3.0 % (fast) and 7.4 %
       (low power) at one sigma, so ss_hot in the low-power range could reach
       about -20.5 dB at three sigma.
     - serious
     - Measured, not mended. Thirty mismatch samples of the psr deck on
       commit 35486b4 (scratch AC runs with the kit's mismatch switch, seeds 1
       to 30, core extracted) take psr_fast over -24 dB in 13 of 30 at ss_cold
       (mean -24.3 dB, one sigma 1.2 dB, worst -21.7 dB) and in 2 of 30 at
       ss_hot (worst -23.1 dB). No sample takes psr_lp over -20 dB (worst
       -25.9 dB at ss_cold, -23.0 dB at ss_hot). On an earlier variant a
       replica and diode four times larger halved the low-power spread but
       left the fast one as it was, so the fast spread comes from elsewhere in
       the loop; it was not traced.
     - Scratch runs; pending list.
   * - C3
     - The canceller stays a schematic while the PSR rows are called
       extracted, although it now does most of the cancellation, and its gain
       rests on the coupling at its gate node.
     - serious
     - Mended. The canceller is drawn in the core: its feed capacitor is a
       met4 and met5 MIM of the same area over the pass array, with the gate
       on its top plate, and every regulator bench simulates it extracted.
     - signoff/core.toml (DRC, LVS, extraction) and every psr figure.
   * - C4
     - The specification describes one enhancer whose current is injected at
       the buffer input and asks that every other block be kept plain; the
       model's parameter list has no canceller term.
     - serious
     - Open as a question of reading. The enhancer still injects at the
       buffer input as the specification says. We treat the canceller as a
       second feed-forward path of the same enhancer, fed from the same VFF
       pin and drawn in the same cell, and not as a change to another block.
       Whether the specification allows that path is for its owners to
       decide; it stands in the pending list. The model takes the canceller's
       current through its output node's residual (see S10).
     - Pending list.
   * - C5
     - The lag is 8.9 to 13.0 degrees, not "a few degrees", and the pass
       device's own quadrature current is only 0.002 of gds, so the lag can
       only be cancelling a phase error elsewhere.
     - minor
     - Confirmed. The comment now gives about 10 degrees and says that the
       lag cancels the quadrature part that the enhancer's late injection
       leaves. It rests on the sink's gate capacitance and a poly resistor, so
       it moves with the process; a lag from a MIM and a resistor was not
       tried.
     - psr at every corner.
   * - C6
     - At a change from the low-power to the fast range at 2 mA the large
       sink's gate is still at the low-power level, so its current jumps from
       0.10 to 0.82 to 1.04 mA and settles with a time constant of 5.6 us.
     - minor
     - Measured on the regulator: the function bench reads the peaks at a
       RANGE change within 1 mV of the design's before the
       canceller, and the knee, now switched on with the fast range, takes
       part of the replica's current at that edge.
     - function.
   * - C7
     - The sink adds 1.4 to 2.0 mA to the pass current at 20 mA and uses
       7 mV of the gate's margin above 0.8 V at ss, -40 C, 1.6 V.
     - minor
     - Measured. gate_floor reads 0.827 V at ss_cold (0.834 V before
       the canceller); the accuracy bench's 20 mA includes the sink.
     - gate_floor.

Review of the enhancer set by ratios
------------------------------------

With the canceller out, the enhancer was rebuilt so that its gain is a ratio of
like resistors and follows VIN - VOUT (note on supply rejection at low VIN
with heat, attempts 9 to 12). Two reviewers with no part in it read the
specification, the architecture and the changed plan with its netlist, and
worked the cases with their own ngspice decks of the enhancer alone, with
stand-ins for the EA's PD diode, the bias block and VOUT. The first read
attempt 10 (E rows), the second the enhancer as built (F rows). Figures in
the fix column are from signoff sim on the schematic core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The injection rises only 1.08 to 1.17 times from 1.95 to 1.6 V,
       against 1.35 to 1.7 for the null, because the subtraction runs
       through an lvt threshold.
     - serious
     - Mended in part. A matched lvt pair now senses (VIN - VOUT)/R with
       no threshold, and the sensed current is taken from the reference's
       copy before the tail mirror. The tail falls 1.26 (ff, 105 C) to 1.72
       (ss, -40 C) times from 1.6 to 1.95 V, but see F3.
     - psr at five corners and the crossings.
   * - E2
     - The subtraction's threshold moves with temperature, so the injection
       at 1.6 V falls 10 to 22 % from -40 to 105 C.
     - serious
     - Mended with E1; the remaining drift is F4.
     - The same runs.
   * - E3
     - Tail and pair share one lvt VSG below PD at ff, 105 C, so VREF_PSR's
       resistor drop decides whether the tail saturates.
     - serious
     - Mended in part. VREF_PSR's drop is 110 um and the tail keeps 0.11 to
       0.19 V over four corners at 1.6 to 1.95 V. The VHP side's cascode
       added since is short of room there (F1).
     - The enhancer's operating point.
   * - E4
     - While ON1 is low the subtraction's mirror gate floats up, and at EN
       it pulls 108 to 155 uA from the tail node.
     - serious
     - Mended. The sense branch has a switch on ON1 and its diode returns
       to VSS, so nothing floats, and the filter is gone.
     - startup at five corners, both ranges and the VIN ramp.
   * - E5
     - The enhancer adds 0.43 to 0.63 % of output offset between the
       ranges and 0.4 % over VIN, from a 50 um² pair and a 0.9 width ratio.
     - serious
     - Mended in part. Both pair devices have a cascode on VREF_PSR, so
       their VSD no longer follows VIN, and the reference side leaves PD
       through its own mirror with 100 kohm source resistors. The output
       reads +0.68 and -0.55 % at worst, and +2.65 and -2.76 % at three
       sigma of 30 samples. The pair is still 50 um² (F7).
     - vout_high, vout_low and their mismatch rows.
   * - E6
     - The subtracted current still flows from VIN, so iq_lp would be about
       25.2 uA.
     - minor
     - Not confirmed for attempt 10, whose 24.78 uA at tt was a run of the
       iq bench; attempt 9 had read 25.27 uA. The start-up pull-up is now
       0.42/20 um and the sensed current is taken at the reference's copy,
       so iq_lp reads 24.66 uA at tt.
     - iq_lp.
   * - F1
     - The VHP side's cascode has only 40 to 90 mV above PD at ff, 105 C
       (PD sits about 0.35 V below VIN), so it is in triode, and VIN's
       ripple leaks to PD at about 7 % of the wanted injection.
     - serious
     - Confirmed, not mended. Our runs put its source 0.11 V above PD at
       ff_hot. Without this cascode the pair's balance moved with the corner
       by up to 9 %, and a PD diode with more VSG belongs to the EA's
       mirror and its own margins. psr at ff_hot and ff_hot_1v6 meets the
       rows with the core extracted (see the results).
     - psr_fast and psr_lp at ff_hot and ff_hot_1v6; pending list.
   * - F2
     - The tail has 92 mV at ff, 105 C, 1.6 V, passives low, about its
       saturation voltage.
     - minor
     - Confirmed. Our operating points read 0.11 V there.
     - The enhancer's operating point.
   * - F3
     - When hot the injection rises only 1.15 to 1.21 times from 1.95 to
       1.6 V, because the pair's gm compresses as the tail grows.
     - serious
     - Confirmed, not mended. ff_hot_1v6 is the weakest corner of psr_fast,
       and the design's goal of -27 dB fast stays open there.
     - psr_fast at ff_hot_1v6; pending list.
   * - F4
     - From -40 to 105 C the injection rises 16 to 32 %, since the tail is
       three PTAT currents less one that does not follow temperature.
     - serious
     - Confirmed, not mended. It is what gives the cold crossings at 1.95 V
       their margin, and it costs the hot corners.
     - psr at the crossings; pending list.
   * - F5
     - The injection follows the passive corners by -16 and +15 %, against
       +-8 % for the null, since Rin's head resistance and the tail's drop
       do not scale with the poly.
     - serious
     - Confirmed, not mended. psr_fast misses at ff, 1.95 V, 105 C with the
       passives high (finding 40).
     - Crossings run.
   * - F6
     - The DC current that the enhancer leaves at PD runs from -58 to +43 nA
       over corners and VIN, because xem's VDS moves with PD.
     - serious
     - Measured on the regulator: the output's nominal error is within
       +0.68 and -0.55 % at four corners and moves by at most 0.4 % over
       VIN. xem is degenerated, not cascoded.
     - vout_high, vout_low.
   * - F7
     - Mismatch of the 25/2 um pair (lvt, 10.9 mV um) gives 40 to 49 nA of
       sigma at PD, the whole per-pair allowance of the plan, so the 30-sample
       rows keep no margin for the uncertainty of the estimate.
     - serious
     - Confirmed, not mended. A pair of twice the width loads VHP and cost
       about 1 dB at ff_hot_1v6. The rows pass with 0.24 to 0.35 % to spare.
     - vout_high_mismatch, vout_low_mismatch; pending list.
   * - F8
     - At ss, -40 C, 1.6 V the reference's K-side cascode is held off until
       VREF_PSR decays from VIN (about 13 us), and the tail comes up 40 us
       after EN.
     - minor
     - Accepted. The reference ends every start-up run within 0.01 % of its
       operating point, and the start-up rows hold.
     - enhancer_reference_startup, startup_time, startup_peak.
   * - F9
     - With VOUT at 0 V the sensed current exceeds the reference's copy and
       cuts the tail off until VOUT nears 1.2 V.
     - minor
     - Accepted. There is no cancellation during start-up, which no row
       needs.
     - None needed.
   * - F10
     - VREF_PSR carries 0.27 to 0.28 of VIN's ripple, so the enhancer's gain
       depends on the bias block's 12.8 pF.
     - minor
     - Accepted and stated in the bias block.
     - psr.
   * - F11
     - The netlist's comments gave about 10 degrees of lag for Rin (runs
       read 9.6 to 18.8) and called a 2 kohm source resistor degeneration.
     - minor
     - Mended in the comments.
     - None needed.

Review of the output-side canceller
-----------------------------------

These findings came from the netlists and runs of the canceller drawn in the
core against the enhancer alone, core extracted, with scratch decks that
include the top level and with signoff sim at the named corners. One reviewer
with no part in the canceller worked some of its cases, and the rest come from
runs made for the review. Finding 34, a start-up case
that the startup testbench did not have, was measured with every block as a
schematic (signoff sim at each of the five corners).

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 31 22

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 28
     - The canceller is a second supply-cancellation mechanism, a
       capacitor-fed NMOS sink at VOUT with its own bias chain, where the
       specification keeps every block but the enhancer plain. With it the
       enhancer_cin fault no longer moved psr_fast.
     - serious
     - The canceller is removed from the design, the core, its layout and
       the faults. The enhancer_cin fault now shrinks Cin from 50 to 40 um
       square and names psr_fast, which it moves from -28.5 to -21.6 dB at
       ss_cold and from -25.7 to -20.9 dB at ff_hot_1v6 on the schematic.
     - signoff/core.toml (LVS against the core without it); the
       enhancer_cin fault.
   * - 29
     - The canceller draws 1.45 to 1.63 mA from VIN beyond a 20 mA load,
       6.5 to 10.6 % of it over the five corners, and no row sees it.
     - serious
     - Removed with the canceller. The iq bench now prints the current
       from VIN beyond the load at full load in both ranges (iq_full_fast_ua,
       iq_full_lp_ua), and the datasheet gives it at every corner.
     - iq, at each corner.
   * - 30
     - VIN from 1.6 to 1.95 V in 1 us makes the sink surge from 0.27 to
       6.5 mA, and VOUT moves +2.14 and -2.55 % at tt with 1 mA.
     - serious
     - Removed with the canceller. No bench steps the line yet.
     - Pending list.
   * - 31
     - Supply rejection is a null tuned to 20 mA: psr_fast at ss_cold
       reads -29.5, -26.3 and -23.4 dB at 18, 20 and 22 mA, and 30
       mismatch samples take it over -24 dB in 13.
     - serious
     - Removed with the canceller. The psr bench now prints PSR at 1 MHz
       over the resistor load (fast 1, 5, 10 and 20 mA, low power 0.2, 1 and
       2 mA) at every corner, and a project row holds the worst of 5 to
       20 mA in the fast range. Two project rows hold psr_fast and psr_lp
       on the resistor load under 30 mismatch samples at ss_cold and
       ff_hot_1v6 (mean plus three sigma).
     - psr_fast_load, psr_fast_mismatch, psr_lp_mismatch.
   * - 32
     - With samples, the psr bench's NMOS sink load draws mismatch of its
       own and spreads psr_fast by 0.49 dB at ss_cold by itself.
     - minor
     - The mismatch rows on PSR take the resistor-load figures
       (psr_fast_res_db, psr_lp_res_db).
     - psr_fast_mismatch, psr_lp_mismatch.
   * - 33
     - The square-law sink turns 50 mV of ripple at 1 MHz into 0.66 mV at
       2 MHz at the output, more than the 1 MHz part.
     - minor
     - Removed with the canceller.
     - None needed.
   * - 34
     - VIN rises from 0 to 1.8 V in 10 us with EN and RANGE tied to VIN
       through 1 kohm and 1 mA of load. VREF_EA is already at 0.60 to
       0.62 V before VIN reaches 1.6 V, so the soft start does nothing, and
       ON2 releases slices 2 to 4 while VB is still set for one slice. VOUT
       peaked at 1.2748 V at tt and 1.2756 V at ss_cold in the review's
       runs, against 1.26 V.
     - serious
     - Mended. A VIN level detector in the bias block (an lvt PMOS diode
       and an lvt NMOS, 1/20 um each, fed with about 50 nA from the bias
       lines) holds the soft-start capacitor and ON2 at VSS until VIN passes
       0.94 to 1.43 V over the five corners. The new case peaked at 1.2595 to
       1.3083 V before the fix and reads 1.2032 to 1.2112 V now, and the
       detector adds 0.12 uA to iq_lp at tt. See the note on start-up with
       EN tied to VIN.
     - ``startup``, whose VIN-ramp case (t_settle_ramp_us,
       vout_peak_ramp_v) enters startup_time and startup_peak at the five
       corners.

Not yet covered
---------------

The enhancer's goal of -27 dB fast and -23 dB low power is missed at
ff_hot_1v6 and ff_hot, the fast range passes up to +2.1 dB of ripple above a
few megahertz (finding 15), psr_fast's mean plus three sigma over 30 samples
reads -18.8 dB at ss_cold and -23.2 dB at ff_hot_1v6, and the crossings miss
pm_fast at three crossings at 1.95 V and -40 C with a DC current-source load
(findings 39 and 41), the function row at ff, 1.6 V and 1.95 V, 105 C with the
passives high and the project's psr_fast_load at both (finding 40). These
stand in the pending list with F1, F3 to F5 and F7 of the second review of the
enhancer. Findings 16 to 20, 23 and 24 (the model away from 1 MHz; the output
on load release, at start-up under full load and after RANGE changes; the
bleeder's current when hot; the loop that a sink at VOUT adds) have no fix or
test of their own here yet, and no testbench steps VIN (finding 30).

The bleeder of finding 3 sinks far more than twice the pass device's off
current at ff_hot. With no load the iq bench reads 6.8 mA in the fast range
and 0.94 mA in the low-power range there (signoff sim of the iq bench at
ff_hot). The quiescent-current rows hold at the typical corner only, so no row
fails, and the datasheet states both figures.
