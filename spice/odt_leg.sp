* ======================================================================
* odt_leg.sp : termination leg, the driver leg's fingers held high
* ======================================================================
* The fingers, switches and resistors are those of drv_leg, so the pull-up
* code found on the ZQ replica sets the termination too. The data select
* and pre-driver of drv_leg are left out because the data is held high.

.subckt odt_leg pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss

* ----------------------------------------------------------------------
* Code inversion
* ----------------------------------------------------------------------

Npub0n  pub0  pu0   vss   vss nmos_lvt l=20n nfin=1  $ static code, minimum
Npub0p  pub0  pu0   vdd   vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Npub1n  pub1  pu1   vss   vss nmos_lvt l=20n nfin=1  $ static code, minimum
Npub1p  pub1  pu1   vdd   vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Npub2n  pub2  pu2   vss   vss nmos_lvt l=20n nfin=1  $ static code, minimum
Npub2p  pub2  pu2   vdd   vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Npub3n  pub3  pu3   vss   vss nmos_lvt l=20n nfin=1  $ static code, minimum
Npub3p  pub3  pu3   vdd   vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Npub4n  pub4  pu4   vss   vss nmos_lvt l=20n nfin=1  $ static code, minimum
Npub4p  pub4  pu4   vdd   vdd pmos_lvt l=20n nfin=1  $ static code, minimum
Npub5n  pub5  pu5   vss   vss nmos_lvt l=20n nfin=1  $ static code, minimum
Npub5p  pub5  pu5   vdd   vdd pmos_lvt l=20n nfin=1  $ static code, minimum

* ----------------------------------------------------------------------
* Base finger
* ----------------------------------------------------------------------

Nswpb   fpb   vss   vdd   vdd pmos_lvt l=20n nfin=54 $ as drv_leg, always on
Nswnb   fnb   vss   vss   vss nmos_lvt l=20n nfin=54 $ as drv_leg, held off for its pad load
Rpb     fpb   pad   {1515*res_scale}
Rnb     fnb   pad   {1515*res_scale}

* ----------------------------------------------------------------------
* Code fingers
* ----------------------------------------------------------------------

Nswp0   fp0   pub0  vdd   vdd pmos_lvt l=20n nfin=2  $ as drv_leg finger 0
Nswn0   fn0   vss   vss   vss nmos_lvt l=20n nfin=2  $ held off, pad load as drv_leg
Rp0     fp0   pad   {40300*res_scale}
Rn0     fn0   pad   {40300*res_scale}

Nswp1   fp1   pub1  vdd   vdd pmos_lvt l=20n nfin=4  $ as drv_leg finger 1
Nswn1   fn1   vss   vss   vss nmos_lvt l=20n nfin=4  $ held off, pad load as drv_leg
Rp1     fp1   pad   {20150*res_scale}
Rn1     fn1   pad   {20150*res_scale}

Nswp2   fp2   pub2  vdd   vdd pmos_lvt l=20n nfin=8  $ as drv_leg finger 2
Nswn2   fn2   vss   vss   vss nmos_lvt l=20n nfin=8  $ held off, pad load as drv_leg
Rp2     fp2   pad   {10075*res_scale}
Rn2     fn2   pad   {10075*res_scale}

Nswp3   fp3   pub3  vdd   vdd pmos_lvt l=20n nfin=16 $ as drv_leg finger 3
Nswn3   fn3   vss   vss   vss nmos_lvt l=20n nfin=16 $ held off, pad load as drv_leg
Rp3     fp3   pad   {5037.5*res_scale}
Rn3     fn3   pad   {5037.5*res_scale}

Nswp4   fp4   pub4  vdd   vdd pmos_lvt l=20n nfin=32 $ as drv_leg finger 4
Nswn4   fn4   vss   vss   vss nmos_lvt l=20n nfin=32 $ held off, pad load as drv_leg
Rp4     fp4   pad   {2518.75*res_scale}
Rn4     fn4   pad   {2518.75*res_scale}

Nswp5   fp5   pub5  vdd   vdd pmos_lvt l=20n nfin=64 $ as drv_leg finger 5
Nswn5   fn5   vss   vss   vss nmos_lvt l=20n nfin=64 $ held off, pad load as drv_leg
Rp5     fp5   pad   {1259.38*res_scale}
Rn5     fn5   pad   {1259.38*res_scale}

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------

Cpub0    pub0  vss   {wire_cap}
Cpub1    pub1  vss   {wire_cap}
Cpub2    pub2  vss   {wire_cap}
Cpub3    pub3  vss   {wire_cap}
Cpub4    pub4  vss   {wire_cap}
Cpub5    pub5  vss   {wire_cap}
Cfpb     fpb   vss   {wire_cap}
Cfnb     fnb   vss   {wire_cap}
Cfp0     fp0   vss   {wire_cap}
Cfp1     fp1   vss   {wire_cap}
Cfp2     fp2   vss   {wire_cap}
Cfp3     fp3   vss   {wire_cap}
Cfp4     fp4   vss   {wire_cap}
Cfp5     fp5   vss   {wire_cap}
Cfn0     fn0   vss   {wire_cap}
Cfn1     fn1   vss   {wire_cap}
Cfn2     fn2   vss   {wire_cap}
Cfn3     fn3   vss   {wire_cap}
Cfn4     fn4   vss   {wire_cap}
Cfn5     fn5   vss   {wire_cap}
Cpad     pad   vss   {wire_cap}

.ends odt_leg
