* huadq strobe receiver and divider
* ======================================================================
* strobe_receiver.sp : strobe receiver and divider on a running strobe
* ======================================================================

.include strobe_receiver.param
.options num_threads=1
.options klu rshunt=1e9 reltol=1e-4

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------

.param strobe_hz  = 4g
.param common     = 0.575
.param swing      = 0.05              $ each line, so dqs_t - dqs_c peaks at 100 mV
.param source_ohm = 25                $ line in parallel with the ODT
.param pad_cap    = 200f
.param iref       = 20u
.param max_step   = 2p
.param stop       = 4n

* Supply and reference current
Vdd      vdd     0       {vdd}
Iref     0       iref    {iref}

* Far-end strobe
Vt       tsrc    0       SIN({common} {swing} {strobe_hz} 0 0 0)
Vc       csrc    0       SIN({common} {-swing} {strobe_hz} 0 0 0)
Rt       tsrc    dqs_t   {source_ohm*res_scale}
Rc       csrc    dqs_c   {source_ohm*res_scale}
Cpadt    dqs_t   0       {pad_cap}
Cpadc    dqs_c   0       {pad_cap}

* ----------------------------------------------------------------------
* Receiver, divider and slicer clock loads
* ----------------------------------------------------------------------

Xrx      dqs_t dqs_c iref ck ckb vdd 0 strobe_rx
Xdiv     ck ckb ph0 ph1 ph2 ph3 vdd 0 div2

Xslicer0 0 vdd ph0 clk0      INVx2_ASAP7_75t_L
Xflop0   0 vdd ph0 0 q0      DFFHQNx1_ASAP7_75t_L
Cclk0    clk0    0       {wire_cap}
Cq0      q0      0       {wire_cap}
Xslicer1 0 vdd ph1 clk1      INVx2_ASAP7_75t_L
Xflop1   0 vdd ph1 0 q1      DFFHQNx1_ASAP7_75t_L
Cclk1    clk1    0       {wire_cap}
Cq1      q1      0       {wire_cap}
Xslicer2 0 vdd ph2 clk2      INVx2_ASAP7_75t_L
Xflop2   0 vdd ph2 0 q2      DFFHQNx1_ASAP7_75t_L
Cclk2    clk2    0       {wire_cap}
Cq2      q2      0       {wire_cap}
Xslicer3 0 vdd ph3 clk3      INVx2_ASAP7_75t_L
Xflop3   0 vdd ph3 0 q3      DFFHQNx1_ASAP7_75t_L
Cclk3    clk3    0       {wire_cap}
Cq3      q3      0       {wire_cap}

* ph1 also clocks the retiming flip-flops of slicers 0 to 2
Xretime0 0 vdd ph1 0 r0      DFFHQNx1_ASAP7_75t_L
Xretime1 0 vdd ph1 0 r1      DFFHQNx1_ASAP7_75t_L
Xretime2 0 vdd ph1 0 r2      DFFHQNx1_ASAP7_75t_L
Cr0      r0      0       {wire_cap}
Cr1      r1      0       {wire_cap}
Cr2      r2      0       {wire_cap}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe_receiver.txt v(ck) v(ckb) v(ph0) v(ph1) v(ph2) v(ph3)
.endc

.end
