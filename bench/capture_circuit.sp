* ======================================================================
* capture_circuit.sp : Vref DAC, four slicers and their flip-flops
* ======================================================================
* capture_slicers.sp and capture_start.sp include this circuit. Their
* .param files hold the DAC code and the data source Vpad, which swings
* 2 mV either side of the mid-code Vref.

* A relaxed current tolerance keeps the extracted kit flip-flop from taking
* 25 Newton iterations a time point at ff -40 C. The slicer currents are
* tens of microamperes, so 100 pA costs no accuracy.
.options abstol=1e-10

.param ui         = 125p
.param start      = 300p              $ first ph0 edge at the buffer input
.param source_ohm = 25
.param pad_cap    = 200f
.param time_step  = 1p

* ----------------------------------------------------------------------
* Supplies, Vref DAC and data
* ----------------------------------------------------------------------

Vdd      vdd 0 {vdd}
Vss      vss 0 0

* Vref DAC at the code
Vcode0  v0 0 {vdd*(floor(code/1)%2)}
Vcode1  v1 0 {vdd*(floor(code/2)%2)}
Vcode2  v2 0 {vdd*(floor(code/4)%2)}
Vcode3  v3 0 {vdd*(floor(code/8)%2)}
Vcode4  v4 0 {vdd*(floor(code/16)%2)}
Vcode5  v5 0 {vdd*(floor(code/32)%2)}
Xdac     v0 v1 v2 v3 v4 v5 vref vdd vss vref_dac

* Data through the line
Rpad     pad_source pad {source_ohm*res_scale}
Cpad     pad vss {pad_cap}

* ----------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------
* Slicer k decides bit n = 4j + k on its j-th ph_k edge. Its flip-flop is
* clocked by ph_(k+2), two UI after that decision, and slicers 0 to 2 are
* retimed onto ph1 beside slicer 3, so rx0 to rx3 change together on ph1
* and are read on ph3, the RX clock. Each clock is an ideal pulse into a
* kit BUFx4, so the clock pin sees a real edge.

Vclk0   clock_source0 0 PULSE(0 {vdd} {start} 20p 20p {2*ui-20p} {4*ui})
Xclk0   vss vdd clock_source0 ph0 BUFx4_ASAP7_75t_L
Cph0    ph0 vss {wire_cap}
Xslicer0 pad vref ph0 q0 qb0 vdd vss strongarm
Xcapture0 vss vdd ph2 q0 qn0 DFFHQNx1_ASAP7_75t_L
Cqn0    qn0 vss {wire_cap}
Vclk1   clock_source1 0 PULSE(0 {vdd} {start+1*ui} 20p 20p {2*ui-20p} {4*ui})
Xclk1   vss vdd clock_source1 ph1 BUFx4_ASAP7_75t_L
Cph1    ph1 vss {wire_cap}
Xslicer1 pad vref ph1 q1 qb1 vdd vss strongarm
Xcapture1 vss vdd ph3 q1 qn1 DFFHQNx1_ASAP7_75t_L
Cqn1    qn1 vss {wire_cap}
Vclk2   clock_source2 0 PULSE(0 {vdd} {start+2*ui} 20p 20p {2*ui-20p} {4*ui})
Xclk2   vss vdd clock_source2 ph2 BUFx4_ASAP7_75t_L
Cph2    ph2 vss {wire_cap}
Xslicer2 pad vref ph2 q2 qb2 vdd vss strongarm
Xcapture2 vss vdd ph0 q2 qn2 DFFHQNx1_ASAP7_75t_L
Cqn2    qn2 vss {wire_cap}
Vclk3   clock_source3 0 PULSE(0 {vdd} {start+3*ui} 20p 20p {2*ui-20p} {4*ui})
Xclk3   vss vdd clock_source3 ph3 BUFx4_ASAP7_75t_L
Cph3    ph3 vss {wire_cap}
Xslicer3 pad vref ph3 q3 qb3 vdd vss strongarm
Xcapture3 vss vdd ph1 q3 qn3 DFFHQNx1_ASAP7_75t_L
Cqn3    qn3 vss {wire_cap}

* Retiming on ph1, polarity of q on all four, and the logic's input
Xretime0 vss vdd ph1 qn0 rx0 DFFHQNx1_ASAP7_75t_L
Xretime1 vss vdd ph1 qn1 rx1 DFFHQNx1_ASAP7_75t_L
Xretime2 vss vdd ph1 qn2 rx2 DFFHQNx1_ASAP7_75t_L
Xretime3 vss vdd qn3 rx3 INVx2_ASAP7_75t_L
Crx0    rx0 vss {wire_cap}
Crx1    rx1 vss {wire_cap}
Crx2    rx2 vss {wire_cap}
Crx3    rx3 vss {wire_cap}
Xlogic0 vss vdd rx0 logic0 BUFx2_ASAP7_75t_L
Xlogic1 vss vdd rx1 logic1 BUFx2_ASAP7_75t_L
Xlogic2 vss vdd rx2 logic2 BUFx2_ASAP7_75t_L
Xlogic3 vss vdd rx3 logic3 BUFx2_ASAP7_75t_L
