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
a clean clone of commit 585c615 (the CI run). Transistor figures are from the
schematic, with junction areas and estimated wire loads, because nothing is
drawn or extracted yet. Model figures come from the model fitted at each corner
by the model bench's own block runs, and every one of them is an estimate of
the model, not a simulation of the transistors.

| Row | Limit | Worst figure (corner) | Bench | Source | State |
|---|---|---|---|---|---|
| range_low | ≤ 500 MHz | 425.4 MHz (ff_n40C_1v89) | tuning | transistors | met |
| range_high | ≥ 800 MHz | 900.1 MHz (ss_125C_1v71) | tuning | transistors | met |
| band_overlap | ≥ 25 % | 70.4 % (ss_125C_1v71) | tuning | transistors | met |
| mode3_start | Mode 3 | 3 in every case of 20 samples at five corners (`signoff sim` at dc81f6e, after the deck was lengthened to 40 ns); in the CI run of 585c615 one case at ss_125C_1v71 printed 0 because the 36 ns deck ended before a second period of its slowest band | startup | transistors | met |
| phase_spacing | ≤ 3 deg | bench not built | | | open |
| dtc_range | ≥ 2.2 ns | 2.781 ns (ff_125C_1v89) | dtc | transistors | met |
| divider_ratios | 8 | 8 at five corners | divider | transistors | met |
| jitter | ≤ 15 ps | 86.96 ps (ss_n40C_1v71); 42.9 to 86.96 ps | model | model | open |
| spur_533 | ≤ -30 dBc | -38.5 dBc (ss_n40C_1v71) | model | model | met |
| spur_667 | ≤ -30 dBc | -36.4 dBc (ss_n40C_1v71) | model | model | met |
| spur_701 | ≤ -30 dBc | -12.9 dBc (ss_n40C_1v71); -12.9 to -19.8 dBc | model | model | open |
| bandwidth_low | ≥ 1 MHz | 0.224 MHz (tt_027C_1v80); 0.787 (ff_n40C_1v89), 0.937 (ff_125C_1v89), 1.18 at both ss corners | model | model | open |
| bandwidth_high | ≤ 4 MHz | 3.73 MHz (ff_n40C_1v89) | model | model | met |
| phase_margin | ≥ 50 deg | 24.2 deg (tt_027C_1v80); 45.8 (ff_n40C_1v89), 50.7 to 56.6 elsewhere | model | model | open |
| ramp_lock | 0 | 2 of 112 (ss_n40C_1v71); 0 at the other four | model | model | open |
| ramp_dtc_gain | ≤ 5 % | 1.70 % (tt_027C_1v80) | model | model | met |
| lock_typical | 1 | 1 (tt_027C_1v80) | loop | transistors, two runs | met |
| lock_corners | 1 | 1 at five corners | loop | transistors, two runs | met |
| model_agreement | ≤ 20 % | 67.0 % (ss_n40C_1v71); 12.3 % (ff_n40C_1v89), 20.6 % (ff_125C_1v89), 25.4 % (tt), 37.7 % (ss_125C_1v71) | loop | model against transistors | open |
| power | ≤ 22 mW | 5.00 mW (tt_027C_1v80) | power | transistors | met |
| logic_bench, logic_cases, logic_reset | 0, ≥ 9, 0 | 0 failures of 27 cases, 0 unknown outputs | logic | RTL against the model | met |
| flow rows | | flow not built | | | open |
| ring_range_high (ring configuration) | ≥ 800 MHz | 899.6 MHz on the schematic (ss_125C_1v71) | ring | transistors | open until drawn |

The stretch rows are printed and gate nothing. jitter_stretch (12 ps) and
spur_stretch (-35 dBc) are missed by the same figures as jitter and spur_701.

The model's jitter is mostly the residue that sign-sign LMS leaves when the
arbiter's random offset is taken at three sigma of its 20-sample spread (37 to
82 ps), with the bias noise through the floor current next (20.8 to 29.8 ps)
and the ring (4.5 to 5.7 ps, from the nominal set's estimate). The same stall
sets spur_701. The bandwidth and phase-margin misses come from the v2i change
that met range_low, which left the tuning slope low at the bottom of the
window, where the logic's pump code does not follow it. Each open row is
listed with its reason in `signoff/pending`, and each design failure in
`doc/failures.rst`.

The project's own rows hold cases found in the design reviews: N and N+1
alternating on successive divider cycles, the sign polarity for both edge
orders, the phase order of the buffered outputs, the modulator's sequence
inside ngspice, and 20-sample mismatch rows of the arbiter offset, the sign
polarity and the window comparators' trip points. The mismatch rows are open
(the arbiter offset spans -50.2 to 53.0 ps at typical against ±6 ps, and the
window trips fall up to 45.1 mV inside the ladder taps that the tuning rows
read).

Each block's datasheet section in `doc/` holds the full tables of its own
benches, with the runs that made them. The plots `doc/tuning_curves.png`,
`doc/lock_transient.png` and `doc/phase_noise.png` are written from the CI
run's tuning and typical loop folders and from the model set fitted at typical
(`tests/cases/model_tt_027C_1v80.json`) by `python3 -m lumphase.plots` and
`python3 -m lumphase.model.noise_plot`.

### 2.1 Closed loop

The loop bench closes the loop in two runs at each corner, because the whole
transistor deck costs about an hour of one core per simulated microsecond
(`doc/loop_slice.rst`). The settling run uses a behavioural ring and divider
fitted at the corner around the transistor DTC, PFD, pump, filter, v2i and
bias. The transistor run starts the whole transistor deck in lock from that
state, steps the reference phase by 200 ps and runs 15 reference cycles. The
model fitted at the same corner is then stepped in the same way. The table
below gives the CI run's figures at 666.67 MHz (13 + 1/3).

| Corner | Band | Settled vctrl (V) | Error after the step, first and last (ps) | PFD width spread (LSB) | locked | model_error_pct |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 6 | 0.829 | -214.6, -1.3 | 0.70 | 1 | 25.4 |
| ss_125C_1v71 | 2 | 0.808 | -246.6, -22.3 | 0.51 | 1 | 37.7 |
| ss_n40C_1v71 | 4 | 0.794 | -267.5, -85.4 | 0.35 | 1 | 67.0 |
| ff_n40C_1v89 | 11 | 0.825 | -164.7, 10.1 | 0.28 | 1 | 12.3 |
| ff_125C_1v89 | 7 | 0.794 | -204.1, 24.6 | 0.42 | 1 | 20.6 |

### 2.2 Run time

The CI run took 77.7 minutes on 8 cores, against the 60 minutes aimed at. The wall
time of every bench at every corner is in `doc/bench_times.rst`. The loop
bench dominates, at 36 to 47 minutes of one core a corner including the
model's fit for the comparison.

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
| `tools/` | The gm/ID and delay table sweep, the pump-code rule study and the bench time table |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | Datasheet sections, the design review table and the design failures |

## 6. Open items

Every row not met and every part not built yet is listed with its reason in
`signoff/pending`, which CI prints. No release is cut while a binding row
stands there.
