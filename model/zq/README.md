# ZQ code search

`zq_search` finds the pull-up or pull-down code of one ZQ calibration step from the comparator decisions that ngspice gives for every code. The driver bench and the lane bench call it through `bench/zq.py`.

## 1 Calibration

The replica (`spice/zq_replica.sp`) is compared with VDDQ/2 by the StrongARM comparator at each code. The pull-up step sets the code at which the ZQ pin, one pull-up leg beside 12·R_B against the precise 600 ohm resistor, reaches VDDQ/2. The pull-down step then holds that pull-up code and sets the code at which the midpoint of a pull-up leg over a pull-down leg reaches VDDQ/2.

A comparator with offset trips early in one input order and late in the other. Each step therefore runs two searches, one with the inputs in normal order and one with them swapped, and takes the mean of the two trip codes rounded down. The offset then cancels to within one code.

## 2 Decisions from DC sweeps

`bench/zq.py` builds the decisions from two results, a sweep of the replica and the comparator's trip points, instead of clocking the comparator at every code. A calibration then takes about two CPU minutes.

The replica is swept once for each step by `bench/zq_sweep.sp`, the one sweep deck of the driver bench and the block runs. The codes are stepped through 0 to 63 in one transient from zero, each held for a slot of 200 ps, and the swept node (zq or mid) is read at 60%, 77.5% and 95% of each slot. The last read less VDDQ/2 is the code's d. A code whose first and last reads differ by more than 0.05 mV is still moving, and the sweep is then run again with a longer slot. The slot is chosen in 50 ps steps, up to 1 ns, so that one exponential through that code's three reads moves by half the limit. A code still moving in the third run fails the bench. The ZQ resistor is the precise external 600 ohm part and is not scaled with `res_scale`.

The comparator's trip point is measured once per corner in each orientation, with its own fixed-seed `vos`. A staircase of 0.5 mV steps over vos +-8 mV is applied through 300 ohm against VDDQ/2 from the same 10 kohm divider with 1 pF, and the comparator is clocked at 4 GHz. The trip is the midpoint between the last 0 and the first 1. A staircase that does not start at 0, does not end at 1, or changes its decision more than once fails the run.

The decision for each code then follows from the sweep and the trips as listed in the following table, where d is the swept node minus VDDQ/2. The comparator trips at d > `trip_normal` with the node on `inp`, and at -d > `trip_swapped` with the node on `inn`. On the pull-down step the normal search has the node on `inn`.

| Step      | Normal decision   | Swapped decision  |
|-----------|-------------------|-------------------|
| pull-up   | d > trip_normal   | -d > trip_swapped |
| pull-down | -d > trip_swapped | d > trip_normal   |

## 3 Decision table

The table holds one row for each code from 0 to 63 in order, with three fields separated by blanks: the code, the decision with normal inputs and the decision with swapped inputs. Each decision is 0 or 1. Lines that start with `#` are comments. The bench orders the inputs so that the normal decision is 0 and the swapped decision is 1 at the weak end of the code range.

## 4 Search

Each search starts at code 0 and steps up one code a comparison. It stops at the first decision that differs from its start value, and that code is its trip code. The chosen code is (normal + swapped) / 2 in integer arithmetic, rounded down, because the node voltage bends with code (concave for the pull-up, convex for the pull-down), so the code-domain mean of two trips equally far from the reference in volts always lies above the offset-free code. At ss with 30 mV of comparator offset the trips are 27 and 60 against an offset-free 42.

The results are printed on stdout as listed in the following table.

| Figure         | Meaning                          |
|----------------|----------------------------------|
| `trip_normal`  | trip code with normal inputs     |
| `trip_swapped` | trip code with swapped inputs    |
| `code`         | chosen code                      |

## 5 Errors

No figure is printed when a search fails. The exit status gives the cause, as shown in the following table, and a message that starts with `error:` names the failing search.

| Status | Cause                                                                  |
|--------|------------------------------------------------------------------------|
| 2      | missing or unreadable file, a malformed row, a code out of order, a decision other than 0 or 1, or not exactly 64 rows |
| 3      | a search already shows its far decision at code 0, so the trip point lies below the range |
| 4      | a search reaches code 63 without a trip (time-out)                     |

A missing or shorted ZQ resistor gives status 3 or 4.

At every point it runs, the driver bench also builds the decision tables of both steps from the comparator's trip points with offsets of +30 and -30 mV, on the same sweeps. It prints the count of searches on these tables that end with status 3 or 4 as `zq_trips_outside_range`, and any other status fails the bench.

## 6 Tests

`make test` runs every case in `tests/cases/zq/` through `model/zq/test_zq_search.sh`. Each `CASE.table` has a `CASE.expected` that holds either the three printed lines or `exit N`. The cases with a known answer are listed in the following table. The garbled cases (`bad_decision`, `missing_row`, `swapped_rows`, `short_row`, `fraction`, `empty`, `no_such_file`) must exit with status 2.

| Case                  | Trips (normal, swapped) | Expected            |
|-----------------------|-------------------------|---------------------|
| `centred`             | 30, 30                  | code 30             |
| `offset_positive`     | 33, 27                  | code 30             |
| `offset_negative`     | 27, 33                  | code 30             |
| `rounding`            | 27, 30                  | code 28             |
| `range_ends`          | 1, 63                   | code 32             |
| `first_flip`          | blips at 21 and 34      | 21, 34, code 27     |
| `never_trips`         | normal never trips      | status 4            |
| `swapped_never_trips` | swapped never trips     | status 4            |
| `below_range`         | normal trips at 0       | status 3            |

The trip point and the decision tables are checked by `model/zq/test_zq_tables.py`. Trips of +1.2 mV and -3.1 mV must read as the 0.5 mV midpoints beside them, a staircase that never trips, falls or changes twice must fail, and sweeps of 1 mV a code with trips of 4.5 and -2.5 mV in both orders must give known trip codes in both steps. Tables with a search that never trips or trips at code 0 must count 1 for each such search and 0 when both trip inside, and a garbled or missing table must fail the count.

The slot of the replica sweep is checked by `model/zq/test_zq_sweep.py`. A code settling with a time constant of 16.4 ps must give a 250 ps slot in either sign, one of 32.8 ps must give 450 ps on either of two moving codes, and a ringing code must double the slot. Missing, garbled or infinite reads must fail. With a stand-in for ngspice, a settled sweep must run once, a sweep that settles at 250 ps twice, and one that never settles exactly three times before it fails.

The driver bench's own arithmetic is checked by `model/zq/test_driver_figures.py`. Levels of twelve ideal legs must give 1.58, 3.52 and 6.02 dB of de-emphasis and a largest step of 2.50 dB, in either order of the settings, and swapped or missing levels must fail. A driver state run again with its settle time doubled must read the pad at 250 and 300 ps and start its current ramp 150 ps later.
