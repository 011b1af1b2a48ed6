.. ============================================================================
.. dtc.rst : digital-to-time converter datasheet section
.. ============================================================================

1. Digital-to-time converter
============================

The DTC (``cir/dtc.spice``) delays the buffered reference by a time that is
linear in an 8-bit code, so that the PFD sees the reference moved by the
accumulator residue. The reference passes an input buffer, nine delay stages
and an output buffer. Each stage is a starved pull-down into a node that
carries 32 switched unit loads, followed by three restoring inverters. The
rising edge of ``ref`` is the timed edge. In every stage it becomes a falling
edge on the loaded node, discharged by a copy of the flat bias current.

Because the stage node is discharged by a current that depends only on its
own voltage, its crossing time is the node charge over that current, so the
delay is linear in the number of units switched in. What remains is set by
the series resistance of the unit switches and by the coupling between
neighbouring stages, and the stage and bit layout below is chosen to keep
both out of the carries.

A unit load is the gate of a 1 × 0.8 µm nfet_01v8 whose channel node is
pulled to vss by its own switch finger when its bit is 1, which inverts the
channel, and held at vdd by a small PMOS when its bit is 0, which leaves it
depleted. Gate oxide moves by about 4 % over process where the MIM
capacitance of a 1.5 µm unit moves by about 25 %. At ff the thinner oxide
raises the unit capacitance as the bias current rises, and at ss both fall,
so the span moves by about ±10 % over the five corners. An exploration run of
the same stage with 1.5 µm MIM units, made in ngspice without the kit's
compatibility mode, spread by a factor of 1.9 between ss and ff at -40 °C,
which left no room between the 2.2 ns row and the 3.9 ns budget.

1.1 Ports
---------

The ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V ±5 %
   * - vss
     - supply
     - ground
   * - ib
     - input
     - 10 µA sourced by the bias block into the DTC's diode (flat over
       temperature)
   * - ref
     - input
     - 50 MHz reference from the kit clock buffer
   * - code0 to code7
     - input
     - delay code from the logic through kit buffers, code0 the LSB
   * - out
     - output
     - delayed reference, rising edge timed, to the PFD reference input

1.2 Stage and bit layout
------------------------

Every stage has the same 32 unit positions, grouped 16, 8, 4, 2, 1 and 1 with
one switch and one hold per group. The upper bits own whole stages, as given
below, so that a carry switches complete stages whose switch lag is the same
in every stage. Only the five lower bits share a stage, where the bow from
switch lag is small because each unit has its own switch finger.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Bit
     - Stages
     - Units
   * - code7
     - 0, 1, 2, 3
     - 128, all groups of four stages
   * - code6
     - 4, 5
     - 64
   * - code5
     - 6
     - 32
   * - code4 to code0
     - 7
     - 16, 8, 4, 2, 1, with the last unit tied off
   * - none
     - 8
     - none, it loads stage 7 as the other stages are loaded

The device sizes of a stage and of the bias are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Device
     - W / L (µm)
     - Reason
   * - XMB
     - 1 / 0.5
     - input diode, gm/ID 9 at 10 µA
   * - XMS
     - 36 / 0.5, nf 9
     - starve source, 36 diodes, 360 µA per stage, sets the LSB
   * - XMN
     - 4 / 0.15
     - series switch, 70 mV drop at the stage current
   * - XMP
     - 4 / 0.15 (PMOS)
     - precharge, a full stage in about 1 ns
   * - XMR1 to XMR3
     - 0.5/1, 0.5/1, 1/2 (N/P)
     - restoring chain, light load on the stage node and one edge rate
       into the next stage
   * - XSW
     - 1 per unit / 0.15
     - unit switches, one finger a unit
   * - XSH
     - 0.42 to 4 / 0.15 (PMOS)
     - off-state holds, static
   * - XK
     - 1 per unit / 0.8
     - unit loads
   * - XCB
     - MIM 89 × 89 (16 pF)
     - holds the bias line against the stage kicks

The bias line needs the large hold because each stage kicks it through the
overlap of its starve device as it fires, and the part of a kick still present
when the next stage ramps couples neighbouring bits. At ff and -40 °C the INL
was 0.54 LSB with 8 pF and 0.30 LSB with 16 pF (section 1.4).

The four-unit group is built as two nf=2 devices because the kit's bin for
w = 4 µm, nf = 4 at L = 0.15 µm fails its parameter check at the ss corner.

1.3 Code timing
---------------

In the loop the code changes shortly after the divider edge, which is close to
the rising edge of ``out``, while ``ref`` is still high. Every stage node is
then low, and the unit channels are at vss whether their bit is 0 or 1, so a
change moves no charge onto a stage node. A code change while ``ref`` is low
can pull a precharged stage node down and put a false edge on ``out``. The
code must therefore settle within the high phase of ``ref`` after ``out``
has risen. The bench changes it 7 ns after each reference edge, 13 ns before
the next.

1.4 Results
-----------

The dtc bench (``benches/dtc.sp``) drives the reference through a
sky130_fd_sc_hd__clkbuf_4 and the code through sky130_fd_sc_hd__buf_2 cells,
takes its current from the bias block, and loads ``out`` with the PFD
reference input (the clock pin of a dfrtp_1 and an inv_1 input) and 3 fF of
wire. It steps through 18 codes in one transient, one code per reference
cycle: 0, 1, 16 and every carry between stages (31/32, 63/64 up to
223/224) and 255. The post script ``lumphase.dtc_linearity`` finds the
rising edges, reads the code at each reference edge and gives the figures
below. The LSB is the span over 255, INL is taken from the line through codes
0 and 255 over the sampled codes, and DNL between the sampled neighbours.
Power is the DTC supply alone over the reference period that holds the code
255 edge. The 10 µA of ``ib`` is counted in the bias block.

The figures of the five sign-off corners are given below. All are from the
schematic with estimated wire loads, bench dtc, run with ``signoff sim`` at
each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 11 10 10 10 9 10 10

   * - Corner
     - range (ns)
     - LSB (ps)
     - INL (LSB)
     - DNL (LSB)
     - mono
     - power (mW)
     - delay0 (ns)
   * - tt_027C_1v80
     - 3.109
     - 12.19
     - 0.29
     - 0.20
     - 1
     - 0.287
     - 2.408
   * - ss_125C_1v71
     - 2.919
     - 11.45
     - 0.34
     - 0.20
     - 1
     - 0.258
     - 2.811
   * - ss_n40C_1v71
     - 3.369
     - 13.21
     - 0.47
     - 0.50
     - 1
     - 0.246
     - 3.133
   * - ff_n40C_1v89
     - 3.119
     - 12.23
     - 0.30
     - 0.31
     - 1
     - 0.326
     - 2.076
   * - ff_125C_1v89
     - 2.781
     - 10.91
     - 0.12
     - 0.18
     - 1
     - 0.376
     - 1.942

The loop gain G = Tvco / LSB follows from the LSB column, for example
1426.5 ps / 13.21 ps = 108 codes per period at 701 MHz at ss and -40 °C.

The pattern of INL over the codes is not smooth, and the figures changed by
up to 0.2 LSB (2 to 3 ps) between runs with another bias hold or code sample.
Part of each figure is the integration error of the transient, which the
bench runs at its 0.5 ns step limit and ngspice's default trtol of 7. The
deck that signoff wrote at tt_027C_1v80 was rerun outside the sign-off tool
with two changes, and gave the figures below.

======================  ===============  ===============  ===============
Figure                  Bench, 0.5 ns    KLU, 0.5 ns      20 ps limit
======================  ===============  ===============  ===============
range_ns                3.109            2.901            2.903
lsb_ps                  12.19            11.37            11.39
inl_lsb                 0.29             0.51             0.14
dnl_lsb                 0.20             0.37             0.10
delay0_ns               2.408            2.408            2.408
power_mw                0.287            0.290            0.284
======================  ===============  ===============  ===============

The two right-hand columns come from copies of the deck run outside the
sign-off tool, and they disagree with a run of the same deck with a 20 ps
limit through ``signoff sim``, which applies the configuration's reltol of
1e-4. That run gave a range of 3.118 ns at tt_027C_1v80 and 2.790 ns at
ff_125C_1v89, against 3.109 and 2.781 ns from the bench as it stands, and an
INL of 0.18 and 0.11 LSB. The bench's range is therefore within 0.3 % of the
run with tight step control, and the bench is kept at its 0.5 ns limit. Where
the copies outside the tool lost 0.2 ns was not traced.

1.5 Crossings
-------------

The same bench deck was also run outside the sign-off configuration at the
crossings of the specified ranges, with transistors and passives taken from
opposite corners and the fast corner at the low supply. These runs are not
part of CI.

The crossings and their figures are given below. Each was run with the
schematic, the bias block and the deck above, with the kit's corner files
changed by hand.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 11 10 10 10 10

   * - Transistors
     - vdd (V)
     - T (°C)
     - passives
     - range (ns)
     - LSB (ps)
     - INL (LSB)
     - DNL (LSB)
     - power (mW)
   * - ff
     - 1.71
     - 125
     - low
     - 2.535
     - 9.94
     - 0.22
     - 0.26
     - 0.289
   * - ss
     - 1.71
     - -40
     - low
     - 2.531
     - 9.92
     - 0.29
     - 0.38
     - 0.244
   * - ss
     - 1.71
     - 125
     - low
     - 2.206
     - 8.65
     - 0.12
     - 0.17
     - 0.262
   * - ff
     - 1.89
     - 125
     - high
     - 3.802
     - 14.91
     - 0.22
     - 0.19
     - 0.374
   * - ff
     - 1.89
     - -40
     - high
     - 4.210
     - 16.51
     - 0.16
     - 0.09
     - 0.317

Every crossing stays monotonic and holds the 2.2 ns span, but ss transistors
at 125 °C with low passives hold it by only 6 ps. The passives move the span
through the bias current, which follows the res_high_po corner, while the
unit loads follow the transistors. The same mix in the other direction puts
ff at -40 °C with high passives at 4.21 ns, above the 3.9 ns budget for the
slow corner. A unit gate of 0.88 µm in place of 0.8 µm is expected to raise
every span by about 10 % and give the low crossing a margin of 0.2 ns. This
change was not run.

1.6 Not covered
---------------

Mismatch was not simulated. Because the upper bits own whole stages, a
mismatch between the stage currents (each from a 36 × 0.5 µm starve device)
appears at the carries 127/128, 63/64 and 31/32, so a sampled run of this
bench is the next check of the INL figures. The code-change hazard of
section 1.3 was not simulated.
