=====================
huadq design review
=====================

1 Scope
=======

The plan was reviewed before any design work, by reading and arithmetic, against the
specification and its locked limits. A second review read the plan and the
specification again later and added cases S1 to S5. Every fault below was shown with a
failing case. No requirement was eased. A test or run that is not built yet stands in
``signoff/pending`` under a key with no colon until it exists.

2 Findings of the first review
==============================

The following table gives each fault with its severity, the fix taken into the plan and
the test or run that covers it, with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A ZQ comparator chopped on alternate decisions has a dead band of plus or minus
       its offset, and a loop that stops where the two polarities disagree parks at the
       band's edge. At ss with 10 mV of offset the pull-down reads 55.5 ohm.
     - blocks ``zout_pulldown``
     - Each ZQ step runs a normal and a swapped search, each to its own trip code, and
       takes the rounded mean.
     - Built: ``zq_search`` tests with offset tables, the ``driver`` bench with the
       comparator's own seed at every corner, and the ``logic`` bench cases
       ``zq_offset_low_*`` and ``zq_offset_high_*`` (-15, 0 and +15 mV near both ends of
       the code range, codes within one code of the offset-free codes).
   * - R2
     - A delay range of 1 UI at ff is 1.6 to 2 UI at ss, so the passing window appears
       twice and the centre of all passing codes is the data crossing.
     - blocks ``training_time`` and the lane rows
     - Centre on the longest run of passing codes whose two edges lie inside the range.
       The delay code has 7 bits.
     - Built: 128-code ``dly_line``, the ``logic`` bench cases ``two_windows_K_8`` and
       ``window_cut_K_8`` (channel delay in eighths of a UI, delay within 0.1 UI of a
       window centre), and the ``model`` bench at ss and ff on the delay tables measured
       at the corner.
   * - R3
     - The 16:4 stage launches on ck0, the edge that opens window 0, so d0 and ``post``
       change inside their own window. Capturing every slicer on ph0 catches slicer 0 at
       its own decision edge.
     - blocks the lane rows
     - ``ser4to1`` samples on ck2 and re-latches d0 on ck3, d1 on ck0, d2 on ck1 and d3
       on ck2. Each slicer output is captured at least 2 UI after its decision.
     - Built: ``ser4to1`` bench driven by kit flip-flops on ck0, run at every corner and
       both temperature ends, and the ``capture`` bench at plus and minus 2 mV of
       overdrive. The lane drives its serialisers from kit flip-flops.
   * - R4
     - Impedance read at the pad with the ODT in place is the driver in parallel with the
       ODT, about 25.5 ohm.
     - blocks ``zout_pullup``, ``zout_pulldown``
     - The current is the driver's own, read through a 0 V source between driver and pad.
     - Built: ``impedance`` tests with ideal 45 and 55 ohm drivers in both states and
       both orders, and a missing current column that must fail.
   * - R5
     - The model knew the delay against code and the relative phase errors, but not the
       strobe path's absolute latency nor the divider's start state.
     - blocks ``lane_errors``
     - A block run per corner of the strobe path from the same launch as the data to
       each phase crossing, and each slicer's aperture against its own clock. The
       divider's start state only relabels bits, which the bit compare absorbs.
     - Built: ``bench/blocks.py`` (strobe run and aperture search), and the lane's
       ``model_phase_error_ui`` held to 0.1 UI by ``model_phase`` at every corner.
   * - R6
     - The middle of a Vref range centred on 80% lies 26 to 31 mV below the eye centre at
       ff, so with a slicer at -2 sigma no delay code passes.
     - blocks ``training_time`` at ff, ``ber_12db``
     - The DAC spans 70 to 95% of VDDQ. The first sweep starts at the code nearest VDDQ
       minus half the swing and retries 6 codes each side. The model always prints its
       figures.
     - Built: ``vref_dac`` over 70 to 95%, the ``model`` bench at ff with 32 seeds and
       at 12 dB (``ber_12db``), and the ``logic`` bench cases ``vref_start_low_ff``,
       ``vref_start_low_ss`` and ``eye_60mv``.
   * - R7
     - One Vref for the byte, an eye aim above what 9 dB gives, and sampling errors
       counted twice made the margin rows fail on the plan's own numbers.
     - blocks ``margin_time``, ``margin_voltage``
     - Vref is trained for each DQ. Margin is the passing window through the trained
       point at 1e-12 for the worst DQ.
     - Built: the ``model`` bench prints each slicer's offset, threshold and window, and
       the margin tool's tests in ``model/link/tests.sh`` run a known eye with known
       offsets.
   * - R8
     - The self-synchronising PRBS checker passes an all-zero stream, so codes above the
       high level and a stopped strobe pass.
     - blocks ``margin_voltage`` and training
     - A word of all zeros or all ones counts as an error. A stopped strobe ends in its
       own time-out flag.
     - Built: the ``logic`` bench cases ``vref_above_high``, ``vref_centre``,
       ``strobe_stopped_start`` and ``strobe_stopped_sweep``.
   * - R9
     - With R_B uncalibrated, a fixed resistor in series with coded switches leaves the
       switches 44% of the leg at ff, and the leg's slope at the low level differs from
       its chord at VDDQ/2.
     - blocks ``zout_pulldown`` at ff
     - Binary-weighted fingers, each a resistor in series with a switch of at most 15%
       of the finger.
     - Built: the ``driver`` bench prints the chord at VDDQ/2 beside the slope at the low
       level at every corner and temperature.
   * - R10
     - A 9 dB line is about 20 UI of flight, so 160 UI of simulation compares about 105
       bits.
     - blocks ``lane_bits``
     - The lane simulates about 190 UI, with the flight time from the channel generator.
     - Built: the lane prints ``bits_checked`` and ``first_bit_time_s``.
   * - R11
     - The RX clock has the word clock's frequency and an unknown phase, which the strobe
       sweep moves by up to 2 UI.
     - blocks training
     - ``des4to16`` writes a 4-entry FIFO with Gray pointers, read two entries behind.
     - Built: the ``logic`` bench cases ``rx_phase_P_ui`` (3.8 UI at ss, the whole
       delay range) and ``fifo_delay_sweep_ss``, and the Icarus ``serdes`` bench with the
       age of every FIFO entry at its read.

3 Findings of the second review
===============================

The second review found the cases in the following table. Each was checked against the
plan by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A delay range of 130 ps at ff with an 80 ps passing window and code 0 at 20 ps
       inside a window gives two runs, neither with both edges inside the range, so no
       centre is taken and the Vref retry does not start. A whole window is certain only
       with a range of one UI plus the window.
     - blocks training at ff on some skews
     - The delay line aims at 2 UI of range at ff with the ss step still at most 5 ps.
     - Built: the project row ``strobe_range_2ui`` holds the range at ff to 250 ps at
       both temperature ends, and the ``logic`` bench cases ``skew_ss_K_8`` and
       ``skew_ff_K_8`` train at eight skews across one UI.
   * - S2
     - The crossing from the word clock to ck0 in the 16:4 stage has no defined phase, so
       a load edge near the word's own transition mixes two words.
     - blocks data at some clock phases
     - The 16:4 load counter is set once from a synchronised word-clock toggle, so that
       it loads mid-word.
     - Built: the ``logic`` bench case ``ser16to4_phases`` (80 word-clock phases against
       ck0) and the Icarus ``serdes`` bench.
   * - S3
     - Bit slip corrects the boundary inside a word but not a whole-word latency, which
       differs after a reset or with more channel delay.
     - blocks training and byte assembly
     - Word alignment searches word delay as well as bit slip, then equalises the word
       delay over all eight DQ.
     - Built: the ``logic`` bench cases ``word_skew_rising``, ``word_skew_mixed`` and
       ``word_skew_late_fifo`` (flight times spread over 21 UI).
   * - S4
     - The strobe receiver's offset moves rising and falling edges in opposite
       directions, so even and odd slicers separate by twice the 3.6 ps shift for each
       10 mV.
     - blocks ``margin_time``
     - The four phase errors are measured with the fixed-seed offset applied to the
       strobe receiver, and the phase term counts twice the edge shift.
     - Built: the lane applies the receiver's fixed-seed offset, and the block run of the
       strobe path applies the same offset, so the model's four instants carry it.
   * - S5
     - With a 2.5% step and the typical code near 40, the slow corner needs code 51, and
       a comparator offset of 30 mV pushes one trip code past 63, so a good part times
       out.
     - blocks ``zq_timeout`` on a good part
     - The finger bank is sized so that both trip codes at plus and minus 30 mV of
       comparator offset lie inside the code range at every corner.
     - Built: the ``driver`` bench runs both offsets at ss 105 °C and ff -40 °C, held to
       no trip code outside the range by the project rows ``zq_range_ss`` and
       ``zq_range_ff``, and the ``logic`` bench cases ``zq_offset_ss_*`` and
       ``zq_offset_ff_*`` calibrate within one code at plus and minus 30 mV.

4 Findings of the first lane's review
======================================

The first transistor lane was read cell by cell, its waveforms at tt and ss were read,
and blocks were run alone where a waveform raised a question. The following table gives
what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ``strobe_rx`` with both inputs idle at VDDQ and 20 uA of reference current
       toggled every 485 ps at tt, 587 ps at ss and 379 ps at ff, with and without
       10 mV of offset, and ``div2`` divided it. The strobe bench's idle run counted 97
       to 172 receiver and divider edges in 8 ns. At each burst start the divider's
       state and every slicer clock before it were random.
     - blocks a defined divider state and the stopped-strobe case
     - The cross-coupled keepers on the self-biased inverters' outputs formed a
       relaxation oscillator with the 200 kohm bias loops. They were removed, and a
       latch of equal inverters and keepers one stage later, outside the loops, holds
       the last strobe level while both sides rest at their threshold.
     - Built: the ``strobe`` bench's idle run (two receivers at plus and minus
       ``offset_sigma``, 9 ns, edges of the receiver and the four phases after 1 ns),
       held to 0 by the project row ``strobe_idle`` at every corner and both
       temperature ends.
   * - L2
     - The lane cost 14 to 17 CPU s a simulated UI and 66 to 71 CPU minutes a run, and
       the whole CI 87 minutes before any model or logic bench existed.
     - blocks every landing
     - Legs with the same connections are one instance with ``mult`` passed to every
       device's ``m=`` (DQ driver legs 3 to 11, each ODT's twelve, each strobe driver's
       twelve), and the static strobe word comes from inverters, not flip-flops. The
       deck fell from 5,568 to 2,014 FinFETs. The codes come from training, so the
       pre-run is gone.
     - Open (review L25): the bound of 7 CPU s a simulated UI held on one machine and
       not on another. ``make lane-cpu`` gave 5.1 CPU s a UI at tt at commit c78564f, and
       the lane transient took 207 CPU s in the clean-clone CI of commit f7b62ca against
       1,277 to 2,003 in that of commit 14439de on the same deck. A time is no measure of
       the cost, so the lane is now counted in device evaluations (``work_gdev``), and its
       transient is cut with the rest of the sign-off (design notes 13.12 to 13.15).
   * - L3
     - ``vref_dac`` at ss settles with a time constant of about 5.4 ns, so a sweep that
       checks the next code at once reads the window edge at the previous threshold.
     - blocks ``training_time`` and the trained point
     - The sequencer waits after each Vref change (12 word clocks for a one-code step,
       17 after a jump, since raised to 24 by L9), and the model carries the measured
       time constant.
     - Built: the block run of a one-code DAC step at every corner feeds ``dac_tau_s``
       to the model, and the ``logic`` bench case ``dac_settling`` must end on the codes
       of an instant DAC.

5 Findings of the review of the training work
=============================================

The plan of the training work was read again by arithmetic before it was built. The
following table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L4
     - A ZQ search one code a decision needs about 90 decisions for both polarities at
       ss, and a sweep that waits from the code write checks words sliced under the old
       code. Counted properly, code-by-code sweeps cost about 5,500 word clocks.
     - blocks ``training_time``
     - Successive approximation for each ZQ polarity, pipelined sweeps that book each
       checked word to its code by the fixed receive latency, a coarse strobe sweep
       with code-by-code edges, and phase time-outs that sum to at most 4096.
     - Built: the ``logic`` bench prints ``training_clocks_nominal``,
       ``training_clocks_retry`` and ``training_clocks_two_windows``, and a case over
       4096 word clocks fails.
   * - L5
     - Block runs costed as FinFETs times simulated UI came to about 54 CPU minutes a
       corner, paid by both the ``model`` and the ``lane`` bench at every corner.
     - blocks every landing
     - One DQ pulse run with the de-emphasis settings by superposition, all 32 slicers
       in one deck by bisection, a one-code DAC step, nine delay codes, and the strobe
       path once for the phase crossings.
     - Built: ``bench/blocks.py`` prints ``cpu_s`` and each run's CPU seconds.
   * - L6
     - The model's only eye was the statistical one at 1e-12, which reads about 31%
       below the noiseless transistor eye however good the model is.
     - blocks ``model_eye_height``, ``model_eye_width``
     - The model also writes a noiseless waveform over the lane's exact bits, codes
       and de-emphasis, measured by the lane's own eye tool.
     - Built: the ``lane`` bench prints ``model_height_error_pct`` and
       ``model_width_error_pct`` from the two eyes of the same bits.
   * - L7
     - The strobe latency was defined at the decision in one place, at the clock in
       another and at the phase crossing in the lane, up to 0.44 UI apart at ss.
     - blocks ``model_phase``
     - One measured instant: a DQ edge is swept against each slicer's clock, and the
       edge time at which the decision flips is the aperture. The model's instants and
       the lane's phase figure both use it.
     - Built: the aperture search's self-test with a known aperture in
       ``bench/blocks.py``, and ``model_phase`` at every corner.

6 Review of the changes made in the training work
=================================================

Four changes to the plan were made while the training work was built: the ZQ mean
rounded down, a longer Vref DAC wait with a larger Vref time-out, the latch of the strobe
receiver, and grouped legs in simulation. One fresh reviewer, given only the
specification, the plan and the changes, worked cases through them by arithmetic. The
following table gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L8
     - A fit of the replica node puts the ZQ code near 8.5 at ff with switches 1.56 times
       stronger than typical, so a -30 mV comparator offset would put one trip below
       code 0 and a good part would end in ``zq_timeout``.
     - would block ``training_time`` at ff
     - None taken. The measured trip codes at ff -40 °C with plus and minus 30 mV are 3
       and 15, inside the range, and the project row ``zq_range_ff`` holds them there.
     - Built: ``driver`` bench at ff -40 °C with ``zq_range_ff``, and the ``logic``
       bench cases ``zq_offset_ff_*`` on the ff tables.
   * - L9
     - The wait after a Vref jump stayed at 17 word clocks while the one-code wait grew
       to 12. After a 63-code jump at 6.82 ns, 0.43 LSB is left, and if the ladder's
       source resistance sets the time constant it is about 9.9 ns at code 0, which
       leaves 1.45 LSB after a 45-code jump as the re-centre starts.
     - low, moves the re-centre's first codes
     - The block runs step the DAC from 0 to 1, 32 to 33 and 62 to 63. At ss the time
       constants are 8.03, 6.82 and 5.30 ns, so a 17-clock wait leaves 0.91 LSB after a
       63-code jump. The jump wait was raised to 24 word clocks, which leaves 0.16 LSB.
       The time-outs count the waits inside their phases, so their sum is unchanged
       (design note 9.6).
     - Run: ``make block-tables`` on commit 861b2d5 at tt, ss and ff, with the slowest
       step in ``dac_tau_s``. The ``logic`` case ``dac_settling`` runs at 8.03 ns on the
       ss tables, and the Icarus training cases ``dac_tau=8030`` with and without a
       Vref retry.
   * - L10
     - The coupling capacitors pass no DC, so the pair's offset cannot set the
       receiver's latch at power-up. Its start state is undefined by design, and kT/C
       noise of about 7.5 mV rms at the latch input at 105 °C needs about 55 mV of
       hysteresis to hold the latch through a long idle.
     - low, no row blocked
     - None needed. The start state is stated as undefined (design note 5.6), and the
       divider's start state only relabels bits. The latch input must move at least
       168 mV from its idle level to flip the latch, and the hysteresis is 442 to
       540 mV at the six points (design note 5.8).
     - Built: the latch staircase of the ``strobe`` bench with its self-test
       (``rx_latch_trip_up_mv``, ``rx_latch_trip_down_mv``, ``rx_latch_hysteresis_mv``,
       ``rx_latch_hold_mv``), run at tt, ss and ff at 105 and -40 °C (transistors,
       commit 15f8d5d). No project row holds these figures yet. The idle run shows 0
       edges in 8 ns at every corner, with noiseless devices.
   * - L11
     - Grouped legs are right only if the kit's models honour ``m``.
     - would void every lane figure
     - None needed: each device line carries ``m``, and the grouped driver gives the
       ungrouped one's impedance, swing and de-emphasis within 0.001% at tt 25 °C.
     - Run: ``driver`` bench at tt 25 °C on both netlists (design note 7.6).

The ZQ rounding, the one-code wait (0.03 LSB left after 24 ns at 6.82 ns), the time-out
sum of 3,960 word clocks and the absence of a relaxation loop in the new latch were found
to hold.

7 Findings of the review of the wire-load work
==============================================

The tree with the doubled-wire-load runs was read cell by cell where it had changed
(strobe receiver, divider, slicer, lane top, capture and link model). Its driver was run
at one crossed point (ff devices, 105 °C, 0.665 V, resistors 20% high) and its model at
6 dB. One fresh reviewer then read the specification and the plan with two new parts,
the byte's phase tree and the flow of the logic, and worked cases through by
arithmetic. Each finding was checked against the plan or the code before it was taken.
The following table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L12
     - In every block run and in the lane the divider's 4-fin output inverters drive one
       DQ's four slicer clocks and four capture flip-flops, about 17 fins a phase. In the
       byte each phase reaches eight DQ along a row of 450 µm. An equal-length tree is
       700 µm of M6 a phase (about 123 fF, 140 fF with the clock inputs). Unrepeated it
       is about 110 ps from root to leaf with a 250 ps leaf edge at ss, so the apertures,
       the phase spread and the strobe energy are one DQ's, not the byte's.
     - the model's instants, the margins and ``energy`` are not the byte's
     - A ``phase_tree`` cell, a one-dimensional H-tree of equal M6 wire as RC ladders,
       with repeaters at the root and at the group and pair centres, each stage driving
       at most about 45 fF, a leaf edge of at most 30 ps at ss, and a first stage no
       larger a load than the divider drives today. The block runs and the lane drive the
       DQ under test through its own branch, and the other seven branches end in grouped
       loads equal to their clock inputs.
     - Built: ``spice/phase_tree.sp``, listed in the ``model`` and ``lane`` benches.
       The strobe-path block run prints ``phase_tree_delay_ps`` and
       ``phase_tree_edge_ps``, and the project row ``phase_tree_edge`` holds the leaf
       edge to 30 ps at ss. With the repeaters of design note 16.7 the model runs at
       tt, ss and ff (commit aed054f) gave tree delays of 64.8, 83.1 and 51.2 ps and
       leaf edges of 12.5, 16.7 and 9.8 ps, with the margins and training of the rows
       met, and the lane at tt gave 0.493 pJ/bit. The strobe bench's receiver and idle
       runs drive the tree with the byte's clock loads (design note 16.6). The whole
       sign-off with the tree is the CI run that the README names.
   * - L13
     - The capture flip-flops of slicers 0 to 3 ran on ph2, ph3, ph0 and ph1, and
       ``des4to16`` took all four on ``clk_rx`` = ph1, the edge that launches slicer 3's
       capture. The model gave slicer 3 the bit launched on that edge, which needs the
       logic's clock to lag ph1 by 150 to 178 ps at ss, a 30 ps window. With the logic's
       own clock latency outside it, slicer 3's bit is a cycle old, every nibble reads
       b1 b2 b3 b0, no bit slip matches and training fails on every DQ. No row saw it.
     - breaks the receive path, and the model's validity
     - The captures of slicers 0 to 2 are retimed onto ph1 by kit flip-flops beside
       slicer 3's, and ``clk_rx`` is ph3, so every bit stands still 2 UI either side of
       the edge that takes it. The SDC sets input delays on ``rx_bits`` against
       ``clk_rx`` and output delays on ``tx_bits`` against ``clk_tx``. The model's
       capture follows the same timing.
     - Built: the lane at tt, ss and ff at 0.15 and 0.3 fF compares the retimed bits
       ``rx0`` to ``rx3`` at every ph3 crossing, and also 1 UI early and late, with 0
       errors in 132 bits in each of the six runs (transistors, commit c46e660 and
       before, design note 14.1). The ``logic`` bench cases ``rx_clock_quarter_early``
       and ``rx_clock_quarter_late`` train with no flag and count no word error. The
       model's test ``capture_timing`` and the ``capture`` bench at ss -40 °C (0 errors
       in 40 bits). The SDC's boundary delays are timed by the ``flow`` bench.
   * - L14
     - The plan bounded the clock crossings with ``set_max_delay -datapath_only``, which
       OpenSTA does not have. ``read_sdc`` either stops on it or drops it, which leaves
       clock latency and a hold check on every crossing.
     - all three flow rows
     - ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold`` on the same
       crossings.
     - Built: ``flow/constraint.sdc`` bounds every crossing this way. The ``flow`` bench
       fails when its timing log shows a warning or an error while the SDC is read, and
       its log of the clean-clone CI run shows none.
   * - L15
     - Doubling ``wire_cap`` doubles the lane's local loads, about 80 fF in all, but would
       leave the phase tree's estimated 490 fF of wire unchanged, so the stand-in for
       layout would miss the strobe path's largest parasitic.
     - the doubled-wire-load rows and table
     - The tree's wire capacitance scales with ``{wire_cap}``/0.15 fF, and the
       repeaters' local nets carry ``{wire_cap}``.
     - Built: with repeaters every 50 µm along the 150 µm segments the model at ss
       with every wire load doubled (commit aed054f) gave a leaf edge of 24.6 ps
       against 36.0 ps before, and the project row ``phase_tree_edge_wire2x`` holds the
       lane's doubled-load leaf edge at ss to 30 ps (design note 16.7). ``make
       wire-loads`` was rerun on the repeated tree (commits 01e70e0, 0cb0e26 and
       39a1778, ``doc/wire_loads.rst``, datasheet section 11).
   * - L16
     - A clean-clone CI of the tree before the flow took 35 minutes on 8 cores, about 190
       CPU minutes, and 67 to 101 minutes when other runs shared the machine. A flow
       trial's first routing iteration alone took 11 to 40 minutes on a loaded machine.
       Two flows, the clean one and the layout fault's after every row, under the default
       30-minute time-out fail whenever the router shares the cores with the lanes.
     - every landing
     - The flow is measured alone first and held to 12 minutes of wall time on 8 cores,
       and the ``flow`` bench sets its own time-out. The layout fault is caught by a short
       own check on the flow's early stages. CPU is cut where it goes.
     - Run: the flow trials of design note 15 (88.5 minutes for the first routed trial on a
       shared machine, 58 of them in the router), the logic cut of note 15.8, the ``flow``
       bench with ``minutes`` of 90, the layout fault caught by ``make flow-check`` in
       about 2 minutes, and ``make ci-time`` on a clean clone (README). The 12-minute
       flow was not reached: the flow bench alone took 22.2 minutes on 8 cores at commit
       4d8dd51, after the router trials of note 15.11. CI took 78 minutes on a clean
       clone of that commit and 73 minutes on one of commit 8625400, with the phase tree
       and the strobe sweep in three workers, over its bound of 60 (notes 13.7 to 13.9).
       The clean-clone CI of commit 312c796 took 18 minutes and 102 CPU minutes, with the
       flow at 8.8, on this machine (note 13.10). Open (review L25): the clean-clone CI
       of commit 14439de took 72 minutes with the flow at 23.0 on another machine, and
       that of commit 47f4e09 33.6 minutes on a third, so neither the 60 minutes of this
       row nor the aims of 30 minutes for CI and 12 for the flow hold on every machine.
       ``ci_time`` and ``flow_time`` stand in ``signoff/pending`` with their best
       figures.
   * - L17
     - The flow bench times the routed design against the project's own SDC, so a slip
       that loosens it (a period written in ns in the ps SDC, or a false path over the
       16:4 load) is routed and timed against itself, and every flow row passes.
     - the flow rows can't catch a constraint slip
     - The flow bench also prints each clock's period as timed and the count of
       unconstrained endpoints, and project rows hold them to 500, 500 and 2000 ps and
       to zero.
     - Built: the project rows ``flow_word_period``, ``flow_tx_period``, ``flow_rx_period``
       and ``flow_unconstrained`` on the ``flow`` bench, and the layout fault
       ``flow_rx_period_ns`` (the ``clk_rx`` period written as 0.5), caught by ``make
       flow-check``, which synthesises the logic, reads the SDC and stops on a period
       other than the specified one or on an unconstrained endpoint. A false path over the
       16:4 load leaves no endpoint unconstrained in OpenSTA, so neither check caught
       that slip. That open part is built in section 8.

8 Findings of the review of the built design
============================================

The landed tree with the phase tree, the retimed capture and the flow was rerun whole on
a clean clone and read against the specification and the plan. One fresh reviewer then
worked cases through the training, the model and the flow with the figures of the
committed block tables and the datasheet. Each finding was checked against the code
before it was taken. The following table gives the findings, and the open part of L17.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L18
     - A delay code written at a word clock reaches the slicers after the line, the
       channel's flight and the tree, about 3.0 ns at ss on the 9 dB channel (1.5 word
       clocks). The sweep booked the first word of each code 2 word clocks after the
       write, so in silicon that word was sliced mostly under the code before it, and
       each window edge was found a step late on one side. The model and the logic
       bench's loopback applied the code at the slicers at once, so neither saw it.
     - misleads the trained point
     - The model and the loopback apply each delay code at the slicers after the strobe
       path's latency taken from the tables (strobe lag, flight, receiver and divider,
       tree: 3.20, 3.32 and 3.12 ns at code 0 at tt, ss and ff on 9 dB, 4.17 ns at ss on
       12 dB). The guard is 5 word clocks (5.375 ns). The fine steps check every code over
       32 words, a whole PRBS-7 period at each slicer, because four words pass codes at
       the ragged edges of a window, and the Vref sweep walks 8 codes at each end of each
       DQ's coarse run. The time-outs sum to 4,040 word clocks with both retries.
     - Built: the ``logic`` bench cases ``strobe_latency_0_8`` to
       ``strobe_latency_20_8`` (latency 0 to 2.5 word clocks at ss, trained code within
       one code of the centre of a reference window checked over 32 settled words) and
       the other 92 cases pass at commit bd8d31f, with 2,630 word clocks of training at
       tt, and the model's test ``strobe_latency_known``. The lane at ss puts the trained
       instant 0.004 UI from its eye centre (design notes 17.3, 17.5 and 17.6).
   * - L19
     - The strobe passes the delay line, the receiver, the divider and the tree, and the
       DQ passes none of them, so the trained point moves against the data with
       temperature. At ss the strobe path moves 92.7 ps and the DQ path 15.6 ps between
       105 and -40 °C at code 81, 77.1 ps (0.62 UI) in all, while the 1e-12 window is
       about 0.6 UI wide. A slice trained hot and then cooled samples outside its own
       1e-12 window.
     - breaks the lane after a temperature swing
     - The datasheet gives the drift in ps a kelvin and the swing that the trained point
       survives at 1e-12. A re-centre command (CONTROL bit 2) reruns the strobe sweep at
       the trained Vrefs with the slip and word delay kept, and takes the passing window
       nearest the old code, because the kept slip belongs to it. It then compares each
       DQ's word with the sent word at its trained latency. A move of more than half a UI
       makes them differ, and the command then sweeps again for the window nearest the
       old code mirrored about the one taken, and aligns anew only if that misses too.
     - Built: ``make drift`` trains the model on the tables of one temperature end of ss
       and ff and judges it on the other's, both ways. At commit bd8d31f the timing
       margin at the trained point falls to 0 in all four cases and is 0.555 to 0.571 UI
       after the command, with the words framed as before (``doc/drift.rst``, datasheet
       section 10.1, design note 18). The ``logic`` bench cases ``recentre_drift_ss``
       (the strobe moved 48 ps, then the command, no word error after it and the
       alignment kept), ``drift_ss_bites`` (the same move with no command, word errors
       counted) and ``recentre_far_ss`` (80 ps, past half a UI, where the command's framing
       check sends it back to the old window and the delivered words stay unmoved) pass
       (design notes 18.5 and 18.6).
   * - L20
     - The model looked for slicer 0's capture edge (ph2) after ``retime - 3.5 UI``, and
       at ss that edge sits 61.6 ps inside the window. With ph1 and ph3 more than 61.6 ps
       behind ph2 the model took the next cycle's edge and training ended with a strobe
       time-out, while the retiming flip-flop on ph1 still takes the earlier capture up
       to about 150 ps of lag. The 20-fin wide phase buffer of design note 12.2 met this.
     - misleads the fault's calibration and a diagnosis
     - Each capture edge is looked for in a window centred on its nominal place,
       ``(retime - (5 - s) UI, retime - (1 - s) UI]``.
     - Built: the model's test ``capture_timing_odd_late`` moves ph1 and ph3 70 ps late
       and trains with no flag and no word error, the decisions in slicer order (design
       note 17.4). The 20-fin copy of the wide phase buffer fault now trains at ss and
       gives 0.073 UI against the 0.25 UI of ``margin_time`` (model bench at commit
       8288d88), so the fault patch is back at 20 fins (design note 12.2).
   * - L21
     - The FIFO entries were bounded by 2000 ps. The read pointer locks and then runs
       free, and the strobe sweep afterwards moves ``clk_rx`` later by up to 480 ps at
       ss, so an entry can be read 1520 ps after its write, and an entry path of 1.6 to
       2.0 ns would pass ``flow_setup`` and fail in silicon.
     - misleads ``flow_setup``
     - ``set_max_delay 1500`` on the entries, with the reason in the SDC. The Gray
       pointer's comment gives its own reason: its bound keeps the skew of its bits far
       inside the 2000 ps between steps, and a late pointer only delays the read, which
       stays two entries behind.
     - Built: the ``flow`` bench prints ``crossing_fifo_entries_bound_ps``, held to 1500
       by the project row ``flow_fifo_entries_bound``; the flow bench at commit 3893718
       timed 128 entry paths against 1500 ps, the worst 180.8 ps at ss (routed logic,
       design note 15.12). ``make flow-check`` with the entries set back to 2000 fails.
   * - L17, open part
     - A false path written over the 16:4 load left no endpoint unconstrained in
       OpenSTA, so neither the period rows nor the early check caught it.
     - the flow rows can't catch that slip
     - The flow bench prints, for each bounded crossing, the bound of its worst path as
       timed and its count of timed paths, and a crossing with no timed path fails the
       bench. The early check reads the same figures.
     - Built: project rows ``flow_word_tx_bound``, ``flow_fifo_entries_bound``,
       ``flow_gray_pointer_bound`` and ``flow_reset_bound`` (500, 1500, 500 and 500 ps).
       ``tests/flow/false_path.sh`` in ``make test`` applies
       ``tests/cases/flow/false_path_word_tx.patch`` (a false path over the 16:4 load)
       to a copy: ``make flow-check`` fails there with "crossing word_tx has no timed
       path" and passes on the clean SDC. A false path over part of a crossing keeps
       the bound on its other paths, so project rows ``flow_word_tx_paths``,
       ``flow_fifo_entries_paths``, ``flow_gray_pointer_paths`` and
       ``flow_reset_paths`` hold the path counts to 17, 128, 2 and 4, and the early
       check holds the same counts. The same test applies
       ``tests/cases/flow/false_path_fifo_entries_dq0.patch`` (the entries of DQ 0 cut),
       on which the early check fails with "crossing fifo_entries 112 paths, not 128"
       alone (design note 15.12).

9 Findings of the review of the released tree
=============================================

The released tree was read again against the specification, the plan and its own
figures, with the read direction's plan beside it. Each finding was checked against the
code or a run before it was taken. P1 to P4 belong to the read direction and to
crosstalk, which are not built yet and stand in ``signoff/pending``. The following table
gives the findings of the write slice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L22
     - The re-centre command picked its window with ``nearest_run``, which had neither of
       training's guards (R2 and S1): a run cut by a range end counted, and so did a run
       of one coarse code. At ss a slice trained near the top of the line (code 106) and
       cooled needs its centre past code 127. The command took the whole window one UI
       earlier, found the words moved, and on the mirrored sweep took the cut old window
       at code 121, 0.91 UI from any whole window's centre. The framing check passed,
       because it was the old window, so the command ended with no flag. The bench's
       re-centre cases trained near code 50 and never reached a range end.
     - the newest feature fails silently at a range end
     - A run counts only with a failing coarse code on both sides and more than one
       coarse code inside. A cut old window sends the command on to the mirror and
       alignment path, and a sweep with no run that counts restores the old code with
       ``strobe_timeout``. Training likewise takes a bounded run only when it holds more
       than one coarse code, so a lone pass at a ragged edge no longer wins over a
       longer cut run.
     - Built: the ``logic`` bench cases ``recentre_top_cooled_ss`` (trained at code 106,
       cooled by the line's move of 65.7 ps) and ``recentre_bottom_warmed_ss`` (code 19,
       warmed by 39.9 ps) end with no flag within 0.015 UI of a whole window's centre,
       with the delivered words unmoved and a timing margin within 0.03 UI of a fresh
       training. ``recentre_no_window_ss`` (one window on a 1.2 UI line, cut by the move)
       ends with ``strobe_timeout`` and the trained code kept, and ``window_short_ss``
       trains that line at 31 strobe moves. All pass at commit aafb179 and fail with the
       logic of commit 47f4e09 (design note 18.7).
   * - L23
     - The model's timing margin was the whole width of the 1e-12 window through the
       trained point, whatever the point's place in it. Trained at 105 °C, ff survives
       143.7 K of cooling, and at -38.6 °C its worst slicer sat on its 1e-12 edge while
       the margin still read about 0.57 UI. A trained point off centre left
       ``margin_time`` unmoved, and the datasheet's claim that the command restores the
       margin within 0.03 UI could not be seen in that figure.
     - misleads ``margin_time`` and the drift table
     - The timing margin is twice the smaller distance from the trained point to a 1e-12
       edge along the trained Vref, and the voltage margin twice the smaller distance from
       the trained Vref to a 1e-12 edge along the trained delay, for each slicer and the
       worst of the byte. A point outside its window reads 0. The window's width and
       height are printed beside them (``window_ui``, ``window_mv``), and the drift tool
       compares the command with a fresh training at the judged temperature.
     - Built: the model's tests ``margin_centre``, ``margin_off_centre`` and
       ``margin_near_edge`` (a 1 UI eye with the point at its centre, at 0.3 of the window
       and 1 ps inside an edge: 0.996, 0.590 and 0.012 UI), ``margin_outside``,
       ``slicer_order_a`` and ``slicer_order_b`` (unequal slicers in both orders) and
       ``margin_refused``. At commit 414c6d5 the model bench at ss reads 0.570 UI and 39.0
       mV in windows of 0.573 UI and 40.8 mV, and ``make -j1 drift`` gives 0.506 to 0.546
       UI after the command against 0.533 to 0.549 UI after a fresh training (datasheet
       section 10.1, design note 10.4). The fault ``wide_phase_buffer`` reads 0.038 UI.
       The logic bench cases ``recentre_drift_ss`` and ``recentre_far_ss``, trained at dm
       0, read 0.211 and 0.244 UI and are listed misses, so ``logic_bench`` stands in
       ``signoff/pending``. At the de-emphasis chosen by training (dm 2) the cases
       ``recentre_drift_ss_best_dm`` and ``recentre_far_ss_best_dm`` read 0.532 and 0.502
       UI and pass (commit 3247c24).
   * - L24
     - The crossed-corner table's lane run at ss with resistors 20% low ran at
       ``wire_cap`` = 1.5e-16, and the table printed its doubled-wire-load rows (eye
       height 81.084 mV, width 0.906 UI, leaf edge 14.99 ps) and the typical energy row
       (0.399 pJ/bit, taken at ss) as met. The datasheet then said that every run met
       every row of its bench.
     - claims coverage that was never simulated
     - The table shows only the rows whose corners and ``at`` values apply at the run's
       point, and names the others as not applicable. A shown doubled-load row must be
       judged at its own ``wire_cap``, or the generator stops.
     - Built: ``tests/crossed/test_crossed_table.py`` refuses a ``wire_cap`` row judged
       at another ``wire_cap`` (exit 2 with the row named) and holds the lane's point to
       7 rows shown and 6 named. The committed table was re-derived on commit 5f8ef15
       from the figures of the runs on 9ac97e8 and bdcac73, with 16 rows not applicable
       and every run passing (design note 11.8).
   * - P5
     - After a re-centre over the whole line (trained cold at code 0, hot at code 124 to
       127 at ss) ``clk_rx`` has moved 520 to 530 ps since the FIFO locked, so an entry
       is read about 1,470 ps after its write, under the 1,500 ps bound.
     - misleads ``flow_setup`` (low)
     - The entries are bounded by 1,400 ps, with the reason in the SDC.
     - Built: ``flow_fifo_entries_bound`` and the flow bench's ``CROSSINGS`` hold 1,400
       ps. ``make flow-check`` on the tree of commit f3632b3 printed 1400 ps over 128
       entry paths (synthesised logic), and ``tests/flow/test_flow.py`` fails the early
       check on 1500 (design note 15.14).
   * - L25
     - The clean-clone CI of the released tree took 72 minutes and 510 CPU minutes on one
       machine, and 18 to 25 minutes and 102 to 147 CPU minutes on another, for the same
       decks and bits, and ``ci_time`` and ``flow_time`` had left the pending list after
       the faster run. L2's bound (7 CPU s a UI) and L16's (60 minutes) no longer hold.
       The lane's main transient took 949 CPU s alone on the slow machine against about
       200 on the fast one over the same iterations, so a time is no measure of the
       design's cost, and on 2 cores the slow machine would need over 4 hours.
     - every landing at risk on a small or slow machine
     - The sign-off's cost is counted: every ngspice run prints its BSIM-CMG instances
       (``inventory``) and Newton iterations (``.options acct`` or ``rusage``), every
       bench prints its work ``work_gdev`` with its longest run, and a run whose count
       can't be read fails its bench. The work is to be cut to half of W0 with every row,
       point and bit unchanged, and ``ci_time`` and ``flow_time`` stand in the pending list
       with their best figures until a clean-clone CI meets them.
     - Built, and open in part: ``tests/cicost/test_work.py`` (a known ngspice log, a
       garbled inventory, a missing count, both orders of the longest run) and
       ``tests/cicost/test_ci_cost.py`` (a known sign-off, a garbled and a missing work
       figure, an unread run, the budget and the 1/8 share). W0 is 1.957 Gdev (whole
       ``signoff run`` of commit 4697687). The clean-clone CI of commit d6f0772 (``make
       ci-time``) took W = 1.367 Gdev, 0.699 of W0, with the longest run at 0.106 Gdev
       (0.078 of W) and every row but ``logic_bench`` met, in 45 minutes of wall time and
       225 CPU minutes on 8 cores. ``work_budget``, ``ci_time`` and ``flow_time`` stand in
       ``signoff/pending`` (design notes 13.12 to 13.15).
