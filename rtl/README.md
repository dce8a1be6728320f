# huadq word-clock logic

## 1 Design

The logic serialises, receives and trains one byte of eight DQ. It runs on three clocks
of one source: the 500 MHz word clock, the 2 GHz transmit clock `clk_tx` (ck0) and the
2 GHz receive clock `clk_rx` (ph3 of DQ 0's phase-tree leaf). Only the two serial stages run
on the 2 GHz clocks. A single PRBS generator drives the same sequence on all eight DQ,
and each DQ has its own self-synchronising checker. Control state (state machines,
counters, pointers, flags, codes, the PRBS state and the register block) has an
asynchronous reset, and the release of `rst_n` is synchronised by two flip-flops in each
clock domain. The data pipelines that flush before they are read have no reset, so they
map to the kit's plain flip-flop with no tied set. These are the FIFO
entries and read word of `des4to16`, every word of `word_align`, the shift register of
`ser16to4`, the checker histories of `prbs` and the sent words and first matches of the
alignment search.

The modules are listed in the following table, one module a file.

| Module | Clock | Function |
|---|---|---|
| huadq_logic | all | top, whose ports the link model and the logic bench use |
| ser16to4 | clk_tx | word to four 2 Gb/s streams a DQ, loaded mid-word |
| des4to16 | clk_rx, word | four slicer streams to a raw word, 4-entry FIFO with Gray pointers |
| word_align | word | bit slip 0 to 15 over two raw words, whole-word delay 0 to 3 |
| prbs | word | PRBS-7 and PRBS-15 generator, 16 bits a clock, eight checkers |
| zq_cal | word | pull-up then pull-down code, two searches a code |
| train_seq | word | ZQ, strobe sweep, Vref sweep, strobe re-centre, alignment, time-outs |
| longest_run | word | longest run of passing codes in a sweep, streamed |
| nearest_run | word | passing run of a sweep nearest a given code, with a failing code on both sides and more than one code, streamed |
| regs | word | register port, overrides, error counts |
| reset_sync | any | asynchronous assert, synchronised release |

## 2 Ports and registers

The ports of `huadq_logic`, its registers and the word clocks of each training phase are
given as tables in the datasheet, sections 2.2, 8.1 and 8.2, and the re-centre command in section 8.3.

Training starts by itself one word clock after the reset release and again on every
write of CONTROL with bit 0 set. A write of CONTROL with bit 2 set starts the re-centre
command of section 3. An override of PU or PD holds the driver code except
while the ZQ search runs, so the trip codes remain readable. Overrides of DL and VREF
hold during the sweeps too. The error counts start 31 word clocks after `train_done`
rises, because the change from the alignment pattern back to PRBS-7 is still in the
receive path until then.

## 3 Training sequence

The sequencer runs its phases in order, each with its own time-out. The time-outs are
given in the following table. They cover DAC_WAIT up to 31 and 13, RX_LATENCY up to 15
and a slew over the whole delay line, and over the longest sequence (both Vref retries)
they sum to 4,040, so training ends within 4,096 word clocks. A time-out ends training
with `train_done` and its flag, except a ZQ time-out, after which the step keeps code 31
and training goes on.

| Phase | Time-out (word clocks) | Runs in the longest sequence |
|---|---|---|
| ZQ step | 256 | 2 |
| RX start | 64 | 1 |
| Coarse strobe sweep | 352 | 4 (first, two retries, re-centre) |
| Fine strobe steps | 336 | 2 |
| Vref sweep, coarse and fine | 1,184 | 1 |
| Alignment | 200 | 1 |

A code passes when every checked word of every DQ is free of errors. Each code is held
for a guard time and then its checked words: four in the coarse sweeps and 32 in the
fine steps, in which every slicer meets the whole PRBS-7 period. Four words show each
slicer only 16 of the 127 bits and pass codes at the ragged edges of a window. The guard
is 5 word clocks for a delay code, DAC_WAIT[4:0] for a one-code Vref step and half as
long again for a coarse Vref step of 4 codes, and DAC_WAIT[12:8] for the first code of a
coarse or Vref sweep and for the first code of each end of the Vref walk, since these
follow a Vref jump. The sweep is pipelined. A tag travels with each word clock of the
sweep and reaches the checker RX_LATENCY word clocks later, together with the words
sliced under that code.

The delay code moves by at most 8 codes (about 30 ps) a word clock toward the code that
the sequencer sets, and a sweep's guard starts when it has arrived. A line whose delay
falls by more than a UI at once can skip strobe edges, which moves the divider and the
FIFO's nibble count, and the sweeps jump by up to 124 codes.

A delay code acts only on strobe edges that enter the line after it is written, and
those reach the slicers after the line, the channel's flight, the receiver, the divider
and the phase tree. The link model gives 3.1 to 3.8 ns on the 9 dB channel (ff code 0
to ss code 127), and the 12 dB channel adds about 0.85 ns of flight. A word reaches the
checker 9.9 to 13.8 ns after its slicers decide, depending on where the FIFO read falls
against the word clock, and its check also reads the last 7 bits of the word before, so
the first word booked to a code, (5 + RX_LATENCY) word clocks after the write, is
decided at least 20 - 13.75 - 0.875 = 5.4 ns after it. The last booked word is decided
before the next code is written, whatever the latency.

The coarse sweep visits every fourth delay code. The longest run of passing codes with
a failing code on both sides and more than one coarse code is chosen, or else the longest
run of all, and a run of one coarse code is no window. A lone coarse code can pass at the
ragged edge of a window, because four words show each slicer only part of the period.
Each end code of the run chosen and the three codes beyond it are then checked one by
one, and the delay is set to the midpoint of the two edges found. An end code that fails
the 32 words puts the edge one code inside it. If no coarse code passes, the sweep is
repeated with Vref 6 codes above the start code and then 6 codes below it.
After the third failure, training ends with `strobe_stopped` if every checked word was
all zeros and with `strobe_timeout` otherwise. The Vref sweep visits every fourth code and books each DQ
on its own. Each DQ then walks eight codes at each end of its own longest run, from 3
outside to 4 inside, and takes the first code to pass from outside as the edge, or the
code past the walk when none passes, because four words pass Vref codes up to five codes
beyond the edges of the 32-word check. Each DQ is set to the midpoint of its two edges.
A DQ without a passing Vref keeps the start code and raises `vref_timeout`. The re-centre follows the strobe sweep
rule, and if it finds no window the earlier delay is kept with `strobe_timeout`.

The re-centre command reruns the strobe sweep of training (coarse, then fine at the two
edges) at the trained Vrefs and sets the delay to the centre of the window found. It is
taken only in the DONE state with no flag set, and is ignored otherwise. Bit slip and word
delay are left as trained, so the command must find the window in which the old code was
set, since the window one UI away would move every word by one bit against the kept
slip. The coarse sweep therefore takes the passing run nearest the old code (0 when the
code lies inside the run, the distance to the nearer end otherwise, the earlier run on a
tie), not the longest one. Only runs with a failing code on both sides and more than one
coarse code count. A window cut by a range end is never taken, because its centre lies
off the true one, and if no run counts the command restores the old code with
`strobe_timeout`. This follows the old window while the strobe has moved by
less than half a UI against the data since the code was set, less the coarse step of 4
codes at the worst. Beyond that the command takes the window one UI away, which the
self-synchronising PRBS-7 check cannot see. After its sweeps the command therefore waits
24 word clocks and compares each DQ's slipped word with the sent word at that DQ's
trained latency for 16 word clocks, on the comparators of the alignment search. When any
DQ differs, the strobe has moved past half a UI and the run taken is the one a UI away,
so the command sweeps again for the run nearest the old code mirrored about the one
taken, which is the old window for a move of up to about three quarters of a UI, and
checks the framing again. If that misses too, it runs the alignment of training at the
common word latency of training, with `align_timeout` when a DQ's word delay cannot make
it up. An old window that a range end has cut takes the same path, since the nearest
whole window is then the one a UI away, and so does its mirrored sweep. `train_done` is low
while the command runs, STATUS shows the sweep's phase, TRAIN_CLOCKS restarts from 0 at
the command and stops when it completes, and the error counts restart 31 word clocks
after `train_done` rises, as after training. A sweep that finds no passing code, a strobe
time-out or a stopped strobe restores the old code and raises its flag.

For alignment the generator switches to PRBS-15, whose period leaves a single match in
the 12 word latencies searched (2 to 13 word clocks). Every slip is compared against the
sent history for two consecutive words on every DQ, four latencies at a time, so each
slip takes 8 word clocks and the 16 slips take 128. The shortest latency that matches
both words wins. The largest word latency found sets
the common latency, and each DQ gets the word delay that makes up the difference. A DQ
without a match, or one that would need more than 3 words, raises `align_timeout`.

## 4 Serial stages

`ser16to4` loads a word into its shift register every fourth ck0 edge. Its load counter
is set once, three ck0 edges after a word-clock toggle has passed a two-flop
synchroniser, which puts the load between 0.5 ns and 1.5 ns into the 2 ns word at every
phase of the word clock against ck0. The four bits of a DQ leave on the load edge and the
three edges after it.

`des4to16` writes four captures of `rx_bits` nibble by nibble into the entry being
filled of a 4-entry FIFO, 16 bits for each DQ, with a Gray-coded write pointer. Each
nibble of each entry has its own select, a flip-flop loaded a clock ahead, so no select
drives more than 32 enables. The word clock
synchronises that pointer with two flip-flops and sets its read pointer once from it,
which reads the word written between one and two word clocks earlier at any RX phase.
The read pointer then steps every word clock. The FIFO thus tolerates the 3.8 UI that
the strobe sweep moves the RX clock at ss. When the write pointer stops for 8 word
clocks, the FIFO reports the RX clock as stopped and locks again on its return.

## 5 ZQ calibration

Each ZQ step runs a search with the comparator inputs normal and one with them swapped.
A search is six decisions of successive approximation to the largest code that has not
tripped, followed by two decisions that confirm a trip between that code and the next.
The step takes the mean of the two trip codes rounded down, because the node bends with code, so the plain mean lies above the offset-free code. A search whose trip lies outside
codes 1 to 63, as with a missing or shorted ZQ resistor, is repeated until the step has
run 256 word clocks and then sets `zq_timeout`. A decision takes three word clocks: the
code is applied, `zq_strobe` is high for one clock, and `zq_decision` is read in the
next.

## 6 Verification

The tests of `tests/rtl/` run under `make test` and are listed in the following table.

| Test | Tool | Checks |
|---|---|---|
| lint.sh | Verilator | `--lint-only -Wall` on the whole logic, no warning |
| synth.sh | Yosys | `read_slang`, `synth`, mapping to the ASAP7 LVT cells, cell count |
| reset_test.sh | Icarus | outputs still unknown 300 word clocks after reset release, must be 0 |
| bench.sh prbs | Icarus | PRBS-7 start and period against a reference register, PRBS-15, switching both ways, errors and all-zero and all-one words flagged |
| bench.sh zq | Icarus | ideal comparator with offsets of -15, 0 and +15 mV, codes within 1 of the offset-free code, time-out for a missing or shorted resistor and for a trip outside the range |
| bench.sh serdes | Icarus | round trip at 16 RX and 6 TX phases, RX clock swept 3.8 UI and jumped, no word mixed, lost or repeated, FIFO entry age at read |
| bench.sh train | Icarus | whole training through a behavioural loopback: delay within 0.1 UI of a bit centre with four or two windows in range, Vref exactly at each DQ's window centre with an instant DAC and with a 5.4 ns DAC, both retries, every DQ returning the same sent word, flags for a missing ZQ resistor, a stopped strobe and no window |

The re-centre command is checked on the link model by the logic bench (`recentre_drift_ss`,
`drift_ss_bites`, `recentre_far_ss`, `recentre_top_cooled_ss`, `recentre_bottom_warmed_ss`
and `recentre_no_window_ss` in `tests/logic/README.md`) and by `huadq_drift`
(`model/link`).

The RTL simulation cannot see a read that comes too close to a FIFO write, so the
serdes bench records the age of every entry at its read and requires half a word of
margin to the write and to the next overwrite.

## 7 Synthesis

The logic maps to 15,667 ASAP7 LVT cells (2,996 flip-flops, 2,118 um2) at the top, by
`bash tests/rtl/synth.sh` at commit aafb179, against 15,678 for commit 47f4e09 with the
same tools. At commit c3b2cfc the Vref walk of every DQ, the long fine checks, the slew
and the command's framing check and second sweep had added 2,052 cells and 47
flip-flops to the 13,669 and 2,949 before them. The modules, mapped alone with their
default parameters by `bash tests/rtl/synth.sh MODULE`, are given in the following
table. The rows of `train_seq` and `nearest_run` are from commit aafb179 and that of
`zq_cal` from commit bd8d31f. The other modules' sources have not changed since their
rows were made.

| Module | Cells | Flip-flops |
|---|---|---|
| ser16to4 | 496 | 134 |
| des4to16 | 3,077 | 755 |
| word_align | 2,636 | 768 |
| prbs | 942 | 168 |
| zq_cal | 406 | 58 |
| train_seq (with nine longest_run and one nearest_run) | 7,859 | 1,044 |
| longest_run | 233 | 49 |
| nearest_run | 184 | 29 |
| regs | 1,413 | 254 |
