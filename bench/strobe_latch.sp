* huadq strobe receiver latch, input stepped both ways
* ======================================================================
* strobe_latch.sp : receiver latch trip points and hysteresis
* ======================================================================

.include strobe_latch.param
.options num_threads=1

* 100 Mohm shunts, because with 1 Gohm a DC sweep of this latch found a
* singular matrix on an internal node of an off keeper. No node is
* loaded by more than 7 nA.
.options klu rshunt=1e8 reltol=1e-4

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* Both strobe lines idle at VDDQ, so the coupling capacitors pass nothing
* and each self-biased inverter rests at its own threshold. Vsweep, in
* strobe_latch.param, steps the gate of the yn inverter from vdd to 0 and
* back, holding each level until it has settled. It reaches the gate
* through about the reactance of the 5 fF coupling capacitor at 4 GHz,
* so the latch input yn is driven by its own inverter while yp stays at
* the idle level.

.param source_ohm = 25                $ line in parallel with the ODT
.param pad_cap    = 200f
.param iref       = 20u
.param gate_ohm   = 8k

Vdd      vdd     0       {vdd}
Iref     0       iref    {iref}
Rt       vdd     dqs_t   {source_ohm*res_scale}
Rc       vdd     dqs_c   {source_ohm*res_scale}
Cpadt    dqs_t   0       {pad_cap}
Cpadc    dqs_c   0       {pad_cap}

Xrx      dqs_t dqs_c iref ck ckb vdd 0 strobe_rx
Rsweep   sweep   xrx.gp  {gate_ohm}

* The divider and its loads are left off. Their gates draw no DC
* current, and with them the staircase ran for over ten CPU minutes at
* tt instead of about one.

* ----------------------------------------------------------------------
* Staircase
* ----------------------------------------------------------------------
* ngspice's DC sweep cannot cross the latch's trip points with the kit's
* BSIM-CMG, because the Newton step onto the other branch diverges and
* the fallbacks fail after it at most corners. Each level is therefore
* held in a transient, and the samples one level period apart are DC
* points on the branch the latch holds. The run starts from zero with
* uic, because the operating point warns of a singular matrix at
* -40 C, and the first level is held long enough for the bias loops.

.tran {period} {stop} 0 {max_step} uic

.control
run
linearize v(xrx.yn) v(xrx.yp) v(ck)
set wr_singlescale
set wr_vecnames
wrdata strobe_latch.txt v(xrx.yn) v(xrx.yp) v(ck)
rusage all
.endc

.end
