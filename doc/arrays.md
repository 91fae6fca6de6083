# Arrays drawn near square

The current-source arrays of the trim block after the arrays issue: the array check sees
the fine ladder, a ladder without its guard ring or without one side's dummies fails it,
and cs_array is redrawn within 2:1 on both kits (architecture section 1, Array floorplan;
design review, R2-2 and M-2).

## Outlines

Bounding boxes of the cells that `make layouts` writes, read with klayout.db
(`Cell.dbbox()`), at commit b4e3aa0 for the first redraw and 44bc3c2 for the one with tap
strips; "before" is main at 6cd7aa6. `tests/test_array.py::test_current_source_arrays_are_drawn_near_square`
holds the 2:1 bound on every build, on both kits.

| cell | kit | before | after | longer / shorter side |
|---|---|---|---|---|
| cs_array | SKY130 | 25.55 x 226.83 um, 5,796 um2 (8.88) | 63.95 x 94.23 um, 6,026 um2 | 1.47 |
| cs_array | SG13G2 | 30.31 x 229.81 um, 6,966 um2 (7.58) | 73.51 x 97.51 um, 7,168 um2 | 1.33 |
| ladder | SKY130 | 131.97 x 132.73 um, 17,516 um2 | unchanged | 1.01 |
| ladder | SG13G2 | 198.75 x 137.71 um, 27,370 um2 | unchanged | 1.44 |
| cs_ref (in bias) | SKY130 | 14.55 x 114.83 um | unchanged | 7.89: listed miss |
| cs_ref (in bias) | SG13G2 | 17.46 x 116.56 um | unchanged | 6.68: listed miss |
| cdac | SKY130 | 115.15 x 244.53 um, 28,158 um2 | 153.55 x 111.93 um, 17,187 um2 | 1.37 |
| cdac | SG13G2 | 132.56 x 249.42 um, 33,063 um2 | 175.76 x 117.12 um, 20,585 um2 | 1.50 |
| trim | SKY130 | 405.87 x 256.23 um, 103,995 um2 | 444.26 x 164.63 um, 73,139 um2 | 2.70 |
| trim | SG13G2 | 511.20 x 262.43 um, 134,154 um2 | 554.40 x 173.08 um, 95,956 um2 | 3.20 |

The ladder was already drawn near square at the fine DAC (four series fingers of
l = 20 um a unit, 4 x 7 unit sites). The top is lower by a third: the channel places its
parts side by side, and the tallest part was cs_array.

## How cs_array was redrawn

A site holds one unit: one l = 20 um finger and its l = 1 um cascode on one diffusion,
1.6 um x 22.4 um on SKY130 and 1.8 um x 22.65 um on SG13G2. Eight by eight sites in a
ring of dummies drew about 1:9. The issue allowed two ways:

| way | sites (with the ring) | MOS in cs_array | what it costs |
|---|---|---|---|
| fold each unit into 4 series fingers of l = 5 um, 8 x 8 | 10 x 10 | 500 | the unit leaves the l = 20 um bin, so it differs from the reference's units in cs_ref (bias), which set both the coarse unit current and the fine mirror's reference; cs_ref folded as well: 125 MOS more in bias |
| another site grid, 2 x 32 | 34 x 4 | 272 | 36 more dummies in the ring |
| another site grid, 3 x 21 (63 units, no spare) | 23 x 5 | 230 | about 1:2.5, outside the bound |

Two rows of 32 keep the unit and its bin, the same as cs_ref's units, for 72 more MOS.
The common-centroid assignment puts a site's mirror in the other row, so each even
segment has half its units in each row and its centroid at the centre
(`tests/test_array.py::test_2x32_segments_in_both_orders`, both orders of the segments).

The array is then too wide for its ring alone to keep every diffusion within the
kits' latch-up distance (SKY130 LU.2, 15 um; SG13G2 LU.b, 20 um): the first signoff run
of the 2 x 32 array failed SG13G2's LU.b at 36 places in cs_array, cdac and trim. The
primitive now draws a body-tap strip between the rows, joined to the ring, wherever the
middle of a row would lie farther from the ring than that distance (the ladder has the
same strips); cs_ref, about 15 um wide, keeps its ring alone
(`tests/test_array.py::test_a_narrow_array_draws_no_strips`). The strips cost 0.6 um
(SKY130) and 1.2 um (SG13G2) of pitch a row. Both kits' DRC decks pass on all ten cells
(`signoff run ... --only drc` at 44bc3c2).

## The array check

`make check-arrays` on both kits at 44bc3c2: PASS, 10 cells, 8 arrays. The top holds
three arrays: the ladder (180 units, 72 dummy fingers, 30 x 6 sites, on SKY130; 264 and
102, 44 x 6, on SG13G2), cs_array (136 units, 73 dummies, 34 x 4 sites) and cs_ref
(25 units, 16 dummies, 5 x 5 sites), each with its guard ring closed.

Cases, built in code by the tests, on both kits (tests/test_arrays.py):

| case | test | verdict |
|---|---|---|
| the ladder as drawn, marked and unmarked | ::test_the_ladder_is_found_whole | passes: one array of 50 units |
| the ladder without its guard ring | ::test_a_ladder_without_its_guard_ring_fails | FAIL: open guard ring |
| the ladder without the dummy fingers of one side (left, right, bottom, top) | ::test_a_ladder_without_the_dummies_of_one_side_fails | FAIL: missing dummy on that side of 3 (left, right) or 8 (bottom, top) active units, nothing else |
| three equal devices joined in a chain | ::test_three_equal_devices_joined_are_no_array | no array; a fourth makes one |
| cs_array without its ring (its strips stay) | ::test_ring_deleted_fails | FAIL: open guard ring |

The planted fault `ladder_ring_deleted` (tests/faults/ladder_ring_deleted.patch: the
ladder's guard_ring parameter defaults to False) is a command fault of the array check in
both kits' signoff configurations. With the patch, `make check-arrays` fails on ladder,
fdac and trim with "open guard ring" (a copy of the tree with the 2 x 32 array, before the
tap strips, both kits; the signoff runs below ran the fault itself).
`guard_ring_deleted` now reads "open guard ring" as well: cs_array keeps its tap strips
without its ring.

## Simulation time

72 more MOS in the extracted top (603 on SKY130, 687 on SG13G2) cost more than their
share. tt runs of the decks that `signoff sim` wrote, run by hand in copies of their run
folders, two to six runs at a time on the 8 cores (so slower than alone):

| deck | before (6cd7aa6) | 2 x 32 (b4e3aa0) |
|---|---|---|
| SKY130 dac_fine, 4 at a time | 42.1 s, 46.2 s | 53.9 s, 57.8 s |
| SKY130 dac_fine, 2 at a time, ngspice's `rusage` | 29.1 s (load 18.5 s, 8,997 iterations, 2,961 equations) | 33.5 s (21.8 s, 9,443, 3,357) |
| SG13G2 dac_fine, 4 or 5 at a time | 111.6 s | 127.5 s |

The matrix load (device evaluation) is most of a run; each dummy unit costs as much as an
active one.

On SG13G2 the dac sweeps fall back to gmin stepping after a singular matrix at a node
that nothing holds in DC: the PSP models' internal noise node (NOI) or source node (SI)
of one device, or the node between two series fingers of the ladder's unit S5. The first
signoff run with the redrawn array (44bc3c2, with `rshunt = 1e14`, below) showed how much
this costs: its SG13G2 run took 52 min (spec 1969 s, faults 1152 s), against 42.5 min in
the closing CI run of the review repairs, and the sweep at ff_3v6_85 needed gmin stepping
at 256 of 513 points. Runs of its decks (44bc3c2), eight at a time:

| SG13G2 deck | no rshunt | rshunt = 1e12 ohm |
|---|---|---|
| dac_fine, tt | 132.7 s, gmin stepping 11 times | 77.4 s, once |
| dac_fine, ss_3v0_m40 | 243.8 s, 68 | 150.2 s, 15 |
| dac_fine, ff_3v6_85 | 493.3 s, 254 | 195.0 s, 42 |
| dac_fine, mismatch sample 38 | 339.2 s, 161 | 180.2 s, 10 |
| dac_coarse, mismatch sample 25 (six at a time) | 109.9 s, 33 | 24.1 s, once |
| dac_coarse, ff_3v6_85 (six at a time) | 32.7 s, once | 24.6 s, once |

The SG13G2 dac_coarse deck also took two points a code, as the fine deck does, which these
models needed without rshunt. With rshunt one point a code converges: gmin stepping once,
at the first point, at tt, ss_3v0_m40, ff_3v6_85 and mismatch samples 1, 2, 3, 10, 25 and
38 (runs of the 44bc3c2 decks, four to six at a time), and sample 1 took 20.1 s against
30 s with two points a code in the same batch, with the same figures (coarse_dnl_lsb
within 2e-5 LSB of the two-point deck's). The deck now takes one point a code. It matters
for CI's wall time: signoff's faults check runs thermo_unit_half's 40 dac_coarse samples
one after another, and on SG13G2 that was the last step of CI (below).

Both SG13G2 dac decks now set `.options rshunt=1e12`: 1 pA per volt from every node to
ground, which gives such a node a path. Its effect on the figures, the same deck with and
without it: at tt on 6cd7aa6's trim the 127 to 128 step fell 3 % (1.841 to 1.785 nA, the
least fine step, far from zero), fine_lsb_na moved 0.03 % (2.4568 to 2.4561 nA) and
fine_fs_coarse_lsb 0.02 % (2.50574 to 2.5053); coarse_lsb_na moved 0.016 % (sample 25:
250.127 to 250.088 nA) and coarse_dnl_lsb by 2e-5 LSB at most. Smaller shunts did not
clear the node: at sample 38, 1e13 ohm left 157 gmin steppings and 1e14 ohm 215, and at
ff_3v6_85 1e14 ohm needed it at 256 points (the first signoff run above). One step per
code instead of two went back to gmin stepping 190 times (312 s, tt, 1e14 ohm). On SKY130
(hsa mode) the dac_fine deck needed gmin stepping 0 to 4 times a run and 1e14 ohm changed
its time by 1 to 3 %; KLU there did not converge in 600 s. SKY130's decks are unchanged.

## Sign-off after the redraw

`signoff run` on both kits at 44bc3c2 (SG13G2's dac_fine deck with rshunt = 1e14 ohm then,
its dac_coarse deck without), side by side as CI runs them, SKY130 at nice 10, with the
tests and the KLayout LVS running beside them part of the time. Both ended SIGNOFF OPEN:
lock, drc, lvs and pex pass on all ten cells, faults 5 of 5, and the spec rows that are
built are met; the five rows of the comparator, sar and supply benches stay open.

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| coarse_dnl (3 corners) | <= 0.5 LSB | 3.47e-05 to 4.48e-05 | 4.55e-07 to 1.91e-06 |
| coarse_dnl_mc (40 samples) | <= 0.5 LSB | 0.034 to 0.170 | 0.017 to 0.166 |
| fine_steps, fine_steps_mc | 0 steps | 0 everywhere | 0 everywhere |
| overlap (3 corners) | 2 to 4 LSB | 2.497 to 2.530 | 2.505 to 2.509 |
| overlap_mc (40 samples) | 2 to 4 LSB | 2.474 to 2.563 | 2.479 to 2.538 |

Before the redraw (the fine DAC's review repairs, 78e3756) coarse_dnl_mc was 0.022 to
0.156 (SKY130) and 0.019 to 0.190 (SG13G2): the 2 x 32 grid deals the segments to other
sites, and the mismatch samples draw other values for the units.

| fault | SKY130 | SG13G2 |
|---|---|---|
| guard_ring_deleted | caught: "FAIL cs_array: open guard ring" | caught, the same |
| ladder_ring_deleted | caught: "FAIL ladder: open guard ring" | caught, the same |
| cut_spacing | caught by drc (licon.2) | caught by drc (Cnt.b) |
| thermo_unit_half | caught by coarse_dnl_mc: 14 of 40 samples over 0.5, up to 0.576 | caught: 29 of 40, up to 0.642 |
| fine_msb_half | caught by overlap: 1.811 to 1.879 | caught: 1.841 to 1.846 |

Time: SKY130 40.4 min (spec 1967 s, faults 455 s); SG13G2 52.0 min (spec 1969 s, faults
1152 s), over CI's 45 minutes; hence rshunt = 1e12 ohm above.

`bash .ci/run` on a clean clone of main at 920cb16 (rshunt = 1e12 ohm in both SG13G2 dac
decks, two points a code in both), HOME unset, CI=true, a read-only copy of shared/ beside
it: exit 0, 512 tests passed and 2 listed misses (the cs_ref outline, both kits), both
signoff runs SIGNOFF OPEN with lock, drc, lvs, pex and faults 5 of 5 passing; 44.84 min
wall and 274.2 CPU-minutes. SG13G2's signoff took 44.45 min (spec 1526 s, against 1937 s
in the closing CI of the review repairs; faults 1140 s, against 613 s), SKY130's 37.76 min.
The rows of that run:

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| coarse_dnl (3 corners) | <= 0.5 LSB | 3.47e-05 to 4.48e-05 | 1.93e-05 to 2.33e-05 |
| coarse_dnl_mc (40 samples) | <= 0.5 LSB | 0.034 to 0.170 | 0.017 to 0.166 |
| fine_steps, fine_steps_mc | 0 steps | 0 everywhere | 0 everywhere |
| overlap (3 corners) | 2 to 4 LSB | 2.497 to 2.530 | 2.504 to 2.508 |
| overlap_mc (40 samples) | 2 to 4 LSB | 2.474 to 2.563 | 2.479 to 2.538 |

Every fault was caught as in the run above (SG13G2's thermo_unit_half: 29 of 40 samples
over 0.5, up to 0.642; fine_msb_half: overlap 1.841 to 1.846). 44.84 minutes is within 45
by 10 s: the faults check, whose thermo_unit_half runs its 40 SG13G2 dac_coarse samples one
after another, was the last step, hence one point a code in that deck (above). The
closing note of the arrays issue gives the CI run with that change.

## Still open

- cs_ref, the bias's reference, is about 1:8 (SKY130) and 1:7 (SG13G2): a 3 x 3 array of
  the coarse unit in its ring. Within 2:1 it needs the unit folded (parting it from
  cs_array's) or a wider grid with more dummies than units. Kept as a listed miss: the
  strict expected failure in `test_current_source_arrays_are_drawn_near_square`.
- cs_array is over its starting area of 6,000 um2 on both kits (6,026 and 7,168 um2).
- The extracted top holds 603 MOS (SKY130) and 687 (SG13G2) before the comparator,
  against the 650 with the comparator of architecture section 5.
