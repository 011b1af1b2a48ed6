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

2.3 Sizes
---------

The main device sizes are given below. All lengths are 0.15 µm.

==========================  ===============  ==================================
Stage                       NMOS / PMOS W    Reason
==========================  ===============  ==================================
nu, nd inverters            1 / 2 µm         drive one NOR input and the arbiter
NOR pairs                   1 / 4 µm         series PMOS, about 8 fF of load
final drivers               1.5 / 3.5 µm     30 fF of switch and dummy gates
arbiter inverters           0.5 / 1 µm       equal loads on nu and nd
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
puts the bottom devices' drains near 0.2 V and keeps both stacks in saturation
from 0.45 to 1.25 V at 1.71 V. Every mirror is built from repeated unit
devices (NMOS 4/1 µm and LVT PMOS 16/2 µm at 5 µA), because the kit's width
bins alone move a 2.5 to 1 ratio by 2 %. A segment is turned off at its
cascode gate, and the LVT source segments also at their mirror gate, because a
single off LVT cascode leaks 1 % of the pump current at ff 125 °C.

Each branch steers its current either to out or to an idle node vbuf, which a
unity-gain buffer holds at vout. The buffer is an NMOS and a PMOS 5T pair,
both LVT, summed into one output, so that one of the two pairs follows at every
vout from 0.45 to 1.25 V. Its loads are cascoded from the mirror's cascode
gates and its tails carry 30 µA each. The input pairs are kept small because
their gates add to C2. A 2 pF MIM capacitor on vbuf carries the steered current
through each pulse. LVT PMOS steering switches conduct with out at 0.45 V.

Every millivolt between vbuf and out moves about 0.25 fC per pulse through the
capacitance of the steering nodes, which shifts the pump's balance point by
about 5 ps at 50 µA. The buffer therefore sets the static phase offset of the
loop as much as the current match does.

With en low every segment is off and out is high impedance. A leakage of up to
320 nA remains at ff 125 °C through the LVT source cascodes (section 6).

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
preset    input      ties vctrl to the 0.85 V ladder tap when high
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

A 17-unit res_high_po ladder of 5 kΩ units with its tap 8 units up gives
0.847 V at 1.8 V (the tap follows vdd). The ladder is gated at both ends and is
off, drawing no current, when preset is low. With preset high it draws 21 µA
and a transmission gate (NMOS and LVT PMOS, so that it conducts at ss cold)
ties vctrl to the tap. In a plain ngspice run of the filter alone with the
kit models, vctrl rose from 0.3 V to 0.79 V within 2.6 µs at typical, 6.4 µs at
ss cold (where the tap itself is 0.80 V) and 1.6 µs at ff hot, and it held
within 2.1 mV over the 5 µs after preset fell.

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

6. Results
==========

Every figure below is from the schematic with kit models, run by
``signoff sim signoff/lumphase.toml BENCH --corner CORNER -j 1``. The crossing
column is ff 125 °C with the supply at 1.71 V (``--at vdd=1.71``). The benches
feed logic through kit buffers and use the bias block for ib.

6.1 Phase detector
------------------

The figures of the pfd bench (benches/pfd.sp, with the real pump and filter at
0.85 V) are given below. The arbiter offset is the phase error at which sign
flips minus the phase error at which the pump's net charge is zero, both from
a 1 ps sweep.

===================  ===============  ================  ================  ================  ================  ================
Figure               tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
===================  ===============  ================  ================  ================  ================  ================
pulse_min_ps         356              498               478               265               289               324
sign_ref_leads       1                1                 1                 1                 1                 1
sign_fb_leads        0                0                 0                 0                 0                 0
sign_flip_ps         1.9              2.4               3.6               1.5               1.4               1.6
balance_ps           0.9              3.2               0.5               -0.8              -14.8             -11.4
arbiter_offset_ps    1.0              -0.7              3.1               2.2               16.2              13.1
gain_fc_per_ps       0.0506           0.0385            0.0444            0.0655            0.0566            0.0506
charge_m20_fc        -1.031           -0.902            -0.930            -1.224            -0.313            -0.442
charge_m5_fc         -0.294           -0.334            -0.243            -0.287            0.523             0.286
charge_0_fc          -0.054           -0.140            -0.012            0.033             0.838             0.568
charge_p5_fc         0.209            0.066             0.214             0.400             1.140             0.838
charge_p20_fc        0.985            0.660             0.848             1.307             2.032             1.624
gain_ratio_5_20      0.998            1.016             1.080             1.065             1.070             1.068
===================  ===============  ================  ================  ================  ================  ================

6.2 Charge pump
---------------

The figures of the cp bench (benches/cp.sp) are given below. The match is the
worst of (Iup - Idn) over the mean current from 0.45 to 1.25 V. The off
leakage is the output current with en low and up commanded on.

====================  ===============  ================  ================  ================  ================  ================
Figure                tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
====================  ===============  ================  ================  ================  ================  ================
icp_ua                50.9             40.5              43.8              64.0              59.4              53.5
mismatch_pct          0.29             0.52              0.19              0.22              2.05              2.02
icp_ua_code0          25.5             20.3              21.9              32.0              29.8              26.8
icp_ua_code1          50.9             40.5              43.8              64.0              59.4              53.5
icp_ua_code2          76.4             60.7              65.6              96.0              89.0              80.2
icp_ua_code3          101.9            80.9              87.5              128.0             118.6             106.9
mismatch_pct_code0    0.29             0.55              0.17              0.23              2.49              2.51
mismatch_pct_code1    0.29             0.52              0.19              0.22              2.05              2.02
mismatch_pct_code2    0.29             0.57              0.23              0.22              1.92              1.87
mismatch_pct_code3    0.29             0.93              0.29              0.22              1.87              1.81
off_up_na             0.2              12.1              0.0               0.0               317.9             311.4
off_dn_na             0.0              0.7               0.0               0.0               -16.2             -15.9
====================  ===============  ================  ================  ================  ================  ================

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
section 6.3. The filter draws only its 21 µA ladder current while preset is
high. At typical the three blocks take 305 µW.

==========================  ===============  ================  ================  ================  ================  ================
Figure                      tt 27 °C 1.80 V  ss 125 °C 1.71 V  ss -40 °C 1.71 V  ff -40 °C 1.89 V  ff 125 °C 1.89 V  ff 125 °C 1.71 V
==========================  ===============  ================  ================  ================  ================  ================
pfd_power_uw (pfd bench)    53               49                45                57                70                56
cp_power_uw (pfd bench)     226              172               178               297               282               230
==========================  ===============  ================  ================  ================  ================  ================

7. Open points
==============

The points below are measured and not met, or not yet covered.

- The arbiter offset is 16.2 ps at ff 125 °C (13.1 ps at 1.71 V), against 6 ps
  that the spur budget allows, while the other four corners stay within
  3.2 ps. At ff 125 °C the pump delivers 0.84 fC at zero phase error. About
  0.4 fC of it is the 1.6 % excess of the LVT PMOS source over the sink, and
  most of the rest comes from vbuf sitting above out (section 3.3). Three
  recorded designs gave 27.1 ps (10 µA buffer tails, plain loads), about
  25 ps in a shorter run (30 µA tails, L 2 loads) and 16.2 ps (the present
  buffer with cascoded loads). A replica-feedback bias that forces the source
  to equal the sink would remove the main part and is not built.
- The up and down match at ff 125 °C is 2.05 % at 1.89 V and 2.02 % at 1.71 V
  (code 1), against 2 %. The PMOS reference cascode runs close to triode when
  the LVT threshold falls at 125 °C, so its bottom devices see a different
  drain voltage from the output's. Unit devices with L 2 and a 30 kΩ cascode
  drop brought it down from 4.7 %.
- With en low the LVT source cascodes still leak 320 nA into out at ff
  125 °C (off_up_na). The pump is off only during preset and band search,
  while the preset switch holds vctrl, so the leak is not seen in normal use.
- The window thresholds and the preset tap are ratios of vdd, so they move by
  ±5 % with the supply (0.476 and 1.140 V at 1.71 V).
- Random mismatch is not simulated in these benches. The comparators' and the
  arbiter's random offsets are therefore not included.
- No signoff bench of its own covers the filter, and no block here is run
  with the passives at the corner opposite to the transistors.
