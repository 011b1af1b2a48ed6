# =============================================================================
# bench_times.py : core-minutes of every bench run in a signoff folder
# =============================================================================
"""Write the bench time table of a signoff run folder as RST.

python3 tools/bench_times.py build/signoff/lumphase --run "CI run of 585c615" > doc/bench_times.rst

Each run folder under spec/BENCH/ is timed from its own files, as the span
from the first file written (the netlist) to the last (the log or a post's
output). Links are left out. A folder named CORNER_sample_N is one mismatch
sample of CORNER. Every run is one ngspice or Python process on one
core, so its wall time is its core time. Inside a run, each ngspice deck
NAME.sp with its NAME.log is one sub-run, timed from the deck to the end of
its log. The faults' reruns under faults/NAME/run/ are timed the same way.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89", "ff_125C_1v89"]
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
BUDGET_CORE_MINUTES = 320
BUDGET_WALL_MINUTES = 50
NUMBER = re.compile(r"\d+")


class TimesError(ValueError):
    """A folder that holds no timed run."""


def run_seconds(folder):
    # links point at build products made before the run, so they are left out
    stamps = [path.lstat().st_mtime for path in Path(folder).rglob("*")
              if path.is_file() and not path.is_symlink()]
    if len(stamps) < 2:
        raise TimesError(f"{folder}: fewer than two files, so no span to time")
    return max(stamps) - min(stamps)


def collect(root):
    """{bench: {corner: [seconds of each run]}} under root/spec."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec}: no such folder")
    table = defaultdict(lambda: defaultdict(list))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = SAMPLE.match(run.name)
            corner = found.group("corner") if found else run.name
            table[bench.name][corner].append(run_seconds(run))
    if not table:
        raise TimesError(f"{spec}: no bench folders")
    return table


def sub_runs(folder):
    """{name: seconds} of the ngspice decks run inside one run folder, digits in names folded to N."""
    found = defaultdict(float)
    for deck in Path(folder).glob("*.sp"):
        log = deck.with_suffix(".log")
        if deck.is_symlink() or not log.is_file():
            continue
        found[NUMBER.sub("N", deck.stem)] += max(log.stat().st_mtime - deck.stat().st_mtime, 0.0)
    return found


def profile(root):
    """{bench: {sub-run: {corner: seconds}}} of the command benches, whose runs hold several decks."""
    spec = Path(root) / "spec"
    table = defaultdict(lambda: defaultdict(lambda: defaultdict(float)))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = SAMPLE.match(run.name)
            corner = found.group("corner") if found else run.name
            for name, seconds in sub_runs(run).items():
                table[bench.name][name][corner] += seconds
    return {bench: rows for bench, rows in table.items() if len(rows) > 1}


def faults(root):
    """{fault: bench table} of every fault's rerun under root/faults."""
    folder = Path(root) / "faults"
    if not folder.is_dir():
        return {}
    return {path.name: collect(path / "run") for path in sorted(folder.iterdir()) if (path / "run").is_dir()}


def wall_minutes(root):
    """Span of every file under root, from the first written to the last."""
    return run_seconds(root) / 60


def cell(runs):
    if not runs:
        return "-"
    minutes = sum(runs) / 60
    if len(runs) == 1:
        return f"{minutes:.1f}"
    return f"{minutes:.1f} ({len(runs)} runs, longest {max(runs) / 60:.1f})"


def total_minutes(table):
    return sum(sum(runs) for row in table.values() for runs in row.values()) / 60


def corner_list(table):
    return CORNERS + sorted({corner for row in table.values() for corner in row} - set(CORNERS))


def bench_rows(table, corners):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench"] + [f"     - {corner}" for corner in corners] + ["     - Sum"]
    for bench, row in sorted(table.items()):
        total = sum(sum(runs) for runs in row.values()) / 60
        lines.append(f"   * - {bench}")
        lines += [f"     - {cell(row.get(corner, []))}" for corner in corners]
        lines.append(f"     - {total:.1f}")
    return lines


def profile_rows(bench, rows, corners):
    lines = ["", f"Sub-runs of the {bench} bench, in core-minutes, summed over the runs of each corner.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Sub-run"] + [f"     - {corner}" for corner in corners]
    for name, by_corner in sorted(rows.items(), key=lambda item: -sum(item[1].values())):
        lines.append(f"   * - {name}")
        lines += [f"     - {by_corner[corner] / 60:.2f}" if corner in by_corner else "     - -" for corner in corners]
    return lines


def render(table, run, budget=BUDGET_CORE_MINUTES, subs=None, fault_tables=None, wall=None,
           wall_budget=BUDGET_WALL_MINUTES):
    corners = corner_list(table)
    lines = [".. Generated by tools/bench_times.py from the run folders of the " + run + ".", "",
             "Core-minutes of each bench at each corner, from the " + run + ". Where a",
             "bench runs several times at a corner (mismatch samples), the cell gives the",
             "sum, the count and the longest run. Each run held one core.", ""]
    lines += bench_rows(table, corners)
    total = total_minutes(table)
    for fault, fault_table in (fault_tables or {}).items():
        lines += ["", f"The fault {fault} reran these benches after the main run.", ""]
        lines += bench_rows(fault_table, corner_list(fault_table))
        total += total_minutes(fault_table)
    for bench, rows in sorted((subs or {}).items()):
        lines += profile_rows(bench, rows, corners)
    lines += ["", f"The total, faults included, is {total:.1f} core-minutes against a budget of {budget} core-minutes."]
    if wall is not None:
        lines.append(f"The sign-off run's folder spans {wall:.1f} minutes against a budget of {wall_budget} minutes.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="signoff output folder of one configuration")
    parser.add_argument("--run", required=True, help="the run that made the folder, named in the table")
    options = parser.parse_args(argv)
    try:
        root = options.folder
        sys.stdout.write(render(collect(root), options.run, subs=profile(root), fault_tables=faults(root),
                                wall=wall_minutes(root)))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
