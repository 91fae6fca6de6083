"""scripts/compare_figures.py: two signoff runs' figures (values.csv and every run's printed
`name = number` lines) equal within a relative tolerance. Run folders are written in
tmp_path as signoff lays them out."""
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
    assert out.splitlines()[-1] == ("compare: 10 of 10 figures in both runs agree within 1e-06 "
                                    "relative; 0 differ; 0 in one run only")


@pytest.mark.parametrize("b_dnl, agrees", [("4.049584e-05", True),     # 0.99e-6 relative
                                           ("4.049585e-05", False)])   # 1.23e-6 relative
def test_a_figure_just_past_the_tolerance_differs(tmp_path, capsys, b_dnl, agrees):
    a = run_folder(tmp_path / "a", dnl="4.04958e-05")
    b = run_folder(tmp_path / "b", dnl=b_dnl)
    status, out, _ = main(capsys, a, b)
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
