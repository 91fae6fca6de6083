"""scripts/netlist_xschem.sh: netlists a schematic, fails on what it cannot netlist."""
import os
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "netlist_xschem.sh"


def run(*args):
    return subprocess.run(["bash", str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=dict(os.environ))


def test_cs_unit_netlists_to_its_subckt(tmp_path):
    r = run("cs_unit", tmp_path, "sky130")
    assert r.returncode == 0, r.stderr
    text = (tmp_path / "cs_unit.spice").read_text()
    assert ".subckt cs_unit D VB VC VS B" in text
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5") == 2


def test_cs_array_has_136_units(tmp_path):
    r = run("cs_array", tmp_path, "sky130")
    assert r.returncode == 0, r.stderr
    lines = (tmp_path / "cs_array.spice").read_text().splitlines()
    units = [ln.split() for ln in lines if ln.startswith("X") and ln.split()[-1] == "cs_unit"]
    assert len(units) == 136  # 2 x 32 sites in a ring of dummies
    drains = {}
    for u in units:
        drains[u[1]] = drains.get(u[1], 0) + 1
    assert drains == {"D1": 1, "D2": 2, "D4": 4, "D8": 8, "D16A": 16, "D16B": 16, "D16C": 16, "VS": 73}


@pytest.mark.parametrize("args", [("no_such_cell", "OUT", "sky130"), ("cs_unit", "OUT", "nokit")])
def test_what_cannot_be_netlisted_fails(tmp_path, args):
    args = [a if a != "OUT" else tmp_path for a in args]
    r = run(*args)
    assert r.returncode != 0
    assert not list(tmp_path.glob("*.spice"))


def test_sg13g2_cs_unit_netlists_to_its_subckt(tmp_path):
    r = run("cs_unit", tmp_path, "sg13g2")
    assert r.returncode == 0, r.stderr
    lines = (tmp_path / "cs_unit.spice").read_text().splitlines()
    assert ".subckt cs_unit D VB VC VS B" in lines
    # xschem's LVS form of the kit's symbol: M lines, sizes as the layout draws them
    assert "MM1 x VB VS B sg13_hv_nmos w=0.84u l=20u ng=1 m=1" in lines
    assert "MM2 D VC x B sg13_hv_nmos w=0.84u l=1u ng=1 m=1" in lines


def test_sg13g2_cs_array_has_136_units(tmp_path):
    r = run("cs_array", tmp_path, "sg13g2")
    assert r.returncode == 0, r.stderr
    lines = (tmp_path / "cs_array.spice").read_text().splitlines()
    assert ".subckt cs_array D1 D2 D4 D8 D16A D16B D16C VB VC VS GR" in lines
    units = [ln.split() for ln in lines if ln.startswith("X") and ln.split()[-1] == "cs_unit"]
    assert {tuple(u[2:]) for u in units} == {("VB", "VC", "VS", "GR", "cs_unit")}
    drains = {}
    for u in units:
        drains[u[1]] = drains.get(u[1], 0) + 1
    assert drains == {"D1": 1, "D2": 2, "D4": 4, "D8": 8, "D16A": 16, "D16B": 16, "D16C": 16, "VS": 73}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_callers_pdk_does_not_reach_the_kits_xschemrc(tmp_path, kit):
    # the rc files read $PDK; a foreign one used to stop the SG13G2 rc file half-way
    r = subprocess.run(["bash", str(SCRIPT), "cs_unit", str(tmp_path), kit], capture_output=True,
                       text=True, env=dict(os.environ, PDK="nokit"))
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "cs_unit.spice").is_file()


def test_a_control_block_cut_short_fails(tmp_path):
    """xschem ends a code block's text at an unescaped double quote and writes the rest of
    the deck: the control block then lacks its .endc, which must fail."""
    import shutil
    (tmp_path / "scripts").mkdir()
    shutil.copy(SCRIPT, tmp_path / "scripts")
    lib = tmp_path / "xschem" / "sky130"
    shutil.copytree(ROOT / "xschem" / "sky130", lib)
    tb = (lib / "comp_tb.sch").read_text()
    assert tb.count("set num_threads=1") == 1
    (lib / "comp_tb.sch").write_text(tb.replace("set num_threads=1", 'set num_threads=1 "cut'))
    r = subprocess.run(["bash", str(tmp_path / "scripts" / "netlist_xschem.sh"), "comp_tb",
                        str(tmp_path / "out"), "sky130"], capture_output=True, text=True,
                       env=dict(os.environ))
    assert r.returncode != 0
    assert ".endc" in r.stderr
    assert not list((tmp_path / "out").glob("*.spice"))
