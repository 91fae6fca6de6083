"""sar.v on its Icarus bench (verilog/tb/sar_tb.v), and deliberate test bugs the bench must
catch. Without iverilog these tests fail; they do not skip."""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

SAR = ROOT / "verilog" / "sar.v"
BENCH = ROOT / "verilog" / "tb" / "sar_tb.v"

# one check a target, 64 coarse x 102 fine targets
SWEEP_CHECKS = 64 * 102
FOLLOW_CHECKS = 8   # reset state, wait, first trial, coarse hold, first fine trial,
                    # done not early, done edge, codes
EXPECTED_CHECKS = (
    2 * SWEEP_CHECKS        # ideal and hysteresis comparator
    + 2                     # ideal, X = 0 and over the top
    + 2                     # coarse top, 1 under and 1 over
    + 8 * 2                 # one coarse decision wrong, 8 cases, placement and end
    + 2                     # T-7, band end and its F
    + 2                     # T-7 at the design's widest band, the same
    + FOLLOW_CHECKS         # ready delay
    + 8                     # done holds over 8 clocks
    + 3 + FOLLOW_CHECKS     # reset in the coarse search: point, to hold, held; after it
    + 3 + FOLLOW_CHECKS     # reset in the fine search, the same
)

# hysteresis ends at F = 0. The coarse range starts at X = 10 F_HOLD - H/2 = 190 units
# (c = 0, f <= 18 below it). Below it the fine search takes X itself and drops every trial
# when X <= 10 + H/2, so c = 0 and f <= 15 end at F = 0.
HYST_IN_RANGE = SWEEP_CHECKS - 19
HYST_F0_BELOW = 16

# T-7 ends at F = 15 (r = 140 units). The comparator keeps its state inside the band, so
# the fine trials at F = 32 and 16 (r = -30 and 130) drop and F is 13 to 44 for a coarse
# residue of 290 units, not 22 or above. The bench's band of 300 units is 14.6 mV at the
# outputs, three times the design's widest; at 100 units (5 mV) the same case reaches
# F >= 22 (T-7 design band).
T7_MISS = "FAIL T-7 band end F:"

SUMMARY = re.compile(r"^sar_tb: (\d+) checks, (\d+) failures$", re.MULTILINE)
F0_ENDS = re.compile(r"^sar_tb: hysteresis: (\d+) of (\d+) ends at F = 0$", re.MULTILINE)
F0_IN_RANGE = re.compile(r"^sar_tb: hysteresis in the coarse range: (\d+) of (\d+) ends at F = 0$",
                         re.MULTILINE)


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


def compile_bench(tmp_path, sar, ready_clocks, name="sar_tb.vvp", f_hold=None):
    out = tmp_path / name
    params = [f"-Psar_tb.READY_CLOCKS={ready_clocks}"]
    if f_hold is not None:
        params.append(f"-Psar_tb.F_HOLD={f_hold}")
    run = subprocess.run([_tool("iverilog"), "-g2012", *params,
                          "-o", str(out), str(sar), str(BENCH)],
                         capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        raise RuntimeError(f"iverilog failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    return out


def run_bench(tmp_path, sar=SAR, ready_clocks=5, f_hold=None):
    image = compile_bench(tmp_path, sar, ready_clocks, f_hold=f_hold)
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


def _caught(out, prefix):
    checks, failures = parse_summary(out)
    assert checks == EXPECTED_CHECKS and failures > 0
    assert any(line.startswith(prefix) for line in _fails(out)), "\n".join(_fails(out)[:20])


@pytest.fixture(scope="module", params=[5, 256])
def bench_out(request, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp(f"sar_tb_{request.param}")
    return request.param, run_bench(tmp_path, ready_clocks=request.param)


def test_sar_passes_the_bench(bench_out):
    # the T-7 miss is listed on its own below
    ready_clocks, out = bench_out
    assert f"sar_tb: READY_CLOCKS = {ready_clocks}, F_HOLD = 34" in out
    checks, failures = parse_summary(out)
    fails = _fails(out)
    assert checks == EXPECTED_CHECKS and failures == len(fails)
    assert [line for line in fails if not line.startswith(T7_MISS)] == []
    assert tuple(map(int, F0_ENDS.search(out).groups())) == (HYST_F0_BELOW, SWEEP_CHECKS)
    assert tuple(map(int, F0_IN_RANGE.search(out).groups())) == (0, HYST_IN_RANGE)


@pytest.mark.xfail(strict=True, reason="listed miss: with the bench's band of 300 units (15 mV at "
                   "the outputs, three times the design's widest) T-7 ends at F = 15, r = 140 "
                   "units, not F >= 22: the comparator keeps its state inside the band and drops "
                   "the F = 32 and 16 trials")
def test_t7_band_end_reaches_f22(bench_out):
    _, out = bench_out
    assert "sar_tb: T-7 band end: C=3 " in out
    assert not [line for line in _fails(out) if line.startswith(T7_MISS)]


def test_t7_at_the_design_band_reaches_f22(bench_out):
    _, out = bench_out
    found = re.findall(r"^sar_tb: T-7 design band end: C=3 F=(\d+) r=", out, re.M)
    assert len(found) == 1 and int(found[0]) >= 22
    assert not [line for line in _fails(out) if line.startswith("FAIL T-7 design")]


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
    _caught(out, "FAIL ideal")
    assert parse_summary(out)[1] > SWEEP_CHECKS // 2


def test_bench_catches_ready_delay_one_clock_short(tmp_path):
    """Deliberate test bug: the first trial one clock early."""
    # the first trial's code is the held code, so the miss shows on edge N
    copy = patched_sar(tmp_path, "the ready delay one clock short",
                       "waited + 16'd1 >= READY_CLOCKS", "waited + 16'd2 >= READY_CLOCKS")
    _caught(run_bench(tmp_path, copy), "FAIL ready first trial")


def test_bench_catches_reset_not_setting_the_hold(tmp_path):
    """Deliberate test bug: the reset clears F instead of setting it to the hold."""
    copy = patched_sar(tmp_path, "the reset sets F to 0, not to the hold",
                       "            C         <= C_HOLD;\n            F         <= F_HOLD;\n"
                       "            done",
                       "            C         <= C_HOLD;\n            F         <= 8'd0;\n"
                       "            done")
    out = run_bench(tmp_path, copy)
    _caught(out, "FAIL ready reset state")
    _caught(out, "FAIL fine reset to hold")


def test_bench_catches_fine_search_not_from_scratch(tmp_path):
    """Deliberate test bug: the hold is left in F for the fine search."""
    copy = patched_sar(tmp_path, "the hold is left in F when F7 is put on trial",
                       "F     <= 8'b1000_0000;", "F[7]  <= 1'b1;")
    _caught(run_bench(tmp_path, copy), "FAIL ready first fine trial")


def test_bench_catches_no_hold_in_the_coarse_search(tmp_path):
    """Deliberate test bug: the SAR run with F_HOLD = 0 through the bench's parameter."""
    # set through the bench: a patched SAR meets the correction checks, its targets being
    # placed from the bench's hold
    out = run_bench(tmp_path, f_hold=0)
    assert "sar_tb: READY_CLOCKS = 5, F_HOLD = 0" in out
    _caught(out, "FAIL C[0] kept wrongly by 0.3 LSB end")
    _caught(out, "FAIL C[3] kept wrongly by 0.3 LSB end")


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
