# huadq

huadq is a DDR5-style write data slice for the memory controller of an accelerator SoC. It carries one DQ bit and its forwarded differential strobe at 8 Gb/s (UI = 125 ps), from a 16-bit word at 500 MHz through a memory-down board channel to DRAM-side StrongARM samplers and back. It is built at transistor level on ASAP7 low-threshold FinFETs from one 0.7 V supply, is simulated in ngspice, and is a pre-layout design on predictive models. It trains itself: word-clock logic in SystemVerilog calibrates ZQ and searches the strobe delay and each DQ's Vref, and a bit-by-bit C++ link model around the Verilated logic, fed by transistor block runs at the same corner, gives the codes that the transistor lane then uses.

The driver is a reduced-swing voltage-mode driver with an extra current path, after Song, Kim and Jeong, "A Reduced-Swing Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters", section III. Twelve equal legs of 70 ohm in all switch the pad to either rail, and a shunt R_B of 175 ohm to VDDQ sits beside them, so the driver is 50 ohm in both states and swings 250 mV into a 50 ohm ODT to VDDQ. De-emphasis moves one, two or three legs to the inverted one-UI-late data, which gives 1.6, 3.5 and 6.0 dB at unchanged impedance.

```
 d0..d3 ─► ser4to1 ─► drv (12 legs + R_B) ─► pad ─► channel ─► pad ─┬─► odt ─► VDDQ
 2 Gb/s    ck0..ck3     ▲ pu, pd, dm                               └─► strongarm x4 ─► q0..q3
                        │                                                ▲      ▲ vref_dac
 ZQ 600 ohm ─► zq_replica + strongarm (two-polarity search)             │      │
 1010 ─► ser4to1 ─► dly_line ─► drv x2 ─► pads ─► channel x2 ─► pads ─► odt x2, strobe_rx ─► div2 ─► ph0..ph3

 word[15:0] ─► huadq_logic: ser16to4 ─► d0..d3            q0..q3 ─► des4to16 ─► FIFO ─► word_align ─► prbs check
               zq_cal, train_seq, regs ─► pu, pd, dm, dl, v (per DQ) ◄── zq comparator, checker results
```

## Results

The figures below come from the transistors (schematic netlists with 0.15 fF of wire load on every driven net, one ngspice thread a run) or from the link model, as the last column says. No layout exists, so no figure is from an extracted layout. The lane figures are from `signoff sim signoff/huadq.toml lane --corner C --at wire_cap=1.5e-16` on the tree of commit f946b4d, each a whole lane bench: block runs, training on the model, then the transistor lane at the trained codes. The model figures are from `build/bin/huadq_model` on the block tables committed in `tests/cases/blocks` (seed 7, 2 mV rms noise, 1 ps rms jitter). The driver and strobe figures are from the clean-clone `.ci/run` of commit 9405e3e, as ranges over -40, 25 and 105 °C (strobe: -40 and 105 °C). The 12 dB and doubled-wire-load rows are from the same run, whose lane and model figures equal those in the table.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Pull-up impedance, dm 0 to 3 (ohm) | 48.9 to 49.2 | 49.2 to 49.7 | 48.8 to 49.6 | 45 to 55 | transistors, bench `driver` |
| Pull-down impedance, dm 0 to 3 (ohm) | 48.9 to 49.3 | 49.1 to 49.9 | 49.1 to 49.9 | 45 to 55 | transistors, bench `driver` |
| DC swing at the ODT (mV) | 250.9 to 252.2 | 253.1 to 255.2 | 235.1 to 237.2 | 200 to 300 | transistors, bench `driver` |
| De-emphasis dm 1, 2, 3 (dB) | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | largest at least 5.5, step at most 3.0 | transistors, bench `driver` |
| Strobe delay range (ps) | 330.9 to 377.9 | 420.3 to 474.3 | 268.6 to 306.2 | at least 125 at ff | transistors, bench `strobe` |
| Largest strobe delay step (ps) | 2.82 to 3.30 | 3.52 to 4.05 | 2.32 to 2.66 | at most 5 at ss | transistors, bench `strobe` |
| Strobe receiver edges with an idle strobe | 0 | 0 | 0 | 0 | transistors, bench `strobe` |
| Training, word clocks | 1,745 | 1,745 | 1,745 | at most 4,096 | model |
| Timing margin at 1e-12, worst DQ (UI) | 0.571 | 0.588 | 0.559 | at least 0.25 at ss | model |
| Voltage margin at 1e-12, worst DQ (mV) | 40.2 | 52.0 | 44.6 | at least 12 at ss | model |
| Error rate at 12 dB channel loss, log10 (stretch) | -38.0 | below -300 | -21.5 | at most -12 | model |
| Logic bench failures, of 87 cases | 0 | | | 0 | logic bench on the model |
| Lane bit errors, of 132 compared | 0 | 0 | 0 | 0 | transistors, bench `lane` |
| Lane eye at the slicer input (mV, UI) | 89.4, 0.906 | 96.5, 0.918 | 93.0, 0.938 | 60, 0.50 at ss | transistors, bench `lane` |
| Lane energy (pJ/bit) | 0.460 | 0.435 | 0.485 | at most 1.2 at tt | transistors, bench `lane` |
| Model against lane, eye height and width (%) | 1.1, 0.4 | 1.9, 0.0 | 3.0, 0.8 | at most 20 | model and transistors |
| Trained instant from the lane eye centre (UI) | 0.021 | 0.037 | 0.036 | at most 0.10 | model and transistors |
| Codes pu, pd, dm, dl, Vref of DQ 0 | 26, 26, 2, 45, 31 | 42, 40, 3, 16, 28 | 11, 11, 3, 77, 36 | | model |
| Lane with doubled wire loads: errors, eye (mV, UI) | 0, 88.7, 0.906 | open | 0, 92.7, 0.938 | 0, and 60, 0.50 at ss | transistors, bench `lane` |

A lane of 132 bits proves no low error rate, and the model's error rate is an estimate from its statistical eye with the noise and jitter above. The main lane transient costs 5.0 CPU seconds a simulated UI at tt and the whole lane bench 24.2 CPU minutes (the figures that `make lane-cpu` reads, from the tt run above), and 5.8 and 24.8 in the CI run, where all eight cores were busy. The link model simulates about one million DQ bits a CPU second, about seven million times the lane's rate (`make model-speed`). A whole `.ci/run` on a clean clone of commit 9405e3e took 45 minutes of wall time on 8 cores (245 CPU minutes), ending SIGNOFF OPEN with only the rows of `signoff/pending` open; `make ci-time` repeats that measurement. More detail is in `doc/datasheet.rst`. The rows still open are listed in `signoff/pending`, which CI prints.

## Set-up

The project needs ngspice with OSDI, the ASAP7 PDK under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME` (for its ASAP7 Liberty files), Verilator, Icarus Verilog, Yosys, g++, GNU make, Python 3 and the sign-off command `signoff`. These are on a machine of the chip kind. `.ci/run` installs the Debian packages it needs and runs everything from a fresh clone. The plots need matplotlib (`pip install matplotlib`).

To run the main job, the transistor lane at the typical corner with its block runs and training on the link model (about 25 CPU minutes):

```
make lane
```

To run the tests:

```
make test
```

## Sign-off

The project is judged by `signoff run signoff/huadq.toml`, which runs the benches at the typical, slow and fast corners and holds every figure to the locked limits in `signoff/huadq.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until then the rows and parts that are not met or not built stand in `signoff/pending` with their reasons, and the verdict is SIGNOFF OPEN.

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
