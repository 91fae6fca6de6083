"""python -m neptrim measure sar FILE: the sar bench's end state (sar_end.txt), read
through neptrim.cli.main in-process.

The fixture tests/fixtures/sar/sky130_tt_vos+9mV_sar_end.txt is ngspice 45 output of the
sar bench prototype on the extracted SKY130 trim block, tt, vos_inj = +9 mV. Every other
case is that file with values edited, written in tmp_path, so that the cases keep the
real file's format.
"""
import math
import re

import pytest

from conftest import ROOT, run_cli

from neptrim import cli

FIXTURE = ROOT / "tests" / "fixtures" / "sar" / "sky130_tt_vos+9mV_sar_end.txt"
NAMES = ["residual_uv", "vdiff_mv", "coarse_code", "fine_code", "cmp_final"]
LINE = re.compile(r"^(\w+) = (\S+)$")
VDD = 3.3
HEADER, ROW = FIXTURE.read_text().splitlines()
FIELDS = HEADER.split()


def row_of(values: dict[str, float]) -> str:
    """One row as ngspice 45's wrdata writes it: each value `% .10e` and a space."""
    return "".join(f"{values[n]: .10e} " for n in FIELDS)


def fixture_values() -> dict[str, float]:
    return dict(zip(FIELDS, map(float, ROW.split())))


def code_pins(coarse: int, fine: int) -> dict[str, float]:
    """The code pins' voltages for codes C and F, each at a rail."""
    pins = {f"c{k}": VDD * (coarse >> k & 1) for k in range(6)}
    pins.update({f"f{k}": VDD * (fine >> k & 1) for k in range(8)})
    return pins


def sar_end(tmp_path, header=HEADER, rows=None, **values):
    """The fixture with the named values replaced, written to tmp_path/sar_end.txt."""
    v = fixture_values()
    v.update(values)
    rows = [row_of(v)] if rows is None else rows
    path = tmp_path / "sar_end.txt"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def measure(capsys, path):
    """(exit status, stdout, stderr) of `measure sar PATH`."""
    status = cli.main(["measure", "sar", str(path)])
    out = capsys.readouterr()
    return status, out.out, out.err


def values(stdout: str) -> dict[str, float]:
    """The five lines, each `name = number`, in order; anything else fails."""
    lines = stdout.splitlines()
    assert [LINE.match(s).group(1) if LINE.match(s) else s for s in lines] == NAMES, stdout
    return {LINE.match(s).group(1): float(LINE.match(s).group(2)) for s in lines}


def passes(capsys, path) -> dict[str, float]:
    status, out, err = measure(capsys, path)
    assert status == 0, err
    return values(out)


def fails(capsys, path, status, says):
    got, out, err = measure(capsys, path)
    assert got == status, (out, err)
    assert out == ""
    assert says in err


def test_row_helper_writes_the_fixture_back_unchanged():
    """The cases are the real file's format: the fixture's row, read and written again."""
    assert row_of(fixture_values()) == ROW


def test_real_fixture(capsys):
    status, out, err = measure(capsys, FIXTURE)
    assert status == 0, err
    # |vdiff_v| / 128 = 2.1699343442e-3 V / 128 = 16.952612... uV, printed to 6 digits
    assert out.splitlines() == ["residual_uv = 16.9526", "vdiff_mv = -2.16993",
                                "coarse_code = 55", "fine_code = 93", "cmp_final = 1"]
    v = values(out)
    assert math.isclose(v["residual_uv"], 2.1699343442e-3 / 128 * 1e6, rel_tol=1e-5)


def test_through_python_m():
    r = run_cli("measure", "sar", FIXTURE)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[2] == "coarse_code = 55"


@pytest.mark.parametrize("coarse, fine, ok", [
    (63, 93, False), (62, 93, True),        # the coarse top rail and just inside it
    (0, 93, False), (1, 93, True),          # the coarse bottom rail and just inside it
    (55, 255, False), (55, 254, True),      # the fine top rail and just inside it
    (55, 0, False), (55, 1, True),          # the fine bottom rail and just inside it
])
def test_rails(tmp_path, capsys, coarse, fine, ok):
    path = sar_end(tmp_path, **code_pins(coarse, fine))
    if ok:
        v = passes(capsys, path)
        assert (v["coarse_code"], v["fine_code"]) == (coarse, fine)
    else:
        rail = f"C = {coarse}" if coarse in (0, 63) else f"F = {fine}"
        fails(capsys, path, 1, f"the search ended at a rail ({rail}): the range is spent")


def test_both_rails_are_named(tmp_path, capsys):
    fails(capsys, sar_end(tmp_path, **code_pins(63, 255)), 1,
          "the search ended at a rail (C = 63, F = 255)")
    fails(capsys, sar_end(tmp_path, **code_pins(0, 0)), 1,
          "the search ended at a rail (C = 0, F = 0)")


def test_t7_end_at_f0_fails(tmp_path, capsys):
    """T-7's end (C = 56, F = 0, 78 uV under the row) is a spent fine range now."""
    path = sar_end(tmp_path, vdiff_v=-10.01e-3, **code_pins(56, 0))
    fails(capsys, path, 1, "the search ended at a rail (F = 0): the range is spent")


def test_codes_read_bit_by_bit(tmp_path, capsys):
    """Unequal codes in both orders of their bits: 0b100101 = 37 and 0b011010 = 26,
    0b10110001 = 177 and 0b01001110 = 78."""
    v = passes(capsys, sar_end(tmp_path, **code_pins(37, 177)))
    assert (v["coarse_code"], v["fine_code"]) == (37, 177)
    v = passes(capsys, sar_end(tmp_path, **code_pins(26, 78)))
    assert (v["coarse_code"], v["fine_code"]) == (26, 78)


def test_done_low_fails(tmp_path, capsys):
    fails(capsys, sar_end(tmp_path, done=0.0), 1, "the search did not finish")


@pytest.mark.parametrize("pin, fraction, reads", [
    ("c0", 0.11, None), ("c0", 0.09, 0),     # c0 is 1 in the fixture: C = 54 when it reads 0
    ("f1", 0.89, None), ("f1", 0.91, 1),     # f1 is 0 in the fixture: F = 95 when it reads 1
    ("c0", 1.11, None), ("c0", 1.09, 1),     # past the supply
    ("c0", -0.11, None), ("c0", -0.09, 0),   # below ground
])
def test_pin_near_a_rail(tmp_path, capsys, pin, fraction, reads):
    path = sar_end(tmp_path, **{pin: fraction * VDD})
    if reads is None:
        fails(capsys, path, 2, f"pin {pin} at {fraction * VDD:.3g} V of 3.3 V is at neither rail")
    else:
        v = passes(capsys, path)
        want = {("c0", 0): (54, 93), ("c0", 1): (55, 93), ("f1", 1): (55, 95)}[(pin, reads)]
        assert (v["coarse_code"], v["fine_code"]) == want


def test_pin_half_way_is_named_with_its_value(tmp_path, capsys):
    fails(capsys, sar_end(tmp_path, c3=1.62), 2, "pin c3 at 1.62 V of 3.3 V is at neither rail")


def test_every_pin_at_neither_rail_is_named(tmp_path, capsys):
    _, _, err = measure(capsys, sar_end(tmp_path, c3=1.62, f7=1.7))
    assert "pin c3 at 1.62 V" in err and "pin f7 at 1.7 V" in err


@pytest.mark.parametrize("pin", ["done", "cmp"])
def test_done_or_cmp_between_rails_fails(tmp_path, capsys, pin):
    fails(capsys, sar_end(tmp_path, **{pin: 0.5 * VDD}), 2, "at 1.65 V of 3.3 V is at neither rail")


def test_cmp_low_reads_0(tmp_path, capsys):
    assert passes(capsys, sar_end(tmp_path, cmp=0.02))["cmp_final"] == 0


def test_rails_scale_with_vdd(tmp_path, capsys):
    """At vdd = 1.2 V a pin at 1.2 V is high and one at 3.3 V is past the supply."""
    pins = {k: v * 1.2 / VDD for k, v in code_pins(55, 93).items()}
    v = passes(capsys, sar_end(tmp_path, vdd_v=1.2, cmp=1.2, done=1.2, **pins))
    assert (v["coarse_code"], v["fine_code"], v["cmp_final"]) == (55, 93, 1)
    pins["c0"] = VDD
    fails(capsys, sar_end(tmp_path, vdd_v=1.2, cmp=1.2, done=1.2, **pins), 2,
          "pin c0 at 3.3 V of 1.2 V is at neither rail")


def test_vdiff_sign(tmp_path, capsys):
    """The same |vdiff| in both signs: one residual, and vdiff_mv keeps the sign."""
    neg = passes(capsys, sar_end(tmp_path, vdiff_v=-1.28e-3))
    pos = passes(capsys, sar_end(tmp_path, vdiff_v=1.28e-3))
    assert neg["residual_uv"] == pos["residual_uv"] == 10.0
    assert (neg["vdiff_mv"], pos["vdiff_mv"]) == (-1.28, 1.28)


@pytest.mark.parametrize("vdd", [0.0, -3.3])
def test_vdd_not_above_0_fails(tmp_path, capsys, vdd):
    fails(capsys, sar_end(tmp_path, vdd_v=vdd), 2, "vdd_v")


def test_t_end_0_fails(tmp_path, capsys):
    fails(capsys, sar_end(tmp_path, t_end=0.0), 2, "the transient did not run")


@pytest.mark.parametrize("edit, says", [
    (lambda h: h.replace(" done ", " "), "missing done"),
    (lambda h: h + " vss_v", "not expected vss_v"),
    (lambda h: h.replace(" cmp ", " comp "), "missing cmp; not expected comp"),
    (lambda h: h.replace(" c0 ", " cX ").replace(" c1 ", " c0 ").replace(" cX ", " c1 "),
     "out of order"),
    (lambda h: h + " done", "20 names, expected 19"),
    (lambda h: "", "header"),
])
def test_header_not_the_names_fails(tmp_path, capsys, edit, says):
    header = edit(HEADER)
    assert header != HEADER
    fails(capsys, sar_end(tmp_path, header=header), 2, says)


@pytest.mark.parametrize("rows, says", [
    ([ROW, ROW], "2 rows after the header, expected exactly 1"),
    ([], "0 rows after the header"),
    ([ROW, ""], "2 rows after the header"),
    ([" ".join(ROW.split()[:-1])], "18 fields, expected 19"),
    ([ROW + " 1.0"], "20 fields, expected 19"),
])
def test_not_one_row_of_19_fails(tmp_path, capsys, rows, says):
    fails(capsys, sar_end(tmp_path, rows=rows), 2, says)


@pytest.mark.parametrize("word, says", [
    ("3.3e+0x", "f0 '3.3e+0x' is not a number"),
    ("3,3", "f0 '3,3' is not a number"),
    ("3_3", "f0 '3_3' is not a number"),
    ("nan", "f0 'nan' is not a finite number"),
    ("-inf", "f0 '-inf' is not a finite number"),
    ("1e999", "f0 '1e999' is not a finite number"),
])
def test_garbled_number_fails(tmp_path, capsys, word, says):
    words = ROW.split()
    words[FIELDS.index("f0")] = word
    fails(capsys, sar_end(tmp_path, rows=[" ".join(words)]), 2, says)


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / "sar_end.txt").write_text("")
    fails(capsys, tmp_path / "sar_end.txt", 2, "empty file")


def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, tmp_path / "sar_end.txt", 2, "no such file")


def test_no_file_given_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as exc:
        cli.main(["measure", "sar"])
    assert exc.value.code == 2
    assert capsys.readouterr().out == ""
