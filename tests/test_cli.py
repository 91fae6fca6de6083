"""python -m neptrim build: good cells are written; every bad input exits non-zero,
names the parameter or the file, and writes nothing."""
import pytest

from conftest import CASES, run_cli

BAD = CASES / "sizing" / "bad_inputs.toml"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell", ["cs_unit", "cs_array"])
def test_build_writes_gds_and_spice(tmp_path, cell, kit):
    r = run_cli("build", "--kit", kit, "--cell", cell, "--out", tmp_path)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / f"{cell}.gds").stat().st_size > 0
    text = (tmp_path / f"{cell}.spice").read_text()
    assert f".subckt {cell} " in text


@pytest.mark.parametrize("cell, says", [
    ("narrow_unit", "parameter w = 0.3 um is below the kit's minimum"),
    ("offgrid_unit", "parameter w = 0.843 um is off the 0.005 um grid"),
    ("unknown_param_unit", "unknown parameter finger_pitch"),
    ("short_unit", "parameter l = 0.3 um is below the kit's minimum"),
    ("long_unit", "parameter l = 25 um is above the longest"),
    ("crowded_array", "5 units do not fit 2 x 2"),
    ("clashing_array", "name VS is taken by a port"),
    ("unknown_primitive", "names no known primitive"),
    ("no_such_cell", "no cell 'no_such_cell'"),
])
def test_bad_cell_is_refused_and_nothing_written(tmp_path, cell, says):
    out = tmp_path / "out"
    r = run_cli("build", "--kit", "sky130", "--cell", cell, "--sizing", BAD, "--out", out)
    assert r.returncode == 2
    assert says in r.stderr
    assert not out.exists() or not any(out.iterdir())


def test_unknown_kit_is_refused(tmp_path):
    out = tmp_path / "out"
    r = run_cli("build", "--kit", "nokit", "--cell", "cs_unit", "--out", out)
    assert r.returncode == 2
    assert "unknown kit 'nokit'" in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("sizing, says", [
    (CASES / "sizing" / "garbled.toml", "garbled sizing table"),
    (CASES / "sizing" / "missing.toml", "no sizing table"),
])
def test_missing_or_garbled_sizing_table(tmp_path, sizing, says):
    out = tmp_path / "out"
    r = run_cli("build", "--kit", "sky130", "--cell", "cs_unit", "--sizing", sizing, "--out", out)
    assert r.returncode == 2
    assert says in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("cell", ["small_mos", "small_array"])
def test_small_cells_build(tmp_path, cell):
    r = run_cli("build", "--kit", "sky130", "--cell", cell, "--sizing", BAD, "--out", tmp_path)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / f"{cell}.gds").exists()
