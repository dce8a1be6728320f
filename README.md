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

Every figure below comes from the transistors (schematic netlists with 0.15 fF of wire load on every driven net), run through `signoff sim` on one ngspice thread. No layout exists, so no figure is from an extracted layout.

| Figure | tt 25 °C | ss 105 °C | ff -40 °C | Limit | Run |
|---|---|---|---|---|---|
| Pull-up impedance, dm 0 to 3 (ohm) | 48.9 | 48.0 to 48.2 | 47.9 | 45 to 55 | bench `driver` |
| Pull-down impedance, dm 0 to 3 (ohm) | 48.9 | 48.4 to 48.5 | 48.1 to 48.2 | 45 to 55 | bench `driver` |
| DC swing at the ODT (mV) | 252.2 | 254.5 | 239.7 | 200 to 300 | bench `driver` |
| De-emphasis dm 1, 2, 3 (dB) | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | 1.58, 3.52, 6.02 | max at least 5.5, step at most 3.0 | bench `driver` |
| Strobe delay range (ps) | 355.5 | 474.3 | 268.6 | at least 125 at ff | bench `strobe` |
| Strobe delay step, largest (ps) | 3.07 | 4.05 | 2.32 | at most 5 at ss | bench `strobe` |
| Strobe delay reversals | 0 | 0 | 0 | 0 | bench `strobe` |
| Serialiser errors, main and post (of 128) | 0 | 0 | 0 | | bench `ser4to1` |
| Slicer capture errors at 2 mV overdrive (of 40) | 0 | 0 | 0 | | bench `capture` |

The lane figures are in the datasheet, `doc/datasheet.rst`, with the run that made each. The figures still open are listed in `signoff/pending`.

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
