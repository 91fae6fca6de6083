#!/usr/bin/env python3
"""The sar bench's V(OUTP) - V(OUTN) at the end of the search, computed a second way: from
the dac benches' currents at the search's final codes and the bench amplifier's equation.

    python3 scripts/check_residual.py --sar SAR_END --coarse DAC_COARSE --fine DAC_FINE
        --vos VOLTS [--ro 100e3] [--gain 128] [--tol-mv 10]

SAR_END is the sar bench's sar_end.txt, read by neptrim.measure_sar (its format and its
pin rules; the search's own verdict, done and rails, is not applied: the equation holds
at whatever codes the pins hold). DAC_COARSE and DAC_FINE are the dac benches'
dac_coarse.txt (codes 0..63, F = 0) and dac_fine.txt (codes 0..255, C = 0), read by
neptrim.measure.read_sweep (header, one row a code, sorted by code), each column on its
own: i(vop) and i(von), the currents the DAC sinks from OUTP and OUTN. At the final codes
C and F, the coarse sweep already holds the fine ladder at F = 0, so

    Ip = Ic_p(C) + If_p(F) - If_p(0)         In = Ic_n(C) + If_n(F) - If_n(0)
    predicted V(OUTP) - V(OUTN) = gain * vos - ro * (Ip - In)

the sar bench's amplifier: each output a source at VCM +- gain/2 * vos behind ro. It
prints predicted_vdiff_mv, bench_vdiff_mv (the sar file's vdiff_v), difference_mv (bench
minus predicted) and difference_input_uv (the difference / gain), and exits 1 when
|difference| is above --tol-mv.

The default tolerance, 10 mV at the outputs (78 uV at the input), against the SKY130 tt
files in tests/fixtures/residual (C = 55, F = 93, vos = +9 mV, ro * (Ip - In) = 1.157 V):
- a factor of 2 in ro or in the DAC's currents moves the prediction by 0.58 V or more;
- vos of the wrong sign moves it by 2 * gain * vos = 2.30 V, Ip - In of the wrong sense
  by 2 * ro * (Ip - In) = 2.31 V;
- a coarse code read one off moves Ip - In by 500 nA (the LSB leaves OUTN for OUTP),
  50 mV at ro = 100 kOhm, whatever vos;
- a fine code read one off moves it by 4.7 nA next to F = 93 (4.9 nA on average over
  the sweep), 0.47 mV: not caught.
The first two scale with gain * vos: they are caught while gain * |vos| / 2 is above the
tolerance, |vos| above 0.16 mV at the defaults.
Measured: on the sar runs of `signoff sim` and the dac files of a signoff run of the same
sources, at tt, the two agree within 0.004 mV at the outputs on SKY130 and 0.006 mV on
SG13G2 (+9 and -9 mV; "Residual offset: the search on the extracted trim"). On the
prototype files of the tests (SKY130, tt, +9 mV) they are 3.29 mV apart (25.7 uV at the
input): there the dac files came from the d945a9f layout and the sar run from a later
extraction of the shielded layout, and the sar run's I(OUTP) read 32.7 nA below the dac
benches'; that gap was not traced further. The tolerance is three times it.

Exit 0 within the tolerance, 1 above it, 2 when an input cannot be read (a file missing,
empty or garbled, a code missing or repeated in a dac file, a pin at neither rail in the
sar file) or an option is not a finite number (ro and gain above 0, tol-mv not below 0);
the lines are printed only when every input has been read.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from neptrim.measure import COARSE, FINE, MeasureError, Part, read_sweep  # noqa: E402
from neptrim.measure_sar import read_end  # noqa: E402


def currents(path: Path, part: Part) -> tuple[list[float], list[float]]:
    """(i(vop), i(von)) of each of the part's codes, in A."""
    return (read_sweep(path, replace(part, output="i(vop)")),
            read_sweep(path, replace(part, output="i(von)")))


def predict(coarse: Path, fine: Path, c: int, f: int, vos: float, ro: float,
            gain: float) -> float:
    """The predicted V(OUTP) - V(OUTN) in V at codes C and F."""
    cp, cn = currents(coarse, COARSE)
    fp, fn = currents(fine, FINE)
    ip = cp[c] + fp[f] - fp[0]
    i_n = cn[c] + fn[f] - fn[0]
    return gain * vos - ro * (ip - i_n)


def number(low: float | None = None, above: bool = True):
    """An argparse type: a finite number, above (or not below) low when low is given."""
    def parse(text: str) -> float:
        try:
            x = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
        if not math.isfinite(x):
            raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
        if low is not None and (x <= low if above else x < low):
            raise argparse.ArgumentTypeError(
                f"{text} is not {'above' if above else 'at or above'} {low:g}")
        return x
    return parse


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="check_residual.py",
                                 description="the sar bench's V(OUTP) - V(OUTN) against the "
                                             "dac benches' currents at its final codes")
    ap.add_argument("--sar", required=True, type=Path, help="the sar bench's sar_end.txt")
    ap.add_argument("--coarse", required=True, type=Path, help="the dac_coarse bench's sweep")
    ap.add_argument("--fine", required=True, type=Path, help="the dac_fine bench's sweep")
    ap.add_argument("--vos", required=True, type=number(), help="vos_inj of the sar run, V")
    ap.add_argument("--ro", type=number(0.0), default=100e3,
                    help="the amplifier's output resistance, Ohm (default 100e3)")
    ap.add_argument("--gain", type=number(0.0), default=128.0,
                    help="the amplifier's V(OUTP) - V(OUTN) per V of vos (default 128)")
    ap.add_argument("--tol-mv", type=number(0.0, above=False), default=10.0,
                    help="largest |bench - predicted| at the outputs, mV (default 10)")
    args = ap.parse_args(argv)
    try:
        end = read_end(args.sar)
        predicted = predict(args.coarse, args.fine, end.coarse_code, end.fine_code,
                            args.vos, args.ro, args.gain)
    except MeasureError as exc:
        print(f"check_residual: error: {exc}", file=sys.stderr)
        return 2
    difference = end.vdiff - predicted
    print(f"predicted_vdiff_mv = {predicted * 1e3:.6g}")
    print(f"bench_vdiff_mv = {end.vdiff * 1e3:.6g}")
    print(f"difference_mv = {difference * 1e3:.6g}")
    print(f"difference_input_uv = {difference / args.gain * 1e6:.6g}")
    if abs(difference) * 1e3 > args.tol_mv:
        print(f"check_residual: |difference| {abs(difference) * 1e3:.6g} mV at C = "
              f"{end.coarse_code}, F = {end.fine_code} is above the tolerance of "
              f"{args.tol_mv:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
