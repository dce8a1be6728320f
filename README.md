# huadq

huadq is a DDR5-style write data slice for the memory controller of an accelerator SoC. It carries one DQ bit and its forwarded differential strobe at 8 Gb/s (UI = 125 ps), from a 16-bit word at 500 MHz through a memory-down board channel to DRAM-side StrongARM samplers and back. It is built at transistor level on ASAP7 low-threshold FinFETs from one 0.7 V supply, is simulated in ngspice, and is a pre-layout design on predictive models.

The driver is a reduced-swing voltage-mode driver with an extra current path, after Song, Kim and Jeong, "A Reduced-Swing Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters", section III. Twelve equal legs of 70 ohm in all switch the pad to either rail, and a shunt R_B of 175 ohm to VDDQ sits beside them, so the driver is 50 ohm in both states and swings 250 mV into a 50 ohm ODT to VDDQ. De-emphasis moves one, two or three legs to the inverted one-UI-late data, which gives 1.6, 3.5 and 6.0 dB at unchanged impedance.

```
 d0..d3 ─► ser4to1 ─► drv (12 legs + R_B) ─► pad ─► channel ─► pad ─┬─► odt ─► VDDQ
 2 Gb/s    ck0..ck3     ▲ pu, pd, dm                               └─► strongarm x4 ─► q0..q3
                        │                                                ▲      ▲ vref_dac
 ZQ 600 ohm ─► zq_replica + strongarm (two-polarity search)             │      │
 1010 ─► ser4to1 ─► dly_line ─► drv x2 ─► pads ─► channel x2 ─► pads ─► odt x2, strobe_rx ─► div2 ─► ph0..ph3
```

## Results

Every figure below comes from the transistors (schematic netlists with 0.15 fF of wire load on every driven net), each run on one ngspice thread. The driver and strobe figures are from `signoff run signoff/huadq.toml` on a clean clone of commit 3b7c10e, as ranges over -40, 25 and 105 °C (strobe: -40 and 105 °C). The serialiser and capture figures are from `signoff sim` runs of benches `ser4to1` and `capture` at tt 25 °C and at both temperature ends of ss and ff, the runs that `make serialiser` and `make capture` repeat. No layout exists, so no figure is from an extracted layout.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Pull-up impedance, dm 0 to 3 (ohm) | 48.8 to 49.2 | 49.0 to 49.2 | 48.1 to 48.9 | 45 to 55 | bench `driver` |
| Pull-down impedance, dm 0 to 3 (ohm) | 48.3 to 48.9 | 48.8 to 49.1 | 47.9 to 48.6 | 45 to 55 | bench `driver` |
| DC swing at the ODT (mV) | 254.0 to 255.3 | 255.0 to 256.4 | 241.4 to 242.8 | 200 to 300 | bench `driver` |
| De-emphasis dm 1, 2, 3 (dB) | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | largest at least 5.5 | bench `driver` |
| Largest de-emphasis step (dB) | 2.50 | 2.50 | 2.50 | at most 3.0 | bench `driver` |
| Strobe delay range (ps) | 330.9 to 377.9 | 420.3 to 474.3 | 268.6 to 306.2 | at least 125 at ff | bench `strobe` |
| Largest strobe delay step (ps) | 2.82 to 3.30 | 3.52 to 4.05 | 2.32 to 2.66 | at most 5 at ss | bench `strobe` |
| Strobe delay reversals | 0 | 0 | 0 | 0 | bench `strobe` |
| Serialiser errors, main and post (of 128) | 0 | 0 | 0 | | bench `ser4to1` |
| Slicer capture errors at 2 mV overdrive (of 40) | 0 | 0 | 0 | | bench `capture` |
| Lane bit errors (of 132 compared) | 0 | open | open | 0 | bench `lane` |
| Lane eye at the slicer input (mV, UI) | 97.8, 0.93 | open | open | 60, 0.50 at ss | bench `lane` |
| Lane energy (pJ/bit) | 0.477 | | | at most 1.2 at tt | bench `lane` |

The lane figures are from `signoff sim signoff/huadq.toml lane --corner tt` on the tree of commit a33e3dc, with every data-path block as transistors. The main lane transient costs 14.0 CPU seconds a simulated UI (`make lane-cpu`), and a whole lane run at tt about 66 CPU minutes. More detail is in `doc/datasheet.rst`. The rows still open are listed in `signoff/pending`, which CI prints.

## Set-up

The project needs ngspice with OSDI, the ASAP7 PDK under `$PDK_ROOT`, g++, GNU make, Python 3 and the sign-off command `signoff`. These are on a machine of the chip kind. `.ci/run` installs the Debian packages it needs and runs everything from a fresh clone.

To run the main job, the transistor lane at the typical corner:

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
| `bench/` | command benches in Python that write and run ngspice decks |
| `model/` | C++: channel generator, measurement tools, ZQ code search |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | test runner, self-made cases and fixtures |
| `doc/` | datasheet, design review, design notes, plots |
