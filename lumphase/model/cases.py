# =============================================================================
# cases.py : fitted parameter sets kept as test cases
# =============================================================================
"""Copy the model bench's fitted sets into tests/cases.

``python3 -m lumphase.model.cases COMMIT RUN_FOLDER...`` reads model_params.json
of each corner's run folder and writes tests/cases/model_<corner>.json, with
a first key ``note`` that names this generator, the bench and the commit that
ran it.
"""

import argparse
import sys
from pathlib import Path

from lumphase.model import params as model_params

ROOT = Path(__file__).resolve().parents[2]


def case(params, commit):
    name = params["corner"]["name"]
    note = (f"Fitted by the model bench (python3 -m lumphase.model) at {name}, run at commit {commit}, "
            "and copied by python3 -m lumphase.model.cases.")
    return dict({"note": note}, **{key: value for key, value in params.items() if key != "note"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("commit")
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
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
