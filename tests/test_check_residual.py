"""scripts/check_residual.py: the sar bench's V(OUTP) - V(OUTN) against the prediction from
the dac benches' currents at its final codes.

Real files: tests/fixtures/residual/ (the dac benches' sweeps, see its README) and
tests/fixtures/sar/sky130_tt_vos+9mV_sar_end.txt (C = 55, F = 93, vos_inj = +9 mV).
Every other input is one of them edited, or a small synthetic sweep, written in tmp_path.
"""
import importlib.util
import re

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("check_residual",
                                              ROOT / "scripts" / "check_residual.py")
cr = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cr)

FIXTURES = ROOT / "tests" / "fixtures"
SAR = FIXTURES / "sar" / "sky130_tt_vos+9mV_sar_end.txt"
COARSE = FIXTURES / "residual" / "sky130_tt_dac_coarse.txt"
FINE = FIXTURES / "residual" / "sky130_tt_dac_fine.txt"
VOS = 9e-3
NAMES = ["predicted_vdiff_mv", "bench_vdiff_mv", "difference_mv", "difference_input_uv"]
LINE = re.compile(r"^(\w+) = (\S+)$")
VDD = 3.3


def check(capsys, sar=SAR, coarse=COARSE, fine=FINE, vos=VOS, *more):
    """(exit status, {name: value} or None when nothing is printed, stderr)."""
    status = cr.main(["--sar", str(sar), "--coarse", str(coarse), "--fine", str(fine),
                      "--vos", repr(vos), *map(str, more)])
    out = capsys.readouterr()
    if not out.out:
        return status, None, out.err
    lines = out.out.splitlines()
    assert [LINE.match(s).group(1) if LINE.match(s) else s for s in lines] == NAMES, out.out
    return status, {LINE.match(s).group(1): float(LINE.match(s).group(2)) for s in lines}, \
        out.err


def sweep_text(scale: str, rows) -> str:
    """A dac bench's file as ngspice 45's wrdata writes it: rows of (code, i(vop), i(von))."""
    head = "".join(f" {n:<17}" for n in (scale, "i(vop)", "i(von)")) + "\n"
    return head + "".join("".join(f"{x: .10e} " for x in row) + "\n" for row in rows)


def read_rows(path):
    lines = path.read_text().splitlines()
    return lines[0], [[float(w) for w in line.split()] for line in lines[1:]]


def edited(tmp_path, path, edit):
    """A copy of a dac file, each row (code, i(vop), i(von)) passed through edit."""
    header, rows = read_rows(path)
    out = tmp_path / path.name
    scale = header.split()[0]
    out.write_text(sweep_text(scale, [edit(r) for r in rows]))
    return out


def sar_at(tmp_path, coarse=None, fine=None, **values):
    """The sar fixture with its codes set to C and F (each pin at a rail) and the named
    values replaced."""
    header, row = SAR.read_text().splitlines()
    v = dict(zip(header.split(), map(float, row.split())))
    if coarse is not None:
        v.update({f"c{k}": VDD * (coarse >> k & 1) for k in range(6)})
    if fine is not None:
        v.update({f"f{k}": VDD * (fine >> k & 1) for k in range(8)})
    v.update(values)
    path = tmp_path / "sar_end.txt"
    path.write_text(header + "\n" + "".join(f"{v[n]: .10e} " for n in header.split()) + "\n")
    return path


def test_real_files_pass(capsys):
    status, v, err = check(capsys)
    assert status == 0, err
    assert v == {"predicted_vdiff_mv": -5.45535, "bench_vdiff_mv": -2.16993,
                 "difference_mv": 3.28542, "difference_input_uv": 25.6673}


def test_rows_read_by_code_not_by_line(tmp_path, capsys):
    """The real files are in Gray order; the same rows reversed give the same lines."""
    header, rows = read_rows(COARSE)
    reversed_coarse = tmp_path / "coarse.txt"
    reversed_coarse.write_text(sweep_text(header.split()[0], rows[::-1]))
    assert check(capsys, coarse=reversed_coarse)[1] == check(capsys)[1]


@pytest.mark.parametrize("tol_mv, status", [(3.29, 0), (3.28, 1)])   # the gap is 3.28542 mV
def test_tolerance_option(capsys, tol_mv, status):
    assert check(capsys, SAR, COARSE, FINE, VOS, "--tol-mv", tol_mv)[0] == status


def test_ro_halved_fails(capsys):
    status, v, err = check(capsys, SAR, COARSE, FINE, VOS, "--ro", "50e3")
    assert status == 1
    assert v["difference_mv"] < -500
    assert "above the tolerance of 10 mV" in err


def test_vos_sign_swapped_fails(capsys):
    status, v, _ = check(capsys, vos=-VOS)
    assert status == 1
    assert v["difference_mv"] > 2000


def test_columns_swapped_fails(tmp_path, capsys):
    swapped = edited(tmp_path, COARSE, lambda r: [r[0], r[2], r[1]])
    status, v, _ = check(capsys, coarse=swapped)
    assert status == 1
    assert abs(v["difference_mv"]) > 1000


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_dac_currents_off_by_2_fail(tmp_path, capsys, scale):
    (tmp_path / "c").mkdir()
    (tmp_path / "f").mkdir()
    coarse = edited(tmp_path / "c", COARSE, lambda r: [r[0], scale * r[1], scale * r[2]])
    fine = edited(tmp_path / "f", FINE, lambda r: [r[0], scale * r[1], scale * r[2]])
    status, v, _ = check(capsys, coarse=coarse, fine=fine)
    assert status == 1
    assert abs(v["difference_mv"]) > 500


@pytest.mark.parametrize("coarse", [54, 56])
def test_coarse_code_one_off_fails(tmp_path, capsys, coarse):
    """One coarse LSB (about 250 nA) leaves OUTN for OUTP: 50 mV at 100 kOhm."""
    status, v, _ = check(capsys, sar=sar_at(tmp_path, coarse=coarse))
    assert status == 1
    assert abs(v["difference_mv"] - 3.28542) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("fine", [92, 94])
def test_fine_code_one_off_is_not_caught(tmp_path, capsys, fine):
    """0.47 mV a fine code next to F = 93: within the tolerance, as the script's
    docstring says."""
    status, v, _ = check(capsys, sar=sar_at(tmp_path, fine=fine))
    assert status == 0
    assert abs(v["difference_mv"] - 3.28542) == pytest.approx(0.47, abs=0.005)


def test_search_verdict_not_applied(tmp_path, capsys):
    """done low: the equation holds at whatever codes the pins hold."""
    status, v, _ = check(capsys, sar=sar_at(tmp_path, done=0.0))
    assert status == 0
    assert v["difference_mv"] == 3.28542


# Synthetic sweeps: coarse 250 nA a code, fine 2.5 nA a code, each sunk from OUTP as code
# rises and from OUTN as it falls; at C = 55 i(von) is set so that the difference against
# the sar fixture (vdiff_v = -2.1699343442 mV, vos = +9 mV) is the case's.
SAR_VDIFF = -2.1699343442e-3


def synthetic(tmp_path, difference_v: float):
    ip = 55 * 250e-9 + 93 * 2.5e-9
    fine_n = (255 - 93) * 2.5e-9 - 255 * 2.5e-9
    # difference = vdiff - (gain * vos - ro * (Ip - In))
    i_n = ip - (difference_v - SAR_VDIFF + 128 * VOS) / 100e3
    coarse_rows = [[k, k * 250e-9, (63 - k) * 250e-9] for k in range(64)]
    coarse_rows[55][2] = i_n - fine_n
    coarse = tmp_path / "dac_coarse.txt"
    coarse.write_text(sweep_text("coarse_code", coarse_rows))
    fine = tmp_path / "dac_fine.txt"
    fine.write_text(sweep_text("fine_code", [[k, k * 2.5e-9, (255 - k) * 2.5e-9]
                                             for k in range(256)]))
    return coarse, fine


@pytest.mark.parametrize("difference_mv, status", [(10.01, 1), (9.99, 0),
                                                   (-10.01, 1), (-9.99, 0)])
def test_just_past_the_tolerance(tmp_path, capsys, difference_mv, status):
    coarse, fine = synthetic(tmp_path, difference_mv * 1e-3)
    got, v, err = check(capsys, coarse=coarse, fine=fine)
    assert got == status, err
    assert v["difference_mv"] == pytest.approx(difference_mv, abs=1e-6)
    assert v["difference_input_uv"] == pytest.approx(difference_mv / 128 * 1e3, abs=1e-4)


@pytest.mark.parametrize("which", ["coarse", "fine"])
def test_missing_code_fails(tmp_path, capsys, which):
    path = {"coarse": COARSE, "fine": FINE}[which]
    lines = path.read_text().splitlines(keepends=True)
    cut = tmp_path / path.name
    cut.write_text("".join(lines[:10] + lines[11:]))
    status, v, err = check(capsys, **{which: cut})
    assert (status, v) == (2, None)
    assert "points, expected" in err


def test_repeated_code_fails(tmp_path, capsys):
    lines = COARSE.read_text().splitlines(keepends=True)
    cut = tmp_path / COARSE.name
    cut.write_text("".join(lines[:10] + [lines[12]] + lines[11:]))   # line 11's code gone
    status, v, err = check(capsys, coarse=cut)
    assert (status, v) == (2, None)
    assert "repeated" in err


def test_files_swapped_fail(capsys):
    assert check(capsys, coarse=FINE, fine=COARSE)[:2] == (2, None)


@pytest.mark.parametrize("which", ["sar", "coarse", "fine"])
def test_missing_file_fails(tmp_path, capsys, which):
    status, v, err = check(capsys, **{which: tmp_path / "none.txt"})
    assert (status, v) == (2, None)
    assert "no such file" in err


def test_garbled_sar_file_fails(tmp_path, capsys):
    status, v, err = check(capsys, sar=sar_at(tmp_path, c3=1.62))
    assert (status, v) == (2, None)
    assert "pin c3 at 1.62 V of 3.3 V is at neither rail" in err


def test_garbled_dac_file_fails(tmp_path, capsys):
    text = COARSE.read_text().splitlines(keepends=True)
    text[5] = text[5].replace("e-", "x-", 1)
    bad = tmp_path / COARSE.name
    bad.write_text("".join(text))
    status, v, err = check(capsys, coarse=bad)
    assert (status, v) == (2, None)
    assert "is not a number" in err


@pytest.mark.parametrize("more", [["--ro", "0"], ["--ro", "-100e3"], ["--gain", "0"],
                                  ["--tol-mv", "-1"], ["--ro", "nan"], ["--tol-mv", "inf"],
                                  ["--ro", "100k"]])
def test_bad_option_fails(capsys, more):
    with pytest.raises(SystemExit) as exc:
        check(capsys, SAR, COARSE, FINE, VOS, *more)
    assert exc.value.code == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("vos", ["nan", "9mV"])
def test_bad_vos_fails(capsys, vos):
    with pytest.raises(SystemExit) as exc:
        cr.main(["--sar", str(SAR), "--coarse", str(COARSE), "--fine", str(FINE), "--vos", vos])
    assert exc.value.code == 2
    assert capsys.readouterr().out == ""


def test_tolerance_0_is_allowed(capsys):
    assert check(capsys, SAR, COARSE, FINE, VOS, "--tol-mv", "0")[0] == 1
