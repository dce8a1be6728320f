===================
huadq design notes
===================

Each note gives a design failure met while building the slice, its cause and its fix.

1 Channel
=========

1.1 Plain ladder too coarse
   A plain LC ladder needed about 550 segments to stay within 0.5 dB of the analytic
   S21 at 12 GHz, and at 200 segments it was 15 degrees off in phase at 4 GHz. Adjacent
   series inductors are now coupled by L/12, and the resistance and conductance of each
   segment are fitted slightly low to offset the ladder's own excess loss. 170 segments
   then meet 0.5 dB.

1.2 Analytic line not causal
   The bare formulas R(f) = R_dc + R_s sqrt(f) and G(f) = 2 pi f C tan_delta, with no
   reactance of their own, describe a line that no ladder can match in phase (about
   12 ps apart). The analytic line now carries the internal inductance of the skin
   effect and the dispersion of C that go with these losses.

1.3 Slow transient
   Three 400-segment channels with every node saved took minutes and 1.6 GB. Saving only
   the ports and placing the loss branches on every second segment brought one channel
   to about 18 s of CPU for 24 ns.

1.4 Skin fit at long segments
   Segments longer than about 16 ps make the skin ladder's fitted resistors negative.
   Segments are held to 15 ps at most.

2 Measurement tools
===================

2.1 Eye width across a UI boundary
   Wrapping the sampling phase inside one lag labelled the part of an opening beyond the
   UI boundary with the wrong bit and read the eye too narrow. The width scan now runs
   from the best instant into the next lag, capped at 1 UI.

2.2 Impedance window in pull-down
   A window centred on the forced current's midpoint selected no point in pull-down,
   because the driver carries about 7 mA there. The window is centred on the driver
   current's own range.

3 Driver and ZQ
===============

3.1 Operating point with kit cells
   The operating point of a kit buffer, and of the driver with its ODT at -40 °C, failed
   gmin and source stepping or took minutes. The ZQ and driver decks start from zero
   with ``uic`` and KLU, and the impedance comes from a slow current ramp rewritten as a
   current-first sweep table.

3.2 Reference under uic
   The 1 pF on the VDDQ/2 reference charged for nanoseconds after a ``uic`` start, so
   every early comparator decision came out on one side. The reference gets an initial
   condition at VDDQ/2.

3.3 Slow code edges
   BUFx2 cells on the code pins slowed each code edge about sixfold in the stepped ZQ
   transient. BUFx4 cells drive them.

3.4 Cost of the ZQ transient
   Stepping 64 codes with the comparator clocked once per code took 5 to 12 CPU minutes
   a step at ff -40 °C, which the driver and lane benches paid at every corner. The codes
   now come from sweeps of the replica alone, and the two-polarity search runs on the
   comparator's own trip point in each input order, measured once by a 0.5 mV
   staircase. A point of the driver bench then took 4 to 5 CPU minutes instead of 12 to
   25. The codes are stepped in one transient, 200 ps each, which settles to under
   1 uV, because an operating point of the replica at each code needed gmin and source
   stepping and 2.3 s a code.

3.5 ZQ range at both ends
   With comparator offsets of plus and minus 30 mV the pull-up trip codes span 28 to 61
   at ss 105 °C and 3 to 15 at ff -40 °C, so both ends of the 6-bit range are within a
   few codes. Moving the range would not help. A wider range needs a seventh code bit or
   a weaker base finger with binary fingers spanning about 1.3 times more conductance,
   which changes ``drv_leg``, ``odt_leg`` and the port table. The range was kept, and
   the driver bench checks it at every point it runs (11.7).

3.6 Leg operating point at ff 105 °C
   In the clean-clone run of commit 2baaa11 the pull-up leg's DC sweep at ff 105 °C
   (pull-up code 12) started from an operating point that needed source stepping, and
   the log check stopped the driver bench. Reversing every pull-up sweep broke tt and
   ss -40 °C instead. A sweep whose operating point fails gmin stepping is now run once
   more from the other end, which converges at ff 105 °C and gives the same chord
   current within 1e-5.

4 Receiver
==========

4.1 Latch hysteresis
   Driving the NAND output latch straight from the StrongARM nodes gave more than 20 mV of
   hysteresis, because the gate charge of the NAND inputs depends on the state held. Two
   inverters a side now isolate the latch, and the hysteresis is below 0.1 mV.

4.2 Kickback on Vref
   The first capture run failed everywhere because each slicer edge pulled Vref down by
   about 50 mV through the tree's 10 kohm. A 500 fF decoupling capacitor on Vref holds the
   kickback to 0.5 mV at the sampling instants, and wider tree switches keep the output
   fast enough behind it.

4.3 Sign of the threshold offset
   The kit's BSIM-CMG shifts the threshold the other way round from the offset's meaning
   at the input, so a ``delvtrand`` of +10 mV on the inp device moved the trip point by
   -10 mV. The slicer applies ``delvtrand={-vos}``, and vos = +10 mV moves its trip point
   by +9.7 to +10.2 mV.

5 Strobe path
=============

5.1 Swallowed pulse
   The first delay line, with 1 fF unit loads, swallowed the 125 ps pulse at ss 105 °C
   on code 127. The unit load is now mostly the switch itself plus 0.05 to 0.08 fF.

5.2 Uneven steps
   With 1-fin switches the step grew with code, because the switch resistance hid the
   capacitor on fast edges. Two fins a unit give steps of 2.9 to 4.1 ps over all codes at
   ss 105 °C.

5.3 Receiver duty cycle
   A DC-coupled receiver stuck at ss with strong keepers, and with weak ones still gave
   22 ps of duty-cycle error at ff 105 °C, because its output level missed the
   inverter's threshold. The receiver now AC-couples into self-biased inverters, and the
   error is below 1.0 ps at every point of the ``strobe`` bench.

5.4 Time step
   A 5 ps maximum time step put 7 ps of error on the delay line's delay. Its bench uses a
   2 ps maximum step with reltol 1e-4, which agrees with a 1 ps step within 0.2 ps.

5.5 Idle strobe
   With both strobe lines idle at VDDQ the receiver toggled every 485 ps at tt, and the
   divider ran (97 to 172 edges in 8 ns over the corners). The cross-coupled keepers on
   the self-biased inverters' outputs made a latch while the coupling capacitors held
   the gates, and each 200 kohm bias resistor pulled its gate across until the latch
   flipped back. The latch now sits one stage later, outside the bias loops, so an idle
   strobe leaves both sides at the inverters' threshold and the latch holds the last
   level. The idle run of the ``strobe`` bench counts no edge at any corner. The latch's
   output pull-ups have 2 fins, because with 4 fins ck and ckb overlapped by 1 to 2 ps.

5.6 Idle level after power-up
   The latch holds the level of the last strobe edge. Its state after power-up is not
   defined by design, because the coupling capacitors pass no DC from the pair (the
   ``uic`` starts of the idle run happened to follow the sign of the pair's offset). A
   level forced at zero input would need a static offset after the coupling, about
   0.4 ps of phase spacing a millivolt, or a reset port, so the held level is kept. The
   divider's start state only relabels bits, and the phases are quiet between bursts.

5.7 Swallowed pulse with doubled wire loads
   With every wire load doubled, the 16-stage delay line at ss 105 °C lost the 125 ps
   pulse at the top of its range. The pulse left the line 108 ps wide at code 96 and
   died inside it at codes 112 and 127, so the delay run of the block tables stopped
   and neither the ``model`` nor the ``lane`` bench ran at ss with doubled wire loads.
   A stage carried up to eight units, each a transmission gate with 0.08 fF and one
   wire load. With doubled loads at ss its time constant came close to the 125 ps half
   period, so every stage narrowed the pulse and cut its swing. The run was ``signoff
   sim signoff/huadq.toml model --corner ss --at wire_cap=3e-16`` on commit 2bd56c7
   (schematic).

   The same 127 units are now spread over 32 loaded stages. Bits 0 to 4 put one unit
   on 1, 2, 4, 8 and 16 stages, and bits 5 and 6 put one and two units on every stage.
   Every stage still carries the same number of units or one more for every code, and
   no stage carries more than four units, which halves its time constant at the top
   code. The line grows from 176 to 272 FinFETs. The delay benches set initial levels
   on the stage nodes x0 to x16 only, so x17 to x32 start at their settled levels
   through ``ic`` on their wire loads. Left at zero, they lifted the output of a code 0
   run at ss 105 °C to 0.329 V at the start, 4 mV under the threshold.

   The following figures are from commit 40f08ae, before note 5.9 changed the unit. The
   ``strobe`` bench's sweep of all 128 codes (transistors) at ss 105 °C with doubled
   wire loads gave no reversal, a narrowest output pulse of 125.4 ps at VDD/2, a range
   of 676.7 ps and a largest step of 5.73 ps, which is over the 5 ps of
   ``strobe_step`` (note 5.9). The whole bench stopped at its 20-minute limit at the ss
   points on the shared machine, so the ss figures come from the bench's own sweep
   (``delay_rows`` and ``delay_figures`` of ``bench/strobe.py``) run alone. ``signoff
   sim signoff/huadq.toml model --corner ss --at wire_cap=3e-16`` (model, block runs on
   transistors) trained in 1,766 word clocks with no train flag, to strobe delay code
   76, with a worst-DQ margin of 0.566 UI and 50.8 mV at 9 dB. The ``lane`` bench was
   not run on this line.

5.8 Latch trip points
   A DC sweep of the latch input, run by hand in ngspice, stopped at the trip points at
   tt 25 °C, at both ss points and at ff 105 °C. The Newton step onto the other branch
   diverged to NaN node voltages, and gmin stepping, source stepping and the transient
   operating point failed after it. A transient staircase at a 50 ps step limit also
   stopped with a time step too small where the latch began to flip.

   The ``strobe`` bench now steps the gate of the yn inverter through 8 kohm from vdd to
   0 and back in 1 mV steps, each held for 0.5 ns, and samples the settled level at the
   end of each step. It starts from zero with ``uic``, holds the first level for 10 ns,
   and runs at a 5 ps step limit (2 ps, then 1 ps, if that stops). Where the DC sweep
   did converge (tt 105 °C, tt -40 °C and ff -40 °C), the two agree within about 2 mV.
   The latch deck uses 100 Mohm shunts, because with 1 Gohm the sweep reported a
   singular matrix on an off keeper's internal node.

   The trip points are read as v(yn) - v(yp) with yp at its idle level, to one gate
   step at the latch input (1 to 16 mV). The hold is the nearer trip point's distance
   from idle. Over the six points the hysteresis is 442.0 mV (ff 105 °C) to 540.3 mV
   (ss -40 °C), and the hold is 168.2 mV (ss 105 °C) to 233.7 mV (ff -40 °C). kT/C
   noise of 7.5 mV rms on each latch input at 105 °C gives 10.6 mV rms in
   v(yn) - v(yp), and the smallest hold is 16 times that, so the latch holds its level
   through a long idle and the receiver needs no change. The figures are from the
   schematic (transistors), in ``signoff sim signoff/huadq.toml strobe --corner tt
   -j 1`` (105 and -40 °C) and ``signoff sim signoff/huadq.toml strobe --corner C --at
   temp=T -j 1`` for ss and ff, at commit 15f8d5d.

5.9 Step with doubled wire loads, attempt 1
   With every wire load doubled (``wire_cap`` = 0.3 fF) as a stand-in for layout, the
   largest delay step on commit 535414b rose from 3.54 to 5.08 ps at ss -40 °C and from
   4.08 to 5.73 ps at ss 105 °C, over the 5 ps of ``strobe_step``. The wire load was
   about 40 % of a unit's load (a 2-fin transmission gate, 0.08 fF and one wire load).
   With a wire share f the step at doubled loads is about (1 + f) times the nominal
   step. The ss 105 °C step is about 0.0153 of the ff -40 °C range (4.08/266), so
   holding the step under 5 ps while that range stays at 250 ps or more needs 1 + f of
   at most 5 / (250 × 0.0153) = 1.30.

   The attempt set the unit by a drawn capacitor. A unit became a 6-fin transmission
   gate and a 0.54 fF capacitor with the same single wire load, and the stage
   inverters went from 2 to 6 fins. The wire share fell to about 13 %, and the line
   went from 662 to 1,934 fins on the same 272 FinFETs. The stages, the spread of the
   codes and every wire load were unchanged.

   The following table gives the ``strobe`` bench's sweep of all 128 codes
   (transistors) on commit f2c47b6, with commit 535414b in parentheses. The runs were
   ``signoff sim signoff/huadq.toml strobe --corner ss --at wire_cap=3e-16 -j 2`` and
   the same command without ``--at`` at ss and at ff.

   .. list-table::
      :header-rows: 1

      * - Point
        - Reversals
        - Largest step (ps)
        - Range (ps)
      * - ss -40 °C, doubled wire loads
        - 0 (0)
        - 4.19 (5.08)
        - 477.8 (595.9)
      * - ss 105 °C, doubled wire loads
        - 0 (0)
        - 4.77 (5.73)
        - 546.3 (676.7)
      * - ff -40 °C
        - 0 (0)
        - 2.58 (2.37)
        - 265.9 (266.2)

   The attempt meets both limits, and no code reverses at any point. The steps are
   less even than before (1.60 to 2.58 ps at ff -40 °C), and the largest now falls where
   bit 4 switches in (code 15 to 16). The loaded stages switch up to about three times
   the former capacitance, and the energy per bit of this line was not known because
   the ``lane`` bench was not run. The change was taken back out in commit 57ee7ab,
   because the block tables, the ``model`` and ``lane`` benches and the strobe, model
   and lane rows of the wire-load table had not been run with it. The row
   ``strobe_step_wire2x`` in ``signoff/pending`` held the step open until note 5.10.

5.10 Drawn-capacitor unit brought back
   The unit of 5.9 is in the line again (commit 5576bf2, the ``dly_line.sp`` of commit
   f2c47b6). The first model run with it at ss stopped with "the delay table is not
   monotonic". The block run that measures the line at nine codes started only the
   first 17 of its 33 stage nodes settled. With the larger units the stages left at
   zero gave the output one edge at start-up for codes 0 to 64, the second pulse was
   matched with the first, and those codes read one pulse period (250 ps) long. Every
   one of the 33 stage nodes now starts settled (commit 258d126).

   The following table gives the runs of ``signoff sim signoff/huadq.toml BENCH`` with
   the arguments given, on the branch with both changes (transistors, schematic
   netlists). The figures before are from the CI run of commit 4d8dd51.

   .. list-table::
      :header-rows: 1

      * - Run
        - Figures
        - Before
      * - ``strobe --corner ss --at wire_cap=3e-16 --at temp=105``
        - largest step 4.77 ps, range 546.3 ps, code 0 215.7 ps, no reversal
        - 5.73 ps (5.9)
      * - ``strobe --corner ss --at wire_cap=3e-16 --at temp=-40``
        - largest step 4.19 ps, range 477.8 ps, code 0 188.7 ps, no reversal
        - 5.08 ps (5.9)
      * - ``model --corner ss --at channel_loss_db=9.0``
        - timing margin 0.582 UI, voltage margin 51.8 mV, 1,830 clocks, delay code 39
        - 0.568 UI, 51.1 mV, 1,830 clocks, code 29

   Both strobe points meet ``strobe_step`` with every wire load doubled, so
   ``strobe_step_wire2x`` is met.

   With the phase tree of section 16 as well, ``make block-tables`` at commit d189564
   (``signoff sim signoff/huadq.toml model --corner C --at channel_loss_db=9.0`` at tt,
   ss and ff) trained in 1,830 clocks at every corner to delay codes 51, 47 and 38, and
   gave timing margins of 0.583, 0.598 and 0.540 UI and voltage margins of 50.8, 52.4
   and 33.4 mV. The voltage margin at ff fell from 44.4 mV with the tree alone (16.1),
   and the rows hold both margins at ss only.

6 Serialiser
============

6.1 Stack position in the merge
   With one NAND4 pull-down stack, the window whose branch sat at the bottom of the stack
   was up to 8 ps slower, because it charged the nodes above it. The pull-down is now
   four 1-fin stacks with the inputs rotated one place each, which brings the spread of
   the four windows from 12 ps to 4.7 ps at ss.

7 Lane
======

7.1 Cost of a transistor lane
   The plan assumed one CPU second a simulated bit, but the first whole lane cost about
   25 CPU seconds a UI. Each BSIM-CMG evaluation takes about 11 us, and the 72 driver
   and ODT legs held 6,192 of about 7,500 devices, at 3.5 to 5 Newton iterations a 2 ps
   step. The ODT legs were reduced to the leg's finger bank held high (``odt_leg``),
   which draws the same current within 1e-6 and removes 2,160 devices, and ``abstol``
   was lowered to 1e-10, which cuts the kit flip-flops' Newton iterations. Together
   these gave 1.7 times, and a 3 ps maximum step 1.3 times more. The main run at tt
   then cost 14.0 CPU seconds a UI, and the leg groups of 7.6 later brought it to 6.1.

7.2 Lane operating point
   The whole lane's operating point fails in gmin and source stepping. The lane starts
   from zero with ``uic`` and ramped supplies, and the Vref node starts at its code's
   level because its decoupling capacitor would take tens of nanoseconds to charge.

7.3 Swing for the de-emphasis estimate
   The de-emphasis comparison first took the swing from the waveform's minimum, which is
   0 V after a ``uic`` start, and put the thresholds 110 mV low. The swing is now twice
   the distance of the eye threshold from VDDQ.

7.4 Lane start at ff -40 °C
   At ff -40 °C the lane stopped with a time step too small within 0.3 ns of the start,
   after 14 or 15 rejected steps at one time point. Just before the stop the trapezoidal
   rule rang point to point on the stiffest nodes (the driver's ``postb`` swung above
   the supply), the mark of a step far longer than a node's own time constant at the
   fast corner and -40 °C. Removing any one of four parts of the lane, or changing the
   supply ramp, the reference source or the Newton settings, only moved the failure in
   time, and Gear integration at 3 ps only delayed the stop to 0.93 ns. The same deck at
   a 2 ps or 1 ps limit took no rejected step. The lane's step is now held to 2 ps at
   the fast corner (3 ps at tt and ss), and the whole ff -40 °C lane gives 0 errors in
   132 bits.

7.5 ZQ sweep settling with doubled wire loads
   With every wire load doubled, the pull-down sweep of the block runs at ss failed its
   own settling check. Code 4 was still moving by 0.057 mV at the end of its 200 ps
   slot against a limit of 0.05 mV, and codes 8, 16 and 32 by up to 0.089 mV. At each
   code edge where a larger finger takes over from smaller ones, mid overshoots by
   several millivolts and then settles as one exponential, whose time constant grows
   with the wire load to 16.4 ps, while the slot was fixed. The sweep now runs from its
   own deck (``bench/zq_sweep.sp``) and reads each code three times. A sweep with a code
   still moving is run again, at most three times in all, with a slot long enough by
   that code's own time constant for half the limit. The limit is unchanged. The
   pull-down sweep at ss with doubled loads then runs again at 250 ps and settles to
   0.015 mV, with the same codes as at nominal loads (pull-up 42, pull-down 40). The
   figures are from the schematic, in ``signoff sim signoff/huadq.toml model --corner
   ss --at wire_cap=3e-16`` on commits 537e5cd (the failure) and 2bd56c7.

7.6 Leg groups
   Legs with the same connections are one instance with ``mult`` passed to ``m=`` on
   each device, resistors divided and wire loads multiplied by it, because ngspice's
   ``m=`` on a subcircuit call does not reach the kit's FinFETs. DQ driver legs 3 to 11,
   each ODT's twelve legs and each strobe driver's twelve legs (``drv_strobe``, with no
   de-emphasis decode) are grouped, and the strobe word 1010 comes from four kit
   inverters instead of flip-flops that only held static levels. The deck fell from
   5,568 to 2,014 FinFETs. The grouped driver gives the ungrouped one's impedance,
   swing and de-emphasis within 0.001% at tt 25 °C, and the main lane transient at tt
   costs 6.1 CPU s a simulated UI at the 2 ps step (14 to 17 before).

7.7 ZQ sweep of the driver bench
   The driver bench still calibrated with its own replica sweep in ``bench/zq.py``, an
   inline deck with a fixed 200 ps slot and no second run. With every wire load doubled
   it failed at ss -40 °C, because code 8 of the pull-down sweep at pull-up code 41
   still moved by 0.057 mV against the limit of 0.05 mV. The old sweep is removed, and
   the driver bench and the block runs now call the one sweep of 7.5 in ``bench/zq.py``
   on ``bench/zq_sweep.sp``. The limit is unchanged.

   At ss with doubled loads the pull-down sweep now takes a 250 ps slot at every
   temperature. The slowest code is 16 at 105 °C, with a time constant of 16.4 ps, and
   it settles to 0.015 mV. The driver then gives 49.08 to 49.62 ohm in pull-up, 48.99
   to 49.78 ohm in pull-down and a swing of 253.1 to 255.2 mV. At nominal loads every
   sweep settles in 200 ps. The figures are from the schematic, in ``signoff sim
   signoff/huadq.toml driver --corner ss --at wire_cap=3e-16`` on commits 535414b (the
   failure) and 57b4703, and in the same command without ``--at`` on 57b4703.

7.8 Driver levels with doubled wire loads
   Once its ZQ sweep settled, the driver bench stopped at ss 105 °C with doubled wire
   loads. The pad of state ``drv_dm0_11`` (main and post high, no de-emphasis) moved by
   1.32 mV between its reads at 100 and 150 ps after the ``uic`` start, against a limit
   of 1 mV. A state whose pad still moves is now run once more with its settle time
   doubled to 300 ps and its current ramp moved with it, and ``drv_dm0_11`` then moves
   by 0.0003 mV. Every other state, and every state at nominal loads, is read at 150 ps
   as before. The limit is unchanged. The figures are from the schematic, in the runs
   of 7.7 on commit 57b4703.

8 Block runs
============

8.1 Serialiser latches at start
   Started from zero, each retime latch of ``ser4to1`` comes up holding a 1, so the
   first pulse run sent three stray ones ahead of the test bit. The latches start
   holding 0, and the run fails if ``main`` carries any one but the test bit.

8.2 Start-up waves on the channel
   With a supply ramp at both ends, start-up waves reached the far end at the flight
   time (24 mV at tt) and came back at twice the flight time, inside the pulse table.
   The pulse run now starts at full supply in the DC state of a long run of zeros, with
   every driver, ODT, pad and channel node and every inductor current preset from an
   operating point. The baseline ahead of the pulse is within 0.3 mV of the low level.

8.3 Operating points with .nodeset
   A plain operating point of the DQ deck took 19 s and warned of a singular matrix,
   and 64 DAC operating points took 155 s, each falling back to gmin stepping. Every
   node is now preset by ``.nodeset`` from its logic level or the tap it reaches, which
   converges in under a second. The ones state at ff -40 °C needs ``rshunt`` of 1 Gohm,
   which moves ``high_v`` by 15 uV.

8.4 Breakpoints of PWL sources
   The aperture and strobe decks first cost 162 s and 40 s, because every corner of 32
   PWL sources is a time step breakpoint. The edge is given every 10 ps only around its
   crossing and the strobe every 6 ps, which costs 49 s and 18 s at tt.

8.5 Pulse tail
   The pulse table ends at the flight time plus 15 UI, where the skin-effect tail still
   carries about 0.8 mV a UI. Its sum is 12 mV short of the swing at tt
   (``pulse_sum_v``), so the model's long runs sit slightly below ``high_v``.

9 Logic
=======

9.1 ZQ decision read early
   ``zq_cal`` raised ``zq_strobe`` one state late and read ``zq_decision`` in the
   strobe's own clock, which is the previous decision, so a good comparator ended in
   ``zq_timeout``. The strobe is raised as the decision state is entered and the
   decision read one clock later. The ZQ bench drives garbage on ``zq_decision`` during
   the strobe to catch a relapse.

9.2 Error counts after training
   The switch from PRBS-15 back to PRBS-7 at ``train_done`` left about 10 words in error
   on each DQ's count. The counts start 31 word clocks after ``train_done``.

9.3 FIFO check blind in RTL simulation
   A ``des4to16`` that read its newest FIFO entry passed the data compare at every phase,
   because RTL simulation has no setup time. The ``serdes`` bench now records the age of
   every entry at its read and requires half a word to the write and to the overwrite.

9.4 ZQ mean biased high
   The replica node bends with code (concave for the pull-up, convex for the pull-down),
   so the code-domain mean of two trips equally far from the reference in volts lies
   above the offset-free code. At ss with 30 mV of comparator offset the pull-up trips
   at 27 and 60 against an offset-free 42, and the rounded mean 44 failed the
   ``logic`` bench cases ``zq_offset_ss_*``. The mean is now rounded down, in the logic
   and in ``zq_search`` alike, which gives 43.

9.5 Vref DAC wait
   The block runs measured a DAC time constant of 6.8 ns at ss against the 5.4 ns of the
   plan. With a wait of 5 word clocks after a one-code step, and then 8, the ``logic``
   bench case ``dac_settling`` ended one code away from an instant DAC on one DQ. The
   wait is 12 word clocks (3.5 time constants at ss), which adds about 440 word clocks
   to training, and the Vref sweep's time-out is 1,280. The time-outs still sum to under
   4,096 word clocks with both retries.

9.6 Vref DAC jump wait
   The DAC's time constant was measured for the step from code 32 to 33 only, although
   the ladder's source resistance changes along the range. The block runs now also step
   it from code 0 to 1 and from 62 to 63. The time constants are given in the following
   table.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0 to 1 (ns)
        - 32 to 33 (ns)
        - 62 to 63 (ns)
      * - tt
        - 5.72
        - 4.67
        - 3.57
      * - ss
        - 8.03
        - 6.82
        - 5.30
      * - ff
        - 4.03
        - 3.27
        - 2.51

   The wait after a jump must leave under 0.5 LSB after the largest jump of training,
   63 codes. At 8.03 ns the jump wait of 17 word clocks (34 ns) left 0.91 LSB. The jump
   wait is now 24 word clocks (DAC_WAIT resets to 0x180C), which leaves 0.16 LSB, and
   the one-code wait of 12 word clocks leaves 0.05 LSB after a step. The Icarus training
   bench (``bash tests/rtl/bench.sh train +expect_flags=0``) gives 1,765 word clocks in
   all, against 1,744 before. The time-outs count the waits inside their phases, so
   their sum does not change. The block tables give the slowest step as ``dac_tau_s``,
   which the model applies to every code change, and each step as its own figure
   (``dac_tau_0_1_s`` and so on). The slicer decks keep the output resistance of the
   middle step, because they hold Vref near code 32. The figures are from the
   schematic, in ``make block-tables`` (``signoff sim signoff/huadq.toml model --corner
   C --at channel_loss_db=9.0``) on commit 861b2d5.

10 Link model
=============

10.1 Capture order
   The model first gave each slicer's latest decision at a ``clk_rx`` edge, a word
   rotated in time, and every strobe code failed. Slicer s now gets the decision of the
   4 UI window ending 3 - s UI before the edge, as the lane's capture flip-flops do.

10.2 Register writes in reset
   The model wrote its registers while the logic's reset synchronisers still held the
   register block, so every de-emphasis setting trained at 0. The writes wait 4 word
   clocks after the release and are read back.

10.3 Skew of whole UIs
   A per-DQ skew first moved the sampling instants, which wrap every 4 UI, so a skew of
   17 UI came back as one bit. The skew now delays the data.

10.4 Margin from the trained point
   ``margin_ui`` and ``margin_mv`` were first the width and height of the 1e-12 window
   through the trained point, so a point on the edge of its window still read the whole
   window. Trained at 105 °C, ff survives 143.7 K of cooling, and at -38.6 °C its worst
   slicer sat on its 1e-12 edge while the margin still read about 0.57 UI.

   Each margin is now twice the distance from the trained point to the nearer 1e-12 edge
   of its window, along the trained Vref in time and along the trained delay in volts. It
   is the smallest of a DQ's four slicers and the worst DQ of the byte, and 0 for a point
   that fails. ``huadq_model`` and ``link_check margins`` print the narrowest DQ window
   beside it (``window_ui``, ``window_mv``), both per DQ and per slicer, and
   ``huadq_drift`` also trains afresh on the judged tables at the same de-emphasis
   (``margin_ui_fresh``).

   On a plain 1 UI eye with 0.5 ps a delay code the model's tests read 0.996 UI with the
   point at the centre, 0.590 UI at 0.3 of the window and 0.012 UI 1 ps inside the edge.
   The eye's grid of 1/256 UI can put an edge up to two steps inside its true place. The
   model bench at commit 414c6d5 gives the figures in the following table
   (``signoff sim signoff/huadq.toml model --corner tt`` and ``--corner ss``, and the ff
   run at -40 °C of ``make -j1 drift``, model on transistor block runs).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Timing margin (UI)
        - Window width (UI)
        - Voltage margin (mV)
        - Window height (mV)
      * - tt
        - 0.576
        - 0.584
        - 48.4
        - 51.5
      * - ss
        - 0.570
        - 0.573
        - 39.0
        - 40.8
      * - ff
        - 0.549
        - 0.571
        - 42.6
        - 44.5

   After the re-centre command ``make -j1 drift`` gives 0.506 to 0.546 UI, within 0.034
   UI of a fresh training at the other end (0.533 to 0.549 UI). With the fault
   ``wide_phase_buffer`` applied, ``signoff sim signoff/huadq.toml model --corner ss --at
   channel_loss_db=9.0`` reads 0.038 UI in a window of 0.108 UI and fails
   ``margin_time``.

   The logic bench trains at the logic's reset de-emphasis (dm 0), where the ss window is
   0.295 UI wide and one delay step at ss (3.7 to 4.3 ps) off its centre costs 0.06 to
   0.07 UI of margin. ``recentre_drift_ss`` and ``recentre_far_ss`` read 0.211 and 0.244
   UI after the command against their 0.25 UI. A fresh training with ``huadq_model --dm
   0`` on the committed ss tables at the same commit reads 0.190 UI in a window of 0.292
   UI, so the command is not the cause. Both cases are listed misses, and
   ``huadq:spec:logic_bench`` is in ``signoff/pending`` (``signoff sim
   signoff/huadq.toml logic`` at commit 414c6d5, 2 failures).

   The specification's margin holds at the best de-emphasis, which the product finds by
   one training a setting. The cases ``recentre_drift_ss_best_dm``,
   ``drift_ss_bites_best_dm`` and ``recentre_far_ss_best_dm`` choose it as ``huadq_model
   --dm auto`` does, write DM before their own training and then run as the dm 0 cases.
   The trainings on the ss tables at commit 3247c24 are given in the following table,
   and dm 2 is kept.

   .. list-table::
      :header-rows: 1

      * - DM
        - Timing margin (UI)
        - Voltage margin (mV)
      * - 0
        - 0.231
        - 11.6
      * - 1
        - 0.414
        - 25.4
      * - 2
        - 0.552
        - 38.5
      * - 3
        - 0.533
        - 46.6

   After the command ``recentre_drift_ss_best_dm`` reads 0.532 UI in a window of 0.573
   UI at code 31, and ``recentre_far_ss_best_dm`` 0.502 UI in a window of 0.574 UI at
   code 39. A fresh training at dm 2 on the moved tables lands on the same delay codes
   and reads 0.513 and 0.502 UI, and both cases pass. Without the command the 48 ps
   shift leaves the dm 2 point outside its 1e-12 window (0 UI), although the noiseless
   link counts no word error in 128 clocks, so ``drift_ss_bites_best_dm`` bites on the
   margin alone (``build/bin/logic_bench --tables tests/cases/blocks``, logic on the
   model). With 2 mV and 1 ps in the link the model also keeps dm 2 on these tables at
   the sign-off's seed, 0.570 UI at code 52 against 0.533 UI at dm 3 (``huadq_model
   --blocks tests/cases/blocks/ss --noise-rms 0.002 --jitter-rms 1e-12 --seed 7 --dm
   auto`` at commit 3247c24, model). Note that dm 2 and dm 3 are close. At seed 1 the
   same command keeps dm 3, because its dm 2 training lands at code 51 with 0.468 UI.

11 Crossed corners
==================

11.1 Runs at the crossings
   The locked corners pair the slow process with the low supply and high resistors and
   the fast process with the high supply and low resistors. The shortest bench of each
   block was also run where the specification's ranges cross: ss at -40 °C, ff at
   105 °C and 0.665 V, ff with res_scale 1.2 and ss with res_scale 0.8, each otherwise
   at its corner's own values. The ``driver`` and ``strobe`` rows already run ss at
   -40 °C through their temperatures, so those two benches were not run there again.
   Every run was ``signoff sim signoff/huadq.toml BENCH -j 1`` with the arguments of
   the table, on the tree of commit 537e5cd (schematic, transistors). At that commit
   ``ser4to1`` and ``capture`` did not exit non-zero on a bit error, so they were
   judged on the errors read from the output. Since commit b546a54 both exit 1 on any
   bit error, and ``capture`` also on a DAC reversal.

   The three runs that did not pass cleanly are given in the following table, and
   every other run met every limit of its rows. The crossed-corner figures of later
   commits are in section 11.1 of the datasheet.

   .. list-table::
      :header-rows: 1

      * - Point
        - Bench
        - Arguments
        - Result
      * - ff 105 °C 0.665 V
        - driver
        - ``--corner ff --at temp=105 --at vdd=0.665``
        - every figure within its limit, swing 213.9 mV (200 to 300), ZQ range not
          measured and exit 1 on its rows (note 11.4)
      * - ff res_scale 1.2
        - ser4to1
        - ``--corner ff --at temp=-40 --at res_scale=1.2``
        - no figure, ngspice stopped at 44.3 ps (note 11.2)
      * - ss res_scale 0.8
        - capture
        - ``--corner ss --at temp=105 --at res_scale=0.8``
        - no figure, DAC operating point rejected at code 27 (note 11.3)

11.2 Serialiser start at ff with res_scale 1.2
   At ff -40 °C with res_scale 1.2 the ``ser4to1`` deck stopped 44.3 ps after its
   ``uic`` start with a time step too small (reported on ``xck0.n_m0_g``), on commit
   537e5cd and again on cacb8e1 after 16 CPU s. The stop fell on the start-up of the
   driver that loads the serialiser. Its code finger node ``xdrv.xlegs.fn5`` rose from
   0.675 V to 0.762 V, above the 0.735 V supply, and fell to 0.347 V one 2 ps step
   later, which is the trapezoidal ringing of note 7.4.

   The driver and ODT now start by ``.ic`` from their DC state with ``main`` and
   ``post`` low, given by an operating point of ``bench/ser4to1_state.sp``, and the
   serialiser latches hold 0 as in note 8.1. That operating point needs every node
   preset by ``.nodeset`` and the 1 Gohm shunts, without which it failed gmin and
   source stepping here. The kit buffers and flip-flops still start from zero and
   settle within 20 ps, inside the first word, which is not checked. With that start
   the trapezoidal run still stopped at 6.66 ns, on ``xdrv.mainb`` at a data edge. A
   retiming run that stops with a time step too small is therefore repeated with Gear
   integration (``.options method=gear`` in ``ser4to1_retime.param``), and the bench
   reports the repeat on its error output.

   On commit 2aea91f, ``signoff sim signoff/huadq.toml ser4to1 --corner ff --at
   temp=-40 --at res_scale=1.2 -j 1`` (schematic, transistors) gives 0 errors in 128,
   21.19 ps from clock to ``main`` and a 2.94 ps edge. A Gear run from zero outside
   ``signoff`` gave 21.15 ps and 2.98 ps. The run's 1,227 CPU s hold about 650 s of the
   stopped trapezoidal run and about 580 s of the Gear run. With ``--corner tt`` the
   run needed no repeat and gives the figures of cacb8e1 to 0.005 ps. The five ``make
   serialiser`` points have not been run again on 2aea91f.

11.3 Vref DAC operating point at ss with res_scale 0.8
   The ``capture`` bench took the DAC levels from 64 plain operating points, one a code,
   and every one needed dynamic gmin stepping. At ss 105 °C with res_scale 0.8 code 27
   converged only by source stepping, and the bench's log check stopped on the warning
   before the capture and trip runs.

   ``bench/capture_dac.sp`` now holds eight DACs, each with its own four slicer loads,
   and runs once for each eighth of the codes. ``capture_dac.param`` presets every tree
   node to the tap it reaches and every slicer to its reset state by ``.nodeset``, as
   ``dac_levels`` of ``bench/blocks.py`` does (note 8.3). No code then needs any
   stepping at tt or at ss with res_scale 0.8, and the 64 levels cost 18 CPU s. Code 27
   at ss with res_scale 0.8 gives 536.797 mV, the level that source stepping found. The
   relaxed ``abstol`` of the old deck was dropped, which moves the tt levels by at most
   0.64 uV.

   The following table gives the runs of ``signoff sim signoff/huadq.toml capture
   --corner ss --at res_scale=0.8 -j 1`` (schematic, transistors).

   .. list-table::
      :header-rows: 1

      * - Commit
        - Figures
        - CPU (s)
      * - cacb8e1
        - none, DAC operating point rejected at code 27
        - 85
      * - b546a54
        - 0 errors in 40, clock to q 54.81 ps, overdrive 1.68 mV, kickback 0.33 mV, trip
          shift 10.25 mV, Vref 465.5 to 631.6 mV, largest step 2.64 mV, no reversal
        - 271

   These figures equal those that the bench's own functions gave outside ``signoff`` on
   the source-stepped table. With ``--corner tt`` only the largest DAC step moved, from
   2.7785 to 2.7780 mV. The five ``make capture`` points have not been run again on
   b546a54.

11.4 ZQ range and swing at the crossings
   In the runs of 11.1 (commit 537e5cd) the driver bench checked the ZQ range with
   comparator offsets of plus and minus 30 mV only at ss 105 °C and ff -40 °C. At ff
   105 °C and 0.665 V the rows ``zq_range_ss`` and ``zq_range_ff`` therefore got no
   value, and ``signoff sim`` exited 1 on them alone. Note 11.7 later made the bench
   check the range at every point. ``calibrate_checked`` of ``bench/zq.py``, run at that
   point outside ``signoff``, gives pull-up trip codes 2 to 24 and pull-down trip codes
   5 to 19. They are inside 0..63, but one code nearer the bottom than the 3 given for
   ff -40 °C in note 3.5. With res_scale 1.2 at ff the pull-up trips span 26 to 55, and
   with res_scale 0.8 at ss 4 to 27. The swing is lowest where res_scale 0.8 meets the
   0.665 V supply (213.5 mV at ss and 213.9 mV at ff), 14 mV above its limit, and
   highest with res_scale 1.2 at 0.735 V (280.1 mV).

11.5 Capture start at ff with res_scale 1.2
   ``make crossed-corners`` runs each block's shortest bench at the four crossings of
   11.1 and the lane at ss with res_scale 0.8, and writes ``doc/crossed_corners.rst``
   with ``bench/crossed_table.py``. At commit a583022 (``make -j3 -k crossed-corners``
   with the driver, ``ser4to1`` and ``capture`` runs in ``CROSS_PLAN``, transistors)
   the ``capture`` bench at ff -40 °C with res_scale 1.2 stopped in its slicer deck.
   The 100 ns transient that finds its operating point stopped with its time step too
   small at the DAC's bottom tap (``xdac.tap0``). The same run had passed at commit
   537e5cd (11.1), before the retiming flip-flops of note 14.1 were added to the deck.

   The same deck starts at res_scale 1.0 and 0.8 at ff -40 °C. ``.nodeset`` levels for
   the DAC's nodes and ``rshunt=1e9`` did not start it at 1.2, and of five other
   settings of the operating-point transient only a 200 ps step did. That step kept the
   figures of the ss point with res_scale 0.8 to within 0.0001 ps and 0.00001 mV, but
   the tt point then stopped in the same way, so it was not kept. The failure stood in
   ``signoff/pending`` as part of ``crossed_corners`` until note 11.6.

11.6 Capture operating point from the settled circuit
   At commit ef158ab the crossed-corner run of ``capture`` at ff -40 °C with res_scale
   1.2 exited 1 after 10 CPU s, because the 100 ns transient that finds the operating
   point of ``capture_slicers.sp`` stopped with its time step too small. Every node in
   the listing was NaN, and the node it names (``xdac.tap0``) is only the first unknown
   of the deck.

   That transient starts every node at zero under the full supply, so the kit cells and
   slicers all switch within its first tens of picoseconds, at a step limit of 50 ps.
   Whether such a start fails depends on small details rather than on the corner. The
   operating point alone was run outside ``signoff`` on copies of the deck at the eight
   points of ``make capture`` and ``make crossed-corners``, each with the data source
   held 2 mV below and 2 mV above the ideal mid-code level, on the tree of ef158ab
   (transistors). From zero, 4 of these 16 starts failed at the 50 ps limit and 2 or 3
   at limits of 10, 20 and 200 ps, while from the settled state none failed. KLU failed
   3 of 16 at 50 ps and Gear 1 of 16, so neither was kept.

   ``bench/capture_start.sp`` now runs the circuit from zero (``uic``) for 250 ps at the
   capture run's own 1 ps step limit, which ends 50 ps before the first clock edge. Its
   last point, read from an ASCII raw file, presets the 100 ns transient by
   ``.nodeset``, with the DAC taps and tree at their ladder levels and vref at the level
   of the DAC run. The models' internal nodes (named with ``#``) are left out because
   ngspice cannot preset them. Where plain Newton also converged from this state (the
   five points above -40 °C) the two gave the same vref to 0.1 µV. The circuit moved
   into ``bench/capture_circuit.sp``, which both decks include.

   A plain operating point from the same presets was not kept, because it converged at
   -40 °C only with 1 Gohm shunts, which moved vref by 0.6 mV at tt. Starting the
   capture run itself from ``.ic`` levels with ``uic`` let vref fall 17 mV before the
   first clock edge, because the models' internal nodes start at zero and draw their
   charge through the tree.

   The following table gives the runs of ``signoff sim signoff/huadq.toml capture
   --corner ff --at temp=-40 --at res_scale=1.2 -j 1`` (schematic, transistors), the
   ``CROSS_PLAN`` rule (``make CROSS_RUNS=DIR DIR/ff_res_high-capture/run.txt``). The
   CPU is the user time of the whole command.

   .. list-table::
      :header-rows: 1

      * - Commit
        - Figures
        - CPU (s)
      * - ef158ab
        - none, the operating-point transient stopped
        - 9.7
      * - 8a60606
        - 0 errors in 40, clock to q 30.976 ps, overdrive 1.539 mV, kickback 0.491 mV,
          trip shift 9.729 mV, Vref 514.49 to 698.25 mV, largest step 2.917 mV, no
          reversal
        - 29.3

   The tt point (``--corner tt``) and the three other crossings, by the same rule, were
   run on both commits and gave 0 errors in 40 each time. At ff 105 °C and 0.665 V no
   figure changed. The largest changes were at ss -40 °C, where the clock to q moved
   from 48.482 to 48.480 ps, the overdrive from 1.6819 to 1.6832 mV and the kickback
   from 0.32048 to 0.31918 mV. The ss 105 °C, ff -40 °C and ff 105 °C points of ``make
   capture`` were not run.

11.7 ZQ range at every driver point
   At commit ef158ab, ``signoff sim signoff/huadq.toml driver --corner ff --at temp=105
   --at vdd=0.665 -j 1`` exited 1 with the rows ``zq_range_ss`` and ``zq_range_ff`` not
   measured, and so did the run with ``--corner tt``. The bench checked the range with
   comparator offsets of plus and minus 30 mV only at ss 105 °C and ff -40 °C, the
   points of the two rows in a whole ``signoff run``, while ``signoff sim`` judges both
   rows at whatever point it runs the bench. The range is now checked at every point the
   driver bench runs, at two comparator runs of about 2.2 CPU s each. A check table that
   ``zq_search`` cannot read (exit status 2) now fails the bench, where it used to count
   as one trip outside the range.

   The following table gives the runs of ``signoff sim signoff/huadq.toml driver -j 1``
   with the arguments given on commit 8a60606 (schematic, transistors). The check trip
   codes are those that ``zq_search`` gives on the run's own tables at +30 and -30 mV.

   .. list-table::
      :header-rows: 1

      * - Arguments
        - Trips outside 0..63
        - Check trip codes, pull-up and pull-down
      * - ``--corner ff --at temp=105 --at vdd=0.665``
        - 0
        - 2 to 24, 5 to 19
      * - ``--corner tt``
        - 0 at -40, 25 and 105 °C
        - 14 to 41, 17 to 36
      * - ``--corner ff --at temp=-40 --at res_scale=1.2``
        - 0
        - 26 to 55, 29 to 50
      * - ``--corner ss --at temp=105 --at res_scale=0.8``
        - 0
        - 4 to 27, 6 to 20

   Every other figure of these runs equals that of ef158ab. The two locked points of the
   rows, ss 105 °C and ff -40 °C, were not run again, and the fault ``zq_replica_shunt``
   was not run.

11.8 Rows that apply at a crossed point
   The lane run of ``make crossed-corners`` at ss with res_scale 0.8 ran at ``wire_cap``
   = 1.5e-16 alone, yet the table printed its doubled-wire-load rows (eye height
   81.084 mV, eye width 0.906 UI, leaf edge 14.99 ps) and the typical energy row
   (0.399 pJ/bit, taken at ss) as met. With ``--corner`` and ``--at``, ``signoff sim``
   judges every row of the bench at the given point in place of the row's own corners
   and values, so those figures were those of the single-load run at ss.

   ``bench/crossed_table.py`` now reads each row's corners and ``at`` values from the
   sign-off configuration (``--config``) and the run's corner and set values from its
   recorded arguments. A row is shown only where its corners include the run's corner
   and its ``at`` lists include every value that the run sets. The others are named as
   not applicable, with where they hold, and do not count in the run's result. A shown
   row whose ``at`` sets ``wire_cap`` must name one of its own loads in the Where column
   of ``spec/table.md``, or the generator stops with exit 2, because none of the row's
   figures shows the load. A table row that the configuration does not know, a row of
   the configuration missing from the table, arguments that are not one corner and one
   value a name, and a Where at another corner or value also stop it.

   The committed table was re-derived by the new generator on commit 5f8ef15 from the
   arguments, figures and CPU times that it recorded for the 16 runs on commits 9ac97e8
   and bdcac73 (transistors), and no run was repeated. Every run still passes, and 16
   rows are named as not applicable, as given in the following table.

   .. list-table::
      :header-rows: 1

      * - Run
        - Rows not applicable
      * - ``lane`` at ss, res_scale 0.8, ``wire_cap`` 1.5e-16
        - ``lane_errors_wire2x``, ``eye_height_wire2x``, ``eye_width_wire2x``,
          ``phase_tree_edge_wire2x`` (``wire_cap`` 3e-16 only), ``lane_errors_tt``,
          ``energy`` (tt only)
      * - ``strobe`` at ss -40 °C and at ss with res_scale 0.8
        - ``strobe_range``, ``strobe_range_2ui`` (ff only)
      * - ``strobe`` at ff 105 °C 0.665 V and at ff with res_scale 1.2
        - ``strobe_step`` (ss only)
      * - ``driver`` at ff 105 °C 0.665 V
        - ``zq_range_ss`` (ss only), ``zq_range_ff`` (-40 °C only)
      * - ``driver`` at ff with res_scale 1.2
        - ``zq_range_ss`` (ss only)
      * - ``driver`` at ss with res_scale 0.8
        - ``zq_range_ff`` (ff only)

   ``python3 tests/crossed/test_crossed_table.py`` (31 tests) holds the lane's point
   against the project's configuration to the seven rows shown and the six named, and
   refuses a doubled-load row judged at 1.5e-16, whether the run set no load or 3e-16.

12 Faults
=========

12.1 Clean run of the faults check
   In ``signoff run signoff/huadq.toml --only faults -j 2`` at commit fb4ab30 both
   patched copies failed their rows on the schematic, ``zq_range_ss`` with 2 (replica
   shunt fault) and ``logic_bench`` with 13 failed cases (stale trip fault), against 0
   clean. The check still ended in error, because with ``--only faults`` it starts its
   own clean reference run with an empty ``--items=``, which simulates every row of the
   specification on one core and had not finished at the 60 minute time-out. No clean
   reference run is started when the ``spec`` check runs in the same call, and ``--only
   spec,faults`` on a copy holding only the ``logic`` bench and the stale trip fault
   listed the fault as caught in 136 s. Faults are therefore judged in whole runs only.
   The wide phase buffer fault met the same time-out at commit d6e5c19, while its own
   copy failed ``margin_time`` with 0.109 UI at ss (0.588 UI clean, ``signoff sim
   signoff/huadq.toml model --corner ss``, model on schematic block runs).

12.2 Wide phase buffer after the retimed capture
   In the clean-clone CI run of commit 9bfecdb the faults check did not catch
   ``wide_phase_buffer``. Its copy of the ``model`` bench at ss stopped training with
   ``train_flags`` 2 after 768 word clocks and 7,816 word errors. The bench exits with
   an error when training ends with a flag, so ``margin_time`` gave no figure, which is
   no catch. Before the captures were retimed on ph1 the same
   fault trained and gave 0.109 UI (12.1).

   The patch was first made milder. Copies of commit 0d2a238 with other widths of the
   two PMOS were run with ``signoff sim signoff/huadq.toml model --corner ss`` (model on
   transistor block runs), against 0.568 UI clean. At 6 and 10 fins training ended but
   ``margin_time`` stayed above its 0.25 UI (0.468 and 0.354 UI). At 15 fins training
   ended with no flag and ``margin_time`` fell to 0.215 UI, so the patch drew 15 fins.
   ``signoff run signoff/huadq.toml --only faults`` on commit 77efc6c then caught the
   fault, with 1,830 word clocks of training and 0.215 UI. The other three faults and
   the clean copy were not run to their end in that check.

   The flag 2 at 20 fins came from the model's capture window and not from the logic.
   At 20 fins ph1 and ph3 lag ph2 by 63.6 ps at ss, more than the 61.6 ps by which the
   old window held slicer 0's capture edge, so the model took the next cycle's ph2 edge
   (note 17.4). With the window centred and the delay latency of note 17, the clean
   branch and clones of commit 88a1269 with the patch at 15 and 20 fins (the 20-fin copy
   kept under ``build/faults``) were run by ``signoff sim signoff/huadq.toml model
   --corner ss --out DIR`` (model on transistor block runs). Each trained in 2,053
   clocks with no flag and gave the figures of the following table.

   .. list-table::
      :header-rows: 1

      * - PMOS fins
        - ph1 and ph3 late (ps)
        - ``margin_time`` (UI)
        - ``margin_voltage`` (mV)
        - 12 dB: ``margin_time`` (UI), ``ber_12db``
      * - 2 (clean)
        - 0.9
        - 0.563
        - 52.4
        - 0.404, -36.6
      * - 15
        - 46.7
        - 0.216
        - 17.7
        - 0.095, -14.0
      * - 20
        - 63.6
        - 0.106
        - 11.9
        - 0, -2.7

   At 20 fins ``margin_time`` falls 0.144 UI under its 0.25 UI, against 0.034 UI at 15
   fins, so the patch again draws the two PMOS with 20 fins. Only the patch changed, and
   no part of the design.

   With the guard back at 2 (note 17.5), a clone of commit 8288d88 with the 20-fin
   patch ran ``signoff sim signoff/huadq.toml model --corner ss`` (model on transistor
   block runs). At 9 dB training ended with no flag in 1,831 clocks, and ``margin_time``
   was 0.073 UI and ``margin_voltage`` 9.1 mV, so the fault is caught. At 12 dB training
   ended with ``train_flags`` 2 and gave no figure. The clean tree on the same commit
   gave 0.568 UI. The faults check of a whole run is the CI run that the README names.

13 CI cost
==========

Every ``model`` and ``lane`` run pays its own block runs, and every lane run then
simulates about 195 UI of the transistor lane. The figures of notes 13.1 to 13.3 are from
``signoff sim signoff/huadq.toml BENCH --corner tt -j 1`` on schematic netlists, on a
machine that other runs loaded to an average of 9 to 13 on its 8 cores. CPU seconds of
the same decks differ by up to 12% between such runs.

13.1 Where the CPU goes
   The model and lane benches of commit f8208b8 at tt (9 dB, 0.15 fF) spent their CPU as
   given in the following table, with the block runs made one at a time.

   .. list-table::
      :header-rows: 1

      * - Step
        - model (CPU s)
        - lane (CPU s)
      * - Block runs in all
        - 630.9
        - 632.1
      * - Link model, and for the lane its 195.4 UI transient and the eye tools
        - 3.5
        - 1326.1
      * - Whole bench (``bench_cpu_s``)
        - 634.4
        - 1958.2
      * - Wall time of the run
        - 655 s
        - 2006 s

   The largest block runs of the model bench were the DQ operating points and pulse run
   (141.5 s), the delay line at 9 codes (138.7 s), the slicers (125.7 s) and the ZQ
   replica sweeps (112.8 s). The lane transient costs about 6.8 CPU s a simulated UI
   under this load. The strobe bench at tt and 105 °C (commit 91b6b5a, ``--at
   temp=105``) cost 995.7 CPU s, of which its 128 delay line runs, one code each, took
   846 s (6.5 s a code).

13.2 Block runs side by side
   The block runs now go to three workers, one ngspice each, and each job writes to its
   own folder under the run (``blk_dq``, ``blk_dac`` and so on). The ZQ sweeps and the
   pulse run form the longest chain, so the comparator, the DAC and the delay line run
   beside them, and the slicer and strobe runs start once the pulse, the DAC and the
   delay line are done. Each run's CPU is read from its own ``wait4``.

   In ``signoff sim signoff/huadq.toml model --corner tt --at channel_loss_db=9.0 -j 1``
   at commit 5015216 the six tables were byte for byte those of the serial run, and
   every model figure was equal. The block runs took 348 s of wall time for 566 CPU s,
   against 655 s for 631 CPU s one at a time.

13.3 Lane lead-in
   The compared window of the lane opened 32 UI after the first bit's arrival. The
   waveform of the tt lane of note 13.1 was read again by the bench's own eye, bit
   compare and energy tools, with a window of 132 UI moved to earlier starts. The
   deciding rows are given in the following table.

   .. list-table::
      :header-rows: 1

      * - Lead-in (UI)
        - Eye height (mV)
        - Eye width (UI)
        - Model height error (%)
        - Largest Vref error (mV)
      * - 16
        - 96.88
        - 0.9297
        - 0.41
        - 2.55
      * - 20
        - 97.32
        - 0.9297
        - 0.06
        - 2.28
      * - 24
        - 97.32
        - 0.9297
        - 0.06
        - 2.05
      * - 32
        - 97.32
        - 0.9297
        - 0.06
        - 1.66

   No window had a bit error in 132 bits. The channel's start-up waves, which come back
   at twice the flight time (2.55 ns), close the eye until 20 UI. The strobe receiver
   and the divider have settled by 16 UI. The Vref DAC recovers with its time constant
   (5.7 ns at tt), and no lead-in of this length settles it. The lead-in is now 24 UI,
   0.5 ns past the last change of the eye. The ss lane (commit f8208b8, ``signoff sim
   signoff/huadq.toml lane --corner ss --at wire_cap=1.5e-16 -j 1``) read the same way
   was settled by 16 UI. The ff corner and the doubled wire loads were not read.

   With the lead-in of 24 UI and the block runs of note 13.2, ``signoff sim
   signoff/huadq.toml lane --corner tt --at wire_cap=1.5e-16 -j 1`` gave every figure
   that a row reads within 0.005 mV, 0.0002 UI and 0.005 percentage points of the run of
   commit f8208b8. The energy was 0.9% higher (0.472372 against 0.468237 pJ/bit),
   because the shorter run takes other time steps through the switching currents. The
   bench took 1912.3 CPU s against 1958.2, but the load rose between the runs, so the 8
   UI saved (about 54 CPU s) is hidden in the spread.

13.4 Points that no row reads
   This note describes the benches after notes 13.2 and 13.3, before the phase tree of
   note 16. Every point that CI ran was then read by a row. The lane at every corner and
   at 0.3 fF was read by ``lane_errors``, ``lane_errors_wire2x`` and the three
   comparison rows, the model at 12 dB by ``ber_12db``, the driver at three temperatures
   by the impedance, swing and de-emphasis rows, and the strobe at both temperature ends
   by ``strobe_reversals``, ``strobe_idle`` and ``strobe_latch_hold``. The strobe
   receiver run gave only the phase and duty-cycle errors of the datasheet's strobe
   table, and every block table fed the model. The delay line run stops 1.4 UI after the
   last edge it measures at ss, so a shorter stop would save little. No point or
   analysis was removed. Since then the strobe bench also prints the leaf duty cycle,
   which no row reads (note 16.6), and the row ``phase_tree_edge_wire2x`` reads block
   runs that the lane already makes (note 16.7).

13.5 Estimate of a whole CI
   The estimate divided the summed CPU of every run by the 8 cores and added the build,
   the tests and the faults. With the lead-in of 24 UI the benches came to 189 CPU
   minutes from per-run figures of a quiet machine and 380 from those of note 13.1, and
   CI with both flows to 59 and 83 minutes. The shorter lead-in moved the estimate by
   under a minute. The block runs side by side shorten each model and lane run by about
   5 minutes of wall time, which matters only when the last lanes run on otherwise idle
   cores. The aim of 30 minutes then needed fewer lane devices (a trial with legs merged
   by a multiplier took 258 against 464 CPU s for the first 4 ns at tt), fewer runs in
   the strobe bench's delay sweep, and the layout fault caught by a short check in place
   of a second flow (note 15.6). The estimate predates the phase tree, and the measured
   runs of notes 13.7 and 13.10 replace it.

13.6 Edits reach a running bench
   ``signoff sim`` starts the bench command afresh for each point, so a point that
   starts after an edit to ``bench/`` runs the edited code. The 12 dB model point and
   the 0.3 fF lane point of the runs of note 13.1 started after the block runner was
   changed, so only the first point of each run is the serial reference. Measure with a
   frozen copy of the tree when the sources are being edited.

13.7 CPU under load and the bound of CI
   The CPU time of a run grows only a little with the load of the machine. The driver
   point at tt and 25 °C cost 156 CPU s at load averages of 2 to 8 (``signoff sim
   signoff/huadq.toml driver --corner tt --at temp=25 -j 1`` at commit fbd286f) and 181
   in the full CI run of commit 4d8dd51, and the strobe point at ff and -40 °C cost 991
   and 1037 CPU s. The quiet figures of note 13.5 were not ``bench_cpu_s`` figures,
   because the benches did not print their CPU before commit 5015216, so the factor of
   about 2 between them and the loaded runs is not borne out. Runs put side by side
   therefore gain nothing once the 8 processors are full.

   The clean-clone CI run of commit 4d8dd51 (``make ci-time``) took 78 minutes of wall
   time and 532 CPU minutes, and ended SIGNOFF PASS. The lanes took 201.6 CPU minutes,
   the strobe points 108.9, the flow 107.2, the model 57.8 and the driver 29.6, and the
   build, tests, logic bench, faults and the flow's own timing about 27. The benches
   alone fill the 8 processors for 63 minutes, so CI could not end within 60 minutes
   with this work, however the runs were packed. The trials of the following table
   looked for a cut of the work itself.

   .. list-table::
      :header-rows: 1

      * - Trial
        - Result
      * - Lane transient at tt from the deck of the 9bfecdb run, 6 ns, step limit 4 and
          8 ps against 3 ps, also with ``rshunt=1e9``
        - stopped with "timestep too small" at 0.22 and 0.04 ns
      * - Lane transient at ff, step limit 2.5 and 3 ps against 2 ps, also with a supply
          ramp of 150 ps, ``rshunt``, ``gear``, ``gmin=1e-11`` or ``itl4=50``
        - every run stopped with "timestep too small" between 0.08 and 0.34 ns
      * - Strobe delay runs at ss 105 °C, step limit 5 and 10 ps against 2 ps
        - delays 2.0 to 6.7 ps longer at 5 ps, and the crossings lost at 10 ps
      * - Strobe delay runs at ss 105 °C and ff -40 °C, step limits of 0.5 to 4 ps and
          reltol 1e-3 and 1e-4 (note 13.8)
        - no setting cheaper than 2 ps keeps the delays and steps of a 1 ps reference
      * - Strobe delay sweep in three workers (note 13.8)
        - the same table in half the wall time of a point and the same CPU, kept
      * - Router settings (note 15.11)
        - the router's CPU 11 minutes lower, kept in ``flow/config.mk``
      * - ``make test`` beside the sign-off in ``.ci/run``
        - saves the tests' 7 minutes of wall time, kept
      * - Lane transient tolerances (note 13.9)
        - at most a sixth fewer Newton iterations, about 3 minutes of CI, not kept
      * - Block tables of the model runs at 9 dB taken from the lane runs of the same
          corner, which are equal byte for byte
        - about 25 CPU minutes, not built, because every bench run must start from the
          sources

   A lane run simulates 187 UI of 2,090 transistors, and ngspice counts about 80% of its
   CPU as the loading of the devices into the matrix. CI within 60 minutes needed about
   a fifth of the benches' work removed, either fewer transistors or simulated UI in the
   lane or fewer delay-line transients. Neither was done, because the lane's devices are
   the design's own and the strobe rows judge every code. The clean-clone CI run of
   commit 8625400, with the phase tree, the drawn-capacitor delay unit and the strobe
   sweep in three workers, took 73 minutes and 489 CPU minutes and ended SIGNOFF PASS.
   The bound was met later on this machine (note 13.10).

13.8 Step limit of the delay sweep
   The delay sweep of the ``strobe`` bench runs each of its 128 codes as one transient
   of ``bench/strobe_delay.sp`` at a step limit of 2 ps and ``reltol=1e-4``. A trial
   looked for a coarser setting that keeps every delay within 0.25 ps and every step
   within 0.15 ps of a 1 ps reference at ss 105 °C and ff -40 °C. Codes 0, 1, 63, 64,
   126 and 127 were run one at a time with ``ngspice -b`` on copies of the deck, from
   copies of the run folders of ``signoff sim signoff/huadq.toml strobe --corner ss --at
   temp=105 -j 1`` and ``signoff sim signoff/huadq.toml strobe --corner ff --at temp=-40
   -j 1`` at commit fbd286f (transistors). The step limit was set in the copy's own
   ``.param max_step`` line, which overrides the value of the included
   ``strobe_delay.param``. The results are given in the following table. Delay off and
   step off are the largest distances from the row at 1 ps and 1e-4, and the CPU is that
   of the six runs together.

   .. list-table::
      :header-rows: 1

      * - Step limit (ps), reltol
        - ss delay off (ps)
        - ss step off (ps)
        - ss CPU (s)
        - ff delay off (ps)
        - ff step off (ps)
        - ff CPU (s)
      * - 0.5, 1e-4
        - 0.28
        - 0.005
        - 100.4
        - 0.53
        - 0.017
        - 91.6
      * - 1, 1e-4
        - 0.00
        - 0.000
        - 71.5
        - 0.00
        - 0.000
        - 66.7
      * - 2, 1e-4 (present)
        - 1.12
        - 0.016
        - 42.9
        - 1.99
        - 0.028
        - 49.8
      * - 2, 1e-3
        - 1.12
        - 0.017
        - 47.2
        - 1.99
        - 0.028
        - 51.1
      * - 3, 1e-4
        - 2.92
        - 0.013
        - 42.1
        - 5.04
        - 0.149
        - 38.4
      * - 4, 1e-4
        - 5.42
        - 0.225
        - 33.2
        - 8.73
        - 2.318
        - 27.8

   Only the rows at 1 ps meet the bounds, at about 1.5 times the CPU of the rows at 2
   ps, so the deck stays at 2 ps and 1e-4. At 4 ps the step from code 0 to 1 at ff grows
   from 1.83 to 4.14 ps. The reltol of 1e-3 saves no CPU, because the step limit and not
   the truncation error sets the time step. The error at 2 ps shrinks towards code 127,
   so the range is 0.7 ps (ss) and 1.4 ps (ff) shorter than at 1 ps, which errs on the
   safe side of ``strobe_range`` and ``strobe_range_2ui``, and the steps are within 0.03
   ps of the reference, so ``strobe_step`` and ``strobe_reversals`` read converged
   figures. The deck's comment, which credited the tighter reltol with holding the
   crossings to 0.2 ps, now gives these figures instead. The two whole benches at the
   present setting wrote delay tables equal byte for byte to those of the CI run of
   commit 4d8dd51, in 1027.01 CPU s (ss) and 990.947 CPU s (ff).

   The sweep now runs in three workers instead, each a contiguous range of codes with
   its own stop-time chain in its own folder (``dly_part0`` to ``dly_part2``), so a
   strobe point leaves its place in the sign-off sooner and the lanes queued behind it
   start earlier. ``signoff sim signoff/huadq.toml strobe --corner ff --at temp=-40 -j
   1`` at commit daee834 wrote the same delay table in 503 s of wall time for 998 CPU s.

13.9 Solver settings of the lane transient
   ngspice loads every BSIM-CMG device once a Newton iteration, so the CPU of the lane
   transient follows its iteration count. In the CI run of commit 4d8dd51 (``make
   ci-time``, transistors) the transients took 53,857, 42,021 and 38,781 iterations at
   ff, tt and ss, 4.09 to 4.40 a point. Larger step limits stop with "timestep too
   small" (note 13.7), so the trials changed only the tolerances and the integration.
   Each ran ``ngspice -b lane.sp`` (ngspice-45) in its own folder on a copy of the lane
   deck of that CI run, with the includes of commit fbd286f, ``.tran`` cut to the first
   4 ns and one ``.options`` line added. The CPU spread between runs is as large as the
   savings, so the iterations are the measure of a trial. The tt trials are given in the
   following table, with the largest changes against the unchanged deck over the 4 ns.

   .. list-table::
      :header-rows: 1

      * - Options added
        - Iterations
        - CPU (s)
        - Largest change of v(dq_rx) (mV)
        - Largest phase edge shift (ps)
      * - none (two runs)
        - 6,484
        - 224.2 and 236.7
        - 0
        - 0
      * - ``reltol=2e-3``
        - 6,265
        - 234.8
        - 0.035
        - 0.102
      * - ``itl4=4``
        - 6,484
        - 205.2
        - 0
        - 0
      * - ``method=gear maxord=2``
        - 7,136
        - 237.0
        - 5.162
        - 8.713
      * - ``xmu=0.3``
        - 6,474
        - 165.2
        - 19.548
        - 46.618
      * - A: ``vntol=1e-4 reltol=2e-3 abstol=1e-9``
        - 5,941
        - 209.1
        - 0.036
        - 0.109
      * - B: ``vntol=1e-3 reltol=5e-3 abstol=1e-9`` (two runs)
        - 5,573
        - 152.3 and 173.9
        - 0.068
        - 0.156
      * - ``vntol=1e-3 reltol=1e-2 abstol=1e-8``
        - 5,376
        - 170.6
        - 0.048
        - 0.198

   Every time point converged within 4 iterations, because ``itl4=4`` gave exactly the
   iterations of the default of 10. A looser tolerance therefore saves only part of the
   third and fourth iteration, and even ``reltol=1e-2`` took 3.4 iterations a point.
   ``method=gear maxord=2`` and ``xmu=0.3`` change the answer and were dropped. On the
   ff deck, setting B took 13.7% fewer iterations and A 8.8%, against 14.1% and 8.4% at
   tt.

   Setting B was then run over the whole window. ``signoff sim signoff/huadq.toml lane
   --corner tt --at wire_cap=1.5e-16 --out build/lane_tt_tol3`` on commit 5177026 ran
   the tt bench with B in ``bench/lane.py``. The ss and ff transients were run as the
   trials but over the whole 23.4 ns and read by the bench's own tools, and the whole ff
   bench (``signoff sim signoff/huadq.toml lane --corner ff --at wire_cap=1.5e-16 --out
   build/lane_ff_tol3`` on commit 77a56e2) gave the same ff figures. The figures that
   moved most are given in the following table (transistors).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, CI
        - tt, B
        - ss, CI
        - ss, B
        - ff, CI
        - ff, B
      * - ``eye_height_mv``
        - 97.3352
        - 97.0524
        - 96.5563
        - 96.4875
        - 93.0754
        - 92.9857
      * - ``eye_width_ui``
        - 0.929688
        - 0.933594
        - 0.917969
        - 0.917969
        - 0.941406
        - 0.937500
      * - ``model_width_error_pct``
        - 0.4202
        - 0.8368
        - 0
        - 0
        - 1.2448
        - 0.8333
      * - Iterations
        - 42,021
        - 34,223
        - 38,781
        - 32,458
        - 53,857
        - 46,315

   No bit failed, and every figure was within 0.3 mV, 0.004 UI, 0.42 percentage points
   and 0.1% of energy of the CI run. The eye width moved by one step of the eye tool
   (1/256 UI) at tt and ff, so a second step would pass 0.005 UI and 0.5 points. Setting
   B was not kept. If the CPU follows the iterations, it would save about 25 of the
   lanes' 201.6 CPU minutes, about 3 minutes of wall time on 8 processors, which left CI
   well over its bound, and its node tolerance of 1 mV is coarse beside eye figures read
   to a tenth of that. The runs at 0.3 fF were not checked.

13.10 CI time on this machine
   Two clean-clone CI runs were made by ``make ci-time`` with nothing else on the
   machine. The one of commit 982b687 took 25 minutes of wall time and 147 CPU minutes,
   and the one of commit 312c796 took 18 minutes and 102 CPU minutes, with every bench
   that the run of commit 8625400 had (73 minutes, 489 CPU minutes). The lanes still
   simulate 187.4 UI, but a lane's transient took 172 to 196 CPU seconds against 1,608
   to 2,097, and the flow took 8.8 minutes of wall time against 23.4. The bench CPU of
   the 312c796 run is given in the following table.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU minutes
        - Wall minutes
        - Longest run (minutes)
      * - lane
        - 6
        - 24.2
        - 28.0
        - 5.3
      * - strobe
        - 6
        - 14.8
        - 14.2
        - 2.5
      * - model
        - 6
        - 7.7
        - 6.4
        - 1.2
      * - driver
        - 9
        - 4.6
        - 6.7
        - 1.6
      * - flow
        - 1
        - not printed
        - 8.8 (flow stages)
        - 8.8

   The aims of 30 minutes for CI and 12 for the flow are therefore met on this machine.
   The cause of the lower CPU was not traced, because the sources of the benches and the
   number of UI and devices simulated did not change between the runs. The figures hold
   for this machine only, and a machine of 2 cores would take about 51 minutes of wall
   time for the same 102 CPU minutes. The later clean-clone runs are given in the
   README.

13.11 Lane transient on the machine of the release
   The clean-clone CI run of commit 14439de (``make ci-time``, nothing else on the
   machine) took 72 minutes of wall time and 510 CPU minutes, and the release run of
   commit 93d37aa 78 minutes and 541 CPU minutes. The CI runs of commits f7b62ca and
   814d2eb, on the same design and decks, took 21 and 23 minutes and 116 and 127 CPU
   minutes, so the run no longer meets the aim of 30 minutes, though it stays inside the
   limit of 120. The two new runs gave equal figures (the same ``spec/values.csv``). The
   lanes cost most of the rise. Their main runs, 187.4 UI each, took 1,277 to 1,946 CPU
   s in the CI run and 1,698 to 2,003 in the release run, against 203 to 219 in the run
   of commit f7b62ca. Of the 1,858 s of the release run's tt transient, ngspice gave
   1,512 s to loading the matrix, which is the device evaluation, over 41,919
   iterations. Run alone on the machine (``make lane-cpu`` on commit c78564f), the same
   transient took 949 CPU s, 780 s of them loading, so about half of the rise comes with
   the full machine and the rest with the machine itself. The flow took 23.0 minutes
   against 10.0, most of it in detailed routing (14.9 against 5.9). As in 13.10, the
   cause was not traced. The lane's 90-minute bound holds the longest run (41.1
   minutes) with room, and the bounds of the other benches hold theirs too.

13.12 Work of the lane transient
   The lane's main transient took 2,392 FinFETs times about 42,000 Newton iterations at
   tt, about four iterations a time point. This ngspice has no predictor for the OSDI
   models (``newtrunc`` changes nothing), BSIM-CMG has no limiting, and with four clock
   phases, the strobe and the data in flight some node is in an edge at almost every
   point. The 3 ps cap sets the points. Caps of 4 ps stopped with "timestep too small" at
   1.28 ns on a static code node of the delay line, Gear at 4 and 5 ps stopped in the
   start-up, and ``trtol`` of 1 and 2 with caps of 6 and 5 ps took more iterations. No
   two FinFETs of the lane have the same terminals and size, so none were merged.

   Two options were taken. ``vntol`` of 1 mV ends the Newton loop an iteration sooner
   where a node settles near ground, and no truncation check uses it. ``minbreak`` equal
   to the step drops the breakpoints of the bench sources' corners, each of which cut
   the next step to a tenth and restarted it at first order, a sixth of the time points.
   Without those short steps the strobe phases come 0.3 to 0.6 ps later at tt, inside the
   2.9 ps by which the 3 ps step already lags a 2 ps step. The trial rows that decided
   are given in the following table (``ngspice -b`` on the tt and ss lane decks of
   ``signoff sim signoff/huadq.toml lane -j 1``, schematic, transistors). The trial's
   other two changes, kit inverters in place of the PRBS flip-flops and a fixed divider
   start, were not taken, because the serialiser must be fed by kit flip-flops (review
   R3) and the lane does not force the divider's state.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Iterations, tt
        - ``work_gdev``, tt
        - Eye height (mV), tt
        - Iterations, ss
        - Eye height (mV), ss
      * - commit 4697687
        - 41,943
        - 0.1003
        - 97.174
        - 38,640
        - 88.911
      * - ``vntol`` and ``minbreak``, with inverters in place of the flip-flops
        - 33,268
        - 0.0766
        - 97.012
        - 30,282
        - 88.699
      * - 2 ps cap, commit 4697687
        - 51,451
        - 0.1231
        - 98.061
        -
        -

   In the clean-clone CI run of commit d6f0772 (``make ci-time``) the lane transient
   with the two options and the flip-flops took 0.0797 Gdev at tt and 0.0730 at ss,
   against 0.100 and 0.092 in the run of W0, with 0 errors in 132 bits at every point,
   the ss eye at 88.70 mV and 0.898 UI against 88.91 mV and 0.895 UI, and the tt energy
   at 0.4929 pJ/bit against 0.4928 (transistors). ``itl4`` is not applied by this
   build (``itl4=2`` gave the lane the iterations of the default), so note 13.9 does
   not show that every point converged within four iterations.

13.13 Work of the block runs
   The block runs of the ``model`` and ``lane`` benches cost 0.045 to 0.047 Gdev a
   point. At tt (9 dB) their work lay in the delay line (22%), the pulse run (20%), the
   ZQ replica sweeps (19%), the slicer searches (18%), the strobe run (9%) and the DAC
   steps (8%). The runs were changed as follows.

   * The replica node at each ZQ code is a DC state, so it is taken from operating
     points of eight replicas a deck, with every leg node preset by ``.nodeset`` (16
     iterations a deck), in place of the stepped transients. One deck of all 64
     replicas took 50 to 100 CPU s in the matrix load, so a deck holds eight, as for
     the DAC levels.
   * The ZQ comparator's staircase first covers 2 mV either side of its offset on the
     same 0.5 mV grid, and the whole staircase runs only if the trip lies outside.
   * A slicer search carries only the slicers still open. The trip searches of the
     slicers of lowest and highest offset walk out from their offsets. The line through
     their trips places every other slicer's first two probes half a grid step either
     side of its expected trip, and the start-up drift of the vref node is taken from
     those two. The aperture of the first slicer is bisected as before, and every other
     slicer checks that bracket with two probes of its own.
   * The delay line runs one deck a table code, longest code first, at the default
     reltol. Each deck stops 30 ps after its last measured edge as the codes above it
     predict, and a deck that misses an edge runs again up to the edge of the code above.
   * The DAC steps run at a step limit of 80 ps in place of 10 ps.
   * Every PWL corner of the strobe is a breakpoint that cuts the next time step to a
     tenth of the 6 ps corner spacing. The divider takes its state from the first edges
     and that state follows the time steps, so the corners stay in force up to 300 ps
     and through the phase window. Between them a behavioural source in series adds the
     rest of the strobe without corners.

   The old trip search set each input against the vref node with the sign of its drift
   reversed, so the measured differences of later probes fell outside the bracket. The
   final bracket of DQ 0 slicer 0 at tt 12 dB was -7.319 to -6.578 mV, 0.74 mV wide, and
   is now -6.905 to -6.827 mV. Every trip moved by up to 0.12 mV, and that shift alone
   moves the model's margins, as runs of ``huadq_model`` on the new tables with the old
   ``slicers.txt`` show (margin within 3e-6 UI and 0.0003 mV of the old). At tt 12 dB
   the trained Vref code of DQ 0 moved from 31 to 30, a near tie whose window is 27.01
   mV at either code.

   The deciding runs were ``signoff sim signoff/huadq.toml model -j 1 --corner C`` on
   commit 4697687 (before) and abafb14 (after), schematic (transistors). The CPU of a
   machine loaded by other runs moved by up to 40% between runs of the same deck, so the
   work is the measure. Commit 431aa18, after those runs, gave the replica operating
   points 1 Gohm shunts, because the nodes between off devices float at ff -40 °C and
   failed gmin stepping, and raised the step limit of the DAC steps to 160 ps.

   The work of each family at tt 9 dB before and after is given in the following table
   (``signoff sim signoff/huadq.toml model -j 1 --corner tt`` at commits 4697687 and
   545c80e, transistors). The pulse run is unchanged, because a 3 ps step limit moved its
   table by 2.6 mV. The whole block runs fell by 51 to 57% at every corner and channel,
   for example from 0.0448 to 0.0210 Gdev at ss 9 dB.

   .. list-table::
      :header-rows: 1

      * - Family
        - Before (Gdev)
        - After (Gdev)
      * - ZQ comparator
        - 0.0016
        - 0.0005
      * - ZQ replica
        - 0.0084
        - 0.0005
      * - Pulse run and DQ states
        - 0.0090
        - 0.0090
      * - DAC levels and steps
        - 0.0037
        - 0.0007
      * - Delay line
        - 0.0097
        - 0.0046
      * - Slicer trips and apertures
        - 0.0082
        - 0.0020
      * - Strobe run
        - 0.0040
        - 0.0032

   The tables moved by at most 0.007 ps in delay and phase and 0.004% in the DAC's time
   constant. The trips moved by up to 0.42 mV at ff and the instants by up to 0.66 ps at
   ff 12 dB, because the old search was wrong, and the model's margin at ff 12 dB fell
   from 0.370 to 0.278 UI (``ber_12db`` from -22.1 to -17.5, still met). At a 160 ps
   limit the DAC steps moved the strobe run's Vref resistance by 1 ohm, which flipped the
   divider's start state, so the limit stays at 80 ps. At ff a start-up glitch of the
   slicer clock's kit inverter at 0.017 ps put the apertures 157 ps late, so the clock
   edge is now looked for only from 130 ps on.

   Three findings are open. The delay-line table pairs output edges with input edges by
   index, and a start-up glitch of the line input makes code 0 read about 396 ps at tt
   where the line's own delay is about 146 ps, so the table and the strobe lags carry
   about 2 UI more than the line (``block_delay_pairing`` in ``signoff/pending``). The
   divider's start state follows the rounding of a run, so any change of the numerics
   can flip it, and the model's training is sensitive at ties. A large operating point
   counts little work but costs much matrix load (one of 64 replicas counted 0.26 Mdev
   and took about 100 CPU s), which is why the replicas run eight a deck.

13.14 Work of the strobe delay sweep
   The ``strobe`` bench runs ``bench/strobe_delay.sp`` once for each of the 128 codes at
   a step limit of 2 ps (note 13.8). Commit 879983e runs each deck at the default
   ``reltol`` (1e-3 in place of 1e-4). The stop time still follows the last code but ends
   30 ps after the last measured crossing in place of 100 ps, and the first code of a
   range starts with a stop of 1.2 ns in place of 2 ns. A deck that ends too early runs
   again with a longer stop. Together they take the mean Newton iterations of a deck at
   ss 105 °C from 2,076 to 1,709. Commit 6023520 runs the idle strobe (``rx_idle``) at
   the 2 ps step up to 1 ns and then resumes it without the limit, so the truncation
   error sets the step, up to stop/50 (180 ps), over the rest of the 9 ns idle. The
   latch run is unchanged.

   The step limit was kept because the per-code steps depend on it. The trials of the
   following table ran codes 0 to 4, 62 to 65 and 120 to 127 at ss 105 °C with ``ngspice
   -b`` on copies of the deck (transistors). The difference is the largest change of a
   rising or falling step (code n minus code n-1) against the deck of commit 4697687.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Gdev a code
        - Largest step difference (ps)
      * - 2 ps, reltol 1e-4 (commit 4697687)
        - 0.000594
        - 0
      * - 2 ps, default reltol
        - 0.000537
        - +0.005
      * - 2.5 ps, default reltol
        - 0.000460
        - -0.172
      * - 4 ps, reltol 1e-4
        - 0.000352
        - -0.521
      * - 5 ps, trtol 1
        - 0.000318
        - -1.048
      * - 10 ps, trtol 1
        - 0.000315
        - -1.980
      * - 1 ps, reltol 1e-4
        - 0.000996
        - -0.066

   A fixed step makes its error nearly the same for every code, so the error cancels in
   the steps, while a step set by the truncation error lands differently for each code.
   A coarse step up to 300 ps followed by the 2 ps step (``stop when``, ``set
   nostepsizelimit``, ``resume``) read the steps of codes 62 to 64 within 0.04 ps at
   0.00041 Gdev a code, but ended in a timestep too small at the source buffer
   (``xsrc.n_m0_g``) for codes 0 to 2 and 125 to 127, so it was not taken. At 1 ps the
   steps differ from the 2 ps deck by up to 0.066 ps, more than the 0.03 ps in the
   deck's comment. In the idle run a fixed limit of 20 or 50 ps from the start ends in a
   timestep too small at 60 ps (node ``xtree_pos.ml0b``, ss 105 °C), which is why the
   first nanosecond keeps the 2 ps step. The latch run ends in a timestep too small at
   the first flip (193.5 ns) at limits of 10 and 20 ps, and it already takes two
   iterations a point, so the default ``reltol`` leaves its 0.0070 Gdev as it is.

   The runs before and after are given in the following table, from ``signoff sim
   signoff/huadq.toml strobe -j 3 --corner C --at temp=T`` at commits 4697687 and
   6023520 (transistors). The delay sweep is the sum of the 128 decks. The step
   difference is the largest change of a rising, falling or mean step between
   neighbouring codes, and the delay difference the largest change of one code's delay.

   .. list-table::
      :header-rows: 1

      * - Point
        - work_gdev before, after
        - Delay sweep (Gdev) before, after
        - rx_idle (Gdev) before, after
        - work_longest_gdev before, after
        - Step difference (ps)
        - Delay difference (ps)
        - delay_step_ps before, after
      * - ss -40 °C
        - 0.0936, 0.0743
        - 0.0730, 0.0618
        - 0.0096, 0.0016
        - 0.0096, 0.0070
        - +0.005 (code 13)
        - 0.005
        - 3.673, 3.674
      * - ss 105 °C
        - 0.0964, 0.0748
        - 0.0760, 0.0626
        - 0.0096, 0.0015
        - 0.0096, 0.0070
        - +0.005 (code 4)
        - 0.007
        - 4.325, 4.325
      * - ff -40 °C
        - 0.0872, 0.0690
        - 0.0652, 0.0551
        - 0.0096, 0.0015
        - 0.0096, 0.0077
        - +0.006 (code 28)
        - 0.007
        - 2.579, 2.576
      * - ff 105 °C
        - 0.0886, 0.0700
        - 0.0670, 0.0564
        - 0.0095, 0.0015
        - 0.0095, 0.0077
        - -0.004 (code 14)
        - 0.003
        - 2.947, 2.948
      * - tt -40 °C
        - 0.0894, 0.0709
        - 0.0681, 0.0577
        - 0.0096, 0.0016
        - 0.0096, 0.0074
        - +0.009 (code 18)
        - 0.010
        - 2.979, 2.978
      * - tt 105 °C
        - 0.0916, 0.0720
        - 0.0707, 0.0591
        - 0.0096, 0.0015
        - 0.0096, 0.0074
        - +0.004 (code 30)
        - 0.005
        - 3.473, 3.472

   The work of the bench falls by 21 to 22% at every point, and its longest run is now
   the latch run in place of the idle run. ``delay_step_min_ps``, ``delay_range_ps`` and
   ``delay_code0_ps`` move by at most 0.005 ps, ``delay_reversals`` and
   ``rx_idle_edges`` stay 0, and the receiver and latch runs are unchanged. The idle deck
   of commit 6023520 was also run alone with ``ngspice -b`` on the param files of the
   before runs at tt, ss and ff, -40 and 105 °C. Its 12 outputs agree with theirs within
   0.005 mV at every 5 ps.

   A walk of the codes in one transient a range was tried and not taken (trial commits
   849ec49, 09b2d78 and a7608d1, kept outside the main line). It drove the codes through kit inverters
   and changed a code once the last measured pulse had passed the stages that carry the
   changed bits. It cut the bench's work by about a third (27 to 34% at five points,
   0.0894 to 0.0587 Gdev at tt -40 °C), but moved single codes' delays by up to 0.53 ps
   from the 128-deck figures, against a rule of 0.1 ps, and took ``strobe_step`` at ss
   105 °C from 4.324 to 4.745 ps, 0.26 ps under its limit. Part of the move came from the
   kit inverters, and the rest from the walk's history. Each code change kicks the stage
   nodes and, through them, ``dlb5`` and ``dlb6``, which settle over a few hundred
   picoseconds, and holding long enough to let them settle cost about as much work as the
   128 runs.

   Driving the code bits through kit inverters (``INVx2_ASAP7_75t_L``) in place of the
   deck's ideal sources ``Vdl0`` to ``Vdl6`` moves the per-code steps by up to 0.25 ps
   (trial commit 32d6bc2, kept outside the main line). The capacitive bounce of the code nodes of
   bits 5 and 6 under the stage edges, which an ideal source holds still, is the cause,
   and most steps that move by more than 0.1 ps are at carries into bits 3 to 6. The
   figures are given in the following table, from the same command at commit 6023520
   (ideal) and the trial commit 32d6bc2 (inverters), transistors.

   .. list-table::
      :header-rows: 1

      * - Point
        - work_gdev ideal, inverters
        - Largest step difference (ps)
        - Steps over 0.1 ps
        - Largest delay difference (ps)
        - delay_step_ps ideal, inverters
      * - ss 105 °C
        - 0.0748, 0.0812
        - +0.253 (code 64)
        - 13
        - 0.257
        - 4.325, 4.421
      * - ff -40 °C
        - 0.0690, 0.0739
        - +0.203 (code 32)
        - 15
        - 0.373
        - 2.576, 2.681

   The change is not taken, because its 28 FinFETs add about 9% to the work of the delay
   sweep while ``strobe_step`` stays met at 4.42 ps at ss 105 °C. The ideal code sources
   remain open (datasheet section 14.1).

13.15 Work counted in device evaluations
   A time is no measure of the sign-off's cost (note 13.11), so every ngspice run now
   reports its BSIM-CMG instances (``inventory`` after ``pre_osdi``) and its Newton
   iterations (``.options acct`` in batch decks, ``rusage all`` at the end of every
   ``.control`` block), and every bench prints their product summed over its runs
   (``work_gdev``, in 10^9 device evaluations), its longest run and any run whose count
   could not be read, which fails the bench. ``bench/ci_cost.py`` totals a whole
   sign-off by bench. Reading the counts showed that the driver's wave decks, which held
   ``.meas`` lines beside a ``run`` in ``.control``, were simulated twice in batch mode;
   they now measure from ``.control``.

   The work W0 of the released tree is 1.957 Gdev (whole ``signoff run -j 4`` of commit
   4697687, the released tree with its work counted, SIGNOFF PASS), and the longest run
   0.132 Gdev. By bench it was: lane 0.911 (block runs 0.046 and transient about 0.093
   a run), strobe 0.547, model 0.274 and driver 0.162, with 0.063 in the faults. After
   the cuts of notes 13.12 to 13.14 the clean-clone CI run of commit d6f0772 took 1.367
   Gdev (0.699 of W0), with the longest run at 0.106 Gdev. The budget of half of
   W0 is not met, and ``work_budget`` stands in ``signoff/pending`` with that figure.

14 Receive boundary
===================

14.1 Slicer 3 read on its own capture edge
   The capture flip-flops of slicers 0 to 3 ran on ph2, ph3, ph0 and ph1, and
   ``des4to16`` took all four bits on ``clk_rx`` = ph1, the edge that also clocks slicer
   3's capture. Slicer 3's new bit reached the logic only when ``clk_rx`` lagged ph1 by
   more than the flip-flop's clock-to-output delay and less than the next change, 150 to
   178 ps at ss. With the logic's own clock latency outside that window, slicer 3's bit
   was one cycle old, each nibble read b1 b2 b3 b0, no bit slip matched, and training
   failed on every DQ. No row saw it, because the lane compared the slicer outputs and
   the model gave slicer 3 the new bit at any latency.

   The captures of slicers 0 to 2 are now retimed onto ph1 by kit flip-flops
   (``DFFHQNx1_ASAP7_75t_L``) beside slicer 3's, and slicer 3's capture passes a kit
   inverter so that all four outputs (``rx0`` to ``rx3``) have the polarity of the
   slicer. ``clk_rx`` is ph3, so every bit stands still about 2 UI either side of the
   edge that reads it. The following parts changed with it.

   .. list-table::
      :header-rows: 1

      * - Part
        - Change
      * - ``spice/lane.sp``
        - retiming flip-flops and inverter, ``rx0`` to ``rx3`` brought out, each loaded
          by ``{wire_cap}`` and a kit ``BUFx2`` for the logic's input
      * - ``bench/lane.py``
        - ``bitcmp`` reads ``rx0`` to ``rx3`` on every ph3 crossing, and again 1 UI
          before and after it (``bit_errors_clk_rx_early`` and ``_late``)
      * - block runs, capture and strobe decks
        - three more flip-flop clock inputs on ph1, as in the lane
      * - capture bench
        - the word is read from ``rx0`` to ``rx3`` on ph3 and checked bit by bit
      * - link model
        - ``clk_rx`` is ph3 plus the knob ``rx_latency_s``, and reads the word retimed on
          the last ph1 edge
      * - logic bench loopback
        - the same timing, with cases ``rx_clock_quarter_early`` and
          ``rx_clock_quarter_late`` (``clk_rx`` 125 ps before or after ph3)

   The loopback with slicer 3's bit taken one cycle old, tried on a scratch copy, failed
   ``rx_clock_quarter_early`` with ``strobe_timeout``.

   The three added clock inputs delay ph1 against the other phases. ph0 to ph1 was 128.2
   ps at tt and 130.0 ps at ss in the block runs of the lane benches below, against
   125.4 and 126.0 ps in the committed block tables from before the change. Against the
   lane runs before the change, the worst slicer's distance from the eye centre grew
   from 0.058 to 0.080 UI at tt, 0.033 to 0.063 UI at ss and 0.022 to 0.054 UI at ff.
   The phase tree of note 16 later gave ph0, ph2 and ph3 replica loads of the same
   inputs (note 16.3).

   The lane was run on the schematic (transistors) at every corner, with the model's
   codes, by ``signoff sim signoff/huadq.toml lane --corner C --at wire_cap=W -j 1``, at
   the nominal wire load on commits 046a061 (tt) and 345fe58 (ss and ff), and at the
   doubled load on c46e660. The benches' sources are the same in the three commits. The
   results are given in the following table, with the bits also read 1 UI before and
   after ``clk_rx`` (early, late).

   .. list-table::
      :header-rows: 1

      * - Corner
        - wire_cap (fF)
        - Bit errors in 132 (early, late)
        - Eye height (mV)
        - Eye width (UI)
        - Model phase (UI)
      * - tt
        - 0.15
        - 0 (0, 0)
        - 97.3
        - 0.930
        - 0.062
      * - ss
        - 0.15
        - 0 (0, 0)
        - 96.6
        - 0.918
        - 0.035
      * - ff
        - 0.15
        - 0 (0, 0)
        - 93.1
        - 0.941
        - 0.041
      * - tt
        - 0.30
        - 0 (0, 0)
        - 97.0
        - 0.934
        - 0.026
      * - ss
        - 0.30
        - 0 (0, 0)
        - 96.5
        - 0.922
        - 0.041
      * - ff
        - 0.30
        - 0 (0, 0)
        - 92.6
        - 0.938
        - 0.002

   Every lane trained in 1,766 word clocks with de-emphasis 3. The capture bench at ss
   and -40 °C (``signoff sim signoff/huadq.toml capture --corner ss --at temp=-40`` on
   345fe58) read 40 bits at 2 mV overdrive from the retimed outputs with no error. The
   logic bench (``signoff sim signoff/huadq.toml logic`` on c46e660) passed every case,
   ``rx_clock_quarter_early`` and ``rx_clock_quarter_late`` among them. The model bench
   at tt (``signoff sim signoff/huadq.toml model --corner tt -j 1`` on 901f6e1, model on
   transistor block runs) trained with no flag, with 0.584 UI and 50.9 mV at 9 dB.

15 Flow of the logic
====================

The logic goes through the kit's OpenROAD flow (platform asap7, LVT cells) by
``bench/flow.py``, with its settings in ``flow/config.mk`` and its constraints in
``flow/constraint.sdc``. ``make flow`` runs it alone on every core and prints the time
of each stage. Every time in this section is wall time with ``NUM_CORES`` = 8 on a
machine shared with up to five single-thread ngspice runs, at load averages of 5 to 18,
so each is an upper bound and not a clean figure. Settings that are not named are the
flow's defaults.

15.1 Trials
   Each trial ran ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
   NUM_CORES=8`` with the named settings on the make line, on the RTL of commit f8208b8
   and the SDC of commit b32ffb2. The settings are given in the following table. Those
   of t3 were the whole of ``flow/config.mk`` at the time, and notes 15.8 and 15.11
   added to them later.

   .. list-table::
      :header-rows: 1

      * - Trial
        - Settings
        - Outcome
      * - t1
        - stock steps, ``CORE_UTILIZATION`` 40, ``PLACE_DENSITY`` 0.55
        - stopped at 80% of the first routing pass after over 13.5 minutes, with 2,194
          violations
      * - t2
        - t1 with utilisation 35, density 0.50, ``REMOVE_ABC_BUFFERS``, ``ABC_AREA``,
          ``GPL_TIMING_DRIVEN`` and ``GPL_ROUTABILITY_DRIVEN`` 0, ``SKIP_REPORT_METRICS``
        - stopped in placement
      * - t3
        - utilisation 40, density 0.60, ``REMOVE_ABC_BUFFERS``, both GPL modes off,
          ``SKIP_INCREMENTAL_REPAIR``, ``SKIP_REPORT_METRICS``, ``SKIP_REPAIR_TIE_FANOUT``
        - routed to 0 violations in 88.5 minutes
      * - t4
        - t3 with ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and
          ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1
        - stopped after global placement, which the padding slowed threefold (9.04
          minutes)

   t2 and t4 were stopped so that the trial ahead of them kept the cores. t3 spent 72.0
   minutes in detailed routing, of which the router took 58.3 in five passes (170 CPU
   minutes) that left 5,396, 399, 202, 11 and 0 violations. Pin access took 4.0 and 6.4
   minutes at its two calls. It found only 231 distinct cell placements but 11,655
   groups of abutting cells, so its cost follows the cells, not their variety. The first
   routing pass of t3 cost 70.7 CPU minutes, which is 8.8 minutes on eight free cores at
   best. The flow then stood at about six times its budget, and the levers left were
   fewer cells (note 15.4) and local tie nets (note 15.2). The flow took 8.8 minutes in
   the later run of note 13.10.

15.2 Tie cells of the flip-flops
   Every register of the logic has an asynchronous reset, and the kit's only such
   flip-flop (``DFFASRHQNx1``) also has an asynchronous set, which is tied high. The
   floorplan's ``repair_tie_fanout`` gave each of the 2,978 set pins its own ``TIEHIx1``
   cell, some 15% of the placed cells, each with a net to route. With
   ``SKIP_REPAIR_TIE_FANOUT`` the single tie of synthesis is kept, and t3 placed 17,440
   cells against the 20,196 of t1. The tie net then has 2,979 pins, and the router warns
   that so large a net may slow it (DRT-0120). A ``repair_tie_fanout -max_fanout`` of a
   few tens was not tried. The cut of note 15.8 later left 1,019 set pins.

15.3 Reset fanout at the floorplan
   The floorplan's setup repair of the unplaced netlist runs on ABC's buffers, and
   before placement the reset and the tie nets are unbuffered, so it reported a worst
   slack of -10.1 ns on the recovery of ``pd_code`` and spent 75 s on it. With
   ``REMOVE_ABC_BUFFERS`` the buffers are removed instead, and placement buffers every
   net from the start. The floorplan took 0.69 minutes against 2.03.

15.4 Where the cells go
   Pin access and the first routing pass both follow the number of cells, so the logic
   was counted module by module with Yosys (``read_slang --keep-hierarchy``, ``synth``
   and ``abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX``, in generic gates). ``train_seq`` without
   its runs had 7,444 gates and 642 flip-flops, ``word_align`` 2,488 and 768, and each
   other module less. In ``train_seq`` the alignment search compared the slipped word of
   every DQ with 12 words of the sent history at once, 96 comparisons of 16 bits and
   about 3,000 gates. The cut was not made then, because searching fewer words a clock
   changes the number of word clocks that training takes. Note 15.8 made it later.

15.5 Constraints
   The SDC is in ps. The crossings are bounded with ``set_max_delay
   -ignore_clock_latency`` and their hold checks cut, because OpenSTA has no
   ``-datapath_only``. The bounds are the time that the RTL leaves each crossing, as
   given in the following table. Note 15.12 later cut the bound of the FIFO entries to
   1500 ps.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Bound (ps)
        - Reason
      * - ``clk_word`` to ``clk_tx`` (word and toggle into ``ser16to4``)
        - 500
        - the word is loaded 0.5 to 1.5 ns into its 2 ns, and the toggle must reach its
          first synchroniser within one ck0 cycle
      * - ``clk_rx`` to ``clk_word`` (FIFO entries)
        - 2000
        - an entry is read one to two word clocks after it is written
      * - ``clk_rx`` to the Gray pointer synchroniser
        - 500
        - the pointer must never be seen before its entry settles
      * - ``rst_n`` to the ``clk_tx`` and ``clk_rx`` synchronisers
        - 500
        - the release is synchronised in each domain

   The receive bits are retimed on ph1, 2 UI (250 ps) ahead of ``clk_rx`` (ph3), so each
   bit changes 250 ps after a ``clk_rx`` edge plus the ``DFFHQNx1`` clock-to-Q of 28 ps
   (ff) to 85 ps (ss). The input delays of ``rx_bits`` are therefore 278 ps (min) and
   335 ps (max). ``ser4to1`` samples ``tx_bits`` on ck2, the falling edge of ``clk_tx``,
   so the output delays are taken against that edge. Its input flip-flop has no Liberty
   view, so the kit ``DFFHQNx1`` stands in with a setup of 25 ps at ss and a hold of 5
   ps at ff. The other ports are on the word clock with 400 ps of input and output
   delay. After the clock tree the clocks are propagated, so the logic's own clock
   latency enters every boundary path.

15.6 Flow bench and early check
   The ``flow`` bench (``bench/flow.py``) runs the flow in its own folder and then times
   ``6_final.odb`` with ``6_final.spef`` in one OpenSTA session a corner, each with that
   corner's Liberty only (``flow/time.tcl``). It prints the worse setup and hold slack
   of the two corners, the detailed router's violations, each clock's period as timed
   and the count of unconstrained endpoints. Any warning while the SDC is read fails it,
   as does a missing report or figure. A false path over the 16:4 load does not leave an
   endpoint unconstrained in OpenSTA, so these figures did not catch that slip until
   note 15.12.

   A second whole flow does not fit in CI, so the layout fault (``clk_rx`` written as
   0.5, as if in ns) is caught by ``make flow-check``. It synthesises, reads the SDC on
   the netlist at both corners, and fails on a period other than 2000, 500 and 500 ps or
   on an unconstrained endpoint. On the clean tree it took 2.0 minutes of wall time and
   printed the three periods and 0 unconstrained endpoints. On a copy with
   ``tests/faults/flow_rx_period_ns.patch`` it printed ``flow-check: clk_rx period 0.5
   ps, not 500`` and failed.

15.7 Routed timing
   The routed database of t3 was timed by the functions of ``bench/flow.py`` on commit
   4e1cb01 (routed logic). The router left 0 violations, the SDC was read without a
   warning, the periods were 2000, 500 and 500 ps and no endpoint was unconstrained. The
   hold slack was 0.0172 ns (fast), and the setup slack -0.0154 ns at the slow corner.
   The setup miss is the ``des4to16`` write enable, from ``count`` through a chain of
   buffers to the 128 bits of an entry on ``clk_rx`` (``entry[248]``), which the clock
   tree database had given 1.0 ps with placement parasitics. The plot
   ``doc/img/routed_logic.png`` was first drawn from this run's ``6_final.gds``, and the
   present plot is from the release run of commit 93d37aa. The routed runs after the cut of note 15.8 failed instead at the path of note 15.9, and
   the write enables failed again at commit 982b687 (note 15.13).

15.8 Cells cut at their cause
   Two parts of the logic cost cells without a function. Every register had an
   asynchronous reset, so every flip-flop was the kit's ``DFFASRHQNx1`` with its set pin
   tied high (note 15.2), and most of those registers carry data that is replaced before
   anything reads it. The alignment search compared the slipped word of every DQ with
   all 12 searched words at once, 96 comparators of 16 bits used for 64 word clocks of a
   training (note 15.4).

   The data pipelines now have no reset and map to the kit's plain flip-flop. They are
   the partial words, FIFO entries and read word of ``des4to16`` (the read pointer locks
   only after three entries are written), every word of ``word_align``, the shift
   register of ``ser16to4`` (it shifts in zeros until its first load), the checker
   histories of ``prbs`` and the sent words and first matches of the alignment search.
   State machines, counters, pointers, flags, codes, the PRBS state, the register block
   and the transmit bits keep their reset. The search now compares four latencies a word
   clock, each for a first and a confirming word, so a slip takes 8 word clocks instead
   of 4. Within a slip the groups run from the shortest latency up, and a DQ stops at
   its first match, so the shortest latency that matches both words still wins. The
   search ends 161 word clocks after the alignment starts, inside its time-out of 200.

   The cell counts are given in the following table, from ``bash tests/rtl/synth.sh
   MODULE`` (Yosys, the kit's LVT cells, submodules flattened in) at commit 910209e
   (before) and commit 52fbcc5 (after).

   .. list-table::
      :header-rows: 1

      * - Module
        - Cells before
        - Cells after
        - Flip-flops with reset, before
        - Flip-flops with reset, after
      * - ``huadq_logic``
        - 15,252
        - 13,388
        - 2,974
        - 1,019
      * - ``train_seq``
        - 7,001
        - 4,820
        - 943
        - 624
      * - ``des4to16``
        - 2,922
        - 3,077
        - 755
        - 19
      * - ``word_align``
        - 3,067
        - 2,636
        - 768
        - 0

   The logic bench (``signoff sim signoff/huadq.toml logic --out build/logic-run`` at
   commits 52fbcc5 and 7173d64) passes every case, and nominal training takes 1,836 word
   clocks against 1,772 before. ``make test`` passes all 167 tests. With Verilator's
   random initial values the same 13 or 14 cases fail before and after the cut, which
   note 15.10 explains.

   The flow was run on the cut logic with ``make flow`` (``NUM_CORES`` = 8). t5 had the
   settings of t3 and ran beside another flow, and was stopped in its second routing
   pass to give t6 the cores. t6 added two settings that ``flow/config.mk`` now holds:
   ``DETAILED_ROUTE_ARGS`` with ``-no_pin_access``, so that detailed routing reuses the
   access points of global routing, and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1. The
   padding cut global routing's pin access from 14.8 CPU minutes to 52 CPU seconds,
   because fewer cells abut, and the reuse removed the second pin access. t6 routed to 0
   violations in 25.98 minutes, about twice the 12 minutes aimed for, and its first two
   routing passes alone cost 84 CPU minutes. t7 was t6 with ``PLACE_DENSITY`` 0.45 and
   saved 2.7 minutes, within the spread that the load alone can give, so the density was
   not changed. ``bench/flow.py`` timed the routed t6 design (RTL of commit 52fbcc5,
   settings of commit 67e454a, routed logic) with a worst setup slack of -17.7 ps at the
   slow corner, which note 15.9 mends, and 0 route violations.

15.9 Alignment flag at the slow corner
   The routed t6 design of note 15.8 missed the word clock by 17.7 ps at the slow
   corner, at the ``align_timeout`` flag of ``train_seq``. Its input came through a
   chain over the eight DQ, in which the latest match was found one DQ after another and
   then each DQ's distance from it was compared with 3. On the synthesised netlist of t7
   (``1_synth.odb``, ideal clocks, slow Liberty) it arrived at 2,067 ps against 1,993 ps
   required.

   The latest and earliest matches are now found by trees of three levels, and the flag
   is raised when they differ by more than 3, which gives the same delays and flag as
   before. The logic bench gives the same figures as at commit 52fbcc5. On the
   synthesised netlist of commit 7173d64 (``make flow-check``, read in the same way) the
   path arrives at 707 ps. No routed design of commit 7173d64 was timed.

15.10 Reset at the first evaluation
   The logic bench now takes ``--random-init SEED``, which sets Verilator's random
   initial values (``randReset(2)`` and the seed) before every logic instance is built.
   On the tree of commit fb42ef4 with ``--x-initial-edge`` removed from
   ``model/link/rules.mk``, the bench failed 13 cases at seed 11 and 13 at seed 12. The
   failures were the ten ZQ offset cases, ``vref_start_low_ss`` and the ``reset_at``
   cases. The power-up values behind them were read by a scratch program outside the
   tree.

   The model drives ``rst_n`` low before its first evaluation. Verilator takes the last
   value of each edge trigger from that evaluation, so a net that is low from the start
   has no falling edge, and a register with an asynchronous reset is reset only at its
   next clock edge. Until then the outputs hold their power-up values, so the ZQ offset
   cases read ``dqs_enable`` high from word clock 0 and ended at once. The receive clock
   stops during reset, so the ``clk_rx`` reset synchroniser and the FIFO write pointer
   kept their power-up values until the first strobe edge, and the FIFO locked one word
   clock early (seed 11) or the receive side was never reset (seed 12). On silicon the
   reset is a level, and while ``rst_n`` is low every synchroniser output holds its
   domain in reset, so the logic does not depend on zero initial values. The model did,
   because zero is the reset value of every register involved.

   The model's logic is now Verilated with ``--x-initial-edge``, with which every edge
   trigger fires once at the first evaluation, as an event-driven simulator fires one
   for a change from X. Reset is low there, so every register with an asynchronous reset
   takes its reset value in all three domains. The registers without reset (note 15.8)
   stay random, so the bench also runs those data pipelines from random content. The RTL
   is unchanged. Driving ``rst_n`` high at the first evaluation and low after it was
   tried first, on an uncommitted copy of the model, and is not enough, because a
   synchroniser whose output powered up low gives no edge.

   ``build/bin/logic_bench --tables tests/cases/blocks`` at commit fb42ef4 (model) gave
   0 failures from zero values and at every seed from 11 to 20, with training in 1,836,
   2,047 and 1,836 word clocks for the nominal, retry and two-window cases. ``make
   test`` now runs the whole bench from random values at seeds 11 and 12 and fails on
   any failed case. At commit 2405ea0 it passed all 177 tests.

15.11 Router run time
   In the CI run of commit 9bfecdb (the RTL and flow settings of commit 77efc6c) the
   flow took 115.1 CPU minutes, of which the router's four passes took 97.4. The trials
   of the following table looked for settings that halve the router's CPU time with no
   constraint eased. Each ran ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
   NUM_CORES=3`` on commit 77efc6c in its own folder with the named settings, two trials
   side by side at load averages of 5 to 8, from the clock tree or placement database of
   t8 or t11 where the stages before were the same. A layer adjustment names the share
   of a layer's tracks that global routing leaves unused (0.25 on every layer in the
   kit's setting). Pass 0 is the router's first pass, with its CPU minutes.

   .. list-table::
      :header-rows: 1

      * - Trial
        - Settings beyond ``flow/config.mk``
        - Violations after pass 0 (CPU minutes)
        - Outcome
      * - CI
        - none
        - 3,569 (39.7)
        - routed to 0 violations in four passes
      * - t9
        - ``SKIP_REPAIR_TIE_FANOUT`` 0, each tied pin with its own tie cell
        - 3,366 (38.3)
        - stopped after pass 0
      * - t10
        - ``MAX_ROUTING_LAYER`` M5
        - 3,467 (38.4)
        - stopped after pass 0
      * - t11
        - ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` 2
        - 557 at 50% of pass 0
        - stopped at 50% of pass 0
      * - t12
        - ``MIN_ROUTING_LAYER`` M3
        -
        - 26 nets with no path (DRT-0255) in the first minute, stopped
      * - t13
        - M2 adjustment 0.9
        - 2,478 (33.3)
        - routed to 0 violations in four passes, 86.0 CPU minutes
      * - t14
        - t11 with M2 adjustment 0.95
        - 2,608 (32.9)
        - stopped after pass 0
      * - t15
        - M2 adjustment 0.9 and M3 adjustment 0.8
        - 2,693 (31.3)
        - stopped after pass 0

   No setting halved the router's CPU time. Pass 0 cost 31 to 38 CPU minutes in every
   trial, at three threads as at eight. From pass 1 on a tile is skipped only if it
   holds no violation, and every trial left 2,400 to 3,600 violations spread over the
   die after pass 0, so pass 1 cost as much as pass 0 (39.1 CPU minutes in t13). A 30 s
   ``perf record`` of pass 0 of t10 put about a quarter of the time in the maze search
   and another quarter in memory allocation and the set-up of each tile's grid graph.
   Both grow with the nets and pins of the logic.

   Moving the horizontal wires from M2 to M4 in global routing (t13) cut pass 0 by 13%,
   mostly through fewer M2 end-of-line keep-out errors (711 against 1,176 in CI). With
   no signal wire on M2 (t12) the router could not reach the cells' M1 pins.
   ``bench/flow.py --time-only`` on the database of t13 gave a setup slack of 12.2 ps
   (slow), a hold slack of 17.7 ps (fast), 0 unconstrained endpoints and 0 route
   violations (routed logic). The unchanged settings, run through the whole bench with
   ``NUM_CORES=6 signoff sim signoff/huadq.toml flow --out build/route-final`` on commit
   77efc6c, left a setup slack of 4.5 ps. ``flow/config.mk`` takes the M2 adjustment of
   t13 (``flow/global_route.tcl``, sourced before global routing), which cut the router
   by 11 CPU minutes.

15.12 Crossing bounds
   A false path written over a crossing, such as the 16:4 load, leaves no endpoint
   unconstrained in OpenSTA (note 15.6), so the period and endpoint rows passed with the
   crossing untimed. The bench now times each bounded crossing on its own, and the FIFO
   entries are bounded by 1500 ps instead of 2000 ps.

   When the read pointer of ``des4to16`` locks, each entry is read 2000 to 4000 ps after
   its write, plus the delay of the Gray pointer into its synchroniser. The read then
   runs free, and the strobe sweep moves ``clk_rx`` up to 480 ps later at ss, so an
   entry can be read 1520 ps after its write. An entry path of 1.6 to 2.0 ns passed the
   old bound and would be read before it settled. A late Gray pointer only makes every
   read later by as much, because the read stays two entries behind the pointer it has
   seen. The pointer's bound holds the skew between its two bits far inside the 2000 ps
   between pointer steps, so the synchroniser never sees both bits change in one sample.
   The SDC's comments now say so.

   ``flow/time.tcl`` searches each crossing with ``find_timing_paths``, one path an
   endpoint, and prints the count of timed paths and the bound of the worst one as
   ``crossing_NAME_paths`` and ``crossing_NAME_bound_ps``. With
   ``-ignore_clock_latency`` a max-delay end is required at its bound less the
   endpoint's setup or recovery time, so the bound is the required time plus that
   margin. The crossings are given in the following table, with their counts on the
   synthesised logic.

   .. list-table::
      :header-rows: 1

      * - Name
        - Searched from, to
        - Bound (ps)
        - Paths
      * - ``word_tx``
        - registers on ``clk_word``, ``clk_tx``
        - 500
        - 17
      * - ``fifo_entries``
        - ``clk_rx``, ``clk_word`` without the Gray synchroniser
        - 1500
        - 128
      * - ``gray_pointer``
        - ``clk_rx``, the ``gray_meta`` inputs
        - 500
        - 2
      * - ``reset``
        - ``rst_n``, ``clk_tx`` and ``clk_rx``
        - 500
        - 4

   A crossing with no timed path prints no bound, and ``bench/flow.py`` fails on it with
   ``crossing NAME has no timed path``. The project rows ``flow_word_tx_bound``,
   ``flow_fifo_entries_bound``, ``flow_gray_pointer_bound`` and ``flow_reset_bound``
   hold the routed figures to the SDC's bounds. The bound of the worst path alone does
   not show a false path over part of a crossing, so the rows ``flow_word_tx_paths``,
   ``flow_fifo_entries_paths``, ``flow_gray_pointer_paths`` and ``flow_reset_paths``
   also hold each count to its expected value (``PATHS`` in ``bench/flow.py``), and the
   early check compares its own figures with the same bounds and counts. Each count is
   the number of flip-flops that the crossing reaches. For ``word_tx`` these are the 4
   ``tx_bits``, 12 shift flip-flops and ``toggle_sync[0]``, a count known from synthesis
   only, because synthesis merges the eight DQ that load the same word.

   The early check was run on copies of the tree, clean and with each slip applied, as
   ``make flow-check FLOW_CORES=2`` on commit 3893718 and as ``python3 bench/flow.py
   --early`` on commits 6e87de2 and 4ffb392. The results are given in the following
   table (synthesised logic). An exit of 2 is that of make around the bench's own 1.

   .. list-table::
      :header-rows: 1

      * - Copy
        - Commit
        - Printed
        - Exit
      * - clean
        - 3893718
        - bounds 500, 1500, 500, 500 ps over 17, 128, 2 and 4 paths
        - 0
      * - ``tests/cases/flow/false_path_word_tx.patch``
        - 3893718
        - ``error: crossing word_tx has no timed path``
        - 2
      * - entries at ``set_max_delay 2000``
        - 3893718
        - ``flow-check: crossing fifo_entries bound 2000 ps, not 1500``
        - 2
      * - ``tests/cases/flow/false_path_fifo_entries_dq0.patch``
        - 6e87de2
        - every bound as on the clean copy, 112 entry paths
        - 0
      * - ``tests/cases/flow/false_path_fifo_entries_dq0.patch``
        - 4ffb392
        - ``flow-check: crossing fifo_entries 112 paths, not 128``
        - 1

   The second patch cuts the entries of DQ 0 while the other seven DQ keep the bound, so
   it passed until the counts were checked. ``tests/flow/false_path.sh`` runs both
   planted copies in the test suite and passes only when each fails as above. The flow
   bench on commit 4ffb392 (``NUM_CORES=2 signoff sim signoff/huadq.toml flow --corner
   tt --out /tmp/paths_flow -j 2``, routed logic) gave 17, 128, 2 and 4 paths at both
   corners and met every flow row. The whole bench on commit 3893718 (``python3
   bench/flow.py --work build/flow/full --cores 2``, routed logic) timed 17, 128, 2 and
   4 paths at their bounds and gave the slack of t13 in note 15.11 to 0.1 ps. Its router
   took 39.0 CPU minutes against 86.0 in t13, for a reason not looked into.
   ``report_checks`` on its ``6_final.odb`` and ``6_final.spef`` at the slow corner gave
   the worst entry path 180.8 ps, 1305.9 ps inside its bound.

15.13 FIFO write selects
   The clean-clone CI run of commit 982b687 (``make ci-time``) failed ``flow_setup`` at
   -9.8 ps at the slow corner. The logic then held the re-centre command (303 more
   cells), and the placement moved. The worst path ran inside ``clk_rx`` from the FIFO's
   ``count`` through the decode of the write entry and a chain of six buffers to the
   enables of 128 entry flip-flops (``report_checks`` on that run's ``6_final.odb`` and
   ``6_final.spef``, routed logic). The repair at the clock tree stage stopped at -19.1
   ps, because it builds the enable net of 128 flip-flops spread over the core as a
   chain of buffers.

   Loading the selects into flip-flops a clock ahead took the decode off the path, but
   the flow bench on it (``signoff sim signoff/huadq.toml flow``, routed logic) still
   gave -3.9 ps, because the enable of one entry ran through ten buffers to the last of
   its 128 loads. Each nibble now goes straight into its place in the entry being
   filled, under a select of its own that is a flip-flop loaded a clock ahead, so 16
   selects each drive 32 enables, and the 96 flip-flops of the partial words are gone.
   The read stays two entries behind and meets each entry 1.5 to 4.5 ns after its last
   nibble. The ``logic`` bench printed the same lines before and after both changes. The
   flow bench on the nibble selects (``signoff sim signoff/huadq.toml flow`` on the RTL
   of commit de53ba3, routed logic) gave a setup slack of +55.3 ps at the slow corner,
   hold slack +18.7 ps (fast), 0 route violations and every crossing timed at its bound.

15.14 FIFO entries after a re-centre
   The bound of 1500 ps on the FIFO entries (note 15.12) allowed only for the strobe
   sweep, which moves ``clk_rx`` up to 480 ps later at ss after the read pointer locks.
   A re-centre over the whole line after a temperature swing (trained cold at code 0,
   hot at code 124 to 127 at ss) moves it 520 to 530 ps, so an entry is read about
   1470 ps after its write, and an entry path just under 1500 ps would pass
   ``flow_setup`` and be read before it settled.

   The entries are now bounded by 1400 ps in ``flow/constraint.sdc``, with the reason in
   its comment. ``CROSSINGS`` in ``bench/flow.py``, the project row
   ``flow_fifo_entries_bound`` (min and max 1400), the report excerpts of
   ``tests/cases/flow`` and both planted-bug patches follow, and a new test holds the
   early check to fail on the old 1500 ps. ``make flow-check FLOW_CORES=1`` on the tree
   of commit f3632b3 printed ``crossing_fifo_entries_bound_ps = 1400`` over 128 paths,
   every other bound and count unchanged and 0 unconstrained endpoints (synthesised
   logic, exit 0, 58 CPU s). The worst entry path was 180.8 ps at ss in the flow bench
   of commit 3893718 (routed logic). No routed run at 1400 ps has been made yet.

16 Phase tree
=============

The divider's four phases reach the eight DQ of the byte through ``phase_tree``, a
one-dimensional H-tree of equal wire on M6 (150 µm from the root to each group of four
DQ, 50 µm to each pair and 25 µm to each DQ, 700 µm a phase). Each segment is an RC
ladder of π sections of 50 µm or less at 11.9 Ω and 0.176 fF a µm. The wire
capacitance scales with ``wire_cap`` / 0.15 fF, the wire resistance with
``res_scale``, and every repeater output carries ``{wire_cap}``. Each phase passes
six inverters, so the leaf has the divider's polarity. The repeaters and their loads,
with the sizes of note 16.7, are given in the following table (loads at ``wire_cap`` =
0.15 fF).

.. list-table::
   :header-rows: 1

   * - Stage
     - Place
     - NMOS, PMOS fins
     - Drives
   * - root
     - divider
     - 8, 8
     - two side drivers (16 fins on the divider, against 18 before)
   * - side driver
     - divider, one a side
     - 32, 32
     - 50 µm (8.8 fF) and one segment repeater
   * - segment repeater
     - 50 and 100 µm along each 150 µm segment
     - 32, 32
     - 50 µm (8.8 fF) and the next repeater
   * - group
     - centre of four DQ
     - 48, 48
     - two 50 µm branches (17.6 fF) and two pair inputs
   * - pair
     - centre of two DQ
     - 48, 64
     - two 25 µm branches (8.8 fF) and two DQ clock inputs

The DQ under test (DQ 0) has its whole branch, and its leaf is ``sck0`` to ``sck3``.
Branches that no output follows are merged by symmetry, with the resistance divided and
the capacitance and device multiplier raised. The other seven DQ end in replica clock
inputs built with a multiplier on the devices, a slicer's clocked gates (8 NMOS and 6
PMOS fins) and four flip-flop clock inverters, each loaded by the gates of the
flip-flop's inner clock. The tree is placed on the strobe supply in the lane, so its
energy is shared by the eight DQ with the rest of the strobe path.

Every leaf carries one slicer clock and four flip-flop clock inputs. On ph1 they are the
capture flip-flop of slicer 3 and the three retiming flip-flops of note 14.1, and on
ph0, ph2 and ph3 three replicas stand for the retiming flip-flops (note 16.3). The
divider's output inverters were left at 4 fins, because the tree's root is a lighter
load than the slicer and flip-flops they drove before.

The block runs and the lane clock DQ 0's slicers, capture and retiming flip-flops from
the leaf, and the logic's ``clk_rx`` (ph3) and the retimed bits are both taken there, so
the receive boundary of note 14 keeps its relative timing. The phase instants of the
strobe-path block run (``phase0_s`` to ``phase3_s``) are those of the leaf. The run adds
the tree delay (rising divider output to rising leaf at VDD/2, the worst phase) and the
leaf edge (10 to 90%, the worst phase and edge) to the summary, and the model and lane
benches print them as ``phase_tree_delay_ps`` and ``phase_tree_edge_ps``. The row
``phase_tree_edge`` holds the leaf edge at ss to 30 ps.

16.1 Runs with the tree
   This note gives the first tree, before the repeaters of note 16.7. The model bench
   was run on the schematic (transistors, model on transistor block runs) at each corner
   by ``signoff sim signoff/huadq.toml model --corner C --at channel_loss_db=9.0 --out
   build/runs/model_C`` on commits cafc03a (ss) and 333a0e3 (tt and ff), which differ
   only in the fault patch of note 16.4. It is compared with the CI run of commit
   4d8dd51 in the following table. The leaf edge before the tree is the divider's own
   output edge, whose worst case was ph1 with its three retiming flip-flops. The phase
   spread is the largest less the smallest of the four gaps between the phases at the
   slicers.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Tree delay (ps)
        - Leaf edge, before and after (ps)
        - Phase spread, before and after (ps)
        - Timing margin, before and after (UI)
        - Voltage margin, before and after (mV)
      * - tt
        - 75.2
        - 19.7, 16.5
        - 6.4, 0.9
        - 0.584, 0.583
        - 50.9, 51.1
      * - ss
        - 96.4
        - 27.8, 22.8
        - 10.1, 2.3
        - 0.568, 0.569
        - 51.1, 52.2
      * - ff
        - 58.8
        - 14.6, 12.7
        - 4.4, 0.2
        - 0.559, 0.559
        - 43.9, 44.4

   The four tree delays of a corner agree within 0.01 ps, and ph1 no longer lags. The
   gaps left at ss alternate between the phases that the divider's two latches launch,
   so they come from the divider and the strobe receiver and not from the loads. The
   strobe training absorbs the tree's latency with the delay code, and every run trained
   with no flag in 1830 clocks.

   The lane was run on the schematic at tt and ss by ``signoff sim signoff/huadq.toml
   lane --corner C --at wire_cap=1.5e-16 --out build/runs/lane_C`` on commits cafc03a
   (tt) and 333a0e3 (ss), with the model's codes, and compared with the CI run of commit
   4d8dd51 in the following table. No bit failed, also with ``clk_rx`` 1 UI early or
   late.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, before
        - tt, after
        - ss, before
        - ss, after
      * - Eye height (mV), width (UI)
        - 97.3, 0.930
        - 97.3, 0.934
        - 96.6, 0.918
        - 96.5, 0.918
      * - Strobe supply share (pJ/bit)
        - 0.098
        - 0.112
        - 0.091
        - 0.104
      * - Model phase, worst slicer (UI)
        - 0.062, 0.080
        - 0.066, 0.068
        - 0.035, 0.063
        - 0.061, 0.065

   The tree adds 0.013 to 0.014 pJ/bit to the strobe supply's share, which holds the
   byte's tree and its replica clock inputs divided among the eight DQ. The mean phase
   error of the model grew from 0.035 to 0.061 UI at ss. The slicer decks of the block
   runs still clock each slicer through a kit inverter from a 20 ps ramp, while the leaf
   edge is now 23 ps at ss, and the aperture depends on the clock edge. That is the
   likely cause, but no slicer deck with the leaf's edge has been run.

   The committed block tables of the logic bench were regenerated with the tree by
   ``make block-tables`` (the same three model runs, on commit 333a0e3), and ``make
   test`` then passed all 177 tests with no listed miss.

16.2 Leaf edge of the first sizing
   The first tree had repeaters of 8, 16, 12 and 12 fins (root, side, group, pair, n and
   p together), sized for the gate loads alone. In a scratch copy of the strobe block
   run at ss (the deck of the CI run of commit 4d8dd51 with the tree added, run by
   ngspice alone) its leaf edge was 89 ps and its delay 211 ps. The 150 µm segment (1.8
   kΩ and 26.4 fF) left an edge of 150 ps at the far end, and each later stage passed on
   most of it. The side drivers were widened to 32 fins a side so that the far end is
   set mostly by the wire, and the group and pair repeaters to 32 fins (pair PMOS 40,
   because the rising edge is the slower one at ss) so that each sharpens its input. The
   same scratch deck then gave 22.8 ps, as did the model run at ss.

16.3 Replica of a flip-flop clock input
   With replica clock inverters of the kit flip-flop's size (2 fins a side) on ph0, ph2
   and ph3, the scratch deck at ss still gave ph1 a delay 0.5 ps longer and an edge 1.5
   ps slower than the other phases, most likely because the kit cell's clock pin carries
   its own wiring and the Miller charge of its inner clock. At 4 fins a side the delays
   matched within 0.1 ps and the edges within 0.4 ps, and the replicas of the other
   seven DQ use the same size.

16.4 Fault patch after a comment change
   The divider's output inverter changed only its comment, to name the tree's root as
   its load. The fault patch ``wide_phase_buffer`` holds that line as context and no
   longer applied. Its context line was brought up to date and the patch is otherwise
   unchanged. Its model run at ss, with the tree and the delay unit of 5.10 (the patch
   applied to a copy of commit d189564, ``signoff sim signoff/huadq.toml model --corner
   ss --at channel_loss_db=9.0 -j 1``), gave a timing margin of 0.242 UI, under the 0.25
   UI of ``margin_time``, so the fault was still caught. Note 16.7 gives the patch on
   the repeated tree.

16.5 Doubled wire load
   With every wire load doubled the tree's wire is 246 fF a phase, and the model bench
   at ss (``signoff sim signoff/huadq.toml model --corner ss --at channel_loss_db=9.0
   --at wire_cap=3e-16 -j 1 --out build/runs/model_ss_wire2x`` on commit 333a0e3, model
   on transistor block runs) gave a tree delay of 155.9 ps and a leaf edge of 36.0 ps,
   over the 30 ps that the leaf edge is held to at the nominal load. The far end of each
   150 µm segment then sets the edge, with an RC of about 110 ps at ss. The margins held
   (0.573 UI and 51.7 mV). Note 16.7 mends it with repeaters inside the segments.

16.6 Strobe bench through the tree
   The receiver and idle runs of the ``strobe`` bench loaded the divider with one DQ's
   clock inputs, so ph1 carried the three retiming flip-flops and no tree stood between
   the divider and the slicers. Its phase-spacing figure was therefore the divider's
   under an uneven load, and not the byte's. Both runs now drive ``phase_tree`` from the
   divider. DQ 0's four slicers, four capture flip-flops, three retiming flip-flops and
   the retiming inverter are placed on the leaf (``sck0`` to ``sck3``) as in the lane,
   and the other seven DQ are the tree's own replica clock inputs. DQ rests at VDDQ
   through 25 Ω and 200 fF. Vref reaches the slicers through 9.3 kΩ onto 500 fF, the
   DAC's output resistance at mid code at tt. The idle run gives each of its two
   receivers its own tree and DQ 0 loads.

   ``phase_error_ps`` is now taken at the leaf. The bench also prints the divider's own
   spacing as ``divider_phase_error_ps`` and the largest distance of a leaf high time
   from 250 ps as ``leaf_duty_error_ps``. ``rx_duty_error_ps`` is still taken at the
   receiver outputs, and ``rx_idle_edges`` still counts the receiver and divider
   outputs, as the row ``strobe_idle`` reads it.

   The bench was run on the schematic (transistors) by ``signoff sim signoff/huadq.toml
   strobe --corner C -j 2 --out DIR`` for tt, ss and ff, on commit ef158ab before and on
   commit f86a1f5 after. Its receiver-run figures are given in the following table, in
   ps. Before the change the spacing was taken at the divider outputs.

   .. list-table::
      :header-rows: 1

      * - Point
        - Phase spacing, before and after
        - Leaf duty, after
      * - tt -40 °C
        - 2.56, 0.05
        - 5.45
      * - tt 105 °C
        - 3.10, 0.08
        - 6.34
      * - ss -40 °C
        - 3.09, 0.02
        - 6.86
      * - ss 105 °C
        - 3.98, 0.01
        - 8.25
      * - ff -40 °C
        - 2.18, 0.08
        - 4.57
      * - ff 105 °C
        - 2.52, 0.10
        - 5.27

   The spacing error before came from ph1's three retiming flip-flops. Each phase now
   drives an equal tree root and the leaf loads are matched (note 16.3), so the spacing
   at the leaf is 0.1 ps or less at every point. Every leaf is high for 4.6 to 8.3 ps
   less than half the 2 GHz period. The divider's outputs are high for 236.8 to 242.4 ps
   at VDD/2, and the tree's four inverters give back 3.0 to 4.9 ps of it. No row reads
   the duty cycle of a phase. Every row of the bench was met at both temperatures of
   each corner before and after, and ``rx_idle_edges`` stayed 0.

16.7 Repeaters along the 150 µm segments
   With every wire load doubled the leaf edge at ss was 36.0 ps against its 30 ps (note
   16.5). Each 150 µm segment is 2.1 kΩ at ss and 52.8 fF at 0.3 fF, and its far end
   rose in 160 ps, so the group repeater started from a slow edge that the group and
   pair stages could not sharpen. Two repeaters of 32 fins a side now split each segment
   into three lengths of 50 µm, so each phase passes six inverters and the leaf keeps
   the divider's polarity. The group repeaters were widened to 48 fins a side and the
   pair repeaters to 48 and 64 fins, because the group and pair stages then set the
   edge.

   The sizes were chosen on a scratch copy of the strobe-path block deck of the model
   run at ss with doubled loads on commit ef158ab, run by ngspice alone with the tree
   changed (transistors). Its deciding rows are given in the following table. The far
   end is the rising 10 to 90% edge at the group repeater's input.

   .. list-table::
      :header-rows: 1

      * - Tree
        - Far end (ps)
        - Leaf edge, rise and fall (ps)
        - Tree delay (ps)
      * - before (no repeater in the segment, group 32, pair 32 and 40)
        - 160.6
        - 36.0, 35.4
        - 155.9
      * - repeaters every 50 µm, group 32, pair 32 and 40
        - 39.6
        - 32.9, 32.0
        - 131.3
      * - repeaters every 50 µm, group 48, pair 48 and 64 (taken)
        - 44.8
        - 24.6, 24.6
        - 123.4

   Side and segment repeaters of 24 fins left the leaf edge at 28.3 ps and the delay at
   133.5 ps with a group of 48 and a pair of 40 and 48, so they were kept at 32.

   The model bench was then run on the schematic (transistors, model on transistor block
   runs) by ``signoff sim signoff/huadq.toml model --corner C --at channel_loss_db=9.0
   [--at wire_cap=3e-16] -j 2`` on the tree of commit aed054f and on commit ef158ab for
   the figures before. Its figures are given in the following table.

   .. list-table::
      :header-rows: 1

      * - Corner, wire load
        - Tree delay, before and after (ps)
        - Leaf edge, before and after (ps)
        - Timing margin, before and after (UI)
        - Voltage margin, before and after (mV)
      * - ss, 0.3 fF
        - 155.9, 123.4
        - 36.0, 24.6
        - 0.601, 0.573
        - 51.0, 51.0
      * - ss, 0.15 fF
        - 96.4, 83.1
        - 22.8, 16.7
        - 0.573, 0.573
        - 41.2, 40.8
      * - tt, 0.15 fF
        - 75.2, 64.8
        - 16.5, 12.5
        - 0.583, 0.584
        - 51.3, 51.5
      * - ff, 0.15 fF
        - 58.8, 51.2
        - 12.6, 9.8
        - 0.571, 0.571
        - 44.2, 44.5

   Every run trained with no flag, and the phase spread between the leaf phases did not
   change. At ss with doubled loads the trained strobe code moved from 16 to 24 and the
   timing margin fell from 0.601 to 0.573 UI, the same margin as at the nominal load.
   The model runs at tt and ff with doubled loads gave a tree delay of 94.5 and 72.8 ps
   and a leaf edge of 18.2 and 13.8 ps.

   The lane at ss (``signoff sim signoff/huadq.toml lane --corner ss -j 2`` on commit
   aed054f, transistors) ran at both loads with no bit error, with a leaf edge of 24.6
   ps at 0.3 fF. The lane at tt (``signoff sim signoff/huadq.toml lane --corner tt --at
   wire_cap=1.5e-16 -j 1``, transistors) gave 0.493 pJ/bit on commit aed054f against
   0.490 pJ/bit on commit ef158ab. On a copy of commit aed054f with
   ``wide_phase_buffer`` applied, the model run at ss (``signoff sim signoff/huadq.toml
   model --corner ss --at channel_loss_db=9.0 -j 2``) gave a timing margin of 0.108 UI,
   so ``margin_time`` still catches it. ``make test`` on commit aed054f passed all 195
   tests.

   The project row ``phase_tree_edge_wire2x`` holds the lane's leaf edge at ss with
   every wire load doubled to 30 ps. It reads the lane's own block runs at that load, so
   it adds no run. The block tables and the wire-load table were rerun on this tree in
   note 16.8.

16.8 Tables rerun on the repeated tree
   ``make block-tables`` on commit 01e70e0 (transistor block runs) rewrote the committed
   tables of ``tests/cases/blocks`` with the tree of note 16.7. ``make train
   TRAIN_CORNER=C`` on them (model) gives tt code 54, 0.584 UI and 51.5 mV, ss code 52,
   0.573 UI and 40.8 mV with de-emphasis 2, and ff code 40, 0.571 UI and 44.5 mV, each
   in 2,624 to 2,630 word clocks with no flag. The ss window moved from code 15 to code
   52, because the longest coarse run changed with the tree's delay. On the new tables
   the logic bench case ``recentre_far_ss`` failed once, which note 18.6 mends. ``make
   wire-loads``, ``make crossed-corners`` and ``make drift`` were then run on the same
   tree (datasheet sections 10.1, 11 and 11.1).

17 Strobe path latency and capture windows
===========================================

The strobe delay code is written at the transmitter on a word clock edge and acts only
on strobe edges that enter the line after it. Each edge reaches the slicers after the
line, the channel's flight, the strobe receiver, the divider and the phase tree. The
link model and the loopback of the logic bench apply each code after that latency, and
the model looks for each capture edge in a window centred on its nominal place. The
sequencer's guard before the first checked word of a code (``DL_GUARD``) is 5 word
clocks, and the fine steps are checked over 32 words (note 17.6).

The latency at code 0 (L0) is the sum of the strobe lag (line at code 0 and split), the
time at which the step response built from the pulse table reaches half the swing
(flight included), the receiver and divider, and the tree delay. ph0 follows the rising
DQS_t edges. The summary's ``phase0_s`` is ph0's leaf edge folded into 4 UI of the
pulse frame, so L0 is ``phase0_s`` unfolded in steps of 2 UI to the first value above
the other three terms. The model prints L0 as ``strobe_latency_ps``. Its parts are given
in the following table, in ps, for the committed tables (``make block-tables`` on
commit 333a0e3, transistor block runs) and the ss tables of the 12 dB row (``signoff
sim signoff/huadq.toml model --corner ss --out build/runs/model_ss_clean`` on commit
88a1269).

.. list-table::
   :header-rows: 1

   * - Tables
     - Strobe lag
     - Step crossing
     - Receiver and divider
     - Tree
     - L0
     - At code 127
   * - tt, 9 dB
     - 405.3
     - 2687.0
     - 35.6
     - 75.2
     - 3203.1
     - 3555.6
   * - ss, 9 dB
     - 453.5
     - 2715.0
     - 54.4
     - 96.4
     - 3319.2
     - 3798.3
   * - ff, 9 dB
     - 371.3
     - 2668.0
     - 22.1
     - 58.8
     - 3120.3
     - 3385.7
   * - ss, 12 dB
     - 453.5
     - 3587.3
     - 32.8
     - 96.4
     - 4169.9
     - 4649.0

The receiver and divider share differs by 22 ps between the two ss rows, because the
half-swing crossing of the DQ step stands in for the receiver's switching point and the
12 dB edge is slower. Only the sum enters the model.

17.1 Delay codes applied at once
   The model applied ``dl_code`` at the slicers on the word clock edge that wrote it,
   and the loopback did the same, while in silicon the first strobe edge under a new
   code reaches the slicers 3.1 to 3.8 ns later on the 9 dB channel and up to 4.65 ns on
   the 12 dB channel. With the guard of 2 word clocks the first word booked to a code
   was therefore partly sliced under the code before it, which neither bench saw.

   The booking was measured on scratch copies of the model of commit 88a1269 (not
   committed) that invert one decision of DQ 0 after training and note the word clock on
   which ``word_error`` rises. At the ss tables a word reaches the checker 9.875 to
   11.75 ns after its slicers decide, and 11.875 to 13.75 ns at the other read position
   of the FIFO. The first word booked to a code, which also reads the 7 bits before it,
   decides at least (``DL_GUARD`` + 5) x 2 ns - 13.75 ns - 0.875 ns after the write. Its
   worst margin over the first strobe edge under the new code, over every code of a
   training at ss, is given in the following table.

   .. list-table::
      :header-rows: 1

      * - ``DL_GUARD``
        - Bound on the latency covered (ns)
        - Worst margin, FIFO read early (ns)
        - Worst margin, FIFO read late (ns)
      * - 2
        - -0.625
        - -1.54
        - -3.54
      * - 5
        - 5.375
        - 3.59
        - 1.59

   The model now keeps every code with the time it was written and places each phase
   edge with the code in force when its strobe edge entered the line. ``clk_rx`` and the
   strobe enable follow the same edges. In the loopback each ph3 edge takes the code in
   force ``strobe_latency_ps`` before its place at code 0, and the cases at ss set that
   latency from the ss tables. The knob ``strobe_latency_s`` (``--strobe-latency``)
   replaces L0.

   ``DL_GUARD`` of 5 covers 5.375 ns, 0.73 ns over the 4.65 ns of ss at code 127 on the
   12 dB channel with the FIFO read late. Each delay code then took 9 word clocks
   instead of 6, and the Icarus training bench (``bash tests/rtl/bench.sh train
   +expect_flags=0``, commit 88a1269) gave 2,051 word clocks. These figures are of
   commit 88a1269. Note 17.5 set the guard back to 2, and note 17.6 gives the present
   guard of 5 with its time-outs.

17.2 Trained codes before and after
   The model was run on the committed tables by ``make train TRAIN_CORNER=C`` (model,
   ``--noise-rms 0.002 --jitter-rms 1e-12 --seed 7 --dm auto``) on commit c49ea56
   (before) and 88a1269 (after). The figures are given in the following table. Later
   commits changed the tables and the training (notes 17.6 and 16.8).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - De-emphasis
        - 3, 3
        - 3, 3
        - 2, 3
      * - Delay code
        - 51, 50
        - 47, 47
        - 38, 37
      * - Timing margin (UI), worst DQ
        - 0.583 (1), 0.584 (4)
        - 0.598 (1), 0.563 (4)
        - 0.540 (7), 0.509 (4)
      * - Voltage margin (mV), worst DQ
        - 50.8 (3), 51.3 (3)
        - 52.4 (3), 52.4 (3)
        - 33.4 (3), 44.6 (3)

   The delay codes moved by at most one code, and the Vref codes by one or two codes on
   some DQ. At ff the de-emphasis changed from 2 to 3, which trades 0.031 UI for 11.2
   mV. At ss the timing margin fell by 0.035 UI at the same delay code, because DQ 4's
   Vref moved from 29 to 28. Training took 2,053 word clocks against 1,830 at every
   corner. No lane was run on the new codes.

17.3 Latency sweep and the four checked words
   The logic bench case ``strobe_latency_K_8`` trains on the ss tables with the knob set
   to K/8 word clock (K = 0 to 20) and compares the trained delay code with the centre
   of a reference window measured on the same link. There every code is set by the DL
   override at the trained Vrefs, held 24 word clocks and checked over 32 words, in
   which every slicer meets every bit of the PRBS-7 period. At commit 88a1269
   (``build/bin/logic_bench --tables tests/cases/blocks``, logic on the model) K = 3 to
   10 failed, with a trained code of 15 against a reference centre of 16.5 or 17. With
   ``DL_GUARD`` at 2 in a scratch build all 21 passed.

   The misses do not come from the latency. The sequencer checked each code over four
   words, in which each slicer meets only 16 of the 127 bits of PRBS-7, and the left
   edge of the ss window fails only on a few patterns. On the trained link at K = 4,
   codes 4, 5, 6 and 7 erred in 58, 27, 14 and 5% of 254 words and passed 7, 30, 57 and
   86% of the four-word checks within them, so a sweep finds that edge up to three codes
   early. With the guard at 2 the first booked word of each fine code was partly sliced
   under the failing code below it, which hid that leniency. Over 64 data phases
   (scratch builds), no guard from 2 to 8 held the trained code within one code of the
   reference centre at every phase. At the ss tables' latency 4 trainings missed with a
   guard of 2, 22 with 5 and 6 with 6, and at tt 34 missed with 5. The same leniency
   made ``vref_start_low_ss`` fail, because a four-word check passed one delay code at a
   start code where the noiseless eye is closed. The fine sweep over a whole PRBS-7
   period of note 17.6 removed the cause.

17.4 Capture window of slicer 0
   The model looked for slicer s's capture edge ph(s+2) after ``retime - 3.5 UI``, so
   slicer 0's edge, 3 UI before the retiming edge, sat half a UI inside its window (61.6
   ps at ss). With ph1 and ph3 more than that late against ph2 the model took the next
   cycle's ph2 edge, slicer 0 gave the next nibble's bit, and training ended with a
   strobe time-out, while the retiming flip-flop still takes the earlier capture up to
   about 150 ps. Each capture edge is now the last ph(s+2) edge at or before ``retime -
   (1 - s) UI``, which while the code stands still is the one edge in ``(retime - (5 -
   s) UI, retime - (1 - s) UI]``, 2 UI from either end.

   The case ``capture_timing_odd_late`` (``bash model/link/tests.sh
   capture_timing_odd_late``) moves ph1 and ph3, with slicers 1 and 3, 70 ps late on the
   staircase tables. On commit 88a1269 it trains with no flag and no word error, with
   the decisions 5.252, 3.680, 3.268 and 1.688 UI before the retiming edge, in slicer
   order. With the old window in a scratch build the same case ended with
   ``train_flags`` 2, 429 word errors and slicer 0 at 1.252 UI before the edge.

17.5 Guard kept at 2 word clocks
   This note describes the guard of commit 8288d88, which note 17.6 replaced. With the
   guard at 5 (commit 88a1269) nine cases of the logic bench failed, eight latency
   points (note 17.3) and ``vref_start_low_ss``. Scratch builds of the merged tree
   (commit b0bca1c with the changes of the following table, ``build/bin/logic_bench
   --tables tests/cases/blocks``, logic on the model) decided the fix.

   .. list-table::
      :header-rows: 1

      * - Guard
        - Fine check (words)
        - Coarse window
        - Failing cases
        - Training clocks
      * - 5
        - 4
        - any run
        - 9 (latency 3/8 to 10/8, ``vref_start_low_ss``)
        - 2,059
      * - 5
        - 32
        - at least 2 codes
        - 1 (``recentre_drift_ss``, 0.236 UI after the command)
        - 2,395
      * - 2
        - 4
        - any run
        - 1 (``vref_start_low_ss``, no retry)
        - 1,837
      * - 2
        - 4
        - at least 2 codes
        - 0
        - 1,837

   A passing run of one coarse code no longer counts as a window, so
   ``vref_start_low_ss`` retries again. The 32-word fine check passed every latency
   point, but it needed a strobe time-out of about 560 word clocks, over the 4,096 that
   the time-outs may sum to with the ZQ time-out of 512 a step, and it left the
   re-centre case under 0.25 UI. The guard therefore stayed at 2. ``signoff sim
   signoff/huadq.toml lane --corner C`` on commit 8288d88 (transistors at the model's
   codes) met every row, but put the trained instant 0.093, 0.089 and 0.030 UI from the
   lane's eye centre at tt, ss and ff, against 0.069, 0.047 and 0.062 before the model
   applied the latency. That offset is what the guard of note 17.6 removes.

17.6 Guard of 5 and the long fine checks
   With the guard at 5 the four-word check found the ragged edges of the windows (note
   17.3), so the fine steps must check a whole PRBS-7 period at each slicer. The logic
   bench (``build/bin/logic_bench --tables tests/cases/blocks``, logic on the model) was
   run on scratch builds of commit 16b9c7f with the changes of the following table, each
   row adding to the one above. The failing case ``recentre_drift_ss`` needs 0.25 UI at
   the trained Vrefs after the command, and its margin depends only on them.

   .. list-table::
      :header-rows: 1

      * - Change
        - Failing cases
        - Cause
      * - Guard 5, the 3 fine codes outside each coarse end checked over 32 words
        - ``recentre_drift_ss`` (0.236 UI)
        - DQ 1's Vref 2 codes above its best, the four-word Vref sweep
      * - Vref swept every fourth code, then 3 codes outside each end over 32 words
        - ``recentre_drift_ss`` (0.221 UI), ``dac_settling``
        - a coarse end passed by four words but failing the long check is taken as the
          edge
      * - The coarse end codes rechecked over 32 words, the edge one code inside when
          one fails
        - ``dac_settling`` (DQ 4's Vref 29 against 28 with an instant DAC)
        - a four-code Vref step settled 0.05 code short of a one-code step
      * - The coarse Vref steps wait DAC_WAIT[4:0] and half as long again
        - ``recentre_drift_ss`` (0.236 UI)
        - DQ 3's coarse run 16 to 40 against the long check's 21 to 38, so its edges
          lay 5 and 2 codes inside the coarse ends
      * - Each DQ walks eight Vref codes at each end, 3 outside to 4 inside, and takes
          the first to pass from outside
        - none
        -

   The last row was kept. The fine strobe steps check the coarse end codes and the 3
   outside them, and the Vref steps walk 8 codes at each end of each DQ's coarse run,
   all over 32 words. The ZQ step's time-out fell from 512 to 256 word clocks (a step
   takes 49), so the time-outs sum to 4,040 word clocks: 2 x 256 (ZQ) + 64 + 4 x 352
   (coarse strobe sweeps) + 2 x 336 (fine) + 1,184 (Vref) + 200. Each covers DAC_WAIT up
   to 31 and 13, RX_LATENCY up to 15 and a slew over the whole line (note 18.5). The
   guard covers 5.375 ns, 0.73 ns over the 4.65 ns of ss at code 127 on the 12 dB
   channel with the FIFO read late (note 17.1).

   On commit bd8d31f the logic bench passed all 113 cases, with 2,630 word clocks of
   training at tt, and ``make test`` passed 195 tests on the same change over commit
   6e87de2. ``signoff sim signoff/huadq.toml lane --corner C`` on the same commit
   (transistors at the model's codes) met every row at tt, ss and ff, with the trained
   instant 0.047, 0.004 and 0.014 UI from the lane's eye centre, against 0.093, 0.089
   and 0.030 UI with the guard at 2. ``delay_guard`` left ``signoff/pending``.

18 Drift and the re-centre command
==================================

Only the strobe passes the delay line, the receiver, the divider and the phase tree, so
the trained point moves against the data with temperature. The model bench was run at
both temperature ends of ss and ff by ``make drift-runs`` (``signoff sim
signoff/huadq.toml model --corner C --at temp=T --at channel_loss_db=9.0 -j 1 --out
build/drift/C_END``, transistor block runs, commit fa28dbd), and ``make drift`` (model,
commit 7888300) trained the link on one end's tables, swapped in the other end's with
``Link::set_tables`` and issued the re-centre command (CONTROL bit 2). The command reruns
the strobe sweep of training at the trained Vrefs, takes the coarse run nearest the old
code and keeps the slip and word delay. Its figures are in datasheet section 10.1 and
``doc/drift.rst``.

18.1 No operating point at ss -40 °C
   The first drift run at ss -40 °C (commit a9d3014) stopped in the DQ DC state of a
   long run of zeros (``blk_dq_zeros``). Gmin and source stepping failed, and the
   operating point ended with a time step too small at node ``xdrv.mainb``. Nodes
   between off devices float at -40 °C, which note 8.3 met with main high at ff. Both
   states now take the 1 Gohm shunts of the transient that starts from them. At ss 105
   °C and ff -40 °C the runs of commit fa28dbd then gave the codes and margins of the
   committed tables, with ``low_v`` lower by under 0.4 uV.

18.2 Longest window after a swing
   Trained on its own tables, ss at -40 °C chose code 27 and at 105 °C code 47. After
   the swing from 105 to -40 °C the strobe samples 60.7 ps earlier against the data, and
   the command moved the code from 47 to 65, while the window at code 27 lies one UI
   away. A command that took the longest run, as training does, could take that window,
   and every word would then be one bit off the kept slip. The command's coarse sweep
   takes the run nearest the old code instead (``nearest_run``), which is right while
   the strobe has moved by less than half a UI (62.5 ps). These figures are of commit
   7888300.

   After the model applied the strobe path's latency (note 17), ss training at 105 °C
   took the window at code 81, one UI later, and ``make drift`` at commit 8288d88 (model
   on the transistor block runs of commit fa28dbd) failed there. Down to -40 °C the
   strobe moves 77.1 ps against the data, so the nearest run was the one a UI away. The
   drift grows with the code, because the line's delay a code changes with temperature.
   The command took code 66 with no flag, and ``framing_shift`` gave -1 bit. The command
   now checks the framing and aligns again when the words have moved (note 18.6).

18.3 Checker blind to a slipped word
   ``huadq_drift`` on the trapezoid tables with the strobe moved 0.68 UI (the test
   ``drift_run_far``) re-centred with no flag and counted no word error after the
   command, although the window taken was the one a UI away. The self-synchronising
   PRBS-7 checker accepts a stream slipped by a bit. The model now compares the bits
   that each slicer decides before the swing and after the command, edge for edge
   (``framing_shift``), which gave 1 bit there and 0 in the four runs of ``make drift``.
   The logic checks the framing itself since note 18.6, and the model adds the change of
   slip and word delay to ``framing_shift`` to give the shift of the delivered words
   (``word_shift_bits``).

18.4 Divider state of the block tables
   Each block run starts the divider afresh, so the tables of two temperatures can hold
   its two states, every phase two UI apart. A trial build that swapped such tables in
   as read moved every word by two bits against the kept slip (``framing_shift`` of -2
   with the test tables ``drift_hot_turned``). ``set_tables`` now takes the new phases
   and instants to within one UI of the running ones by steps of two UI, as silicon
   keeps its divider state through a swing.

18.5 Nibble slip in the command's sweeps
   With the framing check of note 18.6 in a scratch build of commit 16b9c7f, the command
   of ``recentre_drift_ss`` found every DQ's word 4 bits off the sent word, even with
   the strobe not moved at all. The command's sweeps jump the delay code from the
   trained code to 0 and from the last coarse code, 124, down to the fine codes, which
   moves the strobe edges by up to 3 UI at once. A line whose delay falls by more than a
   UI skips strobe edges, so the divider and the FIFO's nibble count lose their place.
   Training never saw it, because its alignment comes after the sweeps. The sequencer
   now moves ``dl_code`` by at most 8 codes (about 30 ps) a word clock toward the code
   it sets, and a sweep's guard starts when the code has arrived. On commit bd8d31f the
   command keeps the framing, and ``recentre_drift_ss`` passes in 672 word clocks.

18.6 Framing check of the command
   After its sweeps the command waits 24 word clocks and then compares each DQ's slipped
   word with the sent word at that DQ's trained latency for 16 word clocks, on the
   comparators of the alignment search. A first build ran the alignment of training when
   any DQ differed. The logic bench case ``recentre_far_ss`` moves the strobe 80 ps at
   ss, past half a UI. On the tables of commit 01e70e0 (note 16.8) the command took the
   window a UI away, aligned again, and the delivered words moved by 16 bits, because
   the equalised word latency grew by one word. Kept at the common latency of training,
   the alignment could not fit one DQ's word delay and ended with ``align_timeout``.

   When the framing misses, the command now sweeps again for the passing run nearest the
   old code mirrored about the window it took. A strobe moved by d past half a UI took
   the window that lies UI - d before the old code, and the old window lies d beyond it,
   so the mirrored code is nearer the old window while d is under about three quarters
   of a UI. The framing is then checked again, and only when it misses again are the
   words aligned anew, at the common latency of training, with ``align_timeout`` if a
   DQ's word delay cannot make it up.

   On commit 625981d the case passes with the strobe moved 80, 100 and 110 ps (scratch
   builds for the last two) on the tables of commit 01e70e0 and on those before, with
   the delivered words unmoved (``bash model/link/tests.sh delivered_known``). The model
   test ``drift_run_far`` (0.68 UI) took the old window back at code 21 with the
   alignment kept, in 1,357 word clocks against 672 for a command within half a UI.
   ``make drift`` on commit 34242d7 (model on transistor block runs of the same commit,
   with the repeated tree of note 16.7) trained ss at -40 °C on code 70, and at 105 °C
   the strobe had moved 72.6 ps against the data. The command found the words moved,
   swept again about the mirrored code and took the old window back with the alignment
   kept, in 1,350 word clocks. Every way ended with no flag, the words framed as trained
   and 0.554 to 0.571 UI after the command. ``recentre_framing`` left
   ``signoff/pending``.

18.7 Re-centre at a range end
   At ss a slice trained near the top of the line and then cooled needs its new centre
   past code 127. The logic bench case ``recentre_top_cooled_ss`` moves the strobe of
   the ss tables 44 ps later, so that training takes the window at code 106 (a coarse
   run of 5 codes in the window at 98 to 116, against 4 in those at 33 to 51 and 66 to
   83), and then 65.7 ps earlier, the
   delay line's own move on cooling (48 ps at code 47, in proportion to the line's
   delay at code 106). The old window is then cut at code 127. With the logic of commit
   47f4e09 the command swept, took the whole window one UI earlier, found the words
   moved, swept again about the mirrored code and took the cut run. Its fine edges gave
   code 121, 0.91 UI from the centre of any whole window, and the framing check passed,
   because the cut run is the old window, so the command ended with no flag. Warmed at
   the bottom of the line (``recentre_bottom_warmed_ss``, trained at code 19 and moved
   39.9 ps later), it took the run cut at code 0 and ended on code 9 with no flag.

   The command's ``nearest_run`` had neither of training's guards. A run closed by the
   last code of the sweep or starting at code 0 counted, and so did a run of one coarse
   code. Now a run counts only when a failing coarse code lies on both sides of it and
   it holds more than one coarse code. A cut old window sends the command to the whole
   window one UI away, the framing check misses, the mirrored sweep finds the same
   window, and the words are aligned anew at the common latency of training. A sweep
   with no run that counts restores the old code with ``strobe_timeout``. The restored
   code reaches the line at 8 codes a word clock, after ``train_done`` has risen.

   The case ``recentre_no_window_ss`` (a line of 1.2 UI, trained at code 59 and moved
   49.4 ps earlier) showed the training's own guard to be incomplete. Fresh training on
   the moved tables ended with no flag at code 64, which fails at the trained Vrefs. Its
   coarse sweep passed code 64 alone at the ragged edge of the window at 71 to 127, and
   a bounded run of one coarse code was taken before the longer cut run. Training now
   takes its bounded run only when it holds more than one coarse code, and the case
   ``window_short_ss`` trains that line with the strobe moved from -120 to +120 ps in
   steps of 8 ps. With the logic of commit 47f4e09 the case failed first at -56 ps with
   ``vref_timeout``, and a scratch sweep in steps of 2 ps ended at -66, -48 and +72 ps
   on the failing codes 80, 64 and 76 with no flag, where the new logic has none. Every
   other case passes as before, and over 63 strobe moves of the ss tables from -124 to
   +124 ps training took the same delay code, flags and word clocks before and after.

   The deciding runs were ``build/bin/logic_bench --tables tests/cases/blocks --case
   NAME`` on commit aafb179 (logic on the model) and on the same bench with the logic of
   commit 47f4e09. The line's move at code 47 was also set to 64 and 80 ps in scratch
   builds, because the whole strobe path moves more than the line (63.9 ps against the
   data at code 52 in ``doc/drift.rst``). The rows are given in the following table.
   The timing margin is the width of the 1e-12 window through the point (review L23),
   which is 0.295 UI in every row with no flag but one, so the code's distance from the
   centre of the nearest whole window tells the rows apart.

   .. list-table::
      :header-rows: 1

      * - Case
        - Move at code 47 (ps)
        - Trained code, move (ps)
        - Code after the command, commit 47f4e09
        - Code after the command, commit aafb179
        - Fresh training
      * - ``recentre_top_cooled_ss``
        - 48
        - 106, -65.7
        - 121, 0.912 UI off, 1,343 clocks
        - 91, 0.015 UI off, 1,510 clocks
        - 25, 0.017 UI off
      * - ``recentre_top_cooled_ss``
        - 64
        - 106, -87.7
        - 124, 0.835 UI off, timing margin 0
        - 97, 0.001 UI off, 1,509 clocks
        - 31, 0.021 UI off
      * - ``recentre_top_cooled_ss``
        - 80
        - 106, -109.6
        - 103, 0.000 UI off, 1,507 clocks
        - 103, 0.000 UI off, 1,507 clocks
        - 37, 0.018 UI off
      * - ``recentre_bottom_warmed_ss``
        - 48
        - 19, +39.9
        - 9, 0.993 UI off, 674 clocks
        - 43, 0.000 UI off, 1,505 clocks
        - 42, 0.031 UI off
      * - ``recentre_bottom_warmed_ss``
        - 64
        - 19, +53.2
        - 7, 0.930 UI off, 674 clocks
        - 39, 0.002 UI off, 1,504 clocks
        - 39, 0.002 UI off
      * - ``recentre_bottom_warmed_ss``
        - 80
        - 19, +66.5
        - 5, 0.884 UI off, 1,347 clocks
        - 35, 0.020 UI off, 1,506 clocks
        - 35, 0.020 UI off
      * - ``recentre_no_window_ss``
        - 48
        - 59, -49.4
        - 98, no flag
        - 59 kept, ``strobe_timeout`` in 320 clocks
        - 64 (failing) before, 99 after
      * - ``recentre_no_window_ss``
        - 64
        - 59, -65.8
        - 106, no flag
        - 59 kept, ``strobe_timeout`` in 320 clocks
        - 80 before, 19 after
      * - ``recentre_no_window_ss``
        - 80
        - 59, -82.3
        - 113, no flag
        - 59 kept, ``strobe_timeout`` in 320 clocks
        - 26

   The whole bench passes on commit aafb179, 117 cases with the figures unchanged
   (2,630 word clocks of training at tt, 2,948 with a retry, 2,633 with two windows and
   671 for ``recentre_drift_ss``), and so do ``make test``'s runs of it at seeds 11 and
   12. ``bash tests/rtl/synth.sh`` maps the logic to 15,667 cells against 15,678 before.
