# Design review table

One row for each finding of the architecture's design review ("Design review of the
architecture, first round"), naming the test or run that covers it in this repository, or
the step of the order of work (architecture section 6) in which its part gets built. A row
that says "not built yet" has no test yet; its item stands in `signoff/pending`.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | the supply bench would measure the comparator at its balance point | a supply run in both comparator states and a case at balance: step 5 (comparator, supply bench) | not built yet (`trim_sky130:spec:supply_current` open) |
| DR-2 | CI would not end within its time; runs must be short | the 300-MOS stand-in timed once: `make standin-timing`, seconds and command in docs/budget.md; CI prints its minutes per step (`.ci/run`) | stand-in timed; per-run times of the real benches come with step 3 |
| DR-3 | the fine ladder is a current-source array the check must find | the array check and its cases: step 2 (issue of the second kit) and step 4 (fdac) | not built yet (`plan:prims_sky130:array_check` open); the array primitive draws the dummy ring and guard ring: tests/test_array.py::test_dummy_ring_complete_on_all_four_sides, ::test_guard_ring_is_closed_around_every_device |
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
| R2-2 | the array check's definition (four or more equal MOS on one gate net and one source net) cannot find an M-2M ladder, whose sources sit on successive ladder nodes; a ring-less fine ladder would pass, and a marked correct ladder would fail as a marker without an array | yes: in the ladder each node holds the sources of two or three devices only | row `plan:prims_sky130:array_check` (and SG13G2) | step 2: the check also groups equal MOS that share a gate net and join through source or drain nets; step 4: a planted fdac without its guard ring must fail the check |
