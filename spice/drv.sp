* ======================================================================
* drv.sp : segmented reduced-swing voltage-mode DQ and strobe drivers
* ======================================================================
* Twelve equal legs and the shunt R_B to vdd, after "A Reduced-Swing
* Voltage-Mode Driver for Low-Power Multi-Gb/s Transmitters" (Song, Kim
* and Jeong), section III. Legs 0 to k-1 carry postb for de-emphasis,
* with k = 2*dm1 + dm0.

.subckt drv main post dm0 dm1 pu0 pu1 pu2 pu3 pu4 pu5
+           pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss

* ----------------------------------------------------------------------
* Data buffers
* ----------------------------------------------------------------------
* postb takes one stage more than main. Its stages are smaller to keep
* the two paths close in delay.

Nm1n    mainb  main   vss  vss nmos_lvt l=20n nfin=2  $ small load on the serialiser
Nm1p    mainb  main   vdd  vdd pmos_lvt l=20n nfin=2  $ small load on the serialiser
Nm2n    mainf  mainb  vss  vss nmos_lvt l=20n nfin=8  $ fan-out 5 into twelve leg selects
Nm2p    mainf  mainb  vdd  vdd pmos_lvt l=20n nfin=9  $ fan-out 5 into twelve leg selects
Np1n    posta  post   vss  vss nmos_lvt l=20n nfin=1  $ small load on the serialiser
Np1p    posta  post   vdd  vdd pmos_lvt l=20n nfin=1  $ small load on the serialiser
Np2n    postf  posta  vss  vss nmos_lvt l=20n nfin=3  $ fan-out 3
Np2p    postf  posta  vdd  vdd pmos_lvt l=20n nfin=3  $ fan-out 3
Np3n    postb  postf  vss  vss nmos_lvt l=20n nfin=6  $ three leg selects and nine idle ones
Np3p    postb  postf  vdd  vdd pmos_lvt l=20n nfin=7  $ three leg selects and nine idle ones

* ----------------------------------------------------------------------
* De-emphasis decode
* ----------------------------------------------------------------------
* sel0 = dm0 or dm1, sel1 = dm1, sel2 = dm0 and dm1

Nor1n   sel0b  dm0    vss  vss nmos_lvt l=20n nfin=1  $ static code, minimum
Nor2n   sel0b  dm1    vss  vss nmos_lvt l=20n nfin=1  $ static code, minimum
Nor1p   or12   dm0    vdd  vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Nor2p   sel0b  dm1    or12 vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Nsel0n  sel0   sel0b  vss  vss nmos_lvt l=20n nfin=1  $ static code, minimum
Nsel0p  sel0   sel0b  vdd  vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Nand1n  sel2b  dm0    and12 vss nmos_lvt l=20n nfin=1  $ static code, minimum
Nand2n  and12  dm1    vss  vss nmos_lvt l=20n nfin=1  $ static code, minimum
Nand1p  sel2b  dm0    vdd  vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Nand2p  sel2b  dm1    vdd  vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Nsel2n  sel2   sel2b  vss  vss nmos_lvt l=20n nfin=1  $ static code, minimum
Nsel2p  sel2   sel2b  vdd  vdd pmos_lvt l=20n nfin=1  $ static code, minimum

* ----------------------------------------------------------------------
* Legs
* ----------------------------------------------------------------------

Xleg0   mainf postb sel0 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drv_leg
Xleg1   mainf postb dm1  pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drv_leg
Xleg2   mainf postb sel2 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drv_leg
* Legs 3 to 11 carry main alone, so they share one instance.
Xlegs   mainf vss   vss  pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drv_leg
+       mult=9

* ----------------------------------------------------------------------
* Shunt to vdd
* ----------------------------------------------------------------------

Rb      pad    vdd    {175*res_scale}

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cmainb  mainb  vss {wire_cap}
Cmainf  mainf  vss {wire_cap}
Cposta  posta  vss {wire_cap}
Cpostf  postf  vss {wire_cap}
Cpostb  postb  vss {wire_cap}
Csel0b  sel0b  vss {wire_cap}
Cor12   or12   vss {wire_cap}
Csel0   sel0   vss {wire_cap}
Csel2b  sel2b  vss {wire_cap}
Cand12  and12  vss {wire_cap}
Csel2   sel2   vss {wire_cap}
Cpad    pad    vss {wire_cap}

.ends drv

* ----------------------------------------------------------------------
* Strobe driver, de-emphasis off
* ----------------------------------------------------------------------
* The strobe never uses de-emphasis, so the post path and its decode are
* left out and the twelve legs carry main alone in one instance.

.subckt drv_strobe main pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss

* ----------------------------------------------------------------------
* Data buffer
* ----------------------------------------------------------------------

Nm1n    mainb  main   vss  vss nmos_lvt l=20n nfin=2  $ as drv
Nm1p    mainb  main   vdd  vdd pmos_lvt l=20n nfin=2  $ as drv
Nm2n    mainf  mainb  vss  vss nmos_lvt l=20n nfin=8  $ as drv
Nm2p    mainf  mainb  vdd  vdd pmos_lvt l=20n nfin=9  $ as drv

* ----------------------------------------------------------------------
* Legs
* ----------------------------------------------------------------------

Xlegs   mainf vss vss pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drv_leg
+       mult=12

* ----------------------------------------------------------------------
* Shunt to vdd
* ----------------------------------------------------------------------

Rb      pad    vdd    {175*res_scale}

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cmainb  mainb  vss {wire_cap}
Cmainf  mainf  vss {wire_cap}
Cpad    pad    vss {wire_cap}

.ends drv_strobe
