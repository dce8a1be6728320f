* ======================================================================
* lane.sp : one DQ and its strobe, serialiser to slicers
* ======================================================================
* Needs drv, odt, the leaf cells, the kit cells and the channel
* subcircuit from the including deck.

.subckt lane d0 d1 d2 d3 s0 s1 s2 s3 ck0 ck1 ck2 ck3 iref
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dm0 dm1
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 v0 v1 v2 v3 v4 v5
+ dq_tx dq_rx vref ph0 ph1 ph2 ph3 q0 q1 q2 q3 rx0 rx1 rx2 rx3 dqs_t_rx dqs_c_rx
+ vdd_ser vdd_drv vdd_odt vdd_rx vdd_stb vss
+ vos0=0 vos1=0 vos2=0 vos3=0 vos_strobe=0

* ----------------------------------------------------------------------
* TX clock buffers
* ----------------------------------------------------------------------
* The strobe serialiser has its own buffers on the strobe supply, so
* its share of the clock power is divided by eight with the rest of it.

Xckd0   vss vdd_ser ck0 ckd0 BUFx4_ASAP7_75t_L
Xckd1   vss vdd_ser ck1 ckd1 BUFx4_ASAP7_75t_L
Xckd2   vss vdd_ser ck2 ckd2 BUFx4_ASAP7_75t_L
Xckd3   vss vdd_ser ck3 ckd3 BUFx4_ASAP7_75t_L
Xcks0   vss vdd_stb ck0 cks0 BUFx4_ASAP7_75t_L
Xcks1   vss vdd_stb ck1 cks1 BUFx4_ASAP7_75t_L
Xcks2   vss vdd_stb ck2 cks2 BUFx4_ASAP7_75t_L
Xcks3   vss vdd_stb ck3 cks3 BUFx4_ASAP7_75t_L

Cckd0   ckd0 vss {wire_cap}
Cckd1   ckd1 vss {wire_cap}
Cckd2   ckd2 vss {wire_cap}
Cckd3   ckd3 vss {wire_cap}
Ccks0   cks0 vss {wire_cap}
Ccks1   cks1 vss {wire_cap}
Ccks2   cks2 vss {wire_cap}
Ccks3   cks3 vss {wire_cap}

* ----------------------------------------------------------------------
* DQ transmitter
* ----------------------------------------------------------------------

Xserd   d0 d1 d2 d3 ckd0 ckd1 ckd2 ckd3 main post vdd_ser vss ser4to1
Xdrvd   main post dm0 dm1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+       dq_tx vdd_drv vss drv

Cpaddt  dq_tx vss 200f

* ----------------------------------------------------------------------
* DQ receiver
* ----------------------------------------------------------------------

Xchd    dq_tx dq_rx channel
Cpaddr  dq_rx vss 200f
Xodtd   pu0 pu1 pu2 pu3 pu4 pu5 dq_rx vdd_odt vss odt

Xvref   v0 v1 v2 v3 v4 v5 vref vdd_rx vss vref_dac
Xsl0    dq_rx vref ph0 q0 qb0 vdd_rx vss strongarm vos={vos0}
Xsl1    dq_rx vref ph1 q1 qb1 vdd_rx vss strongarm vos={vos1}
Xsl2    dq_rx vref ph2 q2 qb2 vdd_rx vss strongarm vos={vos2}
Xsl3    dq_rx vref ph3 q3 qb3 vdd_rx vss strongarm vos={vos3}

* Capture flip-flops, each two phases after its slicer because a
* StrongARM resolves late at small overdrive
Xcap0   vss vdd_rx ph2 q0 cap0 DFFHQNx1_ASAP7_75t_L
Xcap1   vss vdd_rx ph3 q1 cap1 DFFHQNx1_ASAP7_75t_L
Xcap2   vss vdd_rx ph0 q2 cap2 DFFHQNx1_ASAP7_75t_L
Xcap3   vss vdd_rx ph1 q3 cap3 DFFHQNx1_ASAP7_75t_L

Ccap0   cap0 vss {wire_cap}
Ccap1   cap1 vss {wire_cap}
Ccap2   cap2 vss {wire_cap}
Ccap3   cap3 vss {wire_cap}

* Retiming onto ph1, so the four bits change together on ph1 and hold
* for a whole cycle around clk_rx (ph3). Slicer 3 is already on ph1, so
* an inverter in place of a flip-flop gives it the same polarity as the
* other three, which pass two inverting flip-flops.
Xret0   vss vdd_rx ph1 cap0 rx0 DFFHQNx1_ASAP7_75t_L
Xret1   vss vdd_rx ph1 cap1 rx1 DFFHQNx1_ASAP7_75t_L
Xret2   vss vdd_rx ph1 cap2 rx2 DFFHQNx1_ASAP7_75t_L
Xret3   vss vdd_rx cap3 rx3 INVx1_ASAP7_75t_L

Crx0    rx0 vss {wire_cap}
Crx1    rx1 vss {wire_cap}
Crx2    rx2 vss {wire_cap}
Crx3    rx3 vss {wire_cap}

* Input buffers standing in for the deserialiser's capture in the logic
Xlog0   vss vdd_rx rx0 log0 BUFx2_ASAP7_75t_L
Xlog1   vss vdd_rx rx1 log1 BUFx2_ASAP7_75t_L
Xlog2   vss vdd_rx rx2 log2 BUFx2_ASAP7_75t_L
Xlog3   vss vdd_rx rx3 log3 BUFx2_ASAP7_75t_L

* ----------------------------------------------------------------------
* Strobe serialiser and delay line
* ----------------------------------------------------------------------

Xsers   s0 s1 s2 s3 cks0 cks1 cks2 cks3 smain spost vdd_stb vss ser4to1
Cspost  spost vss {wire_cap}
Xdly    smain sdel dl0 dl1 dl2 dl3 dl4 dl5 dl6 vdd_stb vss dly_line

* ----------------------------------------------------------------------
* True and complement split
* ----------------------------------------------------------------------
* The complement side starts with an always-on transmission gate in
* place of the first inverter, so both sides see one stage before the
* output inverters, and a weak cross-coupled pair pulls the two middle
* nodes into crossing at mid-rail.

Nsti    sbar   sdel     vss      vss      nmos_lvt l=20n nfin=2  $ drives one output inverter and the keeper
Nstp    sbar   sdel     vdd_stb  vdd_stb  pmos_lvt l=20n nfin=2  $ as Nsti
Nscn    spass  vdd_stb  sdel     vss      nmos_lvt l=20n nfin=2  $ pass gate as strong as the inverter
Nscp    spass  vss      sdel     vdd_stb  pmos_lvt l=20n nfin=2  $ as Nscn
Nkn1    sbar   spass    vss      vss      nmos_lvt l=20n nfin=1  $ weak keeper, half the stage
Nkp1    sbar   spass    vdd_stb  vdd_stb  pmos_lvt l=20n nfin=1  $ as Nkn1
Nkn2    spass  sbar     vss      vss      nmos_lvt l=20n nfin=1  $ as Nkn1
Nkp2    spass  sbar     vdd_stb  vdd_stb  pmos_lvt l=20n nfin=1  $ as Nkn1
Nton    strue  sbar     vss      vss      nmos_lvt l=20n nfin=4  $ twice the driver input stage, for sharp edges
Ntop    strue  sbar     vdd_stb  vdd_stb  pmos_lvt l=20n nfin=4  $ as Nton
Ncon    scomp  spass    vss      vss      nmos_lvt l=20n nfin=4  $ as Nton
Ncop    scomp  spass    vdd_stb  vdd_stb  pmos_lvt l=20n nfin=4  $ as Nton

Csbar   sbar  vss {wire_cap}
Cspass  spass vss {wire_cap}
Cstrue  strue vss {wire_cap}
Cscomp  scomp vss {wire_cap}

* ----------------------------------------------------------------------
* Strobe drivers and lines
* ----------------------------------------------------------------------
Xdrvt   strue pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+       dqs_t_tx vdd_stb vss drv_strobe
Xdrvc   scomp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+       dqs_c_tx vdd_stb vss drv_strobe

Cpadtt  dqs_t_tx vss 200f
Cpadct  dqs_c_tx vss 200f
Xcht    dqs_t_tx dqs_t_rx channel
Xchc    dqs_c_tx dqs_c_rx channel
Cpadtr  dqs_t_rx vss 200f
Cpadcr  dqs_c_rx vss 200f

* ----------------------------------------------------------------------
* Strobe receiver and phases
* ----------------------------------------------------------------------

Xodtt   pu0 pu1 pu2 pu3 pu4 pu5 dqs_t_rx vdd_stb vss odt
Xodtc   pu0 pu1 pu2 pu3 pu4 pu5 dqs_c_rx vdd_stb vss odt
Xsrx    dqs_t_rx dqs_c_rx iref sout soutb vdd_stb vss strobe_rx vos={vos_strobe}
Xdiv    sout soutb dph0 dph1 dph2 dph3 vdd_stb vss div2

* ----------------------------------------------------------------------
* Phase tree
* ----------------------------------------------------------------------
* ph0 to ph3 are the tree's leaf at this DQ, which clocks its slicers,
* capture and retiming and gives the logic clk_rx (ph3). The tree is on
* the strobe supply because the byte's eight DQ share it.

Xtree   dph0 dph1 dph2 dph3 ph0 ph1 ph2 ph3 vdd_stb vss phase_tree

.ends lane
