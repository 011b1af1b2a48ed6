# =============================================================================
# test_corner.py : deck filling and figure printing shared by the benches
# =============================================================================
import pytest

from lumphase import corner


def test_pwl_clock_edges_and_levels():
    text = corner.pwl_clock([1e-9, 21e-9], 1.8, width=10e-9, transition=0.1e-9)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    # ramps centred on the edge times
    assert times[1:5] == pytest.approx([0.95e-9, 1.05e-9, 10.95e-9, 11.05e-9])
    assert levels[1:5] == [0, 1.8, 1.8, 0]



def test_bit_nets_least_significant_first():
    assert corner.bit_nets(13, 5) == "hi lo hi hi lo"
    assert corner.bit_nets(6, 4) == "lo hi hi lo"



def test_render_refuses_unfilled_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nV1 a 0 @LEVEL@\nR1 a 0 @LOAD@\n.end\n")
    assert "V1 a 0 0.9" in corner.render(template, {"LEVEL": 0.9, "LOAD": "1k"})
    with pytest.raises(corner.BenchError, match="@LOAD@"):
        corner.render(template, {"LEVEL": 0.9})



def test_figure_prints_integers_for_flags(capsys):
    corner.figure("locked", True)
    corner.figure("settle_vctrl_v", 0.8339451)
    assert capsys.readouterr().out == "locked = 1\nsettle_vctrl_v = 0.833945\n"
