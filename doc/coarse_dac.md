# Coarse DAC: measured

## After the review repairs (dac_coarse, the bench of its own)

The coarse rows now read the `dac_coarse` bench, which walks the 64 coarse codes alone
with F = 0 (the third review, T-1), on the extracted trim with the fine mirror of the
repairs. Runs: `bash .ci/run` on a clean clone of main at 78e3756 (2026-12-23), its
`signoff run signoff/trim_KIT.toml`.

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| coarse_dnl, tt / ss_3v0_m40 / ff_3v6_85 | <= 0.5 LSB | 4.03e-05 / 3.47e-05 / 4.48e-05 | 1.16e-06 / 6.61e-07 / 3.56e-08 |
| coarse_dnl_mc, 40 samples | <= 0.5 LSB | 0.022 to 0.156 | 0.019 to 0.190 |
| coarse_lsb_na, tt (hand: IREF / 4 = 250 nA) | | 250.028 | 250.019 |
| thermo_unit_half, 40-sample DNL with the fault (faults check, dac_coarse alone) | must fail coarse_dnl_mc | 0.380 to 0.621, 17 of 40 over 0.5: caught | 0.372 to 0.722, 29 of 40 over 0.5: caught |

The sections below are the first measurement, on the single `dac` bench.

The coarse rows of the specification on the extracted top cell `trim` (bias and cdac),
both kits. Runs: `signoff run signoff/trim_sky130.toml` and `signoff run
signoff/trim_sg13g2.toml` in the work tree, 2026-12-23, after the last layout change of
this step (the figures are the `dac` bench's prints in
`build/signoff/trim_KIT/spec/dac/*/post.log`; the table is signoff's `spec/table.md`).

| row | limit | SKY130 worst | where | SG13G2 worst | where | state |
|---|---|---|---|---|---|---|
| coarse_dnl | <= 0.5 LSB | 4.48e-05 LSB | ff_3v6_85 | 6.69e-07 LSB | ss_3v0_m40 | met on both |
| coarse_dnl_mc | <= 0.5 LSB, 40 samples | 0.262 LSB | tt sample 17 | 0.139 LSB | tt sample 3 | met on both |

Beside the rows (the bench's analog figures):

| figure | SKY130 tt / ss_3v0_m40 / ff_3v6_85 | SKY130, 40 samples | SG13G2 tt / ss / ff | SG13G2, 40 samples |
|---|---|---|---|---|
| coarse_lsb_na (I(OUTP) step, endpoint average) | 250.028 / 250.021 / 250.035 nA | 247.86 to 254.04 nA | 250.019 / 250.014 / 250.024 nA | 247.97 to 253.11 nA |
| coarse_fs_ua (I(OUTP) at 63 minus at 0) | 15.752 / 15.751 / 15.752 uA | 15.61 to 16.00 uA | 15.751 / 15.751 / 15.752 uA | 15.62 to 15.95 uA |
| largest 40-sample DNL, 0 to 1 | 0.016 to 0.262 LSB | | 0.024 to 0.139 LSB | |

## The LSB against the hand value

IREF = 1 uA flows into the reference, four units of cs_unit's size, so each unit of the
array copies 1 uA / 4 = 250 nA, and one coarse LSB on OUTP is one unit: 250 nA, full scale
63 x 250 nA = 15.75 uA. The extracted top gives 250.028 nA (SKY130, tt) and 250.019 nA
(SG13G2, tt), 0.011 % and 0.008 % above the hand value; full scale 15.752 and 15.751 uA. A
factor of 2 (a reference of 2 or 8 units, or a segment wired twice) or a swapped sense
(a current falling with the code, which the measurement refuses) would show.

The nominal DNL is tiny because every segment is made of equal units at one drain
voltage: the switch pairs are sized to their segments (0.42 um of width a unit, at most
6.72 um), so each segment's drain sits at nearly the same voltage. The 40-sample DNL is
the units' mismatch: sigma(Vth) about 2 mV a unit (designs/trim/sizing_*.toml), about
1 % of Iu; the step from 15 to 16 or 47 to 48 swaps 31 units.

## The fault thermo_unit_half

`tests/faults/thermo_unit_half_KIT.patch` draws the first unit of segment D16A at half
width (0.42 um) in the layout generator and in the schematic; signoff's faults check
rebuilds the copy and runs spec:coarse_dnl_mc alone.

| kit | caught by | 40-sample DNL with the fault | samples over 0.5 |
|---|---|---|---|
| SKY130 | spec:coarse_dnl_mc | 0.356 to 0.607 LSB (worst tt sample 34) | 14 of 40 |
| SG13G2 | spec:coarse_dnl_mc | 0.417 to 0.632 LSB (worst tt sample 33) | 28 of 40 |

A trial of the same patch with `signoff sim ... dac` (a copy of the tree in a temporary folder, before
the last layout change) gave the corners too: SKY130 0.484 / 0.571 / 0.415 LSB at tt /
ss_3v0_m40 / ff_3v6_85, SG13G2 0.529 / 0.549 / 0.514 LSB; the largest step error sits at
code 16 in every run. So a half-width unit carries 0.43 to 0.58 of a unit's current here,
as the design review expected (DR-11).
