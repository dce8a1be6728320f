# Channel generator

## 1 Design

The channel is the memory-down board path of the slice: controller package, 50 ohm stripline and DRAM package between 50 ohm ports. The 200 fF pad and ESD capacitance at each end is placed by the lane top and is not part of the channel. `channel_gen` reads the board from `board.params`, solves for the stripline length that gives the requested insertion loss at 4 GHz, and writes an RLGC ladder for ngspice together with the analytic S21 of the same board.

The analytic line has the per-metre series impedance and shunt admittance

    Z(f) = R_dc + R_s sqrt(f) (1 + j) + j 2 pi f L
    Y(f) = 2 pi f C tan_delta + j 2 pi f C (1 - 2 tan_delta / pi ln(f / f_ref))

so R(f) = R_dc + R_s sqrt(f) and G(f) = 2 pi f C tan_delta. The reactive terms that come with the skin and dielectric loss are kept because the ladder is causal and must match the phase as well as the magnitude. Each package is a pi section (C/2, series R and L, C/2). The loss is the magnitude of S21 of package, line and package in cascade, and the length is found by bisection to within 1 pm.

## 2 Parameters

Every line of `board.params` is `name = value`, with the unit in the name. A `#` starts a comment. Every name must be given exactly once, and every value must be a positive number. Any other line is rejected with the file name and line number. The names and the values of the board are listed below.

| Name | Value | Meaning |
|---|---|---|
| z0_ohm | 50 | port reference impedance |
| ctrl_pkg_r_ohm, ctrl_pkg_l_ph, ctrl_pkg_c_ff | 0.15, 350, 300 | controller package |
| line_rdc_ohm_per_m | 6.6 | stripline DC resistance |
| line_rs_ohm_per_m_sqrthz | 1.5e-3 | skin coefficient R_s |
| line_l_nh_per_m | 333.6 | external inductance |
| line_c_pf_per_m | 133.4 | capacitance at line_c_ref_hz |
| line_c_ref_hz | 1e9 | reference frequency f_ref of C |
| line_tan_delta | 0.02 | loss tangent (below 0.5) |
| dram_pkg_r_ohm, dram_pkg_l_ph, dram_pkg_c_ff | 0.25, 500, 350 | DRAM package |

L and C give 50 ohm and an effective permittivity of 4.0, which is typical of an FR-4 class stripline.

## 3 Use

The generator is called as

    build/bin/channel_gen --params model/channel/board.params --loss-db 9.0 --out DIR

and writes the files below into DIR. It prints the lines of `channel.info` on stdout and exits non-zero on any error.

| File | Contents |
|---|---|
| channel.sp | `.subckt channel in out`, reference node 0 |
| channel_s21.txt | frequency (Hz), \|S21\| (dB) and unwrapped phase (deg) of the analytic board, 0 to 40 GHz in 10 MHz steps |
| channel.info | `flight_time_s`, `length_mm` and `segments` |

The flight time is the delay from the centre of a 125 ps pulse at the source to the peak of the analytic response at the far port. It includes the packages and the dispersion of the line.

## 4 Ladder

The stripline is cut into segments of at most 15 ps delay. Each segment has a series inductor, and adjacent inductors are coupled by K elements so that the mutual inductance is L/12 of a segment. The coupling removes the leading phase error of a lumped LC ladder, which would otherwise need about three times as many segments. The end inductors carry one mutual inductance more, so the total series inductance is exact. Every node has its share of the high-frequency capacitance.

The loss is lumped on every second segment. A loss segment has the DC resistance and five parallel R-L sections in series, which give R_s sqrt(f) (1 + j) from about 50 MHz to 50 GHz. A loss node has five series R-C branches to node 0, which give G(f) and the falling capacitance from about 30 MHz to 50 GHz. The poles are fixed and log-spaced, and the element values are a least-squares fit from 10 MHz to 20 GHz. A ladder loses slightly more than the line it stands for, so R and G are fitted to targets lowered by 1 + (omega tau)^2 / 19, where tau is the segment delay. The loss spacing causes a Bragg notch near 17 GHz, which lies above the checked band.

The resistors of the channel model copper and laminate, not on-chip resistors, so they are not scaled by `res_scale`. The loss at each corner is set by `--loss-db`.

## 5 Verification

The tests run from `make test` and use ngspice directly, with one thread, in folders under `build/tests/channel/`. The ladder is driven from a 2 V source through 50 ohm and loaded with 50 ohm, so that v(out) equals S21. The limits are given in the following table.

| Test | Check | Limit |
|---|---|---|
| loss 9.0, loss 12.0 | \|S21\| at 4 GHz, analytic and ladder `.ac` | requested loss ±0.1 dB |
| loss 9.0, loss 12.0 | analytic S21 at DC against the divider of the series resistances | 0.001 dB |
| loss 9.0, loss 12.0 | flight time against the lossless delay of line and packages | 2% |
| ac 9.0, ac 12.0 | ladder `.ac` against analytic, 10 MHz to 12 GHz | 0.5 dB |
| pulse 9.0, pulse 12.0 | ladder transient against the inverse Fourier transform of the analytic S21, for a 1 V, 125 ps pulse with 20 ps edges | rms error 2% of the peak over 4 UI before to 16 UI after the peak, peak 3%, peak time 12.5 ps |
| params | every file `tests/cases/channel/bad_*.params` fails with its line named, and bad `--loss-db` values fail | |
| checker | `channel_check` on a pure 2 ns delay: known pulse, and failure on a halved, doubled, negated, late, short, garbled or missing trace | |

The results at the two losses used by the project are listed below. The CPU time is that of one channel alone in ngspice for 24 ns at a 1 ps maximum step, with only v(out) saved.

| Figure | 9 dB | 12 dB |
|---|---|---|
| Stripline length | 378.9 mm | 506.6 mm |
| Flight time | 2.554 ns | 3.400 ns |
| Segments | 170 | 226 |
| Ladder loss at 4 GHz | 8.970 dB | 11.936 dB |
| Largest `.ac` error, 10 MHz to 12 GHz | 0.13 dB (12 MHz) | 0.17 dB (12 MHz) |
| Pulse rms error | 1.11% | 1.38% |
| Pulse peak error | 1.65% | 0.91% |
| Pulse peak shift | 3 ps | 4 ps |
| Transient CPU time, 24 ns | 17.5 s | 24.3 s |

The segment delay and the loss target factor were set on these runs. At 3 dB and 20 dB the largest `.ac` error is 0.31 dB and 0.28 dB, and the ladder loss at 4 GHz is within 0.01 dB and 0.10 dB, which were checked once and are not part of the tests.

## 6 Plot

`plots/channel_loss.py DIR --run LABEL` runs an ngspice `.ac` on DIR/channel.sp and draws the ladder and analytic \|S21\| into `doc/img/channel_loss.png`, with LABEL naming the run under the plot. `make plots` passes the commit as the label.
