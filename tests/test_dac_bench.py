"""The dac benches' decks (xschem/KIT/dac_coarse_tb.sch, dac_fine_tb.sch), netlisted by
scripts/netlist_xschem.sh as make does, run in ngspice without the kit:

- their code sources alone over the bench's sweep, 16 points a code, read at the pins of
  the DUT line: the codes walk in Gray order, one bit a point (architecture section 5):
  dac_coarse at point k gives C = gray(k) = k ^ (k >> 1), F = 0; dac_fine at point k < 256
  gives C = 0, F = gray(k), and at point 256 C = 63, F = 0; the read-back sources (CCODE,
  FCODE) give the code at the pins; between codes every pin stays within the rails;
- the whole deck, control block and all, with trim replaced by ideal current sinks (250 nA
  a coarse code, 2.5 x 250 nA / 256 a fine code), measured as signoff's post commands do;
  and with sinks whose bits weigh unequally, against the same currents written in binary
  order by the test: the Gray deck gives the figures of the binary order.
"""
import re
import shutil
import subprocess

import pytest

from conftest import KITS, ROOT

from neptrim import cli

SCRIPT = ROOT / "scripts" / "netlist_xschem.sh"
VDD = 3.3
IU = 250e-9
FU = 2.5 * IU / 256
PINS = (["IREF", "VDD", "VSS"] + [f"C{i}" for i in range(6)] + [f"F{i}" for i in range(8)]
        + ["OUTP", "OUTN", "CMP"])
LINE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Each bench's deck per kit, netlisted once; netlisting must work, never skipped."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    found = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(kit)
        for bench in ("dac_coarse_tb", "dac_fine_tb"):
            r = subprocess.run(["bash", str(SCRIPT), bench, str(out), kit], capture_output=True,
                               text=True)
            assert r.returncode == 0, r.stdout + r.stderr
            found[kit, bench] = (out / f"{bench}.spice").read_text()
    return found


def top(deck: str) -> list[str]:
    """The deck's top level, continuation lines joined, up to the end of its control block."""
    lines = deck.split("**.ends")[0].splitlines()
    joined = []
    for s in lines:
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        else:
            joined.append(s)
    return joined


def dut_nets(deck: str) -> dict[str, str]:
    """Each trim pin's net on the DUT line, in the order of the netlist's .subckt trim."""
    pins = re.search(r"^\.subckt trim (.*)$", deck, re.M).group(1).split()
    assert pins == PINS
    dut = [s.split() for s in top(deck) if s.startswith("XDUT ")]
    assert len(dut) == 1 and dut[0][-1] == "trim", dut
    return dict(zip(pins, dut[0][1:-1]))


def sweep(deck: str) -> tuple[int, float, int]:
    """The bench's dc line (last point, step) and its points a code."""
    m = re.findall(r"^dc VCODE 0 (\d+) (\S+)$", deck, re.M)
    assert len(m) == 1, "the bench's one dc line"
    last, step = int(m[0][0]), float(m[0][1])
    per = round(1 / step)
    assert per * step == 1
    assert re.findall(r"^let per = (\d+)$", deck, re.M) == [str(per)]
    # a DC sweep, no transient staircase: 257 codes as a staircase took 19 times the
    # iterations on SKY130 (fourth review, U-5)
    assert not re.findall(r"^tran\b", deck, re.M | re.I)
    return last, step, per


def ngspice(text: str, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.cir").write_text(text)
    return subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                          text=True)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench, last", [("dac_coarse_tb", 63), ("dac_fine_tb", 256)])
def test_the_bit_sources_decode_the_sweep(decks, kit, bench, last, tmp_path):
    deck = decks[kit, bench]
    assert sweep(deck)[0] == last
    per = 16    # finer than the bench's, a step exact in binary: the ramps between codes
    nets = dut_nets(deck)
    sources = [s for s in top(deck) if re.match(r"^(V|B)\w* ", s) and not s.startswith("VCODE")]
    assert any(s.startswith("B") for s in sources)
    probed = sorted({nets[p] for p in PINS[3:17]})
    assert "GND" not in probed and "0" not in probed
    text = "\n".join(["* the bench's sources", f".param vdd={VDD}", "VCODE CODE 0 0", *sources,
                      ".control", "set num_threads=1", f"dc VCODE 0 {last} {1 / per}",
                      "set wr_singlescale", "set wr_vecnames",
                      "wrdata bits.txt " + " ".join(f"v({n})" for n in probed) + " v(ccode)"
                      + " v(fcode)" * (bench == "dac_fine_tb"), ".endc", ".end"])
    run = ngspice(text, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in (tmp_path / "bits.txt").read_text().splitlines()]
    header, rows = rows[0], [[float(v) for v in r] for r in rows[1:]]
    assert len(rows) == last * per + 1
    col = {h.lower(): i for i, h in enumerate(header)}

    def pin(row, p):
        return row[col[f"v({nets[p].lower()})"]]

    for k, row in enumerate(rows):
        assert all(-1e-9 <= pin(row, p) <= VDD + 1e-9 for p in PINS[3:17]), (k, row)
        if k % per:
            continue
        point = k // per
        assert row[0] == pytest.approx(point)
        assert all(pin(row, p) in (0.0, VDD) for p in PINS[3:17]), point
        c = sum(round(pin(row, f"C{i}") / VDD) << i for i in range(6))
        f = sum(round(pin(row, f"F{i}") / VDD) << i for i in range(8))
        gray = point ^ (point >> 1)
        if bench == "dac_coarse_tb":
            assert (c, f) == (gray, 0), point
            assert row[col["v(ccode)"]] == pytest.approx(c, abs=1e-9)
        else:
            assert (c, f) == ((0, gray) if point < 256 else (63, 0)), point
            assert row[col["v(fcode)"]] == pytest.approx(f, abs=1e-9)
            assert row[col["v(ccode)"]] == pytest.approx(c, abs=1e-9)
        if point:
            # one bit a point between the fine codes and between the coarse codes; the last
            # point of dac_fine turns F7 off and the coarse pins on
            flips = bin((c ^ last_c) | (f ^ last_f) << 6).count("1")
            assert flips == (7 if point == 256 else 1), point
        last_c, last_f = c, f


IDEAL_TRIM = """* trim as ideal sinks: OUTP iu a coarse code plus fu a fine code, OUTN the complement
.subckt trim {pins}
riref IREF VSS 1k
rcmp CMP VSS 1meg
bp OUTP VSS i = ({iu} * ({c}) + {fu} * ({f})) / v(VDD)
bn OUTN VSS i = {iu} * 63 + {fu} * 255 - ({iu} * ({c}) + {fu} * ({f})) / v(VDD)
.ends
"""


def ideal(deck: str, wc=tuple(1 << i for i in range(6)), wf=tuple(1 << i for i in range(8))) -> str:
    """The bench's top level, control block and all, on an ideal trim whose coarse bit i
    sinks wc[i] iu and fine bit i wf[i] fu (binary weights unless given)."""
    c = " + ".join(f"{w!r} * v(C{i})" for i, w in enumerate(wc))
    f = " + ".join(f"{w!r} * v(F{i})" for i, w in enumerate(wf))
    trim = IDEAL_TRIM.format(pins=" ".join(PINS), iu=IU, fu=FU, c=c, f=f)
    return "\n".join(top(deck) + [f".param vdd={VDD}", trim, ".end"])


def values(argv, capsys) -> dict[str, float]:
    assert cli.main(argv) == 0
    out = capsys.readouterr()
    assert out.err == ""
    lines = out.out.splitlines()
    assert all(LINE.match(s) for s in lines), out.out
    return {LINE.match(s).group(1): float(LINE.match(s).group(2)) for s in lines}


@pytest.mark.parametrize("kit", KITS)
def test_coarse_deck_on_an_ideal_trim(decks, kit, tmp_path, capsys):
    run = ngspice(ideal(decks[kit, "dac_coarse_tb"]), tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(p.name for p in tmp_path.glob("*.txt")) == ["dac_coarse.txt"]
    lines = (tmp_path / "dac_coarse.txt").read_text().splitlines()
    assert lines[0].split() == ["coarse_code", "i(vop)", "i(von)"]
    assert [float(s.split()[0]) for s in lines[1:]] == [k ^ (k >> 1) for k in range(64)]
    v = values(["measure", "dac", "--coarse", str(tmp_path / "dac_coarse.txt")], capsys)
    assert list(v) == ["coarse_dnl_lsb", "coarse_lsb_na", "coarse_fs_ua", "coarse_dnl_code"]
    assert v["coarse_dnl_lsb"] < 1e-4
    assert v["coarse_lsb_na"] == pytest.approx(250, rel=1e-5)
    assert v["coarse_fs_ua"] == pytest.approx(15.75, rel=1e-5)


@pytest.mark.parametrize("kit", KITS)
def test_fine_deck_on_an_ideal_trim(decks, kit, tmp_path, capsys):
    run = ngspice(ideal(decks[kit, "dac_fine_tb"]), tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(p.name for p in tmp_path.glob("*.txt")) == ["dac_ends.txt", "dac_fine.txt"]
    fine = (tmp_path / "dac_fine.txt").read_text().splitlines()
    assert fine[0].split() == ["fine_code", "i(vop)", "i(von)"]
    assert [float(s.split()[0]) for s in fine[1:]] == [k ^ (k >> 1) for k in range(256)]
    ends = [s.split() for s in (tmp_path / "dac_ends.txt").read_text().splitlines()]
    assert ends[0] == ["coarse_code", "i(vop)", "i(von)"]
    assert [float(e[0]) for e in ends[1:]] == [0, 63]
    # a deck with .options rshunt (SG13G2's) leaks V(OUTP) / rshunt through VOP as well;
    # VOP holds OUTP at VCM less its value
    m = re.search(r"^\.options rshunt=(\S+)", decks[kit, "dac_fine_tb"], re.M)
    vop = float(re.search(r"^VOP VCM OUTP (\S+)$", decks[kit, "dac_fine_tb"], re.M).group(1))
    leak = (VDD / 2 - vop) / float(m.group(1)) if m else 0.0
    assert [float(e[1]) for e in ends[1:]] == pytest.approx([leak, 63 * IU + leak], abs=1e-14)
    v = values(["measure", "dac", "--fine", str(tmp_path / "dac_fine.txt"),
                "--ends", str(tmp_path / "dac_ends.txt")], capsys)
    assert list(v) == ["fine_nonpositive_steps", "fine_min_step_na", "fine_min_step_code",
                       "fine_lsb_na", "fine_fs_coarse_lsb", "fine_msb_step_lsb"]
    assert v["fine_nonpositive_steps"] == 0
    assert v["fine_lsb_na"] == pytest.approx(FU * 1e9, rel=1e-5)
    assert v["fine_min_step_na"] == pytest.approx(FU * 1e9, rel=1e-4)
    assert v["fine_fs_coarse_lsb"] == pytest.approx(255 * FU / IU, rel=1e-5)
    assert v["fine_msb_step_lsb"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", ["dac_coarse_tb", "dac_fine_tb"])
def test_the_outputs_hold_the_comparator_out_of_its_band(decks, kit, bench):
    """OUTP and OUTN sit 10 mV either side of VCM: the comparator inside trim is held in
    one state, far past its trip points (a few mV), with the common mode at VCM."""
    deck = decks[kit, bench]
    vop = float(re.search(r"^VOP VCM OUTP (\S+)$", deck, re.M).group(1))
    von = float(re.search(r"^VON VCM OUTN (\S+)$", deck, re.M).group(1))
    # V(OUTP) = VCM - vop, V(OUTN) = VCM - von
    assert (-vop) - (-von) == pytest.approx(0.02)
    assert vop + von == pytest.approx(0.0)


# bit weights off binary by up to 5 % (coarse) and 1 % (fine): steps that differ, so that a
# point measured under another code would change the figures
WC = tuple((1 << i) * (1 + 0.02 * (i - 2.5)) for i in range(6))
WF = tuple((1 << i) * (1 + 0.003 * (i - 3.5)) for i in range(8))


def binary_file(path, scale, codes, current, leak=0.0):
    """A file as the decks write it, its codes in binary order: scale, i(vop), i(von)."""
    rows = [f" {scale:<16}i(vop)          i(von)          "]
    rows += [f" {k:.8e}  {current(k) + leak:.8e}  {0.0:.8e}" for k in codes]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("kit", KITS)
def test_the_gray_coarse_deck_gives_the_binary_figures(decks, kit, tmp_path, capsys):
    run = ngspice(ideal(decks[kit, "dac_coarse_tb"], wc=WC), tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = (tmp_path / "dac_coarse.txt").read_text().splitlines()
    assert [float(s.split()[0]) for s in lines[1:]] == [k ^ (k >> 1) for k in range(64)]
    gray = values(["measure", "dac", "--coarse", str(tmp_path / "dac_coarse.txt")], capsys)
    m = re.search(r"^\.options rshunt=(\S+)", decks[kit, "dac_coarse_tb"], re.M)
    leak = (VDD / 2 + 0.01) / float(m.group(1)) if m else 0.0
    binary_file(tmp_path / "binary.txt", "coarse_code", range(64),
                lambda k: IU * sum(w for i, w in enumerate(WC) if k >> i & 1), leak)
    binary = values(["measure", "dac", "--coarse", str(tmp_path / "binary.txt")], capsys)
    assert binary["coarse_dnl_lsb"] > 0.05       # the weights show in the figures
    assert gray["coarse_dnl_code"] == binary["coarse_dnl_code"]
    for name in ("coarse_dnl_lsb", "coarse_lsb_na", "coarse_fs_ua"):
        assert gray[name] == pytest.approx(binary[name], rel=1e-5), name


@pytest.mark.parametrize("kit", KITS)
def test_the_gray_fine_deck_gives_the_binary_figures(decks, kit, tmp_path, capsys):
    run = ngspice(ideal(decks[kit, "dac_fine_tb"], wc=WC, wf=WF), tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    fine = (tmp_path / "dac_fine.txt").read_text().splitlines()
    assert [float(s.split()[0]) for s in fine[1:]] == [k ^ (k >> 1) for k in range(256)]
    ends = str(tmp_path / "dac_ends.txt")
    gray = values(["measure", "dac", "--fine", str(tmp_path / "dac_fine.txt"), "--ends", ends],
                  capsys)
    binary_file(tmp_path / "binary.txt", "fine_code", range(256),
                lambda k: FU * sum(w for i, w in enumerate(WF) if k >> i & 1))
    binary = values(["measure", "dac", "--fine", str(tmp_path / "binary.txt"), "--ends", ends],
                    capsys)
    assert binary["fine_msb_step_lsb"] != pytest.approx(1, abs=0.01)   # the weights show
    assert gray["fine_min_step_code"] == binary["fine_min_step_code"]
    assert gray["fine_nonpositive_steps"] == binary["fine_nonpositive_steps"]
    for name in ("fine_min_step_na", "fine_lsb_na", "fine_fs_coarse_lsb", "fine_msb_step_lsb"):
        assert gray[name] == pytest.approx(binary[name], rel=1e-5), name
