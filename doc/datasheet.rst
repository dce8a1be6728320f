======================
huadq write data slice
======================

1 Description
=============

huadq carries one DQ bit and its forwarded differential strobe at 8 Gb/s (UI = 125 ps)
from the memory controller to DRAM-side samplers. It is built at transistor level on
ASAP7 low-threshold FinFETs from one supply, VDD = VDDQ = 0.70 V within 5%, over -40 to
105 °C. The design is pre-layout on predictive models, so every figure here is from the
schematic netlists with 0.15 fF of estimated wire load on every driven net.

The driver is a reduced-swing voltage-mode driver with an extra current path (Song, Kim
and Jeong, "A Reduced-Swing Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters",
section III). Twelve legs of 840 ohm switch the pad to either rail and a shunt R_B of
175 ohm holds it towards VDDQ, so the output is 50 ohm in both states and the swing into
a 50 ohm termination to VDDQ is VDDQ·(R_B∥R_L)/(R_A + R_B∥R_L) = 250 mV. The current
flows only while the line is low, which is where the energy per bit is saved. De-emphasis
moves k = 1, 2 or 3 legs to the inverted one-UI-late data, giving 20·log10(12/(12-2k)) =
1.6, 3.5 and 6.0 dB with the impedance unchanged.

2 Blocks
========

Each block is a hand-written subcircuit in ``spice/``. The leaf cells are listed to the
sign-off command, and ``drv``, ``odt`` and the lane top are included by the benches.
The cells are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Cell
     - Ports
     - Function
   * - ser4to1
     - d0..d3 ck0..ck3 main post vdd vss
     - samples the four 2 Gb/s inputs on ck2, re-latches each on the phase before its
       window, and merges them on quarter-rate windows; ``post`` is ``main`` one UI later
   * - drv_leg
     - main postb sel pu0..pu5 pd0..pd5 pad vdd vss
     - one of twelve legs: data select, pre-driver, base finger and six binary-weighted
       fingers, each a resistor in series with a switch of at most 15% of the finger
   * - drv
     - main post dm0 dm1 pu0..pu5 pd0..pd5 pad vdd vss
     - twelve legs, R_B and the de-emphasis decode (legs 3 to 11 as one instance with
       ``mult=9``); ``drv_strobe`` is the same without de-emphasis, for the strobe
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
     - 16-stage switched-load delay line, 128 codes, each stage carrying q or q+1 unit
       loads so that no code can reverse
   * - strobe_rx
     - dqs_t dqs_c iref out outb vdd vss
     - NMOS pair biased from the reference current, AC-coupled into self-biased inverters,
       and a latch that holds the last level while the strobe is idle
   * - div2
     - ck ckb ph0..ph3 vdd vss
     - two latches on ck and ckb giving four 2 GHz phases one UI apart

3 Driver
========

The driver bench calibrates the codes at its own corner with the ZQ replica and the
comparator's own fixed-seed offset, then measures the driver with the ODT in place. The
impedance is ΔV/ΔI of the driver's own current through a 0 V source between driver and
pad, over ±1 mA about each state's level, at every de-emphasis setting. The results of
bench ``driver`` (transistors) from ``signoff run`` on a clean clone of commit 3b7c10e
are given in the following table, as ranges over -40, 25 and 105 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Pull-up impedance, dm 0 to 3 (ohm)
     - 48.76 to 49.19
     - 49.01 to 49.22
     - 48.11 to 48.85
     - 45 to 55
   * - Pull-down impedance, dm 0 to 3 (ohm)
     - 48.29 to 48.87
     - 48.79 to 49.14
     - 47.88 to 48.58
     - 45 to 55
   * - DC swing at the ODT (mV)
     - 254.0 to 255.3
     - 255.0 to 256.4
     - 241.4 to 242.8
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
     - 26 to 27, 26 to 27
     - 41 to 43, 40 to 41
     - 12 to 13, 12 to 13
     -
   * - ZQ trip codes outside 0..63 at ±30 mV offset
     - not run
     - 0 (at 105 °C)
     - 0 (at -40 °C)
     - 0

The chord resistance of a calibrated leg at VDDQ/2 and its slope at the low level agree
within 0.5%, so the fingers' switches keep the leg linear. With comparator offsets of
plus and minus 30 mV the pull-up trip codes span 28 to 61 at ss 105 °C and 3 to 15 at
ff -40 °C, which leaves a few codes of range at each end.

4 Strobe path
=============

The delay line is measured on all 128 codes with a 125 ps pulse of a 1010 train, loaded
by two inverters standing in for the two strobe drivers. The receiver and divider are
driven by a 4 GHz differential clock of 100 mV at 0.575 V through 25 ohm and 200 fF. An
idle run holds both inputs of two receivers, at plus and minus ``offset_sigma``, at VDDQ
through 25 ohm for 9 ns and counts the edges of each receiver and its divider after the
first nanosecond. The results of ``signoff sim signoff/huadq.toml strobe`` at each point
(transistors), with the receiver of commit f946b4d, are given in the following
table.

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
     - 2.82
     - 3.30
     - 3.52
     - 4.05
     - 2.32
     - 2.66
     - at most 5 at ss
   * - Range (ps)
     - 330.9
     - 377.9
     - 420.3
     - 474.3
     - 268.6
     - 306.2
     - at least 125 at ff, 250 by the project row
   * - Code 0 delay (ps)
     - 106.7
     - 121.6
     - 133.9
     - 152.8
     - 87.1
     - 99.1
     -
   * - Phase spacing error of div2 (ps)
     - 0.08
     - 0.03
     - 0.04
     - 0.07
     - 0.09
     - 0.06
     -
   * - Receiver duty-cycle error (ps)
     - 0.14
     - 0.87
     - 0.61
     - 0.98
     - 0.60
     - 0.56
     -
   * - Edges with an idle strobe
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 by the project row ``strobe_idle``

The range at ff is more than 2 UI, so a whole passing window lies inside the range at
every strobe-to-data skew.

5 Serialiser and slicer capture
===============================

The serialiser bench drives d0..d3 from kit flip-flops on ck0 with PRBS-7 and loads
``main`` and ``post`` with a real driver and ODT. It checks both outputs at the centre of
64 windows. The capture bench clocks four slicers on four phases one UI apart, drives
their input at ±2 mV about a Vref from the DAC through 25 ohm and 200 fF, and captures
each slicer in a kit flip-flop 2 UI after its decision. The results of benches
``ser4to1`` and ``capture`` (transistors, ``make serialiser`` and ``make capture``) are
given in the following table.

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
   * - Capture errors at 2 mV overdrive (of 40)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Slicer clock to q at 2 mV (ps)
     - 40.8
     - 48.3
     - 54.8
     - 30.9
     - 36.4
   * - Trip shift for vos = 10 mV (mV)
     - 9.74
     - 10.24
     - 10.24
     - 9.74
     - 9.74

The Vref DAC spans 490.0 to 665.0 mV at tt with a largest step of 2.78 mV and no
reversal. Slicer kickback moves Vref by at most 0.5 mV at the sampling instants.

6 Channel
=========

The channel is the project's own model of a memory-down path: controller package, 50 ohm
stripline and DRAM package, with 9.0 dB of loss at 4 GHz between 50 ohm ports. A 200 fF
pad and ESD capacitance is placed at each end by the lane. The stripline is an RLGC
ladder whose length is solved from the loss. No compliance with a standard is claimed.
The figures of the channel tests (``make test``) are given in the following table.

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

.. image:: img/channel_loss.png

7 Transistor lane
=================

The lane carries PRBS-7 through every block of the data path as transistors: kit
flip-flops on ck0 feed the serialiser, which drives the twelve-leg driver, a 200 fF pad,
the 9 dB channel, a 200 fF pad, the ODT and four StrongARM slicers against the Vref DAC.
The strobe path has its own serialiser, the delay line, two drivers, two channels, two
ODTs, the receiver and the divider that clocks the slicers. Each slicer and the receiver
carry a fixed-seed threshold offset of sigma 10 mV. The codes come from the lane's own
steps at its corner: the ZQ search, then a 76 UI pre-run at de-emphasis 0 that gives the
sampling error and the eye threshold. The eyes of de-emphasis 1 to 3 are estimated from
that pre-run by superposition, because the driver keeps its impedance, and the largest
is taken. The main run simulates 195 UI and compares 132 bits, each slicer output taken
2 UI after its decision. The results of ``signoff sim signoff/huadq.toml lane --corner
tt`` (transistors), run from the tree of commit a33e3dc, are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 °C
     - Limit
   * - Bit errors
     - 0
     - 0
   * - Bits compared
     - 132
     - at least 127
   * - Eye height at the slicer input (mV)
     - 97.8
     - at least 60 at ss
   * - Eye width at the slicer input (UI)
     - 0.93
     - at least 0.50 at ss
   * - Energy (pJ/bit)
     - 0.477
     - at most 1.2
   * - Driver, ODT, receiver, serialiser, strobe path/8 (pJ/bit)
     - 0.144, 0.220, 0.008, 0.005, 0.100
     -
   * - Codes pu, pd, dm, dl, v
     - 27, 27, 3, 89, 31
     -
   * - Pre-run eye height at dm 0, 1, 2, 3 (mV)
     - 72.6, 82.3, 92.3, 99.7
     -
   * - ngspice CPU: pre-run, main run (s)
     - 1207, 2739
     -

A run of 132 bits shows no low error rate, and the devices are noiseless in a transient.
The main run costs 14.0 CPU seconds a simulated UI, against one second in the plan,
because each BSIM-CMG evaluation takes about 11 us and the lane holds about 5,000
devices. ``make lane-cpu`` measures it. The lane at ss and ff and with doubled wire
loads had not completed a run when this datasheet was written, and its rows stand in
``signoff/pending``.

.. image:: img/eye_tt.png
