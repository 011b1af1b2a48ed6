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
mirrored five times. The mirror gate is filtered by 640 kΩ of res_high_po and
14.5 pF of cap_mim_m3_1 (17 kHz), because bias noise through the floor current
would otherwise dominate the ring's jitter. fast shorts the filter resistor
with a pass gate during the bias wait. The control current flows in an
nfet_01v8_lvt source follower with 11.5 kΩ of res_high_po under it, and is
folded through a PMOS diode so that the follower stays in saturation at
vctrl = 1.2 V and vdd = 1.71 V.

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
     - control voltage, window 0.5 to 1.2 V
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

The figures below were printed by the tuning and startup benches in the whole
``signoff run`` of ``.ci/run`` on a clean clone of commit 5ff83e0, at the
corner of each column, on the schematic with estimated wire loads. The tuning
bench runs without mismatch and the startup bench with 20 mismatch samples at
each corner. The limits in parentheses are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure
     - Bench
     - tt 27 °C 1.80 V
     - ss 125 °C 1.71 V
     - ss -40 °C 1.71 V
     - ff -40 °C 1.89 V
     - ff 125 °C 1.89 V
   * - f_low_mhz, MHz (at most 500)
     - tuning
     - 422.8
     - 312.1
     - 363.7
     - 553.0 (missed)
     - 464.4
   * - f_high_mhz, MHz (at least 800)
     - tuning
     - 1244.8
     - 924.7
     - 1241.8
     - 1610.9
     - 1182.4
   * - overlap_pct, % (at least 25)
     - tuning
     - 64.3
     - 42.5
     - 57.8
     - 75.1
     - 63.7
   * - step_max_pct, %
     - tuning
     - 8.5
     - 9.5
     - 10.8
     - 7.8
     - 7.3
   * - band 0 at 0.5 / 1.2 V, MHz
     - tuning
     - 1007 / 1245
     - 794 / 925
     - 989 / 1242
     - 1232 / 1611
     - 990 / 1182
   * - band 15 at 0.5 / 1.2 V, MHz
     - tuning
     - 423 / 529
     - 312 / 366
     - 364 / 453
     - 553 / 738
     - 464 / 571
   * - kvco_b00 / kvco_b15, MHz/V
     - tuning
     - 339 / 151
     - 187 / 77
     - 361 / 127
     - 542 / 264
     - 275 / 152
   * - mode3_runs of 32
     - tuning
     - 32
     - 32
     - 32
     - 32
     - 32
   * - power_ring_mw near 800 MHz, mW
     - tuning
     - 3.70
     - 2.81
     - 3.60
     - 4.88
     - 5.47
   * - power_outbuf_mw near 800 MHz, mW
     - tuning
     - 0.48
     - 0.45
     - 0.41
     - 0.50
     - 0.72
   * - mode, six cases with start, 20 mismatch samples
     - startup
     - 3 in every case
     - 3 in every case
     - 3 in every case
     - 3 in every case
     - 3 in every case

The slowest band misses range_low at ff -40 °C, where it reaches only
553.0 MHz at 0.5 V. It stays open.

Ring drift at a fixed band and vctrl follows from the same run. Band 0 at
1.2 V runs at 1241.8 MHz at ss -40 °C and 924.7 MHz at ss 125 °C, about 10 %
per 60 °C, well above the 4 % of the plan. It stays open.

4.1 Open points
---------------

The following points are measured and not closed.

* The fine range is narrow at ss 125 °C, where band 0 moves only from
  794 to 925 MHz over the window (±7.6 %, against ±11 % at tt). Kvco of band 0
  is 187 MHz/V there and 339 MHz/V at tt, and the loop model must take it per
  corner from this bench. The cause was not isolated.
* The tuning run at ss -40 °C stopped on "timestep too small" at a band
  step, and later fell back to a transient operating point. The band bits and
  vctrl ramp over 1 ns and the deck sets rshunt, with which the CI run
  completed at every corner.
* Without start, 11001100 stays in Mode-2 and 10101010 stays latched, so
  start must be asserted after every power-up and every loss of lock that
  restarts band search.
* One run of the startup bench took 25 to 50 s with a 15 ns transient and
  53 s with 40 ns (ss -40 °C, run directly in ngspice). The mode3_start row
  therefore costs about 90 min of one core over its 100 runs. One run of the
  tuning bench took 4 to 14 min of one core.

5. Benches
==========

The tuning bench (``python3 -m lumphase.tuning`` with ``benches/tuning.sp``)
holds the ring, v2i, the bias block, eight output buffers with their mux loads
and the mmd on clk at ratio 16. vctrl comes through 8.8 kΩ, the filter resistor.
One transient visits the 16 bands at 0.5 V and then at 1.2 V, with the band
code stepped through kit buffers, so the operating point is solved once. Each
point is measured from two rising edges of every node, and a point that is not
in Mode-3 is counted out of mode3_runs. It prints f_bNN_vVVV for every point,
kvco_bNN in MHz/V for every band, f_low_mhz, f_high_mhz, overlap_pct,
step_max_pct and the supply power of the ring with v2i and of the buffers at
the point nearest 800 MHz.

The startup bench (``benches/startup.sp``) starts the ring from all nodes at
mid-rail, from 11001100 and from 10101010, at vctrl = 0.5 V on band 15 and at
vctrl = 1.2 V on band 0. start is asserted after the operating point and
released at 2 ns, and the mode is taken from the rising edges of every node
after 28 ns. At ss -40 °C on band 15 the steps were still uneven at 7 to
12 ns and settled to Mode-3 by 32 ns. Each case prints ``mode``, which the mode3_start row judges. The
bench also runs 10101010 at the highest current without start and prints it as
free_mode_s2_c1, which gates nothing, and checks the phase order at the buffer
outputs (order_ok, order_worst_deg).
