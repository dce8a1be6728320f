* huadq slicer trip point against vos
* ======================================================================
* capture_offset.sp : slicer trip point with vos of 0 and 10 mV
* ======================================================================

.include capture_offset.param
.options num_threads=1

* A relaxed current tolerance keeps the extracted kit flip-flop from taking
* 25 Newton iterations a time point at ff -40 C. The slicer currents are
* tens of microamperes, so 100 pA costs no accuracy.
.options abstol=1e-10

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* capture_offset.param holds vref, the stop time and the staircases
* Vin_plain and Vin_shifted, which step slowly across the trip point.
* inn sits at the mid-code Vref behind a source resistor.

.param ui         = 125p
.param start      = 300p              $ first clock edge at the buffer input
.param source_ohm = 25
.param pad_cap    = 200f
.param vos_test   = 10m
.param time_step  = 1p

.csparam step = {time_step}
.csparam stop = {stop}

Vdd      vdd 0 {vdd}
Vss      vss 0 0

Vref     ref_source 0 {vref}
Rref     ref_source ref {2000*res_scale}
Cref     ref vss 1p

Vclk0    clock_source0 0 PULSE(0 {vdd} {start} 20p 20p {2*ui-20p} {4*ui})
Xclk0    vss vdd clock_source0 clk BUFx4_ASAP7_75t_L
Cclk     clk vss {wire_cap}

* ----------------------------------------------------------------------
* Two slicers, one with each vos
* ----------------------------------------------------------------------

Rin_plain     in_plain_source in_plain {source_ohm*res_scale}
Cin_plain     in_plain vss {pad_cap}
Xplain        in_plain ref clk q_plain qb_plain vdd vss strongarm vos=0
Rin_shifted   in_shifted_source in_shifted {source_ohm*res_scale}
Cin_shifted   in_shifted vss {pad_cap}
Xshifted      in_shifted ref clk q_shifted qb_shifted vdd vss strongarm vos={vos_test}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
wrdata capture_offset.txt v(clk) v(ref) v(in_plain) v(in_shifted) v(q_plain) v(q_shifted)
rusage all
.endc

.end
