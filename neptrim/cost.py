"""python3 -m neptrim cost RUN_FOLDER: the run cost of one signoff run, counted in Newton
iterations (architecture section 5).

Every bench deck ends with `rusage totiter traniter tranpoints time`, so each ngspice run
log ends with, among others,

    Total iterations = 3314
    Total analysis time (seconds) = 19.3572

signoff writes each run of a bench to RUN_FOLDER/spec/BENCH/POINT/run.log, POINT being
the corner or sample (tt, ff_3v6_85, tt_sample_7, tt_vdd_3.6), and each fault's runs to
RUN_FOLDER/faults/FAULT/run/spec/BENCH/POINT/run.log. The report reads every such log,
the stage being `spec` or `faults/FAULT`, and prints for each stage and bench: the runs,
the sum of their iterations, the largest run with its point, the gmin and source
steppings (ngspice's "Starting ... gmin stepping", "Go directly to gmin stepping",
"Starting source stepping") summed over the runs, ngspice's analysis time summed, and the
bench's budget of iterations a run (designs/trim/run_budget.toml) with the count of runs
over it. Then one line per flagged run: over its budget, or with any stepping. The
iterations of a deck are the same on any host and at any load; the analysis time grows
with the runs that share the machine (the same decks read 4,470 s at signoff's default -j
and 18,445 s at -j 40 on SG13G2), so it is printed and never budgeted.

Exit status: 0 when no run is flagged, 1 when a run is, 2 when the report cannot be made:
no run log at all, a log without exactly one iteration line and one analysis-time line, a
count that is not a whole number, an unknown kit or a missing or garbled budget table. A
report that cannot be made prints no table, only the error.
"""
from __future__ import annotations

import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUDGETS = ROOT / "designs" / "trim" / "run_budget.toml"

ITERATIONS = re.compile(r"^Total iterations = (.*)$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.M)
GMIN = re.compile(r"^(?:Note: )?(?:Starting (?:dynamic|true|spice3) gmin stepping"
                  r"|Go directly to gmin stepping)", re.M | re.I)
SOURCE = re.compile(r"^(?:Note: )?Starting source stepping", re.M | re.I)


class CostError(Exception):
    """A run folder or budget table that cannot be read."""


@dataclass(frozen=True)
class Run:
    stage: str        # spec, or faults/FAULT
    bench: str
    point: str        # the corner or sample: the run's folder name
    iterations: int
    seconds: float
    gmin: int         # gmin steppings started in the run
    source: int       # source steppings started in the run
    log: Path


def read_log(path: Path, stage: str, bench: str, point: str) -> Run:
    """One ngspice run log: its iterations, analysis time and steppings."""
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as exc:
        raise CostError(f"{path}: cannot be read: {exc}") from None
    found = {}
    for name, pattern in (("iteration", ITERATIONS), ("analysis-time", ANALYSIS)):
        lines = pattern.findall(text)
        if len(lines) != 1:
            raise CostError(f"{path}: {len(lines)} {name} lines ('Total iterations = N' and "
                            f"'Total analysis time (seconds) = S' once each: the deck must end "
                            f"with rusage totiter traniter tranpoints time)")
        found[name] = lines[0].strip()
    if not re.fullmatch(r"\d+", found["iteration"]):
        raise CostError(f"{path}: 'Total iterations = {found['iteration']}' is not a count")
    try:
        seconds = float(found["analysis-time"])
    except ValueError:
        raise CostError(f"{path}: 'Total analysis time (seconds) = {found['analysis-time']}' "
                        f"is not a number") from None
    if not seconds >= 0:
        raise CostError(f"{path}: analysis time {found['analysis-time']} is not a time")
    return Run(stage, bench, point, int(found["iteration"]), seconds,
               len(GMIN.findall(text)), len(SOURCE.findall(text)), path)


def find_runs(folder: Path) -> list[Run]:
    """Every bench run of a signoff run folder, spec and faults, in path order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no such folder (a signoff run's output, "
                        f"build/signoff/trim_KIT)")
    runs = []
    for log in sorted(folder.glob("**/spec/*/*/run.log")):
        rel = log.relative_to(folder).parts          # ... spec BENCH POINT run.log
        above = rel[:-4]
        if not above:
            stage = "spec"
        elif len(above) == 3 and above[0] == "faults" and above[2] == "run":
            stage = f"faults/{above[1]}"
        else:
            raise CostError(f"{log}: a run log where a signoff run writes none "
                            f"(spec/BENCH/POINT or faults/FAULT/run/spec/BENCH/POINT)")
        runs.append(read_log(log, stage, rel[-3], rel[-2]))
    if not runs:
        raise CostError(f"{folder}: no run log (spec/BENCH/POINT/run.log): no bench ran, "
                        f"or this is not a signoff run's folder")
    return runs


def kit_of(folder: Path) -> str:
    """The kit from the run folder's name: trim_KIT, or trim_KIT.sim.BENCH of signoff sim."""
    m = re.fullmatch(r"trim_([a-z0-9]+)(\.sim\.\w+)?", Path(folder).resolve().name)
    if not m:
        raise CostError(f"{folder}: the folder's name gives no kit (trim_KIT); give --kit")
    return m.group(1)


def load_budgets(kit: str, path: Path = BUDGETS) -> dict[str, int | None]:
    """{bench: iterations a run, or None where section 5 gives no number}."""
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CostError(f"{path}: no budget table") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as exc:
        raise CostError(f"{path}: garbled budget table: {exc}") from None
    if kit not in table:
        raise CostError(f"{path}: no kit '{kit}' (kits: {', '.join(sorted(table))})")
    budgets = {}
    for bench, value in table[kit].items():
        if isinstance(value, dict) and set(value) == {"none"} and str(value["none"]).strip():
            budgets[bench] = None
        elif isinstance(value, int) and not isinstance(value, bool) and value > 0:
            budgets[bench] = value
        else:
            raise CostError(f"{path}: [{kit}] {bench} = {value!r}: a count of iterations "
                            f"above 0, or {{ none = \"the reason\" }}")
    return budgets


def report(folder: Path, kit: str | None = None,
           budget_path: Path = BUDGETS) -> tuple[list[str], int]:
    """The report's lines and the number of flagged runs."""
    kit = kit or kit_of(folder)
    budgets = load_budgets(kit, budget_path)
    runs = find_runs(folder)
    unknown = sorted({r.bench for r in runs} - set(budgets))
    if unknown:
        raise CostError(f"{budget_path}: [{kit}] has no budget for bench "
                        f"{', '.join(unknown)}")
    groups: dict[tuple[str, str], list[Run]] = {}
    for r in runs:
        groups.setdefault((r.stage, r.bench), []).append(r)
    order = sorted(groups, key=lambda g: (g[0] != "spec", g))
    head = (f"{'stage':<30} {'bench':<11} {'runs':>5} {'iterations':>11} {'largest':>8} "
            f"{'at':<16} {'gmin':>5} {'source':>6} {'analysis_s':>10} {'budget':>7} {'over':>5}")
    lines = [f"cost of {folder} ({kit}): Newton iterations a run, from each run's "
             f"ngspice rusage", head]
    flagged = []
    for stage, bench in order:
        group = groups[stage, bench]
        # the largest run; of equal runs the first in path order
        top = max(group, key=lambda r: (r.iterations, -group.index(r)))
        budget = budgets[bench]
        over = [r for r in group if budget is not None and r.iterations > budget]
        lines.append(
            f"{stage:<30} {bench:<11} {len(group):>5} {sum(r.iterations for r in group):>11} "
            f"{top.iterations:>8} {top.point:<16} {sum(r.gmin for r in group):>5} "
            f"{sum(r.source for r in group):>6} {sum(r.seconds for r in group):>10.1f} "
            f"{budget if budget is not None else 'none':>7} {len(over):>5}")
        for r in group:
            why = []
            if budget is not None and r.iterations > budget:
                why.append(f"{r.iterations} iterations, over the budget of {budget}")
            if r.gmin:
                why.append(f"{r.gmin} gmin stepping{'s' * (r.gmin > 1)}")
            if r.source:
                why.append(f"{r.source} source stepping{'s' * (r.source > 1)}")
            if why:
                flagged.append(f"FLAG {r.stage} {r.bench} {r.point}: {'; '.join(why)}")
    lines.append(f"{'total':<30} {'':<11} {len(runs):>5} {sum(r.iterations for r in runs):>11} "
                 f"{'':>8} {'':<16} {sum(r.gmin for r in runs):>5} "
                 f"{sum(r.source for r in runs):>6} {sum(r.seconds for r in runs):>10.1f}")
    lines += flagged
    lines.append(f"cost ({kit}): {len(flagged)} of {len(runs)} runs flagged "
                 f"(over the budget, or gmin or source stepping)")
    return lines, len(flagged)


def run_cost(folder: Path, kit: str | None = None) -> int:
    """python -m neptrim cost: print the report, or an error and nothing else."""
    try:
        lines, flagged = report(folder, kit)
    except CostError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if flagged else 0
