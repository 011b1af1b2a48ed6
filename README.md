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

The table gives the state of every row of the specification. Every figure is
from the schematic (transistors with junction areas and estimated wire loads),
and every one was printed by the whole `signoff run signoff/lumphase.toml` of
`.ci/run` on a clean clone of commit 5ff83e0 (the CI run), except the loop
figures of section 2.1, which are from `signoff sim signoff/lumphase.toml loop
--corner tt_027C_1v80` on the same netlists and equal the CI run's at that
corner. Nothing is extracted yet, and the model is not built yet.

| Row | Limit | Worst figure (corner) | Bench | Source | State |
|---|---|---|---|---|---|
| range_low | ≤ 500 MHz | 553.0 MHz (ff_n40C_1v89); 312.1 to 464.4 MHz at the other four | tuning | schematic | missed at ff -40 °C, open |
| range_high | ≥ 800 MHz | 924.7 MHz (ss_125C_1v71) | tuning | schematic | met |
| band_overlap | ≥ 25 % | 42.5 % (ss_125C_1v71) | tuning | schematic | met |
| mode3_start | Mode 3 | 3 in every case of 20 mismatch samples at five corners | startup | schematic | met |
| dtc_range | ≥ 2.2 ns | 2.781 ns (ff_125C_1v89) | dtc | schematic | met |
| divider_ratios | 8 | 8 at five corners | divider | schematic | met |
| lock_typical | 1 | 1 (tt_027C_1v80) | loop | schematic, two runs | met |
| lock_corners | 1 | 1 at tt_027C_1v80 and ff_n40C_1v89; 0 at ss_n40C_1v71 (design run); no value at ss_125C_1v71 and ff_125C_1v89 (snapshot operating point, see `signoff/pending`) | loop | schematic, two runs | open |
| phase_spacing, power | | bench not built | | | open |
| jitter, spurs, bandwidth, phase margin, ramps, model agreement | | model not built | | | open |
| logic and flow rows | | not built | | | open |

The project's own rows hold cases found in the review of the plan: N and N+1
alternating on successive divider cycles (7 of 7 at five corners), the sign
polarity for both edge orders (1 and 0 at five corners), the phase order of
the buffered outputs (checked at typical) and the modulator's sequence inside
ngspice (equal to the reference at five corners).

The plot `doc/tuning_curves.png` shows every band at both window ends at the
five corners. It is written by `python3 -m lumphase.plots tuning` from the
tuning bench folder of the CI run.

Each block's datasheet section in `doc/` holds the full tables of its own
benches, with the runs that made them.

### 2.1 Closed loop

The loop bench closes the loop in two runs at each corner, because the whole
transistor deck costs about 59 minutes of one core per simulated microsecond
(the timed 50 ns slice in `doc/loop_slice.rst`). The settling run uses a
behavioural ring and divider fitted at the corner around the transistor DTC,
PFD, pump, filter, v2i and bias. The transistor run starts the whole
transistor deck in lock from that state, steps the reference phase and runs
at least 15 reference cycles. Its figures are in `doc/loop.rst`.

The table below gives the main figures of the loop bench at tt_027C_1v80, at
666.67 MHz (13 + 1/3), from the design run (the CI run printed the same).

| Figure | Run | Value |
|---|---|---|
| settled control voltage | settling | 0.9171 V (band 8) |
| phase drift, last 30 cycles | settling | 0.56 ps |
| divider count, mean over 15 cycles | transistor | 13.333 |
| phase error after the 200 ps step, first and 15th cycle | transistor | -245 ps, -42 ps |
| vctrl move over the run | transistor | -7.7 mV |
| PFD pulse width at residues 0, 1/3, 2/3 | transistor | 250.7, 252.2, 256.0 ps (0.43 LSB apart) |
| locked | both | 1 |

The plot `doc/lock_transient.png` shows vctrl in both runs. It is written by
`python3 -m lumphase.plots lock` from that run's folder, as `make lock` does.

## 3. Use

Two commands set up and run everything. `make lock` runs the loop bench at
the typical corner and writes the lock transient plot. `make test` installs
the Python packages, builds the modulator for Icarus, runs the tests, and runs
`signoff run signoff/lumphase.toml` whole. `.ci/run` calls `make test`.

```
make lock
make test
```

Other targets run benches by hand: `make bias` (bias currents at -40, 27 and
125 °C), `make tables` (gm/ID and inverter-delay tables from the kit into
`build/tables/`) and `make slice` (the timed slice of the transistor loop).

## 4. Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off tool. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | Every circuit simulation, with d_cosim for the logic |
| Icarus Verilog | The modulator in ngspice and in the tests |
| Python 3.11 with numpy, scipy, matplotlib, control and pytest | Measurements, benches and tests |
| SKY130 PDK in `$PDK_ROOT` | Device models and kit standard cells |

## 5. Repository

The layout of the repository is given below.

| Path | Contents |
|---|---|
| `cir/` | One subcircuit per analog block, and the analog top |
| `rtl/` | SystemVerilog of the logic |
| `benches/` | ngspice benches, the loop bench's decks and the behavioural blocks of the settling run |
| `lumphase/` | Measurement code and bench commands |
| `tools/` | The gm/ID and delay table sweep |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | Datasheet sections, the design review table and the design failures |

## 6. Open items

Every row not met and every part not built yet is listed with its reason in
`signoff/pending`, which CI prints. No release is cut while a binding row
stands there.
