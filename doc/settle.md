# Settling: the settle bench on the extracted trim

The `settle` bench (architecture section 2) steps the codes as the search does, on the
extracted `trim` with the sar bench's amplifier at +9 mV injected, and reads V(OUTP) -
V(OUTN) 9 us after each edge against its settled value, an operating point at the same
codes. The rows are the project's own and binding: settle_coarse <= 5 mV (0.1 coarse LSB
at the outputs) and settle_fine <= 0.25 mV (half a fine LSB), at every corner.

## The rows

`signoff sim -j 3 --out DIR signoff/trim_KIT.toml settle` on the working tree of the
settling issue (the decks and layouts of e5a3e26 with the settle bench added); the
clean-clone CI at fbbbd6d gave the same figures to the last digit printed, SKY130 SIGNOFF
PASS and SG13G2 SIGNOFF OPEN on residual_offset_cold_mc alone.

| row | limit | SKY130 | SG13G2 |
|---|---|---|---|
| settle_coarse | <= 5 mV | met: 0.197 mV (ss_3v0_m40); 0.179 to 0.197 | met: 1.198 mV (ss_3v0_m40); 0.446 to 1.198 |
| settle_fine | <= 0.25 mV | met: 0.0327 mV (ff_3v6_85); 0.0182 to 0.0327 | met: 0.0606 mV (ff_3v6_85); 0.0338 to 0.0606 |

At every corner of both kits the largest coarse error is the step C 32 to 16 (V(OUTP) -
V(OUTN) from 1.17 to 1.97 V, OUTN to its lowest) and the largest fine error the step F 128
back to 34. The design is not changed: the worst coarse step leaves 4.2 times its bound,
the worst fine step 4.1 times. The cascode between the ladder and the switches, or a
stiffer drive of VG, is not built.

| kit, corner | c32_48 | c48_32 | c32_16 | c16_32 | f34_128 | f128_34 | tau coarse, fine (us) |
|---|---|---|---|---|---|---|---|
| SKY130 tt | +0.021 | -0.025 | -0.188 | +0.107 | +0.007 | -0.025 | 2.44, 2.48 |
| SKY130 ss_3v0_m40 | +0.024 | -0.034 | -0.197 | +0.138 | +0.003 | -0.018 | 2.80, 2.55 |
| SKY130 ff_3v6_85 | -0.015 | -0.020 | -0.179 | +0.072 | +0.011 | -0.033 | 2.24, 2.51 |
| SG13G2 tt | -0.110 | +0.006 | -0.446 | +0.038 | +0.025 | -0.052 | 2.57, 2.86 |
| SG13G2 ss_3v0_m40 | -0.083 | -0.008 | -1.198 | +0.380 | +0.032 | -0.034 | 4.23, 2.43 |
| SG13G2 ff_3v6_85 | -0.151 | +0.012 | -0.459 | -0.001 | +0.033 | -0.061 | 2.63, 2.98 |

Errors in mV, V(OUTP) - V(OUTN) 9 us after the edge less the settled value, from each
run's settle.txt; tau from the reads at 5 and 9 us of the worst step of each kind.

## The decisions' margins

The sar runs at tt, +9 mV of the redundancy issue's runs (SKY130 the Spectre-mode whole
run, SG13G2 the population with cshunt), run again alone with V(OUTP) - V(OUTN) read at
each rising clock edge that decides a bit. The trip points are the comp bench's at tt, the
comparator alone: +-1.696 mV on SKY130, +-1.814 mV on SG13G2. The design is not changed, so
there is no second column of figures for after a change.

| edge (us) | trial | SKY130 V(OUTP) - V(OUTN), mV | past the trip point | SG13G2 V(OUTP) - V(OUTN), mV | past the trip point |
|---|---|---|---|---|---|
| 45 | C5 | +1173.388 | 1171.69 above | +1173.039 | 1171.22 above |
| 55 | C4 | +373.470 | 371.77 above | +373.120 | 371.31 above |
| 65 | C3 | -26.561 | 24.87 below | -26.710 | 24.90 below |
| 75 | C2 | +173.452 | 171.76 above | +173.199 | 171.39 above |
| 85 | C1 | +73.449 | 71.75 above | +73.243 | 71.43 above |
| 95 | C0 | +23.454 | 21.76 above | +23.243 | 21.43 above |
| 105 | F7 | -23.784 | 22.09 below | -22.819 | 21.01 below |
| 115 | F6 | +8.407 | 6.71 above | +8.498 | 6.68 above |
| 125 | F5 | -7.185 | 5.49 below | -7.208 | 5.39 below |
| 135 | F4 | +0.716 | inside the band | +0.647 | inside the band |
| 145 | F3 | +4.615 | 2.92 above | +4.577 | 2.76 above |
| 155 | F2 | +2.727 | 1.03 above | +2.609 | 0.79 above |
| 165 | F1 | +1.786 | 0.09 above | +1.631 | inside the band |
| 175 | F0 | +1.314 | inside the band | +2.109 | 0.30 above |

Every coarse decision at tt has at least 21 mV past its trip point, 18 times the largest
coarse settling error of the settle bench (1.198 mV); the fine decisions that sit inside
the comparator's band are set by its hysteresis, not by the DAC's settling. The other
corners and the samples were not read so.

## The bench

| part | what |
|---|---|
| deck | `xschem/KIT/settle_tb.sch`, one transient of 120 us, the step bounded to 0.1 us |
| amplifier | the sar bench's: VCM +- 64 vos_inj behind 100 kOhm a side, the common mode held at VCM = vdd/2; vos_inj = +9 mV (the rows' `at`) |
| codes | ideal sources with 10 ns edges, 10 us a step. 0 us the reset state C = 32, F = 34; 10 us C 32 to 48, 20 us back, 30 us C 32 to 16, 40 us back; 50 us C = 55 (the coarse result at +9 mV), left 50 us to settle; 100 us F 34 to 128 (the F7 trial), 110 us back |
| settled values | an operating point at each step's codes (the code sources' DC values changed with `alter`), no plot left to be read if one does not converge |
| tolerances | reltol 1e-5, vntol 1e-6; SG13G2 also KLU, rshunt 1e12 and cshunt 1 fF, as its sar deck |
| file | settle.txt: `step kind edge_us v5_v v9_v settled_v`, ten digits (`set csnumprec=10`) |
| measurement | `python3 -m neptrim measure settle` (`neptrim/measure_settle.py`): settle_coarse_mv, settle_fine_mv, the worst step of each kind and its time constant, 4 us / ln(e5 / e9) where the error decays between the reads; exit 2 on a missing or garbled file |

`tests/test_measure_settle.py` holds an error just inside and just past each row's bound
(read from both configurations) in both signs, two steps in both orders, the time constant
against a hand figure (e^2 to 1 in 4 us is 2 us), three steps whose error does not decay,
and ten missing or garbled files.

## The time constant against the nodes' own

An AC analysis on each kit's tt deck (a copy of the extracted trim with the node brought
out as a port, 1 A AC into it, the codes in the reset state) gives the node's conductance g
and capacitance C as the real and imaginary parts of its admittance at 1 kHz:

| node | SKY130 g, C, C / g | SG13G2 g, C, C / g |
|---|---|---|
| VG, the fine ladder's gate | 4.04 uS, 22.7 pF, 5.62 us | 3.67 uS, 47.6 pF, 12.97 us |
| IREF, the coarse array's gate | 5.19 uS, 7.35 pF, 1.42 us | 5.13 uS, 11.06 pF, 2.16 us |
| VC, the cascodes' gate | 2.78 uS, 0.28 pF, 0.10 us | 3.06 uS, 0.61 pF, 0.20 us |
| OUTN | 20.0 uS, 0.34 pF, 0.017 us | 20.0 uS, 1.39 pF, 0.070 us |

The bench reads 2.44 and 2.48 us (SKY130, coarse and fine) and 2.57 and 2.86 us (SG13G2)
at tt. VG's C / g is 2.3 times the reading on SKY130 and 5.0 times on SG13G2, so the
comparison asked for (VG's hand figure within a factor of 2) fails: the tail that the bench
reads is not VG's pole alone. IREF's is within a factor of 1.7 and 1.2 of the coarse
readings, but the fine steps, which move the outputs by 46 mV only, read the same 2.5 to
2.9 us. The ladder's own internal nodes (an RC line of eight stages) were not measured.
This is a listed miss of the settling issue.

## Run cost

| kit | runs | Newton iterations a run | in all |
|---|---|---|---|
| SKY130 | 3 | 8,046 to 9,316 | 25,708 |
| SG13G2 | 3 | 9,450 to 10,892 | 30,231 |

At section 5's cost of an iteration (1.8 ms SKY130, 3.7 ms SG13G2) the stage adds 0.8 and
1.9 CPU-minutes (`python3 -m neptrim cost --kit KIT DIR` on the runs above). Nearly every
operating point of a run falls back to gmin stepping (6 or 7 a run; 20 on SKY130, 21 on
SG13G2), which section 5 asks of no run: the cost report flags all six runs, as it flags
the sar runs' first operating points.
