"""python -m neptrim measure settle on hand-written settle.txt files."""
import math
import tomllib

import pytest

from conftest import ROOT, run_cli
from neptrim import measure_settle as ms

HEADER = "step kind edge_us v5_v v9_v settled_v"


def write(tmp_path, rows, header=HEADER):
    p = tmp_path / "settle.txt"
    p.write_text("\n".join([header] + rows) + "\n")
    return p


def step(name, kind, e5_mv, e9_mv, settled=1.0):
    return f"{name} {kind} 10 {settled + e5_mv * 1e-3!r} {settled + e9_mv * 1e-3!r} {settled!r}"


def figures(lines):
    out = {}
    for ln in lines:
        if " = " in ln:
            k, v = ln.split(" = ")
            out[k] = float(v)
    return out


def bound(row):
    for kit in ("sky130", "sg13g2"):
        cfg = tomllib.loads((ROOT / "signoff" / f"trim_{kit}.toml").read_text())
        rows = {r["name"]: r for r in cfg["spec"]}
        assert row in rows, f"{row} is not a row of trim_{kit}"
        yield rows[row]["max"]


@pytest.mark.parametrize("kind,row", [("coarse", "settle_coarse"), ("fine", "settle_fine")])
def test_just_inside_and_just_past_each_bound(tmp_path, kind, row):
    limit = set(bound(row))
    assert len(limit) == 1
    limit = limit.pop()
    other = "fine" if kind == "coarse" else "coarse"
    for factor, inside in ((0.999, True), (1.001, False)):
        for sign in (1, -1):
            p = write(tmp_path, [step("a", kind, 0, sign * factor * limit), step("b", other, 0, 0.001)])
            f = figures(ms.measure_settle(p))
            assert (f[f"settle_{kind}_mv"] <= limit) is inside, (factor, sign, f)
            assert f[f"settle_{kind}_mv"] == pytest.approx(factor * limit, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_error_of_two_steps_in_both_orders(tmp_path, order):
    rows = [step("small", "coarse", 3.0, 1.0), step("large", "coarse", -6.0, -2.0)]
    if order:
        rows.reverse()
    rows.append(step("f", "fine", 0.2, 0.1))
    lines = ms.measure_settle(write(tmp_path, rows))
    f = figures(lines)
    assert f["settle_coarse_mv"] == pytest.approx(2.0)
    assert "settle_coarse_step: large" in lines


def test_the_time_constant_against_a_hand_figure(tmp_path):
    # an error of 1 mV at 9 us that was e^2 mV at 5 us decays with tau = 4 us / 2 = 2 us
    rows = [step("c", "coarse", math.e ** 2, 1.0), step("f", "fine", 0.3, 0.3)]
    lines = ms.measure_settle(write(tmp_path, rows))
    assert figures(lines)["settle_coarse_tau_us"] == pytest.approx(2.0, rel=1e-3)
    # a fine error that does not decay between the reads gives no time constant
    assert not any(ln.startswith("settle_fine_tau_us") for ln in lines)
    assert any(ln.startswith("settle_fine_tau: not resolved") for ln in lines)


@pytest.mark.parametrize("e5,e9", [(1.0, -0.5), (0.5, 1.0), (1.0, 0.0005)])
def test_no_time_constant_where_the_error_does_not_decay(tmp_path, e5, e9):
    rows = [step("c", "coarse", e5, e9), step("f", "fine", 0.2, 0.1)]
    lines = ms.measure_settle(write(tmp_path, rows))
    assert "settle_coarse_tau_us" not in figures(lines)


@pytest.mark.parametrize("content,says", [
    (None, "no such file"),
    ("", "empty"),
    ("step kind edge v5 v9 settled\nc coarse 10 1 1 1\n", "header"),
    (HEADER + "\nc coarse 10 1 1\nf fine 100 1 1 1\n", "5 fields"),
    (HEADER + "\nc middle 10 1 1 1\nf fine 100 1 1 1\n", "kind 'middle'"),
    (HEADER + "\nc coarse 10 1 1 x\nf fine 100 1 1 1\n", "'x' is not a number"),
    (HEADER + "\nc coarse 10 1 nan 1\nf fine 100 1 1 1\n", "not a finite number"),
    (HEADER + "\nc coarse 10 1 1 1\nc coarse 20 1 1 1\nf fine 100 1 1 1\n", "twice"),
    (HEADER + "\nc coarse 10 1 1 1\n", "no fine step"),
    (HEADER + "\nf fine 100 1 1 1\n", "no coarse step"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, content, says):
    p = tmp_path / "settle.txt"
    if content is not None:
        p.write_text(content)
    with pytest.raises(ms.MeasureError, match=says):
        ms.measure_settle(p)
    r = run_cli("measure", "settle", p)
    assert r.returncode == 2 and r.stdout == ""


def test_the_command_line(tmp_path):
    p = write(tmp_path, [step("c", "coarse", 2.0, 1.0), step("f", "fine", 0.2, 0.1)])
    r = run_cli("measure", "settle", p)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout.splitlines())
    assert f["settle_coarse_mv"] == pytest.approx(1.0) and f["settle_fine_mv"] == pytest.approx(0.1)
