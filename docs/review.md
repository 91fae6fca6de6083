# Design review table

One row for each finding of the architecture's design review ("Design review of the
architecture, first round"), naming the test or run that covers it in this repository, or
the step of the order of work (architecture section 6) in which its part gets built. A row
that says "not built yet" has no test yet; its item stands in `signoff/pending`.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | the supply bench would measure the comparator at its balance point | a supply run in both comparator states and a case at balance: step 5 (comparator, supply bench) | not built yet (`trim_sky130:spec:supply_current` open) |
| DR-2 | CI would not end within its time; runs must be short | the 300-MOS stand-in timed once (`make standin-timing`, docs/budget.md); one dac run on each kit's extracted trim timed from its signoff run folder (docs/budget.md, "One dac run"); CI prints its minutes per step (`.ci/run`) | dac runs with the coarse DAC only (282 MOS): SKY130 2.6 to 2.9 s, SG13G2 7.7 to 9.0 s wall; with the fine DAC (512 and 596 MOS): SKY130 13.5 to 16.4 s, SG13G2 42 to 59 s, against 12 s and 18 s: over. The sar and supply runs come with step 5 |
| DR-3 | the fine ladder is a current-source array the check must find | the array check, neptrim/check/arrays.py, run by CI as `make check-arrays KIT=sky130` and `KIT=sg13g2` on every built cell. Its cases in tests/test_arrays.py, each on both kits: ::test_intact_array_passes, ::test_intact_array_with_its_marker_passes, ::test_ring_deleted_fails, ::test_ring_opened_by_one_gap_fails, ::test_one_dummy_removed_fails (left, right, top, bottom), ::test_unmarked_array_without_ring_or_dummies_fails (the failing case of DR-3: an unmarked array without ring), ::test_marker_without_an_array_fails, ::test_configured_cell_without_an_array_fails, ::test_three_equal_devices_are_no_array_four_are; and on SKY130 ::test_missing_empty_and_garbled_gds_fail. The fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch) is caught by the check in signoff's faults check on both kits | the check finds arrays of equal MOS that share gate and source nets and lie together (apart by no more than a unit's longer side), marked or not, and holds them to a closed guard ring and a dummy on every side; a unit whose drain is on the gate net (the bias reference's diodes) is active. With the coarse DAC: ::test_two_arrays_on_the_same_nets_but_apart_are_two (trim's reference and cs_array), ::test_units_apart_by_a_unit_length_join_one_step_further_do_not, ::test_a_diode_reference_counts_its_units_as_active, ::test_a_diode_reference_missing_a_dummy_fails (four sides, both kits). With the fine DAC the check also joins equal MOS on one gate net through shared source/drain nets (R2-2): ::test_the_ladder_is_found_whole (with and without its marker, both kits), ::test_a_ladder_without_its_guard_ring_fails, ::test_three_equal_devices_joined_are_no_array; `make check-arrays` finds the ladder in ladder, fdac and trim on both kits (SKY130: 180 fingers, 108 active, 72 dummies on 30 x 6 sites; SG13G2: 264, 162, 102 on 44 x 6), guard ring closed. The planted fault ladder_ring_deleted is not run yet (`plan:prims_*:array_check` open) |
| DR-4 | the dac bench cannot resolve one fine step at default tolerances | the dac deck (xschem/KIT/dac_tb.sch) sets `.options reltol=1e-6 vntol=1e-9 abstol=1e-15` and reads the fine steps on OUTP with the coarse code at 0, fine_min_step_na printed beside the count; the measurement's cases (tests/test_measure_dac.py: a step of 0, -0.01 nA and +0.01 nA at code 128 on a 2.44 nA LSB); one fine LSB against the hand figure in `signoff run signoff/trim_KIT.toml` (docs/fine_dac.md) | fine_lsb_na at tt: 2.583 nA (SKY130) and 2.769 nA (SG13G2) against the hand value 2.5 Iu / 256 = 2.441 nA, 6 % and 13 % above: the fine mirror sources 1.37 and 1.41 uA, not 1.25 (`make sizing`), and 1.37 uA x 0.482 (the ladder's share on SKY130) / 256 = 2.58 nA, 1.41 uA x 0.503 / 256 = 2.77 nA; a factor of 2 would show. Steps of 0.01 nA on 600 nA are resolved in the measurement's decks |
| DR-5 | the fine DAC's area budget against 8-bit monotonicity | the hand calculation of the first split's sigma in the sizing tables ([ladder] of designs/trim/sizing_KIT.toml) against the 40-sample spread of the 127 to 128 step in `signoff run signoff/trim_KIT.toml` (fine_msb_step_lsb; docs/fine_dac.md) | expected 1 sigma of the step: 256 x 0.079 % = 0.20 LSB (SKY130), 256 x 0.058 % = 0.15 LSB (SG13G2); the 40 samples show sigma 0.182 LSB (3.19 to 3.99 LSB; SKY130) and 0.118 LSB (0.56 to 1.03 LSB; SG13G2). fine_steps_mc: 0 non-positive steps in all 40 samples on both kits. The ladder takes 17,516 um2 (SKY130) and 27,370 um2 (SG13G2), fdac 32,076 and 46,579 um2, over the 15,000 um2 of the plan (`plan:trim_*:stretch/area` open) |
| DR-6 | the primitives' rows could not fail under C-only extraction | prims cells extracted with `parasitics = "rc"` and a planted long, thin source strap: step 7 (variant sweep) | not built yet (`prims_sky130:spec:*` open) |
| DR-7 | calibration would start before supply and bias settle | powerup bench at 1 us and 10 ms ramps and a SAR test of the wait: steps 5 and 8 | not built yet |
| DR-8 | the fine range covers the coarse residue from one side only | a sar run with a coarse step of 1.4 LSB that converges below 100 uV: step 5 | not built yet |
| DR-9 | steps 1 and 6 were too large | the order of work in the architecture (section 6); step 1 here holds the skeleton, cs_unit and cs_array only | held: this step built only those |
| DR-10 | `make mc` with 500 samples does not fit a session | `make mc KIT=... BENCH=...` run apart from CI, quoted from a recorded run: step 10 | not built yet (`plan:mc:make_mc` open) |
| DR-11 | a half-width unit is not exactly -0.5 LSB | `thermo_unit_half` (tests/faults/thermo_unit_half_KIT.patch), run by signoff's faults check in `signoff run signoff/trim_KIT.toml` | caught by spec:coarse_dnl_mc on both kits: SKY130 40-sample DNL 0.356 to 0.607 LSB, 14 of 40 over 0.5; SG13G2 0.417 to 0.632 LSB, 28 of 40 over (docs/coarse_dac.md). At the corners the fault gave 0.415 to 0.571 LSB (SKY130) and 0.514 to 0.549 LSB (SG13G2), so the half-width unit carries 0.43 to 0.58 of a unit here |

## Second review of the plan

Cases from a second reading of the plan and the specification (no simulation was part of
that reading). Neither part is built yet, so neither case could be simulated here: each
rule stands in the description of its open row in `signoff/pending` until the part and its
test are built.

| id | case, in short | held for the plan? | where it stands | test or run that will cover it |
|---|---|---|---|---|
| R2-1 | the supply bench reads the comparator far from the balance at which a calibrated block rests; a comparator that draws 20 uA more near its trip point passes the bench at 31 uA and draws 51 uA after every calibration | yes: the plan's bench holds the outputs at VCM +- 25 mV only, while a residual within 100 uV leaves V(OUTP) - V(OUTN) within 12.8 mV, near the trip point | rows `trim_sky130:spec:supply_current`, `_mc` (and SG13G2) | step 5: the supply bench adds the settled current at the balance that the search leaves, approached from each side, and prints the largest reading |
| R2-2 | the array check's definition (four or more equal MOS on one gate net and one source net) cannot find an M-2M ladder, whose sources sit on successive ladder nodes; a ring-less fine ladder would pass, and a marked correct ladder would fail as a marker without an array | yes: in the ladder each node holds the sources of two or three devices only | the check joins equal MOS on one gate net through shared source/drain nets, and a device is a dummy only when both ends of its path reach the source net (neptrim/check/arrays.py); `make check-arrays` finds the ladder whole on both kits | tests/test_arrays.py::test_the_ladder_is_found_whole (marked and unmarked), ::test_a_ladder_without_its_guard_ring_fails, ::test_three_equal_devices_joined_are_no_array; the fault ladder_ring_deleted and a ladder missing one side's dummies come with the arrays issue (`plan:prims_*:array_check` open) |

## After the first measurement

Findings of the architecture's design review, section "After the first measurement".

| id | finding, in short | covered by | state |
|---|---|---|---|
| M-1 | the per-run time budget was below the model load | one dac run on each kit's extracted trim with the fine DAC, timed from its signoff run folder (docs/budget.md, "One dac run"), against the revised budget of architecture section 5 | over the budget with the fine DAC: one dac run took 13.5 to 16.4 s (SKY130, tt; budget 12 s) and 42 to 59 s (SG13G2, tt and ss_3v0_m40; budget 18 s), 512 and 596 MOS over 320 and 639 points. CI as a whole stays inside the specification's 60 minutes (docs/budget.md) |
| M-2 | the first cs_array was about 1:9 | the near-square redraw of cs_array and the ladder: the arrays issue | the ladder is drawn near square: 131.97 x 132.73 um (SKY130), 198.75 x 137.71 um (SG13G2, 1.44:1); cs_array is still 25.55 x 226.83 um (SKY130) |
| M-3 | DR-5's matching target left the 40-sample row to chance | the first split sized for about 0.1 % (1 sigma): the hand calculation in [ladder] of designs/trim/sizing_KIT.toml (0.079 % SKY130, 0.058 % SG13G2, 4.9 and 6.7 sigma from the -0.39 % that closes the 127 to 128 step), and fine_steps_mc in `signoff run signoff/trim_KIT.toml` | fine_steps_mc met on both kits: 0 non-positive steps in each of the 40 samples; least step over the samples 2.306 nA (0.89 LSB) (SKY130) and 1.545 nA (0.56 LSB) (SG13G2) |

