* huadq Vref DAC transfer with four slicer loads
* ======================================================================
* capture_dac.sp : Vref DAC level at every code
* ======================================================================

.include capture_dac.param
.options num_threads=1

* A relaxed current tolerance keeps the extracted kit flip-flop from taking
* 25 Newton iterations a time point at ff -40 C. The slicer currents are
* tens of microamperes, so 100 pA costs no accuracy.
.options abstol=1e-10

.csparam top = {vdd}

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Code, stepped by the control loop
Vcode0  v0 0 0
Vcode1  v1 0 0
Vcode2  v2 0 0
Vcode3  v3 0 0
Vcode4  v4 0 0
Vcode5  v5 0 0

* DAC loaded by four slicer inn gates, as in the lane
Xdac v0 v1 v2 v3 v4 v5 vref vdd vss vref_dac
Vinp inp 0 {0.8*vdd}
Vclk clk 0 0
Xslicer0 inp vref clk q0 qb0 vdd vss strongarm
Xslicer1 inp vref clk q1 qb1 vdd vss strongarm
Xslicer2 inp vref clk q2 qb2 vdd vss strongarm
Xslicer3 inp vref clk q3 qb3 vdd vss strongarm

.control
set appendwrite
set wr_singlescale
let code = 0
while code < 64
  let level = (floor(code / 1) % 2) * top
  alter Vcode0 dc = level
  let level = (floor(code / 2) % 2) * top
  alter Vcode1 dc = level
  let level = (floor(code / 4) % 2) * top
  alter Vcode2 dc = level
  let level = (floor(code / 8) % 2) * top
  alter Vcode3 dc = level
  let level = (floor(code / 16) % 2) * top
  alter Vcode4 dc = level
  let level = (floor(code / 32) % 2) * top
  alter Vcode5 dc = level
  op
  let tap = code
  wrdata capture_dac.txt tap v(vref)
  let code = code + 1
end
.endc

.end
