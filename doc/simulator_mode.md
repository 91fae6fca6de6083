# SKY130: the HSPICE mode against the Spectre mode, one whole signoff run each

SKY130 runs in ngspice's Spectre mode (`set ngbehavior=spea`, `[spice] init` in
`signoff/trim_sky130.toml`) after the HSPICE mode that the kit's start-up file sets. In the
Spectre mode each DC sweep point starts from the last, and the dac runs take about a third
of the HSPICE mode's iterations. Architecture section 2 (Simulator note) sets the mode only
after one whole signoff run in each mode gives every printed figure equal within 1e-5
relative or within 1e-5 of its row's limit, whichever is looser, with no verdict changed.
`scripts/compare_figures.py --limits` makes that comparison on the figures of
`spec/values.csv` and every `name = number` line of every bench run's `run.log` and
`post.log`, spec and faults.

## The runs of the redundancy issue

Both runs on the working tree that became the commit setting the mode, before `[spice] init`
was set: the held SAR, the sar and supply benches in the run, 390 bench runs each. They ran
side by side with SG13G2's runs on the same 8 cores, so their seconds are not CI's.

| run | mode | command | spec s, faults s | iterations (cost report) | gmin steppings |
|---|---|---|---|---|---|
| A | HSPICE (signoff's `set ngbehavior=hsa`) | `signoff run -j 2 --out build/exp/sky_hsa signoff/trim_sky130.toml` | 2,431, 451 | 2,966,445 | 1,573 |
| B | Spectre (`set ngbehavior=spea` after it) | `signoff run -j 2 --out build/exp/sky_spea benches/modes/trim_sky130_spea.toml` (that configuration: the first plus the init line) | 1,907, 266 | 2,473,594 | 622 |

Both runs: SIGNOFF PASS, faults 6 of 6. Iterations by bench, A against B: dac_coarse
114,605 against 40,681 and dac_fine 541,220 against 243,105 (spec); thermo_unit_half 84,767
against 36,690 and fine_msb_half 117,229 against 44,494 (faults). The transient benches
(sar 791,846, supply 60,285, comp 1,229,390, comp_input_mis_sized 27,103) took the same
iterations in both modes.

**Verdict: equal.** The comparison as `scripts/compare_figures.py` printed it (generated:
`python3 scripts/compare_figures.py --limits signoff/trim_sky130.toml RUN_A RUN_B`, exit 0):

```
compare: 3285 of 3285 figures in both runs agree within 1e-05 relative or 1e-05 of the row's limit; 0 differ; 0 change a verdict; 0 in one run only
```

Without `--limits` (1e-5 relative alone, exit 1) six figures differ, the coarse DNL at the
three corners, where it is nearly zero (no mismatch), in post.log and in values.csv:

```
DIFF spec/dac_coarse/ss_3v0_m40/post.log coarse_dnl_lsb: 3.47435e-05 against 3.53047e-05 (0.0159 relative)
DIFF values.csv coarse_dnl @ ss_3v0_m40: 3.47435e-05 against 3.53047e-05 (0.0159 relative)
DIFF spec/dac_coarse/tt/post.log coarse_dnl_lsb: 4.04958e-05 against 4.0503e-05 (0.000178 relative)
DIFF values.csv coarse_dnl @ tt: 4.04958e-05 against 4.0503e-05 (0.000178 relative)
DIFF spec/dac_coarse/ff_3v6_85/post.log coarse_dnl_lsb: 4.50039e-05 against 4.50023e-05 (3.56e-05 relative)
DIFF values.csv coarse_dnl @ ff_3v6_85: 4.50039e-05 against 4.50023e-05 (3.56e-05 relative)
compare: 3279 of 3285 figures in both runs agree within 1e-05 relative; 6 differ; 0 change a verdict; 0 in one run only
```

The largest, 5.6e-7 LSB, is within 1e-5 of the coarse DNL row's limit of 0.5 LSB (5e-6 LSB).
The configuration of run B was removed with the change: an included file cannot override
`[spice] init`, so the HSPICE run is made again from the commit before it.

## The first comparison (the run-cost issue)

Against the earlier bound of 1e-6 relative, on the runs without the sar and supply benches:

| run | mode | configuration | where | spec s, faults s | iterations (cost report) | gmin steppings |
|---|---|---|---|---|---|---|
| A | HSPICE | signoff/trim_sky130.toml, -j 16 | CI run B at f0efb99 (clean clone, 8 cores, beside SG13G2's signoff run) | 1,002, 142 | 2,080,535 | 1,288 |
| B | Spectre | benches/modes/trim_sky130_spea.toml, -j 16 | the working tree at da6be8b, held to cores 2 to 7 beside a CI run on cores 0 and 1 | 241, 93 | 1,603,070 | 326 |

1,561 of the 1,570 figures agreed within 1e-6 relative. Nine did not, all of them
coarse_dnl_lsb (and its row coarse_dnl) at the corners and one fine_min_step_na 4.4e-6 apart;
the largest was coarse_dnl_lsb at ss_3v0_m40, 3.47439e-05 against 3.53046e-05 LSB. The mode
was not set then (fifth review, V-3, found the bound relative to a figure near zero wrong).
