# Logic bench

`logic_bench` runs the training logic of `rtl/` (Verilated, shared with the link model) through a set of planted cases and checks each stated outcome. It is built by `make tools` and run as

```
build/bin/logic_bench --tables tests/cases/blocks
```

where the folder holds the block tables of the `tt`, `ss` and `ff` corners. `--case NAME` runs one case, and `--random-init SEED` starts every variable of the Verilated logic at a random value drawn from SEED (a positive integer) instead of zero, as flip-flops power up on silicon. `make test` runs the whole bench in that way at seeds 11 and 12, and every case must pass except those listed as misses in `tests/known_misses`, which `make test` runs again one by one (`bash tests/logic/test.sh case NAME`) and reports as listed misses. Most cases train on the link model of `model/link` with the tables as read, or with one table or knob changed in memory. The serialiser and FIFO cases run on an ideal digital loopback (`loopback.cpp`) in which the bench owns every clock edge and every slicer decision. In both, a delay code acts on the strobe edges that enter the line after it is written, which reach the slicers and `clk_rx` the strobe path's latency later. The link model takes that latency from the tables (`model/link/README.md`, section 2.3), and the loopback from its setting `strobe_latency_ps`, which the cases at ss set to the ss tables' latency.

## 1 Output

The bench prints one line for each case, `case NAME pass` or `case NAME FAIL reason`, and then the figures listed in the following table. The cases of the re-centre command at a range end, and those ending in `_best_dm`, print the codes and margins they decide on in an indented line under their own. It exits 0 whenever it ran. A case that cannot run, for example because a table is missing, is a failure.

| Figure                        | Meaning                                                         |
|-------------------------------|-----------------------------------------------------------------|
| `failures`                    | cases that failed                                               |
| `zq_timeout_flagged`          | 1 when the missing ZQ resistor case ended in `zq_timeout`       |
| `training_clocks_nominal`     | word clocks of training at tt (`train_tt`)                      |
| `training_clocks_retry`       | word clocks of training with one Vref retry (`vref_start_low_ss`) |
| `training_clocks_two_windows` | word clocks of training with two windows (`two_windows_0_8`)    |
| `recentre_clocks`             | word clocks of the re-centre command (`recentre_drift_ss`)      |

A training or command figure reads -1 when its case could not run.

## 2 Pass rules

Training passes when `train_done` is set with no flag within 4096 word clocks. The other rules are given in the following table.

| Cases                      | Planted                                                      | Passes when                                                       |
|----------------------------|--------------------------------------------------------------|-------------------------------------------------------------------|
| `train_tt`, `_ss`, `_ff`   | tables as read                                               | trains, pu and pd within 1 code of the offset-free codes, delay within 0.1 UI of a window centre, no word error in 64 clocks |
| `errors_after_done`        | tt                                                           | error counts read 0 64 clocks after `train_done`, with no clear   |
| `zq_missing`, `zq_shorted` | ZQ node at VDDQ or ground                                    | training ends with `zq_timeout`                                   |
| `zq_offset_low_*`, `_high_*` | replica trip codes near the low end (7, 9) or the high end (58, 56), offset -15, 0, +15 mV | pu and pd within 1 code of the offset-free codes                  |
| `zq_offset_ss_*`, `_ff_*`  | offset -30 and +30 mV                                        | as above, and no `zq_timeout`                                     |
| `two_windows_K_8`          | delay range 2.4 UI, data delayed by K/8 UI                   | trains, delay within 0.1 UI of the centre of a whole window       |
| `window_cut_K_8`           | delay range 1.7 UI, data delayed by K/8 UI                   | as above                                                          |
| `skew_ss_K_8`, `skew_ff_K_8` | data delayed by K/8 UI                                     | as above                                                          |
| `vref_start_low_ff`, `_ss` | start 29 mV below the eye middle, DQ0 slicer 0 at -20 mV     | trains, and at ss the start needs a retry                         |
| `eye_60mv`                 | ss pulse scaled to a 60 mV peak-distortion eye               | trains                                                            |
| `vref_centre`              | tt                                                           | every DQ's Vref within 2 codes of the centre of its passing run   |
| `vref_above_high`          | DAC over 70 to 130% of VDDQ                                  | Vref centred as above, and a code above the high level counts errors on every DQ |
| `strobe_stopped_*`         | strobe stopped from clock 0 or 300                           | training ends with `strobe_stopped`                               |
| `rx_phase_P_ui`            | ss, RX side moved by P UI against the word clock             | trains, no word error in 128 clocks                               |
| `word_skew_*`              | DQ flight times spread over 21 UI (model knob `dq_skew_s`)   | trains, each DQ's latency (slip less 16 word delays) follows its skew |
| `reset_at_N`               | reset at word clock N                                        | trains again to the codes of an undisturbed run                   |
| `prbs_switch`              | PRBS-7 to 15 and back, twice                                 | no word error in 128 clocks after each switch                     |
| `dac_settling`             | ss, slowest measured DAC time constant against an instant DAC | same Vref and delay codes                                         |
| `strobe_latency_K_8`       | ss, strobe path latency K/8 word clock (K = 0 to 20, 0 to 5 ns at code 0) | trains, delay within one code of the centre of the reference window |
| `ser16to4_phases`          | loopback, word clock at 80 phases against ck0                | every DQ carries one unbroken PRBS-7 stream                       |
| `fifo_delay_sweep_ss`      | loopback, strobe arriving at 8 times over the word, data following the strobe | no word error while the delay walks over the ss range and back |
| `loopback_word_skew_*`     | loopback, DQ flight times spread over 21 UI                  | as `word_skew_*`                                                  |
| `rx_clock_quarter_*`       | loopback at ss, `clk_rx` 125 ps before or after ph3 while the retimed bits change on ph1 | trains with no flag, no word error in 256 clocks |
| `recentre_drift_ss`        | ss trained, then every phase edge and slicer instant 48 ps earlier (`Link::set_tables`), as the delay line at code 47 moves from 105 to -40 C, and the re-centre command (CONTROL bit 2) | command done with no flag, delay within 2 codes of the code that makes up 48 ps, slip and word delay unchanged, words framed as before (`framing_shift` and `delivered_shift`), error counts 0 over 128 clocks after it without a clear, timing margin at 1e-12 (2 mV, 1 ps) at least 0.25 UI |
| `drift_ss_bites`           | the same shift with no command                               | word errors in 128 clocks, or a timing margin at 1e-12 under 0.25 UI |
| `recentre_far_ss`          | as `recentre_drift_ss` with the strobe 80 ps earlier, past half a UI | command done with no flag within 2,048 word clocks, the delivered words unmoved once the framing shift at the slicers and any change of slip and word delay are counted (`delivered_shift`), error counts 0 over 128 clocks after it, timing margin at 1e-12 at least 0.25 UI |
| `recentre_drift_ss_best_dm`, `recentre_far_ss_best_dm` | as `recentre_drift_ss` and `recentre_far_ss`, at the de-emphasis chosen as `huadq_model --dm auto` chooses it, which is written to DM before training | as `recentre_drift_ss` and `recentre_far_ss` |
| `drift_ss_bites_best_dm`   | as `drift_ss_bites` at the chosen de-emphasis                | as `drift_ss_bites`                                               |
| `recentre_top_cooled_ss`   | ss, strobe moved later in steps of 4 ps until training lands at code 100 or above, then earlier by the line's move on cooling at the trained code (48 ps at code 47, in proportion to the line's delay), and the command | with a window the coarse sweep can take (a failing coarse code on both sides, two coarse codes inside): no flag within 2,048 word clocks, delay within 0.1 UI of the centre of a whole window, delivered words unmoved, error counts 0 over 128 clocks, timing margin at most 0.03 UI under that of a fresh training on the moved tables. With none: `strobe_timeout` alone and the trained code kept |
| `recentre_bottom_warmed_ss` | as above, training at code 20 or below, then later by the line's move on warming | as above |
| `recentre_no_window_ss`    | as `recentre_top_cooled_ss` on a delay range of 1.2 UI, training at codes 48 to 80, so the move cuts the only window | no window left to take, and the command ends with `strobe_timeout` alone and the trained code kept |
| `window_short_ss`          | ss, delay range 1.2 UI, strobe moved from -120 to +120 ps in steps of 8 ps | trains with no flag at a code that passes at the trained Vrefs |

The timing margin of the re-centre cases is twice the distance from the point to the nearer 1e-12 edge of its window (`model/link/README.md` section 4), at the de-emphasis that the case trains with. The cases without `_best_dm` train at the logic's reset setting dm 0. At ss that window is 0.295 UI wide, and on commit 414c6d5 (`signoff sim signoff/huadq.toml logic`, logic on the model) `recentre_drift_ss` and `recentre_far_ss` read 0.211 and 0.244 UI, so both are listed in `tests/known_misses`.

The cases ending in `_best_dm` choose the de-emphasis first, as the product does. The ss tables are trained once at each setting 0 to 3, a setting that does not train cleanly is left out, and the setting is kept whose smaller margin against its limit (0.25 UI, 12 mV) is largest. On commit 3247c24 (`build/bin/logic_bench --tables tests/cases/blocks`, logic on the model) the choice is dm 2, and `recentre_drift_ss_best_dm` and `recentre_far_ss_best_dm` read 0.532 and 0.502 UI after the command (design note 10.4).

The window and Vref centres come from a noiseless PRBS-7 eye of each slicer built from the pulse table (`eye_check.cpp`). A code passes there when every slicer's threshold lies between the highest zero and the lowest one at its instant, which is the rule the sweeps apply with the checker.

The reference window of `strobe_latency_K_8` is measured on the trained link itself. At the trained Vrefs every delay code is set through the DL override, held 24 word clocks so that its strobe edges, the receive pipeline and the checker's history have passed, and checked over 32 words, in which every slicer meets every bit of the PRBS-7 period. The window is the whole run of passing codes nearest the trained code, and its centre may fall on a half code.

## 3 Limits

The loopback is cycle based, so `ser16to4_phases` shows a mixed, lost or repeated word at any phase, including coincident edges, but cannot show a metastable load. The synthetic tables in `tests/cases/logic/synthetic` are written by `tests/cases/logic/make_tables.py` and serve the tests of the bench itself.
