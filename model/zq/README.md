# ZQ code search

`zq_search` finds the pull-up or pull-down code of one ZQ calibration step from the comparator decisions that ngspice gives for every code. The driver bench and the lane bench call it through `bench/zq.py`.

## 1 Calibration

The replica (`spice/zq_replica.sp`) is compared with VDDQ/2 by the StrongARM comparator at each code. The pull-up step sets the code at which the ZQ pin, one pull-up leg beside 12·R_B against the precise 600 ohm resistor, reaches VDDQ/2. The pull-down step then holds that pull-up code and sets the code at which the midpoint of a pull-up leg over a pull-down leg reaches VDDQ/2.

A comparator with offset trips early in one input order and late in the other. Each step therefore runs two searches, one with the inputs in normal order and one with them swapped, and takes the rounded mean of the two trip codes. The offset then cancels to within one code.

## 2 Decision table

The table holds one row for each code from 0 to 63 in order, with three fields separated by blanks: the code, the decision with normal inputs and the decision with swapped inputs. Each decision is 0 or 1. Lines that start with `#` are comments. The bench orders the inputs so that the normal decision is 0 and the swapped decision is 1 at the weak end of the code range.

## 3 Search

Each search starts at code 0 and steps up one code a comparison. It stops at the first decision that differs from its start value, and that code is its trip code. The chosen code is (normal + swapped + 1) / 2 in integer arithmetic, so halves are rounded up.

The results are printed on stdout as listed in the following table.

| Figure         | Meaning                          |
|----------------|----------------------------------|
| `trip_normal`  | trip code with normal inputs     |
| `trip_swapped` | trip code with swapped inputs    |
| `code`         | chosen code                      |

## 4 Errors

No figure is printed when a search fails. The exit status gives the cause, as shown in the following table, and a message that starts with `error:` names the failing search.

| Status | Cause                                                                  |
|--------|------------------------------------------------------------------------|
| 2      | missing or unreadable file, a malformed row, a code out of order, a decision other than 0 or 1, or not exactly 64 rows |
| 3      | a search already shows its far decision at code 0, so the trip point lies below the range |
| 4      | a search reaches code 63 without a trip (time-out)                     |

A missing or shorted ZQ resistor gives status 3 or 4.

## 5 Tests

`make test` runs every case in `tests/cases/zq/` through `model/zq/test_zq_search.sh`. Each `CASE.table` has a `CASE.expected` that holds either the three printed lines or `exit N`. The cases with a known answer are listed in the following table. The garbled cases (`bad_decision`, `missing_row`, `swapped_rows`, `short_row`, `fraction`, `empty`, `no_such_file`) must exit with status 2.

| Case                  | Trips (normal, swapped) | Expected            |
|-----------------------|-------------------------|---------------------|
| `centred`             | 30, 30                  | code 30             |
| `offset_positive`     | 33, 27                  | code 30             |
| `offset_negative`     | 27, 33                  | code 30             |
| `rounding`            | 27, 30                  | code 29             |
| `range_ends`          | 1, 63                   | code 32             |
| `first_flip`          | blips at 21 and 34      | 21, 34, code 28     |
| `never_trips`         | normal never trips      | status 4            |
| `swapped_never_trips` | swapped never trips     | status 4            |
| `below_range`         | normal trips at 0       | status 3            |

The driver bench's own arithmetic is checked by `model/zq/test_driver_figures.py`. Levels of twelve ideal legs must give 1.58, 3.52 and 6.02 dB of de-emphasis and a largest step of 2.50 dB, in either order of the settings, and swapped or missing levels must fail.
