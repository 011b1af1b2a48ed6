.. ============================================================================
.. ring.rst : ring oscillator, V-to-I converter and output buffers
.. ============================================================================

1. Ring oscillator
==================

The ring (``cir/ring.spice``) is an eight-node feedforward-coupled ring in the
2D+1F arrangement, running in Mode-3. Each node is driven by a direct inverter
D from n(i-1), a feedforward inverter F from n(i-6) at half of D, and an
auxiliary inverter A from n(i-4) at 1/16 of D. In Mode-3 every node leads the
one before it by 135 degrees, so n(i+5) lags n(i) by 45 degrees and the
outputs in phase order are ph[k] = n(5k mod 8): n0, n5, n2, n7, n4, n1, n6, n3.

Each node has its own starving pair, a PMOS from vdd and an NMOS to vss, which
the three inverters of that node share. The pair mirrors the biases vbp and vbn
of the V-to-I converter at eight times the reference current, so the control
voltage sets the peak current of every edge. A 4-bit binary MIM bank on every
node selects one of 16 bands.

The plain pfet_01v8 has a threshold of 0.91 V at tt and 1.05 V at ss -40 °C
(gm/ID tables of ``tools/sweep_tables.py``). Under a starving device at 1.71 V
that leaves no headroom. In exploratory runs with plain pfet_01v8 in D and F
and ideal bias sources, the fastest band at ss 125 °C rose only from 825 to
890 MHz when the starving current was doubled. Every PMOS in the signal path is therefore
pfet_01v8_lvt, whose shortest modelled length is 0.35 µm. D and F use that
length for the PMOS and 0.30 µm for the NMOS (nfet_01v8_lvt), twice the minimum,
for lower flicker noise. A first A at L = 1 µm loaded each node with 21 fF of
gate and cost 15 % of the top frequency, so A keeps the 1/16 ratio at the
minimum width with L = 0.5 and 0.6 µm.

1.1 Ports
---------

The ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5 % and ground
   * - vbp, vbn
     - input
     - starving gate biases from v2i
   * - start
     - input
     - active high, forces the rest state 10100101 (see 1.3)
   * - bank0 to bank3
     - input
     - band code, bank3 the most significant, high adds capacitance
   * - bank_n0 to bank_n3
     - input
     - complements of the band code
   * - n0 to n7
     - output
     - ring nodes, to the output buffers
   * - clk
     - output
     - n0 through the tap buffer, to the mmd input

1.2 Node sizes
--------------

The devices of one node are listed below. All widths and lengths are in µm.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 34

   * - Device
     - Type
     - W / L
     - Reason
   * - starving PMOS
     - pfet_01v8_lvt
     - 32 / 0.5
     - x8 of the v2i diode (4 / 0.5)
   * - starving NMOS
     - nfet_01v8
     - 16 / 0.5
     - x8 of the v2i diode (2 / 0.5)
   * - D
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 8 / 0.35, 4 / 0.30
     - sets the top band at ss 125 °C
   * - F
     - same as D
     - 4 / 0.35, 2 / 0.30
     - half of D
   * - A
     - same as D
     - 0.84 / 0.6, 0.42 / 0.5
     - W/L of D over 16 at the minimum width
   * - bank capacitors
     - cap_mim_m3_1
     - 1.94² to 5.75²
     - 8.7, 17.4, 34.8 and 69.6 fF (unit Cu)
   * - bank switches
     - nfet_01v8
     - 0.75 to 6 / 0.15
     - Ron·C near 15 ps in every bit
   * - plate ties
     - nfet_01v8
     - 0.42 / 0.15
     - tie an unselected plate to the node
   * - tap buffer
     - nfet_01v8, pfet_01v8
     - 0.42/0.84, 2/4 at 0.15
     - drives the mmd input (about 15 fF)

An unselected bank capacitor has its bottom plate tied to the node by a switch
driven from bank_n, so it carries no charge and its plate never floats below
ground. The node capacitance without the bank is about 87 fF, so Cu is 10 % of
it and Cmax/Cmin is 2.5 as planned. The node carries an estimated wire load of
10 fF. Every node has the same tap buffer. On n0 it drives clk, and on the
other seven it drives a 15 fF dummy load, so the tapped phase sees no extra
load.

1.3 Start
---------

A ring set to 10101010 (nodes i and i-4 equal) latches, with D holding every
node against F and A. While start is high the NMOS starving gate of n0 and the
PMOS starving gate of n4 are switched off and a minimum-size hold device pulls
n0 high and n4 low. The ring then comes to rest at 10100101, where every node
is opposite to n(i-4), and leaves in Mode-3 when start falls. Every node
reaches its starving gates through the same pair of pass gates, and every node
carries the same hold pair, so the eight nodes load the bias lines and each
other equally. A first version that switched only the gates of n0 and n4 put
4.4 degrees of systematic error on ph0 and ph4 at about 1.1 GHz (startup
bench, tt), and the present one leaves 1.8 degrees there. The pass gates leave
each node's starving gates a few kΩ from the bias line, so those gates follow
their own node's edges through Cgd. At tt that raised the bands by 6 to 13 %
against the direct connection, by the same amount on every node.

Start must be low through the operating point of a deck and rise in the
transient. With start high the operating point of ngspice does not converge,
and its transient fallback leaves the floor filter of v2i unsettled, so the
ring runs on the control current alone.

Without start, a ring set to 10101010 stays latched. A ring set to 11001100,
which is a snapshot of Mode-2, stays in Mode-2 with A at 1/16 of D. A at 1/8
removes Mode-2 from that state at tt but latches the ring at ss 125 °C on band
15, and slows Mode-3 by 12 %, so A stays at 1/16 and start is always asserted
before band search.

2. V-to-I converter
===================

The converter (``cir/v2i.spice``) sums a floor current and a control current
into the NMOS diode of vbn, and mirrors it into the PMOS diode of vbp. The
floor is the 10 µA bias current, received by a diode-connected nfet_01v8 and
mirrored 3.6 times (36 µA). The mirror gate is filtered by 640 kΩ of res_high_po and
14.5 pF of cap_mim_m3_1 (17 kHz), because bias noise through the floor current
would otherwise dominate the ring's jitter. fast shorts the filter resistor
with a pass gate during the bias wait. The control current flows in an
nfet_01v8_lvt source follower with 7.2 kΩ of res_high_po under it, and is
folded through a PMOS diode so that the follower stays in saturation at the
top of the window at 1.71 V. At ss -40 °C and 1.14 V it has 0.39 V across it
against a saturation voltage of 0.18 V, with 38 µA in it.

The floor sets the slowest band's lowest frequency, because at the low trip
point the follower carries almost no current at ff -40 °C. The control
resistor sets the top of the fastest band at ss 125 °C. Section 4.4 gives the
design runs from which both were sized.

vbp and vbn carry no decoupling capacitor. With 1 pF on each, the starving
biases moved by 3 % of frequency between the resting and the running ring and
settled with a time constant near 10 ns, which also added delay inside the
loop.

2.1 Ports
---------

The ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5 % and ground
   * - ib
     - input
     - 10 µA from the bias block into the floor diode
   * - vctrl
     - input
     - control voltage, window 5/18 to 12/18 of vdd (0.5 to 1.2 V at 1.8 V)
   * - fast
     - input
     - active high, bypasses the floor filter during start-up
   * - vbp, vbn
     - output
     - starving gate biases of the ring

3. Output buffers
=================

Each output buffer (``cir/outbuf.spice``) is two inverters at L = 0.15 µm,
1/2 µm and then 2/4 µm (NMOS/PMOS). The first stage adds about 4 fF to its ring
node. The second drives one input of a sky130_fd_sc_hd__mux4_1 and an estimated
6 fF of wire in every bench. The ports are vdd, vss, in and out.

4. Measured figures
===================

4.1 Tuning
----------

The tuning figures below were printed by ``signoff sim signoff/lumphase.toml
tuning --corner CORNER`` on commit 99f1380, on the schematic with estimated
wire loads and without mismatch. Every band is read at the trip points of the
window comparators at the corner's supply (section 5). The limits in
parentheses are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt 27 °C 1.80 V
     - ss 125 °C 1.71 V
     - ss -40 °C 1.71 V
     - ff -40 °C 1.89 V
     - ff 125 °C 1.89 V
   * - window_lo_v / window_hi_v, V
     - 0.500 / 1.200
     - 0.475 / 1.140
     - 0.475 / 1.140
     - 0.525 / 1.260
     - 0.525 / 1.260
   * - f_low_mhz, MHz (at most 500)
     - 343.0
     - 264.2
     - 292.9
     - 425.4
     - 381.7
   * - f_high_mhz, MHz (at least 800)
     - 1232.1
     - 900.1
     - 1196.0
     - 1639.2
     - 1189.5
   * - overlap_pct, % (at least 25)
     - 82.2
     - 70.4
     - 77.6
     - 88.0
     - 81.9
   * - step_max_pct, %
     - 8.5
     - 9.6
     - 10.9
     - 7.9
     - 7.4
   * - band 0 at the low / high trip point, MHz
     - 831 / 1232
     - 680 / 900
     - 803 / 1196
     - 985 / 1639
     - 848 / 1189
   * - band 15 at the low / high trip point, MHz
     - 343 / 523
     - 264 / 355
     - 293 / 431
     - 425 / 752
     - 382 / 574
   * - kvco_b00 / kvco_b15, MHz/V
     - 573 / 257
     - 330 / 137
     - 591 / 208
     - 890 / 444
     - 465 / 262
   * - mode3_runs of 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - power_ring_mw near 800 MHz, mW
     - 4.39
     - 3.18
     - 2.50
     - 4.17
     - 4.26
   * - power_outbuf_mw near 800 MHz, mW
     - 0.47
     - 0.46
     - 0.41
     - 0.51
     - 0.75
   * - wall time of the bench, s
     - 123
     - 162
     - 132
     - 256
     - 137

Every row holds at the five corners. The wall times are for two benches
running side by side on a machine shared with other runs.

At ff -40 °C the top of every band is the same as with the previous v2i
(band 0 at 1639.2 MHz, band 15 at 751.9 MHz), because there the ring is no
longer limited by its starving current at 1.26 V.

4.2 Start-up and phase spacing
------------------------------

The startup bench was run with ``signoff sim signoff/lumphase.toml startup
--corner CORNER -j 2`` on commit ef23ed8 at ff_125C_1v89 and tt_027C_1v80
and on b891c75 at ss_n40C_1v71, each with the nominal run and 20 mismatch
samples, with the machine fully loaded. The two commits differ only where a
ring shows no edge early after release, which at those two corners happened
only in the case without start. The CI run of d263abe ran the same samples on the
previous deck. Every case of every run printed mode 3 in both, and order_ok
was 1 in every run except ss_n40C_1v71 sample 10 (0 in both, at 9.3 degrees).
The spacing figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 12 14

   * - Corner
     - spacing_error_deg, samples
     - spacing_error_deg, samples, d263abe
     - Nominal
     - Runs without figures (now, d263abe)
   * - ff_125C_1v89
     - 1.31 to 6.55
     - 1.31 to 5.46 (17 read)
     - 0.04
     - 0, 3
   * - ss_n40C_1v71
     - 1.81 to 9.81
     - 1.84 to 9.79
     - 0.12
     - 0, 0
   * - tt_027C_1v80
     - 1.72 to 8.34
     - 1.70 to 8.33
     - 0.03
     - 0, 0

The phase_spacing row is therefore missed at every corner by the untrimmed
ring. Sample by sample the readings lie within 0.17 degrees of
those of d263abe, spacing_band and spacing_vctrl_v are the same in every
sample, and spacing_freq_mhz is within 0.8 MHz (the 10 ps step reads about
0.5 MHz higher).

4.2.1 Drift of the reading
~~~~~~~~~~~~~~~~~~~~~~~~~~

Four runs of d263abe gave no figures because their reading drifted by 0.28
to 0.49 degrees against the 0.25 degree check (ss_125C_1v71 sample 6 and
ff_125C_1v89 samples 3, 13 and 14), which also lost their mode figures. At
ff 125 °C this was not settling. The spacing run of sample 13 was repeated
alone for 40 ns at several step limits, with the results below (worst pair's
cycle-to-cycle spread about its trend over the last 20 ns, and the check's
drift for the run ending at 30 to 40 ns).

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Step limit
     - Spread, degrees
     - Drift, degrees
     - Core time
   * - 20 ps
     - 0.27
     - 0.34 to 0.51
     - 15.9 s
   * - 20 ps, trtol 1
     - 0.034
     - 0.02 to 0.04
     - 26.2 s
   * - 10 ps
     - 0.019
     - 0.02 to 0.04
     - 18.2 s
   * - 5 ps
     - 0.005
     - 0.00 to 0.01
     - 33.3 s

The pair means of the four runs agree within 0.06 degrees. With 20 ps steps
each buffered edge at ff 125 °C holds one or two points, and the error of its
crossing time beats between the period and the step grid every 8 to 25
cycles. The spacing run therefore uses 10 ps. The same beat, smaller, is
seen at the other corners of d263abe (0.1 to 0.18 degrees at ss 125 °C, tt
and ss -40 °C).

The two other runs of d263abe without figures, ff_n40C_1v89 samples 5 and 14,
printed nothing. In both the operating point of the first case (all nodes at
mid-rail, band 15) failed through gmin and source stepping, and the run
ended in the transient operating point, after 8 to 10 s there and at the
bench's 4-minute limit in the CI run of cf4cd2e. Run alone on b1954f1, the deck
of sample 5 was still in it after 300 s. The cause was
clk. With n0 held at mid-rail, the first inverter of the tap buffer sits near
its trip point, and in those two samples its mismatch left clk at 1.40 and
1.66 V in place of vdd, which the 18 other samples reach. The first mmd cell
clocked at that level has its toggle loop (an odd number of inversions) and
its dynamic nodes in their high-gain region, and the second cell's dynamic
nodes are held only by leakage and rshunt, so Newton's method finds no
solution from any start. With the mmd removed the same operating point
converges in 3 s. The deck therefore sets clk to vdd with its own initial
condition. The ring's nodes keep the initial conditions of every case, and
clk is the level that the tap buffer gives whenever n0 is above its trip.
Both samples then converge by dynamic gmin stepping in 2 to 3 s.

The bench was run with the initial condition on clk (commit e6577c0) by
``signoff sim signoff/lumphase.toml startup --corner CORNER -j 1``, each with
the nominal run and 20 samples, at the two corners below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Corner
     - spacing_error_deg, samples
     - Before (run and samples)
     - Core-minutes
   * - ff_n40C_1v89
     - 1.39 to 7.85
     - 1.78 to 6.49 (b891c75, 1 to 14 without 5 and 14)
     - 29.4
   * - tt_027C_1v80
     - 1.72 to 8.34
     - 1.72 to 8.34 (ef23ed8)
     - 25.6

Every case of every run printed mode 3, and order_ok was 1 in every run.
Samples 5 and 14 at ff -40 °C read 3.81 and 7.85 degrees, so sample 14 is now
the worst there. At tt every figure that a row reads is the same as on
ef23ed8, sample by sample, and the judging time of the first case moved by
0.5 ps at most. That holds for the seven samples at tt whose clk sat at 0 to
1.35 V at the first operating point before (samples 3 to 6, 14, 18 and 20,
read with the mmd removed), so the mmd's start state does not reach the
figures. At ff -40 °C the twelve samples of the earlier run read the
same, except sample 6, whose spacing reading moved by 0.002 degrees with
spacing_vctrl_v 0.34 mV higher. In its spacing runs clk was already
within 1 µV of vdd at the operating point, so that change is numerical and
not a different start.

4.2.2 Settling at ss -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss -40 °C the ring's phases settle slowly. In design runs of this deck's
circuit without mismatch, on band 2 near 0.8 V (805 MHz), the worst pair
still read 10.3 degrees 19 ns after start, 2.8 degrees at 42 ns and 0.24
degrees at 98 ns, a time constant near 19 ns. From the Mode-3 snapshot the
worst pair started at 5 degrees and decayed at the same rate. At the other
four corners the same runs settled below 0.15 degrees within 20 ns. The
average of every node's NMOS starving gate moved by up to 40 mV over 60 ns
against vbn, while the PMOS gates settled within 5 ns. With vbn near 0.98 V
at 1.71 V both devices of the NMOS gate's pass gate are below threshold at
ss -40 °C (pfet_01v8 near 1.05 V, nfet_01v8 with 0.98 V of body bias), so
that gate is held only by leakage and by its own node through Cgd. This is
open, and it is the likely source of both the slow settling and part of the
spacing spread.

The 0.25 degree check passes well before the pairs have settled there. On
commit 58e43ed, which ended the spacing run on the first reading that passed,
the runs at ss -40 °C ended at 44 to 64 ns with the drift falling by about a
sixth every 4 ns (a time constant near 23 ns), and the readings differed
from the 99.51 ns readings of d263abe by -0.73 to +0.87 degrees, the nominal
run reading 0.66 degrees. On b891c75 the run goes on to a drift of 0.05
degrees. The runs there took 11 to 18 stretches (68 to 95.51 ns), and the
eight that reached the end read a drift of 0.03 to 0.08 degrees. At tt 19
runs were settled on the first stretch and two on the second, and at
ff 125 °C every run was settled on the first.

4.2.3 Core time
~~~~~~~~~~~~~~~

The core time of one run was measured by pausing ngspice after each part of
the deck, with one thread and the machine loaded by other work. The results
are given below for the nominal run at tt and sample 1 at ss -40 °C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part of the run, core seconds
     - tt, d263abe
     - tt, ef23ed8
     - ss -40 °C, d263abe
     - ss -40 °C, ef23ed8
   * - three band 15 cases
     - 27.9
     - 14.9
     - 24.1
     - 24.5
   * - three band 0 cases
     - 22.2
     - 13.0
     - 24.7
     - 17.7
   * - 10101010 without start
     - 3.3
     - 3.7
     - 4.1
     - 3.3
   * - band measure
     - 3.5
     - 3.1
     - 3.9
     - 3.2
   * - spacing run
     - 9.9 (30 ns)
     - 11.8 (28 ns)
     - 29.8 (99.51 ns)
     - 46.3 (92 ns)
   * - whole run, with loading the deck
     - 68.8
     - 47.4
     - 88.3
     - 95.8

The core time of each corner's 21 runs is given below. d263abe ran 20 runs
outside tt, eight at a time on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Present deck, core-minutes
     - d263abe, core-minutes
   * - ff_125C_1v89
     - 18.8
     - 28.2
   * - ss_n40C_1v71
     - 33.9 (31.4 on ef23ed8)
     - 35.3
   * - tt_027C_1v80
     - 20.0
     - 28.1

The start-up cases end as soon as their mode is steady (about 15 ns on band
15 and 6 ns on band 0 at tt, against runs of 40 and 22 ns). At ss -40 °C
band 15 was judged at 18.7 to 28 ns (10 of 63 cases at 28 ns) and band 0 at
9.9 ns or later (4 of 42 cases at 18 ns).
The spacing run costs about 1.5 times as much for each nanosecond at 10 ps,
and at ss -40 °C it must run about as long as before to read settled phases.
Its 17 checks there, each writing the waveform and starting the post script,
cost about 7 s of the 46 s. That corner therefore gains about a tenth over
its 21 runs, and its sample 1 alone took longer than before.

A later profile of sample 2 at ss -40 °C on the present deck, with the
machine loaded by about nine processes, is given below. It took 187 core
seconds in all, about twice the figures above for the same corner.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part of the run
     - Wall time, s
     - Simulated
   * - three band 15 cases
     - 47.0
     - 29 to 30 ns each
   * - three band 0 cases
     - 40.7
     - 15 to 18 ns each
   * - 10101010 without start
     - 10.0
     - 20.5 ns
   * - band measure
     - 6.1
     - 10 ns
   * - spacing run, 18 stretches
     - 85.2
     - 92 ns at 10 ps
   * - loading the deck, operating points and checks
     - 6.8
     - 

Every part costs about five Newton iterations for each time point, and the
device loads take 80 % of the time. The step limit does not set the cost. A
band 15 case run for 30 ns at 40 ps and at 88 ps took 945 and 813 time
points with the same 4.5 thousand iterations and the same 9.0 s. Device
bypass (``.option bypass=1``), which skips the evaluation of a device whose
voltages have not moved, cut the load time of a band 0 case from 4.2 to
2.7 s and the case from 7.0 to 5.3 core seconds, and the same band 15 case
from 8.2 to 6.7. The deck therefore uses it. In the tuning bench it halved
the run at ss 125 °C but moved f_low_mhz from 264.22 to 269.06 MHz and
overlap_pct from 70.36 to 72.30 %, so the tuning bench does not. The
start-up cases are as long as the judging rule needs (three periods of one
steady mode after a window of 2.2 periods), and at ss -40 °C the spacing run
is as long as the starving gates' settling needs (section 4.2.2), so neither
was shortened.

The deck was run with ``signoff sim signoff/lumphase.toml startup --corner
CORNER -j 1 --samples 2`` before and after bypass, each time the nominal run
and samples 1 and 2, on a machine loaded by other work. The spacing figures
are given below. Every case printed mode 3 and every run order_ok 1 in both.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - spacing_error_deg
     - tt, before
     - tt, after
     - ss -40 °C, before
     - ss -40 °C, after
     - ff 125 °C, before
     - ff 125 °C, after
   * - nominal
     - 0.0336
     - 0.0301
     - 0.1169
     - 0.1266
     - 0.0391
     - 0.0391
   * - sample 1
     - 4.5493
     - 4.5558
     - 6.1902
     - 6.1581
     - 3.4476
     - 3.4390
   * - sample 2
     - 3.3081
     - 3.3028
     - 4.4777
     - 4.4768
     - 2.7427
     - 2.7386

Bypass raises the cycle-to-cycle spread of the reading by up to 0.03
degrees, so a run near the 0.05 degree drift can take another stretch or
two, as tt sample 2 did (three stretches against one). At ss -40 °C the
runs took 15, 16 and 16 stretches against 15, 17 and 18.

The load of the machine moved the core time of one and the same deck by up
to 70 % between runs, so the times were taken from pairs run side by side.
The three runs took 200.2 s before and 199.0 s after at tt, and 254.7 s
before and 189.2 s after at ff 125 °C. Back to back on one core, a single
start-up case took a fifth less with bypass, and that is the expected gain.

4.3 Ring bench
--------------

The ring bench of signoff/ring.toml prints f_high_mhz, the frequency of band 0
with vctrl at the high trip point, which the ring_range_high row judges. Its
figures below were printed by ``signoff sim signoff/ring.toml ring --corner
CORNER``, before the v2i change on commit 66a8427 and after it on commit
99f1380. The wall time is that of the run after the change, with two
benches side by side.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt 27 °C 1.80 V
     - ss 125 °C 1.71 V
     - ss -40 °C 1.71 V
     - ff -40 °C 1.89 V
     - ff 125 °C 1.89 V
   * - vctrl, V
     - 1.200
     - 1.140
     - 1.140
     - 1.260
     - 1.260
   * - f_high_mhz before, MHz (at least 800)
     - 1244.6
     - 914.8
     - 1217.5
     - 1639.1
     - 1195.1
   * - f_high_mhz after, MHz (at least 800)
     - 1232.1
     - 899.6
     - 1189.5
     - 1639.3
     - 1189.1
   * - n5_lag_deg after, degrees
     - 45.0
     - 45.1
     - 43.6
     - 45.0
     - 45.0
   * - wall time of the bench, s
     - 41
     - 23
     - 31
     - 54
     - 50

n5_lag_deg, the lag of n5 behind n0, was within 1.4 degrees of 45 in every
run, so every figure is in Mode-3. The bench's band 0 is within 0.6 % of the
tuning bench's band 0 at the same point.

4.4 range_low
-------------

range_low was missed by the first-cut ring and met on the second recorded
attempt. The attempts are listed below with the slowest band's lowest
frequency at ff -40 °C, the corner that sets the row.

.. list-table::
   :header-rows: 1
   :widths: 10 18 44 28

   * - Attempt
     - Run
     - Circuit
     - f_low_mhz at ff -40 °C
   * - 1
     - CI run, 5ff83e0
     - first-cut ring, 50 µA floor, 11.5 kΩ, read at 0.5 V
     - 553.0 (missed)
   * - 1
     - design run, 1a737b4
     - the same, read at the low trip point (0.525 V)
     - 556.6 (missed)
   * - 2
     - design run, 99f1380
     - 36 µA floor, 7.2 kΩ control resistor
     - 425.4 (met)

The second attempt was sized in design runs of the ring bench's deck at
66a8427, with the v2i edited in the deck and not kept, band 15 at the low trip
point at ff -40 °C and band 0 at the high trip point at ss 125 °C. The results
are given below in MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Floor
     - Control resistor
     - band 15, 0.525 V, ff -40 °C
     - band 0, 1.14 V, ss 125 °C
   * - 50 µA
     - 11.5 kΩ
     - 556.6 (tuning bench)
     - 914.8
   * - 34 µA
     - 11.5 kΩ
     - 399.2
     - 845.8
   * - 34 µA
     - 9.2 kΩ
     - 400.1
     - 867.6
   * - 34 µA
     - 7.2 kΩ
     - 400.9
     - 891.3

Lowering the floor by a third brought the slowest band down by 28 %, while
the fastest band at ss 125 °C lost 7.5 %. The control resistor moved band 15
at ff -40 °C by less than 2 MHz, so it was used to win back the top. The floor
was then set at 36 µA to leave both rows a similar margin (15 % and 12.5 % in
the tuning bench). The bank was not changed. Its largest step stays at
10.9 % at ss -40 °C (10.8 % before), because the floor does not change the
node capacitance.

4.5 Oscillator gain and drift
-----------------------------

A change of the v2i moves the oscillator gain that the loop is fitted from.
The table below gives the two-point gain over the window (kvco_bNN of the
tuning bench) of the band in which 666.67 MHz lies nearest the middle of the
band's range, before (1a737b4) and after (99f1380) the change.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - Before
     - After
   * - tt 27 °C 1.80 V
     - 207.0 MHz/V (band 8)
     - 388.1 MHz/V (band 6)
   * - ss 125 °C 1.71 V
     - 147.1 MHz/V (band 3)
     - 278.9 MHz/V (band 2)

The gain nearly doubles, because the control resistor is 0.63 times its former
value and the floor is lower. The loop bench and the model were not rerun
after the change, so their fitted Kvco and bandwidth figures are those of the
previous v2i. The two-point gain of a band is a chord over the window and
differs from the fitted slope at the locked point.

Ring drift at a fixed band and vctrl is almost unchanged. Band 0 at the high
trip point runs at 1196.0 MHz at ss -40 °C and 900.1 MHz at ss 125 °C, 24.7 %
lower when hot, or about 9 % per 60 °C (1223.1 and 915.2 MHz before, 25.2 %).

4.6 Open points
---------------

The following points are measured and not closed.

* The gain near 666.67 MHz is about 1.9 times what it was with the previous
  v2i at tt and ss 125 °C, and the largest band gain is at ff -40 °C
  (kvco_b00 890 MHz/V). The pump code that the logic chooses from its
  two-point measure of Kvco/N must cover it, and the loop bench has not been
  rerun on it.
* The largest band step is 10.9 % at ss -40 °C, above the 10 % of the plan.
* The tuning run at ss -40 °C stopped on "timestep too small" at a band
  step, and later fell back to a transient operating point. The band bits and
  vctrl ramp over 1 ns and the deck sets rshunt, with which every run since
  has completed.
* Without start, 11001100 stays in Mode-2 and 10101010 stays latched, so
  start must be asserted after every power-up and every loss of lock that
  restarts band search.
* The untrimmed phase spacing misses its 3 degree row at every corner run
  (section 4.2), and the NMOS starving gates of the ring float at
  ss -40 °C, where the spacing run needs about 90 ns to settle.
* Two start-up runs of d263abe at ff -40 °C ended in the operating point of
  their first case (section 4.2.1).

5. Benches
==========

The tuning bench (``python3 -m lumphase.tuning`` with ``benches/tuning.sp``)
holds the ring, v2i, the bias block, eight output buffers with their mux loads
and the mmd on clk at ratio 16. vctrl comes through 8.8 kΩ, the filter
resistor. One transient visits the 16 bands at the low trip point of the window
comparators and then at the high one, with the band code stepped through kit
buffers, so the operating point is solved once. Each point settles for 0.8 ns
and 0.7 periods after its band change and is read over 2.3 periods of a period
estimate (900 MHz at band 0, 750 MHz at ss, 10 % slower a band), which holds
two rising edges of every node while the ring runs within 15 % of the
estimate. A version that paused the run at each point and read the period of
its first two edges of n0 stopped at tt_027C_1v80 in the CI run of add679a
(band 8 at the low trip, one rising edge after a pause at which ngspice
reported a failed convergence), and was withdrawn. A point that
is not in Mode-3 is counted out of mode3_runs. It prints window_lo_v and
window_hi_v, f_bNN_lo and f_bNN_hi for every band, kvco_bNN in MHz/V for every
band, f_low_mhz, f_high_mhz, overlap_pct, step_max_pct and the supply power of
the ring with v2i and of the buffers at the point nearest 800 MHz.

The trip points are taps 5 and 12 of the 18-unit ladder of the window
comparators, taken at the corner's supply (0.475 and 1.140 V at 1.71 V,
0.525 and 1.260 V at 1.89 V). They are computed, not simulated in the bench.
The vwin bench measured the comparators within 2 mV of these taps at every
corner, without mismatch.

The ring bench (``benches/ring.sp``, the one bench of signoff/ring.toml) holds
the ring with its drive and its loads as in the analog top: the bias block and
v2i, vctrl at the high trip point through 8.8 kΩ, eight output buffers with
their phase muxes, the mmd at ratio 16 on clk with its wire, and the seven
dummy taps inside the ring. The band code is 0, through kit buffers and
inverters. Start is pulsed after the operating point. The transient skips the
first 22 ns and reads the period on a first stretch of three periods of n0,
lengthened 2 ns at a time (20 times at most). It then ends one period after the
13th rising edge and gives f_high_mhz from 12 periods of n0 after 22 ns, and
n5_lag_deg, the lag of n5 behind n0, which is 45 degrees in Mode-3. A ring with
fewer than four rising edges in the 42 ns after the skip prints no figure, so
the row fails. The v2i, bias, output buffers and mmd are included by the deck,
so the ring is the configuration's only cell, and its extracted netlist
replaces the schematic once it is drawn.

The startup bench (``benches/startup.sp``, with the post script ``python3 -m
lumphase.phase_spacing --last 12e-9``) holds the ring with v2i, the bias block,
the eight output buffers with their mux loads and, on clk, the mmd's first two
2/3 cells dividing by two as they do at ratio 16. The rest of the mmd runs at a
sixteenth of the ring's rate and loads nothing on the ring, and it made every
step about 40 % dearer. One ngspice run per corner and sample (20 samples at
five corners) holds the transients listed below, with reltol 1e-3, KLU and
device bypass.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 40

   * - Transient
     - Band, vctrl
     - Length, step limit
     - Read
   * - start-up, three initial states
     - 15, 0.5 V
     - at most 40 ns, 40 ps
     - mode once steady, at the latest from the node edges after 28 ns
   * - start-up, 11001100 and mid-rail
     - 0, 1.2 V
     - at most 22 ns, 20 ps
     - mode once steady, at the latest from the node edges after 18 ns
   * - start-up, 10101010
     - 0, 1.2 V
     - at most 22 ns, 20 ps
     - mode and frequency from the node edges after 18 ns
   * - 10101010 without start
     - 0, 1.2 V
     - 22 ns, 20 ps
     - free_mode_s2_c1, gates nothing
   * - band measure, Mode-3 snapshot
     - first guess, 17/36 of vdd
     - 3 ns and 5.5 predicted periods, 20 ps
     - frequency over three periods after 3 ns
   * - spacing, Mode-3 snapshot
     - nearest 800 MHz
     - 28 ns and 4 ns stretches up to 95.51 ns, 10 ps
     - order_ok, spacing over the last 12 ns

The three initial states are all nodes at mid-rail, 11001100 and 10101010.
start is asserted after the operating point and released at 2 ns. Each case
prints ``mode``, which the mode3_start row judges, as the mean phase advance
from node i-1 to node i in steps of 45 degrees, or 0 where a node does not
toggle or the steps differ by 20 degrees or more. The mode is read from the
first rising edge of every node after a judging time and the second of n0.

Each start-up transient is paused at checkpoints, every 1 ns on band 15 and
every 0.4 ns on band 0, and the mode is read from a window of 2.2 periods
before the checkpoint. A case is judged, and its run ends, once every reading
over three periods gives the same mode with its steps within 20 degrees. A
case that does not settle so is judged after 28 ns on band 15 or 18 ns on
band 0, on a run of 40 or 22 ns, which leaves room for two periods of n0 at
167 MHz and 500 MHz, below the slowest sample of either (about 250 MHz and
900 MHz). A ring more than a quarter slower than those samples, one for
which 2 ns and 5.2 periods (11.5 on band 0) reach past the judging time, has
its judging time and the end of its run moved out by the difference and its
window cap raised to 2.2 of its periods, and its window may grow to four
caps where it shows one edge of n0 but not two. The first condition needs
a period above 5 ns on band 15 or 1.39 ns on band 0, far outside the spread
above, and a synthetic ring at 0.4 of the speed is judged in Mode-3 on
every case. ``mode_judged_ns_sS_cC`` gives the judging time
of each case. 10101010 on band 0 is always judged after 18 ns, because band
search takes its frequency and the frequency still rises by 2 to 5 % after
the mode has settled (1204 MHz at 9 ns and 1231 MHz at 18 ns at tt). A ring
with no edge of n0 goes straight to that late reading. Pausing and resuming
a transient moves later edge times by up to 0.2 ps, and at ss -40 °C sample 7
that was enough to turn the first band guess from 3 to 2, which sits at a
rounding boundary there. The run that gives the frequency of band 0 is
therefore first paused after its last edge, and the band measure is not
paused.

The spacing is read where the loop would hold 800 MHz. A first band is taken
from the frequency of band 0 at 1.2 V. A run on that band with vctrl at the
17/36 ladder tap of vdd (0.85 V at 1.8 V, the preset of band search) then
gives the band nearest 800 MHz at the tap, and vctrl is moved toward 800 MHz
on the slope between the tap and 1.2 V, inside the window. That run lasts
3 ns and then 5.5 periods of the first band's frequency predicted from band
0, which is 10 ns at 800 MHz, so a slower ring lengthens it. Both runs start from a Mode-3 snapshot (node i at 0.5 + 0.5·sin(135·i + 22.5°) of
vdd) without a start pulse, which reads the frequency within 1 % after 3 ns.
After a start pulse the frequency creeps by 10 % over the first 30 ns.

The spacing run is paused at 28 ns and every 4 ns after, up to 17 more
stretches (95.51 ns, short of the 99.5 and 100 ns at which runs once ended on
"timestep too small"). At each pause the deck writes the buffered outputs and
runs the post script on them with ``--verdict`` and ``--settled 0.05``, which
applies the same reading and steadiness check as the post and returns only
whether it passed with a drift of 0.05 degrees or less. The run ends on the
first such reading and prints ``spacing_stretches``. The tighter drift is
needed at ss -40 °C, where the 0.25 degree check passes while pairs are still
moving (section 4.2.2). A run that reaches 95.51 ns leaves its last reading
to the post, which fails on it if it is not steady. The step limit is 10 ps
(section 4.2.1).

The post script reads the last 12 ns, 15 periods, of the buffered outputs in
phase order and prints spacing_error_deg, the largest distance of a mean
adjacent spacing from 45 degrees (ph7 to ph0 included), spacing_freq_mhz,
spacing_worst_pair (k for ph[k] to ph[k+1]), spacing_spread_deg and
spacing_drift_deg. It fails, and prints
no figure, where a phase is missing, stuck, glitched or runs at another period
than the rest by more than 1 %, where fewer than five edges are read, where a
pair moves by more than 5 degrees from cycle to cycle, or where a pair's mean
differs by more than 0.25 degrees between the halves of the reading. A set in
reverse order reads 315 degrees a pair. The bench also prints spacing_band,
spacing_vctrl_v, spacing_move_deg (how far an output moved against ph0
between 17 and 26 ns) and, from the edges after 26 ns, the phase order check
order_ok and order_worst_deg, which phase_order judges at tt.
