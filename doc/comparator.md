# Comparator: drawn, extracted and measured

The hysteresis comparator `comp` of the comparator issue (architecture section 1,
Comparator), on both kits, drawn from the library's primitives and inside `trim`. Its
figures are design figures, not locked rows: the project's stretch rows `comp_*` in
`signoff/trim_KIT.toml` print them in every signoff run and gate nothing.

## The circuit

| part | devices | what it does |
|---|---|---|
| bias | MB (diode, IB = 1.25 uA from bias's new PMOS branch MPC), MT1 + MT2 (2.5 uA), MBN into the PMOS diode MBP, MPT | the preamp's tail; the latch's PMOS tail (2.5 uA on SKY130, 3.1 uA on SG13G2) |
| preamplifier | input pair: two fingers a side of 8 x 5 um as an ABBA quad with a dummy at each end (primitive `pair`, its dummies shorted to PA), into the PMOS load diodes MLA, MLB (1.4 x 14 um) | gain gm(MA) / gm(MLA): 8.4 (SKY130), 7.5 (SG13G2) at tt; it divides the latch's offset and hysteresis at the inputs and multiplies the overdrive that the latch sees |
| latch | PMOS pair (2 x 4 um a finger, also an ABBA quad, its dummies off from XA to VDD), NMOS load diodes N3, N4 (0.5 x 4 um) and cross devices N6, N7 (0.565 x 4 um) | hysteresis: the side that conducts less is cut off until the other's current passes 1.13 times its own (internal positive feedback) |
| output | N8, N9 into the PMOS mirror P10, P11; an inverter (l = 2 um) | CMP rail to rail; CMP = 1 when V(OUTP) > V(OUTN) |

30 MOS; the sizes and their hand calculations are in `designs/trim/sizing_KIT.toml`,
table `[comp]`. The schematics are `xschem/KIT/comp.sch`; the layout is
`neptrim/prims/trim.py` (`comp`), five parts side by side in one channel: the bias's
NMOS row, the preamp's quad, the PMOS row, the latch's quad and the latch's NMOS row, in
that order so that the latch's and the preamp's nodes join neighbours only.

### Why a preamplifier

The first comparator drawn this issue was the pair straight into cross-coupled PMOS loads
(M3, M4 diodes, M6, M7 cross devices, then the same output stage). Its hysteresis and
offset met their targets, but on the extracted cell CMP settled 3.0 to 3.2 us (SKY130)
and 3.7 us (SG13G2) after a step to 1 mV past a trip point (`signoff sim ... comp`, tt;
that circuit was not committed), against 1 us: near a trip point the latch's nodes must
swing about 0.8 V on the pair's current difference alone. With the preamplifier the
latch sees about eight times that difference.

The latch's tail was then set on the extracted cell. At 1.25 uA CMP took 1.30 us
(SKY130) and 1.47 us (SG13G2); with the extracted wiring removed from XA and XB (about
40 fF each, 20 fF of it to VSS and 9 fF between them) the same deck took 0.54 us, and with
all wiring removed 0.37 us. At 2.5 uA (SKY130) and 3.1 uA (SG13G2), with the cross
devices narrowed from 1.18 to 1.13 times the diodes to keep the hysteresis, the figures
below were measured.

### The input quad's dummies

With the input quad's dummies off (gate, source and body at VSS, drain on PA at about
1.2 V), every point of the dac benches' DC sweeps on the extracted SKY130 trim failed
Newton and fell back to gmin stepping: 406 Newton iterations a point against 27 without
the comparator's dummies, and a dac_fine run took minutes where it had taken under one
(the clean-clone CI at df29e73 was stopped for it). With both of each dummy's regions on PA
(`dummies = "shorted"` of `pair`) it takes 27 a point: a shorted dummy has no drain-source
voltage. The latch's PMOS quad keeps its dummies off (drain on XA, source at VDD): shorted
they added their outer regions' junctions to XA, and CMP took 1.04 to 1.06 us to settle
on SG13G2 (corners, extracted).

## Trip points: slow transient sweeps, not ngspice's DC sweep

The bench finds the trip points by sweeping V(OUTP) - V(OUTN) slowly, -12 to +12 mV and
back, as a transient (0.5 mV a millisecond, 10 uV a time step), so that each point starts
from the last, and reads CMP's half-swing crossings. The issue asked for DC sweeps, each
point starting from the last. ngspice's DC sweep does not hold the comparator's state in
the hsa compatibility mode that signoff runs SKY130 in: on the first extracted comparator
(tt), DC sweeps up and down in 20 uV steps, read at the last crossing of each, gave a
hysteresis of 0.28 mV and an offset of -1.47 mV, with dynamic gmin stepping at many
points; the same deck run without the hsa mode gave 3.22 mV and 0.00 mV, and a transient
ramp 3.62 mV. In an early trial deck of that circuit (hsa mode, 50 uV steps, cross
devices 1.1 times the diodes) CMP crossed its half swing 23 times on the way up. On
SG13G2 the same DC sweeps held their state (3.18 mV against the ramp's 3.58 mV, tt). The supply bench of a later issue also reads the comparator through such sweeps
(third review, T-6); this finding stands for it too.

The second simulation of the hysteresis is a ramp thirty times as fast (15 mV a
millisecond, 1 us a time step), printed beside it as `hysteresis_ramp_mv` in every run.

## Figures

Run: `signoff sim signoff/trim_KIT.toml comp` on the extracted `comp`, at 083bab4 (three
corners, their runs at 3.6 V for the current, and 40 mismatch samples at tt).

| figure | target | hand | SKY130 tt / ss_3v0_m40 / ff_3v6_85 | SG13G2 tt / ss_3v0_m40 / ff_3v6_85 |
|---|---|---|---|---|
| hysteresis_mv | 2 to 5 at every corner | 2.9 (SKY130), 4.0 (SG13G2), before the cross devices' channel-length loss | 3.39 / 3.41 / 3.14 | 3.47 / 2.75 / 3.72 |
| hysteresis_ramp_mv (second simulation) | within about 10 % above the slow sweep's (lag) | | 3.52 / 3.53 / 3.27 | 3.61 / 2.88 / 3.86 |
| offset_mv, no mismatch | 0 | 0 | 0.000 / -0.002 / -0.001 | 0.000 / 0.000 / 0.003 |
| delay_us (the slower edge, 1 mV past a trip point) | at most 1 | | 0.928 / 0.899 / 0.937 | 0.977 / 0.975 / 0.988 |
| idd_ua at 3.6 V (IB included) | at most 10 | 9.0 and 10.1 at most (the output branch copying the whole latch tail) | 7.50 / 7.25 / 7.66 | 8.73 / 8.69 / 8.76 |

The slow sweep's hysteresis is 3 to 5 % below the fast ramp's on every corner of both
kits: the fast ramp reads late by its lag, in both directions. A factor of two or a
swapped edge would show as a ratio far from 1 or a negative hysteresis.

### Over 40 samples (tt, fixed seeds)

| figure | target | hand | SKY130 | SG13G2 |
|---|---|---|---|---|
| offset_mv, sigma | at most 2 | 1.49 (SKY130), 1.19 (SG13G2) | 1.44 (-3.09 to 2.86) | 1.27 (-2.29 to 3.08) |
| hysteresis_mv | 2 to 5 (a corner target) | spread 0.52 and 0.59 (sigma, the latch's loads) | 1.77 to 4.54 (sigma 0.61): 1 sample under 2 | 2.02 to 5.82 (sigma 0.83): 2 samples over 5 |
| delay_us | at most 1 | | 0.893 to 0.965 | 0.903 to 1.032: some samples over 1 |
| idd_ua | at most 10 | | 7.29 to 7.62 | 8.60 to 8.90 |

The measured offset sigma is within 4 % (SKY130) and 7 % (SG13G2) of the hand figure,
which sums the input pair, the preamp's loads, the latch pair and the latch's loads
referred through the gain (sizing tables). The hand figures of the hysteresis spread
count the latch's loads at the latch's first current (1.25 uA); the measured spread is
larger.

### Crossings of the specification's ranges

Run: `make crossings KIT=sky130` and `KIT=sg13g2` (`scripts/crossings.sh`, the sf and fs
decks rewritten by `scripts/corner_deck.py`), at 083bab4, on the extracted `comp`: ss at
-40 C and 3.6 V and ff at 85 C and 3.0 V through `signoff sim --at vdd=...`; sf and fs at
27 C and 3.3 V on the tt deck with the kit's sf or fs MOS models.

| crossing | SKY130 hysteresis / delay / idd | SG13G2 hysteresis / delay / idd |
|---|---|---|
| ss, -40 C, 3.6 V | 3.34 mV / 0.899 us / 7.25 uA | 2.73 mV / 0.983 us / 8.69 uA |
| ff, 85 C, 3.0 V | 3.18 mV / 0.937 us / 7.62 uA | 3.75 mV / 0.982 us / 8.73 uA |
| sf, 27 C, 3.3 V | 2.88 mV / 0.882 us / 7.56 uA | 3.50 mV / 1.004 us / 8.73 uA |
| fs, 27 C, 3.3 V | 3.85 mV / 0.978 us / 7.44 uA | 3.40 mV / 0.958 us / 8.73 uA |

Every crossing holds the hysteresis within 2 to 5 mV and the current within 10 uA. The
delay is within 1 us at every crossing but SG13G2's sf: 1.004 us, a listed case.

## Area

| cell | SKY130 | SG13G2 | budget (architecture section 1) |
|---|---|---|---|
| comp | 5,064 um2 | 5,862 um2 | <= 3,000 um2: over |
| trim (bias, cdac, fdac, comp side by side) | 94,836 um2 | 120,992 um2 | stretch row <= 50,000 um2: over (pending) |

Areas as signoff prints them (`comp.area_um2`, `trim.area_um2`), at 083bab4.

## Misses

- comp is over its starting area of 3,000 um2: 5,064 um2 (SKY130) and 5,862 um2
  (SG13G2). Five parts side by side in one channel, each in its own guard ring.
- Over 40 samples the hysteresis leaves 2 to 5 mV in 1 sample on SKY130 (1.77 mV) and 2
  on SG13G2 (up to 5.82 mV); the target is stated for the corners.
- The delay passes 1 us on SG13G2 over 40 samples (up to 1.032 us) and at the sf crossing
  (1.004 us).
- The trip points come from slow transient sweeps, not DC sweeps: ngspice's DC sweep
  loses the comparator's state under SKY130's hsa mode (above).
- The extracted top holds 634 MOS (SKY130) and 718 (SG13G2) with the comparator,
  against the 650 of architecture section 5.
- The comparator draws 7.7 uA (SKY130) and 8.8 uA (SG13G2) at most, more than the first
  6 uA, to settle CMP within 1 us on the extracted wiring.
