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

1. The DTC is fitted on the loop bench's DTC deck, with the loop's code
   sequence up to code 128. In integer mode the modulator holds the ratio at
   16 and the DTC code at G = Tvco / LSB, rounded as the RTL rounds it, and G
   lies near code 100, so the codes above 128 are not run. The bench drives
   the ratio and the code as fixed levels through the top's own kit buffers,
   so no Icarus run is needed.
2. The ring is fitted as in the loop bench, with 800 MHz as the target. The
   band is the one whose 800 MHz crossing lies nearest the 0.85 V preset.
3. The open-loop top runs free at that band and at the crossing of the ring's
   fitted curve, and its oscillating state is taken just after a divider edge,
   as in the loop bench's snapshot. The frequency of this run scales the
   fitted curve, and the control voltage is where the scaled curve reaches
   800 MHz. The loop bench makes a separate open-top run for the scale, which
   this bench saves.
4. The closed-loop run starts from that state, with vctrl and the filter's
   zero node at the scaled point and the pump on. Each reference edge is
   placed one DTC delay ahead of the divider edge that it meets, so the loop
   starts within a few tens of picoseconds of lock. One lead cycle is
   followed by three measured cycles, bounded by reference edges.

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
power --corner tt_027C_1v80 -j 1`` at commit 0043018, on the schematic with
estimated wire loads.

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

The total is 5.018 mW against the 22 mW row. The phase muxes, which are not
counted, draw 0.051 mW. Where a block bench reads the same block under the
same conditions it agrees within 1 µW: the bias bench gives 117.5 µW, the pfd
bench 53 µW for the pfd and 204 µW for the pump, and the vwin bench 26.5 µW.

The lock and fit figures of the same run are given below.

==========================  ==================
Figure                      Value
==========================  ==================
fit_band                    3
fit_vctrl_v                 0.80029
snap_vctrl_v                0.80059
snap_f_mhz                  800.16
fit_dtc_lsb_ps              12.22
dtc_code                    102
count_min, count_max        16, 16
locked                      1
phase_err_first_ps          -11.9
phase_err_last_ps           -11.0
vctrl_move_mv               -0.06
==========================  ==================

The CI run of d263abe, with the separate scale run, two lead cycles and four
measured cycles, gave 5.0187 mW. The total now reads 0.0004 mW lower, and the
pfd 0.7 µW lower, because one of its four measured cycles drew 2.5 µW more in
the interface and pfd groups than the others. In the new run the three
measured cycles agree within 0.05 µW, and the lead cycle draws 7 µW more. The
DTC figures are unchanged, and the point moved by 18 µV, since the scale is
read from 80 ns on in place of 70 to 90 ns.

3. Run time
===========

The run above took 10.3 minutes of one core. The bench before this change,
run alone at tt on commit d562815 with figures equal to those of the CI run of
d263abe, took 16.1 minutes (20.2 in the CI run beside seven others). The
table below gives the steps.

==============================  ===============  ===============
Step                            d562815 (min)    0043018 (min)
==============================  ===============  ===============
DTC fit                         2.6              1.1
divider fit                     0.2              0.1
12 ring points                  2.4              2.4
open-top scale run              2.6              -
snapshot                        3.1              2.9
closed-loop run                 5.1              3.8
Total                           16.1             10.3
==============================  ===============  ===============

4. Limits of the bench
======================

- Only integer mode at 800 MHz is run. In fractional mode the DTC code and the
  divide ratio change every cycle, which is not measured here.
- The logic (modulator and control) and the phase muxes are not in the total,
  and neither is the power delivered by the reference source.
- Only the schematic with estimated wire loads is run, without mismatch, and
  only at tt_027C_1v80.
