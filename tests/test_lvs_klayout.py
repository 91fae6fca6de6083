"""scripts/lvs_klayout.py: the kit's KLayout LVS deck decides; every other outcome fails.

The deck runs only on cs_unit (about 3 s a run), drawn by the library into tmp_path.
"""
import errno
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import CASES, ROOT, run_cli

sys.path.insert(0, str(ROOT / "scripts"))
import lvs_klayout as lk  # noqa: E402

SCRIPT = ROOT / "scripts" / "lvs_klayout.py"
NETLIST = ROOT / "scripts" / "netlist_xschem.sh"
REPORTS = CASES / "lvs_klayout"


def lvs(*args, env=None, timeout=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, env=env or dict(os.environ), timeout=timeout)


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    """cs_unit's layout and library netlist, and its xschem netlist."""
    d = tmp_path_factory.mktemp("cs_unit")
    r = run_cli("build", "--kit", "sg13g2", "--cell", "cs_unit", "--out", d / "lib")
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["bash", str(NETLIST), "cs_unit", d / "sch", "sg13g2"], capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    return {"gds": d / "lib" / "cs_unit.gds", "lib": d / "lib" / "cs_unit.spice",
            "sch": d / "sch" / "cs_unit.spice"}


def run_unit(unit, netlist, out, *extra, gds=None, env=None, timeout=None):
    return lvs("cs_unit", "--gds", gds or unit["gds"], "--netlist", netlist, "--out", out, *extra,
               env=env, timeout=timeout)


# --- the real deck on cs_unit ------------------------------------------------------------

@pytest.mark.parametrize("side", ["sch", "lib"])
def test_cs_unit_matches_its_schematic_and_library_netlist(unit, tmp_path, side):
    r = run_unit(unit, unit[side], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "cs_unit: MATCH" in r.stdout
    assert "2 devices in the layout, 2 in the schematic" in r.stdout
    cdl = (tmp_path / "cs_unit" / "cs_unit.cdl").read_text()
    assert cdl.count(" sg13_hv_nmos ") == 2
    assert not [ln for ln in cdl.splitlines() if ln.startswith("X")]


@pytest.mark.parametrize("change, says", [
    # 1 nm wider than drawn: the deck compares W with no tolerance
    (lambda t: t.replace("w=0.84u l=1u", "w=0.841u l=1u"), "W=0.841"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("MM2")) + "\n",
     "devices: 2 in the layout, 1 in the schematic"),
])
def test_a_schematic_that_differs_fails(unit, tmp_path, change, says):
    text = unit["sch"].read_text()
    changed = change(text)
    assert changed != text
    net = tmp_path / "cs_unit.spice"
    net.write_text(changed)
    r = run_unit(unit, net, tmp_path / "run")
    assert r.returncode == 1
    assert "cs_unit: MISMATCH" in r.stdout
    assert says in r.stdout


# --- what cannot be checked fails --------------------------------------------------------

def test_missing_gds_fails(unit, tmp_path):
    r = run_unit(unit, unit["sch"], tmp_path, gds=tmp_path / "none.gds")
    assert r.returncode == 1
    assert "ERROR: no layout" in r.stderr


def test_missing_netlist_fails(unit, tmp_path):
    r = run_unit(unit, tmp_path / "none.spice", tmp_path)
    assert r.returncode == 1
    assert "ERROR: no schematic netlist" in r.stderr


def test_garbled_gds_fails(unit, tmp_path):
    gds = tmp_path / "cs_unit.gds"
    gds.write_text("not a layout\n")
    r = run_unit(unit, unit["sch"], tmp_path / "run", gds=gds)
    assert r.returncode == 1
    assert "ERROR: cannot read layout" in r.stderr


def test_layout_without_the_cell_fails(unit, tmp_path):
    r = lvs("cs_array", "--gds", unit["gds"], "--netlist", unit["sch"], "--out", tmp_path)
    assert r.returncode == 1
    assert "has no cell cs_array" in r.stderr


def test_deck_that_exits_non_zero_fails(unit, tmp_path):
    env = dict(os.environ, PYTHON_EXE=shutil.which("false"))
    r = run_unit(unit, unit["sch"], tmp_path, env=env)
    assert r.returncode == 1
    assert "the deck exited with status 1" in r.stderr


def test_deck_not_on_this_machine_fails(unit, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = run_unit(unit, unit["sch"], tmp_path, env=env)
    assert r.returncode == 1
    assert "the kit's LVS deck has no" in r.stderr


NEVER_ENDING_DECK = """#!{python}
# Stand-in for the kit's LVS deck that never ends: it starts one child (as run_lvs.py starts
# klayout -b) and both open a pipe for reading that nothing ever writes.
import subprocess, sys
subprocess.Popen([sys.executable, "-c", "open({fifo!r}).read()"])
open({fifo!r}).read()
"""


def processes_naming(path, looks=100):
    """Pids of the processes whose command line names path, looked up until none is left or
    `looks` times 20 ms: a killed process can take a moment to go."""
    for _ in range(looks):
        pids = []
        for proc in Path("/proc").iterdir():
            try:
                if proc.name.isdigit() and str(path).encode() in (proc / "cmdline").read_bytes():
                    pids.append(int(proc.name))
            except OSError:
                pass
        if not pids:
            break
        time.sleep(0.02)
    return pids


def release_readers(fifo):
    """True if a process still had the pipe open for reading; opening it for writing and
    closing it gives such a reader end of file, so that it ends."""
    try:
        fd = os.open(fifo, os.O_WRONLY | os.O_NONBLOCK)
    except OSError as exc:
        if exc.errno == errno.ENXIO:  # no reader
            return False
        raise
    os.close(fd)
    return True


def test_deck_past_its_time_fails(unit, tmp_path):
    """The deck is a stand-in that blocks on a pipe, so it is certain to run past 0.5 s; the
    script must kill it and the child it started, and report the time-out."""
    fifo = tmp_path / "never_written"
    os.mkfifo(fifo)
    deck = tmp_path / "never_ending_deck"
    deck.write_text(NEVER_ENDING_DECK.format(python=sys.executable, fifo=str(fifo)))
    deck.chmod(0o755)
    env = dict(os.environ, PYTHON_EXE=str(deck))
    try:
        # bounded so that the test ends even if the script does not kill its deck
        r = run_unit(unit, unit["sch"], tmp_path / "run", "--timeout", "0.5", env=env,
                     timeout=300)
    finally:
        left = processes_naming(tmp_path)
        held = release_readers(fifo)
    assert r.returncode == 1
    assert "the deck ran past 0.5 s" in r.stderr
    assert left == [], f"processes of the stand-in deck left running: {left}"
    assert not held, "a process still held the stand-in deck's pipe open"


# --- the netlist form the deck reads -----------------------------------------------------

PREFIX = {"sg13_hv_nmos": "M", "ptap1": "R"}


@pytest.mark.parametrize("line, says", [
    ("XU1 a b c d nosuchcell", "calls subcircuit nosuchcell"),
    ("XR1 a b ptap1 A=1p P=4u", r"only MOS \(M\) lines"),
    ("MU1 a b c d nosuchmodel W=1u L=1u", "does not know"),
    ("R1 a b 1k", "element R1"),
    (".include models.lib", "card .include"),
])
def test_a_line_the_deck_form_does_not_take_fails(tmp_path, line, says):
    src = tmp_path / "cell.spice"
    src.write_text(f".subckt cell a b c d\n{line}\n.ends\n")
    with pytest.raises(lk.LvsError, match=says):
        lk.write_cdl(src, tmp_path / "cell.cdl", "cell", PREFIX)


def test_kit_mos_becomes_an_m_line_and_continuations_join(tmp_path):
    src = tmp_path / "cell.spice"
    src.write_text(".subckt cell a b c d\nXM1 a b c d sg13_hv_nmos\n+ W=0.84u L=20u ng=1 m=1\n.ends\n")
    lk.write_cdl(src, tmp_path / "cell.cdl", "cell", PREFIX)
    assert "MM1 a b c d sg13_hv_nmos W=0.84u L=20u ng=1 m=1" in (tmp_path / "cell.cdl").read_text()


def test_netlist_without_the_cell_fails(tmp_path):
    src = tmp_path / "other.spice"
    src.write_text(".subckt other a\n.ends\n")
    with pytest.raises(lk.LvsError, match="no '.subckt cell'"):
        lk.write_cdl(src, tmp_path / "cell.cdl", "cell", PREFIX)


def test_the_decks_prefix_map_is_read():
    m = lk.read_prefix_map(lk.deck_dir() / "rule_decks" / "globals.lvs")
    assert m["sg13_hv_nmos"] == "M"


# --- the deck's log and report (tests/cases/lvs_klayout) ---------------------------------

def verdict(tmp_path, log, lvsdb, exit_code=0):
    shutil.copy(REPORTS / log, tmp_path / "cs_unit.log")
    shutil.copy(REPORTS / lvsdb, tmp_path / "cs_unit.lvsdb")
    return lk.read_verdict(tmp_path, "cs_unit", "cs_unit", exit_code)


def test_matching_log_and_report_pass(tmp_path):
    v = verdict(tmp_path, "match.log", "match.lvsdb")
    assert v.match and v.devices_layout == v.devices_schematic == 1


def test_mismatching_log_and_report_fail(tmp_path):
    v = verdict(tmp_path, "mismatch.log", "mismatch.lvsdb")
    assert not v.match
    assert any("device" in d and "Mismatch" in d for d in v.details)


def test_failed_port_check_fails_though_the_report_matches(tmp_path):
    v = verdict(tmp_path, "mismatch.log", "match.lvsdb")
    assert not v.match
    assert "port check failed" in v.details[-1]


@pytest.mark.parametrize("log, lvsdb, says", [
    ("match.log", "garbled.lvsdb", "cannot read the deck's report"),
    ("match.log", "not_lvsdb.lvsdb", "not a KLayout LVS report"),
    ("match.log", "no_xref.lvsdb", "no schematic netlist|no cross-reference"),
    ("match.log", "mismatch.lvsdb", "log says match, its report does not"),
    ("no_verdict.log", "match.lvsdb", "0 match and 0 mismatch lines"),
    ("two_verdicts.log", "match.lvsdb", "1 match and 1 mismatch lines"),
    ("error.log", "match.lvsdb", "the deck logged an error"),
    ("garbled.log", "match.lvsdb", "cannot read the deck's log"),
])
def test_unreadable_or_contradictory_report_fails(tmp_path, log, lvsdb, says):
    with pytest.raises(lk.LvsError, match=says):
        verdict(tmp_path, log, lvsdb)


def test_missing_report_or_log_fails(tmp_path):
    shutil.copy(REPORTS / "match.log", tmp_path / "cs_unit.log")
    with pytest.raises(lk.LvsError, match="wrote no report"):
        lk.read_verdict(tmp_path, "cs_unit", "cs_unit", 0)
    (tmp_path / "cs_unit.log").unlink()
    shutil.copy(REPORTS / "match.lvsdb", tmp_path / "cs_unit.lvsdb")
    with pytest.raises(lk.LvsError, match="wrote no log"):
        lk.read_verdict(tmp_path, "cs_unit", "cs_unit", 0)


def test_non_zero_exit_fails_though_log_and_report_match(tmp_path):
    with pytest.raises(lk.LvsError, match="exited with status 3"):
        verdict(tmp_path, "match.log", "match.lvsdb", exit_code=3)


# --- the real deck on a cell of cells -------------------------------------------------------

def test_a_cell_of_cells_counts_the_devices_it_places(tmp_path):
    """bias places cs_ref and two device rows and holds no device itself: its 57 devices are
    counted through the places, and one device fewer in the schematic fails."""
    r = run_cli("build", "--kit", "sg13g2", "--cell", "bias", "--out", tmp_path / "lib")
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["bash", str(NETLIST), "bias", tmp_path / "sch", "sg13g2"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    sch = tmp_path / "sch" / "bias.spice"
    r = lvs("bias", "--gds", tmp_path / "lib" / "bias.gds", "--netlist", sch, "--out", tmp_path / "a")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "57 devices in the layout, 57 in the schematic" in r.stdout
    short = tmp_path / "short.spice"
    short.write_text("\n".join(ln for ln in sch.read_text().splitlines()
                               if not ln.startswith("MMVC")) + "\n")
    r = lvs("bias", "--gds", tmp_path / "lib" / "bias.gds", "--netlist", short, "--out", tmp_path / "b")
    assert r.returncode != 0
    assert "MATCH" not in r.stdout.replace("MISMATCH", "")
