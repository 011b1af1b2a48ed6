.. ============================================================================
.. pfd_cp.rst : phase detector, charge pump, filter and window comparators
.. ============================================================================

=====================================================
Phase detector, charge pump, loop filter and window
=====================================================

1. Design
=========

The phase detector (pfd) compares the delayed reference with the divider
output and drives a current-steering charge pump (cp) into a second-order
passive filter (lpf). A symmetric arbiter inside the pfd decides the sign of
each phase error for the DTC gain calibration. Two clocked comparators (vwin)
watch the control voltage for the window monitor. All four blocks are
hand-written subcircuits with kit devices, junction areas on every transistor
and estimated wire loads on internal nets.

2. Phase detector and sign arbiter
==================================

2.1 Ports
---------

The ports of ``pfd`` are listed below in subcircuit order.

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
vdd, vss  supply     1.8 V supply and ground
ref       input      delayed reference from the DTC
fb        input      divider output
up, upb   output     pump up command and its complement
dn, dnb   output     pump down command and its complement
sign      output     phase-error sign, 1 when up rises first (ref leads fb)
trim0..6  input      arbiter trim code, unsigned, mid-code 64; a higher code
                     raises the threshold
========  =========  ==========================================================

2.2 Operation
-------------

Two kit flip-flops (``sky130_fd_sc_hd__dfrtp_1``) are clocked by ref and fb
with D tied high. A NAND of their outputs clears both through two kit buffers.
The stretched reset makes sure that the slower flip-flop is cleared before the
faster one ends the pulse, and it sets the pulse width at zero phase error
(section 6.1), which must stay at 150 ps or more at ff.

Each switch pair of the pump is driven make-before-break from a cross-coupled
NOR pair, so up and upb are never high together and dn and dnb are never low
together. The pump's steering nodes therefore never float, and the delivered
charge follows the midpoints of the overlaps, which do not move with vctrl.
The dn side has the same NOR pair as the up side and one inverter more, so the
two pulses keep equal widths whatever the rise and fall delays of the
inverters. The pump's up, upb, dn and dnb loads are equalised by dummy gates
in the pump.

The arbiter takes nu and nd (the inverted flip-flop outputs) through its own
matched inverters into a cross-coupled NAND mutual-exclusion pair. Its two
outputs are buffered before a hold latch, so the latch's own change of state
does not make the decision hysteretic. A kit ``sky130_fd_sc_hd__dfxtp_1``
clocked by the inverted ref retimes the held decision on the falling edge of
ref, about 10 ns after the decision. The logic's update G -= mu · sign ·
(r - rbar) needs sign = 1 when up rises first, and the pfd bench checks both
edge orders at every corner.

The arbiter's two input inverters carry complementary binary switched loads.
Code c turns on c unit loads on the up side (upa) and 127 - c on the dn side
(dna), so the total load stays constant and a higher code delays the up side
and raises the threshold, the reference lead at the pins at which sign turns
from 0 to 1. A unit is a minimum PMOS whose gate is the node. With its source
and drain at vdd its channel is inverted while the node rises towards the
mutex's threshold, and with them at vss it adds only its overlap. A fixed unit
on dna and an idle one on upa make both sides equal at code 64. Bit k is 2^k
units in parallel, each bit with its own two driver stages of one driver unit
per load unit, and the complements are made inside the pfd. The logic
registers trim on the falling edge of clk_div, so the loads do not switch
while the arbiter decides, and the pfd bench checks the sign with the trim
stepping 0.5 ns after fb (section 6.1).

2.3 Sizes
---------

The main device sizes are given below. All lengths are 0.15 µm.

==========================  ===============  ==================================
Stage                       NMOS / PMOS W    Reason
==========================  ===============  ==================================
nu, nd inverters            1 / 2 µm         drive one NOR input and the arbiter
NOR pairs                   1 / 4 µm         series PMOS, about 8 fF of load
final drivers               1.5 / 3.5 µm     30 fF of switch and dummy gates
arbiter inverters           2 / 4 µm         set the trim step with 128 units
trim loads                  - / 0.42 µm      one unit, about 0.5 fF inverted
trim drivers                0.42 / 0.84 µm   one per load unit, little bounce
mutex NAND pair             1 / 1 µm         symmetric, resolves within the pulse
==========================  ===============  ==================================

3. Charge pump
==============

3.1 Ports
---------

The ports of ``cp`` are listed below in subcircuit order.

==========  =========  ========================================================
Port        Direction  Function
==========  =========  ========================================================
vdd, vss    supply     1.8 V supply and ground
up, upb     input      up command from the pfd and its complement
dn, dnb     input      down command from the pfd and its complement
ib          input      10 µA from the bias block, sunk by the pump's diode
icp0, icp1  input      current code, through kit buffers
en          input      pump enable, through a kit buffer
out         output     pump output to vctrl, high impedance when en is low
==========  =========  ========================================================

3.2 Current code
----------------

The pump current is set by icp1 and icp0 as shown below. Code 01 is the
default. The currents scale with ib, which the bias block derives from a
fraction of vdd over a resistor matched to the filter resistor.

======  ====  ====  ======================  ===================
Code    icp1  icp0  Segments on             Current at ib 10 µA
======  ====  ====  ======================  ===================
0       0     0     A                       25 µA (x0.5)
1       0     1     A, B                    50 µA (x1)
2       1     0     A, C                    75 µA (x1.5)
3       1     1     A, B, C                 100 µA (x2)
======  ====  ====  ======================  ===================

3.3 Operation
-------------

The source and sink are low-voltage cascode mirrors of ib. The cascode gate
sits 20 kΩ (NMOS) and 30 kΩ (PMOS) of res_high_po above the mirror gate, which
keeps both stacks in saturation from 0.45 to 1.25 V at 1.71 V. Every mirror
is built from repeated unit devices (NMOS 4/1 µm and LVT PMOS 16/2 µm at
5 µA), because the kit's width bins alone move a 2.5 to 1 ratio by 2 %. The
cascodes are short units of the same W/L (NMOS 2/0.5 µm, LVT PMOS 4/0.5 µm),
because their drains make up most of the capacitance of the steering nodes
(section 3.5).

A segment is turned off at its cascode gate. An off source segment also has
its mirror gate lifted to vdd and its middle node pulled to vss, so its LVT
cascode is held with the gate above the source. Without the pull-down, two
stacked off LVT units leak about 13 nA each into the output at ff 125 °C,
which no replica can follow (0.7 % of the code 0 current).

Each branch steers its current either to out or to an idle node vbuf, which
a unity-gain buffer holds at out. LVT PMOS steering switches conduct with out
at 0.45 V. A 2 pF MIM capacitor on vbuf carries the steered current through
each pulse.

With en low every segment is off and out is high impedance, with 18 nA of
leakage left at ff 125 °C.

3.4 Match servo
---------------

The resistor-biased PMOS reference alone leaves the source up to 2 % above
the sink at ff 125 °C, because its cascode nears triode when the LVT
threshold falls. A replica of one source unit and one sink unit, joined
through always-on switches at the code 1 current density, therefore sits
beside the pump. A small amplifier compares the replica's middle node (vrep)
with out and trims the PMOS reference current at vbp until the two are
equal, so the source equals the sink at the output's own voltage. Because
every source unit mirrors vbp, the trim holds for every code.

The amplifier has an NMOS and a PMOS LVT input pair, so that one of them works
at every out from 0.45 to 1.25 V, and both deliver their output current into
vbp. Their tails of 0.3 to 0.6 µA bound the trim to a few percent of the
10 µA reference. A 2 pF MIM capacitor on vrep sets the dominant pole, with the
crossover estimated near 0.5 MHz, while the pole of vbp (the gates of every
PMOS unit) lies at 3.6 MHz or above in an AC run with the servo opened. In
design runs a 50 mV step of out settled without overshoot at tt, ss -40 °C
and ff 125 °C. The amplifier has no integrator, so vrep settles
up to 50 mV from out at ff 125 °C, which the replica's cascodes make
negligible in current.

3.5 Idle-branch buffer
----------------------

At each switch-over the steering nodes (pu and pd) move between their idle
and active levels. Every millivolt between vbuf and out changes that move
and adds about 0.07 fC to each pulse, which shifts the pump's balance point
by 1.4 ps at 50 µA. The buffer is therefore a rail-to-rail folded cascode.
An NMOS and a PMOS LVT pair, each with a 15 µA tail, fold into one cascoded
output, and the pairs' drains sit on folding nodes that do not follow out. The
pairs therefore stay balanced at every out, and vbuf follows out within
0.7 mV from 0.45 to 1.25 V at every corner (vbuf_offset_mv in section 6.2).
The buffer can source or sink only about 15 µA, which is enough in lock,
where the up and down pulses overlap and the idle branches stay balanced.

3.6 Sizes
---------

The main device sizes of the pump are given below.

==========================  ==========================  ===========================================
Stage                       W / L (µm)                  Reason
==========================  ==========================  ===========================================
mirror units                NMOS 4/1, PMOS 16/2         5 µA each, unit ratios, long against DIBL
cascode units               NMOS 2/0.5, PMOS 4/0.5      W/L of the mirror unit, small drains
up switches (LVT)           6/0.35                      100 µA at code 3 with out at 0.45 V
down switches               2/0.15                      100 µA at code 3
buffer input pairs (LVT)    NMOS 10/0.5, PMOS 20/0.5    small, their gates add to C2
buffer sources and tails    three mirror units each     15 µA
replica                     one unit a side             switches at the code 1 density
servo input pairs (LVT)     NMOS 2/1, PMOS 4/1          weak inversion at 0.15 to 0.3 µA
==========================  ==========================  ===========================================

4. Loop filter
==============

4.1 Ports
---------

The ports of ``lpf`` are listed below in subcircuit order.

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
vdd, vss  supply     1.8 V supply and ground
vctrl     in/out     control voltage, the pump output
preset    input      ties vctrl to the lower ladder tap when high
preset_hi input      with preset, ties vctrl to the upper ladder tap instead
========  =========  ==========================================================

4.2 Values
----------

The filter is a series R and C1 from vctrl to vss with C2 across. The internal
node between R and C1 is named ``vz``, so a testbench can set it with
``.ic v(xlpf.vz)``. Its elements are given below at typical.

=======  ==========  ===============================================
Element  Value       Device
=======  ==========  ===============================================
R        8.79 kΩ     res_high_po, W 1.41 µm, L 36.95 µm
C1       40.1 pF     twenty cap_mim_m3_1 units of 31.5 x 31.5 µm
C2       2.0 pF      one cap_mim_m3_1 unit of 31.5 x 31.5 µm
=======  ==========  ===============================================

These values put the zero at 0.45 MHz and the pole at 9.5 MHz at typical.
With Icp = 50 µA and the ring's gain the loop is designed for a unity-gain
frequency of 1.8 MHz. C1 is built from the same unit as C2, so C1/C2 stays at
20 over process.

4.3 Preset
----------

A ladder of 36 res_high_po units of about 2.5 kΩ has two taps: the lower 17
units up (0.85 V at 1.8 V) for start-up, band search and the second pump
count, and the upper 21 units up (1.05 V) for the first pump count. Both
follow vdd. The ladder is gated at both ends and is off, drawing no current,
when preset is low; with preset high it draws 20 µA, and its Thevenin
resistance is about 22 kΩ at each tap. Each tap has its own transmission gate
(NMOS and LVT PMOS, so that it conducts at ss cold), driven by preset and not
preset_hi for the lower tap and by preset and preset_hi for the upper one,
from a NAND, a NOR and two inverters inside the block. preset_hi with preset
low connects nothing.

The taps bench drives preset and preset_hi at the analog top's pins and
reads vctrl from an operating point of the whole top (row pump_taps; run of
87a3db1, five corners):

=================  ===============  ================  ================  ================  ================
Figure             tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V
=================  ===============  ================  ================  ================  ================
tap_lower_v        0.8463           0.8050            0.8029            0.8879            0.8897
tap_upper_v        1.0436           0.9922            0.9904            1.0953            1.0969
tap_span_pct       10.97            10.95             10.97             10.98             10.96
=================  ===============  ================  ================  ================  ================

The span is 11.1 % of vdd less the gating devices' share; the pump rule's
limits (logic datasheet, section 1.6) are the same for this span as for
0.2 V at 1.8 V.

In plain ngspice runs of the filter alone with its kit buffers, started from
0.3 V with the netlist of 87a3db1, vctrl came within 1 mV of the lower tap in
8.3 µs at tt, 10.6 µs at ss -40 °C, 10.8 µs at ss 125 °C and 6.2 to 6.7 µs at
the ff corners. After preset_hi rose it came within 1 mV of the upper tap in
7.2 µs at tt, 9.4 µs at ss -40 °C, 9.5 µs at ss 125 °C and 5.3 to 5.7 µs at
ff, inside the 512 reference cycles (10.24 µs) that the sequencer lets each
pump count settle. Released from the upper tap, vctrl moved 4.9 mV in 10 µs
at ff 125 °C and under 0.03 mV at the other corners.

5. Window comparators
=====================

5.1 Ports
---------

The ports of ``vwin`` are listed below in subcircuit order.

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
vdd, vss  supply     1.8 V supply and ground
clk       input      reference clock (ref_buf of the top)
vctrl     input      control voltage
hi        output     1 when vctrl is above 1.2 V
lo        output     1 when vctrl is below 0.5 V
========  =========  ==========================================================

5.2 Operation
-------------

An 18-unit ladder of 10 kΩ res_high_po units draws 10 µA and gives taps at 5
and 12 units (0.50 and 1.20 V at 1.8 V). Each tap has 4 pF of MIM to hold it
through the comparators' kickback. Both comparators decide on the rising edge
of clk. The high comparator is an NMOS StrongARM latch and the low one a PMOS
StrongARM latch with LVT inputs, so that each input pair works near its own
threshold at every corner. Each decision is buffered into a hold latch that
keeps it for the rest of the cycle, and the buffering keeps the latch from
feeding its state back into the comparator. The thresholds follow vdd, because
the ladder is a ratio of vdd.

5.3 Offset budget
-----------------

The first cut compares vctrl with the very taps at which the tuning rows
read the bands, with input pairs of 1/0.5 µm, so its trips spread by 15 to
21 mV at one sigma and samples trip up to 45.1 mV inside the taps. The rows
vwin_low_trip_mismatch and vwin_high_trip_mismatch are therefore open. A
second cut with pairs sized for offset (sigma 2.8 to 5.7 mV), references
half a ladder unit (47.5 mV at 1.71 V) beyond the taps, and a 10 kΩ and 4 pF
sampling node for each comparator met both rows at five corners, but its
sampling nodes loaded the loop filter and the loop bench lost lock at
ss_n40C_1v71, so it was withdrawn (doc/failures.rst). Its netlist and
datasheet text stay in the history of the project (netlist of 9054e7d,
mismatch deck of 910723d). The offset budget that the design takes is still the one of that
cut, 4.5 sigma of the measured spread inside half a ladder unit, with an
input network that leaves the filter node as it is.

6. Results
==========

Every figure below is from the schematic with kit models, run by
``signoff sim signoff/lumphase.toml BENCH --corner CORNER -j 1``. The crossing
column is ff 125 °C with the supply at 1.71 V (``--at vdd=1.71``). The benches
feed logic through kit buffers and use the bias block for ib. The pfd and cp
figures are from commit 5b27f93 (the netlists of 704b5f2 differ only in
comments). The window comparators were not rerun with this pump, and their
block is unchanged.

6.1 Phase detector
------------------

The figures of the pfd bench (benches/pfd.sp, with the real pump and filter at
0.85 V) are given below. The arbiter offset is the phase error at which sign
flips minus the phase error at which the pump's net charge is zero, both from
a 1 ps sweep.

=================  ===============  ================  ================  ================  ================  ================
Figure             tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
=================  ===============  ================  ================  ================  ================  ================
pulse_min_ps       356              498               478               265               289               324
sign_ref_leads     1                1                 1                 1                 1                 1
sign_fb_leads      0                0                 0                 0                 0                 0
sign_flip_ps       1.9              2.4               3.6               1.5               1.4               1.6
balance_ps         0.4              -0.2              1.7               0.1               -3.5              -3.3
arbiter_offset_ps  1.5              2.6               1.9               1.3               4.9               4.9
gain_fc_per_ps     0.0519           0.0396            0.0449            0.0666            0.0578            0.0513
charge_m20_fc      -1.026           -0.790            -0.987            -1.323            -0.990            -0.882
charge_m5_fc       -0.274           -0.204            -0.302            -0.353            -0.123            -0.121
charge_0_fc        -0.031           -0.008            -0.064            -0.022            0.198             0.157
charge_p5_fc       0.237            0.198             0.161             0.347             0.501             0.426
charge_p20_fc      1.027            0.804             0.810             1.287             1.390             1.211
gain_ratio_5_20    0.995            1.000             1.082             1.051             1.068             1.045
=================  ===============  ================  ================  ================  ================  ================

With the trim, the pfd bench drives the trim at mid-code through kit
buffers and ends with four cycles of 6 ps lead each way (+6, -6, -6, +6 ps)
in which every trim bit steps 0.5 ns after fb at the pfd's pins, 64 to 63,
63 to 64, 64 to 63 and 63 to 64. The figures below are from the pfd of
commit b4b2a54 (``signoff sim signoff/lumphase.toml pfd --corner CORNER -j
1``). Corners without a figure were not run with the trim.

==========================  ===============  ================  ================
Figure                      tt 27 °C 1.80 V  ss -40 °C 1.71 V  ff 125 °C 1.89 V
==========================  ===============  ================  ================
sign_ref_leads              1                1                 1
sign_fb_leads               0                0                 0
sign_flip_ps                2.8              4.6               1.4
arbiter_offset_ps           3.8              3.6               6.9
sign_trim_step_ref_leads    0                0                 0
sign_trim_step_fb_leads     0                1                 0
trim_step_delay_ps          498              550               502
pulse_min_ps                374              502               303
pfd_power_uw                70.7             59.7              122.4
==========================  ===============  ================  ================

At tt the step from 64 to 63 turns the decision of a 6.5 ps reference lead
to 0, while the step back holds, and at ss -40 °C a step turns the decision
both ways. The loads switch about 50 ps after the
trim pins, while upa and dna are still rising under their loads, and the 63
units that turn off and the 64 that turn on do not switch at the same
instant. The logic registers trim on the falling edge of clk_div, half a
reference period after the decision, so the loop never meets this case, and
the rows on it stay open until the circuit itself holds the sign.

The pfd bench sets its time step with breakpoints 20 ps apart, from 0.2 ns
before the pins' rising edges to 2.3 ns after them, and lets the rest of each
20 ns cycle go by in steps of up to 200 ps, with KLU. ngspice restarts at a
tenth of the gap after each breakpoint, so the steps in the window are 2 to
8 ps. Before this change the whole run was held to 10 ps. The window must
hold the pump's recovery after the pulses at every corner. At ss -40 °C up
rises 0.7 ns after the pins and dn falls 1.4 ns after them, and a window that
ended before the pump had recovered left its output current ringing from
step to step in the long steps after it. Ended 0.9 ns after the edges, such a
window moved the net charge at zero phase error by 0.18 fC and the balance
point by 2.2 ps at tt, and ended 1.35 ns after them it put the net charge at
+5 ps below the one at zero phase error at ss -40 °C.

The table below compares the figures of the old and new settings, and of two
windows with 10 ps breakpoints at tt, each run by ``signoff sim`` on one core
beside about seven other runs on the machine's eight cores. The old setting
at ss -40 °C was run outside the sign-off tool on the deck that signoff wrote,
so its time is not comparable. The sign figures do not move. The others
spread by about 0.5 ps and 0.04 fC over the settings at tt, which is the
bench's own resolution, and the gain, read from the slope of the 21 charges
of the sweep, by 8 %.

=========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                     tt, 10 ps   tt, 10 ps   tt, 10 ps   tt, new     ss -40 °C,  ss -40 °C,
                           whole run   to 1.25 ns  to 1.35 ns              10 ps       new
                                                   KLU                     whole run
=========================  ==========  ==========  ==========  ==========  ==========  ==========
sign_ref_leads             1           1           1           1           1           1
sign_fb_leads              0           0           0           0           0           0
sign_trim_step_ref_leads   0           0           0           0           0           0
sign_trim_step_fb_leads    0           0           0           0           1           1
sign_flip_ps               2.83        2.55        2.48        3.17        4.46        4.77
balance_ps                 -0.98       -0.95       -0.93       -0.75       0.93        0.97
arbiter_offset_ps          3.82        3.50        3.42        3.92        3.52        3.81
gain_fc_per_ps             0.0519      0.0505      0.0504      0.0481      0.0441      0.0438
charge_m20_fc              -0.992      -0.976      -0.978      -0.953      -0.958      -0.919
charge_m5_fc               -0.218      -0.231      -0.234      -0.231      -0.268      -0.281
charge_0_fc                0.052       0.036       0.033       0.045       -0.008      -0.039
charge_p5_fc               0.318       0.296       0.286       0.295       0.165       0.187
charge_p20_fc              1.102       1.069       1.071       1.095       0.871       0.899
pulse_min_ps               373.5       372.6       372.5       373.4       502.4       501.1
pfd_power_uw               70.73       70.69       70.68       70.70       59.72       59.70
trim_step_delay_ps         498.3       499.2       499.2       498.8       550.1       550.5
Time points                65575       26431       27178       23599       65507       23489
Core-minutes               7.8         3.2         2.7         2.1         -           2.4
=========================  ==========  ==========  ==========  ==========  ==========  ==========

At ff 125 °C the old setting, run the same way as at ss -40 °C, and the new
one give the same signs, sign_flip_ps 1.57 and 2.22, balance_ps -5.49 and
-5.06, arbiter_offset_ps 7.07 and 7.28, and net charges within 0.04 fC. The
flip is read midway between neighbours of the 1 ps sweep, so it moves by up
to 1 ps when one cycle's sign changes. The new setting took 2.1, 2.1, 2.4,
2.3 and 1.8 core-minutes at tt, ss 125 °C, ss -40 °C, ff -40 °C and
ff 125 °C, against 6.5 to 7.0 in the CI run of 6d2e9d6.

6.2 Charge pump
---------------

The figures of the cp bench (benches/cp.sp) are given below. The match is the
worst of (Iup - Idn) over the mean current from 0.45 to 1.25 V. The buffer's
offset is the worst of vbuf - out over the same sweep with both commands
idle at code 1. The off leakage is the output current with en low and up
commanded on.

==================  ===============  ================  ================  ================  ================  ================
Figure              tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
==================  ===============  ================  ================  ================  ================  ================
icp_ua              50.9             40.5              43.8              64.0              58.9              53.2
mismatch_pct        0.03             0.07              0.04              0.02              0.13              0.17
icp_ua_code0        25.5             20.2              21.9              32.0              29.5              26.6
icp_ua_code1        50.9             40.5              43.8              64.0              58.9              53.2
icp_ua_code2        76.4             60.7              65.6              96.0              88.4              79.7
icp_ua_code3        101.8            80.9              87.5              127.9             117.8             106.2
mismatch_pct_code0  0.07             0.18              0.07              0.03              0.19              0.50
mismatch_pct_code1  0.03             0.07              0.04              0.02              0.13              0.17
mismatch_pct_code2  0.05             0.31              0.09              0.02              0.14              0.58
mismatch_pct_code3  0.15             0.72              0.22              0.04              0.17              1.39
vbuf_offset_mv      0.36             0.49              0.35              0.28              0.58              0.63
off_up_na           0.0              0.9               0.0               0.0               18.4              18.1
off_dn_na           0.0              0.1               0.0               0.0               -16.9             -16.6
==================  ===============  ================  ================  ================  ================  ================

The same bench with the supply at 1.71 V (``--at vdd=1.71``) at tt and
ff -40 °C gives a worst match of 0.05 and 0.03 % at code 1 and 0.50 and
0.41 % at code 3, with vbuf within 0.38 mV of out.

6.3 Window comparators
----------------------

The figures of the vwin bench (benches/vwin.sp) are given below.

==========  ===============  ================  ================  ================  ================  ================
Figure      tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
==========  ===============  ================  ================  ================  ================  ================
lo_v        0.502            0.476             0.476             0.526             0.527             0.477
hi_v        1.201            1.140             1.140             1.260             1.260             1.141
power_uw    26.5             21.9              21.9              32.6              35.6              28.5
==========  ===============  ================  ================  ================  ================  ================

6.4 Power
---------

The supply power of the pfd and the pump is given below, from separate
supplies in the pfd bench (code 1, 50 MHz). The window comparators' power is in
section 6.3. The filter draws only its 20 µA ladder current while preset is
high. At typical the three blocks take 283 µW.

========================  ===============  ================  ================  ================  ================  ================
Figure                    tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
========================  ===============  ================  ================  ================  ================  ================
pfd_power_uw (pfd bench)  53               49                45                57                70                56
cp_power_uw (pfd bench)   204              154               165               269               249               203
========================  ===============  ================  ================  ================  ================  ================

6.5 Balance over the control window
-----------------------------------

The pfd bench holds vctrl near 0.85 V, while the loop locks anywhere in the
window. The arbiter offset at the window's ends is given below, with the
earlier pump (idle buffer of two 5T pairs, no match servo) for comparison.
These are design runs, not signoff runs. They use the pfd deck with the
initial condition of vctrl and xlpf.vz set to 0.55 or 1.15 V, run by ngspice
on the same kit model files, options and cells as ``signoff sim``, with
cir/cp.spice of 704b5f2 and of 7b60c5e (the earlier pump, whose tt row is
from the same deck on that commit).

==================  =============  =============  =============
arbiter_offset_ps   vctrl 0.55 V   vctrl 0.85 V   vctrl 1.15 V
==================  =============  =============  =============
tt 27 °C 1.80 V     3.2            1.5            2.8
ss -40 °C 1.71 V    5.5            1.9            -0.3
ff 125 °C 1.89 V    2.6            4.9            6.9
earlier, tt         21.5           1.0            -19.4
earlier, ss -40 °C  24.4           3.1            -16.9
earlier, ff 125 °C  33.1           16.2           -0.5
==================  =============  =============  =============

The earlier pump's offset followed vctrl at about 2.8 ps per mV of buffer
offset, because its 5T pairs let vbuf drift ±10 mV from out across the
window. The remaining spread at ff 125 °C comes from the up switch-over. With
out high the gates of the LVT switch pair pull pu down by about 50 mV and
then up by about 25 mV within each edge, and pu takes about 200 ps to settle
through the switch. The up pulse delivers about 0.3 fC more than its overlap
width times the current. Wider or narrower up switches move this residue by
corner in opposite directions (section 7).

6.6 Spur at the measured offset
-------------------------------

The model's offset study (``python3 -m lumphase.model.study PARAMS offset
OFFSET``, commit 704b5f2, offset spread 1.5 ps taken at 3 sigma) gives the
spurs below. The nominal set is tests/cases/model_nominal.json. The ff 125 °C
set is the hand-written one of ``python3 -m lumphase.model.nominal --corner
ff_125C_1v89``, with its pump currents and match changed to those of section
6.2 (29.5, 58.9, 88.4 and 117.8 µA, 0.13 %).

=====================  ===========  ========  ========  ========
Set                    Offset (ps)  spur_533  spur_667  spur_701
=====================  ===========  ========  ========  ========
nominal                4.9          -60.9     -61.0     -61.4
nominal                6.9          -60.9     -57.9     -49.1
ff 125 °C, this pump   4.9          -59.5     -59.6     -51.7
ff 125 °C, this pump   6.9          -57.0     -58.2     -40.8
ff 125 °C, as before   16.2         -51.0     -49.6     -25.6
=====================  ===========  ========  ========  ========

All spurs are in dBc. The worst offset of the pfd bench (4.9 ps) leaves the
701 MHz spur 21.7 dB inside the -30 dBc row at ff 125 °C, and the worst
window end (6.9 ps) leaves it 5.8 dB inside the -35 dBc stretch goal.

6.7 Random offsets
------------------

The window comparators' deck (``benches/vwin_mismatch.sp``) runs with the
kit's mismatch models on, 20 samples at every corner with the seeds that
signoff gives the samples. It ramps vctrl at 4 mV a cycle in place of 2 mV
and uses KLU. The arbiter's random offset is measured by the model bench
(section 6.8).

The window comparators' trip points are given below, from ``signoff sim
signoff/lumphase.toml vwin_mismatch -j 1`` at commit 97a85af. The tuning rows
read each band at 0.5 and 1.2 V, so the low trip must lie at or below 0.5 V
and the high trip at or above 1.2 V.

==========================  ===============  ================  ================  ================  ================
Figure, 20 samples          tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V
==========================  ===============  ================  ================  ================  ================
lo_v, V                     0.462 to 0.540   0.436 to 0.520    0.447 to 0.508    0.489 to 0.564    0.466 to 0.674
samples above 0.5 V         11               3                 4                 18                18
hi_v, V                     1.176 to 1.228   1.119 to 1.169    1.118 to 1.169    1.235 to 1.289    1.239 to 1.289
samples below 1.2 V         5                20                20                0                 0 of 19
==========================  ===============  ================  ================  ================  ================

The trips spread by 15 to 21 mV (one sigma) at every corner, except the low
trip at ff 125 °C (40 mV with sample 8). At ff 125 °C the low trip of sample 8
lies above 0.60 V, the top of its ramp, and was read as 0.674 V on the following step, and the high comparator of sample
17 had not tripped at 1.30 V, so that sample gave no high trip. The deck of
commit 3e7e75f gives no figure for a trip outside its own ramp, which gives
sample 8 no low trip. Its comparator trips at 1.21 µs, after the ramp, in a
run of that sample's deck by hand with the new measures.

The transient's step limit is 200 ps, 100 points a clock cycle. A sample
whose trip lies within a fraction of a millivolt of a ramp step trips one
cycle early or late with the step limit, which moves its figure by the 4 mV
of one step. Two such samples at tt (8 for the low and 9 for the high
comparator) were run with a 25 ps limit. At 200 ps both tripped on the cycle
of the 25 ps run. At the earlier 100 ps limit the high comparator of sample 9
tripped one cycle late (28.0 mV in place of 23.9 mV), and at 400 ps the low
comparator of sample 8 tripped one cycle early.

Against the CI run of d263abe (100 ps limit), ``signoff sim
signoff/lumphase.toml vwin_mismatch --corner CORNER -j 1`` at commit
4cf68ae gave every figure of the 20 samples within 0.012 mV at
tt_027C_1v80 and ff_125C_1v89, except the high trip of sample 9 at tt above.
The samples without a figure are the same. The worst figure of each row is
unchanged.

The cost of the deck on one core is given below. The figures before the
change are single samples run alone (tt sample 1, ff 125 °C sample 8), and
the full corners were run alone after it.

=====================  ==================  ==================
Deck, step limit       tt 27 °C 1.80 V     ff 125 °C 1.89 V
=====================  ==================  ==================
100 ps, per sample     0.33 min            0.31 min
200 ps, per sample     0.23 min            0.22 min
200 ps, 20 samples     4.7 min             4.5 min
=====================  ==================  ==================

6.8 Arbiter trim and random offset
----------------------------------

The model bench (``signoff sim signoff/lumphase.toml model --corner CORNER
-j 1``) measures the trim and the arbiter's random offset at the operating
point of 666.67 MHz, in the deck ``benches/model/arbiter.sp`` with the trim
bits driven through kit buffers and changed 1 ns before each reference edge.
One nominal transient at a 5 ns period sweeps the phase error coarsely at
codes 0, 64 and 127, and a second sweeps it finely there and at codes 32 and
96. The threshold shift of a code is read on the PFD's outputs, so the bench's
input paths do not enter it. The step is the shift from code 32 to code 96
over 64 codes.

Each of the 20 mismatch samples then gets a coarse sweep at mid-code (0 to
±80 ps, which also gives the sign at 6 ps of lead each way) and a fine sweep
at the code that the nominal curve predicts will centre it. The raw offset is
the nominal threshold less the pump's balance point (from its DC currents and
the reset overlap) plus the sample's own shift at mid-code, which is the
residual measured at that code less the curve's shift there. The centring
code is the code whose shift cancels the raw offset, and the residual is the
threshold less the balance point at that code. The trim margin is how far the
shift that cancels the raw offset lies inside the trim's range. The sample's
own flip-flop skew shifts the arbiter and the pump alike and is not part of
the raw offset, while the sign figures at 6 ps of lead are read at the pins
and include it.

The figures of the model bench at commit f9729e0 (the pfd of b4b2a54) are
given below. The other three corners were not run with the trim. The
required range is the magnitude of the samples' mean plus three sigma plus
7 ps of drift, which every sample's trim margin must leave room for.

==============================  ===============  ================
Figure                          tt 27 °C 1.80 V  ss -40 °C 1.71 V
==============================  ===============  ================
trim step near mid-code, ps     1.18             1.36
shift at code 0, ps             -68.1            -98.8
shift at code 127, ps           69.8             90.7
raw offset, mean, ps            1.1              7.4
raw offset, sigma, ps           13.3             20.6
raw offset, range, ps           -20.1 to 24.6    -28.0 to 49.4
required range, ps              ±47.9            ±76.1
trim margin, worst sample, ps   43.5             49.4
centring codes                  44 to 81         36 to 94
worst residual, ps              0.56             0.74
raw offset within ±6 ps         8 of 20          6 of 20
sign 0 at 6 ps ref lead         5 of 20          7 of 20
sign 1 at 6 ps fb lead          4 of 20          6 of 20
arbiter runs, core-minutes      14.1             16.2
==============================  ===============  ================

The raw offset is printed per sample as ``arbiter_raw_offset_ps``, the code
as ``arbiter_centre_code``, the residual as ``arbiter_residual_ps`` and the
margin as ``trim_margin_ps``. The arbiter runs took 8.7 core-minutes a corner
before the trim (Model bench and the fit by corner, section 2), so the trim adds about 5 at
tt and 7 at ss -40 °C, each run beside another corner.

The contributions to the arbiter's random offset were measured by giving the
kit's mismatch to one device group of the pfd at a time (``make
arbiter-groups``, ``tools/arbiter_groups.py``), 4 samples at tt on the pfd of
commit f074c7c, before the trim. Every other device of the pfd takes mult =
1e12, which the kit's models use only in their mismatch term, so each seed
draws the same values as in the full sample. The table gives the rms, over
the samples, of each group's move of the sign threshold at the pins and of
the threshold less the equal-width point of up and dn on the PFD's outputs.
The latter is read on the coarse sweep of that commit, which resolves it to
about ±3 ps.

======================================  =================  ======================
Group (instances)                       Pin threshold, ps  From the pump's balance, ps
======================================  =================  ======================
edge flip-flops (XFU, XFD)              16.5               4.2
nu and nd inverters (XMN1/2, XMP1/2)    6.1 (3 samples)    6.9 (3 samples)
pump drivers (NOR pairs, inverters)     0.0                4.6
reset path (XRST, XRD1, XRD2)           0.0 (3 samples)    1.1 (3 samples)
arbiter inverters (XMN60/61, XMP60/61)  0.0                0.2
mutex (XMN62 to XMP65)                  0.0                0.0
hold latch and its buffers              0.0                0.0
retiming (XRI, XFS)                     0.1 (2 samples)    0.2 (2 samples)
all devices of the pfd                  19.9               3.4
======================================  =================  ======================

The arbiter's own devices add nothing measurable. The spread of the sign at
the pins comes from the edge flip-flops' clock-to-output mismatch and the
inverters that follow them, which delay the pump's pulse as much as the
arbiter's input, so the flip-flops' share cancels against the pump's balance.
What the trim must cover is the smaller offset from the balance point, set by
the flip-flops' reset, the nu and nd inverters and the pump drivers. Sizing
these up would cut it by the square root of their area at the cost of the
PFD's speed, and the trim covers it, so they are kept.

7. Open points
==============

The points below are measured and not met, or not yet covered.

- At the top of the control window the arbiter offset reaches 6.9 ps at
  ff 125 °C (vctrl 1.15 V, section 6.5), against the plan's 6 ps. The pfd
  bench measures only near 0.85 V, where every corner stays within 4.9 ps.
  The residue is the up switch-over at high out. On an earlier step of this
  design (long cascodes), up switches of W 3, 4 and 9 µm instead of 6 µm
  moved the net charge at zero phase error by corner in opposite directions
  (at W 9 µm, -0.005 fC at ss -40 °C but 0.45 fC at ff 125 °C, against 0.16
  and 0.26 fC at W 6 µm), so the width is kept.
- Under mismatch the raw arbiter offset at mid-code leaves the 6 ps budget
  in most samples (section 6.8). The trim and the logic's servo centre it,
  and the rows on the raw offset and on the sign at mid-code stay open. The
  pump's own current mismatch is not in the model bench's raw offset.
- A trim step of every bit 0.5 ns after fb turns a 6 ps decision at tt
  (section 6.1). The loads of the two sides would have to switch together,
  or later than the decision, for the sign to hold.
- Under mismatch the window comparators' trips leave the 0.5 to 1.2 V window
  that the tuning rows assume in most samples (section 6.7).
- At code 3 with the supply at 1.71 V the match falls to 1.39 % at
  ff 125 °C and 0.72 % at ss 125 °C, because the replica's switches copy the
  code 1 density and the up switch's drop at 100 µA takes headroom from the
  source cascode at out 1.25 V.
- The buffer can source or sink only about 15 µA. During long one-sided
  pulses in acquisition vbuf leaves out, and the next few pulses carry the
  charge-sharing error of section 3.5 until it recovers.
- The window thresholds and the preset taps are ratios of vdd, so they move by
  ±5 % with the supply (thresholds 0.476 and 1.140 V at 1.71 V).
- No signoff bench of its own covers the filter, and no block here is run
  with the passives at the corner opposite to the transistors.
