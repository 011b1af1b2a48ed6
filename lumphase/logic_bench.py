# =============================================================================
# logic_bench.py : logic bench, the RTL in Icarus around the plant
# =============================================================================
import argparse
import os
import subprocess
import sys
from pathlib import Path

from lumphase.logic_checks import CheckError, read_cases, reset_counts

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
IMAGES = {"cases": ROOT / "build" / "logic_tb.vvp", "reset": ROOT / "build" / "logic_reset.vvp"}


class LogicBenchError(RuntimeError):
    """A run of the logic bench that gave no usable result."""


def build():
    """Build both Icarus images through make, which rebuilds only what changed."""
    run = subprocess.run(["make", "-s", "-C", str(ROOT), *(str(path.relative_to(ROOT)) for path in IMAGES.values())],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise LogicBenchError(f"building the logic failed:\n{run.stdout}{run.stderr}")


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
def reset_unknown_outputs():
    """Output bits still X or Z, after reset with both clocks and with clk_div stopped."""
    total = 0
    for arguments in ([], ["+div_stopped"]):
        run = subprocess.run(["vvp", "-n", str(IMAGES["reset"]), *arguments], capture_output=True, text=True)
        if run.returncode != 0:
            raise LogicBenchError(f"reset test failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
        found = reset_counts(run.stdout)
        label = "clk_div stopped" if arguments else "both clocks"
        print(f"reset test, {label}: {found['unknown_in_reset']} unknown in reset, "
              f"{found['unknown_after_release']} after release")
        total += int(found["unknown_in_reset"]) + int(found["unknown_after_release"])
    return total


# -----------------------------------------------------------------------------
# Cases under cocotb
# -----------------------------------------------------------------------------
def run_cases(results, only=None):
    import find_libpython
    from cocotb_tools import config

    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise LogicBenchError("no libpython found for cocotb")
    environment = dict(os.environ)
    environment.update({
        "COCOTB_TOPLEVEL": "logic_tb",
        "COCOTB_TEST_MODULES": "logic_cases",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RANDOM_SEED": "1",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, config.pygpi_entry_point()]),
        "PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT), environment.get("PYTHONPATH", "")]),
        "LOGIC_RESULTS": str(results),
        "COCOTB_RESULTS_FILE": str(results.with_suffix(".xml")),
        "LOGIC_ONLY": only or "",
    })
    results.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-m", config.lib_entry("vpi", "icarus"), str(IMAGES["cases"]), "-none"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    log = results.with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    if not results.is_file():
        raise LogicBenchError(f"the cases wrote no results (exit {run.returncode}); see {log}:\n"
                              f"{(run.stdout + run.stderr)[-3000:]}")
    return read_cases(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: RTL in Icarus around the plant.")
    parser.add_argument("--only", help="comma-separated case names, for design runs")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    build()
    unknown = reset_unknown_outputs()
    cases = run_cases(arguments.out / "logic_cases.json", arguments.only)

    failures = 0
    for case in cases:
        verdict = "pass" if case["passed"] else "FAIL"
        failures += not case["passed"]
        print(f"case {case['name']}: {verdict}  {case['text']}")
    print(f"required_cases = {len(cases)}")
    print(f"required_failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicBenchError, CheckError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
