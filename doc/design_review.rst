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
     - bias bench (settling with the bypass). The .noise path into the jitter
       estimate waits for the model.
     - this, model
   * - R7
     - A 14.7 % band step and a plain 4-step search leave vctrl near the window
       edge, and a ramp then drops lock.
     - blocking
     - Fifth count on the neighbour band, steps of 10 % or less, fine range
       ±15 %.
     - tuning bench (band steps, overlap). ramp_lock waits for the model.
     - this, model
   * - R8
     - Corner spread of Icp, R and Kvco/N puts fc at 3.3 MHz with 47 degrees,
       or below 1 MHz.
     - serious
     - Icp from a voltage over a res_high_po matched to the filter resistor.
     - Bandwidth and phase-margin rows of the model (not built yet).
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
       ``pfd_sign_ref_leads`` and ``pfd_sign_fb_leads``). The LMS update
       and the model's use of the polarity wait for the logic and the model.
     - fixed in the pfd, logic and model not built
   * - S3
     - Started at 10101010 the ring can latch static, so clk_div never runs
       and band search counts zero.
     - A start input forces the ring to a non-alternating rest state
       (10100101) and is released before band search.
     - startup bench from all-equal, 11001100 and 10101010 with start, at the
       lowest and highest starving current. Without start the ring latches
       from 10101010 and stays in Mode-2 from 11001100, printed as
       ``free_mode`` figures, so the sequencer must assert start at every
       power-up and before every band search.
     - fixed with start, sequencer not built
   * - S4
     - The mmd loads one phase only, about 10 ps late at 800 MHz, a third of
       the phase budget, and the phases bench omits that load.
     - The mmd clock is tapped from n0 through a small buffer inside the ring,
       with identical dummy buffers on the other seven nodes.
     - tuning bench with the tap and dummies and the real mmd input. The
       phases bench waits for its part.
     - fixed in the ring, phases bench not built
