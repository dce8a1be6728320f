* ======================================================================
* drv_leg.sp : one coded leg of the voltage-mode driver
* ======================================================================
* Legs with the same connections share one instance with mult set to
* their count. mult goes to m= on every device because m= on the call
* does not reach the kit's FinFETs, and resistors are divided and wire
* loads multiplied by it.

.subckt drv_leg main postb sel pu0 pu1 pu2 pu3 pu4 pu5
+               pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss mult=1

* ----------------------------------------------------------------------
* Data select
* ----------------------------------------------------------------------

Nselbn  selb  sel   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static select, minimum
Nselbp  selb  sel   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static select, minimum
Nmainn  x     selb  main  vss nmos_lvt l=20n nfin=1  m={mult} $ passes main, sees only the next inverter
Nmainp  x     sel   main  vdd pmos_lvt l=20n nfin=1  m={mult} $ as Nmainn
Npostn  x     sel   postb vss nmos_lvt l=20n nfin=1  m={mult} $ as Nmainn, so both paths match
Npostp  x     selb  postb vdd pmos_lvt l=20n nfin=1  m={mult} $ as Nmainn, so both paths match

* ----------------------------------------------------------------------
* Pre-driver
* ----------------------------------------------------------------------

Nxbn    xb    x     vss   vss nmos_lvt l=20n nfin=3  m={mult} $ fan-out 5 into the data buffer
Nxbp    xb    x     vdd   vdd pmos_lvt l=20n nfin=3  m={mult} $ fan-out 5 into the data buffer
Ndatan  data  xb    vss   vss nmos_lvt l=20n nfin=14 m={mult} $ fan-out 4.5 into the finger gates
Ndatap  data  xb    vdd   vdd pmos_lvt l=20n nfin=16 m={mult} $ PMOS a little wider for equal edges

* ----------------------------------------------------------------------
* Pull-down code inversion
* ----------------------------------------------------------------------

Npdb0n  pdb0  pd0   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb0p  pdb0  pd0   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb1n  pdb1  pd1   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb1p  pdb1  pd1   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb2n  pdb2  pd2   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb2p  pdb2  pd2   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb3n  pdb3  pd3   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb3p  pdb3  pd3   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb4n  pdb4  pd4   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb4p  pdb4  pd4   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb5n  pdb5  pd5   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npdb5p  pdb5  pd5   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum

* ----------------------------------------------------------------------
* Base finger
* ----------------------------------------------------------------------
* Always on. Code 0 leaves the leg weaker than the weakest corner needs
* with a -30 mV comparator offset, so the six code bits only trim.

Ndbn    db    data  vss   vss nmos_lvt l=20n nfin=12 m={mult} $ fan-out 4 into both base switches
Ndbp    db    data  vdd   vdd pmos_lvt l=20n nfin=14 m={mult} $ fan-out 4 into both base switches
Nswpb   fpb   db    vdd   vdd pmos_lvt l=20n nfin=54 m={mult} $ 2 fins per LSB conductance, under 11% of the finger
Nswnb   fnb   db    vss   vss nmos_lvt l=20n nfin=54 m={mult} $ 2 fins per LSB conductance, under 8% of the finger
Rpb     fpb   pad   {1515*res_scale/mult}
Rnb     fnb   pad   {1515*res_scale/mult}

* ----------------------------------------------------------------------
* Code finger 0
* ----------------------------------------------------------------------

Ngp0a   gp0   data  sp0   vss nmos_lvt l=20n nfin=1  m={mult} $ NAND stack, minimum
Ngp0b   sp0   pu0   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ as the other stack device
Ngp0c   gp0   data  vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ parallel side, drive equal to the stack
Ngp0d   gp0   pu0   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ as Ngp0c
Ngn0a   gn0   data  sn0   vdd pmos_lvt l=20n nfin=1  m={mult} $ NOR stack, minimum
Ngn0b   sn0   pdb0  vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ as the other stack device
Ngn0c   gn0   data  vss   vss nmos_lvt l=20n nfin=1  m={mult} $ parallel side, drive equal to the stack
Ngn0d   gn0   pdb0  vss   vss nmos_lvt l=20n nfin=1  m={mult} $ as Ngn0c
Nswp0   fp0   gp0   vdd   vdd pmos_lvt l=20n nfin=2  m={mult} $ 2 fins per LSB conductance, as the base
Nswn0   fn0   gn0   vss   vss nmos_lvt l=20n nfin=2  m={mult} $ 2 fins per LSB conductance, as the base
Rp0     fp0   pad   {40300*res_scale/mult}
Rn0     fn0   pad   {40300*res_scale/mult}

* ----------------------------------------------------------------------
* Code finger 1
* ----------------------------------------------------------------------

Ngp1a   gp1   data  sp1   vss nmos_lvt l=20n nfin=1  m={mult} $ NAND stack, minimum
Ngp1b   sp1   pu1   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ as the other stack device
Ngp1c   gp1   data  vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ parallel side, drive equal to the stack
Ngp1d   gp1   pu1   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ as Ngp1c
Ngn1a   gn1   data  sn1   vdd pmos_lvt l=20n nfin=2  m={mult} $ NOR stack, fan-out 5 into 4 fins
Ngn1b   sn1   pdb1  vdd   vdd pmos_lvt l=20n nfin=2  m={mult} $ as the other stack device
Ngn1c   gn1   data  vss   vss nmos_lvt l=20n nfin=1  m={mult} $ parallel side, drive equal to the stack
Ngn1d   gn1   pdb1  vss   vss nmos_lvt l=20n nfin=1  m={mult} $ as Ngn1c
Nswp1   fp1   gp1   vdd   vdd pmos_lvt l=20n nfin=4  m={mult} $ 2 fins per LSB conductance, as the base
Nswn1   fn1   gn1   vss   vss nmos_lvt l=20n nfin=4  m={mult} $ 2 fins per LSB conductance, as the base
Rp1     fp1   pad   {20150*res_scale/mult}
Rn1     fn1   pad   {20150*res_scale/mult}

* ----------------------------------------------------------------------
* Code finger 2
* ----------------------------------------------------------------------

Ngp2a   gp2   data  sp2   vss nmos_lvt l=20n nfin=2  m={mult} $ NAND stack, fan-out 5 into 8 fins
Ngp2b   sp2   pu2   vss   vss nmos_lvt l=20n nfin=2  m={mult} $ as the other stack device
Ngp2c   gp2   data  vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ parallel side, drive equal to the stack
Ngp2d   gp2   pu2   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ as Ngp2c
Ngn2a   gn2   data  sn2   vdd pmos_lvt l=20n nfin=3  m={mult} $ NOR stack, fan-out 5 into 8 fins
Ngn2b   sn2   pdb2  vdd   vdd pmos_lvt l=20n nfin=3  m={mult} $ as the other stack device
Ngn2c   gn2   data  vss   vss nmos_lvt l=20n nfin=1  m={mult} $ parallel side, drive equal to the stack
Ngn2d   gn2   pdb2  vss   vss nmos_lvt l=20n nfin=1  m={mult} $ as Ngn2c
Nswp2   fp2   gp2   vdd   vdd pmos_lvt l=20n nfin=8  m={mult} $ 2 fins per LSB conductance, as the base
Nswn2   fn2   gn2   vss   vss nmos_lvt l=20n nfin=8  m={mult} $ 2 fins per LSB conductance, as the base
Rp2     fp2   pad   {10075*res_scale/mult}
Rn2     fn2   pad   {10075*res_scale/mult}

* ----------------------------------------------------------------------
* Code finger 3
* ----------------------------------------------------------------------

Ngp3a   gp3   data  sp3   vss nmos_lvt l=20n nfin=3  m={mult} $ NAND stack, fan-out 5 into 16 fins
Ngp3b   sp3   pu3   vss   vss nmos_lvt l=20n nfin=3  m={mult} $ as the other stack device
Ngp3c   gp3   data  vdd   vdd pmos_lvt l=20n nfin=2  m={mult} $ parallel side, drive equal to the stack
Ngp3d   gp3   pu3   vdd   vdd pmos_lvt l=20n nfin=2  m={mult} $ as Ngp3c
Ngn3a   gn3   data  sn3   vdd pmos_lvt l=20n nfin=6  m={mult} $ NOR stack, fan-out 5 into 16 fins
Ngn3b   sn3   pdb3  vdd   vdd pmos_lvt l=20n nfin=6  m={mult} $ as the other stack device
Ngn3c   gn3   data  vss   vss nmos_lvt l=20n nfin=2  m={mult} $ parallel side, drive equal to the stack
Ngn3d   gn3   pdb3  vss   vss nmos_lvt l=20n nfin=2  m={mult} $ as Ngn3c
Nswp3   fp3   gp3   vdd   vdd pmos_lvt l=20n nfin=16 m={mult} $ 2 fins per LSB conductance, as the base
Nswn3   fn3   gn3   vss   vss nmos_lvt l=20n nfin=16 m={mult} $ 2 fins per LSB conductance, as the base
Rp3     fp3   pad   {5037.5*res_scale/mult}
Rn3     fn3   pad   {5037.5*res_scale/mult}

* ----------------------------------------------------------------------
* Code finger 4
* ----------------------------------------------------------------------

Ngp4a   gp4   data  sp4   vss nmos_lvt l=20n nfin=6  m={mult} $ NAND stack, fan-out 5 into 32 fins
Ngp4b   sp4   pu4   vss   vss nmos_lvt l=20n nfin=6  m={mult} $ as the other stack device
Ngp4c   gp4   data  vdd   vdd pmos_lvt l=20n nfin=4  m={mult} $ parallel side, drive equal to the stack
Ngp4d   gp4   pu4   vdd   vdd pmos_lvt l=20n nfin=4  m={mult} $ as Ngp4c
Ngn4a   gn4   data  sn4   vdd pmos_lvt l=20n nfin=12 m={mult} $ NOR stack, fan-out 5 into 32 fins
Ngn4b   sn4   pdb4  vdd   vdd pmos_lvt l=20n nfin=12 m={mult} $ as the other stack device
Ngn4c   gn4   data  vss   vss nmos_lvt l=20n nfin=4  m={mult} $ parallel side, drive equal to the stack
Ngn4d   gn4   pdb4  vss   vss nmos_lvt l=20n nfin=4  m={mult} $ as Ngn4c
Nswp4   fp4   gp4   vdd   vdd pmos_lvt l=20n nfin=32 m={mult} $ 2 fins per LSB conductance, as the base
Nswn4   fn4   gn4   vss   vss nmos_lvt l=20n nfin=32 m={mult} $ 2 fins per LSB conductance, as the base
Rp4     fp4   pad   {2518.75*res_scale/mult}
Rn4     fn4   pad   {2518.75*res_scale/mult}

* ----------------------------------------------------------------------
* Code finger 5
* ----------------------------------------------------------------------

Ngp5a   gp5   data  sp5   vss nmos_lvt l=20n nfin=12 m={mult} $ NAND stack, fan-out 5 into 64 fins
Ngp5b   sp5   pu5   vss   vss nmos_lvt l=20n nfin=12 m={mult} $ as the other stack device
Ngp5c   gp5   data  vdd   vdd pmos_lvt l=20n nfin=8  m={mult} $ parallel side, drive equal to the stack
Ngp5d   gp5   pu5   vdd   vdd pmos_lvt l=20n nfin=8  m={mult} $ as Ngp5c
Ngn5a   gn5   data  sn5   vdd pmos_lvt l=20n nfin=24 m={mult} $ NOR stack, fan-out 5 into 64 fins
Ngn5b   sn5   pdb5  vdd   vdd pmos_lvt l=20n nfin=24 m={mult} $ as the other stack device
Ngn5c   gn5   data  vss   vss nmos_lvt l=20n nfin=8  m={mult} $ parallel side, drive equal to the stack
Ngn5d   gn5   pdb5  vss   vss nmos_lvt l=20n nfin=8  m={mult} $ as Ngn5c
Nswp5   fp5   gp5   vdd   vdd pmos_lvt l=20n nfin=64 m={mult} $ 2 fins per LSB conductance, as the base
Nswn5   fn5   gn5   vss   vss nmos_lvt l=20n nfin=64 m={mult} $ 2 fins per LSB conductance, as the base
Rp5     fp5   pad   {1259.38*res_scale/mult}
Rn5     fn5   pad   {1259.38*res_scale/mult}

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cselb   selb  vss   {wire_cap*mult}
Cx      x     vss   {wire_cap*mult}
Cxb     xb    vss   {wire_cap*mult}
Cdata   data  vss   {wire_cap*mult}
Cdb     db    vss   {wire_cap*mult}
Cfpb    fpb   vss   {wire_cap*mult}
Cfnb    fnb   vss   {wire_cap*mult}
Cpdb0   pdb0  vss   {wire_cap*mult}
Cpdb1   pdb1  vss   {wire_cap*mult}
Cpdb2   pdb2  vss   {wire_cap*mult}
Cpdb3   pdb3  vss   {wire_cap*mult}
Cpdb4   pdb4  vss   {wire_cap*mult}
Cpdb5   pdb5  vss   {wire_cap*mult}
Cgp0    gp0   vss   {wire_cap*mult}
Csp0    sp0   vss   {wire_cap*mult}
Cgn0    gn0   vss   {wire_cap*mult}
Csn0    sn0   vss   {wire_cap*mult}
Cfp0    fp0   vss   {wire_cap*mult}
Cfn0    fn0   vss   {wire_cap*mult}
Cgp1    gp1   vss   {wire_cap*mult}
Csp1    sp1   vss   {wire_cap*mult}
Cgn1    gn1   vss   {wire_cap*mult}
Csn1    sn1   vss   {wire_cap*mult}
Cfp1    fp1   vss   {wire_cap*mult}
Cfn1    fn1   vss   {wire_cap*mult}
Cgp2    gp2   vss   {wire_cap*mult}
Csp2    sp2   vss   {wire_cap*mult}
Cgn2    gn2   vss   {wire_cap*mult}
Csn2    sn2   vss   {wire_cap*mult}
Cfp2    fp2   vss   {wire_cap*mult}
Cfn2    fn2   vss   {wire_cap*mult}
Cgp3    gp3   vss   {wire_cap*mult}
Csp3    sp3   vss   {wire_cap*mult}
Cgn3    gn3   vss   {wire_cap*mult}
Csn3    sn3   vss   {wire_cap*mult}
Cfp3    fp3   vss   {wire_cap*mult}
Cfn3    fn3   vss   {wire_cap*mult}
Cgp4    gp4   vss   {wire_cap*mult}
Csp4    sp4   vss   {wire_cap*mult}
Cgn4    gn4   vss   {wire_cap*mult}
Csn4    sn4   vss   {wire_cap*mult}
Cfp4    fp4   vss   {wire_cap*mult}
Cfn4    fn4   vss   {wire_cap*mult}
Cgp5    gp5   vss   {wire_cap*mult}
Csp5    sp5   vss   {wire_cap*mult}
Cgn5    gn5   vss   {wire_cap*mult}
Csn5    sn5   vss   {wire_cap*mult}
Cfp5    fp5   vss   {wire_cap*mult}
Cfn5    fn5   vss   {wire_cap*mult}
Cpad    pad   vss   {wire_cap*mult}

.ends drv_leg
