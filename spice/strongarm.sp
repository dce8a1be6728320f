* ======================================================================
* strongarm.sp : StrongARM slicer with NAND output latch
* ======================================================================

.subckt strongarm inp inn clk q qb vdd vss vos=0

* ----------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------
* The kit's delvtrand raises an NMOS current like extra gate drive, so
* it is applied negated: a positive vos then moves the trip point of
* inp - inn up by vos.
*
* Each clk edge kicks both inputs through the pair's gate charge, about
* 50 mV on a node of 10 kohm and a few fF. Drive inp and inn from a low
* impedance or hold them with a few hundred fF.

Ntail   tail clk  vss  vss nmos_lvt l=20n nfin=8                  $ sets the evaluation current, twice the pair
Ninp    xp   inp  tail vss nmos_lvt l=20n nfin=4 delvtrand={-vos} $ gain against input cap and kickback on vref
Ninn    xn   inn  tail vss nmos_lvt l=20n nfin=4                  $ matches Ninp

* ----------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------

Nlatchp dp   dn   xp   vss nmos_lvt l=20n nfin=3                  $ regeneration speed at 2 mV overdrive
Nlatchn dn   dp   xn   vss nmos_lvt l=20n nfin=3                  $ matches Nlatchp
Nloadp  dp   dn   vdd  vdd pmos_lvt l=20n nfin=2                  $ restores the high side, weaker than the NMOS
Nloadn  dn   dp   vdd  vdd pmos_lvt l=20n nfin=2                  $ matches Nloadp

* ----------------------------------------------------------------------
* Precharge on clk low
* ----------------------------------------------------------------------
* The pair drains are precharged too, so no charge from the last
* decision is left on them to skew the next one.

Npred   dp   clk  vdd  vdd pmos_lvt l=20n nfin=2                  $ resets the output in well under half a cycle
Npren   dn   clk  vdd  vdd pmos_lvt l=20n nfin=2                  $ matches Npred
Nprexp  xp   clk  vdd  vdd pmos_lvt l=20n nfin=1                  $ small node, least load on the pair
Nprexn  xn   clk  vdd  vdd pmos_lvt l=20n nfin=1                  $ matches Nprexp

* ----------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------
* The latch must not load dp and dn directly. A NAND input's gate charge
* depends on the state it holds, and that gave more than 20 mV of
* hysteresis. Two inverters a side isolate it and keep both loads alike.

Nbufp1p dpb  dp   vdd  vdd pmos_lvt l=20n nfin=1                  $ smallest load on the latch node
Nbufp1n dpb  dp   vss  vss nmos_lvt l=20n nfin=1                  $ as Nbufp1p
Nbufn1p dnb  dn   vdd  vdd pmos_lvt l=20n nfin=1                  $ matches Nbufp1p
Nbufn1n dnb  dn   vss  vss nmos_lvt l=20n nfin=1                  $ matches Nbufp1n
Nbufp2p setb dpb  vdd  vdd pmos_lvt l=20n nfin=2                  $ drives one NAND input
Nbufp2n setb dpb  vss  vss nmos_lvt l=20n nfin=2                  $ as Nbufp2p
Nbufn2p rstb dnb  vdd  vdd pmos_lvt l=20n nfin=2                  $ matches Nbufp2p
Nbufn2n rstb dnb  vss  vss nmos_lvt l=20n nfin=2                  $ matches Nbufp2n

* ----------------------------------------------------------------------
* Output SR latch
* ----------------------------------------------------------------------
* setb follows dp, which falls when inp wins and sets q.

Nsetp1  q    setb vdd  vdd pmos_lvt l=20n nfin=2                  $ drives the capture flip-flop D pin
Nsetp2  q    qb   vdd  vdd pmos_lvt l=20n nfin=2                  $ as Nsetp1
Nsetn1  q    setb sets vss nmos_lvt l=20n nfin=2                  $ two-high stack, sized like the PMOS
Nsetn2  sets qb   vss  vss nmos_lvt l=20n nfin=2                  $ as Nsetn1
Nrstp1  qb   rstb vdd  vdd pmos_lvt l=20n nfin=2                  $ mirror of the set gate
Nrstp2  qb   q    vdd  vdd pmos_lvt l=20n nfin=2                  $ mirror of the set gate
Nrstn1  qb   rstb rsts vss nmos_lvt l=20n nfin=2                  $ mirror of the set gate
Nrstn2  rsts q    vss  vss nmos_lvt l=20n nfin=2                  $ mirror of the set gate

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Ctail   tail vss {wire_cap}
Cxp     xp   vss {wire_cap}
Cxn     xn   vss {wire_cap}
Cdp     dp   vss {wire_cap}
Cdn     dn   vss {wire_cap}
Cdpb    dpb  vss {wire_cap}
Cdnb    dnb  vss {wire_cap}
Csetb   setb vss {wire_cap}
Crstb   rstb vss {wire_cap}
Csets   sets vss {wire_cap}
Crsts   rsts vss {wire_cap}
Cq      q    vss {wire_cap}
Cqb     qb   vss {wire_cap}

.ends strongarm
