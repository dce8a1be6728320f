* huadq strobe receiver with an idle strobe
* ======================================================================
* strobe_idle.sp : strobe receiver and divider with both lines idle
* ======================================================================

.include strobe_idle.param
.options num_threads=1
.options klu rshunt=1e9 reltol=1e-4

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* Both lines sit at VDDQ through the ODT between bursts, here through the
* line's source resistance and the pads. Each case is a receiver with
* its own offset, pads and divider.

.param source_ohm = 25                $ line in parallel with the ODT
.param pad_cap    = 200f
.param iref       = 20u
.param max_step   = 2p
.param stop       = 9n

Vdd      vdd     0       {vdd}

* ----------------------------------------------------------------------
* Case pos: plus one sigma of receiver offset
* ----------------------------------------------------------------------

Rt_pos        vdd dqs_t_pos {source_ohm*res_scale}
Rc_pos        vdd dqs_c_pos {source_ohm*res_scale}
Cpadt_pos     dqs_t_pos 0 {pad_cap}
Cpadc_pos     dqs_c_pos 0 {pad_cap}
Iref_pos      0 iref_pos {iref}
Xrx_pos       dqs_t_pos dqs_c_pos iref_pos ck_pos ckb_pos vdd 0 strobe_rx vos={offset_sigma}
Xdiv_pos      ck_pos ckb_pos ph0_pos ph1_pos ph2_pos ph3_pos vdd 0 div2
Xslicer0_pos  0 vdd ph0_pos clk0_pos INVx2_ASAP7_75t_L
Xflop0_pos    0 vdd ph0_pos 0 q0_pos DFFHQNx1_ASAP7_75t_L
Cclk0_pos     clk0_pos 0 {wire_cap}
Cq0_pos       q0_pos 0 {wire_cap}
Xslicer1_pos  0 vdd ph1_pos clk1_pos INVx2_ASAP7_75t_L
Xflop1_pos    0 vdd ph1_pos 0 q1_pos DFFHQNx1_ASAP7_75t_L
Cclk1_pos     clk1_pos 0 {wire_cap}
Cq1_pos       q1_pos 0 {wire_cap}
Xslicer2_pos  0 vdd ph2_pos clk2_pos INVx2_ASAP7_75t_L
Xflop2_pos    0 vdd ph2_pos 0 q2_pos DFFHQNx1_ASAP7_75t_L
Cclk2_pos     clk2_pos 0 {wire_cap}
Cq2_pos       q2_pos 0 {wire_cap}
Xslicer3_pos  0 vdd ph3_pos clk3_pos INVx2_ASAP7_75t_L
Xflop3_pos    0 vdd ph3_pos 0 q3_pos DFFHQNx1_ASAP7_75t_L
Cclk3_pos     clk3_pos 0 {wire_cap}
Cq3_pos       q3_pos 0 {wire_cap}
Xretime0_pos 0 vdd ph1_pos 0 r0_pos DFFHQNx1_ASAP7_75t_L
Xretime1_pos 0 vdd ph1_pos 0 r1_pos DFFHQNx1_ASAP7_75t_L
Xretime2_pos 0 vdd ph1_pos 0 r2_pos DFFHQNx1_ASAP7_75t_L
Cr0_pos       r0_pos 0 {wire_cap}
Cr1_pos       r1_pos 0 {wire_cap}
Cr2_pos       r2_pos 0 {wire_cap}

* ----------------------------------------------------------------------
* Case neg: minus one sigma of receiver offset
* ----------------------------------------------------------------------

Rt_neg        vdd dqs_t_neg {source_ohm*res_scale}
Rc_neg        vdd dqs_c_neg {source_ohm*res_scale}
Cpadt_neg     dqs_t_neg 0 {pad_cap}
Cpadc_neg     dqs_c_neg 0 {pad_cap}
Iref_neg      0 iref_neg {iref}
Xrx_neg       dqs_t_neg dqs_c_neg iref_neg ck_neg ckb_neg vdd 0 strobe_rx vos={-offset_sigma}
Xdiv_neg      ck_neg ckb_neg ph0_neg ph1_neg ph2_neg ph3_neg vdd 0 div2
Xslicer0_neg  0 vdd ph0_neg clk0_neg INVx2_ASAP7_75t_L
Xflop0_neg    0 vdd ph0_neg 0 q0_neg DFFHQNx1_ASAP7_75t_L
Cclk0_neg     clk0_neg 0 {wire_cap}
Cq0_neg       q0_neg 0 {wire_cap}
Xslicer1_neg  0 vdd ph1_neg clk1_neg INVx2_ASAP7_75t_L
Xflop1_neg    0 vdd ph1_neg 0 q1_neg DFFHQNx1_ASAP7_75t_L
Cclk1_neg     clk1_neg 0 {wire_cap}
Cq1_neg       q1_neg 0 {wire_cap}
Xslicer2_neg  0 vdd ph2_neg clk2_neg INVx2_ASAP7_75t_L
Xflop2_neg    0 vdd ph2_neg 0 q2_neg DFFHQNx1_ASAP7_75t_L
Cclk2_neg     clk2_neg 0 {wire_cap}
Cq2_neg       q2_neg 0 {wire_cap}
Xslicer3_neg  0 vdd ph3_neg clk3_neg INVx2_ASAP7_75t_L
Xflop3_neg    0 vdd ph3_neg 0 q3_neg DFFHQNx1_ASAP7_75t_L
Cclk3_neg     clk3_neg 0 {wire_cap}
Cq3_neg       q3_neg 0 {wire_cap}
Xretime0_neg 0 vdd ph1_neg 0 r0_neg DFFHQNx1_ASAP7_75t_L
Xretime1_neg 0 vdd ph1_neg 0 r1_neg DFFHQNx1_ASAP7_75t_L
Xretime2_neg 0 vdd ph1_neg 0 r2_neg DFFHQNx1_ASAP7_75t_L
Cr0_neg       r0_neg 0 {wire_cap}
Cr1_neg       r1_neg 0 {wire_cap}
Cr2_neg       r2_neg 0 {wire_cap}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe_idle.txt v(ck_pos) v(ckb_pos) v(ph0_pos) v(ph1_pos) v(ph2_pos) v(ph3_pos) v(ck_neg) v(ckb_neg) v(ph0_neg) v(ph1_neg) v(ph2_neg) v(ph3_neg)
.endc

.end
