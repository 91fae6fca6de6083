"""python -m neptrim measure dac: --coarse FILE, the coarse DNL, LSB and full scale of the
dac_coarse bench's sweep; --fine FILE --ends FILE, the dac_fine bench's nonpositive steps,
smallest step, LSB and full scale in the coarse LSB of its two end points.

Ideal current-source decks (tests/cases/dac) run in ngspice, one folder per test, and the
measurement reads the dac_coarse.txt, dac_fine.txt and dac_ends.txt they write.
Hand-edited files of that format and the command line's errors are read in-process
through neptrim.cli.main, which `python -m neptrim` calls, to keep the file quick (each
subprocess pays for importing klayout).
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

@pytest.mark.parametrize("deck", ["linear.cir", "dac_coarse_ideal.cir"])
def test_linear_deck(tmp_path, deck):
    """linear.cir writes the sweep as it comes (scale v-sweep); dac_coarse_ideal.cir under
    the dac_coarse bench's control, from a plot of its own (scale coarse_code)."""
    r = ngspice((DAC / deck).read_text(), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    m = measure(tmp_path)
    assert m.returncode == 0, m.stderr
    assert m.stderr == ""
    v = values(m.stdout)
    assert v["coarse_dnl_lsb"] < 1e-3
    assert v["coarse_lsb_na"] == pytest.approx(250, rel=1e-3)
    assert v["coarse_fs_ua"] == pytest.approx(63 * 0.25, rel=1e-3)
    assert 1 <= v["coarse_dnl_code"] <= 63
    header = (tmp_path / "dac_coarse.txt").read_text().splitlines()[0].split()
    assert header == ["v-sweep" if deck == "linear.cir" else "coarse_code", "i(vop)", "i(von)"]


def test_code_within_tolerance_is_read(capsys):
    """Code 20 written as 20.0000005: within 1e-6 of 20, the file is measured."""
    assert cli.main(["measure", "dac", "--coarse", str(DAC / "code_near.txt")]) == 0
    out = capsys.readouterr()
    assert values(out.out)["coarse_lsb_na"] == pytest.approx(250, rel=1e-3)


def test_rows_out_of_order_are_sorted_by_code(capsys, tmp_path):
    """The decks write their points in the order walked (Gray order): codes 20 and 21
    swapped (out_of_order.txt), and the whole file in Gray order, measure as the file in
    order does, to the digit."""
    assert cli.main(["measure", "dac", "--coarse", str(DAC / "coarse_linear.txt")]) == 0
    in_order = capsys.readouterr().out
    assert cli.main(["measure", "dac", "--coarse", str(DAC / "out_of_order.txt")]) == 0
    assert capsys.readouterr().out == in_order
    lines = (DAC / "coarse_linear.txt").read_text().splitlines()
    gray = [lines[0]] + [lines[1 + (k ^ (k >> 1))] for k in range(64)]
    (tmp_path / "gray.txt").write_text("\n".join(gray) + "\n")
    assert cli.main(["measure", "dac", "--coarse", str(tmp_path / "gray.txt")]) == 0
    assert capsys.readouterr().out == in_order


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
    ("missing_code.txt", "line 65: code 64 is not one of the sweep's (codes 0..63)"),
    ("repeated_code.txt", "line 23: code 20 repeated (first on line 22)"),
    ("code_off.txt", "line 22: code 20.00001 is not one of the sweep's"),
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

COARSE_LINEAR = DAC / "coarse_linear.txt"
FINE_LINEAR = DAC / "fine_linear.txt"
ENDS_LINEAR = DAC / "ends_linear.txt"


@pytest.mark.parametrize("args", [
    ["measure", "dac"],
    ["measure", "dac", "--fine", str(FINE_LINEAR)],
    ["measure", "dac", "--ends", str(ENDS_LINEAR)],
    ["measure", "dac", "--coarse", str(COARSE_LINEAR), "--fine", str(FINE_LINEAR)],
    ["measure", "dac", "--coarse", str(COARSE_LINEAR), "--ends", str(ENDS_LINEAR)],
    ["measure", "dac", "--coarse", str(COARSE_LINEAR), "--fine", str(FINE_LINEAR),
     "--ends", str(ENDS_LINEAR)],
    ["measure", "dac", "--bogus"],
    ["measure", "adc", "--coarse", str(DAC / "code_near.txt")],
    ["measure"],
])
def test_usage_errors_exit_2(capsys, args):
    """Either --coarse alone, or --fine with --ends: anything else prints no value."""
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


# --- 6. the fine part ---------------------------------------------------------------------
# Fine decks run in ngspice, read in-process against ends_linear.txt (coarse LSB 250 nA).

FU = 2.5 * IU / 256          # the nominal fine LSB, A: 2.44140625 nA
FINE_CODES = 256
FINE_NAMES = ["fine_nonpositive_steps", "fine_min_step_na", "fine_min_step_code",
              "fine_lsb_na", "fine_fs_coarse_lsb", "fine_msb_step_lsb"]


def fine_values(stdout: str) -> dict[str, float]:
    """The six fine lines, each `name = number`, in order, and no coarse line."""
    lines = stdout.splitlines()
    assert [LINE.match(s).group(1) if LINE.match(s) else s for s in lines] == FINE_NAMES, stdout
    return {LINE.match(s).group(1): float(LINE.match(s).group(2)) for s in lines}


def fine_currents(steps: dict[int, float], lsb: float = FU) -> list[float]:
    """I(0..255) in A, as the deck writes them: steps of lsb, steps[k] (A) at step k."""
    i = [0.0]
    for k in range(1, FINE_CODES):
        i.append(float(f"{i[-1] + steps.get(k, lsb):.12e}"))
    return i


def fine_deck(i: list[float]) -> str:
    table = ",\n".join(f"+ {k}, {x:.12e}" for k, x in enumerate(i))
    text = (DAC / "fine_steps.cir.in").read_text()
    return text.replace("@TABLE@", table).replace("@FS@", f"{i[-1]:.12e}")


def read_back(folder) -> list[float]:
    """i(vop) of dac_fine.txt as the deck wrote it; its header must be the bench's."""
    lines = (folder / "dac_fine.txt").read_text().splitlines()
    assert lines[0].split() == ["fine_code", "i(vop)", "i(von)"], lines[0]
    rows = [[float(w) for w in s.split()] for s in lines[1:]]
    assert [r[0] for r in rows] == list(range(FINE_CODES))
    return [r[1] for r in rows]


def measure_fine(capsys, fine, ends=ENDS_LINEAR):
    """cli.main for --fine FINE --ends ENDS: (exit status, stdout, stderr)."""
    status = cli.main(["measure", "dac", "--fine", str(fine), "--ends", str(ends)])
    out = capsys.readouterr()
    return status, out.out, out.err


def run_fine(tmp_path, capsys, i: list[float]):
    """Run the step deck of I(0..255); check that the file holds what was built (9 digits),
    then measure it."""
    r = ngspice(fine_deck(i), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    read = read_back(tmp_path)
    for k, (x, y) in enumerate(zip(i, read)):
        assert abs(y - x) <= 6e-9 * abs(x) + 1e-18, (k, x, y)
    status, out, err = measure_fine(capsys, tmp_path / "dac_fine.txt")
    assert status == 0, err
    return fine_values(out), read


# 1. a step of exactly 0 or of -0.01 nA does not rise, one of +0.01 nA does

@pytest.mark.parametrize("step_na, nonpositive", [(0.0, 1), (-0.01, 1), (+0.01, 0)])
def test_fine_nonpositive_step(tmp_path, capsys, step_na, nonpositive):
    v, read = run_fine(tmp_path, capsys, fine_currents({128: step_na * 1e-9}))
    if step_na == 0:
        assert read[128] == read[127]
    else:
        assert (read[128] - read[127]) * 1e9 == pytest.approx(step_na, abs=1e-5)
    assert v["fine_nonpositive_steps"] == nonpositive
    assert v["fine_min_step_na"] == pytest.approx(step_na, abs=1e-5)
    assert v["fine_min_step_code"] == 128
    assert v["fine_lsb_na"] == pytest.approx(2.44, abs=0.01)


# 2. the smallest step and its code, wherever it lies and whichever of two comes first

SMALL = {  # name: (steps in nA by code, the smallest step in nA, its code)
    "0.5 nA at 1": ({1: 0.5}, 0.5, 1),
    "0.5 nA at 255": ({255: 0.5}, 0.5, 255),
    "0.49 nA at 64, 0.5 nA at 192": ({64: 0.49, 192: 0.5}, 0.49, 64),
    "0.5 nA at 64, 0.49 nA at 192": ({64: 0.5, 192: 0.49}, 0.49, 192),
    # read back, the step at 200 is 1.1e-6 nA below the one at 16 (9 digits): still a tie
    "tie: 0.5 nA at 16 and 200": ({16: 0.5, 200: 0.5}, 0.5, 16),
}


@pytest.mark.parametrize("name", SMALL)
def test_fine_smallest_step_and_its_code(tmp_path, capsys, name):
    steps, smallest, code = SMALL[name]
    v, read = run_fine(tmp_path, capsys, fine_currents({k: x * 1e-9 for k, x in steps.items()}))
    for k, x in steps.items():
        assert (read[k] - read[k - 1]) * 1e9 == pytest.approx(x, abs=1e-5)
    if name.startswith("tie"):
        assert read[200] - read[199] < read[16] - read[15]
    assert v["fine_nonpositive_steps"] == 0
    assert v["fine_min_step_na"] == pytest.approx(smallest, abs=1e-5)
    assert v["fine_min_step_code"] == code


# 3. the fine full scale in coarse LSBs: just past the specification's 2 and 4, from the
# fine side (its LSB) and from the ends (the coarse LSB)

@pytest.mark.parametrize("fs_coarse_lsb", [1.99, 4.01])
def test_fine_full_scale_in_coarse_lsb(tmp_path, capsys, fs_coarse_lsb):
    lsb = fs_coarse_lsb * IU / 255
    v, read = run_fine(tmp_path, capsys, fine_currents({}, lsb))
    assert (read[-1] - read[0]) / IU == pytest.approx(fs_coarse_lsb, abs=1e-6)
    assert v["fine_fs_coarse_lsb"] == pytest.approx(fs_coarse_lsb, abs=1e-3)
    assert v["fine_lsb_na"] == pytest.approx(lsb * 1e9, rel=1e-4)


def ends_file(folder, i63: float, i0: float = 0.0):
    """An ends file as the bench writes it: coarse codes 0 and 63, i(vop) i0 and i63 (A)."""
    path = folder / "dac_ends.txt"
    path.write_text(" coarse_code     i(vop)          i(von)         \n"
                    f" {0:.8e}  {i0:.8e}  {i63 - i0:.8e} \n"
                    f" {63:.8e}  {i63:.8e}  {0:.8e} \n")
    return path


@pytest.mark.parametrize("fs_coarse_lsb", [1.99, 4.01])
def test_fine_full_scale_from_the_ends(tmp_path, capsys, fs_coarse_lsb):
    """fine_linear.txt (full scale 622.559 nA) over ends whose coarse LSB makes it 1.99 and
    4.01 coarse LSB."""
    coarse_lsb = 255 * FU / fs_coarse_lsb
    status, out, err = measure_fine(capsys, FINE_LINEAR, ends_file(tmp_path, 63 * coarse_lsb))
    assert status == 0, err
    v = fine_values(out)
    assert v["fine_fs_coarse_lsb"] == pytest.approx(fs_coarse_lsb, abs=1e-5)
    assert v["fine_lsb_na"] == pytest.approx(FU * 1e9, rel=1e-5)


def test_fine_full_scale_from_the_ends_not_from_code_0(tmp_path, capsys):
    """The coarse LSB is the ends' difference over 63: an ends code 0 of 1 uA and code 63 of
    1 uA + 63 x 200 nA read 622.56 / 200 coarse LSB, as ends from 0 would."""
    status, out, err = measure_fine(capsys, FINE_LINEAR,
                                    ends_file(tmp_path, 1e-6 + 63 * 200e-9, 1e-6))
    assert status == 0, err
    assert fine_values(out)["fine_fs_coarse_lsb"] == pytest.approx(255 * FU / 200e-9, abs=1e-5)


def test_fine_full_scale_follows_the_coarse_lsb(tmp_path, capsys):
    """dac_fine_ideal.cir at 200 nA per coarse code: its own ends read 622.56 / 200."""
    deck = (DAC / "dac_fine_ideal.cir").read_text()
    assert ".param iu = 250n" in deck
    r = ngspice(deck.replace(".param iu = 250n", ".param iu = 200n"), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    status, out, err = measure_fine(capsys, tmp_path / "dac_fine.txt", tmp_path / "dac_ends.txt")
    assert status == 0, err
    assert fine_values(out)["fine_fs_coarse_lsb"] == pytest.approx(255 * FU / 200e-9, abs=1e-3)


# 4. the ideal fine deck under the bench's control, through python -m neptrim as the bench
# runs it; and fine_linear.cir, whose output is fine_linear.txt

def test_fine_ideal_deck(tmp_path):
    r = ngspice((DAC / "dac_fine_ideal.cir").read_text(), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    read = read_back(tmp_path)
    assert all(abs(y - k * FU) <= 6e-9 * k * FU for k, y in enumerate(read))
    ends = [s.split() for s in (tmp_path / "dac_ends.txt").read_text().splitlines()]
    assert ends[0] == ["coarse_code", "i(vop)", "i(von)"]
    assert [float(e[0]) for e in ends[1:]] == [0, 63]
    assert [float(e[1]) for e in ends[1:]] == pytest.approx([0, 63 * IU], abs=1e-15)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    m = subprocess.run([sys.executable, "-m", "neptrim", "measure", "dac", "--fine",
                        "dac_fine.txt", "--ends", "dac_ends.txt"], cwd=tmp_path,
                       capture_output=True, text=True, env=env)
    assert m.returncode == 0, m.stderr
    assert m.stderr == ""
    v = fine_values(m.stdout)
    assert v["fine_lsb_na"] == pytest.approx(2.44140625, rel=1e-4)
    assert v["fine_nonpositive_steps"] == 0
    assert v["fine_min_step_na"] == pytest.approx(2.44140625, rel=1e-4)
    assert v["fine_min_step_code"] == 1
    assert v["fine_fs_coarse_lsb"] == pytest.approx(255 / 256 * 2.5, abs=1e-3)
    assert v["fine_msb_step_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_fine_linear_deck_writes_fine_linear_txt(tmp_path):
    r = ngspice((DAC / "fine_linear.cir").read_text(), tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert (tmp_path / "dac_fine.txt").read_text() == FINE_LINEAR.read_text()


def test_fine_linear_file(capsys):
    status, out, err = measure_fine(capsys, FINE_LINEAR)
    assert status == 0, err
    v = fine_values(out)
    assert v["fine_nonpositive_steps"] == 0
    assert v["fine_min_step_na"] == pytest.approx(2.44140625, rel=1e-4)
    assert v["fine_min_step_code"] == 1       # all steps equal: the lowest code
    assert v["fine_lsb_na"] == pytest.approx(2.44140625, rel=1e-4)
    assert v["fine_fs_coarse_lsb"] == pytest.approx(2.49023, abs=1e-5)


# 5. a fine file missing or garbled, or a fine deck that fails: an error, and no value

@pytest.mark.parametrize("name, says", [
    ("fine_no_such_file.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("fine_no_header.txt", "line 1: no header of vector names"),
    ("fine_header_swapped.txt", "line 1: header 'fine_code i(von) i(vop)', expected the sweep, "
                                "then i(vop) i(von)"),
    ("fine_short_row.txt", "line 102: 2 fields, expected 3"),
    ("fine_nan.txt", "line 102: 'nan' is not a finite number"),
    ("fine_word.txt", "line 102: 'error' is not a number"),
    ("fine_missing_code.txt", "line 257: code 256 is not one of the sweep's (codes 0..255)"),
    ("fine_points_255.txt", "255 points, expected 256"),
    ("fine_points_257.txt", "257 points, expected 256"),
    ("fine_code_off.txt", "line 102: code 100.00001 is not one of the sweep's"),
    ("linear.cir", "line 1: header '* Ideal coarse DAC"),
    ("coarse_linear.txt", "64 points, expected 256"),
    ("ends_linear.txt", "2 points, expected 256"),
])
def test_bad_fine_file_prints_no_value(capsys, name, says):
    path = DAC / name
    status, out, err = measure_fine(capsys, path)
    assert status == 2
    assert out == ""
    assert f"{path}: " in err
    assert says in err


@pytest.mark.parametrize("deck, says", [
    ("fine_garbled_source.cir", "dac_fine.txt: no such file"),
    ("fine_aborted_sweep.cir", "dac_fine.txt: 101 points, expected 256"),
])
def test_bad_fine_deck_prints_no_value(tmp_path, capsys, deck, says):
    r = ngspice((DAC / deck).read_text(), tmp_path)
    assert r.returncode != 0, r.stdout + r.stderr
    status, out, err = measure_fine(capsys, tmp_path / "dac_fine.txt")
    assert status == 2
    assert out == ""
    assert says in err


# 6. a fine full scale that is zero or falls

@pytest.mark.parametrize("name, says", [
    ("fine_zero_fs.txt", "= 0 A is not positive"),
    ("fine_reversed.txt", "= -6.22559e-07 A is not positive"),
])
def test_fine_full_scale_not_positive_fails(capsys, name, says):
    status, out, err = measure_fine(capsys, DAC / name)
    assert status == 2
    assert out == ""
    assert f"{DAC / name}: full scale i(vop)(code 255) - i(vop)(code 0) " in err
    assert says in err


def test_fine_msb_step_is_the_127_to_128_step(tmp_path, capsys):
    """A step of 0 at code 128 reads 0 LSB there, and one of 2.2 fine LSB reads 2.2 (in the
    LSB of the full scale read back), whatever the least step elsewhere (code 5)."""
    for at128 in (0.0, 2.2 * FU):
        v, read = run_fine(tmp_path, capsys, fine_currents({128: at128, 5: -0.5 * FU}))
        lsb = (read[255] - read[0]) / 255
        assert v["fine_msb_step_lsb"] == pytest.approx((read[128] - read[127]) / lsb, abs=1e-5)
        assert v["fine_msb_step_lsb"] == pytest.approx(at128 / lsb, abs=1e-5)
        assert v["fine_min_step_code"] == 5


# --- 7. the ends: coarse codes 0 and 63, in that order, and nothing else --------------------

def test_ends_code_within_tolerance_is_read(capsys):
    """Code 63 written as 63.0000005: within 1e-6 of 63, the file is measured."""
    status, out, err = measure_fine(capsys, FINE_LINEAR, DAC / "ends_code_near.txt")
    assert status == 0, err
    assert fine_values(out)["fine_fs_coarse_lsb"] == pytest.approx(2.49023, abs=1e-5)


def test_fine_and_ends_rows_out_of_order_are_sorted(capsys, tmp_path):
    """A fine file in Gray order and ends with code 63's row first measure as in order."""
    status, in_order, err = measure_fine(capsys, FINE_LINEAR)
    assert status == 0, err
    lines = FINE_LINEAR.read_text().splitlines()
    gray = [lines[0]] + [lines[1 + (k ^ (k >> 1))] for k in range(256)]
    (tmp_path / "gray.txt").write_text("\n".join(gray) + "\n")
    assert measure_fine(capsys, tmp_path / "gray.txt") == (0, in_order, "")
    assert measure_fine(capsys, FINE_LINEAR, DAC / "ends_reversed_rows.txt") == (0, in_order, "")


@pytest.mark.parametrize("edit, says", [
    ("drop 100 add 0", "line 257: code 0 repeated (first on line 2)"),
    ("drop 255 add 7", "code 7 repeated"),
])
def test_a_fine_code_missing_and_another_repeated_fails(capsys, tmp_path, edit, says):
    """256 rows, but one code twice and one missing: refused, whichever code it is."""
    _, drop, _, add = edit.split()
    lines = FINE_LINEAR.read_text().splitlines()
    rows = [s for s in lines[1:] if round(float(s.split()[0])) != int(drop)]
    rows.append(next(s for s in lines[1:] if round(float(s.split()[0])) == int(add)))
    (tmp_path / "bad.txt").write_text("\n".join([lines[0]] + rows) + "\n")
    status, out, err = measure_fine(capsys, tmp_path / "bad.txt")
    assert (status, out) == (2, "")
    assert says in err, err


@pytest.mark.parametrize("name, says", [
    ("ends_no_such_file.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("ends_no_header.txt", "line 1: no header of vector names"),
    ("ends_header_swapped.txt", "line 1: header 'coarse_code i(von) i(vop)', expected the "
                                "sweep, then i(vop) i(von)"),
    ("ends_short_row.txt", "line 3: 2 fields, expected 3"),
    ("ends_nan.txt", "line 3: 'nan' is not a finite number"),
    ("ends_word.txt", "line 3: 'error' is not a number"),
    ("ends_62.txt", "line 3: code 62 is not one of the sweep's (codes 0, 63)"),
    ("ends_64.txt", "line 3: code 64 is not one of the sweep's"),
    ("ends_code_off.txt", "line 3: code 63.00001 is not one of the sweep's"),
    ("ends_one_row.txt", "1 points, expected 2 (codes 0, 63)"),
    ("ends_three_rows.txt", "3 points, expected 2 (codes 0, 63)"),
    ("coarse_linear.txt", "64 points, expected 2"),
    ("fine_linear.txt", "256 points, expected 2"),
    ("ends_zero_fs.txt", "full scale i(vop)(code 63) - i(vop)(code 0) = 0 A is not positive"),
    ("ends_falling.txt", "full scale i(vop)(code 63) - i(vop)(code 0) = -1.575e-05 A is not "
                         "positive"),
    (".", "cannot be read"),
])
def test_bad_ends_file_prints_no_value(capsys, name, says):
    """With a good fine file, a bad ends file prints no fine line either."""
    path = DAC / name
    status, out, err = measure_fine(capsys, FINE_LINEAR, path)
    assert status == 2
    assert out == ""
    assert f"{path}: " in err
    assert says in err


@pytest.mark.parametrize("fine, ends", [
    ("fine_zero_fs.txt", "ends_linear.txt"),
    ("fine_points_255.txt", "ends_linear.txt"),
    ("fine_linear.txt", "ends_zero_fs.txt"),
    ("fine_linear.txt", "ends_62.txt"),
    ("fine_no_such_file.txt", "ends_no_such_file.txt"),
])
def test_either_file_bad_prints_nothing(capsys, fine, ends):
    """Both files are read and checked before a line is printed, whichever is bad."""
    status, out, err = measure_fine(capsys, DAC / fine, DAC / ends)
    assert status == 2
    assert out == ""
    assert "neptrim: error: " in err


def test_fine_deck_stopped_before_the_last_point(tmp_path, capsys):
    """fine_ideal_aborted.cir: the sweep stops before point 256 (coarse code 63); ngspice
    writes a full fine file and ends whose code 63 is the code reached, 62: refused."""
    r = ngspice((DAC / "fine_ideal_aborted.cir").read_text(), tmp_path)
    assert r.returncode != 0, r.stdout + r.stderr
    read_back(tmp_path)
    status, out, err = measure_fine(capsys, tmp_path / "dac_fine.txt", tmp_path / "dac_ends.txt")
    assert status == 2
    assert out == ""
    assert "dac_ends.txt: line 3: code 62 is not one of the sweep's" in err
