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
