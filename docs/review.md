# Design review table

One row for each finding of the architecture's design review ("Design review of the
architecture, first round"), naming the test or run that covers it in this repository, or
the step of the order of work (architecture section 6) in which its part gets built. A row
that says "not built yet" has no test yet; its item stands in `signoff/pending`.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | the supply bench would measure the comparator at its balance point | a supply run in both comparator states and a case at balance: step 5 (comparator, supply bench) | not built yet (`trim_sky130:spec:supply_current` open) |
| DR-2 | CI would not end within its time; runs must be short | the 300-MOS stand-in timed once: `make standin-timing`, seconds and command in docs/budget.md; CI prints its minutes per step (`.ci/run`) | stand-in timed; per-run times of the real benches come with step 3 |
| DR-3 | the fine ladder is a current-source array the check must find | the array check, neptrim/check/arrays.py, run by CI as `make check-arrays KIT=sky130` and `KIT=sg13g2` on every built cell. Its cases in tests/test_arrays.py, each on both kits: ::test_intact_array_passes, ::test_intact_array_with_its_marker_passes, ::test_ring_deleted_fails, ::test_ring_opened_by_one_gap_fails, ::test_one_dummy_removed_fails (left, right, top, bottom), ::test_unmarked_array_without_ring_or_dummies_fails (the failing case of DR-3: an unmarked array without ring), ::test_marker_without_an_array_fails, ::test_configured_cell_without_an_array_fails, ::test_three_equal_devices_are_no_array_four_are; and on SKY130 ::test_missing_empty_and_garbled_gds_fail. The fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch) is caught by the check in signoff's faults check on both kits | the check finds arrays of equal MOS that share gate and source nets, marked or not, and holds them to a closed guard ring and a dummy on every side. The fdac ladder is not drawn yet (step 4), and the check does not yet group a ladder's devices (R2-2; `plan:prims_*:array_check` open) |
| DR-4 | the dac bench cannot resolve one fine step at default tolerances | one fine step against the hand figure of about 2.4 nA: step 4 (fdac, dac bench) | not built yet |
| DR-5 | the fine DAC's area budget against 8-bit monotonicity | a hand calculation of the ladder's sigma against the 40-sample run: step 4 | not built yet |
| DR-6 | the primitives' rows could not fail under C-only extraction | prims cells extracted with `parasitics = "rc"` and a planted long, thin source strap: step 7 (variant sweep) | not built yet (`prims_sky130:spec:*` open) |
| DR-7 | calibration would start before supply and bias settle | powerup bench at 1 us and 10 ms ramps and a SAR test of the wait: steps 5 and 8 | not built yet |
| DR-8 | the fine range covers the coarse residue from one side only | a sar run with a coarse step of 1.4 LSB that converges below 100 uV: step 5 | not built yet |
| DR-9 | steps 1 and 6 were too large | the order of work in the architecture (section 6); step 1 here holds the skeleton, cs_unit and cs_array only | held: this step built only those |
| DR-10 | `make mc` with 500 samples does not fit a session | `make mc KIT=... BENCH=...` run apart from CI, quoted from a recorded run: step 10 | not built yet (`plan:mc:make_mc` open) |
| DR-11 | a half-width unit is not exactly -0.5 LSB | `thermo_unit_half` confirmed by a run on `spec:coarse_dnl_mc`: step 3. The unit is drawn at W = 0.84 um so that the half-width unit, 0.42 um, is still a legal device (designs/trim/sizing_sky130.toml) | not built yet (`plan:trim_sky130:fault/thermo_unit_half` open) |

## Second review of the plan

Cases from a second reading of the plan and the specification (no simulation was part of
that reading). Neither part is built yet, so neither case could be simulated here: each
rule stands in the description of its open row in `signoff/pending` until the part and its
test are built.

| id | case, in short | held for the plan? | where it stands | test or run that will cover it |
|---|---|---|---|---|
| R2-1 | the supply bench reads the comparator far from the balance at which a calibrated block rests; a comparator that draws 20 uA more near its trip point passes the bench at 31 uA and draws 51 uA after every calibration | yes: the plan's bench holds the outputs at VCM +- 25 mV only, while a residual within 100 uV leaves V(OUTP) - V(OUTN) within 12.8 mV, near the trip point | rows `trim_sky130:spec:supply_current`, `_mc` (and SG13G2) | step 5: the supply bench adds the settled current at the balance that the search leaves, approached from each side, and prints the largest reading |
| R2-2 | the array check's definition (four or more equal MOS on one gate net and one source net) cannot find an M-2M ladder, whose sources sit on successive ladder nodes; a ring-less fine ladder would pass, and a marked correct ladder would fail as a marker without an array | yes: in the ladder each node holds the sources of two or three devices only | rows `plan:prims_sky130:array_check` and `plan:prims_sg13g2:array_check`: the check is written (neptrim/check/arrays.py) with the first definition only | the ladder grouping and a ladder without its guard ring as a failing case come with the fdac ladder (steps 4 and the arrays issue after it); tests/test_arrays.py::test_marker_without_an_array_fails already shows that a marker over no array fails |
