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
simulates about 195 UI of the transistor lane. The figures below are from ``signoff
sim signoff/huadq.toml BENCH --corner tt -j 1`` on schematic netlists, on a machine
that other runs loaded to an average of 9 to 13 on its 8 cores. CPU seconds of the same
decks differ by up to 12% between such runs, and the committed tt block tables record
463 s for the block runs that cost 566 to 632 s here.

13.1 Where the CPU goes
   The model and lane benches of commit f8208b8 at tt (9 dB, 0.15 fF) spent their CPU
   as given in the following table. The block runs are the same in both benches and
   were run one at a time.

   .. list-table::
      :header-rows: 1

      * - Step
        - model (CPU s)
        - lane (CPU s)
      * - ZQ comparator trips
        - 23.8
        - 23.9
      * - ZQ replica sweeps, pull-up and pull-down
        - 112.8
        - 113.6
      * - DQ operating points and pulse run
        - 141.5
        - 142.5
      * - Vref DAC levels and three steps
        - 53.2
        - 51.3
      * - Delay line, 9 codes
        - 138.7
        - 136.7
      * - Slicer trips and apertures
        - 125.7
        - 129.8
      * - Strobe receiver and phases
        - 35.3
        - 34.5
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

   ngspice gave the lane transient 1350.8 s of analysis time, which it counts as wall
   time, so the transient costs about 6.8 CPU s a simulated UI under this load. The
   driver bench of the same commit, with ``bench_cpu_s`` added, cost 184.8, 154.9 and
   159.7 CPU s at tt and -40, 25 and 105 °C, in 8.5 minutes of wall time for the three.
   The strobe bench at tt and 105 °C (commit 91b6b5a, ``--at temp=105``) cost 995.7
   CPU s in 1009 s. Its 128 delay line runs, one code each, took 846 s of it (6.5 s a
   code), the receiver and divider run 22 s, the idle run 64 s and the latch sweep 77 s.

13.2 Block runs side by side
   The block runs now go to three workers, one ngspice each, and each job writes to
   its own folder under the run (``blk_dq``, ``blk_dac`` and so on). The ZQ sweeps and
   the pulse run form the longest chain, so the comparator, the DAC and the delay line
   run beside them, and the slicer and strobe runs start once the pulse, the DAC and
   the delay line are done. Every deck is the one the serial runs wrote. Each run's
   CPU is read from its own ``wait4``, so the per-step figures of the summary stay
   per step.
   In ``signoff sim signoff/huadq.toml model --corner tt --at channel_loss_db=9.0 -j 1``
   at commit 5015216 the six tables were byte for byte those of the serial run, the
   summary differed only in its CPU entries, and every model figure was equal. The
   block runs took 348 s of wall time for 566 CPU s, against 655 s for 631 CPU s one
   at a time, and the whole point 352 s against 655 s. In a lane run at 0.3 fF the
   block runs took 358 s of wall time for 565 CPU s.

13.3 Lane lead-in
   The compared window of the lane opened 32 UI after the first bit's arrival. Its
   length was set by what must settle before the window, which was read from the
   waveform of the tt lane of 13.1 by the bench's own eye, bit compare and energy tools
   with the window moved to earlier starts, 132 UI long each time. The window at 32 UI
   gave exactly the bench's figures.

   .. list-table::
      :header-rows: 1

      * - Lead (UI)
        - Eye height (mV)
        - Eye width (UI)
        - Model height error (%)
        - Model width error (%)
        - Energy (pJ/bit)
        - Phase 2 instant (UI)
        - Largest Vref error (mV)
      * - 8
        - 90.10
        - 0.8867
        - 7.95
        - 4.41
        - 0.4736
        - 0.7285
        - 3.15
      * - 12
        - 90.10
        - 0.8867
        - 7.95
        - 4.41
        - 0.4743
        - 0.7273
        - 2.82
      * - 16
        - 96.88
        - 0.9297
        - 0.41
        - 0.42
        - 0.4716
        - 0.7270
        - 2.55
      * - 20
        - 97.32
        - 0.9297
        - 0.06
        - 0.42
        - 0.4706
        - 0.7269
        - 2.28
      * - 24
        - 97.32
        - 0.9297
        - 0.06
        - 0.42
        - 0.4686
        - 0.7268
        - 2.05
      * - 32
        - 97.32
        - 0.9297
        - 0.06
        - 0.42
        - 0.4682
        - 0.7265
        - 1.66

   Every window had no bit error in 132 bits. The eye is closed by the channel's
   start-up waves, which come back at twice the flight time (2.55 ns), until 20 UI. The
   strobe receiver's coupling and the divider have settled by 16 UI, where the four
   phase instants are within 0.0005 UI of those at 32 UI. The energy moves by up to
   0.5% with the bits that the window holds. The Vref DAC is slowest: its node starts
   about 7 mV low and recovers with the DAC's time constant (5.7 ns at tt), so it is
   2.3 mV low at 20 UI and 1.7 mV at 32 UI, and no lead-in of this length settles it.
   The lane's lead-in is now 24 UI, 0.5 ns past the last change of the eye, which takes 8 of
   195.4 simulated UI away.
   The same reading of the ss lane (commit f8208b8, ``signoff sim signoff/huadq.toml
   lane --corner ss --at wire_cap=1.5e-16 -j 1``) showed the eye settled by 16 UI. At
   24 UI the eye height, eye width and both model errors equal those at 32 UI (96.61
   mV, 0.9180 UI, 1.81% and 0%), the four phase instants lie within 0.0001 UI of them,
   no bit fails, and Vref is at most 2.5 mV low against 2.2 mV. The ff corner and the
   doubled wire loads were not read.

   The lane bench before (commit f8208b8, ``signoff sim signoff/huadq.toml lane
   --corner tt -j 1``) and after (lead-in of 24 UI with the block runs of 13.2, ``signoff
   sim signoff/huadq.toml lane --corner tt --at wire_cap=1.5e-16 -j 1``) gave the figures
   in the following table. Every figure that a row reads is equal within 0.005 mV,
   0.0002 UI and 0.005 percentage points, but the energy, which is 0.9% higher
   because the shorter run takes other time steps through the switching currents that
   the energy sums.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - ``bit_errors`` in ``bits_checked``
        - 0 in 132
        - 0 in 132
      * - ``eye_height_mv``
        - 97.3245
        - 97.3208
      * - ``eye_width_ui``
        - 0.929688
        - 0.929688
      * - ``energy_pj_per_bit``
        - 0.468237
        - 0.472372
      * - ``model_height_error_pct``
        - 0.0567
        - 0.0529
      * - ``model_width_error_pct``
        - 0.4202
        - 0.4202
      * - ``model_phase_error_ui``
        - 0.05598
        - 0.05613
      * - Simulated UI (``sim_ui``)
        - 195.4
        - 187.4
      * - Block runs, CPU s and wall s
        - 632.1 and about 650
        - 581.5 and 356.5
      * - Whole bench, CPU s (``bench_cpu_s``)
        - 1958.2
        - 1912.3
      * - Wall time of the run
        - 2006 s
        - 1714 s

   The load rose between the two runs (the lane transient took 6.8 and then 7.1 CPU s
   a UI), so the 8 UI saved, about 54 CPU s, is hidden in the spread of the CPU figures.
   The codes, the training clocks and the model's eye are unchanged. ``latency_bits``
   and ``first_bit_time_s``, which no row reads, move with the window.

13.4 Points that no row reads
   Every point that CI runs is read by a row: the lane at every corner and at 0.3 fF by
   ``lane_errors``, ``lane_errors_wire2x`` and the three comparison rows, the model at
   12 dB by ``ber_12db`` at every corner, the driver at three temperatures by the
   impedance, swing and de-emphasis rows, and the strobe at both temperature ends by
   ``strobe_reversals``, ``strobe_idle`` and ``strobe_latch_hold``. Within the benches,
   the strobe receiver run gives only the phase and duty-cycle errors, which the
   datasheet's strobe table uses, and every block table feeds the model. The delay
   line run stops 1.4 UI after the last edge it measures at ss, so a shorter stop
   would save little. No point or analysis was removed.

13.5 Estimate of a whole CI
   The estimate takes each run's CPU, divides the sum by the 8 cores, and adds the
   build, the tests and the faults. The 35 minute clean-clone CI of about 190 CPU
   minutes in the plan then leaves about 11 minutes for the build, the tests, the
   faults and the packing of runs onto cores. The flow adds 12 minutes on all 8 cores
   among the rows (96 CPU minutes) and 12 more alone for the layout fault after the
   rows. The following table gives the estimate from the plan's per-run figures,
   measured on a quiet machine, and from those of 13.1.

   .. list-table::
      :header-rows: 1

      * - Runs (CPU minutes each)
        - Quiet machine
        - Loaded machine, 13.1
      * - 6 lane
        - 17.5
        - 32.6
      * - 6 model
        - 4.8
        - 10.6
      * - 6 strobe points
        - 7.5
        - 16.6
      * - 9 driver points
        - 1.3
        - 2.8
      * - Benches in all, before
        - 191
        - 385
      * - Benches in all, after (lead-in of 24 UI)
        - 189
        - 380
      * - CI wall time with both flows, after
        - 59 minutes
        - 83 minutes

   Only the shorter lead-in removes CPU, about 0.4 CPU minutes a lane run on a quiet machine and
   0.9 under load, and the estimate moves by under a minute. The block runs side by side shorten each model and lane run by
   about 5 minutes of wall time, which matters only at the end of CI, when the last
   lanes run on otherwise idle cores. CI therefore meets its 60 minutes with both flows
   on a quiet machine only, by about a minute, and stays well inside the 120 minute
   limit under load. The aim of 30 minutes needs the lane's device count cut, as the
   trial with legs merged by a multiplier (258 against 464 CPU s for the first 4 ns at
   tt) promises, fewer ngspice runs in the strobe bench's delay sweep, whose 128 runs
   of one code each take most of its CPU, and the layout fault caught by a short
   command on the flow's early stages in place of a second whole flow.

13.6 Edits reach a running bench
   ``signoff sim`` starts the bench command afresh for each point, so a point that
   starts after an edit to ``bench/`` runs the edited code. The 12 dB model point and
   the 0.3 fF lane point of the runs in 13.1 started after the block runner was
   changed, so only the first point of each run is the serial reference. Measure with
   a frozen copy of the tree when the sources are being edited.

13.7 CPU under load and the bound of CI
   The CPU time of a run grows only a little with the load of the machine. The same
   runs at load averages of 2 to 8 and in the full CI run of commit 4d8dd51 cost
   156 and 181 CPU s for the driver point at tt and 25 °C (``signoff sim
   signoff/huadq.toml driver --corner tt --at temp=25 -j 1`` at commit fbd286f), 991 and
   1037 CPU s for the strobe point at ff and -40 °C (note 13.8). The 1.3 CPU minutes a
   driver point of the CI run of commit f8208b8 and the quiet column of 13.5 were not
   ``bench_cpu_s`` figures, because the benches did not print their CPU before commit
   5015216, so the factor of about 2 between them and the loaded runs is not borne out. The CPU minutes of a whole CI run are therefore
   close to the work itself, and runs put side by side gain nothing once the 8
   processors are full.

   The clean-clone CI run of commit 4d8dd51 (``make ci-time``) took 78 minutes of wall
   time and 532 CPU minutes, and ended SIGNOFF PASS. Its CPU is given by bench in the
   following table.

   .. list-table::
      :header-rows: 1

      * - Part
        - Runs
        - CPU minutes
        - Dispatched (minute of the sign-off)
      * - lane
        - 6
        - 201.6
        - 4.4 to 23.9
      * - strobe
        - 6
        - 108.9
        - 3.5 to 4.3
      * - flow
        - 1
        - 107.2
        - 38.7
      * - model
        - 6
        - 57.8
        - 24.6 to 38.2
      * - driver
        - 9
        - 29.6
        - 0 to 3.4
      * - build, tests, logic bench, faults and the flow's own timing
        -
        - about 27
        -

   The benches alone fill the 8 processors for 63 minutes, so CI can't end within 60
   minutes with this work, however the runs are packed. The sign-off starts its runs in
   the order of the rows, so the flow starts only when the last model run has started,
   and the fast lanes start when the strobe points end. The runs of the following table
   were tried to cut the work itself.

   .. list-table::
      :header-rows: 1

      * - Trial
        - Result
      * - Lane transient at tt from the deck of the 9bfecdb run, 6 ns, step limit 4 and
          8 ps against 3 ps, also with ``rshunt=1e9``
        - stopped with "timestep too small" at 0.22 and 0.04 ns
      * - Lane transient at ff, step limit 2.5 and 3 ps against 2 ps, also with a
          supply ramp of 150 ps, ``rshunt``, ``gear``, ``gmin=1e-11`` or ``itl4=50``
        - every run stopped with "timestep too small" between 0.08 and 0.34 ns
      * - Strobe delay runs at ss 105 °C, step limit 5 ps against 2 ps
        - delays 2.0 to 6.7 ps longer (code 0 at 236.8 ps against 230.1), too coarse
          for a 5 ps step limit; at 10 ps the crossings were lost
      * - Router settings (note 15.11)
        - the router's CPU 11 minutes lower, now in ``flow/config.mk``
      * - ``make test`` beside the sign-off in ``.ci/run``
        - the tests ended within the first 10 minutes of the sign-off, which saves their
          7 minutes of wall time
      * - Strobe delay runs at ss 105 °C and ff -40 °C, step limits of 0.5 to 4 ps and
          reltol 1e-3 and 1e-4 (note 13.8)
        - no setting cheaper than 2 ps keeps the delays and steps of a 1 ps reference
      * - Strobe delay sweep in three workers (note 13.8)
        - the same table in half the wall time of a point and the same CPU, so the lane
          runs queued behind the strobe points start sooner
      * - Lane transient tolerances (note 13.9)
        - at most a sixth fewer Newton iterations, about 3 minutes of CI, with a node
          tolerance of 1 mV; not kept
      * - Block tables of the model runs at 9 dB taken from the lane runs of the same
          corner, which are equal byte for byte
        - about 25 CPU minutes, but a bench run would then take another run's results,
          and every bench run must start from the sources; not built into the tree

   A lane run simulates 187 UI of 2,090 transistors, and ngspice counts about 80% of
   its CPU as the loading of the devices into the matrix. A strobe point runs 128
   delay-line transients of about 1 ns at a 2 ps step. CI within 60 minutes needs about
   a fifth of the benches' work removed: fewer transistors or simulated UI in the lane,
   or fewer delay-line transients in the strobe bench. Neither was done, because the
   lane's devices are the design's own and the strobe rows judge every code, so the
   bound stays open in ``signoff/pending``.

   The clean-clone CI run of commit 8625400 (``make ci-time``), with the phase tree, the
   drawn-capacitor delay unit and the strobe sweep in three workers, took 73 minutes of
   wall time and 489 CPU minutes and ended SIGNOFF PASS. The strobe points took 88.8 CPU
   minutes and at most 15.2 minutes each, so the lanes started sooner, the lanes 198.8,
   the model 60.1, the driver 23.1 and the flow 89.2 (from its stage logs, 23.4 minutes
   at the end, beside the last lanes). The sign-off took 65.4 minutes and the faults 6.5.

13.8 Step limit of the delay sweep
   The delay sweep of the ``strobe`` bench runs each of its 128 codes as one transient
   of ``bench/strobe_delay.sp`` at a step limit of 2 ps and ``reltol=1e-4``. A trial
   looked for a coarser setting that keeps every delay within 0.25 ps and every step
   within 0.15 ps of a 1 ps reference at ss 105 °C and ff -40 °C. Codes 0, 1, 63, 64,
   126 and 127 were run one at a time with ``ngspice -b`` on copies of the deck, from
   copies of the run folders of ``signoff sim signoff/huadq.toml strobe --corner ss --at
   temp=105 -j 1`` and ``signoff sim signoff/huadq.toml strobe --corner ff --at temp=-40
   -j 1`` at commit fbd286f (transistors, schematic netlists). Each run took the stop
   time that the bench derives from the code before, with that code's delay from the
   tables of the CI run of commit 4d8dd51 (2 ns for code 0). Its delay is the mean of
   the rising and falling delay from ``pulse_delays`` of ``bench/strobe.py``, as the
   bench takes it. The step limit was set in the copy's own ``.param max_step`` line, because
   that line comes after the include of ``strobe_delay.param`` and overrides a value
   given there. Other runs loaded the machine to an average of 2 to 8 on its 8 cores.

   The following table gives the results at ss 105 °C. Delay off and step off are the
   largest distances from the row at 1 ps and 1e-4, and the CPU is that of the six runs
   together.

   .. list-table::
      :header-rows: 1

      * - Step limit (ps)
        - reltol
        - Code 0 (ps)
        - Code 1 (ps)
        - Code 63 (ps)
        - Code 64 (ps)
        - Code 126 (ps)
        - Code 127 (ps)
        - Step 0 to 1 (ps)
        - Step 63 to 64 (ps)
        - Step 126 to 127 (ps)
        - Delay off (ps)
        - Step off (ps)
        - CPU (s)
      * - 0.5
        - 1e-4
        - 228.74
        - 232.05
        - 462.60
        - 466.44
        - 705.74
        - 709.60
        - 3.317
        - 3.839
        - 3.860
        - 0.28
        - 0.005
        - 100.4
      * - 1
        - 1e-4
        - 229.02
        - 232.33
        - 462.72
        - 466.56
        - 705.83
        - 709.69
        - 3.317
        - 3.839
        - 3.855
        - 0.00
        - 0.000
        - 71.5
      * - 1
        - 1e-3
        - 229.02
        - 232.33
        - 462.72
        - 466.56
        - 705.83
        - 709.69
        - 3.317
        - 3.839
        - 3.855
        - 0.00
        - 0.000
        - 74.3
      * - 2
        - 1e-4
        - 230.12
        - 233.45
        - 463.21
        - 467.06
        - 706.18
        - 710.05
        - 3.334
        - 3.847
        - 3.866
        - 1.12
        - 0.016
        - 42.9
      * - 2
        - 1e-3
        - 230.11
        - 233.45
        - 463.21
        - 467.06
        - 706.18
        - 710.05
        - 3.334
        - 3.847
        - 3.866
        - 1.12
        - 0.017
        - 47.2
      * - 3
        - 1e-4
        - 231.94
        - 235.25
        - 464.09
        - 467.92
        - 706.79
        - 710.64
        - 3.311
        - 3.826
        - 3.846
        - 2.92
        - 0.013
        - 42.1
      * - 3
        - 1e-3
        - 231.94
        - 235.25
        - 464.09
        - 467.92
        - 706.79
        - 710.63
        - 3.311
        - 3.825
        - 3.845
        - 2.92
        - 0.013
        - 36.7
      * - 4
        - 1e-4
        - 234.44
        - 237.53
        - 465.21
        - 469.06
        - 707.48
        - 711.37
        - 3.093
        - 3.853
        - 3.893
        - 5.42
        - 0.225
        - 33.2
      * - 4
        - 1e-3
        - 234.43
        - 237.53
        - 465.21
        - 469.06
        - 707.48
        - 711.37
        - 3.094
        - 3.852
        - 3.892
        - 5.42
        - 0.224
        - 33.0

   The following table gives the results at ff -40 °C.

   .. list-table::
      :header-rows: 1

      * - Step limit (ps)
        - reltol
        - Code 0 (ps)
        - Code 1 (ps)
        - Code 63 (ps)
        - Code 64 (ps)
        - Code 126 (ps)
        - Code 127 (ps)
        - Step 0 to 1 (ps)
        - Step 63 to 64 (ps)
        - Step 126 to 127 (ps)
        - Delay off (ps)
        - Step off (ps)
        - CPU (s)
      * - 0.5
        - 1e-4
        - 130.12
        - 131.97
        - 260.65
        - 262.86
        - 395.98
        - 398.12
        - 1.843
        - 2.210
        - 2.146
        - 0.53
        - 0.017
        - 91.6
      * - 1
        - 1e-4
        - 130.65
        - 132.48
        - 260.91
        - 263.10
        - 396.14
        - 398.28
        - 1.826
        - 2.197
        - 2.138
        - 0.00
        - 0.000
        - 66.7
      * - 1
        - 1e-3
        - 130.65
        - 132.48
        - 260.91
        - 263.10
        - 396.14
        - 398.28
        - 1.827
        - 2.199
        - 2.138
        - 0.00
        - 0.001
        - 74.0
      * - 2
        - 1e-4
        - 132.65
        - 134.45
        - 261.76
        - 263.98
        - 396.70
        - 398.85
        - 1.809
        - 2.225
        - 2.151
        - 1.99
        - 0.028
        - 49.8
      * - 2
        - 1e-3
        - 132.64
        - 134.45
        - 261.76
        - 263.98
        - 396.70
        - 398.85
        - 1.809
        - 2.225
        - 2.153
        - 1.99
        - 0.028
        - 51.1
      * - 3
        - 1e-4
        - 135.68
        - 137.52
        - 263.34
        - 265.57
        - 397.73
        - 400.02
        - 1.839
        - 2.225
        - 2.287
        - 5.04
        - 0.149
        - 38.4
      * - 3
        - 1e-3
        - 135.67
        - 137.51
        - 263.34
        - 265.57
        - 397.73
        - 400.02
        - 1.840
        - 2.225
        - 2.286
        - 5.03
        - 0.148
        - 33.8
      * - 4
        - 1e-4
        - 137.06
        - 141.21
        - 265.61
        - 267.61
        - 399.19
        - 401.64
        - 4.144
        - 1.999
        - 2.448
        - 8.73
        - 2.318
        - 27.8
      * - 4
        - 1e-3
        - 137.06
        - 141.21
        - 265.61
        - 267.61
        - 399.19
        - 401.64
        - 4.144
        - 1.999
        - 2.449
        - 8.73
        - 2.318
        - 27.4

   Only the rows at 1 ps meet the bounds, at about 1.5 times the CPU of the rows at
   2 ps, so no setting cheaper than the present one was found and the deck stays at
   2 ps and 1e-4. At 3 ps every delay is 0.95 to 5.04 ps longer than at 1 ps, and at 4 ps
   the step from code 0 to 1 at ff grows from 1.83 to 4.14 ps. The reltol of 1e-3
   moves no delay by more than 0.006 ps and saves no CPU, because the step limit and not
   the truncation error sets the time step.

   The present setting is itself 1.1 ps (ss) and 2.0 ps (ff) long at code 0 against
   1 ps, and the run at 0.5 ps puts the reference 0.28 and 0.53 ps long. The
   differences fall about with the square of the step limit. The error shrinks towards
   code 127, so the range at 2 ps is 0.7 ps (ss) and 1.4 ps (ff) shorter than at 1 ps,
   which errs on the safe side of ``strobe_range`` and ``strobe_range_2ui``. The steps
   at 2 ps are within 0.03 ps of the reference, so ``strobe_step`` and
   ``strobe_reversals`` read converged figures. The deck's comment gave the tighter
   reltol as what holds the crossings to 0.2 ps at a 2 ps step, which these runs do not
   bear out, and it now gives the figures above instead.

   The same two ``signoff sim`` runs of the whole bench, at the present setting, wrote
   delay tables equal byte for byte to those of the CI run of commit 4d8dd51. The
   following table gives every figure that they printed.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss 105 °C
        - ff -40 °C
      * - ``delay_reversals``
        - 0
        - 0
      * - ``delay_step_ps``
        - 4.07939
        - 2.37161
      * - ``delay_range_ps``
        - 479.926
        - 266.207
      * - ``delay_code0_ps``
        - 230.12
        - 132.646
      * - ``delay_step_min_ps``
        - 3.25702
        - 1.76166
      * - ``phase_error_ps``
        - 3.97881
        - 2.18454
      * - ``rx_duty_error_ps``
        - 0.981401
        - 0.596261
      * - ``rx_idle_edges``
        - 0
        - 0
      * - ``rx_latch_trip_up_mv``
        - 168.194
        - 233.717
      * - ``rx_latch_trip_down_mv``
        - -291.662
        - -286.337
      * - ``rx_latch_hysteresis_mv``
        - 459.855
        - 520.054
      * - ``rx_latch_hold_mv``
        - 168.194
        - 233.717
      * - ``bench_cpu_s``
        - 1027.01
        - 990.947
      * - ``bench_wall_s``
        - 1033.68
        - 996.875

   The step limit therefore stays at 2 ps. The sweep now runs in three workers
   instead, each a contiguous range of codes with its own stop-time chain in its own
   folder (``dly_part0`` to ``dly_part2``), so a strobe point leaves its place in the
   sign-off sooner and the lane runs queued behind it start earlier. This cuts no CPU.
   ``signoff sim signoff/huadq.toml strobe --corner ff --at temp=-40 -j 1`` at commit
   daee834 wrote a delay table equal byte for byte to that of the CI run of commit
   4d8dd51, and every figure of the table above, in 503 s of wall time for 998 CPU s.

13.9 Solver settings of the lane transient
   ngspice loads every BSIM-CMG device once a Newton iteration, so the CPU of the lane
   transient follows its iteration count. The transients of the CI run of commit
   4d8dd51 (``make ci-time``, transistors) took the points and iterations of the
   following table, with ngspice's default tolerances but ``abstol``.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Step limit
        - Accepted points
        - Rejected points
        - Iterations
        - Iterations a point
        - Analysis time (s)
      * - ff, -40 °C
        - 2 ps
        - 13,158
        - 53
        - 53,857
        - 4.09
        - 2258.3
      * - tt, 25 °C
        - 3 ps
        - 9,555
        - 614
        - 42,021
        - 4.40
        - 1547.1
      * - ss, 105 °C
        - 3 ps
        - 9,413
        - 370
        - 38,781
        - 4.12
        - 1453.6

   The step limits stay, because larger ones stop with "timestep too small" (13.7), so
   the trials changed only the tolerances and the integration. Each trial ran
   ``ngspice -b lane.sp`` (ngspice-45) in its own folder on a copy of the lane deck of
   that CI run, with the includes taken from commit fbd286f (whose ``spice/`` is that of
   4d8dd51), ``.tran`` cut to the first 4 ns and one ``.options`` line added after
   ``.options klu abstol=1e-10``, whose ``abstol`` the added line overrides where it sets
   one. Three trials ran side by side beside other runs at load averages of 2 to 8. The
   unchanged tt deck took 224.2 and 236.7 CPU s in two runs, and the runs with
   ``itl4`` of 6 and 4, which took exactly its iterations, 183.4 and 205.2 CPU s. The
   iterations are therefore the measure of a trial, and its CPU (user and system time
   from ``/usr/bin/time``) is given only as measured. No trial stopped before 4 ns. The changes of the waveforms
   are the largest differences from the unchanged deck over the 4 ns on a common time
   grid, and for the phases also the largest shift of a crossing of 0.35 V.

   The tt trials gave the figures of the following table, with ngspice's analysis time
   in parentheses. Settings A and B are named for the later tables.

   .. list-table::
      :header-rows: 1

      * - Options added
        - Iterations
        - Points accepted / rejected
        - CPU (analysis) s
        - Largest change of v(dq_rx) (mV)
        - Largest change of v(vref) (mV)
        - Largest phase edge shift (ps)
      * - none (two runs)
        - 6,484
        - 1,584 / 16
        - 224.2 and 236.7 (224.2 and 238.5)
        - 0
        - 0
        - 0
      * - ``vntol=1e-4``
        - 6,173
        - 1,583 / 16
        - 229.7 (232.7)
        - 0.011
        - 0.005
        - 0.046
      * - ``vntol=1e-3``
        - 5,989
        - 1,582 / 17
        - 159.6 (159.9)
        - 0.020
        - 0.004
        - 0.076
      * - ``reltol=2e-3``
        - 6,265
        - 1,573 / 0
        - 234.8 (238.0)
        - 0.035
        - 0.011
        - 0.102
      * - ``abstol=1e-8``
        - 6,458
        - 1,582 / 17
        - 216.9 (217.8)
        - 0.005
        - 0.004
        - 0.030
      * - ``itl4=6``
        - 6,484
        - 1,584 / 16
        - 183.4 (184.0)
        - 0
        - 0
        - 0
      * - ``itl4=4``
        - 6,484
        - 1,584 / 16
        - 205.2 (205.1)
        - 0
        - 0
        - 0
      * - ``chgtol=1e-12``
        - 6,412
        - 1,573 / 0
        - 168.8 (168.9)
        - 0.035
        - 0.011
        - 0.102
      * - ``xmu=0.3``
        - 6,474
        - 1,573 / 1
        - 165.2 (164.9)
        - 19.548
        - 0.160
        - 46.618
      * - ``method=gear maxord=2``
        - 7,136
        - 1,633 / 124
        - 237.0 (238.1)
        - 5.162
        - 0.170
        - 8.713
      * - A: ``vntol=1e-4 reltol=2e-3 abstol=1e-9``
        - 5,941
        - 1,573 / 0
        - 209.1 (210.3)
        - 0.036
        - 0.011
        - 0.109
      * - A with ``trtol=20``
        - 5,940
        - 1,573 / 0
        - 181.7 (181.7)
        - 0.036
        - 0.011
        - 0.109
      * - B: ``vntol=1e-3 reltol=5e-3 abstol=1e-9`` (two runs)
        - 5,573
        - 1,573 / 0
        - 152.3 and 173.9 (152.0 and 173.8)
        - 0.068
        - 0.013
        - 0.156
      * - ``vntol=1e-3 reltol=1e-2 abstol=1e-8``
        - 5,376
        - 1,573 / 0
        - 170.6 (170.3)
        - 0.048
        - 0.016
        - 0.198

   Every time point converged within 4 iterations, because ``itl4=4`` gave exactly the
   iterations of the default of 10, and ngspice takes at least two. A looser tolerance
   therefore saves only part of the third and fourth iteration, and even ``reltol=1e-2``
   took 3.4 iterations a point. ``trtol`` and ``itl4`` changed nothing, and ``chgtol=1e-12``
   only removed the 16 rejected points, because the points are set by the step limit
   and by the breakpoints of the sources.
   ``method=gear maxord=2`` took 10% more iterations and moved the phase edges by up to
   8.7 ps, and ``xmu=0.3`` moved them by up to 47 ps, so both change the answer and were
   dropped. The ff trials, on the deck of the ff lane of the same CI run, gave the
   figures of the following table.

   .. list-table::
      :header-rows: 1

      * - Options added
        - Iterations
        - Points accepted / rejected
        - CPU (analysis) s
        - Largest change of v(dq_rx) (mV)
        - Largest change of v(vref) (mV)
        - Largest phase edge shift (ps)
      * - none
        - 8,699
        - 2,228 / 0
        - 245.3 (245.3)
        - 0
        - 0
        - 0
      * - A
        - 7,936
        - 2,222 / 0
        - 204.8 (204.6)
        - 0.004
        - 0.001
        - 0.008
      * - ``vntol=1e-3 reltol=2e-3 abstol=1e-9``
        - 7,739
        - 2,222 / 0
        - 199.1 (198.9)
        - 0.029
        - 0.005
        - 0.018
      * - B
        - 7,507
        - 2,222 / 0
        - 261.2 (270.9)
        - 0.072
        - 0.007
        - 0.041

   Setting B takes 14.1% fewer iterations at tt and 13.7% fewer at ff over the first
   4 ns, and setting A 8.4% and 8.8%. Run beside the unchanged deck, B took 173.9 CPU s
   against 224.2, 22% less, but the spread of the CPU between runs is as large as the
   saving. Over the 4 ns the waveforms of A and B differed from those of the unchanged
   deck of the same corner by the amounts of the following table. A phase is given by
   its largest difference, with its largest edge shift in parentheses, and a supply by
   the change of its mean current.

   .. list-table::
      :header-rows: 1

      * - Waveform
        - A at tt
        - B at tt
        - A at ff
        - B at ff
      * - v(dq_rx)
        - 0.036 mV
        - 0.068 mV
        - 0.004 mV
        - 0.072 mV
      * - v(vref)
        - 0.011 mV
        - 0.013 mV
        - 0.001 mV
        - 0.007 mV
      * - v(ph0)
        - 11.0 mV (0.052 ps)
        - 13.0 mV (0.150 ps)
        - 0.9 mV (0.008 ps)
        - 4.3 mV (0.041 ps)
      * - v(ph1)
        - 10.7 mV (0.072 ps)
        - 10.4 mV (0.137 ps)
        - 0.4 mV (0.006 ps)
        - 2.0 mV (0.030 ps)
      * - v(ph2)
        - 9.1 mV (0.021 ps)
        - 11.8 mV (0.096 ps)
        - 0.8 mV (0.007 ps)
        - 4.5 mV (0.036 ps)
      * - v(ph3)
        - 17.8 mV (0.109 ps)
        - 19.5 mV (0.156 ps)
        - 0.9 mV (0.007 ps)
        - 3.2 mV (0.026 ps)
      * - i(vser), i(vdrv), i(vodt), i(vrx), i(vstb)
        - within 0.022%
        - within 0.023%
        - within 0.002%
        - within 0.007%

   The phase differences come from edges that moved by a fraction of a picosecond.

   Setting B was then run over the whole window. ``signoff sim signoff/huadq.toml lane
   --corner tt --at wire_cap=1.5e-16 --out build/lane_tt_tol3`` on commit 5177026 ran
   the whole tt bench with B in ``bench/lane.py``, and its deck differed from that of the
   CI run only in the added line. The ss and ff transients were run as the trials but
   over the whole 23.4 ns, and their figures were read from the waveforms by the bench's
   own eye, bit compare and energy tools and its phase and model comparison code, with
   the block tables and the model waveform of the CI run. Read the same way, the CI
   waveforms gave exactly the figures of the CI logs. The figures of the transistor lane
   are given in the following table against those of the CI run.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, CI
        - tt, B
        - ss, CI
        - ss, B
        - ff, CI
        - ff, B
      * - ``bit_errors`` in ``bits_checked``
        - 0 in 132
        - 0 in 132
        - 0 in 132
        - 0 in 132
        - 0 in 132
        - 0 in 132
      * - ``bit_errors_clk_rx_early`` and ``_late``
        - 0 and 0
        - 0 and 0
        - 0 and 0
        - 0 and 0
        - 0 and 0
        - 0 and 0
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
      * - ``eye_threshold_mv``
        - 576.296
        - 576.215
        - 541.688
        - 541.683
        - 618.243
        - 618.177
      * - ``energy_pj_per_bit``
        - 0.474125
        - 0.474508
        - 0.440372
        - 0.440402
        - 0.491779
        - 0.491841
      * - Largest change of a ``phase_instant_ui``
        -
        - 0.0016
        -
        - 0.0007
        -
        - 0.0003
      * - ``model_height_error_pct``
        - 0.0677
        - 0.2235
        - 1.8679
        - 1.9405
        - 3.0272
        - 2.9337
      * - ``model_width_error_pct``
        - 0.4202
        - 0.8368
        - 0
        - 0
        - 1.2448
        - 0.8333
      * - ``model_phase_error_ui``
        - 0.06173
        - 0.06307
        - 0.03546
        - 0.03596
        - 0.04120
        - 0.04119
      * - ``model_phase_error_worst_ui``
        - 0.08012
        - 0.08154
        - 0.06344
        - 0.06386
        - 0.05387
        - 0.05366
      * - Iterations
        - 42,021
        - 34,223
        - 38,781
        - 32,458
        - 53,857
        - 46,315
      * - Points accepted / rejected
        - 9,555 / 614
        - 9,192 / 0
        - 9,413 / 370
        - 9,192 / 0
        - 13,158 / 53
        - 12,981 / 0
      * - Analysis time (s)
        - 1547.1
        - 1121.7
        - 1453.6
        - 879.4
        - 2258.3
        - 1562.3

   Every figure is within 0.3 mV, 0.004 UI, 0.42 percentage points and 0.1% of energy of
   the CI run, and no bit fails. The eye width moved by one step of the eye tool
   (1/256 UI) at tt and ff, and the model width error with it by 0.42 points, so a
   second step would pass 0.005 UI and 0.5 points. Over the whole window v(dq_rx)
   differed from the CI waveform by at most 0.69, 0.24 and 0.52 mV at tt, ss and ff,
   v(vref) by at most 0.04 mV, the phase edges by at most 0.57 ps, and the mean supply
   currents by at most 0.071%. B took 18.6%, 16.3% and 14.0% fewer iterations at tt, ss
   and ff, more than over the first 4 ns because the points that the CI runs rejected
   are gone. The analysis times are not comparable, because the CI run kept all 8
   processors busy and these runs about half of them (13.7). The tt bench took
   1,687.2 CPU s (``bench_cpu_s``) in 1,466 s of wall time, of which its block runs took
   570.0 CPU s. The whole ff bench, ``signoff sim signoff/huadq.toml lane --corner ff
   --at wire_cap=1.5e-16 --out build/lane_ff_tol3`` on commit 77a56e2, trained to the
   codes of the CI run, gave exactly the ff figures of the table and met its 12 rows,
   and took 1,773.6 CPU s in 1,584 s of wall time.

   Setting B was not kept, and the lane runs with the options it had before. If the CPU
   follows the iterations, B would take about 16% from the six lane transients of CI,
   about 25 of 201.6 CPU minutes or about 3 minutes of wall time on 8 processors, which
   leaves CI well over its bound. Its node tolerance of 1 mV is coarse beside eye
   figures read to a tenth of that, and the eye width already moved by one step of the
   eye tool. The runs at 0.3 fF were not checked. The largest cut in reach of the
   options is about a sixth, so the lane's share of CI falls only with fewer devices
   or fewer simulated UI.

13.10 CI time on this machine
   Two clean-clone CI runs were made by ``make ci-time`` with nothing else on the
   machine. The one of commit 982b687 took 25 minutes of wall time and 147 CPU minutes,
   and the one of commit 312c796 took 18 minutes and 102 CPU minutes, with every bench
   that the run of commit 8625400 had (73 minutes, 489 CPU minutes). The runs did the
   same work: the lanes still simulate 187.4 UI, but a lane's transient took 172 to
   196 CPU seconds against 1,608 to 2,097, and the flow took 8.8 minutes of wall time
   against 23.4. The bench CPU of the 312c796 run is given in the following table.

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

   So the aims of 30 minutes for CI and 12 for the flow are met on this machine. The
   cause of the lower CPU was not traced: the sources of the benches and the number of
   UI and devices simulated did not change between the runs. The figures hold for this
   machine only, and a machine of 2 cores would take about 51 minutes of wall time for
   the same 102 CPU minutes.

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
   slicer. The four bits of a DQ change together shortly after ph1, and ``clk_rx`` is
   ph3, so every bit stands still about 2 UI either side of the edge that reads it. The
   following parts changed with it.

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
        - the word is read from ``rx0`` to ``rx3`` on ph3 and checked bit by bit in
          slicer order
      * - link model
        - ``clk_rx`` is ph3 plus the knob ``rx_latency_s``, and reads the word retimed on
          the last ph1 edge, with phase edges from the summary (``phase0_s`` to
          ``phase3_s``)
      * - logic bench loopback
        - the same timing, with cases ``rx_clock_quarter_early`` and
          ``rx_clock_quarter_late`` (``clk_rx`` 125 ps before or after ph3)

   The logic bench's loopback with slicer 3's bit taken one cycle old at the early
   latency, tried on a scratch copy, failed ``rx_clock_quarter_early`` with
   ``strobe_timeout``.

   The three added clock inputs delay ph1 against the other phases. The block runs of
   the lane benches below give ph0 to ph1 and ph1 to ph2 in the following table, beside
   the committed block tables, which predate the change. The block runs carry the shift
   into the slicer instants, so the model and the lane agree on it, but it is a new term
   of the phase spread in the timing budget. Against the lane runs of the datasheet
   before the change, the worst slicer's distance from the eye centre grew from 0.058 to
   0.080 UI at tt, 0.033 to 0.063 UI at ss and 0.022 to 0.054 UI at ff, and the mean
   (``model_phase``) by 0.006 to 0.020 UI. Clock loads equal to the three flip-flops on
   ph0, ph2 and ph3 would remove the shift, and a kit buffer between ph1 and the
   retiming flip-flops would reduce it, but neither has been run.

   .. list-table::
      :header-rows: 1

      * - Corner
        - ph0 to ph1, retimed (ps)
        - ph1 to ph2, retimed (ps)
        - ph0 to ph1, before (ps)
        - ph1 to ph2, before (ps)
      * - tt
        - 128.2
        - 121.8
        - 125.4
        - 124.6
      * - ss
        - 130.0
        - 119.9
        - 126.0
        - 123.9
      * - ff
        - 127.2
        - 122.7
        - 125.2
        - 124.7

   The lane was run on the schematic (transistors) at every corner, with the model's
   codes, by ``signoff sim signoff/huadq.toml lane --corner C --at wire_cap=W -j 1``.
   The runs at the nominal wire load were started on commit 046a061 (tt) and 345fe58 (ss
   and ff), and those at the doubled load on c46e660. The benches' sources (the lane
   and block decks, ``bench/lane.py``, ``bench/link.py`` and the model) are the same in
   the three commits. The results are listed in the following table, with the bits
   also read 1 UI before and after ``clk_rx`` (errors early and late).

   .. list-table::
      :header-rows: 1

      * - Corner
        - wire_cap (fF)
        - Bit errors (early, late)
        - Bits
        - Eye height (mV)
        - Eye width (UI)
        - Energy (pJ/bit)
        - Model height, width error (%)
        - Model phase (UI)
        - Bench CPU (min)
      * - tt
        - 0.15
        - 0 (0, 0)
        - 132
        - 97.3
        - 0.930
        - 0.470
        - 0.08, 0.42
        - 0.062
        - 34.9
      * - ss
        - 0.15
        - 0 (0, 0)
        - 132
        - 96.6
        - 0.918
        - 0.437
        - 1.84, 0
        - 0.035
        - 32.7
      * - ff
        - 0.15
        - 0 (0, 0)
        - 132
        - 93.1
        - 0.941
        - 0.487
        - 3.02, 1.24
        - 0.041
        - 41.9
      * - tt
        - 0.30
        - 0 (0, 0)
        - 132
        - 97.0
        - 0.934
        - 0.477
        - 0.08, 1.26
        - 0.026
        - 35.4
      * - ss
        - 0.30
        - 0 (0, 0)
        - 132
        - 96.5
        - 0.922
        - 0.444
        - 1.16, 0.42
        - 0.041
        - 33.0
      * - ff
        - 0.30
        - 0 (0, 0)
        - 132
        - 92.6
        - 0.938
        - 0.494
        - 2.76, 1.25
        - 0.002
        - 38.6

   Every lane trained in 1,766 word clocks with de-emphasis 3. The retiming adds about
   0.002 pJ/bit to the receiver's supply (0.0097 against 0.008 pJ/bit at tt). The capture bench at ss
   and -40 °C (``signoff sim signoff/huadq.toml capture --corner ss --at temp=-40``, on
   345fe58) read 40 bits at 2 mV overdrive from the retimed outputs on ph3 with no
   error, with a slicer delay of 48.5 ps. The logic bench (``signoff sim
   signoff/huadq.toml logic`` on c46e660) passed every case, ``rx_clock_quarter_early`` and
   ``rx_clock_quarter_late`` among them. The model bench at tt (``signoff sim
   signoff/huadq.toml model --corner tt -j 1`` on 901f6e1, model on transistor block
   runs) trained in 1,766 word clocks with no flag, with a timing margin of 0.584 UI and
   a voltage margin of 50.9 mV at 9 dB, and 0.412 UI, 19.1 mV and an error rate below
   1e-300 at 12 dB.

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
   The settings tried are given in the following table. Each trial ran
   ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=8`` with the
   named settings on the make line, on the RTL of commit f8208b8 (unchanged here) and
   the SDC of commit b32ffb2. The settings of t3 are those of ``flow/config.mk``.

   .. list-table::
      :header-rows: 1

      * - Trial
        - Settings
        - Cells in detailed placement
      * - t1
        - stock steps, ``CORE_UTILIZATION`` 40, ``PLACE_DENSITY`` 0.55
        - 20,196
      * - t2
        - t1 with utilisation 35, density 0.50, ``REMOVE_ABC_BUFFERS``, ``ABC_AREA``,
          ``GPL_TIMING_DRIVEN`` and ``GPL_ROUTABILITY_DRIVEN`` 0, ``SKIP_REPORT_METRICS``
        - not reached
      * - t3
        - utilisation 40, density 0.60, ``REMOVE_ABC_BUFFERS``, both GPL modes off,
          ``SKIP_INCREMENTAL_REPAIR``, ``SKIP_REPORT_METRICS``, ``SKIP_REPAIR_TIE_FANOUT``
        - 17,440
      * - t4
        - t3 with ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and
          ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1
        - not reached

   Their stage times in minutes are given in the following table. Pin access is the
   detailed router's analysis of the cells' pins, which the flow runs at the start of
   global routing and again at the start of detailed routing.

   .. list-table::
      :header-rows: 1

      * - Stage
        - t1
        - t2
        - t3
        - t4
      * - Synthesis
        - 1.41
        - 1.22
        - 1.27
        - 1.37
      * - Floorplan
        - 2.03
        - 1.58
        - 0.69
        - 0.83
      * - Placement
        - 7.07
        - stopped
        - 3.50
        - 9.04 before detailed placement, stopped
      * - Clock tree
        - 1.78
        -
        - 1.08
        -
      * - Global routing (pin access)
        - 6.87 (3.87)
        -
        - 7.89 (4.00)
        -
      * - Detailed routing (pin access)
        - over 13.5 (3.87), stopped at 80% of the first pass with 2,194 violations
        -
        - 72.0 (6.42), of which the router 58.3 in passes of 24.5, 17.8, 6.4, 2.3 and
          0.1 minutes leaving 5,396, 399, 202, 11 and 0 violations (170 CPU minutes)
        -
      * - Finish
        - not reached
        -
        - 2.10
        -
      * - Whole flow
        - stopped
        - stopped
        - 88.5
        - stopped

   t2 was stopped in placement, and t4 after its global placement, so that the trial
   ahead of them kept the cores. The loads of these runs differ (t2 and t4 ran beside
   another flow), so their times compare only roughly. The cell padding of t4 slowed
   global placement threefold, and its effect on pin access was not reached.

   No setting routed the logic within 12 minutes. t3 routed it to zero violations, and
   its router alone took 58 minutes of wall time. Before routing, t3 took 6.5 minutes, and pin access alone took 4.0 and
   6.4 minutes at its two calls. Pin access found only 231 distinct cell placements but
   11,655 groups of abutting cells, so its cost follows the cells, not their variety.
   The first routing pass of t3 cost 70.7 CPU minutes, which is 8.8 minutes on eight free
   cores at best, and it left more violations (5,396) than the stock flow had at 80% of
   its pass. The flow therefore stands at about six times its budget on this machine, and the
   remaining levers are fewer cells (note 15.4) and local tie nets (note 15.2).

15.2 Tie cells of the flip-flops
   Every register of the logic has an asynchronous reset, and the kit's only such
   flip-flop (``DFFASRHQNx1``) also has an asynchronous set, which is tied high. The
   floorplan's ``repair_tie_fanout`` gave each of the 2,978 set pins its own
   ``TIEHIx1`` cell, some 15% of the placed cells, each with a net to route. With
   ``SKIP_REPAIR_TIE_FANOUT`` the single tie of synthesis is kept, and t3, which also
   drops ABC's buffers, placed 17,440 cells against the 20,196 of t1. The tie net then has 2,979 pins, and the router warns
   that so large a net may slow it (DRT-0120). A ``repair_tie_fanout -max_fanout`` of a
   few tens would keep the nets local with about a hundred cells, but it was not tried.

15.3 Reset fanout at the floorplan
   The floorplan's setup repair of the unplaced netlist runs on ABC's buffers, and
   before placement the reset and the tie nets are unbuffered, so it reported a worst
   slack of -10.1 ns on the recovery of ``pd_code`` and spent 75 s on it. With
   ``REMOVE_ABC_BUFFERS`` the buffers are removed instead, and placement buffers every
   net from the start. The floorplan took 0.69 minutes against 2.03.

15.4 Where the cells go
   Pin access and the first routing pass both follow the number of cells, so the logic
   itself was counted module by module. Yosys (``read_slang --keep-hierarchy``, ``synth``
   and ``abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX``, so in generic gates and not kit cells)
   gives the counts in the following table. They include the flip-flops, and each
   module is counted without its submodules.

   .. list-table::
      :header-rows: 1

      * - Module
        - Gates
        - Flip-flops
      * - ``train_seq`` without its runs
        - 7,444
        - 642
      * - ``longest_run``, nine instances
        - 1,971
        - 441
      * - ``word_align``
        - 2,488
        - 768
      * - ``regs``
        - 1,547
        - 253
      * - ``des4to16``
        - 1,504
        - 755
      * - ``prbs``
        - 1,351
        - 168
      * - ``zq_cal``
        - 464
        - 58
      * - ``ser16to4``
        - 270
        - 134

   The flattened netlist of the flow has 2,974 flip-flops against these 3,226, because
   the unused inner runs of the eight Vref instances are removed. In ``train_seq`` the
   alignment search compares the slipped word of every DQ with 12
   words of the sent history at once, 96 comparisons of 16 bits, which is about 3,000
   gates by count. Searching the history one word a clock would remove most of them,
   but it changes the number of word clocks that training takes, which the model, the
   logic bench and the datasheet hold. That cut was not made, and the RTL is unchanged.

15.5 Constraints
   The SDC is in ps. The crossings are bounded with ``set_max_delay
   -ignore_clock_latency`` and their hold checks cut, because OpenSTA has no
   ``-datapath_only``. The bounds are the time that the RTL leaves each crossing, as
   given in the following table.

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

   The receive bits are retimed by kit flip-flops on ph1, 2 UI (250 ps) ahead of
   ``clk_rx`` (ph3), so each bit changes 250 ps after a ``clk_rx`` edge plus the
   ``DFFHQNx1`` clock-to-Q of 28 ps (ff) to 85 ps (ss). The input delays of ``rx_bits``
   are therefore 278 ps (min) and 335 ps (max). ``ser4to1`` samples ``tx_bits`` on ck2,
   the falling edge of ``clk_tx``, so the output delays are taken against that edge. Its
   input flip-flop has no Liberty view, so the kit ``DFFHQNx1`` stands in with a setup
   of 25 ps at ss and a hold of 5 ps at ff. The other ports are on the word clock with
   400 ps of input and output delay. After the clock tree the clocks are propagated, so
   the logic's own clock latency enters every boundary path.

15.6 Flow bench and early check
   The ``flow`` bench (``bench/flow.py``) runs the flow in its own folder and then times
   ``6_final.odb`` with ``6_final.spef`` in one OpenSTA session a corner, each with that
   corner's Liberty only (``flow/time.tcl``). It prints the worse setup and hold slack of
   the two corners, the detailed router's violations (its report, checked against its
   log), each clock's period as timed and the count of unconstrained endpoints. Any
   warning while the SDC is read fails it, as does a missing report or figure. A false
   path over the 16:4 load does not leave an endpoint unconstrained in OpenSTA, because
   the shift registers still time against ``clk_tx`` through their own loops. No row
   catches that slip yet.

   A second whole flow does not fit in CI, so the layout fault (``clk_rx`` written as
   0.5, as if in ns) is caught by ``make flow-check``. It synthesises, reads the SDC on
   the netlist at both corners, and fails on a period other than 2000, 500 and 500 ps or
   on an unconstrained endpoint. On the clean tree it took 2.0 minutes of wall time
   (1.8 CPU minutes) and printed the three periods and 0 unconstrained endpoints. On a
   copy with ``tests/faults/flow_rx_period_ns.patch`` it printed
   ``flow-check: clk_rx period 0.5 ps, not 500`` and failed.

15.7 Routed timing
   The routed database of t3 (``6_final.odb`` with the flow's extracted
   ``6_final.spef``) was timed by the functions of ``bench/flow.py`` on commit 4e1cb01,
   one OpenSTA session a corner with that corner's Liberty only, before the flow had
   written its GDS. The plot ``doc/img/routed_logic.png`` (M2 to M7 and their vias) is
   drawn from its ``6_final.gds`` by ``plots/routed.py``. The figures are given in the following table (routed logic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - slow
        - fast
      * - Setup slack (ns)
        - -0.0154
        - 0.0923
      * - Hold slack (ns)
        - 0.0375
        - 0.0172
      * - Periods of ``clk_word``, ``clk_tx``, ``clk_rx`` (ps)
        - 2000, 500, 500
        - 2000, 500, 500
      * - Unconstrained endpoints
        - 0
        - 0

   The router left 0 violations, and the SDC was read without a warning. The setup miss
   is the ``des4to16`` write enable, from ``count`` through a chain of buffers to the
   128 bits of an entry on ``clk_rx`` (``entry[248]``, -15.4 ps). The clock tree
   database had given it 1.0 ps with placement parasitics. ``rx_bits`` and ``tx_bits``
   meet their boundary delays (``tx_bits`` with 56.4 ps at ss), and the word clock's
   worst path has 12.2 ps. The write enable must be registered or decoded a cycle
   early in ``des4to16`` before ``flow_setup`` can pass.

15.8 Cells cut at their cause
   Two parts of the logic cost cells without a function. Every register had an
   asynchronous reset, so every flip-flop was the kit's ``DFFASRHQNx1`` with its set pin
   tied high (note 15.2), and the reset and tie nets each reached some 3,000 pins. Most
   of those registers carry data that is replaced before anything reads it. The
   alignment search compared the slipped word of every DQ with all 12 searched words of
   the sent history at once, which is 96 comparators of 16 bits used for 64 word clocks
   of a training.

   The data pipelines now have no reset and map to the kit's plain flip-flop. They are
   the partial words, FIFO entries and read word of ``des4to16`` (the read pointer locks
   only after three entries are written), every word of ``word_align``, the shift
   register of ``ser16to4`` (it shifts in zeros until its first load), the checker
   histories of ``prbs`` and the sent words and first matches of the alignment search.
   State machines, counters, pointers, flags, codes, the PRBS state, the register block
   and the transmit bits keep their reset. The search now compares four latencies a
   word clock, each for a first and a confirming word, so a slip takes 8 word clocks
   instead of 4 and the search 128 instead of 64. Within a slip the groups run from the
   shortest latency up, and a DQ stops at its first match, so the shortest latency that
   matches both words still wins. The search ends 161 word clocks after the alignment
   starts, inside its time-out of 200, so the time-out sum of 3,960 word clocks stands.

   The cell counts by module are given in the following table, from
   ``bash tests/rtl/synth.sh MODULE`` (Yosys, mapped to the kit's LVT cells, each module
   with its default parameters and its submodules flattened in) at commit 910209e
   (before) and commit 52fbcc5 (after). ``train_seq`` includes its nine runs. The last
   columns count the flip-flops with a reset, each of which has a tied set pin.

   .. list-table::
      :header-rows: 1

      * - Module
        - Cells before
        - Cells after
        - Flip-flops
        - With reset before
        - With reset after
      * - ``huadq_logic``
        - 15,252
        - 13,388
        - 2,974 / 2,911
        - 2,974
        - 1,019
      * - ``train_seq``
        - 7,001
        - 4,820
        - 943 / 880
        - 943
        - 624
      * - ``des4to16``
        - 2,922
        - 3,077
        - 755
        - 755
        - 19
      * - ``word_align``
        - 3,067
        - 2,636
        - 768
        - 768
        - 0
      * - ``regs``
        - 1,407
        - 1,407
        - 253
        - 253
        - 253
      * - ``prbs``
        - 986
        - 942
        - 168
        - 168
        - 48
      * - ``ser16to4``
        - 400
        - 496
        - 134
        - 134
        - 38
      * - ``zq_cal``
        - 409
        - 409
        - 58
        - 58
        - 58
      * - ``longest_run``, one instance
        - 233
        - 233
        - 49
        - 49
        - 49

   The search cut removed 2,181 cells from ``train_seq``. The tree of note 15.9
   (commit 7173d64) leaves 13,366 cells in ``huadq_logic`` and 4,808 in ``train_seq``.
   The plain flip-flops cost a few more cells in ``des4to16`` and ``ser16to4`` (the
   shift register of ``ser16to4`` gains 96 inverters in the mapping), but they leave
   1,019 set pins to tie instead of 2,974.

   The logic bench (``signoff sim signoff/huadq.toml logic --out build/logic-run`` at
   commits 52fbcc5 and 7173d64, routed logic not involved) passes every case with the
   following training times, in word clocks, the same at both commits. The Icarus reset
   test gives 0 unknown outputs, and ``make test`` passes all 167 tests.

   .. list-table::
      :header-rows: 1

      * - Case
        - Before (910209e)
        - After (52fbcc5)
      * - Nominal
        - 1,772
        - 1,836
      * - Retry
        - 1,983
        - 2,047
      * - Two windows
        - 1,772
        - 1,836

   Verilator's random initial values were tried outside the tree, with the logic
   bench built on a copy of the link model that sets ``randReset(2)`` and seeds 11, 12
   and 13 before the logic is built. At both commits the same 13 or 14 cases fail at
   each seed (the ZQ offset cases, ``vref_start_low_ss`` and the ``reset_at`` cases),
   with the same figures apart from the 64 word clocks of the search. The failures are
   there at commit 910209e, where every register has a reset, so they do not come from
   the registers changed here. Their cause is note 15.10.

   The flow was run on the cut logic with ``make flow`` (``NUM_CORES`` = 8), which
   removes its folder first. In t5 the settings were those of t3 (note 15.1). In t6 two
   settings were added, which ``flow/config.mk`` now holds: ``DETAILED_ROUTE_ARGS``
   with ``-no_pin_access``, so that detailed routing reuses the access points that
   global routing's pin access keeps in ``5_1_grt.odb`` (54,394 on the t5 database),
   and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1. t7 was t6 with ``PLACE_DENSITY``
   0.45 in the environment. t5 and t6 placed 15,083 cells and 1,170 tap cells in
   detailed placement (t7 15,111), against 17,440 cells in t3, and the largest net had
   1,024 pins (DRT-0120). Their stage times in minutes are given in the following
   table, from the flow's logs (t6 and t7 as printed by ``bench/flow.py``).

   .. list-table::
      :header-rows: 1

      * - Stage
        - t5
        - t6
        - t7
      * - Synthesis
        - 1.17
        - 1.08
        - 0.96
      * - Floorplan
        - 0.67
        - 0.63
        - 0.60
      * - Placement
        - 3.16
        - 2.60
        - 2.20
      * - Clock tree
        - 1.09
        - 0.74
        - 0.96
      * - Global routing (pin access)
        - 4.04 (3.15)
        - 0.95 (0.13)
        - 1.01 (0.15)
      * - Detailed routing
        - stopped in the second pass, after a pin access of 2.73 and a first pass
          of 7.63
        - 18.54
        - 15.88
      * - Finish
        - not reached
        - 1.45
        - 1.68
      * - Whole flow
        - not reached
        - 25.98
        - 23.29

   The detailed router's violations after each pass, and each pass's wall and CPU
   minutes, are given in the following table.

   .. list-table::
      :header-rows: 1

      * - Pass
        - t5
        - t6
        - t7
      * - 0
        - 3,869 (7.63, 43.6)
        - 3,492 (6.53, 37.6)
        - 3,967 (5.67, 37.5)
      * - 1
        - stopped at 10%
        - 265 (6.67, 46.0)
        - 298 (5.33, 38.0)
      * - 2
        -
        - 93 (2.17, 13.7)
        - 129 (1.88, 11.9)
      * - 3
        -
        - 1 (0.70, 2.3)
        - 1 (0.78, 3.8)
      * - 4
        -
        - 1 (0.08, 0.1)
        - 0 (0.08, 0.1)
      * - 5
        -
        - 0 (0.72, 5.1)
        -

   t5 ran beside another flow's detailed router on eight threads and three or four
   ngspice runs, at load averages of 10 to 12, and was stopped to give t6 the cores.
   t6 ran at loads of 5 in placement and 7 to 9 in routing (its own eight threads and one
   to three ngspice runs), and t7 at loads of 3 in placement and 6 to 8 in routing (its
   own threads, ngspice runs and ``make test``). The padding cut global routing's pin
   access from 14.8 CPU minutes to 52 CPU seconds, because fewer cells abut, and the
   reuse of its access points removed the second pin access. The first two routing
   passes of t6 still cost 84 CPU minutes, which is 13 of its 26 minutes, so the logic
   routes cleanly but at about twice the 12 minutes aimed for. The lower
   density of t7 left more violations after the first pass but fewer after the second,
   and saved 2.7 minutes, within the spread that the load alone can give.

   ``bench/flow.py`` timed the routed t6 design (RTL of commit 52fbcc5, settings of
   commit 67e454a) with a worst setup slack of -17.7 ps at the slow corner and 86.7 ps
   at the fast corner, a worst hold slack of 18.7 ps (fast), 0 unconstrained endpoints
   and 0 route violations. The failing path is note 15.9. t7 (the same RTL) gave
   -27.6 ps at the same path, 84.7 ps at the fast corner, a worst hold slack of 17.7 ps and 0
   route violations.

15.9 Alignment flag at the slow corner
   The routed t6 design of note 15.8 missed the word clock by 17.7 ps at the slow corner,
   at the ``align_timeout`` flag of ``train_seq``. Its input came through a chain over
   the eight DQ, in which the latest match was found one DQ after another and then each
   DQ's distance from it was compared with 3. The chain was in the RTL before the cut,
   unchanged. On the synthesised netlist of t7 (``1_synth.odb``, ideal clocks, slow
   Liberty, one OpenSTA session outside the bench) it arrived at 2,067 ps against
   1,993 ps required.

   The latest and earliest matches are now found by trees of three levels, and the
   flag is raised when they differ by more than 3, which gives the same delays and flag
   as before. The logic bench gives the same figures as at commit 52fbcc5. On the
   synthesised netlist of commit 7173d64 (``make flow-check``, read in the same way) the
   path arrives at 707 ps, and the worst word-clock setup slack is 1,014 ps, at the strobe
   run's length. No routed design of commit 7173d64 was timed.

15.10 Reset at the first evaluation
   The logic bench now takes ``--random-init SEED``, which sets Verilator's random
   initial values (``randReset(2)`` and the seed) on the context of every logic instance
   before it is built, so that every register, input and internal net of the Verilated
   logic starts random. On the tree of commit fb42ef4 with ``--x-initial-edge`` removed
   from ``model/link/rules.mk`` (the model as it was at commit 0e60c2f), the bench
   failed 13 cases at seed 11 and 13 at seed 12. The causes are given in the following
   table, with the power-up values that Verilator drew. They were read before the first
   evaluation by a scratch program outside the tree, which also clocked the logic with
   a running strobe to follow the FIFO lock.

   .. list-table::
      :header-rows: 1

      * - Seed
        - Power-up values
        - Failed cases
      * - 11
        - ``word_rst_n`` 1, ``rx_rst_n`` 0, ``write_gray`` 1, ``dqs_enable`` 1,
          ``train_flags`` with ``zq_timeout``
        - the ten ZQ offset cases (``zq_timeout``), ``vref_start_low_ss`` (no retry,
          1,826 clocks against 1,835), ``reset_at_400`` and ``reset_at_900`` (dl 27
          against 26)
      * - 12
        - ``word_rst_n`` 0, ``rx_rst_n`` 1, ``write_pointer`` 2, ``write_gray`` 2,
          ``dqs_enable`` 1
        - the ten ZQ offset cases (pu 56, pd 47), ``reset_at_60``, ``_400`` and ``_900``
          (codes differ at the same dl 27)

   The model drives ``rst_n`` low before its first evaluation. Verilator takes the last
   value of each edge trigger from that evaluation, so a net that is low from the start
   has no falling edge, and a register with an asynchronous reset is reset only at its
   next clock edge. The word and transmit clocks run during reset, so their domains are
   reset at the first edge, but until then the outputs hold their power-up values. The
   ZQ offset cases read ``dqs_enable`` from word clock 0 and so ended at once. The
   receive clock stops during reset, so the ``clk_rx`` reset synchroniser and the FIFO
   write pointer of ``des4to16`` kept their power-up values until the first strobe edge.
   At seed 11 the word clock synchroniser saw ``write_gray`` go from 1 to 0 at that edge
   and counted it as a written entry, so the FIFO locked one word clock early (in the
   scratch program at word clock 25 against 26) and the nominal training took 1,835
   clocks. At seed 12 the synchroniser output powered up
   high, the receive side was never reset, and training took 1,837 clocks. The
   ``reset_at`` cases are reset again by a real falling edge, so they restarted from
   clean pointers and ended at codes other than those of their undisturbed reference.

   On silicon the reset is a level. While ``rst_n`` is low every synchroniser output is
   low and holds its domain in reset, whether its clock runs or not. The logic therefore
   does not depend on zero initial values. The model did, because zero is the reset
   value of every register involved. This also explains the same failures at commit
   910209e (note 15.8), where every register had a reset.

   The model's logic is now Verilated with ``--x-initial-edge``, with which every edge
   trigger fires once at the first evaluation, as an event-driven simulator fires one
   for a change from X. Reset is low there, so every synchroniser and every register
   with an asynchronous reset takes its reset value in all three domains. The registers
   without reset (note 15.8) run one clock on their power-up content and stay random,
   so the bench now also runs those data pipelines from random content. The RTL
   is unchanged, and the cell counts of note 15.8 stand. Driving ``rst_n`` high at the
   first evaluation and low after it was tried first, on an uncommitted copy of the
   model, and is not enough. It clears the synchronisers, but one whose output powered
   up low gives no edge, and its domain still keeps its state (seed 11 failed
   ``vref_start_low_ss``, ``reset_at_400`` and ``reset_at_900``, seed 12 the ten ZQ
   offset cases).

   The runs are given in the following table, all of ``build/bin/logic_bench --tables
   tests/cases/blocks`` at commit fb42ef4 (model, routed logic not involved). The
   figures are the training clocks of the nominal, retry and two-window cases.

   .. list-table::
      :header-rows: 1

      * - Initial values
        - Failures
        - Training clocks
      * - zero
        - 0
        - 1,836, 2,047, 1,836
      * - random, seeds 11 to 20
        - 0 at every seed
        - 1,836, 2,047, 1,836 at every seed
      * - random, seeds 11 and 12, without ``--x-initial-edge``
        - 13 and 13
        - 1,835, 1,826, 1,835 and 1,837, 2,048, 1,837

   With zero values every case line is the same as at commit 0e60c2f. ``make test`` now
   runs the whole bench from random values at seeds 11 and 12 (``tests/logic/rules.mk``)
   and fails on any failed case, which costs about 25 CPU seconds a seed. At commit
   2405ea0 (the same model, with a build rule that keeps the Verilated archives newer
   than ``model/link/rules.mk``) ``make test`` passed all 177 tests, three of them new,
   with no listed miss, in 6.6 minutes of wall time and 7.4 CPU minutes.
   ``signoff sim signoff/huadq.toml logic --out build/randinit-logic`` at commit fb42ef4
   gave 0 failures, ``zq_timeout_flagged`` 1, training clocks 1,836, 2,047 and 1,836,
   and 0 unknown outputs in the Icarus reset test.

15.11 Router run time
   In the CI run of commit 9bfecdb (the RTL and flow settings of commit 77efc6c, with
   ``NUM_CORES`` = 8) the flow took 115.1 CPU minutes, of which the detailed router took
   100.5 and its four passes 97.4. The trials of the following table looked for settings
   that halve the router's CPU time with no constraint eased. Each ran
   ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=3`` on commit
   77efc6c in its own folder, with the named settings on the make line, two trials side
   by side beside five to seven ngspice runs (load averages of 5 to 8). t8 ran the
   settings of ``flow/config.mk`` to the clock tree. t10, t12, t13 and t15 started global
   routing from the clock tree database of t8, t11 started detailed placement from its
   resized placement, and t14 started global routing from the clock tree database of
   t11. The layer settings of those trials reached global routing by
   ``PRE_GLOBAL_ROUTE_TCL``, and a layer adjustment names the share of a layer's tracks
   that global routing leaves unused (0.25 on every layer in the kit's setting).

   .. list-table::
      :header-rows: 1

      * - Trial
        - Settings beyond ``flow/config.mk``
        - Outcome
      * - CI
        - none
        - routed to 0 violations in four passes
      * - t8
        - none, run to the clock tree only
        - base of the later trials
      * - t9
        - ``SKIP_REPAIR_TIE_FANOUT`` 0, so each tied pin has its own tie cell (17,369
          components against 16,261, no net of 1,024 pins)
        - stopped after pass 0
      * - t10
        - ``MAX_ROUTING_LAYER`` M5 (signals on M2 to M5, clocks on M4 and M5)
        - stopped after pass 0
      * - t11
        - ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` 2
        - stopped at 50% of pass 0
      * - t12
        - ``MIN_ROUTING_LAYER`` M3 (signals on M3 to M7)
        - failed in pass 0
      * - t13
        - M2 adjustment 0.9
        - routed to 0 violations in four passes
      * - t14
        - t11 with M2 adjustment 0.95
        - stopped after pass 0
      * - t15
        - M2 adjustment 0.9 and M3 adjustment 0.8
        - stopped after pass 0

   The CPU and wall minutes of each stage are given in the following table. Where a trial
   started from an earlier trial's database, the stages before it are those of that
   trial's logs. The sum of the router's passes is given in parentheses, and the whole
   flow is not summed where the router did not finish.

   .. list-table::
      :header-rows: 1

      * - Stage (CPU / wall minutes)
        - CI
        - t8
        - t9
        - t10
        - t11
        - t12
        - t13
        - t14
        - t15
      * - Synthesis
        - 1.13 / 1.37
        - 1.13 / 1.13
        - 1.16 / 1.17
        - 1.13 / 1.13
        - 1.13 / 1.13
        - 1.13 / 1.13
        - 1.13 / 1.13
        - 1.13 / 1.13
        - 1.13 / 1.13
      * - Floorplan
        - 0.73 / 0.71
        - 0.76 / 0.73
        - 0.73 / 0.69
        - 0.76 / 0.73
        - 0.76 / 0.73
        - 0.76 / 0.73
        - 0.76 / 0.73
        - 0.76 / 0.73
        - 0.76 / 0.73
      * - Placement
        - 7.77 / 3.44
        - 2.25 / 1.78
        - 2.27 / 1.80
        - 2.25 / 1.78
        - 2.27 / 1.80
        - 2.25 / 1.78
        - 2.25 / 1.78
        - 2.27 / 1.80
        - 2.25 / 1.78
      * - Clock tree
        - 0.89 / 0.67
        - 1.12 / 0.85
        - 1.30 / 0.94
        - 1.12 / 0.85
        - 1.14 / 0.84
        - 1.12 / 0.85
        - 1.12 / 0.85
        - 1.14 / 0.84
        - 1.12 / 0.85
      * - Global routing
        - 2.28 / 1.12
        -
        - 1.82 / 0.88
        - 2.27 / 1.29
        - 2.34 / 1.35
        - 2.50 / 1.82
        - 2.49 / 1.48
        - 2.50 / 1.46
        - 2.53 / 1.48
      * - Detailed routing
        - 100.5 / 21.0 (passes 97.4)
        -
        - stopped
        - stopped
        - stopped
        - failed
        - 88.9 / 32.2 (passes 86.0)
        - stopped
        - stopped
      * - Finish
        - 1.80 / 1.65
        -
        -
        -
        -
        -
        - 2.01 / 1.88
        -
        -
      * - Whole flow
        - 115.1 / 29.9
        -
        -
        -
        -
        -
        - 98.7 / 40.1
        -
        -

   The router's violations after each pass, with the pass's CPU and wall minutes in
   parentheses, are given in the following table. Trials were stopped once pass 0 had
   shown its cost, to give the cores to the next trial. t11 was stopped at 50% of pass 0 after
   6.0 wall minutes, with 557 violations counted so far. t12 reported 26 nets for which
   the maze router found no path (DRT-0255) within the first minute of pass 0 and was
   stopped there.

   .. list-table::
      :header-rows: 1

      * - Pass
        - CI
        - t9
        - t10
        - t13
        - t14
        - t15
      * - 0
        - 3,569 (39.7, 8.2)
        - 3,366 (38.3, 13.3)
        - 3,467 (38.4, 13.4)
        - 2,478 (33.3, 11.7)
        - 2,608 (32.9, 11.5)
        - 2,693 (31.3, 10.8)
      * - 1
        - 245 (40.0, 7.3)
        - stopped
        - stopped
        - 184 (39.1, 13.5)
        - stopped
        - stopped
      * - 2
        - 115 (13.4, 2.6)
        -
        -
        - 52 (12.0, 4.2)
        -
        -
      * - 3
        - 0 (4.3, 0.8)
        -
        -
        - 0 (1.7, 0.7)
        -
        -

   No setting halved the router's CPU time, so ``flow/config.mk`` is unchanged. Pass 0
   cost 31 to 38 CPU minutes in every trial, at three threads as at eight. The router
   works in tiles of 7 by 7 global routing cells (about 4 µm square, some 400 a pass),
   and its first three passes reroute every net of a tile. From pass 1 on a tile is
   skipped only if it holds no violation, and every trial left 2,400 to 3,600 violations
   spread over the die after pass 0, so pass 1 cost as much as pass 0 (39.1 CPU minutes
   in t13 against 33.3). With pass 0 at 31 CPU minutes or more, the passes together stay
   above some 65 CPU minutes.

   Moving the horizontal wires from M2 to M4 in global routing (t13) left 29% fewer
   violations after pass 0 than t10 (mostly fewer M2 end-of-line keep-out errors, 711
   against 1,176 in CI) and cut pass 0 by 13%. Routed in full, t13 needed 86.0 CPU
   minutes of router passes against 97.4. ``bench/flow.py --time-only`` on its database
   gave a setup slack of 12.2 ps (slow) and 91.2 ps (fast), a hold slack of 17.7 ps
   (fast) and 36.7 ps (slow), 0 unconstrained endpoints and 0 route violations, with
   54.6 mm of wire and 139,091 vias (routed logic). Global routing derated M2 to the same
   resource at an adjustment of 0.95 (t14, 19,181) as at 0.9 (t13, 19,319). A wider cell
   padding (t11, t14) or moving the verticals from M3 to M5 as well (t15) gained 1 to 6%
   more in pass 0, and the tie cells (t9) and the lower top layer (t10) changed nothing.
   With no signal wire on M2 (t12) the router could not reach the cells' M1 pins.

   A 30 s ``perf record`` of the router of t10 in pass 0 put about a quarter of the time
   in the maze search and another quarter in memory allocation and the set-up of each
   tile's grid graph. Both grow with the nets and pins of the logic, so the lever left is
   fewer cells and nets (note 15.4).

   Global placement costs more with more threads on the shared machine. In CI (eight
   threads) its two runs took 6.7 CPU minutes and 2.5 wall minutes, and in t8 (three
   threads) 1.1 CPU minutes and 0.8 wall minutes, for the same placement settings. The
   router's CPU time a pass hardly changed between three and eight threads.

   The unchanged settings were run once more through the whole bench with
   ``NUM_CORES=6 signoff sim signoff/huadq.toml flow --out build/route-final`` on commit
   77efc6c, at load averages of 2 to 5. The router left the same violations after each
   pass as in CI (3,569, 245, 115 and 0), in passes of 41.1, 39.0, 13.0 and 4.1 CPU
   minutes. The bench's figures and the flow's CPU minutes are given in the following
   table (routed logic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Value
      * - Setup slack, slow and fast (ns)
        - 0.0045, 0.0874
      * - Hold slack, fast and slow (ns)
        - 0.0174, 0.0368
      * - Route violations
        - 0
      * - Unconstrained endpoints
        - 0
      * - Periods of ``clk_word``, ``clk_tx``, ``clk_rx`` (ps)
        - 2000, 500, 500
      * - Router, CPU and wall minutes
        - 100.3, 20.2 (passes 97.2)
      * - Whole flow, CPU and wall minutes
        - 109.9, 27.1

   ``flow/config.mk`` takes the M2 adjustment of t13 (``flow/global_route.tcl``,
   sourced before global routing). It cut the router by 11 CPU minutes in t13 and left
   the slow corner's setup slack at 12.2 ps against 4.5 ps.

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
   seen, and at 500 ps the latest read (4500 ps after the write) is still far ahead of
   the entry's next write 8000 ps after it. The pointer's bound holds the skew
   between its two bits far inside the 2000 ps between pointer steps, so the
   synchroniser never sees both bits change in one sample. The SDC's comments now say
   so, in place of "never seen before its entry settles".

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

   ``rst_n`` is an input on the word clock, so ``word_tx`` starts at the registers to
   leave it to ``reset``. A crossing with no timed path prints no bound, and
   ``bench/flow.py`` fails on it with ``crossing NAME has no timed path``. A worst path
   that is not a max-delay end prints ``none``, which fails as an unparsed figure, and
   the bounds must agree at both corners. The project rows ``flow_word_tx_bound``, ``flow_fifo_entries_bound``,
   ``flow_gray_pointer_bound`` and ``flow_reset_bound`` hold the routed figures to the
   SDC's bounds, and the early check compares its own figures with the same bounds. The
   bound of the worst path alone does not show a false path over part of a crossing
   while another of its paths keeps the bound, so the early check and the project rows
   ``flow_word_tx_paths``, ``flow_fifo_entries_paths``, ``flow_gray_pointer_paths`` and
   ``flow_reset_paths`` also hold each count to its expected value (``PATHS`` in
   ``bench/flow.py``).

   Each count is one path an endpoint, so it is the number of flip-flops that the
   crossing reaches. For ``word_tx`` these are the 4 ``tx_bits`` and 12 shift
   flip-flops of the word and ``toggle_sync[0]``. The RTL holds 8 copies of the first
   two, and the count of 17 is known from synthesis only, because synthesis merges the
   eight DQ that load the same word and drops the shift bits 0 to 3, which nothing
   reads. The 128 of ``fifo_entries`` are the ``raw_word`` flip-flops, 16 a DQ, each
   reading one of four entries. The 2 of ``gray_pointer`` are the ``gray_meta`` bits,
   and the 4 of ``reset`` are both flip-flops of the ``clk_tx`` and ``clk_rx`` reset
   synchronisers.

   The early check was run as ``make flow-check FLOW_CORES=2`` in copies of commit
   3893718 (``git archive``), clean and with each slip applied. The results are given in
   the following table (synthesised logic).

   .. list-table::
      :header-rows: 1

      * - Copy
        - Printed
        - Exit
      * - clean
        - periods 2000, 500, 500 ps, 0 unconstrained endpoints, bounds 500, 1500, 500,
          500 ps over 17, 128, 2 and 4 paths
        - 0
      * - ``tests/cases/flow/false_path_word_tx.patch``
        - ``error: crossing word_tx has no timed path``
        - 2
      * - ``tests/faults/flow_rx_period_ns.patch``
        - ``flow-check: clk_rx period 0.5 ps, not 500``, every bound as on the clean copy
        - 2
      * - entries at ``set_max_delay 2000``
        - ``flow-check: crossing fifo_entries bound 2000 ps, not 1500``
        - 2

   The exit is that of make, and the bench itself returned 1. Each took 40 to 49 s of
   wall time. ``tests/flow/false_path.sh`` runs the early check on a copy with the false
   path in the test suite (about 40 s) and passes only when it fails on ``word_tx``.

   The copy ``tests/cases/flow/false_path_fifo_entries_dq0.patch`` cuts the entries of
   DQ 0 into their 16 ``raw_word`` flip-flops, while the other seven DQ keep the bound.
   ``python3 bench/flow.py --early`` was run on it in a copy of commit 6e87de2 and, in
   ``tests/flow/false_path.sh``, on the tree of commit 4ffb392. The clean check was
   ``make flow-check FLOW_CORES=2`` on the same tree. The results are given in the
   following table (synthesised logic).

   .. list-table::
      :header-rows: 1

      * - Copy
        - Commit
        - Printed
        - Exit
      * - ``false_path_fifo_entries_dq0.patch``
        - 6e87de2
        - every bound as on the clean copy, 112 entry paths
        - 0
      * - ``false_path_fifo_entries_dq0.patch``
        - 4ffb392
        - ``flow-check: crossing fifo_entries 112 paths, not 128``
        - 1
      * - clean
        - 4ffb392
        - bounds 500, 1500, 500, 500 ps over 17, 128, 2 and 4 paths
        - 0

   Both planted copies now run in ``tests/flow/false_path.sh`` (about 75 s), which
   passes only when the second fails on the ``fifo_entries`` count alone. The flow bench
   on commit 4ffb392 (``NUM_CORES=2 signoff sim signoff/huadq.toml flow --corner tt
   --out /tmp/paths_flow -j 2``, routed logic) gave 17, 128, 2 and 4 paths at both
   corners, and every flow row was met, the four count rows among them. Setup slack
   was +55.3 ps (slow), hold slack +18.7 ps (fast), and the router left 0 violations.
   The bench took 20.4 minutes of wall time (16.7 of them in the detailed router) and
   36.5 CPU minutes on 2 cores.

   The whole bench then ran once as ``python3 bench/flow.py --work build/flow/full
   --cores 2`` on commit 3893718, beside other work at load averages of 2 to 4. Its
   figures are given in the following table (routed logic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Value
      * - Setup slack, slow and fast (ns)
        - 0.0122, 0.0912
      * - Hold slack, fast and slow (ns)
        - 0.0177, 0.0367
      * - Route violations (after passes 0 to 3)
        - 0 (2,478, 184, 52, 0)
      * - Unconstrained endpoints
        - 0
      * - Periods of ``clk_word``, ``clk_tx``, ``clk_rx`` (ps)
        - 2000, 500, 500
      * - Bounds of ``word_tx``, ``fifo_entries``, ``gray_pointer``, ``reset`` (ps)
        - 500, 1500, 500, 500
      * - Paths of the same
        - 17, 128, 2, 4
      * - Router, CPU and wall minutes
        - 39.0, 20.2
      * - Whole bench, CPU and wall minutes (``/usr/bin/time``)
        - 44.5, 24.8

   The router left the same violations after each pass as t13 in note 15.11, and the
   slack is that of t13 to 0.1 ps, as the new bound limits no path. ``report_checks`` on
   the same ``6_final.odb`` and ``6_final.spef`` at the slow corner gave the worst entry
   path 180.8 ps, 1305.9 ps inside its bound, and the worst Gray pointer path 130.4 ps.
   The router took 39.0 CPU minutes for the passes that took 86.0 in t13, and the cause
   of the difference was not looked into.

15.13 FIFO write selects
   The clean-clone CI run of commit 982b687 (``make ci-time``) failed ``flow_setup`` at
   -9.8 ps at the slow corner, the first failure of that row. The logic then held the
   re-centre command (303 more cells), and the placement moved. The worst path ran
   inside ``clk_rx`` from the FIFO's ``count`` through the decode of the write entry
   (half adder, OR3) and a chain of six buffers to the enables of 128 entry flip-flops:
   594.8 ps against 585.1 ps (``report_checks`` on that run's ``6_final.odb`` and
   ``6_final.spef``, routed logic). The repair at the clock tree stage stopped at
   -19.1 ps on 190 such endpoints, because it builds the enable net of 128 flip-flops
   spread over the core as a chain of buffers.

   A first fix loaded the slot and entry selects into flip-flops a clock ahead, so the
   decode left the path. The flow bench on it (``signoff sim signoff/huadq.toml flow``,
   routed logic) still gave -3.9 ps: the enable of one entry, now straight from its
   flip-flop, ran through ten buffers to the last of its 128 loads. Each nibble now goes
   straight into its place in the entry being filled, under a select of its own that is
   a flip-flop loaded a clock ahead, so 16 selects each drive 32 enables, and the 96
   flip-flops of the partial words are gone. The first nibble of an entry is written
   1.5 ns before the last, while the read stays two entries behind and meets each entry
   1.5 to 4.5 ns after its last nibble, 6.5 ns before the entry is filled again. The
   ``logic`` bench on the committed tables printed the same lines before and after
   both changes. The flow bench on the nibble selects (``signoff sim
   signoff/huadq.toml flow`` on the RTL of commit de53ba3, routed logic) gave a setup slack of
   +55.3 ps at the slow corner and +91.2 ps at the fast one, hold slack +18.7 ps (fast),
   0 route violations and every crossing timed at its bound.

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
Branches that no output follows are merged by symmetry, with the resistance divided
and the capacitance and device multiplier raised, and the other seven DQ end in
replica clock inputs built with a multiplier on the devices: a slicer's clocked gates
(8 NMOS and 6 PMOS fins) and four flip-flop clock inverters, each loaded by the gates
of the flip-flop's inner clock. The tree is placed on the strobe supply in the lane, so
its energy is shared by the eight DQ with the rest of the strobe path.

Every leaf carries one slicer clock and four flip-flop clock inputs. On ph1 they are
the capture flip-flop of slicer 3 and the three retiming flip-flops of note 14.1. On
ph0, ph2 and ph3 three replicas in the tree stand for the retiming flip-flops. The
replica's inverter has 4 fins a side, twice the kit cell's, because at 2 fins ph1 was
still 0.5 ps later than the other phases at ss. The divider's output inverters were
left at 4 fins, because the tree's root is a lighter load than the slicer and
flip-flops they drove before.

The block runs and the lane clock DQ 0's slicers, capture and retiming flip-flops from
the leaf, and the logic's ``clk_rx`` (ph3) and the retimed bits are both taken there,
so the receive boundary of note 14 keeps its relative timing. The phase instants of the
strobe-path block run (``phase0_s`` to ``phase3_s``) are now those of the leaf, and
the run adds the tree delay (rising divider output to rising leaf at VDD/2, the worst
phase) and the leaf edge (10 to 90%, the worst phase and edge) to the summary as
``phase_tree_delay_s`` and ``phase_tree_edge_s``. The model and lane benches print them
as ``phase_tree_delay_ps`` and ``phase_tree_edge_ps``, and the row ``phase_tree_edge``
holds the leaf edge at ss to 30 ps.

16.1 Runs with the tree
   The model bench was run on the schematic (transistors, model on transistor block
   runs) at each corner by ``signoff sim signoff/huadq.toml model --corner C --at
   channel_loss_db=9.0 --out build/runs/model_C`` on commits cafc03a (ss) and 333a0e3
   (tt and ff), which differ only in the fault patch of note 16.4, and compared with
   the CI run of commit 4d8dd51 in the following table. The leaf edge before the tree is
   the divider's own output edge in the same block run, whose worst case was ph1 with
   its three retiming flip-flops. The phase spread is the largest less the smallest of
   the four gaps ph0 to ph1, ph1 to ph2, ph2 to ph3 and ph3 to ph0 at the slicers.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Tree delay (ps)
        - Leaf edge, before and after (ps)
        - Phase spread, before and after (ps)
        - Timing margin, before and after (UI)
        - Voltage margin, before and after (mV)
        - Training clocks, before and after
        - Strobe delay code, before and after
      * - tt
        - 75.2
        - 19.7, 16.5
        - 6.4, 0.9
        - 0.584, 0.583
        - 50.9, 51.1
        - 1830, 1830
        - 23, 42
      * - ss
        - 96.4
        - 27.8, 22.8
        - 10.1, 2.3
        - 0.568, 0.569
        - 51.1, 52.2
        - 1830, 1830
        - 29, 38
      * - ff
        - 58.8
        - 14.6, 12.7
        - 4.4, 0.2
        - 0.559, 0.559
        - 43.9, 44.4
        - 1830, 1830
        - 57, 28

   The four tree delays of a corner agree within 0.01 ps, and ph1 no longer lags.
   The gaps left are 126.0 and 123.8 ps at ss, alternating between the phases that the
   divider's two latches launch, so they come from the divider and the strobe receiver
   and not from the loads. The strobe training absorbs the tree's latency with the delay
   code, and every run trained with no flag.

   The lane was run on the schematic at tt by ``signoff sim signoff/huadq.toml lane
   --corner tt --at wire_cap=1.5e-16 --out build/runs/lane_tt`` on commit cafc03a, with
   the model's codes. Its figures are given beside those of the CI run of commit
   4d8dd51 in the following table.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - Bit errors (clk_rx 1 UI early, late)
        - 0 (0, 0)
        - 0 (0, 0)
      * - Eye height (mV), width (UI)
        - 97.3, 0.930
        - 97.3, 0.934
      * - Energy (pJ/bit)
        - 0.474
        - 0.488
      * - Strobe supply share (pJ/bit)
        - 0.098
        - 0.112
      * - Model height, width error (%)
        - 0.07, 0.42
        - 0.02, 0.84
      * - Model phase, worst slicer (UI)
        - 0.062, 0.080
        - 0.066, 0.068
      * - Slicer clock instants (UI, folded)
        - 0.727 to 0.754
        - 0.736 to 0.741
      * - Latency (bits)
        - 20
        - 21
      * - Bench CPU, wall (min)
        - 32.5, 33.4
        - 29.3, 26.1

   The lane at ss (``signoff sim signoff/huadq.toml lane --corner ss --at
   wire_cap=1.5e-16 --out build/runs/lane_ss`` on commit 333a0e3) is compared in the
   same way in the following table.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - Bit errors (clk_rx 1 UI early, late)
        - 0 (0, 0)
        - 0 (0, 0)
      * - Eye height (mV), width (UI)
        - 96.6, 0.918
        - 96.5, 0.918
      * - Energy (pJ/bit)
        - 0.440
        - 0.453
      * - Strobe supply share (pJ/bit)
        - 0.091
        - 0.104
      * - Model height, width error (%)
        - 1.87, 0
        - 1.88, 0
      * - Model phase, worst slicer (UI)
        - 0.035, 0.063
        - 0.061, 0.065
      * - Slicer clock instants (UI, folded)
        - 0.916 to 0.959
        - 0.951 to 0.961
      * - Latency (bits)
        - 21
        - 20
      * - Bench CPU, wall (min)
        - 30.9, 31.1
        - 29.0, 27.0

   The tree adds 0.013 to 0.014 pJ/bit to the strobe supply's share, which holds the
   byte's tree and its replica clock inputs divided among the eight DQ. The mean phase error of the model (``model_phase``)
   grew from 0.035 to 0.061 UI at ss and from 0.062 to 0.066 UI at tt, while the worst
   slicer's fell at tt. The slicer decks of the block runs still clock each slicer
   through a kit inverter from a 20 ps ramp, while the leaf edge is now 23 ps at ss
   against the divider's 14 ps (28 ps on ph1) before, and the aperture depends on the
   clock edge. That is the likely cause, but no slicer deck with the leaf's edge has
   been run.

   The model's capture timing is unchanged in form. ``clk_rx`` and the retimed bits
   both come from the leaf in the lane, and the model takes ph1 and ph3 from the same
   leaf instants of the block run, so the relative timing of note 14 holds, as the
   early and late reads of the lane show. The phase error of ``bench/link.py`` compares
   the lane's leaf instants with the block run's leaf instants plus the apertures, which
   the slicer decks still measure against their own clock crossing.

   The committed block tables of the logic bench were regenerated with the tree by
   ``make block-tables`` (the same three model runs, on commit 333a0e3, with the same
   figures as above), and ``make test`` then passed all 177 tests with no listed miss.

16.2 Leaf edge of the first sizing
   The first tree had repeaters of 8, 16, 12 and 12 fins (root, side, group, pair, n
   and p together), sized for the gate loads alone. In a scratch copy of the strobe
   block run at ss (the deck of the CI run of commit 4d8dd51 with the tree added, run
   by ngspice alone) its leaf edge was 89 ps and its delay 211 ps. The 150 µm segment
   (1.8 kΩ and 26.4 fF) left an edge of 130 ps at the side driver and 150 ps at the far
   end, and each later stage passed on most of it. The side drivers were widened to 32
   fins a side so that the far end is set mostly by the wire, and the group and pair
   repeaters to 32 fins (pair PMOS 40, because the rising edge is the slower one at
   ss) so that each sharpens its input. The same scratch deck then gave 22.8 ps, as did
   the model run at ss.

16.3 Replica of a flip-flop clock input
   With replica clock inverters of the kit flip-flop's size (2 fins a side) on ph0, ph2
   and ph3, the scratch deck at ss (group and pair repeaters then 24 fins a side) still
   gave ph1 a delay 0.5 ps longer and an edge 1.5 ps slower than the other phases, most
   likely because the kit cell's clock pin carries its own wiring and the Miller charge
   of its inner clock. At 4 fins a side the delays matched within 0.1 ps and the edges
   within 0.4 ps, and the replicas of the other seven DQ use the same size.

16.4 Fault patch after a comment change
   The divider's output inverter changed only its comment, to name the tree's root as
   its load. The fault patch ``wide_phase_buffer`` holds that line as context and no
   longer applied. Its context line was brought up to date and the patch is otherwise
   unchanged. Its model run at ss, with the tree and the delay unit of 5.10 (the patch
   applied to a copy of commit d189564, ``signoff sim signoff/huadq.toml model --corner
   ss --at channel_loss_db=9.0 -j 1``), gave a timing margin of 0.242 UI, under the
   0.25 UI of ``margin_time``, so the fault is still caught, with less room than the
   0.215 UI of note 12.2. It trained in 1,830 clocks with no flag.

16.5 Doubled wire load
   With every wire load doubled the tree's wire is 246 fF a phase, and the model bench
   at ss (``signoff sim signoff/huadq.toml model --corner ss --at channel_loss_db=9.0
   --at wire_cap=3e-16 -j 1 --out build/runs/model_ss_wire2x`` on commit 333a0e3, model
   on transistor block runs) gave a tree delay of 155.9 ps and a leaf edge of 36.0 ps,
   over the 30 ps that the leaf edge is held to at the nominal load. The far end of
   each 150 µm segment then sets the edge, with an RC of about 110 ps at ss. The
   margins held (0.573 UI and 51.7 mV) and training took 1830 clocks with no flag.
   Note 16.7 mends it with repeaters inside the segments.


16.6 Strobe bench through the tree
   The receiver and idle runs of the ``strobe`` bench loaded the divider with one DQ's
   clock inputs, a kit inverter for each slicer and seven kit flip-flops, so ph1 carried
   the three retiming flip-flops and no tree stood between the divider and the slicers.
   Its phase-spacing figure was therefore the divider's under an uneven load, and not the
   byte's. Both runs now drive ``phase_tree`` from the divider. DQ 0's four slicers, four
   capture flip-flops, three retiming flip-flops and the retiming inverter are placed on
   the leaf (``sck0`` to ``sck3``) as in the lane, and the other seven DQ are the tree's
   own replica clock inputs. DQ rests at VDDQ through 25 Ω and 200 fF. Vref reaches the
   slicers through 9.3 kΩ onto 500 fF, which is the DAC's output resistance at mid code
   at tt (the 4.67 ns mid-range step of the committed tt block tables over its 500 fF).
   The idle run gives each of its two receivers its own tree and DQ 0 loads.

   ``phase_error_ps`` is now taken at the leaf, where the slicers are clocked. The bench
   also prints the divider's own spacing as ``divider_phase_error_ps`` and the largest
   distance of a leaf high time from 250 ps as ``leaf_duty_error_ps``. ``rx_duty_error_ps``
   is still taken at the receiver outputs, and ``rx_idle_edges`` still counts the
   receiver and divider outputs, as the row ``strobe_idle`` reads it. The self-test
   covers the new column choice with a skewed leaf against an even divider and the
   reverse, a long ck and a long ckb, and a missing, short or dead leaf column.

   The bench was run on the schematic (transistors) by ``signoff sim
   signoff/huadq.toml strobe --corner C -j 2 --out DIR`` for tt, ss and ff, on commit
   ef158ab before and on commit f86a1f5 after. Its receiver-run figures are given in the
   following table, in ps. Before the change the spacing was taken at the divider
   outputs.

   .. list-table::
      :header-rows: 1

      * - Point
        - Phase spacing, before and after
        - Divider spacing, after
        - Receiver duty, before and after
        - Leaf duty, after
      * - tt -40 °C
        - 2.56, 0.05
        - 0.02
        - 0.14, 0.06
        - 5.45
      * - tt 105 °C
        - 3.10, 0.08
        - 0.03
        - 0.87, 0.84
        - 6.34
      * - ss -40 °C
        - 3.09, 0.02
        - 0.01
        - 0.61, 0.66
        - 6.86
      * - ss 105 °C
        - 3.98, 0.01
        - 0.01
        - 0.98, 0.96
        - 8.25
      * - ff -40 °C
        - 2.18, 0.08
        - 0.00
        - 0.60, 0.58
        - 4.57
      * - ff 105 °C
        - 2.52, 0.10
        - 0.00
        - 0.56, 0.50
        - 5.27

   The spacing error before came from ph1's three retiming flip-flops. Each phase now
   drives an equal tree root, and the leaf loads are matched (note 16.3), so the spacing
   at the leaf is 0.1 ps or less at every point. The receiver run has no receiver offset,
   so the alternating gaps of note 16.1 are not in these figures. Every leaf is high for
   4.6 to 8.3 ps less than half the 2 GHz period. The divider's outputs are high for
   236.8 to 242.4 ps at VDD/2, and the tree's four inverters give back 3.0 to 4.9 ps of
   it. No row reads the duty cycle of a phase.

   Every row of the bench was met at both temperatures of each corner before and after,
   and ``rx_idle_edges`` stayed 0. The delay, latch and idle figures are unchanged. The
   receiver run took 2.8 to 3.4 CPU s before and 4.8 to 5.5 CPU s after, and the idle
   run 8.3 to 10.3 CPU s before and 13.2 to 14.3 CPU s after, from a rerun of each deck
   by ngspice in the run folders of the six points. The bench printed
   ``bench_cpu_s`` of 133 to 145 s before and 139 to 171 s after, on a shared machine,
   where the delay sweep takes most of it.


16.7 Repeaters along the 150 µm segments
   With every wire load doubled the leaf edge at ss was 36.0 ps against its 30 ps
   (note 16.5). Each 150 µm segment is 2.1 kΩ at ss and 52.8 fF at 0.3 fF, and its far
   end rose in 160 ps, an edge set by the wire (note 16.2), so the group repeater started
   from a slow edge that the group and pair stages could not sharpen. Two repeaters of 32
   fins a side now split each segment into three lengths of 50 µm, so each phase passes
   six inverters and the leaf keeps the divider's polarity. The group repeaters were
   widened to 48 fins a side and the pair repeaters to 48 and 64 fins, because the
   group and pair stages then set the edge. The root (8 fins a side, the divider's
   load) and the side drivers (32) are unchanged, and so are the replica clock inputs
   of DQ 1 to 7.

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
      * - repeaters every 50 µm, group 48, pair 40 and 48
        - 44.9
        - 28.1, 26.4
        - 124.7
      * - repeaters every 50 µm, group 48, pair 48 and 64 (taken)
        - 44.8
        - 24.6, 24.6
        - 123.4

   Side and segment repeaters of 24 fins left the leaf edge at 28.3 ps and the delay
   at 133.5 ps with the third sizing, so they were kept at 32.

   The model bench was then run on the schematic (transistors, model on transistor
   block runs) by ``signoff sim signoff/huadq.toml model --corner C --at
   channel_loss_db=9.0 [--at wire_cap=3e-16] -j 2`` on the tree of commit aed054f and
   on commit ef158ab for the figures before. Its figures are given in the following
   table. The phase spread is the largest less the smallest of the four gaps between
   the leaf phases.

   .. list-table::
      :header-rows: 1

      * - Corner, wire load
        - Tree delay, before and after (ps)
        - Leaf edge, before and after (ps)
        - Phase spread, before and after (ps)
        - Timing margin, before and after (UI)
        - Voltage margin, before and after (mV)
        - Training clocks, before and after
      * - ss, 0.3 fF
        - 155.9, 123.4
        - 36.0, 24.6
        - 2.0, 2.0
        - 0.601, 0.573
        - 51.0, 51.0
        - 2627, 2628
      * - ss, 0.15 fF
        - 96.4, 83.1
        - 22.8, 16.7
        - 2.0, 2.0
        - 0.573, 0.573
        - 41.2, 40.8
        - 2629, 2624
      * - tt, 0.15 fF
        - 75.2, 64.8
        - 16.5, 12.5
        - 0.8, 0.8
        - 0.583, 0.584
        - 51.3, 51.5
        - 2629, 2627
      * - ff, 0.15 fF
        - 58.8, 51.2
        - 12.6, 9.8
        - 0.2, 0.2
        - 0.571, 0.571
        - 44.2, 44.5
        - 2630, 2630

   Every run trained with no flag. The four phase delays of a run agree within 0.17 ps.
   At ss with doubled loads the trained strobe code moved from 16 to 24 and the timing
   margin fell from 0.601 to 0.573 UI, the same margin as at the nominal load, while the
   leaf's phase spread stayed at 2.0 ps. The same model runs at tt and ff with doubled
   loads (commit aed054f) gave a tree delay of 94.5 and 72.8 ps and a leaf edge of 18.2
   and 13.8 ps.

   The lane at ss (``signoff sim signoff/huadq.toml lane --corner ss -j 2`` on commit
   aed054f, transistors) ran at both loads with no bit error. At 0.15 fF it gave an eye
   of 88.9 mV and 0.895 UI and a model phase error of 0.014 UI, and at 0.3 fF an eye of
   96.4 mV and 0.922 UI, a model phase error of 0.034 UI and a leaf edge of 24.6 ps. The
   lane at tt (``signoff sim signoff/huadq.toml lane --corner tt --at wire_cap=1.5e-16
   -j 1``, transistors) gave 0.493 pJ/bit on commit aed054f against 0.490 pJ/bit on
   commit ef158ab, and the strobe supply's share rose from 0.114 to 0.116 pJ/bit. Its
   model phase error rose from 0.047 to 0.055 UI.

   The fault patch ``wide_phase_buffer`` changes only ``spice/div2.sp`` and still
   applies. On a copy of commit aed054f with the patch applied, the model run at ss
   (``signoff sim signoff/huadq.toml model --corner ss --at channel_loss_db=9.0 -j 2``)
   gave a timing margin of 0.108 UI and a voltage margin of 6.6 mV, so ``margin_time``
   still catches it, and it trained in 2,623 clocks with no flag. ``make test`` on
   commit aed054f passed all 195 tests with no listed miss.

   The project row ``phase_tree_edge_wire2x`` holds the lane's leaf edge at ss with
   every wire load doubled to 30 ps. It reads the lane's own block runs at that load,
   which the eye rows of the doubled load already need, so it adds no run. The block
   tables of the logic bench and the wire-load table were not regenerated with this
   tree.


16.8 Tables rerun on the repeated tree
   ``make block-tables`` on commit 01e70e0 (transistor block runs) rewrote the committed
   tables of ``tests/cases/blocks`` with the tree of note 16.7. ``make train
   TRAIN_CORNER=C`` on them (model) gives tt code 54, 0.584 UI and 51.5 mV; ss code 52,
   0.573 UI and 40.8 mV with de-emphasis 2; ff code 40, 0.571 UI and 44.5 mV; each in
   2,624 to 2,630 word clocks with no flag. The ss window moved from code 15 to code 52,
   because the longest coarse run changed with the tree's delay. On the new tables the
   logic bench case ``recentre_far_ss`` failed once, which note 18.6 mends. ``make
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
clocks, and the fine steps are checked over 32 words (note 17.6). The latency at code 0 (L0) comes from the block tables as the strobe lag (line
at code 0 and split), the time at which the step response built from the pulse table
reaches half the swing (flight included), the receiver and divider, and the tree delay.
The summary's ``phase0_s`` is ph0's leaf edge folded into 4 UI of the pulse frame, in
which strobe edge k leaves the serialiser at k UI, and ph0 follows the rising DQS_t
edges, so L0 is ``phase0_s`` unfolded in steps of 2 UI to the first value above the
other three terms. Its parts are given in the following table, in ps, for the committed
tables (``make block-tables`` on commit 333a0e3, transistor block runs) and the ss
tables of the 12 dB row (``signoff sim signoff/huadq.toml model --corner ss --out
build/runs/model_ss_clean`` on commit 88a1269). The model prints L0 as
``strobe_latency_ps``, and the other parts come from the same formula applied to the
tables.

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
   code reaches the slicers 3.1 to 3.8 ns later on the 9 dB channel and up to 4.65 ns
   on the 12 dB channel. With the guard of 2 word clocks the first word booked to a
   code was therefore partly sliced under the code before it, which neither bench saw.

   The booking was measured on scratch copies of the model of commit 88a1269 (not
   committed), with the guard at 2 or 5, that invert one decision of DQ 0 after
   training and note the word clock on which ``word_error`` rises, and that read the
   sequencer's tag pipeline through Verilator's internal signals. At the ss tables a word reaches the checker 9.875 to
   11.75 ns after its slicers decide, and 11.875 to 13.75 ns with the receive side
   moved 1.5 ns against the word clock, which is the other read position of the FIFO.
   The first word booked to a code, (``DL_GUARD`` + ``rx_latency``) word clocks after
   the write, also reads the 7 bits before it, so its earliest decision lies at least
   (``DL_GUARD`` + 5) x 2 ns - 13.75 ns - 0.875 ns after the write. The margin of that
   decision over the first strobe edge under the new code, the worst over every code
   of a training at ss, is given in the following table.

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
   edge with the code in force when its strobe edge entered the line. ``clk_rx`` and
   the strobe enable follow the same edges, the enable taken from the word that
   launched the edge (4 UI after its ``clk_tx`` edge, as the data), where it was taken
   one flight time before the slicer event. In the loopback each ph3 edge takes the
   code in force ``strobe_latency_ps`` before its place at code 0, and the cases at ss
   set that latency from the ss tables. The knob ``strobe_latency_s``
   (``--strobe-latency``) replaces L0.

   ``DL_GUARD`` is 5 word clocks, which covers 5.375 ns and leaves 0.73 ns over the
   4.65 ns of ss at code 127 on the 12 dB channel with the FIFO read late. Each delay
   code now takes 9 word clocks instead of 6. The strobe sweep's time-out rose from 320
   to 416 word clocks and the Vref sweep's fell from 1,280 to 1,120, so the time-outs
   sum to 1,024 (ZQ, two steps) + 64 + 4 x 416 (first sweep, two retries, re-centre) +
   1,120 + 200 = 4,072 word clocks with both retries. The Vref time-out still covers
   the sweep with a one-code wait of up to 13 word clocks (DAC_WAIT[4:0], 12 at
   reset). The Icarus training bench (``bash tests/rtl/bench.sh train
   +expect_flags=0``, commit 88a1269) gives 2,051 word clocks, 2,364 with one retry
   (``+vref_shift=14``) and 2,677 with two (``+vref_shift=-16``), so each strobe sweep
   takes 373 word clocks against 262 before and a retry 313 against 220. The model
   gives 2,053 at every corner.

17.2 Trained codes before and after
   The model was run on the committed tables by ``make train TRAIN_CORNER=C`` (model,
   ``--noise-rms 0.002 --jitter-rms 1e-12 --seed 7 --dm auto``) on commit c49ea56
   (before) and 88a1269 (after). The figures are given in the following table.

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
      * - Vref codes DQ 0 to 7, before
        - 31 32 34 32 32 31 29 34
        - 28 30 31 30 29 29 27 32
        - 35 38 38 37 36 36 34 38
      * - Vref codes DQ 0 to 7, after
        - 30 34 33 32 31 31 29 35
        - 28 31 31 29 28 28 27 32
        - 36 38 38 37 35 36 34 40
      * - Timing margin (UI), worst DQ
        - 0.583 (1), 0.584 (4)
        - 0.598 (1), 0.563 (4)
        - 0.540 (7), 0.509 (4)
      * - Voltage margin (mV), worst DQ
        - 50.8 (3), 51.3 (3)
        - 52.4 (3), 52.4 (3)
        - 33.4 (3), 44.6 (3)
      * - Training clocks
        - 1,830, 2,053
        - 1,830, 2,053
        - 1,830, 2,053

   The delay codes moved by at most one code, the Vref codes by one or two codes on some
   DQ. At ff the de-emphasis changed from 2 to 3 (scores 2.028 and 2.038, against 2.159
   and 2.086 before), which trades 0.031 UI for 11.2 mV. At ss the timing margin fell by
   0.035 UI at the same delay code, because DQ 4's Vref moved from 29 to 28. The 12 dB
   row at ss trains in 2,053 word clocks with no flag, 0.404 UI and 19.1 mV
   (``build/runs/model_ss_clean``, commit 88a1269, model on transistor block runs).
   No lane was run on the new codes.

17.3 Latency sweep and the four checked words
   The logic bench case ``strobe_latency_K_8`` trains on the ss tables with the knob set
   to K/8 word clock (K = 0 to 20) and compares the trained delay code with the centre
   of a reference window measured on the same link. There every code is set by the DL
   override at the trained Vrefs, held 24 word clocks and checked over 32 words, in
   which every slicer meets every bit of the PRBS-7 period. At commit 88a1269
   (``build/bin/logic_bench --tables tests/cases/blocks``, logic on the model) 13 points
   pass and K = 3 to 10 fail: the trained code is 15 and the reference centre 16.5 or
   17. With ``DL_GUARD`` at 2 in a scratch build all 21 passed.

   The misses do not come from the latency. The trained window was 4 or 5 to 26 where
   the reference found 7 or 8 to 26, because the sequencer checks each code over four
   words, in which each slicer meets only 16 of the 127 bits of PRBS-7, and the left
   edge of the ss window fails only on a few patterns. On the trained link at K = 4,
   codes 4, 5, 6 and 7 erred in 58, 27, 14 and 5% of 254 words and passed 7, 30, 57 and
   86% of the four-word checks within them (scratch copy of the model), so a sweep
   finds that edge up to three codes early depending on where its checked words fall in
   the sequence. With the guard at 2 the first booked word of each fine code was partly
   sliced under the failing code below it, which hid that leniency at the left edge.
   Over 64 data phases (the data delayed by 0 to 63 whole UI, scratch builds of the
   logic with the guard changed and the strobe time-out raised), the trained code lay
   more than one code from the reference centre in the numbers of trainings given in
   the following table, with the mean of trained code less centre. Guards of 2 to 4 do
   not cover the tables' latency at every code.

   .. list-table::
      :header-rows: 1

      * - ``DL_GUARD``
        - ss, tables' latency
        - ss, latency 0
        - tt, tables' latency
        - ff, tables' latency
      * - 2
        - 4, +0.38
        - 0, -0.23
        -
        -
      * - 3
        - 4, -0.05
        - 3, -0.35
        -
        -
      * - 4
        - 13, -0.52
        - 19, -0.95
        -
        -
      * - 5
        - 22, -0.98
        - 11, -0.59
        - 34, -0.94
        - 3, -0.30
      * - 6
        - 6, -0.37
        - 0, -0.24
        - 28, -0.77
        - 9, -0.76
      * - 7
        - 1, -0.69
        - 12, -0.83
        -
        -
      * - 8
        - 3, -0.55
        - 5, -0.51
        -
        -

   No guard holds the trained code within one code of the centre at every data phase,
   and the sequencer trains about half a code to one code early on average. The same
   leniency made ``vref_start_low_ss`` fail: its start code 18 passes no delay code in
   the noiseless eye (DQ 0 needs 23 or more), yet a four-word check passed one and no
   retry was needed (2,050 word clocks against 2,059). The nine cases stay as listed
   misses in ``tests/known_misses``: ``make test`` runs each alone and reports it, and
   every other case of the two random-start runs still gates it. The ``logic_bench``
   row counts them as failures. A fine sweep that checks every code over a whole PRBS-7
   period at each slicer (32 words) would remove the leniency at the edges, at about
   170 word clocks a strobe sweep, which the time-out sum cannot take without a
   shorter ZQ time-out.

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
   With the guard at 5 (commit 88a1269) nine cases of the logic bench failed: eight
   latency points (note 17.3) and ``vref_start_low_ss``, so the ``logic_bench`` row
   would have failed. Scratch builds of the merged tree (commit b0bca1c with the guard,
   the fine check and the coarse rule changed as the table gives, ``build/bin/logic_bench
   --tables tests/cases/blocks``, logic on the model) decided the fix. They are given in
   the following table.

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

   ``vref_start_low_ss`` failed with the guard at 2 too once the model applied the
   latency: at start code 18 one coarse code passed its four words, though the eye is
   closed there, so no retry was made. A passing run of one coarse code no longer counts
   as a window, and the case retries again (2,048 word clocks). The 32-word fine check
   passed every latency point, but it needs a strobe time-out of about 560 word clocks,
   over the 4,096 that the time-outs may sum to with the ZQ time-out of 512 a step, and
   it left the re-centre case under 0.25 UI. The guard therefore stays at 2, and each
   code's first checked word is still partly sliced under the code before it in
   silicon, which the model now shows. All 21 latency points pass there. A guard that
   covers the latency waits for a fine check over a whole PRBS-7 period and a new split
   of the time-outs, and the row ``delay_guard`` stays in ``signoff/pending``.

   The merged tree at commit 8288d88 gives the following figures (``make train
   TRAIN_CORNER=C``, model on the committed block tables): tt code 52, 0.584 UI,
   49.1 mV; ss code 81, 0.568 UI, 50.0 mV; ff code 37, 0.561 UI, 44.6 mV, each in 1,831
   word clocks with no flag and de-emphasis 3. At ss training now takes the window one
   UI later than code 47, because the longest run wins by one code. ``signoff sim
   signoff/huadq.toml model --corner ss`` on the same commit (model on transistor block
   runs) met every row: 0.568 UI, 50.0 mV, 1,831 clocks, and at 12 dB code 47, 0.391 UI
   and a ``ber_log10`` of -36.5. ``signoff sim signoff/huadq.toml lane --corner C`` on
   the same commit (transistors at the model's codes) met every row at tt, ss and ff
   with 0 errors in 132 bits at both wire loads, but the trained instant now lies 0.093,
   0.089 and 0.030 UI from the lane's eye centre at tt, ss and ff, against 0.069, 0.047
   and 0.062 before the model applied the latency, and against 0.10 for ``model_phase``.
   That is the offset that a guard covering the latency is meant to remove.

17.6 Guard of 5 and the long fine checks
   With the guard at 5 the four-word check found the ragged edges of the windows (note
   17.3), so the fine steps must check a whole PRBS-7 period at each slicer. The logic
   bench (``build/bin/logic_bench --tables tests/cases/blocks``, logic on the model) was
   run on scratch builds of commit 16b9c7f with the changes of the following table,
   each row adding to the one above. The failing case ``recentre_drift_ss`` needs 0.25 UI
   at the trained Vrefs after the command, and its margin depends only on them.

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
   (coarse strobe sweeps) + 2 x 336 (fine) + 1,184 (Vref) + 200, each covering
   DAC_WAIT up to 31 and 13, RX_LATENCY up to 15 and a slew over the whole line (note
   18.5). The guard covers 5.375 ns, 0.73 ns over the 4.65 ns of ss at code 127 on the
   12 dB channel with the FIFO read late (note 17.1).

   On commit bd8d31f the logic bench passed all 113 cases, with 2,630 word clocks of
   training at tt and 2,950 with one Vref retry. The Icarus training bench gives 2,622
   word clocks, 3,278 with two retries (``bash tests/rtl/bench.sh train
   +vref_shift=-16``), and ``make test`` passed 195 tests on the same change over commit
   6e87de2. ``make train TRAIN_CORNER=C``
   (model on the committed tables) gives tt code 50, 0.584 UI, 51.3 mV, de-emphasis 3;
   ss code 15, 0.573 UI, 41.2 mV, de-emphasis 2; ff code 36, 0.571 UI, 44.2 mV,
   de-emphasis 3; each in 2,629 or 2,630 word clocks with no flag. ``signoff sim
   signoff/huadq.toml lane --corner C`` on the same commit (transistors at the model's
   codes) met every row at tt, ss and ff, with the trained instant 0.047, 0.004 and
   0.014 UI from the lane's eye centre, against 0.093, 0.089 and 0.030 UI with the
   guard at 2. ``delay_guard`` left ``signoff/pending``.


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
   long run of zeros (``blk_dq_zeros``): gmin and source stepping failed and the
   operating point ended with a time step too small at node ``xdrv.mainb``. Nodes
   between off devices float at -40 °C, which note 8.3 met with main high at ff. Both
   states now take the 1 Gohm shunts of the transient that starts from them. At ss
   105 °C and ff -40 °C the runs of commit fa28dbd then gave the codes and margins of the
   committed tables (ss: code 47, 0.598 UI, 52.4 mV; ff: code 38, 0.540 UI, 33.4 mV),
   with ``low_v`` lower by under 0.4 uV.

18.2 Longest window after a swing
   Trained on its own tables, ss at -40 °C chose code 27 and at 105 °C code 47. After the
   swing from 105 to -40 °C the strobe samples 60.7 ps earlier against the data, and the
   command moved the code from 47 to 65, while the window at code 27 lies one UI away.
   A command that took the longest run, as training does, could take that window, and
   every word would then be one bit off the kept slip. The command's coarse sweep takes
   the run nearest the old code instead (``nearest_run``), which is right while the
   strobe has moved by less than half a UI (62.5 ps). The ss swing of the whole range
   came within 1.8 ps of that limit at code 47 (commit 7888300).

   After the model applied the strobe path's latency (note 17), ss training at 105 °C
   took the window at code 81, one UI later, and ``make drift`` at commit 8288d88 (model
   on the transistor block runs of commit fa28dbd) failed there. Down to -40 °C the
   strobe moves 92.7 ps and the DQ path 15.6 ps, 77.1 ps against the data, so the
   nearest run was the one a UI away: the command took code 66 with no flag and
   ``framing_shift`` gave -1 bit. The drift grows with the code, because the line's
   delay a code changes with temperature. The command now checks the framing and aligns
   again when the words have moved (note 18.6).

18.3 Checker blind to a slipped word
   ``huadq_drift`` on the trapezoid tables with the strobe moved 0.68 UI (the test
   ``drift_run_far``) re-centred with no flag and counted no word error after the
   command, although the window taken was the one a UI away. The self-synchronising
   PRBS-7 checker accepts a stream slipped by a bit. The model now compares the bits
   that each slicer decides before the swing and after the command, edge for edge
   (``framing_shift``), which gave 1 bit there and 0 in the four runs of ``make drift``.
   The logic checks the framing itself since note 18.6, and the model adds the change
   of slip and word delay to ``framing_shift`` to give the shift of the delivered words
   (``word_shift_bits``).

18.4 Divider state of the block tables
   Each block run starts the divider afresh, so the tables of two temperatures can hold
   its two states, every phase two UI apart. A trial build that swapped such tables in
   as read moved every word by two bits against the kept slip (``framing_shift`` of -2
   with the test tables ``drift_hot_turned``). ``set_tables`` now takes the new phases and instants to
   within one UI of the running ones by steps of two UI, as silicon keeps its divider
   state through a swing. The ss and ff tables of ``make drift`` hold the same state at
   both ends.

18.5 Nibble slip in the command's sweeps
   With the framing check of note 18.6 in a scratch build of commit 16b9c7f, the
   command of ``recentre_drift_ss`` found every DQ's word 4 bits off the sent word, even
   with the strobe not moved at all. The command's sweeps jump the delay code from the
   trained code to 0 and from the last coarse code, 124, down to the fine codes, which
   moves the strobe edges by up to 3 UI at once. A line whose delay falls by more than a
   UI skips strobe edges, so the divider and the FIFO's nibble count lose their place,
   and the model's capture windows then hold two edges or none (model README, section
   2.3). Training never saw it, because its alignment comes after the sweeps. The
   sequencer now moves ``dl_code`` by at most 8 codes (about 30 ps) a word clock toward
   the code it sets, and a sweep's guard starts when the code has arrived. On commit
   bd8d31f the command keeps the framing, and ``recentre_drift_ss`` passes in 672 word
   clocks.

18.6 Framing check of the command
   After its sweeps the command waits 24 word clocks and then compares each DQ's
   slipped word with the sent word at that DQ's trained latency for 16 word clocks,
   on the comparators of the alignment search. A first build ran the alignment of
   training when any DQ differed. The logic bench case ``recentre_far_ss`` moves the
   strobe 80 ps at ss, past half a UI: the command took the window a UI away and aligned
   again, and on the committed tables of commit 01e70e0 (``make block-tables``, the
   repeated tree) the delivered words then moved by 16 bits, because the equalised word
   latency grew by one word. Kept at the common latency of training, the alignment could
   not fit one DQ's word delay and ended with ``align_timeout``.

   When the framing misses, the command now sweeps again for the passing run nearest
   the old code mirrored about the window it took. A strobe moved by d past half a UI
   took the window that lies UI - d before the old code, and the old window lies d
   beyond it, so the mirrored code is nearer the old window while d is under about
   three quarters of a UI. The framing is then checked again, and only when it misses
   again are the words aligned anew, at the common latency of training, with
   ``align_timeout`` if a DQ's word delay cannot make it up. On commit 625981d the case
   passes with the strobe moved 80, 100 and 110 ps (scratch builds for the last two) on
   the tables of commit 01e70e0 and on those before, the delivered words unmoved
   (``delivered_shift``, tested by ``bash model/link/tests.sh delivered_known``). The
   model test ``drift_run_far`` (0.68 UI) took the old window back at code 21 with the
   alignment kept, in 1,357 word clocks against 672 for a command within half a UI.
   ``make drift`` on commit 34242d7 (model on transistor block runs of the same commit,
   with the repeated tree of note 16.7) trained ss at -40 °C on code 70, and at 105 °C
   the strobe had moved 72.6 ps against the data. The command found the words moved,
   swept again about the mirrored code and took the old window back with the alignment
   kept, in 1,350 word clocks. Every way ended with no flag, the words framed as trained
   and 0.554 to 0.571 UI after the command. ``recentre_framing`` left
   ``signoff/pending``.
