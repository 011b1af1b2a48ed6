.. ============================================================================
.. model_fit.rst : model bench, fit at each corner from block runs
.. ============================================================================

==================================
Model bench and the fit by corner
==================================

1. Design
=========

The model bench (``python3 -m lumphase.model``, bench ``model``) fits the
loop model's parameter set at one corner from block runs made at that corner
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, saves it in the run
folder as ``model_params.json``, and prints every figure of the model rows
from it together with the fitted quantities. The block runs live in
``lumphase/model/runs.py`` with their decks under ``benches/model``, and the
equations that turn their numbers into the set live in
``lumphase/model/fit.py``. Every run is bound by counts of points, codes,
cycles and samples.

Temperatures other than the corner's are made by a copy of the corner's
header with its ``.temp`` line changed, so the process, supply and passives
stay those of the corner. A mismatch sample is a copy with
``MC_MM_SWITCH=1`` and the sample's seed (1 to 20).

2. Block runs
=============

The runs made at every corner are listed below, with their wall time at
tt_027C_1v80 in the run folder ``model-before-tt`` (commit b298208, one core,
``signoff sim signoff/lumphase.toml model --corner tt_027C_1v80 -j 1``) on a
machine whose load average was 6 to 8 on 8 cores. The first stretches are
timed in the run folder ``model-after-tt`` (commit 8a19ffc), whose ring,
lag and DTC decks are those of this commit.

================  ==============  =====================================================  ======
Run               Deck            Content                                                tt (s)
================  ==============  =====================================================  ======
ring lag          ring_lag.sp     band 8 stepped by 30 mV about the low and the high     217
                                  window threshold, each ring and its held twin in a
                                  deck of its own (section 3.2)
first stretch     ring_first.sp   bands 15 and 0 at the lowest and the highest level     56
                                  of each sweep, until their edges are counted
ring              ring.sp         one settled transient at the corner's temperature      512
                                  in ascending vctrl: all 16 bands at 0.5 and 1.2 V,
                                  bands 0 and 15 at 0.35, 0.7, 0.85 and 1.35 V, band
                                  8 at 0.85 V; one at each other end of -40 and
                                  125 °C: bands 0 and 15 at 0.5, 0.85 and 1.2 V
dtc               dtc.sp          17 codes at the corner's temperature, codes 0 and      244
                                  255 at each other temperature, one reference edge
                                  a code
pump              pump.sp         DC sweeps of Iup and Iup - Idn, codes 0 to 3,          52
                                  0.35 to 1.35 V by 0.1 V
filter            filter.sp       one AC point at 1 MHz                                  0.4
divider           divider_fit.sp  the loop bench's divider fit, ratio 13                 14
arbiter           arbiter.sp      13 steps of ±1 to ±12 ps at 20 ns (71 s); at 5 ns      1308
                                  the trim curve (codes 0, 64 and 127 coarse, then
                                  those and 32 and 96 fine, 221 s) and, for each of
                                  20 mismatch samples, 11 steps of ±6 to ±80 ps at
                                  mid-code and 7 at the centring code (1014 s)
bias noise        bias_noise.sp   .noise of vbn and vbp referred to vctrl, 1 kHz to      1.3
                                  100 MHz
pump noise        pump_noise.sp   .noise of the output current with up and dn on         1.0
ring ISF          ring_isf.sp     a kick-free and a kicked transient of 48 kicks at      539
                                  800 MHz and at band 15 at the low threshold
                                  (section 3.7)
ring noise        ring_noise.sp   .noise into n0 and n2 held at eight moments of the     26
                                  cycle, at 1 MHz and at the carrier, at both points
figures           none            ``figures.figures`` on the fitted set                  113
================  ==============  =====================================================  ======

The whole bench took 50.5 minutes at b298208. The same decks ran 1.3 to 2.2
times as fast in the second run an hour later, so times from runs at
different moments cannot resolve changes of less than about half. The
first stretches and the sweeps planned from them are therefore compared
by their time points, which the load does not move: the three sweeps at
tt_027C_1v80 solved 53 563 points at b298208 and 51 118 at 8a19ffc, and
the six first stretches 7 065 more, about 9 % more ring points in all, or
about 1.5 % of the bench. The arbiter takes 43 % of the bench, the ring's
ISF and noise 18 %, the ring sweeps 17 %, the DTC 8 % and the lag 7 %.

The bench of this commit was run at tt_027C_1v80 into ``model-final-tt``,
and its figures against those of ``model-before-tt`` are given below. The
settled sweep read every point over 2.3 measured periods instead of 2.3
estimated ones, which moved the ring table by less than 0.01 %. The
operating vctrl therefore moved from 0.8294 to 0.8295 V, the arbiter decks
held the pump's output at the new value, and the raw offsets moved by the
scatter of section 3.5, so the samples' spread and the spur cases with it
moved too.

==========================  ==============  ==============
Figure                      model-before-tt model-final-tt
==========================  ==============  ==============
jitter_ps                   28.12           28.12
spur_533_dbc                -64.2           -65.2
spur_667_dbc                -64.5           -58.2
spur_701_dbc                -56.3           -55.5
bw_min_mhz                  1.3555          1.3556
bw_max_mhz                  2.4524          2.4529
pm_min_deg                  48.37           48.36
ramp_lock_lost              0               0
ramp_gain_error_pct         1.75            1.67
arbiter sample sigma (ps)   13.63           12.88
raw offset (ps)             -21.7 to 24.8   -19.9 to 25.1
least trim margin (ps)      43.5            43.2
bench (min)                 50.5            45.3
==========================  ==============  ==============

The ring, lag and pump decks solve with KLU, which gave the same lags as
Sparse to 1e-8 and a ring table within 0.025 %, and ran 9 to 17 % faster in
a side-by-side test.

The ring and the DTC carry the loads of the analog top (output buffers and
phase muxes, the kit clock buffers and the PFD), and the bias block's other
outputs sink into diodes as in the block benches.

3. Fit
======

3.1 Ring
--------

The bank adds capacitance, so the period is linear in the bank's weight,

::

    1 / f(b, v) = A(v) + w(b, v) B(v),    A = 1 / f(0, v),    B = 1 / f(15, v) - A

where w(b) is measured for every band at both window ends and taken as linear
in v. Bands 0 and 15 give A and B on the whole grid. Band 8 at 0.85 V is not
used by the fit and is printed as ``fit_ring_fit_miss_pct``. At another
temperature the corner's rows are multiplied by the ratio measured there,
quadratic in v through its three points and linear in the bank weight.

3.2 Settled ring sweep and the lag
----------------------------------

The ring's bias lines follow a vctrl step slowly, and a band change moves
them too through the ring's load. The sweep therefore visits vctrl in
ascending order only, since a falling step starves the bias lines and
settles far slower than a rising one, and it starts each level on the band
that the level below ended on. The lag run comes first and gives, at both
window ends, the 63 % time of a 30 mV step (the lag) and the time constant
of the rest of the step from 63 to 95 % (the tail). Both are taken linear in
vctrl, extended below the low end and clamped above the high end. After a
step of dv, or the ring's start (taken as a 15 % change), each level waits
the lag plus the tail times ln(0.37 s / 0.002), where s is the expected
change as a share of frequency (dv times 1 per volt). A band change waits
the same way for a change of 0.5 % per unit of log frequency, which is what
a change from band 15 to band 0 showed at tt. The other temperature ends
take the corner's lag times 1.25, since the lag at -40 °C at tt was 13 %
longer at the low end and 7 % shorter at the high end.

Every wait and read window is sized from periods read on the ring itself.
Before the sweep, a first stretch runs the ring at the lowest level of the
grid on band 15 and then band 0, and at the highest level on band 0 and then
band 15, each band until n0 has risen once after the release or the band
change and four times more (``ring_first.sp``). The control block of that
deck counts the edges every 1 ns of simulated time and gives up after 120
checks, so a slow ring runs longer and a ring that does not run fails with
the band named. Between the measured bands the period is taken linear in
the band code, and between the two levels its logarithm linear in vctrl,
which errs long on the falling, convex curve. Each other temperature gets
a first stretch of its own at 0.5 and 1.2 V, because planned from the
corner's sweep the 125 °C sweep of ss_n40C_1v71 ran about 20 % slower than
planned and left one rising edge of n5 in a read window. After each sweep
every read must hold at least 1.5 of its own measured periods. Where one
does not, or where a window holds fewer than two rising edges of a node,
the sweep is planned again from the periods it read (in that window from
the edges of all eight nodes together) and run once more, and the bench
fails if the second run still reads short. The first
stretch's periods are printed as ``fit_first_bBB_V.VVv_ns``, and the count
of plans as ``fit_ring_plans``.

The first read of the start level and of both window-end levels is read
again at the end of its level. The bench fails (``BenchError``) where the
two reads differ by more than 0.5 %, and where any band's reads or fitted
rows fall with rising vctrl by more than 0.5 %. The largest repeat
difference and the largest fall are printed as ``fit_ring_repeat_pct`` and
``fit_ring_fall_pct``. The 1.0 V level was dropped, because at tt the
settled sweep is straight there: the table without it misses the 1.0 V
reads of bands 0 and 15 by 0.07 % or less.

The lag run steps vctrl at 35 ns. Each stepped ring has a twin held at the
starting vctrl, and the lag is read on the difference of their frequencies,
because at ss_n40C_1v71 the ring's start-up drift at the low end still ran
at 0.2 MHz/ns when the step came and decayed with about 30 ns. Every ring
runs in a deck of its own, since four rings in one transient ran 8.5 times
as long as one ring alone. The frequency is taken from every period of
every node, each at its midpoint. The step must have settled within 5 % of
its change between the third and the last quarter of the run, or the bench
fails.

A run lasts until its last quarter begins six tails after the lag, so less
than 0.1 % of the step is left where the final frequency is read, rounded
up to 5 ns and held to at most 120 ns after the step. The high end runs
first for 60 ns. The low end, where the bias current is lower, runs first
for twice the length that the high end asked for. A longer run of a pair
follows only where its measured lag asks for more, and the bench fails
where the third run of one end still asks for more. The lengths used are
printed as ``fit_lag_after_low_ns`` and ``fit_lag_after_high_ns``. At
tt_027C_1v80 and ss_n40C_1v71 the lags moved by 0.05 % or less from those
of the single 155 ns run of d263abe, and the ring table by 0.032 % or less.

The lag enters the set as ``ring.lag_s`` and ``ring.lag_vctrl_v``,
the open loop as 1 / (1 + s τ) at the operating vctrl, and the sampled run
as a first-order lag of the ring's frequency behind f(vctrl), solved in
closed form over each pump segment. The bench prints ``vctrl_lag_low_ns``,
``vctrl_lag_high_ns`` and ``vctrl_lag_ns``, and ``vctrl_lag_absent = 1`` for
a set without the lag.

3.3 DTC
-------

The five low bits load one stage in binary steps, bit 5 one stage, bit 6 two
and bit 7 four, and every stage ends in a buffer that restores its edge, so
the upper bits add. The shared stage bends with its load x = c & 31, which
gives

::

    d(c) = d(0) + sum_k b_k w_k + F2 (x^2 - sum_k b_k 4^k)

with w_k the step of each bit alone and F2 from code 31. Seven codes that the
fit does not use (3, 15, 17, 63, 100, 171 and 255) are compared with it, and
the worst miss is printed as ``fit_dtc_fit_miss_ps``. At another temperature
the table is mapped through the line that takes codes 0 and 255 to their
delays there.

All 256 codes were not run, because the DTC deck costs about 4 ms a time
point with the 20 ps step that 1 ps of edge accuracy needs, which puts 256
edges near 19 minutes a corner. Longer steps with breakpoints only at the
edges moved the delays by up to 10 ps.

3.4 Pump, filter and divider
----------------------------

The pump's up and down currents at every code come straight from the DC
sweeps, Idn being Iup less the net current with both on. The filter's R, C1
and C2 follow from the voltages at vctrl and vz for a unit AC current, since
I / (jω) = C2 v + C1 vz and R = (v - vz) / (jω C1 vz). The divider's delay is
the loop bench's own fit.

3.5 Arbiter
-----------

The arbiter's threshold is the phase error at the PFD pins midway between
the largest error that gave sign 0 and the smallest that gave sign 1. Its
offset in the set is that threshold less the model's balance point, the
error at which the pump's DC currents net no charge through the measured
overlap. The reset overlap is the narrower of the up and dn pulses.

The pump's charge per cycle could not be read to the 0.05 fC that 1 ps needs
within a short run, because its switches inject and recover several fC a
cycle and its replica servo settles over 1 to 2 µs. A mismatch sample's
pin threshold also moves by up to ±25 ps with the skew of the PFD's own
input paths, which moves the pump's balance point by as much. Each sample is
therefore judged on the PFD's outputs, where that skew cancels: the offset is
the difference of the dn and up rises at which the sign turns, less the
difference of their falls, which is where equal currents balance. The spread
in the set is the samples' standard deviation, raised where needed so that
three of it reach the sample farthest from the nominal run of the same deck.

Each mismatch sample keeps a deck of its own. The 20 samples were also run
as 20 instances of one subcircuit in one deck at one seed, each with its own
divider and trim sources, and it cost more than the separate decks. The kit
draws a fresh mismatch for every device of every instance, in the order of
the instance lines. A short run of self-biased kit inverters at
tt_027C_1v80 showed this: 20 instances at seed 1 gave 20 different trip
points (10.9 mV standard deviation, against 14.9 mV over 20 single-instance
decks at seeds 1 to 20), the same deck with an added source and a deck of
the first three instances repeated them to every digit, seed 7 changed
them, and the first instance equalled the single-instance deck at seed 1.
The bias node ``ib_cp`` of each of four instances also agreed to 0.1 µV
between two coarse decks with different breakpoint spacing. The cost was measured on the coarse run at
tt_027C_1v80 (11 errors at mid-code, run folders ``model-before-tt`` and
``model-after-tt`` of section 2). The 20 separate decks took 10.1 minutes
in all. The deck of 20 instances took 15.9 minutes, of which 2.8 minutes
went to its operating point (gmin stepping, which every single deck needs
too), and its transient solved about as many time points as one sample
(2972 against 2926) at 26 times the cost of each. At ss_n40C_1v71 the same
deck took 17.1 minutes, 3.5 of them for the operating point.

The falls of up and dn come 1.1 to 1.6 ns after the source edge, past the
breakpoint window that ends at 0.7 ns, and the time steps there are 50 to
88 ps. The difference of the falls therefore scatters from cycle to cycle
by 5.2 ps at tt_027C_1v80 and 10.4 ps at ss_n40C_1v71 (median standard
deviation over the samples' fine runs of d263abe), and its mean over the 7
cycles of a fine run by 1.9 and 3.9 ps. Every change of a sample's deck
moves its raw offset by about that much. At ss_n40C_1v71 the pump's held
output rounded to 0.7960 V at commit cbe327f instead of 0.7959 V at d263abe,
and nine of the 20 raw offsets moved by 0.6 to 4.9 ps (their centring codes
by 1 to 5), while the trim curve, the nominal threshold and every sign
stayed the same.

3.6 Noise
---------

The bias lines' noise is referred to vctrl by ``.noise`` on vbn and on vbp
with the ring at rest as their load. Noise from ahead of vbn moves both
lines and refers to the same vctrl noise from either, while noise on one
line alone moves half the period, so the mean of the two referred densities
times Kvco squared is taken as the bias frequency noise (the second part
counted twice, on the safe side). The pump's noise is its output current
noise with up and dn on, referred through a 1 kΩ source resistance and read
at 1 MHz.

The bias noise run also lists every device's share of the noise on vbn at
1 MHz, which the bench prints as ``fit_bias_share_GROUP`` for the control
path, the floor mirror, the starving references (the v2i's vbn and vbp
diodes and their mirror) and the bias block.

3.7 Ring noise
--------------

The ring's own noise is measured at two points at the corner: the band and
vctrl at which the fitted table reaches 800 MHz, and band 15 at the low window
threshold (the slowest point in the window). Each point takes one kicked
transient, one kick-free copy of it and one ``.noise`` run
(``lumphase/model/isf.py`` and ``ring_noise.py``).

The ring runs for 10 periods of the table's frequency after its start and
then takes 48 kicks, about 1.5 periods apart. A kick is a 4 ps current
pulse with 1 ps edges into one node. The kicks come in groups of four at one
offset, +q at phases p and p + 1/2 of n0's cycle and then -q at the same two
phases. n0 and n2 take five groups each (10 phases, q = 2 fC), and two of
the n0 groups are followed at once by a group at 2q. The kick-free copy runs
first, and each kick is then moved onto its intended phase of n0's cycle in
that copy, because the ring's frequency is still settling (at ss_n40C_1v71
its period falls by another 0.5 % after 60 ns). Both copies run with the
header's reltol and a step limit of 1/80 of a period. A reltol of 1e-5 ran
more than ten times as long.

Every crossing of every node at vdd / 2 in the kick-free copy is paired with
the nearest one in the kicked copy. A kick's shift is the mean time error
over the crossings from 0.6 period after it to the next kick, less the same
mean after the kick before, and its phase is read on the node's own rising
crossings in the kick-free copy. The odd part of each +q and -q pair gives
h(x), the phase shift per coulomb, and the even (second-order) part is
printed as a share of it. The swing charge is the node's capacitance (the
median of kick charge over the step that it leaves on its node) times vdd,
and Γ = h q_swing. The bench fails where any of these checks fails:

* The odd h at 2q and at q, at the same phases, must agree within 10 % of
  the rms of h (``fit_ring_LABEL_isf_linearity_pct``).
* h must follow the node's slope, with a correlation of 0.3 or more, which
  a swapped kick makes negative.
* Every kick must be read on at least four crossings.

For the noise, every node is held by a voltage source at its voltage at one
of eight moments of an n0 cycle of the kick-free copy, and the current
through the holds of n0 and n2 is copied to a voltage, so ``.noise`` gives
each device's short-circuit noise current into the node, at 1 MHz and at
the carrier. The white part is the device's total less its 1/f part. The
fold over the cycle is

::

    white   = sum over devices ( mean(h a_lo)^2 + mean(h^2 S_hi) - mean(h a_hi)^2 ) / (4 pi^2)
    flicker = sum over devices mean(h sqrt(K))^2 / (4 pi^2)

with S_lo and S_hi the white densities at 1 MHz and at the carrier, a their
square roots, and K / f the flicker density. A device whose noise is flat
gives mean(h² S), the Hajimiri and Lee form with the noise's own modulation
inside the average, and one whose noise falls before the carrier (a pass
gate's channel noise on a starving gate) is counted at its low-frequency
level only through the mean of h. n0 counts once and n2 for each of the
other seven nodes. The bias lines, the v2i and the filter resistor are left
out, because their noise reaches every node at once and is the bias source.

The bench stores both points as ``ring_points``, from which the model
interpolates the ring's noise at each output frequency, and their
interpolation at ``ring_f0_hz`` as ``ring_white_hz2`` and
``ring_flicker_hz2``. ``ring_f0_hz`` stays the frequency of the 666.67 MHz
operating point, because the bias noise is referred there. It prints each point's white and flicker levels, L(f) at
1 MHz, Γ_rms and Γ_dc of n0 and n2, the swing charge, the linearity, and
each device group's share of the frequency noise at 1 MHz. The ring's noise
is no longer carried, and ``fit_carried_NAME`` is printed for the DTC,
divider and PFD edge jitter only.

4. Figures by corner
====================

The bench was run once at each corner with ``signoff sim
signoff/lumphase.toml model --corner NAME``, two corners at a time on a
machine shared with other runs. ff_n40C_1v89 ran before the mismatch sweep
was widened to ±58 ps, which its samples did not need. The commit of each run is given in the first row of
the table below, and the fitted sets are kept as
``tests/cases/model_NAME.json`` by ``python3 -m lumphase.model.cases``.
The DTC's fit miss was printed in seconds by these runs and is given here in
ps.

==========================  ==============  ==============  ==============  ==============  ==============
Figure                      tt_027C_1v80    ss_125C_1v71    ss_n40C_1v71    ff_n40C_1v89    ff_125C_1v89
==========================  ==============  ==============  ==============  ==============  ==============
Commit                      56ecd05         56ecd05         2095ac8         5e8fb5e         2095ac8
jitter_ps                   65.7            83.9            85.1            51.3            44.5
spur_533_dbc                -43.7           -42.1           -40.2           0.0             -46.4
spur_667_dbc                -43.0           -41.1           -38.0           -40.3           -42.9
spur_701_dbc                -15.3           -12.9           -12.9           -18.2           -19.0
spur_worst_dbc              -15.3           -12.9           -12.9           0.0             -19.0
bw_min_mhz                  0.80            1.00            1.01            0.98            0.73
bw_max_mhz                  2.27            2.10            1.96            2.90            2.86
pm_min_deg                  52.8            56.7            58.0            50.2            46.4
ramp_lock_lost              23              40              63              33              27
ramp_gain_error_pct         1.65            1.76            1.49            1.55            1.58
Kvco at 666.67 MHz (MHz/V)  250             178             254             331             226
Ring drift (% per 60 °C)    7.2             6.9             8.1             7.1             6.3
Iup, Idn (µA)               76.4, 76.4      80.9, 80.8      65.6, 65.6      96.0, 96.0      117.8, 117.8
Reset overlap (ps)          372             522             487             262             287
Arbiter offset (ps)         0.09            0.64            -1.16           -0.31           0.63
Arbiter sigma (ps)          12.9            21.3            27.4            10.0            9.0
Worst sample (ps)           30.9            36.4            65.7            22.2            20.4
DTC LSB (ps)                12.22           11.49           13.23           12.26           10.92
DTC INL (LSB)               0.33            0.28            0.27            0.77            0.24
DTC fit miss (ps)           2.0             4.6             3.7             3.8             3.4
Ring fit miss (%)           2.7             2.3             3.2             2.5             2.3
R (kΩ)                      8.79            10.52           9.65            7.34            7.98
C1 (pF)                     40.1            45.0            45.0            35.5            35.6
C2 (pF)                     2.01            2.25            2.25            1.78            1.78
Divider delay (ps)          374             480             480             299             324
Wall time (min)             15.3            14.0            16.0            14.2            17.3
==========================  ==============  ==============  ==============  ==============  ==============

The sources of jitter at the worst channel (701 MHz at every corner) are
given below in ps.

==========  ==============  ==============  ==============  ==============  ==============
Source      tt_027C_1v80    ss_125C_1v71    ss_n40C_1v71    ff_n40C_1v89    ff_125C_1v89
==========  ==============  ==============  ==============  ==============  ==============
ring        5.58            5.51            5.99            4.82            5.11
bias        23.16           17.23           28.85           22.83           17.16
pump        2.51            3.11            2.63            2.47            2.18
resistor    0.70            0.74            0.64            0.64            0.60
dtc         0.21            0.22            0.20            0.25            0.24
divider     0.12            0.12            0.11            0.14            0.13
reference   0.30            0.31            0.28            0.36            0.34
residue     61.21           81.86           79.82           45.63           40.72
total       65.73           83.89           85.12           51.32           44.54
==========  ==============  ==============  ==============  ==============  ==============

The logic bench takes the ss_125C_1v71 and ff_n40C_1v89 sets by name. Run
by ``make logic`` at commit 9c32cbd, it gave 27 required cases and no
failure. Its LMS cases take the ff_n40C_1v89 offset alone (0.3 ps), not its
spread.

4.1 CI run with the v2i of 99f1380
----------------------------------

The table above is from runs before the v2i change of 99f1380. The CI run of
585c615 fitted the model on that v2i at every corner and gave the figures
below. The fitted sets in ``tests/cases`` were copied from this run.

==========================  ============  ============  ============  ============  ============
Figure                      tt_027C_1v80  ss_125C_1v71  ss_n40C_1v71  ff_n40C_1v89  ff_125C_1v89
==========================  ============  ============  ============  ============  ============
jitter_ps                   76.07         85.18         86.96         60.66         42.87
  residue                   71.26         81.53         81.43         55.38         36.96
  bias                      25.96         23.77         29.80         24.16         20.79
  ring (nominal estimate)   4.89          5.58          5.66          4.46          5.28
spur_533_dbc                -41.48        -42.59        -38.51        -40.01        -45.35
spur_667_dbc                -40.02        -41.02        -36.45        -39.99        -40.73
spur_701_dbc                -14.38        -12.93        -12.87        -16.88        -19.76
bw_min_mhz                  0.224         1.183         1.182         0.787         0.937
bw_max_mhz                  2.895         2.125         2.828         3.726         3.684
pm_min_deg                  24.2          56.6          52.2          45.8          50.7
ramp_lock_lost (of 112)     0             0             2             0             0
ramp_gain_error_pct         1.70          1.65          1.47          1.47          1.52
Kvco at 666.67 MHz (MHz/V)  512.5         359.0         423.1         610.2         384.3
drift (% per 60 °C)         6.21          5.06          7.87          7.14          4.58
arbiter sigma (ps)          13.0          21.4          28.4          9.9           9.0
model bench (min)           15.7          14.6          15.1          16.8          16.1
==========================  ============  ============  ============  ============  ============

The higher tuning slope lowered the drift and the ramp losses, but at
tt_027C_1v80 band search leaves 533.33 MHz on band 6 at 0.509 V, where the
slope is low and the logic's pump code is the lowest, which gives the least
bandwidth and phase margin of the run.

4.2 Settled sweep and lag
-------------------------

The bench was run with ``signoff sim signoff/lumphase.toml model --corner
NAME -j 1``, tt_027C_1v80 at commit 4522d40 (lag without twins, every level
read again) and the two -40 °C corners at commit 163e90a, two corners at a
time on a machine shared with other runs. ss_125C_1v71 and ff_125C_1v89
were not run with the settled sweep. The figures are given below.

==========================  ============  ============  ============
Figure                      tt_027C_1v80  ss_n40C_1v71  ff_n40C_1v89
==========================  ============  ============  ============
Commit                      4522d40       163e90a       163e90a
vctrl_lag_low_ns            9.56          20.88         7.42
vctrl_lag_high_ns           5.25          5.87          3.97
lag tail, low, high (ns)    6.3, 4.1      14.4, 6.2     4.9, 3.2
fit_ring_repeat_pct         0.069         0.334         0.053
fit_ring_fall_pct           0             0             0
Ring fit miss (%)           0.0005        0.21          0.16
jitter_ps                   68.3          96.2          51.4
spur_533_dbc                -47.8         -45.1         -49.3
spur_667_dbc                -45.1         -42.4         -42.4
spur_701_dbc                -15.4         -12.6         -18.7
bw_min_mhz                  1.36          0.84          1.21
bw_max_mhz                  2.45          2.40          2.90
pm_min_deg                  48.5          43.3          48.8
ramp_lock_lost (of 112)     0             0             0
ramp_gain_error_pct         1.75          1.57          1.51
Lag run (s)                 153           589           683
Ring runs (s)               410           467           417
Model bench (min)           23.5          35.2          36.4
==========================  ============  ============  ============

With the settled table the slope at the bottom of the window is positive on
every band, and the least bandwidth at tt_027C_1v80 rose from 0.224 to
1.36 MHz. The phase margin is now set by the lag. At tt it is least on band
7 at ratio 11 (0.636 V, icp 1), where the loop crosses at 2.45 MHz and the
lag of about 8.7 ns there takes 7.6°. At ss_n40C_1v71 the lag at the low
end is 20.9 ns, with a tail of 14 ns, and the margin falls to 43.3° on band
5 at ratio 12 (0.760 V). A revised pump-code rule was studied on the three
fitted sets: moving icp 0 down to a count difference of 30, unless the
lower count is 315 or more, gives 1.07 to 1.98 MHz and 52.5° at tt, but
0.60 MHz and 47.6° at ss_n40C_1v71 and 0.91 MHz and 44.0° at ff_n40C_1v89.
No rule on the two counts holds both rows at every corner with these lags,
so the rule was kept, and the lag of the v2i must come down to its budget
of 2 ns.

The settled runs cost more than the sweep they replace, because each step
waits several tail time constants, which at ss_n40C_1v71 are 14 ns at the
low end.

4.3 Ring noise
--------------

The ring noise runs of section 3.7 were made at every corner by
``python3 tools/ring_noise_run.py``, which runs the same functions as the
bench on the header and netlist that signoff wrote for the corner's model
bench (run folders ``hdr-CORNER`` and ``base-tt``), at the operating points
of the corner's fitted set in ``tests/cases``. They ran on the branch noise
over 54f01fe with the code of this commit, two corners at a time on a
machine shared with other runs, into run folders ``rn-CORNER``. Each also
wrote a copy of the fitted set with the measured ring noise (written again
from the run's figures after ``ring_f0_hz`` was kept at the set's own), and
the jitter rows are ``figures.jitter`` on that copy and on the fitted set
itself (nominal ring), with the residue at zero as in those sets' runs. The
share rows are each device group's share of the ring's frequency noise at
1 MHz at the 800 MHz point. The ff_125C_1v89 run had the pass gates as a
group of their own. In the four others they were counted as the devices
outside the listed groups, and the files of the tt_027C_1v80 and
ss_n40C_1v71 runs, folded again with the pass gates apart, gave the same
shares with nothing left outside. The figures are given below.

==========================  ==============  ==============  ==============  ==============  ==============
Figure                      tt_027C_1v80    ss_125C_1v71    ss_n40C_1v71    ff_n40C_1v89    ff_125C_1v89
==========================  ==============  ==============  ==============  ==============  ==============
800 MHz point: band         3               0               2               8               4
vctrl (V)                   0.801           0.809           0.803           0.889           0.855
frequency (MHz)             801.2           802.2           799.1           800.8           801.1
white (Hz²/Hz)              106.5           96.2            632.0           67.3            67.5
flicker (10⁶ Hz²)           42.9            26.8            62.0            44.9            33.6
flicker corner (kHz)        403             279             98              666             497
L at 1 MHz (dBc/Hz)         -101.3          -102.1          -94.6           -102.5          -103.0
Γ_rms n0, n2                0.418, 0.421    0.472, 0.470    0.456, 0.432    0.408, 0.414    0.446, 0.441
Γ_dc n0, n2                 0.056, 0.054    0.047, 0.048    0.020, 0.057    0.063, 0.056    0.027, 0.030
swing charge (fC)           170             152             151             225             186
ISF linearity (%)           0.7             0.4             1.7             0.7             1.2
even share                  0.013           0.018           0.043           0.014           0.013
band 15 at low end (MHz)    343.3           264.4           293.0           425.9           382.3
white (Hz²/Hz)              46.4            28.3            151.4           64.0            52.3
flicker (10⁶ Hz²)           11.5            5.1             8.9             24.5            23.8
L at 1 MHz (dBc/Hz)         -105.4          -107.8          -101.0          -103.5          -104.2
Γ_rms n0, n2                0.310, 0.315    0.256, 0.256    0.282, 0.283    0.413, 0.423    0.390, 0.390
ISF linearity (%)           1.5             0.5             1.2             1.6             0.6
share: starving pair        0.40            0.38            0.12            0.48            0.50
share: pass gates          0.48            0.39            0.86            0.41            0.26
share: feedforward          0.06            0.11            0.01            0.06            0.12
share: direct               0.03            0.08            0.01            0.03            0.09
share: auxiliary            0.02            0.03            0.00            0.03            0.03
jitter_ps                   28.12           22.18           36.76           34.06           20.57
jitter_ring_ps              3.14            2.41            6.21            3.38            2.39
jitter_ps, nominal ring     28.52           22.84           36.72           34.43           21.28
jitter_ring_ps, nominal     5.73            5.94            5.97            6.07            5.97
jitter_bias_ps              27.76           21.74           35.98           33.56           20.15
jitter channel (MHz)        500.00          800.00          701.00          500.00          701.00
kick runs (s)               185, 328        138, 262        186, 361        224, 246        187, 207
noise runs (s)              12, 18          11, 10          12, 13          15, 21          9, 7
==========================  ==============  ==============  ==============  ==============  ==============

The whole model bench was then run with the ring noise runs in it, one
corner at a time on one core each (``signoff sim signoff/lumphase.toml model
--corner C -j 1`` at commit a1bd8a4, five corners at once on a machine shared
with two other runs). Its white and flicker levels, L at 1 MHz and ISF
linearity at the 800 MHz point equal those of the table to the digits given,
and it printed jitter_ps of 28.12, 22.18, 36.78, 34.06 and 20.60 ps in
the order of the table's columns. Each run took 2009 to 2280 s of one core in
all.

The ring's noise at 800 MHz is -101.3 dBc/Hz at 1 MHz at tt, against the
nominal set's -95.4 dBc/Hz there (-97 dBc/Hz at 666.67 MHz scaled), and its
flicker corner is 0.4 MHz. The ISF is that of a ring whose nodes switch
smoothly, with Γ_rms 0.42 and Γ_dc 0.06 at tt, the same on n0 and n2 within
a few per cent, so the tap's buffer and the start devices do not change it.
The odd ISF at q and 2q agrees within 1.8 % at every corner, and the even
part is 1 to 6 % of it.

Most of the ring's frequency noise at 1 MHz comes from the pass gates that
feed the starving gates (XMGPN, XMGPP, XMGNN, XMGNP in every node) and from
the starving pair itself. The pass gates' channel noise reaches the starving
gates unfiltered up to the gates' own corner, and it grows where the gates
are weakly on: at ss_n40C_1v71, where the pending phase spacing row already
names these gates as below threshold, they give 86 % of the noise at 800 MHz
and the white level is six times that at tt. Wider pass gates, or a
capacitor from each starving gate to its rail, would remove most of it, and
that belongs to the bias path's redesign. The ring's jitter stays small
against the bias source at every corner.

The kick and noise runs cost 410 to 572 s of one core a corner (both points),
against the 5 minutes aimed at. The slowest band takes two thirds of it,
because its 48 kicks need the same number of periods at a third of the
frequency.

5. Reading of the figures
=========================

The bandwidth, phase margin and ramp gain rows follow from the fitted ring,
pump and filter alone. The least bandwidth falls below 1 MHz at three
corners, where Kvco is lowest on the band that the logic picks: at
tt_027C_1v80 on band 3 at ratio 16 near the bottom of the window (0.80 MHz),
at ff_n40C_1v89 (0.98 MHz) and at ff_125C_1v89 on band 15 at ratio 11
(0.73 MHz). The phase margin holds 50° except at ff_125C_1v89, where the
same case gives 46.4°. Both follow from the pump code of the logic's rule,
which is too low for those cases.

The ring drifts by 6.3 to 8.1 % per 60 °C at a fixed band and vctrl, so 23
to 63 of the 112 ramps lose lock, as section 9.3 of the model's datasheet
predicts for those slopes (design review V2). The tracked gain stays within
2 % of its settled value.

The arbiter's own offset from the balance point is within 1.2 ps at every
corner, but its random spread over the 20 samples is 9 to 27 ps, with the
worst sample 20 to 66 ps away. The spur runs take the offset at plus and
minus three times the spread, where sign-sign LMS stalls with the gain 2 to
10 % off (design reviews V1, V7 and V9). At 701 MHz the residue pattern lies
inside the bandwidth, the ring follows it, and the spur rises to -13 to
-19 dBc. That residue is also most of the jitter. The spurs at 533.33 and
666.67 MHz, whose patterns lie far above the bandwidth, stay at -38 to
-46 dBc with the same stalled gains and the DTC's fitted nonlinearity (design
review V8). At ff_n40C_1v89 no band reaches 500 or 533.33 MHz, which the
tuning rows already show, so that spur is printed as unreached (0 dBc).

Without the residue the jitter would still be 18 to 30 ps, mostly the bias
source. Its noise referred to vctrl at tt_027C_1v80 is 160 to 450 nV/√Hz
between 1 and 30 MHz, far above what the floor filter leaves of the bias
block. The bias noise run's device list (the v2i of 99f1380 at tt_027C_1v80,
vctrl 0.85 V, run folder ``dev-tt`` of section 4.3) gives the noise on vbn at
1 MHz as 86 % from the starving references (the vbn and vbp diodes and the
mirror between them), 11 % from the floor mirror after its filter, 2 % from
the control path and less than 0.1 % from the bias block. The phase noise by
source of the tt_027C_1v80 set at 666.67 MHz, with the ring noise measured
in section 4.3, is shown in ``doc/phase_noise.png``, made by ``python3 -m
lumphase.model.noise_plot tests/cases/model_tt_027C_1v80_ring.json
doc/phase_noise.png``.

6. What was not run
===================

* ss_125C_1v71 and ff_125C_1v89 were not run with the settled sweep and the
  lag, and tt_027C_1v80 was not run again after the twins were added to the
  lag run.
* The lag at the other temperature ends is not measured. Their sweeps take
  the corner's lag times 1.25.
* The event-driven plant (``lumphase/model/plant.py``) carries no lag.

* The edge jitter of the DTC, the divider and the PFD was not measured, and
  the bench still carries the nominal set's 0.5, 0.2 and 0.2 ps.
* The ring noise runs add 7 to 9.5 minutes of one core a corner (section
  4.3), against the 5 aimed at.
* The DTC ran 17 codes at the corner's temperature, not all 256 (section
  3.3).
* The pump's balance point is the model's own, from DC currents, and its
  random part under mismatch is not measured apart from the PFD's reset path.
* The loop bench's ``model_error_pct`` was not run on transistors. The
  comparison was tested on a deviation list saved from the model's own step
  response (``tests/cases/loop_deviation_model.json``).
* The bench does not reach the 12 core-minutes a corner of its budget. It
  took 50.5 minutes of one loaded core at tt_027C_1v80 (section 2), and
  none of its runs was made shorter. The arbiter's samples as instances of
  one deck ran 1.6 times as long as separate decks (section 3.5). A wider
  breakpoint spacing of 40 ps cut a single sample's coarse run from 35 to
  22 s but moved its offset on the PFD's outputs by 2.3 ps, and in a deck
  of four instances it cut the time points by a third and the run time by
  4 % only, so it was not kept. The ring runs wait as the measured lag of
  5 to 21 ns asks, and shorten only with a faster bias path.
* A load and operating point cost 1.6 s of a sample's 12 to 19 s coarse
  run, and the rest is time points, most of them forced by the breakpoint
  windows. One run per mismatch sample, with the fine sweep found by
  bisection while ngspice waited in pipe mode, took 24 s for sample 1 at
  tt_027C_1v80, no less than its two runs (12 and 9 s at cbe327f), and
  moved its raw offset by 1.2 ps, so it was not kept (section 3.5).
