"""python -m neptrim measure supply FILE: the supply bench's readings (supply.txt), read
through neptrim.cli.main in-process.

The fixtures tests/fixtures/supply/KIT_tt_3v6_supply.txt are ngspice 45 output of the
supply bench on the extracted trim block of each kit at tt and vdd = 3.6 V (signoff sim
... supply, its tt run): SKY130's is one transient (the static states held, then the
ramp), SG13G2's one DC sweep. Every other case is a file written here, row by row, in the
format that wrdata writes: a scale column, then the bench's names.
"""
import re

import pytest

from conftest import ROOT

from neptrim import cli

FIXTURES = ROOT / "tests" / "fixtures" / "supply"
VDD = 3.6
NAMES = (["v(vd)", "v(cmp)", "v(vdd)", "i(vdd)", "i(vmi)", "i(vmp)", "i(vmn)", "i(vss)"]
         + [f"v(c{k})" for k in range(6)] + [f"v(f{k})" for k in range(8)])
LINE = re.compile(r"^(\w+) = (\S+)$")
MID, ZERO = (32, 128), (0, 0)


def row(vd, cmp, idd_ua, code=MID, ivss_ua=None, scale=0.0, pin=None):
    """One row: idd split as the bench sees it (VDD 12 uA of it, IREF 1 uA, the rest from
    the outputs), the code's pins at the rails (pin = (name, volts) moves one)."""
    idd = idd_ua * 1e-6
    v = {"v(vd)": vd, "v(cmp)": cmp, "v(vdd)": VDD, "i(vdd)": -12e-6, "i(vmi)": 1e-6,
         "i(vmp)": (idd - 13e-6) / 2, "i(vmn)": (idd - 13e-6) / 2,
         "i(vss)": idd if ivss_ua is None else ivss_ua * 1e-6}
    c, f = code
    v.update({f"v(c{k})": VDD * (c >> k & 1) for k in range(6)})
    v.update({f"v(f{k})": VDD * (f >> k & 1) for k in range(8)})
    if pin:
        v[pin[0]] = pin[1]
    return f" {scale: .10e} " + "".join(f"{v[n]: .10e} " for n in NAMES)


def comparator(vd, state, up=1.6e-3, dn=-1.7e-3):
    """CMP's next state for input vd, from the last: high above up, low below dn."""
    if vd > up:
        return 1
    if vd < dn:
        return 0
    return state


def band(step=0.2e-3, span=15e-3, current=lambda vd, s: 30.0 if s else 31.0, up=1.6e-3,
         dn=-1.7e-3):
    """The two runs, +span to -span and back, in steps of `step`, CMP from comparator();
    rows as (vd, cmp, idd_ua)."""
    n = round(2 * span / step)
    vds = [span - k * step for k in range(n + 1)]
    vds += [-span + k * step for k in range(1, n + 1)]
    out, s = [], 1
    for vd in vds:
        s = comparator(vd, s, up, dn)
        out.append((vd, VDD * s, current(vd, s)))
    return out


def statics(pos=29.0, neg=31.5, code=MID):
    return [(0.05, VDD, pos, code), (-0.05, 0.0, neg, code)]


def write(tmp_path, rows, header=None):
    """supply.txt from rows: each a string, or a tuple for row()."""
    header = header or " time " + "".join(f"{n:<18}" for n in NAMES)
    text = [header] + [r if isinstance(r, str) else row(*r) for r in rows]
    path = tmp_path / "supply.txt"
    path.write_text("\n".join(text) + "\n")
    return path


def measure(capsys, path):
    status = cli.main(["measure", "supply", str(path)])
    out = capsys.readouterr()
    return status, out.out, out.err


def figures(stdout):
    found = {}
    for s in stdout.splitlines():
        m = LINE.match(s)
        assert m, f"not a `name = number` line: {s!r}"
        found[m.group(1)] = float(m.group(2))
    return found


def ok(capsys, path):
    status, out, err = measure(capsys, path)
    assert status == 0, err
    return figures(out)


def fails(capsys, path, said):
    status, out, err = measure(capsys, path)
    assert status == 2
    assert out == ""
    assert said in err, err


# --- the real files


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_real_files_read(capsys, kit):
    f = ok(capsys, FIXTURES / f"{kit}_tt_3v6_supply.txt")
    statics_ = [v for k, v in f.items() if re.match(r"idd_(zero|mid)_(pos|neg)_ua$", k)]
    # the mid code at +50 and -50 mV, the code zero at +50 mV (and at -50 mV on SG13G2)
    assert len(statics_) == {"sky130": 3, "sg13g2": 4}[kit]
    assert "idd_mid_pos_ua" in f and "idd_mid_neg_ua" in f
    assert f["idd_ua"] == max(statics_ + [f["idd_band_down_ua"], f["idd_band_up_ua"]])
    assert 2 < f["hysteresis_mv"] < 5
    assert f["max_step_mv"] <= 0.2
    assert f["band_points"] >= 300


# --- what it reads


def test_a_good_file(capsys, tmp_path):
    f = ok(capsys, write(tmp_path, statics() + band()))
    assert f["idd_ua"] == pytest.approx(31.5)
    assert f["idd_mid_pos_ua"] == pytest.approx(29.0)
    assert f["idd_mid_neg_ua"] == pytest.approx(31.5)
    assert f["idd_band_down_ua"] == pytest.approx(31.0)
    assert f["idd_band_up_ua"] == pytest.approx(31.0)
    # trip points: CMP's crossing between the two rows around it, 0.1 mV from each
    assert f["trip_dn_mv"] == pytest.approx(-1.7, abs=0.11)
    assert f["trip_up_mv"] == pytest.approx(1.6, abs=0.11)
    assert f["hysteresis_mv"] == pytest.approx(3.3, abs=0.21)
    assert f["max_step_mv"] == pytest.approx(0.2)
    assert f["edge_points"] == 0
    assert "idd_edge_peak_ua" not in f


def test_each_static_reading_is_named_by_code_and_sign(capsys, tmp_path):
    f = ok(capsys, write(tmp_path, statics(29.0, 31.5, ZERO) + statics(29.1, 31.4) + band()
                         + statics(29.2, 31.3, (63, 255)) + statics(29.3, 31.2, (5, 7))))
    assert f["idd_zero_pos_ua"] == pytest.approx(29.0)
    assert f["idd_zero_neg_ua"] == pytest.approx(31.5)
    assert f["idd_mid_pos_ua"] == pytest.approx(29.1)
    assert f["idd_full_neg_ua"] == pytest.approx(31.3)
    assert f["idd_c5f7_pos_ua"] == pytest.approx(29.3)


# unequal values in both orders wherever it picks the largest
@pytest.mark.parametrize("pos, neg", [(33.0, 31.5), (31.5, 33.0)])
def test_the_larger_static_reading_either_sign(capsys, tmp_path, pos, neg):
    f = ok(capsys, write(tmp_path, statics(pos, neg) + band()))
    assert f["idd_ua"] == pytest.approx(max(pos, neg))


@pytest.mark.parametrize("first, second", [(29.0, 32.0), (32.0, 29.0)])
def test_the_larger_of_two_static_readings_of_one_state(capsys, tmp_path, first, second):
    rows = [(0.05, VDD, first), (-0.05, 0.0, 31.5)] + band() + [(0.05, VDD, second)]
    f = ok(capsys, write(tmp_path, rows))
    assert f["idd_mid_pos_ua"] == pytest.approx(max(first, second))


def test_a_held_state_is_read_at_its_last_row(capsys, tmp_path):
    # a transient's hold: the rows before its last are the state settling, not read
    rows = [(0.05, VDD, 29.0), (-0.05, 0.0, 60.0, MID, 10.0), (-0.05, 0.0, 31.0)] + band()
    f = ok(capsys, write(tmp_path, rows))
    assert f["idd_mid_neg_ua"] == pytest.approx(31.0)
    assert f["idd_ua"] == pytest.approx(31.0)


@pytest.mark.parametrize("where", ["down", "up"])
def test_the_largest_band_point_in_either_run(capsys, tmp_path, where):
    # 45 uA at +1.4 mV, inside the band, in one run only
    rows = band()
    k = [i for i, r in enumerate(rows) if abs(r[0] - 1.4e-3) < 1e-9][0 if where == "down" else 1]
    rows[k] = (rows[k][0], rows[k][1], 45.0)
    f = ok(capsys, write(tmp_path, statics() + rows))
    assert f["idd_ua"] == pytest.approx(45.0)
    assert f[f"idd_band_{where}_ua"] == pytest.approx(45.0)
    other = "up" if where == "down" else "down"
    assert f[f"idd_band_{other}_ua"] == pytest.approx(31.0)
    assert f["idd_worst_vd_mv"] == pytest.approx(1.4)


@pytest.mark.parametrize("static, peak", [(40.0, 35.0), (35.0, 40.0)])
def test_static_against_band(capsys, tmp_path, static, peak):
    rows = band(current=lambda vd, s: peak if abs(vd) < 1e-9 else 30.0)
    f = ok(capsys, write(tmp_path, statics(29.0, static) + rows))
    assert f["idd_ua"] == pytest.approx(max(static, peak))


# U-8: a point while CMP switches is printed apart, never in idd_ua
@pytest.mark.parametrize("cmp, counted", [(0.099, True), (0.101, False),
                                          (VDD - 0.099, True), (VDD - 0.101, False)])
def test_a_point_within_0v1_of_a_rail_is_resting(capsys, tmp_path, cmp, counted):
    rows = band()
    at = 10e-3 if cmp > VDD / 2 else -10e-3     # where the comparator is high, or low
    k = [i for i, r in enumerate(rows) if abs(r[0] - at) < 1e-9][0]
    rows[k] = (rows[k][0], cmp, 44.0)
    f = ok(capsys, write(tmp_path, statics() + rows))
    if counted:
        assert f["idd_ua"] == pytest.approx(44.0)
        assert f["edge_points"] == 0
    else:
        assert f["idd_ua"] == pytest.approx(31.5)
        assert f["edge_points"] == 1
        assert f["idd_edge_peak_ua"] == pytest.approx(44.0)


def test_rows_with_a_code_pin_off_the_rails_are_not_read(capsys, tmp_path):
    rows = statics() + [(0.05, VDD, 90.0, MID, None, 0.0, ("v(c0)", 1.8))] + band()
    f = ok(capsys, write(tmp_path, rows))
    assert f["idd_ua"] == pytest.approx(31.5)


def test_rows_between_the_band_and_the_static_readings_are_not_read(capsys, tmp_path):
    rows = statics() + [(0.03, VDD, 90.0), (0.02, VDD, 90.0)] + band()
    f = ok(capsys, write(tmp_path, rows))
    assert f["idd_ua"] == pytest.approx(31.5)


# --- just past each limit


@pytest.mark.parametrize("step, good", [(0.2e-3, True), (0.2e-3 + 2e-9, False)])
def test_the_step_bound(capsys, tmp_path, step, good):
    rows = band(step=step, span=round(15e-3 / step) * step)
    path = write(tmp_path, statics() + rows)
    if good:
        assert ok(capsys, path)["max_step_mv"] == pytest.approx(0.2)
    else:
        fails(capsys, path, "over 0.2 mV")


@pytest.mark.parametrize("span, good", [(15e-3, True), (14.99e-3, False)])
def test_the_band_must_be_spanned(capsys, tmp_path, span, good):
    rows = band(step=span / 75, span=span)
    path = write(tmp_path, statics() + rows)
    if good:
        ok(capsys, path)
    else:
        fails(capsys, path, "not the whole band")


@pytest.mark.parametrize("cmp, good", [(VDD - 0.099, True), (VDD - 0.101, False)])
def test_a_static_reading_off_the_rails_fails(capsys, tmp_path, cmp, good):
    rows = [(0.05, cmp, 29.0), (-0.05, 0.0, 31.5)] + band()
    path = write(tmp_path, rows)
    if good:
        ok(capsys, path)
    else:
        fails(capsys, path, "not within 0.1 V of a rail")


@pytest.mark.parametrize("ivss, good", [(31.5 + 0.05 + 0.063 - 0.001, True),
                                        (31.5 + 0.05 + 0.063 + 0.001, False),
                                        (31.5 - 0.05 - 0.063 - 0.001, False)])
def test_a_static_reading_must_agree_with_vss(capsys, tmp_path, ivss, good):
    rows = [(0.05, VDD, 29.0), (-0.05, 0.0, 31.5, MID, ivss)] + band()
    path = write(tmp_path, rows)
    if good:
        ok(capsys, path)
    else:
        fails(capsys, path, "out of VSS")


# --- a band that is not what the bench must read


def test_no_crossing_fails(capsys, tmp_path):
    fails(capsys, write(tmp_path, statics() + band(up=20e-3, dn=-20e-3)), "0 times")


def test_two_crossings_fail(capsys, tmp_path):
    rows = band()
    k = [i for i, r in enumerate(rows) if abs(r[0] - 10e-3) < 1e-9][0]
    rows[k] = (rows[k][0], 0.0, 30.0)       # CMP low for one point far above the trip
    fails(capsys, write(tmp_path, statics() + rows), "3 times")


def test_a_reversed_comparator_fails(capsys, tmp_path):
    rows = [(vd, VDD - cmp, i) for vd, cmp, i in band()]
    fails(capsys, write(tmp_path, statics() + rows), "sense is reversed")


def test_one_run_only_fails(capsys, tmp_path):
    rows = band()[:151]
    fails(capsys, write(tmp_path, statics() + rows), "0 rising runs")


def test_no_static_reading_below_zero_fails(capsys, tmp_path):
    fails(capsys, write(tmp_path, [(0.05, VDD, 29.0)] + band()), "no static reading at vd < 0")


def test_no_static_reading_above_zero_fails(capsys, tmp_path):
    fails(capsys, write(tmp_path, [(-0.05, 0.0, 29.0)] + band()), "no static reading at vd > 0")


def test_a_current_not_above_zero_fails(capsys, tmp_path):
    rows = band()
    rows[40] = (rows[40][0], rows[40][1], -1.0)
    fails(capsys, write(tmp_path, statics() + rows), "is not above 0")


# --- missing or garbled input


def test_missing_file(capsys, tmp_path):
    fails(capsys, tmp_path / "supply.txt", "no such file")


def test_empty_file(capsys, tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("")
    fails(capsys, path, "empty file")


def test_header_without_a_name(capsys, tmp_path):
    header = " time " + " ".join(n for n in NAMES if n != "i(vmp)") + " x"
    fails(capsys, write(tmp_path, statics() + band(), header=header), "lacks i(vmp)")


def test_a_garbled_number(capsys, tmp_path):
    text = [row(*r) for r in statics() + band()]
    words = text[3].split()
    words[1] = words[1][:-1] + "x"
    text[3] = " " + " ".join(words)
    fails(capsys, write(tmp_path, text), "is not a number")


def test_a_number_that_is_not_finite(capsys, tmp_path):
    text = [row(*r) for r in statics() + band()]
    words = text[5].split()
    words[2] = "nan"
    text[5] = " " + " ".join(words)
    fails(capsys, write(tmp_path, text), "not a finite number")


def test_a_short_row(capsys, tmp_path):
    text = [row(*r) for r in statics() + band()]
    text[7] = " ".join(text[7].split()[:-1])
    fails(capsys, write(tmp_path, text), "fields, expected")


def test_header_only(capsys, tmp_path):
    fails(capsys, write(tmp_path, []), "no rows after the header")


@pytest.mark.parametrize("volts, read", [(0.9e-3, True), (1.1e-3, False),
                                         (VDD - 0.9e-3, True), (VDD - 1.1e-3, False)])
def test_a_code_pin_within_1_mv_of_a_rail_reads_that_rail(capsys, tmp_path, volts, read):
    # a static reading of 40 uA whose C0 (low at the mid code) or C5 (high) sits near a rail
    pin = "v(c0)" if volts < VDD / 2 else "v(c5)"
    rows = statics() + band() + [(0.05, VDD, 40.0, MID, None, 0.0, (pin, volts))]
    f = ok(capsys, write(tmp_path, rows))
    assert f["idd_ua"] == pytest.approx(40.0 if read else 31.5)
