* huadq strobe receiver and phase tree with an idle strobe
* ======================================================================
* strobe_idle.sp : strobe receiver to the leaf, both lines idle
* ======================================================================

.include strobe_idle.param
.options num_threads=1
.options klu rshunt=1e9 reltol=1e-4

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* Both lines sit at VDDQ through the ODT between bursts, here through the
* line's source resistance and the pads. Each case is a receiver with
* its own offset, pads, divider and phase tree, and DQ 0's slicers and
* flip-flops on the leaf with DQ resting at VDDQ.

.param source_ohm = 25                $ line in parallel with the ODT
.param pad_cap    = 200f
.param iref       = 20u
.param max_step   = 2p
.param stop       = 9n
.param vref       = 0.575
.param vref_ohm   = 9.3k              $ Vref DAC at mid code, tt
.param decouple   = 500f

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
Xtree_pos     ph0_pos ph1_pos ph2_pos ph3_pos sck0_pos sck1_pos sck2_pos sck3_pos vdd 0 phase_tree

Rdq_pos       vdd dq_pos {source_ohm*res_scale}
Cpaddq_pos    dq_pos 0 {pad_cap}
Vvref_pos     vref_src_pos 0 {vref}
Rvref_pos     vref_src_pos vref_pos {vref_ohm*res_scale}
Cvref_pos     vref_pos 0 {decouple}
Xslicer0_pos  dq_pos vref_pos sck0_pos q0_pos qb0_pos vdd 0 strongarm
Xslicer1_pos  dq_pos vref_pos sck1_pos q1_pos qb1_pos vdd 0 strongarm
Xslicer2_pos  dq_pos vref_pos sck2_pos q2_pos qb2_pos vdd 0 strongarm
Xslicer3_pos  dq_pos vref_pos sck3_pos q3_pos qb3_pos vdd 0 strongarm
Xcap0_pos     0 vdd sck2_pos q0_pos cap0_pos DFFHQNx1_ASAP7_75t_L
Xcap1_pos     0 vdd sck3_pos q1_pos cap1_pos DFFHQNx1_ASAP7_75t_L
Xcap2_pos     0 vdd sck0_pos q2_pos cap2_pos DFFHQNx1_ASAP7_75t_L
Xcap3_pos     0 vdd sck1_pos q3_pos cap3_pos DFFHQNx1_ASAP7_75t_L
Ccap0_pos     cap0_pos 0 {wire_cap}
Ccap1_pos     cap1_pos 0 {wire_cap}
Ccap2_pos     cap2_pos 0 {wire_cap}
Ccap3_pos     cap3_pos 0 {wire_cap}
Xret0_pos     0 vdd sck1_pos cap0_pos rx0_pos DFFHQNx1_ASAP7_75t_L
Xret1_pos     0 vdd sck1_pos cap1_pos rx1_pos DFFHQNx1_ASAP7_75t_L
Xret2_pos     0 vdd sck1_pos cap2_pos rx2_pos DFFHQNx1_ASAP7_75t_L
Xret3_pos     0 vdd cap3_pos rx3_pos INVx1_ASAP7_75t_L
Crx0_pos      rx0_pos 0 {wire_cap}
Crx1_pos      rx1_pos 0 {wire_cap}
Crx2_pos      rx2_pos 0 {wire_cap}
Crx3_pos      rx3_pos 0 {wire_cap}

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
Xtree_neg     ph0_neg ph1_neg ph2_neg ph3_neg sck0_neg sck1_neg sck2_neg sck3_neg vdd 0 phase_tree

Rdq_neg       vdd dq_neg {source_ohm*res_scale}
Cpaddq_neg    dq_neg 0 {pad_cap}
Vvref_neg     vref_src_neg 0 {vref}
Rvref_neg     vref_src_neg vref_neg {vref_ohm*res_scale}
Cvref_neg     vref_neg 0 {decouple}
Xslicer0_neg  dq_neg vref_neg sck0_neg q0_neg qb0_neg vdd 0 strongarm
Xslicer1_neg  dq_neg vref_neg sck1_neg q1_neg qb1_neg vdd 0 strongarm
Xslicer2_neg  dq_neg vref_neg sck2_neg q2_neg qb2_neg vdd 0 strongarm
Xslicer3_neg  dq_neg vref_neg sck3_neg q3_neg qb3_neg vdd 0 strongarm
Xcap0_neg     0 vdd sck2_neg q0_neg cap0_neg DFFHQNx1_ASAP7_75t_L
Xcap1_neg     0 vdd sck3_neg q1_neg cap1_neg DFFHQNx1_ASAP7_75t_L
Xcap2_neg     0 vdd sck0_neg q2_neg cap2_neg DFFHQNx1_ASAP7_75t_L
Xcap3_neg     0 vdd sck1_neg q3_neg cap3_neg DFFHQNx1_ASAP7_75t_L
Ccap0_neg     cap0_neg 0 {wire_cap}
Ccap1_neg     cap1_neg 0 {wire_cap}
Ccap2_neg     cap2_neg 0 {wire_cap}
Ccap3_neg     cap3_neg 0 {wire_cap}
Xret0_neg     0 vdd sck1_neg cap0_neg rx0_neg DFFHQNx1_ASAP7_75t_L
Xret1_neg     0 vdd sck1_neg cap1_neg rx1_neg DFFHQNx1_ASAP7_75t_L
Xret2_neg     0 vdd sck1_neg cap2_neg rx2_neg DFFHQNx1_ASAP7_75t_L
Xret3_neg     0 vdd cap3_neg rx3_neg INVx1_ASAP7_75t_L
Crx0_neg      rx0_neg 0 {wire_cap}
Crx1_neg      rx1_neg 0 {wire_cap}
Crx2_neg      rx2_neg 0 {wire_cap}
Crx3_neg      rx3_neg 0 {wire_cap}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

* The start-up runs at the 2 ps step, because longer steps there end in
* a timestep too small at the phase tree. From 1 ns on, the truncation
* error sets the step, up to stop/50, so an idle line costs few points
* while any edge still forces short ones.

.tran {max_step} {stop} uic

.control
stop when time > 1n
run
delete all
set nostepsizelimit
resume
set wr_singlescale
set wr_vecnames
wrdata strobe_idle.txt v(ck_pos) v(ckb_pos) v(ph0_pos) v(ph1_pos) v(ph2_pos) v(ph3_pos) v(ck_neg) v(ckb_neg) v(ph0_neg) v(ph1_neg) v(ph2_neg) v(ph3_neg)
rusage all
.endc

.end
