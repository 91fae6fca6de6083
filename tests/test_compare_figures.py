"""scripts/compare_figures.py: two signoff runs' figures (values.csv and every run's printed
`name = number` lines) equal within 1e-5 relative or 1e-5 of the row's limit, with no verdict
changed. Run folders and limits files are written in tmp_path as signoff lays them out."""
import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("compare_figures",
                                              ROOT / "scripts" / "compare_figures.py")
cf = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cf)

VALUES = "row,where,value,unit,netlist\ncoarse_dnl,tt,{dnl},LSB,layout\n" \
         "overlap_mc,tt sample 1,2.50263,LSB,layout\n"
POST = "coarse_dnl_lsb = {dnl}\ncoarse_lsb_na = 250.029\n"
RUN = ("Circuit: * run at tt\ntrip_up             =  {trip}\nhysteresis_mv = 3.39193\n"
       "Total iterations = {iters}\nTotal analysis time (seconds) = 1.5\n")


def run_folder(path, dnl="4.04958e-05", trip="1.69580e-03", iters=1000, fault=True):
    (path / "spec/dac_coarse/tt").mkdir(parents=True)
    (path / "spec/values.csv").write_text(VALUES.format(dnl=dnl))
    (path / "spec/dac_coarse/tt/post.log").write_text(POST.format(dnl=dnl))
    (path / "spec/dac_coarse/tt/run.log").write_text(RUN.format(trip=trip, iters=iters))
    if fault:
        f = path / "faults/thermo_unit_half/run/spec/dac_coarse/tt_sample_1"
        f.mkdir(parents=True)
        (f / "run.log").write_text(RUN.format(trip=trip, iters=iters))
        (f / "post.log").write_text(POST.format(dnl=0.5123))
    return path


def main(capsys, *args):
    status = cf.main([str(a) for a in args])
    out = capsys.readouterr()
    return status, out.out, out.err


def test_equal_runs_agree_whatever_their_iterations(tmp_path, capsys):
    """The iteration count (a rusage line of two words) is no figure: it differs between
    the modes by design."""
    a = run_folder(tmp_path / "a", iters=15106)
    b = run_folder(tmp_path / "b", iters=3438)
    status, out, _ = main(capsys, a, b)
    assert status == 0, out
    # values.csv 2, post.log 2 + 2 (spec and fault), run.log 2 + 2
    assert out.splitlines()[-1] == ("compare: 10 of 10 figures in both runs agree within 1e-05 "
                                    "relative; 0 differ; 0 change a verdict; 0 in one run only")


@pytest.mark.parametrize("b_dnl, agrees", [("4.049584e-05", True),     # 0.99e-6 relative
                                           ("4.049585e-05", False)])   # 1.23e-6 relative
def test_a_figure_just_past_a_tighter_rel_differs(tmp_path, capsys, b_dnl, agrees):
    a = run_folder(tmp_path / "a", dnl="4.04958e-05")
    b = run_folder(tmp_path / "b", dnl=b_dnl)
    status, out, _ = main(capsys, a, b, "--rel", "1e-6")
    assert (status == 0) == agrees, out
    if not agrees:
        diffs = [s for s in out.splitlines() if s.startswith("DIFF")]
        assert len(diffs) == 2     # values.csv and the post.log of the spec run
        assert "values.csv coarse_dnl @ tt" in out
        assert "spec/dac_coarse/tt/post.log coarse_dnl_lsb" in out


@pytest.mark.parametrize("first, second", [("1.69580e-03", "1.69600e-03"),
                                           ("1.69600e-03", "1.69580e-03")])
def test_a_difference_reads_the_same_in_both_orders(tmp_path, capsys, first, second):
    a = run_folder(tmp_path / "a", trip=first)
    b = run_folder(tmp_path / "b", trip=second)
    status, out, _ = main(capsys, a, b)
    assert status == 1
    diffs = [s for s in out.splitlines() if s.startswith("DIFF")]
    assert len(diffs) == 2         # the spec run and the fault's run
    assert all("(0.000118 relative)" in s for s in diffs), diffs


def test_the_largest_difference_comes_first(tmp_path, capsys):
    a = run_folder(tmp_path / "a", dnl="4.0e-05", trip="1.69580e-03")
    b = run_folder(tmp_path / "b", dnl="4.1e-05", trip="1.69600e-03")
    _, out, _ = main(capsys, a, b)
    diffs = [s for s in out.splitlines() if s.startswith("DIFF")]
    assert "coarse_dnl" in diffs[0] and "trip_up" in diffs[-1]


def test_a_figure_in_one_run_only_fails(tmp_path, capsys):
    a = run_folder(tmp_path / "a")
    b = run_folder(tmp_path / "b", fault=False)
    status, out, _ = main(capsys, a, b)
    assert status == 1
    assert "ONLY A faults/thermo_unit_half/run/spec/dac_coarse/tt_sample_1/run.log trip_up" in out


@pytest.mark.parametrize("edit, says", [
    (lambda p: (p / "spec/values.csv").unlink(), "values.csv: no such file"),
    (lambda p: (p / "spec/values.csv").write_text("coarse_dnl,tt,1,LSB,layout\n"),
     "expected the header"),
    (lambda p: (p / "spec/values.csv").write_text(VALUES.format(dnl="nan")), "not a finite number"),
    (lambda p: (p / "spec/values.csv").write_text(VALUES.format(dnl="4e-5,x")), "6 fields"),
    (lambda p: (p / "spec/values.csv").write_text(VALUES.format(dnl="1") + "coarse_dnl,tt,1,LSB,layout\n"),
     "twice"),
    (lambda p: (p / "spec/dac_coarse/tt/post.log").write_text("coarse_dnl_lsb = error\n"),
     "'error' is not a number"),
    (lambda p: (p / "spec/dac_coarse/tt/post.log").write_text("x = 1\nx = 2\n"), "x printed twice"),
])
def test_a_garbled_run_fails(tmp_path, capsys, edit, says):
    a = run_folder(tmp_path / "a")
    b = run_folder(tmp_path / "b")
    edit(b)
    status, out, err = main(capsys, a, b)
    assert (status, out) == (2, "")
    assert says in err, err


def test_a_missing_run_or_one_without_benches_fails(tmp_path, capsys):
    a = run_folder(tmp_path / "a")
    status, _, err = main(capsys, a, tmp_path / "none")
    assert status == 2 and "no such folder" in err
    empty = tmp_path / "empty/spec"
    empty.mkdir(parents=True)
    (empty / "values.csv").write_text(VALUES.format(dnl=1))
    status, _, err = main(capsys, a, tmp_path / "empty")
    assert status == 2 and "no bench run" in err


DNL_ROW = """
[[spec]]
name = "coarse_dnl"
figure = "dac_coarse.coarse_dnl_lsb"
max = 0.5
unit = "LSB"
"""


def limits_file(path, text=DNL_ROW):
    path.write_text(text)
    return path


def set_value(run, old, new):
    values = run / "spec/values.csv"
    values.write_text(values.read_text().replace(old, new))


@pytest.mark.parametrize("b_trip, agrees", [("1.695816e-03", True),     # 9.4e-6 relative
                                            ("1.695818e-03", False)])   # 1.06e-5 relative
def test_a_figure_with_no_row_agrees_within_1e_5_relative(tmp_path, capsys, b_trip, agrees):
    a = run_folder(tmp_path / "a", trip="1.69580e-03")
    b = run_folder(tmp_path / "b", trip=b_trip)
    status, out, _ = main(capsys, a, b, "--limits", limits_file(tmp_path / "l.toml"))
    assert (status == 0) == agrees, out
    if not agrees:
        diffs = [s for s in out.splitlines() if s.startswith("DIFF")]
        assert len(diffs) == 2 and all(s.endswith("(1.06e-05 relative)") for s in diffs), diffs


@pytest.mark.parametrize("form, key", [
    ("values.csv", "values.csv coarse_dnl @ tt"),
    ("post.log", "spec/dac_coarse/tt/post.log coarse_dnl_lsb")])
@pytest.mark.parametrize("a_dnl, b_dnl, agrees", [
    ("3.47439e-05", "3.53046e-05", True),    # 5.6e-7 LSB apart, 1.6 % relative
    ("1e-03", "1.0049e-03", True),           # 4.9e-6 LSB apart
    ("1e-03", "1.0051e-03", False)])         # 5.1e-6 LSB apart
def test_a_row_limit_loosens_the_bound_to_1e_5_of_it(tmp_path, capsys, form, key, a_dnl,
                                                     b_dnl, agrees):
    """coarse_dnl at most 0.5 LSB allows 5e-6 LSB."""
    a = run_folder(tmp_path / "a", dnl=a_dnl)
    b = run_folder(tmp_path / "b", dnl=a_dnl)
    text = VALUES if form == "values.csv" else POST
    (b / "spec" / ("values.csv" if form == "values.csv" else "dac_coarse/tt/post.log")) \
        .write_text(text.format(dnl=b_dnl))
    status, out, _ = main(capsys, a, b, "--limits", limits_file(tmp_path / "l.toml"))
    assert (status == 0) == agrees, out
    diffs = [s for s in out.splitlines() if s.startswith("DIFF")]
    if agrees:
        assert out.splitlines()[-1] == (
            "compare: 10 of 10 figures in both runs agree within 1e-05 relative or 1e-05 of "
            "the row's limit; 0 differ; 0 change a verdict; 0 in one run only")
    else:
        assert diffs == [f"DIFF {key}: 0.001 against 0.0010051 (0.00507 relative, "
                         "5.1e-06 LSB apart, 5e-06 LSB allowed)"]


@pytest.mark.parametrize("b_fs, agrees", [("0.010009", True),     # 9e-6 LSB apart
                                          ("0.010011", False)])   # 1.1e-5 LSB apart
def test_a_row_with_min_and_max_takes_the_smaller_magnitude(tmp_path, capsys, b_fs, agrees):
    """At least -1 LSB and at most 4 LSB allows 1e-5 LSB, not 4e-5 LSB."""
    a = run_folder(tmp_path / "a")
    b = run_folder(tmp_path / "b")
    set_value(a, "2.50263", "0.01")
    set_value(b, "2.50263", b_fs)
    rows = limits_file(tmp_path / "l.toml", '[[spec]]\nname = "overlap_mc"\n'
                       'figure = "dac_fine.fine_fs_coarse_lsb"\nmin = -1\nmax = 4\nunit = "LSB"\n')
    status, out, _ = main(capsys, a, b, "--limits", rows)
    assert (status == 0) == agrees, out
    if not agrees:
        assert "1e-05 LSB allowed" in out


@pytest.mark.parametrize("b_steps, agrees", [("2.00001", True),    # 5e-6 relative
                                             ("2.0001", False)])   # 5e-5 relative
def test_a_zero_limit_leaves_the_relative_bound(tmp_path, capsys, b_steps, agrees):
    a = run_folder(tmp_path / "a")
    b = run_folder(tmp_path / "b")
    for run, steps in ((a, "2"), (b, b_steps)):
        with open(run / "spec/values.csv", "a") as values:
            values.write(f"fine_steps,tt,{steps},steps,layout\n")
    rows = limits_file(tmp_path / "l.toml", '[[spec]]\nname = "fine_steps"\n'
                       'figure = "dac_fine.fine_nonpositive_steps"\nmax = 0\nunit = "steps"\n')
    status, out, _ = main(capsys, a, b, "--limits", rows)
    assert (status == 0) == agrees, out
    if not agrees:
        assert "DIFF values.csv fine_steps @ tt: 2 against 2.0001 (5e-05 relative)" in out


@pytest.mark.parametrize("a_dnl, b_dnl, says", [
    ("0.5", "0.500001", "0.5 (pass) against 0.500001 (fail)"),
    ("0.500001", "0.5", "0.500001 (fail) against 0.5 (pass)")])
def test_a_changed_verdict_fails_within_the_bound(tmp_path, capsys, a_dnl, b_dnl, says):
    a = run_folder(tmp_path / "a", dnl=a_dnl)
    b = run_folder(tmp_path / "b", dnl=b_dnl)
    status, out, _ = main(capsys, a, b, "--limits", limits_file(tmp_path / "l.toml"))
    assert status == 1, out
    assert not [s for s in out.splitlines() if s.startswith("DIFF")]
    verdicts = [s for s in out.splitlines() if s.startswith("VERDICT")]
    assert verdicts == [
        f"VERDICT spec/dac_coarse/tt/post.log coarse_dnl_lsb: {says}, at most 0.5 LSB",
        f"VERDICT values.csv coarse_dnl @ tt: {says}, at most 0.5 LSB"]
    assert "; 0 differ; 2 change a verdict;" in out.splitlines()[-1]


def test_a_changed_verdict_at_a_min_fails(tmp_path, capsys):
    a = run_folder(tmp_path / "a")
    b = run_folder(tmp_path / "b")
    set_value(a, "2.50263", "2")
    set_value(b, "2.50263", "1.99999")
    rows = limits_file(tmp_path / "l.toml", '[[spec]]\nname = "overlap_mc"\n'
                       'figure = "dac_fine.fine_fs_coarse_lsb"\nmin = 2\nmax = 4\nunit = "LSB"\n')
    status, out, _ = main(capsys, a, b, "--limits", rows)
    assert status == 1
    assert ("VERDICT values.csv overlap_mc @ tt sample 1: 2 (pass) against 1.99999 (fail), "
            "at least 2 LSB, at most 4 LSB") in out


@pytest.mark.parametrize("text, says", [
    (None, "l.toml: no such file"),
    ("[[spec]\nname = 1\n", "not valid TOML"),
    (DNL_ROW.replace("max = 0.5", 'max = "half"'), "(coarse_dnl): max 'half' is not a number"),
    (DNL_ROW.replace("dac_coarse.coarse_dnl_lsb", "coarse_dnl_lsb"),
     "figure 'coarse_dnl_lsb' is not BENCH.NAME"),
    ('include = "none.toml"\n', "none.toml: no such file"),
])
def test_an_unreadable_limits_file_fails(tmp_path, capsys, monkeypatch, text, says):
    monkeypatch.chdir(tmp_path)
    a = run_folder(tmp_path / "a")
    b = run_folder(tmp_path / "b")
    if text is not None:
        limits_file(tmp_path / "l.toml", text)
    status, out, err = main(capsys, a, b, "--limits", "l.toml")
    assert (status, out) == (2, "")
    assert says in err, err


def test_an_include_is_followed_to_its_end(tmp_path, capsys, monkeypatch):
    """The configuration includes a limits file, which includes a row of trip_up and the
    configuration again."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/trim.toml").write_text('include = ["signoff/trim.limits.toml"]\n')
    (tmp_path / "signoff/trim.limits.toml").write_text(
        'include = ["signoff/trip.toml", "signoff/trim.toml"]\n' + DNL_ROW)
    (tmp_path / "signoff/trip.toml").write_text(
        '[[spec]]\nname = "trip"\nfigure = "dac_coarse.trip_up"\nmax = 1.6958e-3\nunit = "A"\n')
    a = run_folder(tmp_path / "a", dnl="3.47439e-05", trip="1.6958e-03")
    b = run_folder(tmp_path / "b", dnl="3.53046e-05", trip="1.69581e-03")
    status, out, _ = main(capsys, a, b, "--limits", "signoff/trim.toml")
    assert status == 1
    assert not [s for s in out.splitlines() if s.startswith("DIFF")]
    assert [s for s in out.splitlines() if s.startswith("VERDICT")] == [
        "VERDICT faults/thermo_unit_half/run/spec/dac_coarse/tt_sample_1/run.log trip_up: "
        "0.0016958 (pass) against 0.00169581 (fail), at most 0.0016958 A",
        "VERDICT spec/dac_coarse/tt/run.log trip_up: "
        "0.0016958 (pass) against 0.00169581 (fail), at most 0.0016958 A"]


def test_the_project_configuration_reaches_its_limits(tmp_path, capsys, monkeypatch):
    """coarse_dnl at ss_3v0_m40 in the HSPICE and Spectre runs, 5.6e-7 LSB apart."""
    monkeypatch.chdir(ROOT)
    a = run_folder(tmp_path / "a", dnl="3.47439e-05")
    b = run_folder(tmp_path / "b", dnl="3.53046e-05")
    assert main(capsys, a, b)[0] == 1
    status, out, _ = main(capsys, a, b, "--limits", "signoff/trim_sky130.toml")
    assert status == 0, out
