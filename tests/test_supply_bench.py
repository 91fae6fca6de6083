"""The supply bench's deck (xschem/KIT/supply_tb.sch), netlisted by scripts/netlist_xschem.sh
as make does, run in ngspice without the kit on a stand-in trim block
(tests/cases/supply/standin_trim.spice): a behavioural comparator whose trip points,
hysteresis and current are set here, and fixed currents for the rest of the block. Each
run is measured by python3 -m neptrim measure supply, as signoff runs it; the SKY130 deck
runs in ngspice's Spectre mode after the HSPICE mode, as signoff runs that kit.

- the bench reads the stand-in's current in each state: its sum by hand;
- it sees the comparator's hysteresis in its band sweep within 10 % of what the comp bench
  (xschem/KIT/comp_tb.sch) reads on the same stand-in comparator;
- the second review's case: the stand-in comparator patched to draw 20 uA more within
  0.3 mV of its upper trip point (tests/cases/supply/near_trip_20ua.patch, a deliberate
  test bug applied to a copy) must raise idd_ua by 20 uA.
"""
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, KITS, ROOT, netlist_benches

STANDIN = CASES / "supply" / "standin_trim.spice"
NEAR_TRIP = CASES / "supply" / "near_trip_20ua.patch"
VDD = 3.6
LINE = re.compile(r"^(\w+) = (\S+)$")
# the stand-in's currents: IBASE always, ILOW while CMP is low, IREF's 1 uA, IDAC an output
BLOCK = {"voff": 0.2e-3, "h": 3.3e-3, "ibase": 12e-6, "ilow": 1.8e-6, "idac": 8.2e-6}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The supply and comp benches' decks per kit, netlisted once; never skipped."""
    return netlist_benches(tmp_path_factory, ("supply_tb", "comp_tb"))


def top(deck: str) -> list[str]:
    """The deck's top level, continuation lines joined, up to its .end."""
    joined = []
    for s in deck.split("**.ends")[0].splitlines():
        if s.strip().lower() == ".end":
            break
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        else:
            joined.append(s)
    return joined


def standin(folder, patch=None, **p) -> str:
    """The stand-in's text with its {names} replaced, patched first in a copy if asked."""
    shutil.copy(STANDIN, folder / STANDIN.name)
    if patch:
        r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True,
                           text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    text = (folder / STANDIN.name).read_text()
    for k, v in {**BLOCK, **p}.items():
        text = text.replace("{" + k + "}", repr(v))
    assert "{" not in text.split(".subckt", 1)[1], "a {name} of the stand-in left unset"
    return text


def run(deck: str, kit: str, folder, measure=True, patch=None, **p) -> dict[str, float]:
    """One bench deck on the stand-in, as signoff runs it; its figures (ngspice's printed
    ones, and the measurement's for the supply bench)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(["* the bench on the stand-in trim", f".param vdd={VDD}",
                      standin(folder, patch, **p)] + top(deck) + [".end"])
    (folder / "run.sp").write_text(text)
    if kit == "sky130":
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ngbehavior=spea\n")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    lines = r.stdout.splitlines()
    if measure:
        m = subprocess.run([sys.executable, "-m", "neptrim", "measure", "supply",
                            str(folder / "supply.txt")], cwd=ROOT, capture_output=True, text=True)
        assert m.returncode == 0, m.stderr
        lines = m.stdout.splitlines()
    got = {}
    for s in lines:
        g = LINE.match(s.strip())
        if g:
            try:
                got[g.group(1)] = float(g.group(2))
            except ValueError:
                pass
    return got


@pytest.mark.parametrize("kit", KITS)
def test_the_bench_reads_each_state_of_the_stand_in(decks, kit, tmp_path):
    got = run(decks[kit, "supply_tb"], kit, tmp_path)
    high = (BLOCK["ibase"] + 1e-6 + 2 * BLOCK["idac"]) * 1e6       # 29.4 uA, CMP high
    low = high + BLOCK["ilow"] * 1e6                                 # 31.2 uA, CMP low
    assert got["idd_mid_pos_ua"] == pytest.approx(high, abs=0.01)
    assert got["idd_mid_neg_ua"] == pytest.approx(low, abs=0.01)
    assert got["idd_band_down_ua"] == pytest.approx(low, abs=0.01)
    assert got["idd_band_up_ua"] == pytest.approx(low, abs=0.01)
    assert got["idd_ua"] == pytest.approx(low, abs=0.01)
    # the trip points, each read within one 0.2 mV step
    assert got["trip_up_mv"] == pytest.approx((BLOCK["voff"] + BLOCK["h"] / 2) * 1e3, abs=0.2)
    assert got["trip_dn_mv"] == pytest.approx((BLOCK["voff"] - BLOCK["h"] / 2) * 1e3, abs=0.2)
    assert got["max_step_mv"] <= 0.2


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("h", [2.4e-3, 4.6e-3])
def test_the_band_shows_the_comp_benchs_hysteresis(decks, kit, h, tmp_path):
    supply = run(decks[kit, "supply_tb"], kit, tmp_path / "supply", h=h)
    comp = run(decks[kit, "comp_tb"], kit, tmp_path / "comp", measure=False, h=h)
    assert comp["hysteresis_mv"] == pytest.approx(h * 1e3, abs=0.05)
    assert supply["hysteresis_mv"] == pytest.approx(comp["hysteresis_mv"], rel=0.10)


@pytest.mark.parametrize("kit", KITS)
def test_a_comparator_drawing_20_ua_more_near_a_trip_point_raises_idd_by_20_ua(decks, kit,
                                                                               tmp_path):
    base = run(decks[kit, "supply_tb"], kit, tmp_path / "base")
    near = run(decks[kit, "supply_tb"], kit, tmp_path / "near", patch=NEAR_TRIP)
    assert near["idd_ua"] - base["idd_ua"] == pytest.approx(20.0, abs=0.1)
    # read in the band, at the upper trip point
    assert near["idd_worst_vd_mv"] == pytest.approx(
        (BLOCK["voff"] + BLOCK["h"] / 2) * 1e3, abs=0.3)
