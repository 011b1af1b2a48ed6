.. ============================================================================
.. modulator.rst : fractional modulator datasheet section
.. ============================================================================

1. Fractional modulator
=======================

The modulator (``rtl/modulator.sv``) runs on clk_div, the divider output. A
first-order accumulator with a programmable modulus adds 1 to the integer
ratio on each carry, so the mmd divides by NINT + FRAC_NUM / FRAC_DEN on
average. The divider edge then arrives r·Tvco ahead of the reference, where r
is the accumulator residue (acc / FRAC_DEN). The DTC code G·(1 - r) delays the
reference by (1 - r)·Tvco, so the PFD sees a constant offset. G is the DTC gain
in codes per VCO period. A modulus of 3 makes the 533.33 and 666.67 MHz grades
exact.

At 666.67 MHz (NINT = 13, FRAC_NUM = 1, FRAC_DEN = 3, Tvco = 1.5 ns) the
residues run 1/3, 2/3, 0 and the carry comes with the residue 0. With G = 150
the ratios after successive divider edges are 13, 13, 14 and the codes one edge
later are 150, 100, 50.

1.1 Accumulator
---------------

The accumulator is held as a 16-bit binary fraction *phase* and an exact
remainder *part* modulo FRAC_DEN, with acc·2^16 = phase·FRAC_DEN + part.
With FRAC_NUM·2^16 = whole·FRAC_DEN + rest, each step adds whole to the phase
and rest to the part. The part carries into the phase, and the carry out of the
phase is the accumulator carry. The carry sequence is therefore that of an
accumulator modulo FRAC_DEN, and the residue needs no divider in the clocked
path. The phase is the residue rounded down to 16 bits, so it reads low by
less than 2^-16.

The constants come from a combinational divider on FRAC_NUM and FRAC_DEN. This
path is static and is excluded from timing. FRAC_NUM and FRAC_DEN must not
change while clk_div runs, except across a commit that resets the modulator.

With FRAC_NUM = 0 the modulator is in integer mode. The carry and the phase
are then held at 0, so the ratio is NINT and the code is G on every edge, and
FRAC_DEN is not used.

1.2 Pipeline
------------

One accumulator step serves one reference edge. The table below gives the
order of events for reference edge k.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - When
     - What
   * - divider edge k-2
     - Carry c(k) and residue r(k) of step k are registered. The ratio
       output shows NINT + c(k) from this edge on.
   * - divider edge k-1
     - The mmd latches NINT + c(k) for the cycle that ends at edge k. The code
       G·(1 - r(k)) is registered, and it settles before reference edge k
       enters the DTC.
   * - edge k at the PFD
     - The arbiter decides sign(k).

The mmd latches its ratio on the rising edge of its own output, so the ratio
must stay for a whole cycle after the edge on which it changes. The ratio is
NINT plus a registered carry, which meets this, and it needs no clock to take
its reset value.

1.3 Code and rounding
---------------------

The code is formed from dtc_gain·(2^16 - phase), which is G·(1 - r) in units
of 2^-20 LSB because dtc_gain is G in unsigned 8.4. The 20 dropped bits are
added to the next code before it is truncated, which is first-order noise
shaping. Each code differs from
G·(1 - r) by less than one LSB plus the phase truncation, and the mean error
over a long run tends to the phase truncation alone (less than G·2^-16, which
is 0.004 LSB at most). The code is clamped to 255, which can only occur for
G above 255.

1.4 Ports
---------

The ports of ``modulator`` are listed below in order.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk_div
     - in
     - 1
     - Divider output, the clock of every register
   * - rst_n
     - in
     - 1
     - Reset, asserted low asynchronously, released synchronously to clk_div
   * - nint
     - in
     - 5
     - Integer ratio, 10 to 16
   * - frac_num
     - in
     - 16
     - Numerator, below frac_den (static)
   * - frac_den
     - in
     - 16
     - Modulus (static)
   * - dtc_gain
     - in
     - 12
     - G in codes per VCO period, unsigned 8.4
   * - ratio
     - out
     - 5
     - NINT + carry, to the mmd
   * - dtc_code
     - out
     - 8
     - DTC code, to the DTC through kit buffers
   * - residue
     - out
     - 16
     - Phase register, the residue of the step registered last, to the gain
       calibration

In reset the ratio is nint, the code is 0 and the accumulator is cleared,
without a clock. The first divider edge after reset registers the code G for
the residue 0, so the reference edge before it still sees code 0. Ranges are not checked here. NINT outside 10 to 16, a
FRAC_DEN of 0 and FRAC_NUM of FRAC_DEN or more are refused by the register
block.

2. Co-simulation in ngspice
===========================

The modulator runs inside ngspice through the XSPICE d_cosim model with Icarus
(``simulation="ivlng"``). The wrapper ``benches/cosim/modulator_cosim.sv``
takes its settings from plusargs, so that a deck wires only the clock, the
reset and the outputs. The compiled image is a build product, made from the
project root by::

    iverilog -g2012 -Wall -s modulator_cosim -o build/modulator.vvp rtl/modulator.sv benches/cosim/modulator_cosim.sv

A deck names it as below, with every plusarg required (a missing one stops
the run with a fatal error). The gain for a corner is given as its 8.4 word,
for example 2400 for G = 150.0.

::

    .model modulator_vvp d_cosim (simulation="ivlng" delay=1p
    + sim_args=["$ROOT/build/modulator.vvp" "+nint=13" "+frac_num=1" "+frac_den=3" "+dtc_gain=2400"])

The d_cosim pins are in port order with the most significant bit first. The
inputs are clk_div and rst_n, and the outputs are ratio[4] to ratio[0]
followed by dtc_code[7] to dtc_code[0]. A deck that drives the settings as
digital inputs can compile the bare module instead (``-s modulator``), whose
pins follow the same rule. The logic model has no delay of its own
(delay = 1 ps), so the kit buffers after the dac_bridge set the output timing
and the mmd sees the least hold margin.

A reset that is low from time 0 gives Icarus no falling edge, and the state
then stays unknown. The deck therefore starts with rst_n high and asserts it
at 2 ns. Icarus reads the settings at time 0, and ngspice passes sim_args in
lower case.

3. Verification
===============

The tests in ``tests/test_modulator.py`` compile the RTL in Icarus and compare
every cycle with the bit-exact reference ``lumphase/modulator_ref.py``. They
cover 533.33 (10 + 2/3), 666.67 (13 + 1/3), 701 (14 + 1/50) and 800 (16 + 0)
MHz at four gains. They also check that the mean code error over 20000 cycles
is under 0.01 LSB, that the delayed reference stays a constant distance from
the divider edge (a correction of G·r fails this check), and that every output
is known in reset with clk_div still.

The bench ``modulator`` (``benches/modulator.sp``) drives the co-simulated
logic from a 50 MHz pulse source through kit buffers at the 666.67 MHz
setting with G = 150.0. It samples the outputs in reset (cycle 0) and 10 ns
after each of nine rising edges, and prints ``sequence_ok = 1`` when all of
them match the reference sequence below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8 8 8 8 8

   * - Cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - ratio
     - 13
     - 13
     - 13
     - 14
     - 13
     - 13
     - 14
     - 13
     - 13
     - 14
   * - dtc_code
     - 0
     - 150
     - 100
     - 50
     - 150
     - 100
     - 50
     - 150
     - 100
     - 50

The bench was run at every corner with ``signoff sim`` on the schematic of the
kit buffers. The results are given below. The delays run from clk_div at the
clock buffer output to ratio[1] and dtc_code[1] at their kit buffers, at the
third rising edge.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20

   * - Corner
     - sequence_ok
     - ratio_delay_ps
     - code_delay_ps
   * - tt_027C_1v80
     - 1
     - 106.7
     - 106.7
   * - ss_125C_1v71
     - 1
     - 138.0
     - 138.0
   * - ss_n40C_1v71
     - 1
     - 138.4
     - 138.4
   * - ff_n40C_1v89
     - 1
     - 93.9
     - 93.9
   * - ff_125C_1v89
     - 1
     - 96.6
     - 96.6
