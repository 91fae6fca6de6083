"""scripts/corner_deck.py: the tt deck of a signoff run rewritten to the kit's sf or fs MOS
models for the crossings (scripts/crossings.sh). The inputs are the first lines of tt
decks that signoff wrote for the comp bench (tests/fixtures/corner_deck/)."""
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import corner_deck  # noqa: E402

CASES = ROOT / "tests" / "fixtures" / "corner_deck"


def deck(kit):
    return (CASES / f"{kit}_tt.sp").read_text()


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_sky130_takes_the_corners_fet_parameters_and_corner_files(corner):
    out = corner_deck.rewrite("sky130", corner, deck("sky130"))
    assert f"/continuous/parameters_fet_{corner}.spice" in out
    assert f"/corners/{corner}.spice" in out
    assert f"/corners/{corner}/specialized_cells.spice" in out
    assert "_tt." not in out and "/tt." not in out and "/tt/" not in out
    # nothing else moves: resistors and capacitors stay nominal
    assert "parameters_res_nom.spice" in out and "res_typical__cap_typical.spice" in out
    assert len(out.splitlines()) == len(deck("sky130").splitlines())


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_sg13g2_takes_the_corners_mos_sections_only(corner):
    out = corner_deck.rewrite("sg13g2", corner, deck("sg13g2"))
    assert f"cornerMOSlv.lib mos_{corner}" in out and f"cornerMOShv.lib mos_{corner}" in out
    assert "mos_tt" not in out
    assert "cornerRES.lib res_typ" in out and "cornerDIO.lib dio_tt" in out


def test_a_deck_without_the_tt_models_fails():
    with pytest.raises(ValueError, match="0 of the 2"):
        corner_deck.rewrite("sg13g2", "sf", deck("sky130"))
    with pytest.raises(ValueError, match="0 of the 3"):
        corner_deck.rewrite("sky130", "fs", deck("sg13g2"))


def test_a_deck_missing_one_tt_line_fails():
    text = "\n".join(s for s in deck("sky130").splitlines() if "corners/tt.spice" not in s)
    with pytest.raises(ValueError, match="2 of the 3"):
        corner_deck.rewrite("sky130", "sf", text)


def test_a_tt_model_left_after_the_rewrite_fails():
    text = deck("sg13g2") + ".lib /x/cornerMOShv.lib mos_tt \n"   # a form the rules miss
    with pytest.raises(ValueError, match="still names"):
        corner_deck.rewrite("sg13g2", "fs", text)


def test_an_unknown_kit_or_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        corner_deck.rewrite("nokit", "sf", deck("sky130"))
    with pytest.raises(ValueError, match="xx"):
        corner_deck.rewrite("sky130", "xx", deck("sky130"))


def test_the_command_writes_nothing_on_error(tmp_path):
    out = tmp_path / "run.sp"
    bad = tmp_path / "garbled.sp"
    bad.write_bytes(b"\xff\xfe not a deck")
    for args in (["sky130", "sf", str(bad), str(out)],
                 ["sky130", "sf", str(tmp_path / "missing.sp"), str(out)],
                 ["sky130", "sf", str(bad)]):
        r = subprocess.run([sys.executable, str(ROOT / "scripts" / "corner_deck.py"), *args],
                           capture_output=True, text=True)
        assert r.returncode == 2, args
        assert not out.exists()
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "corner_deck.py"), "sky130", "fs",
                        str(CASES / "sky130_tt.sp"), str(out)], capture_output=True, text=True)
    assert r.returncode == 0 and "parameters_fet_fs.spice" in out.read_text()
