* ======================================================================
* odt.sp : on-die termination to vdd from driver legs
* ======================================================================
* The legs are the driver leg's finger bank held high and take the pull-up
* code, so with R_B the termination matches the calibrated driver.

.subckt odt pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss

* ----------------------------------------------------------------------
* Twelve legs held high
* ----------------------------------------------------------------------

Xlegs   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg mult=12

* ----------------------------------------------------------------------
* Shunt to vdd
* ----------------------------------------------------------------------

Rb      pad vdd {175*res_scale}

Cpad    pad vss {wire_cap}

.ends odt
