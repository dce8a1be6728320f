# huadq

huadq is a DDR5-style write data slice for the memory controller of an accelerator SoC. It carries one DQ bit and its forwarded differential strobe at 8 Gb/s (UI = 125 ps), from a 16-bit word at 500 MHz through a memory-down board channel to DRAM-side StrongARM samplers and back. It is built at transistor level on ASAP7 low-threshold FinFETs from one 0.7 V supply, is simulated in ngspice, and is a pre-layout design on predictive models. It trains itself: word-clock logic in SystemVerilog calibrates ZQ and searches the strobe delay and each DQ's Vref, and a bit-by-bit C++ link model around the Verilated logic, fed by transistor block runs at the same corner, gives the codes that the transistor lane then uses. After a temperature swing the controller restores the trained point with a re-centre command, which reruns the strobe sweep at the trained Vrefs, keeps the word alignment and checks the words' framing.

The driver is a reduced-swing voltage-mode driver with an extra current path, after Song, Kim and Jeong, "A Reduced-Swing Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters", section III. Twelve equal legs of 70 ohm in all switch the pad to either rail, and a shunt R_B of 175 ohm to VDDQ sits beside them, so the driver is 50 ohm in both states and swings 250 mV into a 50 ohm ODT to VDDQ. De-emphasis moves one, two or three legs to the inverted one-UI-late data, which gives 1.6, 3.5 and 6.0 dB at unchanged impedance.

```
 d0..d3 ─► ser4to1 ─► drv (12 legs + R_B) ─► pad ─► channel ─► pad ─┬─► odt ─► VDDQ
 2 Gb/s    ck0..ck3     ▲ pu, pd, dm                               └─► strongarm x4 ─► q0..q3
                        │                                                ▲      ▲ vref_dac
 ZQ 600 ohm ─► zq_replica + strongarm (two-polarity search)             │      │ sck0..sck3
                                                                        │      │
 1010 ─► ser4to1 ─► dly_line ─► drv x2 ─► pads ─► channel x2 ─► pads ─► odt x2, strobe_rx ─► div2 ─► phase_tree ─► 8 DQ
                        ▲ dl                                      ph0..ph3, one UI apart    H-tree, 4 phases to each DQ

 word[15:0] ─► huadq_logic: ser16to4 ─► d0..d3            q0..q3 ─► des4to16 ─► FIFO ─► word_align ─► prbs check
               zq_cal, train_seq, regs ─► pu, pd, dm, dl, v (per DQ) ◄── zq comparator, checker results
```

## Results

Unless a row says otherwise, every figure below comes from the clean-clone CI run of commit d6f0772 (`make ci-time`, CI=true, an empty HOME, 8 cores), whose whole `signoff run` ended with the last line `SIGNOFF OPEN huadq (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. 47 of its 48 items were met. The one open item, `logic_bench`, and the logic fault that can't show on it while it fails are in `signoff/pending` (two logic bench cases at dm 0, section Sign-off). The last column says whether a figure comes from the transistors (schematic netlists with 0.15 fF of wire load on every driven net, one ngspice thread a run), from the link model, or from the routed logic. No analog block is drawn, so no analog figure is from an extracted layout. Driver figures are ranges over -40, 25 and 105 °C, strobe figures ranges over -40 and 105 °C, and lane and model figures are at tt 25 °C, ss 105 °C and ff -40 °C. The first column names the row of `signoff/huadq.limits.toml` (the specification) or of `signoff/huadq.toml` (project rows).

| Row | Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| `zout_pullup` | Pull-up impedance, dm 0 to 3 (ohm) | 48.9 to 49.3 | 49.2 to 49.7 | 48.8 to 49.6 | 45 to 55 | transistors, bench `driver` |
| `zout_pulldown` | Pull-down impedance, dm 0 to 3 (ohm) | 48.9 to 49.3 | 49.1 to 49.9 | 49.1 to 49.9 | 45 to 55 | transistors, bench `driver` |
| `swing` | DC swing at the ODT (mV) | 250.9 to 252.2 | 253.1 to 255.2 | 235.1 to 237.2 | 200 to 300 | transistors, bench `driver` |
| `deemph_max` | Largest de-emphasis (dB) | 6.02 | 6.02 | 6.02 | at least 5.5 | transistors, bench `driver` |
| `deemph_step` | Largest step between settings (dB) | 2.50 | 2.50 | 2.50 | at most 3.0 | transistors, bench `driver` |
| `zq_range_ss`, `zq_range_ff` | ZQ trip codes outside 0..63 at ±30 mV comparator offset | | 0 | 0 | 0 (project rows) | transistors, bench `driver` |
| `strobe_reversals` | Delay codes not above the one before | 0 | 0 | 0 | 0 | transistors, bench `strobe` |
| `strobe_step` | Largest strobe delay step (ps) | 2.98 to 3.47 | 3.67 to 4.32 | 2.58 to 2.95 | at most 5 at ss | transistors, bench `strobe` |
| `strobe_range`, `strobe_range_2ui` | Strobe delay range (ps) | 327.8 to 376.3 | 418.1 to 479.7 | 265.9 to 304.8 | at least 125 at ff, 250 by the project row | transistors, bench `strobe` |
| `strobe_idle` | Receiver and divider edges with an idle strobe | 0 | 0 | 0 | 0 (project row) | transistors, bench `strobe` |
| `strobe_latch_hold` | Receiver latch input from idle to its nearer trip (mV) | 178.9 to 229.1 | 168.2 to 225.3 | 186.0 to 233.7 | at least 55 (project row) | transistors, bench `strobe` |
| `phase_tree_edge` | Phase tree leaf edge, 10 to 90% (ps), and tree delay (ps) | 12.5, 64.8 | 16.7, 83.1 | 9.8, 51.2 | edge at most 30 at ss (project row) | transistors, block runs of bench `model` |
| `phase_tree_edge_wire2x` | Leaf edge with doubled wire loads (ps) | 18.2 | 24.6 | 13.8 | at most 30 at ss (project row) | transistors, block runs of bench `lane` at `wire_cap=3e-16` |
| | Strobe path latency at delay code 0 (ns) | 3.19 | 3.31 | 3.11 | | transistors (block runs), as the model applies it, bench `model` |
| `training_time` | Training, reset to done (word clocks) | 2,627 | 2,624 | 2,630 | at most 4,096 | model, bench `model` |
| `margin_time` | Timing margin at 1e-12, twice the distance from the trained point to the nearer edge, worst DQ (UI) | 0.577 | 0.566 | 0.548 | at least 0.25 at ss | model, bench `model` |
| `margin_voltage` | Voltage margin at 1e-12, in the same way (mV) | 48.6 | 39.0 | 42.1 | at least 12 at ss | model, bench `model` |
| | Narrowest window at 1e-12, width (UI) and height (mV) | 0.585, 51.5 | 0.574, 40.7 | 0.566, 44.5 | | model, bench `model` |
| `ber_12db` | Error rate at 12 dB channel loss, log10 (stretch) | -300.0 | -28.3 | -17.5 | at most -12 | model, bench `model` at `channel_loss_db=12.0` |
| | DQ bits simulated a model run (millions) | 1.88 | 1.88 | 1.88 | | model, bench `model` |
| `lane_errors_tt`, `lane_errors` | Lane bit errors | 0 | 0 | 0 | 0 | transistors, bench `lane` |
| `lane_bits` | Lane bits compared | 132 | 132 | 132 | at least 127 | transistors, bench `lane` |
| `eye_height`, `eye_width` | Lane eye at the slicer input (mV, UI) | 97.1, 0.934 | 88.7, 0.898 | 92.9, 0.938 | 60, 0.50 at ss | transistors, bench `lane` |
| `energy` | Lane energy, strobe path shared by eight DQ (pJ/bit) | 0.493 | 0.449 | 0.513 | at most 1.2 at tt | transistors, bench `lane` |
| `lane_errors_wire2x`, `eye_height_wire2x`, `eye_width_wire2x` | Lane with doubled wire loads: errors, eye (mV, UI) | 0, 96.7, 0.930 | 0, 96.3, 0.922 | 0, 92.6, 0.938 | 0, and 60, 0.50 at ss | transistors, bench `lane` at `wire_cap=3e-16` |
| `model_eye_height`, `model_eye_width` | Model against lane, eye height and width (%) | 0.2, 0.8 | 2.0, 0.0 | 2.9, 0.8 | at most 20 | model and transistors, bench `lane` |
| `model_phase` | Trained instant from the lane eye centre, mean of the slicers (UI) | 0.059 | 0.014 | 0.024 | at most 0.10 | model and transistors, bench `lane` |
| | Codes pu, pd, dm, dl and DQ 0's Vref | 26, 26, 3, 54, 31 | 42, 40, 2, 52, 28 | 11, 11, 3, 40, 36 | | model, bench `lane` |
| `logic_bench` | Logic bench failures, of 120 cases | 2 | | | 0 | logic on the model, bench `logic` (`recentre_drift_ss` and `recentre_far_ss` at dm 0, listed in `tests/known_misses` and `signoff/pending`; their `_best_dm` twins at dm 2 pass) |
| `logic_zq_timeout` | Missing ZQ resistor ends in the time-out flag | 1 | | | 1 | logic on the model, bench `logic` |
| `logic_reset` | Outputs unknown after reset in Icarus | 0 | | | 0 | logic, bench `logic` |
| | Re-centre command after a move of 48 ps at ss (word clocks) | | 671 | | | logic on the model, bench `logic` |
| `flow_setup`, `flow_hold` | Worst setup and hold slack of the slow and fast corners (ns) | 0.0263, 0.0154 | | | at least 0 | routed logic, bench `flow` |
| `flow_violations` | Router violations | 0 | | | 0 | routed logic, bench `flow` |
| `flow_word_period`, `flow_tx_period`, `flow_rx_period` | Clock periods as timed (ps) | 2000, 500, 500 | | | the same (project rows) | routed logic, bench `flow` |
| `flow_unconstrained` | Unconstrained endpoints | 0 | | | 0 (project row) | routed logic, bench `flow` |
| `flow_*_bound` | Bound of the worst timed path of the word, FIFO entry, Gray pointer and reset crossings (ps) | 500, 1400, 500, 500 | | | the SDC's own bounds (project rows) | routed logic, bench `flow` |
| `flow_*_paths` | Timed paths of the same crossings | 17, 128, 2, 4 | | | the counts derived in `bench/flow.py` (project rows) | routed logic, bench `flow` |
| faults | Faults caught (two circuit, one logic, one layout) | 3 of 4 | | | all | faults check of the same run; `zq_mean_stale_trip` can't show while `logic_bench` fails, and stands in `signoff/pending` |
| | Drift of the strobe against the DQ path over -40 to 105 °C at the trained code (ps/K) | | 0.441 to 0.501 | 0.238 to 0.274 | | model on transistor block runs, `make -j1 drift` at commit 414c6d5 |
| | Temperature swing the trained point survives at 1e-12 (K) | | 80.4 (cooling), 71.1 (warming) | 143.7 (cooling), 133.8 (warming) | | the same |
| | Timing margin after the re-centre command at the other end (UI) | | 0.530, 0.546 | 0.538, 0.506 | | the same |
| | Timing margin after a fresh training at the other end, same de-emphasis (UI) | | 0.537, 0.533 | 0.549, 0.540 | | the same |
| | Crossed corners: runs of each block's shortest bench that met every row applying at their point | 16 of 16 | | | all | transistors, `make crossed-corners` on commits 9ac97e8 and bdcac73, table re-derived on commit 5f8ef15 with 16 rows not applicable |

A lane of 132 bits proves no low error rate. The model's error rate is an estimate from its statistical eye with 2 mV rms of Gaussian noise and 1 ps rms of Gaussian jitter, beside a bit-by-bit run of 1.88 million DQ bits a run, and a `ber_log10` of -300 is the floor of the calculation. The margins are twice the distance from the trained point to the nearer 1e-12 edge, with the narrowest window beside them. The datasheet, `doc/datasheet.rst`, gives every figure at each corner with its run.

The sign-off's cost is counted in device evaluations (BSIM-CMG instances times Newton iterations, from ngspice's own accounting), because its time depends on the machine. Every bench prints its work `work_gdev` in 10^9 evaluations, and `bench/ci_cost.py` totals a whole run by bench. The released tree's whole sign-off (`signoff run -j 4` of commit 4697687, SIGNOFF PASS) took W0 = 1.957 Gdev with its longest run at 0.132 Gdev. The clean-clone CI of commit d6f0772 took W = 1.367 Gdev, 0.699 of W0, with its longest run at 0.106 Gdev (0.078 of W), so the budget of half of W0 is not met yet and `work_budget` stands in `signoff/pending`. Its `.ci/run` took 45 minutes of wall time and 225 CPU minutes on 8 cores, over the aim of 30 minutes (`ci_time`, pending), with the flow at 16.4 minutes (`flow_time`, pending against 12), the specification's items at 42.5 minutes and the faults check at 2.0. `make test`, run beside the sign-off, passed 204 tests, failed none, and listed 2 misses. Each bench's work in that run is given in the following table (`make ci-time`, which prints it with `bench/ci_cost.py`).

| Bench | Runs (faults included) | W0 (Gdev) | W (Gdev) | Longest run (Gdev) | CPU minutes |
|---|---|---|---|---|---|
| lane | 6 | 0.911 | 0.630 | 0.106 | 86.3 |
| strobe | 6 | 0.547 | 0.428 | 0.008 | 39.4 |
| driver | 10 | 0.180 | 0.161 | 0.004 | 16.2 |
| model | 7 | 0.319 | 0.147 | 0.011 | 18.9 |
| flow, logic | 3 | 0 | 0 | | not printed |
| Whole sign-off | | 1.957 | 1.367 | 0.106 | 225 (whole CI) |

The CI ran one bench run a core (`signoff run -j 8`, `HUADQ_WORKERS=1`), so no more ngspice processes than cores ran at once. The ss lane's transient took about 620 CPU s inside that run and 548 CPU s run alone on the same deck afterwards, over the same 30,523 Newton iterations. Two commits after d6f0772 change the block runs (the Vref DAC steps back to an 80 ps step limit, and the slicer clock edge of the aperture runs looked for only after the start) and were not run in a whole CI before landing. The rest change documents and the pending list's reasons.

## Set-up

The project needs ngspice with OSDI, the ASAP7 PDK under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME` (for its ASAP7 Liberty files), Verilator, Icarus Verilog, Yosys, g++, GNU make, Python 3 and the sign-off command `signoff`, which is a tool that the project needs and does not contain. These are on a machine of the chip kind. `.ci/run` installs the Debian packages it needs and runs everything from a fresh clone. The plots need matplotlib (`pip install matplotlib`, and for `make plot-routed` also in `$PYTHON_EXE`, which has KLayout's Python module).

To run the main job, training the byte on the link model at tt from the block tables committed in `tests/cases/blocks` and printing the trained codes, the margins and the estimated error rate (70 CPU seconds and 78 seconds of wall time on a fresh clone of commit c78564f beside other runs, most of it the build; `TRAIN_CORNER=ss` or `ff` for the other corners):

```
make train
```

To run the tests:

```
make test
```

The transistor lane at tt, with its block runs and training on the model, is a longer job (`make lane`, about 0.10 Gdev of work and 14 CPU minutes in the clean-clone CI of commit d6f0772). The longer sweeps are make targets whose results are in the datasheet: `make drift` (the drift table `doc/drift.rst`), `make wire-loads` (`doc/wire_loads.rst`), `make crossed-corners` (`doc/crossed_corners.rst`), `make block-tables` (the committed tables of `tests/cases/blocks`), and `make serialiser` and `make capture` (datasheet section 5).

## Sign-off

The project is judged by `signoff run signoff/huadq.toml`, a tool that the project needs and does not contain. It runs the benches at the typical, slow and fast corners and holds every figure to the locked limits in `signoff/huadq.limits.toml` and the project rows of `signoff/huadq.toml`. Only a run whose last line is SIGNOFF PASS is signed off. The clean-clone CI of commit d6f0772 ended with SIGNOFF OPEN, because `signoff/pending` holds the row `logic_bench` and the fault behind it: the logic bench cases `recentre_drift_ss` and `recentre_far_ss` train at the logic's reset de-emphasis (dm 0), where no delay code reaches the 0.25 UI that they hold the margin to now that it is taken from the trained point, and their twins at the de-emphasis chosen by training pass. The pending list also holds the work budget, the CI and flow time aims, the strobe deck's ideal code sources, a delay-table finding of the block runs, and the read direction and crosstalk, which are not built yet. The last release, `signoff run signoff/huadq.toml --release` on a clean clone of commit 93d37aa, ended with SIGNOFF PASS. No row is out of reach.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file |
| `rtl/` | word-clock logic in SystemVerilog, one module a file |
| `bench/` | ngspice bench decks, the Python command benches that choose their codes and read their results, and the logic bench script |
| `model/` | C++: channel generator, measurement tools, ZQ code search, link model |
| `flow/` | the routed logic's flow configuration and SDC |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | test runner, logic bench, RTL tests, self-made cases and fixtures |
| `plots/` | plot scripts for the datasheet |
| `doc/` | datasheet, design review, design notes, tables and plots |
