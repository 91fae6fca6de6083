"""The comp bench's deck (xschem/KIT/comp_tb.sch), netlisted by scripts/netlist_xschem.sh as
make does, run in ngspice without the kit on stand-in comparators whose trip points, delays
and current are set by hand:

- a behavioural comparator: CMP goes to VDD when V(OUTP) - V(OUTN) passes the upper trip
  point voff + h/2 and to 0 when it falls below the lower one, voff - h/2, through an RC of
  its own (a rise time constant and a fall one), drawing a set current from VDD;
- the bench must read the offset with its sign, the hysteresis, the larger of the two
  delays in either order, and the current in the worse state; a comparator that never
  switches must leave the figures unprinted (signoff then fails the run).
"""
import math
import re
import shutil
import subprocess

import pytest

from conftest import KITS, ROOT

SCRIPT = ROOT / "scripts" / "netlist_xschem.sh"
VDD = 3.3
LINE = re.compile(r"^(\w+) = (\S*)$")
FIGURES = ["offset_mv", "hysteresis_mv", "hysteresis_ramp_mv", "delay_us", "delay_up_us",
           "delay_dn_us", "idd_ua"]

# CMP's state X follows the input with the trip point that CMP's own state selects; CMP
# follows X through a resistance of RR (rising) or RF (falling) into CL's 50 fF and CS.
# The current: R0 from VDD to VSS always, and R1 more while CMP is high.
STAND_IN = """* a stand-in comparator (test only): trip points voff +- h/2, delays by RC
.subckt comp VDD VSS IB OUTP OUTN CMP
rib IB VSS 1k
bx X VSS v = {vdd} * (v(OUTP) - v(OUTN) > (v(CMP) > {vdd} / 2 ? {voff} - {h} / 2 : {voff} + {h} / 2) ? 1 : 0)
rx X VSS 1meg
bc VSS CMP i = (v(X) - v(CMP)) / (v(X) > v(CMP) ? {rr} : {rf})
cs CMP VSS {cs}
r0 VDD VSS {r0}
b1 VDD VSS i = v(CMP) > {vdd} / 2 ? {i1} : 0
.ends
"""
CS = 1e-12    # CL's 50 fF is small beside it


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The comp bench's deck per kit, netlisted once; netlisting must work, never skipped."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    found = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(kit)
        r = subprocess.run(["bash", str(SCRIPT), "comp_tb", str(out), kit], capture_output=True,
                           text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        found[kit] = (out / "comp_tb.spice").read_text()
    return found


def top(deck: str) -> list[str]:
    """The deck's top level, continuation lines joined, up to the end of its control block."""
    joined = []
    for s in deck.split("**.ends")[0].splitlines():
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        else:
            joined.append(s)
    return joined


def run(deck: str, folder, **p) -> tuple[int, dict[str, str]]:
    """The bench's top level on a stand-in; its exit status and its printed figures (the
    text after '=', empty where a figure was not measured)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    rr = p.get("tau_rise", 0.5e-6) / (CS + 50e-15)
    params = {"vdd": VDD, "voff": p.get("voff", 0.0), "h": p.get("h", 3e-3),
              "rr": rr, "rf": p.get("tau_fall", 0.5e-6) / (CS + 50e-15), "cs": CS,
              "r0": p.get("r0", 1e6), "i1": p.get("i1", 0.0)}
    comp = STAND_IN
    for k, v in params.items():
        comp = comp.replace("{" + k + "}", repr(v))
    if p.get("stuck"):
        comp = comp.replace("bx X VSS v = ", "bx X VSS v = 0 * ")
    text = "\n".join(top(deck) + [f".param vdd={VDD}", comp, ".end"])
    (folder / "deck.cir").write_text(text)
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    got = {}
    for s in r.stdout.splitlines():
        m = LINE.match(s.strip())
        if m and m.group(1) in FIGURES:
            got[m.group(1)] = m.group(2)
    return r.returncode, got


def num(got, name) -> float:
    return float(got[name])


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("voff", [0.7e-3, -0.7e-3])
def test_the_bench_reads_the_offset_with_its_sign_and_the_hysteresis(decks, kit, voff, tmp_path):
    rc, got = run(decks[kit], tmp_path, voff=voff, h=3e-3)
    assert rc == 0
    assert list(got) == FIGURES
    # the slow sweep moves 10 uV a time step
    assert num(got, "offset_mv") == pytest.approx(voff * 1e3, abs=0.02)
    assert num(got, "hysteresis_mv") == pytest.approx(3.0, abs=0.03)
    # the fast ramp (15 mV a millisecond, 1 us a step) reads within two of its steps
    assert num(got, "hysteresis_ramp_mv") == pytest.approx(3.0, abs=0.1)


@pytest.mark.parametrize("kit", KITS)
def test_a_hysteresis_twice_as_wide_reads_twice(decks, kit, tmp_path):
    rc, got = run(decks[kit], tmp_path, h=6e-3)
    assert rc == 0
    assert num(got, "hysteresis_mv") == pytest.approx(6.0, abs=0.03)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rise, fall", [(0.8e-6, 0.3e-6), (0.3e-6, 0.8e-6)])
def test_the_delay_is_the_slower_edge_in_either_order(decks, kit, rise, fall, tmp_path):
    rc, got = run(decks[kit], tmp_path, tau_rise=rise, tau_fall=fall)
    assert rc == 0
    # CMP crosses half its swing after ln 2 time constants
    assert num(got, "delay_up_us") == pytest.approx(rise * math.log(2) * 1e6, rel=0.03)
    assert num(got, "delay_dn_us") == pytest.approx(fall * math.log(2) * 1e6, rel=0.03)
    assert num(got, "delay_us") == pytest.approx(max(rise, fall) * math.log(2) * 1e6, rel=0.03)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("i1", [0.0, 2e-6])
def test_the_current_is_the_larger_state_and_counts_the_bias(decks, kit, i1, tmp_path):
    rc, got = run(decks[kit], tmp_path, r0=1e6, i1=i1)
    assert rc == 0
    # R0's 3.3 uA, the bench's 1.25 uA into IB, and I1 while CMP is high
    assert num(got, "idd_ua") == pytest.approx(3.3 + 1.25 + i1 * 1e6, rel=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_a_comparator_that_never_switches_prints_no_figure(decks, kit, tmp_path):
    _, got = run(decks[kit], tmp_path, stuck=True)
    for name in ("offset_mv", "hysteresis_mv", "delay_us"):
        assert got.get(name, "") == "", name
