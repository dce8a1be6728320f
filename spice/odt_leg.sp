* ======================================================================
* odt_leg.sp : termination leg, the driver leg's fingers held high
* ======================================================================
* The fingers, switches and resistors are those of drv_leg, so the pull-up
* code found on the ZQ replica sets the termination too. The data select
* and pre-driver of drv_leg are left out because the data is held high.
* mult works as in drv_leg.

.subckt odt_leg pu0 pu1 pu2 pu3 pu4 pu5 pad vdd vss mult=1

* ----------------------------------------------------------------------
* Code inversion
* ----------------------------------------------------------------------

Npub0n  pub0  pu0   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub0p  pub0  pu0   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub1n  pub1  pu1   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub1p  pub1  pu1   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub2n  pub2  pu2   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub2p  pub2  pu2   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub3n  pub3  pu3   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub3p  pub3  pu3   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub4n  pub4  pu4   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub4p  pub4  pu4   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub5n  pub5  pu5   vss   vss nmos_lvt l=20n nfin=1  m={mult} $ static code, minimum
Npub5p  pub5  pu5   vdd   vdd pmos_lvt l=20n nfin=1  m={mult} $ static code, minimum

* ----------------------------------------------------------------------
* Base finger
* ----------------------------------------------------------------------

Nswpb   fpb   vss   vdd   vdd pmos_lvt l=20n nfin=54 m={mult} $ as drv_leg, always on
Nswnb   fnb   vss   vss   vss nmos_lvt l=20n nfin=54 m={mult} $ as drv_leg, held off for its pad load
Rpb     fpb   pad   {1515*res_scale/mult}
Rnb     fnb   pad   {1515*res_scale/mult}

* ----------------------------------------------------------------------
* Code fingers
* ----------------------------------------------------------------------

Nswp0   fp0   pub0  vdd   vdd pmos_lvt l=20n nfin=2  m={mult} $ as drv_leg finger 0
Nswn0   fn0   vss   vss   vss nmos_lvt l=20n nfin=2  m={mult} $ held off, pad load as drv_leg
Rp0     fp0   pad   {40300*res_scale/mult}
Rn0     fn0   pad   {40300*res_scale/mult}

Nswp1   fp1   pub1  vdd   vdd pmos_lvt l=20n nfin=4  m={mult} $ as drv_leg finger 1
Nswn1   fn1   vss   vss   vss nmos_lvt l=20n nfin=4  m={mult} $ held off, pad load as drv_leg
Rp1     fp1   pad   {20150*res_scale/mult}
Rn1     fn1   pad   {20150*res_scale/mult}

Nswp2   fp2   pub2  vdd   vdd pmos_lvt l=20n nfin=8  m={mult} $ as drv_leg finger 2
Nswn2   fn2   vss   vss   vss nmos_lvt l=20n nfin=8  m={mult} $ held off, pad load as drv_leg
Rp2     fp2   pad   {10075*res_scale/mult}
Rn2     fn2   pad   {10075*res_scale/mult}

Nswp3   fp3   pub3  vdd   vdd pmos_lvt l=20n nfin=16 m={mult} $ as drv_leg finger 3
Nswn3   fn3   vss   vss   vss nmos_lvt l=20n nfin=16 m={mult} $ held off, pad load as drv_leg
Rp3     fp3   pad   {5037.5*res_scale/mult}
Rn3     fn3   pad   {5037.5*res_scale/mult}

Nswp4   fp4   pub4  vdd   vdd pmos_lvt l=20n nfin=32 m={mult} $ as drv_leg finger 4
Nswn4   fn4   vss   vss   vss nmos_lvt l=20n nfin=32 m={mult} $ held off, pad load as drv_leg
Rp4     fp4   pad   {2518.75*res_scale/mult}
Rn4     fn4   pad   {2518.75*res_scale/mult}

Nswp5   fp5   pub5  vdd   vdd pmos_lvt l=20n nfin=64 m={mult} $ as drv_leg finger 5
Nswn5   fn5   vss   vss   vss nmos_lvt l=20n nfin=64 m={mult} $ held off, pad load as drv_leg
Rp5     fp5   pad   {1259.38*res_scale/mult}
Rn5     fn5   pad   {1259.38*res_scale/mult}

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------

Cpub0    pub0  vss   {wire_cap*mult}
Cpub1    pub1  vss   {wire_cap*mult}
Cpub2    pub2  vss   {wire_cap*mult}
Cpub3    pub3  vss   {wire_cap*mult}
Cpub4    pub4  vss   {wire_cap*mult}
Cpub5    pub5  vss   {wire_cap*mult}
Cfpb     fpb   vss   {wire_cap*mult}
Cfnb     fnb   vss   {wire_cap*mult}
Cfp0     fp0   vss   {wire_cap*mult}
Cfp1     fp1   vss   {wire_cap*mult}
Cfp2     fp2   vss   {wire_cap*mult}
Cfp3     fp3   vss   {wire_cap*mult}
Cfp4     fp4   vss   {wire_cap*mult}
Cfp5     fp5   vss   {wire_cap*mult}
Cfn0     fn0   vss   {wire_cap*mult}
Cfn1     fn1   vss   {wire_cap*mult}
Cfn2     fn2   vss   {wire_cap*mult}
Cfn3     fn3   vss   {wire_cap*mult}
Cfn4     fn4   vss   {wire_cap*mult}
Cfn5     fn5   vss   {wire_cap*mult}
Cpad     pad   vss   {wire_cap*mult}

.ends odt_leg
