"""The dac bench's code sources (xschem/KIT/dac_tb.sch): the bit sources' expressions, taken
from the schematic as written, run in ngspice over the bench's own sweep. At every whole
code 0..63 the coarse bits are the code and the fine bits 0; at 64..319 the coarse bits
are 0 and the fine bits are code - 64; between codes every bit stays within the rails."""
import re
import shutil
import subprocess

import pytest

from conftest import KITS, ROOT


def bench(kit):
    return (ROOT / "xschem" / kit / "dac_tb.sch").read_text()


def sources(text):
    found = dict(re.findall(r'name=(B[CF]\d) VAR=V FUNC="([^"]*)"', text))
    assert sorted(found) == sorted([f"BC{i}" for i in range(6)] + [f"BF{i}" for i in range(8)])
    return found


def sweep(text):
    m = re.search(r"^dc VCODE 0 319 (\S+)$", text, re.M)
    assert m, "the bench's dc line"
    return float(m.group(1))


@pytest.mark.parametrize("kit", KITS)
def test_the_bit_sources_decode_the_sweep(kit, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = bench(kit)
    step = sweep(text)
    per = round(1 / step)
    assert f"let per = {per}" in text
    lines = [f"{name} {name[1:]} 0 V = {func.replace('V(VDD)', '3.3')}"
             for name, func in sorted(sources(text).items())]
    names = [f"v({n[1:].lower()})" for n in sorted(sources(text))]
    deck = "\n".join(["* the dac bench's bit sources", "VCODE CODE 0 0", *lines,
                      ".control", "set num_threads=1", f"dc VCODE 0 319 {step}",
                      "set wr_singlescale", "set wr_vecnames",
                      "wrdata bits.txt " + " ".join(names), ".endc", ".end"])
    (tmp_path / "bits.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "bits.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in (tmp_path / "bits.txt").read_text().splitlines()]
    header, rows = rows[0], [[float(v) for v in r] for r in rows[1:]]
    assert len(rows) == 319 * per + 1
    col = {h: i for i, h in enumerate(header)}
    for k, row in enumerate(rows):
        assert all(-1e-9 <= row[col[n]] <= 3.3 + 1e-9 for n in names)
        if k % per:
            continue
        code = k // per
        assert row[0] == pytest.approx(code)
        c = sum(round(row[col[f"v(c{i})"]] / 3.3) << i for i in range(6))
        f = sum(round(row[col[f"v(f{i})"]] / 3.3) << i for i in range(8))
        assert all(row[col[n]] in (0.0, 3.3) for n in names), code
        assert (c, f) == ((code, 0) if code < 64 else (0, code - 64)), code
