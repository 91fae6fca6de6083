"""The sar bench's deck (xschem/KIT/sar_tb.sch), netlisted by scripts/netlist_xschem.sh as
make does, run in ngspice with the SAR's bench image in d_cosim and trim replaced by an
ideal one: coarse bit i sinks 2^i x 250 nA from OUTP (its complement from OUTN), fine bit
i 2^i x 2.5 x 250 nA / 256, and an ideal comparator (CMP = vdd when V(OUTP) > V(OUTN)).
A model of the search in this file, on the bench's amplifier (V(OUTP) - V(OUTN) = 128
vos_inj - 100 kOhm (I(OUTP) - I(OUTN))), gives the codes the bench must end at and the
residual it must print, for vos_inj = +9 mV and -9 mV: the bench's sense, its bit order
(d_cosim takes each vector MSB first) and its amplifier, against a hand model."""
import re
import shutil
import subprocess

import pytest

from conftest import KITS, ROOT

from neptrim import cli

SCRIPT = ROOT / "scripts" / "netlist_xschem.sh"
SAR = ROOT / "verilog" / "sar.v"
VDD = 3.3
IU = 250e-9
FU = 2.5 * IU / 256
RO = 100e3
PINS = (["IREF", "VDD", "VSS"] + [f"C{i}" for i in range(6)] + [f"F{i}" for i in range(8)]
        + ["OUTP", "OUTN", "CMP"])
LINE = re.compile(r"^(\w+) = (\S+)$")

IDEAL_TRIM = f"""* trim as ideal sinks and an ideal comparator (no hysteresis)
.subckt trim {" ".join(PINS)}
riref IREF VSS 1k
bp OUTP VSS i = ({IU} * ({" + ".join(f"{1 << i} * v(C{i})" for i in range(6))})
+ + {FU} * ({" + ".join(f"{1 << i} * v(F{i})" for i in range(8))})) / v(VDD)
bn OUTN VSS i = {IU} * 63 + {FU} * 255 - ({IU} * ({" + ".join(f"{1 << i} * v(C{i})" for i in range(6))})
+ + {FU} * ({" + ".join(f"{1 << i} * v(F{i})" for i in range(8))})) / v(VDD)
bc CMP VSS v = v(VDD) / 2 * (1 + tanh((v(OUTP) - v(OUTN)) / 1e-6))
.ends
"""


def vdiff(vos: float, c: int, f: int) -> float:
    """V(OUTP) - V(OUTN) of the bench's amplifier on the ideal trim at codes (c, f)."""
    ip = IU * c + FU * f
    i_n = IU * (63 - c) + FU * (255 - f)
    return 128 * vos - RO * (ip - i_n)


def f_hold() -> int:
    """The SAR's fine hold, the default of its parameter F_HOLD in sar.v."""
    found = re.findall(r"parameter \[7:0\]\s+F_HOLD = 8'd(\d+)", SAR.read_text())
    assert len(found) == 1, "sar.v names F_HOLD's default once"
    return int(found[0])


def search(vos: float) -> tuple[int, int]:
    """The two-level search: coarse bits with F held at F_HOLD, then fine bits from F = 0;
    a bit is kept when V(OUTP) > V(OUTN) with it set."""
    c = f = 0
    for b in range(5, -1, -1):
        if vdiff(vos, c | 1 << b, f_hold()) > 0:
            c |= 1 << b
    for b in range(7, -1, -1):
        if vdiff(vos, c, f | 1 << b) > 0:
            f |= 1 << b
    return c, f


def in_range(c: int, f: int) -> bool:
    """The measurement's rails: C = 0, C = 63, F = 0 and F = 255 fail."""
    return 0 < c < 63 and 0 < f < 255


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The deck per kit, netlisted once, and the bench image; never skipped."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    found = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(kit)
        r = subprocess.run(["bash", str(SCRIPT), "sar_tb", str(out), kit], capture_output=True,
                           text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        found[kit] = (out / "sar_tb.spice").read_text()
    image = tmp_path_factory.mktemp("image") / "sar_bench"
    r = subprocess.run(["iverilog", "-g2005", "-Psar.READY_CLOCKS=4", "-o", str(image), str(SAR)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    found["image"] = image
    return found


def top(deck: str) -> str:
    return deck.split("**.ends")[0]


def test_the_deck_runs_the_bench_image_and_reads_vos_inj_from_signoff(decks):
    for kit in KITS:
        deck = top(decks[kit])
        assert re.findall(r'sim_args=\["\$ROOT/build/verilog/sar_bench"\]', deck)
        # one vos_inj a run, as the rows' at gives it: signoff's parameter, no default
        assert re.findall(r"^VOS VOS GND \{vos_inj\}$", deck, re.M)
        assert not re.findall(r"^\.param vos_inj", deck, re.M | re.I)
        assert re.findall(r"^rusage totiter traniter tranpoints time$", deck, re.M)
        assert re.findall(r"^wrdata sar_end\.txt vdiff_v c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 "
                          r"f6 f7 cmp done vdd_v$", deck, re.M)


def test_the_model_ends_inside_the_fine_range():
    for vos in (9e-3, -9e-3):
        c, f = search(vos)
        assert in_range(c, f)
        assert 0 <= vdiff(vos, c, f) < 2 * RO * FU


def test_the_model_range_ends_near_11p9_and_minus_12p3_mv():
    """With the hold the coarse range ends where the C = 63 trial at F_HOLD is kept."""
    top = RO * (IU * 63 + FU * (2 * f_hold() - 255)) / 128
    bottom = RO * (IU * (2 - 63) + FU * (2 * f_hold() - 255)) / 128
    assert 11.9e-3 < top < 12.0e-3
    assert -12.4e-3 < bottom < -12.2e-3
    assert in_range(*search(11.9e-3)) and search(12.0e-3)[0] == 63
    assert in_range(*search(-12.2e-3)) and search(-12.4e-3)[0] == 0


def test_the_deck_holds_the_reset_state_at_the_operating_point(decks):
    """The bits forced high until the reset has set them are those of C = 32 and
    F = F_HOLD, and no others."""
    held = {f"c{k}" for k in range(6) if 32 >> k & 1}
    held |= {f"f{k}" for k in range(8) if f_hold() >> k & 1}
    for kit in KITS:
        deck = top(decks[kit])
        forced = set(re.findall(r"^aheld_(\w+) \[\1_s init_d\] \1_d held_or$", deck, re.M))
        assert forced == held, kit
        sar_line = re.findall(r"^asar .*$", deck, re.M)
        assert len(sar_line) == 1
        for pin in held:
            outputs = re.split(r"[\[\] ]+", sar_line[0])
            assert f"{pin}_s" in outputs and f"{pin}_d" not in outputs
        assert re.findall(r"^VINIT INIT GND pwl\(0 'vdd' 2u 'vdd' 2\.1u 0\)$", deck, re.M)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("vos", [9e-3, -9e-3, 11.9e-3, 12.0e-3, -12.2e-3, -12.4e-3])
def test_the_bench_on_an_ideal_trim_ends_where_the_model_does(decks, kit, vos, tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = top(decks[kit]).replace("$ROOT/build/verilog/sar_bench", str(decks["image"]))
    # the kit's own options and no kit models: the ideal trim needs none
    text = "\n".join([deck, f".param vdd={VDD}", f".param vos_inj={vos!r}", IDEAL_TRIM, ".end"])
    (tmp_path / "deck.cir").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    c, f = search(vos)
    status = cli.main(["measure", "sar", str(tmp_path / "sar_end.txt")])
    out = capsys.readouterr()
    if not in_range(c, f):
        # past the coarse range's end: a rail, which the measurement fails
        assert status == 1 and out.out == "", out
        assert "the search ended at a rail" in out.err
        return
    assert status == 0, out.err
    v = {LINE.match(s).group(1): float(LINE.match(s).group(2)) for s in out.out.splitlines()}
    assert (v["coarse_code"], v["fine_code"]) == (c, f)
    assert v["vdiff_mv"] == pytest.approx(vdiff(vos, c, f) * 1e3, rel=1e-3, abs=1e-3)
    assert v["residual_uv"] == pytest.approx(abs(vdiff(vos, c, f)) / 128 * 1e6, rel=1e-3,
                                             abs=1e-2)
    assert v["cmp_final"] == (1 if vdiff(vos, c, f) > 0 else 0)
