"""The rule table: loading, lookups and every way it can be wrong."""
import shutil

import pytest

from conftest import CASES
from neptrim import kit as kitmod
from neptrim.kit import KitError


def test_sky130_loads_with_cited_rules(sky130):
    assert sky130.name == "sky130"
    assert sky130.layer("poly") == (66, 20)
    assert sky130.rule("poly_space") == pytest.approx(0.21)
    # every rule carries the name of the rule it comes from
    assert all(sky130.rule_names[r] for r in sky130.rules)
    assert sky130.device("nmos").model == "sky130_fd_pr__nfet_g5v0d10v5"


def test_unknown_kit_is_an_error_naming_it():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kitmod.load("nokit")


def test_missing_rule_names_rule_and_file(sky130):
    with pytest.raises(KitError, match=r"no rule 'poly_spacing'.*|sky130\.toml: no rule 'poly_spacing'"):
        sky130.rule("poly_spacing")
    with pytest.raises(KitError, match="no layer 'metal9'"):
        sky130.layer("metal9")


@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled rule table"),
    ("norules", "missing 'rules'"),
    ("badrule", "rule 'poly_space' must be"),
    ("badlayer", "layer 'poly' must be"),
])
def test_bad_rule_tables_are_refused(tmp_path, case, message):
    shutil.copy(CASES / "kits" / f"{case}.toml", tmp_path / f"{case}.toml")
    with pytest.raises(KitError, match=message):
        kitmod.load(case, kits_dir=tmp_path)


def test_table_without_a_rule_that_a_primitive_draws_with(tmp_path):
    """A rule taken out of the table: the primitive that needs it stops, naming it."""
    text = (kitmod.KITS_DIR / "sky130.toml").read_text()
    lines = [ln for ln in text.splitlines() if not ln.startswith("poly_space ")]
    (tmp_path / "sky130.toml").write_text("\n".join(lines) + "\n")
    kit = kitmod.load("sky130", kits_dir=tmp_path)
    from neptrim.prims import cs_unit
    with pytest.raises(KitError, match="no rule 'poly_space'"):
        cs_unit(kit, {"w": 0.84, "l": 20, "l_cascode": 1})


def test_grid(sky130):
    assert sky130.dbu(0.84) == 840
    with pytest.raises(KitError, match="off the 0.005 um grid"):
        sky130.dbu(0.843, "w")


def test_sg13g2_loads_with_cited_rules(sg13g2):
    assert sg13g2.layer("poly") == (5, 0)          # GatPoly
    assert sg13g2.rule("cut_space") == pytest.approx(0.18)
    assert sg13g2.rule_names["cut_space"] == "Cnt.b"
    assert all(sg13g2.rule_names[r] for r in sg13g2.rules)
    assert sg13g2.device("nmos").model == "sg13_hv_nmos"
    # no local interconnect: the first cut lands on met1
    assert "li" not in sg13g2.layers and ("diff", "licon", "met1") in sg13g2.connect
