* ======================================================================
* zq_replica.sp : replica legs for ZQ calibration
* ======================================================================
* zq is one pull-up leg beside 12*R_B, which is 600 ohm to vdd when the
* pull-up code is right. mid is a pull-up leg over a pull-down leg. The
* precise 600 ohm resistor from zq to vss is outside the cell.

.subckt zq_replica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+                  zq mid vdd vss

* ----------------------------------------------------------------------
* Pull-up replica
* ----------------------------------------------------------------------

Xzqleg  vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss zq  vdd vss drv_leg
Rzqb    zq  vdd {2100*res_scale}

* ----------------------------------------------------------------------
* Pull-up over pull-down
* ----------------------------------------------------------------------

Xmidpu  vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss mid vdd vss drv_leg
Xmidpd  vss vss vss vss vss vss vss vss vss pd0 pd1 pd2 pd3 pd4 pd5 mid vdd vss drv_leg

Czq     zq  vss {wire_cap}
Cmid    mid vss {wire_cap}

.ends zq_replica
