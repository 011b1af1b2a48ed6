.. ============================================================================
.. logic.rst : control logic and its bench
.. ============================================================================

1. Control logic
================

The control logic ``lumphase_ctrl`` (``rtl/``) drives every logic input of
the analog top. It runs in two clock domains. clk_ref, the buffered 50 MHz
reference, clocks the register block, the sequencer with its band search and
pump code, the lock detector and the window monitor. clk_div, the divider
output, clocks the fractional modulator, the DTC gain calibration, the offset
servo of the sign arbiter and a Gray counter of divider cycles. clk_div is still until the ring runs, so every
clk_div register takes its reset without a clock.

The sequencer brings the loop up in a fixed order: bias wait with the floor
filter bypassed, vctrl preset, a start pulse on the ring, band search, pump
code, acquisition, calibration and lock. The arbiter's threshold is then
servoed onto the loop's phase error, and the DTC gain is tracked by an LMS
loop for as long as the channel is fractional. Loss of lock is flagged,
and it restarts the sequence at preset when retraining is enabled. A new
channel always restarts the sequence at preset.

The RTL is SystemVerilog for sky130_fd_sc_hd, one module a file, as listed
below.

==================  ==========================================================
File                Contents
==================  ==========================================================
lumphase_ctrl.sv    top, resets and crossings into clk_ref
registers.sv        bus registers, commit, refusal and status
sequencer.sv        states, band search and the pump counts
pump_rule.sv        pump code from the two ladder-tap counts
lock_detector.sv    divider cycles against reference cycles
window_monitor.sv   vctrl outside the window for 64 cycles
cycle_count.sv      Gray count of divider cycles, synchronised to clk_ref
div_path.sv         clk_div domain: modulator, residue pipeline, gain, trim
modulator.sv        accumulator and noise-shaped DTC code (doc/modulator.rst)
regressor.sv        residue through a fixed model of the loop's error transfer
gain_tracker.sv     LMS update of the DTC gain, and cal_fail
offset_servo.sv     arbiter trim from the counted sign, and trim_fail
gray_counter.sv     Gray counter of divider cycles
synchronizer.sv     two-flop synchroniser
reset_sync.sv       asynchronous assertion, synchronous release
==================  ==========================================================

The Python module ``lumphase/logic_ref.py`` holds bit-exact references of the
band search, the pump-code rule, the regressor, the gain tracker and the
offset servo (``OffsetServo``), and of the whole clk_div domain
(``FractionalPath``). The model runs the loop with
them.

1.1 Ports
---------

The ports of ``lumphase_ctrl`` are listed below.

============  =====  =====  ==================================================
Port          Dir    Width  Function
============  =====  =====  ==================================================
clk_ref       in     1      buffered reference, 50 MHz
clk_div       in     1      buffered divider output
rst_n         in     1      reset, asserted low asynchronously
sel           in     1      bus select
enable        in     1      bus access phase
write         in     1      bus write
addr          in     4      register address
wdata         in     16     write data
rdata         out    16     read data, valid in the access phase
sign          in     1      retimed phase-error sign, 1 when the reference leads
vhi, vlo      in     1      window comparators, sampled on the reference
band          out    4      ring band, 0 fastest
ratio         out    5      divide ratio NINT + carry, to the mmd
dtc_code      out    8      DTC code, 0 on an integer channel
trim          out    7      arbiter trim, 64 at mid-code; changes on the
                            falling edge of clk_div
icp           out    2      pump current 25, 50, 75 or 100 µA for 0 to 3
cp_en         out    1      pump enable
preset        out    1      vctrl to a ladder tap
preset_hi     out    1      upper tap (1.05 V at 1.8 V) while preset is high,
                            else the lower tap (0.85 V); the analog top's pin
                            of the same name
start         out    1      ring held at its start state while high
fast          out    1      floor filter bypass during the bias wait
bias_en_n     out    1      bias off while high
lock          out    1      loop locked and calibrated
irq           out    1      an enabled status flag is set
============  =====  =====  ==================================================

Every output to the analog top comes from a register, so the analog blocks
see no decoding glitch. In reset, band is 8, icp is 1, preset and start are
high, bias_en_n is high, ratio is the reset NINT (13), trim is 64, and every
other output is low, with or without clk_div.

1.2 Bus
-------

The bus is synchronous to clk_ref. A transfer takes a setup cycle (sel high,
enable low) and an access cycle (sel and enable high). A write takes effect on
the clk_ref edge that ends the access cycle. Read data is registered at the
end of the setup cycle and holds through the access cycle.

1.3 Registers
-------------

The register map is given below. RW fields read back what was written, W1C
bits are cleared by writing 1, and RO fields ignore writes.

=====  =========  =======  ======  ======  =====================================
Addr   Register   Bits     Reset   Access  Function
=====  =========  =======  ======  ======  =====================================
0x0    CTRL       0        0       RW      ENABLE: run the sequence; 0 stops it
                                           and turns the bias off
\                 1        0       W       COMMIT: apply NINT, FRAC_NUM,
                                           FRAC_DEN, DTC_GAIN and LMS_MU (reads 0)
\                 2        0       RW      RETRAIN: restart at preset on loss
                                           of lock
\                 3        1       RW      CAL_EN: track the DTC gain in
                                           fractional mode
\                 4        0       RW      BAND_MANUAL: use BAND[3:0], no search
\                 5        0       RW      ICP_MANUAL: use ICP[1:0], no count
\                 6        0       RW      TRIM_MANUAL: offset servo off, the
                                           trim holds the value last set
\                 12:8     0       RW      IRQ_EN for LOST, ALARM, CAL_FAIL,
                                           REFUSED, TRIM_FAIL
0x1    NINT       4:0      13      RW      integer ratio, 10 to 16
0x2    FRAC_NUM   15:0     1       RW      numerator, below FRAC_DEN; 0 is
                                           integer mode
0x3    FRAC_DEN   15:0     3       RW      modulus, 1 to 65535
0x4    BAND       3:0      8       RW      band for BAND_MANUAL
\                 11:8     8       RO      band in use
0x5    ICP        1:0      1       RW      pump code for ICP_MANUAL
\                 9:8      1       RO      pump code in use
0x6    DTC_GAIN   11:0     1958    RW      starting gain, codes per VCO period,
                                           unsigned 8.4 (1958 is 122.375)
0x7    LMS_MU     2:0      2       RW      step: the gain moves by
                                           2^-(MU+2) codes per period of x
\                 6:4      6       RW      S: the servo steps the trim at a
                                           count of ±2^S
0x8    LOCK_CFG   1:0      1       RW      lock window of 32 << LOCK_CFG
                                           reference cycles (64)
0x9    STATUS     0        0       RO      LOCK
\                 1        0       W1C     LOST: lock was lost
\                 2        0       W1C     ALARM: vctrl outside the window for
                                           64 cycles
\                 3        0       RO      CAL_FAIL: gain held at an end
\                 4        0       W1C     REFUSED: a commit was refused
\                 5        0       RO      BUSY: a commit is being applied
\                 6, 7     0       RO      vhi, vlo after their synchronisers
\                 11:8     0       RO      sequencer state (section 1.4)
\                 12       0       RO      TRIM_FAIL: trim held at 0 or 127
0xA    GAIN       11:0     1958    RO      tracked gain, 8.4; the applied
                                           DTC_GAIN while clk_div is held
0xB    KVCO       9:0      0       RO      count difference between the ladder
                                           taps at the last pump measure
0xC    TRIM       6:0      64      RW      write: sets the trim, with the servo
                                           on or off; read: the trim in use
=====  =========  =======  ======  ======  =====================================

A commit with NINT outside 10 to 16, FRAC_DEN of 0 or FRAC_NUM of FRAC_DEN or
more is refused as a whole. REFUSED is set, nothing is applied, and NINT,
FRAC_NUM, FRAC_DEN, DTC_GAIN and LMS_MU read back the setting still in use.
The sequence is not disturbed, so a refusal in lock keeps the lock.

A valid commit that changes NINT, FRAC_NUM or FRAC_DEN is staged, the
sequencer holds the clk_div domain in reset, and the staged setting is applied
one clk_ref cycle after the hold has reached it. The sequence then restarts at
preset whether RETRAIN is set or not, because one band reaches only about 11 %
either way from the preset. The accumulator starts from zero with the new
setting. A commit that leaves NINT, FRAC_NUM and FRAC_DEN as they are
reloads the gain tracker and the servo's S from DTC_GAIN and LMS_MU without
a restart. A second
commit waits until the first has been applied and 15 more cycles have passed.
Band search and the lock detector use only the applied setting.

1.4 Sequencer
-------------

The states and their lengths in reference cycles are given below. The
outputs are registered, so each takes the value of a state one cycle after
the state is entered.

=========  ====  ==================  =========================================
State      Code  Length              Outputs and exit
=========  ====  ==================  =========================================
OFF        0     until ENABLE        bias_en_n, start and preset high
BIAS       1     2500 (50 µs)        fast, start and preset high
PRESET     2     512                 start and preset high; held at its start
                                     while a channel commit is applied
RING       3     16                  preset high; clk_div domain released
SEARCH     4     5 × 265             preset high; four trials and a neighbour,
                                     each 8 cycles to settle and 256 counted
PUMP       5     2 × 769             preset high; preset_hi high for the
                                     first count; 512 cycles to settle and
                                     256 counted
ACQUIRE    6     to lock, 16384 at   cp_en high; with RETRAIN a timeout
                 most with RETRAIN   restarts at PRESET
CALIBRATE  7     4096 + 8192         cp_en high; offset servo alone, then
                                     gain tracked beside it
LOCKED     8     —                   cp_en and lock high, trim and gain
                                     tracked
=========  ====  ==================  =========================================

With BAND_MANUAL set, SEARCH is skipped and the band is taken from BAND at the
end of RING. With ICP_MANUAL set, PUMP is skipped in the same way. In integer
mode, or with CAL_EN clear, ACQUIRE goes straight to LOCKED, where the
offset servo runs alone. In CALIBRATE and
LOCKED a lock detector miss or a window alarm sets LOST and goes to PRESET
with RETRAIN set, or to ACQUIRE on the same band and pump code without it.

1.5 Band search
---------------

Each count holds vctrl at the lower ladder tap and counts divider cycles over
256 reference cycles, after 8 cycles for the band to settle. The modulator
runs the applied channel during the counts, so a ring on target gives 256
whatever the channel. A count above 256 means the ring is still fast, and the
trial's bit (more bank capacitance) is kept. The trials run from band 8 down
the bits. After the fourth trial, the band counted last and its neighbour on
the other side of the target are compared, and the one whose count is nearer
256 is chosen (the faster on a tie). A last trial of band 15 that is still
fast needs no fifth count. The residual is therefore at most half a band step.

1.6 Pump code
-------------

On the chosen band, the divider is counted once with vctrl at the upper tap
(preset and preset_hi high) and once at the lower tap (preset_hi low), in
that order so that acquisition starts from the lower tap. Both taps are on
the filter's ladder in the analog top, 11.0 % of vdd apart (0.197 V at
1.8 V, taps bench; pump and filter datasheet, section 4.3). The difference D
of the two counts is proportional to Kvco/N over that span, and the
unity-gain frequency is close to (icp + 1)·D·34.6 kHz with the nominal
filter (Icp·R·Kvco/(2πN), Icp·R being a share of vdd like the taps). The
rule aims at 2 MHz, that is (icp + 1)·D near 57.7, with the limits at the
geometric means of adjacent codes rounded to the nearest count.

=============  =========
Difference D   icp[1:0]
=============  =========
below 17       3 (100 µA)
17 to 23       2 (75 µA)
24 to 40       1 (50 µA)
41 and more    0 (25 µA)
=============  =========

``rtl/pump_rule.sv`` and ``lumphase.logic_ref.pump_code`` hold the same
table, and a pytest test compares them over every lower count with D from
-8 to 95.

The ring's slope is not the same everywhere in the window. It is greatest
near the taps and falls towards both thresholds, by up to 7 times on one
band at ss_n40C_1v71, so D does not give the slope where the loop locks.
``python3 tools/pump_window.py`` computes the bandwidth and phase margin of
the rule over the five fitted sets with the lag that each carries
(doc/model.rst, section 9.7). On the sets of tests/cases, with the taps
that the taps bench read on the analog top, this rule gives 1.06 to
3.08 MHz and a phase margin of 43.3 to 48.4° (pump_window at f18c92b), so
the phase margin misses at every corner.

A rule with one row of limits for each range of the lower count's offset
from 256 was tried as the third recorded attempt (``--rows-by-offset``),
with the model's taps of 8/17 and 1.05/1.8 of vdd. It held 50° at four
corners there, but it gave icp 0 near the taps at ss_n40C_1v71 and halved
the bandwidth there. The jitter at that corner rose from 36.7 to 54.2 ps,
the worst figure of the jitter row, and tt_027C_1v80 got a 0.993 MHz case.
On the top's taps it holds 50° at two corners. That rule is therefore not in
the logic. The phase margin row stays open until the bias path's lag and
slope spread come down.

Two counts at fixed taps cannot choose well everywhere. Near the bottom of
the window the ring's slope at the locked vctrl depends on the corner in a
way that the taps do not see. At tt_027C_1v80 band 3 at 666.67 MHz locks at
0.534 V with D = 37 and needs icp 1, while at ff_125C_1v89 points with the
same offset and D = 27 to 31 need icp 0. The next step is a count pair about
the settled vctrl. After ACQUIRE the pump would be held off, the divider
counted, vctrl stepped by a known charge from the pump and the divider
counted again, so that the difference measures Kvco/N where the loop runs.
That needs a timed pump pulse in the sequencer and the filter's capacitance
in the charge, whose spread (0.74 to 1.35) would enter the estimate. It is
not built.

1.7 Gain calibration
--------------------

The gain G, in DTC codes per VCO period, is tracked by

    G ← G − μ·s·x

with s = +1 when the sign input is 1 (the reference leads) and −1 otherwise.
The regressor x is the residue r less one half, passed through a fixed
sampled model of the loop's error transfer, a type-2 loop with a
proportional gain of 1/4 and an integral gain of 1/64 per reference cycle:

    x(k) = u(k) − θ(k),  u(k) = r(k) − 1/2
    S(k + 1) = S(k) + x(k)
    θ(k + 1) = θ(k) + x(k)/4 + S(k + 1)/64

The shifts round towards minus infinity. Where the residue pattern is fast
(666.67 and 533.33 MHz), x follows r − r̄. Where the loop follows the pattern
(the 50-cycle ramp of 701 MHz), x follows the high-passed transient that the
PFD sees, so an arbiter offset of a few ps leaves no false equilibrium. The
double zero at DC removes the mean residue, and the exact integrator S holds
the mean of x at zero over every periodic pattern. x, θ and S are 19, 18 and
20 bits, at least twice the largest values of a sweep over every modulus up
to 256 and a sample of larger ones.

The table gives the pipeline around reference edge k. The code registered at
divider edge k − 1 serves reference edge k, and its sign arrives half a
reference period later.

================  ============================================================
Divider edge      Registered
================  ============================================================
k − 2             carry and residue r(k)
k − 1             code G·(1 − r(k)); r(k) into the residue pipeline
k                 r(k) one stage on
k + 1             x(k) from r(k); the sign input, sign(k), sampled
k + 2             G moved by sign(k) and x(k)
================  ============================================================

The sign is sampled by one flip-flop half a reference period after it changes,
and only that flip-flop sees the asynchronous input. G is held with 25
fraction bits (33 bits, 0 to 255.99 codes), and the modulator takes its top
12 bits. μ·x moves G by x·2^-(LMS_MU+2) codes, that is 0.0625 codes for a
full period of x at the reset LMS_MU. Tracking runs in LOCKED and in
CALIBRATE after its first 4096 cycles (section 1.8),
and never in integer mode (FRAC_NUM = 0), so a static sign offset there moves
nothing. Each restart and each gain-only commit loads G from DTC_GAIN. In
integer mode the modulator is given a gain of 0, so the DTC code is 0 and
an integer channel carries none of the DTC's delay and noise.

CAL_FAIL is set when G stays within one code of either end (integer part 0 or
255) for 4096 updates in a row. The end is a band of one code, because the
updates dither a gain held at its clamp off the clamp. CAL_FAIL is a status
flag only, and the loop stays locked.

1.8 Offset servo
----------------

The arbiter decides sign = 1 when the phase error at the PFD exceeds its
threshold. Its raw threshold lies up to tens of ps from the pump's balance
point, where the loop holds the mean error, and LMS sees nothing while one
sign comes at every residue. The trim output moves the threshold. Code c
puts c unit loads on the arbiter's up side and 127 − c on its dn side, so a
higher code raises the threshold. The servo counts the same retimed sign
that LMS uses, on the same divider edge (k + 2 in the table of section 1.7),
+1 for sign = 1 and −1 for sign = 0. At a count of +2^S the next trim is one
code up, at −2^S one code down, held between 0 and 127, and the count
clears. The trim output takes the next trim on the falling edge of clk_div,
half a divider period from the arbiter's decision at the rising edge, so a
load never switches during a decision. The threshold settles at the median
of the loop's phase error and then dithers by one code.

The servo runs in CALIBRATE and LOCKED unless TRIM_MANUAL is set, in
integer mode too, so that the trim follows temperature. CALIBRATE runs it
alone for its first 4096 reference cycles, which is 64 steps at S = 6 with a
sign that never changes, half the trim's range, and then LMS beside it. The
regressor has zero mean, so the two loops do not pull against each other.
The trim is kept through loss of lock and through a restart. Only reset or
a TRIM write sets it, and a write also clears the count and TRIM_FAIL.

TRIM_FAIL is set when the next trim stays at 0 or 127 for 4096 servo edges
in a row, which means that the raw offset lies outside the trim's range. It
stays set until reset or a TRIM write. It is a status flag only, and the
loop stays locked.

1.9 Lock detector and window monitor
------------------------------------

The lock detector counts divider cycles over windows of 32 << LOCK_CFG
reference cycles (64 at reset). Lock is taken after four windows in a row in
which the count equals the window exactly and neither vhi nor vlo was seen.
In lock, a window whose count misses is a loss of lock. So is a reference
cycle that does not see exactly one divider cycle, because each divider edge
falls a DTC delay after its clk_ref edge, and a phase error that moves it
across clk_ref would otherwise be pulled back within the window and leave the
count exact. A slip sets LOST within 8 reference cycles, and a frequency
error within one window and 8 cycles.

The window monitor runs in CALIBRATE and LOCKED. vhi or vlo held for 64
reference cycles after their synchronisers raises ALARM, which is also a loss
of lock. The band changes only by a restart, so it stays frozen in lock unless
RETRAIN is set.

1.10 Resets and crossings
-------------------------

Each domain has asynchronous reset and synchronous release (``reset_sync``).
The clk_div domain of the modulator and gain is also held in reset while the
sequencer is in OFF, BIAS or PRESET, which is how a channel commit reaches it
as one snapshot. Its ratio output is NINT plus a registered carry, so its
reset value needs no clock. The offset servo shares the clk_div reset of the
Gray counter, which follows rst_n alone, so that the trim survives a
restart. The crossings are listed below.

==========================  ============  ====================================
Signal                      Direction     Scheme
==========================  ============  ====================================
Gray count, 10 bits         div to ref    one bit changes per divider cycle,
                                          two flip-flops a bit
vhi, vlo                    vwin to ref   two flip-flops
cal_fail, trim_fail          div to ref    level, two flip-flops
gain shown, gain flag       div to ref    value held 16 divider cycles, flag
                                          toggled with it, two flip-flops
trim shown, trim flag       div to ref    as the gain shown
lms_run, servo_run          ref to div    level, two flip-flops
reload                      ref to div    toggle, two flip-flops; DTC_GAIN and
                                          LMS_MU applied with it and held 15
                                          cycles
TRIM value                  ref to div    four-phase request and done, two
                                          flip-flops each way; the value is
                                          held from request to done
NINT, FRAC_NUM, FRAC_DEN    ref to div    quasi-static, changed only while the
                                          domain is held in reset
sign                        PFD to div    one flip-flop, half a reference
                                          period from its change
modulator reset             ref to div    asynchronous assertion, release
                                          through two flip-flops
==========================  ============  ====================================

The paths from the applied setting and from the quasi-static inputs into the
clk_div domain are static and must be excluded from timing, as is the
modulator's step-constant divider.

1.11 Synthesis
--------------

``yosys -p "read_slang rtl/*.sv --top lumphase_ctrl; synth -top lumphase_ctrl;
check -assert"`` passes with no latch and no combinational loop, with 6662
generic cells of which 734 are flip-flops (commit 8bea65a, Yosys 0.69). The
offset servo, its register and its crossings add 359 cells and 98 flip-flops
to the 6303 and 636 of the commit before. The seven trim flip-flops clock on
the falling edge and map to sky130_fd_sc_hd__dfrtn. Mapped to the typical
sky130_fd_sc_hd library with dfflibmap and abc, the logic before the servo
was 5817 cells and 48 896 µm² (commit 63dc09f). About half of it is the
modulator's step-constant divider and code multiplier.

clk_div equals the reference rate in lock (20 ns). During band search and
the pump counts it runs at the counted band's frequency over the ratio. The
fastest case is the first trial, band 8 at the lower tap with NINT of 10 at
ff_n40C_1v89, estimated from the tuning figures at about 84 MHz. Only
the Gray counter and the accumulator's carry must be right then, because the
code and the gain are not used until acquisition. The crossings of section
1.10 are the only paths between the two clocks. The path from the trim's
falling-edge register to the rising-edge register that shows it is half a
divider period.

2. Logic bench
==============

The bench ``logic`` (``python3 -m lumphase.logic_bench``) runs the RTL in
Icarus under cocotb, closed around the model's event-driven plant
(``lumphase/model/plant.py``). Each plant event becomes a clock edge or a sign
change at the plant's own time. The wrapper ``benches/logic/logic_tb.sv``
delays the data inputs by 1 ps, so data written on the time step of a clock
edge lands after it. The logic's outputs are read after each edge and given to
the plant before it moves on, so ratio, code and the sequencer outputs act
where the pipeline of section 1.7 puts them. The trim is read in the same way
after every edge, so the plant's arbiter decides with the trim in force,
against the raw offset of its set plus the trim's shift (doc/model.rst,
section 2.2). The plant is built from
``tests/cases/model_nominal.json``. Where a case needs another corner, it
uses the fitted set of that corner from ``tests/cases/`` when one exists, and
otherwise a set derived from the nominal one, as its printed text says.

The bench prints each case with its result and figures, then
``required_cases``, ``required_failures`` and ``reset_unknown_outputs``. A
case that raises an error counts as failed. The rows logic_bench,
logic_cases and logic_reset take these figures. The bench builds its two
Icarus images with ``make build/logic_tb.vvp build/logic_reset.vvp``, and
``make logic`` runs it by hand.

2.1 Reset test
--------------

The reset test (``benches/logic/reset_tb.sv``) runs the whole logic in plain
Icarus, once with both clocks and once with clk_div never toggling. It
asserts rst_n for 200 ns and counts the output bits that are X or Z in reset
and 400 ns after release. ``reset_unknown_outputs`` is the sum of the four
counts. A pytest test removes the reset of the DTC code in a copy of the RTL
and checks that the test then counts 8 bits.

2.2 Cases
---------

The cases, their figures and their results below were printed by
``signoff sim signoff/lumphase.toml logic --corner tt_027C_1v80 -j 1`` at
commit 8bea65a (the bench has no corner of its own). Every figure comes from
the RTL against the model's plant. The run printed ``required_cases = 40``,
``required_failures = 0`` and ``reset_unknown_outputs = 0``, and took 4 min
35 s of one core. Calibration now begins with 4096 cycles of the offset
servo alone, so lock comes about 4100 cycles later than before the servo.

The cocotb log gives each case's wall time. Run beside about seven other runs
on the machine's eight cores, at commit 8ab9dfd, the bench took 5.0 minutes of
one core. A case that only powers up to lock takes about 6 s, nearly all of
it the 18.5 thousand reference cycles from enable to lock, of which 16384 are
the sequencer's acquisition count. The longest cases lock two or three times:
channel_533_667_533 takes 17.2 s, lock_loss 14.9 s, ramp_retrain 13.4 s and
write_order_num_first 12.1 s. Under cProfile, lock_701 spends about half of
its Python time in the plant and most of the rest in cocotb's handling of
about five triggers a reference cycle, so the harness itself holds little
time to cut.

Every lock case also checks that the RTL's band and pump code equal
logic_ref's on the RTL's own counts, that those counts lie within one of the
model's counts, and that the band equals the model's band search.

.. list-table::
   :header-rows: 1
   :widths: 24 66 10

   * - Case
     - What is checked, and the figures printed
     - Result
   * - lock_667
     - power-up to lock at 13 + 1/3: lock after 18518 cycles, band 7, icp 2
       (counts 261 and 279), gain −0.17 % from the ideal 2048 cycles later,
       mean phase error by residue 0.05 LSB apart
     - pass
   * - lock_533
     - the same at 10 + 2/3 with a 128-cycle window: band 12, icp 2, gain −0.12
       %, 0.07 LSB
     - pass
   * - lock_701
     - the same at 14 + 1/50: band 6, icp 2, gain −0.12 %, 0.42 LSB
     - pass
   * - integer_500, integer_800
     - lock at 10 and 16, then 20000 cycles with the raw sign threshold moved
       by 30 ps: gain word, cal_fail and lock unchanged (bands 13 and 4), every
       DTC code 0 (design review W7), and the servo moves the trim to 44,
       leaving 0.1 ps of threshold
     - pass
   * - lms_667_*, lms_701_* (8 cases)
     - from gains 20 % high and low, with the arbiter offset of ff_n40C_1v89
       at its mean (0.3 ps) taken both ways: final gain −0.21 to +0.29 % from
       the ideal
     - pass
   * - servo_533_*, servo_667_*, servo_701_* (12 cases)
     - the raw arbiter offset at its mean plus and minus 3 sigma of the fitted
       ss_n40C_1v71 set (+84.1 and −86.4 ps) and ff_125C_1v89 set (+27.7 and
       −26.4 ps), at each grade, with the trim's step and range carried from
       the nominal set. The gain starts 20 % high with the positive offset
       and 20 % low with the negative one at ss_n40C_1v71, and the other way
       round at ff_125C_1v89 (design review W9). Over 2048 cycles after lock
       the trim holds within one code (7 to 9, 121 to 122, 44 to 46 and 80 to
       82), the threshold left from the pump's balance point is −1.40 to +0.75
       ps (limit two trim steps, 3.0 ps), the gain is −0.26 to +0.36 % from
       the ideal, the residues' mean errors lie 0.07 to 0.66 LSB apart, and
       neither trim_fail nor cal_fail rises
     - pass
   * - trim_fail
     - raw offset +120 ps at 666.67 MHz, 24 ps past the trim's range:
       TRIM_FAIL after 14424 cycles with TRIM at 0, lock held 2000 cycles
       more. TRIM_MANUAL set and 64 written: trim and TRIM 64, TRIM_FAIL clear,
       lock held
     - pass
   * - cal_fail
     - DTC span 0.6 of nominal at 10 + 1/3 (ideal gain 264.6 codes): cal_fail
       after 14742 cycles, gain 255.94 codes, lock held 10000 cycles more
     - pass
   * - lock_loss
     - 5 ns reference jump, retraining off: flagged after 6 cycles (limit 8),
       relock on the same band without a search. Ring frozen, retraining on:
       flagged after 6 cycles, restart with a band search, relock
     - pass
   * - ramp_alarm
     - 1 °C/µs ramp from 27 °C, retraining off: vctrl left the window at 105.5
       °C, alarm 67 cycles after the first comparator sample outside, band 7
       kept
     - pass
   * - ramp_retrain
     - the same ramp to 125 °C with retraining on: the alarm restarts the
       sequence, band search picks band 4, relock with vctrl at 0.763 V
     - pass
   * - refused_in_lock
     - NINT 9 and 17, FRAC_DEN 0, FRAC_NUM 3 of 3 committed in lock: each
       refused, setting kept, lock never dropped
     - pass
   * - channel_533_667_533
     - new channels committed in lock: restart at preset, the accumulator's
       sequence from a cleared start after 2 reset edges, band search again (7,
       then 12), relock
     - pass
   * - channel_667_701_ss_hot
     - 666.67 to 701 MHz on the fitted ss_125C_1v71 set: band 1, icp 1,
       relock
     - pass
   * - sign_before_edge
     - sign changed 200 ps before the clk_div edge that samples it: gain from
       +20 % to −0.32 %
     - pass
   * - sign_late
     - sign delivered one divider edge late (design review R2): the gain runs
       to +92 %, so the wrong pairing is caught
     - pass
   * - reset_div_stopped
     - ring frozen, reset held 50 cycles with clk_div still: no unknown output,
       every output at its reset value, relock after release
     - pass
   * - integer_to_fractional
     - 800 MHz integer with a 30 ps sign offset, gain unchanged. 701 MHz
       committed, relock, gain −0.44 %, no cal_fail
     - pass
   * - writes_before_start
     - NINT, FRAC_NUM, FRAC_DEN and CTRL written before clk_div runs: lock at
       701.009 MHz
     - pass
   * - write_order_den_first, write_order_num_first
     - 549 to 533.33 MHz with either fraction register written first: relock at
       533.383 MHz, nothing refused
     - pass

The configuration also plants a slip (``tests/faults/logic_residue_early.patch``)
that feeds the regressor the residue one divider edge early. The lock and LMS
cases must then fail. With the patch applied to a copy of commit 8bea65a,
``python3 -m lumphase.logic_bench`` printed ``required_failures = 19`` of 40
in 5 min 5 s: lock_667 ended with the gain 65 % low, lms_667_high_offset_pos
with it 75 % high, and eight of the twelve servo cases failed.

2.3 Unit tests
--------------

``tests/test_logic_ref.py`` checks the references against worked answers.
``tests/test_logic_rtl.py`` compiles the clk_div domain in Icarus and compares
ratio, code, gain, x, cal_fail, the trim before each rising edge and after
the falling edge, trim_fail and the write handshake on every edge with
``FractionalPath`` at 533.33, 666.67, 701 and 800 MHz and a wide modulus,
with random signs, calibration and servo enables that come and go, a reload,
a TRIM write, a gain driven into either end until cal_fail, and a trim held
at either end until trim_fail, which rises on exactly the 4096th servo edge.
It also checks that the trim moves only on falling edges, that nothing moves
with the servo off, and that the DTC code is 0 in integer mode. ``tests/test_logic_checks.py`` gives the bench's
judgements known answers, and each refuses a missing or garbled input.
