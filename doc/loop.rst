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
preset                         in         connects vctrl to the lower ladder tap (0.85 V at 1.8 V)
preset_hi                      in         with preset, the upper tap (1.05 V at 1.8 V) in place of the lower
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
closes the loop with a behavioural ring, divider and DTC fitted at the corner
around the transistor PFD, pump, filter, v2i and bias, and starts from the
lock state that the fits predict. The transistor run starts the whole
transistor deck in lock from the state that the settling run reached, steps
the reference phase and follows the correction over ten reference cycles. Both runs
use the RTL modulator in Icarus through ``d_cosim``. The channel is
666.67 MHz (13 + 1/3) from the 50 MHz reference unless another is given as
``--channel NINT+NUM/DEN`` or in the variable ``LUMPHASE_LOOP_CHANNEL``, which
the sign-off run leaves unset.

The bench is the command ``python3 -m lumphase.loop``, run once for each corner
with every block in its cell list. Every figure that it prints carries the
name of its run as a prefix: ``fit_`` for the block fits, ``settle_`` for the
settling run, ``snap_`` for the free-running snapshot and ``xtor_`` for the
transistor run.

The bench is a package with one module for each run, listed below. The
channel, the modulator's code sequence and the divider fit are shared with
the model and power benches, which depend on them and on nothing else of the
loop bench.

========================  =========================================================
Module                    Content
========================  =========================================================
lumphase/channel.py       channel, code sequence of the modulator, divider fit
lumphase/loop/plan.py     run lengths, acceptance limits, cells of the top
lumphase/loop/fits.py     DTC fit, ring fit with its crossing, lag run
lumphase/loop/settle.py   settling run with the behavioural ring and divider
lumphase/loop/xtor.py     open top, snapshot and transistor run
lumphase/loop/slice.py    timed slice of the whole transistor deck
lumphase/loop/bench.py    order of the runs, figures, hand-over record, comparison
========================  =========================================================

2.1 Block fits
~~~~~~~~~~~~~~

The fits are short transient runs through the corner's header and netlist.

* The DTC is driven through the kit clock buffer, with the window monitor's
  clock input on the buffer and the PFD on its output, as in the top. A pulse
  on the PFD's divider input half a period after every reference edge clears
  the PFD each cycle as in lock. Ten reference edges take the codes 0, 0 and
  32 to 224 in steps of 32, then 255. The offset is the delay from the
  reference port to the PFD input at code 0 (second edge). The gain G is the
  code at which the delay has grown by one VCO period, read from the measured
  table, so the LSB used by the loop is the chord over the codes that the
  loop uses (0 to G) and not the span over 255. G is written to the
  modulator as an 8.4 word.
* The mmd is run from a kit buffer at the channel's rate and integer ratio.
  Its delay is taken from the input edge that ends a cycle to the rise of out.
  The voltage of every mmd node is also taken in the middle of a high input
  phase, for the open top described below.
* The ring is run with the bias, v2i, phase buffers and mux loads of the top,
  and the mmd input as a 15 fF load. Each point runs 50 ns and is measured
  after 38 ns, because the starving bias settles with a time constant near
  8 ns. The period is first read on the stretch from 20 to 38 ns, and a
  ring too slow to give six periods after 38 ns (below 500 MHz) is run again
  for as long as six of those periods need, at most 200 ns. A search at 0.85 V finds the two bands around the channel, and
  three points on each give the control voltage at which it reaches the
  channel. The ring's period rises almost linearly with the band, so each
  step of the search tries the band read off the line between the two bands
  that bracket the channel. It ends on the same pair as a bisection, in two
  runs instead of four at tt_027C_1v80 and ss_n40C_1v71. The band whose
  crossing lies nearest 0.85 V is kept, and five points from 0.65 to 1.05 V
  give f(vctrl) and Kvco on it.
* A cubic through the five points is the ring's curve. The crossing, the
  behavioural ring of the settling run and the model of the comparison all
  read this one curve. Before, the crossing was read on a quadratic, the
  scale on a straight line between points and the settling run on the
  cubic, and at ss_n40C_1v71 these differed by about 1500 ppm at the lock
  point, which the snapshot then showed as its offset.
* The analog top is then run open at the crossing voltage on that band, and
  the curve is scaled by the ratio of its frequency to the ring's own. It
  runs at the transistor run's truncation tolerance (section 2.3) for 90 ns, or longer where twelve periods of the ring alone at the
  crossing do not fit after 70 ns, and is measured from 70 ns, because the start gates of n0 and
  n4 settle by about 60 ns at ss_n40C_1v71. The ring alone does not run
  exactly as it does in the top, and the settling run must settle at the
  vctrl at which the top runs at the channel.
* The lag run steps vctrl of the ring alone by 30 mV about the scaled
  crossing, 54 ns after start (later for a ring slower than 625 MHz, so that
  ten periods of the top's measured frequency come ahead of the step), and
  runs 50 ns more. The ring alone is still
  speeding up slowly then (about 0.1 MHz/ns at ss_n40C_1v71, because its
  floor current settles over microseconds), so a straight drift is fitted
  together with a first-order step, and the lag is the time to 63 % of the
  step once the drift is taken out. The step also gives the ring's gain over
  tens of nanoseconds (``fit_lag_kvco_mhz_per_v``).

The behavioural ring is an event-driven oscillator whose frequency table is
the scaled cubic over the window, in steps of 10 mV, between which it
interpolates linearly to within about 10 ppm. The behavioural divider
counts its edges, takes the ratio on the edge that opens a cycle as the mmd
does, and delays its output by the fitted mmd delay. The divider and the
modulator share one Icarus simulation, because ngspice loads only one a run.

2.2 Settling run
~~~~~~~~~~~~~~~~

The settling run closes the loop around the transistor bias, PFD, pump,
filter and v2i. The ring, the divider and the DTC are behavioural and fitted
at the corner. The run's only task is the lock state that the transistor
run starts from, so it starts near that state. vctrl and the filter's inner
node vz are held at the fit's lock point (``fit_vctrl_at_target_v``) through
the operating point and released at time 0, and preset stays low. The
modulator starts in reset. As in the transistor run, the pump is on from the
operating point and the PFD's reset line is held low through it, so that the
PFD starts cleared. A pump enabled 4 ns before the third reference edge, as
the bench had it, kicked vctrl down by about 50 mV at tt_027C_1v80, which
then took most of the run to recover. Every reference edge meets its
divider edge in lock as the behavioural ring and divider predict it. Edge 0
meets the modulator's reset code and is placed on its own by the delay of
code 0, and the edges from edge 1 on keep the reference period. The kit
buffer between the behavioural divider and the PFD is taken as 100 ps in the
prediction. In a trial run at tt_027C_1v80 without it, the DTC model's first
output fell at the same instant as the divider's first edge in the Icarus
simulation and never reached ``ref_dly``, and the PFD then held a down pulse
for a whole cycle. With the 100 ps the two are apart and every edge arrived. The run lasts 15
reference cycles plus its judged window. Every reference edge of the loop
bench is a 100 ps ramp centred on its edge time, since edges are measured
at their half-supply crossing.

The behavioural DTC runs in the Icarus simulation of the divider and the
modulator. It places each output edge at the reference edge plus the
port-to-PFD delay of the code held at that edge, read linearly between the
codes of the DTC fit, and a bridge drives ``ref_dly`` with a 50 ps ramp. The
bench checks every edge against its code's delay and stops when one lies
more than 1 ps off (``settle_dtc_model_error_ps``). The DTC's bias output is
loaded by a diode in its place. In the 100 ns copy of the settling deck of
section 5 the transistor DTC's ramps held about two thirds of the time
points.

The modulator's state is followed by divider edges, because the loop may
slip cycles while it pulls in. The judged window holds an even number of
whole fraction periods and at least 30 cycles, so that each of its halves
holds every residue equally often. It is 30 cycles for 13 + 1/3 and
10 + 2/3, and 100 cycles for 14 + 1/50. The run has settled when all of the
following hold over the window:

* every reference edge pairs with exactly one divider edge,
* every DTC code equals the bit-exact reference of the modulator,
* the mean phase error of the second half of the window differs from that
  of the first half by less than half a DTC LSB,
* vctrl differs between the same two halves by less than 1 mV,
* the phase error, averaged over each period of the fraction, has stayed
  within one LSB of its final value since before the window.

The state handed on is vctrl and the inner filter node vz 1 ns after the
last divider edge, the phase error of each residue, and for each residue the
time from the reference port edge to its divider edge.

2.3 Transistor run
~~~~~~~~~~~~~~~~~~

The snapshot is the analog top in open loop with vctrl held at the settled
value, the band from the fit, the integer ratio and the reference held low.
It starts from the final node voltages of the top run of section 2.1, whose
ring has run for 90 ns near the settled vctrl, holds start low from time 0
and lets the ring follow the small change of vctrl for 40 ns, five lags.
The ring inside the top still speeds up by about 25 ppm/ns between 80 and
150 ns after start at ss_n40C_1v71, so a snapshot taken 80 ns after a start
from the operating point hands the transistor run a ring that is still
drifting, and the model, which has a settled ring, then disagrees with it
(``model_error_pct`` 43.6 % at ss_n40C_1v71 on d263abe against 18.7 % on
1bf6f83). The run ends 1.02 divider periods of the top run's measured
frequency and 1 ns after the 40 ns. The free-running frequency is measured over the VCO edges from 40 ns to the
end. The voltage of every node of the ring, mmd, v2i, phase buffers, muxes
and the ``clk_div`` buffer is taken 7 ns ahead of the first divider edge
that comes 7 ns or more after 40 ns, or ahead of the edge NINT periods after
it, since the open mmd divides by NINT. The transistor run's first two
divider edges are therefore placed 7 ns and 7 ns plus NINT periods after its
start, and its first reference edge comes about 4 ns after time 0. The
top run of section 2.1 itself starts from the operating point, with every
mmd node held at the state taken from the mmd fit through the operating
point and released at time 0, because with the ring at rest the mmd input
is held high and at 125 C gmin and source stepping fail on the whole top.

The transistor run is the analog top with every block, the RTL modulator and
the kit buffers, started from those node voltages with vctrl and vz at their
settled values. The pump is enabled from the operating point, so its bias
and idle-branch nodes start settled at that vctrl. They come from the
operating point and not from the settling run, which does not record them.
The reset line of the PFD flip-flops is held low by an initial condition
through the operating point and released at time 0, because fb is high there
and the flip-flops would otherwise take an arbitrary state.

The snapshot and the top run of section 2.1 take ``trtol=1``, which ngspice
sets by itself in every deck with an XSPICE device and so in the transistor
run, while a deck of transistors alone runs at 7. At tt_027C_1v80 the same
snapshot gave 666.860 MHz at 7 and 667.338 MHz at 1, 717 ppm apart, with 811
and 1956 time points over its saved window. The transistor run's ring ran
464 ppm faster over its first 10 ns than the snapshot at 7 in a trial run of
the same corner. This was the lead-in's fast ring of design review finding
Y6 (881 ppm at ss_125C_1v71 and 457 ppm at tt_027C_1v80 on 91dd453), and no
node of the top differed from the snapshot by more than 1 mV at the start.
The ring-alone runs of section 2.1 keep 7, because the top run scales their
curve.

The start is checked node by node before the run. The snapshot keeps the
voltage of every node inside the top. A run of two 10 ps steps of the
transistor deck gives every node at its first time point, and each node that
lies more than 1 mV from the snapshot is added to the initial conditions. A
second such run gives the largest difference that is left
(``xtor_node_diff_mv``), and the nodes carried are listed with their first
difference in ``xtor_start_nodes.txt`` in the corner's folder. The nodes of
the DTC, PFD, pump and filter and of the logic lines into them are left
out, because the open snapshot does not run them as the loop does (the
reference is held low, the pump is off, vctrl is forced and the codes are
fixed). Their state comes from the operating point and the settling run.

Reference edge k pairs with divider edge k and takes the DTC code that the
modulator set after divider edge k - 1. The first L reference edges are a
lead-in of locked pairs, where L is the least whole number of reference
periods that holds five lags of the ring (``fit_lag_ns``) and at least 2
(``xtor_lead_cycles``). Edge L is placed where the settling run put the edge
of its residue, and the lead-in edges before it lie whole reference periods
earlier. Edge 0 meets
the modulator's reset code 0, so it is placed on its own, ahead of its
divider edge by the DTC delay at code 0 plus the settling run's mean phase
error. That delay is taken from the settling run rather than from the fit,
as the locked reference-to-divider time of the residue with the lowest code,
less its phase error, less that code times the fitted LSB. From edge L on,
every reference edge is 200 ps later, which is the phase step. The run covers
the ten loop cycles from the step that the specification asks, L + 10
reference cycles in all, and stops 2 ns
after the slowest DTC output edge that the run's codes allow (the code-0
delay of the fit plus the largest code times the LSB), at most half a
reference period after the last edge.

The count is right when each divider cycle holds exactly the ratio that the
modulator set for it, every FRAC_DEN successive cycles carry FRAC_NUM extra
VCO periods (a run shorter than FRAC_DEN cycles carries the nearest whole
number below or above its share), and every reference edge, lead-in
included, pairs with exactly one divider edge. The phase error of each cycle
is taken relative to the settling run's locked error of its residue. The
correction has the right sign when the mean error of the first three cycles
is negative (the later reference leaves the divider early), the mean of the
last three is below half of it, and the largest excursion of vctrl lowers the
frequency.

The PFD pulse width of a cycle is the width of up less the width of dn. From
the fifth loop cycle on, the widths are fitted by a trend in cycle index
plus one level for each residue, and the levels are printed. The trend is a
cubic where the cycles allow it and otherwise of the highest degree that
leaves two cycles beside the unknowns, which over the six cycles of the ten
judged is a straight line for 13 + 1/3. With a correct DTC correction the
levels agree within one LSB. A fraction whose residues do not each come
twice in those cycles (14 + 1/50) prints no levels.

The transistor run takes the gain G of the DTC fit, as the settling run
does. Starting it from the gain to which the model's LMS converges at the
corner needs only another gain word for the transistor run.

The transistor run is limited to 1/50 of a VCO period a step (30 ps at
666.67 MHz). The settling run's state, the snapshot and the fits are written
to ``handover.json`` in the corner's folder, and
``python3 -m lumphase.loop --repeat-xtor FOLDER --xtor-reltol 1e-4`` repeats
the transistor run alone from them at another reltol.

2.4 Model comparison
~~~~~~~~~~~~~~~~~~~~

``model_error_pct`` is the rms difference, over the ten loop cycles, between
the transistor run's phase errors and the model's, as a share of the 200 ps
step. Both lists are taken relative to their own locked error of each
residue.

The model's parameter set is built from the bench's own runs, so nothing is
fitted twice: the ring's scaled curve on its 10 mV grid (every band carries
the fitted band's curve, since only that band is read), the DTC fit
interpolated linearly over all 256 codes, the divider fit's delay, and the
lag with the two vctrl values of its step. Only the pump's DC currents and
the filter's R, C1 and C2 are run for it, by the model's own decks, which
take a few seconds. The arbiter, the reset overlap and the noise keep the
nominal set's values. The set is written to ``comparison_params.json`` in
the corner's folder.

The model starts from the transistor run's measured state rather than from
its own lock:

* the ring is scaled so that, at the settled vctrl, it runs at the
  snapshot's frequency, so that both loops answer the same frequency step
  (``model_ring_scale_ppm``),
* vctrl and vz are those of the transistor run 1 ns after the last lead-in
  pair (``model_vctrl_start_v``, ``model_vz_start_v``),
* the first loop cycle is placed so that its error less the model's locked
  level equals the transistor run's first error less its own.

The model's locked level of each residue comes from a 600-cycle run of the
same set. The model's phase errors are printed as
``model_phase_err_ps_c01`` to ``c10``. The time-domain model of this commit
does not read the lag, so the comparison runs without it
(``model_lag_in_set`` says only that the set holds it).

2.5 Lock
~~~~~~~~

``locked`` is 1 only when the settling run has settled, the transistor run
shows the right count and the correction has the right sign. A run in which
any block is a behavioural stand-in never prints 1.

3. Figures
----------

The figures of the loop bench are listed below.

===============================  ==================================================================
Figure                           Meaning
===============================  ==================================================================
channel_mhz                      channel, with channel_nint, channel_frac_num and channel_frac_den
fit_dtc_offset_ps                reference port to PFD input at code 0
fit_dtc_lsb_ps                   DTC span over 255
fit_dtc_lsb_loop_ps              chord over codes 0 to G, the LSB that the loop uses
fit_dtc_inl_ps_c032 to c255      delay at each fitted code less the straight line of the span
fit_dtc_gain                     G = Tvco / LSB in codes
fit_band                         band kept for the channel
fit_ring_runs                    ring points simulated for the fit
fit_top_ratio                    frequency of the top over that of the ring alone at the crossing
fit_f_preset_mhz                 ring frequency on that band at 0.85 V, scaled to the top
fit_vctrl_at_target_v            control voltage for the channel from the fit
fit_kvco_mhz_per_v               Kvco at that voltage
fit_div_delay_ps                 mmd input edge to output rise
fit_lag_ns                       lag of the ring's frequency after the 30 mV step
fit_lag_kvco_mhz_per_v           the step's change of frequency over its 30 mV
fit_run_s                        wall time of the fits
settle_cycles, settle_window     length of the settling run and of its judged window
settle_start_v                   vctrl and vz at the start, the fit's lock point
settle_vctrl_v, settle_vz_v      filter state handed to the transistor run
settle_phase_err_ps              mean phase error over the final window
settle_phase_err_ps_r0 to r2     the same for residues 0, 1/3 and 2/3
settle_phase_drift_ps            change of the mean phase error across the window
settle_vctrl_drift_mv            change of vctrl across the window
settle_time_ns                   time after which the phase error stayed within one LSB
settle_code_errors               DTC codes that differ from the modulator reference
settle_dtc_model_error_ps        largest offset of a behavioural DTC edge from its code's delay
settle_settled                   1 when the settling run has settled
snap_f_mhz                       free-running transistor ring at the settled vctrl
snap_f_error_ppm                 its offset from the channel
snap_nodes                       node voltages carried into the transistor run
xtor_reltol                      reltol of the transistor run
xtor_edges_ok                    1 when every reference edge has one divider edge
xtor_count_ok                    1 when the divider count is right
xtor_count_mean                  mean VCO periods per divider cycle
xtor_lead_cycles                 lead-in reference cycles ahead of the step
xtor_nodes_compared              nodes of the top compared with the snapshot at the start
xtor_nodes_carried               nodes more than 1 mV off, added to the initial conditions
xtor_node_diff_before_mv         largest start difference before the carry
xtor_node_diff_mv                largest start difference after it
xtor_start_run_s                 wall time of the two start checks
xtor_lead_phase_err_ps_e0 ...    phase error of each lead-in edge
xtor_phase_err_ps_c01 to c10     phase error of each loop cycle less the locked error
xtor_error_first_ps              mean of the first three
xtor_error_last_ps               mean of the last three
xtor_vctrl_move_mv               largest excursion of vctrl after the step
xtor_correction_ok               1 when the correction has the right sign
xtor_pfd_width_ps_r0 to r2       PFD pulse width of each residue
xtor_pfd_width_spread_lsb        their spread in DTC LSB
locked                           1 when the loop is shown to lock
model_ring_scale_ppm             scale that puts the model's ring at the snapshot's frequency
model_vctrl_start_v              vctrl that the model starts from, with model_vz_start_v
model_phase_err_ps_c01 to c10    the model's phase error of each loop cycle
model_error_pct                  rms difference of the two lists, in % of the step
model_lag_in_set                 1 when the comparison set holds the lag
settle_run_s, snap_run_s         wall time of each run, as are the other names ending in run_s
===============================  ==================================================================

4. Results at the corners
-------------------------

The loop bench was run once at each corner with ``signoff sim`` on one core.
The results are given in the table below, with the commit that ran them.
The snapshot offset is the free-running top's frequency at the settled
vctrl less the channel. First and last are the phase errors after the
200 ps step less the locked error of the residue, as means of the first and
the last three loop cycles.

==============  =======  ======  ========  ==========  ========  ========  =============
Corner          Commit   locked  Snapshot  Lead-in e1  First     Last      PFD widths
                                 offset    (ps)        (ps)      (ps)      spread (LSB)
                                 (ppm)
==============  =======  ======  ========  ==========  ========  ========  =============
tt_027C_1v80    dce8b47  1       -58       -33.3       -239.0    -42.5     0.76
ss_125C_1v71    d1de560  1       -170      -52.8       -264.8    -130.3    0.53
ff_125C_1v89    d1de560  1       -199      -53.4       -239.0    -36.6     0.41
ff_n40C_1v89    dce8b47  1       526       -5.2        -207.0    2.2       0.29
ss_n40C_1v71    dce8b47  none    none      none        none      none      none
==============  =======  ======  ========  ==========  ========  ========  =============

Every run that reached the transistor run showed the right count
(13.333 VCO periods a cycle, no code error) and a correction of the right
sign. The PFD widths of the three residues agree within 0.8 LSB at every
corner run, and at ff_n40C_1v89 within 0.29 LSB, where the bench before
these runs gave 2.1 LSB. Its DTC fit now runs at a 10 ps step, with the
window monitor's load and over the loop's codes (sections 2.1 and 6), and
which of these made the difference was not separated.

The two runs at 125 C on d1de560 took the snapshot at 44 ns and scaled the
ring fit by a point of the top measured from 38 ns. At ss_n40C_1v71 the
ring is still speeding up then, because the start gates of n0 and n4 settle
over about 20 ns after start falls, and the later windows of dce8b47 were
introduced. With them the top at ss_n40C_1v71 runs 0.256 % faster than the
ring alone (``fit_top_ratio``), which is the offset that the earlier bench
carried into its transistor run. The run of dce8b47 at ss_n40C_1v71 settled
(vctrl 0.8694 V) but stopped in the snapshot, because a divider edge fell
ahead of the first saved VCO edge. ce84e2f drops such an edge, and that
corner has not been run again.

The analog top with the preset_hi pin and the filter's two-tap ladder was
run with ``signoff sim signoff/lumphase.toml loop --corner C`` at commit
f18c92b, at two corners beside seven other runs on eight cores. Preset and
preset_hi are low throughout the loop bench, so the change reaches it only
through the second switch's load on vctrl.

==============  ======  =================  =================  ==================  =============
Corner          locked  model_error_pct    xtor_node_diff_mv  xtor_vctrl_move_mv  Wall minutes
==============  ======  =================  =================  ==================  =============
tt_027C_1v80    1       3.02               0.36               -5.65               34.8
ss_n40C_1v71    1       6.72               0.25               -5.90               38.9
==============  ======  =================  =================  ==================  =============

The CI run of add679a, with the one-tap ladder, gave model_error_pct 3.01 and
6.71 % at these corners.

4.1 CI run with the v2i of 99f1380
----------------------------------

The runs above used the v2i before 99f1380, which lowered the floor current
to meet range_low and raised the tuning slope near 666.67 MHz. The CI run of
585c615 ran the bench on that v2i, with the mmd held through the open top's
operating point and the snapshot from 80 ns at every corner. It locked at all
five corners, as the table below gives. model_error_pct is the model fitted at
the same corner stepped in the same way.

==============  ====  ========  ==========  ========  ========  =============  ===============
Corner          Band  Snapshot  Lead-in e1  First     Last      PFD widths     model_error_pct
                      offset    (ps)        (ps)      (ps)      spread (LSB)
                      (ppm)
==============  ====  ========  ==========  ========  ========  =============  ===============
tt_027C_1v80    6     125       -25.9       -214.6    -1.3      0.70           25.4
ss_125C_1v71    2     -152      -50.4       -246.6    -22.3     0.51           37.7
ss_n40C_1v71    4     1492      -13.8       -267.5    -85.4     0.35           67.0
ff_n40C_1v89    11    499       -2.1        -164.7    10.1      0.28           12.3
ff_125C_1v89    7     -397      -54.8       -204.1    24.6      0.42           20.6
==============  ====  ========  ==========  ========  ========  =============  ===============

At ss_n40C_1v71 the top still ran 1492 ppm off the fitted ring in the
snapshot, about 30 ps of drift a reference cycle, which the model does not
carry, and the comparison there is the worst. The model agreement row is open.

4.2 Runs of the package bench
-----------------------------

The bench of commit a26ef74 (the package, one ring curve, the lag run, the
one-period snapshot and the comparison from its own fits) was run at
tt_027C_1v80 and ss_n40C_1v71 with ``signoff sim`` on one core each, on a
machine shared with other runs. The fits and the settling run gave the
figures below. The transistor runs had not finished when this section was
written, so their figures and model_error_pct are not given here.

==============  ====  ==========  ========  ========  =========  =========  ========
Corner          Band  Settled     Settled   Lag (ns)  Kvco of    Kvco of    Snapshot
                      vctrl (V)   after               the curve  the step   offset
                                  (ns)                (MHz/V)    (MHz/V)    (ppm)
==============  ====  ==========  ========  ========  =========  =========  ========
tt_027C_1v80    6     0.8292      1580      7.53      441.7      504.6      69
ss_n40C_1v71    4     0.7937      1960      6.32      504.9      495.3      1110
==============  ====  ==========  ========  ========  =========  =========  ========

At ss_n40C_1v71 the snapshot still runs 1110 ppm off the channel (1492 ppm on
f074c7c). The one curve removed the part that came from reading the points
three ways, and the rest is the top still speeding up between the top point
(measured from 70 to 90 ns) and the snapshot (80 to 101 ns), as the ring
alone does at about 0.1 MHz/ns in the lag run. The comparison starts the
model from that offset, so it no longer counts against model_error_pct.

The comparison was also applied to the transistor run of the ss_n40C_1v71
run on f074c7c (before this change), from its folder: with the model built
from that run's own fits and started from its measured state it gives
42.4 %, against 67.0 % for the model fitted by the model bench and started
in lock. The transistor run's error grows for two cycles after the step
(-249, -279, -274 ps), at the 30 ps a cycle of its frequency offset, while
the model's falls from the first cycle (-246, -234, -183 ps). The loop on
transistors corrects more slowly than the model without the lag, which is
what the lag of section 2.1 is expected to carry.

5. Run time
-----------

5.1 Ten-cycle plan
~~~~~~~~~~~~~~~~~~

The plan of section 2 (behavioural DTC in a settling run started in lock,
ten judged cycles after a lead-in of five lags, start nodes compared with
the snapshot, top and snapshot at trtol 1) was run on d88b914 with
``signoff sim`` on one core a run, on a machine shared with other helpers'
runs at a load of 5 to 8 on 8 cores. The transistor run then took 54 ms a
time point against 32 ms in the CI run of cf4cd2e, so every figure below is
about 1.5 times what an idle core gives. The wall time of each part in
minutes is given in the table below, from the time stamps of each deck and
its log.

==============  ====  ====  ====  ====  ====  ========  ========  =====  ==========  =====  =====
Corner          DTC   mmd   Ring  Top   Lag   Settling  Snapshot  Start  Transistor  Model  Whole
==============  ====  ====  ====  ====  ====  ========  ========  =====  ==========  =====  =====
tt_027C_1v80    3.4   0.2   2.8   7.2   0.7   2.2       5.5       0.8    18.6        0.6    42.3
ss_n40C_1v71    2.1   0.1   2.0   7.5   0.7   1.7       6.6       1.6    18.8        0.8    42.1
==============  ====  ====  ====  ====  ====  ========  ========  =====  ==========  =====  =====

The settling run of 45 cycles takes 2 minutes, against 15 for the 150
cycles of the earlier plan, and a trial run of 60 cycles with the
transistor DTC on the same fits at tt_027C_1v80 took 14.8 minutes. The
transistor run holds 20.9 k accepted time points at tt_027C_1v80, against
30.0 k for 17 cycles on cf4cd2e. The top run and the snapshot cost about
twice their time at trtol 7 (1956 against 811 time points over the
snapshot's saved window), so the fits and the snapshot now take 22
minutes of the 42. The corner stays well above the 20 core-minutes aimed
at. The top run and the snapshot are the next part to cut, for example by
taking the snapshot's state from the top run itself.

The figures of these runs are given in the table below. The lead-in offset
is the ring's frequency over the lead-in of the transistor run less that of
the snapshot.

==============  ======  ========  ========  ========  ========  =========  ======  ===============
Corner          locked  Settled   Snapshot  Lead-in   First     Last       Node    model_error_pct
                        error     offset    offset    (ps)      (ps)       diff
                        (ps)      (ppm)     (ppm)                          (mV)
==============  ======  ========  ========  ========  ========  =========  ======  ===============
tt_027C_1v80    1       -10.9     342       -122      -168.0    24.9       0.36    3.0
ss_n40C_1v71    1       -27.1     2404      -237      -197.3    -56.3      0.26    6.7
==============  ======  ========  ========  ========  ========  =========  ======  ===============

Both corners show the right count (13.3 VCO periods a cycle, no code
error) and a correction of the right sign, and no node was carried. The CI
run of 91dd453 gave model_error_pct 19.8 % at tt_027C_1v80 and 18.7 % at
ss_n40C_1v71. At ss_n40C_1v71 the snapshot still runs 2404 ppm off the
channel, because the ring of the top is still speeding up (about
40 ppm/ns from 70 to 85 ns in its top run) and the snapshot follows an
8 mV step from the unscaled crossing. Over 70 to 90 ns the v2i's filtered
floor gate held within 1 uV and vbn and vbp within 40 uV, so neither the
floor filter nor the bias lines carry that drift, and its source inside
the ring was not found. The comparison starts the model from the
snapshot's frequency, so the offset does not count against
model_error_pct. ss_125C_1v71, ff_n40C_1v89 and ff_125C_1v89 were not run
on this plan.

5.2 Earlier plans
~~~~~~~~~~~~~~~~~

The runs below give the wall time of each part in minutes, one core a run.
The CI run of d263abe ran eight benches at once. The other runs shared the
machine with other benches at a load of 6 to 8 on 8 cores, under which the
same settling deck at ss_n40C_1v71 took 17.2 and 20.7 minutes. The run of
d562815 at ss_n40C_1v71 was stopped in its transistor run.

==============  =======  ======  ========  ========  ==========  ======
Corner          Commit   Fits    Settling  Snapshot  Transistor  Whole
==============  =======  ======  ========  ========  ==========  ======
tt_027C_1v80    d263abe  10.5    28.2      4.0       24.2        67.7
ss_n40C_1v71    d263abe  10.3    31.6      3.7       25.9        72.5
tt_027C_1v80    d562815  7.1     17.4      2.8       19.1        47.0
ss_n40C_1v71    d562815  7.2     18.1      2.4       none        none
tt_027C_1v80    1bf6f83  6.6     15.4      2.1       17.4        42.2
ss_n40C_1v71    1bf6f83  6.6     17.2      2.4       19.2        46.4
tt_027C_1v80    a7fe8b4  6.9     16.6      2.6       18.1        44.7
ss_n40C_1v71    a7fe8b4  6.6     20.7      2.5       19.6        50.2
==============  =======  ======  ========  ========  ==========  ======

The cuts of 1bf6f83 and a7fe8b4 leave every judged figure of the bench in
place. The band search takes two ring runs fewer, the settling run 10
reference cycles fewer, and the transistor run starts 12 ns nearer its
first reference edge and ends about 6 ns after its last reference edge
instead of 10 ns, which removes about 5 % of its time points. The settling
run follows the trajectory of d263abe cycle for cycle and is read 10 cycles
earlier. Its vctrl is sampled after the last divider edge and carries the
ripple of that cycle's residue, so at ss_n40C_1v71 it is handed on 0.25 mV
higher (793.99 mV, which d263abe also reached at cycle 150), and the
snapshot runs 190 ppm faster with it. On 1bf6f83 the snapshot
started from the final state of the top run of section 2.1. That took as
long as a snapshot from the operating point, and at ss_n40C_1v71 its ring
ran 1240 ppm faster (668.25 against 667.42 MHz at the same vctrl), because
the ring of the top still speeds up by about 25 ppm/ns between 80 and
150 ns after start. The transistor run then began on a ring 90 ns older,
and ``model_error_pct`` fell from 43.6 to 18.7 % at that corner (19.4 to
19.8 % at tt_027C_1v80). The snapshot of a7fe8b4 started from the operating
point again. The bench keeps the snapshot of 1bf6f83, because the loop that
the transistor run stands for has run for microseconds and its ring has
settled.

The 25 minutes of one core aimed at for a corner are not reached, because
the time goes to the switching of the transistor blocks. A 100 ns copy of
the settling deck at tt_027C_1v80 (five reference cycles) took 2417
accepted and 990 rejected time points. They gather in three windows of
each reference cycle, after the rising and after the falling reference edge
while the DTC passes them (about 170 and 155 points) and after the divider
edge, where the PFD, the pump and the code change (about 150). Steps there
are 10 to 20 ps, while the time between the windows runs at the 500 ps
limit, two points a nanosecond. Steps below 3 ps, from the 1 ps bridges,
are 1.5 % of all. The copy was run with the changes below.

==================================  ======  =======  ==============================
Change to the copy                  Points  Seconds  Effect
==================================  ======  =======  ==============================
none                                2417    44       none
divider fed from a constant         1703    32       no divider-edge window, the
                                                     rest as before
stand-in pump                       2398    23       same points, so the pump holds
                                                     half of the device evaluation
``set xtrtol=3``                    1524    24       DTC edges up to 26 ps off
``set xtrtol=7``                    1022    16       DTC edges 61 to 85 ps late
``.option bypass=1``                2192    18       DTC edges 0.5 ns off
==================================  ======  =======  ==============================

The VCO edges that reach Icarus cost nothing measurable, since the time
between the windows and the cost of a point did not change without them.
Every deck with an XSPICE device runs at trtol 1, which ngspice sets in place
of 7 unless ``xtrtol`` is given, and at 7 the DTC ramp is stepped too coarsely
at the 500 ps limit, as in the DTC fit at a 50 ps limit. The settling and
transistor runs therefore keep trtol 1, and their time follows the number of
reference cycles, which the pull-in and the judged window set. The
transistor run takes about 91 accepted points a nanosecond throughout, for
the ring's eight phases.

The parts of the two runs of section 4.2 took the wall times below, in
minutes, on a machine loaded by other runs (the settling run of
ss_n40C_1v71 took 17.0 minutes on f074c7c and 22.5 on a26ef74, with no change
to it). The model comparison no longer fits the model bench's block runs,
which cost about 15 minutes of a corner on 585c615.

==============  =======  ====  ========  ========
Corner          Commit   Fits  Settling  Snapshot
==============  =======  ====  ========  ========
tt_027C_1v80    a26ef74  8.6   20.1      3.4
ss_n40C_1v71    a26ef74  8.9   22.5      3.3
ss_n40C_1v71    f074c7c  7.2   17.0      3.2
==============  =======  ====  ========  ========

The target of about 25 minutes of one core per corner is not reached. The
settling run is the largest part after the transistor run. A run of its
deck to 800 ns at ss_n40C_1v71 took 20191 accepted and 9045 rejected time
points, about 450 a reference cycle, gathered around the DTC's edge and
around the divider edge, the pump pulse and the code change, and a
reference high time of 5 ns instead of 10 ns did not change that. Holding
the DTC fit's 10 ps steps to windows around its edges, with longer steps
between, ran slower than the plain 10 ps limit and was left out.


The whole transistor deck costs close to an hour of one core per simulated
microsecond at typical, as the timed slice of the transistor loop records.
At that rate the settling run would take well over an hour on transistors,
which is why the two-run form is used. The wall times of each part in
minutes are listed below, from the runs of section 4. The runs of dce8b47
shared a machine whose load stood near 9 on 8 cores, so their wall times are
about 1.4 times their own CPU time (20.4 against 14.8 minutes for one settling run), while the runs of d1de560 had a core
each. On a free core a corner takes about 35 minutes, and under that load up
to 53.

==============  =======  ======  ========  ========  ==========  ======
Corner          Commit   Fits    Settling  Snapshot  Transistor  Whole
==============  =======  ======  ========  ========  ==========  ======
tt_027C_1v80    dce8b47  6.2     20.5      3.4       17.0        47.2
ss_125C_1v71    d1de560  3.9     12.2      1.6       14.2        31.9
ff_125C_1v89    d1de560  5.4     11.9      2.0       17.4        36.8
ff_n40C_1v89    dce8b47  9.1     20.1      4.1       20.0        53.4
ss_n40C_1v71    dce8b47  6.0     22.0      none      none        none
==============  =======  ======  ========  ========  ==========  ======

The transistor run is the largest part, because its step is limited to
1/50 of a VCO period. The settling run follows, because the pull-in from the
preset and the judged window need 150 cycles. The transistor run covers 15
loop cycles, the fewest that show the count and the correction. The bench
entry allows 90 minutes.

Three simulator options are set in every loop deck:

* ``reltol=1e-3``, ngspice's default and ten times looser than the project's
  setting, which halves the run time. The option line of a loop deck follows
  the corner's header, and ngspice keeps the last reltol that it is given, so
  the decks do run at 1e-3 and not at the header's 1e-4. This was checked on
  a small deck, in which only the later of two option lines changed the
  number of accepted time points.
* ``rshunt=1e10``, because the operating point of the analog top does not
  converge while the mmd's dynamic nodes float, and ngspice's transient
  operating point then leaves the v2i's 20 kHz mirror filter unsettled. The
  shunt lowers the filtered mirror gate by 0.3 mV at typical. Every loop deck
  takes it, so the fits and the runs see the same circuit.
* ``klu``, which solves the settling run about 25 % faster than Sparse.

The slice is made by ``python3 -m lumphase.loop --slice doc/loop_slice.rst``.

6. Numerical accuracy
---------------------

The transistor run, the snapshot and the point of the top take at most
1/50 of a VCO period a step (30 ps at 666.67 MHz), and the settling run
500 ps. The settling run's many digital events keep its steps short where
the DTC ramps: its code-0 delay at ss_125C_1v71 moved by 0.2 ps from a 500 ps
to a 50 ps limit and by 12 ps more at 10 ps.

The DTC fit is the exception, because nothing else switches while the DTC
ramps and ngspice then takes long steps on the ramp. Its code-0 delay at
ss_125C_1v71 came out as below, which is why the fit runs at 10 ps.

==============  ==========  ==================  =====================
Step limit      reltol      Code-0 delay (ps)   Span over 255 (ps)
==============  ==========  ==================  =====================
50 ps           1e-3        3033.6              11.423
30 ps           1e-3        2989.7              11.493
30 ps           1e-4        2989.7              11.493
10 ps           1e-3        2961.3              11.506
==============  ==========  ==================  =====================

The earlier fit at 50 ps was therefore about 60 ps slower than the DTC in
the settling run, which was read as a difference of loading. The LSB moved
by only 0.7 %, and reltol did not matter at a 30 ps limit.

The transistor run at the project's reltol of 1e-4 beside the bench's 1e-3
is made by ``make loop-reltol``, which repeats the transistor run of the
typical corner from the hand-over record of a finished loop folder
(``python3 -m lumphase.loop --repeat-xtor FOLDER --xtor-reltol 1e-4``). Before
6bede34 the repeat failed at once when FOLDER was a relative path, as the
target gives it, because the decks run inside the folder and could not reach
its header. The repeat now resolves the folder first.

The repeat was run on 6bede34 (from main at 7b78a09) from a copy of the
tt_027C_1v80 folder of the CI run of cf4cd2e, whose transistor deck text is
the same apart from reltol and the output name. The table compares the two
runs, both on a loaded machine.

=============================  ==========  ==========
Figure                         1e-3        1e-4
=============================  ==========  ==========
error_first (ps)               -211.5      -219.2
error_last (ps)                -1.5        -7.1
vctrl move (mV)                -6.65       -6.90
PFD width spread (LSB)         0.736       0.702
count mean                     13.333      13.333
accepted time points           30033       70872
run time (s)                   949         3346
=============================  ==========  ==========

At 1e-4 every cycle's phase error after the step lies 5.0 to 9.9 ps below the
one at 1e-3, 7.7 ps on average with a spread of 1.5 ps, which is 3.9 % of the
200 ps step as an rms difference. That is the numerical floor of
``model_error_pct`` at typical. The lead-in cycles before the step differ by
2.8 and -1.5 ps, the difference reaches -5.8 ps in the first cycle after the
step and -9.9 ps in the third, and then holds between -5.0 and -9.7 ps. The
1e-4 run takes 3.5 times as long, which is why the bench keeps 1e-3.

7. Other channels
-----------------

The bench takes the channel as a parameter, and ``make loop-channels`` runs
533.33 MHz (10 + 2/3) and 701 MHz (14 + 1/50) at tt_027C_1v80, one core
each. For 14 + 1/50 the settling run lasts 220 cycles and its window 100, and
the transistor run prints no residue levels, because its 15 cycles hold each
residue once at most. Below 625 MHz the lag run steps vctrl later than
54 ns, so that at least ten ring periods come ahead of the step (56.75 ns at
533.33 MHz). On b1954f1 the run of 533.33 MHz stopped in the lag run, which
found seven whole ring periods ahead of the step where the fit needs eight.

Both channels were run with ``signoff sim`` on one core each, on a machine
shared with other runs at a load near 8 on 8 cores. The run of 701 MHz is of
b1954f1 and the run of 533.33 MHz of f3be7a6, which differs from it only in
the lag run's step time below 625 MHz. The default channel is taken from the
CI run of cf4cd2e, whose loop deck text is the same. The figures of the three
runs are given in the table below.

=============================  ==============  ==============  ==============
Figure                         666.67 MHz      533.33 MHz      701 MHz
=============================  ==============  ==============  ==============
Commit                         cf4cd2e         f3be7a6         b1954f1
fit_band                       6               10              5
fit_vctrl_at_target_v          0.8291          0.8235          0.8104
fit_kvco_mhz_per_v             441.7           360.9           470.0
fit_lag_kvco_mhz_per_v         504.6           409.5           543.7
fit_lag_ns                     7.53            7.27            7.52
fit_dtc_gain                   122.74          153.40          116.73
settle_cycles                  150             150             220
settle_vctrl_v                 0.8295          0.8239          0.8108
settle_time_ns                 1560            1780            2180
settle_phase_err_ps            -5.41           -5.83           -5.57
settle_phase_drift_ps          -0.74           0.44            0.11
settle_vctrl_drift_mv          -0.018          0.005           0.001
snap_f_error_ppm               270             283             386
xtor_lead_phase_err_ps_e1      -20.5           -22.8           -17.7
xtor_count_mean                13.333          10.667          14.000
xtor_code_errors               0               0               0
xtor_error_first_ps            -211.5          -203.6          -218.5
xtor_error_last_ps             -1.5            5.9             -4.2
xtor_vctrl_move_mv             -6.65           -6.21           -6.79
xtor_pfd_width_spread_lsb      0.74            0.63            none
locked                         1               1               1
model_ring_scale_ppm           -2              -3              133
model_error_pct                19.8            15.4            18.8
settle_run_s                   1038            1633            2351
xtor_run_s                     949             1286            1480
bench_run_s                    2664            3626            4566
=============================  ==============  ==============  ==============

Both channels lock, with the right count (no code error) and a correction
of the right sign, and model_error_pct stays below 20 % on both. The step
response is nearly the same on the three channels. The mean error of the
first three cycles after the 200 ps step agrees within 15 ps between them,
and that of the last three lies within 6 ps of zero. At 533.33 MHz the DTC gain is 153.4 codes for the
longer VCO period, the PFD widths of the three residues agree within
0.63 LSB, and the error crosses zero at cycle 10 and ends at -5.6 ps. At
701 MHz each residue of the fraction comes twice in the judged window, so
the locked level that each transistor cycle is taken against carries the
scatter of two samples. That is the likely source of the ripple of about
10 ps in its later cycles. The snapshot of 701 MHz ran 386 ppm off the
channel, and the comparison scaled its ring by 133 ppm to start from it,
against 2 to 3 ppm on the other two channels. The wall times are 1.4 to 1.7
times those of the CI run, because the machine was loaded and 14 + 1/50
settles over 70 more cycles.

8. Limits of the bench
----------------------

The transistor run covers ten loop cycles, so it shows the proportional kick
and the first part of the integration, not the whole settling on
transistors. The lead-in edges of the transistor run show errors of a few
tens of ps before the step (section 4), so the prediction of the first
divider edges from the snapshot is not exact. The behavioural ring carries no
noise and no temperature drift. The settling run leaves out the ring, the
mmd and the DTC, so its supply current and the ring's pull on vctrl are not
those of the whole top, and its DTC has the fit's delays without their
edge shape. The shim between ngspice and Icarus reports a time reversal
whenever ngspice rejects a step after Icarus has advanced. Icarus keeps its
input values through it, so no edge is counted twice, but an event can be
placed up to one rejected step late.
