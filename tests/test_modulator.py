# =============================================================================
# test_modulator.py : modulator RTL in Icarus against its reference
# =============================================================================
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from lumphase.modulator_ref import Modulator, gain_word, sequence

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "modulator.sv"
WRAPPER = ROOT / "benches" / "cosim" / "modulator_cosim.sv"
DECK = ROOT / "benches" / "modulator.sp"

TESTBENCH = """\
`timescale 1ns / 1ps
module modulator_tb;
  logic        clk_div;
  logic        rst_n;
  logic [4:0]  nint;
  logic [15:0] frac_num;
  logic [15:0] frac_den;
  logic [11:0] dtc_gain;
  logic [4:0]  ratio;
  logic [7:0]  dtc_code;
  integer      cycles;
  integer      n;

  modulator dut (
    .clk_div(clk_div), .rst_n(rst_n), .nint(nint), .frac_num(frac_num),
    .frac_den(frac_den), .dtc_gain(dtc_gain), .ratio(ratio), .dtc_code(dtc_code)
  );

  initial begin
    clk_div = 1'b0;
    rst_n   = 1'b0;
    if (!$value$plusargs("nint=%d", nint))         $fatal(1, "no nint");
    if (!$value$plusargs("frac_num=%d", frac_num)) $fatal(1, "no frac_num");
    if (!$value$plusargs("frac_den=%d", frac_den)) $fatal(1, "no frac_den");
    if (!$value$plusargs("dtc_gain=%d", dtc_gain)) $fatal(1, "no dtc_gain");
    if (!$value$plusargs("cycles=%d", cycles))     $fatal(1, "no cycles");

    #5 $display("reset %b %b", ratio, dtc_code);
    #5 rst_n = 1'b1;
    for (n = 1; n <= cycles; n++) begin
      #5 clk_div = 1'b1;
      #1 $display("cycle %b %b", ratio, dtc_code);
      #4 clk_div = 1'b0;
    end

    // reset again with the clock still
    #3 rst_n = 1'b0;
    #1 $display("rearm %b %b", ratio, dtc_code);
    $finish;
  end
endmodule
"""

LINE = re.compile(r"^(reset|cycle|rearm) ([01xz]{5}) ([01xz]{8})$")

# (nint, frac_num, frac_den) for 533.33, 666.67, 701 and 800 MHz
CHANNELS = {
    "533": (10, 2, 3),
    "667": (13, 1, 3),
    "701": (14, 1, 50),
    "800": (16, 0, 1),
}
GAINS = [150.0, 137.3125, 89.5625, 255.9375]

# settings that reach the top of the 16-bit fields
WIDE = [
    (12, 1, 65535, 4095),
    (15, 65534, 65535, 1),
    (11, 32767, 65534, 2222),
    (10, 40503, 65521, 3333),
    (16, 7, 9, 1234),
]


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be on PATH to test the modulator RTL")
    folder = tmp_path_factory.mktemp("modulator")
    (folder / "modulator_tb.sv").write_text(TESTBENCH)
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "modulator_tb", "-o", str(folder / "tb.vvp"),
         str(folder / "modulator_tb.sv"), str(RTL)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return vvp, folder / "tb.vvp"


def simulate(testbench, nint, frac_num, frac_den, dtc_gain, cycles):
    vvp, image = testbench
    run = subprocess.run(
        [vvp, "-n", str(image), f"+nint={nint}", f"+frac_num={frac_num}",
         f"+frac_den={frac_den}", f"+dtc_gain={dtc_gain}", f"+cycles={cycles}"],
        capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = {"reset": [], "cycle": [], "rearm": []}
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            rows[match[1]].append((match[2], match[3]))
    assert len(rows["cycle"]) == cycles, run.stdout[-2000:]
    assert len(rows["reset"]) == 1 and len(rows["rearm"]) == 1, run.stdout[-2000:]
    return rows


def values(pairs):
    unknown = [pair for pair in pairs if re.search("[xz]", "".join(pair))]
    assert not unknown, f"unknown outputs {unknown[:3]}"
    return [int(ratio, 2) for ratio, _ in pairs], [int(code, 2) for _, code in pairs]


# -----------------------------------------------------------------------------
# Reference alone
# -----------------------------------------------------------------------------
def test_reference_667_known_sequence():
    model = Modulator(13, 1, 3, gain_word(150.0))
    residues, outputs = [], []
    for _ in range(6):
        outputs.append(model.clock())
        residues.append(model.residue())
    assert residues == [Fraction(1, 3), Fraction(2, 3), 0] * 2
    assert outputs == [(13, 150), (13, 100), (14, 50)] * 2


@pytest.mark.parametrize("num, den", [(1, 3), (2, 3), (1, 50), (7, 9), (40503, 65521), (65534, 65535)])
def test_reference_carries_are_exact(num, den):
    model = Modulator(10, num, den, 0)
    acc = 0
    for _ in range(3 * den if den < 100 else 5000):
        acc += num
        carry = int(acc >= den)
        acc -= carry * den
        model.clock()
        assert model.carry == carry
        assert model.residue() == Fraction(acc, den)


def test_reference_integer_mode_ignores_den():
    ratios, codes, _ = sequence(16, 0, 0, gain_word(150.0), 20)
    assert ratios == [16] * 20 and codes == [150] * 20


def test_reference_clamps_code():
    _, codes, ideal = sequence(16, 0, 1, gain_word(255.9375), 64)
    assert max(codes) == 255 and max(ideal) > 255


@pytest.mark.parametrize("fields", [(32, 1, 3, 0), (13, 1 << 16, 3, 0), (13, 1, 3, 4096), (13, 1, -3, 0)])
def test_reference_refuses_wide_fields(fields):
    with pytest.raises(ValueError, match="does not fit"):
        Modulator(*fields)


def test_reference_refuses_non_integer_field():
    with pytest.raises(TypeError, match="must be an int"):
        Modulator(13, 1.0, 3, 2400)


@pytest.mark.parametrize("gain", [-0.0625, 256.0])
def test_gain_word_range(gain):
    with pytest.raises(ValueError, match="8.4"):
        gain_word(gain)


def test_gain_word_scale():
    assert gain_word(150.0) == 2400 and gain_word(0.0625) == 1


# -----------------------------------------------------------------------------
# RTL against the reference
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("gain", GAINS)
@pytest.mark.parametrize("channel", sorted(CHANNELS))
def test_rtl_matches_reference(testbench, channel, gain):
    nint, num, den = CHANNELS[channel]
    word = gain_word(gain)
    cycles = 400
    rows = simulate(testbench, nint, num, den, word, cycles)
    ratios, codes = values(rows["cycle"])
    want_ratios, want_codes, _ = sequence(nint, num, den, word, cycles)
    misses = [n + 1 for n in range(cycles) if (ratios[n], codes[n]) != (want_ratios[n], want_codes[n])]
    assert not misses, f"first miss after edge {misses[0]}: rtl {ratios[misses[0] - 1]}/{codes[misses[0] - 1]}" \
                       f", reference {want_ratios[misses[0] - 1]}/{want_codes[misses[0] - 1]}"


@pytest.mark.parametrize("nint, num, den, word", WIDE)
def test_rtl_matches_reference_wide(testbench, nint, num, den, word):
    cycles = 3000
    rows = simulate(testbench, nint, num, den, word, cycles)
    ratios, codes = values(rows["cycle"])
    want_ratios, want_codes, _ = sequence(nint, num, den, word, cycles)
    assert ratios == want_ratios
    assert codes == want_codes


def test_rtl_integer_mode(testbench):
    rows = simulate(testbench, 16, 0, 1, gain_word(150.0), 50)
    ratios, codes = values(rows["cycle"])
    assert set(ratios) == {16} and set(codes) == {150}


@pytest.mark.parametrize("channel, gain", [("701", 137.3125), ("533", 89.5625), ("667", 150.4375)])
def test_rtl_rounding_is_noise_shaped(testbench, channel, gain):
    nint, num, den = CHANNELS[channel]
    cycles = 20000
    rows = simulate(testbench, nint, num, den, gain_word(gain), cycles)
    _, codes = values(rows["cycle"])
    _, _, ideal = sequence(nint, num, den, gain_word(gain), cycles)
    errors = [code - float(exact) for code, exact in zip(codes, ideal)]
    mean = sum(errors) / cycles
    assert abs(mean) < 0.01, f"mean code error {mean:.4f} LSB"
    assert max(abs(error) for error in errors) < 1


def divider_offsets(ratios, codes, frac_num, frac_den, gain, nint):
    """Delayed reference minus divider edge, in VCO periods, from edge 3 on.

    The mmd takes at edge m - 1 the ratio shown after edge m - 2, so the cycle
    ending at edge m lasts ratios[m - 3] periods, and the code shown after
    edge m - 1 (codes[m - 2]) delays reference edge m by code / G periods.
    """
    period = nint + Fraction(frac_num, frac_den)
    divider = Fraction(0)
    offsets = []
    for edge in range(3, len(ratios) + 2):
        divider += ratios[edge - 3]
        reference = (edge - 2) * period + Fraction(codes[edge - 2]) / Fraction(gain)
        offsets.append(float(reference - divider))
    return offsets


@pytest.mark.parametrize("channel", ["533", "667", "701"])
def test_rtl_correction_holds_phase(testbench, channel):
    nint, num, den = CHANNELS[channel]
    gain = 137.3125
    rows = simulate(testbench, nint, num, den, gain_word(gain), 300)
    ratios, codes = values(rows["cycle"])
    offsets = divider_offsets(ratios, codes, num, den, gain, nint)
    spread = (max(offsets) - min(offsets)) * gain
    assert spread < 2, f"phase offset spreads {spread:.2f} LSB"

    # the same check must reject a correction of G * r
    wrong = divider_offsets(ratios, [round(gain) - code for code in codes], num, den, gain, nint)
    assert (max(wrong) - min(wrong)) * gain > 10


def test_rtl_reset_outputs_known(testbench):
    rows = simulate(testbench, 13, 1, 3, gain_word(150.0), 7)
    for label in ("reset", "rearm"):
        ratios, codes = values(rows[label])
        assert (ratios[0], codes[0]) == (13, 0), label


# -----------------------------------------------------------------------------
# Co-simulation wrapper and bench deck
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["nint", "frac_num", "frac_den", "dtc_gain"])
def test_wrapper_refuses_missing_setting(testbench, tmp_path, missing):
    vvp, _ = testbench
    image = tmp_path / "cosim.vvp"
    build = subprocess.run([shutil.which("iverilog"), "-g2012", "-s", "modulator_cosim", "-o", str(image),
                            str(RTL), str(WRAPPER)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    settings = {"nint": 13, "frac_num": 1, "frac_den": 3, "dtc_gain": 2400}
    arguments = [f"+{key}={value}" for key, value in settings.items() if key != missing]
    run = subprocess.run([vvp, "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert f"+{missing}= missing" in run.stdout + run.stderr


def test_deck_expects_reference_sequence():
    deck = DECK.read_text()
    settings = {key: int(value) for key, value in re.findall(r'"\+(\w+)=(\d+)"', deck)}
    assert set(settings) == {"nint", "frac_num", "frac_den", "dtc_gain"}
    expected = {(kind, int(n)): int(value)
                for kind, n, value in re.findall(r"\((ratio|code)_c(\d+) ne (\d+)\s*\)", deck)}
    cycles = max(n for _, n in expected)
    assert cycles == 9 and len(expected) == 2 * (cycles + 1)
    ratios, codes, _ = sequence(settings["nint"], settings["frac_num"], settings["frac_den"],
                                settings["dtc_gain"], cycles)
    assert [expected["ratio", n] for n in range(cycles + 1)] == [settings["nint"]] + ratios
    assert [expected["code", n] for n in range(cycles + 1)] == [0] + codes
