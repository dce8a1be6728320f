* ======================================================================
* ser4to1.sp : quarter-rate 4:1 serialiser, main and post
* ======================================================================

.subckt ser4to1 d0 d1 d2 d3 ck0 ck1 ck2 ck3 main post vdd vss

* ----------------------------------------------------------------------
* Local clock buffers
* ----------------------------------------------------------------------

* ck0
Nck0b_n             ck0_n          ck0          vss            vss  nmos_lvt l=20n nfin=2  $ one flip-flop
Nck0b_p             ck0_n          ck0          vdd            vdd  pmos_lvt l=20n nfin=2  $ one flip-flop
Nck0p_n             ck0_p          ck0_n        vss            vss  nmos_lvt l=20n nfin=2  $ one flip-flop
Nck0p_p             ck0_p          ck0_n        vdd            vdd  pmos_lvt l=20n nfin=2  $ one flip-flop

* ck1
Nck1b_n             ck1_n          ck1          vss            vss  nmos_lvt l=20n nfin=2  $ one flip-flop
Nck1b_p             ck1_n          ck1          vdd            vdd  pmos_lvt l=20n nfin=2  $ one flip-flop
Nck1p_n             ck1_p          ck1_n        vss            vss  nmos_lvt l=20n nfin=2  $ one flip-flop
Nck1p_p             ck1_p          ck1_n        vdd            vdd  pmos_lvt l=20n nfin=2  $ one flip-flop

* ck2
Nck2b_n             ck2_n          ck2          vss            vss  nmos_lvt l=20n nfin=4  $ five flip-flops
Nck2b_p             ck2_n          ck2          vdd            vdd  pmos_lvt l=20n nfin=4  $ five flip-flops
Nck2p_n             ck2_p          ck2_n        vss            vss  nmos_lvt l=20n nfin=4  $ five flip-flops
Nck2p_p             ck2_p          ck2_n        vdd            vdd  pmos_lvt l=20n nfin=4  $ five flip-flops

* ck3
Nck3b_n             ck3_n          ck3          vss            vss  nmos_lvt l=20n nfin=2  $ one flip-flop
Nck3b_p             ck3_n          ck3          vdd            vdd  pmos_lvt l=20n nfin=2  $ one flip-flop
Nck3p_n             ck3_p          ck3_n        vss            vss  nmos_lvt l=20n nfin=2  $ one flip-flop
Nck3p_p             ck3_p          ck3_n        vdd            vdd  pmos_lvt l=20n nfin=2  $ one flip-flop

* ----------------------------------------------------------------------
* Sample on ck2
* ----------------------------------------------------------------------
* The inputs change just after ck0 rises, so they are sampled on ck2,
* half a cycle clear of the launching edge.

* sample0
Nsample0_min_n      d0             ck2_n        sample0_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nsample0_min_p      d0             ck2_p        sample0_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nsample0_mi_n       sample0_mb     sample0_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample0_mi_p       sample0_mb     sample0_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample0_mk_pd      sample0_mkp    sample0_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_mk_pc      sample0_m      ck2_n        sample0_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_mk_nc      sample0_m      ck2_p        sample0_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_mk_nd      sample0_mkn    sample0_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_sin_n      sample0_mb     ck2_p        sample0_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample0_sin_p      sample0_mb     ck2_n        sample0_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample0_qi_n       sample0_q      sample0_s    vss            vss  nmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample0_qi_p       sample0_q      sample0_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample0_sk_pd      sample0_skp    sample0_q    vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_sk_pc      sample0_s      ck2_p        sample0_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_sk_nc      sample0_s      ck2_n        sample0_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample0_sk_nd      sample0_skn    sample0_q    vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* sample1
Nsample1_min_n      d1             ck2_n        sample1_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nsample1_min_p      d1             ck2_p        sample1_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nsample1_mi_n       sample1_mb     sample1_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample1_mi_p       sample1_mb     sample1_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample1_mk_pd      sample1_mkp    sample1_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_mk_pc      sample1_m      ck2_n        sample1_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_mk_nc      sample1_m      ck2_p        sample1_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_mk_nd      sample1_mkn    sample1_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_sin_n      sample1_mb     ck2_p        sample1_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample1_sin_p      sample1_mb     ck2_n        sample1_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample1_qi_n       sample1_q      sample1_s    vss            vss  nmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample1_qi_p       sample1_q      sample1_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample1_sk_pd      sample1_skp    sample1_q    vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_sk_pc      sample1_s      ck2_p        sample1_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_sk_nc      sample1_s      ck2_n        sample1_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample1_sk_nd      sample1_skn    sample1_q    vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* sample2
Nsample2_min_n      d2             ck2_n        sample2_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nsample2_min_p      d2             ck2_p        sample2_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nsample2_mi_n       sample2_mb     sample2_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample2_mi_p       sample2_mb     sample2_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample2_mk_pd      sample2_mkp    sample2_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_mk_pc      sample2_m      ck2_n        sample2_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_mk_nc      sample2_m      ck2_p        sample2_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_mk_nd      sample2_mkn    sample2_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_sin_n      sample2_mb     ck2_p        sample2_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample2_sin_p      sample2_mb     ck2_n        sample2_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample2_qi_n       sample2_q      sample2_s    vss            vss  nmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample2_qi_p       sample2_q      sample2_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample2_sk_pd      sample2_skp    sample2_q    vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_sk_pc      sample2_s      ck2_p        sample2_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_sk_nc      sample2_s      ck2_n        sample2_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample2_sk_nd      sample2_skn    sample2_q    vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* sample3
Nsample3_min_n      d3             ck2_n        sample3_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nsample3_min_p      d3             ck2_p        sample3_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nsample3_mi_n       sample3_mb     sample3_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample3_mi_p       sample3_mb     sample3_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nsample3_mk_pd      sample3_mkp    sample3_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_mk_pc      sample3_m      ck2_n        sample3_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_mk_nc      sample3_m      ck2_p        sample3_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_mk_nd      sample3_mkn    sample3_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_sin_n      sample3_mb     ck2_p        sample3_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample3_sin_p      sample3_mb     ck2_n        sample3_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nsample3_qi_n       sample3_q      sample3_s    vss            vss  nmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample3_qi_p       sample3_q      sample3_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ next input and the keeper
Nsample3_sk_pd      sample3_skp    sample3_q    vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_sk_pc      sample3_s      ck2_p        sample3_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_sk_nc      sample3_s      ck2_n        sample3_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsample3_sk_nd      sample3_skn    sample3_q    vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* ----------------------------------------------------------------------
* Retime on the phase before each window
* ----------------------------------------------------------------------
* Each bit then holds from one UI before its main window to one UI after
* its post window. retime3 shares ck2 with the sample row like a shift
* register, so d3 is retimed a full cycle after it was sampled and
* still serves the next post window 0.

* retime0
Nretime0_min_n      sample0_q      ck3_n        retime0_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nretime0_min_p      sample0_q      ck3_p        retime0_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nretime0_mi_n       retime0_mb     retime0_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime0_mi_p       retime0_mb     retime0_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime0_mk_pd      retime0_mkp    retime0_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_mk_pc      retime0_m      ck3_n        retime0_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_mk_nc      retime0_m      ck3_p        retime0_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_mk_nd      retime0_mkn    retime0_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_sin_n      retime0_mb     ck3_p        retime0_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime0_sin_p      retime0_mb     ck3_n        retime0_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime0_qi_n       q0             retime0_s    vss            vss  nmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime0_qi_p       q0             retime0_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime0_sk_pd      retime0_skp    q0           vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_sk_pc      retime0_s      ck3_p        retime0_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_sk_nc      retime0_s      ck3_n        retime0_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime0_sk_nd      retime0_skn    q0           vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* retime1
Nretime1_min_n      sample1_q      ck0_n        retime1_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nretime1_min_p      sample1_q      ck0_p        retime1_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nretime1_mi_n       retime1_mb     retime1_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime1_mi_p       retime1_mb     retime1_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime1_mk_pd      retime1_mkp    retime1_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_mk_pc      retime1_m      ck0_n        retime1_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_mk_nc      retime1_m      ck0_p        retime1_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_mk_nd      retime1_mkn    retime1_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_sin_n      retime1_mb     ck0_p        retime1_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime1_sin_p      retime1_mb     ck0_n        retime1_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime1_qi_n       q1             retime1_s    vss            vss  nmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime1_qi_p       q1             retime1_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime1_sk_pd      retime1_skp    q1           vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_sk_pc      retime1_s      ck0_p        retime1_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_sk_nc      retime1_s      ck0_n        retime1_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime1_sk_nd      retime1_skn    q1           vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* retime2
Nretime2_min_n      sample2_q      ck1_n        retime2_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nretime2_min_p      sample2_q      ck1_p        retime2_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nretime2_mi_n       retime2_mb     retime2_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime2_mi_p       retime2_mb     retime2_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime2_mk_pd      retime2_mkp    retime2_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_mk_pc      retime2_m      ck1_n        retime2_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_mk_nc      retime2_m      ck1_p        retime2_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_mk_nd      retime2_mkn    retime2_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_sin_n      retime2_mb     ck1_p        retime2_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime2_sin_p      retime2_mb     ck1_n        retime2_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime2_qi_n       q2             retime2_s    vss            vss  nmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime2_qi_p       q2             retime2_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime2_sk_pd      retime2_skp    q2           vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_sk_pc      retime2_s      ck1_p        retime2_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_sk_nc      retime2_s      ck1_n        retime2_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime2_sk_nd      retime2_skn    q2           vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* retime3
Nretime3_min_n      sample3_q      ck2_n        retime3_m      vss  nmos_lvt l=20n nfin=1  $ minimum, light input
Nretime3_min_p      sample3_q      ck2_p        retime3_m      vdd  pmos_lvt l=20n nfin=1  $ minimum, light input
Nretime3_mi_n       retime3_mb     retime3_m    vss            vss  nmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime3_mi_p       retime3_mb     retime3_m    vdd            vdd  pmos_lvt l=20n nfin=1  $ minimum, drives the slave pass gate
Nretime3_mk_pd      retime3_mkp    retime3_mb   vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_mk_pc      retime3_m      ck2_n        retime3_mkp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_mk_nc      retime3_m      ck2_p        retime3_mkn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_mk_nd      retime3_mkn    retime3_mb   vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_sin_n      retime3_mb     ck2_p        retime3_s      vss  nmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime3_sin_p      retime3_mb     ck2_n        retime3_s      vdd  pmos_lvt l=20n nfin=1  $ minimum, drives one inverter
Nretime3_qi_n       q3             retime3_s    vss            vss  nmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime3_qi_p       q3             retime3_s    vdd            vdd  pmos_lvt l=20n nfin=2  $ two NAND3 gates
Nretime3_sk_pd      retime3_skp    q3           vdd            vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_sk_pc      retime3_s      ck2_p        retime3_skp    vdd  pmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_sk_nc      retime3_s      ck2_n        retime3_skn    vss  nmos_lvt l=20n nfin=1  $ keeper, minimum
Nretime3_sk_nd      retime3_skn    q3           vss            vss  nmos_lvt l=20n nfin=1  $ keeper, minimum

* ----------------------------------------------------------------------
* Window select
* ----------------------------------------------------------------------
* Window i is ck_i and ck_(i-1). The phase that opens the window sits next
* to the output and the retimed bit, settled a UI earlier, at the bottom.
* post takes the same bits one window later.

* main
Nmain_b0_n0         main_b0        ck0          main_b0_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b0_n1         main_b0_x      ck3          main_b0_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b0_n2         main_b0_y      q0           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b0_p0         main_b0        ck0          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b0_p1         main_b0        ck3          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b0_p2         main_b0        q0           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b1_n0         main_b1        ck1          main_b1_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b1_n1         main_b1_x      ck0          main_b1_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b1_n2         main_b1_y      q1           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b1_p0         main_b1        ck1          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b1_p1         main_b1        ck0          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b1_p2         main_b1        q1           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b2_n0         main_b2        ck2          main_b2_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b2_n1         main_b2_x      ck1          main_b2_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b2_n2         main_b2_y      q2           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b2_p0         main_b2        ck2          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b2_p1         main_b2        ck1          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b2_p2         main_b2        q2           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b3_n0         main_b3        ck3          main_b3_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b3_n1         main_b3_x      ck2          main_b3_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b3_n2         main_b3_y      q3           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Nmain_b3_p0         main_b3        ck3          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b3_p1         main_b3        ck2          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_b3_p2         main_b3        q3           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up

* post
Npost_b0_n0         post_b0        ck1          post_b0_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b0_n1         post_b0_x      ck0          post_b0_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b0_n2         post_b0_y      q0           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b0_p0         post_b0        ck1          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b0_p1         post_b0        ck0          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b0_p2         post_b0        q0           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b1_n0         post_b1        ck2          post_b1_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b1_n1         post_b1_x      ck1          post_b1_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b1_n2         post_b1_y      q1           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b1_p0         post_b1        ck2          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b1_p1         post_b1        ck1          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b1_p2         post_b1        q1           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b2_n0         post_b2        ck3          post_b2_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b2_n1         post_b2_x      ck2          post_b2_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b2_n2         post_b2_y      q2           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b2_p0         post_b2        ck3          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b2_p1         post_b2        ck2          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b2_p2         post_b2        q2           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b3_n0         post_b3        ck0          post_b3_x      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b3_n1         post_b3_x      ck3          post_b3_y      vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b3_n2         post_b3_y      q3           vss            vss  nmos_lvt l=20n nfin=3  $ three in series
Npost_b3_p0         post_b3        ck0          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b3_p1         post_b3        ck3          vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_b3_p2         post_b3        q3           vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up

* ----------------------------------------------------------------------
* Merge and output buffer
* ----------------------------------------------------------------------
* The NAND4 pull-down is split into four stacks, each with the inputs
* rotated by one place, so every window sees the same stack position.
* A single stack gave 8 ps more delay to the window at its bottom.

* main
Nmain_merge_n00     main_merge     main_b0      main_merge_00  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Nmain_merge_n01     main_merge_00  main_b1      main_merge_01  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n02     main_merge_01  main_b2      main_merge_02  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n03     main_merge_02  main_b3      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n10     main_merge     main_b1      main_merge_10  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Nmain_merge_n11     main_merge_10  main_b2      main_merge_11  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n12     main_merge_11  main_b3      main_merge_12  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n13     main_merge_12  main_b0      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n20     main_merge     main_b2      main_merge_20  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Nmain_merge_n21     main_merge_20  main_b3      main_merge_21  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n22     main_merge_21  main_b0      main_merge_22  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n23     main_merge_22  main_b1      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n30     main_merge     main_b3      main_merge_30  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Nmain_merge_n31     main_merge_30  main_b0      main_merge_31  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n32     main_merge_31  main_b1      main_merge_32  vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_n33     main_merge_32  main_b2      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Nmain_merge_p0      main_merge     main_b0      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_merge_p1      main_merge     main_b1      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_merge_p2      main_merge     main_b2      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_merge_p3      main_merge     main_b3      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Nmain_buf1_n        main_mid       main_merge   vss            vss  nmos_lvt l=20n nfin=2  $ taper of two
Nmain_buf1_p        main_mid       main_merge   vdd            vdd  pmos_lvt l=20n nfin=2  $ taper of two
Nmain_buf2_n        main           main_mid     vss            vss  nmos_lvt l=20n nfin=4  $ drives the driver input
Nmain_buf2_p        main           main_mid     vdd            vdd  pmos_lvt l=20n nfin=4  $ drives the driver input

* post
Npost_merge_n00     post_merge     post_b0      post_merge_00  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Npost_merge_n01     post_merge_00  post_b1      post_merge_01  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n02     post_merge_01  post_b2      post_merge_02  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n03     post_merge_02  post_b3      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n10     post_merge     post_b1      post_merge_10  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Npost_merge_n11     post_merge_10  post_b2      post_merge_11  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n12     post_merge_11  post_b3      post_merge_12  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n13     post_merge_12  post_b0      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n20     post_merge     post_b2      post_merge_20  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Npost_merge_n21     post_merge_20  post_b3      post_merge_21  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n22     post_merge_21  post_b0      post_merge_22  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n23     post_merge_22  post_b1      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n30     post_merge     post_b3      post_merge_30  vss  nmos_lvt l=20n nfin=1  $ quarter of the pull-down
Npost_merge_n31     post_merge_30  post_b0      post_merge_31  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n32     post_merge_31  post_b1      post_merge_32  vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_n33     post_merge_32  post_b2      vss            vss  nmos_lvt l=20n nfin=1  $ four in series
Npost_merge_p0      post_merge     post_b0      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_merge_p1      post_merge     post_b1      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_merge_p2      post_merge     post_b2      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_merge_p3      post_merge     post_b3      vdd            vdd  pmos_lvt l=20n nfin=2  $ single pull-up
Npost_buf1_n        post_mid       post_merge   vss            vss  nmos_lvt l=20n nfin=2  $ taper of two
Npost_buf1_p        post_mid       post_merge   vdd            vdd  pmos_lvt l=20n nfin=2  $ taper of two
Npost_buf2_n        post           post_mid     vss            vss  nmos_lvt l=20n nfin=4  $ drives the driver input
Npost_buf2_p        post           post_mid     vdd            vdd  pmos_lvt l=20n nfin=4  $ drives the driver input

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
* Every internal net, stack nodes included

Cck0_n              ck0_n          vss {wire_cap}
Cck0_p              ck0_p          vss {wire_cap}
Cck1_n              ck1_n          vss {wire_cap}
Cck1_p              ck1_p          vss {wire_cap}
Cck2_n              ck2_n          vss {wire_cap}
Cck2_p              ck2_p          vss {wire_cap}
Cck3_n              ck3_n          vss {wire_cap}
Cck3_p              ck3_p          vss {wire_cap}
Csample0_m          sample0_m      vss {wire_cap}
Csample0_mb         sample0_mb     vss {wire_cap}
Csample0_mkp        sample0_mkp    vss {wire_cap}
Csample0_mkn        sample0_mkn    vss {wire_cap}
Csample0_s          sample0_s      vss {wire_cap}
Csample0_q          sample0_q      vss {wire_cap}
Csample0_skp        sample0_skp    vss {wire_cap}
Csample0_skn        sample0_skn    vss {wire_cap}
Csample1_m          sample1_m      vss {wire_cap}
Csample1_mb         sample1_mb     vss {wire_cap}
Csample1_mkp        sample1_mkp    vss {wire_cap}
Csample1_mkn        sample1_mkn    vss {wire_cap}
Csample1_s          sample1_s      vss {wire_cap}
Csample1_q          sample1_q      vss {wire_cap}
Csample1_skp        sample1_skp    vss {wire_cap}
Csample1_skn        sample1_skn    vss {wire_cap}
Csample2_m          sample2_m      vss {wire_cap}
Csample2_mb         sample2_mb     vss {wire_cap}
Csample2_mkp        sample2_mkp    vss {wire_cap}
Csample2_mkn        sample2_mkn    vss {wire_cap}
Csample2_s          sample2_s      vss {wire_cap}
Csample2_q          sample2_q      vss {wire_cap}
Csample2_skp        sample2_skp    vss {wire_cap}
Csample2_skn        sample2_skn    vss {wire_cap}
Csample3_m          sample3_m      vss {wire_cap}
Csample3_mb         sample3_mb     vss {wire_cap}
Csample3_mkp        sample3_mkp    vss {wire_cap}
Csample3_mkn        sample3_mkn    vss {wire_cap}
Csample3_s          sample3_s      vss {wire_cap}
Csample3_q          sample3_q      vss {wire_cap}
Csample3_skp        sample3_skp    vss {wire_cap}
Csample3_skn        sample3_skn    vss {wire_cap}
Cretime0_m          retime0_m      vss {wire_cap}
Cretime0_mb         retime0_mb     vss {wire_cap}
Cretime0_mkp        retime0_mkp    vss {wire_cap}
Cretime0_mkn        retime0_mkn    vss {wire_cap}
Cretime0_s          retime0_s      vss {wire_cap}
Cq0                 q0             vss {wire_cap}
Cretime0_skp        retime0_skp    vss {wire_cap}
Cretime0_skn        retime0_skn    vss {wire_cap}
Cretime1_m          retime1_m      vss {wire_cap}
Cretime1_mb         retime1_mb     vss {wire_cap}
Cretime1_mkp        retime1_mkp    vss {wire_cap}
Cretime1_mkn        retime1_mkn    vss {wire_cap}
Cretime1_s          retime1_s      vss {wire_cap}
Cq1                 q1             vss {wire_cap}
Cretime1_skp        retime1_skp    vss {wire_cap}
Cretime1_skn        retime1_skn    vss {wire_cap}
Cretime2_m          retime2_m      vss {wire_cap}
Cretime2_mb         retime2_mb     vss {wire_cap}
Cretime2_mkp        retime2_mkp    vss {wire_cap}
Cretime2_mkn        retime2_mkn    vss {wire_cap}
Cretime2_s          retime2_s      vss {wire_cap}
Cq2                 q2             vss {wire_cap}
Cretime2_skp        retime2_skp    vss {wire_cap}
Cretime2_skn        retime2_skn    vss {wire_cap}
Cretime3_m          retime3_m      vss {wire_cap}
Cretime3_mb         retime3_mb     vss {wire_cap}
Cretime3_mkp        retime3_mkp    vss {wire_cap}
Cretime3_mkn        retime3_mkn    vss {wire_cap}
Cretime3_s          retime3_s      vss {wire_cap}
Cq3                 q3             vss {wire_cap}
Cretime3_skp        retime3_skp    vss {wire_cap}
Cretime3_skn        retime3_skn    vss {wire_cap}
Cmain_b0            main_b0        vss {wire_cap}
Cmain_b0_x          main_b0_x      vss {wire_cap}
Cmain_b0_y          main_b0_y      vss {wire_cap}
Cmain_b1            main_b1        vss {wire_cap}
Cmain_b1_x          main_b1_x      vss {wire_cap}
Cmain_b1_y          main_b1_y      vss {wire_cap}
Cmain_b2            main_b2        vss {wire_cap}
Cmain_b2_x          main_b2_x      vss {wire_cap}
Cmain_b2_y          main_b2_y      vss {wire_cap}
Cmain_b3            main_b3        vss {wire_cap}
Cmain_b3_x          main_b3_x      vss {wire_cap}
Cmain_b3_y          main_b3_y      vss {wire_cap}
Cpost_b0            post_b0        vss {wire_cap}
Cpost_b0_x          post_b0_x      vss {wire_cap}
Cpost_b0_y          post_b0_y      vss {wire_cap}
Cpost_b1            post_b1        vss {wire_cap}
Cpost_b1_x          post_b1_x      vss {wire_cap}
Cpost_b1_y          post_b1_y      vss {wire_cap}
Cpost_b2            post_b2        vss {wire_cap}
Cpost_b2_x          post_b2_x      vss {wire_cap}
Cpost_b2_y          post_b2_y      vss {wire_cap}
Cpost_b3            post_b3        vss {wire_cap}
Cpost_b3_x          post_b3_x      vss {wire_cap}
Cpost_b3_y          post_b3_y      vss {wire_cap}
Cmain_merge         main_merge     vss {wire_cap}
Cmain_merge_00      main_merge_00  vss {wire_cap}
Cmain_merge_01      main_merge_01  vss {wire_cap}
Cmain_merge_02      main_merge_02  vss {wire_cap}
Cmain_merge_10      main_merge_10  vss {wire_cap}
Cmain_merge_11      main_merge_11  vss {wire_cap}
Cmain_merge_12      main_merge_12  vss {wire_cap}
Cmain_merge_20      main_merge_20  vss {wire_cap}
Cmain_merge_21      main_merge_21  vss {wire_cap}
Cmain_merge_22      main_merge_22  vss {wire_cap}
Cmain_merge_30      main_merge_30  vss {wire_cap}
Cmain_merge_31      main_merge_31  vss {wire_cap}
Cmain_merge_32      main_merge_32  vss {wire_cap}
Cmain_mid           main_mid       vss {wire_cap}
Cmain               main           vss {wire_cap}
Cpost_merge         post_merge     vss {wire_cap}
Cpost_merge_00      post_merge_00  vss {wire_cap}
Cpost_merge_01      post_merge_01  vss {wire_cap}
Cpost_merge_02      post_merge_02  vss {wire_cap}
Cpost_merge_10      post_merge_10  vss {wire_cap}
Cpost_merge_11      post_merge_11  vss {wire_cap}
Cpost_merge_12      post_merge_12  vss {wire_cap}
Cpost_merge_20      post_merge_20  vss {wire_cap}
Cpost_merge_21      post_merge_21  vss {wire_cap}
Cpost_merge_22      post_merge_22  vss {wire_cap}
Cpost_merge_30      post_merge_30  vss {wire_cap}
Cpost_merge_31      post_merge_31  vss {wire_cap}
Cpost_merge_32      post_merge_32  vss {wire_cap}
Cpost_mid           post_mid       vss {wire_cap}
Cpost               post           vss {wire_cap}

.ends ser4to1
