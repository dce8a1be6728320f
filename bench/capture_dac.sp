* huadq Vref DAC transfer with four slicer loads
* ======================================================================
* capture_dac.sp : Vref DAC levels of eight codes from first
* ======================================================================

.include capture_dac.param
.options num_threads=1
.options klu

* ----------------------------------------------------------------------
* DAC loaded by four slicer inn gates, as in the lane
* ----------------------------------------------------------------------

.subckt loaded_dac vref vdd vss code=0
Vcode0   v0 vss {vdd*(floor(code/1)%2)}
Vcode1   v1 vss {vdd*(floor(code/2)%2)}
Vcode2   v2 vss {vdd*(floor(code/4)%2)}
Vcode3   v3 vss {vdd*(floor(code/8)%2)}
Vcode4   v4 vss {vdd*(floor(code/16)%2)}
Vcode5   v5 vss {vdd*(floor(code/32)%2)}
Xdac     v0 v1 v2 v3 v4 v5 vref vdd vss vref_dac
Vinp     inp vss {0.8*vdd}
Vclk     clk vss 0
Xslicer0 inp vref clk q0 qb0 vdd vss strongarm
Xslicer1 inp vref clk q1 qb1 vdd vss strongarm
Xslicer2 inp vref clk q2 qb2 vdd vss strongarm
Xslicer3 inp vref clk q3 qb3 vdd vss strongarm
.ends loaded_dac

* ----------------------------------------------------------------------
* Codes first to first+7
* ----------------------------------------------------------------------
* One deck holds eight DACs because the operating point grows much faster
* than the device count. capture_dac.param presets every tree node to the
* tap it reaches and every slicer to its reset state by .nodeset. Without
* that each code needed gmin stepping, and at ss 105 C with res_scale 0.8
* code 27 converged only by source stepping.

Vdd      vdd 0 {vdd}
Xload0   vref0 vdd 0 loaded_dac code={first+0}
Xload1   vref1 vdd 0 loaded_dac code={first+1}
Xload2   vref2 vdd 0 loaded_dac code={first+2}
Xload3   vref3 vdd 0 loaded_dac code={first+3}
Xload4   vref4 vdd 0 loaded_dac code={first+4}
Xload5   vref5 vdd 0 loaded_dac code={first+5}
Xload6   vref6 vdd 0 loaded_dac code={first+6}
Xload7   vref7 vdd 0 loaded_dac code={first+7}

.control
set numdgt=10
op
print v(vref0) v(vref1) v(vref2) v(vref3) v(vref4) v(vref5) v(vref6) v(vref7) > capture_dac.txt
rusage all
.endc

.end
