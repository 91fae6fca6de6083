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
