# Link model

The link model runs the Verilated `huadq_logic` against a bit-by-bit model of the eight DQ and the strobe, built from the block tables of one corner. The logic trains on it exactly as on silicon (ZQ, strobe and Vref sweeps, alignment), and the trained point is then judged by a statistical eye at 1e-12. The library (`link.h`, `build/link/liblink.a`) serves `build/bin/huadq_model` and the logic bench. Both are built by `make tools`, the Verilated logic into `build/verilated/`.

## 1 Timing frame

All times are in the pulse frame of the block tables, in which bit n of a DQ is launched at t = n UI. The clocks of the logic are placed in that frame as follows.

| Clock | Period | Rising edges |
|---|---|---|
| `clk_tx` | 500 ps | t = 4m UI. The word on `tx_bits` after edge m is launched as bits 4(m+1) to 4(m+1)+3, bit 4i of the word first |
| `clk_word` | 2 ns | t = k·2 ns plus the word phase knob |
| `clk_rx` | 500 ps | at the ph3 edge (`phase3_s` of the summary) plus the RX latency knob, shifted by the strobe delay in force when the edge entered the line (section 2.3), the divider state and the RX phase knob |

Edges that fall together are applied before one evaluation of the logic. Reset is changed in the middle of a word clock, away from every edge. Reset is low from the first evaluation, and the logic is Verilated with `--x-initial-edge`, so every asynchronous reset acts at that evaluation as it would on silicon, including those of the receive side, whose clock stops during reset. Every register starts at zero, or random with the knob `random_init_seed`.

## 2 Data path

### 2.1 Slicer input

The driver is linear, so the slicer input of a DQ is the superposition of the pulse table p(t) at the de-emphasis k (`dm_code`) in use:

    v(t) = low + (k/12)(high - low) + sum_n b_n q_k(t - n UI)
    q_k(t) = ((12 - k)/12) p(t) - (k/12) p(t - UI)

Every cursor inside the table's span is summed. A change of `dm_code` applies to all bits at once, which only matters for the few UI after training writes it.

### 2.2 Slicers

Slicer s of DQ i samples every 4 UI at its own instant and decides 1 when v is above its own threshold.

    instant   = instant_s + delay(dl) - delay(0) + 2 UI · divider + jitter
    threshold = vref_dac(t) + offset_v + noise

Here dl is the delay code that was in force when the strobe edge of that clock entered the delay line (section 2.3). The divider state is drawn from the seed, so slicer 0 sees bit 0 or bit 2. Jitter and noise are seeded Gaussian draws, one each a decision. No decision is taken while the strobe is stopped or when `dqs_enable` was low for the word that launched the strobe edge of its clock, and the slicer then holds its last output.

### 2.3 Strobe latency and capture

A delay code is written at the transmitter on a word clock edge and acts only on strobe edges that enter the line after it. Each edge reaches the slicers a latency later, which is taken from the tables:

    latency(dl) = L0 + delay(dl) - delay(0)
    L0          = strobe lag + step crossing + receiver and divider + phase_tree_delay_s

The strobe lag is the mean of `strobe_lag_t_rise_s` and `strobe_lag_c_fall_s` (line at code 0 and split), and the step crossing is the time at which the step response built from the pulse table reaches half of `high_v - low_v`, the flight included. The summary's `phase0_s` is ph0's rising edge at the leaf, folded into 4 UI of the pulse frame in which strobe edge k leaves the serialiser at k UI, and ph0 follows the rising DQS_t edges (even k). L0 is therefore `phase0_s` unfolded in steps of 2 UI to the first value above the three known terms, which leaves the receiver and divider under 2 UI. The committed tables give L0 = 3.203, 3.319 and 3.120 ns at tt, ss and ff, with 35.6, 54.4 and 22.1 ps left to the receiver and divider. The knob `strobe_latency_s` replaces L0.

The model keeps every code that the logic writes with its time. Edge n of phase p has its place at code 0 at `phase_s[p] + 2 UI · divider + 4n UI`, entered the line L0 earlier, and is moved by the delay shift of the code in force at that moment. The clocks of the slicers, the capture and retiming flip-flops and `clk_rx` all follow these edges. The strobe enable is taken at the same moment, from the word that launched the edge (4 UI after its `clk_tx` edge, as the data).

Each slicer is captured by its own flip-flop on ph(s+2), 2 UI after its decision, and slicers 0 to 2 are then retimed onto ph1 beside slicer 3, so the four bits of a DQ change together on ph1 and hold until the next ph1 edge. Each slicer decides at its phase edge plus its own aperture (its instant less its phase edge). At a `clk_rx` edge the logic reads the word retimed on the last ph1 edge, whose slicer s decided (5 - s) UI before that edge. The four bits are then in time order with slicer 0 first. With `clk_rx` on ph3 the word stands still 2 UI either side of the edge, so the RX latency knob (`rx_latency_s`, the logic's own clock latency) changes nothing between -2 and +2 UI, and beyond that reads the word one cycle earlier or later.

The capture edge of slicer s is the last ph(s+2) edge at or before `retime - (1 - s) UI`. While the code stands still that is the one edge in the window `(retime - (5 - s) UI, retime - (1 - s) UI]`, whose nominal place (3 - s UI before the retiming edge) lies 2 UI from either end, so a phase error of up to 2 UI between the phases moves no bit to another cycle. The decision edge is found in the same way, the last ph s edge at or before the capture edge. Only while a code change moves an edge by more than 2 UI can a window hold two edges or none.

### 2.4 Vref DAC

Each DQ's Vref follows its code with the time constant `dac_tau_s`, the slowest of the one-code DAC steps that the block runs measure at the ends and the middle of the range (each also in the summary, as `dac_tau_0_1_s`, `dac_tau_32_33_s` and `dac_tau_62_63_s`). A code change at t0 starts a new exponential from the level reached so far:

    vref_dac(t) = level(code) + (vref_dac(t0) - level(code)) exp(-(t - t0) / dac_tau_s)

A time constant of 0 gives an instant DAC.

### 2.5 ZQ comparator

On every word clock with `zq_strobe` high the comparator decides on the codes present, and `zq_decision` holds the result from then on. The node voltage is read from the zq table (step 0 against `pu_code`, step 1 against `pd_code`). With `zq_swap` low it decides 1 when the node lies above `zq_ref_v + zq_offset_v`. With `zq_swap` high it decides 1 when `zq_ref_v` lies above the node plus the offset. The offset is the trip point of (positive input - negative input), the same sense as the slicers' `offset_v`.

## 3 Training and de-emphasis

With `--dm auto` the logic is trained four times, once at each de-emphasis setting. The setting is written to the DM register (address 0x06) after reset and training is started again (CONTROL, address 0x00, bit 0). The Vref start code, when given, goes to address 0x10 in the same way. A training that ends with `train_done` and no flag gives the trained point. Otherwise the model takes the best point it can find, which is the delay code and per-DQ Vref codes of the lowest worst-DQ error rate at that setting (the centre of the longest run where several are equal), and prints `trained_point = 0`.

The setting with the largest score is chosen, where the score is the smaller of `margin_ui / 0.25` and `margin_mv / 12`, the two margins over their limits in the specification. A trained setting always wins over one that was not trained, and the lower setting wins a tie.

After training, 1024 more word clocks are run and the logic's per-DQ error counts are read back (`word_errors`).

## 4 Margins at 1e-12

The statistical eye holds, for every instant on a grid of 1/256 UI, the distribution of the sum of all cursors but the decided one over independent random bits. Cursors are summed on a 0.01 mV grid, so twenty of them round off at most 0.1 mV, and the result is binned on 0.1 mV. Gaussian noise is convolved into it. The decided bit of a slicer is the one with the largest cursor at its trained instant, and it stays the same while the instant is moved. A slicer's error probability is

    P(t, threshold) = (P(one below threshold) + P(zero above threshold)) / 2

Jitter moves the instant of the whole waveform, so the error probability with jitter is P averaged over a Gaussian of instants (±8.5 sigma, in bins of the grid).

A point passes when each of a DQ's four slicers, at its own threshold and its own instant, errs with probability 1e-12 or less. The window in time is the passing run through the trained point with all four instants moved together at the trained Vref, and the window in volts the passing run with all four thresholds moved together at the trained delay. A margin is twice the distance from the trained point to the nearer edge of its window, so it equals the window only for a point at the window's centre. For a DQ this is the smallest margin of its four slicers. The figures are defined as follows.

| Figure | Definition |
|---|---|
| `margin_ui` | timing margin, worst DQ |
| `margin_mv` | voltage margin, worst DQ |
| `window_ui`, `window_mv` | width of the narrowest DQ window in time, and height of the narrowest in volts |
| `ber_log10` | log10 of the mean error probability of the four slicers at the trained point, worst DQ, floored at -300 |
| `margin_ui_dqI`, `margin_mv_dqI`, `window_ui_dqI`, `window_mv_dqI` | the same for one DQ |
| `margin_ui_dqI_sS`, `margin_mv_dqI_sS`, `window_ui_dqI_sS`, `window_mv_dqI_sS` | the same for one slicer alone |

A window edge is placed where log10 of the error probability crosses -12 between the last passing and the first failing step. Where the passing step has no error at all (a noiseless eye) the edge is placed halfway between them. The eye is interpolated between points of its 1/256 UI grid, so in a noiseless eye an edge reads up to two grid steps inside its true place. A trained point that fails gives windows and margins of 0, never a negative margin. The scans stop at ±2 UI and ±400 mV.

## 5 Command

```
huadq_model --blocks DIR [--noise-rms V] [--jitter-rms S] [--seed N]
            [--dm auto|0|1|2|3] [--skew S] [--zq-offset V]
            [--wave-bits FILE --wave-out FILE]
            [--trace FILE] [--bathtub FILE]
```

The options are listed in the following table.

| Option | Default | Meaning |
|---|---|---|
| `--blocks` | | folder of the block tables of one corner |
| `--noise-rms` | 0 | Gaussian noise at each slicer, V rms |
| `--jitter-rms` | 0 | Gaussian jitter of each sampling instant, s rms |
| `--seed` | 1 | seed of the divider state, noise and jitter |
| `--dm` | auto | de-emphasis setting, or the best of the four |
| `--skew` | 0 | extra channel delay of the data against the strobe, s |
| `--zq-offset` | summary's | ZQ comparator offset, replacing `zq_offset_v` |
| `--rx-latency` | 0 | `clk_rx` after ph3, s (the knob `rx_latency_s`) |
| `--strobe-latency` | tables' | strobe path latency at code 0, s (the knob `strobe_latency_s`) |
| `--wave-bits`, `--wave-out` | | bit file in, waveform table out |
| `--trace` | | training trace of DQ 0 at the chosen setting (section 5.1) |
| `--bathtub` | | bathtub curves at the chosen point (section 5.2) |

The waveform is the noiseless slicer input of DQ 0 for exactly the given bits (bit n launched at t = n UI, zeros outside), at the chosen de-emphasis, every 1 ps from t = 0 to the end of the last bit's pulse. It has the header `time v(dq_rx)` and is read by `build/bin/eye`.

The figures are printed as `name = number` lines and are listed in the following table.

| Figure | Unit | Meaning |
|---|---|---|
| `training_clocks` | | word clocks of the last training, read from the logic (address 0x03) |
| `train_done`, `train_flags` | | the logic's outputs at the end of training |
| `trained_point` | | 1 when the margins are at the trained point, 0 at the best point found |
| `checked_words`, `word_errors` | | words checked by the logic after training, and words in error |
| `margin_ui`, `margin_mv`, `ber_log10` | UI, mV | section 4 |
| `window_ui`, `window_mv` | UI, mV | narrowest DQ window, section 4 |
| `worst_dq_time`, `worst_dq_voltage` | | DQ of the two margins |
| `pu_code`, `pd_code`, `dm_code`, `dl_code` | | codes of the chosen setting |
| `vref_code_dq0` to `vref_code_dq7` | | Vref codes of the chosen point |
| `score_dm0` to `score_dm3` | | score of each setting tried |
| `margin_ui_dqI`, `margin_mv_dqI`, `window_ui_dqI`, `window_mv_dqI` | UI, mV | margins and windows of each DQ |
| `offset_mv_dqI_sS`, `threshold_mv_dqI_sS` | mV | offset and absolute threshold of each slicer |
| `margin_ui_dqI_sS`, `margin_mv_dqI_sS`, `window_ui_dqI_sS`, `window_mv_dqI_sS` | UI, mV | margins and windows of each slicer alone |
| `strobe_latency_ps` | ps | strobe path latency at code 0 in use, L0 of section 2.3 |
| `bits_simulated`, `bits_per_cpu_s` | | DQ bits sent in all runs, and per CPU second of the bit-by-bit runs |

A wrong option or table ends the command with exit status 1, a message on stderr and no figure. A figure that is not finite is printed with the others, and the exit status is then 1 as well.

### 5.1 Training trace

The sequencer keeps its pass decisions inside the logic, so the trace is rebuilt from what the logic shows. The chosen setting is trained a second time with the same seed, which repeats the first training exactly, and STATUS (address 0x02) is read on every word clock of it. Its phase field names the sweep (3 coarse, 5 fine, 7 Vref) one word clock late, and `dl_code` and `vref_code` give the codes. A checked pair starts at every change of code or sweep. The three fine codes below code 0 are all held at 0, so a fine sweep that shows four codes from code 0 on gets its first pair three times. The replay must end with the codes and training clocks of the chosen run, or the command fails.

After training, the pairs are set again in order through the DL and VREF overrides (addresses 0x07 to 0x0F). After 24 word clocks at each pair, the logic's error counts (0x20 to 0x27) are read at the start and at the end of a window of four words on every DQ, or 32 words for the fine strobe steps and the Vref walk, as the sequencer checks them. Codes that the delay line only slews through for less than 5 word clocks are left out. A pair passes as the sequencer books it, with no word in error on DQ 0 in the Vref sweep and on all eight DQ in the strobe sweeps. Note that the pass marks are therefore a second draw of noise, jitter and data pattern at the same codes and not the sequencer's own decisions, so a code at the edge of a window can differ. To show how close they come, the logic's rules for the longest run and the fine edges are applied to the re-checked passes, and the codes they give are written beside those the logic chose.

The trace holds the columns and comment values of the following table.

| Item | Meaning |
|---|---|
| `phase` | `strobe`, `vref` or `recentre`, and `trained` in the last row |
| `dl_code`, `vref_code` | codes of the pair, the Vref code being that of DQ 0 |
| `pass` | 1 when the re-check found no word in error, on DQ 0 alone in the `trained` row |
| `logic_strobe_dl`, `recheck_strobe_dl` | delay after the first strobe sweep, as chosen and as given by the re-checked passes |
| `logic_vref_dq0`, `recheck_vref_dq0` | Vref code of DQ 0 after the Vref sweep, in the same way |
| `logic_recentre_dl`, `recheck_recentre_dl` | delay after the re-centre, in the same way |

Comment lines of the form `# name = value` give these codes and the run (`blocks`, `seed`, `noise_rms_v`, `jitter_rms_s`, `dm_code`). A code of -1 stands for a sweep that was cut short or found no window.

### 5.2 Bathtub curves

The bathtub file holds two tables from the statistical eye of section 4 at the chosen point, each under its own header. The time table moves all four instants of the DQ of `margin_ui` (`worst_dq_time`) together at the trained Vref, in steps of 1/256 UI out to 2 UI. The voltage table moves all four thresholds of the DQ of `margin_mv` (`worst_dq_voltage`) together at the trained delay, in steps of 0.1 mV out to 400 mV. A row gives the offset (`offset_ui` or `offset_mv`) and log10 of the error probability of the worst of the four slicers and of their mean, floored at -300. The window edges at 1e-12 are placed as in section 4 and written as comments (`left_ui`, `right_ui`, `left_mv`, `right_mv`) beside the window and the margin of each scan. The widths must equal the printed windows of their DQ, and twice the nearer edge must equal `margin_ui` and `margin_mv`, within 1e-6 UI and 1e-6 mV, or the command fails.

Neither file changes a printed figure, and the bits of the replay are not counted in `bits_per_cpu_s`. `make plots-model` writes both at ss and draws them into `doc/img/training_ss.png` and `doc/img/bathtub_ss.png`.

## 6 Tables

The reader refuses a missing file, a field that is not a finite number, a row with the wrong number of columns, a table with the wrong number of rows, a code, DQ, slicer or step out of order, a pulse time that does not increase or steps by more than 1 ps, a pulse span short of -1 UI to flight time + 12 UI, a delay that decreases, a slicer instant outside [0, 4 UI) and a summary without one of its values, `strobe_lag_t_rise_s`, `strobe_lag_c_fall_s` and `phase_tree_delay_s` included. Every message names the file and line. A pulse whose step never reaches half the swing gives no strobe latency and ends the run with an error.

## 7 Library

A bench builds a `Link` from `Tables` and `Knobs`, and calls `train()` or steps it with `clock()`. It compiles with `$(LINK_INCLUDE)` and links `$(LINK_LIBS) $(LINK_LDFLAGS)`, all set in `model/link/rules.mk`. The knobs are listed in the following table.

| Knob | Default | Effect |
|---|---|---|
| `noise_rms_v`, `jitter_rms_s`, `seed` | 0, 0, 1 | as the options |
| `zq_offset_v` | summary's | ZQ comparator offset |
| `zq_resistor` | present | `missing` holds node zq at VDDQ, `shorted` at ground, so step 0 never trips |
| `pulse_scale` | 1 | pulse and swing scaled about the middle of high and low |
| `skew_s`, `dq_skew_s` | 0 | data delay of every DQ, and of one DQ, against the strobe |
| `extra_offset_v` | 0 | added to a slicer's offset |
| `dac_tau_s` | summary's | Vref DAC time constant, 0 for an instant DAC |
| `divider_state` | seeded | 0 or 1 |
| `rx_phase_s` | 0 | whole receive side (decisions and `clk_rx`) against the word clock |
| `rx_latency_s` | 0 | `clk_rx` alone against ph3, the logic's own clock latency |
| `strobe_latency_s` | tables' | strobe path latency at code 0 (section 2.3) |
| `word_phase_s` | 0 | `clk_word` against `clk_tx` |
| `strobe_stop_clock` | never | `clk_rx` held low from this word clock on |
| `reset_clock`, `reset_length` | never, 4 | reset asserted again at a word clock, for a number of clocks |
| `dm_code`, `vref_start_code` | logic's | written after reset, and training started again |
| `random_init_seed` | none | every Verilated variable starts random from this seed instead of zero |

A bench may edit the tables before it builds a `Link`, for example a delay table with two windows or one cut by a range end. `Link::on_clock` is called after every word clock. `set_noise()` changes noise and jitter after a quiet training, and `bit_errors()` counts decisions against the bit of their largest cursor inside the model.

`set_tables()` puts the tables of another temperature in force between two word clocks, as a swing acts on a running link. The pulse, the slicer offsets and instants, the phase edges, the flight time and the Vref levels change at once, and each DAC heads for its code's new level from where it stands, with the new time constant. The bits in flight, the codes and the logic's state stay. The new phases and instants are first taken into the divider state already running (`in_divider_frame`): each is moved by whole steps of two UI to within one UI of the running tables' own, because each block run starts the divider afresh and may hold its other state, while silicon keeps its state through a swing.

## 8 Drift between temperature ends

`huadq_drift` trains the byte on the tables of one temperature end, as `huadq_model` does (each de-emphasis setting, the best score among the settings that train with no flag), and judges the trained point on the tables of the other end. It then puts those tables in force on the running link with `set_tables()` and issues the re-centre command (CONTROL bit 2).

```
huadq_drift --train DIR --judge DIR [--noise-rms V] [--jitter-rms S] [--seed N] [--dm auto|0|1|2|3]
```

A slicer's sampling instant in the data frame at delay code dl, and the drift of the strobe path against the DQ path from the trained tables (A) to the judged ones (B), are

    t(dl)          = instant_s + delay(dl) - delay(0)
    strobe shift   = t_B(dl) - t_A(dl), folded into one UI either way by steps of two UI
    dq shift       = centre_B - centre_A
    relative shift = strobe shift - dq shift
    drift          = relative shift / (temp_B - temp_A)

where the centre is the midpoint of the two times at which the pulse table crosses half its peak. A positive relative shift samples later in the eye. The swing that the trained point survives moves every instant of A linearly in temperature by its relative shift, on A's statistical eye, thresholds and offsets, each slicer keeping the bit it decides at the point, as the margin scan does. The swing is the temperature step at which the first slicer errs above 1e-12, where `margin_ui` falls to 0, found in steps of 1/256 UI on the fastest slicer and then by halving. A point that survives twice the step between the ends is reported with `swing_reached = 0`.

The kept slip holds only while every clk_rx edge reads the bits it read before. `framing_shift` compares the last word captured before the swing with the last one after the command: n edges later, every slicer must decide a bit 4n further on, the bit of its largest cursor. It gives the bits by which the words have moved against the kept slip, and fails when the four slicers disagree. The PRBS-7 checker cannot see such a move.

The figures are listed in the following table.

| Figure | Unit | Meaning |
|---|---|---|
| `train_temp_c`, `judge_temp_c` | °C | temperatures of the two table sets |
| `training_clocks`, `train_flags`, `dm_code` | | training on the first tables |
| `margin_ui_trained`, `margin_mv_trained` | UI, mV | margins at 1e-12 at the trained point on the first tables |
| `window_ui_trained`, `window_mv_trained` | UI, mV | narrowest DQ windows there, and `window_ui_before`, `_after` and `_fresh` likewise at the points below |
| `dl_code_before`, `margin_ui_before`, `margin_mv_before` | , UI, mV | trained delay, and margins at that point on the second tables |
| `word_errors_before` | | words in error over 1024 word clocks on the running link after the swing |
| `recentre_flags`, `recentre_clocks` | | flags and TRAIN_CLOCKS after the command |
| `dl_code_after`, `margin_ui_after`, `margin_mv_after` | , UI, mV | delay after the command, and margins there on the second tables |
| `train_done_fresh`, `train_flags_fresh` | | a fresh training on the second tables at the same de-emphasis |
| `dl_code_fresh`, `margin_ui_fresh`, `margin_mv_fresh` | , UI, mV | its delay and margins, at the best point found when it ends with a flag |
| `alignment_kept`, `framing_shift_bits` | | 1 when the ALIGN registers are unchanged, and the bits the words moved |
| `word_errors_after`, `checked_words` | | words in error over 1024 word clocks after the command, and words checked |
| `dq_shift_ps`, `strobe_shift_ps`, `relative_shift_ps` | ps | mean shifts of the 32 slicers |
| `drift_ps_per_k`, `drift_least_ps_per_k`, `drift_most_ps_per_k` | ps/K | mean, least and most of the 32 slicers |
| `swing_k`, `swing_reached` | K | swing the trained point survives at 1e-12 |

A missing or garbled table, two table sets at one temperature, or no setting that trains ends the command with exit status 1 and no figure. `make drift` runs it both ways at ss and ff on the tables of model bench runs at -40 and 105 °C and writes `doc/drift.rst`.

## 9 Tests

The test tables in `tests/cases/link/` are written by `cases.py` (`make link-cases`). `make test` runs each case of `tests.sh`, which are listed in the following table.

| Case | Input | Expected |
|---|---|---|
| `superposition` | staircase pulse, bits 1011 at 7.5 UI | 634.000 mV at dm 0, 609.333 mV at dm 2 |
| `dac_settling` | 500 to 600 mV, tau 5.4 ns, a second step at tau | 563.212, 586.466, 554.860 mV, and instant at tau 0 |
| `eye_noiseless` | 200 mV eye with 0.5 UI edges, offsets and instant errors | windows 1 - abs(d)/200 mV UI, DQ 1 at 0.65 UI and 160 mV |
| `eye_offset_sign` | the same, Vref 10 mV above centre | 0.85 UI for +20 mV, 0.925 UI for +5 mV |
| `eye_noise`, `eye_jitter` | 2 mV rms, 2 ps rms | 27.75 mV or 0.222 UI off a window and off a margin |
| `eye_ber` | 20 mV rms | `ber_log10` = -3.772 on DQ 1 |
| `worst_order_a`, `worst_order_b` | DQ 0 and 1 exchanged | margins 0.60 UI and 120 mV in windows of 0.65 UI and 160 mV, worst DQ 1 then 0 |
| `margin_centre`, `margin_off_centre`, `margin_near_edge` | ideal slicers in a 1 UI eye, the point at the centre, at 0.3 of the window and 1 ps inside its edge | margins of 1.0, 0.6 and 0.016 UI in a window of 1.0 UI |
| `margin_voltage_off_centre` | the same, Vref 26 mV above centre | 148 mV in a window of 200 mV |
| `margin_outside` | the point on the edge, and under 20 mV rms of noise | margins and windows of 0 |
| `slicer_order_a`, `slicer_order_b` | DQ 1's nearer edges early and low on slicer 3, then late and high on slicer 0 | 0.60 UI and 120 mV from the nearer slicer, 0.70 UI on the other, in either order |
| `margin_refused` | missing and garbled tables, a garbled or missing code, codes out of range | exit 1 naming the fault |
| `crosscheck_noise`, `crosscheck_jitter` | bit-by-bit run at an error rate near 1e-2 | bit errors within 10% and 15% of the statistical rate |
| `capture_timing` | staircase tables, phase edges 40 ps ahead of DQ 0's instants, RX latency 0, ±125 ps and 312.5 ps | trained with no word error, `clk_rx` 1.992, 2.992, 0.992 and 0.492 UI after the retiming ph1 edge, decisions 4.692, 3.680, 2.708 and 1.688 UI before it |
| `capture_timing_odd_late` | the same, ph1 and ph3 with slicers 1 and 3 moved 70 ps late | trained with no flag and no word error, decisions 5.252, 3.680, 3.268 and 1.688 UI before the retiming edge, in slicer order |
| `strobe_latency_known` | staircase tables, lag 72 ps, tree 80 ps, ph0 at 335 ps | L0 = 835.0 ps (step crossing 4.06575 UI) |
| `table_*` | missing, garbled, short, out of order tables, missing value (`dac_tau_s`, `phase1_s`, `phase_tree_delay_s`), a pulse of zeros | exit 1 naming the fault |
| `model_run` | staircase tables through the logic | trained with no flag, every figure printed |
| `wave_writer` | bits 1011 | header, 2501 rows, 634 mV on bit 3 |
| `drift_known`, `drift_order` | trapezoid eye at -40 and 105 °C, strobe 10 ps later on three slicers and 25 ps on the fourth, pulse 2 ps later, both ways | shifts of 2, 10 and 25 ps, drift 0.0810 ps/K, least 0.0552 and most 0.1586 ps/K in either order |
| `drift_divider` | the 105 °C tables with the divider's other state | the same figures |
| `drift_refused` | missing, garbled and same-temperature tables | exit 1 naming the fault |
| `swing_known`, `swing_order` | strobe 85 ps later at 105 °C, noiseless | 74.6 K of warming from code 0, 64.0 K of cooling from code 20, within 1 K |
| `framing_known` | staircase captures 3 and 100 edges apart, moved 40 ps and by whole bits | 0, 1 and -1 bits, and a failure when one slicer moves alone |
| `drift_run`, `drift_run_turned` | `huadq_drift` from -40 to 105 °C with the 10 to 25 ps shifts, also with the divider's other state | command with no flag, words framed as before, no word error, margin over 0.3 UI after the command and after the fresh training |
| `drift_run_far` | `huadq_drift` with the 85 ps (0.68 UI) shift | command with no flag and no word error, words moved by one bit |

## 10 What the model leaves out

The model leaves out the following. The step-1 ZQ table is taken at the summary's `zq_pu_code`, and a different pull-up code does not move it. The pulse is the same on every DQ, so crosstalk and DQ-to-DQ channel differences other than the skew knobs are absent. Slicer decisions have no metastability, no aperture beyond the instant, and no hysteresis or memory. The retimed bits change exactly on the ph1 edge, with no clock-to-output delay of the flip-flops and no setup check, so the model takes the earlier capture for a phase lag of up to 2 UI while the retiming flip-flops take it up to about 150 ps. The strobe has no jitter of its own beyond the per-decision jitter, and its delay line switches without settling: an edge takes the code in force when it entered the line, while in silicon a code change also acts on the edges inside the line. The strobe latency is the same on every phase and both edges, taken from ph0 and the rising crossing. Supply noise is not modelled. The driver's codes `pu_code` and `pd_code` do not change the pulse, whose swing is that of the block runs. Each table set is one temperature, and a swing is applied at once by `set_tables()`. Between the two ends only the surviving swing is estimated, by moving the instants linearly in temperature on the first end's eye, so the eye's own change with temperature is left out there.
