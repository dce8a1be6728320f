# Measurement tools

The four tools read the tables that ngspice writes with `wrdata` and print their figures as `name = number` lines on stdout, which is the form that the benches pass on to signoff. They are built into `build/bin/` by `make tools`. A tool prints its figures only after every step has succeeded. On any error it prints `tool: error: message` on stderr, prints no figure and exits with status 1.

## 1 Inputs

### 1.1 Waveform tables

The table must be written with `set wr_singlescale` and `set wr_vecnames`. The first line then holds the column names and every following line holds one number for each of them. The first column is time for a transient and the swept variable for a DC sweep. A column is found by its exact name first, then by the same name in any case, and `i(vdrv)` also finds a column written as `vdrv#branch`.

The reader rejects a file with no header, a header of numbers, a row with a different field count, a field that is not a finite number, an empty line between rows and a table without rows. In a transient, time must never decrease. A window `--from T0 --to T1` must satisfy T0 < T1 and must lie inside the time span of the data. Its ends may pass the data by 1e-5 of the span (0.25 ps in a 25 ns run), because a bench often gives its stop time, printed to six digits, as T1.

### 1.2 Bit files

A bit file holds the sent bits as the characters 0 and 1, bit 0 first. White space and line breaks are ignored, and any other character is an error.

## 2 bitcmp

```
bitcmp --wave F --clock COL --data COL [--clock COL --data COL ...]
       --capture SECONDS --threshold VOLTS --bits FILE --from T0 --to T1
```

Each `--clock` is paired with the `--data` in the same position. For each pair the tool finds the rising crossings of the clock through the threshold that fall inside the window, with the crossing time interpolated between samples. A sample on a falling edge is never taken. The data is read at crossing time plus the capture delay by linear interpolation and gives a 1 when it is above the threshold. A capture instant outside the data is dropped rather than extrapolated. The bits of all pairs are merged in order of their crossing times, and bits read on the same crossing (several pairs with one clock) keep the order in which their pairs are given.

The sent sequence is treated as repeating. Every offset into the bit file is tried, with the comparison wrapping from the end of the file to its start, and the offset with the fewest errors is kept (the smallest one on a tie). A file that holds one PRBS period is therefore enough for a longer run. Fewer than 16 received bits is an error.

The figures are listed in the following table.

| Figure             | Unit | Meaning                                             |
|--------------------|------|-----------------------------------------------------|
| `bits_checked`     |      | received bits, all of which are compared            |
| `bit_errors`       |      | errors at the best offset                           |
| `latency_bits`     |      | offset in the bit file of the first received bit    |
| `first_bit_time_s` | s    | sampling instant (crossing plus capture) of bit one |

## 3 eye

```
eye --wave F --signal COL --bits FILE --ui SECONDS --t-bit0 T --from T0 --to T1
    [--lag-min N --lag-max N] [--steps 64]
```

Bit n of the file is launched at T + n·UI. The eye at a delay d = lag + p (in UI, p in [0, 1) in `steps` steps) uses the samples v(T + (n + d)·UI) that lie inside the window, each labelled by bit n. Its height is the lowest one minus the highest zero. An instant counts only when it holds at least 16 bits with both ones and zeros, and fewer than 16 bits at every instant is an error. The lags run from `--lag-min` to `--lag-max` (0 and 64 by default).

The best sampling instant is the centre of the longest run of instants at the largest height. Equal peaks more than one UI apart make the path delay ambiguous, which happens with a periodic pattern and a lag range longer than its period, and the tool stops with an error that asks for a narrower range. The threshold is the midpoint between the lowest one and the highest zero at the best instant.

The width is found at that threshold on a finer grid of 1/256 UI. It is the length of the run of instants through the best instant at which every one lies above the threshold and every zero below it, capped at 1 UI. The scan continues past the ends of the UI into the next lag, because an opening that straddles a UI boundary belongs to the same bits on both sides. A closed eye is printed with its height (zero or negative) and a width of 0.

The figures are listed in the following table.

| Figure             | Unit | Meaning                                                    |
|--------------------|------|------------------------------------------------------------|
| `eye_height_mv`    | mV   | largest height                                             |
| `eye_phase_ui`     | UI   | delay from launch to the best sampling instant (lag + p)   |
| `eye_threshold_mv` | mV   | threshold at the best instant                              |
| `eye_width_ui`     | UI   | open run at that threshold, resolution 1/256 UI            |
| `eye_bits`         |      | bits used at the best instant                              |

## 4 energy

```
energy --wave F --vdd VOLTS --from T0 --to T1 --bits N --supply COL:WEIGHT [...]
```

Each supply column is the current of a voltage source as ngspice reports it. That current flows into the + node of the source, so a source that delivers power reads negative. The charge drawn is minus the trapezoid integral of the current over the window, with both ends of the window interpolated. The energy of a supply is VDD times its charge times its weight, divided by N bits. A weight of 0.125 shares the strobe path over the eight DQ of a byte. A supply with a negative net charge absorbs current over the window, and the tool stops with an error that names the column and asks for its sign to be checked.

The figures are listed in the following table.

| Figure                      | Unit      | Meaning                                |
|-----------------------------|-----------|----------------------------------------|
| `energy_<name>_pj_per_bit`  | pJ/bit    | one supply, name taken from the column |
| `energy_pj_per_bit`         | pJ/bit    | sum over the supplies                  |

The name drops `i(...)` or `#branch` from the column and is written in lower case, so `i(vdrv)` gives `energy_vdrv_pj_per_bit`. Two supplies with the same name are an error.

## 5 impedance

```
impedance --wave F --voltage COL --current COL [--span AMPS]
```

The table is a DC sweep of a current forced into the pad, with the ODT in place to set the DC level. The current column is read through a 0 V source between the driver output and the pad, with its + node at the driver, so a positive value flows out of the driver into the pad. The tool fits a least-squares line of the pad voltage against this current over the points whose current lies within the span (1 mA by default) of the middle of its range over the sweep. The impedance is the negative slope of that line.

Note that the pad current, or the swept current itself, gives the driver in parallel with the ODT (about 25 ohm) instead. The tool refuses the sweep variable as the current column and refuses a transient table. A fit with fewer than 3 points, a current range under the span and a slope that gives zero or negative impedance are errors. The last usually means that the 0 V source is turned the wrong way.

The figures are listed in the following table.

| Figure   | Unit | Meaning                    |
|----------|------|----------------------------|
| `z_ohm`  | ohm  | driver output impedance    |
| `points` |      | sweep points in the fit    |

## 6 Tests

`make test` runs every case of `tests.sh`, each as its own test named `bash model/measure/tests.sh CASE`. The case files in `tests/cases/measure/` come from `cases.cpp`, and the case `case_files` fails when the files and the generator disagree. After a change to `cases.cpp` the files are written again with `make measure-cases`.

The signals with known answers are listed in the following table. Every tool also has cases with a missing, garbled or short input, and each of those must fail with its own message.

| Case file                                | Signal                                                     | Expected                                   |
|------------------------------------------|------------------------------------------------------------|--------------------------------------------|
| `bitcmp_full.txt`                        | full-rate clock, PRBS-7 from bit 40, bit 77 flipped        | 160 bits, 1 error, latency 40              |
| `bitcmp_falling.txt`                     | data inverted while the clock is low                       | 100 bits, 0 errors, latency 5              |
| `bitcmp_quarter.txt`                     | four phases and slicers, pairs in and out of turn          | 95 bits (last capture dropped), latency 100 |
| `bitcmp_word.txt`                        | four bits changing together, one clock 2 UI later          | 96 bits, latency 200 (204 read 300 ps late), 26 errors with two pairs swapped |
| `bitcmp_pick.txt`, `pick_a/b.bits`       | word planted twice with 1 and 2 flips, both orders         | 1 error, latency 180 or 50                 |
| `eye_trapezoid.txt`                      | 250 mV NRZ, 0.3 UI edges, rise 0.15 UI late, fall early    | 250 mV, 0.70 UI, 575 mV, 5.55 UI           |
| `eye_straddle.txt`                       | the same, opening across a UI boundary                     | 0.70 UI at 6.30 UI                         |
| `eye_ones_isi.txt`, `eye_zeros_isi.txt`  | first one at 660 mV, or first zero at 510 mV               | 210 mV and 190 mV                          |
| `eye_late.txt`, `eye_early.txt`          | rise and fall displacements swapped                        | 5.65 UI and 5.45 UI                        |
| `eye_inverted.txt`                       | signal of the inverted bits                                | −250 mV, width 0                           |
| `energy.txt`                             | ramp, triangle pulses and a constant, window 1 to 9 ns     | 0.175, 0.14, 0.04375 pJ/bit at 0.7 V       |
| `z45_*.txt`, `z55_*.txt`                 | ideal drivers into 50 ohm, pull-up and pull-down           | 45 and 55 ohm within 0.5 ohm               |
| `z45_bent.txt`                           | 45 ohm within 1 mA of DC, 120 ohm beyond                   | 45 ohm from 7 points                       |
