=============================
Multi-modulus divider (mmd)
=============================

1. Design
=========

The mmd divides the ring clock by 8 to 31 and is used over 10 to 17. It is a
chain of four TSPC 2/3 cells (div23) with one extension stage, following the
cell chain and range extension of Vaucher et al. (A family of low-power truly
modular programmable dividers in standard 0.35 µm CMOS technology, IEEE
Journal of Solid-State Circuits, 2000). Each cell divides its input by 2, or by
3 once per output cycle when its program bit is set, so four cells give

    N = 16·r4 + 8·r3 + 4·r2 + 2·r1 + r0

for r4 = 1. With r4 = 0 the extension ends the chain at the third cell and
N = 8 + 4·r2 + 2·r1 + r0, so every ratio from 8 to 31 is its own binary code.
Codes below 8 are not valid.

Each div23 holds two rising-edge TSPC flip-flops. The toggle flop drives out
and swallows one input period when modout and p are both high. The mod flop
samples modin while out is high and drives modout for one input period. The
third stage of each flop carries a weak keeper, so that a cell keeps its state
while its clock is held low. The output of the mmd is the modout of the second
cell through two inverters, one pulse of two or three input periods per cycle.

2. Ports
========

The ports of the two subcircuits are listed below in netlist order.

=========  =========  ==========================================================
Block      Port       Function
=========  =========  ==========================================================
div23      vdd, vss   supply
div23      in         clock, rising edges counted
div23      modin      end of cycle from the next cell (tie high in the last cell)
div23      p          program bit, 1 divides by 3 once per cycle
div23      out        divided clock to the next cell
div23      modout     end of cycle to the cell before
mmd        vdd, vss   supply
mmd        in         ring clock, up to 1.2 GHz
mmd        r0 to r4   ratio, binary, r0 the LSB
mmd        out        divider clock to the PFD fb input and to clk_div
=========  =========  ==========================================================

The mmd netlist (cir/mmd.spice) is not a sign-off cell. Decks include it and
the sign-off tool supplies div23 and the kit cells sky130_fd_sc_hd__or2b_1 and
sky130_fd_sc_hd__o21a_1.

3. Ratio timing
===============

The mmd latches r4..r0 on the rising edge of out that starts a cycle, and that
ratio sets the length of the cycle that ends at the next rising edge of out.
The logic drives the ratio for the cycle that ends at edge k right after edge
k-2, so the bits are stable for a whole cycle before edge k-1 latches them.
The latch is a TSPC flip-flop clocked by out itself, so its clock leads
clk_div and the logic cannot break its hold. Its output settles within 0.36 ns
of the edge at ss -40 °C, and the cells read their program bits two or more
input periods after the edge (1.67 ns at 1.2 GHz), so no cell sees a bit change
inside a cycle.

4. Extension
============

With the latched r4 (ext) low, an or2b gate holds modin of the third cell high
and the fourth cell is bypassed. An o21a gate passes the third cell's output to
the fourth cell's clock only while ext is high or the fourth cell's out is high.
While bypassed, the fourth cell is therefore clocked until out is low, which is
its state at the start of every cycle, and then held there with its clock low.
The third cell's output is low for the first two input periods of every cycle,
so ext never changes while the gated clock is high. A cycle of 16 to 31 that
follows cycles of 8 to 15 is then exact. A fourth cell left running while
bypassed could be caught halfway through its count, and the next cycle would
then end after half of it (8 periods instead of 16 in a step from 15 to 16).
The same gate brings the fourth cell to its start state after power-up.

5. Sizes
========

The main devices are listed below. All have L = 0.15 µm except the keepers.

==========================  ==============  ====================================
Devices                     W (µm)          Reason
==========================  ==============  ====================================
Toggle stage 1 pull-up      2, 3 in series  slowest path of the cell (swallow)
Toggle stage 1 pull-down    1, 2 in series  matches the pull-up
Stage 2 and 3 nfets         1.5             evaluate inside the hold margin
Cell out inverter           3 / 1.5         next cell clock, about 15 fF
Keepers                     0.42, L = 1     under 1/10 of the stage 3 drive
Latch                       0.42 to 0.84    150 MHz at most, small load on out
Output inverter             4 / 2           latches, PFD and clk_div
==========================  ==============  ====================================

A single cell, driven by a kit buffer in a test deck outside the sign-off
configuration, divided by 2 and by 3 correctly up to 2.5 GHz at ss 125 °C and
ss -40 °C.

6. Figures
==========

The divider bench (benches/divider.sp) drives the mmd at 1.2 GHz from a pulse
source through sky130_fd_sc_hd__inv_2 and buf_2. Out is loaded by 10 fF of
wire, by the clock pin of a sky130_fd_sc_hd__dfrtp_1 (the only load that the
PFD puts on fb) and by the buf_2 that makes clk_div. A cycle counter on clk_div
addresses a table of ratios, and a register drives the bits through kit
buffers right after each rising edge of out (0.57 ns after it at ss -40 °C).
The sequence holds each ratio from 10 to 17 for three cycles and then
alternates N and N+1 for four cycles for each N from 10 to 16.
lumphase.divider_check counts the input periods in every output cycle after
the first two and compares each count with the ratio on the bits just before
the cycle started. A ratio counts in ratios_ok when all of its held cycles are
exact, and a pair counts in alternating_ok when all of its alternating cycles
are. Delay is from the input edge to the rising edge of out that it causes.
Power is the mmd supply over one output cycle at 800 MHz and ratio 16.

The results of the divider bench are given below, on the schematic with
estimated wire loads, at the five corners and at two crossings outside them.

===================  =========  ==============  ========  ========
Corner               ratios_ok  alternating_ok  delay_ps  power_mw
===================  =========  ==============  ========  ========
tt, 27 °C, 1.80 V    8          7               372       0.230
ss, 125 °C, 1.71 V   8          7               487       0.215
ss, -40 °C, 1.71 V   8          7               484       0.200
ff, -40 °C, 1.89 V   8          7               291       0.250
ff, 125 °C, 1.89 V   8          7               317       0.281
ff, 125 °C, 1.71 V   8          7               363       0.224
ss, -40 °C, 1.89 V   8          7               390       0.249
===================  =========  ==============  ========  ========

The specification's row divider_ratios needs ratios_ok of 8 at every corner,
and the power budget of the mmd is 2 mW at 800 MHz. The two crossings were run
with the ff 125 °C and ss -40 °C corners and the supply set to the other end
of its range. They are not part of the sign-off configuration.

The same deck was also run outside the sign-off tool at ss -40 °C and 1.71 V
with a faster input. At 1.6 GHz every cycle of the sequence was exact. At
2.0 GHz every odd ratio came out one period long, so the margin over 1.2 GHz
at the slow corner is at least 33 %.

7. Run time
===========

The bench is one ngspice run a corner. The ratio sequence at 1.2 GHz (675 ns)
takes about nine tenths of it, and the power run at 800 MHz the rest. Both run
on KLU at reltol 1e-3.

The stimulus's XSPICE counter, tables and bridges would make ngspice cut
trtol from 7 to 1, which holds every step to the finest detail of the kit
edges. The deck sets xtrtol to 7 and a step limit of 40 ps (21 points an input
cycle) in place of 15 ps. At tt this takes 27353 points and 136 thousand
iterations for the sequence in place of 56540 and 228 thousand, and 3188
rejected points fall to 112. Every count and the supply power are the same,
and the delay reads 3 ps later. The figures of both at the corners run are
given below, each from ``signoff sim`` on one core beside about seven other
runs on the machine's eight cores.

=====================  ===========  ===========  ===========  ===========
Figure                 tt, before   tt, after    ss -40 °C,   ss -40 °C,
                                                 before       after
=====================  ===========  ===========  ===========  ===========
ratios_ok              8            8            8            8
alternating_ok         7            7            7            7
delay_ps               372.3        375.3        484          482.6
power_mw               0.2304       0.2305       0.200        0.199
Core-minutes           4.2          2.0          3.5          1.9
=====================  ===========  ===========  ===========  ===========

The ss -40 °C figures before are those of section 6 and the core-minutes
before are from the CI run of 6d2e9d6, since the old deck was run at tt
only. At the other three corners the new deck gave ratios_ok 8 and
alternating_ok 7, with delays of 489.6, 296.7 and 322.9 ps and supply powers
of 0.215, 0.246 and 0.281 mW at ss 125 °C, ff -40 °C and ff 125 °C, and took
1.8, 2.1 and 1.5 core-minutes. Steps of 30 ps at trtol 7 took 152 thousand iterations and put the
delay 2.3 ps later, and 15 ps at trtol 7 took 210 thousand with the delay
unchanged. Outside the sign-off tool, the deck at trtol 1 and 15 ps took
291 s of analysis on the loaded machine, and at trtol 7 and 40 ps 101 s.
