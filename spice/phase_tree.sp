* ======================================================================
* phase_tree.sp : repeated clock tree from the divider to eight DQ
* ======================================================================
* Each phase passes an H-tree of equal wire on M6: 150 um from the root
* to each group of four DQ, 50 um to each pair and 25 um to each DQ.
* Two repeaters split each 150 um segment into lengths of 50 um, because
* with doubled wire loads the far end of the whole segment took a 160 ps
* edge at ss. The six inverters of a phase keep the divider's polarity.
* sck0 to sck3 are the leaf of DQ 0. Branches that no output follows are
* merged by symmetry (resistance divided, capacitance and device count
* multiplied), and the other seven DQ end in replicas of their clock
* inputs: a slicer's clocked gates and four flip-flop clock inverters.
*
* Wire is 11.9 ohm and 0.176 fF a um, and its capacitance scales with
* wire_cap / 0.15 fF so the doubled wire loads double it. Its resistance
* takes res_scale, which is pessimistic at ss.
*
* The flip-flop replica has 4 fins a side, twice the kit cell's clock
* inverter, to stand for the cell's clock wiring. At that size ph1 with
* its three retiming flip-flops and a leaf with three replicas matched
* to 0.1 ps at ss, so phases 0, 2 and 3 carry three replicas at the leaf.

.subckt phase_tree ph0 ph1 ph2 ph3 sck0 sck1 sck2 sck3 vdd vss

* ----------------------------------------------------------------------
* Phase 0
* ----------------------------------------------------------------------

* Root
Nra0n     ra0    ph0    vss    vss  nmos_lvt l=20n nfin=8            $ 16 fins on the divider, under its old 17
Nra0p     ra0    ph0    vdd    vdd  pmos_lvt l=20n nfin=8            $ as Nra0n
Nrl0n     rl0    ra0    vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and a repeater input
Nrl0p     rl0    ra0    vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nrl0n
Nrr0n     rr0    ra0    vss    vss  nmos_lvt l=20n nfin=32           $ matches Nrl0n
Nrr0p     rr0    ra0    vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nrl0p

* 150 um to each group, repeated every 50 um
Rl0a      rl0    wl0a   {595*res_scale}
Cl0a      rl0    vss    {wire_cap*25*0.176/0.15}
Cl0b      wl0a   vss    {wire_cap*25*0.176/0.15}
Nml0an    ml0a   wl0a   vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and the next repeater
Nml0ap    ml0a   wl0a   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml0an
Rl0b      ml0a   wl0b   {595*res_scale}
Cl0c      ml0a   vss    {wire_cap*25*0.176/0.15}
Cl0d      wl0b   vss    {wire_cap*25*0.176/0.15}
Nml0bn    ml0b   wl0b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nml0an
Nml0bp    ml0b   wl0b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml0ap
Rl0c      ml0b   gl0    {595*res_scale}
Cl0e      ml0b   vss    {wire_cap*25*0.176/0.15}
Cl0f      gl0    vss    {wire_cap*25*0.176/0.15}
Rr0a      rr0    wr0a   {595*res_scale}
Cr0a      rr0    vss    {wire_cap*25*0.176/0.15}
Cr0b      wr0a   vss    {wire_cap*25*0.176/0.15}
Nmr0an    mr0a   wr0a   vss    vss  nmos_lvt l=20n nfin=32           $ matches Nml0an
Nmr0ap    mr0a   wr0a   vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nml0ap
Rr0b      mr0a   wr0b   {595*res_scale}
Cr0c      mr0a   vss    {wire_cap*25*0.176/0.15}
Cr0d      wr0b   vss    {wire_cap*25*0.176/0.15}
Nmr0bn    mr0b   wr0b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nmr0an
Nmr0bp    mr0b   wr0b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nmr0ap
Rr0c      mr0b   gr0    {595*res_scale}
Cr0e      mr0b   vss    {wire_cap*25*0.176/0.15}
Cr0f      gr0    vss    {wire_cap*25*0.176/0.15}

* Group centres
Ngl0n     hl0    gl0    vss    vss  nmos_lvt l=20n nfin=48           $ 17.6 fF of wire and two 112-fin pair inputs
Ngl0p     hl0    gl0    vdd    vdd  pmos_lvt l=20n nfin=48           $ as Ngl0n
Ngr0n     hr0    gr0    vss    vss  nmos_lvt l=20n nfin=48           $ matches Ngl0n
Ngr0p     hr0    gr0    vdd    vdd  pmos_lvt l=20n nfin=48           $ matches Ngl0p

* 50 um to each pair
Rpa0a     hl0    wpa0   {297.5*res_scale}
Rpa0b     wpa0   pa0    {297.5*res_scale}
Cpa0a     hl0    vss    {wire_cap*12.5*0.176/0.15}
Cpa0b     wpa0   vss    {wire_cap*25*0.176/0.15}
Cpa0c     pa0    vss    {wire_cap*12.5*0.176/0.15}
Rpb0a     hl0    wpb0   {297.5*res_scale}
Rpb0b     wpb0   pb0    {297.5*res_scale}
Cpb0a     hl0    vss    {wire_cap*12.5*0.176/0.15}
Cpb0b     wpb0   vss    {wire_cap*25*0.176/0.15}
Cpb0c     pb0    vss    {wire_cap*12.5*0.176/0.15}
Rpc0a     hr0    wpc0   {148.75*res_scale}
Rpc0b     wpc0   pc0    {148.75*res_scale}
Cpc0a     hr0    vss    {wire_cap*2*12.5*0.176/0.15}
Cpc0b     wpc0   vss    {wire_cap*2*25*0.176/0.15}
Cpc0c     pc0    vss    {wire_cap*2*12.5*0.176/0.15}

* Pair centres
Npa0n     oa0    pa0    vss    vss  nmos_lvt l=20n nfin=48           $ 8.8 fF and two DQ, leaf edge under 30 ps at ss with doubled wire
Npa0p     oa0    pa0    vdd    vdd  pmos_lvt l=20n nfin=64           $ wider, the rising edge is slower at ss
Npb0n     ob0    pb0    vss    vss  nmos_lvt l=20n nfin=48           $ matches Npa0n
Npb0p     ob0    pb0    vdd    vdd  pmos_lvt l=20n nfin=64           $ matches Npa0p
Npc0n     oc0    pc0    vss    vss  nmos_lvt l=20n nfin=48 m=2       $ both pairs of the far group
Npc0p     oc0    pc0    vdd    vdd  pmos_lvt l=20n nfin=64 m=2       $ as Npc0n

* 25 um to each DQ
Rsa0      oa0    sck0   {297.5*res_scale}
Csa0a     oa0    vss    {wire_cap*12.5*0.176/0.15}
Csa0b     sck0   vss    {wire_cap*12.5*0.176/0.15}
Rda0      oa0    da0    {297.5*res_scale}
Cda0a     oa0    vss    {wire_cap*12.5*0.176/0.15}
Cda0b     da0    vss    {wire_cap*12.5*0.176/0.15}
Rdb0      ob0    db0    {148.75*res_scale}
Cdb0a     ob0    vss    {wire_cap*2*12.5*0.176/0.15}
Cdb0b     db0    vss    {wire_cap*2*12.5*0.176/0.15}
Rdc0      oc0    dc0    {74.375*res_scale}
Cdc0a     oc0    vss    {wire_cap*4*12.5*0.176/0.15}
Cdc0b     dc0    vss    {wire_cap*4*12.5*0.176/0.15}

* DQ 1 to 7, replica clock inputs
Nsa0n     vss    da0    vss    vss  nmos_lvt l=20n nfin=8            $ one slicer tail
Nsa0p     vdd    da0    vdd    vdd  pmos_lvt l=20n nfin=6            $ one slicer's precharge devices
Nfa0n     fa0    da0    vss    vss  nmos_lvt l=20n nfin=4 m=4        $ four flip-flop clock inverters, replica
Nfa0p     fa0    da0    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nfa0n
Nka0n     vss    fa0    vss    vss  nmos_lvt l=20n nfin=6 m=4        $ gates on each flip-flop's inner clock
Nka0p     vdd    fa0    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nka0n
Nsb0n     vss    db0    vss    vss  nmos_lvt l=20n nfin=8 m=2        $ as Nsa0n, two DQ
Nsb0p     vdd    db0    vdd    vdd  pmos_lvt l=20n nfin=6 m=2        $ as Nsa0p, two DQ
Nfb0n     fb0    db0    vss    vss  nmos_lvt l=20n nfin=4 m=8        $ as Nfa0n, two DQ
Nfb0p     fb0    db0    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nfa0p, two DQ
Nkb0n     vss    fb0    vss    vss  nmos_lvt l=20n nfin=6 m=8        $ as Nka0n, two DQ
Nkb0p     vdd    fb0    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nka0p, two DQ
Nsc0n     vss    dc0    vss    vss  nmos_lvt l=20n nfin=8 m=4        $ as Nsa0n, four DQ
Nsc0p     vdd    dc0    vdd    vdd  pmos_lvt l=20n nfin=6 m=4        $ as Nsa0p, four DQ
Nfc0n     fc0    dc0    vss    vss  nmos_lvt l=20n nfin=4 m=16       $ as Nfa0n, four DQ
Nfc0p     fc0    dc0    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nfa0p, four DQ
Nkc0n     vss    fc0    vss    vss  nmos_lvt l=20n nfin=6 m=16       $ as Nka0n, four DQ
Nkc0p     vdd    fc0    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nka0p, four DQ

* Loads of ph1's retiming, matched
Ne0n      e0     sck0   vss    vss  nmos_lvt l=20n nfin=4 m=3        $ three retiming flip-flop clocks, as on ph1
Ne0p      e0     sck0   vdd    vdd  pmos_lvt l=20n nfin=4 m=3        $ as Ne0n
Nke0n     vss    e0     vss    vss  nmos_lvt l=20n nfin=6 m=3        $ as Nka0n
Nke0p     vdd    e0     vdd    vdd  pmos_lvt l=20n nfin=4 m=3        $ as Nka0p

* Local wire
Cwra0     ra0    vss    {wire_cap}
Cwrl0     rl0    vss    {wire_cap}
Cwrr0     rr0    vss    {wire_cap}
Cwml0a    ml0a   vss    {wire_cap}
Cwml0b    ml0b   vss    {wire_cap}
Cwmr0a    mr0a   vss    {wire_cap}
Cwmr0b    mr0b   vss    {wire_cap}
Cwhl0     hl0    vss    {wire_cap}
Cwhr0     hr0    vss    {wire_cap}
Cwoa0     oa0    vss    {wire_cap}
Cwob0     ob0    vss    {wire_cap}
Cwoc0     oc0    vss    {wire_cap*2}
Cwfa0     fa0    vss    {wire_cap*4}
Cwfb0     fb0    vss    {wire_cap*8}
Cwfc0     fc0    vss    {wire_cap*16}
Cwe0      e0     vss    {wire_cap*3}

* ----------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------

* Root
Nra1n     ra1    ph1    vss    vss  nmos_lvt l=20n nfin=8            $ 16 fins on the divider, under its old 17
Nra1p     ra1    ph1    vdd    vdd  pmos_lvt l=20n nfin=8            $ as Nra1n
Nrl1n     rl1    ra1    vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and a repeater input
Nrl1p     rl1    ra1    vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nrl1n
Nrr1n     rr1    ra1    vss    vss  nmos_lvt l=20n nfin=32           $ matches Nrl1n
Nrr1p     rr1    ra1    vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nrl1p

* 150 um to each group, repeated every 50 um
Rl1a      rl1    wl1a   {595*res_scale}
Cl1a      rl1    vss    {wire_cap*25*0.176/0.15}
Cl1b      wl1a   vss    {wire_cap*25*0.176/0.15}
Nml1an    ml1a   wl1a   vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and the next repeater
Nml1ap    ml1a   wl1a   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml1an
Rl1b      ml1a   wl1b   {595*res_scale}
Cl1c      ml1a   vss    {wire_cap*25*0.176/0.15}
Cl1d      wl1b   vss    {wire_cap*25*0.176/0.15}
Nml1bn    ml1b   wl1b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nml1an
Nml1bp    ml1b   wl1b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml1ap
Rl1c      ml1b   gl1    {595*res_scale}
Cl1e      ml1b   vss    {wire_cap*25*0.176/0.15}
Cl1f      gl1    vss    {wire_cap*25*0.176/0.15}
Rr1a      rr1    wr1a   {595*res_scale}
Cr1a      rr1    vss    {wire_cap*25*0.176/0.15}
Cr1b      wr1a   vss    {wire_cap*25*0.176/0.15}
Nmr1an    mr1a   wr1a   vss    vss  nmos_lvt l=20n nfin=32           $ matches Nml1an
Nmr1ap    mr1a   wr1a   vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nml1ap
Rr1b      mr1a   wr1b   {595*res_scale}
Cr1c      mr1a   vss    {wire_cap*25*0.176/0.15}
Cr1d      wr1b   vss    {wire_cap*25*0.176/0.15}
Nmr1bn    mr1b   wr1b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nmr1an
Nmr1bp    mr1b   wr1b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nmr1ap
Rr1c      mr1b   gr1    {595*res_scale}
Cr1e      mr1b   vss    {wire_cap*25*0.176/0.15}
Cr1f      gr1    vss    {wire_cap*25*0.176/0.15}

* Group centres
Ngl1n     hl1    gl1    vss    vss  nmos_lvt l=20n nfin=48           $ 17.6 fF of wire and two 112-fin pair inputs
Ngl1p     hl1    gl1    vdd    vdd  pmos_lvt l=20n nfin=48           $ as Ngl1n
Ngr1n     hr1    gr1    vss    vss  nmos_lvt l=20n nfin=48           $ matches Ngl1n
Ngr1p     hr1    gr1    vdd    vdd  pmos_lvt l=20n nfin=48           $ matches Ngl1p

* 50 um to each pair
Rpa1a     hl1    wpa1   {297.5*res_scale}
Rpa1b     wpa1   pa1    {297.5*res_scale}
Cpa1a     hl1    vss    {wire_cap*12.5*0.176/0.15}
Cpa1b     wpa1   vss    {wire_cap*25*0.176/0.15}
Cpa1c     pa1    vss    {wire_cap*12.5*0.176/0.15}
Rpb1a     hl1    wpb1   {297.5*res_scale}
Rpb1b     wpb1   pb1    {297.5*res_scale}
Cpb1a     hl1    vss    {wire_cap*12.5*0.176/0.15}
Cpb1b     wpb1   vss    {wire_cap*25*0.176/0.15}
Cpb1c     pb1    vss    {wire_cap*12.5*0.176/0.15}
Rpc1a     hr1    wpc1   {148.75*res_scale}
Rpc1b     wpc1   pc1    {148.75*res_scale}
Cpc1a     hr1    vss    {wire_cap*2*12.5*0.176/0.15}
Cpc1b     wpc1   vss    {wire_cap*2*25*0.176/0.15}
Cpc1c     pc1    vss    {wire_cap*2*12.5*0.176/0.15}

* Pair centres
Npa1n     oa1    pa1    vss    vss  nmos_lvt l=20n nfin=48           $ 8.8 fF and two DQ, leaf edge under 30 ps at ss with doubled wire
Npa1p     oa1    pa1    vdd    vdd  pmos_lvt l=20n nfin=64           $ wider, the rising edge is slower at ss
Npb1n     ob1    pb1    vss    vss  nmos_lvt l=20n nfin=48           $ matches Npa1n
Npb1p     ob1    pb1    vdd    vdd  pmos_lvt l=20n nfin=64           $ matches Npa1p
Npc1n     oc1    pc1    vss    vss  nmos_lvt l=20n nfin=48 m=2       $ both pairs of the far group
Npc1p     oc1    pc1    vdd    vdd  pmos_lvt l=20n nfin=64 m=2       $ as Npc1n

* 25 um to each DQ
Rsa1      oa1    sck1   {297.5*res_scale}
Csa1a     oa1    vss    {wire_cap*12.5*0.176/0.15}
Csa1b     sck1   vss    {wire_cap*12.5*0.176/0.15}
Rda1      oa1    da1    {297.5*res_scale}
Cda1a     oa1    vss    {wire_cap*12.5*0.176/0.15}
Cda1b     da1    vss    {wire_cap*12.5*0.176/0.15}
Rdb1      ob1    db1    {148.75*res_scale}
Cdb1a     ob1    vss    {wire_cap*2*12.5*0.176/0.15}
Cdb1b     db1    vss    {wire_cap*2*12.5*0.176/0.15}
Rdc1      oc1    dc1    {74.375*res_scale}
Cdc1a     oc1    vss    {wire_cap*4*12.5*0.176/0.15}
Cdc1b     dc1    vss    {wire_cap*4*12.5*0.176/0.15}

* DQ 1 to 7, replica clock inputs
Nsa1n     vss    da1    vss    vss  nmos_lvt l=20n nfin=8            $ one slicer tail
Nsa1p     vdd    da1    vdd    vdd  pmos_lvt l=20n nfin=6            $ one slicer's precharge devices
Nfa1n     fa1    da1    vss    vss  nmos_lvt l=20n nfin=4 m=4        $ four flip-flop clock inverters, replica
Nfa1p     fa1    da1    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nfa1n
Nka1n     vss    fa1    vss    vss  nmos_lvt l=20n nfin=6 m=4        $ gates on each flip-flop's inner clock
Nka1p     vdd    fa1    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nka1n
Nsb1n     vss    db1    vss    vss  nmos_lvt l=20n nfin=8 m=2        $ as Nsa0n, two DQ
Nsb1p     vdd    db1    vdd    vdd  pmos_lvt l=20n nfin=6 m=2        $ as Nsa0p, two DQ
Nfb1n     fb1    db1    vss    vss  nmos_lvt l=20n nfin=4 m=8        $ as Nfa0n, two DQ
Nfb1p     fb1    db1    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nfa0p, two DQ
Nkb1n     vss    fb1    vss    vss  nmos_lvt l=20n nfin=6 m=8        $ as Nka0n, two DQ
Nkb1p     vdd    fb1    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nka0p, two DQ
Nsc1n     vss    dc1    vss    vss  nmos_lvt l=20n nfin=8 m=4        $ as Nsa0n, four DQ
Nsc1p     vdd    dc1    vdd    vdd  pmos_lvt l=20n nfin=6 m=4        $ as Nsa0p, four DQ
Nfc1n     fc1    dc1    vss    vss  nmos_lvt l=20n nfin=4 m=16       $ as Nfa0n, four DQ
Nfc1p     fc1    dc1    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nfa0p, four DQ
Nkc1n     vss    fc1    vss    vss  nmos_lvt l=20n nfin=6 m=16       $ as Nka0n, four DQ
Nkc1p     vdd    fc1    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nka0p, four DQ

* Local wire
Cwra1     ra1    vss    {wire_cap}
Cwrl1     rl1    vss    {wire_cap}
Cwrr1     rr1    vss    {wire_cap}
Cwml1a    ml1a   vss    {wire_cap}
Cwml1b    ml1b   vss    {wire_cap}
Cwmr1a    mr1a   vss    {wire_cap}
Cwmr1b    mr1b   vss    {wire_cap}
Cwhl1     hl1    vss    {wire_cap}
Cwhr1     hr1    vss    {wire_cap}
Cwoa1     oa1    vss    {wire_cap}
Cwob1     ob1    vss    {wire_cap}
Cwoc1     oc1    vss    {wire_cap*2}
Cwfa1     fa1    vss    {wire_cap*4}
Cwfb1     fb1    vss    {wire_cap*8}
Cwfc1     fc1    vss    {wire_cap*16}

* ----------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------

* Root
Nra2n     ra2    ph2    vss    vss  nmos_lvt l=20n nfin=8            $ 16 fins on the divider, under its old 17
Nra2p     ra2    ph2    vdd    vdd  pmos_lvt l=20n nfin=8            $ as Nra2n
Nrl2n     rl2    ra2    vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and a repeater input
Nrl2p     rl2    ra2    vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nrl2n
Nrr2n     rr2    ra2    vss    vss  nmos_lvt l=20n nfin=32           $ matches Nrl2n
Nrr2p     rr2    ra2    vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nrl2p

* 150 um to each group, repeated every 50 um
Rl2a      rl2    wl2a   {595*res_scale}
Cl2a      rl2    vss    {wire_cap*25*0.176/0.15}
Cl2b      wl2a   vss    {wire_cap*25*0.176/0.15}
Nml2an    ml2a   wl2a   vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and the next repeater
Nml2ap    ml2a   wl2a   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml2an
Rl2b      ml2a   wl2b   {595*res_scale}
Cl2c      ml2a   vss    {wire_cap*25*0.176/0.15}
Cl2d      wl2b   vss    {wire_cap*25*0.176/0.15}
Nml2bn    ml2b   wl2b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nml2an
Nml2bp    ml2b   wl2b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml2ap
Rl2c      ml2b   gl2    {595*res_scale}
Cl2e      ml2b   vss    {wire_cap*25*0.176/0.15}
Cl2f      gl2    vss    {wire_cap*25*0.176/0.15}
Rr2a      rr2    wr2a   {595*res_scale}
Cr2a      rr2    vss    {wire_cap*25*0.176/0.15}
Cr2b      wr2a   vss    {wire_cap*25*0.176/0.15}
Nmr2an    mr2a   wr2a   vss    vss  nmos_lvt l=20n nfin=32           $ matches Nml2an
Nmr2ap    mr2a   wr2a   vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nml2ap
Rr2b      mr2a   wr2b   {595*res_scale}
Cr2c      mr2a   vss    {wire_cap*25*0.176/0.15}
Cr2d      wr2b   vss    {wire_cap*25*0.176/0.15}
Nmr2bn    mr2b   wr2b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nmr2an
Nmr2bp    mr2b   wr2b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nmr2ap
Rr2c      mr2b   gr2    {595*res_scale}
Cr2e      mr2b   vss    {wire_cap*25*0.176/0.15}
Cr2f      gr2    vss    {wire_cap*25*0.176/0.15}

* Group centres
Ngl2n     hl2    gl2    vss    vss  nmos_lvt l=20n nfin=48           $ 17.6 fF of wire and two 112-fin pair inputs
Ngl2p     hl2    gl2    vdd    vdd  pmos_lvt l=20n nfin=48           $ as Ngl2n
Ngr2n     hr2    gr2    vss    vss  nmos_lvt l=20n nfin=48           $ matches Ngl2n
Ngr2p     hr2    gr2    vdd    vdd  pmos_lvt l=20n nfin=48           $ matches Ngl2p

* 50 um to each pair
Rpa2a     hl2    wpa2   {297.5*res_scale}
Rpa2b     wpa2   pa2    {297.5*res_scale}
Cpa2a     hl2    vss    {wire_cap*12.5*0.176/0.15}
Cpa2b     wpa2   vss    {wire_cap*25*0.176/0.15}
Cpa2c     pa2    vss    {wire_cap*12.5*0.176/0.15}
Rpb2a     hl2    wpb2   {297.5*res_scale}
Rpb2b     wpb2   pb2    {297.5*res_scale}
Cpb2a     hl2    vss    {wire_cap*12.5*0.176/0.15}
Cpb2b     wpb2   vss    {wire_cap*25*0.176/0.15}
Cpb2c     pb2    vss    {wire_cap*12.5*0.176/0.15}
Rpc2a     hr2    wpc2   {148.75*res_scale}
Rpc2b     wpc2   pc2    {148.75*res_scale}
Cpc2a     hr2    vss    {wire_cap*2*12.5*0.176/0.15}
Cpc2b     wpc2   vss    {wire_cap*2*25*0.176/0.15}
Cpc2c     pc2    vss    {wire_cap*2*12.5*0.176/0.15}

* Pair centres
Npa2n     oa2    pa2    vss    vss  nmos_lvt l=20n nfin=48           $ 8.8 fF and two DQ, leaf edge under 30 ps at ss with doubled wire
Npa2p     oa2    pa2    vdd    vdd  pmos_lvt l=20n nfin=64           $ wider, the rising edge is slower at ss
Npb2n     ob2    pb2    vss    vss  nmos_lvt l=20n nfin=48           $ matches Npa2n
Npb2p     ob2    pb2    vdd    vdd  pmos_lvt l=20n nfin=64           $ matches Npa2p
Npc2n     oc2    pc2    vss    vss  nmos_lvt l=20n nfin=48 m=2       $ both pairs of the far group
Npc2p     oc2    pc2    vdd    vdd  pmos_lvt l=20n nfin=64 m=2       $ as Npc2n

* 25 um to each DQ
Rsa2      oa2    sck2   {297.5*res_scale}
Csa2a     oa2    vss    {wire_cap*12.5*0.176/0.15}
Csa2b     sck2   vss    {wire_cap*12.5*0.176/0.15}
Rda2      oa2    da2    {297.5*res_scale}
Cda2a     oa2    vss    {wire_cap*12.5*0.176/0.15}
Cda2b     da2    vss    {wire_cap*12.5*0.176/0.15}
Rdb2      ob2    db2    {148.75*res_scale}
Cdb2a     ob2    vss    {wire_cap*2*12.5*0.176/0.15}
Cdb2b     db2    vss    {wire_cap*2*12.5*0.176/0.15}
Rdc2      oc2    dc2    {74.375*res_scale}
Cdc2a     oc2    vss    {wire_cap*4*12.5*0.176/0.15}
Cdc2b     dc2    vss    {wire_cap*4*12.5*0.176/0.15}

* DQ 1 to 7, replica clock inputs
Nsa2n     vss    da2    vss    vss  nmos_lvt l=20n nfin=8            $ one slicer tail
Nsa2p     vdd    da2    vdd    vdd  pmos_lvt l=20n nfin=6            $ one slicer's precharge devices
Nfa2n     fa2    da2    vss    vss  nmos_lvt l=20n nfin=4 m=4        $ four flip-flop clock inverters, replica
Nfa2p     fa2    da2    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nfa2n
Nka2n     vss    fa2    vss    vss  nmos_lvt l=20n nfin=6 m=4        $ gates on each flip-flop's inner clock
Nka2p     vdd    fa2    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nka2n
Nsb2n     vss    db2    vss    vss  nmos_lvt l=20n nfin=8 m=2        $ as Nsa0n, two DQ
Nsb2p     vdd    db2    vdd    vdd  pmos_lvt l=20n nfin=6 m=2        $ as Nsa0p, two DQ
Nfb2n     fb2    db2    vss    vss  nmos_lvt l=20n nfin=4 m=8        $ as Nfa0n, two DQ
Nfb2p     fb2    db2    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nfa0p, two DQ
Nkb2n     vss    fb2    vss    vss  nmos_lvt l=20n nfin=6 m=8        $ as Nka0n, two DQ
Nkb2p     vdd    fb2    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nka0p, two DQ
Nsc2n     vss    dc2    vss    vss  nmos_lvt l=20n nfin=8 m=4        $ as Nsa0n, four DQ
Nsc2p     vdd    dc2    vdd    vdd  pmos_lvt l=20n nfin=6 m=4        $ as Nsa0p, four DQ
Nfc2n     fc2    dc2    vss    vss  nmos_lvt l=20n nfin=4 m=16       $ as Nfa0n, four DQ
Nfc2p     fc2    dc2    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nfa0p, four DQ
Nkc2n     vss    fc2    vss    vss  nmos_lvt l=20n nfin=6 m=16       $ as Nka0n, four DQ
Nkc2p     vdd    fc2    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nka0p, four DQ

* Loads of ph1's retiming, matched
Ne2n      e2     sck2   vss    vss  nmos_lvt l=20n nfin=4 m=3        $ three retiming flip-flop clocks, as on ph1
Ne2p      e2     sck2   vdd    vdd  pmos_lvt l=20n nfin=4 m=3        $ as Ne2n
Nke2n     vss    e2     vss    vss  nmos_lvt l=20n nfin=6 m=3        $ as Nka2n
Nke2p     vdd    e2     vdd    vdd  pmos_lvt l=20n nfin=4 m=3        $ as Nka2p

* Local wire
Cwra2     ra2    vss    {wire_cap}
Cwrl2     rl2    vss    {wire_cap}
Cwrr2     rr2    vss    {wire_cap}
Cwml2a    ml2a   vss    {wire_cap}
Cwml2b    ml2b   vss    {wire_cap}
Cwmr2a    mr2a   vss    {wire_cap}
Cwmr2b    mr2b   vss    {wire_cap}
Cwhl2     hl2    vss    {wire_cap}
Cwhr2     hr2    vss    {wire_cap}
Cwoa2     oa2    vss    {wire_cap}
Cwob2     ob2    vss    {wire_cap}
Cwoc2     oc2    vss    {wire_cap*2}
Cwfa2     fa2    vss    {wire_cap*4}
Cwfb2     fb2    vss    {wire_cap*8}
Cwfc2     fc2    vss    {wire_cap*16}
Cwe2      e2     vss    {wire_cap*3}

* ----------------------------------------------------------------------
* Phase 3
* ----------------------------------------------------------------------

* Root
Nra3n     ra3    ph3    vss    vss  nmos_lvt l=20n nfin=8            $ 16 fins on the divider, under its old 17
Nra3p     ra3    ph3    vdd    vdd  pmos_lvt l=20n nfin=8            $ as Nra3n
Nrl3n     rl3    ra3    vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and a repeater input
Nrl3p     rl3    ra3    vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nrl3n
Nrr3n     rr3    ra3    vss    vss  nmos_lvt l=20n nfin=32           $ matches Nrl3n
Nrr3p     rr3    ra3    vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nrl3p

* 150 um to each group, repeated every 50 um
Rl3a      rl3    wl3a   {595*res_scale}
Cl3a      rl3    vss    {wire_cap*25*0.176/0.15}
Cl3b      wl3a   vss    {wire_cap*25*0.176/0.15}
Nml3an    ml3a   wl3a   vss    vss  nmos_lvt l=20n nfin=32           $ 8.8 fF of wire and the next repeater
Nml3ap    ml3a   wl3a   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml3an
Rl3b      ml3a   wl3b   {595*res_scale}
Cl3c      ml3a   vss    {wire_cap*25*0.176/0.15}
Cl3d      wl3b   vss    {wire_cap*25*0.176/0.15}
Nml3bn    ml3b   wl3b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nml3an
Nml3bp    ml3b   wl3b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nml3ap
Rl3c      ml3b   gl3    {595*res_scale}
Cl3e      ml3b   vss    {wire_cap*25*0.176/0.15}
Cl3f      gl3    vss    {wire_cap*25*0.176/0.15}
Rr3a      rr3    wr3a   {595*res_scale}
Cr3a      rr3    vss    {wire_cap*25*0.176/0.15}
Cr3b      wr3a   vss    {wire_cap*25*0.176/0.15}
Nmr3an    mr3a   wr3a   vss    vss  nmos_lvt l=20n nfin=32           $ matches Nml3an
Nmr3ap    mr3a   wr3a   vdd    vdd  pmos_lvt l=20n nfin=32           $ matches Nml3ap
Rr3b      mr3a   wr3b   {595*res_scale}
Cr3c      mr3a   vss    {wire_cap*25*0.176/0.15}
Cr3d      wr3b   vss    {wire_cap*25*0.176/0.15}
Nmr3bn    mr3b   wr3b   vss    vss  nmos_lvt l=20n nfin=32           $ as Nmr3an
Nmr3bp    mr3b   wr3b   vdd    vdd  pmos_lvt l=20n nfin=32           $ as Nmr3ap
Rr3c      mr3b   gr3    {595*res_scale}
Cr3e      mr3b   vss    {wire_cap*25*0.176/0.15}
Cr3f      gr3    vss    {wire_cap*25*0.176/0.15}

* Group centres
Ngl3n     hl3    gl3    vss    vss  nmos_lvt l=20n nfin=48           $ 17.6 fF of wire and two 112-fin pair inputs
Ngl3p     hl3    gl3    vdd    vdd  pmos_lvt l=20n nfin=48           $ as Ngl3n
Ngr3n     hr3    gr3    vss    vss  nmos_lvt l=20n nfin=48           $ matches Ngl3n
Ngr3p     hr3    gr3    vdd    vdd  pmos_lvt l=20n nfin=48           $ matches Ngl3p

* 50 um to each pair
Rpa3a     hl3    wpa3   {297.5*res_scale}
Rpa3b     wpa3   pa3    {297.5*res_scale}
Cpa3a     hl3    vss    {wire_cap*12.5*0.176/0.15}
Cpa3b     wpa3   vss    {wire_cap*25*0.176/0.15}
Cpa3c     pa3    vss    {wire_cap*12.5*0.176/0.15}
Rpb3a     hl3    wpb3   {297.5*res_scale}
Rpb3b     wpb3   pb3    {297.5*res_scale}
Cpb3a     hl3    vss    {wire_cap*12.5*0.176/0.15}
Cpb3b     wpb3   vss    {wire_cap*25*0.176/0.15}
Cpb3c     pb3    vss    {wire_cap*12.5*0.176/0.15}
Rpc3a     hr3    wpc3   {148.75*res_scale}
Rpc3b     wpc3   pc3    {148.75*res_scale}
Cpc3a     hr3    vss    {wire_cap*2*12.5*0.176/0.15}
Cpc3b     wpc3   vss    {wire_cap*2*25*0.176/0.15}
Cpc3c     pc3    vss    {wire_cap*2*12.5*0.176/0.15}

* Pair centres
Npa3n     oa3    pa3    vss    vss  nmos_lvt l=20n nfin=48           $ 8.8 fF and two DQ, leaf edge under 30 ps at ss with doubled wire
Npa3p     oa3    pa3    vdd    vdd  pmos_lvt l=20n nfin=64           $ wider, the rising edge is slower at ss
Npb3n     ob3    pb3    vss    vss  nmos_lvt l=20n nfin=48           $ matches Npa3n
Npb3p     ob3    pb3    vdd    vdd  pmos_lvt l=20n nfin=64           $ matches Npa3p
Npc3n     oc3    pc3    vss    vss  nmos_lvt l=20n nfin=48 m=2       $ both pairs of the far group
Npc3p     oc3    pc3    vdd    vdd  pmos_lvt l=20n nfin=64 m=2       $ as Npc3n

* 25 um to each DQ
Rsa3      oa3    sck3   {297.5*res_scale}
Csa3a     oa3    vss    {wire_cap*12.5*0.176/0.15}
Csa3b     sck3   vss    {wire_cap*12.5*0.176/0.15}
Rda3      oa3    da3    {297.5*res_scale}
Cda3a     oa3    vss    {wire_cap*12.5*0.176/0.15}
Cda3b     da3    vss    {wire_cap*12.5*0.176/0.15}
Rdb3      ob3    db3    {148.75*res_scale}
Cdb3a     ob3    vss    {wire_cap*2*12.5*0.176/0.15}
Cdb3b     db3    vss    {wire_cap*2*12.5*0.176/0.15}
Rdc3      oc3    dc3    {74.375*res_scale}
Cdc3a     oc3    vss    {wire_cap*4*12.5*0.176/0.15}
Cdc3b     dc3    vss    {wire_cap*4*12.5*0.176/0.15}

* DQ 1 to 7, replica clock inputs
Nsa3n     vss    da3    vss    vss  nmos_lvt l=20n nfin=8            $ one slicer tail
Nsa3p     vdd    da3    vdd    vdd  pmos_lvt l=20n nfin=6            $ one slicer's precharge devices
Nfa3n     fa3    da3    vss    vss  nmos_lvt l=20n nfin=4 m=4        $ four flip-flop clock inverters, replica
Nfa3p     fa3    da3    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nfa3n
Nka3n     vss    fa3    vss    vss  nmos_lvt l=20n nfin=6 m=4        $ gates on each flip-flop's inner clock
Nka3p     vdd    fa3    vdd    vdd  pmos_lvt l=20n nfin=4 m=4        $ as Nka3n
Nsb3n     vss    db3    vss    vss  nmos_lvt l=20n nfin=8 m=2        $ as Nsa0n, two DQ
Nsb3p     vdd    db3    vdd    vdd  pmos_lvt l=20n nfin=6 m=2        $ as Nsa0p, two DQ
Nfb3n     fb3    db3    vss    vss  nmos_lvt l=20n nfin=4 m=8        $ as Nfa0n, two DQ
Nfb3p     fb3    db3    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nfa0p, two DQ
Nkb3n     vss    fb3    vss    vss  nmos_lvt l=20n nfin=6 m=8        $ as Nka0n, two DQ
Nkb3p     vdd    fb3    vdd    vdd  pmos_lvt l=20n nfin=4 m=8        $ as Nka0p, two DQ
Nsc3n     vss    dc3    vss    vss  nmos_lvt l=20n nfin=8 m=4        $ as Nsa0n, four DQ
Nsc3p     vdd    dc3    vdd    vdd  pmos_lvt l=20n nfin=6 m=4        $ as Nsa0p, four DQ
Nfc3n     fc3    dc3    vss    vss  nmos_lvt l=20n nfin=4 m=16       $ as Nfa0n, four DQ
Nfc3p     fc3    dc3    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nfa0p, four DQ
Nkc3n     vss    fc3    vss    vss  nmos_lvt l=20n nfin=6 m=16       $ as Nka0n, four DQ
Nkc3p     vdd    fc3    vdd    vdd  pmos_lvt l=20n nfin=4 m=16       $ as Nka0p, four DQ

* Loads of ph1's retiming, matched
Ne3n      e3     sck3   vss    vss  nmos_lvt l=20n nfin=4 m=3        $ three retiming flip-flop clocks, as on ph1
Ne3p      e3     sck3   vdd    vdd  pmos_lvt l=20n nfin=4 m=3        $ as Ne3n
Nke3n     vss    e3     vss    vss  nmos_lvt l=20n nfin=6 m=3        $ as Nka3n
Nke3p     vdd    e3     vdd    vdd  pmos_lvt l=20n nfin=4 m=3        $ as Nka3p

* Local wire
Cwra3     ra3    vss    {wire_cap}
Cwrl3     rl3    vss    {wire_cap}
Cwrr3     rr3    vss    {wire_cap}
Cwml3a    ml3a   vss    {wire_cap}
Cwml3b    ml3b   vss    {wire_cap}
Cwmr3a    mr3a   vss    {wire_cap}
Cwmr3b    mr3b   vss    {wire_cap}
Cwhl3     hl3    vss    {wire_cap}
Cwhr3     hr3    vss    {wire_cap}
Cwoa3     oa3    vss    {wire_cap}
Cwob3     ob3    vss    {wire_cap}
Cwoc3     oc3    vss    {wire_cap*2}
Cwfa3     fa3    vss    {wire_cap*4}
Cwfb3     fb3    vss    {wire_cap*8}
Cwfc3     fc3    vss    {wire_cap*16}
Cwe3      e3     vss    {wire_cap*3}

.ends phase_tree
