* huadq slicer capture at 2 mV overdrive
* ======================================================================
* capture_slicers.sp : four slicers and capture flip-flops on PRBS-7
* ======================================================================

.include capture_slicers.param
.include capture_circuit.sp
.options num_threads=1

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* capture_slicers.param holds the DAC code, the stop time, the data
* source Vpad and the start state as .nodeset levels.

.csparam step = {time_step}
.csparam stop = {stop}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------
* Gmin and source stepping both fail on this deck at ff -40 C, and their
* warnings void the run, so the operating point is found by a 100 ns
* transient instead, over ten time constants of vref. That transient
* starts from the .nodeset levels, the state of capture_start.sp with
* the DAC at its own levels. Started from zero, every cell switched
* within its first steps of up to 50 ps, and a Newton step that diverged
* there was never recovered.

.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 50p 100n 0
tran $&step $&stop 0 $&step
wrdata capture_slicers.txt v(pad) v(vref) v(ph0) v(ph1) v(ph2) v(ph3) v(q0) v(q1) v(q2) v(q3) v(qn0) v(qn1) v(qn2) v(qn3) v(rx0) v(rx1) v(rx2) v(rx3)
rusage all
.endc

.end
