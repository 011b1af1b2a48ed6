# =============================================================================
# cases.py : fitted parameter sets kept as test cases
# =============================================================================
"""Copy the model bench's fitted sets into tests/cases.

``python3 -m lumphase.model.cases COMMIT RUN_FOLDER...`` reads model_params.json
of each corner's run folder and writes tests/cases/model_<corner>.json, with
a first key ``note`` that names this generator, the bench and the commit that
ran it.

``python3 -m lumphase.model.cases --taps COMMIT RUN_FOLDER...`` reads the taps
bench's figures tap_lower_v and tap_upper_v from command.log in each corner's
run folder of that bench, writes them as the window's preset_v and
preset_hi_v into every set tests/cases/model_<corner>*.json, and adds to its
note the bench, the commit and this generator.
"""

import argparse
import re
import sys
from pathlib import Path

from lumphase.model import params as model_params

ROOT = Path(__file__).resolve().parents[2]


def case(params, commit):
    name = params["corner"]["name"]
    note = (f"Fitted by the model bench (python3 -m lumphase.model) at {name}, run at commit {commit}, "
            "and copied by python3 -m lumphase.model.cases.")
    return dict({"note": note}, **{key: value for key, value in params.items() if key != "note"})


def taps_figures(folder):
    """(corner, tap_lower_v, tap_upper_v) from a taps bench's run folder."""
    log = folder / "command.log"
    if not log.is_file():
        raise model_params.ParamsError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    values = []
    for key in ("tap_lower_v", "tap_upper_v"):
        found = re.findall(rf"^{key} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise model_params.ParamsError(f"{log}: {len(found)} lines of {key}, one expected")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise model_params.ParamsError(f"{log}: {key} = {found[0]} is not a number") from None
    return folder.name, values[0], values[1]


def with_taps(params, lower, upper, commit):
    note = (f"{params['note']} Window taps preset_v and preset_hi_v read on the analog top by the taps bench "
            f"(python3 -m lumphase.taps) at commit {commit}, and written by python3 -m lumphase.model.cases --taps.")
    window = dict(params["window"], preset_v=lower, preset_hi_v=upper)
    return dict(params, note=note, window=window)


def write_taps(commit, folders):
    for folder in folders:
        corner, lower, upper = taps_figures(folder)
        targets = [path for path in sorted((ROOT / "tests" / "cases").glob(f"model_{corner}*.json"))
                   if model_params.load(path)["corner"]["name"] == corner]
        if not targets:
            raise model_params.ParamsError(f"no set in tests/cases is fitted at {corner}")
        for target in targets:
            model_params.save(with_taps(model_params.load(target), lower, upper, commit), target)
            print(f"{target.relative_to(ROOT)}: taps {lower:.4f} and {upper:.4f} V from {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--taps", action="store_true", help="write the taps bench's taps into the sets")
    parser.add_argument("commit")
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.taps:
            write_taps(arguments.commit, arguments.folders)
            return 0
        for folder in arguments.folders:
            params = model_params.load(folder / "model_params.json")
            target = ROOT / "tests" / "cases" / f"model_{params['corner']['name']}.json"
            model_params.save(case(params, arguments.commit), target)
            print(f"{target.relative_to(ROOT)} from {folder}")
    except model_params.ParamsError as error:
        print(f"model cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
