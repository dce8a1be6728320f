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
     - Built: ``zq_search`` tests with offset tables, and the ``driver`` bench with the
       comparator's own seed at every corner. Pending: logic-bench cases with offsets of
       -15, 0 and +15 mV from both ends of the code range.
   * - R2
     - A delay range of 1 UI at ff is 1.6 to 2 UI at ss, so the passing window appears
       twice and the centre of all passing codes is the data crossing.
     - blocks ``training_time`` and the lane rows
     - Centre on the longest run of passing codes whose two edges lie inside the range.
       The delay code has 7 bits.
     - Built: 128-code ``dly_line``. Pending: logic-bench cases with two windows and with
       a window cut by a range end, channel delay stepped through one UI in eighths, and
       the model at ss and ff with measured delay tables.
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
     - A block run per corner from the DQS pad crossing to each slicer's decision,
       against the DQ path. The lane starts the divider in the model's state.
     - Pending: the model, and the lane's ``model_phase_error_ui`` held to 0.1 UI.
   * - R6
     - The middle of a Vref range centred on 80% lies 26 to 31 mV below the eye centre at
       ff, so with a slicer at -2 sigma no delay code passes.
     - blocks ``training_time`` at ff, ``ber_12db``
     - The DAC spans 70 to 95% of VDDQ. The first sweep starts at the code nearest VDDQ
       minus half the swing and retries 6 codes each side. The model always prints its
       figures.
     - Built: ``vref_dac`` over 70 to 95%. Pending: the model at ff with 32 seeds and at
       12 dB, and logic-bench cases starting 29 mV low.
   * - R7
     - One Vref for the byte, an eye aim above what 9 dB gives, and sampling errors
       counted twice made the margin rows fail on the plan's own numbers.
     - blocks ``margin_time``, ``margin_voltage``
     - Vref is trained for each DQ. Margin is the passing window through the trained
       point at 1e-12 for the worst DQ.
     - Pending: the model at ss printing each slicer's offset, threshold and window, and
       the margin tool's test on a known eye with a known offset.
   * - R8
     - The self-synchronising PRBS checker passes an all-zero stream, so codes above the
       high level and a stopped strobe pass.
     - blocks ``margin_voltage`` and training
     - A word of all zeros or all ones counts as an error. A stopped strobe ends in its
       own time-out flag.
     - Pending: logic-bench cases.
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
     - Pending: logic bench sweeping the RX clock phase over 2 UI against the word
       clock.

3 Findings of the second review
===============================

The second review found the cases in the following table. Each was checked against the
plan by arithmetic. The ones that touch blocks not yet built are carried as rules in
section 4 and as pending rows.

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
       both temperature ends. Pending: the model trained at several strobe-to-data skews
       across one UI.
   * - S2
     - The crossing from the word clock to ck0 in the 16:4 stage has no defined phase, so
       a load edge near the word's own transition mixes two words.
     - blocks data at some clock phases
     - The 16:4 load counter is set once from a synchronised word-clock toggle, so that
       it loads mid-word.
     - Pending: ``ser16to4`` simulated over all word-clock phases.
   * - S3
     - Bit slip corrects the boundary inside a word but not a whole-word latency, which
       differs after a reset or with more channel delay.
     - blocks training and byte assembly
     - Word alignment searches word delay as well as bit slip, then equalises the word
       delay over all eight DQ.
     - Pending: logic-bench cases with FIFO starts and flight times that differ by more
       than one word.
   * - S4
     - The strobe receiver's offset moves rising and falling edges in opposite
       directions, so even and odd slicers separate by twice the 3.6 ps shift for each
       10 mV.
     - blocks ``margin_time``
     - The four phase errors are measured with the fixed-seed offset applied to the
       strobe receiver, and the phase term counts twice the edge shift.
     - Built: the lane applies the receiver's fixed-seed offset. Pending: the model's
       phase errors taken with that offset.
   * - S5
     - With a 2.5% step and the typical code near 40, the slow corner needs code 51, and
       a comparator offset of 30 mV pushes one trip code past 63, so a good part times
       out.
     - blocks ``zq_timeout`` on a good part
     - The finger bank is sized so that both trip codes at plus and minus 30 mV of
       comparator offset lie inside the code range at every corner.
     - Built: the ``driver`` bench runs both offsets at ss 105 °C and ff -40 °C, held to
       no trip code outside the range by the project rows ``zq_range_ss`` and
       ``zq_range_ff``. Pending: calibration in the logic bench with offsets of +30 and
       -30 mV.

4 Rules for blocks not yet built
================================

The following rules are part of the description of blocks that are not built yet.

* ``ser16to4`` loads its four outputs mid-word: its load counter is set once from the
  word clock's toggle after a two-flop synchroniser on ck0.
* ``word_align`` searches a whole-word delay of 0 to 3 words as well as the bit slip 0 to
  15, and the sequencer then equalises the word delay over the eight DQ, so that every DQ
  returns the same sent word after every reset.
* The model takes the four phase errors from a block run with the strobe receiver's
  fixed-seed offset applied.
* Training is run in the model at eight strobe-to-data skews across one UI at ss and ff.
