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
     - A series R1-C1 runs from VB to VIN (res_high_po of about 3.3 kohm,
       cap_mim_m3_1 of about 7.2 pF), as in Sections 3.1 to 3.3 of *High Power
       Supply Rejection Capacitor-less Low Dropout Regulators* (I. Sularea et
       al.). Cc of about 9.8 pF runs from VOUT into the cascode source X, and
       the cascode leg carries 1.5 times the diode current.
     - ``loop`` broken at VB over 20 cases (pm_fast, pm_lp) and ``load_step``
       at 20 mA (undershoot).
   * - 2
     - With the break at FB the local loop stays closed inside the return
       ratio. The bench then shows about 100 degrees near 1.5 MHz while the
       regulator oscillates at tens of MHz.
     - serious
     - The loop testbench breaks at VB and loads the EA side with a copy of
       the four buffer slices driving four pass slices whose drains sit at
       the DC level of VOUT. ``tests/test_netlists.py`` compares the bench's
       copies of the top with the top-level netlist.
     - pm_fast and pm_lp, with pm_fb_fast_deg and pm_fb_lp_deg printed
       beside them. The FB break reads about 74 and 78 degrees (fast and low
       power) where the VB break reads about 51 and 48.
   * - 3
     - The lvt pass device leaks about 0.9 mA at ff and 105 C. VOUT then
       rises at light load, and EN low no longer turns the output off.
     - serious
     - A 110 um replica of the pass device is held off, and its leakage is
       mirrored 1 to 40 into VOUT, and 1 to 75 in the fast range, as a bleeder
       that stays on while EN is low.
       The pass device uses L = 0.35 um.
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

Not yet covered
---------------

The drawn core and its extracted rows are not built yet. The crossings run
(slow and hot, fast at low supply, passives against transistors) is not built
either, and until it is, finding 6 stays open across those crossings. Both
are on the project's pending list.
