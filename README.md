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

The figures below come from the transistors (schematic netlists with 0.15 fF of wire load on every driven net, one ngspice thread a run) or from the link model, as the last column says. No layout exists, so no figure is from an extracted layout. Unless a row says otherwise they are from the clean-clone `.ci/run` of commit 928ef9b (`signoff run signoff/huadq.toml`): strobe figures as ranges over -40 and 105 °C, lane figures from whole lane benches (block runs, training on the model, then the transistor lane at the trained codes). The driver figures are from the clean-clone run of commit 9405e3e, as ranges over -40, 25 and 105 °C; the driver has not changed since, and the 928ef9b run gave 48.8 to 49.9 ohm and 235.1 to 255.3 mV over all nine points.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Pull-up impedance, dm 0 to 3 (ohm) | 48.9 to 49.2 | 49.2 to 49.7 | 48.8 to 49.6 | 45 to 55 | transistors, bench `driver` |
| Pull-down impedance, dm 0 to 3 (ohm) | 48.9 to 49.3 | 49.1 to 49.9 | 49.1 to 49.9 | 45 to 55 | transistors, bench `driver` |
| DC swing at the ODT (mV) | 250.9 to 252.2 | 253.1 to 255.2 | 235.1 to 237.2 | 200 to 300 | transistors, bench `driver` |
| De-emphasis dm 1, 2, 3 (dB) | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | largest at least 5.5, step at most 3.0 | transistors, bench `driver` |
| Strobe delay range (ps) | 328.1 to 376.2 | 418.6 to 479.9 | 266.2 to 304.7 | at least 125 at ff (250 by a project row) | transistors, bench `strobe` |
| Largest strobe delay step (ps) | 2.85 to 3.20 | 3.54 to 4.08 | 2.37 to 2.64 | at most 5 at ss | transistors, bench `strobe` |
| Strobe receiver edges with an idle strobe | 0 | 0 | 0 | 0 | transistors, bench `strobe` |
| Strobe latch input from idle to its nearer trip (mV) | 178.9 to 229.1 | 168.2 to 225.3 | 186.0 to 233.7 | at least 55 (project row) | transistors, bench `strobe` |
| Training, word clocks | 1,766 | 1,766 | 1,766 | at most 4,096 | model |
| Timing margin at 1e-12, worst DQ (UI) | 0.584 | 0.568 | 0.560 | at least 0.25 at ss | model |
| Voltage margin at 1e-12, worst DQ (mV) | 51.5 | 51.1 | 44.5 | at least 12 at ss | model |
| Error rate at 12 dB channel loss, log10 (stretch) | -33.0 | -29.6 | -16.7 | at most -12 | model |
| Logic bench failures, of 87 cases | 0 | | | 0 | logic bench on the model |
| Lane bit errors, of 132 compared | 0 | 0 | 0 | 0 | transistors, bench `lane` |
| Lane eye at the slicer input (mV, UI) | 97.3, 0.930 | 96.6, 0.918 | 93.1, 0.938 | 60, 0.50 at ss | transistors, bench `lane` |
| Lane energy (pJ/bit) | 0.468 | 0.435 | 0.485 | at most 1.2 at tt | transistors, bench `lane` |
| Model against lane, eye height and width (%) | 0.1, 0.4 | 1.8, 0.0 | 3.0, 0.8 | at most 20 | model and transistors |
| Trained instant from the lane eye centre (UI) | 0.056 | 0.028 | 0.021 | at most 0.10 | model and transistors |
| Codes pu, pd, dm, dl, Vref of DQ 0 | 26, 26, 3, 23, 31 | 42, 40, 3, 29, 27 | 11, 11, 3, 56, 36 | | model |
| Lane with doubled wire loads: errors, eye (mV, UI) | 0, 96.9, 0.934 | 0, 96.5, 0.926 | 0, 92.6, 0.938 | 0, and 60, 0.50 at ss | transistors, bench `lane` |
| Faults caught (two circuit, one logic) | 3 of 3 | | | all | `signoff run`, faults check |

A lane of 132 bits proves no low error rate, and the model's error rate is an estimate from its statistical eye with 2 mV rms noise and 1 ps rms jitter. The whole lane bench cost 27.8, 27.2 and 33.2 CPU minutes at tt, ss and ff in that run, block runs and model included. The link model simulates about one million DQ bits a CPU second (`make model-speed`). The whole `.ci/run` on a clean clone of commit 928ef9b took 66.7 minutes of wall time on 8 cores, with niced wire-load runs sharing the machine, and ended SIGNOFF FAIL: every row with a bench passed and the three faults were caught, but the three pending rows of the doubled-wire-load lanes, met in that run, were still listed, which the sign-off fails; the next commit removes them. CI aims at 30 minutes and is 37 minutes over. `make ci-time` repeats the measurement. More detail is in `doc/datasheet.rst`. The rows still open are listed in `signoff/pending`, which CI prints.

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
