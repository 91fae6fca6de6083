# Residual offset: the search on the extracted trim

The two-level search of the search issue (architecture section 1, SAR; section 2, the
`sar` bench) on both kits: `verilog/sar.v`, its Icarus bench, the `sar` bench on the
extracted `trim` with the SAR in ngspice's d_cosim, the planted fault
comp_input_mis_sized, a second computation of the residual and the DR-8 run.

## The rows

`signoff sim signoff/trim_KIT.toml sar` (all corners, samples and `at` values: 166 runs a
kit) in the working tree of the commit that fenced the outputs' tracks and bounded the
sar deck's step to 0.25 us (sections "The code lines' tracks" and "The stops"), with
that commit's decks and layouts. The figures of the first sar commit (fafb13e) stand
after the table.

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| residual_offset (3 corners, +9 and -9 mV) | <= 100 uV | met: 16.51 uV (ss_3v0_m40, +9 mV); 6 values 13.96 to 16.51 | met: 78.19 uV (tt, +9 mV, C = 56, F = 0); 6 values 14.54 to 78.19 |
| residual_offset_mc (40 samples at tt, +9 and -9 mV) | <= 100 uV | met: 31.18 uV (sample 16, +9 mV); 80 values from 0.50 | open: 10 of 80 runs stop on "timestep too small"; the 70 that end give at most 81.25 uV (sample 33, +9 mV) |
| residual_offset_cold_mc (40 samples at ss_3v0_m40) | <= 100 uV | met: 31.45 uV (sample 16, +9 mV); 80 values from 0.25 | open: 3 of 80 runs stop likewise; the 77 that end give at most 80.41 uV (sample 33, +9 mV) |

The open rows stand in `signoff/pending` with these figures. At fafb13e (1 us step bound,
the tracks not fenced) the rows read: SKY130 16.17, 36.97 and 35.74 uV; SG13G2 77.35 uV,
and 13 and 15 of 80 stopped with at most 88.09 and 76.86 uV from the runs that ended.

At -9 mV the search ends at C = 9 on both kits at every corner (F = 68 to 70). At +9 mV it
ends at C = 55 (SKY130 at all three corners, F = 78 at tt; SG13G2 at ff, F = 77) or keeps
the trial C = 56 and drops every fine trial: F = 0, V(OUTP) - V(OUTN) = -10.01 mV at tt
and -9.90 mV at ss_3v0_m40 on SG13G2, 78.19 and 77.35 uV. That is the third review's T-7
case (an end at F = 0 is a normal end, not a rail), larger than the review's 16 uV. Its
cause is the fine DAC's settling, not the comparator (section "The fine ladder's tail").
Of the mismatch runs at +9 mV that ended, 28 of 71 end so on SG13G2 (tt and ss_3v0_m40),
and 4 of 160 mismatch runs on SKY130 (samples 32 and 40 at +9 mV, at tt and ss_3v0_m40).

## The bench

| part | what |
|---|---|
| SAR | `verilog/sar.v`, Icarus image `build/verilog/sar_bench` (READY_CLOCKS = 4; the product's image has 256), in d_cosim through ngspice's `ivlng` shim |
| clock | VCLK, an analog pulse, 100 kHz, rising edges at 5 + 10 k us with 100 ns edges, read by an adc_bridge at vdd/2 |
| reset | released at 3 us, with supply and bias settled (the operating point) |
| codes | dac_bridges with 10 ns edges, each behind a 0 V source onto the pin |
| amplifier | each output a source at VCM +- 64 vos_inj (VOS = `{vos_inj}`) behind 100 kOhm; common-mode feedback an integrator (1 mA/V into 100 pF, about 1.6 MHz) holding the outputs' mean at VCM = vdd/2 |
| load | 50 fF on CMP |
| run | `tran 1u 190u 0 0.25u`: done on the 18th rising edge (175 us); sar_end.txt at 190 us; the step bounded to 0.25 us (section "The stops") |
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
"cause unrecorded". SKY130 (BSIM4) runs the same deck and never stops. What was run, on
the extracted trim of the fenced layout unless named:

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
it up by about 1.2 V. A reset state at mid-scale would avoid that start; it is not built.
The other 5 stop during the comparator's decision a few us after a later edge. The cause
inside ngspice's PSP (OSDI) devices was not found.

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
is not built. The rows stay met (78.19 uV at most at the corners, 81.25 uV over the
samples that end), with this tail in them.

## Run cost

| kit | Newton iterations a run (signoff sim) | analysis time a run | budget (section 5) |
|---|---|---|---|
| SKY130 | 4,419 to 5,789, median 5,280 (all 166 runs; 873,846 in all) | 10.4 to 23.2 s, median 15.7 s (8 runs on 8 cores) | 3,000: over |
| SG13G2 | 4,897 to 6,499, median 5,884 (the 153 runs that ended; 931,083 in all, with the stopped ones) | 8.7 to 43.7 s, median 29.9 s (all 166, the stopped ones too; 8 runs on 8 cores) | 3,000: over |

With the 1 us step bound (fafb13e) they took 3,853 to 5,227 (SKY130) and 3,859 to 6,076
(SG13G2). Neither the issue's seconds (15 s SKY130, 25 s SG13G2; the medians above were
measured with all 8 cores busy) nor the count budget of 3,000 holds: the pulse clock's
edges, needed against the shim's time reversal, cost about 10 time points each, and the
0.25 us bound at least 760 points of the 190 us. The CI's figures (41.46 minutes wall at 4323ac7) are in "Budgets: CI
time, run time and area".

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

| kit | in the faults check | residual_offset under the fault |
|---|---|---|
| SKY130 | entered, caught (faults 6 of 6, clean-clone CI at fafb13e) | the row failed, as it must |
| SG13G2 | entered, caught (faults 6 of 6, clean-clone CI at 4323ac7) | 280.2 to 335.8 uV in the six corner runs (a patched copy, `signoff sim --samples 0`, the fenced layout and the 0.25 us step bound; with the 1 us bound the ss_3v0_m40 run at -9 mV stopped, and at fafb13e the one at +9 mV) |
