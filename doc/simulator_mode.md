# SKY130: the HSPICE mode against the Spectre mode, one whole signoff run each

Architecture section 2 (Simulator note) lets the project set ngspice's Spectre mode (`set
ngbehavior=spea`) through `[spice] init` only after one whole signoff run in each mode
gives every figure that signoff prints, at every corner and sample, equal within 1e-6
relative. Compared: the figures of `spec/values.csv` and every `name = number` line of every
bench run's `run.log` and `post.log`, spec and faults.

| run | mode | configuration | where | spec s, faults s | iterations (cost report) | gmin steppings |
|---|---|---|---|---|---|---|
| A | HSPICE (signoff's `set ngbehavior=hsa`) | signoff/trim_sky130.toml, -j 16 | CI run B at f0efb99 (clean clone, 8 cores, beside SG13G2's signoff run) | 1,002, 142 | 2,080,535 | 1,288 |
| B | Spectre (`set ngbehavior=spea` after it) | benches/modes/trim_sky130_spea.toml, -j 16 | the working tree at da6be8b, held to cores 2 to 7 (`taskset -c 2-7`) beside a CI run on cores 0 and 1 | 241, 93 | 1,603,070 | 326 |

Both runs: SIGNOFF OPEN, lock, drc, lvs, pex and faults (5 of 5) passing, every built row
met. Iterations by bench, A against B: dac_coarse 113,152 against 40,634 and dac_fine
536,492 against 250,151 (spec); thermo_unit_half 83,314 against 36,664 and fine_msb_half
117,085 against 45,129 (faults); comp 1,230,492 in both.

**Verdict: not equal within 1e-6.** 1,561 of the 1,570 figures agree; 9 differ, all of them
coarse_dnl_lsb (and its row coarse_dnl) but one. The largest is coarse_dnl_lsb at ss_3v0_m40,
3.47439e-05 against 3.53046e-05 LSB: 5.6e-7 LSB apart, 1.6 % of a DNL of nearly zero
(no mismatch at the corners), where the two modes' solutions, each converged to the decks'
reltol of 1e-6, need not agree to 1e-6 of the difference. SKY130 stays in the HSPICE mode;
the cost of that mode is in "Budgets: CI time, run time and area", section "Run cost by
count".

The comparison as `scripts/compare_figures.py` printed it (generated:
`python3 scripts/compare_figures.py RUN_A RUN_B`, RUN_A the HSPICE run, RUN_B the Spectre
run; each DIFF line gives A's figure, then B's):

```
DIFF spec/dac_coarse/ss_3v0_m40/post.log coarse_dnl_lsb: 3.47439e-05 against 3.53046e-05 (0.0159 relative)
DIFF values.csv coarse_dnl @ ss_3v0_m40: 3.47439e-05 against 3.53046e-05 (0.0159 relative)
DIFF spec/dac_coarse/tt/post.log coarse_dnl_lsb: 4.04958e-05 against 4.0507e-05 (0.000276 relative)
DIFF values.csv coarse_dnl @ tt: 4.04958e-05 against 4.0507e-05 (0.000276 relative)
DIFF spec/dac_coarse/ff_3v6_85/post.log coarse_dnl_lsb: 4.50027e-05 against 4.50023e-05 (8.89e-06 relative)
DIFF values.csv coarse_dnl @ ff_3v6_85: 4.50027e-05 against 4.50023e-05 (8.89e-06 relative)
DIFF spec/dac_fine/tt_sample_7/post.log fine_min_step_na: 2.26294 against 2.26293 (4.42e-06 relative)
DIFF spec/dac_coarse/tt_sample_31/post.log coarse_dnl_lsb: 0.0492743 against 0.0492744 (2.03e-06 relative)
DIFF values.csv coarse_dnl_mc @ tt sample 31: 0.0492743 against 0.0492744 (2.03e-06 relative)
compare: 1561 of 1570 figures in both runs agree within 1e-06 relative; 9 differ; 0 in one run only
```
