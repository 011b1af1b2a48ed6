# =============================================================================
# test_model_cases.py : fitted sets kept as test cases
# =============================================================================
import json
from pathlib import Path

import pytest

from lumphase.model import cases
from lumphase.model import params as model_params

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"


def test_case_puts_the_note_first_and_keeps_the_set():
    params = model_params.load(NOMINAL)
    kept = cases.case(params, "abc1234")
    assert list(kept)[0] == "note"
    assert "abc1234" in kept["note"] and "tt_027C_1v80" in kept["note"]
    assert {key: value for key, value in kept.items() if key != "note"} == \
        {key: value for key, value in params.items() if key != "note"}


def test_a_folder_without_a_set_fails(tmp_path):
    assert cases.main(["abc1234", str(tmp_path)]) == 1


def test_a_garbled_set_fails(tmp_path):
    params = json.loads(NOMINAL.read_text())
    del params["dtc"]
    (tmp_path / "model_params.json").write_text(json.dumps(params))
    assert cases.main(["abc1234", str(tmp_path)]) == 1
