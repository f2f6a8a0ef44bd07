# ==============================================================================
# budget.py              Core-minutes of the benches and fault reruns
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

# Every bench deck prints ngspice's analysis time before each reset and at the
# end of its control block. The analysis time leaves out the loading of the
# netlist and the models, about 1 s of a run on the extracted top cell.
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)

# Core-minutes that the benches and fault reruns may take (DR11). The sum
# is printed against it and gates nothing, because ngspice's analysis time
# grows when other runs share the cores' caches: the same benches read about
# a third higher on 8 busy cores than alone.
BUDGET = 90.0


class BudgetError(RuntimeError):
    pass


def run_seconds(log):
    """Analysis seconds of one ngspice run from its log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {log} ({error.strerror})") from None
    found = ANALYSIS.findall(text)
    if not found:
        raise BudgetError(f"{log} prints no analysis time")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BudgetError(f"{log} prints an analysis time that is no number") from None
    if any(not value >= 0 for value in values):
        raise BudgetError(f"{log} prints a negative analysis time")
    return sum(values)


def groups(run):
    """(name, run logs) of each bench of the run and of each fault's reruns."""
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise BudgetError(f"no bench runs in {spec}")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        found.append((bench.name, sorted(bench.glob("*/run.log"))))
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            logs = sorted(fault.glob("run/spec/*/*/run.log"))
            if logs:
                found.append((f"fault {fault.name}", logs))
    for name, logs in found:
        if not logs:
            raise BudgetError(f"the bench {name} has no run logs in {spec / name}")
    return found


def table(run):
    """(name, runs, core-minutes) of every group, and the total."""
    rows = [(name, len(logs), sum(run_seconds(log) for log in logs) / 60)
            for name, logs in groups(run)]
    return rows, sum(minutes for _, _, minutes in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lysro.checks.budget")
    parser.add_argument("runs", type=Path, nargs="+", metavar="run",
                        help="signoff's folder of one run, build/signoff/NAME")
    args = parser.parse_args(argv)
    tables = []
    try:
        for run in args.runs:
            tables.append((run, *table(run)))
    except BudgetError as error:
        print(f"BUDGET FAIL: {error}")
        return 1

    total = sum(minutes for _, _, minutes in tables)
    for run, rows, minutes in tables:
        print(f"Core-minutes of ngspice analysis in {run}")
        for name, runs, group in rows:
            print(f"  {name:28s} {runs:3d} runs {group:8.1f}")
        if len(tables) > 1:
            print(f"  {'run':28s}          {minutes:8.1f}")
    print(f"  {'total':28s}          {total:8.1f} (budget {BUDGET:g})")
    state = "within" if total <= BUDGET else "over"
    print(f"BUDGET: {total:.1f} core-minutes, {state} the {BUDGET:g} of the budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
