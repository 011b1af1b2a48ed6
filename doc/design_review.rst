.. ============================================================================
.. design_review.rst : review findings of the plan and their coverage
.. ============================================================================

1. Design review
================

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases by hand. The table below keeps each finding with its
failing case, severity, fix and the test or run that covers it. A second reading
of the plan added cases S1 to S4, which follow in section 2. The column *Part*
says whether the first closed loop covers the finding or a later part does.
Logic-bench figures are from the run of the logic bench at commit bbac70c
(logic datasheet, section 2.2).

1.1 Findings of the plan
------------------------

The findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Part
   * - R1
     - At 666.67 MHz a code of G·r delays the reference further, so the PFD
       sees 1.0, 2.0 and 0 ns and the calibration drives G to zero. An mmd
       that takes the ratio on the edge where it changes applies each carry a
       cycle late.
     - blocking
     - Code G·(1 - r). One accumulator step per reference edge, with the
       ratio latched by the mmd on the output edge that starts a cycle.
     - Loop bench, transistor run: PFD pulse width for each of the three
       residues (``xtor_pfd_width_ps_r0`` to ``r2``), equal within one DTC
       LSB. In the CI run they were 0.43 LSB apart at tt_027C_1v80 but
       2.1 LSB apart at ff_n40C_1v89, which is open. The modulator tests
       compare the RTL with a reference sequence.
     - this
   * - R2
     - A kit flip-flop sampling the delayed reference against the divider edge
       is near-metastable and races clk_div. A 20 ps threshold offset leaves a
       2.7 % gain error.
     - blocking
     - Symmetric arbiter on the up and dn edges, retimed on the falling edge of
       the delayed reference. The arbiter offset enters the model.
     - pfd bench (``pfd.arbiter_offset_ps``, sign for both edge orders).
       Logic bench cases sign_before_edge (sign 200 ps before the sampling
       edge, gain from +20 % to -0.12 %) and sign_late (sign one divider edge
       late, the gain runs to +79 %, so the wrong pairing is caught).
     - this, logic
   * - R3
     - In integer mode r is always 0 and a static offset walks G to an end stop.
     - blocking
     - Correlate with r - r̄, freeze LMS when FRAC_NUM = 0, cal_fail is a
       status flag only.
     - Logic bench cases integer_500 and integer_800: 20,000 cycles with the
       sign threshold moved by 30 ps, gain word, cal_fail and lock unchanged.
     - logic
   * - R4
     - Mode-3 advances 135 degrees per node, so n0, n3, n6 runs backwards.
     - blocking
     - ph[k] = n(5k mod 8).
     - startup bench (``order_ok``). The phases bench waits for its part.
     - this
   * - R5
     - A plain beta multiplier makes the ring fastest at ss 125 °C and the DTC
       span too short there.
     - blocking
     - PTAT plus CTAT bias, flat within ±3 %. Five corners, both temperature
       ends at each process extreme.
     - ``make bias`` (floor current at -40, 27 and 125 °C). tuning and dtc
       rows at all five corners.
     - this
   * - R6
     - Bias noise through the unfiltered floor current gives 13 to 40 ps.
     - blocking
     - RC low-pass of 30 kHz or less on the floor mirror gate, with a start-up
       bypass.
     - bias bench (settling with the bypass). The model bench fits the bias
       noise through the floor current at five corners, 20.8 to 29.8 ps of
       jitter (CI run of 585c615), which is above budget and open.
     - this, model
   * - R7
     - A 14.7 % band step and a plain 4-step search leave vctrl near the window
       edge, and a ramp then drops lock.
     - blocking
     - Fifth count on the neighbour band, steps of 10 % or less, fine range
       ±15 %.
     - tuning bench (band steps, overlap). ramp_lock in the model bench
       loses 2 of 112 ramps at ss_n40C_1v71 and none elsewhere (CI run of
       585c615), which is open.
     - this, model
   * - R8
     - Corner spread of Icp, R and Kvco/N puts fc at 3.3 MHz with 47 degrees,
       or below 1 MHz.
     - serious
     - Icp from a voltage over a res_high_po matched to the filter resistor.
     - Bandwidth and phase-margin rows of the model bench (0.224 to
       3.73 MHz, phase margin down to 24.2 degrees, CI run of 585c615),
       open at the bottom of the window.
     - model
   * - R9
     - The whole transistor loop takes 9 to 18 minutes per microsecond, and
       the old fallback compared the model with itself.
     - serious
     - Two-run loop bench from the start, with a reference phase step in the
       transistor run.
     - Timed slice in the loop datasheet section. Loop bench.
     - this
   * - R10
     - clk_div is still in reset, and channel writes are not atomic.
     - serious
     - Asynchronous reset with synchronous release, commit bit, refused
       settings.
     - Modulator reset test (outputs known with clk_div still). Logic bench
       cases refused_in_lock, writes_before_start, write_order_den_first,
       write_order_num_first and reset_div_stopped, and the reset test
       (``reset_unknown_outputs`` = 0).
     - this, logic

2. Cases from a second reading of the plan
==========================================

A second reading of the plan and the specification found four more cases,
worked by hand. Each was then run on the shortest bench that shows it, and the
cases that held for the plan are listed below with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 30 10

   * - ID
     - Failing case
     - Fix
     - Covered by
     - State
   * - S1
     - At 775 MHz the ratio alternates 15 and 16. The fourth 2/3 cell is
       bypassed at 15 but still clocked, so when 16 is selected mid-count the
       cycle ends after 8 input periods and the loop never locks. A held ratio
       passes the divider row.
     - The bypassed fourth cell is clocked only until its output is low, its
       start-of-cycle state, and held there with keepers.
     - divider bench: N and N+1 alternating for N = 10 to 16 with every cycle
       counted (row ``divider_alternating``, 7 at five corners).
     - fixed
   * - S2
     - With sign positive when the reference leads, G += μ·sign·(r - r̄)
       raises an excess gain further, so calibration runs to an end stop
       while every row passes.
     - sign = 1 when up rises first. The update is G -= μ·sign·(r - r̄).
     - pfd bench, both edge orders at every corner (rows
       ``pfd_sign_ref_leads`` and ``pfd_sign_fb_leads``). The logic bench's
       LMS cases (lms_667_* and lms_701_*) converge with this polarity, and
       the model uses it.
     - fixed
   * - S3
     - Started at 10101010 the ring can latch static, so clk_div never runs
       and band search counts zero.
     - A start input forces the ring to a non-alternating rest state
       (10100101) and is released before band search.
     - startup bench from all-equal, 11001100 and 10101010 with start, at the
       lowest and highest starving current. Without start the ring latches
       from 10101010 and stays in Mode-2 from 11001100, printed as
       ``free_mode`` figures, so the sequencer asserts start at every
       power-up and before every band search (logic bench lock cases).
     - fixed with start
   * - S4
     - The mmd loads one phase only, about 10 ps late at 800 MHz, a third of
       the phase budget, and the phases bench omits that load.
     - The mmd clock is tapped from n0 through a small buffer inside the ring,
       with identical dummy buffers on the other seven nodes.
     - tuning bench with the tap and dummies and the real mmd input. The
       phases bench waits for its part.
     - fixed in the ring, phases bench not built

3. Findings of the review of the first loop
===========================================

The first closed loop was reviewed in the same way, with the requirements, the
plan and the loop's datasheet section as the only inputs. Its findings V1 to
V11 are listed below with the run or test that covers each. Figures name their
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - V1
     - At ff_125C_1v89 the arbiter decided 16.2 ps from the pump's balance
       point, so below about 3 % of gain error the sign is the same at every
       residue and sign-sign LMS stops.
     - Replica-servo pump bias that puts the balance point on the arbiter's
       threshold. The model takes the measured offset and its 20-sample
       spread, both ways.
     - pfd bench (offset from the balance point within 4.9 ps at five corners
       near 0.85 V). Model bench: offset from the balance point within
       1.2 ps at five corners, with the 20-sample spread of 9 to 27 ps taken
       at three sigma both ways into the spur runs. From a gain 20 % off,
       LMS then does not move where the offset opposes the error, and
       spur_701 misses (-12.9 to -19.8 dBc in the CI run of 585c615), so
       the random part is open.
   * - V2
     - The ring drifts about 10 % per 60 °C at a fixed band and vctrl,
       against 4 % in the plan, so a warm-up can take vctrl past the window.
     - The ramp rows decide. The temperature slope has not been mended yet.
     - ramp_lock and ramp_dtc_gain at five corners in the model bench. With
       the v2i of 99f1380 the fitted drift is 4.6 to 7.9 % per 60 °C, and
       2 of 112 ramps lose lock at ss_n40C_1v71 and none at the other four
       corners, while the tracked gain stays within 1.7 % (CI run of
       585c615). Open at ss -40 °C.
   * - V3
     - The window comparators trip at 0.476 and 1.140 V at 1.71 V while the
       tuning bench read every band at 0.5 and 1.2 V.
     - The tuning and ring benches read every band at 5/18 and 12/18 of the
       corner's vdd, the ladder taps that the vwin bench measured within
       2 mV at every corner (1a737b4).
     - tuning rows at five corners and ring_range_high. The comparators'
       random offsets are covered by V7's rows.
   * - V4
     - CI took about 50 minutes on 8 cores before the model and logic
       benches were added.
     - Each bench's wall time per corner is recorded, and the longest runs
       were shortened without dropping a row, corner or sample.
     - The bench time table (bench run times section), from the CI run of
       585c615, which took 77.7 minutes, so the 60-minute aim is missed and
       open. The arbiter mismatch rows run at typical only, and the other
       corners were run once outside CI.
   * - V5
     - The transistor run's step limit gave 30 points a cycle, and the
       numerical floor of the model comparison was unknown.
     - Transistor run, snapshot and top point limited to 1/50 of a VCO
       period a step (30 ps). The loop decks run at reltol 1e-3, which is
       recorded.
     - Loop datasheet section 6 (step-size table). The repeat of the
       transistor run at reltol 1e-4 (``make loop-reltol``, tt_027C_1v80 of
       the CI run of cf4cd2e) differs from 1e-3 by 3.9 % of the step as an
       rms difference, which is the numerical floor of the comparison.
   * - V6
     - The loop bench had ratio 13 wired into its divider fit and a settling
       window that needed every residue in 30 cycles.
     - The channel is a parameter of the loop bench, and the settling window
       spans whole fraction periods.
     - ``--channel`` of the loop bench and ``make loop-channels`` for 533.33
       and 701 MHz at typical, which lock with model_error_pct 15.4 and
       18.8 % (loop datasheet section 7, f3be7a6 and b1954f1). The logic bench
       locks all three grades against the model (lock_533, lock_667,
       lock_701).
   * - V7
     - The pfd and vwin benches ran without mismatch.
     - 20-sample runs of short pfd and vwin decks as project rows, and a
       20-sample arbiter run in the model bench whose worst sample enters
       the model.
     - Rows pfd_arbiter_offset_mismatch, pfd_sign_ref_leads_mismatch and
       pfd_sign_fb_leads_mismatch (20 samples at typical in CI, the other
       corners once outside CI), and vwin_low_trip_mismatch and
       vwin_high_trip_mismatch (20 samples at five corners). All five miss,
       with the arbiter offset spanning -50.2 to 53.0 ps at typical, and are
       open. A second cut of the window comparators met both vwin rows at
       five corners but loaded the loop filter, and the loop bench lost lock
       at ss_n40C_1v71 in the CI run of 6d2e9d6, so it was withdrawn (pump
       datasheet section 5.3).
   * - V8
     - At ff_n40C_1v89 the PFD widths of the three residues were 2.1 LSB
       apart in the transistor run.
     - The DTC is fitted as loaded in the loop, over the loop's codes.
     - Loop bench: PFD width spread 0.28 LSB at ff_n40C_1v89 and 0.35 to
       0.70 LSB at the other corners (CI run of 585c615). The model bench
       takes its DTC table as loaded in the loop, and spur_667 is -36.4 to
       -41.0 dBc. The transistor run still starts from
       the fitted gain, not from the model's converged one.
   * - V9
     - At 701 MHz the residue ramp lies inside the loop bandwidth, and LMS
       correlating with the plain r - r̄ stalled at +3.1 %.
     - The regressor is r - r̄ through a fixed model of the loop's error
       transfer where the pattern is slow.
     - Logic bench cases lms_667_* and lms_701_* from gains 20 % high and
       low with the ff_n40C_1v89 offset both ways (final gain -0.10 to
       -0.36 %, bbac70c). spur_701 at five corners in the model bench, which misses through
       the random arbiter spread of V1.
   * - V10
     - A grade change in lock asked one band for +25 %, and with retraining
       off the loop never relocked.
     - A commit that changes NINT, FRAC_NUM or FRAC_DEN restarts the sequence
       at preset, whether retraining is enabled or not.
     - Logic bench cases channel_533_667_533 and channel_667_701_ss_hot,
       both relocked (bbac70c).
   * - V11
     - fc fell below 1 MHz on the slow bands with a fixed pump code, and the
       plan's lock detector compared counts that never agree.
     - icp[1:0] from a two-point Kvco count after band search. The lock
       detector compares divider cycles with reference cycles over a window.
     - Logic bench lock cases (lock_667 chose icp 2 from counts 261 and 279,
       lock_loss flagged after 6 cycles, bbac70c). bandwidth_low and phase_margin in the model bench
       miss where the v2i of 99f1380 leaves a low tuning slope at the bottom
       of the window (0.224 MHz and 24.2 degrees on band 6 at 533.33 MHz at
       tt in the CI run of 585c615), so the pump-code rule is open.

4. Findings of the review of the logic, model and corners
=========================================================

The logic, the model and the five-corner loop were reviewed in the same way.
Findings W1 to W9 are listed below with the run or test that covers each.
Design runs are named by their commit, and the CI figures are those of the
whole run of ``.ci/run`` given in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - W1
     - The model bench read band 6 at 0.35 V 6 ns after 1.2 V, before the
       v2i had settled (570 MHz against 518.8 MHz settled at tt), so the
       fitted slope at the window's bottom was negative and gave
       bandwidth_low 0.224 MHz and phase_margin 24.2 degrees at tt.
     - The ring sweep ascends in vctrl and waits after each step for the
       measured lag and tail. The bench fails where a band's table falls by
       more than 0.5 % with rising vctrl or a repeated point differs by more
       than 0.5 %.
     - Model bench figures ``fit_ring_fall_pct`` and ``fit_ring_repeat_pct``
       at five corners (design runs at 4522d40 and 163e90a: 0 % fall, 0.05
       to 0.33 % repeat at tt, ss_n40C_1v71 and ff_n40C_1v89). bw_min at tt
       rose from 0.224 to 1.36 MHz. Known-answer tests in
       ``tests/test_model_lag.py`` and ``tests/test_model_fit.py``.
   * - W2
     - The ring's frequency follows a vctrl step with a 7 to 12 ns time
       constant at tt, which the plan's phase margin and the model left out.
     - The lag is measured at each corner by 30 mV steps at both window ends,
       each stepped ring beside a held twin, and enters the model's L(s) as a
       pole and its time-domain run as a first-order lag. The loop bench's
       comparison model carries its own lag run.
     - ``vctrl_lag_low_ns``, ``vctrl_lag_high_ns`` and ``vctrl_lag_ns`` in
       the model bench at five corners (design runs: 9.6, 20.9 and 7.4 ns at
       the low end at tt, ss_n40C_1v71 and ff_n40C_1v89), and
       ``fit_lag_ns`` in the loop bench. The lag misses its 2 ns budget and
       takes up to 13 degrees of phase margin, so phase_margin is open until
       the bias path is redesigned. On the bias design bench (not in the
       top yet) a v2i that sinks floor and control straight into the vbp
       diode, with wider pass gates in the ring, gives 1.36 and 0.84 ns at
       tt and 1.61 and 1.00 ns at ss_n40C_1v71 (doc/bias.rst section 2).
       The second attempt, a native control device behind a PMOS diode of
       its own, gives 1.26 and 0.93 ns at tt and 1.60 and 1.29 ns at
       ss_n40C_1v71 (v2i_native), and 1.07 to 1.88 ns at the five corners
       with 1:1 lines (v2i_assist), on the design bench with the step
       netlists of da0780a. Its slope ratio (1.81 to 2.68) and drift (4.2 to
       8.3 % per 60 °C) are not met, so it is not in the top either.
   * - W3
     - With a 2 ps residual offset the spurs fall to -53 to -62 dBc, and the
       jitter is then set by the bias path (20.8 to 30.2 ps).
     - The offset servo of W5 and W6. The bias path is the next piece of
       work and its own review item.
     - spur rows and ``jitter_ps`` with its sources at five corners. On the
       committed fitted sets the model with the servo gives -45.3 to -71.7
       dBc on every grade and 3.0 ps of residue jitter or less (servo design
       run at 8bea65a). The jitter row stays open on the bias path. The
       model bench now measures the ring's own noise from charge kicks and
       .noise, which gives 2.4 to 6.2 ps of ring jitter, and puts 83 to 87 %
       of the bias noise at 1 MHz in the starving references XMND, XMNQ and
       XMPD (model bench at a1bd8a4, five corners, doc/model_fit.rst
       section 4.3).
       The redesigned path on the bias design bench gives 3.1 to 3.7 ps of
       bias jitter at tt and 3.8 to 4.0 ps at ss_n40C_1v71, against 27.3
       and 35.0 ps for the drawn path (not in the top yet). The second
       attempt gives 3.84 ps at tt and 5.26 ps at ss_n40C_1v71 with the
       first attempt's line diodes (v2i_native), and 1.27 to 3.13 ps at the
       five corners (2.14 ps at tt) with lines that carry the ring's current
       through diodes of four times the gate area (v2i_assist, step netlists
       of da0780a), against 2 ps.
   * - W4
     - The CI took 503 core-minutes, which no order of runs fits into 60
       minutes on 8 cores.
     - The locked rows stand longest bench first. The arbiter's 20-sample
       sweep runs once, in the model bench, and the pfd mismatch bench was
       removed. The loop bench builds its comparison model from its own fits
       and no longer runs the model's full fit. The phase spacing is read on
       the start-up bench's runs.
     - ``doc/bench_times.rst`` gives core-minutes per bench and corner with
       the total against the 400 core-minute budget. The CI run of cf4cd2e
       took 89 minutes and about 520 core-minutes after the model bench's lag
       rings were run one to a deck with lengths from the measured lag, the
       start-up cases were judged once their mode was steady, the loop
       bench's band search, pull-in and transistor run were shortened and the
       power, window-comparator and tuning benches were cut. The budget is
       still not met, because the loop bench's transistor blocks cost 40 to
       51 core-minutes a corner (README, section 2.2).
   * - W5
     - Seven bits could not hold a 2 ps step and ±120 ps at every corner,
       and no row checked that every sample's raw offset lies inside the
       trim's range.
     - Complementary binary switched loads on the arbiter's input inverters,
       one driver unit per load unit. Step 1.18 ps at tt and 1.36 ps at
       ss_n40C_1v71, range -68.1 to +69.8 ps and -98.8 to +90.7 ps (model
       bench at b4b2a54 and f9729e0).
     - Row pfd_trim_range (``model.trim_margin_ps`` ≥ 0 for every sample at
       five corners), with the centring code and residual of each sample.
   * - W6
     - The trim moved on the divider edge that the arbiter was deciding, so
       each step could corrupt one sign.
     - trim is registered on the falling edge of clk_div.
     - ``tests/test_logic_rtl.py`` checks that trim never changes at a rising
       edge of clk_div. The pfd bench case with a trim step 0.5 ns after fb
       (rows pfd_sign_trim_step_ref_leads and pfd_sign_trim_step_fb_leads)
       fails at four corners, because the loads switch while the arbiter's
       inputs rise, and is a listed miss.
   * - W7
     - Integer channels carried the DTC's largest delay, code G.
     - The DTC code is 0 when FRAC_NUM = 0.
     - Logic bench cases integer_500 and integer_800 (every code 0), and
       unit tests of the reference.
   * - W8
     - 7 of 20 samples gave the wrong sign with 6 ps of lead, about 15 ps
       one sigma.
     - Mismatch applied to one device group at a time (``make
       arbiter-groups``, 4 samples at tt before the trim): the edge
       flip-flops move the pin threshold by 16.5 ps rms but the pump's
       balance with it, the nu and nd inverters give 6.9 ps and the pump
       drivers 4.6 ps of offset from the balance, and the arbiter's own
       inverters, mutex and retiming 0.2 ps or less. Nothing was resized,
       since the trim covers the remainder.
     - The pfd datasheet's device-group table, and the raw-offset rows, which
       stay listed misses.
   * - W9
     - The logic bench's LMS cases took the arbiter offset at its mean only,
       which hides the stall that the model shows at ±3 sigma.
     - Servo cases at mean ±3 sigma of the ss_n40C_1v71 and ff_125C_1v89
       sets, at 533.33, 666.67 and 701 MHz, with LMS beside the servo, and a
       case with the offset beyond the trim's range.
     - 12 servo cases pass (threshold left -1.40 to +0.75 ps, gain -0.26 to
       +0.36 %), and the trim_fail case flags with lock held (logic bench at
       8bea65a).

5. Findings of the review of the calibration and the first bias-path work
=========================================================================

The calibration and the first bias-path work were reviewed in the same way.
Findings Y1, Y3, Y6 and Y9 concern the benches and the CI time and are
listed below with the run or test that covers each. Findings Y2, Y4, Y5, Y7,
Y8, Y10 and Y11 concern the bias path, the window comparators and the
starving-gate switches. They are not taken up yet, and their rows stay in
``signoff/pending``. P1 is a later finding on the pump code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - Y1
     - The CI run of 6d2e9d6 took 102 minutes and 768 core-minutes, and a
       rerun of 6c4ecef 79 minutes and 587 core-minutes, against a stop at
       120 minutes and a budget of 50 minutes and 320 core-minutes.
     - The settling run starts at the fitted lock point with a behavioural
       DTC and judges 30 cycles after 15, in place of 150 cycles with the
       transistor DTC. The transistor run judges the ten reference cycles
       after a lead-in of five measured lags. The pfd bench steps finely only
       around its edges, the divider bench keeps trtol 7 with a 40 ps limit,
       and the power bench stops its closed loop on two steady cycles. The
       arbiter's twenty samples as instances of one deck and the window
       comparators' twenty samples in one deck were built and measured, and
       both ran longer than the twenty single decks, so neither was kept.
     - ``doc/bench_times.rst`` with the sub-run profile and the total against
       320 core-minutes, from the CI run of add679a. The budget is not met: 101.7 minutes and 768 core-minutes, listed as ci_time in ``signoff/pending``.
   * - Y3
     - The tuning bench sized its windows from a period estimate that had to
       hold within 15 %, and stopped at both ss corners on the redesigned
       bias path. The model bench's sweep needed a period scale of 1.5.
     - The ring bench reads its period on a first stretch inside the run and
       sizes its window from it. The tuning bench did the same for each band,
       but stopped at tt_027C_1v80 in the CI run of add679a and was withdrawn,
       so it keeps its estimate (tuning_periods in ``signoff/pending``). The
       model bench
       runs a first stretch of the ring at both ends of its grid at each
       temperature, plans every window from the periods read there, and
       plans a sweep again from its own edges when a read holds fewer than
       1.5 periods. The loop bench sizes its ring reads, lag step and top run
       from measured periods, and the start-up bench sizes its band read from
       the measured band 0 frequency.
     - ``tests/test_period_reading.py``, ``tests/test_model_periods.py`` and
       ``tests/test_loop.py``: synthetic rings 40 % slower and 40 % faster than
       any estimate are read in full, and a stretch with no edge fails with a
       message that names it. The tuning bench's two such tests are listed
       misses.
   * - Y6
     - The transistor run's ring ran 881 ppm faster over its lead-in than the
       snapshot at ss_125C_1v71 (457 ppm at tt), and model_agreement read
       34.6 % there.
     - The transistor run compares every node of its first time point with
       the snapshot, carries each that differs by more than 1 mV, and prints
       the largest difference. No node differed by more than 0.4 mV. The
       offset came from the open-top runs, which hold no XSPICE device and
       ran at ngspice's default trtol of 7, against trtol 1 in the transistor
       run (717 ppm at tt). They now run at trtol 1, and the lead-in is the
       least whole number of reference cycles that holds five measured lags,
       two at least.
     - Loop bench figures ``xtor_node_diff_mv`` and ``model_error_pct`` at
       five corners in the CI run of add679a: the largest node difference is
       0.17 to 0.51 mV, no node is carried, and model_error_pct is 1.1 to
       6.7 %, against 7.8 to 34.6 % before, so model_agreement is met.
   * - Y9
     - The fault that must move a model row reruns the model bench at five
       corners, 33 to 41 core-minutes a corner.
     - Not fixed. The model bench still costs 29 to 36 core-minutes a
       corner (CI run of f7f4f0a), with the arbiter's twenty samples (36 to
       44 %) and the ring's lag,
       sweeps, ISF and noise runs set by the present bias path's 5 to 21 ns
       lag. A bench of its own for bandwidth_low, bandwidth_high and
       phase_margin (lag, first stretch, corner sweep, pump, filter and
       divider, about 6 core-minutes a corner under CI load) would give the
       model-row fault a short bench, with the lock's figure names moved to
       it.
     - The fault's entry is not built, and ``signoff/pending`` lists it.
   * - P1
     - The chip's pump code was 3 everywhere: the top had no preset_hi pin,
       so both pump counts read one tap.
     - A preset_hi pin and a second switched ladder tap.
     - Row pump_taps (taps bench), five corners.
