* huadq strobe delay line at one code
* ======================================================================
* strobe_delay.sp : strobe delay line at one code
* ======================================================================

.include strobe_delay.param
.options num_threads=1

* KLU, because Sparse 1.3 spends half a minute on the operating point of
* a single kit cell. The 1 Gohm shunts let the kit flip-flops settle at
* ss and -40 C. At the 2 ps step each delay reads 1 to 2 ps longer than
* at 1 ps, but the steps between codes agree within 0.07 ps. The step
* is held fixed, because a step left to the truncation error moves the
* steps between codes by up to 2 ps.
.options klu rshunt=1e9

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------

.param ui       = 125p
.param edge     = 10p
.param launch   = 60p
.param max_step = 2p

* Supply and 1010 source through a kit buffer
Vdd      vdd     0       {vdd}
Vsrc     src     0       PULSE(0 {vdd} {launch} {edge} {edge} {ui-edge} {2*ui})
Xsrc     0 vdd src in    BUFx2_ASAP7_75t_L
Cin      in      0       {wire_cap}

* Code
Vdl0     dl0     0       {vdd*(floor(code/1)%2)}
Vdl1     dl1     0       {vdd*(floor(code/2)%2)}
Vdl2     dl2     0       {vdd*(floor(code/4)%2)}
Vdl3     dl3     0       {vdd*(floor(code/8)%2)}
Vdl4     dl4     0       {vdd*(floor(code/16)%2)}
Vdl5     dl5     0       {vdd*(floor(code/32)%2)}
Vdl6     dl6     0       {vdd*(floor(code/64)%2)}

* ----------------------------------------------------------------------
* Line and its load
* ----------------------------------------------------------------------
* Each driver's main input is a 2-fin inverter. A kit INVx2 (6 fins a
* side) stands in for it until the driver is listed in this bench.

Xline    in out dl0 dl1 dl2 dl3 dl4 dl5 dl6 vdd 0 dly_line
Xload0   0 vdd out load0     INVx2_ASAP7_75t_L
Cload0   load0   0       {wire_cap}
Xload1   0 vdd out load1     INVx2_ASAP7_75t_L
Cload1   load1   0       {wire_cap}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------
* The operating point of the kit buffer into the line does not converge
* at every corner, so the run starts from these levels. The code
* complements must start settled too, or every load is switched in
* while they charge.

.ic v(out)=0
+   v(xline.x0)={vdd}  v(xline.x1)=0  v(xline.x2)={vdd}  v(xline.x3)=0
+   v(xline.x4)={vdd}  v(xline.x5)=0  v(xline.x6)={vdd}  v(xline.x7)=0
+   v(xline.x8)={vdd}  v(xline.x9)=0  v(xline.x10)={vdd} v(xline.x11)=0
+   v(xline.x12)={vdd} v(xline.x13)=0 v(xline.x14)={vdd} v(xline.x15)=0
+   v(xline.x16)={vdd}
+   v(xline.dlb0)={vdd-vdd*(floor(code/1)%2)}
+   v(xline.dlb1)={vdd-vdd*(floor(code/2)%2)}
+   v(xline.dlb2)={vdd-vdd*(floor(code/4)%2)}
+   v(xline.dlb3)={vdd-vdd*(floor(code/8)%2)}
+   v(xline.dlb4)={vdd-vdd*(floor(code/16)%2)}
+   v(xline.dlb5)={vdd-vdd*(floor(code/32)%2)}
+   v(xline.dlb6)={vdd-vdd*(floor(code/64)%2)}

.tran {max_step} {stop} 0 {max_step} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe_delay.txt v(in) v(out)
rusage all
.endc

.end
