"""The SAR's Icarus bench (verilog/tb/sar_tb.v) on the bench image (READY_CLOCKS = 5) and
the product's (256), and the bench itself: each deliberate test bug, patched into a copy of
sar.v, must make the bench fail. Without iverilog these tests fail; they do not skip."""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

SAR = ROOT / "verilog" / "sar.v"
BENCH = ROOT / "verilog" / "tb" / "sar_tb.v"

# one check a target: 64 coarse x 102 fine targets, ideal and hysteresis comparator
SWEEP_CHECKS = 64 * 102
EXPECTED_CHECKS = (
    2 * SWEEP_CHECKS
    + 2   # ideal: X = 0, and over the top
    + 1   # T-7: coarse residue in the band, end at F = 0
    + 5   # ready delay: wait, first trial, done not early, done edge, codes
    + 8   # done holds over 8 clocks
    + 3   # reset in the fine search: reset point, cleared, held
    + 5   # after reset: wait, first trial, done not early, done edge, codes
)

SUMMARY = re.compile(r"^sar_tb: (\d+) checks, (\d+) failures$", re.MULTILINE)
F0_ENDS = re.compile(r"^sar_tb: hysteresis: (\d+) of (\d+) ends at F = 0$", re.MULTILINE)


def parse_summary(text):
    """(checks, failures) from the bench's last line; ValueError when it is not there once."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'sar_tb: N checks, M failures' line, found {len(found)}")
    checks, failures = map(int, found[0])
    if checks == 0:
        raise ValueError("the bench ran no checks")
    return checks, failures


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH (Icarus Verilog is required)")
    return path


def compile_bench(tmp_path, sar, ready_clocks, name="sar_tb.vvp"):
    out = tmp_path / name
    run = subprocess.run([_tool("iverilog"), "-g2012", f"-Psar_tb.READY_CLOCKS={ready_clocks}",
                          "-o", str(out), str(sar), str(BENCH)],
                         capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        raise RuntimeError(f"iverilog failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    return out


def run_bench(tmp_path, sar=SAR, ready_clocks=5):
    image = compile_bench(tmp_path, sar, ready_clocks)
    run = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def patched_sar(tmp_path, why, old, new):
    """A copy of sar.v with one deliberate test bug; its first line says so."""
    text = SAR.read_text()
    assert text.count(old) == 1, f"the text to patch is not in sar.v once: {old!r}"
    copy = tmp_path / "sar_bug.v"
    copy.write_text(f"// DELIBERATE TEST BUG: {why}\n" + text.replace(old, new))
    return copy


def _fails(text):
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


@pytest.mark.parametrize("ready_clocks", [5, 256])
def test_sar_passes_the_bench(tmp_path, ready_clocks):
    out = run_bench(tmp_path, ready_clocks=ready_clocks)
    assert f"sar_tb: READY_CLOCKS = {ready_clocks}" in out
    assert parse_summary(out) == (EXPECTED_CHECKS, 0), "\n".join(_fails(out)[:20])
    assert not _fails(out)
    ends_f0, targets = map(int, F0_ENDS.search(out).groups())
    assert targets == SWEEP_CHECKS and 0 < ends_f0 < targets


def test_bench_catches_kept_sense_swapped(tmp_path):
    """Deliberate test bug: a bit is kept when cmp = 0."""
    text = SAR.read_text()
    old_c, old_f = "C[trial - 4'd8] <= cmp;", "F[trial[2:0]]   <= cmp;"
    assert text.count(old_c) == 1 and text.count(old_f) == 1
    copy = tmp_path / "sar_bug.v"
    copy.write_text("// DELIBERATE TEST BUG: a bit is kept when cmp = 0\n"
                    + text.replace(old_c, "C[trial - 4'd8] <= !cmp;")
                          .replace(old_f, "F[trial[2:0]]   <= !cmp;"))
    out = run_bench(tmp_path, copy)
    checks, failures = parse_summary(out)
    assert checks == EXPECTED_CHECKS
    assert failures > SWEEP_CHECKS // 2
    assert any(line.startswith("FAIL ideal") for line in _fails(out))


def test_bench_catches_ready_delay_one_clock_short(tmp_path):
    """Deliberate test bug: the first trial one clock early."""
    copy = patched_sar(tmp_path, "the ready delay one clock short",
                       "waited + 16'd1 >= READY_CLOCKS", "waited + 16'd2 >= READY_CLOCKS")
    out = run_bench(tmp_path, copy)
    checks, failures = parse_summary(out)
    assert checks == EXPECTED_CHECKS and failures > 0
    assert any(line.startswith("FAIL ready wait") for line in _fails(out))


def test_bench_catches_reset_not_clearing_F(tmp_path):
    """Deliberate test bug: the reset leaves the fine code."""
    copy = patched_sar(tmp_path, "the reset does not clear F",
                       "F         <= 8'd0;", "// F not cleared")
    out = run_bench(tmp_path, copy)
    checks, failures = parse_summary(out)
    assert checks == EXPECTED_CHECKS and failures > 0
    assert any(line.startswith("FAIL reset clears") for line in _fails(out))


@pytest.mark.parametrize("text", [
    "",
    "sar_tb: READY_CLOCKS = 5\n",
    "sar_tb: 13080 checks, x failures\n",
    "sar_tb: 13080 checks 0 failures\n",
    "sar_tb: 13080 checks, 0 failures, truncated\n",
    "sar_tb: 0 checks, 0 failures\n",
    "sar_tb: 5 checks, 0 failures\nsar_tb: 5 checks, 0 failures\n",
])
def test_parser_refuses_a_missing_or_garbled_summary(text):
    with pytest.raises(ValueError):
        parse_summary(text)


def test_parser_reads_the_summary():
    assert parse_summary("FAIL x\nsar_tb: 12 checks, 1 failures\n") == (12, 1)


def test_missing_iverilog_output_is_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        compile_bench(tmp_path, tmp_path / "no_such_sar.v", 5)


@pytest.mark.parametrize("ready_clocks", [4, 256])
def test_bench_images_compile(tmp_path, ready_clocks):
    image = compile_bench(tmp_path, SAR, ready_clocks)
    assert image.stat().st_size > 0


def test_product_image_compiles(tmp_path):
    out = tmp_path / "sar.vvp"
    run = subprocess.run([_tool("iverilog"), "-g2012", "-Psar.READY_CLOCKS=256",
                          "-o", str(out), str(SAR)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.is_file()


def test_an_unknown_bench_parameter_is_refused(tmp_path):
    """-P names the root module's parameter: a wrong name must not compile silently."""
    out = tmp_path / "bad.vvp"
    run = subprocess.run([_tool("iverilog"), "-g2012", "-Psar_tb.READY_CLOCK=4",
                          "-o", str(out), str(SAR), str(BENCH)], capture_output=True, text=True)
    assert run.returncode != 0
