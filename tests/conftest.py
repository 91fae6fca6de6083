import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def run_cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "neptrim", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True)


@pytest.fixture
def sky130():
    from neptrim import kit
    return kit.load("sky130")


KITS = ["sky130", "sg13g2"]


@pytest.fixture
def sg13g2():
    from neptrim import kit
    return kit.load("sg13g2")


@pytest.fixture(params=KITS)
def anykit(request):
    """Each kit in turn: the same primitives draw on every rule table."""
    from neptrim import kit
    return kit.load(request.param)


def netlist_benches(tmp_path_factory, benches) -> dict:
    """{(kit, bench): deck text} of each bench's xschem testbench per kit, netlisted by
    scripts/netlist_xschem.sh as make does; netlisting must work, never skipped."""
    import shutil
    assert shutil.which("xschem"), "xschem is not on PATH"
    found = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(kit)
        for bench in benches:
            r = subprocess.run(["bash", str(ROOT / "scripts" / "netlist_xschem.sh"), bench,
                                str(out), kit], capture_output=True, text=True)
            assert r.returncode == 0, r.stdout + r.stderr
            found[kit, bench] = (out / f"{bench}.spice").read_text()
    return found
