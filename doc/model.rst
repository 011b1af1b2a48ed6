.. ============================================================================
.. model.rst : sampled loop model, its figures and known-answer tests
.. ============================================================================

1. Loop model
=============

The loop model (``lumphase/model``) is the analog side of the clock generator
in Python, built from one parameter set per corner. It serves three users.
The model bench prints the specification's model rows from it, the logic
bench closes the RTL's loops around its event-driven plant, and the loop
bench compares its step response with the transistor run. Every figure that
it gives is a model figure. Random jitter and phase noise are estimates from
the parameter set's simulated sensitivities and device noise, because
ngspice's devices are silent in transient.

The model is split into one module per concern, as listed below.

=================  ==========================================================
Module             Contents
=================  ==========================================================
params.py          parameter set schema, load and save
tables.py          block equations shared by the plant and the sampled run
plant.py           event-driven plant in continuous time, for the logic bench
timedomain.py      sampled run of many locked loops at once, spurs, entry
                   points for the loop bench
operating.py       band, pump code and vctrl that the logic settles on
transfer.py        loop transfer functions, bandwidth and phase margin
noise.py           phase noise by source and the jitter integrator
isf.py             ring ISF from charge kicks against a kick-free copy
ring_noise.py      ring device noise at the cycle's bias points, folded
                   with the ISF
figures.py         every figure of the model rows
study.py           the same figures on a set changed in one respect
noise_plot.py      phase noise by source as a PNG
nominal.py         generator of the hand-written typical set
=================  ==========================================================

1.1 Parameter set
-----------------

A parameter set is a JSON dictionary whose required groups are documented
in ``lumphase/model/params.py``: corner, reference, ring tables f(T, band,
vctrl), pump currents per icp code against vctrl with the reset overlap,
arbiter offset and its random spread, filter R, C1 and C2, DTC delay at every
code and temperature, divider delay, window thresholds and preset taps, and
the noise group. The model bench reads both preset taps at each corner from
the filter's ladder with the kit buffers (the filter run), and the sets in
tests/cases hold the taps that the taps bench reads on the analog top. The model reads the optional keys below, which keep their
defaults where a set leaves them out.

=========================  ==========  ============================================
Key                        Default     Meaning
=========================  ==========  ============================================
window.preset_r_ohm        27 kΩ       ladder Thevenin (22 kΩ) and preset switch
ring.floor_share           0.5         share of the ring current in the floor
ring.floor_tau_s           9.3 µs      floor mirror filter, 640 kΩ and 14.5 pF
ring.floor_fast_tau_s      0.2 µs      the same filter bypassed by fast
arbiter.trim_step_s        1.5 ps      threshold move per trim code near mid-code
arbiter.trim_low_s         −96 ps      threshold shift at trim code 0 from code 64
arbiter.trim_high_s        +94.5 ps    threshold shift at trim code 127 from code 64
note                       none        where the set comes from
=========================  ==========  ============================================

The three trim keys come together or not at all, and a set that gives only
some of them, a step that is not positive or a shift at code 0 that is not
negative (or at 127 not positive) is refused. A set without them takes the
nominal set's values, and ``figures()`` then prints ``fit_carried_trim = 1``.
The arbiter's offset_s is its raw threshold from the pump's balance point
with the trim at mid-code (64).

``tests/cases/model_nominal.json`` is written by ``python3 -m
lumphase.model.nominal``. It is hand-written from the plan's and the first
loop's figures at tt_027C_1v80 and is not fitted. Its ring takes bands 0 and
15 at 0.5 and 1.2 V from the tuning bench, 1/f linear in the band code in
between, and a curvature that puts Kvco at 218 MHz/V where band 8 reaches
666.67 MHz. Its ring drifts by the one measured slope (band 0 at 1.2 V at ss,
about 10 % per 60 °C) at every band and vctrl. The DTC has the tt offset and
LSB with a bow of 0.29 LSB, the pump 25, 50, 75 and 100 µA with 2 % between
up and down, the arbiter offset 1 ps with an assumed spread of 1.5 ps, the
trim's step and range of the plan (1.5 ps a code, −96 to +94.5 ps), and
the noise group holds estimates (ring at -97 dBc/Hz at 1 MHz with a 300 kHz
flicker corner).

2. Plant
========

2.1 Interface
-------------

The plant is made as ``Plant(params, temperature=None, seed=1, noise=True)``
and moved from event to event by ``advance()``. Every input takes effect from
the plant's present time. The inputs, test controls and outputs are listed
below.

=======================  ==========  ==================================================
Name                     Kind        Function
=======================  ==========  ==================================================
band                     input       0 to 15
icp                      input       0 to 3
cp_en                    input       pump enable
preset, preset_hi        input       vctrl to the lower tap, or to the upper tap
start                    input       ring at rest while high
bias_en_n                input       bias off while high: ring, pump and DTC stop
fast                     input       bypass of the floor filter
ratio                    input       8 to 31, latched at each divider edge
code                     input       0 to 255, taken at each reference edge
trim                     input       0 to 127, arbiter trim in force from now (64)
temperature              control     °C, may change between events
frozen                   control     ring stopped, no divider edges
reference_shift_s        control     added to every later reference edge
arbiter_offset_s         control     overrides the set's raw arbiter offset
time, vctrl              output      seconds, volts
frequency                output      ring frequency now, 0 while stopped
phase_error_s            output      last pair at the PFD, divider less reference
=======================  ==========  ==================================================

``advance()`` returns the next event, listed below. Events at the same
moment come out in the order div, ref, sign.

======  =============================================================  ===============
Kind    Moment                                                         Fields
======  =============================================================  ===============
ref     reference rising edge (clk_ref)                                vhi, vlo
div     divider output rising edge (clk_div)                           none
sign    falling edge of the delayed reference, retimed sign            sign
======  =============================================================  ===============

The divider latches ``ratio`` on its output edge for the cycle that the edge
opens, so a ratio set in answer to a div event serves the cycle after next.
This is the mmd's own timing and the modulator's pipeline.

2.2 Equations
-------------

The filter state is vctrl (v, across C2) and the node vz between R and C1.
With the pump current I and the preset switch p to a tap Vtap through Rp,

::

    C2 dv/dt  = I - (v - vz) / R - p (v - Vtap) / Rp
    C1 dvz/dt = (v - vz) / R

which is solved exactly between events in the eigenbasis of its matrix,
together with the integral of v. The pump current is constant over each
segment between events at the table value for the segment's starting vctrl:
Iup while up alone is on, -Idn while dn alone is on, and Iup - Idn through
the reset overlap.

The ring's frequency is a cubic Hermite interpolation of its table in vctrl
(held flat outside the grid) and linear in temperature. Over each segment it
is linearised about the starting vctrl, f = f(v0) + Kvco (v - v0), so the
ring's phase is a closed form in the integral of v. The divider edge is the
crossing of the latched ratio, found by Newton steps on that closed form,
plus the divider delay. While the floor current settles, the frequency is
scaled by 1 - share (1 - s), with s settling at the floor filter's time
constant.

The PFD is tristate with the reset overlap rho. The delayed reference
arrives at the reference edge plus the DTC delay at the code taken on that
edge. The arbiter compares the pair's phase error e (divider less reference)
with its threshold,

::

    sign = 1  when  e > e_bal + offset + shift(trim)
    e_bal = rho (Idn - Iup) / Iup   for Idn >= Iup, otherwise rho (Idn - Iup) / Idn

where e_bal is the error at which the pair's pulses net no charge, offset is
the raw offset at mid-code, and shift(c) is piecewise linear through
(0, trim_low_s), (64, 0) and (127, trim_high_s). The trim is the one that
the logic drives at the decision. An edge
that arrives alone sets the sign to the input that came first. The window
comparators sample vctrl against the set's thresholds on each reference
edge.

With noise on, each divider cycle adds the ring's white frequency noise as a
random phase step of variance (S_f / 2) N / f in cycles², and the reference,
DTC with PFD, and divider edges carry white jitter from the noise group. The
ring's flicker noise is left to the frequency-domain estimate of section 5.

3. Sampled run
==============

``timedomain.Runs`` steps many locked loops at once, one reference cycle per
call, with numpy arrays over the runs. Each cycle is integrated over four
segments of constant pump current, whose order follows the edges at the
PFD.

=====================  ======================================================
Order                  Segments after the last reset
=====================  ======================================================
divider first          off to the crossing, off to the divider edge, dn to
                       the reference, both through the overlap
reference first        off to the crossing, off to the reference, up to the
                       divider edge, both through the overlap
crossing after ref     off to the reference, up to the crossing, up to the
                       divider edge, both through the overlap
=====================  ======================================================

The equations are those of the plant (``tables.py``): the filter's exact
solution (in charge and R-C1 voltage form for the array code), the ring
linearised at each segment's start, the same pump and arbiter rules. The
clk_div domain is the array form of the logic's bit-exact
``FractionalPath`` (accumulator, code with its rounding, residue pipeline,
regressor, gain tracker and offset servo), clocked at each divider edge with
the sign retimed from the pair before. ``Runs(..., servo=True)`` runs the
servo, and ``calibrating`` runs LMS. The servo's next trim is taken at the
divider edge, as on the logic's rising edge, and comes into force for the
next cycle's decision, as the logic's falling-edge register does. Each
cycle's record holds the trim in force at its decision and trim_fail. An
integer channel is coded with a gain of 0, so its DTC code is 0. A run that slips, with an error beyond half a
reference period, is marked lost and held.

The ring's time error at each divider edge is the edge less the VCO periods
that it ends times the ideal period. Spurs and the residue's jitter are read
from it, because it is the output clock's phase, after the loop has filtered
the DTC's pattern.

4. Loop transfer functions
==========================

The loop is linearised about a locked operating point (band, vctrl, pump
code, ratio N). With phases in radians at the PFD,

::

    L(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s * 1 / N * exp(-s Tref / 2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),     Cs = C1 C2 / (C1 + C2)

where Icp is the mean of the up and down currents and the exponential is the
PFD's sampling delay. The unity-gain frequency fc solves |L(j 2 pi fc)| = 1,
and the phase margin is 180° plus the angle of L there, which matches the
plan's atan(fc/fz) - atan(fc/fp) - 180° fc/fref.

5. Noise
========

Each source is taken to the ring's phase through its closed-loop transfer,
with T = L / (1 + L). The sources are listed below with their one-sided phase
density at the output frequency f_out.

=============  ==========================================================
Source         Density at the ring
=============  ==========================================================
ring           (white + flicker / f) at f_out / f² · |1 - T|²
bias           floor-path frequency noise of the set / f² · |1 - T|²
pump           S_i · (rho fref) · (2 pi N / Icp)² · |T|²
resistor       4kTR · |Hr 2 pi Kvco / s|² · |1 - T|², Hr = C1 / (C1 + C2) / (1 + s R Cs)
dtc            (2 pi f_out)² · 2 sigma_dtc² / fref · |T|²
divider        (2 pi f_out)² · 2 sigma_div² / fref · |T|²
pfd            (2 pi f_out)² · 2 sigma_pfd² / fref · |T|²
reference      N² · 2 · 10^(-150 / 10) · |T|²
residue        rms of the ring's time error in the sampled run after LMS
=============  ==========================================================

The ring's white and flicker levels at f_out are its levels at f0 scaled by
(f_out / f0)². A set with ``noise.ring_points``, the model bench's measured
rows of f0, white and flicker (section 3.7 of the model bench's datasheet),
takes instead each level over f0² interpolated in log frequency between the
rows and held flat beyond them.

The jitter of a density is

::

    sigma_t = sqrt( integral from 10 kHz to 25 MHz of S_phi df ) / (2 pi f_out)

integrated as a power law between the profile's points, which is exact for
flat and 1/f^n profiles. The profile must cover the band and be finite and
positive, otherwise the integrator fails. The residue enters as its rms, and
the total is the root sum of squares.

6. Figures
==========

``figures(params)`` returns every figure of the model rows with the cases
behind each worst value. ``python3 -m lumphase.model.figures PARAMS`` prints
them as ``name = number``. The rows' figures are listed below.

=====================  ======================================================
Figure                 How it is computed
=====================  ======================================================
jitter_ps              Largest total over 500, 533.33, 666.67, 701 and
                       800 MHz, each on the band and pump code that the
                       logic picks, with every source as jitter_NAME_ps
spur_533_dbc,          Largest line of the ring's phase above 10 kHz after
spur_667_dbc,          the offset servo and LMS, worst of four runs: gain
spur_701_dbc           started 20 % high and 20 % low, raw arbiter offset
                       at its mean plus and minus 3 sigma, bit-exact logic
spur_worst_dbc         Worst of the three
bw_min_mhz,            Least and greatest fc over every band and every channel
bw_max_mhz             of ratio 10 to 16 and the three grades that the band
                       reaches between the window thresholds, at the vctrl
                       where it does, with the pump code of the logic's rule
pm_min_deg             Least phase margin over the same cases
ramp_lock_lost         Ramps that lose lock (window alarm or slip)
ramp_gain_error_pct    Worst distance of the tracked gain from its settled
                       value during the ramps
=====================  ======================================================

The spur runs start near lock with the trim at 64, run the offset servo
alone for 4096 cycles as the logic's calibrate state does, converge with LMS
beside it for 10240 cycles and are measured over the next 8192. Each run
also prints its raw offset (``spur_NAME_arbiter_ps``), its mean trim
(``spur_NAME_trim``), the threshold left from the balance point at that trim
(``spur_NAME_threshold_ps``, the mean of offset plus shift over the measured
cycles) and ``spur_NAME_trim_fail``. A line of peak A seconds in the ring's time error is
read through a flat-top window and gives sidebands at 20 log10(pi f_out A)
dBc. Each run also prints its converged gain against Tvco / LSB and the
gain's drift between the two halves of the window. The random spread is
taken at 3 sigma so that the figure covers the mismatch population rather
than its mean.

The logic's counts are modelled as floor(256 f / (N.F fref)) with vctrl at
a tap, so band search and the pump code are ``lumphase.logic_ref``'s own
functions on those counts.

The ramps start every 15 °C from -40 to 125 °C and run 60 °C in 1 ms
(50,000 reference cycles) up and down wherever the range allows, 16 ramps
per channel. The channels are the three grades, 500 and 800 MHz, and two
channels 0.2 % on either side of the midpoint between the two bands whose
presets lie farthest apart at the start temperature, which are those that
band search leaves farthest from the preset. Each starts on the band that
band search picks at its start temperature, at the vctrl of lock, and
settles with LMS and the offset servo for 10240 cycles before the ramp, and
both keep running through it. A ramp has lost lock when
vctrl lies outside the window thresholds for 64 reference cycles in a row (the
logic's window alarm) or the divider slips. The settled gain at the
temperature reached is the gain settled at the start scaled by the DTC's
LSB at the start over its LSB at the temperature reached, which is how
Tvco / LSB moves. The gain error is taken on fractional channels while lock
holds.

The figures took 69 to 78 s of one core per set (wall time at commit
8ce88e0).

7. Entry points for the loop bench
==================================

``timedomain.step_response(params, nint, frac_num, frac_den, band, vctrl,
gain_word, step_s, cycles=15, icp=1, settle=600)`` runs the loop from vctrl
with the gain word held, makes every reference edge from the step on later
by step_s, and returns the phase error of each cycle from the step on, less
the locked error of its residue. The phase error is the divider edge less
the delayed reference edge at the PFD, as ``lumphase.loop_measure`` defines
it, and the locked error of a residue is its mean over the last fraction
periods before the step, as the loop bench takes it from its settling run.

``timedomain.converged_gain_word(params, nint, frac_num, frac_den)`` returns
the gain word that LMS settles on at the set's corner, on the band and pump
code that the logic picks, as the mean over the last 2048 of 16384 cycles.
It refuses an integer channel, where LMS is frozen.

8. Known-answer tests
=====================

The tests in ``tests/test_model_*.py`` are listed below.

=========================================  =================================================
Test                                       Known answer
=========================================  =================================================
flat profile                               -100 dBc/Hz over 10 kHz to 25 MHz at 1 GHz gives
                                           11.2517 ps
1/f² profile                               2e-8 (1e5 / f)² rad²/Hz gives 22.5032 ps, most of
                                           it at the 10 kHz edge
band edges                                 a flat profile over 1 kHz to 100 MHz integrates
                                           over 10 kHz to 25 MHz only
garbled profiles                           unequal lengths, NaN, falling frequencies,
                                           negative density, band not covered, text, empty
unity gain and margin                      |L(fc)| = 1 by hand, and the plan's PM formula
filter                                     the exact solution against scipy's solve_ivp
plant against sampled run                  phase errors agree cycle by cycle after steps of
                                           200 ps (0.05 ps) and ±600 ps (0.3 ps)
bit-exact logic path                       array form against logic_ref.FractionalPath on
                                           random signs over 3000 edges, with a reload,
                                           the servo at four shifts and one run without it
integer code                               an integer channel codes the DTC at 0
offset servo                               raw offsets of 60 and −45 ps at 666.67 MHz are
                                           left within two trim steps, the trim dithers
                                           by two codes at most, and a run without the
                                           servo keeps 64
trim in force                              each decision uses the trim set after the
                                           divider edge before
trim beyond range                          a raw offset 20 ps past code 0: trim 0 and
                                           trim_fail after 4096 cycles there
trim shift and keys                        shift 0 at 64, −96 ps at 0, +94.5 ps at 127,
                                           −48 ps at 32; a set without keys takes the
                                           nominal trim; partial or wrong-signed keys fail
spur runs with the servo                   40 ps offset, ±15 ps: every run's trim within
                                           4 codes of 64 − offset / 1.5 ps and threshold
                                           within 5 ps
arbiter dead zone (V1)                     150 ps offset at 666.67 MHz: gain started 5 %
                                           high stays within 0.3 %, one sign throughout,
                                           while a 1 ps offset converges within 1.2 %
step response                              starts within one LSB of minus the step, and has
                                           the opposite sign for the opposite step
spur reader                                a -30 dBc tone at 16.67 MHz, 1 MHz and 47 kHz
                                           reads -30 dB, twice its amplitude -24 dB, the
                                           larger of two tones in either order
ramps                                      no drift loses no ramp, a 25 % drift loses some
ISF read back                              synthetic sine ring with h = A cos(2 pi x) and a
                                           second-order part: the odd h within 3 % of A at
                                           every phase, the swing charge within 2 %
textbook white noise                       the fold of that ISF with a white current gives
                                           Gamma_rms² S_i / (2 q_swing² (2 pi f)²) within 10 %
flicker fold                               a flicker density folds with the mean of h
kick charge doubled                        the read h is twice the true one
doubled kick wrong                         the 2q kicks delivered at q fail the 10 %
                                           linearity gate
sign swapped                               every kick of the other sign, or the -q kicks
                                           delivered as +q, fail the slope or flatness check
noise past the carrier                     a device noise that is gone at the carrier folds
                                           through the mean of h only
kick placement                             on a ring whose period settles by 5 %, every kick
                                           lands within 0.01 cycle of its phase and no two
                                           come closer than 0.8 period
measured ring points                       the ring's levels interpolate over f0² between
                                           the points and hold flat beyond them
bench wiring                               the bench stores both points, prints their
                                           figures and no fit_carried_ring_*
=========================================  =================================================

9. Results
==========

9.1 Nominal set
---------------

The figures below are from the model on the hand-written nominal set (not
fitted), printed by ``python3 -m lumphase.model.figures
tests/cases/model_nominal.json`` at commit 01512b3. They show the model
working and are not the corner's figures, which come from the model bench's
fitted sets.

=====================  ========  ======  ============  ==============================================
Figure                 Value     Unit    Limit         Case
=====================  ========  ======  ============  ==============================================
jitter_ps              6.35      ps      at most 15    701 MHz channel, ring 6.18 ps, residue 1.21 ps
spur_533_dbc           -62.5     dBc     at most -30   worst of four runs
spur_667_dbc           -61.0     dBc     at most -30   worst of four runs
spur_701_dbc           -49.4     dBc     at most -30   gain 20 % low, offset -3.5 ps
bw_min_mhz             1.44      MHz     at least 1    band 6, N = 13, vctrl 0.51 V, icp 2
bw_max_mhz             2.29      MHz     at most 4     band 14, N = 11, vctrl 1.20 V, icp 3
pm_min_deg             57.0      °       at least 50   band 14, N = 11, vctrl 1.20 V, icp 3
ramp_lock_lost         47        of 112  0             first loss from -40 °C rising at 666.67 MHz
ramp_gain_error_pct    1.46      %       at most 5     from 20 °C rising at 666.67 MHz
=====================  ========  ======  ============  ==============================================

9.2 Arbiter offset
------------------

The spur at 701 MHz is the one that the arbiter's offset decides, because
its residue pattern (1 MHz) lies inside the loop's bandwidth. The nominal
set was rerun with the offset changed and its spread kept at 1.5 ps (so the
runs take the offset plus and minus 4.5 ps) by ``python3 -m
lumphase.model.study tests/cases/model_nominal.json offset X`` at commit
01512b3.

The figures of these runs are given below, with the gain error that LMS
settled on at 701 MHz in its worst run.

=================  ===========  =========  =========  =========  =========
Offset (ps)        Taken (ps)   spur_701   gain (%)   spur_667   spur_533
=================  ===========  =========  =========  =========  =========
6.0                10.5, 1.5    -49.2      -0.43      -57.9      -60.9
10.0               14.5, 5.5    -32.9      +1.65      -54.1      -56.6
12.0               16.5, 7.5    -30.0      +2.44      -52.4      -53.9
14.0               18.5, 9.5    -27.6      +3.38      -51.4      -53.9
16.2 (no spread)   16.2         -30.5      +2.30      -52.6      -53.9
16.2               20.7, 11.7   -25.5      +4.33      -51.2      -51.8
=================  ===========  =========  =========  =========  =========

LMS stalls with the gain high once the largest offset taken nears the
spread of the residues' errors, as the arbiter's dead zone of the review
predicts, and the ring follows the 1 MHz pattern that is left. The spur at
701 MHz reaches -30 dBc where the largest offset taken is about 16 ps, and
at the offset measured at ff_125C_1v89 (16.2 ps) with the assumed spread it
is -25.5 dBc. The spurs at 533.33 and 666.67 MHz stay below -50 dBc at every
offset tried, because their patterns (16.7 MHz) lie far above the bandwidth
and the loop filters them out of the ring's phase. The row at 701 MHz
therefore asks for the arbiter to sit within about 12 ps of the pump's
balance point at its mean, with its 3 sigma spread inside 16 ps, and the
stretch row (-35 dBc) for less than about 10 ps. At ff_125C_1v89 this needs
the replica-feedback pump bias that the pump's datasheet section names,
which forces the source to equal the sink and removes the charge at zero
error that moves the balance point.

These runs predate the offset servo, which section 9.6 adds.

9.3 Ring drift
--------------

The ramps were rerun with the nominal ring given other temperature slopes at
every band and vctrl by ``python3 -m lumphase.model.study
tests/cases/model_nominal.json drift X`` at commit 01512b3.

The figures of these runs are given below. The worst vctrl is the one
farthest from the preset in any ramp.

===================  ===========  ===============  ==============
Drift (% per 60 °C)  Ramps lost   Worst vctrl (V)  Gain error (%)
===================  ===========  ===============  ==============
4                    0 of 112     0.589            1.72
6                    0 of 112     0.511            1.54
8                    22 of 112    0.430            1.47
10                   45 of 112    0.339            1.45
===================  ===========  ===============  ==============

At 6 % per 60 °C every ramp holds, with vctrl 11 mV inside the lower
threshold at its lowest. At the measured 10 % two ramps in five lose lock,
rising from the cold end where the ring slows past the upper threshold and
falling from the hot end where it speeds past the lower one. The ramp row
therefore asks for a ring slope of about 6 % per 60 °C or less at a fixed
band and vctrl, for example by a PTAT share in the v2i's control current.
The tracked gain stays within 1.8 % of its settled value at every slope,
well inside the 5 % row, because LMS follows the DTC's own drift.

9.4 Pump current
----------------

The nominal set was rerun with every pump current 1.5 times its value, the
case in which the review found a plain regressor settling 10.6 % off at
701 MHz, by ``python3 -m lumphase.model.study tests/cases/model_nominal.json
pump 1.5`` at commit 01512b3. The bandwidth then spans 2.08 to 3.30 MHz with
a least phase margin of 51.2°. With the logic's filtered regressor every
701 MHz run settles within 0.2 % of Tvco / LSB, and the spurs are -63.5,
-56.4 and -53.7 dBc at 533.33, 666.67 and 701 MHz.

9.5 Hand-written corner sets
----------------------------

Until the model bench's fitted sets exist, sets for the other four corners
are typed in from the block benches' datasheet tables at each corner by
``python3 -m lumphase.model.nominal --corner NAME --out FILE``. Each takes the
ring's bands 0 and 15 at both window ends at -40 and 125 °C of its process
(so the drift is the measured one), the DTC's offset, LSB and INL at the same
temperatures, the pump's currents and match, the PFD's reset pulse and
arbiter offset, the window thresholds, and the divider delay. The filter's R
and C are scaled by an estimate (1.20 and 1.125 at high passives, 0.85 and
0.87 at low). The arbiter's spread, the Kvco curvature and the noise group
are the nominal set's. These sets are not fitted and are not committed.

The figures of ``python3 -m lumphase.model.figures`` on each set at commit
8ce88e0 are given below, beside the nominal set's.

=====================  =============  =============  =============  =============  =============
Figure                 tt (nominal)   ss 125 °C      ss -40 °C      ff -40 °C      ff 125 °C
=====================  =============  =============  =============  =============  =============
jitter_ps              6.35           6.75           6.33           6.61           19.11
jitter_residue_ps      1.21           1.20           0.59           0.65           18.02
spur_533_dbc           -62.5          -68.7          -61.8          -63.9          -51.0
spur_667_dbc           -61.0          -64.2          -58.8          -57.3          -49.6
spur_701_dbc           -49.4          -50.2          -57.3          -50.1          -25.6
bw_min_mhz             1.44           1.26           1.48           1.46           1.40
bw_max_mhz             2.29           1.60           2.28           2.40           2.23
pm_min_deg             57.0           59.6           55.5           55.6           55.2
ramp_lock_lost         47 of 112      41 of 112      41 of 112      36 of 120      36 of 120
ramp_gain_error_pct    1.46           1.48           1.85           1.48           4.03
=====================  =============  =============  =============  =============  =============

Every corner holds the bandwidth and phase margin rows on these sets, with
the pump code of the logic's rule. At ff_n40C_1v89 no band reaches 500 MHz,
which the tuning rows already show (range_low), so that channel is printed as
unreached and left out of the jitter. Every corner loses about a third of
its ramps, which is the ring's drift of the section before. At ff_125C_1v89
the arbiter's offset (16.2 ps, taken at 20.7 and 11.7 ps) stalls LMS at
701 MHz with the gain 4.1 % high, which gives a spur of -25.6 dBc and 18.0 ps
of residue jitter, so that corner also misses the jitter row (19.1 ps) and
comes within 1 % of the ramp gain row. Both follow from the offset alone, as
section 9.2 shows on the nominal loop.

9.6 Offset servo on the fitted sets
-----------------------------------

The spur rows were run with the offset servo on every committed set by
``python3 -m lumphase.model.figures tests/cases/model_NAME.json`` at commit
8bea65a. The fitted sets carry no trim keys yet, so each took the nominal
trim (1.5 ps a code, −96 to +94.5 ps) and printed ``fit_carried_trim = 1``.
The residue jitter of each grade is the largest over its four runs, read from
the same runs through ``lumphase.model.figures.spurs``. The column "no
offset" repeats the spur rows with the raw offset and its spread set to 0,
once with the servo and once without, to show the floor that the arbiter
leaves to the rest of the loop (a design run at the same commit).

The figures are given below.

================  =======  ========  ========  ========  =========  =================  ==================
Set               ±3σ      spur_533  spur_667  spur_701  no offset  threshold left     residue, worst
                  (ps)     (dBc)     (dBc)     (dBc)     spur_701   (ps)               grade (ps)
================  =======  ========  ========  ========  =========  =================  ==================
nominal           ±4.5     −57.9     −61.3     −59.0     —          −3.5 to +2.1       0.90 (533)
tt_027C_1v80      ±39.0    −62.4     −65.8     −55.3     −55.9      −3.1 to +2.2       1.27 (701)
ss_n40C_1v71      ±85.2    −61.3     −60.4     −54.8     −53.7      −2.7 to +2.1       1.25 (533)
ff_125C_1v89      ±27.1    −60.8     −56.6     −56.3     −51.0      −2.4 to +1.3       1.26 (701)
ff_n40C_1v89      ±29.7    −52.0     −52.7     −45.3     −47.4      −2.8 to −0.4       3.03 (701)
ss_125C_1v71      ±64.1    −71.7     −59.5     −49.9     −51.0      −1.0 to +2.1       2.18 (667)
================  =======  ========  ========  ========  =========  =================  ==================

Every run converged with no trim_fail, the gain within 0.92 % of Tvco / LSB,
and the trim within a few codes of the one that cancels the raw offset
(6.4 to 9.3 and 119.8 to 123.0 at ss_n40C_1v71, where the offset is +84.1
and −86.4 ps). The threshold is left at the median of the loop's phase
error, which lies up to
3.5 ps from the balance point at 666.67 MHz, where three residues make a
coarse distribution, and within 0.6 ps at 701 MHz. At 701 MHz, the grade
that the offset decides, every set then lies within 2.1 dB of the spur that
it gives with no arbiter offset at all, so what remains there is not the
arbiter's. At 666.67 MHz ff_125C_1v89 reads −56.6 dBc against −60.6 dBc
without an offset, and one run of ss_125C_1v71 (gain started low, offset
+64.6 ps) −59.5 dBc against about −72 dBc for the other three. Neither
case has been traced further.

At ss_n40C_1v71 and ff_125C_1v89, the two sets of the review, the spurs are
−54.8 to −61.3 dBc and the residue jitter 1.1 to 1.3 ps. Before the servo
the model bench's runs of the CI at 585c615 gave −12.9 and −19.8 dBc at
701 MHz there. ff_n40C_1v89 keeps −45 to −47 dBc at 701 MHz and about 3 ps
of residue jitter without any arbiter offset, which is that set's own floor
rather than the arbiter's. The total jitter is 27.8, 30.9 and 21.8 ps at tt,
ss_n40C_1v71 and ff_125C_1v89, set by the bias path's 27.2, 30.2 and 20.8 ps.

The servo adds 4096 cycles to the 18432 of each spur run. The whole
figures took about 110 s of one core per set at this commit.

9.7 Pump code over the window
-----------------------------

The bandwidth and phase margin were computed with the lag that each fitted
set carries, over every band and channel of the bandwidth rows and over a
sweep of every band at 20 mV steps of vctrl between the window thresholds
wherever the band runs at 500 to 800 MHz. ``python3 tools/pump_window.py``
prints them for the rule of ``lumphase.logic_ref`` (one row of limits), and
with ``--rows-by-offset`` for the rule of rows chosen by the lower count's
offset, the third recorded attempt. The fitted sets are those of
``tests/cases/``, from the model bench of the CI run of cf4cd2e, with the
ladder taps that the taps bench read on the analog top at 87a3db1. The table
below is pump_window's output on them at f18c92b.

The rows' cases under both rules are given below (fc in MHz, PM in degrees).

==============  =====  ======================  ======================  ==============
Set             Cases  One row (17, 24, 41)    Rows by offset          Slope spread,
                       fc range, PM least      fc range, PM least      worst band
==============  =====  ======================  ======================  ==============
tt_027C_1v80    68     1.36 to 2.45, 48.4      0.99 to 2.39, 49.7      2.12 (band 0)
ss_125C_1v71    33     1.33 to 2.37, 45.6      1.24 to 1.94, 51.7      2.10 (band 0)
ss_n40C_1v71    52     1.06 to 2.40, 43.3      0.60 to 2.05, 47.6      6.96 (band 0)
ff_n40C_1v89    88     1.21 to 3.08, 47.6      1.21 to 2.44, 50.2      1.95 (band 0)
ff_125C_1v89    75     1.51 to 2.83, 47.6      1.17 to 2.51, 49.8      2.22 (band 11)
==============  =====  ======================  ======================  ==============

The slope spread is the greatest df/dvctrl over the least inside the window
on one band, against the target of 1.8. The ring's slope peaks near the
ladder taps and falls towards both thresholds. The one-row rule sees only
the slope between the taps, so it gave the same current wherever the band
locks, and the phase margin falls short at every corner. With the row chosen by the
lower count's offset, two corners hold both rows on every case of the
rows, but that rule is not adopted (see the end of this section).

The rest of this section gives the third recorded attempt as it was made,
on the same sets with the model's taps of 8/17 and 1.05/1.8 of vdd, which
the analog top did not have then (failures, section 1.4). On those taps
three corners held both rows, and at tt_027C_1v80 one case stayed out.
Band 3 at 666.67 MHz locks at 0.534 V (offset +60, D = 37) and got
0.99 MHz at icp 0, while icp 1 would give
1.83 MHz and 52.3°. Points of the same offset at ff_125C_1v89 with D = 27 to
31 need icp 0, so no limit on D serves both.

At ss_n40C_1v71 the lag is 18 to 21 ns below 0.65 V, and at five of the
rows' cases no code gives both 1 MHz and 50°. On band 2 at ratio 14
(0.606 V), 24.6 µA gives 1 MHz and 39.5 µA already brings the margin down
to 50°, a window of 1.6 times that falls between the codes of 22 and 44 µA.
The lag would have to come down to 12.9 to 17.5 ns for one code to place
every such case. At the bottom threshold (0.476 V) the slope falls to about
100 MHz/V, and no code places the sweep's points there even without a lag.
The sixth case outside is band 1 at ratio 15 (0.523 V, offset +46, D = 40),
at 0.60 MHz with icp 0, which icp 1 would place (1.06 MHz, 51.7°) but which
shares its offset and D with points that need icp 0. Both causes lie in the
bias path, the lag and the slope's fall at the window's ends, and are left
to its redesign.

The model bench was rerun at tt_027C_1v80 and ss_n40C_1v71 with the rows by
offset (``signoff sim signoff/lumphase.toml model --corner C -j 1`` at commit
7ca2780, whose middle row was 13, 18, 31). The final middle row (13, 20, 32)
was then applied to the sets that those runs fitted by ``python3 -m
lumphase.model.figures`` at commit df50fc8, and the one-row rule to the same
sets through ``lumphase.model.figures.bandwidth`` and the noise model. The
figures are given below. The ramp figures of the one-row rule are those of
the CI run of cf4cd2e.

===================  ==================  ==================  ==================  ==================
Figure               tt_027C_1v80        tt_027C_1v80        ss_n40C_1v71        ss_n40C_1v71
                     one row             rows by offset      one row             rows by offset
===================  ==================  ==================  ==================  ==================
bw_min_mhz           1.356               0.993               0.843               0.597
bw_max_mhz           2.452               2.297               2.399               2.003
pm_min_deg           48.4                50.5                43.3                47.6
jitter_ps            28.4                28.4                36.6 (no residue)   54.2
ramp_lock_lost       0                   0                   0                   0
ramp_gain_error_pct  at most 1.78        1.76                at most 1.78        1.50
===================  ==================  ==================  ==================  ==================

The pump code also sets how much of the bias noise the loop removes. At
ss_n40C_1v71 the channels lock near the taps with D = 34 to 36, where icp 1
gives 2.3 to 2.4 MHz but only 43.5 to 44.7° with the 12 ns lag there. The
rows by offset give icp 0 (1.25 to 1.29 MHz, 53.3 to 53.9°), so the bias noise
falls inside a loop of half the bandwidth and the jitter rises from 36.7 to
54.2 ps. On the committed sets the same change moves the jitter of
ss_125C_1v71 from 22.8 to 28.6 ps and of ff_n40C_1v89 from 34.4 to 38.9 ps,
leaving tt_027C_1v80 and ff_125C_1v89 within 0.5 ps (no residue included).
``python3 -m lumphase.model.figures`` on the committed sets of
ss_125C_1v71, ff_n40C_1v89 and ff_125C_1v89 with the final rows printed
jitter_ps of 28.6, 38.9 and 21.8, no lost ramp, and ramp_gain_error_pct of
1.78, 1.65 and 1.37. These three corners were not rerun on the model bench.

The logic therefore keeps the rule of one row. The rows by offset would
trade the phase margin at four corners for the worst jitter of the jitter
row and a bandwidth case under 1 MHz at typical, and neither rule meets both
rows at ss_n40C_1v71. The lag and slope spread of the bias path are the
cause, and both rows are left to its redesign.

9.8 Tuning curves of the fitted sets
------------------------------------

The figure ``doc/tuning_curves.png`` shows the settled ring table of the
fitted sets at typical and at the fastest and slowest corners by the mean
frequency inside the window (ff_n40C_1v89 and ss_125C_1v71), each at its own
temperature, with the window thresholds dashed. It was made by ``python3 -m
lumphase.plots curves tests/cases doc/tuning_curves.png`` from the sets of
the model bench of the CI run of cf4cd2e. The dots are the table's points and
the lines the model's Hermite interpolation between them.

.. image:: tuning_curves.png

10. Limits of the model
=======================

The model leaves out the following, each of which a later set or run may
add.

* The pump's leakage with en low, and any current from the pump outside its
  pulses.
* The comparators' random offsets. The window is taken at the set's
  thresholds.
* Flicker noise in the time domain. The plant and the sampled run carry the
  ring's white frequency noise only.
* The DTC's settling when the code changes and the code-change hazard of its
  datasheet section.
* Where a large error moves vctrl by tens of mV within a segment, the ring's
  linearisation costs up to 0.3 ps a cycle against a finer segmentation.
