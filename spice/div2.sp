* ======================================================================
* div2.sp : strobe divide-by-two, four phases one UI apart
* ======================================================================

.subckt div2 ck ckb ph0 ph1 ph2 ph3 vdd vss

* ----------------------------------------------------------------------
* Latch on ck
* ----------------------------------------------------------------------
* q1 takes q2b while ck is high. Both latches are the same ratioed
* SR latch with clocked NMOS set and reset stacks, so ph0 and ph2 rise
* through mirror-image paths on ck and ph1 and ph3 on ckb.

Nset1     q1b    q2b    s1     vss  nmos_lvt l=20n nfin=2   $ overpowers the keeper PMOS
Nclk1s    s1     ck     vss    vss  nmos_lvt l=20n nfin=2   $ as Nset1
Nrst1     q1     q2     r1     vss  nmos_lvt l=20n nfin=2   $ matches Nset1
Nclk1r    r1     ck     vss    vss  nmos_lvt l=20n nfin=2   $ matches Nclk1s
Nkeep1n   q1     q1b    vss    vss  nmos_lvt l=20n nfin=1   $ weak keeper, minimum
Nkeep1p   q1     q1b    vdd    vdd  pmos_lvt l=20n nfin=1   $ weak keeper, minimum
Nkeep1bn  q1b    q1     vss    vss  nmos_lvt l=20n nfin=1   $ matches Nkeep1n
Nkeep1bp  q1b    q1     vdd    vdd  pmos_lvt l=20n nfin=1   $ matches Nkeep1p

* ----------------------------------------------------------------------
* Latch on ckb
* ----------------------------------------------------------------------
* q2 takes q1 while ckb is high.

Nset2     q2b    q1     s2     vss  nmos_lvt l=20n nfin=2   $ matches Nset1
Nclk2s    s2     ckb    vss    vss  nmos_lvt l=20n nfin=2   $ matches Nclk1s
Nrst2     q2     q1b    r2     vss  nmos_lvt l=20n nfin=2   $ matches Nset1
Nclk2r    r2     ckb    vss    vss  nmos_lvt l=20n nfin=2   $ matches Nclk1s
Nkeep2n   q2     q2b    vss    vss  nmos_lvt l=20n nfin=1   $ matches Nkeep1n
Nkeep2p   q2     q2b    vdd    vdd  pmos_lvt l=20n nfin=1   $ matches Nkeep1p
Nkeep2bn  q2b    q2     vss    vss  nmos_lvt l=20n nfin=1   $ matches Nkeep1n
Nkeep2bp  q2b    q2     vdd    vdd  pmos_lvt l=20n nfin=1   $ matches Nkeep1p

* ----------------------------------------------------------------------
* Phase buffers
* ----------------------------------------------------------------------
* Two inverters each, so every phase has the polarity of its latch node
* and every latch node sees the same small load.

Nb0an     m0     q1     vss    vss  nmos_lvt l=20n nfin=2   $ light load on the latch
Nb0ap     m0     q1     vdd    vdd  pmos_lvt l=20n nfin=2   $ as Nb0an
Nb0bn     ph0    m0     vss    vss  nmos_lvt l=20n nfin=4   $ the tree's 16-fin root, sharp edge
Nb0bp     ph0    m0     vdd    vdd  pmos_lvt l=20n nfin=4   $ as Nb0bn
Nb1an     m1     q2     vss    vss  nmos_lvt l=20n nfin=2   $ matches Nb0an
Nb1ap     m1     q2     vdd    vdd  pmos_lvt l=20n nfin=2   $ matches Nb0ap
Nb1bn     ph1    m1     vss    vss  nmos_lvt l=20n nfin=4   $ matches Nb0bn
Nb1bp     ph1    m1     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Nb0bp
Nb2an     m2     q1b    vss    vss  nmos_lvt l=20n nfin=2   $ matches Nb0an
Nb2ap     m2     q1b    vdd    vdd  pmos_lvt l=20n nfin=2   $ matches Nb0ap
Nb2bn     ph2    m2     vss    vss  nmos_lvt l=20n nfin=4   $ matches Nb0bn
Nb2bp     ph2    m2     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Nb0bp
Nb3an     m3     q2b    vss    vss  nmos_lvt l=20n nfin=2   $ matches Nb0an
Nb3ap     m3     q2b    vdd    vdd  pmos_lvt l=20n nfin=2   $ matches Nb0ap
Nb3bn     ph3    m3     vss    vss  nmos_lvt l=20n nfin=4   $ matches Nb0bn
Nb3bp     ph3    m3     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Nb0bp

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cwq1      q1     vss    {wire_cap}
Cwq1b     q1b    vss    {wire_cap}
Cwq2      q2     vss    {wire_cap}
Cwq2b     q2b    vss    {wire_cap}
Cws1      s1     vss    {wire_cap}
Cwr1      r1     vss    {wire_cap}
Cws2      s2     vss    {wire_cap}
Cwr2      r2     vss    {wire_cap}
Cwm0      m0     vss    {wire_cap}
Cwm1      m1     vss    {wire_cap}
Cwm2      m2     vss    {wire_cap}
Cwm3      m3     vss    {wire_cap}
Cwph0     ph0    vss    {wire_cap}
Cwph1     ph1    vss    {wire_cap}
Cwph2     ph2    vss    {wire_cap}
Cwph3     ph3    vss    {wire_cap}

.ends div2
