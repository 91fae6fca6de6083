===================
Design review table
===================

One row for each finding of the architecture's design review: its first round (DR-1 to
DR-11), its second review (R2-1, R2-2), the findings after the first measurement (M-1 to
M-3), its third review, after the fine DAC (T-1 to T-7), its fourth review, after the
comparator (U-1 to U-11), and its fifth review, after the search and the supply rows (V-1
to V-5, W-1 to W-5). Each row gives the failing
case, its severity, the fix or the reason for none, the test or run that covers it in this
repository (or the step of the order of work, architecture section 6, in which its part
gets built), and what stands today, with figures and the run that made them. A row that
says "not built yet" has no test yet; its item stands in ``signoff/pending``.

Severity is high, medium or low. The third review gives T-1 to T-7 theirs. The severities
of DR-1 to DR-11, R2-1, R2-2 and M-1 to M-3 were assigned in this table, not by the review,
from the failing case, on the scale that the third review's own severities follow: high
where the block or CI would miss a bound of the specification, or no design could meet the
plan; medium where a failure could pass unseen (by a bench, a check, a planted fault, or in
a layout the benches cannot judge) or a rule or test could fail a good design; low where
only the plan's order or the documents were at fault.

The second review's cases came from a reading of the plan and the specification (no
simulation was part of that reading); each rule stands in the description of its open row
in ``signoff/pending`` until the part and its test are built. For T-1 to T-7 the fix is
written as the review states it; T-1 to T-5 were built in the issue "review repairs after
the fine DAC", T-6 and T-7 come with the supply and sar benches. The fourth review gives
U-1 to U-11 their severities; the run-cost issue built U-1, U-3, U-4, U-10 and U-11 and
measured U-6 and U-9; U-7 comes with the sar bench. The search issue built DR-7 (the
SAR's wait, not the powerup bench), DR-8, T-7 and the sar stage of T-5. The supply issue
built DR-1, R2-1, T-6, U-2 and U-8 (the supply bench, "Supply current: the supply bench on
the extracted trim"). The fifth review gives V-1 to V-5 and W-1 to W-5 their severities;
the redundancy issue built V-1 to V-3, W-3 and W-5, and measured V-4 and W-1; the settling
issue built W-2 (the settle bench); V-5 and W-4 come with the variant sweep.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 20 23 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - state
   * - DR-1
     - The supply bench would measure the comparator at its balance point. OUTP = OUTN =
       VCM puts the comparator inside its hysteresis band; a symmetric operating point
       lands on the middle state, and the output inverter at its trip point draws up to
       about 50 uA at ff, 3.6 V, 85 C (one minimum inverter, simulated), against the
       45 uA row.
     - medium
     - OUTP and OUTN held at VCM +- 25 mV and swapped; the larger current is printed
       (widened by R2-1 and T-6).
     - the supply bench (``xschem/KIT/supply_tb.sch``), rows supply_current and _mc in
       ``signoff run signoff/trim_KIT.toml``; ``tests/test_supply_bench.py`` (both states of
       a stand-in comparator read by hand)
     - built: both states read at +-50 mV and across the band. CMP low draws more:
       30.45 against 28.68 uA (SKY130), 32.35 against 29.71 uA (SG13G2), tt, 3.6 V. Rows met:
       30.58 and 30.87 uA (SKY130), 32.44 and 32.77 uA (SG13G2), ``signoff sim
       signoff/trim_KIT.toml supply`` ("Supply current: the supply bench on the extracted
       trim")
   * - DR-2
     - CI would not end within its time; runs must be short. About 300 runs a kit at the
       first budget (sar 15 s) is about 68 CPU-min a kit, about 136 for both, before DRC,
       LVS, extraction, faults and prims: CI would not end within 60 min on 2 cores.
     - high
     - Budget in CPU-minutes: <= 90 over both kits. Runs of <= 6 s (SKY130) and <= 10 s
       (SG13G2); dac as one DC sweep; sar <= 1,000 points; <= 300 MOS with one switch pair
       per segment; the 40-sample residual run at 3.0 V, -40 C waits until the time is
       measured. (The budgets were set again from the measurement by M-1, T-1 and T-5.)
     - the 300-MOS stand-in timed once (``make standin-timing``; "Budgets: CI time, run
       time and area", section "CI time budget: SKY130 ngspice stand-in (DR-2)"); one dac
       run on each kit's extracted trim timed from its signoff run folder (the same
       document, section "One dac run on the extracted top"); CI prints its minutes per
       step (``.ci/run``)
     - dac runs with the coarse DAC only (282 MOS): SKY130 2.6 to 2.9 s, SG13G2 7.7 to
       9.0 s wall; with the fine DAC (512 and 596 MOS): SKY130 13.5 to 16.4 s, SG13G2 42
       to 59 s, against 12 s and 18 s: over. With the dac bench in two decks (T-1), one run
       on an idle machine: SKY130 dac_coarse 5.7 to 6.0 s (budget 8 s), dac_fine 29.7 to
       31.4 s (15 s: over); SG13G2 15.8 to 18.1 s (15 s: over) and 96 to 115 s (45 s:
       over); the machine ran the first dac deck in 31.95 s today against 13.5 to 16.4 s
       then ("Budgets: CI time, run time and area", section "The sum of section 5"). CI
       whole: 42.75 min wall, 287 CPU-minutes. The sar and supply runs come with step 5
   * - DR-3
     - The fine ladder is a current-source array the check must find. An unmarked ladder
       of about 25 equal NMOS on one gate net passes ``make check-arrays``; its undummied
       end devices carry a systematic error of the order of 0.4 %, one fine LSB at the 127
       to 128 step.
     - medium
     - fdac drawn with the array primitive, dummy ring and guard ring; the check finds
       arrays from the devices (>= 4 equal MOS sharing gate and source nets) and fails an
       unmarked one, and a configured cell in which none is found (and, after R2-2, equal
       MOS on one gate net joined through source or drain nets).
     - the array check, neptrim/check/arrays.py, run by CI as ``make check-arrays
       KIT=sky130`` and ``KIT=sg13g2`` on every built cell. Its cases in
       tests/test_arrays.py, each on both kits: ::test_intact_array_passes,
       ::test_intact_array_with_its_marker_passes, ::test_ring_deleted_fails,
       ::test_ring_opened_by_one_gap_fails, ::test_one_dummy_removed_fails (left, right,
       top, bottom), ::test_unmarked_array_without_ring_or_dummies_fails (the failing case
       of DR-3: an unmarked array without ring), ::test_marker_without_an_array_fails,
       ::test_configured_cell_without_an_array_fails,
       ::test_three_equal_devices_are_no_array_four_are; and on SKY130
       ::test_missing_empty_and_garbled_gds_fail. The fault guard_ring_deleted
       (tests/faults/guard_ring_deleted.patch) is caught by the check in signoff's faults
       check on both kits
     - the check finds arrays of equal MOS that share gate and source nets and lie together
       (apart by no more than a unit's longer side), marked or not, and holds them to a
       closed guard ring and a dummy on every side; a unit whose drain is on the gate net
       (the bias reference's diodes) is active. With the coarse DAC:
       ::test_two_arrays_on_the_same_nets_but_apart_are_two (trim's reference and
       cs_array), ::test_units_apart_by_a_unit_length_join_one_step_further_do_not,
       ::test_a_diode_reference_counts_its_units_as_active,
       ::test_a_diode_reference_missing_a_dummy_fails (four sides, both kits). With the
       fine DAC the check also joins equal MOS on one gate net through shared source/drain
       nets (R2-2): ::test_the_ladder_is_found_whole (with and without its marker, both
       kits), ::test_a_ladder_without_its_guard_ring_fails,
       ::test_a_ladder_without_the_dummies_of_one_side_fails,
       ::test_three_equal_devices_joined_are_no_array; ``make check-arrays`` finds the
       ladder in ladder, fdac and trim on both kits (SKY130: 180 fingers, 108 active, 72
       dummies on 30 x 6 sites; SG13G2: 264, 162, 102 on 44 x 6), guard ring closed, and
       cs_array in 34 x 4 sites (136 units, 63 active). The planted fault
       ladder_ring_deleted is caught on both kits in ``signoff run`` at 44bc3c2 (R2-2)
   * - DR-4
     - The dac bench cannot resolve one fine step at default tolerances. One fine step is
       about 2.4 nA per output; with the coarse code mid-scale OUTP carries about 8 uA, and
       reltol 1e-3 allows about 8 nA, so the count of non-positive steps is decided by the
       solver.
     - medium
     - The dac deck sets reltol 1e-6, vntol 1e-9, abstol 1e-15; fine steps read on OUTP
       with the coarse code at 0; fine_min_step_na printed beside the count.
     - the dac_fine deck (xschem/KIT/dac_fine_tb.sch; the single dac deck before the
       third review's T-1) sets ``.options reltol=1e-6 vntol=1e-9
       abstol=1e-15`` and reads the fine steps on OUTP with the coarse code at 0,
       fine_min_step_na printed beside the count; the measurement's cases
       (tests/test_measure_dac.py: a step of 0, -0.01 nA and +0.01 nA at code 128 on a
       2.44 nA LSB); one fine LSB against the hand figure in ``signoff run
       signoff/trim_KIT.toml`` ("Fine DAC: measured", section "The fine LSB against the
       hand value (DR-4)")
     - with the fine mirror held to its ratio (T-2): fine_lsb_na at tt 2.467 nA (SKY130)
       and 2.457 nA (SG13G2), 1.1 % and 0.6 % above the hand value 2.5 Iu / 256 =
       2.441 nA, and 0.6 % and 0.04 % from IF x the ladder's share / 256 (1.303 uA x 0.482,
       1.25 uA x 0.503; ``make sizing``); ``bash .ci/run`` on a clean clone at 78e3756
       ("Fine DAC: measured", section "After the review repairs"). Before it, with the
       first mirror: 2.583 and 2.769 nA, 6 % and 13 % above. A factor of 2 would show.
       Steps of 0.01 nA on 600 nA are resolved in the measurement's decks
   * - DR-5
     - The fine DAC's area budget against 8-bit monotonicity. SKY130 nfet_g5v0d10v5 has
       8.2 mV.um per device (kit models), SG13G2 hv nmos about 7; the 127 to 128 split
       needs about 0.2 % (1 sigma), so about 200 to 450 um2 of gate per unit and about
       12,000 um2 drawn, against the first budget of 8,000.
     - high
     - fdac <= 12,000 um2, cs_array <= 6,000 (its 2.2 % per unit needs far less);
       identical ladder units; overdrive near 0.45 V. (M-3 set the first split at about
       0.1 % and fdac at 15,000 um2.)
     - the hand calculation of the first split's sigma in the sizing tables ([ladder] of
       designs/trim/sizing_KIT.toml) against the 40-sample spread of the 127 to 128 step in
       ``signoff run signoff/trim_KIT.toml`` (fine_msb_step_lsb; "Fine DAC: measured",
       section "The first split's sigma against the 40 samples (DR-5, M-3)")
     - expected 1 sigma of the step: 256 x 0.079 % = 0.20 LSB (SKY130), 256 x 0.058 % =
       0.15 LSB (SG13G2); the 40 samples show sigma 0.182 LSB (3.19 to 3.99 LSB; SKY130)
       and 0.118 LSB (0.56 to 1.03 LSB; SG13G2). fine_steps_mc: 0 non-positive steps in all
       40 samples on both kits. The ladder takes 17,516 um2 (SKY130) and 27,370 um2
       (SG13G2), fdac 32,076 and 46,579 um2, over the 15,000 um2 of the plan
       (``plan:trim_*:stretch/area`` open)
   * - DR-6
     - The primitives' rows could not fail under C-only extraction. signoff extracts
       capacitance only by default; with no wiring resistance and no mismatch, every
       mirror, pair and array variant reads near zero, good layout or bad; an array with
       per-segment drains only averages.
     - medium
     - prims cells extracted with ``parasitics = "rc"``; array variants with one drain pin
       per unit.
     - prims cells extracted with ``parasitics = "rc"`` and a planted long, thin source
       strap: step 7 (variant sweep)
     - not built yet (``prims_sky130:spec:*`` open)
   * - DR-7
     - Calibration would start before supply and bias settle. On a 10 ms ramp the search
       would run at 2.60 to 2.65 V; on a 1 us ramp the first decisions come before the
       bias line (about 10 to 25 pF from 1 uA) has charged, and a SAR keeps an early wrong
       decision.
     - high
     - The SAR waits 256 clocks (2.56 ms) after release; a brown-out restarts the wait.
     - powerup bench at 1 us and 10 ms ramps (step 8); the SAR's Icarus bench
       (``verilog/tb/sar_tb.v``, ``tests/test_sar_verilog.py``): the ready delay counted
       in clocks and a reset in mid-search that restarts it
     - the SAR's wait done: ``verilog/sar.v``, READY_CLOCKS = 256 in the product's image;
       the bench checks the first trial on the READY_CLOCKS-th rising edge and done on
       the READY_CLOCKS + 14th, on the images with 5 and 256, and the full wait again
       after a reset in the coarse and in the fine search (13,118 checks, 0 failures, ``make test``); the
       powerup bench is not built yet
   * - DR-8
     - The fine range covers the coarse residue from one side only. After the coarse
       search the residue is below one coarse step, at most 1.5 LSB with DNL 0.5; a fine
       DAC held at mid-code during the coarse search reaches only +-1.25 LSB.
     - high
     - First the SAR held F = 0 during the coarse search, the fine range 0 to 2.5 LSB
       covering 1.5. Now (fifth review, V-1) it holds F = F_HOLD = 34 and searches F from
       0: the fine range reaches 2.13 coarse LSB or more above a coarse decision.
     - ``scripts/dr8.sh KIT``: the tt sar run with a bench-side sink that makes the 54
       to 55 coarse step 1.4 LSB, at vos_inj = +8.8 mV ("Residual offset: the search on
       the extracted trim", section "DR-8"); run outside CI
     - done: with the held SAR the search ends at C = 54, F = 128, 4.81 uV on SKY130 and
       C = 54, F = 128, 12.19 uV on SG13G2 (below the enlarged step, about 1.25 coarse
       LSB covered by the fine range from F = 0); before the hold C = 54, F = 127, 18.78
       uV and C = 54, F = 128, 12.25 uV
   * - DR-9
     - Steps 1 and 6 were too large: the whole top on two kits, two full DRC decks, LVS
       and all rows in one step; the skeleton and the hardest primitive in one step.
     - low
     - Step 6 split in three (SKY130 top; SG13G2 top; corners and mismatch); step 1 holds
       the skeleton, the unit cell and the array, nothing else.
     - the order of work in the architecture (section 6); step 1 here holds the skeleton,
       cs_unit and cs_array only
     - held: this step built only those
   * - DR-10
     - ``make mc`` with 500 samples does not fit a session, and no step ran it: about 500
       x (1 dac + 2 sar + 1 supply) runs a kit, several CPU-hours a kit.
     - low
     - ``make mc KIT=... BENCH=...``, its own step, run apart from CI; the datasheet quotes
       Monte-Carlo figures only from a recorded run.
     - ``make mc KIT=... BENCH=...`` run apart from CI, quoted from a recorded run: step
       10
     - not built yet (``plan:mc:make_mc`` open)
   * - DR-11
     - A half-width unit is not exactly -0.5 LSB. Narrow-width effects give a half-width
       g5v0d10v5 0.40 to 0.54 of a unit's current, so the nominal DNL is -0.46 to -0.60
       depending on size and corner.
     - medium
     - thermo_unit_half names spec:coarse_dnl_mc, confirmed by a run; faults that change
       layout or rules carry ``build =``.
     - ``thermo_unit_half`` (tests/faults/thermo_unit_half_KIT.patch), run by signoff's
       faults check in ``signoff run signoff/trim_KIT.toml``
     - caught by spec:coarse_dnl_mc on both kits: SKY130 40-sample DNL 0.356 to 0.607
       LSB, 14 of 40 over 0.5; SG13G2 0.417 to 0.632 LSB, 28 of 40 over ("Coarse DAC:
       measured", section "The fault thermo_unit_half"). At the corners the fault gave
       0.415 to 0.571 LSB (SKY130) and 0.514 to 0.549 LSB (SG13G2), so the half-width unit
       carries 0.43 to 0.58 of a unit here
   * - R2-1
     - The supply bench reads the comparator far from the balance at which a calibrated
       block rests; a comparator that draws 20 uA more near its trip point passes the
       bench at 31 uA and draws 51 uA after every calibration. The review's case: the bench
       held OUTP - OUTN at +-50 mV only; a residual within 100 uV leaves the outputs within
       12.8 mV of each other, near the comparator's trip point; a comparator drawing 31 uA
       away from balance and 20 uA more near it draws 51 uA (over 45 uA). Held for the
       plan: yes: the plan's bench holds the outputs at VCM +- 25 mV only, while a residual
       within 100 uV leaves V(OUTP) - V(OUTN) within 12.8 mV, near the trip point.
     - medium
     - The supply bench also reads the settled current at balance, approached slowly from
       each side so the comparator holds a real state, and prints the largest reading
       (made sweeps across the whole band by T-6).
     - the supply bench's band (T-6); the review's case as
       ``tests/cases/supply/near_trip_20ua.patch`` on a stand-in comparator in
       ``tests/test_supply_bench.py``
     - built: the case raises idd_ua by 20.0 uA (within 0.1 uA) on both kits' decks, read
       at the upper trip point; on the extracted blocks the band's largest resting
       current is 29.99 to 30.05 uA (SKY130) and 31.55 to 31.64 uA (SG13G2) at the
       corners, under the -50 mV static reading
   * - R2-2
     - The array check's definition (four or more equal MOS on one gate net and one source
       net) cannot find an M-2M ladder, whose sources sit on successive ladder nodes; a
       ring-less fine ladder would pass, and a marked correct ladder would fail as a
       marker without an array. The review's case: in an M-2M ladder the sources sit on
       successive ladder nodes, two or three devices each, so a ladder drawn without its
       guard ring or a side of dummies was found by nothing. Held for the plan: yes: in the
       ladder each node holds the sources of two or three devices only.
     - medium
     - The check also groups equal MOS on one gate net that join each other through
       source or drain nets; a ladder drawn without its guard ring is a planted case that
       must fail the check.
     - tests/test_arrays.py::test_the_ladder_is_found_whole (marked and unmarked),
       ::test_a_ladder_without_its_guard_ring_fails,
       ::test_a_ladder_without_the_dummies_of_one_side_fails (left, right, bottom, top),
       ::test_three_equal_devices_joined_are_no_array, each on both kits; the fault
       ladder_ring_deleted (tests/faults/ladder_ring_deleted.patch), a command fault of
       ``make check-arrays`` in both kits' signoff configurations
     - the check joins equal MOS on one gate net through shared source/drain nets, and a
       device is a dummy only when both ends of its path reach the source net
       (neptrim/check/arrays.py); ``make check-arrays`` finds the ladder whole on both kits.
       ladder_ring_deleted caught on both kits ("FAIL ladder: open guard ring") in
       ``signoff run`` at 44bc3c2 ("Arrays drawn near square")
   * - M-1
     - The per-run time budget was below the model load: the budget allowed 6 s for a
       SKY130 sar run on the extracted top; a 272-MOS stand-in transient took 8 to 13 s and
       loading the combined models alone 4 to 6.6 s, so no design could meet it.
     - high
     - Budgets set from the measurement (architecture section 5), with CI bounded at 240
       CPU-minutes, about 30 minutes on 8 cores, inside the specification's 60.
     - one dac run on each kit's extracted trim with the fine DAC, timed from its signoff
       run folder ("Budgets: CI time, run time and area", section "One dac run on the
       extracted top"), against the revised budget of architecture section 5
     - over the budget with the fine DAC: one dac run took 13.5 to 16.4 s (SKY130, tt;
       budget 12 s) and 42 to 59 s (SG13G2, tt and ss_3v0_m40; budget 18 s), 512 and 596
       MOS over 320 and 639 points. After the review repairs: over on SKY130 dac_fine
       and both SG13G2 decks (DR-2). CI as a whole: 42.75 min wall and 287 CPU-minutes,
       within the 45 and 300 of section 5 ("Budgets: CI time, run time and area", section
       "CI minutes per step, both kits, after the review repairs")
   * - M-2
     - The first cs_array was about 1:9: one L = 20 um finger per site and 8 x 8 sites
       plus the dummy ring gave 25.6 x 226.8 um; common centroid cancels a linear
       gradient, but a quadratic one grows with the square of the 227 um span.
     - medium
     - Arrays drawn no taller or wider than twice the other side, folding long units into
       series fingers. cs_array took the other way the arrays issue allows, a site grid
       of 2 x 32, which keeps its unit (and cs_ref's) in one l = 20 um finger; the ladder
       was folded at the fine DAC.
     - tests/test_array.py::test_current_source_arrays_are_drawn_near_square (cs_array and
       ladder, both kits, the 2:1 bound on every build),
       ::test_2x32_segments_in_both_orders, ::test_the_sizing_tables_draw_cs_array_in_2x32_sites
     - cs_array 63.95 x 94.23 um (SKY130, 1:1.47) and 73.51 x 97.51 um (SG13G2, 1:1.33),
       with tap strips between its rows (latch-up); ladder 131.97 x 132.73 um and
       198.75 x 137.71 um (``make layouts`` at 44bc3c2, "Arrays drawn near square"). Every
       dac row stays met in ``signoff run`` at 44bc3c2. The bias's reference cs_ref (about
       1:8 and 1:7) is not redrawn: a listed miss (an expected failure of the same test)
   * - M-3
     - DR-5's matching target left the 40-sample row to chance: with the first split at
       0.2 % (1 sigma), a split error of -0.39 % (which makes the 127 to 128 step zero) is
       a 2-sigma event, about 2.6 % of samples, so a 40-sample run fails somewhere about
       two times in three.
     - high
     - About 0.1 % (1 sigma) for the first split, roughly 250 to 700 um2 of gate per unit,
       fdac budget 15,000 um2 (architecture section 1).
     - the first split sized for about 0.1 % (1 sigma): the hand calculation in [ladder]
       of designs/trim/sizing_KIT.toml (0.079 % SKY130, 0.058 % SG13G2, 4.9 and 6.7 sigma
       from the -0.39 % that closes the 127 to 128 step), and fine_steps_mc in ``signoff
       run signoff/trim_KIT.toml``
     - fine_steps_mc met on both kits: 0 non-positive steps in each of the 40 samples;
       least step over the samples 2.306 nA (0.89 LSB) (SKY130) and 1.545 nA (0.56 LSB)
       (SG13G2)
   * - T-1
     - CI time. The clean-clone CI took 47.4 min wall and 155 CPU-minutes with only the
       static benches; SG13G2's faults check alone took 24 min, most of it
       thermo_unit_half's 40 samples of the 320-code dac deck, run two at a time. The sar
       and supply benches add about 250 runs per kit, so CI would pass its 60 minutes.
     - high
     - The dac bench split into dac_coarse and dac_fine (the lock's figures renamed, no
       limit moved), so the fault walks 64 codes; both kits' signoff side by side, SG13G2
       first and SKY130 at lower priority; section 5 written as a sum of runs per stage;
       per-run budgets raised above the model load where they were below it (dac_coarse
       8 s on SKY130).
     - the dac bench split into two decks (benches dac_coarse and dac_fine,
       xschem/KIT/dac_coarse_tb.sch and dac_fine_tb.sch); thermo_unit_half simulating
       dac_coarse alone in signoff's faults check; both kits' signoff runs side by side in
       ``.ci/run``; CI's printed wall and CPU minutes per step
     - done. ``bash .ci/run`` on a clean clone of main at 78e3756: 42.75 min wall and
       287 CPU-minutes (SG13G2's signoff 40.35 min, its faults check 542 s; SKY130's 34.52
       min at nice 10), against 39.8 min in the fine DAC's clean-clone run (47.4 min and
       155 CPU-minutes in the review's), when the machine ran the same first dac deck
       about twice as fast as today. thermo_unit_half simulated 40
       dac_coarse runs on each kit and was caught (17 of 40 and 29 of 40 samples over
       0.5 LSB). The split decks print the single deck's figures to all printed digits
       (SKY130 and SG13G2 at tt, the first design; the currents bit-identical on SKY130,
       within 1e-15 A on SG13G2). Budget document, sections "CI minutes per step, both
       kits, after the review repairs" and "The sum of section 5"
   * - T-2
     - fine_msb_half misses overlap on SG13G2: with leg 1 halved the fine full scale stays
       at 2.05 to 2.12 coarse LSB, inside 2 to 4, because the design's full scale is 2.78
       to 2.89: the fine mirror sources 1.41 uA for 1.25 (its drain far from its
       reference's). The fault was moved to fine_steps.
     - medium
     - The mirror held within 3 % of its ratio, the full scale at its design value within
       5 %; the fault names overlap as the specification lists it, and stays pending with
       its figures where overlap still does not fail. The design is never moved for the
       fault's sake.
     - the fine mirror held to its ratio (``make sizing`` prints its current at three
       corners and two supplies); fine_msb_half naming spec:overlap in
       signoff/trim_KIT.toml, run by signoff's faults check
     - done. The fine leg is five cascoded units of the bias reference array into a PMOS
       mirror of l = 20 um; ``make sizing``: IF / (5 Iu) 1.0423 to 1.0515 (SKY130, design
       1.0425) and 1.0006 to 1.0015 (SG13G2, design 1) over three corners at 3.0 and
       3.6 V. Fine full scale on the extracted top 2.497 to 2.530 (corners) and 2.472 to
       2.554 (40 samples) on SKY130, 2.505 to 2.509 and 2.478 to 2.523 on SG13G2. With
       fine_msb_half, overlap reads 1.811 to 1.879 (SKY130) and 1.841 to 1.846 (SG13G2),
       under 2 at every corner: caught by spec:overlap on both kits (``bash .ci/run`` at
       78e3756; "Fine DAC: measured", section "After the review repairs")
   * - T-3
     - A time-out test that races: the LVS script's time-out test gives the kit's deck
       0.5 s and passes only while the deck is slower.
     - medium
     - A stand-in deck that never ends.
     - tests/test_lvs_klayout.py::test_deck_past_its_time_fails: the deck's runner
       (``PYTHON_EXE``) is a stand-in that starts one child and, like it, opens a FIFO
       (made with os.mkfifo in tmp_path) for reading that nothing writes; the test asserts
       exit status 1, "the deck ran past 0.5 s" on stderr, no process left that names the
       test's folder, and no reader left on the FIFO
     - done: ``python3 -m pytest -q tests/test_lvs_klayout.py``, 33 passed (2026-12-23,
       branch docs-move). In a trial with the script's kill narrowed to the deck's own
       process (not its process group), the test failed on the child left running
   * - T-4
     - The review table's place: the specification keeps it as doc/design_review.rst with
       the failing case, severity, fix and covering test; the project had docs/review.md
       without severity.
     - low
     - Moved, with the columns.
     - this file, read as reStructuredText by docutils 0.19 (``python3 -m docutils
       --halt=warning doc/design_review.rst``, no warning)
     - done
   * - T-5
     - CI stages not summed: at the new per-run budgets the spec rows give 78 CPU-minutes
       on SKY130 and 137 on SG13G2, 27 min of all 8 cores; with SG13G2's faults (7 min two
       at a time, plus patched builds) and 10 min of the rest, CI takes 48 to 54 min, and
       prims and powerup were not counted.
     - high
     - The sum in section 5, SG13G2 started first, the sar run held near its measured 10 s
       and 20 s.
     - the budget document ("Budgets: CI time, run time and area"): the sum of runs per
       stage and kit
     - done for what is built: the budget document's section "The sum of section 5"
       gives the runs per stage and kit (129 a kit) and each run's seconds; 140
       CPU-minutes of simulation idle, 287 CPU-minutes in CI. The sar and supply stages,
       counted at their per-run budgets, do not fit the 300 CPU-minutes beside them at
       CI's measured factor of about two: the budget stays open for step 5. The sar
       stage is built: its runs cost 3,853 to 6,076 Newton iterations against the
       budget's 3,000 ("Residual offset: the search on the extracted trim", section "Run
       cost"), and its CI minutes are in the budget document
   * - T-6
     - The supply bench misses the trip point: a hysteresis comparator switches at Voff +-
       h/2; two readings at V(OUTP) = V(OUTN) approached from each side stop inside the
       band, and with 2 mV of offset sigma both can see the same state. A search can end
       0.2 mV from the edge where the second review's comparator draws 20 uA more: 31 uA
       on the bench, 51 uA in use.
     - medium
     - DC sweeps of V(OUTP) - V(OUTN) from +15 to -15 mV and back in steps of 0.2 mV or
       less, each point from the last, largest current printed.
     - the supply bench's band: ``tests/test_supply_bench.py`` (the band shows a stand-in
       comparator's hysteresis within 10 % of the comp bench's) and the extracted blocks
       at three corners ("Supply current: the supply bench on the extracted trim",
       section "The hysteresis seen in the band")
     - built: on SG13G2 one DC sweep, each point from the last, 0.2 mV steps, +15 to -15
       mV and back; on SKY130 a slow transient ramp (U-2). The band shows 3.20 to 3.60 mV
       (SKY130) and 3.0 to 3.8 mV (SG13G2) against the comp bench's 3.13 to 3.37 and 2.86
       to 3.86 mV at 3.6 V, within 7.0 %. Found while building the comparator:
       ngspice's DC sweep does not hold the comparator's state under the hsa mode that
       signoff runs SKY130 in (DC sweeps read 0.28 mV of hysteresis where a transient
       ramp read 3.62 mV, first extracted comparator, tt); the comp bench sweeps its
       trip points as slow transients instead ("Comparator: drawn, extracted and
       measured", section "Trip points"). The supply bench's sweeps meet the same
       simulator
   * - T-7
     - F = 0 called a rail: the fine search only lowers V(OUTP) - V(OUTN); on SG13G2 as
       measured (fine LSB 2.77 nA, full scale 2.83 coarse LSB) a +9 mV search can keep
       C = 56 inside the hysteresis band and then drop every fine trial: F = 0 with a
       residual of 16 uV, which the rail rule would fail.
     - medium
     - First (the search issue): only C = 0, C = 63 and F = 255 are rails. Now (fifth
       review, W-3): with the fine hold of V-1 a coarse trial kept inside the band is
       undone by the fine search, so F = 0 is a rail again; T-7's case is kept with the
       expectation F near 22 or above.
     - the Icarus bench's T-7 cases (``tests/test_sar_verilog.py``) and
       ``tests/test_measure_sar.py``
     - done: ``neptrim/measure_sar.py`` fails C = 0, C = 63, F = 0 and F = 255. The T-7
       case at the design's widest band (5 mV at the outputs) ends at C = 3, F = 31. At
       the bench's band of 300 units (15 mV) it ends at F = 15: a listed miss
       (``test_t7_band_end_reaches_f22``), since so wide a band keeps the comparator's
       state through the F = 32 and 16 trials. On the extracted trim no sar run of either
       kit ends at F = 0 (the clean-clone CI at e5a3e26: F = 41 to 103 on SKY130, 34 to
       101 on SG13G2). The ladder's settling tail that caused the
       C = 56, F = 0 ends ("Residual offset: the search on the extracted trim", section
       "The fine ladder's tail") is not repaired: the hold undoes the bit it keeps
   * - U-1
     - CI time moves with the host: the same code took 22.7 min wall and 129 CPU-minutes
       on one 8-core host and 44.8 min and 289 CPU-minutes on another a day earlier; on the
       slower host the 45-minute budget held by 11 s before the sar bench's 166 runs a kit.
     - high
     - Run cost budgeted in Newton iterations a run, printed by CI per kit and bench; the
       45 minutes hold on the slower host; a run-cost repair before the SAR.
     - ``python3 -m neptrim cost`` (neptrim/cost.py), printed by ``.ci/run`` for both
       kits; tests/test_cost.py (a log without the iteration line, a garbled count, two
       runs in both orders, a run one iteration past its budget, a gmin stepping counted,
       and the count of a linear sweep against the hand figure of two a point)
     - done: the budget document's section "Run cost by count" gives the iterations by
       bench and kit; the counts were equal to the iteration in three CI runs at
       different -j settings, while the analysis time of the same runs moved fourfold
   * - U-2
     - A DC sweep holds no state on SKY130: in the HSPICE mode every DC sweep point solves
       its operating point afresh; the supply bench's band sweep as planned (T-6) would read
       the comparator in whichever state each fresh solution falls into.
     - high
     - The band read by a slow transient ramp with a bounded step of 0.2 mV.
     - the supply bench on SKY130 (``xschem/sky130/supply_tb.sch``); its deck runs in the
       HSPICE mode in ``tests/test_supply_bench.py``
     - built: one transient, 20 mV a millisecond, step bounded to 10 us (0.2 mV); the
       static states held in the same transient, so that one operating point starts it
       (five operating points of their own cost five gmin steppings a mismatch sample).
       The Spectre mode, which continues each DC point from the last, was compared with
       the HSPICE mode in one whole SKY130 run each (budget document, section "SKY130 in
       the Spectre mode"); SKY130 stays in the HSPICE mode
   * - U-3
     - The faults check runs one sample at a time: signoff gives each fault the run's
       cores divided by the number of faults; thermo_unit_half's 40 dac_coarse runs took
       10 of SG13G2's 22 minutes in a row, with most cores idle.
     - medium
     - Cheaper dac_coarse runs, or ``signoff run -j N`` in CI; the faults' longest chain
       kept under the spec stage's time.
     - three clean-clone CI runs: signoff's default -j, -j 16 and -j 40 (each of the five
       faults eight workers), with the peak memory of each (budget document, section
       "The faults' serial tail")
     - done: CI keeps -j 16 on 8 cores (``SIGNOFF_JOBS`` in ``.ci/run``, twice the cores):
       19.42 min wall against
       19.52 at the default and 18.22 at -j 40, which used 69 % of the memory (the rule
       keeps a third free); SG13G2's faults check fell from 544 to 257 s. CI's wall time is
       now SKY130's spec stage
   * - U-4
     - The dac sweeps flip many bits a point: in binary order the code drivers switch up to
       8 bits between two points, and SG13G2's dac_fine needs 21 Newton iterations a point
       and gmin stepping.
     - medium
     - The codes in Gray order, one bit a point, the measurement sorting the points by
       code.
     - tests/test_dac_bench.py (the bit sources walk Gray order with one bit a point and
       the read-back sources give the pins' code; on an ideal trim whose bits weigh
       unequally the Gray decks give the figures of the binary order);
       tests/test_measure_dac.py (rows out of order are sorted; a code missing, repeated
       or off the sweep fails)
     - done: both kits' dac decks walk Gray order. SG13G2's dac_coarse fell from 3,314 to
       2,258 iterations at tt; its dac_fine, at four points a code, took 562,799 over the
       43 spec runs against 716,927 at two; every figure equal (budget document, section
       "Every figure before and after"). SG13G2's budgets of 2,000 and 7,800 a run stay
       unmet, with what was tried
   * - U-5
     - A transient staircase is not cheaper: the 257 fine codes as a transient staircase
       took 286,078 iterations and 893 s on SKY130, against 15,106 and 42 s for the DC
       sweep.
     - low
     - None; the dac decks stay DC sweeps.
     - tests/test_dac_bench.py: each dac deck holds one DC sweep of its code source
       (``dc VCODE``) and no transient
     - done: the dac decks stay DC sweeps; the staircase's cost is the review's
       measurement, not run again here
   * - U-6
     - CI on 2 cores took 60.9 min wall and 121 CPU-minutes on the faster host, past the
       specification's 60 minutes before the sar and supply benches exist.
     - medium
     - The run-cost repair; the case stays measured at each review.
     - one clean-clone CI held to 2 cores (``taskset -c 0,1``), budget document, section
       "CI minutes"
     - open, a listed miss: held to 2 cores at -j 16 (da6be8b) CI failed, SG13G2's
       largest dac_fine run passing signoff's 30 minutes with 32 runs on the 2 cores
       (SG13G2's signoff 49.3 min; SKY130's still running at 61 min, when it was
       stopped). ``.ci/run`` now gives signoff twice the cores it may use; held
       to 2 cores at that setting (d945a9f, -j 4) CI passed in 62.83 min wall and
       124.33 CPU-minutes, past the 60 minutes
   * - U-7
     - The slower host's CI does not convert at 2.24 to 1 in wall time: 45 minutes there
       allow about 130 CPU-minutes of the faster host's work, and the simulations with the
       loop at their budgets sum to about 153.
     - high
     - The whole CI held to 130 CPU-minutes and 20 min on the faster host; the run-cost
       repair makes the room before the sar stage lands.
     - the sum of section 5 in the budget document, in iterations and CPU-minutes
     - open: CI took 125.95 CPU-minutes at the default -j and 143.54 at -j 16 on this host
       (CI in 19.4 minutes); with the sar and supply stages at their budgets it comes to
       about 180 to 197, over the 130. SKY130's Spectre mode, the largest lever, did not
       give every figure within 1e-6 of the HSPICE mode's and was not set then. With the sar
       stage (clean-clone CI at fafb13e): 279.11 CPU-minutes and 37.60 min wall on this
       host; the sar runs cost 3,853 to 6,561 iterations against 3,000, and 4,419 to
       6,499 with the step bounded to 0.25 us against SG13G2's stops; the clean-clone CI
       at 4323ac7 took 311.54 CPU-minutes and 41.46 min wall (budget document, "The sar
       stage with the step bound"). With the supply stage (clean-clone CI at b38e6f2):
       268.26 CPU-minutes and 35.51 min wall (budget document, "The supply stage").
       With the held SAR and SKY130 in the Spectre mode (clean-clone CI at e5a3e26):
       295.33 CPU-minutes and 38.26 min wall (budget document, "The held SAR and SKY130's
       Spectre mode")
   * - U-8
     - A ramp's largest current is the comparator's switching edge: a transient ramp
       through a trip point resolves CMP's edge, about 33 uA on top of about 31 uA static.
     - high
     - The band by DC sweeps where the mode continues each point; in a ramp only points
       with V(CMP) within 0.1 V of a rail count, the edge's peak printed apart.
     - ``neptrim/measure_supply.py`` and ``tests/test_measure_supply.py`` (a point 0.099 V
       and 0.101 V from each rail)
     - built: SG13G2's band is a DC sweep (no point on an edge); SKY130's ramp counts only
       points within 0.1 V of a rail and prints ``idd_edge_peak_ua`` apart. With trap and
       xmu = 0.4 the ramp steps over CMP's edges in 42 of 43 runs (ss_3v0_m40: one point,
       42.2 uA); with gear it resolved edges (46.6 uA on one) and counted a point of an
       edge's tail at 34.38 uA. The edge's peak is a design figure, not read at every run
   * - U-9
     - The 2-core case against the specification's 60 minutes: 2 cores took 60.9 min
       before the loop, and the sar and supply stages add about 39 min more at their
       budgets.
     - high
     - The 2-core case measured at each review, a listed miss while over 60 min; the
       levers are run cost, never fewer samples.
     - as U-6
     - open, a listed miss: as U-6; the specification's 60 minutes on 2 cores are not met
       (budget document, section "CI minutes: 8 cores and 2 cores")
   * - U-10
     - The faults' serial chain is not in the sum: SKY130's thermo_unit_half chain is 40
       runs on one core, 6 min on the faster host and 14 on the slower, with 7 cores idle.
     - medium
     - Each kit's longest fault chain counted as serial wall time; ``signoff run -j N``
       measured with its peak memory.
     - the budget document, sections "The faults' serial tail" and "The sum of section 5"
     - done: thermo_unit_half's 40 runs on each kit (84,953 iterations on SG13G2, 83,314
       on SKY130), one at a time at the default -j and three at a time at -j 16: the faults
       checks took 544 and 257 s (SG13G2), 309 and 142 s (SKY130)
   * - U-11
     - The dac budgets sit below their own measurements: dac_fine was budgeted at 7,000
       iterations against 7,758 measured in Gray order, dac_coarse at 2,000 against 3,314.
     - medium
     - dac_fine at 7,800; the sum counts each deck at its measured cost until a cheaper run
       is measured.
     - designs/trim/run_budget.toml (SG13G2 dac_coarse 2,000, dac_fine 7,800);
       tests/test_cost.py::test_the_budget_table_holds_section_5
     - done: the sum in the budget document counts each deck at the iterations that the
       cost report measured in CI
   * - V-1
     - The coarse search cannot undo a bit kept too many: on SG13G2 at tt and ss, +9 mV,
       the C = 56 trial is decided while the fine ladder's gate is still settling, C = 56
       is kept, and with F held at 0 during the coarse search the search ends at F = 0
       with 78.2 uV.
     - high
     - The SAR holds C = 32 and F = F_HOLD through reset, the ready delay and the coarse
       search, and searches F from 0; an end at F = 0 or F = 255 fails.
     - ``verilog/sar.v`` (F_HOLD = 34) on its Icarus bench (``tests/test_sar_verilog.py``:
       one coarse decision forced wrong by 0.3 coarse LSB either way is undone, by 0.35
       LSB kept it ends at F = 0); ``neptrim/measure_sar.py`` fails F = 0
       (``tests/test_measure_sar.py``); the sar rows in ``signoff run
       signoff/trim_KIT.toml``
     - done: the clean-clone CI at e5a3e26 ends every sar run of either kit at C = 9 or
       55 with F from 34 to 103; SG13G2 at +9 mV ends at C = 55, F = 77, 16.57 uV (tt) and
       F = 78, 13.19 uV (ss_3v0_m40), against C = 56, F = 0, 78.19 and 77.35 uV before.
       residual_offset met on both kits (16.50 uV SKY130, 18.76 uV SG13G2),
       residual_offset_mc met on both (31.17 and 41.12 uV), residual_offset_cold_mc met on
       SKY130 (31.45 uV) and open on SG13G2 (V-2). F_HOLD against every run's fine full
       scale: 0.328 to 0.341 coarse LSB below and 2.131 or more above ("Residual offset:
       the search on the extracted trim", section "The fine hold"); the Icarus bench's
       13,118 checks pass. The settle bench meets its rows on both kits with the ladder as
       drawn (W-2); the ladder's isolation from the outputs is not built
   * - V-2
     - The reset state drives the outputs to a rail: with C = 0 during reset OUTN falls to
       about 0.3 V and the C = 32 trial swings it by 1.2 V; 8 of 13 stopped SG13G2 runs
       stopped within 0.35 us of that trial.
     - high
     - The reset state of V-1 (C = 32, F = F_HOLD), and the sar deck solves its operating
       point in that state.
     - the sar deck (``xschem/KIT/sar_tb.sch``: the held bits forced high until the reset
       has set them); ``tests/test_sar_bench.py`` holds the forced bits to C = 32 and
       sar.v's F_HOLD; the SG13G2 sar population (166 runs)
     - done for the start: with the held SAR no SG13G2 run stops near the first trial or
       after the reset. Over the 166 runs, 8 stop without a numeric aid and 3 with cshunt
       1 fF (the deck), all at ss_3v0_m40 between 146 and 157 us; every run at tt ends,
       so residual_offset_mc is met. The 3 stops keep residual_offset_cold_mc open in
       ``signoff/pending``; the aid changes no verdict or code in the 155 runs that end
       both ways ("Residual offset: the search on the extracted trim", section "The stops")
   * - V-3
     - A relative bound on a figure near zero: the comparison of SKY130's two simulator
       modes failed on 9 of 1,570 figures, a coarse DNL of 3.5e-5 LSB that moved by 1.6 %
       of itself, far inside what the decks' reltol resolves.
     - medium
     - Equal within 1e-5 relative or 1e-5 of the row's limit, whichever is looser, with no
       verdict changed; the comparison made again with the sar and supply benches.
     - ``scripts/compare_figures.py --limits`` and ``tests/test_compare_figures.py`` (a
       figure just past each form of the bound, a row with both limits, a zero limit, a
       verdict changed in both orders, a missing or garbled limits file); the whole
       SKY130 run in each mode ("SKY130: the HSPICE mode against the Spectre mode")
     - done: the whole runs in each mode agreed on 3,285 of 3,285 figures with no verdict
       changed (1e-5 relative alone: 6 coarse DNL figures near zero differ, the largest
       5.6e-7 LSB apart); ``[spice] init = ["set ngbehavior=spea"]`` is set in
       ``signoff/trim_sky130.toml``, and the clean-clone CI at e5a3e26 passed SKY130 in that
       mode
   * - V-4
     - CI more than doubled with the search: 39.0 min wall and 297 CPU-minutes on the
       review's host; SG13G2's sar runs took 931,083 Newton iterations and its dac_fine
       runs 604,049.
     - high
     - The levers counted, not timed: SKY130 in the Spectre mode, the sar deck's step
       bound relaxed where the stops allow, each new stage's cost in the budget document
       before it lands; never fewer samples.
     - the cost report printed by ``.ci/run``; the budget document's CI section for this
       issue
     - measured, open as U-7: the clean-clone CI at e5a3e26 took 38.26 min wall and 295.33
       CPU-minutes (268.26 at b38e6f2). The Spectre mode took SKY130's dac runs from
       857,821 to 364,970 iterations, spec and faults, and SKY130's 1 us sar bound its sar
       runs from 873,846 to 791,846; SG13G2's sar runs rose to 1,041,164 (931,083) with the
       hold and cshunt at the 0.25 us bound, which the stops keep (budget document, "The held
       SAR and SKY130's Spectre mode")
   * - V-5
     - The variant sweep has no mirror to sweep: the prims rows hold every mirror
       variant's ratio, but the library has no ``mirror`` primitive.
     - medium
     - A ``mirror`` primitive first in the sweep step; the bias drawn from it when the top
       is floorplanned.
     - the variant sweep (step 7)
     - not built yet: ``plan:prims_KIT:sweep`` and the prims rows stand in
       ``signoff/pending``
   * - W-1
     - The CI budget has no path back to 130 CPU-minutes: counted at measured cost,
       SG13G2's sar and dac_fine runs alone take about 95 CPU-minutes, and the levers
       named recover about 65 of the 297.
     - high
     - Section 5 rebased on the measured counts by bench; each stage to come projected
       into the budget document before it lands; a run-cost step before any stage whose
       projection passes 45 min.
     - the budget document, section "The sum of section 5, by count"
     - in part: the budget document's sum at e5a3e26 counts every bench at the iterations
       the cost report measured (SKY130 40.1, SG13G2 131.0 CPU-minutes of simulation, 171.1
       in all). Section 5 itself is the architecture's; the settle, prims and powerup
       stages are projected when they are built
   * - W-2
     - A quarter of a fine LSB is a solver's figure: 0.12 mV at the outputs is read by a
       deck whose tolerances resolve 128 uV.
     - medium
     - settle_fine at half a fine LSB (0.25 mV); the settle deck at reltol 1e-5 and vntol
       1e-6, the settled value from an operating point.
     - the settle bench (the settling step)
     - built: the settle bench (``xschem/KIT/settle_tb.sch``, reltol 1e-5, vntol 1e-6,
       settled values from operating points) and ``neptrim/measure_settle.py`` with
       ``tests/test_measure_settle.py``; settle_coarse met at 0.197 mV (SKY130) and 1.198
       mV (SG13G2, ss_3v0_m40), settle_fine at 0.0327 and 0.0606 mV (ff_3v6_85)
       ("Settling: the settle bench on the extracted trim"). The time constant's
       comparison with VG's C / g fails (5.62 and 12.97 us against 2.44 and 2.57 us read
       at tt), a listed miss
   * - W-3
     - The plan still passed an end at F = 0: with F_HOLD = 32 a search that keeps C = 56
       on an unsettled trial ends at C = 56, F = 0 with 82 uV, under the row.
     - medium
     - F = 0 fails with its reason; T-7's case kept with the new expectation (F near 22 or
       above); a model test forces one coarse decision wrong by 0.35 LSB and must fail.
     - ``tests/test_measure_sar.py`` (F = 0 and F = 1, T-7's C = 56, F = 0 end at 78 uV
       fails); the Icarus bench's 0.35 LSB case and its T-7 cases
       (``tests/test_sar_verilog.py``)
     - done: ``neptrim/measure_sar.py`` fails F = 0 and F = 255 ("the search ended at a
       rail ... the range is spent"); the Icarus bench's case kept wrongly by 0.35 LSB ends at F = 0 and its T-7
       case at the design's widest band at F = 31; at the bench's 300-unit band T-7 ends at
       F = 15, a listed miss (T-7)
   * - W-4
     - The array check fails mirrors that are not drawn as arrays: a 1:4 mirror is five
       equal devices on one gate net with sources on VSS.
     - medium
     - A mirror of four or more units drawn with a dummy ring and a guard ring; a series
       stack one device to the check; a mos variant drawn as an array or named as no
       current source, with a test that the same row named as a source still fails.
     - the variant sweep (step 7)
     - not built yet: comes with the mirror primitive and the sweep
   * - W-5
     - The reset state is mid-scale, not balance: at +-9 mV the outputs rest about 1.15 V
       apart at C = 32, F = 32, and the first coarse step (0.80 V) is the search's
       largest; the coarse range ends at about +11.9 and -12.3 mV with the hold.
     - low
     - Both stated in the plan; the settle bench's coarse case is the first step from the
       reset state; the end rule tested at +11.9 and +12.0 mV.
     - ``tests/test_sar_bench.py``: the sar deck on an ideal trim at +11.9 mV (in range)
       and +12.0 mV (C = 63, fails), -12.2 mV and -12.4 mV (C = 0, fails), against the
       model with the hold; the model's ends at 11.95 and -12.27 mV
     - done: the four cases pass, and the model's ends are +11.95 and -12.27 mV. The
       settle bench's coarse steps start from the reset state (C 32 to 48 and 32 to 16,
       F = 34, and back); the largest, 32 to 16, leaves 1.198 mV at 9 us on SG13G2 at
       ss_3v0_m40
