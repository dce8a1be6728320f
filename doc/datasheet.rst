======================
huadq write data slice
======================

1 Description
=============

huadq carries one DQ bit and its forwarded differential strobe at 8 Gb/s (UI = 125 ps)
from the memory controller of an accelerator SoC to DRAM-side samplers, and returns each
16-bit word at 500 MHz. It is built at transistor level on ASAP7 low-threshold FinFETs
from one supply, VDD = VDDQ = 0.70 V within 5%, over -40 to 105 °C, and is a pre-layout
design on predictive models. Word-clock logic in SystemVerilog calibrates the driver and
trains the strobe delay and each DQ's Vref. A bit-by-bit C++ link model around the
Verilated logic trains a byte of eight DQ on parameters from transistor block runs at
the same corner, and the transistor lane then runs at the codes that it found.

The driver is a reduced-swing voltage-mode driver with an extra current path (Song, Kim
and Jeong, "A Reduced-Swing Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters",
section III). Twelve legs of 840 ohm switch the pad to either rail and a shunt R_B of
175 ohm holds it towards VDDQ, so the output is 50 ohm in both states and the swing into
a 50 ohm termination to VDDQ is VDDQ·(R_B∥R_L)/(R_A + R_B∥R_L) = 250 mV. The current
flows only while the line is low, which is where the energy per bit is saved.
De-emphasis moves k = 1, 2 or 3 legs to the inverted one-UI-late data, giving
20·log10(12/(12-2k)) = 1.6, 3.5 and 6.0 dB with the impedance unchanged.

The strobe is a 1010 pattern from a second serialiser. It passes a switched-load delay
line of 128 codes, and then a driver, a channel and an ODT for each of its two wires. At
the DRAM side a strobe receiver and a divide-by-two give four 2 GHz phases one UI apart.
A repeated H-tree carries each phase to the eight DQ of the byte through the same wire
and the same repeaters, so the tree adds one delay for the byte, which the strobe
training absorbs, and no skew between DQ. Each DQ has four untrimmed StrongARM slicers,
one on each phase, against its own resistor-ladder Vref DAC. Each decision is captured
by a kit flip-flop two phases later and retimed onto ph1, and the logic reads the four
bits of a DQ on ph3 as ``clk_rx``, 2 UI from either edge.

The blocks of the slice and the word-clock logic are connected as in the following
diagram.

::

    d0..d3 ─► ser4to1 ─► drv (12 legs + R_B) ─► pad ─► channel ─► pad ─┬─► odt ─► VDDQ
    2 Gb/s    ck0..ck3     ▲ pu, pd, dm                               └─► strongarm x4 ─► q0..q3
                           │                                     sck0..sck3 ▲      ▲ vref_dac
    ZQ 600 ohm ─► zq_replica + strongarm (two-polarity search)             │      │
    1010 ─► ser4to1 ─► dly_line ─► drv x2 ─► pads ─► channel x2 ─► pads ─► odt x2, strobe_rx ─► div2 ─► phase_tree ─► 8 DQ

    word[15:0] ─► huadq_logic: ser16to4 ─► d0..d3            q0..q3 ─► des4to16 ─► FIFO ─► word_align ─► prbs check
                  zq_cal, train_seq, regs ─► pu, pd, dm, dl, v (per DQ) ◄── zq comparator, checker results

The phase tree carries each phase from the divider to the eight DQ as in the following
diagram. Its wire is on M6, and each leaf gives its DQ the four slicer clocks sck0 to
sck3.

::

    div2 ─► ph0..ph3, each phase alike
      │
      root ─┬─► side ── 150 µm, two repeaters ──► group ─┬─ 50 µm ─► pair ─┬─ 25 µm ─► DQ 0
            │                                            │                 └─ 25 µm ─► DQ 1
            │                                            └─ 50 µm ─► pair ─┬─ 25 µm ─► DQ 2
            │                                                              └─ 25 µm ─► DQ 3
            └─► side ── 150 µm, two repeaters ──► group ─┬─ 50 µm ─► pair ─┬─ 25 µm ─► DQ 4
                                                         │                 └─ 25 µm ─► DQ 5
                                                         └─ 50 µm ─► pair ─┬─ 25 µm ─► DQ 6
                                                                           └─ 25 µm ─► DQ 7

The root has 8 fins a side, the side drivers and the two repeaters that split each 150
µm segment into lengths of 50 µm have 32, the group repeaters 48, and the pair repeaters
48 NMOS and 64 PMOS fins. Each phase passes six inverters, so the leaf keeps the
divider's polarity (design note 16).

No analog block is drawn on ASAP7, so every transistor figure in this datasheet is from
the schematic netlists with 0.15 fF of estimated wire load on every driven net (0.30 fF
in section 11), and none is from an extracted layout. Each figure says whether it comes
from the transistors, the link model or the routed logic, and names its run. Unless a
table names another run, the figures of the sign-off benches come from the release run
of commit 93d37aa, ``signoff run signoff/huadq.toml --release``, which is called the
release run below. Its last line was SIGNOFF PASS, with 48 of 48 items of the
specification and 4 of 4 faults passed.

2 Ports
=======

2.1 Analog cells
----------------

Each transistor cell is a hand-written subcircuit in ``spice/``. The leaf cells are
listed to the sign-off command, and ``drv``, ``odt`` and the lane top are included by
the benches. The cells and their ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Cell
     - Ports
     - Function
   * - ser4to1
     - d0..d3 ck0..ck3 main post vdd vss
     - samples the four 2 Gb/s inputs on ck2, re-latches each on the phase before its
       window, and merges them on quarter-rate windows. ``post`` is ``main`` one UI later
   * - drv_leg
     - main postb sel pu0..pu5 pd0..pd5 pad vdd vss
     - one of twelve legs: data select, pre-driver, base finger and six binary-weighted
       fingers, each a resistor in series with a switch of at most 15% of the finger
   * - drv
     - main post dm0 dm1 pu0..pu5 pd0..pd5 pad vdd vss
     - twelve legs, R_B and the de-emphasis decode (legs 3 to 11 as one instance with
       ``mult=9``), and ``drv_strobe`` is the same without de-emphasis, for the strobe
   * - odt_leg
     - pu0..pu5 pad vdd vss
     - the leg's finger bank held high, without data select and pre-driver
   * - odt
     - pu0..pu5 pad vdd vss
     - twelve termination legs and R_B
   * - zq_replica
     - pu0..pu5 pd0..pd5 zq mid vdd vss
     - pull-up leg beside 12·R_B against the 600 ohm ZQ resistor, and a pull-up leg over a
       pull-down leg
   * - strongarm
     - inp inn clk q qb vdd vss
     - StrongARM latch with an SR output latch, used as slicer and ZQ comparator
   * - vref_dac
     - v0..v5 vref vdd vss
     - 64-tap resistor ladder over 70 to 95% of VDDQ with a transmission-gate tree
   * - dly_line
     - in out dl0..dl6 vdd vss
     - 32-stage switched-load delay line, 128 codes, each stage carrying q or q+1 unit
       loads so that no code can reverse. A unit is a 6-fin transmission gate and a
       drawn 0.54 fF capacitor, so wire is a small share of it
   * - strobe_rx
     - dqs_t dqs_c iref out outb vdd vss
     - NMOS pair biased from the reference current, AC-coupled into self-biased inverters,
       and a latch that holds the last level while the strobe is idle
   * - div2
     - ck ckb ph0..ph3 vdd vss
     - two latches on ck and ckb giving four 2 GHz phases one UI apart
   * - phase_tree
     - ph0..ph3 sck0..sck3 vdd vss
     - one-dimensional H-tree of equal M6 wire (150, 50 and 25 µm) with repeaters at the
       root, every 50 µm along the 150 µm segments and at the group and pair centres,
       from the divider to the eight DQ. DQ 0 has its whole branch and the other seven end
       in replicas of their clock inputs. Every leaf carries equal loads

2.2 Logic
---------

The word-clock logic ``huadq_logic`` (``rtl/``, synthesisable SystemVerilog) serialises,
receives and trains one byte of eight DQ. Only ``ser16to4`` and ``des4to16`` run on the
2 GHz clocks, and every other module runs on the 500 MHz word clock. One PRBS generator
drives all eight DQ, and each DQ has its own self-synchronising checker, in which a word
of all zeros or all ones counts as an error. ``des4to16`` writes a 4-entry FIFO with
Gray pointers that the word clock reads two entries behind, so every RX clock phase that
the strobe sweep gives is safe. The ports are given in the following table. Bit 0 of a
word is the first bit in time on the line.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Clock
     - Description
   * - clk_word
     - in
     - 1
     -
     - 500 MHz word clock
   * - clk_tx
     - in
     - 1
     -
     - 2 GHz ck0
   * - clk_rx
     - in
     - 1
     -
     - 2 GHz ph3 from the strobe divider
   * - rst_n
     - in
     - 1
     - async
     - reset, low active
   * - reg_write
     - in
     - 1
     - word
     - write strobe of the register port
   * - reg_addr
     - in
     - 6
     - word
     - register address, read and write
   * - reg_wdata
     - in
     - 16
     - word
     - write data
   * - reg_rdata
     - out
     - 16
     - word
     - read data of ``reg_addr``, one word clock later
   * - tx_bits
     - out
     - 32
     - clk_tx
     - DQ i at [4i+3:4i], bit 4i first in time
   * - dqs_enable
     - out
     - 1
     - word
     - strobe runs while high, from the end of ZQ on
   * - rx_bits
     - in
     - 32
     - clk_rx
     - slicer s of DQ i at [4i+s], slicer s one UI after slicer s-1, all four retimed on ph1
   * - pu_code
     - out
     - 6
     - word
     - pull-up code of driver, ODT and replica
   * - pd_code
     - out
     - 6
     - word
     - pull-down code
   * - dm_code
     - out
     - 2
     - word
     - de-emphasis legs, from the DM register
   * - dl_code
     - out
     - 7
     - word
     - strobe delay code
   * - vref_code
     - out
     - 48
     - word
     - Vref code of DQ i at [6i+5:6i]
   * - zq_step
     - out
     - 1
     - word
     - 0 pull-up (node zq), 1 pull-down (node mid)
   * - zq_swap
     - out
     - 1
     - word
     - comparator inputs exchanged
   * - zq_strobe
     - out
     - 1
     - word
     - one word clock high, the comparator decides
   * - zq_decision
     - in
     - 1
     - word
     - comparator output, valid from the word clock after ``zq_strobe``
   * - train_done
     - out
     - 1
     - word
     - training finished, with or without a flag
   * - train_flags
     - out
     - 5
     - word
     - [0] zq_timeout, [1] strobe_timeout, [2] vref_timeout, [3] align_timeout, [4] strobe_stopped

3 Driver
========

The driver bench calibrates the codes at its own corner with the ZQ replica and the
comparator's own fixed-seed offset, then measures the driver with the ODT in place. The
impedance is ΔV/ΔI of the driver's own current through a 0 V source between driver and
pad, over ±1 mA about each state's level, at every de-emphasis setting. The ZQ code is
the mean of the two trip codes rounded down (design note 9.4). The results of the
``driver`` bench in the release run (transistors) are given in the following table, as
ranges over -40, 25 and 105 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Pull-up impedance, dm 0 to 3 (ohm)
     - 48.87 to 49.25
     - 49.20 to 49.74
     - 48.85 to 49.57
     - 45 to 55
   * - Pull-down impedance, dm 0 to 3 (ohm)
     - 48.89 to 49.33
     - 49.10 to 49.88
     - 49.15 to 49.89
     - 45 to 55
   * - DC swing at the ODT (mV)
     - 250.9 to 252.2
     - 253.1 to 255.2
     - 235.1 to 237.2
     - 200 to 300
   * - De-emphasis, dm 1, 2, 3 (dB)
     - 1.58, 3.52, 6.02
     - 1.58, 3.52, 6.02
     - 1.58, 3.52, 6.02
     - largest at least 5.5
   * - Largest de-emphasis step (dB)
     - 2.50
     - 2.50
     - 2.50
     - at most 3.0
   * - Pull-up and pull-down codes
     - 26 to 27, 25 to 26
     - 41 to 42, 39 to 40
     - 11 to 12, 10 to 11
     -
   * - ZQ trip codes outside 0..63 at ±30 mV offset
     - 0
     - 0
     - 0
     - 0 at ss 105 °C and ff -40 °C (project rows ``zq_range_ss`` and ``zq_range_ff``)

The chord resistance of a calibrated leg at VDDQ/2 and its slope at the driver's own
level agree within 1.1% at every point (1.07% for the pull-up leg at ff 105 °C), so the
fingers' switches keep the leg linear. With comparator offsets of plus and minus 30 mV
every trip code stays inside 0..63 at every point that the driver bench runs. At the
crossed corners the trips nearest the ends of the range are code 2 at ff 105 °C and
0.665 V and code 55 at ff -40 °C with res_scale 1.2 (``signoff sim signoff/huadq.toml
driver`` at those points on commit 8a60606, transistors, design note 11.7).

4 Strobe path
=============

The delay line is measured on all 128 codes with a 125 ps pulse of a 1010 train, loaded
by two inverters standing in for the two strobe drivers. The receiver and divider are
driven by a 4 GHz differential clock of 100 mV at 0.575 V through 25 ohm and 200 fF, and
the divider drives the phase tree, with DQ 0's slicers and flip-flops on its leaf and
the other seven DQ as the tree's replica clock inputs. The phase spacing is measured on
the rising edges at the leaf. An idle run holds both inputs of two receivers, at plus
and minus ``offset_sigma``, at VDDQ through 25 ohm for 9 ns and counts the edges of each
receiver and its divider after the first nanosecond. The latch run ramps the receiver
input in steps from idle and finds the input at which the held level first flips. The
results of the ``strobe`` bench in the release run (transistors) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt -40 °C
     - tt 105 °C
     - ss -40 °C
     - ss 105 °C
     - ff -40 °C
     - ff 105 °C
     - Limit
   * - Reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Largest step (ps)
     - 2.98
     - 3.47
     - 3.67
     - 4.32
     - 2.58
     - 2.95
     - at most 5 at ss
   * - Smallest step (ps)
     - 2.09
     - 2.40
     - 2.64
     - 3.10
     - 1.60
     - 1.91
     -
   * - Range (ps)
     - 327.8
     - 376.3
     - 418.1
     - 479.7
     - 265.9
     - 304.8
     - at least 125 at ff, 250 by the project row ``strobe_range_2ui``
   * - Code 0 delay (ps)
     - 138.9
     - 158.8
     - 170.9
     - 195.7
     - 116.5
     - 132.5
     -
   * - Phase spacing error at the leaf (ps)
     - 0.07
     - 0.06
     - 0.10
     - 0.03
     - 0.06
     - 0.10
     -
   * - Phase spacing error of div2 (ps)
     - 0.04
     - 0.03
     - 0.07
     - 0.01
     - 0.00
     - 0.07
     -
   * - Receiver duty-cycle error (ps)
     - 0.20
     - 0.87
     - 0.67
     - 0.96
     - 0.61
     - 0.60
     -
   * - Leaf duty-cycle error (ps)
     - 6.95
     - 6.80
     - 8.33
     - 8.05
     - 5.90
     - 5.95
     -
   * - Edges with an idle strobe
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 by the project row ``strobe_idle``
   * - Latch input from idle to its nearer trip (mV)
     - 229.1
     - 178.9
     - 225.3
     - 168.2
     - 233.7
     - 186.0
     - at least 55 by the project row ``strobe_latch_hold``
   * - Latch hysteresis (mV)
     - 531.2
     - 453.5
     - 540.3
     - 459.9
     - 520.1
     - 442.0
     -

The range at ff is more than 2 UI, so a whole passing window lies inside the range at
every strobe-to-data skew. The leaf's duty-cycle error is discussed in section 14.3. The
tree's figures, from the strobe-path block runs of the ``model`` bench on commit aed054f
(``signoff sim signoff/huadq.toml model --corner C --at channel_loss_db=9.0 [--at
wire_cap=3e-16] -j 2``, transistors), are given in the following table at both wire
loads (design note 16.7).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Tree delay, divider output to leaf, 0.15 fF (ps)
     - 64.8
     - 83.1
     - 51.2
     -
   * - Tree delay, divider output to leaf, 0.3 fF (ps)
     - 94.5
     - 123.4
     - 72.8
     -
   * - Leaf edge, 10 to 90%, worst phase and edge, 0.15 fF (ps)
     - 12.5
     - 16.7
     - 9.8
     - at most 30 at ss by the project row ``phase_tree_edge``
   * - Leaf edge, 10 to 90%, worst phase and edge, 0.3 fF (ps)
     - 18.2
     - 24.6
     - 13.8
     - at most 30 at ss by the project row ``phase_tree_edge_wire2x``

The release run gives the same twelve figures, from the block runs of its ``model``
bench at 0.15 fF and of its ``lane`` bench at 0.30 fF (transistors).

5 Serialiser and slicer capture
===============================

The serialiser bench drives d0..d3 from kit flip-flops on ck0 with PRBS-7 and loads
``main`` and ``post`` with a real driver and ODT. It checks both outputs at the centre of
64 windows. The capture bench clocks four slicers on four phases one UI apart, drives
their input at about ±2 mV about a Vref from the DAC through 25 ohm and 200 fF, and
captures each slicer in a kit flip-flop 2 UI after its decision. The captures of slicers
0 to 2 are retimed onto ph1 beside slicer 3's, and the word is read on ph3, as in the
lane. The capture run's operating point is a 100 ns transient that starts from the
circuit's own state, the last point of a 250 ps run from zero that ends before the first
clock edge, with the Vref DAC preset to its levels (design note 11.6). No row of the
specification reads these two benches, so the release run does not run them. They were
run at both temperature ends of ss and ff on commit 93d37aa, the design of the release
run, each point as ``signoff sim signoff/huadq.toml BENCH --corner C [--at temp=T] -j 1``
in its own clone (the points of ``make serialiser`` and ``make capture``, transistors).
Their results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 °C
     - ss -40 °C
     - ss 105 °C
     - ff -40 °C
     - ff 105 °C
   * - Serialiser errors, main and post (of 128)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Clock to ``main`` (ps)
     - 28.4
     - 32.5
     - 39.5
     - 21.1
     - 25.2
   * - Edge of ``main`` (ps)
     - 3.24
     - 3.34
     - 4.22
     - 2.71
     - 3.25
   * - Capture errors (of 40)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Least overdrive of a captured bit (mV)
     - 1.62
     - 1.68
     - 1.68
     - 1.54
     - 1.54
   * - Slicer clock to decision (ps)
     - 40.9
     - 48.5
     - 54.9
     - 31.0
     - 36.4
   * - Slicer trip without offset (mV)
     - 0.29
     - -0.19
     - -0.21
     - 0.26
     - 0.24
   * - Trip shift for vos = 10 mV (mV)
     - 9.74
     - 10.24
     - 10.24
     - 9.74
     - 9.74
   * - Vref DAC span (mV)
     - 490.0 to 665.0
     - 465.5 to 631.7
     - 465.5 to 631.6
     - 514.5 to 698.2
     - 514.5 to 698.1
   * - Largest Vref DAC step (mV), reversals
     - 2.78, 0
     - 2.64, 0
     - 2.64, 0
     - 2.92, 0
     - 2.92, 0
   * - Vref kickback at the sampling instants (mV)
     - 0.40
     - 0.32
     - 0.33
     - 0.49
     - 0.50
   * - CPU of the point (s)
     - 288, 318
     - 274, 336
     - 329, 346
     - 284, 257
     - 218, 231

The CPU row gives the serialiser point and then the capture point. The clock-to-output
and clock-to-decision figures agree within 0.2 ps with the runs of commit 386c4a9, made
before the benches gained the start mends of design notes 11.2, 11.3 and 11.6. The DAC
spans 70 to 95% of each corner's VDDQ.

6 Channel
=========

The channel is the project's own model of a memory-down path: controller package, 50 ohm
stripline and DRAM package, with 9.0 dB of loss at 4 GHz between 50 ohm ports. A 200 fF
pad and ESD capacitance is placed at each end by the lane. The stripline is an RLGC
ladder with skin and dielectric branches, whose length is solved from the loss. No
compliance with a standard is claimed. The figures of the channel tests of ``make test``
(ngspice on the ladder, channel generator of commit ed94f8f, which is unchanged since)
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - 9 dB
     - 12 dB
   * - Stripline length (mm)
     - 378.9
     - 506.6
   * - Flight time (ns)
     - 2.554
     - 3.400
   * - Ladder segments
     - 170
     - 226
   * - Ladder loss at 4 GHz (dB)
     - 8.97
     - 11.94
   * - Largest ``.ac`` error to 12 GHz (dB)
     - 0.13
     - 0.17
   * - Pulse response rms error (% of peak)
     - 1.11
     - 1.38

The ladder's ``.ac`` response and the analytic S21 follow (``plots/channel_loss.py`` as
``make plots`` runs it, commit ed94f8f).

.. image:: img/channel_loss.png

7 Transistor lane
=================

The lane carries PRBS-7 through every block of the data path as transistors. Kit
flip-flops on ck0 feed the serialiser, which drives the twelve-leg driver, a 200 fF pad,
the 9 dB channel, a 200 fF pad, the ODT and four StrongARM slicers against the Vref DAC.
The strobe path has its own serialiser, the delay line, two drivers, two channels, two
ODTs, the receiver, the divider and the phase tree, whose DQ 0 leaf clocks the slicers,
the capture and retiming flip-flops and the logic's ``clk_rx``. Each slicer and the
receiver carry a fixed-seed threshold offset of sigma 10 mV, the same draws as DQ 0 and
the receiver of the block runs. The ``lane`` bench runs the block runs of its corner,
trains the logic on the link model, and simulates the lane at the model's ZQ codes,
de-emphasis, strobe delay and DQ 0's Vref. The main run simulates 187 UI (24 UI of
lead-in) and compares 132 bits, each captured 2 UI after its decision, retimed onto ph1
and read on every ph3 edge as the logic's ``clk_rx`` takes it. The same bits are also
read with ``clk_rx`` one UI early and one UI late. The model writes its own noiseless
slicer input over the same bits. The results of the ``lane`` bench at 0.15 fF in the
release run (transistors, and the model for the agreement rows) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 °C
     - ss 105 °C
     - ff -40 °C
     - Limit
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
   * - Bits compared
     - 132
     - 132
     - 132
     - at least 127
   * - Bit errors with ``clk_rx`` one UI early and late
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - Eye height at the slicer input (mV)
     - 97.2
     - 88.9
     - 93.0
     - at least 60 at ss
   * - Eye width at the slicer input (UI)
     - 0.934
     - 0.895
     - 0.938
     - at least 0.50 at ss
   * - Model eye height and width (mV, UI)
     - 97.3, 0.926
     - 90.5, 0.898
     - 90.3, 0.930
     -
   * - Model eye height and width error (%)
     - 0.1, 0.8
     - 1.8, 0.4
     - 3.0, 0.8
     - at most 20
   * - Trained instant from the eye centre, mean and worst slicer (UI)
     - 0.055, 0.057
     - 0.014, 0.020
     - 0.022, 0.023
     - mean at most 0.10
   * - Codes pu, pd, dm, dl, Vref
     - 26, 26, 3, 54, 31
     - 42, 40, 2, 52, 28
     - 11, 11, 3, 40, 36
     -
   * - Training, word clocks
     - 2,627
     - 2,624
     - 2,630
     - at most 4,096
   * - Main run CPU (s), and CPU s a simulated UI
     - 1858, 9.9
     - 1698, 9.1
     - 2003, 10.7
     -
   * - Whole bench CPU, block runs and model included (min)
     - 35.0
     - 33.7
     - 40.3
     -

The CPU figures are those of the release run, whose own benches filled the 8 cores. Run
alone on the machine (``make lane-cpu`` on commit c78564f), the tt lane took 949 CPU s
for its main run and 21.8 CPU minutes for the whole bench. The same main runs took 203 to
219 CPU s in the clean-clone CI run of commit f7b62ca (design note 13.11).

A run of 132 bits shows no low error rate, and the devices are noiseless in a transient.
Driver and ODT legs with the same connections are simulated as one instance with a
multiplier passed to every device (design note 7.6), and the phase tree's merged
branches and replica loads likewise, so the deck holds 2,360 FinFET instances with the
32-stage delay line and the phase tree. The lane's step is held to 3 ps at tt and ss and
to 2 ps at ff (design note 7.4). The eye of the ss lane at its trained codes follows. It
is drawn by ``plots/eye.py`` from the lane folder of the release run at ss
(transistors).

.. figure:: img/eye_ss.png

   Eye at the slicer input of the ss lane, release run of commit 93d37aa (transistors).

7.1 Energy
----------

The energy per bit is the charge drawn from each supply source of the lane over the
compared bits, times its voltage, divided by the bits. The strobe path is shared by the
eight DQ of a byte, so its share is one eighth of its own draw. The figures of the lane
runs of the release run (transistors) are given in the following table, in pJ/bit.

.. list-table::
   :header-rows: 1

   * - Supply
     - tt 25 °C
     - ss 105 °C
     - ff -40 °C
   * - Driver and its pre-drivers
     - 0.145
     - 0.126
     - 0.157
   * - ODT
     - 0.216
     - 0.203
     - 0.215
   * - Slicers, Vref DAC and capture flip-flops
     - 0.010
     - 0.008
     - 0.012
   * - Serialiser and its clock buffers
     - 0.005
     - 0.005
     - 0.006
   * - Strobe path (serialiser, delay line, drivers, ODT, receiver, divider, phase tree), one eighth
     - 0.116
     - 0.108
     - 0.123
   * - Total (limit at most 1.2 at tt)
     - 0.493
     - 0.449
     - 0.513

Most of the energy is the DC current of the low level through driver and ODT, which
flows only while the line is low. The phase tree adds about 0.013 pJ/bit to the strobe
path's share (design note 16.1).

8 Training and registers
========================

8.1 Registers
-------------

The registers of ``huadq_logic`` are 16 bits wide and are given in the following table.
Bits not named read as 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - W
     -
     - [0] start training, [1] clear error counts, [2] re-centre the strobe delay
   * - 0x01
     - PRBS
     - RW
     - 0
     - [0] 1 selects PRBS-15 once training is done
   * - 0x02
     - STATUS
     - R
     -
     - [0] train_done, [5:1] train_flags, [11:8] sequencer phase, [12] RX FIFO locked
   * - 0x03
     - TRAIN_CLOCKS
     - R
     - 0
     - training_clocks, word clocks from the reset release (or the start or re-centre write) to train_done, saturating
   * - 0x04
     - PU
     - RW
     - 0
     - [15] override, [5:0] override value, reads the code at the port
   * - 0x05
     - PD
     - RW
     - 0
     - as PU
   * - 0x06
     - DM
     - RW
     - 0
     - [1:0] de-emphasis legs
   * - 0x07
     - DL
     - RW
     - 0
     - [15] override, [6:0] override value, reads the code at the port
   * - 0x08 to 0x0F
     - VREF0 to VREF7
     - RW
     - 0
     - [15] override, [5:0] override value of DQ 0 to 7, reads the code at the port
   * - 0x10
     - VREF_START
     - RW
     - 31
     - [5:0] Vref code of the first strobe sweep
   * - 0x11
     - RX_LATENCY
     - RW
     - 5
     - [3:0] word clocks from a code change to the checker result it is booked to
   * - 0x12
     - DAC_WAIT
     - RW
     - 0x180C
     - [4:0] wait after a one-code Vref step (12), [12:8] wait after a Vref jump (24)
   * - 0x13
     - WINDOW
     - R
     - 0
     - [6:0] left and [14:8] right delay edge of the last strobe sweep or re-centre
   * - 0x14
     - ZQ_TRIPS
     - R
     - 0
     - [5:0] normal and [13:8] swapped trip code of the last ZQ step
   * - 0x18 to 0x1F
     - ALIGN0 to ALIGN7
     - R
     - 0
     - [3:0] bit slip, [5:4] word delay of DQ 0 to 7
   * - 0x20 to 0x27
     - ERRORS0 to ERRORS7
     - R
     - 0
     - words in error on DQ 0 to 7 after training, saturating

8.2 Training sequence
---------------------

Training starts one word clock after the reset release and again on a write of CONTROL
bit 0. ZQ comes first. Each code is found by two searches, with the comparator inputs
normal and swapped, each six decisions of successive approximation and two that confirm
the trip, and the mean of the two trip codes is taken rounded down (design note 9.4).
With PRBS-7 on all eight DQ the strobe delay is then swept at the Vref start code, every
fourth code, and set to the centre of the longest run of passing codes whose edges both
lie inside the range and which holds more than one coarse code. The end codes of that
run and the three beyond each are then checked one by one to find its edges. If no code
passes, the sweep is repeated 6 Vref codes above and then 6 below. The Vref of every DQ
is swept every fourth code at that delay, and each DQ then walks eight codes at each end
of its own longest run and takes the centre of the two edges. The delay is re-centred at
the chosen Vrefs, and last each word is aligned by bit slip and word delay.

A coarse code passes when four words of every DQ are free of errors, and a fine code
when 32 words are, in which every slicer meets the whole PRBS-7 period. The sweeps are
pipelined, and each checked word is booked to its code by the receive latency, after a
guard of 5 word clocks that covers the strobe path's latency of up to 4.7 ns (design
notes 17.1 and 17.6). The delay code moves by at most 8 codes a word clock, because a
line whose delay falls by more than a UI at once can skip strobe edges (design note
18.5). Each phase has its own time-out, and with both retries the time-outs sum to at
most 4,040 word clocks. The phases are given in the following table, with the word
clocks measured in the Icarus training bench (``bash tests/rtl/bench.sh train``, commit
bd8d31f, logic in RTL simulation) with the default registers.

.. list-table::
   :header-rows: 1

   * - Phase
     - Work
     - Word clocks
     - Time-out
     - Flag
   * - ZQ
     - pull-up then pull-down, two searches of eight decisions each
     - 98
     - 256 a step
     - zq_timeout
   * - RX start
     - strobe enabled, FIFO pointer locked
     - 1
     - 64
     - strobe_stopped
   * - Strobe sweep
     - 32 coarse codes, then 4 fine codes at each edge
     - 312, 316
     - 352, 336
     - strobe_timeout
   * - Vref sweep
     - 16 coarse codes on every DQ at once, then 8 codes at each edge of each DQ
     - 364, 733
     - 1,184
     - vref_timeout
   * - Strobe re-centre
     - as the strobe sweep, at the chosen Vrefs
     - 313, 316
     - 352, 336
     - strobe_timeout
   * - Alignment
     - PRBS-15 flush, 16 slips of four latencies a word clock, word delay equalised
     - 162
     - 200
     - align_timeout
   * - Total, counted from the reset release
     -
     - 2,622
     -
     -
   * - Each Vref retry
     - DAC jump and one coarse strobe sweep
     - 313
     - 352
     -

8.3 Re-centre command
---------------------

A write of CONTROL bit 2 after training has completed with no flag starts the re-centre
command, which the controller issues after a temperature swing (section 10.1). It reruns
the strobe sweep at the trained Vrefs and sets the delay to the centre of the window
found, while bit slip and word delay stay as trained. The coarse sweep takes the passing
run nearest the old code and not the longest one, because the kept slip belongs to the
old window. Only a run with a failing code on both sides and more than one coarse code
counts, as in training, so an old window cut by a range end is never taken. This holds
while the strobe has moved by less than half a UI against the data since the code was
set.

Beyond half a UI the nearest window is the one a UI away. After its sweeps the command
therefore waits 24 word clocks and compares each DQ's word with the sent word at that
DQ's trained latency for 16 word clocks. If any DQ differs, it sweeps again for the
window nearest the old code mirrored about the one taken, which is the old window for a
move of up to about three quarters of a UI, and checks again. Only if that misses too
does it align the words anew at the common word latency of training, with
``align_timeout`` when a DQ's word delay cannot make it up (design note 18.6). An old
window cut by a range end takes the same path, because the nearest whole window is then
the one a UI away (design note 18.7).

``train_done`` is low while the command runs, TRAIN_CLOCKS counts its word clocks from
the write, and the error counts restart as after training. A sweep with no run that
counts, a time-out or a stopped strobe restores the old code and raises its flag,
``strobe_timeout`` for the sweep. The old code reaches the line at 8 codes a word clock
after ``train_done`` has risen. The command is ignored before training completes and
while a flag is set, so a failed command is followed by a whole training. Its time-outs
are those of the strobe sweep (352 word clocks coarse and 336 fine). The word clocks
that it took are given in the following table (logic on the model).

.. list-table::
   :header-rows: 1

   * - Case
     - Strobe move against the data
     - Word clocks
     - Run
   * - ``recentre_drift_ss`` of the logic bench
     - 48 ps at ss
     - 671
     - ``logic`` bench of the release run
   * - ``make drift``, the other three cases of section 10.1
     - 34.5 to 63.9 ps
     - 673 to 679
     - ``make drift``, commit 34242d7
   * - ``make drift``, ss trained at -40 °C and judged at 105 °C
     - 72.6 ps, past half a UI
     - 1,350
     - ``make drift``, commit 34242d7
   * - ``drift_run_far`` of the link model tests
     - 0.68 UI
     - 1,357
     - ``bash model/link/tests.sh drift_run_far``, commit 625981d
   * - ``recentre_top_cooled_ss`` of the logic bench
     - 65.7 ps at ss from code 106, the old window cut at code 127
     - 1,510
     - ``build/bin/logic_bench --tables tests/cases/blocks --case recentre_top_cooled_ss``,
       commit aafb179
   * - ``recentre_bottom_warmed_ss`` of the logic bench
     - 39.9 ps at ss from code 19, the old window cut at code 0
     - 1,505
     - as above, ``--case recentre_bottom_warmed_ss``
   * - ``recentre_no_window_ss`` of the logic bench
     - 49.4 ps on a line of 1.2 UI, no whole window left, ends with ``strobe_timeout``
     - 320
     - as above, ``--case recentre_no_window_ss``

8.4 Logic bench
---------------

The ``logic`` bench (``bash bench/logic.sh``) runs ``build/bin/logic_bench`` on the
block tables committed in ``tests/cases/blocks`` and then the Icarus reset test. Its 120
cases cover the findings R1, R2, R6, R8, R11, S1 to S3, S5, L3, L4, L13, L18, L19 and L22
of the design review, and each is listed with its pass rule in ``tests/logic/README.md``.
Its figures in the release run, which had 113 cases (logic on the model, on the block
tables of ``make block-tables`` at commit 01e70e0), are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failed cases
     - 0 of 113
     - 0
   * - Missing ZQ resistor ends in ``zq_timeout``
     - 1
     - 1
   * - Training at tt, word clocks
     - 2,630
     - at most 4,096
   * - Training with one Vref retry, word clocks
     - 2,948
     - at most 4,096
   * - Training with two windows in the delay range, word clocks
     - 2,633
     - at most 4,096
   * - Re-centre command after a move of 48 ps at ss, word clocks
     - 671
     -
   * - Outputs unknown after reset in Icarus
     - 0
     - 0

With the cases of review L22 added, ``signoff sim signoff/huadq.toml logic --corner tt``
on commit 469781b (logic on the model) failed 0 of 117 cases, with 2,630, 2,948, 2,633
and 671 word clocks and no unknown output after reset. Since the margins are taken from
the trained point, 2 of the 120 cases fail (``build/bin/logic_bench --tables
tests/cases/blocks`` at commit 3247c24, logic on the model). ``recentre_drift_ss`` and
``recentre_far_ss`` read 0.211 and 0.244 UI after the re-centre command against their
0.25 UI. Both train at dm 0, and both are listed in ``tests/known_misses``. The three
``_best_dm`` cases train at the de-emphasis chosen by training (dm 2) and pass, and the
two re-centre cases among them read 0.532 and 0.502 UI (design note 10.4).

The cases of reviews L18 and L19 include ``strobe_latency_K_8`` (the strobe path's
latency from 0 to 2.5 word clocks in eighths at ss, the trained code within one code of
the centre of a settled reference window), ``recentre_drift_ss`` (the re-centre command
after the strobe path moves 48 ps at ss), ``drift_ss_bites`` (the same move with no
command) and ``recentre_far_ss`` (80 ps, past half a UI, where the command must keep the
words framed). The cases of review L22 are ``recentre_top_cooled_ss`` and
``recentre_bottom_warmed_ss`` (training near the top or the bottom of the line at ss,
then the strobe moved by the delay line's own move on cooling or warming, which cuts the
old window), ``recentre_no_window_ss`` (no whole window left, where the command must end
with ``strobe_timeout``) and ``window_short_ss`` (training on a line of 1.2 UI over 31
strobe moves).

The logic must train from any power-up state once reset is applied, so ``make test``
also runs the whole bench with Verilator's random initial values at seeds 11 and 12
(``--random-init``, design note 15.10). Verilator lints the logic with ``-Wall``, and
Yosys reads it with ``read_slang`` and maps it to the kit's LVT cells, both under ``make
test``. The cell count and the routed logic are given in section 12.

9 Link model
============

The link model (``model/link``, C++) is bit by bit around the Verilated logic, for eight
DQ and the strobe. The slicer input of each DQ is the superposition of the pulse
response measured at the corner, with k of the twelve legs on the inverted one-UI-late
data, which is exact for the linear driver. Each of the 32 slicers samples at its own
instant, the measured strobe path latency plus its own aperture, moved by the delay
table, and compares against its DQ's Vref level plus its own measured offset. Seeded
Gaussian noise and jitter are added, the divider starts in either state, the Vref DAC
settles with its measured time constant after every code change, and the ZQ comparator
answers from the replica tables. Each delay code reaches the slicers after the strobe
path's latency, as in silicon. The model trains at each de-emphasis setting and keeps
the one with the best margin.

9.1 Parameters at each corner
-----------------------------

The block runs of ``bench/blocks.py`` (transistors) give the model its parameters. The
``model`` and ``lane`` benches make them afresh at every corner. The tables committed in
``tests/cases/blocks``, which the logic bench and ``make train`` read, come from ``make
block-tables`` at commit 01e70e0, which runs ``signoff sim signoff/huadq.toml model`` at
each corner with the nominal channel. Their main figures, read from the committed
``summary.txt`` and ``slicers.txt`` of each corner, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Supply (V), temperature (°C)
     - 0.700, 25
     - 0.665, 105
     - 0.735, -40
   * - Channel flight time (ps)
     - 2554
     - 2554
     - 2554
   * - Slicer input low and high level, dm 0 (mV)
     - 454.9, 700.0
     - 418.0, 664.8
     - 506.5, 735.0
   * - Pulse peak (mV)
     - 145.5
     - 147.8
     - 135.0
   * - ZQ codes of the block run, pu and pd
     - 27, 26
     - 42, 40
     - 11, 10
   * - ZQ comparator offset (mV)
     - -11.8
     - -11.8
     - -11.8
   * - Strobe receiver offset (mV)
     - 11.0
     - 11.0
     - 11.0
   * - Delay at code 0 and range (ps)
     - 396.1, 352.5
     - 441.4, 479.1
     - 364.2, 265.4
   * - Slicer offsets, 32 slicers (mV)
     - -18.9 to 6.0
     - -18.7 to 6.3
     - -19.2 to 5.7
   * - Slicer apertures after the phase crossing (ps)
     - 1.7 to 1.7
     - 3.2 to 3.2
     - 1.9 to 1.9
   * - Vref DAC time constant, code 32 to 33 and slowest step (ns)
     - 4.67, 5.72
     - 6.82, 8.03
     - 3.27, 4.03
   * - CPU of the block runs (s)
     - 100
     - 114
     - 102

The pulse table ends 15 UI after the flight time, where the skin-effect tail still
carries under 1 mV a UI, so the model's long runs of ones sit about 12 mV below the high
level (design note 8.5). The apertures are found with rising DQ edges only, and the
model applies the slowest DAC step to every Vref change (design note 9.6).

9.2 Agreement with the transistors
----------------------------------

The ``lane`` bench compares the model with the transistor lane on the same bits. The
model writes its slicer input with no noise, jitter or offset over the lane's exact bits
at the trained codes and de-emphasis, and the lane's own eye tool measures both. The
lane's sampling instant is taken from its phase crossings plus the apertures of the
block run, and its distance from the transistor eye's centre is ``model_phase``. The
figures are in section 7.

10 Margins and error rates
==========================

The timing margin is twice the distance from the trained sampling instant to the nearer
edge of its passing window at an error rate of 1e-12, taken along the trained Vref. The
voltage margin is twice the distance from the trained Vref to the nearer edge of its
window along the trained delay. A point passes when each of the DQ's four slicers, at its
own threshold and its own instant, is at or below 1e-12, so a DQ's margin is the smallest
of its four slicers', and the byte's is that of the worst DQ. A margin equals the width
or height of its window only for a point at the window's centre, and a point outside its
window has a margin of 0. The narrowest DQ window of the byte is given beside the
margins. The estimate comes from a statistical eye of each slicer over random data of
every cursor of the pulse table, with 2 mV rms of Gaussian noise and 1 ps rms of Gaussian
jitter (``noise_rms`` and ``jitter_rms``) and the untrimmed slicer offsets of the block
runs. Every error rate here is an estimate from the model and not a count, because no
simulation of this length shows a low error rate.

The results of the ``model`` bench at 9 dB (model, on the transistor block runs of each
corner) are given in the following table. The margin and window rows come from runs at
commit 414c6d5: ``signoff sim signoff/huadq.toml model --corner tt`` and ``--corner ss``,
and at ff the run of ``make -j1 drift`` at -40 °C (``--corner ff --at temp=-40 --at
channel_loss_db=9.0``). The other rows are those of the release run, which these runs
repeat.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Training, word clocks
     - 2,627
     - 2,624
     - 2,630
     - at most 4,096
   * - Flags
     - 0
     - 0
     - 0
     -
   * - De-emphasis chosen
     - 3
     - 2
     - 3
     -
   * - Codes pu, pd, dl of the byte
     - 26, 26, 54
     - 42, 40, 52
     - 11, 11, 40
     -
   * - Timing margin at 1e-12, worst DQ (UI)
     - 0.576 (DQ 4)
     - 0.570 (DQ 3)
     - 0.549 (DQ 3)
     - at least 0.25 at ss
   * - Voltage margin at 1e-12, worst DQ (mV)
     - 48.4 (DQ 4)
     - 39.0 (DQ 3)
     - 42.6 (DQ 3)
     - at least 12 at ss
   * - Narrowest window at 1e-12, width (UI) and height (mV)
     - 0.584, 51.5
     - 0.573, 40.8
     - 0.571, 44.5
     -
   * - Error rate at the trained point, log10
     - below -300
     - below -300
     - below -300
     -
   * - Words checked after training, in error
     - 8,192, 0
     - 8,192, 0
     - 8,192, 0
     -
   * - DQ bits simulated
     - 1,878,780
     - 1,879,940
     - 1,880,830
     -
   * - Strobe path latency at delay code 0 (ns)
     - 3.19
     - 3.31
     - 3.11
     -
   * - Phase tree delay and leaf edge (ps)
     - 64.8, 12.5
     - 83.1, 16.7
     - 51.2, 9.8
     - edge at most 30 at ss by the project row ``phase_tree_edge``

At 9 dB the error rate at the trained point lies below the floor of the calculation
(1e-300), because the trained point sits well inside both windows. Every DQ's trained
point lies within 0.011 UI and 1.8 mV of the centres of its own windows, so the worst
DQ's margins are 0.003 to 0.022 UI and 1.9 to 3.6 mV below its windows. At tt the worst
DQ in volts (DQ 4) is not the DQ of the narrowest window (DQ 3). On the committed block
tables (``make block-tables`` at commit 01e70e0) ``make train`` gives the same codes,
training clocks and margins (design note 16.8). Each run of the model bench simulated
1.68 to 1.88 million DQ bits, at 0.9 to 1.5 million bits a CPU second in the release
run. A count over that many bits shows no rate below about 1e-6, so every rate at 1e-12
in this section is the model's estimate with the noise and jitter given above.

The stretch row lengthens the channel to 12 dB of loss. The ``model`` bench runs at 12
dB (model, block runs at 12 dB on transistors) gave the figures of the following table.
The margin and window rows come from runs at commit 414c6d5 (``signoff sim
signoff/huadq.toml model --corner tt`` and ``--corner ss``, and ``--corner ff --at
channel_loss_db=12.0``), and the other rows from the release run, which these runs
repeat.

.. list-table::
   :header-rows: 1

   * - Figure at 12 dB
     - tt
     - ss
     - ff
     - Limit
   * - Error rate at the trained point, log10
     - below -300
     - -28.8
     - -22.1
     - at most -12 (stretch)
   * - Timing margin at 1e-12, worst DQ (UI)
     - 0.368
     - 0.326
     - 0.333
     -
   * - Voltage margin at 1e-12, worst DQ (mV)
     - 15.7
     - 13.8
     - 11.4
     -
   * - Narrowest window at 1e-12, width (UI) and height (mV)
     - 0.414, 18.8
     - 0.390, 18.4
     - 0.370, 14.4
     -
   * - De-emphasis chosen, strobe delay code
     - 3, 54
     - 3, 16
     - 3, 42
     -
   * - Training, word clocks
     - 2,627
     - 2,629
     - 2,626
     - at most 4,096
   * - DQ bits simulated
     - 1,877,630
     - 1,680,640
     - 1,763,840
     -

At 12 dB every DQ's trained point lies within 0.034 UI and 3.2 mV of the centres of its
own windows, and the voltage margin at ff is 11.4 mV. No row reads it, since the margin
rows apply at ss and the 12 dB row reads only the error rate.

The training trace and the bathtub curves at ss follow. They are drawn by ``make
plots-model`` at commit aa13bc0 on the committed ss block tables (model). The trace
shows each check as the sequencer made it, beside a recheck after training by the
logic's error counts over the same number of words (four, or 32 for the fine strobe
steps and the Vref walk). The recheck is a second draw of noise, jitter and data at the
same codes, so a code at the edge of a window can differ. The bathtub curves mark the
window at 1e-12 and the margin about the trained point.

.. figure:: img/training_ss.png

   Training trace at ss, ``make plots-model`` at commit aa13bc0 (model).

.. figure:: img/bathtub_ss.png

   Bathtub curves at ss through the trained point, ``make plots-model`` at commit
   aa13bc0 (model).

10.1 Drift with temperature
---------------------------

Only the strobe passes the delay line, the strobe receiver, the divider and the phase
tree, so after training the sampling instant moves against the data as the temperature
changes. The drift is measured between the block tables of the model bench at -40 and
105 °C, as the shift of each slicer's sampling instant at the trained delay code less
the shift of the DQ pulse's centre at half height (``model/link/README.md`` section 8).
A positive drift samples later in the eye as the slice warms. The link is trained on the
tables of one end, judged at 1e-12 at its trained point on those of the other end, and
judged again after the re-centre command of section 8.3, issued on the running link with
the other end's tables in force. For comparison the link is also trained afresh on the
other end's tables at the same de-emphasis, which the command keeps. The swing that the
trained point survives at 1e-12 moves every sampling instant linearly in temperature by
its measured shift until the first slicer errs above 1e-12, where the timing margin
falls to 0. The results of ``make -j1 drift`` at commit 414c6d5 (model, with 2 mV rms of
noise and 1 ps rms of jitter, on transistor block runs of ``signoff sim
signoff/huadq.toml model --corner C --at temp=T --at channel_loss_db=9.0`` at the same
commit) are given in the following table. Every figure of each case is in
``doc/drift.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, trained at 105 °C
     - ss, trained at -40 °C
     - ff, trained at 105 °C
     - ff, trained at -40 °C
   * - Strobe path and DQ path shift to the other end (ps)
     - -79.6, -15.6
     - 88.2, 15.6
     - -44.7, -10.2
     - 49.9, 10.2
   * - Drift against the DQ path at the trained code (ps/K)
     - 0.441
     - 0.501
     - 0.238
     - 0.274
   * - Swing survived at 1e-12 (K)
     - 80.4 of cooling
     - 71.1 of warming
     - 143.7 of cooling
     - 133.8 of warming
   * - Delay code, trained, after the command and after a fresh training
     - 52, 71, 33
     - 70, 50, 16
     - 23, 40, 40
     - 40, 22, 23
   * - Timing margin at the trained point, trained and at the other end (UI)
     - 0.570, 0
     - 0.572, 0
     - 0.540, 0
     - 0.549, 0
   * - Timing margin after the command and after a fresh training (UI)
     - 0.530, 0.537
     - 0.546, 0.533
     - 0.538, 0.549
     - 0.506, 0.540
   * - Voltage margin after the command and after a fresh training (mV)
     - 36.6, 39.7
     - 47.1, 46.6
     - 41.2, 42.6
     - 40.6, 42.8
   * - Narrowest window in time after the command and after a fresh training (UI)
     - 0.554, 0.574
     - 0.568, 0.568
     - 0.559, 0.571
     - 0.571, 0.568
   * - Command flags and word clocks
     - 0, 673
     - 0, 1,350
     - 0, 676
     - 0, 679
   * - Words moved by the command at the slicers and as delivered (bits)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Words in error over 1024 word clocks, before and after the command
     - 8,210, 0
     - 1,509, 0
     - 0, 0
     - 0, 0

The drift of the 32 slicers lies within a few thousandths of a ps/K of the mean, so the
phases move together. The drift grows with the trained code, because the line's delay a
code changes with temperature. In every case the trained point leaves its 1e-12 window
before the other end is reached. The command keeps the words framed as trained and
leaves 0.506 to 0.546 UI of timing margin, within 0.034 UI of a fresh training at the
other end and 0.002 to 0.043 UI under the trained figure. Its point is not always as
well centred as a fresh training's (ff trained at -40 °C gives 0.506 UI where the
narrowest window is 0.571 UI, against 0.540 UI after a fresh training), and not always
worse (ss trained at -40 °C gives 0.546 UI against 0.533 UI). A fresh training at ss
takes the longest passing run inside the range, about a UI earlier on the line than the
command's. At ss trained at -40 °C on code 70 the strobe moves 72.6 ps against the data
up to 105 °C, past half a UI (62.5 ps), so the nearest window was the one a UI away. The
command found each DQ's word off the sent word at its trained latency, swept again about
the mirrored code, took the old window back and kept the alignment, in 1,350 word clocks
(design note 18.6). The words in error before the command come from the bit-by-bit run
of the link model after the tables were swapped.

11 Wire loads doubled
=====================

No block of the slice is drawn on ASAP7, so layout is stood in for by doubling the
estimated wire load on every driven net, from 0.15 fF to 0.30 fF (corner parameter
``wire_cap``). ``make wire-loads`` runs the benches ``driver``, ``strobe``, ``model``
and ``lane`` at each corner and both loads, each as ``signoff sim signoff/huadq.toml
BENCH --corner C --at wire_cap=W -j 1``, and ``bench/wire_table.py`` writes the table.
The model rows come from the link model trained on block runs made at the same load, and
the agreement rows set it against the transistor lane of the same run. A figure with a
lower limit is given as its least value over the temperatures and settings of the run,
and one with an upper limit as its greatest. The impedances and the swing are given as
their whole range, with the change of each end. The table was made by ``make
wire-loads`` on the repeated phase tree: the model, strobe and lane runs on commit
01e70e0 (the lane at ff on commit 0cb0e26, which changes only the logic's re-centre
command), and the driver runs on commit 39a1778, whose driver bench is the same. Each
row names its run's commit.

.. include:: wire_loads.rst

Doubling every wire load takes at most 0.4 mV from the lane's eye height and 0.5 mV from
the model's voltage margin at tt and ff, and the lane makes no error in 132 bits at
either load at any corner. At ss the doubled load trained with de-emphasis 3 where the
nominal load took 2, whose scores lie close together, so its eye height and voltage
margin are 7.5 mV and 10.2 mV higher. The strobe delay line moves the most, because the
loads that its codes switch are largely wire loads themselves (``spice/dly_line.sp``),
so its range grows by 12 to 14% and its largest step at ss reaches 4.77 ps, inside the 5
ps of the step row. The model's timing margin moves by at most 0.006 UI, and the trained
instant stays within 0.05 UI of the lane's eye centre. The driver's impedance falls by
about 0.1 ohm, and the swing, de-emphasis and training time do not move. The energy at
tt rises by 3%, from 0.493 to 0.508 pJ/bit.

The release run also runs the lane at 0.30 fF at every corner for the rows of the
doubled load. Its figures (transistors, and the model for the agreement rows) are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Figure at 0.30 fF
     - tt 25 °C
     - ss 105 °C
     - ff -40 °C
     - Limit
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
   * - Bits compared
     - 132
     - 132
     - 132
     - at least 127
   * - Bit errors with ``clk_rx`` one UI early and late
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - Eye height at the slicer input (mV)
     - 96.8
     - 96.4
     - 92.6
     - at least 60 at ss
   * - Eye width at the slicer input (UI)
     - 0.934
     - 0.922
     - 0.938
     - at least 0.50 at ss
   * - Model eye height and width (mV, UI)
     - 96.9, 0.922
     - 97.6, 0.926
     - 90.0, 0.926
     -
   * - Model eye height and width error (%)
     - 0.1, 1.3
     - 1.2, 0.4
     - 2.8, 1.2
     - at most 20
   * - Trained instant from the eye centre, mean and worst slicer (UI)
     - 0.049, 0.051
     - 0.034, 0.038
     - 0.017, 0.019
     - mean at most 0.10
   * - Phase tree leaf edge (ps)
     - 18.2
     - 24.6
     - 13.8
     - at most 30 at ss by the project row ``phase_tree_edge_wire2x``
   * - Energy (pJ/bit)
     - 0.508
     - 0.470
     - 0.531
     -

11.1 Crossed corners
--------------------

The locked corners pair process, supply, resistors and temperature one way. Each block's
shortest bench was also run once where the specification's ranges cross: ss at -40 °C,
ff at 105 °C and 0.665 V, ff at -40 °C with resistors 20% high, and ss at 105 °C with
resistors 20% low, where the lane also runs at the single wire load (``wire_cap`` =
1.5e-16). ``make crossed-corners`` ran the 16 runs on commits 9ac97e8 and bdcac73
(transistors), after the capture bench's start and the ZQ range check were mended
(design notes 11.6 and 11.7). Every run passed, and each met every row that applies at
its point.

A row applies where its corners and its own values (``at``) include the run's corner
and the values that the run sets. The 16 rows that do not apply are named in the table,
and no figure is claimed for them. These are the lane's doubled-wire-load rows
(``lane_errors_wire2x``, ``eye_height_wire2x``, ``eye_width_wire2x`` and
``phase_tree_edge_wire2x``), which no run at the single load simulates, its typical
rows ``lane_errors_tt`` and ``energy``, the fast-corner rows ``strobe_range`` and
``strobe_range_2ui`` at ss, ``strobe_step`` at ff, ``zq_range_ss`` away from ss at
105 °C, and ``zq_range_ff`` away from ff at -40 °C. The table was re-derived with these
rules by ``bench/crossed_table.py`` on commit 5f8ef15 from the arguments, figures and
CPU times that it recorded for these runs, and no run was repeated. Every figure is
given in the following table.

.. include:: crossed_corners.rst
   :start-after: ===============

12 Routed logic
===============

The word-clock logic goes through the kit's stock OpenROAD flow (platform asap7) by one
short script, ``flow/config.mk`` with ``flow/constraint.sdc``. Synthesis is at the slow
corner, and the flow repairs the slow and fast corners from the WC and BC NLDM lists
with a hold margin of 20 ps. The core is at 40% utilisation with a placement density of
0.60, global routing keeps 90% of M2's tracks free for the cells' pins (design note
15.11), and the settings that trade run time for timing are left out (design note 15.1).
The SDC is in ps: ``clk_word`` at 2000, ``clk_tx`` and ``clk_rx`` at 500, and a 5%
derate on early and late paths. Its constraints are given in the following table.

.. list-table::
   :header-rows: 1

   * - Path
     - Constraint (ps)
     - Reason
   * - ``clk_word`` to ``clk_tx`` (word and toggle into ``ser16to4``)
     - max delay 500, hold cut
     - the word is loaded 0.5 to 1.5 ns into its word clock
   * - ``clk_rx`` to ``clk_word`` (FIFO entries)
     - max delay 1400, hold cut
     - a re-centre over the whole line moves ``clk_rx`` later by up to 530 ps at ss
       after the read pointer locks, so an entry can be read about 1470 ps after its
       write
   * - ``clk_rx`` to the Gray pointer synchroniser
     - max delay 500, hold cut
     - keeps the skew of the pointer's bits far inside the 2000 ps between its steps, and a
       late pointer only delays the read, which stays two entries behind
   * - ``rst_n`` into the ``clk_tx`` and ``clk_rx`` synchronisers
     - max delay 500, hold cut
     - the release is synchronised in each domain
   * - ``rx_bits`` against ``clk_rx``
     - input delay 278 min, 335 max
     - retimed on ph1, 250 ps after the ph3 edge, plus the kit flip-flop's clock to
       output of 28 (ff) to 85 ps (ss)
   * - ``tx_bits`` against the falling edge of ``clk_tx``
     - output delay 25 max, -5 min
     - ``ser4to1`` samples on ck2 (setup and hold of a kit ``DFFHQNx1``)
   * - other ports, against ``clk_word``
     - input and output delay 400
     - register port, codes and the ZQ comparator

The crossings are bounded with ``set_max_delay -ignore_clock_latency`` and their hold
checks cut with ``set_false_path -hold``, because OpenSTA has no ``-datapath_only``.
After the clock tree the clocks are propagated, so the logic's own clock latency enters
every boundary path. The ``flow`` bench (``bench/flow.py``) runs the flow and then times
``6_final.odb`` with its extracted ``6_final.spef`` in one OpenSTA session a corner,
each with that corner's Liberty only. It fails on a missing or unparsed report, and on a
warning while the SDC is read. For each bounded crossing it also prints the bound of the
worst path as timed and the count of timed paths, and a crossing with no timed path (a
false path written over it) fails the bench. Project rows hold the four bounds to 500,
1400, 500 and 500 ps and the counts of timed paths to 17, 128, 2 and 4, because a false
path over part of a crossing leaves its bound on the other paths and only the count
falls. ``make flow-check`` holds the same figures on the synthesised netlist (design
note 15.12). The figures of the ``flow`` bench in the release run (routed logic) are
given in the following table. That run timed the FIFO entries against the earlier
bound of 1500 ps, and the limit column gives the present bound of 1400 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow and fast (ns)
     - 0.0541, 0.0922
     - at least 0
   * - Hold slack, slow and fast (ns)
     - 0.0343, 0.0176
     - at least 0
   * - Router violations
     - 0
     - 0
   * - Clock periods as timed, ``clk_word``, ``clk_tx``, ``clk_rx`` (ps)
     - 2000, 500, 500
     - 2000, 500, 500 (project rows)
   * - Unconstrained endpoints, worse corner
     - 0
     - 0 (project row)
   * - Bound of the worst timed path, word, FIFO entries, Gray pointer, reset (ps)
     - 500, 1500, 500, 500
     - 500, 1400, 500, 500 (project rows)
   * - Timed paths of the same crossings, fewer of the two corners
     - 17, 128, 2, 4
     - 17, 128, 2, 4 (project rows)

The flow took 23.2 minutes of wall time in the release run (synthesis 1.6, floorplan
0.7, placement 3.1, clock tree 0.6, global route 1.2, detailed route 14.5, finish 1.6),
while the lanes ran beside it, against the aim of 12 minutes of the plan (section 14.2).
The logic carries the training of design note 17.6 and the re-centre command of note
18.6. ``bash tests/rtl/synth.sh`` maps it to 15,678 cells at commit 814d2eb, whose logic
is that of the release run. The flow's ``make lvs`` fails as installed, so no LVS of the
routed logic is claimed. The routed logic follows.

.. figure:: img/routed_logic.png

   Routed logic, drawn by ``plots/routed.py`` (``make plot-routed``) from the
   ``6_final.gds`` of the release run of commit 93d37aa (routed logic).

13 Faults
=========

Each fault is a slip that a designer could make, kept as a patch under ``tests/faults``
whose first lines say that it is a deliberate test bug. ``signoff run`` plants each in a
copy of the project, reruns the row named in ``signoff/huadq.toml``, and lists the fault
as caught only if that row turns from passing to failing. A second whole flow does not
fit in CI, so the layout fault is caught by an own command on the flow's early stages,
which passes on the clean tree and fails on the patched copy. The faults are given in
the following table, with the row's figure in the copy and in the clean tree.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Faulted
     - Clean
     - Run
   * - ``zq_replica_shunt``
     - replica shunt left at 12 x 225 ohm after R_B of the driver went to 175 ohm
     - ``zq_range_ss``
     - 2 trip codes outside 0..63
     - 0
     - faults check and ``driver`` bench at ss 105 °C of the release run (transistors)
   * - ``wide_phase_buffer``
     - PMOS of the ph1 and ph3 phase buffers of ``div2`` drawn with 20 fins for 2
     - ``margin_time``
     - 0.038 UI at ss (window 0.108 UI)
     - 0.570 UI
     - ``signoff sim signoff/huadq.toml model --corner ss --at channel_loss_db=9.0`` with
       the patch applied, and without it, at commit 414c6d5 (model on transistor block
       runs)
   * - ``zq_mean_stale_trip``
     - ZQ mean taken from the swapped trip register before its nonblocking write lands
     - ``logic_bench``
     - 13 failed cases
     - 0
     - faults check and ``logic`` bench of the release run (logic on the model)
   * - ``flow_rx_period_ns``
     - ``clk_rx`` period written as 0.5, as if in ns, in the ps SDC
     - own check ``make flow-check`` (synthesis and the SDC read on its netlist)
     - ``clk_rx`` period 0.5 ps, not 500
     - 500 ps
     - ``make flow-check`` on the clean and the patched copy in the faults check of the release run (synthesised logic)

The faults check of the release run caught all 4 faults in 4.1 minutes, and its texts
are those of the Faulted column except for ``wide_phase_buffer``, whose figures are from
the margin taken at the trained point (section 10). The faults check has not been run
since. Because the clean tree now fails 2 cases of the logic bench (section 8.4),
``zq_mean_stale_trip`` cannot show on ``logic_bench`` until that row passes, and the
fault stands in ``signoff/pending``. With the 20-fin phase buffer the model still trains
at ss, so the fault is caught by its margin and not by a training flag (design note
12.2).

14 Limitations and departures from the plan
===========================================

14.1 Not met or not claimed
---------------------------

Every row of the specification and every project row was met in the release run.
``signoff/pending`` now holds the rows ``logic_bench`` (its two cases at dm 0, which
fail since the margins are taken from the trained point), the fault
``zq_mean_stale_trip`` behind it, ``work_budget``, ``ci_time``, ``flow_time``,
``read_direction`` and ``crosstalk``. The stretch row at 12 dB is met at every corner as
an estimate of the model (section 10). The parts of the work that this datasheet does
not claim are given in the following table with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - Layout, DRC, LVS and extraction of the analog blocks
     - No analog block is drawn on ASAP7. The slice is signed off as a configuration of
       kind models on its schematics, and the doubled wire loads of section 11 stand in
       for layout.
   * - LVS of the routed logic
     - The flow's ``make lvs`` fails as installed, so no LVS figure is claimed.
   * - A low error rate in simulation
     - The transistor lane compares 132 bits and its devices are noiseless in a
       transient. Every rate at 1e-12 is an estimate of the link model with 2 mV rms of
       noise and 1 ps rms of jitter over the bits given in section 10.
   * - Slicer apertures with the leaf's clock edge
     - The slicer decks of the block runs clock each slicer through a kit inverter from a
       20 ps ramp, while the leaf edge at ss is 16.7 ps, and the apertures are found with
       rising DQ edges only. No slicer deck with the leaf's edge has been run (design
       note 16.1).
   * - Work of a whole sign-off at most half of W0
     - Not met yet. W0 is 1.957 Gdev, the work of the whole ``signoff run`` of commit
       4697687. The block runs, the lane transient and the strobe delay decks were cut
       with every row, point and bit unchanged (design notes 13.12 to 13.14). The whole
       sign-off of commit d6f0772 (``make ci-time``) took W = 1.367 Gdev. ``work_budget`` stands in
       ``signoff/pending``.
   * - CI within 30 minutes, the aim of the project
     - Not met on the machine of the release. The clean-clone CI run of commit 14439de
       (``make ci-time``, nothing else on the machine) took 72 minutes of wall time and
       510 CPU minutes, inside the hard limit of 120 minutes, and the release run 78
       minutes. The clean-clone CI runs of commits f7b62ca and 814d2eb, with the same
       design and decks, took 21 and 23 minutes, because a lane transient then took
       about 207 CPU s against 1,277 to 2,003. The cause was not traced (design notes
       13.10 and 13.11). The clean-clone CI of commit d6f0772 (``make ci-time``) took
       45 minutes. ``ci_time`` stands in ``signoff/pending``.
   * - Logic bench cases at dm 0
     - ``recentre_drift_ss`` and ``recentre_far_ss`` train at the logic's reset
       de-emphasis and read 0.211 and 0.244 UI after the re-centre command, against
       their 0.25 UI (section 8.4). They are listed misses, the row ``logic_bench`` is
       pending and its verdict is OPEN. The same cases at dm 2 pass (design note 10.4).
   * - Ideal code sources of the strobe delay deck
     - The delay deck of the ``strobe`` bench drives the code bits from the ideal sources
       ``Vdl0`` to ``Vdl6``. Through kit inverters the per-code steps move by up to 0.25
       ps, and ``strobe_step`` reads 4.42 ps at ss 105 °C against its 5 ps and stays met
       (a trial deck with kit inverters on the code pins, transistors). The change adds about 9%
       to the work of the delay sweep and is not taken, so the item is open (design note
       13.14).
   * - Read direction and DQ-to-DQ crosstalk
     - The specification leaves both for later. The link model has no crosstalk term.
   * - Compliance with a memory standard
     - The channels are the project's own models, and no compliance is claimed.

14.2 Departures from the plan's budgets
---------------------------------------

The design departs from the budgets of the plan where the measured blocks or the logic
bench asked for more time or a tighter check. Every departure keeps training within the
4,096 word clocks of the specification. The departures are given in the following table
with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 44

   * - Item
     - Plan
     - Design
     - Reason
   * - Re-centre command
     - about 210 word clocks
     - 671 word clocks for a move within half a UI, 1,350 past it (section 8.3)
     - Each fine code is checked over 32 words after a guard of 5 word clocks, so a
       whole strobe sweep takes 312 word clocks coarse and 316 fine. The framing check
       adds 24 and 16 word clocks, and a move past half a UI adds a second sweep about
       the mirrored code (design notes 17.6 and 18.6).
   * - Fine check of a code
     - four words
     - 32 words for the fine strobe steps and the Vref walk, four for the coarse codes
     - Four words show each slicer only 16 of the 127 bits of PRBS-7, and once the guard
       covered the strobe path's latency they passed codes at the ragged edges of a
       window (design notes 17.3 and 17.6).
   * - ZQ step time-out
     - 512 word clocks
     - 256 word clocks (a step takes 49)
     - The 32-word checks need fine strobe time-outs of 336 word clocks, and the
       time-outs of the longest sequence must still sum to under 4,096. They now sum to
       4,040 (design note 17.6).
   * - Guard before the first checked word of a delay code
     - the strobe path's latency, about 3.0 ns at ss (1.5 word clocks)
     - 5 word clocks (5.375 ns)
     - The latency is 3.1 to 3.8 ns on the 9 dB channel and up to 4.65 ns on the 12 dB
       channel with the FIFO read late (design notes 17.1 and 17.6).
   * - Vref DAC waits
     - 5 word clocks after a one-code step and about 17 after a jump, for a time constant
       of 5.4 ns at ss
     - 12 and 24 word clocks (DAC_WAIT resets to 0x180C)
     - The block runs gave 6.8 ns at ss for the middle step and 8.03 ns for the step
       from code 0 to 1. A wait of 5 word clocks left the ``dac_settling`` case one code
       off, and a jump wait of 17 word clocks left 0.91 LSB after a 63-code jump
       (design notes 9.5 and 9.6).
   * - Training
     - about 1,160 word clocks without retries, 230 for each Vref retry
     - 2,622 word clocks and 313 for each retry (Icarus training bench, section 8.2),
       2,624 to 2,630 on the model in the release run
     - The longer checks, guard and waits above, and the Vref walk of eight codes at each
       end of each DQ's run (design note 17.6).
   * - Phase tree
     - repeaters at the root and the group and pair centres, about 100 ps at ss
     - two more repeaters inside each 150 µm segment, 83.1 ps at ss
     - With every wire load doubled the first tree's leaf edge was 36.0 ps at ss, over
       the 30 ps that the plan holds it to (design notes 16.5 and 16.7).
   * - ZQ mean
     - the rounded mean of the two trip codes
     - the mean rounded down
     - The replica node bends with code, so the plain mean lies above the offset-free
       code, and at ss with 30 mV of comparator offset it failed the ``zq_offset_ss``
       cases (design note 9.4).
   * - CI and flow wall time
     - about 60 minutes for CI, and 23 for the flow against an aim of 12
     - 72 minutes for CI with 23.0 for the flow (commit 14439de), and 78 and 23.2 in the
       release run. 21 and 23 minutes for CI with 10.0 and 10.3 for the flow in the runs of
       commits f7b62ca and 814d2eb, and 45 minutes for CI in the clean-clone CI of
       commit d6f0772 (``make ci-time``) (section 14.1)
     - The lane transients took six to nine times the CPU of the earlier runs on the
       same decks, and the flow more than twice the wall time. The cause was not traced
       (design notes 13.10 and 13.11).
   * - Logic size
     - about 15,200 cells
     - 15,678 cells (``bash tests/rtl/synth.sh``, commit 814d2eb)
     - The Vref walk of every DQ, the long fine checks, the delay slew and the command's
       framing check and second sweep (``rtl/README.md`` section 7).

The design is ahead of the plan's other budgets. The timing and voltage margins at ss
are 0.570 UI (71.2 ps) and 39.0 mV at commit 414c6d5 (model, ``signoff sim
signoff/huadq.toml model --corner ss``), against the plan's 34 ps (0.27 UI) and 20 mV,
and the energy at tt is 0.493 pJ/bit (transistors) against 0.86.
The design notes do not break these differences down.

14.3 Leaf high time of the phase tree
-------------------------------------

Every leaf of the phase tree is high for 5.9 to 8.3 ps less than half the 2 GHz period
in the release run (``leaf_duty_error_ps`` of the ``strobe`` bench, transistors), and no
row reads it. The divider's outputs are already high for only 236.8 to 242.4 ps at VDD/2
(design note 16.6), so the shortfall starts in the divider. On the tree of commit
f86a1f5, before the repeaters inside the 150 µm segments, the leaf figure was 4.6 to 8.3
ps.

The shortfall moves no sampling instant. Every slicer decides on the rising edge of its
own phase, and the capture and retiming flip-flops and ``clk_rx`` take rising edges too,
so the instants follow the rising-edge spacing, which is at most 0.10 ps at the leaf
(section 4). The model likewise takes only the rising leaf instants of its block runs,
so the margins of section 10 do not depend on it. The high time is the slicer's
evaluation phase, and at 241.7 ps or more it is over four times the slowest
clock-to-decision of section 5 (54.8 ps at 2 mV of overdrive). The output SR latch holds
each decision through the precharge, which is longer by the same amount. Nothing on the
leaf uses the falling edge of a phase, which is where the shortfall would act as a
timing error.
