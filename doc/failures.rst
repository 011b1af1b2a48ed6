.. ============================================================================
.. failures.rst : design failures met and their fixes
.. ============================================================================

1. Design failures
==================

Each failure met while the blocks, benches and logic were brought up is kept
here with its cause and fix, grouped by block.

1.1 Modulator
-------------

**Per-cycle division too slow.** The first RTL divided by FRAC_DEN in logic on
every cycle. A synthesis and timing run at sky130_fd_sc_hd ss_100C_1v60 gave
107 ns against the 20 ns cycle. The accumulator is now a 16-bit binary fraction
with an exact remainder modulo FRAC_DEN, so carries stay exact and the residue
is low by less than 2^-16. Only a divider on the static settings remains.

**Step and multiply too long together.** With the multiply fed from the next
accumulator value the path was 26.5 ns. A wrap threshold is computed from the
static settings and the code stage does one multiply-add (G·~phase + G +
error), which brought the path to 16.0 ns at ss_100C_1v60 before placement.

**Reset low from time zero missed in Icarus.** With no falling edge the state
stayed X. The modulator deck asserts reset at 2 ns and the testbench drives it
from an initial block.

**ngspice control-language traps.** ``>`` inside ``let`` is read as an output
redirect, so ``gt`` is used, and ``meas`` does not find vectors made by
``let``, so the deck reads them by index after ``linearize``.

1.2 Bias
--------

**Start-up pull-up out of the model's range.** The start-up PMOS at L = 20 µm
failed the kit's model-range check at ss in a plain deck, which the sign-off
runs do not show. It was changed to L = 15 µm.

**Numerical ringing.** The default integration method made the mirror and
supply currents ring, which spoiled the 1 % settling measure. The bench uses
``method=gear``.

**Bypass release spike.** Opening the v2i filter bypass puts a spike of a few
nanoseconds on the ib_v2i node, so the settling window of ib_v2i closes just
before the bypass opens, and ib_cp is measured over the whole run because its
own loop takes 5.7 µs to settle at ss -40 °C.

**Running ring too slow for the bias bench.** 0.4 µs of a running ring had not
finished after more than ten minutes. The ring is held at rest by ``start``
and the floor current is read from the v2i floor mirror device.

**Sweep script.** ngspice exits 0 on errors, so the table script scans the log
for them. pfet_01v8_lvt has no model below L = 0.35 µm, so it is swept from
there. A 50 fF load did not settle between edges at 500 MHz, so delays are
taken at 100 MHz and power is energy per cycle times the given frequency.

**Test suite changed by a design tool.** The bias design tool set the model's
lag-run rounding when it was imported, so the test suite's import of it changed
the model's lag plan, and two lag tests failed in the CI run of 91dd453. The
tool now sets it only when it runs (ab5514e).

1.3 Divider
-----------

**Cell divided by 1 when p = 0.** In the first div23 the clocked PMOS sat at
the supply end of the stage-1 pull-up, so while ``in`` was high the stack
shared charge onto the stage-1 node and stage 2 evaluated again. The clocked
PMOS now sits next to the output node, in the cell and in the ratio latch.

**Bypassed fourth cell left running.** While the extension bypassed it, the
fourth cell kept counting, so its phase was arbitrary when a ratio of 16 or more
was selected and the cycle could end after 8 input periods. Its clock is now
gated once its output is low (the start-of-cycle state) and weak keepers hold
the TSPC third stages. A cycle-level model of the chain failed 191 of 200
random ratio sequences without the gating and none with it.

**Bench run time.** Fifteen separate transients with transistor-level stand-in
logic took about 35 minutes per corner. The bench now runs one sequence from
power-up, with a TSPC ratio latch of 13 devices in place of two kit
flip-flops, an XSPICE counter on the bench side in place of the accumulator,
and reltol 1e-3 in this deck alone (the delay moved by 0.8 ps). It takes 3.5
to 4.5 minutes per corner.

**Operating point with dynamic nodes.** gmin and source stepping failed on the
TSPC nodes, so the divider deck starts from power-up with ``uic``.

1.4 Phase detector and charge pump
----------------------------------

**Kit width bins broke the mirror ratio.** Devices of 8 and 20 µm width fell in
different model bins and gave a 2.5:1 ratio about 2 % off. Every mirror is now
built from repeated unit devices.

**LVT PMOS at L = 0.15 µm.** ngspice found no model, because the kit's LVT PMOS
starts at L = 0.35 µm. The steering switches use L = 0.35 µm.

**Pump charge offset.** The PMOS and NMOS switch pairs changed over at
different gate levels, so the steering nodes floated and the pump delivered
-3.4 fC a pulse, with its balance at +74 ps. Each pair is now driven
make-before-break from matched cross-coupled NOR gates.

**Hysteresis in the arbiter and the comparators.** Each hold latch fed its own
change of state back into the decision, which put the window comparator 44 mV
high. Each decision is now buffered before its latch.

**Net-name clash.** A net name used twice in the pfd broke the hold latch. It
was renamed.

**Pump balance moved with buffer offset.** About 0.25 fC per mV of offset
between the idle buffer and ``out`` passes through the steering nodes. The
buffer has cascoded loads and 30 µA tails. A version with long input pairs
put 3.8 pF on ``out`` and was dropped.

**PMOS mirror error at ff 125 °C.** The LVT PMOS reference cascode runs near
triode when hot and the mirror was up to 4.7 % off. L = 2 µm devices and a
30 kΩ drop brought the up/down match to 2.05 %, still above the 2 % budget.
A servo now sets the PMOS reference from a replica of the output branch,
which brought the match to 1.39 % or better at code 3 and five corners.

**Arbiter offset from the pump's balance point.** The idle buffer's two 5T
pairs let vbuf drift ±10 mV from out across the control window, and the
balance point moved about 2.8 ps per mV, 16.2 ps at ff 125 °C near 0.85 V.
Below twice that offset the LMS sees the same sign at every residue and
stalls. The idle buffer is a folded cascode, the steering nodes have short
cascodes and the off source segments are held reverse-biased, which gives
4.9 ps or less at five corners near 0.85 V. At the window's top, ff 125 °C
still gives 6.9 ps (listed as open).

**Leakage of the off pump.** With the steering nodes free, the off pump
leaked 318 nA at ff 125 °C, which moves vctrl between pulses. Holding the off
segments reverse-biased brought it to 18 nA.

**Bench traps.** The static pump test overloaded the idle buffer, so the bench
measures Iup - Idn with both switches on. The comparator at ff -40 °C read its
latch's power-up state, so the first 100 ns are skipped. ``v(vdd)`` was not
saved in ``.control``, so the decks read ``@vdd[dc]``.

**Trim bits of unequal weight.** The first trim made each bit from wide or
multi-finger devices and drove the bits from shared kit inverters. The kit
bins a device by its total width, and the shared drivers bounced, so bit 6
weighed less than bits 0 to 5 and the threshold stepped back by 12 ps from
code 63 to 64 at tt. Each bit is now built from parallel unit devices with one
driver unit per load unit.

**Trim step during a decision.** A trim step 0.5 ns after fb switches the
loads while the arbiter's inputs rise, and turns a 6 ps decision at four
corners. The logic registers trim on the falling edge of clk_div, so the loop
never steps it there, but the circuit case is open.

**Fine-step window of the pfd bench too short.** The pfd bench now takes
short steps only around each cycle's edges. With the window ending 0.9 ns
after the edges at tt, the pump's output rang on into the long steps after it
and shifted the net charge by 0.18 fC and the balance point by 2.2 ps; at
ss_n40C_1v71 an end 1.35 ns after the edges made the charge at +5 ps lower than
at zero error. The window now ends 2.3 ns after the edges, because up rises
0.7 ns and dn falls 1.4 ns after the pins there.

**Pump code always 3 on the chip.** The logic counts the divider at an upper
ladder tap (preset_hi high) and at the lower one, and picks icp from the
difference. The analog top had no preset_hi pin and the filter one switched
tap, so both counts read the same vctrl and the rule picked icp 3 (100 µA) on
every band, ratio and corner. The model, tools/pump_window.py and the logic
bench's harness counted at an upper tap of 1.05/1.8 of vdd that existed only
in the model, so none of them saw it; with icp 3 the fitted sets give a
bandwidth up to 6.30 MHz at ff_n40C_1v89 and a phase margin down to 20.9°.
The taps bench (row pump_taps) now reads both taps on the transistor top at
each corner, and on the top of 0cc1ac6 it read a span of 0 % of vdd and icp 3
at every corner. Fix: a preset_hi pin through a kit buffer, and a 36-unit
ladder with a switched tap at 17 and at 21 units (10.95 to 10.98 % of vdd
apart, run of 87a3db1). The model bench reads both taps from the ladder at
each corner, and the sets in tests/cases carry the taps bench's figures.

**Taps bench without a converging operating point.** The first taps bench
took a plain .op of the whole analog top. At ff_n40C_1v89 gmin stepping had
not converged after five minutes, because the mmd's dynamic and keeper nodes
have no unique operating point with the ring at rest. A run from zero (uic)
settled at ff -40 C, but at ff 125 C it took over six minutes even from an
operating point. The bench now holds the mmd at its fitted state with .ic
through the operating point of a 2 ps transient, as the loop decks do, and
reads each tap at time 0 (0.7 to 2.0 core-minutes a corner in the CI run of
f7f4f0a).

1.5 DTC
-------

**Last stage lighter than the others.** Stage 7 drove the output buffer, a
lighter load than a stage, and the INL was 2 LSB. An idle stage 8 and a
three-inverter restoring chain brought it to about 0.2 LSB at tt.

**Coupling through the bias line.** Each stage kicks the shared bias line as
it fires, which moved the carries by up to 0.65 LSB with 1 pF of hold. The hold
is 16 pF, which gives 0.30 LSB at ff -40 °C.

**MIM loads spread too far over corners.** With MIM units the span moved by a
factor of 1.9 between ss and ff at -40 °C and fell to 2.09 ns at ff, because
the MIM capacitance and the bias current move the same way. Switched MOS-gate
loads are used, whose oxide and current offset each other, for ±10 %.

**Kit binning faults.** nfet w=4 nf=4 at L = 0.15 µm and pfet w=3.36 nf=8 fail
the model's parameter check at ss. The four-unit groups are built as two nf=2
devices.

**Exploration runs with other simulator settings.** Runs without
``ngbehavior=hsa``, which the sign-off runs set for this kit, gave spans about
10 % off. Every recorded figure comes from runs with the sign-off settings.

1.6 Ring, v2i and output buffers
--------------------------------

**Top band short at ss 125 °C.** The plain pfet_01v8 has a threshold of
0.91 V at tt and 1.05 V at ss -40 °C, which leaves no headroom under a starving
device at 1.71 V, and the ring topped out near 890 MHz. Every PMOS in the
signal path is pfet_01v8_lvt, at L = 0.35 µm for D and F.

**Auxiliary inverter too heavy.** A at L = 1 µm added 21 fF of gate to each node
and cost about 15 % of the top frequency. A is now of minimum width at
L = 0.5 and 0.6 µm, which keeps its 1/16 ratio.

**Fine range collapsed in the first v2i.** The control follower's drain sat at
0.45 V at ss 125 °C and the fine range fell to 11 %. The control current is
folded through its own PMOS diode.

**Operating point with start high.** The operating point does not converge
with start high, and ngspice's transient fallback leaves the floor filter
unsettled. Benches hold start low through the operating point and pulse it
in the transient, and the tuning command fails on a transient operating point.

**Systematic phase error on ph0 and ph4.** Switching the starving gates of n0
and n4 alone for start gave 4.4 degrees of error. Every node goes through an
identical pass gate (1.8 degrees), which also raised every band by 6 to 13 %
at tt.

**Slow tuning bench.** With 1 pF on vbp and vbn the starving bias settled in
about 10 ns and one run per band took 7.7 minutes a corner. The decoupling was
removed and all bands are swept in one transient after 20 ns of bias settling.

**Control-language redirections.** ``<`` and ``>`` redirect in ngspice control
lines, so the startup deck uses ``lt`` and ``gt``.

**Timestep too small at ss.** trap failed at ss 125 °C and gear fixed it there
but failed at ss -40 °C. The vctrl step of the tuning bench is ramped over 1 ns.

**Mode-2 without start.** Started from 11001100 with no start pulse, the ring
stays in Mode-2 with A at 1/16 of D, with or without mismatch. A at 1/8 removes
Mode-2 but latches the ring at ss 125 °C on band 15 and slows Mode-3 by 12 %,
so A stays at 1/16 and start must be asserted at every power-up and before
every band search. Started from 10101010 without start the ring latches static
(``free_mode`` figures of the startup bench). This is open.

**Slowest band above 500 MHz at ff -40 °C.** With a 50 µA floor in the v2i the
slowest band of the first-cut ring stopped at 553 MHz at ff_n40C_1v89, and
reading the bands at the comparators' own trip points moved it to 556.6 MHz.
The floor current was lowered to 36 µA and the control resistor to 7.2 kΩ,
which brought it to 425.4 MHz and kept the fastest band at 899.6 MHz at
ss_125C_1v71 (tuning bench at 99f1380). The same change nearly doubled the
tuning slope near 666.67 MHz, from 207 to 388 MHz/V at tt.

**Start-up window too short for the slower slowest band.** After the v2i
change the slowest band at ss_125C_1v71 ran near 250 MHz in one mismatch
sample (sample 19), and the start-up deck's 36 ns run left no second rising
edge of n0 after its 28 ns settling time, so the case printed mode 0 although
every node stepped 45 degrees apart (CI run of 585c615). The deck runs 40 ns.

**Tuning rows read outside the usable window.** The tuning bench read every
band at 0.5 and 1.2 V, while the window comparators trip at ladder taps of vdd
(0.475 and 1.140 V at 1.71 V). The bench now reads at 5/18 and 12/18 of the
corner's vdd, which moved the fastest band at ss_125C_1v71 from 924.7 to
915.2 MHz before the v2i change.

**Ring bench with no figure.** The first ring deck did not save v(vdd), so the
half-supply level of its measures was undefined and none of them found an
edge. The deck saves v(vdd).

**Floating starving gates at ss -40 °C.** After a start pulse the phases of
the ring settle with a time constant near 19 ns at ss_n40C_1v71, against under
20 ns to 0.15 degree at the other corners. Each node's NMOS starving gate is
fed through a pass gate whose two devices are both below threshold there, so
the gate drifts by up to 40 mV over 60 ns. The start-up bench reads the phase
spacing over a longer run where this shows. The fix belongs to the bias path
and is open.

**Start-up mode judged too early.** Judging the mode at 15 and 11 ns to save
run time gave mode 0 in mismatch samples at ss -40 °C that settled into Mode 3
by 22 ns. The judging times are back at 28 and 18 ns.

**Band measure too short.** An 8 ns measuring run missed a slow first band at
ss -40 °C, so no band near 800 MHz was chosen for the spacing. It is 10 ns.

**Spacing check beating with the step grid.** At 125 °C the steady phases failed
the spacing run's 0.25 degree steadiness check, because the buffered edges got
one or two time points each at a 20 ps step and the edge-time error beat with
the grid (0.2 to 0.4 degrees of periodic error, ff_125C_1v89 sample 13). The
spacing run steps at 10 ps, where the same sample spreads 0.02 degrees.

**Spacing read before the phases settled.** With the 0.25 degree check as the
stop rule, ss -40 °C readings stopped up to 0.9 degrees short of their settled
value, since the starving gates settle with about 23 ns there. The spacing run
goes on in 4 ns stretches until the reading moves by 0.05 degrees or less, and
the 0.25 degree check still voids a run that drifts at its last stretch.

**Pauses that turned a band guess.** Pausing the start-up cases to judge them
early shifted later edges by up to 0.2 ps, which turned the first band guess of
ss -40 °C sample 7 from 3 to 2. The case that gives the band 0 frequency and
the band measure run without pauses.

**Operating point of two ff -40 °C samples.** In the first start-up case every
ring node is held at mid-rail, so the first inverter of the tap buffer on n0
sits near its trip point. Mismatch left clk at 1.40 and 1.66 V in samples 5 and
14 at ff_n40C_1v89, against vdd in the other 18. Clocked at that level, the
first mmd cell's toggle loop, with its odd number of inversions, sits in its
high-gain region, and the second cell's dynamic nodes are held only by leakage
and rshunt. Gmin and source stepping found no solution, and the transient
operating point did not end. The deck now starts clk at vdd, the tap buffer's
own level whenever n0 is above its trip. Both samples then converge in 2 to
3 s and print mode 3 in every case (startup bench, ff_n40C_1v89, e6577c0).

**Lag behind two mirror stages.** The drawn v2i sums the floor and control
currents in the vbn diode behind PMOS mirrors with 1:8 line diodes, which gave
a lag of 9.8 ns at the low window end and 5.3 ns at the high end at tt. Sinking
both currents straight into the vbp diode gave 2.48 and 1.44 ns, 1:2 line
diodes 2.04 and 1.09 ns, and 4 µm pass gates in the ring 1.30 and 0.75 ns
(bias design bench, tools/bias_design.py, step netlists of 10276a1). These
steps are not in the top yet.

**Slow vctrl gate.** A 128/1 control device put about 1 pF on vctrl, and with
the 8.8 kΩ source of the sweep the ring table read slopes up to 1871 MHz/V
that were not settled. A 64/0.5 device removes the error but lowers the slope
at the bottom of the window, so the gain ratio across the window became 2.65
at tt against 1.8. This is open.

**Low-end slope at ss -40 °C.** The control device is in weak inversion at the
0.476 V low trip, and the gain ratio of the redesigned path reaches 16.5 at
ss_n40C_1v71. This is open.

**Redesigned path at ss 125 °C.** With the redesign the tuning bench stopped on
band 12 at the low trip, where the ring gave one rising edge, or did not end
in 30 minutes. This is open.

**Native control device under the line diode.** A native control device
(nfet_03v3_nvt) needs only about 0.25 V of Vgs, so its source follows vctrl to
about 0.9 V at the window's top and its drain needs about 1.0 V. Sinking
straight from the vbp diode, whose gate sits at 0.56 to 0.61 V at ss -40 °C,
it left saturation in the upper half of the window, and DC sweeps of the v2i
alone (design decks, not a committed bench) gave a line-current slope at the top of 0.07 of that at the bottom at tt and
0.05 at ss_n40C_1v71. The native device now sinks from a wide PMOS diode of its
own, whose copy feeds the vbn diode (second attempt in doc/bias.rst).

**Ring slope falling with its current.** With the control current linear in
vctrl over the window, the ring's own df/dI falls by about 2 from the window's
low end to its top at tt, so the slope ratio moved from 2.65 to 2.44 at tt and
from 16.5 to 2.68 at ss_n40C_1v71 but stayed above 1.8. A second control
device of regular Vt, which adds slope from mid-window up, brought it to 2.14
at tt and to 1.81 to 2.37 over the five corners. This is open.

**Sweep windows of a slower ring.** The design bench sizes its read windows
from the model bench's period guess for the drawn ring. With v2i_assist at
ss_n40C_1v71 band 15 ran near 270 MHz, a window held one period, and the run
stopped. The bench now takes a factor on the guess (``--period-scale``), and
the second attempt's runs away from tt use 1.5.

**Tuning bench on the second attempt.** With v2i_assist in place of the drawn
v2i the tuning bench passed its three rows at tt but stopped at ss_n40C_1v71 on
band 4 and at ss_125C_1v71 on band 11, each with one rising edge at the low
trip. Its read window holds two edges only within 15 % of a period estimate
made for the drawn ring, and the redesign runs up to 21 % slower there. This
is open.

**Lag read near one ring period.** On synthetic rings, ``runs.step_lag`` reads
a first-order lag of 0.5 ns as 0.62 ns at 1 GHz, 0.88 ns at 700 MHz and
1.53 ns at 400 MHz, because its first period after the step begins after the
step and is read at its midpoint. Lags near 1 ns on band 8 are therefore upper
bounds. This is open.

**Short low-end lag run.** With a lag near 1 ns the high end asks for 5 to
10 ns, and the low end's first run of twice that held fewer than eight periods
in a quarter at a slow band, so ``runs.ring_lag`` stopped. The low end's first
run is now at least 20 ns. At tt and ss_n40C_1v71 the drawn design's high end
asks for 10 ns or more, so its runs there are as they were, and
``runs.ring_lag`` of da0780a on the drawn design at tt read 9.81 and 5.26 ns
with a low-end run of 80 ns, as the fitted set has them.

**Tuning bench paused at every point.** The tuning bench was changed to pause
the run at each point, step the band and vctrl, and size the point's read from
the period of the first two edges of n0. It read ss_125C_1v71 and ff_n40C_1v89
as before, but in the CI run of add679a it stopped at tt_027C_1v80: at band 8
on the low trip ngspice reported "Too many iterations without convergence" at
a pause, and the read found one rising edge. The bench is back on its period
estimate, and its tests on slower and faster rings are listed misses.

1.7 Loop bench
--------------

**Lag run of a slow channel.** At 533.33 MHz on b1954f1 the lag run stopped
with too few ring cycles ahead of the step, because the 16 ns between the
start of the reading and the step held seven whole periods where the fit needs
eight. Below 625 MHz the step now comes ten ring periods after the reading
starts (f3be7a6).

**Relative folder of the reltol repeat.** ``make loop-reltol`` passes a
relative folder, and the repeated decks, which run inside it, could not reach
its header. The folder is resolved first (6bede34).

**One Icarus simulation per ngspice run.** A second d_cosim instance stopped the
run, so the behavioural divider of the settling run and the modulator share
one top.

**False divider edge at time zero.** The behavioural divider started high, which
put the PFD one edge out of step. It starts low.

**Operating point of the whole top.** The mmd's dynamic nodes float, and
ngspice's transient fallback left the v2i filter unsettled, so the ring ran at
224 MHz in place of 667 MHz. Every loop deck sets rshunt = 1e10, which
converges in 5 s.

**Modulator file missing from the transistor deck.** The transistor run first
started without its compiled modulator, and ngspice only printed "Unable to
open". The bench compiles the file itself and treats that message as a
failure.

**Pump enabled inside the judged cycles.** The pump was held off for two
reference cycles to hide a false first PFD pulse, and after cp_en rose it sank
about 4 µA for 150 ns. vctrl fell 62 mV and the phase error ran from -307 to
+1013 ps. The pump is now on from the operating point, the PFD reset is held
through the operating point by an initial condition, and the first reference
edge, which meets the modulator's reset code, is placed by the code-0 delay
measured in the settling run.

**Reference ramps offset from their edges.** Edges were placed at the start of
each ramp but measured at mid-swing, 50 ps apart. The ramps are centred on the
edge times.

**Settling run too short after the ring moved.** When the ring's revision put
666.67 MHz at 0.918 V on band 8, against the 0.85 V preset, pull-in overshot
and 100 reference cycles did not settle. The run is 160 cycles.

**DTC fit stopped before the last delayed edge.** The fit ran 6 ns past its
last reference edge, and at ss -40 °C the code-255 delay of the DTC with its
clock buffer is longer than that, so the CI run stopped the loop bench there
with "fewer than four reference edges". The fit now runs half a reference
period past its last edge.

**Snapshot operating point at 125 °C.** With the ring at rest the mmd input is
held high, so its dynamic and keeper nodes have no unique operating point, and
gmin and source stepping failed on the whole top at ss_125C_1v71 and
ff_125C_1v89. The singular-matrix warnings at the window comparator and the
reference buffer came from that diverged solution. The divider fit now saves
every mmd node in a high input phase, and the open-top deck holds them with
initial conditions through the operating point.

**Top faster than the fitted ring at ss -40 °C.** After start falls, the start
gates of n0 and n4 settle for about 60 ns at ss -40 °C, so the ring was still
speeding up when the fit points (38 to 50 ns) and the snapshot (from 44 ns)
were taken, and the top ran 0.25 % above the fitted ring. One settled point of
the top at the crossing now scales the fitted curve (1.00256 there), and the
snapshot starts at 80 ns.

**First snapshot cycle not counted.** After the snapshot moved to 80 ns a
divider edge could fall before the first saved VCO edge. That edge is dropped
and the snapshot runs three divider cycles.

**DTC fit slower than the loop's DTC.** With nothing else switching, ngspice
took long steps on the DTC's ramp. The code-0 delay at ss 125 °C was 3033.6,
2989.7 and 2961.3 ps at 50, 30 and 10 ps step limits, against 2966 ps in the
settling run. The fit runs at a 10 ps step.

**reltol of the loop decks.** The loop decks set reltol = 1e-3 after the
header's 1e-4, and ngspice keeps the last value, so they run at 1e-3. This is
recorded in the loop datasheet section.

**Three interpolations of one ring.** The crossing, the settling run's
behavioural ring and the model each interpolated the same ring points in their
own way, and disagreed by up to 1500 ppm, which the open top then showed as a
frequency offset. One cubic now serves all three. At ss_n40C_1v71 1110 ppm
remains, from the ring's slow speed-up after start.

**Transistor run on a drifting ring.** The snapshot took the top's state 80 ns
after a start from the operating point, while the ring inside the top still
sped up by about 25 ppm/ns at ss_n40C_1v71, so the transistor run drifted away
from the model's settled ring and model_error_pct read 43.6 % there (CI run of
d263abe). The snapshot now starts from the final state of the top run, 90 ns
into a running ring, and gave 18.7 % at that corner in a design run (1bf6f83).

**Open top at another truncation tolerance.** The transistor run's ring ran
457 ppm (tt) to 881 ppm (ss_125C_1v71) faster over its lead-in than the
snapshot that the model starts from. Every node of the top's first time point
agreed with the snapshot within 0.4 mV, so no state was lost. The open-top
runs hold no XSPICE device and ran at ngspice's default trtol of 7, while the
transistor run, which holds the logic, runs at trtol 1. The same snapshot deck
gave 666.860 MHz at trtol 7 and 667.338 MHz at trtol 1 at tt. The top run and
the snapshot now run at trtol 1, and model_error_pct fell from 19.8 to 3.0 %
at tt and from 18.7 to 6.7 % at ss_n40C_1v71 (design runs at d88b914).

**Divider parameters that never reached the settling run.** The settling run
set its divider model's parameters with hierarchical ``iverilog -P`` names,
which iverilog ignores without a warning, so the divider always ran with a
200 ps delay and a first cycle of 13, on the 10 + 2/3 channel too. The
parameters now pass through the settling logic's own top-level parameters.

**Pump kick at the settling run's start.** Enabling the pump 4 ns before the
third reference edge kicked vctrl down by about 50 mV at tt, and the run spent
most of its 150 cycles recovering. The settling run now starts at the fitted
lock point with the pump on from the operating point and every reference edge
placed in lock, and judges 30 cycles after 15.

1.8 Control logic
-----------------

**cal_fail never fired.** The calibration case that cannot succeed held the
gain one code inside its clamp, because each update dithers a clamped gain
off the clamp, so the 4096-cycle count never completed. cal_fail now counts
cycles within one code of either end.

**Reference phase jump not flagged.** A 5 ns jump of the reference did not
change the divider count of a window, so the lock detector held.
In lock the detector now also requires one divider edge between every pair of
reference edges, and the jump is flagged after 6 cycles.

**Arbiter offset blinded LMS.** The raw threshold lies up to ±85 ps (3 sigma at
ss_n40C_1v71) from the pump's balance point, so one sign came at every residue
and LMS stalled (spur_701 -12.9 to -19.8 dBc). A 7-bit trim on the arbiter is
now servoed by the counted sign, and the model gives -45 to -72 dBc at every
grade on the fitted sets.

1.9 Loop model
--------------

**Gain load and reload out of step with the logic.** The sampled run's DTC
codes differed from the RTL's around a gain load and a reload. It now loads
the gain on the first edge, as the logic does, and keeps the held gain for
the reload edge's own code.

**vctrl beyond the rails.** The sampled run let vctrl leave the supply on
channels that the band could not reach. vctrl is held within the rails as the
plant holds it, and a channel that no band reaches is printed as an unreached
figure.

**End band of the gain clamp.** The model counted a gain at its clamp only when
equal to the end code, while the logic counts one code inside it. Both use the
one-code end band.

**Arbiter spread puts LMS in its dead zone.** The model bench's 20-sample
arbiter runs spread the sign threshold by 9 to 27 ps (one sigma, worst sample
20 to 66 ps). Taken at three sigma both ways, sign-sign LMS stalls 2 to 10 %
off its gain and spur_701 reaches -13 to -19 dBc. The fix is in the circuit,
an arbiter and pump whose random offset stays under about 12 ps at three
sigma, and is open.

**Bias noise above its budget.** The fitted bias noise puts 160 to 450 nV/√Hz
on the ring's control between 1 and 30 MHz, 17 to 29 ps of jitter. It is more
than the floor filter leaves of the bias block, so it seems to come from the
floor mirror devices after the filter and the control path. It has not been
split by device and is open.

**Bandwidth below 1 MHz on the slowest bands.** On band 15 at ratio 11 at
ff_125C_1v89 the pump code of the logic's rule gave 0.73 MHz and 46.4 degrees.
The rule needs revising against the fitted Kvco, which is open.

**Bandwidth collapse at the bottom of the window.** The v2i change that met
range_low (99f1380) made the tuning slope steep near the top of the window
(512 MHz/V at 666.67 MHz at tt) and flat near its bottom. Band search then
left 533.33 MHz on band 6 at vctrl 0.509 V, where the slope is low, and the
logic's two-point count, taken between the ladder taps, chose the lowest pump
code. The model gave 0.224 MHz and 24.2 degrees there (model run at f6d252e,
tt). The pump code has to follow the local slope, or the v2i's curvature has
to come down, and this is open.

**Pump code blind to the slope away from the taps.** The rule of one row of
limits on the count difference D chose icp 0 on band 5 at 533.33 MHz at
ss_n40C_1v71, where vctrl locks at 0.576 V and the slope is lower than
between the taps, which gave 0.843 MHz. It chose icp 1 at 0.76 V on the same
band at ratio 12, with the slope near its peak and an 18 ns lag, which gave
43.3 degrees. At the same D, points near the taps need less current than
points far from them, so no single row fits every corner. Rows of limits
chosen by the lower count's offset from 256 held both rows at three corners
of the fitted sets, but at ss_n40C_1v71 they halved the bandwidth and raised
the jitter from 36.7 to 54.2 ps, so the logic keeps the one-row rule
(doc/logic.rst, section 1.6). At ss_n40C_1v71 the 18 to 21 ns lag at the
bottom of the window leaves no pump code that gives both 1 MHz and 50
degrees, which stays open with the bias path.

**Arbiter sweep too narrow.** One ss_125C_1v71 sample of the model bench never
changed sign over -25.3 to 40.7 ps. The sweep spans ±58 ps.

**Ring table read before the v2i settled.** The sweep read 0.35 V 6 ns after
1.2 V, and a switch from band 15 back to band 0 read 0.3 % low, which gave a
falling slope at the bottom of the window and 0.224 MHz and 24.2 degrees at tt.
The sweep now ascends in vctrl, waits for the measured lag and tail, and fails
on a fall or a repeat difference over 0.5 %.

**Lag run upset by start-up drift.** The first lag run failed its settling
check at ss_n40C_1v71, where the ring's frequency still drifted by 0.2 MHz/ns
with a 30 ns tail after start. Each stepped ring now runs beside a held twin,
and the lag is read from the difference.

**Arbiter offsets with numerical scatter.** The up and dn falls of the arbiter
deck come 1.1 to 1.6 ns after the source edge, past the window of short steps,
where ngspice steps 50 to 88 ps. The fall term of each sample then scatters
cycle to cycle (5.2 ps median standard deviation at tt, 10.4 ps at ss -40 °C),
and any change to a sample's deck moves its raw offset by 2 to 5 ps. The window
of short steps must be widened over the falls, which will move the arbiter
figures, so it is open.

**ISF linearity read across a phase slide.** The first kicked run at tt put
the 2q groups after every q group. The ring ran 0.15 % faster than the
table's guess, so by then its phase had slid by 0.07 cycle, and the odd h at
2q was compared with h at q interpolated between phases 0.12 apart on the
ISF's steepest part. The check read 13.5 % against its 10 % gate, with the
2q and q points agreeing within 3 % where the phases matched. Each 2q group
then followed its q group at once, and the same waveforms read 4.7 %. At
ss_n40C_1v71 the check still read 15.7 %, because the ring's period was
settling through the whole run (1331 ps at 13 ns, 1247 ps at 104 ns), so
the phases bunched and slid 0.02 to 0.03 cycle between a q group and its 2q
group. The kick-free copy now runs first, and every kick is placed on its
intended phase of n0's cycle there.

**Device totals read from a component line.** The first fold of the ring's
noise matched every ``onoise`` line of a device, its components included, so
each device's total was overwritten by its last component (rs) and the white
noise came out about 300 times low. The reader now takes the device's own
line and its ``1overf`` line only.

**Pass-gate noise counted at every harmonic.** With the white densities at
1 MHz, the pass gates that feed the starving gates gave 81 % of the ring's
white noise at tt (346 Hz²/Hz). Their channel noise is filtered by the
starving gates, so the fold takes the white density at the carrier for all
but the mean of the ISF, which gave 102 Hz²/Hz at tt.

**Hot sweep planned from the cold one.** Planning the 125 °C ring sweep from
the periods of the corner's own sweep failed at ss_n40C_1v71, where the ring
ran about 20 % slower at 125 °C and n5 gave one rising edge in a read window.
Each temperature end now reads its own first stretch, and a sweep whose read
holds fewer than 1.5 measured periods is planned again from its own edges and
run once more.

1.10 Power and mismatch benches
-------------------------------

**pfd mismatch deck with a looser step.** At a 25 ps step limit the pump's
balance point moved 3.8 ps, and at 50 ps the sign flip moved one sweep step.
The deck keeps 10 ps, runs 15 cycles in place of 28 and uses KLU, which gave
the same figures about 20 % faster.

**Sweep too narrow under mismatch.** In 5 of 20 samples at tt and 12 of 20 at
ss -40 °C the sign never flipped inside the ±12 ps sweep of the pfd mismatch
deck, so the post stopped and every figure of those samples was lost. The
polarity figures are now printed and only the offset is left out. A wider
sweep is open.

**Window trip read outside its ramp.** The vwin mismatch deck read a low trip
of 0.674 V on the 0.6 to 1.1 V step at ff 125 °C. A trip outside its own ramp
now gives no figure. The plain vwin bench uses the same ramp layout and has the
same exposure.

**Window rows against fixed voltages.** The first mismatch rows of the window
comparators held the trips to 0.5 and 1.2 V, which the high comparator misses
at 1.71 V by design, because its ladder tap is 1.140 V there. The rows now
hold each trip outward from the ladder tap at which the tuning bench reads the
bands.


**Window comparators that loaded the loop filter.** A second cut of the
window comparators (branch vwin, netlist of 9054e7d) sized the input and
latch pairs for offset, placed each reference half a ladder unit beyond the
tap that the tuning rows read, and had each comparator sample vctrl through
one 10 kΩ ladder unit and 4 pF, to keep the larger pairs' kickback off the
filter. Its 20-sample runs met both window rows at five corners (worst
26.3 mV low and 53.0 mV high, sigma 2.8 to 5.7 mV). The two sampling nodes
put 8 pF through 10 kΩ beside the filter's 2 pF C2, which at the loop's 1 to
2 MHz crossover admits about three times the current of C2 and reshapes the
filter that the model fits from the lpf alone. In the CI run of 6d2e9d6,
with that cut in the top and no other circuit changed since the CI run of
91dd453, the loop bench's transistor run at ss_n40C_1v71 corrected with the
wrong sign (vctrl moved -7.2 mV, locked 0), and model_error_pct rose from
7.8 to 34.6 % to 23.1 to 65.0 % at the five corners. The cut was withdrawn
and the first cut is back in the top. A comparator that meets the offset
budget must keep its input charge off vctrl without a capacitive branch on
the filter node, for example a small input pair behind a buffer, or a
sampling node whose series resistance puts its pole well below the loop's
crossover and whose charge is counted in the filter.
