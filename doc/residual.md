# Residual offset: the search on the extracted trim

The two-level search of the search issue (architecture section 1, SAR; section 2, the
`sar` bench) on both kits: `verilog/sar.v`, its Icarus bench, the `sar` bench on the
extracted `trim` with the SAR in ngspice's d_cosim, the planted fault
comp_input_mis_sized, a second computation of the residual and the DR-8 run.

## The rows

`signoff sim signoff/trim_KIT.toml sar` (all corners, samples and `at` values: 166 runs a
kit) on the sources of commit fafb13e, run in the working tree before that commit with the
same decks and layouts.

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| residual_offset (3 corners, +9 and -9 mV) | <= 100 uV | met: 16.17 uV (ss_3v0_m40, -9 mV); 6 values 12.90 to 16.17 | met: 77.35 uV (ss_3v0_m40, +9 mV, C = 56, F = 0); 6 values 14.54 to 77.35 |
| residual_offset_mc (40 samples at tt, +9 and -9 mV) | <= 100 uV | met: 36.97 uV (sample 31, -9 mV); 80 values from 1.45 | open: 13 of 80 runs stop on "timestep too small"; the 67 that end give at most 88.09 uV (sample 38, +9 mV) |
| residual_offset_cold_mc (40 samples at ss_3v0_m40) | <= 100 uV | met: 35.74 uV (sample 31, +9 mV); 80 values from 2.31 | open: 15 of 80 runs stop likewise; the 65 that end give at most 76.86 uV (sample 27, +9 mV) |

The open rows stand in `signoff/pending` with these figures.

At every corner the search ends where the design review expects: C = 55 at +9 mV and C =
9 at -9 mV (SKY130: F = 78 at +9 mV, 69 or 70 at -9 mV, at all three corners), except SG13G2 at ss_3v0_m40 and +9
mV, which kept the trial C = 56 and then dropped every fine trial: F = 0, V(OUTP) - V(OUTN)
= -9.90 mV, 77.35 uV. That is the third review's T-7 case (an end at F = 0 is a normal end,
not a rail), larger than the review's 16 uV: CMP was still high at the decision, 10 us after
the C = 56 trial took V(OUTP) - V(OUTN) below zero. Whether the comparator's band or its
delay held it there was not separated by a run. On SG13G2, 42 of the 71 mismatch runs at
+9 mV that ended (tt and ss_3v0_m40) end at C = 56 and F = 0 in the same way (on SKY130, 1
of 160 mismatch runs ends at F = 0, at C = 10 and -9 mV).

## The bench

| part | what |
|---|---|
| SAR | `verilog/sar.v`, Icarus image `build/verilog/sar_bench` (READY_CLOCKS = 4; the product's image has 256), in d_cosim through ngspice's `ivlng` shim |
| clock | VCLK, an analog pulse, 100 kHz, rising edges at 5 + 10 k us with 100 ns edges, read by an adc_bridge at vdd/2 |
| reset | released at 3 us, with supply and bias settled (the operating point) |
| codes | dac_bridges with 10 ns edges, each behind a 0 V source onto the pin |
| amplifier | each output a source at VCM +- 64 vos_inj (VOS = `{vos_inj}`) behind 100 kOhm; common-mode feedback an integrator (1 mA/V into 100 pF, about 1.6 MHz) holding the outputs' mean at VCM = vdd/2 |
| load | 50 fF on CMP |
| run | `tran 1u 190u 0 1u`: done on the 18th rising edge (175 us); sar_end.txt at 190 us |
| tolerances | reltol 1e-3 (the default), trtol 7 for the XSPICE devices too (`set xtrtol=7`); SG13G2 also KLU and rshunt 1e12, as its dac decks |
| measurement | `python3 -m neptrim measure sar`: residual_uv, vdiff_mv, coarse_code, fine_code, cmp_final; fails a search that did not finish (done low) or ended at C = 0, C = 63 or F = 255, and a pin at neither rail |

`tests/test_sar_bench.py` runs the netlisted deck of each kit on an ideal trim (ideal
sinks, an ideal comparator) for +9 and -9 mV and compares the codes, V(OUTP) - V(OUTN)
and residual_uv with a model of the search on the bench's amplifier written in the test:
the bench's sense, its bit order (d_cosim takes each vector MSB first) and its amplifier.
`tests/test_sar_verilog.py` runs the Icarus bench `verilog/tb/sar_tb.v`: 13,080 checks on
the bench image and on the product's, every coarse target and 102 fine targets with an
ideal and a hysteresis comparator (1,039 of the 6,528 hysteresis ends at F = 0), the ready
delay counted in clocks (DR-7: the first trial on the READY_CLOCKS-th rising edge, done on
the READY_CLOCKS + 14th), a reset in the fine search and an end at F = 0 (T-7); three
deliberate test bugs patched into copies of sar.v make it fail.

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
band on the CMP bridge 0 of 19. The deck keeps reltol 1e-3, rshunt 1e12 and no gmin change;
the rows stay open.

## Run cost

| kit | Newton iterations a run (signoff sim) | analysis time a run | budget (section 5) |
|---|---|---|---|
| SKY130 | 3,853 to 5,227, median 4,544 (all 166 runs) | 8.5 to 25.8 s, median 14.0 s (3 runs on 3 cores, beside SG13G2's 5 and other runs) | 3,000: over |
| SG13G2 | 3,859 to 6,076, median 4,931 (the 138 runs that ended) | 13.1 to 46.4 s, median 28.5 s (all 166, the stopped ones too; 5 runs on 5 cores) | 3,000: over |

Neither the issue's seconds (15 s SKY130, 25 s SG13G2; the medians above were measured on
a loaded host and are not a clean reading) nor the count budget of 3,000 holds: the pulse clock's edges, needed against the shim's time reversal, cost
about 10 time points each. The CI's figures are in "Budgets: CI time, run time and area".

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

On the sar runs of `signoff sim` and the dac files of the fafb13e CI (same sources) the
two agree within 0.006 mV at the outputs on both kits. The prototype's 3.29 mV (the first
row) compared a sar run on a later extraction (the shielded layout, `signoff extract`)
with dac files of the d945a9f layout; that run's I(OUTP), read with 0 V sense sources,
was 32.7 nA below the dac benches' at the same codes and I(OUTN) 0.2 nA above. The gap
was not traced further; the check's tests keep those files (10 mV tolerance, three times
the gap).

## DR-8

`scripts/dr8.sh KIT`: the tt sar run with a bench-side sink of 200 nA on OUTP at every
coarse code of 55 and above, so that the 54 to 55 step is 1.4 LSB, at vos_inj = +8.8 mV.

| kit | coarse_code | fine_code | residual_uv |
|---|---|---|---|
| SKY130 | 54 | 127 | 18.78 |
| SG13G2 | 54 | 128 | 12.25 |

On both kits the search ends below the enlarged step with a coarse residue of about 127
fine steps, about 1.2 coarse LSB, which the fine range covers from F = 0.

## comp_input_mis_sized

`tests/faults/comp_input_mis_sized.patch`, one for both kits: the comparator's input MA
(gate OUTP, both fingers) at 16 um against 8 um, in the layout (the patch teaches `strip`
a width a gate in the copy) and in comp.sch; DRC-clean and LVS-matched in the patched copy
on both kits. Its offset, measured with the comp bench's sweeps widened to +-60 mV in a
copy (the bench's +-12 mV finds no trip point): -38.7 mV (SKY130), -41.0 mV (SG13G2) at tt,
against 0.0 mV.

| kit | in the faults check | residual_offset under the fault (clean-clone CI at fafb13e) |
|---|---|---|
| SKY130 | entered, caught (faults 6 of 6) | the row failed, as it must |
| SG13G2 | not entered (`plan:trim_sg13g2:fault/comp_input_mis_sized` in `signoff/pending`) | 280.2 to 335.8 uV in five of six runs; the sixth (ss_3v0_m40, +9 mV) stopped on "timestep too small", so the row errored and signoff's faults check saw no pass-to-fail; with gmin 1e-11 and rshunt 1e11 that run stopped too |
