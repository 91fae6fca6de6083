# Design review table

One row for each finding of the architecture's design review ("Design review of the
architecture, first round"), naming the test or run that covers it in this repository, or
the step of the order of work (architecture section 6) in which its part gets built. A row
that says "not built yet" has no test yet; its item stands in `signoff/pending`.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | the supply bench would measure the comparator at its balance point | a supply run in both comparator states and a case at balance: step 5 (comparator, supply bench) | not built yet (`trim_sky130:spec:supply_current` open) |
| DR-2 | CI would not end within its time; runs must be short | the 300-MOS stand-in timed once (`make standin-timing`, docs/budget.md); one dac run on each kit's extracted trim (282 MOS) timed three times from its signoff run folder (docs/budget.md, "One dac run"); CI prints its minutes per step (`.ci/run`) | dac runs: SKY130 2.6 to 2.9 s, SG13G2 7.7 to 9.0 s wall, against 12 s and 18 s. The sar and supply runs come with step 5 |
| DR-3 | the fine ladder is a current-source array the check must find | the array check, neptrim/check/arrays.py, run by CI as `make check-arrays KIT=sky130` and `KIT=sg13g2` on every built cell. Its cases in tests/test_arrays.py, each on both kits: ::test_intact_array_passes, ::test_intact_array_with_its_marker_passes, ::test_ring_deleted_fails, ::test_ring_opened_by_one_gap_fails, ::test_one_dummy_removed_fails (left, right, top, bottom), ::test_unmarked_array_without_ring_or_dummies_fails (the failing case of DR-3: an unmarked array without ring), ::test_marker_without_an_array_fails, ::test_configured_cell_without_an_array_fails, ::test_three_equal_devices_are_no_array_four_are; and on SKY130 ::test_missing_empty_and_garbled_gds_fail. The fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch) is caught by the check in signoff's faults check on both kits | the check finds arrays of equal MOS that share gate and source nets and lie together (apart by no more than a unit's longer side), marked or not, and holds them to a closed guard ring and a dummy on every side; a unit whose drain is on the gate net (the bias reference's diodes) is active. With the coarse DAC: ::test_two_arrays_on_the_same_nets_but_apart_are_two (trim's reference and cs_array), ::test_units_apart_by_a_unit_length_join_one_step_further_do_not, ::test_a_diode_reference_counts_its_units_as_active, ::test_a_diode_reference_missing_a_dummy_fails (four sides, both kits). The fdac ladder is not drawn yet (step 4), and the check does not yet group a ladder's devices (R2-2; `plan:prims_*:array_check` open) |
| DR-4 | the dac bench cannot resolve one fine step at default tolerances | the dac deck (xschem/KIT/dac_tb.sch) sets `.options reltol=1e-6 vntol=1e-9 abstol=1e-15`; one fine step against the hand figure of about 2.4 nA comes with the fine DAC (step 4) | tolerances set; the coarse LSB was compared with its hand value, 250 nA: 250.028 nA (SKY130) and 250.019 nA (SG13G2) at tt (docs/coarse_dac.md). The fine step is not built yet |
| DR-5 | the fine DAC's area budget against 8-bit monotonicity | a hand calculation of the ladder's sigma against the 40-sample run: step 4 | not built yet |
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
| R2-2 | the array check's definition (four or more equal MOS on one gate net and one source net) cannot find an M-2M ladder, whose sources sit on successive ladder nodes; a ring-less fine ladder would pass, and a marked correct ladder would fail as a marker without an array | yes: in the ladder each node holds the sources of two or three devices only | rows `plan:prims_sky130:array_check` and `plan:prims_sg13g2:array_check`: the check is written (neptrim/check/arrays.py) with the first definition only | the ladder grouping and a ladder without its guard ring as a failing case come with the fdac ladder (steps 4 and the arrays issue after it); tests/test_arrays.py::test_marker_without_an_array_fails already shows that a marker over no array fails |
