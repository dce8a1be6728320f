# huadq

huadq is a DDR5-style write data slice for the memory controller of an accelerator SoC. It carries one DQ bit and its forwarded differential strobe at 8 Gb/s (UI = 125 ps), from a 16-bit word at 500 MHz through a memory-down board channel to DRAM-side StrongARM samplers and back. It is built at transistor level on ASAP7 low-threshold FinFETs from one 0.7 V supply, is simulated in ngspice, and is a pre-layout design on predictive models. It trains itself: word-clock logic in SystemVerilog calibrates ZQ and searches the strobe delay and each DQ's Vref, and a bit-by-bit C++ link model around the Verilated logic, fed by transistor block runs at the same corner, gives the codes that the transistor lane then uses. After a temperature swing the controller restores the trained point with a re-centre command, which reruns the strobe sweep at the trained Vrefs, keeps the word alignment and checks the words' framing.

The driver is a reduced-swing voltage-mode driver with an extra current path, after Song, Kim and Jeong, "A Reduced-Swing Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters", section III. Twelve equal legs of 70 ohm in all switch the pad to either rail, and a shunt R_B of 175 ohm to VDDQ sits beside them, so the driver is 50 ohm in both states and swings 250 mV into a 50 ohm ODT to VDDQ. De-emphasis moves one, two or three legs to the inverted one-UI-late data, which gives 1.6, 3.5 and 6.0 dB at unchanged impedance.

```
 d0..d3 ─► ser4to1 ─► drv (12 legs + R_B) ─► pad ─► channel ─► pad ─┬─► odt ─► VDDQ
 2 Gb/s    ck0..ck3     ▲ pu, pd, dm                               └─► strongarm x4 ─► q0..q3
                        │                                                ▲      ▲ vref_dac
 ZQ 600 ohm ─► zq_replica + strongarm (two-polarity search)             │      │
 1010 ─► ser4to1 ─► dly_line ─► drv x2 ─► pads ─► channel x2 ─► pads ─► odt x2, strobe_rx ─► div2 ─► phase_tree ─► ph0..ph3 of 8 DQ

 word[15:0] ─► huadq_logic: ser16to4 ─► d0..d3            q0..q3 ─► des4to16 ─► FIFO ─► word_align ─► prbs check
               zq_cal, train_seq, regs ─► pu, pd, dm, dl, v (per DQ) ◄── zq comparator, checker results
```

## Results

The figures below come from the transistors (schematic netlists with 0.15 fF of wire load on every driven net, one ngspice thread a run), from the link model, or from the routed logic, as the last column says. No analog layout exists, so no analog figure is from an extracted layout. Unless a row says otherwise, the figures are from the clean-clone CI run of commit f7b62ca (`make ci-time`, which runs `.ci/run` and so `signoff run signoff/huadq.toml`): driver figures as ranges over -40, 25 and 105 °C, strobe figures as ranges over -40 and 105 °C, lane figures from whole lane benches (block runs, training on the model, then the transistor lane at the trained codes).

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Pull-up impedance, dm 0 to 3 (ohm) | 48.9 to 49.2 | 49.2 to 49.7 | 48.8 to 49.6 | 45 to 55 | transistors, bench `driver` |
| Pull-down impedance, dm 0 to 3 (ohm) | 48.9 to 49.3 | 49.1 to 49.9 | 49.1 to 49.9 | 45 to 55 | transistors, bench `driver` |
| DC swing at the ODT (mV) | 250.9 to 252.2 | 253.1 to 255.2 | 235.1 to 237.2 | 200 to 300 | transistors, bench `driver` |
| De-emphasis dm 1, 2, 3 (dB) | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | largest at least 5.5, step at most 3.0 | transistors, bench `driver` |
| Strobe delay range (ps) | 327.8 to 376.3 | 418.1 to 479.7 | 265.9 to 304.8 | at least 125 at ff (250 by a project row) | transistors, bench `strobe` |
| Largest strobe delay step (ps) | 2.98 to 3.47 | 3.67 to 4.32 | 2.58 to 2.95 | at most 5 at ss | transistors, bench `strobe` |
| Strobe receiver edges with an idle strobe | 0 | 0 | 0 | 0 | transistors, bench `strobe` |
| Strobe latch input from idle to its nearer trip (mV) | 178.9 to 229.1 | 168.2 to 225.3 | 186.0 to 233.7 | at least 55 (project row) | transistors, bench `strobe` |
| Phase tree delay and leaf edge (ps) | 64.8, 12.5 | 83.1, 16.7 | 51.2, 9.8 | edge at most 30 at ss (project row) | transistors, bench `model` (block runs) |
| Strobe path latency at delay code 0 (ns) | 3.19 | 3.31 | 3.11 | | transistors (block runs), as the model applies it, bench `model` |
| Training, word clocks | 2,627 | 2,624 | 2,630 | at most 4,096 | model, bench `model` |
| Timing margin at 1e-12, worst DQ (UI) | 0.584 | 0.573 | 0.571 | at least 0.25 at ss | model, bench `model` |
| Voltage margin at 1e-12, worst DQ (mV) | 51.5 | 40.8 | 44.5 | at least 12 at ss | model, bench `model` |
| Error rate at 12 dB channel loss, log10 (stretch) | -300.0 | -28.8 | -22.1 | at most -12 | model, bench `model` |
| Drift of the strobe against the DQ path over -40 to 105 °C at the trained code (ps/K) | | 0.441 to 0.501 | 0.238 to 0.274 | | model on transistor block runs, `make drift` at commit 34242d7 |
| Temperature swing the trained point survives at 1e-12 (K) | | 80.4 (cooling), 71.1 (warming) | 143.7 (cooling), 133.8 (warming) | | the same |
| Timing margin after the re-centre command at the other end (UI) | | 0.554, 0.568 | 0.559, 0.571 | | the same |
| Logic bench failures, of 113 cases | 0 | | | 0 | logic on the model, bench `logic` |
| Lane bit errors, of 132 compared (also read 1 UI early and late) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 | transistors, bench `lane` |
| Lane eye at the slicer input (mV, UI) | 97.2, 0.934 | 88.9, 0.895 | 93.0, 0.938 | 60, 0.50 at ss | transistors, bench `lane` |
| Lane energy (pJ/bit) | 0.493 | 0.449 | 0.513 | at most 1.2 at tt | transistors, bench `lane` |
| Model against lane, eye height and width (%) | 0.1, 0.8 | 1.8, 0.4 | 3.0, 0.8 | at most 20 | model and transistors, bench `lane` |
| Trained instant from the lane eye centre, mean of the slicers (UI) | 0.055 | 0.014 | 0.022 | at most 0.10 | model and transistors, bench `lane` |
| Codes pu, pd, dm, dl, Vref of DQ 0 | 26, 26, 3, 54, 31 | 42, 40, 2, 52, 28 | 11, 11, 3, 40, 36 | | model, bench `lane` |
| Lane with doubled wire loads: errors, eye (mV, UI) | 0, 96.8, 0.934 | 0, 96.4, 0.922 | 0, 92.6, 0.938 | 0, and 60, 0.50 at ss | transistors, bench `lane` at `wire_cap=3e-16` |
| Phase tree leaf edge with doubled wire loads (ps) | 18.2 | 24.6 | 13.8 | 30 at ss (project row) | transistors, bench `lane` at `wire_cap=3e-16` (block runs) |
| Routed logic: worst setup and hold slack of the slow and fast corners (ns), violations | 0.0286, 0.0187, 0 | | | at least 0, 0, and 0 | routed logic, bench `flow` |
| Routed logic: bound of the worst timed path of the word, FIFO entry, Gray pointer and reset crossings (ps) | 500, 1500, 500, 500 | | | the SDC's own bounds (project rows) | routed logic, bench `flow` |
| Routed logic: timed paths of the same crossings | 17, 128, 2, 4 | | | the counts derived in `bench/flow.py` (project rows) | routed logic, bench `flow` |
| Faults caught (two circuit, one logic, one layout) | 4 of 4 | | | all | `signoff run`, faults check |
| Crossed corners: runs of each block's shortest bench that met every row | 16 of 16 | | | all | transistors, `make crossed-corners` on commits 9ac97e8 and bdcac73 |

A lane of 132 bits proves no low error rate, and the model's error rate is an estimate from its statistical eye with 2 mV rms noise and 1 ps rms jitter over 1.68 to 1.88 million simulated DQ bits a run. The link model simulates about 1.5 to 2.4 million DQ bits a CPU second. The whole `.ci/run` on a clean clone of commit f7b62ca (`make ci-time`, CI=true, nothing else on the machine) took 21 minutes of wall time and 116 CPU minutes on 8 cores, and its last line was SIGNOFF PASS: `make test`, run beside the sign-off, 195 passed and 0 failed, 48 of 48 items of the specification passed in 18.1 minutes, and the faults check caught 4 of 4 in 2.1 minutes (the wide phase buffer at 0.108 UI of `margin_time`). The flow took 10.0 minutes of it. A last clean-clone run on commit 814d2eb, whose logic differs only by a helper function in `train_seq` with the same behaviour, took 23 minutes of wall time and 127 CPU minutes and ended SIGNOFF PASS (195 tests, 48 of 48 items, 4 of 4 faults). An earlier run on commit ef158ab, with three simulation jobs beside it, took 31 minutes and ended SIGNOFF PASS, and the same benches took 73 minutes and 489 CPU minutes in a run long before (design note 13.10). Each bench's CPU in the run of commit f7b62ca is given in the following table (`make ci-time`).

| Bench | Runs | CPU minutes | Wall minutes | Longest run (minutes) |
|---|---|---|---|---|
| lane | 6 | 25.5 | 29.1 | 5.7 |
| strobe | 6 | 17.8 | 17.8 | 3.1 |
| model | 6 | 8.3 | 7.0 | 1.4 |
| driver | 9 | 6.5 | 8.8 | 2.0 |
| flow | 1 | not printed | 10.0 (flow stages) | 10.0 |
| logic | 1 | not printed | | |

The sequencer waits 5 word clocks after each delay code before the first checked word, which covers the strobe path's latency of up to 4.7 ns, and checks each fine code over 32 words, a whole PRBS-7 period at every slicer, so the trained instant lies within 0.06 UI of the lane's eye centre at every corner (design note 17.6). After a swing that moves the strobe past half a UI, the re-centre command finds the words moved and aligns them again (design note 18.6). More detail is in `doc/datasheet.rst`. The rows and parts still open are listed in `signoff/pending`, which CI prints.

## Set-up

The project needs ngspice with OSDI, the ASAP7 PDK under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME` (for its ASAP7 Liberty files), Verilator, Icarus Verilog, Yosys, g++, GNU make, Python 3 and the sign-off command `signoff`, which is a tool that the project needs and does not contain. These are on a machine of the chip kind. `.ci/run` installs the Debian packages it needs and runs everything from a fresh clone. The plots need matplotlib (`pip install matplotlib`).

To run the main job, training the byte on the link model at tt from the block tables committed in `tests/cases/blocks` and printing the trained codes, the margins and the estimated error rate (about a minute on a fresh clone, most of it the build; `TRAIN_CORNER=ss` or `ff` for the other corners):

```
make train
```

To run the tests:

```
make test
```

A `ber_log10` of -300 is the floor of the calculation: the trained point lies so far inside both windows that the estimate is lower still. The transistor lane at tt, with its block runs and training on the model, is a longer job of about 6 CPU minutes at both wire loads on a quiet machine (`make lane`; the lane bench's six runs took 36.6 CPU minutes in the CI run of commit 982b687). `make drift` runs the model bench at both temperature ends of ss and ff and writes the drift table `doc/drift.rst`.

## Sign-off

The project is judged by `signoff run signoff/huadq.toml`, which runs the benches at the typical, slow and fast corners and holds every figure to the locked limits in `signoff/huadq.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. The CI run of commit 312c796 ended SIGNOFF PASS, so every row, check and fault that the configuration holds was met. Parts of the specification and the plan that are not met or not rerun yet (the delay guard, the re-centre command's reach, the phase tree's leaf edge with doubled wire loads, the wire-load table, the crossed corners and the strobe bench's loads) stand in `signoff/pending` with their reasons, and no release run (`signoff run signoff/huadq.toml --release`) was made while they stand open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file |
| `rtl/` | word-clock logic in SystemVerilog, one module a file |
| `bench/` | ngspice bench decks, the Python command benches that choose their codes and read their results, and the logic bench script |
| `model/` | C++: channel generator, measurement tools, ZQ code search, link model |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | test runner, logic bench, RTL tests, self-made cases and fixtures |
| `plots/` | plot scripts for the datasheet |
| `doc/` | datasheet, design review, design notes, plots |
