# Residual offset: the search on the extracted trim

The two-level search (architecture section 1, SAR; section 2, the `sar` bench) on both
kits: `verilog/sar.v` with its reset state and fine hold, its Icarus bench, the `sar` bench
on the extracted `trim` with the SAR in ngspice's d_cosim, the planted fault
comp_input_mis_sized, a second computation of the residual and the DR-8 run.

## The rows

The clean-clone CI at e5a3e26 (`signoff run signoff/trim_KIT.toml`, all corners, samples
and `at` values: 166 sar runs a kit; SKY130 in the Spectre mode, SG13G2 with cshunt 1 fF).

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| residual_offset (3 corners, +9 and -9 mV) | <= 100 uV | met: 16.50 uV (ss_3v0_m40, +9 mV); 6 values 13.96 to 16.50 | met: 18.76 uV (ff_3v6_85, -9 mV); 6 values 13.19 to 18.76 |
| residual_offset_mc (40 samples at tt, +9 and -9 mV) | <= 100 uV | met: 31.17 uV (sample 16, +9 mV) | met: 41.12 uV (sample 40, +9 mV); all 80 runs end |
| residual_offset_cold_mc (40 samples at ss_3v0_m40) | <= 100 uV | met: 31.45 uV (sample 16, +9 mV) | open: 3 of 80 runs stop on "timestep too small"; the 77 that end give at most 37.57 uV (sample 40, -9 mV) |

In that run SKY130 was SIGNOFF PASS and SG13G2 SIGNOFF OPEN on residual_offset_cold_mc
alone, which stands in `signoff/pending` with its stops and what was tried (section "The
stops"). The settle rows of architecture section 2 (settle_coarse, settle_fine) came into
both configurations after it, with their bench ("Settling: the settle bench on the
extracted trim").

At -9 mV every run that ends stops at C = 9, at +9 mV at C = 55, on both kits. The fine
codes run from 41 to 103 (SKY130) and 34 to 101 (SG13G2): no run ends at C = 0, C = 63,
F = 0 or F = 255. Before the hold (the CI at 4323ac7, F held at 0 in the coarse search),
the search at +9 mV kept the trial C = 56 on SG13G2 at tt and ss_3v0_m40 and dropped every
fine trial: C = 56, F = 0, 78.19 and 77.35 uV, and 28 of 71 ended mismatch runs at +9 mV
ended so (4 of 160 on SKY130). The C = 56 trial was decided before the fine ladder had
settled (section "The fine ladder's tail"); with the hold the fine search undoes it and the
same runs end at C = 55, F = 77 and 78, 16.57 and 13.19 uV. The rows then read SKY130 16.51,
31.18 and 31.45 uV, SG13G2 78.19 uV with 10 and 3 of 80 runs stopped.

## The bench

| part | what |
|---|---|
| SAR | `verilog/sar.v`, Icarus image `build/verilog/sar_bench` (READY_CLOCKS = 4; the product's image has 256), in d_cosim through ngspice's `ivlng` shim |
| reset state | C = 32 and F = F_HOLD = 34 through reset and the ready delay; the coarse search with F held at 34, then the fine bits from F = 0 (section "The fine hold") |
| clock | VCLK, an analog pulse, 100 kHz, rising edges at 5 + 10 k us with 100 ns edges, read by an adc_bridge at vdd/2 |
| reset | released at 3 us, with supply and bias settled |
| operating point | solved in the reset state: the bits that the held codes set (C5, F5, F1) are forced high until 2 us, since the shim runs the SAR only from the first time step |
| codes | dac_bridges with 10 ns edges, each behind a 0 V source onto the pin; a bit not yet driven reads low |
| amplifier | each output a source at VCM +- 64 vos_inj (VOS = `{vos_inj}`) behind 100 kOhm; common-mode feedback an integrator (1 mA/V into 100 pF, about 1.6 MHz) holding the outputs' mean at VCM = vdd/2 |
| load | 50 fF on CMP |
| run | done on the 18th rising edge (175 us); sar_end.txt at 190 us. SKY130 `tran 1u 190u 0 1u`, SG13G2 `tran 1u 190u 0 0.25u` (section "The stops") |
| tolerances | reltol 1e-3 (the default), trtol 7 for the XSPICE devices too (`set xtrtol=7`); SG13G2 also KLU, rshunt 1e12 and cshunt 1 fF |
| measurement | `python3 -m neptrim measure sar`: residual_uv, vdiff_mv, coarse_code, fine_code, cmp_final; fails a search that did not finish (done low), an end at C = 0, C = 63, F = 0 or F = 255 (a range spent), and a pin at neither rail |

`tests/test_sar_bench.py` runs the netlisted deck of each kit on an ideal trim (ideal
sinks, an ideal comparator) and compares the codes, V(OUTP) - V(OUTN) and residual_uv
with a model of the search with the hold on the bench's amplifier, written in the test:
the bench's sense, its bit order (d_cosim takes each vector MSB first) and its amplifier.
The cases are +9, -9, +11.9 and -12.2 mV, which end inside the range, and +12.0 and -12.4
mV, past the model's range ends (+11.95 and -12.27 mV), which must end at C = 63 and C = 0
and fail. It also holds that the forced bits are C = 32 and sar.v's F_HOLD.

`tests/test_sar_verilog.py` runs the Icarus bench `verilog/tb/sar_tb.v` on the bench image
and on the product's: 13,118 checks, 0 failures. Its cases:

| case | what it checks |
|---|---|
| sweep | every coarse target and 102 fine targets. With an ideal comparator the exact codes (0 < r <= 1 fine LSB); with one of 300 units' hysteresis (15 mV at the outputs) a residual inside the band and, in the coarse range, F from 3 to 166. 16 of the 6,528 hysteresis ends are at F = 0, all below the coarse range (C = 0), none of the 6,509 inside it |
| held codes | C = 32 and F = F_HOLD in reset and through the ready delay, F = F_HOLD during the coarse trials, F = 128 at the first fine trial |
| one coarse decision wrong | the comparator's reading at the C[0] or C[3] trial forced wrong by 0.3 coarse LSB either way: the fine search undoes it (0 < r <= 1 fine LSB, 0 < F < 255). Kept wrongly by 0.35 LSB, past the hold, the end is F = 0; C[3] dropped wrongly by 1.3 LSB, past the fine range's top, ends at F = 255; the measurement fails both. C[0] dropped wrongly by up to 1 LSB is undone |
| coarse top | targets one unit under and over the coarse range's top |
| T-7 | a coarse trial kept inside the band; with the design's widest band (5 mV at the outputs) the end is F = 31, at or above 22 |
| ready delay and done | the first trial on the READY_CLOCKS-th rising edge, done on the READY_CLOCKS + 14th, done held over 8 clocks |
| reset mid-search | a reset in the coarse search and one in the fine search: the held codes at once, the whole wait again, the same end |

Three deliberate test bugs patched into copies of sar.v make it fail. One case is a listed
miss: T-7 with the bench's band of 300 units ends at F = 15, not at 22 or above, since the
comparator keeps its state inside so wide a band and drops the F = 32 and 16 trials.

## The fine hold

The coarse search compares with F held at F_HOLD, so a coarse trial is kept when the
offset left exceeds the trial's code plus h = F_HOLD x FS / 255 coarse LSB (FS the fine
full scale, I(255) - I(0) in coarse LSB). The fine search then starts from F = 0 and reaches
h below the coarse decision and FS - h above it. A coarse bit kept wrongly by less than h
is undone, and the coarse residue (up to 1.5 LSB with a DNL of 0.5) plus a bit dropped
wrongly stays under FS - h. The redundancy issue asks at least 0.3 coarse LSB below and
1.8 above. F_HOLD = 34, against FS from the dac_fine runs (43 a kit: 3 corners and 40 samples
at tt) of the clean-clone CI at e5a3e26:

| kit | FS, coarse LSB | h | FS - h | margin below (h - 0.3) | margin above (FS - h - 1.8) |
|---|---|---|---|---|---|
| SKY130 | 2.45939 to 2.55560 | 0.3279 to 0.3407 | 2.1315 to 2.2149 | 0.028 | 0.331 |
| SG13G2 | 2.48312 to 2.52768 | 0.3311 to 0.3370 | 2.1520 to 2.1907 | 0.031 | 0.352 |

F_HOLD = 33 would leave 0.018 below on SKY130's lowest FS. 34 is the least hold with 0.02
coarse LSB to spare below on every run, and each code more moves about 0.01 LSB from the
upper side to the lower. With the hold the coarse range ends where the C = 63 trial is kept, at about +11.9 and -12.3 mV injected (the bench
model's +11.95 and -12.27 mV, `tests/test_sar_bench.py`).

## What the first runs found

All on the SKY130 prototype of the bench (the extracted trim of the d945a9f clean-clone
CI, tt, +9 mV) unless named.

| step | Newton iterations | time points | what |
|---|---|---|---|
| first deck: pulse clock, 100 ns code edges, reltol 1e-4, CM held by current feedback | 24,337 | 7,688 | C = 55, F = 96; CMP toggled every 220 to 250 ns for 10 us at a time near the trip point |
| trtol 7 for the XSPICE devices | 14,508 | 3,980 | same codes |
| CM held by an integrator, reltol 1e-3 | 6,976 | 1,574 | still toggling (52 CMP crossings) |
| CMP's column shielded from OUTN (layout) | 4,482 | 1,142 | 12 CMP crossings; reltol 1e-4 gave the same codes (55, 93) and the same residual, 16.953 uV |
| digital clock (d_osc) | 3,617 | 815 | |
| step bound 2 us | 3,341 | 754 | |

**The comparator oscillated.** In trim's channel the comparator's CMP and OUTN pins rose
as neighbouring met2 stubs from comp's top to trim's tracks: 12.7 fF from CMP to OUTN
(0.28 fF to OUTP) in the extracted SKY130 trim. Behind the amplifier's 100 kOhm each CMP
edge kicked OUTN by about 25 mV, past the hysteresis, and CMP toggled at about 4 MHz
whenever the search sat near the trip point. `channel()` now raises a VSS column between
CMP and its left neighbour in comp and in trim (`shields`): 0.52 fF (SKY130) and 0.40 fF
(SG13G2) after the change (`signoff extract`).

**Time reversal.** With the digital clock, 15 of 40 SKY130 mismatch samples at tt stopped
on "time reversal ... in Icarus Shim VPI": ngspice rejected a step that landed on a clock
edge and stepped back, which the shim cannot undo; a step bound of 0.5 us left 3 of 8, a
d_cosim output delay of 100 ns 2 of 8, a clock inside the image (one pin event a clock) 8 of
8. With the analog pulse clock all 8 ended, and all 166 SKY130 runs end.

**SG13G2.** With 100 ns code edges the tt run stopped on "timestep too small" at 50 us
(with and without KLU and rshunt, and with gear); 1 us edges stopped at 40 us; 10 ns edges
ran. Without KLU the run at ss_3v0_m40 took 496 s of analysis, with it 20 to 30 s. The
remaining stops (13 of 80 at tt, 15 of 80 at ss_3v0_m40) come a few us after a code edge,
while the comparator decides (trouble at OUTP, at ladder nodes or "cause unrecorded"). On
the failing runs: gmin 1e-11 cleared 6 of 7, rshunt 1e11 6 of 7, both 21 of 28, a step
bound of 1 us 1 of 1 then others failed, gear 0 of 1, itl4 = 50 0 of 1, a 0.4 to 0.6 vdd
band on the CMP bridge 0 of 19 (at fafb13e). Cleared runs on a failing set say little:
on the whole population those options stop as many runs elsewhere (section "The stops").
The deck keeps reltol 1e-3, rshunt 1e12 and no gmin change, and bounds the step to 0.25 us.

## The code lines' tracks

`channel()` gives every net of a block one met1 track across the channel, in the order in
which the net's first stub comes. In cdac, fdac and trim that put C5's track beside
OUTP's and OUTN's beside F0's, side by side over the whole channel. The extracted trim
(`signoff extract signoff/trim_KIT.toml trim`, summed couplings) read:

| coupling | SKY130 before | SG13G2 before | SKY130 after | SG13G2 after |
|---|---|---|---|---|
| C5 to OUTP | 39.99 fF | 68.53 fF | 0.98 fF | 0.88 fF |
| F0 to OUTN | 13.44 fF | 19.72 fF | 0.24 fF | 0.14 fF |
| largest other code line to OUTP or OUTN | 1.24 fF (C0) | 1.89 fF (F7) | 1.29 fF (C0) | 0.96 fF (C0) |

Each C5 or F0 edge moved the outputs by tens of mV
behind the amplifier's 100 kOhm: on SG13G2 an F0 edge at 175 us pushed V(OUTP) - V(OUTN)
from -3.7 to +74 mV, which flipped the comparator for about 1 us. `channel()` now takes
`between=(low, nets, high)`: those nets' tracks run side by side at the channel's top
between low's and high's. cdac, fdac and trim fence OUTP and OUTN between VDD and VSS,
and a VSS column rises left of OUTP's (`shields`), as CMP's already did. DRC and LVS pass
on both kits (`signoff run signoff/trim_KIT.toml --only drc,lvs`). `tests/test_assemble.py`
holds the fence's order and its three refusals; `tests/test_trim.py` holds that OUTP's and
OUTN's tracks and columns have only VDD, VSS and each other beside them in cdac, fdac and
trim, on both kits.

## The stops

On SG13G2 a share of the sar runs stop with ngspice's "timestep too small", 0.2 to 1.6 us
after a code edge, with the trouble at OUTP, CMP, a switch's gate drive, a ladder node or
"cause unrecorded". SKY130 (BSIM4) runs the same deck and never stops.

### Before the hold

What was run with C = 0 and F = 0 in reset, on the extracted trim of the fenced layout
unless named:

| run | stops | what it shows |
|---|---|---|
| signoff sim, 1 us step bound, tracks not fenced (fafb13e) | 28 of 166 | the first reading |
| the same, tracks fenced | 45 of 166 | the layout change moved the stops, it did not remove them |
| the 28 stopped runs of fafb13e with every code-line to output coupling deleted from the netlist | 4 of 28 | a change of step history clears most stopped runs, and stops others (next row) |
| on the 28 stopped runs of fafb13e: xmu 0.49; gear (13 of them run) | 14 of 28; 10 of 13 | |
| tracks fenced, over all 166 runs but each stopped early, its count near or above the 1 us bound's 45 of 166 (27 %): vntol 1e-5; gmin 1e-11 with rshunt 1e11; 1 ns code edges | 9 of the first 17; 16 of the first 49; 32 of the first 133 | no option clears them; each only moves them |
| the stopped run tt, +9 mV, sample 12 replayed with the code pins as PWL sources (no d_cosim, no bridges) | stops at 35.236 us (the full deck at 35.232 us), trouble at IREF; the same with itl4 = 40 and with gmin 1e-10; a replay of fafb13e's ss_3v0_m40, +9 mV, sample 4 stopped at the same time without KLU and with itl4 = 100 | the analog netlist alone stops: not the SAR's co-simulation |
| step bounded to 0.25 us (the deck now) | 13 of 166; the 12 corner runs of the design and of comp_input_mis_sized all end | kept: it takes about 15 % more iterations |

Of the 13 stops left, 8 come within 0.35 us of the first trial at +9 mV (7 at tt, 1 at
ss_3v0_m40): before the first trial C = 0 steers the coarse full scale to OUTN, which
sits near 0.3 V with the array's cascodes out of saturation, and the C = 32 trial swings
it up by about 1.2 V. The held SAR's reset state at mid-scale avoids that start (next
part). The other 5 stopped during the comparator's decision a few us after a later edge. The cause
inside ngspice's PSP (OSDI) devices was not found.

### With the held SAR (the redundancy issue)

The held SAR (section "The fine hold") starts the search at C = 32, so the first trial no
longer swings OUTN up from 0.3 V; the deck solves its operating point in that reset state.
Each row is SG13G2's population of 166 runs (`signoff sim -j 2 --out DIR
signoff/trim_sg13g2.toml sar`, or the sar stage of a whole run), or its first runs where the
row says so, on the deck as committed but for the row's change. The stops are
deterministic: the no-aid population was run twice, in two sessions, with the same 8 stops
at the same times, and the deck's 3 stops came at the same times in a population run
before the commit and in its clean-clone CI.

| run | stops of 166 | the stops |
|---|---|---|
| no aid (0.25 us bound, reltol 1e-3, KLU, rshunt 1e12) | 8 | ss_3v0_m40: -9 mV samples 1 (105.493 us, CMP), 18 (159.176 us, FBB2, a fine switch's gate drive), 34 (167.696 us, FBB1); +9 mV samples 24 (156.994 us, BB5, a coarse switch's gate drive), 40 (105.670 us, cause unrecorded). tt: -9 mV sample 31 (135.452 us, CMP); +9 mV samples 18 (105.606 us) and 39 (135.977 us), cause unrecorded |
| cshunt 0.1 fF | 2 of the first 39 (tt, +9 mV, samples 15 at 145.412 us and 23); stopped there | |
| cshunt 1 fF (the deck) | 3, all at ss_3v0_m40 | -9 mV sample 9 (146.542 us, FBB2), -9 mV sample 37 (150.408 us, cause unrecorded), +9 mV sample 30 (156.484 us, cause unrecorded) |
| cshunt 1 fF, reltol 1e-4, 1 us bound | 1 of the first 24 (tt, +9 mV, sample 8, 156.005 us); stopped there, 7,600 to 8,900 iterations a run | |
| cshunt 1 fF, reltol 1e-4, 0.5 us bound | 1 of the first 23 (tt, -9 mV, nominal, 168.914 us); stopped there | |
| xmu 0.4, 0.25 us bound | 3 of the first 22 (tt +9 mV nominal at 166.677 us, ss_3v0_m40 -9 mV nominal at 105.979 us); stopped there | |
| xmu 0.4, 1 us bound | 10 of the first 18; stopped there | |

Replayed alone, no-aid's tt +9 mV sample 18 ends with cshunt 1 fF, without trtol 7 for the
XSPICE devices, with xtrtol 3, with gear and with xmu 0.4; the deck's ss_3v0_m40 +9 mV sample
30 ends with reltol 1e-4, without xtrtol, with xtrtol 3 and with xmu 0.4, and stops with
itl4 = 30 and with gear. As before, an option that clears a stopped run stops others over
the population, so the deck keeps cshunt 1 fF, the fewest stops of the populations run,
and the 0.25 us bound: each looser bound tried stopped runs within the first 24. No run is
dropped and the samples stay 40: the three stops leave residual_offset_cold_mc open in
`signoff/pending` with what was tried.

**cshunt changes no verdict and no code.** The 155 runs that end both without the aid
(`signoff sim -j 2 --out build/exp/sg_A signoff/trim_sg13g2.toml sar`, the deck without its
cshunt line) and with it (the sar runs of the clean-clone CI at e5a3e26), compared by
`python3 scripts/compare_figures.py --limits signoff/trim_sg13g2.toml RUN_A RUN_B` (exit 1;
the 135 figures of the 11 runs that stopped in one of the two, and the mismatch rows of
values.csv, which the run without the aid did not write, are in one run only):

```
DIFF spec/sar/tt_vos_inj_-0.009_sample_33/post.log vdiff_mv: -0.140976 against -0.140968 (5.67e-05 relative)
DIFF spec/sar/ss_3v0_m40_vos_inj_-0.009_sample_26/post.log vdiff_mv: -0.0422089 against -0.0422072 (4.03e-05 relative)
DIFF spec/sar/ss_3v0_m40_vos_inj_0.009_sample_26/post.log vdiff_mv: -0.122246 against -0.122248 (1.64e-05 relative)
DIFF spec/sar/ss_3v0_m40_vos_inj_0.009_sample_4/post.log vdiff_mv: 0.158806 against 0.158808 (1.26e-05 relative)
DIFF spec/sar/ss_3v0_m40_vos_inj_-0.009_sample_25/post.log vdiff_mv: 0.166404 against 0.166406 (1.2e-05 relative)
DIFF spec/sar/tt_vos_inj_-0.009_sample_8/post.log vdiff_mv: 4.31252 against 4.31257 (1.16e-05 relative)
DIFF spec/sar/ss_3v0_m40_vos_inj_-0.009_sample_4/post.log vdiff_mv: 0.345653 against 0.345657 (1.16e-05 relative)
compare: 774 of 781 figures in both runs agree within 1e-05 relative or 1e-05 of the row's limit; 7 differ; 0 change a verdict; 135 in one run only
```

The seven that differ are V(OUTP) - V(OUTN), a bench figure with no row of its own, at
most 50 nV apart at the outputs (0.4 nV at the input), 2,500 times below the 128 uV that
the deck's tolerances resolve there. residual_uv, the codes and CMP agree in every run.

## The fine ladder's tail

The search at SG13G2 ss_3v0_m40, +9 mV, nominal, with the node voltages written
(the deck above with a rawfile, 54 to 70 us): the C = 56 trial at 55.07 us takes V(OUTP) -
V(OUTN) from +405 mV to +8.9 mV in 0.8 us, and then it creeps: 6.8 mV at 56.1 us, 3.3 at
58.1, 1.3 at 60.0, -0.4 at 62.1, -2.2 mV at 65.0 us, toward the -9.9 mV that it reads at
the end. The comparator crosses its trip point at 65.0 us, on the clock edge, so the SAR
reads CMP still high and keeps C = 56. The node that moves is VG, the fine ladder's gate
(the fine mirror's current flows in there): 1.3770 V at 55.0 us, 1.3596 V at 65.0 us,
still falling, while IREF and VC move by less than 0.7 mV from 56 to 65 us. The ladder's current follows
its taps, which sit at OUTN through the switches (F = 0); when the trial moves OUTN by
about 200 mV, VG, with all the ladder's gates on it, settles with a time constant of
several us. At 100 kHz the search then decides before the DAC has settled. A cascode
between the taps and the switches, or a stiffer drive of VG, would shorten the tail; it
is not built. The fine hold (section "The fine hold") undoes a coarse bit kept on such an
unsettled trial: the same runs now end at C = 55.

## Run cost

The cost report of the clean-clone CI at e5a3e26 (`python3 -m neptrim cost`), the sar stage:

| kit | runs | Newton iterations a run | in all | gmin steppings | step bound |
|---|---|---|---|---|---|
| SKY130 | 166, all end | 4,140 to 5,745, median 4,786 | 791,846 | 246 | 1 us |
| SG13G2 | 166, 3 stopped | 5,437 to 7,125, median 6,319 (the stopped ones too) | 1,041,164 | 332 | 0.25 us |

Every run is over section 5's 3,000. At 4323ac7 (F held at 0, the operating point solved
at C = 0, both kits bounded to 0.25 us) they took 873,846 and 931,083. SKY130's bound of
1 us gave the codes and residuals of the 0.25 us bound to 1e-5 in its six corner runs at
4,632 to 5,080 iterations against 5,429 to 5,997. SG13G2 stays at 0.25 us: every looser
bound tried stopped runs (section "The stops"), and its runs cost more with the hold and
cshunt (1,041,164 against 931,083). The pulse clock's edges, needed against the shim's time
reversal, cost about 10 time points each, and a 0.25 us bound alone at least 760 points of
the 190 us. The CI's minutes are in "Budgets: CI time, run time and area".

## The second computation

`scripts/check_residual.py` takes the search's final codes and V(OUTP) - V(OUTN) from
sar_end.txt, the dac benches' I(OUTP) and I(OUTN) at those codes (coarse from dac_coarse at
F = 0, fine from dac_fine at C = 0, added), and predicts V(OUTP) - V(OUTN) = 128 vos_inj -
100 kOhm (I(OUTP) - I(OUTN)). It fails beyond 10 mV at the outputs (78 uV at the input): a
factor of 2 in Ro or in a current, a swapped sense of vos_inj or of the currents, or a
coarse code off by one (50 mV) is caught; `tests/test_check_residual.py` holds each.

| kit | run | predicted | bench | difference (outputs, input-referred) |
|---|---|---|---|---|
| SKY130 | prototype at tt, +9 mV (C = 55, F = 93), dac files of the d945a9f CI | -5.455 mV | -2.170 mV | 3.29 mV, 25.7 uV |
| SKY130 | `signoff sim` at tt, +9 mV (C = 55, F = 78), dac files of the fafb13e CI at tt | 1.784 mV | 1.787 mV | 0.0038 mV, 0.029 uV |
| SKY130 | the same at -9 mV (C = 9, F = 70) | 1.851 mV | 1.854 mV | 0.0034 mV, 0.027 uV |
| SG13G2 | `signoff sim` at tt, +9 mV (C = 55, F = 77), dac files of the fafb13e CI at tt | 2.119 mV | 2.124 mV | 0.0055 mV, 0.043 uV |
| SG13G2 | the same at -9 mV (C = 9, F = 69) | 1.873 mV | 1.875 mV | 0.0022 mV, 0.017 uV |
| SKY130 | the clean-clone CI at e5a3e26 (the held SAR), tt, +9 mV (C = 55, F = 78), its own dac files | 1.784 mV | 1.787 mV | 0.0031 mV, 0.024 uV |
| SKY130 | the same at -9 mV (C = 9, F = 70) | 1.851 mV | 1.854 mV | 0.0032 mV, 0.025 uV |
| SG13G2 | the same CI, tt, +9 mV (C = 55, F = 77) | 2.119 mV | 2.120 mV | 0.0019 mV, 0.015 uV |
| SG13G2 | the same at -9 mV (C = 9, F = 69) | 1.873 mV | 1.875 mV | 0.0023 mV, 0.018 uV |

On the sar runs and the dac files of one run the two agree within 0.006 mV at the outputs
on both kits, before the hold and with it. The prototype's 3.29 mV (the first
row) compared a sar run on a later extraction (the shielded layout, `signoff extract`)
with dac files of the d945a9f layout; that run's I(OUTP), read with 0 V sense sources,
was 32.7 nA below the dac benches' at the same codes and I(OUTN) 0.2 nA above. The gap
was not traced further; the check's tests keep those files (10 mV tolerance, three times
the gap).

## DR-8

`scripts/dr8.sh KIT`: the tt sar run with a bench-side sink of 200 nA on OUTP at every
coarse code of 55 and above, so that the 54 to 55 step is 1.4 LSB, at vos_inj = +8.8 mV.
With the held SAR, on the tt +9 mV decks of the runs above (SKY130 the Spectre-mode run of
"SKY130: the HSPICE mode against the Spectre mode", SG13G2 the clean-clone CI at e5a3e26):

| kit | coarse_code | fine_code | residual_uv | before the hold (F = 0 in the coarse search) |
|---|---|---|---|---|
| SKY130 | 54 | 128 | 4.81 | C = 54, F = 127, 18.78 uV |
| SG13G2 | 54 | 128 | 12.19 | C = 54, F = 128, 12.25 uV |

On both kits the search ends below the enlarged step with a coarse residue of about 128
fine steps, about 1.25 coarse LSB, which the fine range from F = 0 (up to 2.13 coarse LSB
above the coarse decision with the hold) covers.

## comp_input_mis_sized

`tests/faults/comp_input_mis_sized.patch`, one for both kits: the comparator's input MA
(gate OUTP, both fingers) at 16 um against 8 um, in the layout (the patch teaches `strip`
a width a gate in the copy) and in comp.sch; DRC-clean and LVS-matched in the patched copy
on both kits. Its offset, measured with the comp bench's sweeps widened to +-60 mV in a
copy (the bench's +-12 mV finds no trip point): -38.7 mV (SKY130), -41.0 mV (SG13G2) at tt,
against 0.0 mV.

| kit | in the faults check | residual_offset under the fault |
|---|---|---|
| SKY130 | entered, caught (faults 6 of 6, clean-clone CI at fafb13e, and at e5a3e26 with the held SAR) | the row failed, as it must |
| SG13G2 | entered, caught (faults 6 of 6, clean-clone CI at 4323ac7, and at e5a3e26 with the held SAR) | 280.2 to 335.8 uV in the six corner runs (a patched copy, `signoff sim --samples 0`, the fenced layout and the 0.25 us step bound; with the 1 us bound the ss_3v0_m40 run at -9 mV stopped, and at fafb13e the one at +9 mV) |
