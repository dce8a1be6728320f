* huadq serialiser retiming
* ======================================================================
* ser4to1_retime.sp : serialiser retiming, PRBS-7 from kit flip-flops
* ======================================================================

.include ser4to1_retime.param
.include ser4to1_driver.sp
.options num_threads=1

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* ser4to1_retime.param holds the driver codes, the stop time, the
* PRBS-7 sources Vdn0 to Vdn3, inverted because only QN is out, and the
* start state of the driver, ODT and serialiser.

.param ui          = 125p
.param edge        = 20p
.param clock_start = 200p
.param max_step    = 2p

* Supply
Vdd     vdd 0 {vdd}

* Quarter-rate clocks through kit buffers
Vck0    ck0_src 0 PULSE(0 {vdd} {clock_start} {edge} {edge} {2*ui-edge} {4*ui})
Xck0    0 vdd ck0_src ck0 BUFx4_ASAP7_75t_L
Cck0    ck0 0 {wire_cap}
Vck1    ck1_src 0 PULSE(0 {vdd} {clock_start+1*ui} {edge} {edge} {2*ui-edge} {4*ui})
Xck1    0 vdd ck1_src ck1 BUFx4_ASAP7_75t_L
Cck1    ck1 0 {wire_cap}
Vck2    ck2_src 0 PULSE(0 {vdd} {clock_start+2*ui} {edge} {edge} {2*ui-edge} {4*ui})
Xck2    0 vdd ck2_src ck2 BUFx4_ASAP7_75t_L
Cck2    ck2 0 {wire_cap}
Vck3    ck3_src 0 PULSE(0 {vdd} {clock_start+3*ui} {edge} {edge} {2*ui-edge} {4*ui})
Xck3    0 vdd ck3_src ck3 BUFx4_ASAP7_75t_L
Cck3    ck3 0 {wire_cap}

* The flip-flops take their own ck0 buffer so that the serialiser's
* four phases carry equal loads.
Xckf    0 vdd ck0_src ckf BUFx4_ASAP7_75t_L
Cckf    ckf 0 {wire_cap}
Xff0    0 vdd ckf dn0 d0 DFFHQNx1_ASAP7_75t_L
Cd0     d0 0 {wire_cap}
Xff1    0 vdd ckf dn1 d1 DFFHQNx1_ASAP7_75t_L
Cd1     d1 0 {wire_cap}
Xff2    0 vdd ckf dn2 d2 DFFHQNx1_ASAP7_75t_L
Cd2     d2 0 {wire_cap}
Xff3    0 vdd ckf dn3 d3 DFFHQNx1_ASAP7_75t_L
Cd3     d3 0 {wire_cap}

* ----------------------------------------------------------------------
* Serialiser
* ----------------------------------------------------------------------
* The driver and ODT of ser4to1_driver.sp load main and post.

Xser    d0 d1 d2 d3 ck0 ck1 ck2 ck3 main post vdd 0 ser4to1

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------
* uic skips an operating point of several thousand Newton steps on the
* latch loops. The driver and ODT start from their DC state with main and
* post low (ser4to1_state.sp) and the serialiser latches start holding 0.
* Started from zero instead, the driver rang under the trapezoidal rule at
* ff -40 C with res_scale 1.2 and stopped the run at 44 ps. The kit
* buffers and flip-flops still start from zero and settle inside the
* first word, which is not checked.

.tran {max_step} {stop} 0 {max_step} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata ser4to1_retime.txt v(ck0) v(ck1) v(ck2) v(ck3) v(main) v(post)
rusage all
.endc

.end
