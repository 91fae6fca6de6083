# Supply current: the supply bench on the extracted trim

The block's current at vdd = 3.6 V, as the specification counts it (architecture section
1): the VDD current of `trim`, plus IREF, plus the DAC current that the outputs supply (the
amplifier's side of the steering), read in every state in which the block can rest
(architecture section 2, the `supply` bench; design review DR-1, R2-1, T-6, U-2, U-8).

## Rows

| row | limit | SKY130 worst | SG13G2 worst | run |
|---|---|---|---|---|
| supply_current (tt, ss_3v0_m40, ff_3v6_85, each at 3.6 V) | <= 45 uA | 30.58 uA (ff_3v6_85) | 32.44 uA (ss_3v0_m40) | `signoff sim signoff/trim_KIT.toml supply` on the working tree of this issue (2026-12-25) |
| supply_current_mc (40 samples, tt, 3.6 V) | <= 45 uA | 30.87 uA (sample 33); 30.14 to 30.87 | 32.77 uA (sample 13); 31.80 to 32.77 | the same runs |

Both rows are met on both kits. In every run the largest reading is the static state with
V(OUTP) - V(OUTN) = -50 mV (CMP low); no point of the band read more.

## The bench

`xschem/KIT/supply_tb.sch`, on the extracted `trim` (signoff's `cell = "trim"`):

- VDD feeds the block alone. IREF (1 uA, ideal) comes from a rail of its own (VIR) through
  the 0 V ammeter VMI, so I(VDD) holds no IREF.
- EP and EN (vcvs on VCM = vdd/2) drive OUTP and OUTN through the ammeters VMP and VMN, so
  that V(OUTP) - V(OUTN) = V(VD) and the DAC's current is read where the amplifier
  supplies it.
- CL: 50 fF on CMP (the SAR's input).
- The deck writes `supply.txt`, every point with V(VD), V(CMP), V(VDD), the code pins and
  the currents into VDD, IREF, OUTP, OUTN and out of VSS; `python3 -m neptrim measure
  supply` (`neptrim/measure_supply.py`) reads it.

What it reads:

| state | SKY130 (HSPICE mode) | SG13G2 |
|---|---|---|
| OUTP and OUTN at VCM + 25 mV and VCM - 25 mV, then swapped (V(VD) = +50 and -50 mV) | held in one transient at the mid code (C = 32, F = 128), each read at its hold's last point; +50 mV also at the code zero (C = 0, F = 0) | points of one DC sweep, at the mid code and at the code zero |
| the band: V(VD) from +15 mV to -15 mV and back | one slow transient ramp, 20 mV a millisecond, the step bounded to 10 us (0.2 mV) | the same DC sweep, points 0.2 mV apart, each continued from the last |
| counted | static readings; ramp points with V(CMP) within 0.1 V of a rail | static readings; every band point (none between the rails) |

SKY130's band is a transient because signoff runs that kit in ngspice's HSPICE mode, in
which a DC sweep solves each point afresh and holds no state (architecture section 2,
Simulator note; U-2). SG13G2's mode continues each DC point from the last, so its band is a
DC sweep, as the issue asks: its points are the block's true static states, and no point
sits on CMP's edge.

The code: the DAC sinks 63 Iu plus the ladder's total whatever the code, only their split
between OUTP and OUTN moves, so the current hardly depends on it. Measured: zero and mid
codes give equal readings within 0.1 nA on SKY130 (28.6846 uA both, +50 mV, tt) and within
0.1 nA on SG13G2 (29.7063 uA both at +50 mV, 32.3465 and 32.3466 uA at -50 mV, tt). The code
C = 63, F = 255 is not read: on SG13G2 the 12 or 14 code lines switching between two DC
points sent the sweep into gmin stepping (about 530 Newton iterations) with the pins
switched at once, and again with 4 and with 8 intermediate points.

The measurement prints `idd_ua` (the largest counted reading), each static reading by name
(`idd_mid_pos_ua`, `idd_mid_neg_ua`, `idd_zero_pos_ua`, on SG13G2 also `idd_zero_neg_ua`),
each band run's largest resting current (`idd_band_down_ua`, `idd_band_up_ua`), the trip
points that the band saw (`trip_dn_mv`, `trip_up_mv`, `hysteresis_mv`, `offset_mv`),
`band_points`, `edge_points`, `max_step_mv`, `idd_vss_ua` and `idd_worst_vd_mv`, and, when a
ramp point falls on CMP's edge, `idd_edge_peak_ua`. It fails (prints nothing, exit 2) on a
band that is not one falling and one rising run across the whole +-15 mV, a step over
0.2 mV, a run in which CMP does not cross vdd/2 exactly once in its sense, a static
reading with CMP off the rails or whose current differs from the current out of VSS by
more than 0.05 uA + 0.2 %, and on a missing or garbled file (`tests/test_measure_supply.py`).

## Readings at the corners

`signoff sim signoff/trim_KIT.toml supply` (this issue's working tree), uA and mV:

| kit, corner (3.6 V) | +50 mV, CMP high | -50 mV, CMP low | band down | band up | trip points | hysteresis |
|---|---|---|---|---|---|---|
| SKY130 tt | 28.684 | 30.453 | 29.986 | 29.988 | -1.80, +1.80 | 3.60 |
| SKY130 ss_3v0_m40 | 28.644 | 30.230 | 30.031 | 29.889 | -1.74, +1.80 | 3.54 |
| SKY130 ff_3v6_85 | 28.700 | 30.577 | 30.044 | 30.046 | -1.60, +1.60 | 3.20 |
| SG13G2 tt | 29.706 | 32.347 | 31.574 | 31.574 | -1.9, +1.9 | 3.8 |
| SG13G2 ss_3v0_m40 | 29.706 | 32.445 | 31.640 | 31.640 | -1.5, +1.5 | 3.0 |
| SG13G2 ff_3v6_85 | 29.711 | 32.289 | 31.546 | 31.546 | -1.9, +1.9 | 3.8 |

With CMP low the comparator's output branch carries a copy of its preamplifier's load
current, which grows with the input's imbalance: SG13G2's CMP-low current rises from 31.14
uA at 0 mV through 31.57 uA at -15 mV to 32.35 uA at -50 mV (tt). Past +-50 mV it is bound
by the whole latch current: by hand 2.1 uA (SKY130) and 2.9 uA (SG13G2) over the CMP-high
state (sizing tables, [comp]), that is at most about 30.8 and 32.6 uA at tt, so a block
resting before its calibration, with V(OUTP) - V(OUTN) up to 128 x 9 mV, stays under the
45 uA as well. That bound is a hand figure; no point past +-50 mV was simulated.

## The hysteresis seen in the band

The band must show the comparator's hysteresis (T-6): a sweep that lost its state would
read none (U-2: 0.28 mV in a DC sweep in the HSPICE mode). On the extracted blocks, the
supply bench's band against the comp bench on the extracted `comp`, both at 3.6 V
(`signoff sim -j 3 signoff/trim_KIT.toml comp --samples 0 --at vdd=3.6`):

| kit, corner | supply band | comp bench | difference |
|---|---|---|---|
| SKY130 tt | 3.60 mV | 3.366 mV | +7.0 % |
| SKY130 ss_3v0_m40 | 3.54 mV | 3.334 mV | +6.2 % |
| SKY130 ff_3v6_85 | 3.20 mV | 3.127 mV | +2.2 % |
| SG13G2 tt | 3.8 mV | 3.600 mV | +5.6 % |
| SG13G2 ss_3v0_m40 | 3.0 mV | 2.858 mV | +5.0 % |
| SG13G2 ff_3v6_85 | 3.8 mV | 3.857 mV | -1.5 % |

Within 10 % at every corner. The band reads each trip point to within one 0.2 mV step: CMP
switches between two of its points (the ramp steps over the edge, and a DC sweep has no
point on it), and the measurement interpolates CMP's half-swing between them, so the
hysteresis reads to about +-0.2 mV, 6 % of 3.4 mV. The comp bench's own sweep moves 10 uV a
step. The 40 samples are not compared one by one: the two benches hold different
netlists (`comp` alone and `trim`), whose mismatch draws differ.

`tests/test_supply_bench.py` runs the same comparison on a stand-in comparator
(`tests/cases/supply/standin_trim.spice`, trip points set by hand, hysteresis 2.4 and
4.6 mV) through both benches' decks, the SKY130 deck in the HSPICE mode: within 10 % on
both kits' decks.

## The second review's case

A comparator that draws 20 uA more within 0.3 mV of one trip point must raise idd_ua by
20 uA (R2-1, T-6). `tests/cases/supply/near_trip_20ua.patch`, a deliberate test bug, adds
that draw to the stand-in comparator in a copy; `tests/test_supply_bench.py` runs both
kits' decks on the stand-in with and without it: idd_ua rises by 20.0 uA (within 0.1 uA)
on both, read in the band at the upper trip point. The stand-in without the patch reads
its hand sum (29.4 uA with CMP high, 31.2 uA low, within 0.01 uA).

## Hand sum at tt

The branches by hand (sizing tables, [bias] and [comp]; Iu = 0.25 uA) against the bench at
tt, 3.6 V (`tests/fixtures/supply/KIT_tt_3v6_supply.txt`, the runs above):

| branch | SKY130 by hand | SG13G2 by hand |
|---|---|---|
| coarse DAC, from the outputs: 63 Iu | 15.75 | 15.75 |
| fine ladder, from the outputs: its diode's current times the share it passes | 1.303 x 0.482 = 0.628 | 1.251 x 0.503 = 0.629 |
| IREF | 1.00 | 1.00 |
| bias from VDD: the leg's PMOS diode and its copy into VC's diode (the leg sinks 1.10 / 1.15 uA), MPF1 (1.25), MPF2 (IF), MPC (1.25) | 1.10 x 2 + 1.25 + 1.303 + 1.25 = 6.00 | 1.15 x 2 + 1.25 + 1.251 + 1.25 = 6.05 |
| comparator from VDD: the preamp's tail 2.5, MBN 0.625, the latch's tail MPT | 2.5 + 0.625 + 2.5 = 5.63 | 2.5 + 0.625 + 3.4 = 6.53 |
| its output branch, CMP low (at most 0.84 of the latch's tail) | 2.1 | 2.9 |
| **sum, CMP high / CMP low** | **29.0 / 31.1** | **30.0 / 32.9** |

| measured (uA) | SKY130 | SG13G2 |
|---|---|---|
| from the outputs | 16.386 (by hand 16.378) | 16.378 (16.379) |
| IREF | 1.000 | 1.000 |
| VDD, CMP high (+50 mV) / low (-50 mV) | 11.298 / 13.066 | 12.328 / 14.969 |
| **idd, CMP high / low** | **28.684 / 30.453** | **29.706 / 32.347** |
| against the hand sum | -1.1 % / -2.1 % | -0.8 % / -1.5 % |

The sum agrees within 2.1 %. A factor of 2 in the total, or any of the large parts missing
or counted twice (the DAC's 16.4 uA, the bias's 6.0 uA, the comparator's 5.6 to 6.5 uA),
would show as 18 % or more; IREF's 1 uA alone, as 3.3 %, would not stand clear of the
2.1 %. The VDD current is 2 to 5 % under the hand figure: the output branch carries 1.77 uA (SKY130) and 2.64 uA (SG13G2) of its 2.1 and
2.9 uA bound, measured as the difference of the two states.

## The switching edge (U-8)

A transient ramp through a trip point can put points on CMP's edge, where the latch, the
output inverter and CL draw far more than any resting state. The measurement counts only
points with V(CMP) within 0.1 V of a rail and prints the others' largest current apart
as `idd_edge_peak_ua`.

SKY130's ramp (trap with xmu = 0.4) steps over CMP's edges at most points: edge_points = 0
in 42 of its 43 runs; ss_3v0_m40 has one, at 42.2 uA. With gear integration (tried first)
it resolved edges in at least 9 of the 40 samples (9 of the 14 costliest runs of that
population), which took 2,105 to 3,033 Newton iterations, and a prototype of the deck read
46.6 uA on the rising edge at tt. The edge's peak is a design figure: it is not read at every run, and
it is not in idd_ua.

The rule counts the points of the edge's tail as they come within 0.1 V of the rail: with
gear, sample 31's CMP stood at 0.085 V 0.03 us after it passed mid-rail, while the block
still drew 34.38 uA against about 29.9 uA settled, and that point counted (idd_ua 34.38
uA). With trap and xmu = 0.4 the largest reading of each of the 43 runs is its static
state at -50 mV. A point of such a tail can only raise idd_ua, never hide a resting
state.

## Run cost

`python3 -m neptrim cost build/signoff/trim_KIT.sim.supply --kit KIT`, the runs above:

| kit | runs | iterations, sum | largest run | over 2,000 | gmin steppings |
|---|---|---|---|---|---|
| SKY130 | 43 | 60,285 | 1,880 (ss_3v0_m40) | 0 | 36 (one at each run's operating point, but at tt and in samples 2, 10, 14, 19, 23, 25) |
| SG13G2 | 43 | 76,300 | 2,355 (sample 23) | 12 | 88 (one at each run's first point; 45 more where the comparator flips) |

SKY130's operating point converges without gmin stepping at tt with `rshunt = 1e12` (49
iterations against 338; idd moves by 1.2 nA), not in most samples and corners. SG13G2's
first point steps gmin in every run, as in every other SG13G2 bench; where the comparator
flips in the DC sweep, a point can need more than ngspice's itl2 and falls back to gmin
stepping too. SG13G2's budget of 2,000 a run is not met in 12 of 43 runs. Tried (each over
all 43 runs unless named):

| setting | runs over 2,000 | largest | note |
|---|---|---|---|
| DC sweep, itl2 = 50 (ngspice's default) | 15 | 2,606 | 81 gmin steppings |
| DC sweep, itl2 = 100 | 10 | 2,898 | 77 |
| DC sweep, itl2 = 150 | 20 | 3,022 | 66 |
| DC sweep, KLU and rshunt = 1e12, itl2 = 50 (kept) | 12 | 2,355 | 88; sample 21 alone: 5.1 s of analysis against 16.6 s |
| DC sweep, KLU and rshunt = 1e12, itl2 = 100, 150, 200 | 13, 21, 22 | 2,588, 2,820, 3,153 | 90, 74, 66 |
| DC sweep, KLU alone, itl2 = 100 | 22 | 9,531 | 99, and 8 source steppings |
| DC sweep, itl2 = 200, 300, 1000 | | 1,879, 3,284, 7,427 | sample 11 or 21 only |
| DC sweep, gminfactor 100 or 1000, itl2 = 50 or 100 | | 1,391 to 2,490 | tt, samples 8 and 21 only; 1 to 3 steppings |
| DC sweep, abstol 1e-10 (and vntol 1e-5 with itl2 = 150) | | 1,293 to 2,898 | tt, samples 8 and 21 only |
| transient ramp (SKY130's deck) | 14 | 2,617 | sample 3 stopped on "timestep too small" |
| DC sweep, itl2 = 100, noopiter | 18 | 2,889 | 104 |

SKY130's deck was first written with four operating points of its own for the static
readings: in the HSPICE mode each is solved from nothing, five gmin steppings a mismatch
sample and 28 of 43 runs over 2,000; one transient holding each state, as now, leaves one.
