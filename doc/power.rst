.. ============================================================================
.. power.rst : supply power of every analog block at 800 MHz
.. ============================================================================

======================
Power at 800 MHz
======================

1. Bench
========

The power bench runs the whole analog top on transistors in integer-mode lock
at 800 MHz (ratio 16 from the 50 MHz reference) and reads the supply current
of each block. It is the command ``python3 -m lumphase.power``, run by signoff
with every block in its cell list. The power row is stated at the typical
corner, so the bench runs at tt_027C_1v80 only.

The bench takes four steps, each bounded by cycle or point counts.

1. The DTC is fitted on the loop bench's DTC deck. In integer mode the
   modulator holds the ratio at 16 and the DTC code at G = Tvco / LSB,
   rounded as the RTL rounds it. The LSB is the chord from code 0 to G, which
   reads only the two run codes around G, and G lies near 100, so the deck
   runs code 0 twice (the first edge settles the DTC), then codes 96 and 128.
   The bench stops if one VCO period falls outside codes 96 to 128. It drives
   the ratio and the code as fixed levels through the top's own kit buffers,
   so no Icarus run is needed.
2. The band is searched as in the loop bench, with 800 MHz as the target. It
   is the one whose 800 MHz crossing, read off three points at 0.75, 0.85 and
   0.95 V, lies nearest the 0.85 V preset. A quadratic through the three
   points of that band gives the crossing. The loop bench adds two outer
   points for its cubic, which this bench does not run, because the next step
   scales the curve at the crossing with the top's own frequency.
3. The open-loop top runs free at that band and at the crossing, and its
   oscillating state is taken just after a divider edge, as in the loop
   bench's snapshot. The frequency of this run scales the fitted curve, and
   the control voltage is where the scaled curve reaches 800 MHz.
4. The closed-loop run starts from that state, with vctrl and the filter's
   zero node at the scaled point and the pump on. Each reference edge is
   placed one DTC delay ahead of the divider edge that it meets, so the loop
   starts within a few tens of picoseconds of lock. The run pauses after each
   reference cycle once its closing edge has passed the DTC, and it ends when
   the supply current of that cycle lies within 0.02 % of the cycle before.
   Those two cycles are measured. The first cycle from the snapshot draws
   about 0.15 % more than the ones after it, which agree within 0.01 %, so
   the run normally ends after three cycles. It is capped at four, and the
   bench stops when no two cycles in a row agree.

The loop decks' simulator options (reltol 1e-3, rshunt 1e10 and KLU) are kept,
so that the snapshot carries over unchanged.

1.1 Supply per block
--------------------

The top has one supply port. The bench therefore reads the top's netlist and
writes a copy of it into the run folder, in which the supply pins of every
instance go to a net of that instance's group, fed from vdd through a
zero-volt source. Nothing else in the top changes. The groups follow the
instance's subcircuit, as listed below.

==============  ===============================================================
Group           Instances
==============  ===============================================================
bias            bias
v2i             v2i
ring            ring
outbuf          the eight phase buffers
mmd             the multi-modulus divider with its kit gates
dtc             dtc
pfd             pfd
cp              cp
lpf             lpf (its preset ladder)
vwin            vwin
interface       kit buffers and inverters between the logic and the analog
                blocks, and the two reference clock buffers
phase_mux       the two kit mux4 loads of the phase buffers
==============  ===============================================================

The phase muxes belong to the PHY, so their supply is printed but left out of
the total. An element that reaches vdd outside an instance, or an instance of
an unknown subcircuit, stops the bench. The groups must add up to the bench's
own supply current within 0.1 %.

Each block's power is vdd times its mean supply current over the measured
cycles, integrated by the trapezoid rule between reference edges. The bench
prints ``locked = 1`` when every measured reference edge at the PFD has
exactly one divider edge within half a period and every divider cycle holds
exactly 16 oscillator edges.

2. Results
==========

The table below gives each block's supply power beside the plan's budget at
800 MHz and typical. The figures are from ``signoff sim signoff/lumphase.toml
power --corner tt_027C_1v80`` at commit f18c92b, with the filter's two-tap
preset ladder, on the schematic with estimated wire loads. Every block's
figure is the same to the digits shown as in the run of 6fa634a, with the
one-tap ladder.

==========================  ============  ============
Block                       Budget (mW)   Power (mW)
==========================  ============  ============
ring                                      3.381
v2i                                       0.315
ring and v2i                9             3.696
outbuf, eight               3             0.475
mmd                         2             0.232
dtc                         0.5           0.191
pfd                                       0.069
cp                                        0.204
lpf                                       0.000
vwin                                      0.026
bias                                      0.118
pfd, cp, lpf, vwin, bias    1.5           0.417
interface                                 0.007
Total                       16            5.018
==========================  ============  ============

The total is 5.018 mW against the 22 mW row. The v2i, which drives the
ring's bias lines, draws 175 µA of DC current (0.315 mW). The phase muxes, which are not counted, draw
0.051 mW. Where a block bench reads the same block under the same conditions
it agrees within 1 µW: the bias bench gives 117.5 µW, the pfd bench 53 µW for
the pfd and 204 µW for the pump, and the vwin bench 26.5 µW.

The lock and fit figures of the same run are given below.

==========================  ==================
Figure                      Value
==========================  ==================
fit_band                    3
fit_ring_runs               8
fit_vctrl_v                 0.80028
snap_vctrl_v                0.80010
snap_f_mhz                  799.91
fit_dtc_lsb_ps              12.22
dtc_code                    102
cycles, run_cycles          2, 3
count_min, count_max        16, 16
locked                      1
phase_err_first_ps          -14.0
phase_err_last_ps           -9.3
vctrl_move_mv               -0.08
==========================  ==================

The bench before these cuts (commit b298208, run the same way on the same
day) gave 5.0183 mW, against 5.0179 mW in the run of 6fa634a (5.0181 mW at
f18c92b). The ring moved by 0.3 µW, the pfd
by 0.1 µW and the mmd by 0.15 µW. The quadratic through three points puts the
crossing at 0.80010 V where the cubic through five put it at 0.80059 V, so the
snapshot runs 0.5 mV lower, but the scaled point is the same within 0.01 mV.
The LSB moved from 12.220 to 12.218 ps and the code stayed at 102. The
two measured cycles are the first two of the three measured before.

3. Run time
===========

The table below gives the steps of the bench before and after these cuts,
in minutes of wall time, each run on one core beside about seven other runs
on the machine's eight cores, so both are slower than a run alone. The first
column is the run of commit 0043018 alone, from the earlier edition of this
section.

==============================  ===============  ===============  ===============
Step                            0043018, alone   b298208          6fa634a
==============================  ===============  ===============  ===============
DTC fit                         1.1              2.0              2.1
divider fit                     0.1              0.2              0.2
ring points                     2.4 (12 runs)    2.8 (10 runs)    2.6 (8 runs)
snapshot                        2.9              4.7              5.0
closed-loop run                 3.8              5.7              6.0
Total, wall                     10.3             15.4             15.9
Total, CPU                      -                14.8             14.6
==============================  ===============  ===============  ===============

The cuts remove a third of the DTC fit's time points (8089 against 12137), two
of ten ring runs and a fifth of the closed-loop run's time points (4509
against 5589, of which 1297 and 1606 rejected), but the machine's load
changed between the two runs by more than that, so the wall times do not
show it. The closed-loop run's operating point took 62 and 69 s of them.
The snapshot's lead-in of 80 ns from the operating point is kept, because
the ring inside the top still speeds up by about 25 ppm/ns from 80 to 150 ns
after start, and a shorter lead-in would move the 800 MHz point and with it
the figure.

4. Limits of the bench
======================

- Only integer mode at 800 MHz is run. In fractional mode the DTC code and the
  divide ratio change every cycle, which is not measured here.
- The logic (modulator and control) and the phase muxes are not in the total,
  and neither is the power delivered by the reference source.
- Only the schematic with estimated wire loads is run, without mismatch, and
  only at tt_027C_1v80.
