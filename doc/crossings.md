# Crossings of the specification's ranges

The specification's corners pair the slow process with the low supply and the cold end
(ss_3v0_m40) and the fast process with the high supply and the hot end (ff_3v6_85). A
block can rest at any pairing the ranges allow, so each bench is run once, outside CI, at
the crossings: ss at -40 C and 3.6 V, ff at 85 C and 3.0 V, and the kits' sf and fs at
27 C and 3.3 V. The limits are the rows' own.

Run: `bash scripts/crossings.sh KIT BENCH` for KIT sky130, sg13g2 and BENCH dac_coarse,
dac_fine, sar (`make crossings KIT=... BENCH=...` runs the same after `make layouts
netlists`), on the extracted `trim` of this issue's working tree (2026-12-25). ss and ff:
`signoff sim --corner ss_3v0_m40 --at vdd=3.6` and `--corner ff_3v6_85 --at vdd=3.0`; sf
and fs: signoff's tt deck with the kit's sf or fs MOS models in place of tt
(`scripts/corner_deck.py`), run by hand as signoff runs it (SKY130 in the HSPICE mode,
SG13G2 with the kit's `.spiceinit`) and measured by the bench's own measurement. Nominal
models: the crossings hold no mismatch sample. Run folders: `build/crossings/KIT/BENCH/`.

## dac_coarse (coarse_dnl, limit 0.5 LSB)

| crossing | SKY130 DNL / LSB / full scale | SG13G2 DNL / LSB / full scale |
|---|---|---|
| ss, -40 C, 3.6 V | 0.000044 LSB / 250.04 nA / 15.752 uA | 0.000024 LSB / 249.98 nA / 15.749 uA |
| ff, 85 C, 3.0 V | 0.000037 / 250.02 / 15.752 | 0.000019 / 249.98 / 15.749 |
| sf, 27 C, 3.3 V | 0.000041 / 250.03 / 15.752 | 0.000021 / 249.98 / 15.749 |
| fs, 27 C, 3.3 V | 0.000040 / 250.03 / 15.752 | 0.000021 / 249.98 / 15.749 |

Met at every crossing. Without mismatch the coarse steps are equal to 5e-5 LSB; the row's
margin lies in mismatch (coarse_dnl_mc, "Coarse DAC: measured").

## dac_fine (fine_steps, limit 0 steps that do not rise; overlap, 2 to 4 coarse LSB)

| crossing | SKY130 steps <= 0 / smallest step / full scale / 127 to 128 step | SG13G2 steps <= 0 / smallest step / full scale / 127 to 128 step |
|---|---|---|
| ss, -40 C, 3.6 V | 0 / 2.321 nA / 2.519 coarse LSB / 3.877 LSB | 0 / 1.631 nA / 2.510 / 0.663 |
| ff, 85 C, 3.0 V | 0 / 2.346 / 2.513 / 3.455 | 0 / 1.860 / 2.503 / 0.758 |
| sf, 27 C, 3.3 V | 0 / 2.340 / 2.514 / 3.630 | 0 / 1.787 / 2.505 / 0.728 |
| fs, 27 C, 3.3 V | 0 / 2.343 / 2.518 / 3.623 | 0 / 1.784 / 2.505 / 0.726 |

Met at every crossing: no fine step at or under zero, the full scale 2.50 to 2.52 coarse
LSB, inside 2 to 4 and within 1 % of its design value of 2.5. The 127 to 128 step stays
where the signoff corners put it ("Fine DAC: measured": 3.47 to 3.87 LSB on SKY130, where
the ladder's first leg passes 1.05 % over half; 0.67 to 0.79 LSB on SG13G2).

## sar (residual_offset, limit 100 uV), vos_inj = -9 mV and +9 mV

| crossing | SKY130 -9 mV | SKY130 +9 mV | SG13G2 -9 mV | SG13G2 +9 mV |
|---|---|---|---|---|
| ss, -40 C, 3.6 V | 15.11 uV (C = 9, F = 70) | 14.05 uV (55, 78) | 14.98 uV (9, 69) | 13.05 uV (55, 78) |
| ff, 85 C, 3.0 V | 13.98 (9, 70) | 13.78 (55, 78) | 18.37 (9, 68) | 78.61 (56, 0) |
| sf, 27 C, 3.3 V | 14.41 (9, 70) | 13.75 (55, 78) | 14.56 (9, 69) | 78.12 (56, 0) |
| fs, 27 C, 3.3 V | 18.22 (9, 69) | 17.84 (55, 77) | 14.74 (9, 69) | stopped: see below |

Every search that ran ends under 100 uV, at codes inside the ranges. SKY130: all eight
met. SG13G2: seven of eight measured and met; three of its +9 mV searches end at C = 56,
F = 0 with 78 uV, the end that the fine ladder's slow settling gives at the signoff
corners too ("Residual offset: the search on the extracted trim", section "The fine
ladder's tail"): inside the row, with 22 uV to spare.

SG13G2 at fs, +9 mV: the run stopped with ngspice's "timestep too small" at 35.24 us,
near the search's first trial at +9 mV, where 8 of the 13 stopped sar runs at the signoff
corners and samples stop ("Residual offset: the search on the extracted trim", section
"The stops"). The case is a listed miss, named in SG13G2's residual_offset_mc row of `signoff/pending`
(the stops' row): the row is not measured by the signoff deck at this crossing. The same deck with reltol = 1e-4 in place of 1e-3 (a second run, not
signoff's deck; `build/crossings/sg13g2/sar/fs/try_reltol/`) ran to the end: 78.26 uV,
C = 56, F = 0. Nothing was mended: the stop's cause is not found, and a mid-scale start of
the SAR, which would avoid the state in which 8 of the 13 stops fall, is not built.

## comp (design figures)

Run at c1fcb8b's design on the extracted `comp` ("Comparator: drawn, extracted and
measured", section "Crossings of the specification's ranges"): hysteresis 2.86 to
3.90 mV, delay 0.887 to 0.983 us, current 7.25 to 9.16 uA at the four crossings on both
kits, inside the comp rows' 2 to 5 mV, 1 us and 10 uA. Not run again in this issue.

## supply

Not run at the crossings: the supply rows hold at vdd = 3.6 V only, which the ss crossing
shares with the ff corner; `signoff sim ... supply` reads them at tt, ss_3v0_m40 and
ff_3v6_85 at 3.6 V ("Supply current: the supply bench on the extracted trim").

## What stands

| kit | bench | crossings run | met | listed |
|---|---|---|---|---|
| SKY130 | dac_coarse, dac_fine | 4 each | 4 each | none |
| SKY130 | sar | 8 | 8 | none |
| SG13G2 | dac_coarse, dac_fine | 4 each | 4 each | none |
| SG13G2 | sar | 8 | 7 | fs, +9 mV: the signoff deck stopped on "timestep too small" |
