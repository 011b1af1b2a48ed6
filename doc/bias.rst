.. ============================================================================
.. bias.rst : bias block and sizing tables datasheet section
.. ============================================================================

1. Bias
=======

The bias (``cir/bias.spice``) gives the ring floor and the DTC a current that
is flat over temperature, and gives the charge pump a current that tracks the
loop filter resistor. The flat current is the sum of two parts. A beta
multiplier with a res_high_po source resistor gives a PTAT current, which
rises by about 0.23 %/K. A Vgs/R branch gives a CTAT current, which falls by
about 0.20 %/K. Each output is one PMOS copy of each part, and the widths of
the two copies set the ratio of about 4.4 to 5.6 µA at which the slopes
cancel. A beta multiplier alone would move from 0.73 to 1.39 of its typical
current between -40 and 125 °C and would make the ring fastest at ss 125 °C.

All mirrors use pfet_01v8_lvt at L = 2 µm. The plain pfet_01v8 needs about
1.2 V of Vsg at these densities, which leaves too little for the NMOS side at
1.71 V and -40 °C.

1.1 Ports
---------

The ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V ±5 %
   * - vss
     - supply
     - ground
   * - en_n
     - input
     - Active-low enable from the logic through a kit buffer. At 1 every
       output carries zero current.
   * - ib_v2i
     - output
     - 10 µA sourced into the v2i input diode (flat)
   * - ib_dtc
     - output
     - 10 µA sourced into the DTC input diode (flat)
   * - ib_cp
     - output
     - 10 µA nominal sourced into the charge pump input (vdd over the
       matched resistor)

1.2 Flat current
----------------

The beta multiplier (XM1, XM2a to XM2d with K = 4, XRS of 20 kΩ) runs in
moderate inversion at 3.3 µA per branch. The CTAT branch biases XM3, an LVT
NMOS in weak inversion, from one PTAT unit, and XM4 forces the gate voltage
of XM3 across XR2 (90 kΩ). The current in XR2, 4.6 µA at 27 °C, is taken out
through the PMOS diode XMP4. Because XM3 carries a PTAT current, its Vgs falls
by only 0.63 mV/K, and the resistor's positive temperature coefficient
provides the remainder of the CTAT slope. A 1 pF MIM capacitor on the gate of
XM4 sets the dominant pole of this loop.

An output carries 1.31 PTAT units and 1.18 CTAT units. The widths include the
2.4 % that each output gains over its diode from the higher Vsd at a consumer
diode near 0.8 V. A consumer whose input sits 0.2 V higher receives about
1 % less current.

1.3 Pump current
----------------

A PMOS pass device (XMPP) drives ten series units of res_high_po, each drawn
as the loop filter resistor (w = 1.41 µm, l = 36.95 µm). An NMOS-input error
amplifier holds the top of the string at vdd/2 from a resistor ladder, and
XMPO copies the pass current 1:1 with nearly the same Vsd. The pump current
is therefore vdd/(20·R) for a filter resistor R, so Icp·R equals vdd/20 at
every corner and the loop gain does not follow the resistor's process spread.
The pump mirrors ib_cp by 5 to its 50 µA. A 2 pF capacitor from the pass gate
to vdd sets a loop crossover near 7 MHz.

1.4 Start-up and enable
-----------------------

While vbn lies below the LVT threshold of XMS2, node nst is held high by the
long pull-up XMS1 and XMS3 draws current from the PMOS diode into vbn. Once
the core runs, XMS2 holds nst low and XMS3 is off with a Vgs of -0.66 V. The
pull-up costs 0.7 µA.

With en_n high, the PMOS mirror gates are pulled to vdd, vbn and the gate of
XM4 to vss, and the start-up pull-up and the pump ladder are switched off.
The only current left in an output is the leakage of its LVT PMOS, which
reaches 36 nA at ff and 125 °C.

1.5 Results
-----------

The bias bench (``benches/bias.sp``) enables the block at 2 µs and runs to
60 µs. The v2i and its ring (held at rest by start), the DTC and the pump with
its filter are the real cells. A second copy of the bias, with en_n low from
the start, is powered from a supply that ramps in 20 µs. The figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Figure
     - Unit
     - Meaning
   * - ib_v2i_ua, ib_dtc_ua, ib_cp_ua
     - µA
     - Output currents, averaged from 55 to 60 µs
   * - settle_us
     - µs
     - Time from en_n falling until ib_v2i stays within 1 % of its final
       value. The window closes at 6.9 µs, because the v2i bypass switch puts
       a few ns of charge on the ib_v2i node when it opens at 7 µs.
   * - settle_cp_us
     - µs
     - The same for ib_cp, over the whole run
   * - floor_ua, floor_settle_us
     - µA, µs
     - Current in the floor mirror of the v2i at vctrl = 0, and its settling
       to 1 %, with fast asserted until 7 µs
   * - ramp_start_ua
     - µA
     - ib_v2i of the supply-ramp copy. A value near 10 shows that it left the
       zero state.
   * - ib_off_na
     - nA
     - Sum of the three outputs with en_n high
   * - bias_power_uw
     - µW
     - Supply power of the bias alone

The flat current must stay within ±3 % over -40, 27 and 125 °C, and
``make bias`` runs the bench at tt_027C_1v80 at those temperatures.
The results at tt over temperature, from the schematic, are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Temperature
     - ib_v2i (µA)
     - ib_dtc (µA)
     - ib_cp (µA)
     - settle (µs)
     - floor (µA)
     - floor settle (µs)
   * - -40 °C
     - 9.961
     - 9.968
     - 10.446
     - 1.16
     - 59.6
     - 2.77
   * - 27 °C
     - 9.967
     - 9.977
     - 10.182
     - 0.95
     - 57.5
     - 2.50
   * - 125 °C
     - 9.958
     - 9.970
     - 9.628
     - 0.59
     - 55.3
     - 2.26

The spread of ib_v2i over the three temperatures is ±0.05 %. At the ss
process with high resistors it is ±0.3 % (8.918, 8.908 and 8.857 µA), and
at ff with low resistors ±0.6 % (11.489, 11.543 and 11.631 µA). The five
corners, from the schematic, are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 11 11 11 10 10 10

   * - Corner
     - ib_v2i (µA)
     - ib_dtc (µA)
     - ib_cp (µA)
     - settle (µs)
     - settle cp (µs)
     - floor settle (µs)
     - power (µW)
     - off (nA)
   * - tt_027C_1v80
     - 9.967
     - 9.977
     - 10.18
     - 0.95
     - 2.31
     - 2.50
     - 117.5
     - 0.07
   * - ss_125C_1v71
     - 8.857
     - 8.861
     - 8.09
     - 0.93
     - 2.04
     - 3.28
     - 96.4
     - 4.1
   * - ss_n40C_1v71
     - 8.918
     - 8.918
     - 8.75
     - 1.56
     - 5.74
     - 33.8
     - 96.0
     - 0.01
   * - ff_n40C_1v89
     - 11.489
     - 11.505
     - 12.79
     - 0.80
     - 2.25
     - 1.77
     - 146.1
     - 0.01
   * - ff_125C_1v89
     - 11.631
     - 11.651
     - 11.77
     - 0.34
     - 0.84
     - 1.64
     - 147.7
     - 108

The flat currents follow the resistor corner, so they span -11 % to +17 %
of typical over process. With the transistor and resistor corners crossed
(ss with low resistors, ff with high resistors) they span 8.1 to 12.7 µA and
still move by less than 1.2 % from -40 to 125 °C. A five-sample mismatch run
at tt gave a sigma of 1.2 % for ib_v2i, 0.6 % for ib_dtc and 2.6 % for ib_cp. The pump current spans 8.1 to 12.8 µA, but its
product with the filter resistor stays at vdd/20. The bias outputs settle
within 6 µs of enable at every corner, and the supply-ramp copy reaches its
full current at every corner. The floor
settling at ss and -40 °C is set by the v2i bypass, whose switches conduct
weakly at mid-supply there.

2. Ring bias path
=================

The ring's starving biases vbp and vbn are made in the v2i
(``cir/v2i.spice``) from vctrl and from the ib_v2i floor current. In the
drawn design the filtered floor (XMFL) and the control current (XMV with XRV)
are summed in an NMOS diode chain behind two PMOS mirrors, and each line
diode is an eighth of one ring node's starving device. The path sets four
figures that are not met, and the two redesigns below have been measured on
the design bench but are not in the top.

2.1 Figures
-----------

The targets apply at every corner and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Figure
     - Target
   * - Bias path's share of the jitter, worst channel
     - ≤ 2 ps
   * - Lag of the frequency behind a 30 mV vctrl step, at both window ends
     - ≤ 2 ns
   * - Greatest over least df/dvctrl across the window, on each band
     - ≤ 1.8
   * - Drift at a fixed band and vctrl
     - ≤ 4 % per 60 °C
   * - Power of every analog block at 800 MHz at typical
     - ≤ 22 mW

2.2 Design bench
----------------

``tools/bias_design.py`` measures one design at one corner. It fills the
model bench's own ring sweep, lag and bias noise decks with the bias, v2i and
ring netlists given on its command line, so that a design can be measured
without entering the top.

* Lag: ``runs.ring_lag`` on band 8, a 30 mV step about each window end, with
  every run at least 20 ns long.
* Slopes: one settled sweep in ascending vctrl on bands 0, 8 and 15, with
  30 mV pairs at five places from the window's low end to its high end. The
  ratio is the greatest over the least slope of a band.
* Drift: bands 0 and 15 at the window ends and at 0.47 vdd, at -40 and
  125 °C, scaled to 60 °C.
* Bias noise: ``.noise`` of vbn and vbp referred to vctrl at 0.47 vdd, turned
  into frequency noise with band 8's measured slope there, scaled to the
  fitted set's 666.67 MHz operating point with Kvco in proportion to f, and
  integrated through the loop of the corner's fitted set (tests/cases) on
  every channel of the model. The largest share is printed.
* Power: bias, v2i and ring on a supply of their own (``benches/bias/power.sp``)
  with the ring running.

::

    python3 tools/bias_design.py --corner tt_027C_1v80 --vdd 1.8 \
        --header build/headers/tt_027C_1v80.spice --out build/bias/NAME \
        --params tests/cases/model_tt_027C_1v80.json \
        [--v2i FILE] [--ring FILE] [--bias FILE] [--skip lag,sweep,drift,noise,power]

The header is the one that signoff writes for the corner (any command bench's
run folder holds it). A full run takes 6.5 minutes at tt and 10 minutes at
ss_n40C_1v71 on one core. The lag of the drawn design at tt reads 9.81 and
5.26 ns and its bias jitter 27.3 ps, as in the fitted set, which checks the
bench against the model bench.

Note that the power run picks the fastest of bands 0, 8 and 15 that reaches
800 MHz at 0.47 vdd, which is band 0 near 1 GHz. The figures below are
therefore taken above 800 MHz and overstate the ring's share.

2.3 Redesign
------------

The netlists of each step are kept under ``benches/bias/steps``.

* The floor device XMFL and the control device XMV sink straight from the
  vbp diode XMPD, and one PMOS copy XMPQ feeds the vbn diode XMND. The
  unfiltered floor mirror pair (XMPF, XMPG) and the control mirror (XMPX,
  XMPY, with its own slow node) are gone, so the path has one mirror stage
  fewer and no pole ahead of the bias lines (``v2i_direct``).
* Each line diode is drawn as four ring nodes' starving devices (XMPD
  128/0.5, XMND 64/0.5), so the lines carry half of the ring's current. The
  diodes' flicker noise relative to their current falls with their area, and
  their gm rises against the fixed ring gate load (``v2i_direct4``). XMFL and
  XMV with XRV grow by the same factor, to 1.3 mA of floor at tt.
* XMV is 64/0.5 rather than 128/1. At L = 1 its gate put about 1 pF on vctrl,
  which with the benches' 8.8 kΩ source resistance made a 5 to 9 ns pole that
  the sweeps read as slopes up to 1871 MHz/V (``v2i_d4s``).
* The ring's starving-gate pass gates are 4 µm wide (``ring_wide``). At 1 µm
  their resistance with the starving gate added about 0.5 ns to the lag.
* ib_v2i takes 1.94 PTAT and 0.74 CTAT units (6.5 and 3.5 µA), about
  +0.08 %/K, and ib_dtc is unchanged (``bias_ptat``).

2.4 Results
-----------

The runs below were made with ``tools/bias_design.py`` of commit 7ba08c0 on
the step netlists of commit 10276a1, one corner a run. The first three rows
were run just before that commit with the same decks and computations, and
the power of the second and third was computed afterwards from their power
run's waveform. Each row names the step files it used, with the drawn files
for the rest. Power is that of bias, v2i and ring at the frequency given.

.. list-table::
   :header-rows: 1
   :widths: 26 16 11 11 10 10 10 12

   * - Design, corner
     - Lag low, high (ns)
     - Slope ratio
     - Drift (%/60 °C)
     - FM at 1 MHz (Hz/√Hz)
     - Bias jitter (ps)
     - Power (mW)
     - at (MHz)
   * - drawn, tt_027C_1v80
     - 9.81, 5.26
     - 1.77
     - -9.6
     - 118
     - 27.3
     - n/a
     -
   * - drawn, ss_n40C_1v71
     - 20.9, 5.87
     - 5.51
     - not run
     - 127
     - 35.0
     - not run
     -
   * - v2i_direct, tt_027C_1v80
     - 2.48, 1.44
     - 1.82
     - -9.2
     - 26.9
     - 6.19
     - 5.46
     - 1024
   * - v2i_direct4, tt_027C_1v80
     - 2.04, 1.09
     - 3.16
     - -9.0
     - 13.6
     - 3.14
     - 10.8
     - 1024
   * - v2i_d4s, bias_ptat, tt_027C_1v80
     - 1.87, 1.06
     - 2.41
     - -8.2
     - 13.9
     - 3.28
     - 10.5
     - 1010
   * - v2i_direct4, ring_wide, bias_ptat, tt_027C_1v80
     - 1.30, 0.75
     - 4.63
     - -8.0
     - 14.5
     - 3.50
     - 10.8
     - 1020
   * - same, ss_n40C_1v71
     - 1.75, 1.01
     - 8.44
     - -7.3
     - 13.7
     - 3.78
     - 8.08
     - 928
   * - v2i_d4s, ring_wide, bias_ptat, tt_027C_1v80
     - 1.36, 0.84
     - 2.65
     - -8.1
     - 15.0
     - 3.69
     - 10.5
     - 1003
   * - same, ss_n40C_1v71
     - 1.61, 1.00
     - 16.5
     - -7.1
     - 14.3
     - 4.04
     - 7.82
     - 908

The slope ratios of the rows with XMV at L = 1 and ring_wide are not
settled reads (see 2.3). With the last design the tuning bench at
tt_027C_1v80 gave range_low 334.3 MHz, range_high 1213.2 MHz and
band_overlap 81.5 % (v2i_direct4, drawn ring and bias), and at
ss_n40C_1v71 272.3 MHz, 1120.5 MHz and 75.7 % (v2i_d4s with bias_ptat).
At ss_125C_1v71 the tuning bench stopped with v2i_direct4, ring_wide and
bias_ptat, because band 12 at the low trip point gave only one rising edge
inside the bench's period estimate. With v2i_d4s, ring_wide and bias_ptat it
did not finish within its 30 minutes there.

2.5 Second attempt
------------------

The control device of the first attempt is cut off at the window's low end at
ss -40 °C, because its threshold there is above the 0.476 V low trip. The
second attempt replaces it with a native NMOS (sky130_fd_pr__nfet_03v3_nvt,
two devices of 64/0.5), which needs about 0.25 V of Vgs over the window, so
the control current (vctrl - Vgs)/R stays nearly linear down to the low trip
at every corner. Its step netlists are kept under ``benches/bias/steps`` with the
first attempt's.

* A native device that sinks straight from the vbp diode fails at the
  window's top. Its source follows vctrl to about 0.9 V, so its drain needs
  about 1.0 V, while the vbp diode's gate sits at 0.56 to 0.61 V at ss
  -40 °C. In DC sweeps of the v2i alone (a deck of the design runs, not a
  committed bench) the line current's slope at the top fell to 0.07 of the
  slope at the bottom at tt and to 0.05 at ss_n40C_1v71.
* The native device and the floor device XMFL therefore sink from a wide PMOS
  diode of their own (nvc, three devices of 768/0.5), whose Vsg stays near
  0.7 V at ss -40 °C. A 1:1 copy feeds the vbn diode, and XMNQ copies vbn into
  the vbp diode. The floor falls to 0.23 mA at tt (XMFL 40/2), since the
  native device now holds the low end. The line diodes are those of the first
  attempt (``v2i_native``).
* The ring's own df/dI falls by about 2 from the window's low end to its top
  at tt, so a linear control current still gives a slope ratio above 2. A
  regular-Vt device (XML, 64/0.5 with 450 Ω) beside the native one adds
  slope from mid-window up. The line diodes are drawn at the W/L of all eight
  ring nodes' starving devices, with XMND and XMNQ at L = 1 (256/1) for four
  times the gate area, and a 2:1 copy from nvc feeds them, so the lines carry
  the ring's current and their flicker noise falls. Half of the control
  resistor is xhigh_po, whose negative slope raises the control current with
  temperature (``v2i_assist``).

The runs below were made with ``tools/bias_design.py`` on the step netlists
of da0780a, with ``ring_wide`` and ``bias_ptat``, one corner a run. The runs
at tt and v2i_native's run at ss_n40C_1v71 used the tool of 54f01fe. The other
runs of v2i_assist used the tool of 07f5730 with ``--period-scale 1.5``,
because the sweep's read windows, sized for the drawn ring, held a single
period of the slowest band at ss_n40C_1v71. Power is that of
bias, v2i and ring at the frequency given, and the drift is the worst of the
six points with its sign.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 11 10 10 10 10

   * - Design, corner
     - Lag low, high (ns)
     - Slope ratio, bands 0, 8, 15
     - Drift (%/60 °C)
     - FM at 1 MHz (Hz/√Hz)
     - Bias jitter (ps)
     - Power (mW)
     - at (MHz)
   * - v2i_native, tt_027C_1v80
     - 1.26, 0.93
     - 2.22, 2.44, 2.43
     - -6.7
     - 17.4
     - 3.84
     - 15.2
     - 1081
   * - v2i_native, ss_n40C_1v71
     - 1.60, 1.29
     - 2.37, 2.49, 2.68
     - -4.9
     - 18.9
     - 5.26
     - 10.4
     - 906
   * - v2i_assist, tt_027C_1v80
     - 1.45, 0.99
     - 2.08, 2.14, 2.12
     - -7.1
     - 9.31
     - 2.14
     - 25.1
     - 1092
   * - v2i_assist, ss_n40C_1v71
     - 1.88, 1.76
     - 1.58, 1.68, 1.81
     - -5.2
     - 9.85
     - 2.92
     - 16.3
     - 889
   * - v2i_assist, ss_125C_1v71
     - 1.84, 1.30
     - 1.89, 1.97, 1.92
     - -4.2
     - 5.22
     - 1.74
     - 20.1
     - 835
   * - v2i_assist, ff_n40C_1v89
     - 1.07, 0.72
     - 2.37, 1.91, 1.84
     - -8.2
     - 16.41
     - 3.13
     - 33.1
     - 1381
   * - v2i_assist, ff_125C_1v89
     - 1.27, 0.97
     - 2.25, 2.14, 2.03
     - -8.3
     - 6.08
     - 1.27
     - 38.0
     - 1184

Scaled to 800 MHz in proportion to frequency, bias, v2i and ring take
18.4 mW at tt with v2i_assist, which leaves 3.6 mW of the power row's 22 mW
for the other analog blocks (the power bench was not run). On the ``.noise``
run of v2i_native at tt, 92 % of the vbp line's noise at 1 MHz comes from
XMND and XMNQ, almost all of it flicker. Twice the line current with four
times their gate area halved the noise referred to vctrl on that deck alone,
and the bias jitter at tt fell from 3.84 to 2.14 ps. A third variant with
half the control current (900 Ω) read a lag of 2.05 and 1.26 ns at tt, and
its sweep stopped on the read windows, so it was left.

v2i_assist meets the lag at all five corners (1.07 to 1.88 ns) and the bias
jitter at ss_125C_1v71 and ff_125C_1v89. Its slope ratio (1.81 to 2.37) and
drift (4.2 to 8.3 % per 60 °C) are missed at every corner, and its bias jitter
at the other three (2.14 to 3.13 ps). At ff the power run's band runs at 1.2
to 1.4 GHz, so its figures overstate the power at 800 MHz. ``cir/`` therefore
keeps the drawn v2i and ring.

The tuning bench was run at 51121b9 with v2i_assist, ring_wide and bias_ptat
in place of the ``cir/`` files, which were then restored. At tt_027C_1v80 it
gave range_low 309.8 MHz, range_high 1255.0 MHz and band_overlap 79.5 %. At
ss_125C_1v71 it stopped, as with the first attempt, because band 11 at the low
trip gave only one rising edge inside the bench's read window, and at
ss_n40C_1v71 it stopped on band 4 in the same way. The bench sizes that
window from a period estimate for the drawn ring that must hold within 15 %,
while the design bench reads band 8 at the low trip at 328 MHz at
ss_n40C_1v71, 21 % below the estimate. The start-up bench was not run on
either step.

2.6 Open points
---------------

* Slope ratio. The native device holds the low end at every corner run, and
  the ratio is now set by the ring's own df/dI, which falls about twofold
  across the window at tt, and by the native device's headroom in the last
  30 mV pair at ss -40 °C. The ring's starving devices leave the linear
  region at the window's top, so the next step is either a ring that stays
  starved there (a lower current density in its inverters) or a control
  current that rises faster with vctrl over the whole window.
* Drift. At tt the window's top slows by 4.8 to 7.1 % per 60 °C with both
  steps. The bottom stays within 2.1 % with v2i_native, but rises by 6.6 % on
  band 15 with v2i_assist, whose xhigh_po raises the current at both ends.
  The control current needs a steeper temperature slope at the top than at
  the bottom, which a resistor slope alone does not give.
* Lag. The reads near 1 ns on band 8 are close to the resolution of
  ``runs.step_lag``, which reads a 0.5 ns first-order lag as 0.88 ns at
  700 MHz on synthetic rings, so they are upper bounds.
* Lag tail. At ss_n40C_1v71 the high end's step settles from 63 to 95 % with
  a time constant of 6.9 ns (v2i_native) and 8.1 ns (v2i_assist), against
  0.4 to 0.9 ns at tt and ss_125C_1v71. Its source is not yet found.
* Drift reads. The ss_n40C_1v71 and ss_125C_1v71 runs of v2i_assist sweep
  the same decks at -40 and 125 °C but wait after each step for their own
  measured lag, and they differ by up to 1.0 point per 60 °C at the window's
  top, so the drift figures carry about that much.
* Bias noise. v2i_assist reaches 1.74 to 2.92 ps at the corners run. XMND
  and XMNQ still give most of it.
* The tuning bench's period estimate does not cover the second attempt's
  low-trip frequencies at the ss corners. The start-up and model benches were
  not run on the second attempt.

3. Sizing tables
================

``tools/sweep_tables.py`` sweeps gm/ID and inverter-delay tables from the
kit models with ngspice and writes them as CSV under ``build/tables/``, in a
folder named after the corner (for example ``build/tables/ss_n40C_1v71``).
Each table is one ngspice run with one thread, and the decks and logs are
kept beside the tables. The script stops with an error if ngspice cannot be
started, exits with an error, prints nothing, reports an error or leaves a
measure out. A full sweep takes about 15 s.

::

    python3 tools/sweep_tables.py --corner ss --vdd 1.71 --temp -40

The options are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Option
     - Default
     - Meaning
   * - ``--corner``
     - tt
     - Process section of the model library (tt, ss, ff, sf, fs)
   * - ``--vdd``, ``--temp``
     - 1.8, 27
     - Supply (V) and temperature (°C)
   * - ``--out``
     - build/tables
     - Output folder
   * - ``--vds``, ``--width``, ``--step``
     - 0.9, 2, 0.01
     - gm/ID drain bias (V), device width (µm) and VGS step (V)
   * - ``--freq``
     - 500
     - Toggle rate (MHz) at which the inverter power is given
   * - ``--only``
     - both
     - gmid or inverter

3.1 gm/ID tables
----------------

One file is written for each of nfet_01v8, pfet_01v8, nfet_01v8_lvt and
pfet_01v8_lvt, at L = 0.15, 0.30, 0.50, 1.0 and 2.0 µm. The models bin
pfet_01v8_lvt from L = 0.35 µm only, so that device is swept at 0.35, 0.5, 1
and 2 µm. VGS runs from 0 to vdd at a VDS of 0.9 V, with source and body at
vss (PMOS values are magnitudes). The columns are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - l
     - Channel length (µm)
   * - vgs
     - Gate-source voltage (V)
   * - id_per_um
     - Drain current per µm of width (A/µm)
   * - gm_over_id, gds_over_id
     - gm/ID and gds/ID (1/V)
   * - vth
     - Threshold voltage reported by the model (V)
   * - ft_ghz
     - gm/(2π·Cgg) (GHz)

3.2 Inverter-delay table
------------------------

``inverter_delay.csv`` holds plain nfet_01v8/pfet_01v8 inverters at L = 0.15
and 0.30 µm, Wn = 0.5, 1, 2 and 4 µm with Wp = 2·Wn, each driven by an equal
inverter and loaded by 5, 10, 20 and 50 fF. The delays are taken at 100 MHz so
that every output settles between edges. The power column is the measured
energy per cycle times ``--freq``, and it includes the charge of the load.
The columns are l, wn, wp, cload_ff, tpd_ps (mean of tphl_ps and tplh_ps),
energy_fj and power_uw.
