# Neptrim

Neptrim is a Python library of analog layout primitives: our own klayout.db scripts, our
own device primitives (MOS with fingers, taps, guard rings, a common-centroid unit-cell
array) and one rule table per kit. It is proven on a real block, the two-level digital
offset trim of a fully differential in-amp (6-bit segmented coarse DAC, 8-bit
current-division fine DAC, hysteresis comparator, SAR at 100 kHz), to be signed off on
SKY130 (nfet/pfet_g5v0d10v5) and SG13G2 (sg13_hv_nmos/pmos).

Built so far, on both kits (the same code draws on both; the kits differ only in their
rule tables): the coarse DAC and the fine DAC whole, and the top cell `trim` as far as it
goes.

| cell | what | drawn by |
|---|---|---|
| `cs_unit`, `cs_array` | the cascoded unit sink (0.25 uA) and its 2 x 32 common-centroid array in a ring of dummies and a guard ring | `neptrim/prims/array.py` |
| `inv`, `nand2`, `nor2` | 3.3 V CMOS gates, each with its own body taps | `neptrim/prims/logic.py` |
| `bias` | IREF (1 uA) into a 3 x 3 reference array (`cs_ref`: four diode units, and the fine leg of five); the cascode gate VC from a diode fed through a PMOS mirror; the fine leg into a PMOS mirror of l = 20 um whose output (IF) feeds the fine ladder's bias diode at 5 Iu (5.2 Iu on SKY130) | `neptrim/prims/trim.py` |
| `cdac` | cs_array, one switch pair per segment, the code drivers and the 2-to-3 thermometer decoder | `neptrim/prims/trim.py` |
| `ladder` | the fine DAC's 8-bit M-2M current divider: 25 identical units (4 series fingers of 3 x 20 um on SKY130, 6 on SG13G2) and a bias diode of two more, in common centroid, in a ring of dummy fingers and a guard ring with tap strips between rows | `neptrim/prims/ladder.py` |
| `fdac` | the ladder, one switch pair per leg, the termination's switch (always on, to OUTN) and two inverters a bit | `neptrim/prims/trim.py` |
| `comp` | the hysteresis comparator: an NMOS preamplifier (its input pair an ABBA quad with dummy ends, `pair`) into a PMOS latch whose NMOS cross devices give the hysteresis; CMP = 1 when V(OUTP) > V(OUTN); fed 1.25 uA from bias's MPC | `neptrim/prims/trim.py`, `neptrim/prims/pair.py` |
| `trim` | bias, cdac, fdac and comp; pins IREF VDD VSS C0..C5 F0..F7 OUTP OUTN CMP | `neptrim/prims/trim.py` |

Each has an xschem schematic in `xschem/KIT/`. A cell of cells is a channel
(`neptrim/prims/assemble.py`): its parts stand side by side and bring every net up to
their top edge on met2; one met1 track per net above them joins them. The array check
holds every current-source array it finds to its guard ring and its ring of dummies.
What is not built yet (the power-on reset, the hand-over views, the variant sweep) is
listed, row by row, in `signoff/pending`.

## Set up and run

On a fresh clone (the machine has ngspice with its Icarus shim for d_cosim, Icarus Verilog,
xschem, Magic, netgen, KLayout, the kits under `$PDK_ROOT`, and `signoff`):

    python3 -m pip install -e ".[test]"     # klayout, numpy and pytest
    mkdir -p ~/.xschem                      # xschem needs it

Then:

    make          # builds the SKY130 cells from source, runs signoff run signoff/trim_sky130.toml
    make test     # the tests (pytest); .ci/run calls this

Per kit (KIT=sky130 or sg13g2):

    make all KIT=sg13g2            # the same as make, for SG13G2
    make check-arrays KIT=sg13g2   # the array check on every built cell of the kit
    make sizing KIT=sg13g2         # the operating points that the sizing table quotes

One cell on its own: `python3 -m neptrim build --kit sky130 --cell cs_array --out DIR`
writes `DIR/cs_array.gds` and `DIR/cs_array.spice`.

## Sign-off

`signoff`, installed on the machine, is a tool the project needs: it judges the layouts
(DRC with the kit's KLayout deck, on SKY130 also Magic's full rules; LVS with Magic and netgen;
extraction) and the specification rows. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is an open item in
`signoff/pending`; it is not a sign-off.

The array check (`neptrim/check/arrays.py`) reads each cell back from its GDS with the
kit's rule table and finds current-source arrays from the drawn devices: four or more MOS
of one size whose gates share a net and which join each other through shared source or
drain nets (units on one source net, or an M-2M ladder, whose sources sit on successive
ladder nodes); the net most of their terminals sit on is the array's source. Each must lie
in the holes of one closed body tap (a guard ring, with or without tap strips across the
array) and have a dummy beside every active unit on all four sides; a marker shape (layer
`array_marker` of the table) only names an array. `designs/trim/arrays_KIT.toml` says how
many arrays each cell holds. The planted faults guard_ring_deleted and
ladder_ring_deleted (signoff's faults check) must make it fail; the comparator's two input
quads (`pair`, two fingers a side) are no current-source arrays, and comp holds none.

`make lvs-klayout` builds the SG13G2 cells and runs the kit's own KLayout LVS deck
(`sg13g2.lvs`, through its `run_lvs.py`) on each, layout against its xschem netlist; the
deck's verdict decides, and a deck that cannot run or a report that cannot be read fails.
fdac and trim, which place the ladder, are compared in the deck's flat mode ("Fine DAC:
measured", section "Simulating it").
One run folder per cell: `build/lvs_klayout/CELL/` (`verdict.txt`, the deck's log and report).

## Benches

| bench | testbench, netlisted by `make netlists` to `build/benches/KIT/` | sweep | writes | measurement |
|---|---|---|---|---|
| `dac_coarse` | `xschem/KIT/dac_coarse_tb.sch` | the coarse code 0..63 in Gray order, F = 0 | `dac_coarse.txt` | `python3 -m neptrim measure dac --coarse FILE` |
| `dac_fine` | `xschem/KIT/dac_fine_tb.sch` | F = 0..255 in Gray order with the coarse code at 0, then the coarse code 63 with F = 0 | `dac_fine.txt`, `dac_ends.txt` (coarse codes 0 and 63) | `python3 -m neptrim measure dac --fine FILE --ends FILE` |
| `sar` | `xschem/KIT/sar_tb.sch` | one transient of 190 us: the SAR (`verilog/sar.v`, image `build/verilog/sar_bench`, READY_CLOCKS = 4) in ngspice's d_cosim at 100 kHz, the amplifier a source at VCM +- 64 vos_inj behind 100 kOhm a side, its common mode held at VCM | `sar_end.txt` (V(OUTP) - V(OUTN), the code pins, CMP, done, vdd at 190 us) | `python3 -m neptrim measure sar FILE` (`neptrim/measure_sar.py`): `residual_uv`, `vdiff_mv`, `coarse_code`, `fine_code`, `cmp_final`; a search that did not finish, or ended at C = 0, C = 63, F = 0 or F = 255, fails |
| `settle` | `xschem/KIT/settle_tb.sch` (on the extracted `trim`, the sar bench's amplifier at +9 mV) | one transient of 120 us from the reset state (C = 32, F = 34): C 32 to 48 and back, 32 to 16 and back, then at C = 55 F 34 to 128 and back, 10 us a step; each step's V(OUTP) - V(OUTN) 5 and 9 us after its edge and an operating point at its codes | `settle.txt` (a row a step: its kind, the two reads and the settled value) | `python3 -m neptrim measure settle FILE` (`neptrim/measure_settle.py`): `settle_coarse_mv`, `settle_fine_mv`, the largest error 9 us after a coarse and a fine edge, and the worst step's time constant ("Settling: the settle bench on the extracted trim") |
| `supply` | `xschem/KIT/supply_tb.sch` (on the extracted `trim`, vdd = 3.6 V) | V(OUTP) - V(OUTN) held at +50 and -50 mV (OUTP and OUTN at VCM +- 25 mV, and swapped), and swept across the comparator's band from +15 to -15 mV and back in steps of 0.2 mV: on SKY130 one slow transient ramp (written when the kit ran in the HSPICE mode, where a DC sweep holds no state), on SG13G2 one DC sweep continued from point to point | `supply.txt` (each point: V(OUTP) - V(OUTN), CMP, the code pins and the currents into VDD, IREF, OUTP, OUTN and out of VSS) | `python3 -m neptrim measure supply FILE` (`neptrim/measure_supply.py`): `idd_ua`, the largest of the static readings and of the band's points with CMP within 0.1 V of a rail, each reading by name, the trip points the band saw, and apart `idd_edge_peak_ua` while CMP switches |
| `comp` | `xschem/KIT/comp_tb.sch` (on the extracted `comp`) | V(OUTP) - V(OUTN) about VCM: a slow transient sweep -12 to +12 mV and back, a ramp 30 times as fast, then steps 1 mV past each trip point | nothing | its control block prints `offset_mv`, `hysteresis_mv`, `hysteresis_ramp_mv`, `delay_us` (and each edge's), `idd_ua` |

Both decks hold OUTP and OUTN 10 mV above and below VCM = vdd/2 (VOP, VON), so that the
comparator inside trim rests in one state and not at its balance, feed IREF from an ideal 1 uA
source and set `.options reltol=1e-6 vntol=1e-9 abstol=1e-15`; each walks its codes in one
DC sweep of a code-decoding source in Gray order, one bit a code, and writes each point's
code as read back from the code pins (SG13G2's decks take the KLU solver, and its fine deck
four points a code, so that the one bit ramps over them). The measurement sorts the
points by code, and fails a file in which a code is missing or repeated.

The coarse measurement prints `coarse_dnl_lsb` (largest DNL magnitude of the 63 steps of
I(OUTP), LSB the endpoint average), `coarse_lsb_na`, `coarse_fs_ua` and `coarse_dnl_code`.
The fine measurement prints `fine_nonpositive_steps` (steps of I(OUTP) that are zero or
negative, of 255), `fine_min_step_na`, `fine_min_step_code`, `fine_lsb_na`,
`fine_fs_coarse_lsb` (the fine full scale in coarse LSB, the coarse LSB taken from the two
end points: (I(63) - I(0)) / 63) and `fine_msb_step_lsb` (the 127 to 128 step, which the
ladder's first split sets). Each prints nothing at all when an input is missing or
garbled. The specification's rows read both on the extracted `trim` at its three corners
and over 40 mismatch samples ("Coarse DAC: measured" and "Fine DAC: measured").

The SAR holds C = 32 and F = F_HOLD = 34 through reset, the ready delay and the coarse
search, and then searches the fine code from F = 0, so that a coarse bit kept wrongly by
less than the hold (0.33 coarse LSB) is undone by the fine search. Its Icarus images are
built by `make netlists` (iverilog, `build/verilog/sar` with the product's READY_CLOCKS =
256, `build/verilog/sar_bench` with 4). `make test` runs its Icarus bench
(`verilog/tb/sar_tb.v`: every coarse target and 102 fine targets with an ideal and a
hysteresis comparator, the held codes through reset, the wait and the coarse search,
resets in the coarse and the fine search, one coarse decision forced wrong by 0.3 coarse
LSB either way, which the fine search undoes, and by 0.35 LSB, which ends at F = 0, the
coarse range's upper end, and the T-7 case) and the sar deck on an ideal trim against a
model of the search, at +-9 mV and on either side of the coarse range's ends at +11.9 and
-12.3 mV (`tests/test_sar_bench.py`). The sar deck solves its operating point in the
reset state; SG13G2's adds 1 fF from every node to ground (`.options cshunt`) and bounds
its step to 0.25 us against runs that stop on "timestep too small", SKY130's bounds it to
1 us. `scripts/check_residual.py` computes the residual a second
way, from the dac benches' currents at the search's final codes, and `scripts/dr8.sh KIT`
runs the search once with the 54 to 55 coarse step at 1.4 LSB (DR-8); both run outside CI
("Residual offset: the search on the extracted trim").

The comp bench's figures are design figures: the project's stretch rows `comp_*` print
them at the three corners and over 40 samples and gate nothing ("Comparator: drawn,
extracted and measured"). `make crossings KIT=... BENCH=...` runs a bench once, outside
CI, at the crossings of the specification's ranges (`scripts/crossings.sh`; the record is
"Crossings of the specification's ranges").

The supply bench's idd_ua is the block's VDD current plus IREF plus the current that the
outputs supply, in every state the block can rest in ("Supply current: the supply bench on
the extracted trim"); `make test` runs its deck on a stand-in trim whose comparator's trip
points and currents are set by hand (`tests/test_supply_bench.py`), with the second
review's case, 20 uA more near a trip point, as a patch on a copy of the stand-in.

## Run cost

Every bench deck ends with `rusage totiter traniter tranpoints time`. `python3 -m neptrim
cost build/signoff/trim_KIT` (`make cost KIT=...`) reads the run log of every bench run of
a signoff run, spec and faults, and prints for each stage and bench the runs, the Newton
iterations (their sum, and the largest run with its corner or sample), the gmin and source
steppings, the analysis seconds, and the budget of iterations a run of architecture
section 5 (`designs/trim/run_budget.toml`), then one line for each run over its budget or
with a stepping. It exits 1 when a run is flagged and 2 when a log cannot be read (no
iteration line, a garbled count); CI prints it for both kits after the signoff logs and
fails on 2. The figures and the flagged runs are in "Budgets: CI time, run time and area",
section "Run cost by count". `scripts/compare_figures.py --limits signoff/trim_KIT.toml
RUN_A RUN_B` compares the figures of two signoff runs: equal within 1e-5 relative or 1e-5
of the row's limit, whichever is looser, and no verdict changed ("SKY130: the HSPICE mode
against the Spectre mode"). SKY130 runs in ngspice's Spectre mode (`[spice] init` in
`signoff/trim_sky130.toml`), after that comparison.

## Layout of the repository

| path | what |
|---|---|
| `neptrim/` | the library: `kit.py`, `geom.py`, `prims/`, `check/arrays.py`, `measure.py`, `cost.py`, `cli.py`; rule tables in `neptrim/kits/` |
| `designs/trim/` | the trim block's sizing tables and array tables, per kit; `run_budget.toml`, the Newton iterations a run of section 5 |
| `xschem/sky130/`, `xschem/sg13g2/` | schematics and symbols, netlisted by `scripts/netlist_xschem.sh` |
| `scripts/` | xschem netlisting; `lvs_klayout.py`, the SG13G2 kit's KLayout LVS deck on our cells; `crossings.sh`, a bench at the crossings of the ranges; `compare_figures.py`, two signoff runs' figures compared |
| `signoff/` | sign-off configurations, the locked limits (copies), `pending` |
| `benches/` | simulation benches |
| `tests/` | pytest; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere, `tests/faults/` the deliberate-bug patches of signoff's faults check |
| `doc/` | the design review table, budgets, reports |
