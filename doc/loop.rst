Analog top and loop bench
=========================

1. Analog top
-------------

The analog top (subcircuit ``lumphase``) joins the blocks of the clock
generator and nothing else. The reference enters through a kit clock buffer
(``sky130_fd_sc_hd__clkbuf_4``), whose output drives the DTC and the window
monitor, and a second clock buffer returns it to the logic as ``clk_ref``.
Every other signal between the logic and the analog blocks passes a kit
``sky130_fd_sc_hd__buf_2`` at transistor level. The complements of the band
code for the ring's bank are made by kit ``sky130_fd_sc_hd__inv_2`` cells.

Each phase output buffer is loaded by one input of a kit
``sky130_fd_sc_hd__mux4_1``. The two muxes belong to the PHY and are placed in
the top only as that load, with their selects held low. The phases leave in the
order n0, n5, n2, n7, n4, n1, n6, n3, so each is 45 degrees later than the one
before. The mmd output drives the PFD directly and reaches the logic as
``clk_div`` through a buffer. The top is included by decks and is not a
sign-off cell.

The ports of the top are listed below in netlist order.

=============================  =========  ===============================================
Port                           Direction  Function
=============================  =========  ===============================================
vdd, vss                       supply     1.8 V supply and ground
ref                            in         50 MHz reference
bias_en_n                      in         bias enable, active low
fast                           in         start-up bypass of the v2i mirror filter
start                          in         holds the ring at rest while high
preset                         in         connects vctrl to the 0.85 V ladder tap
cp_en                          in         charge pump enable
icp0, icp1                     in         pump current code (icp0 high, icp1 low: 50 uA)
band0 to band3                 in         bank code of the ring
ratio0 to ratio4               in         divide ratio, latched by the mmd at each cycle
code0 to code7                 in         DTC code
clk_ref                        out        buffered reference for the logic
clk_div                        out        buffered divider output for the logic
sign                           out        phase-error sign from the PFD arbiter
vhi, vlo                       out        window monitor outputs
ph0 to ph7                     out        buffered phases, 45 degrees apart
vctrl                          analog     control voltage, for test and monitoring
=============================  =========  ===============================================

2. Loop bench
-------------

The whole transistor loop costs 10 to 20 minutes of one core per simulated
microsecond, so lock is shown by two runs at each corner. The settling run
closes the loop with a behavioural ring and divider fitted at the corner
around the transistor DTC, PFD, pump, filter, v2i and bias. The transistor
run starts the whole transistor deck in lock from the state that the settling
run reached, steps the reference phase and follows the correction. Both runs
use the RTL modulator in Icarus through ``d_cosim``. The channel is
666.67 MHz (13 + 1/3) from the 50 MHz reference.

The bench is the command ``python3 -m lumphase.loop``, run once for each corner
with every block in its cell list. Every figure that it prints carries the
name of its run as a prefix: ``fit_`` for the block fits, ``settle_`` for the
settling run, ``snap_`` for the free-running snapshot and ``xtor_`` for the
transistor run.

2.1 Block fits
~~~~~~~~~~~~~~

The fits are short transient runs through the corner's header and netlist.

* The DTC is run with the kit clock buffer and the PFD as its load at codes 0
  and 255. Its offset is the delay from the reference port to the PFD input at
  code 0, and its LSB is the span over 255. The gain G is Tvco / LSB, written
  to the modulator as an 8.4 word.
* The mmd is run from a kit buffer at 666.67 MHz and ratio 13. Its delay is
  taken from the input edge that ends a cycle to the rise of out.
* The ring is run with the bias, v2i, phase buffers and mux loads of the top,
  and the mmd input as a 15 fF load. Each point runs 50 ns and is measured
  after 38 ns, because the starving bias settles with a time constant near
  8 ns. A binary search at 0.85 V finds the two bands around 666.67 MHz, and
  three points on each give the control voltage at which it reaches
  666.67 MHz. The band whose crossing lies nearest 0.85 V is kept, and five
  points from 0.65 to 1.05 V give f(vctrl) and Kvco on it.

The behavioural ring is an event-driven oscillator whose frequency table is a
cubic fit of those five points over the window. The behavioural divider
counts its edges, takes the ratio on the edge that opens a cycle as the mmd
does, and delays its output by the fitted mmd delay. The divider and the
modulator share one Icarus simulation, because ngspice loads only one a run.

2.2 Settling run
~~~~~~~~~~~~~~~~

The settling run starts with the band from the fit, the filter at the 0.85 V
preset and the modulator in reset. Preset is released at 2 ns. The pump is
enabled only 4 ns before the third reference edge, for two reasons. The
first reference cycle carries the modulator's reset code, and the state that
the PFD takes in the operating point is arbitrary, so that a false divider
edge in it would turn the next cycle into one long down pulse. Two edge
pairs bring the PFD into step. The third edge is placed so that the divider
is 0.5 ns late, and the run lasts 160 reference cycles. The control voltage
for 666.67 MHz can lie well away from the preset (0.92 V at tt_027C_1v80),
and the pull-in from 0.85 V then takes more than 100 cycles.
Every reference edge of the loop bench is a 100 ps ramp centred on its edge
time, since edges are measured at their half-supply crossing.

The modulator's state is followed by divider edges, because the loop may
slip cycles while it pulls in. The run has settled when all of the following
hold over its final 30 cycles:

* every reference edge pairs with exactly one divider edge,
* every DTC code equals the bit-exact reference of the modulator,
* the mean phase error of the last 15 cycles differs from that of the 15
  before by less than half a DTC LSB,
* vctrl differs between the same two halves by less than 1 mV,
* the phase error, averaged over each period of the fraction, has stayed
  within one LSB of its final value since before the window.

The state handed on is vctrl and the inner filter node vz 1 ns after the
last divider edge, the phase error of each residue, and for each residue the
time from the reference port edge to its divider edge.

2.3 Transistor run
~~~~~~~~~~~~~~~~~~

The snapshot is the analog top in open loop with vctrl held at the settled
value, the band from the fit, ratio 13 and the reference held low. The ring
is released by start at 0.1 ns. The first divider edge after 44 ns opens a
cycle, and the voltage of every node of the ring, mmd, v2i, phase buffers,
muxes and the ``clk_div`` buffer is taken 300 ps after it. The next divider
edge of the free-running top gives the time of the transistor run's first
divider edge, and the second follows one such cycle later.

The transistor run is the analog top with every block, the RTL modulator and
the kit buffers, started from those node voltages with vctrl and vz at their
settled values. The pump is enabled from the operating point, so its bias
and idle-branch nodes start settled at that vctrl. They come from the
operating point and not from the settling run, which does not record them.
The reset line of the PFD flip-flops is held low by an initial condition
through the operating point and released at time 0, because fb is high there
and the flip-flops would otherwise take an arbitrary state.

Reference edge k pairs with divider edge k and takes the DTC code that the
modulator set after divider edge k - 1. The first two reference edges are a
lead-in of locked pairs. Edge 2 is placed where the settling run put the edge
of its residue, and edge 1 lies one reference period before it. Edge 0 meets
the modulator's reset code 0, so it is placed on its own, ahead of its
divider edge by the DTC delay at code 0 plus the settling run's mean phase
error. That delay is taken from the settling run rather than from the fit,
as the locked reference-to-divider time of the residue with the lowest code,
less its phase error, less that code times the fitted LSB. In the loop the
DTC runs about 65 ps faster than in the fit at tt_027C_1v80. From edge 2 on, every reference edge is 200 ps later, which is the
phase step. The run covers 15 loop cycles from the step, 17 reference cycles
in all, and stops half a reference period after the last edge.

The count is right when each divider cycle holds exactly the ratio that the
modulator set for it, the cycles follow the 13, 13, 14 pattern of 1/3, and
every reference edge, lead-in included, pairs with exactly one divider edge.
The phase error of each cycle is taken relative to the settling run's locked
error of its residue. The correction has the right sign when the mean error of the first
three cycles is negative (the later reference leaves the divider early), the
mean of the last three is below half of it, and the largest excursion of
vctrl lowers the frequency.

The PFD pulse width of a cycle is the width of up less the width of dn. From
the fifth loop cycle on, the widths are fitted by a cubic trend in cycle index
plus one level for each residue, and the three levels are printed. With a
correct DTC correction they agree within one LSB.

2.4 Lock
~~~~~~~~

``locked`` is 1 only when the settling run has settled, the transistor run
shows the right count and the correction has the right sign. A run in which
any block is a behavioural stand-in never prints 1.

3. Figures
----------

The figures of the loop bench are listed below.

===============================  ===========================================================
Figure                           Meaning
===============================  ===========================================================
fit_dtc_offset_ps                reference port to PFD input at code 0
fit_dtc_lsb_ps                   DTC span over 255
fit_dtc_gain                     G = Tvco / LSB in codes
fit_band                         band kept for 666.67 MHz
fit_ring_runs                    ring points simulated for the fit
fit_f_preset_mhz                 ring frequency on that band at 0.85 V
fit_vctrl_at_target_v            control voltage for 666.67 MHz from the fit
fit_kvco_mhz_per_v               Kvco at that voltage
fit_div_delay_ps                 mmd input edge to output rise
settle_vctrl_v, settle_vz_v      filter state handed to the transistor run
settle_phase_err_ps              mean phase error over the final window
settle_phase_err_ps_r0 to r2     the same for residues 0, 1/3 and 2/3
settle_phase_drift_ps            change of the mean phase error across the window
settle_vctrl_drift_mv            change of vctrl across the window
settle_time_ns                   time after which the phase error stayed within one LSB
settle_code_errors               DTC codes that differ from the modulator reference
settle_settled                   1 when the settling run has settled
snap_f_mhz                       free-running transistor ring at the settled vctrl
snap_nodes                       node voltages carried into the transistor run
xtor_edges_ok                    1 when every reference edge has one divider edge
xtor_count_ok                    1 when the divider count is right
xtor_count_mean                  mean VCO periods per divider cycle (13.33 expected)
xtor_lead_phase_err_ps_e0, e1    phase error of the two lead-in edges
xtor_phase_err_ps_c01 to c15     phase error of each loop cycle less the locked error
xtor_error_first_ps              mean of the first three
xtor_error_last_ps               mean of the last three
xtor_vctrl_move_mv               largest excursion of vctrl after the step
xtor_correction_ok               1 when the correction has the right sign
xtor_pfd_width_ps_r0 to r2       PFD pulse width of each residue
xtor_pfd_width_spread_lsb        their spread in DTC LSB
locked                           1 when the loop is shown to lock
===============================  ===========================================================

4. Run time
-----------

The whole transistor deck costs close to an hour of one core per simulated
microsecond at typical, as the timed slice of the transistor loop records.
At that rate the settling run would take well over an hour on transistors,
which is why the two-run form is used. The bench's own runs at
tt_027C_1v80 took the times below on one core.

==========================  ==================
Run                         Minutes, one core
==========================  ==================
Block fits                  3
Settling run                12
Snapshot                    1.5
Transistor run              13.5
Whole corner                33
==========================  ==================

A corner therefore takes more than the 20 minutes aimed at, and the bench
entry allows 60. The settling run is the largest part, because the pull-in
from the preset and the 30-cycle window need 160 cycles. The transistor run covers 15 loop cycles,
the fewest that show the count and the correction.

Three simulator options are set in every loop deck:

* ``reltol=1e-3``, ngspice's default and ten times looser than the project's
  setting, which halves the run time. Over ten pull-in cycles at typical it
  moved phase errors near 1 ns by at most 13 ps.
* ``rshunt=1e10``, because the operating point of the analog top does not
  converge while the mmd's dynamic nodes float, and ngspice's transient
  operating point then leaves the v2i's 20 kHz mirror filter unsettled. The
  shunt lowers the filtered mirror gate by 0.3 mV at typical. Every loop deck
  takes it, so the fits and the runs see the same circuit.
* ``klu``, which solves the settling run about 25 % faster than Sparse.

The slice is made by ``python3 -m lumphase.loop --slice doc/loop_slice.rst``.

5. Limits of the bench
----------------------

The transistor run covers 15 loop cycles, so it shows the proportional kick
and the first part of the integration, not the whole settling on
transistors. At the same vctrl, the ring of the transistor run is about
0.08 % faster than that of the snapshot from its first cycle (1.2 ps a VCO
period at tt_027C_1v80), and the cause has not been found. The divider
therefore runs ahead of the prediction by about 16 ps a reference cycle,
which shows in the lead-in errors and adds to the step until the loop has
integrated it away. The figure ``model_error_pct``, which compares the phase
errors of the transistor run with those of the model cycle by cycle, is not
printed yet. The behavioural ring carries no noise and no temperature drift.
The settling run leaves out the ring and the mmd, so its supply current and
the ring's pull on vctrl are not those of the whole top. The shim between
ngspice and Icarus reports a time reversal whenever ngspice rejects a step
after Icarus has advanced. Icarus keeps its input values through it, so no
edge is counted twice, but an event can be placed up to one rejected step
late. Only the 666.67 MHz channel is run.
