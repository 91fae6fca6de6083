"""python -m neptrim cost RUN_FOLDER (neptrim/cost.py): the Newton iterations of every bench
run of a signoff run, spec and faults, against the budgets of architecture section 5.

Run folders are laid out in tmp_path as signoff lays them out (spec/BENCH/POINT/run.log,
faults/FAULT/run/spec/BENCH/POINT/run.log). The logs are the two real ones in
tests/fixtures/cost (runs of signoff sim) or ones the tests write in ngspice's words.
"""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

from neptrim import cli, cost

FIXTURES = ROOT / "tests" / "fixtures" / "cost"


def log(iterations="1000", seconds="2.5", gmin=0, source=0, extra=""):
    """A run log in ngspice's words, as the bench decks' rusage ends it."""
    steps = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * gmin
    steps += "Note: Starting source stepping\nNote: Source stepping completed\n" * source
    return ("\nNote: No compatibility mode selected!\n\nCircuit: * run at tt, 3.3 v, 27 c\n\n"
            f"Using KLU as Direct Linear Solver\n{steps}\nNo. of Data Rows : 64\n"
            f"Total iterations = {iterations}\n\nTransient iterations = 0\n\n"
            f"Transient timepoints = 0\n\nTotal analysis time (seconds) = {seconds}\n{extra}"
            "Note: Simulation executed from .control section \n")


def tree(tmp_path, runs, kit="sg13g2"):
    """A signoff run folder trim_KIT holding {relative folder: log text}."""
    folder = tmp_path / f"trim_{kit}"
    for where, text in runs.items():
        (folder / where).mkdir(parents=True, exist_ok=True)
        (folder / where / "run.log").write_text(text)
    return folder


def run(folder, capsys, *extra):
    status = cli.main(["cost", str(folder), *extra])
    out = capsys.readouterr()
    return status, out.out, out.err


def row(out, stage, bench):
    """The table's row of a stage and bench, as a dict."""
    for line in out.splitlines():
        words = line.split()
        if words[:2] == [stage, bench]:
            keys = ["stage", "bench", "runs", "iterations", "largest", "at", "gmin", "source",
                    "analysis_s", "budget", "over"]
            return dict(zip(keys, words))
    raise AssertionError(f"no row {stage} {bench} in\n{out}")


# --- the real logs -------------------------------------------------------------------------

def test_real_logs_are_read(tmp_path, capsys):
    """A Gray-order dac_coarse run on SG13G2 (KLU, one gmin stepping at its first point) and
    a dac_fine run on SKY130 (HSPICE mode, one gmin stepping), as signoff sim wrote them."""
    folder = tmp_path / "trim_sg13g2"
    (folder / "spec/dac_coarse/tt").mkdir(parents=True)
    shutil.copy(FIXTURES / "sg13g2_dac_coarse_tt.txt", folder / "spec/dac_coarse/tt/run.log")
    status, out, err = run(folder, capsys)
    assert err == ""
    r = row(out, "spec", "dac_coarse")
    assert (r["runs"], r["iterations"], r["largest"], r["at"], r["gmin"], r["source"]) == \
        ("1", "2258", "2258", "tt", "1", "0")
    assert status == 1       # over 2,000 and a gmin stepping
    assert "FLAG spec dac_coarse tt: 2258 iterations, over the budget of 2000; 1 gmin stepping" in out

    folder = tmp_path / "trim_sky130"
    (folder / "spec/dac_fine/tt").mkdir(parents=True)
    shutil.copy(FIXTURES / "sky130_dac_fine_tt.txt", folder / "spec/dac_fine/tt/run.log")
    status, out, err = run(folder, capsys)
    r = row(out, "spec", "dac_fine")
    assert (r["iterations"], r["gmin"], r["budget"], r["over"]) == ("15374", "1", "none", "0")
    assert float(r["analysis_s"]) == pytest.approx(52.75, abs=0.05)
    assert status == 1       # the gmin stepping, not the count: SKY130's dac has no number


# --- the count against a hand calculation --------------------------------------------------

@pytest.mark.parametrize("points", [11, 21])
def test_the_count_of_a_linear_sweep_is_two_a_point(tmp_path, capsys, points):
    """A resistive divider is linear: Newton solves each DC point in one iteration and
    confirms it in a second, so a sweep of N points takes 2 N iterations, and ngspice adds one
    (23 for 11 points, 43 for 21; by hand). A report that counted runs, points or half the
    iterations would miss by a factor of 2 or more."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path / "trim_sg13g2/spec/dac_coarse/tt"
    folder.mkdir(parents=True)
    deck = ("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\n"
            f"dc V1 0 1 {1 / (points - 1)}\nrusage totiter traniter tranpoints time\n.endc\n.end\n")
    (folder / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    (folder / "run.log").write_text(r.stdout + r.stderr)
    status, out, _ = run(tmp_path / "trim_sg13g2", capsys)
    assert status == 0, out
    assert row(out, "spec", "dac_coarse")["iterations"] == str(2 * points + 1)


# --- the largest run, the sum and the stages --------------------------------------------------

@pytest.mark.parametrize("first, second", [(1200, 1900), (1900, 1200)])
def test_the_largest_run_in_either_order(tmp_path, capsys, first, second):
    folder = tree(tmp_path, {"spec/dac_coarse/tt": log(first),
                             "spec/dac_coarse/tt_sample_1": log(second)})
    status, out, _ = run(folder, capsys)
    r = row(out, "spec", "dac_coarse")
    assert (r["runs"], r["iterations"], r["largest"]) == ("2", "3100", "1900")
    assert r["at"] == ("tt" if first > second else "tt_sample_1")
    assert status == 0


def test_equal_runs_name_the_first_in_path_order(tmp_path, capsys):
    folder = tree(tmp_path, {"spec/dac_fine/tt_sample_2": log(500),
                             "spec/dac_fine/tt_sample_1": log(500)})
    _, out, _ = run(folder, capsys)
    assert row(out, "spec", "dac_fine")["at"] == "tt_sample_1"


def test_faults_are_their_own_stages(tmp_path, capsys):
    folder = tree(tmp_path, {
        "spec/dac_coarse/tt": log(1500),
        "faults/thermo_unit_half/run/spec/dac_coarse/tt_sample_1": log(1700),
        "faults/thermo_unit_half/run/spec/dac_coarse/tt_sample_2": log(1800),
        "faults/fine_msb_half/run/spec/dac_fine/tt": log(7000),
    })
    status, out, _ = run(folder, capsys)
    assert row(out, "spec", "dac_coarse")["iterations"] == "1500"
    t = row(out, "faults/thermo_unit_half", "dac_coarse")
    assert (t["runs"], t["iterations"], t["largest"], t["at"]) == ("2", "3500", "1800", "tt_sample_2")
    assert row(out, "faults/fine_msb_half", "dac_fine")["iterations"] == "7000"
    total = next(s for s in out.splitlines() if s.startswith("total"))
    assert total.split()[1:3] == ["4", "12000"]
    assert status == 0
    assert out.splitlines()[-1] == "cost (sg13g2): 0 of 4 runs flagged (over the budget, or gmin or source stepping)"


# --- budgets and steppings -----------------------------------------------------------------

@pytest.mark.parametrize("bench, budget", [("dac_coarse", 2000), ("dac_fine", 7800)])
def test_a_run_one_iteration_past_its_budget_is_flagged(tmp_path, capsys, bench, budget):
    folder = tree(tmp_path, {f"spec/{bench}/tt": log(budget),
                             f"spec/{bench}/ff_3v6_85": log(budget + 1)})
    status, out, _ = run(folder, capsys)
    r = row(out, "spec", bench)
    assert (r["budget"], r["over"]) == (str(budget), "1")
    assert f"FLAG spec {bench} ff_3v6_85: {budget + 1} iterations, over the budget of {budget}" in out
    assert f"FLAG spec {bench} tt:" not in out
    assert status == 1


def test_a_bench_without_a_number_is_counted_never_over(tmp_path, capsys):
    folder = tree(tmp_path, {"spec/dac_fine/tt": log(15106)}, kit="sky130")
    status, out, _ = run(folder, capsys)
    r = row(out, "spec", "dac_fine")
    assert (r["iterations"], r["budget"], r["over"]) == ("15106", "none", "0")
    assert status == 0


@pytest.mark.parametrize("gmin, source", [(1, 0), (0, 1), (2, 3)])
def test_a_run_with_a_stepping_is_counted_and_flagged(tmp_path, capsys, gmin, source):
    folder = tree(tmp_path, {"spec/comp/tt": log(900, gmin=gmin, source=source),
                             "spec/comp/tt_sample_1": log(900)})
    status, out, _ = run(folder, capsys)
    r = row(out, "spec", "comp")
    assert (r["gmin"], r["source"]) == (str(gmin), str(source))
    flags = [s for s in out.splitlines() if s.startswith("FLAG")]
    assert len(flags) == 1 and flags[0].startswith("FLAG spec comp tt: ")
    assert status == 1


@pytest.mark.parametrize("line", ["Note: Starting true gmin stepping",
                                  "Note: Starting spice3 gmin stepping",
                                  "Go directly to gmin stepping"])
def test_every_kind_of_gmin_stepping_counts(tmp_path, capsys, line):
    folder = tree(tmp_path, {"spec/dac_fine/tt": log(900, extra=line + "\n")})
    _, out, _ = run(folder, capsys)
    assert row(out, "spec", "dac_fine")["gmin"] == "1"


# --- what cannot be read fails ----------------------------------------------------------------

@pytest.mark.parametrize("text, says", [
    (log().replace("Total iterations = 1000\n", ""), "0 iteration lines"),
    (log().replace("Total analysis time (seconds) = 2.5\n", ""), "0 analysis-time lines"),
    (log() + "Total iterations = 1000\n", "2 iteration lines"),
    (log(iterations="1O00"), "'Total iterations = 1O00' is not a count"),
    (log(iterations="-5"), "'Total iterations = -5' is not a count"),
    (log(iterations="1000.5"), "'Total iterations = 1000.5' is not a count"),
    (log(seconds="fast"), "'Total analysis time (seconds) = fast' is not a number"),
    (log(seconds="nan"), "analysis time nan is not a time"),
    ("", "0 iteration lines"),
])
def test_a_garbled_log_fails(tmp_path, capsys, text, says):
    folder = tree(tmp_path, {"spec/dac_coarse/tt": log(100), "spec/dac_coarse/tt_sample_1": text})
    status, out, err = run(folder, capsys)
    assert status == 2
    assert out == ""
    assert "tt_sample_1/run.log" in err and says in err, err


def test_no_run_log_fails(tmp_path, capsys):
    folder = tmp_path / "trim_sg13g2"
    (folder / "spec/dac_coarse/tt").mkdir(parents=True)
    status, out, err = run(folder, capsys)
    assert (status, out) == (2, "")
    assert "no run log" in err


def test_a_missing_folder_fails(tmp_path, capsys):
    status, out, err = run(tmp_path / "trim_sg13g2", capsys)
    assert (status, out) == (2, "")
    assert "no such folder" in err


def test_a_log_out_of_place_fails(tmp_path, capsys):
    folder = tree(tmp_path, {"spec/dac_coarse/tt": log(), "other/spec/dac_coarse/tt": log()})
    status, out, err = run(folder, capsys)
    assert (status, out) == (2, "")
    assert "a run log where a signoff run writes none" in err


def test_an_unknown_kit_fails(tmp_path, capsys):
    folder = tree(tmp_path, {"spec/dac_coarse/tt": log()}, kit="nokit")
    status, out, err = run(folder, capsys)
    assert (status, out) == (2, "")
    assert "no kit 'nokit'" in err
    status, out, err = run(tmp_path / "trim_nokit", capsys, "--kit", "sg13g2")
    assert status == 0 and "(sg13g2)" in out


def test_a_folder_without_a_kit_in_its_name_fails(tmp_path, capsys):
    folder = tmp_path / "somewhere"
    (folder / "spec/dac_coarse/tt").mkdir(parents=True)
    (folder / "spec/dac_coarse/tt/run.log").write_text(log())
    status, out, err = run(folder, capsys)
    assert (status, out) == (2, "")
    assert "gives no kit" in err


def test_a_bench_without_a_budget_fails(tmp_path, capsys):
    folder = tree(tmp_path, {"spec/powerup/tt": log()})
    status, out, err = run(folder, capsys)
    assert (status, out) == (2, "")
    assert "has no budget for bench powerup" in err


@pytest.mark.parametrize("text, says", [
    (None, "no budget table"),
    ("[sg13g2\ndac_coarse = 2000\n", "garbled budget table"),
    ("[sg13g2]\ndac_coarse = 0\n", "a count of iterations above 0"),
    ("[sg13g2]\ndac_coarse = \"2000\"\n", "a count of iterations above 0"),
    ("[sg13g2]\ndac_coarse = { none = \"\" }\n", "a count of iterations above 0"),
    ("[sky130]\ndac_coarse = 2000\n", "no kit 'sg13g2'"),
])
def test_a_bad_budget_table_fails(tmp_path, text, says):
    folder = tree(tmp_path, {"spec/dac_coarse/tt": log()})
    table = tmp_path / "budget.toml"
    if text is not None:
        table.write_text(text)
    with pytest.raises(cost.CostError, match=re.escape(says)):
        cost.report(folder, None, table)


def test_the_budget_table_holds_section_5():
    """The numbers of architecture section 5: SG13G2's dac_coarse 2,000 and dac_fine 7,800,
    sar 3,000 and supply 2,000 on both kits; SKY130's dac decks set by the simulator mode."""
    sg, sky = cost.load_budgets("sg13g2"), cost.load_budgets("sky130")
    assert (sg["dac_coarse"], sg["dac_fine"], sg["sar"], sg["supply"]) == (2000, 7800, 3000, 2000)
    assert (sky["dac_coarse"], sky["dac_fine"], sky["sar"], sky["supply"]) == (None, None, 3000, 2000)
    assert sg["comp"] is None and sky["comp"] is None


def test_the_command_line(tmp_path):
    """python -m neptrim cost, as CI calls it: exit 0 with nothing flagged, 2 without a folder."""
    from conftest import run_cli
    folder = tree(tmp_path, {"spec/dac_coarse/tt": log(1500)})
    r = run_cli("cost", folder)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[0].startswith(f"cost of {folder} (sg13g2)")
    r = run_cli("cost")
    assert r.returncode == 2 and r.stdout == ""
