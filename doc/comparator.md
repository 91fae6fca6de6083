# Comparator: drawn, extracted and measured

The hysteresis comparator `comp` of the comparator issue (architecture section 1,
Comparator), on both kits, drawn from the library's primitives and inside `trim`. Its
figures are design figures, not locked rows: the project's stretch rows `comp_*` in
`signoff/trim_KIT.toml` print them in every signoff run and gate nothing.

## The circuit

| part | devices | what it does |
|---|---|---|
| bias | MB (diode, IB = 1.25 uA from bias's new PMOS branch MPC), MT1 + MT2 (2.5 uA), MBN into the PMOS diode MBP, MPT | the preamp's tail; the latch's PMOS tail (2.5 uA on SKY130, 3.4 uA on SG13G2) |
| preamplifier | input pair: two fingers a side of 8 x 5 um as an ABBA quad with a dummy at each end (primitive `pair`, its dummies shorted to PA), into the PMOS load diodes MLA, MLB (1.4 x 14 um) | gain gm(MA) / gm(MLA): 8.4 (SKY130), 7.5 (SG13G2) at tt; it divides the latch's offset and hysteresis at the inputs and multiplies the overdrive that the latch sees |
| latch | PMOS pair (2 x 4 um a finger, also an ABBA quad, drawn without dummies), NMOS load diodes N3, N4 (0.5 x 4 um) and cross devices N6, N7 (0.565 x 4 um) | hysteresis: the side that conducts less is cut off until the other's current passes 1.13 times its own (internal positive feedback) |
| output | N8, N9 into the PMOS mirror P10, P11; an inverter (l = 2 um) | CMP rail to rail; CMP = 1 when V(OUTP) > V(OUTN) |

28 MOS; the sizes and their hand calculations are in `designs/trim/sizing_KIT.toml`,
table `[comp]`. The schematics are `xschem/KIT/comp.sch`; the layout is
`neptrim/prims/trim.py` (`comp`), five parts side by side in one channel: the bias's
NMOS row, the preamp's quad, the PMOS row, the latch's quad and the latch's NMOS row, in
that order so that the latch's and the preamp's nodes join neighbours only.

### Why a preamplifier

The first comparator drawn this issue was the pair straight into cross-coupled PMOS loads
(M3, M4 diodes, M6, M7 cross devices, then the same output stage). Its hysteresis and
offset were near their targets at tt, but on the extracted cell CMP settled 3.0 to 3.2 us (SKY130)
and 3.7 us (SG13G2) after a step to 1 mV past a trip point (`signoff sim ... comp`, tt;
that circuit was not committed), against 1 us: near a trip point the latch's nodes must
swing about 0.8 V on the pair's current difference alone. With the preamplifier the
latch sees about eight times that difference.

The latch's tail was then set on the extracted cell. At 1.25 uA CMP took 1.30 us
(SKY130) and 1.47 us (SG13G2); with the extracted wiring removed from XA and XB (about
40 fF each, 20 fF of it to VSS and 9 fF between them) the same deck took 0.54 us, and with
all wiring removed 0.37 us. At 2.5 uA (SKY130) and 3.4 uA (SG13G2), with the cross
devices narrowed from 1.18 to 1.13 times the diodes to keep the hysteresis, the figures
below were measured.

### The quads' dummies

With the input quad's dummies off (gate, source and body at VSS, drain on PA at about
1.2 V), every point of the dac benches' DC sweeps on the extracted SKY130 trim failed
Newton and fell back to gmin stepping: 406 Newton iterations a point (the first five codes
of dac_fine, tt) against 27 without them, and a dac_fine run took minutes where it had
taken under one (the clean-clone CI at df29e73 was stopped for it). With both of each
dummy's regions on PA (`dummies = "shorted"` of `pair`) it takes 27 a point: a shorted
dummy has no drain-source voltage. The latch's PMOS quad is drawn without dummies
(`dummies = "none"`): off (XA to VDD) they made SG13G2's dac_fine sweep fall back to gmin
stepping at 18 of its first 129 points (a mismatch sample, 1 with them taken out of the
extracted netlist), and shorted their outer regions' junctions on XA slowed CMP to 1.04
to 1.06 us on SG13G2 (corners, extracted). The latch's mismatch reaches the inputs divided
by the preamplifier's gain.

### The dac benches hold the comparator out of its band

The architecture's dac benches hold OUTP and OUTN at VCM. With the comparator inside
trim that puts it at its balance, between its two states, and the DC sweeps of the codes
fell back to gmin stepping: SG13G2's dac_fine at ff_3v6_85 at each of its first 65 points
(6 with the comparator taken out of the extracted netlist, 9 with OUTP and OUTN 10 mV
either side of VCM); in the clean-clone CI at c1fcb8b that run had taken 1,144 CPU-seconds
and was still running when the CI was stopped for it. The decks now hold OUTP at VCM + 10 mV and OUTN at VCM - 10 mV, far
past the comparator's trip points. The figures move by a few parts in ten thousand
(`signoff sim` at tt: SG13G2's least fine step 1.7854 to 1.7861 nA and its full scale
2.5053 coarse LSB both times; SKY130's full scale 2.516 both times, its least step
2.3414 to 2.3413 nA). `tests/test_dac_bench.py` holds the decks to the 20 mV.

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

Run: `signoff sim signoff/trim_KIT.toml comp` on the extracted `comp` of c1fcb8b's design
(three corners, their runs at 3.6 V for the current, and 40 mismatch samples at tt).

| figure | target | hand | SKY130 tt / ss_3v0_m40 / ff_3v6_85 | SG13G2 tt / ss_3v0_m40 / ff_3v6_85 |
|---|---|---|---|---|
| hysteresis_mv | 2 to 5 at every corner | 2.9 (SKY130), 4.0 (SG13G2), before the cross devices' channel-length loss | 3.39 / 3.41 / 3.12 | 3.63 / 2.88 / 3.86 |
| hysteresis_ramp_mv (second simulation) | within about 10 % above the slow sweep's (lag) | | 3.52 / 3.53 / 3.27 | 3.76 / 3.01 / 4.00 |
| offset_mv, no mismatch | 0 | 0 | 0.000 / -0.002 / 0.006 | 0.000 / 0.000 / 0.000 |
| delay_us (the slower edge, 1 mV past a trip point) | at most 1 | | 0.934 / 0.904 / 0.942 | 0.955 / 0.953 / 0.968 |
| idd_ua at 3.6 V (IB included) | at most 10 | 9.0 (SKY130) and 10.7 (SG13G2) at most, the output branch copying the whole latch tail | 7.50 / 7.25 / 7.66 | 9.15 / 9.11 / 9.19 |

The slow sweep's hysteresis is 3 to 5 % below the fast ramp's on every corner of both
kits: the fast ramp reads late by its lag, in both directions. A factor of two or a
swapped edge would show as a ratio far from 1 or a negative hysteresis.

### Over 40 samples (tt, fixed seeds)

| figure | target | hand | SKY130 | SG13G2 |
|---|---|---|---|---|
| offset_mv, sigma | at most 2 | 1.49 (SKY130), 1.19 (SG13G2) | 1.70 (-3.55 to 4.20) | 1.07 (-2.15 to 2.22) |
| hysteresis_mv | 2 to 5 (a corner target) | spread 0.52 and 0.59 (sigma, the latch's loads) | 2.01 to 5.51 (sigma 0.68): 1 sample over 5 | 1.74 to 5.17 (sigma 0.94): 4 samples outside |
| delay_us | at most 1 | | 0.877 to 0.960 | 0.893 to 1.019: some samples over 1 |
| idd_ua | at most 10 | | 7.33 to 7.66 | 9.01 to 9.26 |

The measured offset sigma is 14 % above the hand figure on SKY130 and 10 % below it on
SG13G2; the hand figure sums the input pair, the preamp's loads, the latch pair and the
latch's loads referred through the gain (sizing tables). A sigma from 40 samples is itself
uncertain by about 11 % (1 sigma): the same SKY130 circuit with dummies in the latch quad
read 1.44 mV. The hand figures of the hysteresis spread count the latch's loads at the
latch's first current (1.25 uA); the measured spread is larger.

### Crossings of the specification's ranges

Run: `make crossings KIT=sky130` and `KIT=sg13g2` (`scripts/crossings.sh`, the sf and fs
decks rewritten by `scripts/corner_deck.py`), on c1fcb8b's design, on the extracted
`comp`: ss at -40 C and 3.6 V and ff at 85 C and 3.0 V through `signoff sim --at
vdd=...`; sf and fs at 27 C and 3.3 V on the tt deck with the kit's sf or fs MOS models.

| crossing | SKY130 hysteresis / delay / idd | SG13G2 hysteresis / delay / idd |
|---|---|---|
| ss, -40 C, 3.6 V | 3.34 mV / 0.904 us / 7.25 uA | 2.86 mV / 0.961 us / 9.11 uA |
| ff, 85 C, 3.0 V | 3.17 mV / 0.942 us / 7.62 uA | 3.90 mV / 0.960 us / 9.16 uA |
| sf, 27 C, 3.3 V | 2.88 mV / 0.887 us / 7.56 uA | 3.67 mV / 0.981 us / 9.15 uA |
| fs, 27 C, 3.3 V | 3.85 mV / 0.983 us / 7.44 uA | 3.55 mV / 0.937 us / 9.15 uA |

Every crossing holds the hysteresis within 2 to 5 mV, the delay within 1 us and the
current within 10 uA on both kits; no case failed.

## Area

| cell | SKY130 | SG13G2 | budget (architecture section 1) |
|---|---|---|---|
| comp | 5,064 um2 | 5,908 um2 | <= 3,000 um2: over |
| trim (bias, cdac, fdac, comp side by side) | 94,836 um2 | 121,170 um2 | stretch row <= 50,000 um2: over (pending) |

Areas as signoff prints them (`comp.area_um2`, `trim.area_um2`), c1fcb8b's design.

## Misses

- comp is over its starting area of 3,000 um2: 5,064 um2 (SKY130) and 5,908 um2
  (SG13G2). Five parts side by side in one channel, each in its own guard ring.
- Over 40 samples the hysteresis leaves 2 to 5 mV in 1 sample on SKY130 (5.51 mV) and 4
  on SG13G2 (1.74 to 5.17 mV); the target is stated for the corners.
- The delay passes 1 us on SG13G2 over 40 samples (up to 1.019 us).
- The trip points come from slow transient sweeps, not DC sweeps: ngspice's DC sweep
  loses the comparator's state under SKY130's hsa mode (above).
- The extracted top holds 632 MOS (SKY130) and 716 (SG13G2) with the comparator,
  against the 650 of architecture section 5.
- The comparator draws 7.7 uA (SKY130) and 9.3 uA (SG13G2) at most, more than the first
  6 uA, to settle CMP within 1 us on the extracted wiring; on SG13G2 that leaves 0.7 uA of
  the 10 uA target.
- The input quad's dummies are shorted and the latch quad has none (above): dummies off
  from a drain node to the rail stalled the dac benches' DC sweeps.
- The dac benches hold OUTP and OUTN 10 mV either side of VCM, not at VCM as the
  architecture's bench section writes (above).
