# Neptrim

Neptrim is a Python library of analog layout primitives: our own klayout.db scripts, our
own device primitives (MOS with fingers, taps, guard rings, a common-centroid unit-cell
array) and one rule table per kit. It is proven on a real block, the two-level digital
offset trim of a fully differential in-amp (6-bit segmented coarse DAC, 8-bit
current-division fine DAC, hysteresis comparator, SAR at 100 kHz), to be signed off on
SKY130 (nfet/pfet_g5v0d10v5) and SG13G2 (sg13_hv_nmos/pmos).

Built so far: the rule tables of SKY130 and SG13G2, the primitives (the same code draws on
both; the kits differ only in their tables), and the coarse DAC's unit cell `cs_unit` and
its 8 x 8 common-centroid array `cs_array` on both kits, with xschem schematics; the
array check, which holds every current-source array it finds to its guard ring and its
ring of dummies. What is not built yet is listed, row by row, in `signoff/pending`.

## Set up and run

On a fresh clone (the machine has ngspice, xschem, Magic, netgen, KLayout, the kits under
`$PDK_ROOT`, and `signoff`):

    python3 -m pip install -e ".[test]"     # klayout, numpy and pytest
    mkdir -p ~/.xschem                      # xschem needs it

Then:

    make          # builds the SKY130 cells from source, runs signoff run signoff/trim_sky130.toml
    make test     # the tests (pytest); .ci/run calls this

Per kit (KIT=sky130 or sg13g2):

    make all KIT=sg13g2            # the same as make, for SG13G2
    make check-arrays KIT=sg13g2   # the array check on every built cell of the kit
    make sizing KIT=sg13g2         # the operating point that cs_unit's sizing table quotes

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
of one size whose gates share a net and whose sources share a net. Each must have a closed
guard ring and a dummy beside every active unit on all four sides; a marker shape (layer
`array_marker` of the table) only names an array. `designs/trim/arrays_KIT.toml` says how
many arrays each cell holds. It does not yet find an M-2M ladder (`signoff/pending`).

`make lvs-klayout` builds the SG13G2 cells and runs the kit's own KLayout LVS deck
(`sg13g2.lvs`, through its `run_lvs.py`) on each, layout against its xschem netlist; the
deck's verdict decides, and a deck that cannot run or a report that cannot be read fails.
One run folder per cell: `build/lvs_klayout/CELL/` (`verdict.txt`, the deck's log and report).

## Layout of the repository

| path | what |
|---|---|
| `neptrim/` | the library: `kit.py`, `geom.py`, `prims/`, `check/arrays.py`, `cli.py`; rule tables in `neptrim/kits/` |
| `designs/trim/` | the trim block's sizing tables and array tables, per kit |
| `xschem/sky130/`, `xschem/sg13g2/` | schematics and symbols, netlisted by `scripts/netlist_xschem.sh` |
| `scripts/` | xschem netlisting; `lvs_klayout.py`, the SG13G2 kit's KLayout LVS deck on our cells |
| `signoff/` | sign-off configurations, the locked limits (copies), `pending` |
| `benches/` | simulation benches |
| `tests/` | pytest; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere, `tests/faults/` the deliberate-bug patches of signoff's faults check |
| `docs/` | review table, budgets, reports |
