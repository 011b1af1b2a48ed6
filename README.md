# lumphase

lumphase is an eight-phase fractional-N clock generator IP for an LPDDR-class
memory PHY in SKY130, at 1.8 V ±5 % from -40 to 125 °C. From one 50 MHz
reference it covers 500 to 800 MHz, including the 533.33 and 666.67 MHz
grades, and delivers eight phases 45 degrees apart so that the PHY can place
DQS strobes in 45-degree steps.

The oscillator is an eight-node 2D+1F feedforward-coupled ring running in
Mode-3, tuned by current starving and a 4-bit MIM bank. The reference is
delayed by an 8-bit DTC that cancels the fractional residue before a tristate
PFD, so the loop sees a constant offset in fractional mode.

## 1. Block diagram

The signal path is shown below.

```
 ref ─► clkbuf ─► dtc[7:0] ─► pfd ─► cp ─► lpf ─ vctrl ─► v2i ─► ring (bank[3:0]) ─► outbuf ×8 ─► ph[7:0]
                     ▲         │ └─ sign                   │                    │
                     │         └──────── mmd (10..17) ◄────┼──── clk tap ◄──────┘
                     │                      │              └─► vwin (hi, lo)
          modulator (SystemVerilog, clk_div)◄┘        bias ─► cp, v2i, dtc
```

Every analog block is a hand-written ngspice subcircuit in `cir/` on the
SKY130 kit devices. The modulator in `rtl/` runs inside ngspice through
d_cosim with Icarus. The analog top `cir/lumphase.spice` joins the blocks,
with kit standard cells at transistor level between the logic and the analog
blocks.

## 2. Results

The table gives the state of every row of the specification. Unless a row says
otherwise, each figure was printed by the whole `signoff run` of `.ci/run` on
a clean clone of commit 6d2e9d6 (the CI run). That run had a second cut of the
window comparators in the top, which loaded the loop filter and was then
withdrawn (`doc/failures.rst`), so the rows of the loop and power benches are
given from the CI run of 91dd453, whose top is the one on main. The circuits
of every other bench are unchanged between the two runs. Transistor figures are from the
schematic, with junction areas and estimated wire loads, because nothing is
drawn or extracted yet. Model figures come from the model fitted at each corner
by the model bench's own block runs, and every one of them is an estimate of
the model, not a simulation of the transistors. The rows marked "CI run of
f7f4f0a" were printed by the whole CI run of that commit, with the filter's
two-tap preset ladder and the top's preset_hi pin, so that the model counts
the pump code at the taps that the analog top has and picks the code that the
chip picks. The model bench run by `signoff sim` at f18c92b at all five
corners printed the same model figures.

| Row | Limit | Worst figure (corner) | Bench | Source | State |
|---|---|---|---|---|---|
| range_low | ≤ 500 MHz | 425.4 MHz (ff_n40C_1v89) | tuning | transistors | met |
| range_high | ≥ 800 MHz | 900.1 MHz (ss_125C_1v71) | tuning | transistors | met |
| band_overlap | ≥ 25 % | 70.4 % (ss_125C_1v71) | tuning | transistors | met |
| mode3_start | Mode 3 | 3 in every case, 20 samples at five corners | startup | transistors | met |
| phase_spacing | ≤ 3 deg | 9.81 deg (ss_n40C_1v71); 8.34 (tt), 8.47 (ss_125C_1v71), 7.85 (ff_n40C_1v89), 6.55 (ff_125C_1v89), read once steady | startup | transistors | open |
| dtc_range | ≥ 2.2 ns | 2.781 ns (ff_125C_1v89) | dtc | transistors | met |
| divider_ratios | 8 | 8 at five corners, and N, N+1 alternating 7 of 7 | divider | transistors | met |
| jitter | ≤ 15 ps | 36.8 ps (ss_n40C_1v71); 20.1 to 36.8 ps, with the ring's own noise measured | model, CI run of f7f4f0a | model | open |
| spur_533 | ≤ -30 dBc | -59.4 dBc (ss_n40C_1v71) | model, CI run of f7f4f0a | model | met |
| spur_667 | ≤ -30 dBc | -55.4 dBc (ff_n40C_1v89) | model, CI run of f7f4f0a | model | met |
| spur_701 | ≤ -30 dBc | -45.9 dBc (ff_n40C_1v89); -50.5 to -56.2 dBc elsewhere | model, CI run of f7f4f0a | model | met |
| bandwidth_low | ≥ 1 MHz | 1.063 MHz (ss_n40C_1v71); 1.21 to 1.51 MHz elsewhere | model, CI run of f7f4f0a | model | met |
| bandwidth_high | ≤ 4 MHz | 3.07 MHz (ff_n40C_1v89) | model, CI run of f7f4f0a | model | met |
| phase_margin | ≥ 50 deg | 43.3 deg (ss_n40C_1v71); 45.6 to 48.3 deg elsewhere | model, CI run of f7f4f0a | model | open |
| ramp_lock | 0 | 0 at five corners | model, CI run of f7f4f0a | model | met |
| ramp_dtc_gain | ≤ 5 % | 1.86 % (ss_125C_1v71) | model, CI run of f7f4f0a | model | met |
| lock_typical | 1 | 1 (tt_027C_1v80) | loop | transistors, two runs, CI run of f7f4f0a | met |
| lock_corners | 1 | 1 at five corners | loop | transistors, two runs, CI run of f7f4f0a | met |
| model_agreement | ≤ 20 % | 6.72 % (ss_n40C_1v71); 3.02 (tt), 4.19 (ss_125C_1v71), 1.79 (ff_n40C_1v89), 0.93 (ff_125C_1v89), CI run of f7f4f0a | loop | model against transistors | met |
| power | ≤ 22 mW | 5.02 mW (tt_027C_1v80) | power | transistors | met |
| logic_bench, logic_cases, logic_reset | 0, ≥ 9, 0 | 0 failures of 40 cases, 0 unknown outputs | logic | RTL against the model | met |
| flow rows | | flow not built | | | open |
| pump_taps (project row) | 10.56 to 11.67 % of vdd | 10.95 % (ss_125C_1v71); 10.95 to 10.98 % at five corners, CI run of f7f4f0a | taps | transistors | met |
| pfd_trim_range (project row) | ≥ 0 ps | 36.1 ps of range to spare (ss_n40C_1v71), every sample at five corners | model, CI run of f7f4f0a | transistors | met |
| ring_range_high (ring configuration) | ≥ 800 MHz | 899.6 MHz, from the CI run of 585c615 (the ring is unchanged) on the schematic (ss_125C_1v71) | ring | transistors | open until drawn |

The stretch rows are printed and gate nothing. jitter_stretch (12 ps) is
missed by the same figures as jitter, and spur_stretch (-35 dBc) is met.

The arbiter's 7-bit trim, servoed by the logic from the counted sign, now
removes the arbiter's random offset. The model bench sweeps the trim for each
of its 20 mismatch samples at every corner and finds a centring code for each,
with a residual of under 1 ps, so the spur rows are met with margin. The
jitter is now set by the bias path through the ring's floor current and
control path (20.1 to 36.0 ps), with the ring next (2.4 to 6.2 ps). The model
bench measures the ring's own noise at every corner from 48 charge kicks into
the running ring, which give its impulse sensitivity function, and from
.noise at eight moments of its cycle. Most of the bias noise (83 to 87 % at
1 MHz) comes from the starving references of the v2i, and most of the ring's
from the pass gates on its starving gates and from the starving pair. The lag of the ring's frequency behind vctrl, now measured at each
corner (7.4 to 20.9 ns at the window's low end, against a budget of 2 ns), takes up to
13 degrees of phase margin and is what holds phase_margin below 50 degrees. The
same bias path sets both, and its redesign is the next piece of work. Each open
row is listed with its reason in `signoff/pending`, and each design failure in
`doc/failures.rst`.

The project's own rows hold cases found in the design reviews: N and N+1
alternating on successive divider cycles, the sign polarity for both edge
orders, the phase order of the buffered outputs, the modulator's sequence
inside ngspice, the span between the two preset ladder taps that the pump
code is counted at, read at the analog top's pins, the trim's range against
every sample's raw offset, the sign
with the trim stepped 0.5 ns after the divider edge, and 20-sample rows of the
arbiter's raw offset and sign polarity at trim mid-code and of the window
comparators' trip points. The raw-offset rows are listed misses, because the
trim and servo are what centre the arbiter. The window rows are open. A second
cut of the comparators met them at five corners but loaded the loop filter
through its sampling nodes, and it was withdrawn. The trim-step rows miss at four
corners and are open.

Each block's datasheet section in `doc/` holds the full tables of its own
benches, with the runs that made them. The plot `doc/lock_transient.png` was
written from the typical loop folder of the CI run of cf4cd2e by
`python3 -m lumphase.plots lock`, `doc/tuning_curves.png` from the ring tables
of the fitted sets in `tests/cases/` by `python3 -m lumphase.plots curves
tests/cases doc/tuning_curves.png`, and
`doc/phase_noise.png` by `python3 -m lumphase.model.noise_plot` from the
typical set with the ring's noise measured (`tests/cases/model_tt_027C_1v80_ring.json`).
The fitted sets in `tests/cases/` were copied from the CI run of cf4cd2e by
`python3 -m lumphase.model.cases`, and the ring set was written from them by
`tools/ring_noise_run.py`. Their preset taps were then written from the taps
bench's run of 87a3db1 on the analog top by `python3 -m lumphase.model.cases
--taps`. Apart from the filter's preset ladder, the circuits of the fitted
sets have not changed since, and the CI run of 6d2e9d6 printed the same
tuning and model figures apart from the jitter, which now carries the
measured ring noise.

### 2.1 Closed loop

The loop bench closes the loop in two runs at each corner, because the whole
transistor deck costs about an hour of one core per simulated microsecond
(`doc/loop_slice.rst`). The settling run uses a behavioural ring and divider
fitted at the corner around the transistor DTC, PFD, pump, filter, v2i and
bias. The transistor run starts the whole transistor deck in lock from that
state, steps the reference phase by 200 ps and runs 15 reference cycles. A
model set built from the bench's own fits, with its own lag run, is then
started from the transistor run's measured state and stepped in the same way.
The table below gives the CI run's figures at 666.67 MHz (13 + 1/3).

| Corner | Band | Settled vctrl (V) | Error after the step, first and last (ps) | PFD width spread (LSB) | locked | model_error_pct |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 6 | 0.830 | -211.5, -1.5 | 0.74 | 1 | 19.8 |
| ss_125C_1v71 | 2 | 0.808 | -244.1, -43.2 | 0.64 | 1 | 34.6 |
| ss_n40C_1v71 | 4 | 0.794 | -246.6, -78.2 | 0.29 | 1 | 18.7 |
| ff_n40C_1v89 | 11 | 0.825 | -167.0, 10.6 | 0.26 | 1 | 7.8 |
| ff_125C_1v89 | 7 | 0.794 | -213.1, -3.8 | 0.47 | 1 | 18.3 |

At 533.33 MHz (10 + 2/3) and 701 MHz (14 + 1/50) the loop bench at
tt_027C_1v80 locks with model_error_pct 15.4 and 18.8 % (`make loop-channels`,
`doc/loop.rst` section 7). The transistor run at reltol 1e-4 differs from the
bench's 1e-3 by 3.9 % of the step as an rms difference at typical, which is the
numerical floor of the comparison (`make loop-reltol`, section 6).

The transistor run starts from the state of the open top 130 ns after the
ring's start, because the ring inside the top still speeds up by about
25 ppm/ns at 80 to 150 ns after start, and a transistor run on that drifting
ring disagreed with the model's settled ring (43.6 % at ss_n40C_1v71 in the CI
run of d263abe).

### 2.2 Run time

The CI run of f7f4f0a took 71.6 minutes on 8 cores and 525.8 core-minutes with the planted logic fault, against the budget of 50 minutes and 320 core-minutes, which is not met (`ci_time` in `signoff/pending`). The loop bench costs 30 to 40 core-minutes a corner, the model bench 29 to 36 and the start-up bench 14 to 29. The same benches took 0.6 to 0.9 of the core-minutes of the CI run of add679a (101.7 minutes, 768 core-minutes), mostly because that machine ran slower, so the two runs are not comparable one for one. The core-minutes of every bench, with the sub-run profile of each command bench, are in `doc/bench_times.rst`.

In the CI run of add679a the loop bench's transistor run judged ten reference cycles after a lead-in of two, from a settling run with a behavioural DTC, and it compared every node of its first time point with the snapshot (largest difference 0.17 to 0.51 mV, no node carried). The open-top runs now run at trtol 1 as the transistor run does, which removed the 457 to 881 ppm offset of its ring and brought model_agreement from 7.8 to 34.6 % down to 1.1 to 6.7 %. The tuning bench failed at tt_027C_1v80 in that run with a version that read each band's period on a first stretch, and it is back on its period estimate (`doc/failures.rst`); its figures above are those of the CI run of 6d2e9d6 and of a run of the restored bench at tt, which printed 82.18 % overlap and 1232.1 MHz at the top.

## 3. Use

`make test` installs the Python packages, builds the RTL for Icarus, runs the
tests, and then runs `signoff run` whole on each configuration in `signoff/`
(`lumphase.toml` for the clock generator, `ring.toml` for the ring alone).
`.ci/run` calls `make test`.

```
make test
```

Other targets run benches by hand, outside CI, and their results are recorded
in the datasheet sections.

| Target | What it runs |
|---|---|
| `make lock` | loop bench at typical, and the lock transient plot |
| `make loop-channels` | loop bench at 533.33 and 701 MHz at typical |
| `make loop-reltol` | the transistor run of a finished loop bench repeated at reltol 1e-4 |
| `make logic` | logic bench in Icarus against the model |
| `make arbiter-groups` | the arbiter's mismatch with one device group at a time, at typical |
| `make bias` | bias currents at -40, 27 and 125 °C |
| `make tables` | gm/ID and inverter-delay tables from the kit into `build/tables/` |
| `make slice` | timed 50 ns slice of the whole transistor loop |

## 4. Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off tool. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | Every circuit simulation, with d_cosim for the logic |
| Icarus Verilog | The modulator in ngspice, the logic bench and the tests |
| Python 3.11 with numpy, scipy, matplotlib, control, cocotb and pytest | Measurements, the model, benches and tests |
| SKY130 PDK in `$PDK_ROOT` | Device models and kit standard cells |

## 5. Repository

The layout of the repository is given below.

| Path | Contents |
|---|---|
| `cir/` | One subcircuit per analog block, and the analog top |
| `rtl/` | SystemVerilog of the logic |
| `benches/` | ngspice benches, the loop bench's decks and the behavioural blocks of the settling run |
| `lumphase/` | Measurement code, bench commands and the loop model (`lumphase/model/`) |
| `tools/` | The gm/ID and delay table sweep, the pump-code window over the fitted sets, the bias path's design bench, the ring noise runs outside the model bench, and the bench time table |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | Datasheet sections, the design review table and the design failures |

## 6. Open items

Every row not met and every part not built yet is listed with its reason in
`signoff/pending`, which CI prints. No release is cut while a binding row
stands there.
