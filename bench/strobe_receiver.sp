* huadq strobe receiver, divider and phase tree
* ======================================================================
* strobe_receiver.sp : strobe receiver to the phase tree's leaf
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
* Receiver, divider and phase tree
* ----------------------------------------------------------------------
* sck0 to sck3 are the leaf of DQ 0. The tree holds the other seven DQ's
* clock inputs as replicas, as in the lane.

Xrx      dqs_t dqs_c iref ck ckb vdd 0 strobe_rx
Xdiv     ck ckb ph0 ph1 ph2 ph3 vdd 0 div2
Xtree    ph0 ph1 ph2 ph3 sck0 sck1 sck2 sck3 vdd 0 phase_tree

* ----------------------------------------------------------------------
* DQ 0 on the leaf
* ----------------------------------------------------------------------
* DQ rests at VDDQ through the ODT, and Vref comes through the DAC's
* output resistance at mid code (tt) onto its decoupling capacitor.

.param vref       = 0.575
.param vref_ohm   = 9.3k
.param decouple   = 500f

Rdq      vdd     dq_rx   {source_ohm*res_scale}
Cpaddq   dq_rx   0       {pad_cap}
Vvref    vref_src 0      {vref}
Rvref    vref_src vref   {vref_ohm*res_scale}
Cvref    vref    0       {decouple}

Xslicer0 dq_rx vref sck0 q0 qb0 vdd 0 strongarm
Xslicer1 dq_rx vref sck1 q1 qb1 vdd 0 strongarm
Xslicer2 dq_rx vref sck2 q2 qb2 vdd 0 strongarm
Xslicer3 dq_rx vref sck3 q3 qb3 vdd 0 strongarm

Xcap0    0 vdd sck2 q0 cap0  DFFHQNx1_ASAP7_75t_L
Xcap1    0 vdd sck3 q1 cap1  DFFHQNx1_ASAP7_75t_L
Xcap2    0 vdd sck0 q2 cap2  DFFHQNx1_ASAP7_75t_L
Xcap3    0 vdd sck1 q3 cap3  DFFHQNx1_ASAP7_75t_L
Ccap0    cap0    0       {wire_cap}
Ccap1    cap1    0       {wire_cap}
Ccap2    cap2    0       {wire_cap}
Ccap3    cap3    0       {wire_cap}

Xret0    0 vdd sck1 cap0 rx0 DFFHQNx1_ASAP7_75t_L
Xret1    0 vdd sck1 cap1 rx1 DFFHQNx1_ASAP7_75t_L
Xret2    0 vdd sck1 cap2 rx2 DFFHQNx1_ASAP7_75t_L
Xret3    0 vdd cap3 rx3      INVx1_ASAP7_75t_L
Crx0     rx0     0       {wire_cap}
Crx1     rx1     0       {wire_cap}
Crx2     rx2     0       {wire_cap}
Crx3     rx3     0       {wire_cap}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe_receiver.txt v(ck) v(ckb) v(ph0) v(ph1) v(ph2) v(ph3) v(sck0) v(sck1) v(sck2) v(sck3)
rusage all
.endc

.end
