huadq ZQ replica code sweep
* ======================================================================
* zq_sweep.sp : ZQ replica stepped through its 64 codes
* ======================================================================
* ngspice looks for zq_sweep.param in the working folder first. The
* driver bench and the block runs write one into each sweep's folder
* (zq_pu_sweep and zq_pd_sweep, or blk_zq_pu_sweep and blk_zq_pd_sweep)
* with the corner, the OSDI load and the sweep values, so the deck can
* be run by hand with ngspice -b from any of them.

.include zq_sweep.param

* ----------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------
* The code pins are static register outputs, so rail-level sources hold
* them. An operating point of the replica takes seconds of gmin and
* source stepping at each code and often fails, so the codes are stepped
* in one transient from zero (uic). sweep_pd = 0 steps the pull-up code
* with the pull-down pins at held_code, and sweep_pd = 1 the other way.

.subckt zq_stepped pin weight=1
Vbit    pin 0 PULSE(0 {vdd} {lead + weight*slot} {edge} {edge} {weight*slot - edge} {2*weight*slot})
.ends zq_stepped

.subckt zq_held pin bit=0
Vbit    pin 0 PWL(0 0 {ramp} {vdd*(floor(held_code/2^bit) - 2*floor(held_code/2^(bit + 1)))})
.ends zq_held

.if (sweep_pd == 0)
Xpu0    pu0 zq_stepped weight=1
Xpu1    pu1 zq_stepped weight=2
Xpu2    pu2 zq_stepped weight=4
Xpu3    pu3 zq_stepped weight=8
Xpu4    pu4 zq_stepped weight=16
Xpu5    pu5 zq_stepped weight=32
Xpd0    pd0 zq_held    bit=0
Xpd1    pd1 zq_held    bit=1
Xpd2    pd2 zq_held    bit=2
Xpd3    pd3 zq_held    bit=3
Xpd4    pd4 zq_held    bit=4
Xpd5    pd5 zq_held    bit=5
.else
Xpu0    pu0 zq_held    bit=0
Xpu1    pu1 zq_held    bit=1
Xpu2    pu2 zq_held    bit=2
Xpu3    pu3 zq_held    bit=3
Xpu4    pu4 zq_held    bit=4
Xpu5    pu5 zq_held    bit=5
Xpd0    pd0 zq_stepped weight=1
Xpd1    pd1 zq_stepped weight=2
Xpd2    pd2 zq_stepped weight=4
Xpd3    pd3 zq_stepped weight=8
Xpd4    pd4 zq_stepped weight=16
Xpd5    pd5 zq_stepped weight=32
.endif

* ----------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------
* The precise ZQ resistor is the external part and is never scaled.

Vdd     vdd 0 PWL(0 0 {ramp} {vdd})
Xrep    pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 zq mid vdd 0 zq_replica
Rzq     zq 0 {zq_ohm}

* ----------------------------------------------------------------------
* Transient and reads
* ----------------------------------------------------------------------
* At a 5 ps step limit the run stopped near a code edge with a time step
* too small, so the limit is 2 ps. Each code is read early, in the middle
* and at the end of its slot, as zq_e4, zq_m4 and zq_f4 for code 4 on zq
* and mid_e4, mid_m4 and mid_f4 on mid.

.param  stop = {lead + 64*slot}
.options klu
.tran {tstep} {stop} 0 {tstep} uic

.csparam slot        = {slot}
.csparam lead        = {lead}
.csparam read_early  = {read_early}
.csparam read_middle = {read_middle}
.csparam read_final  = {read_final}

.control
run
let code = 0
while code < 64
  let start  = lead + code*slot
  let early  = start + read_early*slot
  let middle = start + read_middle*slot
  let final  = start + read_final*slot
  meas tran zq_e$&code  FIND v(zq)  AT=$&early
  meas tran zq_m$&code  FIND v(zq)  AT=$&middle
  meas tran zq_f$&code  FIND v(zq)  AT=$&final
  meas tran mid_e$&code FIND v(mid) AT=$&early
  meas tran mid_m$&code FIND v(mid) AT=$&middle
  meas tran mid_f$&code FIND v(mid) AT=$&final
  let code = code + 1
end
rusage all
.endc

.end
