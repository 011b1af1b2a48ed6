# =============================================================================
# test_taps.py : the taps bench's port map and pump point, and the sets' taps
# =============================================================================

import pytest

from lumphase import taps
from lumphase.corner import BenchError
from lumphase.model import cases
from lumphase.model import params as model_params

OLD_TOP = """* a top of the form that had no preset_hi pin
.subckt lumphase vdd vss ref bias_en_n fast start preset cp_en icp0 icp1
+ band0 band1 band2 band3 ratio0 ratio1 ratio2 ratio3 ratio4
+ code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ clk_ref clk_div sign vhi vlo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl
.ends lumphase
"""


def test_top_has_preset_hi_after_preset():
    ports = taps.top_ports(taps.TOP.read_text())
    assert ports.index("preset_hi") == ports.index("preset") + 1
    assert ports[:2] == ["vdd", "vss"] and ports[-1] == "vctrl"


def test_port_nets_of_the_top():
    ports = taps.top_ports(taps.TOP.read_text())
    nets = dict(zip(ports, taps.port_nets(ports, 13)))
    assert nets["vss"] == "0" and nets["preset"] == "hi" and nets["start"] == "hi"
    assert nets["preset_hi"] == "preset_hi" and nets["cp_en"] == "lo" and nets["ref"] == "lo"
    # 13 = 01101
    assert [nets[f"ratio{bit}"] for bit in range(5)] == ["hi", "lo", "hi", "hi", "lo"]
    assert nets["trim6"] == "hi" and nets["trim5"] == "lo"


def test_a_top_without_preset_hi_leaves_the_line_unconnected():
    ports = taps.top_ports(OLD_TOP)
    assert "preset_hi" not in ports
    assert "preset_hi" not in taps.port_nets(ports, 13)


def test_unknown_port_fails():
    with pytest.raises(BenchError, match="no net for port spare"):
        taps.port_nets(["vdd", "vss", "preset", "vctrl", "spare"], 13)


def test_missing_top_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        taps.top_ports("* nothing here\n")


def test_one_tap_gives_equal_counts_and_icp_3():
    band, low, high, icp = taps.pump_point("tt_027C_1v80", 0.843, 0.843)
    assert low == high and icp == 3


def test_two_taps_give_a_count_difference():
    band, low, high, icp = taps.pump_point("tt_027C_1v80", 0.8463, 1.0436)
    assert high - low > 17 and icp < 3


def test_corner_without_a_set_fails():
    with pytest.raises(BenchError, match="no fitted set"):
        taps.pump_point("nokit_corner", 0.85, 1.05)


def test_taps_figures_and_note(tmp_path):
    folder = tmp_path / "tt_027C_1v80"
    folder.mkdir()
    (folder / "command.log").write_text("tap_lower_v = 0.84625\ntap_upper_v = 1.0436\ntap_span_pct = 10.966\n")
    assert cases.taps_figures(folder) == ("tt_027C_1v80", 0.84625, 1.0436)
    params = model_params.load(cases.ROOT / "tests" / "cases" / "model_tt_027C_1v80.json")
    patched = cases.with_taps(params, 0.84625, 1.0436, "abc1234")
    assert patched["window"]["preset_v"] == 0.84625 and patched["window"]["preset_hi_v"] == 1.0436
    assert patched["window"]["low_v"] == params["window"]["low_v"]
    assert "taps bench" in patched["note"] and "abc1234" in patched["note"]
    model_params.check(patched)


def test_taps_figures_fail_on_a_missing_line(tmp_path):
    folder = tmp_path / "tt_027C_1v80"
    folder.mkdir()
    (folder / "command.log").write_text("tap_lower_v = 0.84625\n")
    with pytest.raises(model_params.ParamsError, match="tap_upper_v"):
        cases.taps_figures(folder)
