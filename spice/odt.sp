* ======================================================================
* odt.sp : on-die termination to vdd from driver legs
* ======================================================================
* The legs are held high and take the pull-up code, so with R_B the
* termination matches the calibrated driver.

.subckt odt pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss

* ----------------------------------------------------------------------
* Legs held high
* ----------------------------------------------------------------------

Xleg0   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg1   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg2   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg3   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg4   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg5   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg6   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg7   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg8   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg9   vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg10  vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg
Xleg11  vdd vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss pad vdd vss drv_leg

* ----------------------------------------------------------------------
* Shunt to vdd
* ----------------------------------------------------------------------

Rb      pad vdd {175*res_scale}

Cpad    pad vss {wire_cap}

.ends odt
