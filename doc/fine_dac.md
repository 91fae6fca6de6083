# Fine DAC: measured

## After the review repairs: the fine mirror held to its ratio

The third review (T-2) found the fine full scale 6 to 13 % above its design value of 2.5
coarse LSB: the first fine mirror (a third PMOS of the VC mirror, l = 4 um) sourced 1.37
to 1.44 uA for 1.25 uA, because the uncascoded leg that fed it sank 1.05 to 1.18 uA for
1 uA and its output sat at another drain voltage than its input. Now the fine leg is five
cascoded units of the bias's reference array (cs_ref, 3 x 3 sites in common centroid),
sinking 5 Iu at the units' own Vds from the diode of a PMOS mirror of l = 20 um, whose
output feeds the ladder's bias diode (sizing table, [bias], with the hand figures). On
SKY130 the output is 4.25 % wider than the input, because the ladder there passes 0.482
of its diode's current, not 0.5.

Runs: `bash .ci/run` on a clean clone of main at 78e3756 (2026-12-23; its signoff runs,
`signoff run signoff/trim_KIT.toml`, both ended SIGNOFF OPEN with lock, drc, lvs, pex
and faults passing); figures are the `dac_coarse` and `dac_fine` benches' prints in
`build/signoff/trim_KIT/spec/BENCH/*/post.log`. `make sizing` gives the mirror alone.

| figure | SKY130 | SG13G2 | limit or design value |
|---|---|---|---|
| fine mirror, IF / (5 Iu), `make sizing`, every corner at 3.0 V and 3.6 V | 1.0423 to 1.0515 | 1.0006 to 1.0015 | design 1.0425 (SKY130), 1 (SG13G2), within 3 % |
| fine_steps (nonpositive steps), tt / ss_3v0_m40 / ff_3v6_85 | 0 / 0 / 0 | 0 / 0 / 0 | <= 0 |
| fine_steps_mc, 40 samples | 0 in every sample | 0 in every sample | <= 0 |
| overlap (fine_fs_coarse_lsb), tt / ss / ff | 2.516 / 2.497 / 2.530 | 2.506 / 2.509 / 2.505 | 2 to 4; design 2.5 within 5 % |
| overlap_mc, 40 samples | 2.472 to 2.554 (sigma 0.021) | 2.478 to 2.523 (sigma 0.011) | 2 to 4 |
| fine_lsb_na, tt / ss / ff | 2.467 / 2.448 / 2.481 nA | 2.457 / 2.460 / 2.456 nA | hand 2.441 nA, within 5 % at tt |
| fine_lsb_na, 40 samples | 2.407 to 2.506 nA | 2.409 to 2.486 nA | |
| fine_min_step_na, tt / ss / ff | 2.341 / 2.301 / 2.363 nA | 1.841 / 1.659 / 1.940 nA | |
| fine_min_step_na, 40 samples | 2.213 to 2.388 nA | 0.951 to 2.247 nA | |
| fine_msb_step_lsb (127 to 128), tt / ss / ff | 3.626 / 3.870 / 3.465 | 0.749 / 0.674 / 0.790 | |
| fine_msb_step_lsb, 40 samples | 3.243 to 3.993, sigma 0.217 | 0.386 to 1.062, sigma 0.150 | hand sigma 0.20 (SKY130), 0.15 (SG13G2) |
| coarse_dnl (dac_coarse), tt / ss / ff | 4.03e-05 / 3.47e-05 / 4.48e-05 | 1.16e-06 / 6.61e-07 / 3.56e-08 | <= 0.5 LSB |
| coarse_dnl_mc, 40 samples | 0.022 to 0.156 | 0.019 to 0.190 | <= 0.5 LSB |

fine_lsb_na against the hand value: the ladder's total is the diode's current times its
share, so one fine LSB is IF x share / 256: SKY130 1.303 uA x 0.482 / 256 = 2.453 nA,
SG13G2 1.25 uA x 0.503 / 256 = 2.456 nA (IF and the share from `make sizing`); the
extracted top gives 2.467 and 2.457 nA at tt, 0.6 % and 0.04 % from these and 1.1 % and
0.6 % from the plan's 2.5 Iu / 256 = 2.441 nA. A factor of 2 or a swapped sense would
show. The 127 to 128 step's spread over the samples against the hand sigma: 0.217 LSB
against 0.20 (SKY130), 0.150 against 0.15 (SG13G2).

The fault fine_msb_half now names spec:overlap on both kits, as the specification's
fault table does, and signoff's faults check caught it on both (the same runs):

| kit | overlap with the fault, tt / ss_3v0_m40 / ff_3v6_85 | fine_steps with the fault |
|---|---|---|
| SKY130 | 1.849 / 1.811 / 1.879 (every corner under 2) | 1 at every corner |
| SG13G2 | 1.844 / 1.841 / 1.846 (every corner under 2) | 1 at every corner |

The sections below are the first measurement of the fine DAC, before these repairs
(the single `dac` bench and the first fine mirror); their figures stand as measured then.

## The first measurement

The fine rows of the specification on the extracted top cell `trim` (bias, cdac and fdac),
both kits. Runs: `signoff run signoff/trim_sg13g2.toml` and `signoff run
signoff/trim_sky130.toml` in the work tree, 2026-12-23, after the last layout change of
this step (the figures are the `dac` bench's prints in
`build/signoff/trim_KIT/spec/dac/*/post.log`; the table is signoff's `spec/table.md`).

| row | limit | SKY130 worst | where | SG13G2 worst | where | state |
|---|---|---|---|---|---|---|
| fine_steps | <= 0 of 255 | 0 | every corner | 0 | every corner | met on both |
| fine_steps_mc | <= 0, 40 samples | 0 | every sample | 0 | every sample | met on both |
| overlap | 2 to 4 coarse LSB | 2.502 | ff_3v6_85 | 2.782 | ff_3v6_85 | met on both |
| overlap_mc | 2 to 4, 40 samples | 2.474 | tt sample 1 | 2.741 | tt sample 13 | met on both |
| coarse_dnl, coarse_dnl_mc | <= 0.5 LSB | 4.48e-05; 0.173 (sample 39) | ff_3v6_85 | 8.58e-07 (ff_3v6_85); 0.187 (sample 28) | | still met on both |

Beside the rows (the bench's analog figures):

| figure | SKY130 tt / ss_3v0_m40 / ff_3v6_85 | SKY130, 40 samples | SG13G2 tt / ss / ff | SG13G2, 40 samples |
|---|---|---|---|---|
| fine_lsb_na ((I(255) - I(0)) / 255 on OUTP) | 2.583 / 2.704 / 2.453 nA | 2.421 to 2.771 nA | 2.769 / 2.830 / 2.728 nA | 2.676 to 2.845 nA |
| fine_min_step_na (least of the 255 steps) | 2.451 / 2.537 / 2.335 nA | 2.306 to 2.611 nA | 2.047 / 1.859 / 2.137 nA | 1.545 to 2.574 nA |
| fine_min_step_code | 2 / 1 / 4 | 1 to 8 | 128 / 128 / 128 | 32 to 128 |
| fine_msb_step_lsb (the 127 to 128 step) | 3.610 / 3.818 / 3.467 | 3.194 to 3.989 LSB, sigma 0.182 LSB | 0.739 / 0.657 / 0.784 | 0.560 to 1.033 LSB, sigma 0.118 LSB |
| fine_fs_coarse_lsb | 2.634 / 2.758 / 2.502 | 2.474 to 2.834 | 2.824 / 2.886 / 2.782 | 2.741 to 2.904 |

On SKY130 the least step is near code 0 and the 127 to 128 step is about 3.6 LSB: the
kit's models give leg 1 a 1.05 % larger share than half with no mismatch (`make sizing`,
leg1_share 0.5053), and the smaller legs less than theirs, so the ladder's systematic
error widens the steps where the large legs switch. On SG13G2 leg 1's share is 0.4995 and
the 127 to 128 step is the least one in most samples.

## The fine LSB against the hand value (DR-4)

The ladder's total is the diode's current times their conductance ratio, one unit against
the diode's two: 1.25 uA / 2 = 0.625 uA = 2.5 Iu, so the hand value of one fine LSB is
0.625 uA / 256 = 2.441 nA. The extracted top gives 2.583 nA (SKY130, tt) and 2.769 nA
(SG13G2, tt), 6 % and 13 % above. `make sizing` accounts for it: the fine mirror MP3
sources 1.373 uA (SKY130) and 1.410 uA (SG13G2) into a source at the diode's voltage,
not 1.25 uA (its drain sits near 1.4 V, so its Vsd of about 1.9 V is larger than MP1's,
and the leg that feeds MP1 has no cascode), and with the diode fed 1.25 uA the ladder
carries 602.5 nA (SKY130, 0.964 of the ideal) and 628.3 nA (SG13G2, 1.005). So 1.373 uA x
0.482 / 256 = 2.585 nA and 1.410 uA x 0.503 / 256 = 2.769 nA, as measured. A factor of 2
(a diode of one unit or of four, a ladder of two units' conductance) or a swapped sense
(refused by the measurement) would show. The fine full scale in coarse LSB is 2.50 to 2.90
over corners and samples on both kits, inside the overlap row's 2 to 4.

## The first split's sigma against the 40 samples (DR-5, M-3)

| | SKY130 | SG13G2 |
|---|---|---|
| unit | 4 series fingers of 3 x 20 um, 240 um2 | 6 series fingers of 3 x 20 um, 360 um2 |
| first split, 1 sigma, by hand (sizing table [ladder]) | 0.079 % | 0.058 % |
| the 127 to 128 step, 1 sigma, by hand (256 x the split) | 0.20 LSB | 0.15 LSB |
| the 127 to 128 step over the 40 samples (fine_msb_step_lsb) | 3.194 to 3.989 LSB, sigma 0.182 LSB | 0.560 to 1.033 LSB, sigma 0.118 LSB |
| margin to a zero step, by hand | 4.9 sigma | 6.7 sigma |

## The fault fine_msb_half

`tests/faults/fine_msb_half.patch` draws leg 1's two units (L1A, L1B) at half width in the
layout generator and in the schematic (`ladder_unit_half`); signoff's faults check
rebuilds the copy and runs spec:overlap.

| kit | caught by (signoff's faults check) | overlap with the fault | fine_steps with the fault |
|---|---|---|---|
| SKY130 | spec:overlap | 1.936 / 2.001 / 1.858 at tt / ss_3v0_m40 / ff_3v6_85 (2 of 3 outside) | 1 at every corner: the 127 to 128 step -165 / -179 / -152 nA |
| SG13G2 | spec:fine_steps (spec:overlap does not catch it) | 2.078 / 2.119 / 2.051, inside the row at every corner | 1 at every corner: the 127 to 128 step -90.5 / -91.4 / -89.9 fine LSB |

The SKY130 corners of both rows come from `signoff sim signoff/trim_sky130.toml dac
--samples 0` on a copy of the tree with the patch applied and the layouts and netlists
remade; the SG13G2 figures are the prints of signoff's faults check with `fails =
"spec:overlap"` (build/signoff/trim_sg13g2/faults/fine_msb_half), which failed that
check: no item of spec:overlap went from pass to fail. The architecture expects the fault
to fail overlap because it assumes a fine full scale of 2.5 coarse LSB (3/4 of it is
1.9); on SG13G2 the full scale is 2.78 to 2.89 (the fine mirror sources 1.41 uA, not 1.25
uA, see above), and 3/4 of that stays above 2. The SG13G2 fault therefore names
spec:fine_steps, which it fails at every corner; the overlap row does not catch this
fault on SG13G2, and that stays written here as a miss against the plan. The ladder's total drops to 3/4, as the plan says, and leg 1 now carries a
third of it, so the 127 to 128 step falls by a sixth of the total: fine_steps fails
too. At ss_3v0_m40 the fine full scale with the fault sits at 2.001, just inside the row,
because the fine mirror's current is highest there (1.44 uA).

## Where the legs' ends sit

Every switch of fdac is on in its linear region, and all are alike (0.84 um wide), so a
leg's end sits at its output less the switch's drop, about 3 mV at most (by hand: the
MSB's 0.33 uA through about 10 kOhm). With OUTP = OUTN, as the dac bench holds them, all
ends sit within that of one potential. During a search a leg's end follows its output;
the ladder's top fingers are saturated, so a leg's share moves little: `make sizing`
(benches/sizing/ladder_KIT.spice) moves all ends together from 1.15 V to 2.15 V and reads
leg 1's share moving 89 to 99 ppm per volt (SKY130) and 60 to 66 ppm per volt (SG13G2)
over the three corners, at most 0.001 % over the 0.1 V or less that the outputs part by
during the fine search, against the 0.39 % that closes the 127 to 128 step. The
termination's current goes to OUTN through a switch alike to the others, always on.

## Simulating it

- The deck's one DC sweep takes one point a code on SKY130 (320 points). On SG13G2 the
  models need two a code, the bits ramping between codes: with every bit of a code switched
  in one step, the DC sweep fell back to gmin stepping at 255 of the 256 fine codes (one
  run at tt, beside two others, took 264 s); with two points a code, once at tt.
- On SG13G2 the deck also sets `.options klu`. At -40 C the default solver spent 39 of 44 s
  of a five-point trial sweep factoring the matrix, KLU 0.1 s; on the whole sweep at tt the
  two solvers' currents agree to 1e-13 A (the written files' last digit). Without it one
  run at ss_3v0_m40 would take longer than signoff's 30 minutes a run.
- KLayout's LVS deck for SG13G2 (`make lvs-klayout`) matches the ladder on its own in its
  deep mode, but inside fdac and trim the ladder's circuit did not pair in deep mode
  (devices of the series units S1 and S2 reported as mismatched) while the flat mode
  matches both, 212 and 495 devices; the Makefile compares fdac and trim flat. Netgen
  (signoff's LVS) matches every cell.
