#!/usr/bin/env python3
"""Write the stand-in deck for the CI time budget (DR-2).

272 SKY130 g5v0d10v5 MOS shaped like the trim top cell: 63 cascoded unit sinks
in 6 binary segments (126), 7 switch pairs (14), an M-2M fine ladder (41), a
StrongARM comparator (23), code and clock drivers (60), bias (8). The analysis
follows the sar bench: 150 us at a 100 kHz clock, 14 code changes. The code is
a fixed PWL, not fed back from the comparator. It times ngspice; it is not the
design.

usage: make_standin.py OUT.spice [--load-only]
  --load-only  the models and one resistor, no MOS: times the model load alone.
PDK_ROOT is read from the environment and written expanded into the deck.
"""
import os
import sys

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

VDD_V = 3.3
VCM_V = 1.65
IREF_UA = 0.2
VOS_INJ_V = 0.009
T_CLK_US = 10.0
T_RAMP_NS = 200  # code edges
T_CLK_EDGE_NS = 10
T_STOP_US = 150
T_STEP_US = 0.5

# sizes in um; no unit suffix, the kit's models set scale=1u
SINK_W, SINK_L = 0.84, 20
CASC_W, CASC_L = 0.84, 1
SW_W, SW_L = 0.84, 0.5
# long ladder units: their on-resistance stays well above the 100 kOhm outputs
LAD_W, LAD_L = 0.84, 20
INV_WN, INV_WP, INV_L = 0.84, 1.68, 0.5

COARSE_BITS = 6
FINE_BITS = 8
# decisions of the search, MSB first, coarse then fine: the +9 mV offset needs
# 11.5 uA more on outp, which is coarse 61 and fine 68 of 256 at 0.2 uA a unit.
# The last decision is 0, so every one of the 14 steps changes the code.
DECISIONS = [1, 1, 1, 1, 0, 1, 0, 1, 0, 0, 0, 1, 0, 0]


class Deck:
    def __init__(self):
        self.lines = []
        self.n_mos = 0

    def add(self, line=""):
        self.lines.append(line)

    def mos(self, name, d, g, s, b, kind, w, l):
        model = NFET if kind == "n" else PFET
        self.add(f"X{name} {d} {g} {s} {b} {model} w={w:g} l={l:g}")
        self.n_mos += 1

    def inv(self, name, a, y):
        self.mos(f"{name}p", y, a, "vdd", "vdd", "p", INV_WP, INV_L)
        self.mos(f"{name}n", y, a, "0", "0", "n", INV_WN, INV_L)

    def nand2(self, name, a, b, y):
        self.mos(f"{name}pa", y, a, "vdd", "vdd", "p", INV_WP, INV_L)
        self.mos(f"{name}pb", y, b, "vdd", "vdd", "p", INV_WP, INV_L)
        self.mos(f"{name}na", y, a, f"{name}_m", "0", "n", 2 * INV_WN, INV_L)
        self.mos(f"{name}nb", f"{name}_m", b, "0", "0", "n", 2 * INV_WN, INV_L)


def lib_line():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("make_standin.py: PDK_ROOT is not set")
    return f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"


def bit_names():
    return [f"c{k}" for k in reversed(range(COARSE_BITS))] + \
           [f"f{k}" for k in reversed(range(FINE_BITS))]


def code_pwl():
    """PWL of each code bit for a two-level search of 14 steps."""
    names = bit_names()
    ramp = T_RAMP_NS * 1e-3
    level = {n: 0 for n in names}
    level[names[0]] = 1  # first trial is set from the start
    pts = {n: [(0.0, level[n])] for n in names}
    for k, d in enumerate(DECISIONS):
        t = T_CLK_US * (k + 1) + ramp  # after the comparator clock falls
        new = dict(level)
        new[names[k]] = d
        if k + 1 < len(names):
            new[names[k + 1]] = 1
        for n in names:
            if new[n] != level[n]:
                pts[n] += [(t, level[n]), (t + ramp, new[n])]
        level = new
    return pts


def body(deck):
    a = deck.add
    a("* supplies and the behavioural amplifier (gain 128, 100 kOhm outputs to VCM)")
    a(f"Vdd vdd 0 {VDD_V}")
    a(f"Vcm vcm 0 {VCM_V}")
    a(f"Vos inp vcm {VOS_INJ_V}")
    a("Eampp ap vcm inp vcm 64")
    a("Eampn an vcm vcm inp 64")
    a("Rop ap outp 100k")
    a("Ron an outn 100k")
    # amplifier output pole, 100 kOhm x 1 pF = 100 ns
    a("Cop outp 0 1p")
    a("Con outn 0 1p")
    a()

    a("* bias: reference, cascode gate, fine ladder reference (3 unit currents)")
    a(f"Iref vdd vbn {IREF_UA}u")
    deck.mos("MB1", "bref", "vbn", "0", "0", "n", SINK_W, SINK_L)
    deck.mos("MB2", "vbn", "vcasn", "bref", "0", "n", CASC_W, CASC_L)
    deck.mos("MB3", "pd", "vbn", "0", "0", "n", SINK_W, SINK_L)
    deck.mos("MB4", "pd", "pd", "vdd", "vdd", "p", 2, 4)
    deck.mos("MB5", "vcasn", "pd", "vdd", "vdd", "p", 2, 4)
    # narrow diode: its gate sits above vbn so the sinks keep their headroom
    deck.mos("MB6", "vcasn", "vcasn", "0", "0", "n", 0.42, SINK_L)
    deck.mos("MB7", "lref", "vbn", "0", "0", "n", 3 * SINK_W, SINK_L)
    deck.mos("MB8", "seg6", "vcasn", "lref", "0", "n", 3 * CASC_W, CASC_L)
    a()

    a("* coarse DAC: 63 cascoded unit sinks in binary segments, one switch pair a segment")
    unit = 0
    for k in range(COARSE_BITS):
        for _ in range(2 ** k):
            deck.mos(f"MS{unit}", f"cs{unit}", "vbn", "0", "0", "n", SINK_W, SINK_L)
            deck.mos(f"MC{unit}", f"seg{k}", "vcasn", f"cs{unit}", "0", "n", CASC_W, CASC_L)
            unit += 1
    for k in range(COARSE_BITS):
        w = SW_W * 2 ** k
        deck.mos(f"MWP{k}", "outp", f"c{k}", f"seg{k}", "0", "n", w, SW_L)
        deck.mos(f"MWN{k}", "outn", f"c{k}b", f"seg{k}", "0", "n", w, SW_L)
    # seventh pair: fine ladder reference to the ladder, or dumped to VCM when off
    deck.mos("MWP6", "lad0", "vdd", "seg6", "0", "n", SW_W, SW_L)
    deck.mos("MWN6", "vcm", "0", "seg6", "0", "n", SW_W, SW_L)
    a()

    a("* fine DAC: M-2M ladder of identical triode nfets, each leg split to outp/outn")
    last = FINE_BITS - 1
    for j in range(FINE_BITS):
        bit = f"f{last - j}"  # lad0 carries the MSB
        deck.mos(f"ML{j}pa", f"lp{j}", bit, f"lad{j}", "0", "n", LAD_W, LAD_L)
        deck.mos(f"ML{j}pb", "outp", bit, f"lp{j}", "0", "n", LAD_W, LAD_L)
        deck.mos(f"ML{j}na", f"ln{j}", f"{bit}b", f"lad{j}", "0", "n", LAD_W, LAD_L)
        deck.mos(f"ML{j}nb", "outn", f"{bit}b", f"ln{j}", "0", "n", LAD_W, LAD_L)
        if j < last:
            deck.mos(f"MLH{j}", f"lad{j + 1}", "vdd", f"lad{j}", "0", "n", LAD_W, LAD_L)
    deck.mos("MLTa", "lt", "vdd", f"lad{last}", "0", "n", LAD_W, LAD_L)
    deck.mos("MLTb", "outn", "vdd", "lt", "0", "n", LAD_W, LAD_L)
    a()

    # pfet inputs: outp and outn sit from 0.4 V to 1.6 V, too low for an nfet-input latch
    a("* comparator: pfet-input StrongARM latch on outp/outn, buffers, NAND set-reset latch")
    deck.mos("MQt", "tail", "clkb", "vdd", "vdd", "p", 4, SW_L)
    deck.mos("MQi1", "x1", "outp", "tail", "vdd", "p", 4, SW_L)
    deck.mos("MQi2", "x2", "outn", "tail", "vdd", "p", 4, SW_L)
    deck.mos("MQp1", "op", "on", "x1", "vdd", "p", 2, SW_L)
    deck.mos("MQp2", "on", "op", "x2", "vdd", "p", 2, SW_L)
    deck.mos("MQn1", "op", "on", "0", "0", "n", 1, SW_L)
    deck.mos("MQn2", "on", "op", "0", "0", "n", 1, SW_L)
    deck.mos("MQr1", "op", "clkb", "0", "0", "n", 1, SW_L)
    deck.mos("MQr2", "on", "clkb", "0", "0", "n", 1, SW_L)
    deck.mos("MQr3", "x1", "clkb", "0", "0", "n", 1, SW_L)
    deck.mos("MQr4", "x2", "clkb", "0", "0", "n", 1, SW_L)
    # equal inverter loads on op and on: the latch state must not unbalance them
    deck.inv("MQb1", "op", "opb")
    deck.inv("MQb2", "on", "onb")
    deck.nand2("MQsr1", "opb", "qb", "q")
    deck.nand2("MQsr2", "onb", "q", "qb")
    a()

    a("* code drivers: two inverters a bit give the bit and its complement; clock buffer")
    for n in bit_names():
        deck.inv(f"MD{n}1", f"code_{n}", f"{n}b")
        deck.inv(f"MD{n}2", f"{n}b", n)
    deck.inv("MDclk1", "clk_in", "clkb")
    deck.inv("MDclk2", "clkb", "clk")
    a()

    a(f"* stimulus: {T_CLK_US:g} us clock, comparator evaluates in the second half;")
    a("* code edges after each falling clock edge")
    half = T_CLK_US / 2
    edge = T_CLK_EDGE_NS
    a(f"Vclk clk_in 0 PULSE(0 {VDD_V} {half:g}u {edge}n {edge}n "
      f"{half - 2 * edge * 1e-3:g}u {T_CLK_US:g}u)")
    for n, pts in code_pwl().items():
        pwl = " ".join(f"{t:g}u {v * VDD_V:g}" for t, v in pts)
        a(f"Vcode_{n} code_{n} 0 PWL({pwl})")


def control(deck, load_only):
    a = deck.add
    a(".control")
    a("set num_threads=1")
    if load_only:
        a("op")
        a('echo "standin.load_only_v = $&v(r1)"')
    else:
        a("run")
        a("let vd = v(outp) - v(outn)")
        a(f"meas tran vd_end find vd at={T_STOP_US - 1}u")
        a("let vd_end_mv = vd_end * 1000")
        a('echo "standin.vout_end_mv = $&vd_end_mv"')
    a(".endc")


def main():
    args = [x for x in sys.argv[1:] if not x.startswith("--")]
    load_only = "--load-only" in sys.argv[1:]
    if len(args) != 1:
        sys.exit(__doc__)
    out = args[0]

    deck = Deck()
    if load_only:
        deck.add("* stand-in, model load only: SKY130 tt library and one resistor")
    else:
        deck.add("* stand-in for the trim top cell, CI time budget (DR-2)")
    deck.add(lib_line())
    deck.add()
    if load_only:
        deck.add("V1 r1 0 1")
        deck.add("R1 r1 0 1k")
    else:
        body(deck)
        deck.add()
        deck.add(f".tran {T_STEP_US:g}u {T_STOP_US}u 0 {T_STEP_US:g}u")
    deck.add()
    control(deck, load_only)
    deck.add(".end")
    deck.lines.insert(1, f"* {deck.n_mos} MOS")

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(deck.lines) + "\n")
    print(f"{out}: {deck.n_mos} MOS")


if __name__ == "__main__":
    main()
