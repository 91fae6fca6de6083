# Budgets: CI time, run time and area

## The settle stage (2026-12-25, the settling issue)

Projected before it lands, from its runs on the working tree (`signoff sim -j 3 --out DIR
signoff/trim_KIT.toml settle`, "Settling: the settle bench on the extracted trim"): 3 runs a
kit, 8,046 to 9,316 Newton iterations a run on SKY130 (25,708 in all) and 9,450 to 10,892 on
SG13G2 (30,231), each a 120 us transient at reltol 1e-5 and six operating points. At
section 5's cost of an iteration that is 0.8 and 1.9 CPU-minutes, under 1 % of the 295.33
CPU-minutes of the CI at e5a3e26; the stage runs beside the others under signoff's -j 16
and adds no wall time of its own that a run can show against the host's spread of some
minutes. Section 5 gives the settle bench no budget a run; its runs are counted and not
flagged as over (`designs/trim/run_budget.toml`).

Measured in CI, per step as `.ci/run` printed it (8 cores, HOME unset, signoff -j 16): the
clean clone of 45d32a2, before the stage, and of fbbbd6d, with it. Both passed (exit 0);
at fbbbd6d SKY130 SIGNOFF PASS and SG13G2 SIGNOFF OPEN (residual_offset_cold_mc), `make
test` 955 passed and 4 listed misses. The cost report of fbbbd6d gives the same settle
iterations as the runs above (25,708 and 30,231; 46.8 and 145.4 s of analysis).

| step | 45d32a2 wall min | CPU min | fbbbd6d wall min | CPU min |
|---|---|---|---|---|
| signoff_sg13g2 | 28.05 | 174.46 | 28.21 | 183.69 |
| signoff_sky130, at nice 10 | 35.17 | 83.18 | 34.31 | 80.62 |
| test, at nice 10 | 23.96 | 1.47 | 23.59 | 1.65 |
| the other steps (install, builds, array checks, KLayout LVS) | 1.91 | 1.09 | 1.52 | 1.15 |
| total | 35.41 | 260.20 | 34.61 | 267.10 |

The two differ by less than the host's spread between runs of the same code (e5a3e26 took
38.26 minutes and 295.33 CPU-minutes, 45d32a2 with the same decks 35.41 and 260.20).

## The held SAR and SKY130's Spectre mode (2026-12-25, the redundancy issue)

Clean-clone CI at e5a3e26 (8 cores, HOME unset, signoff -j 16; the held SAR, SG13G2's sar
deck with cshunt 1 fF at the 0.25 us bound, SKY130's at 1 us and in the Spectre mode), per
step as `.ci/run` printed it. It passed (exit 0): SKY130 SIGNOFF PASS, SG13G2 SIGNOFF OPEN
(residual_offset_cold_mc, on `signoff/pending`), faults 6 of 6 on each kit, `make test` 936
passed and 4 listed misses.

| step | wall min | CPU min |
|---|---|---|
| install | 0.03 | 0.03 |
| build_sky130, build_sg13g2 | 0.14, 0.13 | 0.14, 0.13 |
| signoff_sg13g2 | 29.71 | 196.58 |
| signoff_sky130, at nice 10 beside it | 37.93 | 95.84 |
| test (`make test`), at nice 10 beside them | 25.41 | 1.71 |
| check_arrays_sky130, _sg13g2 | 0.50, 0.38 | 0.07, 0.06 |
| lvs_klayout_sg13g2 | 0.93 | 0.78 |
| total | 38.26 | 295.33 |

The cost report of that run (`python3 -m neptrim cost build/signoff/trim_KIT`), and the sum
of section 5: each bench's iterations times section 5's cost of one iteration on the
extracted top (1.8 ms SKY130, 3.7 ms SG13G2), the comp bench at its analysis time a run (3.6
and 9.2 s; section "The sum of section 5, in iterations and CPU-minutes"). The model loads
are not in the sum.

| stage, bench | SKY130 runs | SKY130 iterations | largest | CPU min | SG13G2 runs | SG13G2 iterations | largest | CPU min |
|---|---|---|---|---|---|---|---|---|
| spec, dac_coarse | 43 | 40,681 | 1,763 | 1.2 | 43 | 94,910 | 2,525 | 5.9 |
| spec, dac_fine | 43 | 243,105 | 35,098 | 7.3 | 43 | 604,049 | 44,488 | 37.2 |
| spec, comp | 46 | 1,229,390 | 27,508 | 2.8 | 46 | 1,248,495 | 27,727 | 7.1 |
| spec, sar | 166 | 791,846 | 5,745 | 23.8 | 166 (3 stopped) | 1,041,164 | 7,125 | 64.2 |
| spec, supply | 43 | 60,285 | 1,880 | 1.8 | 43 | 76,300 | 2,355 | 4.7 |
| faults, thermo_unit_half | 40 | 36,690 | 1,000 | 1.1 | 40 | 88,502 | 2,534 | 5.5 |
| faults, fine_msb_half | 3 | 44,494 | 35,756 | 1.3 | 3 | 67,689 | 43,873 | 4.2 |
| faults, comp_input_mis_sized | 6 | 27,103 | 4,947 | 0.8 | 6 | 36,270 | 6,763 | 2.2 |
| simulation, sum | 390 | 2,473,594 | | 40.1 | 390 | 3,257,379 | | 131.0 |

The levers of the fifth review (V-4), counted: in the two whole runs of "SKY130: the HSPICE
mode against the Spectre mode" the Spectre mode cut SKY130's dac runs from 655,825 iterations
to 283,786 (spec) and from 201,996 to 81,184 (faults), and the run's gmin steppings from 1,573
to 622; SKY130's sar bound of 1 us cut its sar runs from
873,846 to 791,846. SG13G2's sar runs rose from 931,083 to 1,041,164 with the hold, the
operating point in the reset state and cshunt, at the same 0.25 us bound. In all, the
simulation sum is 171.1 CPU-minutes of section 5's cost (SKY130 40.1, SG13G2 131.0), and the
CI measured 295.33 CPU-minutes on this host against 268.26 at b38e6f2: SKY130's signoff fell
by 8.4 CPU-minutes, SG13G2's rose by 35.1. The 45 minutes hold on this host (38.26); the
specification's 60 on 2 cores (about 148 minutes of CPU time a core) do not (U-6, U-7 open).
Each wall figure comes from one run: the host's figures move by some minutes from run to
run (35.30 to 41.46 minutes for the clones of the search issue).

## The supply stage (2026-12-25, the supply issue)

Clean-clone CI at b38e6f2 (8 cores, HOME unset, signoff -j 16; the supply bench on both
kits, 43 runs each, SG13G2's deck with KLU), per step as `.ci/run` printed it. It passed
(exit 0): SKY130 SIGNOFF PASS, SG13G2 SIGNOFF OPEN (its residual_offset_mc and _cold_mc
rows, on `signoff/pending`), faults 6 of 6 on each kit, `make test` 898 passed and 2
listed misses.

| step | wall min | CPU min |
|---|---|---|
| install | 0.02 | 0.02 |
| build_sky130, build_sg13g2 | 0.10, 0.10 | 0.10, 0.10 |
| signoff_sg13g2 | 25.20 | 161.53 |
| signoff_sky130, at nice 10 beside it | 35.28 | 104.24 |
| test (`make test`), at nice 10 beside them | 21.15 | 1.45 |
| check_arrays_sky130, _sg13g2 | 0.37, 0.38 | 0.05, 0.05 |
| lvs_klayout_sg13g2 | 0.86 | 0.72 |
| total | 35.51 | 268.26 |

The supply stage of that run's cost report (`python3 -m neptrim cost build/signoff/trim_KIT`):

| kit | runs | iterations | largest | runs over 2,000 | gmin steppings | analysis s |
|---|---|---|---|---|---|---|
| SKY130 | 43 | 60,285 | 1,880 (ss_3v0_m40) | 0 | 36 | 335.6 |
| SG13G2 | 43 | 76,300 | 2,355 (sample 23) | 12 | 88 | 752.2 |

At section 5's cost of an iteration (1.8 ms SKY130, 3.7 ms SG13G2) the stage is 1.8 and
4.7 CPU-minutes of Newton iterations, and each run loads its models as well. The clean
clone of 9a369c6, the same bench with SG13G2's deck without KLU (79,012 iterations, largest
2,898, 10 runs over 2,000, 1,231.2 s of analysis), took 39.04 minutes and 293.57
CPU-minutes; the clean clone of 5ddd026, before the supply stage, took 37.89 and 283.48.
The host's figures move by some minutes from run to run (35.30 to 41.46 minutes for the
clones of the search issue), so the stage's own share does not show in the wall time.
The 45 minutes hold on this host; on the slower host they do not (U-7 open, 268.26
CPU-minutes against section 5's 130).

The budget of 2,000 iterations a supply run holds on SKY130 and not on SG13G2, where 12 of
43 runs pass it (largest 2,355): every SG13G2 run steps gmin at its first point, as each
SG13G2 bench does, and where the comparator flips in the DC sweep a point can step gmin
too. The settings tried, and why SKY130's static states are held in its transient rather
than solved as operating points of their own, are in "Supply current: the supply bench on
the extracted trim", section "Run cost".

## The sar stage with the step bound (2026-12-25, the search issue)

Clean-clone CI at 4323ac7 (8 cores, HOME unset, signoff -j 16; the outputs' tracks fenced,
the sar deck's step bounded to 0.25 us, comp_input_mis_sized entered on SG13G2), per step
as `.ci/run` printed it. It passed (exit 0): both kits SIGNOFF OPEN, every failing item on
`signoff/pending`, faults 6 of 6 on each kit, `make test` 844 passed and 2 listed misses.

| step | wall min | CPU min |
|---|---|---|
| install | 0.03 | 0.03 |
| build_sky130, build_sg13g2 | 0.12, 0.12 | 0.12, 0.12 |
| signoff_sg13g2 | 30.07 | 193.45 |
| signoff_sky130, at nice 10 beside it | 41.17 | 115.18 |
| test (`make test`), at nice 10 beside them | 25.30 | 1.69 |
| check_arrays_sky130, _sg13g2 | 0.19, 0.18 | 0.06, 0.06 |
| lvs_klayout_sg13g2 | 0.98 | 0.83 |
| total | 41.46 | 311.54 |

The sar stage of that run's cost report: SKY130 166 runs, 873,846 iterations (largest
5,789), SG13G2 166 runs, 931,083 (largest 7,046, 13 runs stopped); the fault
comp_input_mis_sized's 6 runs 30,455 and 34,394. At section 5's cost of an iteration (1.8
ms SKY130, 3.7 ms SG13G2) the sar stage is 26.2 and 57.4 CPU-minutes. The 45 minutes hold
on this host with 3.5 minutes to spare (the clean clone of 1de8067, before the step bound,
took 39.42 minutes and 294.06 CPU-minutes); on the slower host they do not (U-7 open).

## The sar stage (2026-12-24, the search issue)

Clean-clone CI at fafb13e (8 cores, HOME unset, signoff -j 16), per step as `.ci/run`
printed it. It ended with exit 1: SG13G2's faults check did not see comp_input_mis_sized
go from pass to fail (one of its six sar runs stopped on "timestep too small"; "Residual
offset: the search on the extracted trim", section "comp_input_mis_sized"), and the fault
is not entered on SG13G2 since. Otherwise both kits' spec rows passed or stayed open as
`signoff/pending` lists them, and SKY130's faults check passed 6 of 6.

| step | wall min | CPU min |
|---|---|---|
| install | 0.03 | 0.03 |
| build_sky130, build_sg13g2 | 0.13, 0.12 | 0.13, 0.12 |
| signoff_sg13g2 | 26.94 | 169.88 |
| signoff_sky130, at nice 10 beside it | 37.30 | 106.43 |
| test (`make test`), at nice 10 beside them | 22.85 | 1.64 |
| check_arrays_sky130, _sg13g2 | 0.47, 0.40 | 0.06, 0.05 |
| lvs_klayout_sg13g2 | 0.90 | 0.77 |
| total | 37.60 | 279.11 |

The cost report of that run (spec stage; the faults' runs besides):

| bench | SKY130 runs | SKY130 iterations | largest | SG13G2 runs | SG13G2 iterations | largest |
|---|---|---|---|---|---|---|
| dac_coarse | 43 | 113,152 | 13,919 | 43 | 91,332 | 2,477 |
| dac_fine | 43 | 536,492 | 54,009 | 43 | 562,799 | 46,316 |
| comp | 46 | 1,229,390 | 27,508 | 46 | 1,248,495 | 27,727 |
| sar | 166 | 749,244 | 5,227 | 166 | 812,458 | 6,561 |

Every sar run is over section 5's 3,000 (3,853 to 6,561) and takes one gmin stepping at
its first operating point on SG13G2 (166 of 166) and on SKY130 at ss and ff (105 of 166).
At section 5's cost of an iteration (1.8 ms SKY130, 3.7 ms SG13G2) the sar stage is 22.5
and 50.1 CPU-minutes, against 14.9 and 30.7 at its budget; the sum of section 5 becomes
50.8 (SKY130) and 106.9 (SG13G2) CPU-minutes of simulation before the supply stage, and
the whole CI measured 279 CPU-minutes on this host, over the 130 of section 5 (U-7 open).
The 45 minutes of wall time hold on this host (37.6), not on the slower one: at section
5's 2.24 times the CPU-minutes on about 6.5 busy cores, about 96 minutes.

## Run cost by count (2026-12-24)

Run cost is counted in Newton iterations a run (architecture section 5, fourth review U-1).
Every bench deck ends with `rusage totiter traniter tranpoints time`, and `python3 -m
neptrim cost build/signoff/trim_KIT` reads the log of every bench run of a signoff run,
spec and faults (README, "Run cost"); CI prints it for both kits. A deck's iterations are
the same at any load: the runs below, on one commit's decks, gave the same counts to the
iteration in CI runs at three -j settings, while ngspice's analysis time of the same runs
summed to 8,533 s at -j 16 and 18,445 s at -j 40 on SG13G2.

### Iterations a run, before and after, at tt and two samples

`signoff sim signoff/trim_KIT.toml BENCH --corner tt --samples 2` at 31827fa (binary
order; the decks given the same `rusage` line), and the CI run at f0efb99 (Gray order;
SG13G2's dac_fine four points a code). Gmin steppings in brackets.

| kit | bench | point | 31827fa | f0efb99 |
|---|---|---|---|---|
| SG13G2 | dac_coarse | tt | 3,314 (1) | 2,258 (1) |
| SG13G2 | dac_coarse | sample 1 | 2,732 (1) | 1,986 (1) |
| SG13G2 | dac_coarse | sample 2 | 3,004 (1) | 2,126 (1) |
| SG13G2 | dac_fine | tt | 11,008 (1) | 11,892 (1) |
| SG13G2 | dac_fine | sample 1 | 15,964 (2) | 12,014 (1) |
| SG13G2 | dac_fine | sample 2 | 18,144 (6) | 12,201 (1) |
| SG13G2 | comp | tt, samples 1, 2 | 27,143, 26,561, 26,660 (3 each) | unchanged |
| SKY130 | dac_coarse | tt | 3,712 (0) | 3,712 (0) |
| SKY130 | dac_coarse | sample 1 | 4,416 (0) | 4,416 (0) |
| SKY130 | dac_coarse | sample 2 | 2,113 (0) | 2,112 (0) |
| SKY130 | dac_fine | tt | 15,106 (0) | 15,374 (1) |
| SKY130 | dac_fine | sample 1 | 18,455 (2) | 18,151 (1) |
| SKY130 | dac_fine | sample 2 | 10,642 (2) | 9,449 (0) |
| SKY130 | comp | tt, samples 1, 2 | 27,029, 27,026, 25,536 (3 each) | unchanged |

SKY130's dac decks are solved afresh at every point in the HSPICE mode that signoff sets
(architecture section 2, Simulator note), so the order of the codes hardly moves them.

### Iterations by bench and kit, whole signoff runs

The cost report of the CI runs on clean clones: A at b082dd0 (SG13G2's dac_fine two
points a code), B at f0efb99 (four points a code; C, at -j 40, gave the same counts).

| kit | stage, bench | runs | iterations, A | iterations, B | largest run, B | gmin steppings, A / B | budget a run (section 5) | runs over, B |
|---|---|---|---|---|---|---|---|---|
| SG13G2 | spec, dac_coarse | 43 | 91,332 | 91,332 | 2,477 (sample 9) | 43 / 43 | 2,000 | 34 |
| SG13G2 | spec, dac_fine | 43 | 716,927 | 562,799 | 46,316 (ff_3v6_85) | 760 / 173 | 7,800 | 43 |
| SG13G2 | spec, comp | 46 | 1,246,040 | 1,246,040 | 27,618 (ss_3v0_m40) | 130 / 130 | none given | |
| SG13G2 | faults, thermo_unit_half (dac_coarse) | 40 | 84,953 | 84,953 | 2,529 (sample 9) | 40 / 40 | 2,000 | 31 |
| SG13G2 | faults, fine_msb_half (dac_fine) | 3 | 38,976 | 68,377 | 44,592 (ff_3v6_85) | 32 / 76 | 7,800 | 3 |
| SG13G2 | all | 175 | 2,178,228 | 2,053,501 | | 1,005 / 462 | | |
| SKY130 | spec, dac_coarse | 43 | 113,152 | 113,152 | 13,919 (ss_3v0_m40) | 128 / 128 | set by the mode | |
| SKY130 | spec, dac_fine | 43 | 536,492 | 536,492 | 54,009 (ss_3v0_m40) | 524 / 524 | set by the mode | |
| SKY130 | spec, comp | 46 | 1,230,492 | 1,230,492 | 27,717 (sample 16) | 136 / 136 | none given | |
| SKY130 | faults, thermo_unit_half (dac_coarse) | 40 | 83,314 | 83,314 | 4,687 (sample 6) | 0 / 0 | set by the mode | |
| SKY130 | faults, fine_msb_half (dac_fine) | 3 | 117,085 | 117,085 | 53,699 (ss_3v0_m40) | 500 / 500 | set by the mode | |
| SKY130 | all | 175 | 2,080,535 | 2,080,535 | | 1,288 / 1,288 | | |

The comp bench runs the comparator alone (28 MOS), so its many iterations are cheap: 3 to
11 s a run (tt and two samples, six runs at a time). Its three transients each start from an operating point that falls back
to gmin stepping (three a run); `.nodeset v(cmp)=0` and `.options rshunt=1e12` were
tried on SG13G2 at tt and did not clear it. SKY130's ss_3v0_m40 and ff_3v6_85 dac runs
take a gmin stepping at every point (64 in dac_coarse, 245 to 257 in dac_fine): in the
HSPICE mode each point is a fresh operating point.

### SG13G2's dac budgets: unmet, with what was tried

Section 5 asks dac_coarse <= 2,000 and dac_fine <= 7,800 iterations a run on SG13G2 and no
gmin stepping in any run that CI makes. Both are unmet; the cost report flags 173 of
SG13G2's 175 runs (B). Best figures: dac_coarse 1,707 to 2,477 a run (9 of 43 within
2,000), dac_fine 10,454 to 46,316, every run with one gmin stepping at least: the first
point's operating point, where a singular matrix at an internal node of a ladder finger
(PSP's SI) sends ngspice to gmin stepping, 328 of dac_coarse's 2,258 iterations at tt.
Each was run on the deck that signoff wrote (`run.sp`), alone, with the run folder's
`.spiceinit`:

| what was tried | deck, point | iterations (gmin steppings) | against |
|---|---|---|---|
| Gray order, one point a code (kept for dac_coarse) | dac_coarse, tt | 2,258 (1) | 3,314 (1) in binary order |
| two points a code | dac_coarse, tt | 2,277 (1) | 2,258 |
| `.options itl1=1000` | dac_coarse, tt | 2,258 (1) | 2,258 |
| `.options itl1=1000 itl2=200` | dac_coarse, tt | 2,457 (1) | 2,258 |
| `.options reltol=1e-5` | dac_coarse, tt | 2,253 (1) | 2,258 |
| without `rshunt` | dac_coarse, tt | 2,920 (1) | 2,258 |
| `.options gminsteps=0` (source stepping instead) | dac_coarse, tt | 29,012 (1 source stepping) | 2,258 |
| `.nodeset v(xdut.vg)=1.1` (the ladder's gate), with or without `v(xdut.vc)=1.5` | dac_coarse, tt, the first point alone | 428 (1) | 329 (1) |
| Gray order, one point a code | dac_fine, sample 2 | 48,819 (107) | 11,463 (4) with two |
| two points a code (the first Gray deck) | dac_fine, 43 spec runs | 716,927 (760) | 562,799 (173) with four |
| four points a code (kept) | dac_fine, 43 spec runs | 562,799 (173) | |
| three points a code | dac_fine, tt | the sweep missed its last point (a step of 1/3 is not exact); the read-back code 44.625 refused | |
| `.options itl2=100`; `itl2=200`; `itl2=1000` | dac_fine, sample 2; sample 34; sample 34 | 11,463 (4); 75,027 (97); 307,027 (97) | 11,463 (4); 45,961 (97); 45,961 (97) |
| `.options gmin=1e-11` | dac_fine, sample 34 | 45,637 (97) | 45,961 (97) |
| `.options rshunt=1e11` | dac_fine, sample 34 | 11,823 (6) | 45,961 (97) with two points; it moves the leak tenfold, not kept |

Four points a code cut SG13G2's dac_fine from 716,927 to 562,799 iterations over the
spec runs and its gmin steppings from 760 to 173, every figure equal within 1e-5 nA
(fine_min_step_na at ff_3v6_85, 1.88007 against 1.88006); at tt alone it costs more
(11,892 against 7,758), and under fine_msb_half more (68,377 against 38,976 for its three
runs). The budgets stay unmet and recorded here; they are budgets of section 5, not rows
of the specification, so they have no row in `signoff/pending`.

### Every figure before and after

The figures that the benches print at tt and at sample 1, both kits: `signoff sim` at
31827fa (binary order) against the CI run A at b082dd0 (Gray order). Every figure of
dac_coarse, dac_fine and comp is equal to the six digits printed but one: SG13G2's
coarse_dnl_lsb at tt, 2.07959e-05 against 2.07879e-05 LSB (8e-9 LSB, where a tenth of a
fine step is about 1e-3 coarse LSB). Run B's figures (four points a code on SG13G2) equal
run A's within 1e-5 nA over all 43 dac_fine runs.

| kit | bench | tt | sample 1 |
|---|---|---|---|
| SKY130 | dac_coarse: coarse_dnl_lsb, coarse_lsb_na, coarse_fs_ua, coarse_dnl_code | 4.04958e-05, 250.029, 15.7518, 16: equal | 0.0435096, 249.584, 15.7238, 8: equal |
| SKY130 | dac_fine: nonpositive steps, min step nA, its code, LSB nA, FS coarse LSB, MSB step LSB | 0, 2.34135, 30, 2.46695, 2.51601, 3.62637: equal | 0, 2.32422, 30, 2.44948, 2.50263, 3.89441: equal |
| SKY130 | comp: offset mV, hysteresis mV, ramp mV, delay us, idd uA | -0.000202, 3.39193, 3.52303, 0.93351, 7.48071: equal | 2.20825, 3.6254, 3.75417, 0.9244, 7.41371: equal |
| SG13G2 | dac_coarse | 2.07959e-05 to 2.07879e-05; 249.98, 15.7487, 16: equal | 0.0967614, 249.185, 15.6986, 32: equal |
| SG13G2 | dac_fine | 0, 1.78607, 128, 2.45599, 2.50531, 0.727229: equal | 0, 1.31695, 128, 2.44936, 2.50652, 0.537671: equal |
| SG13G2 | comp | 0.000123, 3.62864, 3.76256, 0.95505, 9.13335: equal | 1.35961, 2.92705, 3.07682, 0.98632, 9.19579: equal |

Every met row stays met in runs A, B and C (both kits SIGNOFF OPEN; the open items are
the sar, supply and por rows of `signoff/pending`).

### CI minutes: 8 cores and 2 cores

Clean-clone CI run B at f0efb99 (-j 16, 8 cores; the run of the table above that `.ci/run`
keeps), per step as `.ci/run` printed it. Exit 0; both kits SIGNOFF OPEN, lock, drc, lvs,
pex and faults (5 of 5) passing.

| step | wall min | CPU min |
|---|---|---|
| install | 0.03 | 0.03 |
| build_sky130, build_sg13g2 | 0.14, 0.13 | 0.14, 0.13 |
| signoff_sg13g2 (spec 568 s, faults 257 s) | 13.78 | 83.12 |
| signoff_sky130, at nice 10 beside it (spec 1,002 s, faults 142 s) | 19.09 | 57.71 |
| test (`make test`), at nice 10 beside them | 11.73 | 1.40 |
| check_arrays_sky130, _sg13g2 | 0.26, 0.27 | 0.06, 0.06 |
| lvs_klayout_sg13g2 | 0.97 | 0.89 |
| total | 19.42 | 143.54 |

Against section 5: 45 minutes wall, met (19.42); 130 CPU-minutes on the faster host, not
met (143.54 at -j 16, 125.95 at the default).

The same CI held to 2 cores (`taskset -c 0,1` on `.ci/run`, a clean clone of da6be8b, -j 16
as `.ci/run` then fixed it, cores 2 to 7 running the Spectre-mode comparison, then idle)
**failed**: SG13G2's signoff ended SIGNOFF FAIL after 49.3 minutes (2,960 s wall, 82.8
CPU-minutes), its dac_fine run at ff_3v6_85 (46,316 iterations, the largest) not finished
after signoff's 30 minutes, so fine_steps and overlap gave no value at that corner and the
fault fine_msb_half could catch nothing; SKY130's signoff was still in its spec stage (40 of
43 dac_fine runs ended) when the run was stopped at 61 minutes. Peak memory 8,188,256 kB.
The cause is the fixed -j 16: 16 runs of each kit on 2 cores gave each run about a
sixteenth of a core. `.ci/run` now gives signoff twice the cores it may use (16 on 8 cores,
as measured; 4 on 2 cores).

With that setting, the same CI held to 2 cores (`taskset -c 0,1` on `.ci/run`, a clean clone
of d945a9f, -j 4, HOME unset; cores 2 to 7 running a clean-clone CI of the same commit
and then sar bench prototypes) passed: exit 0, both kits SIGNOFF OPEN with the same open
items as run B, faults 5 of 5.

| step (2 cores, d945a9f, -j 4) | wall min | CPU min |
|---|---|---|
| install | 0.06 | 0.04 |
| build_sky130, build_sg13g2 | 0.09, 0.08 | 0.09, 0.08 |
| signoff_sg13g2 | 44.05 | 70.53 |
| signoff_sky130, at nice 10 beside it | 62.57 | 51.52 |
| test (`make test`), at nice 10 beside them | 17.05 | 1.14 |
| check_arrays_sky130, _sg13g2 | 1.26, 1.18 | 0.05, 0.05 |
| lvs_klayout_sg13g2 | 1.52 | 0.82 |
| total | 62.83 | 124.33 |

Against the specification's 60 minutes on any host: not met (62.83, U-6 stays open). The
clean clone of d945a9f on cores 2 to 7 (-j 12, beside the 2-core run and the prototypes)
passed in 21.17 minutes wall and 115.69 CPU-minutes.

### SKY130 in the Spectre mode: compared, not kept

One whole SKY130 signoff run in each mode, their figures compared by
`scripts/compare_figures.py` ("SKY130: the HSPICE mode against the Spectre mode, one whole
signoff run each"): 1,561 of 1,570 figures agree within 1e-6 relative, 9 do not (the
largest, coarse_dnl_lsb at ss_3v0_m40, 3.47439e-05 against 3.53046e-05 LSB). The
architecture's condition is not met, so `signoff/trim_sky130.toml` keeps the HSPICE mode.
Its cost, from the two runs' cost reports: SKY130's dac runs take 850,043 iterations in the
HSPICE mode (spec and faults) against 372,578 in the Spectre mode, and 1,152 gmin
steppings against 190; in CI at -j 16 SKY130's spec stage took 1,002 s, and it sets CI's
wall time.

### The faults' serial tail: three -j settings

signoff's faults check gives each fault the run's cores divided by the number of faults
(five on each kit), at least one. `.ci/run` passes `-j $SIGNOFF_JOBS` to both signoff
runs. Each row is one clean-clone CI run (`git clone` of main, a read-only copy of shared/
beside it, HOME unset, CI=true, 8 cores, nothing else running), at f0efb99 (B, C) and at
f0efb99's decks (A2 is f0efb99; A, at b082dd0, differs only in SG13G2's dac_fine taking two
points a code). Peak memory: MemTotal less MemAvailable, sampled every 2 s over the whole
CI; the machine has 24,679,748 kB, so a third free means at most 16,453,165 kB used.

| CI run | -j | workers a fault | wall min | CPU min | signoff_sg13g2 wall (spec s, faults s) | signoff_sky130 wall (spec s, faults s) | peak memory used |
|---|---|---|---|---|---|---|---|
| A2 | signoff's default (8) | 1 | 19.52 | 125.95 | 17.38 (498, 544) | 19.19 (842, 309) | 4,559,920 kB (18 %) |
| B | 16 | 3 | 19.42 | 143.54 | 13.78 (568, 257) | 19.09 (1,002, 142) | 7,391,440 kB (30 %) |
| C | 40 (each fault 8) | 8 | 18.22 | 130.86 | 15.15 (615, 293) | 17.91 (945, 129) | 17,030,688 kB (69 %): less than a third free |
| A (b082dd0) | signoff's default (8) | 1 | 19.03 | 125.02 | 18.48 (604, 505) | 18.78 (830, 296) | 4,268,776 kB (17 %) |

Kept: -j 16 on these 8 cores (`SIGNOFF_JOBS` in `.ci/run`, twice the cores, after the
2-core run below), the fastest of the settings that leave a third of the memory free, by 6 s over the default, which is within what two runs of one setting
differ by (A and A2 differ by 29 s on nearly the same decks); it costs 18 CPU-minutes more
than the default, the price of 16 runs at a time on 8 cores. -j 40 was fastest but used
69 % of the memory. With -j 16, SG13G2's faults check fell from 544 to 257 s and its
signoff from 17.4 to 13.8 minutes; CI's wall time is now SKY130's (its spec stage, at
nice 10, 842 to 1,002 s, most of it its dac runs in the HSPICE mode).

Each kit's longest fault chain, counted as serial wall time (fourth review, U-10):
thermo_unit_half's 40 dac_coarse runs, 84,953 iterations on SG13G2 and 83,314 on SKY130.
At the default each fault has one worker, so the chain is the 40 runs one after another;
at -j 16, three at a time. The faults checks as measured: SG13G2 544 s at the default and
257 s at -j 16; SKY130 309 s and 142 s.

### The sum of section 5, in iterations and CPU-minutes

Iterations: the cost report of CI run B (f0efb99, -j 16), whole runs. CPU-minutes: the
iterations times section 5's cost of one iteration on the extracted top (1.8 ms on SKY130,
3.7 ms on SG13G2, measured on the faster host); the comp bench, on the comparator alone, at
its analysis time at tt and two samples run six at a time (3.6 s a run on SKY130, 9.2 s on
SG13G2). The model load of each run (4 to 6.6 s on SKY130, "CI time budget: SKY130 ngspice
stand-in") is not in these figures.

| stage | SKY130 runs | SKY130 iterations | SKY130 CPU min | SG13G2 runs | SG13G2 iterations | SG13G2 CPU min |
|---|---|---|---|---|---|---|
| spec, dac_coarse | 43 | 113,152 | 3.4 | 43 | 91,332 | 5.6 |
| spec, dac_fine | 43 | 536,492 | 16.1 | 43 | 562,799 | 34.7 |
| spec, comp | 46 | 1,230,492 | 2.8 | 46 | 1,246,040 | 7.1 |
| faults, thermo_unit_half (serial chain: 40 runs, 3 at a time) | 40 | 83,314 | 2.5 | 40 | 84,953 | 5.2 |
| faults, fine_msb_half | 3 | 117,085 | 3.5 | 3 | 68,377 | 4.2 |
| simulation, sum | 175 | 2,080,535 | 28.3 | 175 | 2,053,501 | 56.8 |

Still to come, at their budgets a run: sar 166 runs a kit at 3,000 iterations (14.9
CPU-minutes on SKY130, 30.7 on SG13G2) and supply 43 at 2,000 (2.6 and 5.3), 53.5 in all.
CI as measured took 125.95 CPU-minutes at signoff's default -j and 143.54 at -j 16 (the
table above) on this host, whose CI ran in 19.4 minutes, against 22.7 minutes and 129
CPU-minutes on the faster host of the fourth review at 31827fa: with the loop at its
budgets CI comes to about 180 to 197 CPU-minutes, over section 5's 130. The room expected
from the repair came only in part: SG13G2's dac_fine 21 % fewer iterations (four points
a code) and its faults check halved (-j 16); SKY130's dac runs stay in the HSPICE mode
(below), where its ss_3v0_m40 and ff_3v6_85 runs take a gmin stepping at every point.


## CI minutes per step, both kits, after the arrays redraw (2026-12-24)

`bash .ci/run` on a clean clone of main at 920cb16 (cs_array in 2 x 32 sites,
ladder_ring_deleted, rshunt = 1e12 ohm in both SG13G2 dac decks), HOME unset, CI=true,
a read-only copy of shared/ beside it, 8 cores. Exit 0; both signoff runs SIGNOFF OPEN
with lock, drc, lvs, pex and faults (5 of 5) passing ("Arrays drawn near square").

| step | wall min | CPU min |
|---|---|---|
| install | 0.05 | 0.05 |
| build_sky130, build_sg13g2 | 0.18, 0.16 | 0.18, 0.16 |
| signoff_sg13g2 (spec 1526 s, faults 1140 s) | 44.45 | 195.03 |
| signoff_sky130, at nice 10 beside it (spec 1839 s, faults 425 s) | 37.76 | 75.04 |
| test (`make test`, 512 tests and 2 listed misses), at nice 10 beside them | 12.60 | 2.06 |
| check_arrays_sky130, _sg13g2 | 0.89, 0.97 | 0.09, 0.09 |
| lvs_klayout_sg13g2 | 1.71 | 1.47 |
| total | 44.84 | 274.16 |

Budget (architecture section 5): <= 45 min wall, met by 10 s; <= 300 CPU-minutes, met.
SG13G2's faults check took 1140 s, most of it thermo_unit_half's 40 dac_coarse samples
run one after another; the deck now takes one point a code (about a third less a run),
after this run.

## CI minutes per step, both kits, after the review repairs (2026-12-23)

`bash .ci/run` on a clean clone of main at commit 78e3756 (the dac bench in two decks, the
fine mirror held to its ratio, both signoff runs side by side), with HOME unset, CI=true
and a read-only copy of shared/ beside it, 8 cores. Exit 0; both signoff runs end in
SIGNOFF OPEN with lock, drc, lvs, pex and faults (4 of 4) passing. CPU is the user plus
system time of each step's processes, as `.ci/run` prints it. In that run the tests and
the array and KLayout checks still ran before the signoff runs; `.ci/run` now runs them
beside the signoff runs at nice 10, so that their 2.2 minutes no longer stand before
them (the closing CI run of this issue is the first to run them so).

| step | wall min | CPU min |
|---|---|---|
| install | 0.04 | 0.04 |
| test (`make test`, 494 tests) | 1.16 | 1.16 |
| build_sky130, build_sg13g2 | 0.11, 0.09 | 0.11, 0.09 |
| check_arrays_sky130, _sg13g2 | 0.04, 0.04 | 0.04, 0.04 |
| lvs_klayout_sg13g2 | 0.93 | 0.92 |
| signoff_sg13g2 (spec 1878 s, faults 542 s) | 40.35 | 225.10 |
| signoff_sky130, at nice 10 beside it (spec 1853 s, faults 217 s) | 34.52 | 59.82 |
| total | 42.75 | 287.33 |

Budget (architecture section 5): <= 45 min wall and <= 300 CPU-minutes: met, 42.75 and
287.3. The first run of this issue's CI, with a fine mirror of w = 2 um, took longer than
45 minutes: on SKY130 every code of the dac sweeps fell back to gmin stepping (sizing
table, [bias]); it was stopped and the mirror redrawn.

## The sum of section 5: runs per stage and kit

Runs as signoff made them in the run above (one run per corner and per mismatch sample;
a fault simulates only the row it names). Seconds per run: the deck that signoff wrote
(`run.sp` of `build/signoff/trim_KIT.sim.BENCH/spec/BENCH/tt/`, from `signoff sim
signoff/trim_KIT.toml BENCH --corner tt --samples 0` at 78e3756), copied to a temporary
folder and run once with `/usr/bin/time` on an idle machine, nominal and with the deck's
mismatch switched on as signoff's sample decks do (`MC_MM_SWITCH=1`, SG13G2's `_mismatch`
libraries); SKY130 in ngspice's hsa mode as signoff runs it, SG13G2 with the kit's
`.spiceinit`.

| stage | SKY130 runs | s per run (tt / sample) | CPU min | SG13G2 runs | s per run (tt / sample) | CPU min |
|---|---|---|---|---|---|---|
| spec, dac_coarse (3 corners, 40 samples) | 43 | 5.7 / 6.0 | 4.3 | 43 | 18.1 / 15.8 | 11.5 |
| spec, dac_fine (3 corners, 40 samples) | 43 | 29.7 / 31.4 | 22.4 | 43 | 96.1 / 114.6 | 81.2 |
| faults, thermo_unit_half (dac_coarse, 40 samples) | 40 | 6.0 | 4.0 | 40 | 15.8 | 10.5 |
| faults, fine_msb_half (dac_fine, 3 corners) | 3 | 29.7 | 1.5 | 3 | 96.1 | 4.8 |
| spec, comp (3 corners, the 3 again at 3.6 V, 40 samples; the comparator's issue) | 46 | 3.8 / 3.8 | 2.9 | 46 | 8.2 / 6.5 | 5.2 |
| simulation, sum | 175 | | 35.1 | 175 | | 113.2 |

The comp rows' seconds: the decks of `signoff sim signoff/trim_KIT.toml comp` on
c1fcb8b's design, tt and sample 1, run once each on an idle machine as above. Idle-machine
seconds, summed: 148 CPU-minutes of simulation over both kits (140 before the
comparator). CI's own
count, 287 CPU-minutes, is about twice that: with all 8 of the machine's processors busy
each run takes about twice its idle time (SG13G2's dac_coarse took 33 to 36 s in CI
against 16 to 18 s idle), and the builds, DRC (SKY130's Magic deck 196 s at nice 10), LVS,
extraction and the faults' patched builds add the rest. Still to come, at the per-run
budgets of section 5: sar 166 runs a kit (15 s and 25 s: 41.5 and 69.2 CPU-minutes),
supply 43 (12 s and 18 s: 8.6 and 12.9), then prims and powerup; at CI's factor of about
two they do not fit the 300 CPU-minutes beside what runs now.

Against the per-run budgets of section 5: SKY130 dac_coarse 5.7 to 6.0 s (<= 8 s) is
within; SKY130 dac_fine 29.7 to 31.4 s (<= 15 s), SG13G2 dac_coarse 15.8 to 18.1 s
(<= 15 s) and dac_fine 96 to 115 s (<= 45 s) are over. The machine is slower now than at
the fine DAC's measurement: the first single dac deck (320 codes, the design before the
repairs), run the same way at tt, took 31.95 s on SKY130 today against 13.5 to 16.4 s
then. SG13G2's dac_fine also needs gmin stepping at 11 codes (tt) to 41 (a sample) with
the new fine mirror, against 1 with the first (75.7 s for the same deck on the first
design, idle, today).

## CI minutes per step, both kits (fine DAC, before the review repairs)


`bash .ci/run` on a clean clone of main at commit 2f94757 (the fine DAC), with an empty
HOME, CI=true and a read-only copy of shared/ beside it (8 cores). Exit 0; both signoff
runs end in SIGNOFF OPEN, with lock, drc, lvs, pex and faults passing.

| step | minutes | with the coarse DAC only (ec7f777) |
|---|---|---|
| install | 0.02 | 0.02 |
| test (`make test`, 457 tests) | 0.78 | 0.88 (399 tests) |
| build_sky130 (10 cells and the dac deck) | 0.08 | 0.08 |
| check_arrays_sky130 | 0.02 | 0.02 |
| signoff_sky130 (drc, lvs, pex on 10 cells; dac bench 3 corners and 40 samples; faults cut_spacing, guard_ring_deleted, thermo_unit_half, fine_msb_half) | 7.02 | 1.10 |
| build_sg13g2 | 0.07 | 0.08 |
| check_arrays_sg13g2 | 0.03 | 0.02 |
| lvs_klayout_sg13g2 (`make lvs-klayout`, 10 cells) | 0.53 | 0.63 |
| signoff_sg13g2 (as on SKY130; its faults check alone 1436 s) | 31.27 | 3.05 |
| total | 39.82 | 5.88 |

Budget (architecture section 5): CI whole <= 30 min on 8 cores: over, by the SG13G2 dac
runs (one run 42 to 59 s, below); the specification's bound, 60 min, holds. signoff's
faults check ran two simulations at a time, so thermo_unit_half's 40 samples on SG13G2
took most of its 1436 s.

## Array areas

Bounding boxes as drawn by the library from the sizing tables. Before: the runs of the
fine DAC report; after: the GDS that `make layouts` writes at 44bc3c2 (2 x 32 sites with
tap strips between the rows), read with klayout.db ("Arrays drawn near square", section
Outlines).

| cell | kit | before | after | budget (architecture section 1) | state |
|---|---|---|---|---|---|
| cs_unit | SKY130 | 114.17 um2 | unchanged | | |
| cs_array | SKY130 | 5795.5 um2 (25.55 x 226.83 um, 1:8.9) | 6026 um2 (63.95 x 94.23 um, 1:1.47) | <= 6,000 um2 | over by 26 um2: the tap strips between the rows that the latch-up rule LU.2 needs once the array is 64 um wide |
| cs_unit | SG13G2 | 140.39 um2 | unchanged | | |
| cs_array | SG13G2 | 6965.5 um2 (30.31 x 229.81 um, 1:7.6) | 7168 um2 (73.51 x 97.51 um, 1:1.33) | <= 6,000 um2 | over by 1,168 um2: the wider pitch of this kit's rules (Metal1 spacing 0.22 um of M1.e, Via1 0.19 um, ThickGateOx 0.34 um past the gates), a wider ring margin, and the strips (LU.b) |
| ladder | SKY130 | 17516 um2 (131.97 x 132.73 um) | unchanged | (fdac <= 15,000) | over; near square since the fine DAC |
| ladder | SG13G2 | 27370 um2 (198.75 x 137.71 um) | unchanged | (fdac <= 15,000) | over; 1:1.44 |

## One dac run on the extracted top

The deck that signoff ran for the `dac` bench (`run.sp`, with signoff's models and the
extracted `trim` with the fine DAC: 512 MOS on SKY130, 596 on SG13G2) in its run folder
`build/signoff/trim_KIT/spec/dac/CORNER/` of the runs of the fine DAC report ("Fine DAC:
measured"), copied to a temporary folder and run with `/usr/bin/time` (signoff's log
gives no per-run time), one run after another; other signoff runs (two ngspice processes
of a faults check) ran on the machine's other cores meanwhile. SG13G2 ran with the kit's
`.spiceinit` (PSP models through OSDI) and PDK=ihp-sg13g2. The deck walks the 64 coarse
codes and the 256 fine codes: 320 points on SKY130; 639 on SG13G2, whose deck takes two
points a code and KLU ("Fine DAC: measured", section "Simulating it").

| kit, corner | run 1 | run 2 | run 3 | budget (architecture section 5) |
|---|---|---|---|---|
| SKY130, tt | 13.49 s wall, 13.18 s user | 14.50 s, 14.23 s | 16.38 s, 16.07 s | dac <= 12 s: over |
| SG13G2, tt | 42.14 s wall, 42.00 s user | 53.77 s, 53.61 s | 59.05 s, 58.85 s | dac <= 18 s: over |
| SG13G2, ss_3v0_m40 | 55.75 s wall, 55.63 s user | | | dac <= 18 s: over |

Both kits are over the per-run budget with the fine DAC: the coarse-only deck took 2.6 to
2.9 s (SKY130) and 7.7 to 9.0 s (SG13G2) on 282 MOS and 64 points. The fine part adds
256 points and the ladder 180 (SKY130) and 264 (SG13G2) MOS, of which 72 and 102 are
dummy fingers; the extracted top is past the 300-MOS budget of section 5. The
specification's bound is on CI as a whole (60 minutes), which the table above keeps.

## Areas of the top cell and its parts

Bounding boxes as drawn by the library (`signoff run`'s area figures, the runs of
the fine DAC report, "Fine DAC: measured").

| cell | SKY130 | SG13G2 | budget |
|---|---|---|---|
| bias | 4315 um2 | 4974.9 um2 | (in top <= 32,000 with the rest) |
| cdac | 28158 um2 | 33063 um2 | |
| ladder | 17516 um2 (131.97 x 132.73 um) | 27370 um2 (198.75 x 137.71 um) | (fdac <= 15,000) |
| fdac | 32076 um2 | 46579 um2 | fdac <= 15,000 um2 (architecture section 1) |
| trim (bias, cdac and fdac) | 99030 um2 | 129010 um2 | stretch row: <= 50,000 um2; the plan: top <= 32,000 |

After the arrays issue (the GDS of `make layouts` at 44bc3c2, read with klayout.db; bias
as after the review repairs, with the fine mirror):

| cell | SKY130 | SG13G2 | budget |
|---|---|---|---|
| bias | 7654 um2 (64.03 x 119.53 um) | 8533 um2 (70.02 x 121.87 um) | (in top <= 32,000 with the rest) |
| cdac | 17187 um2 (153.55 x 111.93 um) | 20585 um2 (175.76 x 117.12 um) | |
| fdac | 32076 um2 | 46579 um2 | fdac <= 15,000 um2 |
| trim (bias, cdac and fdac) | 73139 um2 (444.26 x 164.63 um) | 95956 um2 (554.40 x 173.08 um) | stretch row: <= 50,000 um2; the plan: top <= 32,000 |

The ladder alone is over fdac's 15,000 um2: its ring of dummy fingers (72 of 180 fingers
on SKY130, 102 of 264 on SG13G2), the tap strips between rows (the kits' latch-up
distance) and its trunks. The top is about twice the stretch row's bound: the channel
places its parts side by side on one baseline, so the tall cs_array (227 um) and the
ladder (133 to 138 um) leave the short parts' space above them empty. With cs_array near
square the top is 73,139 um2 (SKY130) and 95,956 um2 (SG13G2), still over the stretch
row's 50,000: the floorplan of step 6 is where the rest is won back;
`plan:trim_*:stretch/area` stays open.

## Areas after the comparator (2026-12-24)

`signoff run`'s area figures (`comp.area_um2`, `trim.area_um2`) for c1fcb8b's design, both kits:

| cell | SKY130 | SG13G2 | budget (architecture section 1) |
|---|---|---|---|
| comp (28 MOS in five parts: the bias's NMOS row, the preamp's quad, the PMOS row, the latch's quad, the latch's NMOS row) | 5,064 um2 | 5,908 um2 | comp <= 3,000 um2: over |
| bias (with MPC, the comparator's branch) | 8,932 um2 | 9,873 um2 | (in top <= 32,000 with the rest) |
| trim (bias, cdac, fdac and comp side by side) | 94,836 um2 | 121,170 um2 | stretch row: <= 50,000 um2; the plan: top <= 32,000 |

The comparator adds its width to the channel: the top grew from 73,139 to 94,836 um2
(SKY130) and from 95,956 to 121,170 um2 (SG13G2). The extracted top holds 632 MOS
(SKY130) and 716 (SG13G2), against the 650 of section 5 with the comparator.

# CI time budget: SKY130 ngspice stand-in (DR-2)

One ngspice transient of a stand-in shaped like the trim top cell, timed against the
run-time budget of architecture section 5.

## Result

| Row | Limit | Measured worst | Measured best | Where, which run |
|---|---|---|---|---|
| sar-like transient, model load included | <= 6 s | 12.75 s wall, 12.41 s user | 11.46 s wall, 11.13 s user | stand-in deck, runs 1-3, no `.spiceinit` |
| same, kit `spinit` as `.spiceinit` | <= 6 s | 10.76 s wall, 10.46 s user | 8.05 s wall, 7.81 s user | stand-in deck, runs 4-6 |
| model load alone (no devices) | (share of the above) | 6.18 s wall, 5.93 s user | 3.94 s wall, 3.75 s user | load-only deck, runs 1-3, no `.spiceinit` |
| same, kit `spinit` as `.spiceinit` | (share of the above) | 6.56 s wall, 6.29 s user | 5.03 s wall, 4.82 s user | load-only deck, runs 4-6 |

**Conclusion: the sar-like transient does not fit 6 s.** Every run took 8.05 s to 12.75 s
wall. The model load alone took 3.94 s to 6.56 s, so it uses most of the 6 s budget by itself.

## What was run

| Item | Value |
|---|---|
| Deck | `build/standin/standin.spice`, written by `benches/standin/make_standin.py` |
| MOS in the deck | 272 (`grep -c g5v0d10v5 build/standin/standin.spice`): 229 `sky130_fd_pr__nfet_g5v0d10v5`, 43 `sky130_fd_pr__pfet_g5v0d10v5` |
| Shape | 63 unit sinks W=0.84 um L=20 um, each with a cascode W=0.84 um L=1 um (126); 7 switch pairs, width scaled with the segment (14); M-2M fine ladder of identical W=0.84 um L=20 um nfets (41); pfet-input StrongARM comparator with buffers and a NAND set-reset latch (23); code and clock drivers, 30 inverters (60); bias (8) |
| Not a device | behavioural amplifier, gain 128, 100 kOhm outputs to VCM with 1 pF each; ideal 0.2 uA reference; ideal supplies and code sources |
| Models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` |
| Analysis | `.tran 0.5u 150u 0 0.5u`: 100 kHz clock with 10 ns edges, 14 code changes as PWL edges with 200 ns ramps, +9 mV injected offset, `set num_threads=1` |
| Completion | every run printed `standin.vout_end_mv = 1.33856` with 1097 data rows; no `timestep too small`, no error in the logs; the operating point needed dynamic gmin stepping, which completed |
| Load-only deck | `build/standin/load_only.spice`: the same `.lib` line, one source and one resistor, `op` |
| Parasitics | none: the deck is a schematic-level stand-in, not an extracted top, so it reads low against the extracted top the budget names |
| SAR logic | none: the code is a fixed PWL of a two-level search, not fed back from the comparator |

## Commands

From the repository root, with `PDK_ROOT` set:

```
python3 benches/standin/make_standin.py build/standin/standin.spice
python3 benches/standin/make_standin.py build/standin/load_only.spice --load-only
cd build/standin
for i in 1 2 3; do /usr/bin/time -v -o standin_$i.time ngspice -b standin.spice > standin_$i.log 2>&1; done
for i in 1 2 3; do /usr/bin/time -v -o load_only_$i.time ngspice -b load_only.spice > load_only_$i.log 2>&1; done
```

Runs 4-6 are the same two loops run from a folder `build/standin/kitinit/` holding
`$PDK_ROOT/sky130A/libs.tech/combined/spinit` copied as `.spiceinit` (it sets
`ngbehavior=hsa` and `ng_nomodcheck`), with the decks given as `../standin.spice` and
`../load_only.spice`. The runs were one at a time.

## Seconds, each run

| Deck | Set-up | Run | Wall s | User s | Sys s | CPU | Load average before |
|---|---|---|---|---|---|---|---|
| stand-in | no `.spiceinit` | 1 | 12.75 | 12.41 | 0.33 | 99 % | 0.86 |
| stand-in | no `.spiceinit` | 2 | 11.46 | 11.13 | 0.31 | 99 % | 0.89 |
| stand-in | no `.spiceinit` | 3 | 12.65 | 12.33 | 0.31 | 99 % | 0.91 |
| load-only | no `.spiceinit` | 1 | 6.18 | 5.93 | 0.24 | 99 % | 0.93 |
| load-only | no `.spiceinit` | 2 | 4.60 | 4.42 | 0.18 | 99 % | 0.94 |
| load-only | no `.spiceinit` | 3 | 3.94 | 3.75 | 0.19 | 99 % | 0.94 |
| stand-in | kit `spinit` | 4 | 8.05 | 7.81 | 0.23 | 99 % | 0.73 |
| stand-in | kit `spinit` | 5 | 10.76 | 10.46 | 0.29 | 99 % | 0.75 |
| stand-in | kit `spinit` | 6 | 10.56 | 10.23 | 0.32 | 99 % | 0.79 |
| load-only | kit `spinit` | 4 | 6.31 | 6.09 | 0.20 | 99 % | 0.84 |
| load-only | kit `spinit` | 5 | 5.03 | 4.82 | 0.21 | 99 % | 0.85 |
| load-only | kit `spinit` | 6 | 6.56 | 6.29 | 0.26 | 99 % | 0.86 |

Peak memory: 210 MB for the stand-in, 79 MB for the load-only deck (run 1). The spread
between repeats (up to 1.6x on the load-only deck) is larger than the difference between
the two set-ups, so these runs do not show that the kit `spinit` is faster or slower.
By difference, the transient without the model load is roughly 5 s to 8 s user.

## Budget compared with

| Budget (architecture section 5) | Limit | This stand-in |
|---|---|---|
| SKY130 ngspice run on the extracted top, model load included: dac | <= 6 s | not run |
| same: sar | <= 6 s | 8.05 s to 12.75 s wall, does not fit |
| same: supply | <= 4 s | not run; the model load alone took 3.94 s to 6.56 s wall |
| CI whole, both kits | <= 90 CPU-minutes | not run; arithmetic below |

Arithmetic, not run: `signoff/trim_sky130.limits.toml` asks the sar figure at 2 offsets
x 3 corners (6 runs) and 2 offsets x 40 mismatch samples (80 runs). At 11.1 s to 12.4 s
user each, as measured here at tt, 86 runs take 16 to 18 CPU-minutes for SKY130 sar
alone, before parasitics.

Note from a trial run (not in the table): with 200 ns clock edges and the same 0.5 us step
bound, the StrongARM latch was unresolved (op = on = 1.35 V) at 3 of the 5 evaluations
checked (57 us, 97 us, 147 us). The deck uses 10 ns clock edges. A sar bench with slow
clock edges can return wrong decisions without any convergence message.

## Machine

| Item | Value |
|---|---|
| Date | 2026-12-23 (UTC) |
| nproc | 8 (AMD EPYC) |
| `ngspice --version` | first line is a row of asterisks; the version line reads `** ngspice-45 : Circuit level simulation program`, built with KLU; the runs used the default sparse solver |
| Python | 3.11.7 |
| Other load | other runs shared the machine during these runs; the load average before each run is in the table |
