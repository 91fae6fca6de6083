"""python -m neptrim measure dac: the coarse DNL, LSB and full scale of the dac bench's sweep.

Ideal current-source decks (tests/cases/dac) run in ngspice, one folder per test, and the
measurement reads the dac_coarse.txt they write. Hand-edited files of that format and the
command line's errors are read in-process through neptrim.cli.main, which `python -m
neptrim` calls, to keep the file quick (each subprocess pays for importing klayout).
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

from neptrim import cli

DAC = CASES / "dac"
IU = 250e-9                # the decks' unit current, A
CODES = 64
NAMES = ["coarse_dnl_lsb", "coarse_lsb_na", "coarse_fs_ua", "coarse_dnl_code"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def ngspice(deck: str, folder):
    """Run one deck (text) in its folder; ngspice is required, never skipped."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.cir").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                          text=True)


def measure(folder):
    """python3 -m neptrim measure dac --coarse dac_coarse.txt, in the deck's folder."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "neptrim", "measure", "dac", "--coarse",
                           "dac_coarse.txt"], cwd=folder, capture_output=True, text=True,
                          env=env)


def values(stdout: str) -> dict[str, float]:
    """The four lines, each `name = number`, in order; anything else fails."""
    lines = stdout.splitlines()
    assert [LINE.match(s).group(1) if LINE.match(s) else s for s in lines] == NAMES, stdout
    return {LINE.match(s).group(1): float(LINE.match(s).group(2)) for s in lines}


def currents(errors: dict[int, float]) -> list[float]:
    """I(0..63) in A: unit steps, errors[k] LSB added to step k, and their sum taken evenly
    off the other steps, so that the endpoint LSB stays IU."""
    excess = sum(errors.values())
    rest = (CODES - 1) - len(errors)
    i = [0.0]
    for k in range(1, CODES):
        i.append(i[-1] + IU * (1 + errors.get(k, -excess / rest)))
    return i


def step_deck(i: list[float]) -> str:
    table = ",\n".join(f"+ {k}, {x:.12e}" for k, x in enumerate(i))
    text = (DAC / "steps.cir.in").read_text()
    return text.replace("@TABLE@", table).replace("@FS@", f"{i[-1]:.12e}")


def expected(i: list[float]) -> tuple[float, int]:
    """max |DNL| and its lowest code, from the table as the deck writes it."""
    i = [float(f"{x:.12e}") for x in i]
    lsb = (i[-1] - i[0]) / (CODES - 1)
    dnl = [abs((i[k] - i[k - 1]) / lsb - 1) for k in range(1, CODES)]
    return max(dnl), 1 + dnl.index(max(dnl))


def run_steps(tmp_path, errors):
    i = currents(errors)
    r = ngspice(step_deck(i), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    m = measure(tmp_path)
    assert m.returncode == 0, m.stderr
    return values(m.stdout), i


# --- 1. a step of 1.51 LSB is more than 0.5 LSB of DNL, one of 1.49 less -----------------

@pytest.mark.parametrize("step, code", [(1.51, 32), (1.49, 32), (1.51, 1), (1.51, 63)])
def test_one_wide_step(tmp_path, step, code):
    v, i = run_steps(tmp_path, {code: step - 1})
    dnl, _ = expected(i)
    assert (i[code] - i[code - 1]) / ((i[-1] - i[0]) / 63) == pytest.approx(step, abs=1e-9)
    assert v["coarse_dnl_lsb"] == pytest.approx(dnl, abs=1e-3)
    assert (v["coarse_dnl_lsb"] > 0.5) == (step > 1.5)
    assert v["coarse_dnl_code"] == code
    assert v["coarse_lsb_na"] == pytest.approx(IU * 1e9, rel=1e-3)


# --- 2. the largest error's sign and place do not change its magnitude --------------------

SIGNED = {  # name: (errors in LSB by step, the step of the largest)
    "+0.4 at 16, -0.3 at 48": ({16: +0.4, 48: -0.3}, 16),
    "-0.4 at 16, +0.3 at 48": ({16: -0.4, 48: +0.3}, 16),
    "+0.4 at 48, -0.3 at 16": ({48: +0.4, 16: -0.3}, 48),
    "-0.4 at 48, +0.3 at 16": ({48: -0.4, 16: +0.3}, 48),
}
NEAR = {
    "-0.4 at 17, +0.3 at 16": ({17: -0.4, 16: +0.3}, 17),
    "+0.4 at 47, -0.3 at 48": ({47: +0.4, 48: -0.3}, 47),
    "tie: +0.3 at 16, -0.3 at 48": ({16: +0.3, 48: -0.3}, 16),
    "tie: -0.3 at 16, +0.3 at 48": ({16: -0.3, 48: +0.3}, 16),
}


@pytest.fixture(scope="module")
def signed_runs(tmp_path_factory):
    return {name: run_steps(tmp_path_factory.mktemp("signed"), errors)
            for name, (errors, _) in SIGNED.items()}


@pytest.mark.parametrize("name", SIGNED)
def test_largest_error_and_its_code(signed_runs, name):
    v, i = signed_runs[name]
    assert v["coarse_dnl_lsb"] == pytest.approx(expected(i)[0], abs=1e-3)
    assert v["coarse_dnl_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert v["coarse_dnl_code"] == SIGNED[name][1]


def test_sign_and_place_give_the_same_magnitude(signed_runs):
    dnl = [v["coarse_dnl_lsb"] for v, _ in signed_runs.values()]
    assert max(dnl) - min(dnl) < 1e-6, dnl


@pytest.mark.parametrize("name", NEAR)
def test_neighbouring_steps_and_ties(tmp_path, name):
    errors, code = NEAR[name]
    v, i = run_steps(tmp_path, errors)
    assert v["coarse_dnl_lsb"] == pytest.approx(expected(i)[0], abs=1e-3)
    assert v["coarse_dnl_code"] == code


# --- 3. a linear deck -------------------------------------------------------------------

def test_linear_deck(tmp_path):
    r = ngspice((DAC / "linear.cir").read_text(), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    m = measure(tmp_path)
    assert m.returncode == 0, m.stderr
    assert m.stderr == ""
    v = values(m.stdout)
    assert v["coarse_dnl_lsb"] < 1e-3
    assert v["coarse_lsb_na"] == pytest.approx(250, rel=1e-3)
    assert v["coarse_fs_ua"] == pytest.approx(63 * 0.25, rel=1e-3)
    assert 1 <= v["coarse_dnl_code"] <= 63


def test_code_within_tolerance_is_read(capsys):
    """Code 20 written as 20.0000005: within 1e-6 of 20, the file is measured."""
    assert cli.main(["measure", "dac", "--coarse", str(DAC / "code_near.txt")]) == 0
    out = capsys.readouterr()
    assert values(out.out)["coarse_lsb_na"] == pytest.approx(250, rel=1e-3)


# --- 4. missing or garbled: an error, and no value ----------------------------------------

@pytest.mark.parametrize("deck, ngspice_fails, says", [
    ("no_wrdata.cir", False, "dac_coarse.txt: no such file"),
    ("garbled_source.cir", True, "dac_coarse.txt: "),
    ("aborted_sweep.cir", True, "dac_coarse.txt: 41 points, expected 64"),
    ("swapped_sense.cir", False, "dac_coarse.txt: full scale i(vop)(code 63) - i(vop)(code 0) "
                                 "= -1.575e-05 A is not positive"),
])
def test_bad_deck_prints_no_value(tmp_path, deck, ngspice_fails, says):
    r = ngspice((DAC / deck).read_text(), tmp_path)
    assert (r.returncode != 0) == ngspice_fails, r.stdout + r.stderr
    m = measure(tmp_path)
    assert m.returncode == 2
    assert m.stdout == ""
    assert says in m.stderr


@pytest.mark.parametrize("name, says", [
    ("empty.txt", "empty file"),
    ("no_header.txt", "line 1: no header of vector names"),
    ("header_swapped.txt", "line 1: header 'v-sweep i(von) i(vop)', expected the sweep, then "
                           "i(vop) i(von)"),
    ("short_row.txt", "line 22: 2 fields, expected 3"),
    ("nan.txt", "line 22: 'nan' is not a finite number"),
    ("word.txt", "line 22: 'error' is not a number"),
    ("missing_code.txt", "line 22: code 21 where 20 is expected"),
    ("repeated_code.txt", "line 23: code 20 where 21 is expected"),
    ("out_of_order.txt", "line 22: code 21 where 20 is expected"),
    ("code_off.txt", "line 22: code 20.00001 where 20 is expected"),
    ("points_63.txt", "63 points, expected 64"),
    ("points_65.txt", "65 points, expected 64"),
    ("reversed.txt", "= -1.575e-05 A is not positive"),
    ("zero_fs.txt", "= 0 A is not positive"),
    ("no_such_file.txt", "no such file"),
    (".", "cannot be read"),
])
def test_bad_file_prints_no_value(capsys, name, says):
    path = DAC / name
    assert cli.main(["measure", "dac", "--coarse", str(path)]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert f"{path}: " in out.err
    assert says in out.err


# --- 5. the command line ------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    ["measure", "dac"],
    ["measure", "dac", "--coarse", str(DAC / "code_near.txt"), "--fine", "f.txt"],
    ["measure", "dac", "--bogus"],
    ["measure", "adc", "--coarse", str(DAC / "code_near.txt")],
    ["measure"],
])
def test_usage_errors_exit_2(capsys, args):
    with pytest.raises(SystemExit) as exc:
        cli.main(args)
    assert exc.value.code == 2
    assert capsys.readouterr().out == ""


def test_usage_error_from_python_m(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-m", "neptrim", "measure", "dac"], cwd=tmp_path,
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2
    assert "--coarse" in r.stderr
    assert r.stdout == ""
