* ======================================================================
* odt.sp : on-die termination to vdd from driver legs
* ======================================================================
* The legs are the driver leg's finger bank held high and take the pull-up
* code, so with R_B the termination matches the calibrated driver.

.subckt odt pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss

* ----------------------------------------------------------------------
* Legs held high
* ----------------------------------------------------------------------

Xleg0   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg1   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg2   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg3   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg4   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg5   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg6   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg7   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg8   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg9   pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg10  pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg
Xleg11  pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss odt_leg

* ----------------------------------------------------------------------
* Shunt to vdd
* ----------------------------------------------------------------------

Rb      pad vdd {175*res_scale}

Cpad    pad vss {wire_cap}

.ends odt
