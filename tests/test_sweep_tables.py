# =============================================================================
# test_sweep_tables.py : log checks and names of the table sweep
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "sweep_tables.py"
spec = importlib.util.spec_from_file_location("sweep_tables", SCRIPT)
sweep_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_tables)

LOG = """
Circuit: * inverter delay
tphl0               =  4.29700e-11 targ=  2.43000e-10 trig=  2.00030e-10
tplh0               =  4.52100e-11 targ=  5.24500e-09 trig=  5.20000e-09
isup0               =  -1.17000e-06 from=  1.00000e-08 to=  3.00000e-08
"""


# Corner names
def test_corner_tag_matches_signoff_names():
    assert sweep_tables.corner_tag("tt", 27, 1.8) == "tt_027C_1v80"
    assert sweep_tables.corner_tag("ss", -40, 1.71) == "ss_n40C_1v71"
    assert sweep_tables.corner_tag("ff", 125, 1.89) == "ff_125C_1v89"


# Measures
def test_parse_measures_reads_values_and_signs():
    values = sweep_tables.parse_measures(LOG, ["tphl0", "tplh0", "isup0"], "test")
    assert values["tphl0"] == pytest.approx(42.97e-12)
    assert values["tplh0"] == pytest.approx(45.21e-12)
    assert values["isup0"] == pytest.approx(-1.17e-6)
    assert values["tphl0"] < values["tplh0"]


def test_parse_measures_fails_on_a_missing_measure():
    with pytest.raises(sweep_tables.SweepError, match="tplh1"):
        sweep_tables.parse_measures(LOG, ["tphl0", "tplh1"], "test")


def test_parse_measures_ignores_garbled_values():
    garbled = LOG.replace("4.52100e-11", "failed")
    with pytest.raises(sweep_tables.SweepError, match="tplh0"):
        sweep_tables.parse_measures(garbled, ["tphl0", "tplh0"], "test")


# Logs
def test_check_log_accepts_a_clean_run():
    sweep_tables.check_log(LOG, "test")


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    "Error on line 12 or its substitute:\ncould not find a valid modelname\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n",
    "Error: incomplete or empty netlist\n",
])
def test_check_log_rejects_empty_or_failed_runs(text):
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.check_log(text, "test")


# Lengths below the model bins
def test_lvt_pfet_starts_at_its_shortest_length():
    assert sweep_tables.device_lengths("pfet_01v8_lvt")[0] == pytest.approx(0.35)
    assert sweep_tables.device_lengths("nfet_01v8")[0] == pytest.approx(0.15)
    assert len(sweep_tables.device_lengths("nfet_01v8")) == 5
