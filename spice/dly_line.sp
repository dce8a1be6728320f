* ======================================================================
* dly_line.sp : switched-load strobe delay line, 128 codes
* ======================================================================

.subckt dly_line in out dl0 dl1 dl2 dl3 dl4 dl5 dl6 vdd vss

* ----------------------------------------------------------------------
* Code complements
* ----------------------------------------------------------------------

* Each code bit drives its transmission-gate NMOS directly. The PMOS
* gates take these static complements.

Ncode0n   dlb0   dl0    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode0p   dlb0   dl0    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum
Ncode1n   dlb1   dl1    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode1p   dlb1   dl1    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum
Ncode2n   dlb2   dl2    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode2p   dlb2   dl2    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum
Ncode3n   dlb3   dl3    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode3p   dlb3   dl3    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum
Ncode4n   dlb4   dl4    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode4p   dlb4   dl4    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum
Ncode5n   dlb5   dl5    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode5p   dlb5   dl5    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum
Ncode6n   dlb6   dl6    vss    vss  nmos_lvt l=20n nfin=1   $ static, minimum
Ncode6p   dlb6   dl6    vdd    vdd  pmos_lvt l=20n nfin=1   $ static, minimum

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

Ninn      x0     in     vss    vss  nmos_lvt l=20n nfin=2   $ light load on the serialiser
Ninp      x0     in     vdd    vdd  pmos_lvt l=20n nfin=2   $ as Ninn

* ----------------------------------------------------------------------
* Loaded stages
* ----------------------------------------------------------------------

* Thirty-two inverters, each loaded by switched unit cells. Bit 5 puts
* one unit and bit 6 two units on every stage. Bits 0 to 4 put one unit
* on 1, 2, 4, 8 and 16 stages, so every stage carries the same number
* of units or one more for every code and no code can lose delay to the
* next. A stage carries four units at most, which keeps its time
* constant well under the half period at ss with doubled wire loads.
* A cell of k units is k unit cells merged: k times the fins, the
* capacitor and the wire load. A unit is a 6-fin transmission gate and
* a drawn 0.54 fF capacitor, so its own wire load is only about an
* eighth of the unit and the step moves little when layout adds wire.
* The stage inverters are scaled with the units to keep the step, and
* the 0.54 fF sets the range to about 2.1 UI at ff.

* stage 0
Ns0n      x1     x0     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns0p      x1     x0     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu0b5n    x1     dl5    u0b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu0b5p    x1     dlb5   u0b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu0b5     u0b5   vss    0.54f
Cw0b5     u0b5   vss    {1*wire_cap}
Nu0b6n    x1     dl6    u0b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu0b6p    x1     dlb6   u0b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu0b6     u0b6   vss    1.08f
Cw0b6     u0b6   vss    {2*wire_cap}

* stage 1
Ns1n      x2     x1     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns1p      x2     x1     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu1b0n    x2     dl0    u1b0   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu1b0p    x2     dlb0   u1b0   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu1b0     u1b0   vss    0.54f
Cw1b0     u1b0   vss    {1*wire_cap}
Nu1b5n    x2     dl5    u1b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu1b5p    x2     dlb5   u1b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu1b5     u1b5   vss    0.54f
Cw1b5     u1b5   vss    {1*wire_cap}
Nu1b6n    x2     dl6    u1b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu1b6p    x2     dlb6   u1b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu1b6     u1b6   vss    1.08f
Cw1b6     u1b6   vss    {2*wire_cap}

* stage 2
Ns2n      x3     x2     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns2p      x3     x2     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu2b1n    x3     dl1    u2b1   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu2b1p    x3     dlb1   u2b1   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu2b1     u2b1   vss    0.54f
Cw2b1     u2b1   vss    {1*wire_cap}
Nu2b5n    x3     dl5    u2b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu2b5p    x3     dlb5   u2b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu2b5     u2b5   vss    0.54f
Cw2b5     u2b5   vss    {1*wire_cap}
Nu2b6n    x3     dl6    u2b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu2b6p    x3     dlb6   u2b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu2b6     u2b6   vss    1.08f
Cw2b6     u2b6   vss    {2*wire_cap}

* stage 3
Ns3n      x4     x3     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns3p      x4     x3     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu3b1n    x4     dl1    u3b1   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu3b1p    x4     dlb1   u3b1   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu3b1     u3b1   vss    0.54f
Cw3b1     u3b1   vss    {1*wire_cap}
Nu3b5n    x4     dl5    u3b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu3b5p    x4     dlb5   u3b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu3b5     u3b5   vss    0.54f
Cw3b5     u3b5   vss    {1*wire_cap}
Nu3b6n    x4     dl6    u3b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu3b6p    x4     dlb6   u3b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu3b6     u3b6   vss    1.08f
Cw3b6     u3b6   vss    {2*wire_cap}

* stage 4
Ns4n      x5     x4     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns4p      x5     x4     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu4b2n    x5     dl2    u4b2   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu4b2p    x5     dlb2   u4b2   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu4b2     u4b2   vss    0.54f
Cw4b2     u4b2   vss    {1*wire_cap}
Nu4b5n    x5     dl5    u4b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu4b5p    x5     dlb5   u4b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu4b5     u4b5   vss    0.54f
Cw4b5     u4b5   vss    {1*wire_cap}
Nu4b6n    x5     dl6    u4b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu4b6p    x5     dlb6   u4b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu4b6     u4b6   vss    1.08f
Cw4b6     u4b6   vss    {2*wire_cap}

* stage 5
Ns5n      x6     x5     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns5p      x6     x5     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu5b2n    x6     dl2    u5b2   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu5b2p    x6     dlb2   u5b2   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu5b2     u5b2   vss    0.54f
Cw5b2     u5b2   vss    {1*wire_cap}
Nu5b5n    x6     dl5    u5b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu5b5p    x6     dlb5   u5b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu5b5     u5b5   vss    0.54f
Cw5b5     u5b5   vss    {1*wire_cap}
Nu5b6n    x6     dl6    u5b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu5b6p    x6     dlb6   u5b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu5b6     u5b6   vss    1.08f
Cw5b6     u5b6   vss    {2*wire_cap}

* stage 6
Ns6n      x7     x6     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns6p      x7     x6     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu6b2n    x7     dl2    u6b2   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu6b2p    x7     dlb2   u6b2   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu6b2     u6b2   vss    0.54f
Cw6b2     u6b2   vss    {1*wire_cap}
Nu6b5n    x7     dl5    u6b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu6b5p    x7     dlb5   u6b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu6b5     u6b5   vss    0.54f
Cw6b5     u6b5   vss    {1*wire_cap}
Nu6b6n    x7     dl6    u6b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu6b6p    x7     dlb6   u6b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu6b6     u6b6   vss    1.08f
Cw6b6     u6b6   vss    {2*wire_cap}

* stage 7
Ns7n      x8     x7     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns7p      x8     x7     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu7b2n    x8     dl2    u7b2   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu7b2p    x8     dlb2   u7b2   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu7b2     u7b2   vss    0.54f
Cw7b2     u7b2   vss    {1*wire_cap}
Nu7b5n    x8     dl5    u7b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu7b5p    x8     dlb5   u7b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu7b5     u7b5   vss    0.54f
Cw7b5     u7b5   vss    {1*wire_cap}
Nu7b6n    x8     dl6    u7b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu7b6p    x8     dlb6   u7b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu7b6     u7b6   vss    1.08f
Cw7b6     u7b6   vss    {2*wire_cap}

* stage 8
Ns8n      x9     x8     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns8p      x9     x8     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu8b3n    x9     dl3    u8b3   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu8b3p    x9     dlb3   u8b3   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu8b3     u8b3   vss    0.54f
Cw8b3     u8b3   vss    {1*wire_cap}
Nu8b5n    x9     dl5    u8b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu8b5p    x9     dlb5   u8b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu8b5     u8b5   vss    0.54f
Cw8b5     u8b5   vss    {1*wire_cap}
Nu8b6n    x9     dl6    u8b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu8b6p    x9     dlb6   u8b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu8b6     u8b6   vss    1.08f
Cw8b6     u8b6   vss    {2*wire_cap}

* stage 9
Ns9n      x10    x9     vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns9p      x10    x9     vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu9b3n    x10    dl3    u9b3   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu9b3p    x10    dlb3   u9b3   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu9b3     u9b3   vss    0.54f
Cw9b3     u9b3   vss    {1*wire_cap}
Nu9b5n    x10    dl5    u9b5   vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu9b5p    x10    dlb5   u9b5   vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu9b5     u9b5   vss    0.54f
Cw9b5     u9b5   vss    {1*wire_cap}
Nu9b6n    x10    dl6    u9b6   vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu9b6p    x10    dlb6   u9b6   vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu9b6     u9b6   vss    1.08f
Cw9b6     u9b6   vss    {2*wire_cap}

* stage 10
Ns10n     x11    x10    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns10p     x11    x10    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu10b3n   x11    dl3    u10b3  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu10b3p   x11    dlb3   u10b3  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu10b3    u10b3  vss    0.54f
Cw10b3    u10b3  vss    {1*wire_cap}
Nu10b5n   x11    dl5    u10b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu10b5p   x11    dlb5   u10b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu10b5    u10b5  vss    0.54f
Cw10b5    u10b5  vss    {1*wire_cap}
Nu10b6n   x11    dl6    u10b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu10b6p   x11    dlb6   u10b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu10b6    u10b6  vss    1.08f
Cw10b6    u10b6  vss    {2*wire_cap}

* stage 11
Ns11n     x12    x11    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns11p     x12    x11    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu11b3n   x12    dl3    u11b3  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu11b3p   x12    dlb3   u11b3  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu11b3    u11b3  vss    0.54f
Cw11b3    u11b3  vss    {1*wire_cap}
Nu11b5n   x12    dl5    u11b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu11b5p   x12    dlb5   u11b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu11b5    u11b5  vss    0.54f
Cw11b5    u11b5  vss    {1*wire_cap}
Nu11b6n   x12    dl6    u11b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu11b6p   x12    dlb6   u11b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu11b6    u11b6  vss    1.08f
Cw11b6    u11b6  vss    {2*wire_cap}

* stage 12
Ns12n     x13    x12    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns12p     x13    x12    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu12b3n   x13    dl3    u12b3  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu12b3p   x13    dlb3   u12b3  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu12b3    u12b3  vss    0.54f
Cw12b3    u12b3  vss    {1*wire_cap}
Nu12b5n   x13    dl5    u12b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu12b5p   x13    dlb5   u12b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu12b5    u12b5  vss    0.54f
Cw12b5    u12b5  vss    {1*wire_cap}
Nu12b6n   x13    dl6    u12b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu12b6p   x13    dlb6   u12b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu12b6    u12b6  vss    1.08f
Cw12b6    u12b6  vss    {2*wire_cap}

* stage 13
Ns13n     x14    x13    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns13p     x14    x13    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu13b3n   x14    dl3    u13b3  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu13b3p   x14    dlb3   u13b3  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu13b3    u13b3  vss    0.54f
Cw13b3    u13b3  vss    {1*wire_cap}
Nu13b5n   x14    dl5    u13b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu13b5p   x14    dlb5   u13b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu13b5    u13b5  vss    0.54f
Cw13b5    u13b5  vss    {1*wire_cap}
Nu13b6n   x14    dl6    u13b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu13b6p   x14    dlb6   u13b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu13b6    u13b6  vss    1.08f
Cw13b6    u13b6  vss    {2*wire_cap}

* stage 14
Ns14n     x15    x14    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns14p     x15    x14    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu14b3n   x15    dl3    u14b3  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu14b3p   x15    dlb3   u14b3  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu14b3    u14b3  vss    0.54f
Cw14b3    u14b3  vss    {1*wire_cap}
Nu14b5n   x15    dl5    u14b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu14b5p   x15    dlb5   u14b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu14b5    u14b5  vss    0.54f
Cw14b5    u14b5  vss    {1*wire_cap}
Nu14b6n   x15    dl6    u14b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu14b6p   x15    dlb6   u14b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu14b6    u14b6  vss    1.08f
Cw14b6    u14b6  vss    {2*wire_cap}

* stage 15
Ns15n     x16    x15    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns15p     x16    x15    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu15b3n   x16    dl3    u15b3  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu15b3p   x16    dlb3   u15b3  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu15b3    u15b3  vss    0.54f
Cw15b3    u15b3  vss    {1*wire_cap}
Nu15b5n   x16    dl5    u15b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu15b5p   x16    dlb5   u15b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu15b5    u15b5  vss    0.54f
Cw15b5    u15b5  vss    {1*wire_cap}
Nu15b6n   x16    dl6    u15b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu15b6p   x16    dlb6   u15b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu15b6    u15b6  vss    1.08f
Cw15b6    u15b6  vss    {2*wire_cap}

* stage 16
Ns16n     x17    x16    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns16p     x17    x16    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu16b4n   x17    dl4    u16b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu16b4p   x17    dlb4   u16b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu16b4    u16b4  vss    0.54f
Cw16b4    u16b4  vss    {1*wire_cap}
Nu16b5n   x17    dl5    u16b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu16b5p   x17    dlb5   u16b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu16b5    u16b5  vss    0.54f
Cw16b5    u16b5  vss    {1*wire_cap}
Nu16b6n   x17    dl6    u16b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu16b6p   x17    dlb6   u16b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu16b6    u16b6  vss    1.08f
Cw16b6    u16b6  vss    {2*wire_cap}

* stage 17
Ns17n     x18    x17    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns17p     x18    x17    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu17b4n   x18    dl4    u17b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu17b4p   x18    dlb4   u17b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu17b4    u17b4  vss    0.54f
Cw17b4    u17b4  vss    {1*wire_cap}
Nu17b5n   x18    dl5    u17b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu17b5p   x18    dlb5   u17b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu17b5    u17b5  vss    0.54f
Cw17b5    u17b5  vss    {1*wire_cap}
Nu17b6n   x18    dl6    u17b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu17b6p   x18    dlb6   u17b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu17b6    u17b6  vss    1.08f
Cw17b6    u17b6  vss    {2*wire_cap}

* stage 18
Ns18n     x19    x18    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns18p     x19    x18    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu18b4n   x19    dl4    u18b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu18b4p   x19    dlb4   u18b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu18b4    u18b4  vss    0.54f
Cw18b4    u18b4  vss    {1*wire_cap}
Nu18b5n   x19    dl5    u18b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu18b5p   x19    dlb5   u18b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu18b5    u18b5  vss    0.54f
Cw18b5    u18b5  vss    {1*wire_cap}
Nu18b6n   x19    dl6    u18b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu18b6p   x19    dlb6   u18b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu18b6    u18b6  vss    1.08f
Cw18b6    u18b6  vss    {2*wire_cap}

* stage 19
Ns19n     x20    x19    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns19p     x20    x19    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu19b4n   x20    dl4    u19b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu19b4p   x20    dlb4   u19b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu19b4    u19b4  vss    0.54f
Cw19b4    u19b4  vss    {1*wire_cap}
Nu19b5n   x20    dl5    u19b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu19b5p   x20    dlb5   u19b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu19b5    u19b5  vss    0.54f
Cw19b5    u19b5  vss    {1*wire_cap}
Nu19b6n   x20    dl6    u19b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu19b6p   x20    dlb6   u19b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu19b6    u19b6  vss    1.08f
Cw19b6    u19b6  vss    {2*wire_cap}

* stage 20
Ns20n     x21    x20    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns20p     x21    x20    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu20b4n   x21    dl4    u20b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu20b4p   x21    dlb4   u20b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu20b4    u20b4  vss    0.54f
Cw20b4    u20b4  vss    {1*wire_cap}
Nu20b5n   x21    dl5    u20b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu20b5p   x21    dlb5   u20b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu20b5    u20b5  vss    0.54f
Cw20b5    u20b5  vss    {1*wire_cap}
Nu20b6n   x21    dl6    u20b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu20b6p   x21    dlb6   u20b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu20b6    u20b6  vss    1.08f
Cw20b6    u20b6  vss    {2*wire_cap}

* stage 21
Ns21n     x22    x21    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns21p     x22    x21    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu21b4n   x22    dl4    u21b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu21b4p   x22    dlb4   u21b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu21b4    u21b4  vss    0.54f
Cw21b4    u21b4  vss    {1*wire_cap}
Nu21b5n   x22    dl5    u21b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu21b5p   x22    dlb5   u21b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu21b5    u21b5  vss    0.54f
Cw21b5    u21b5  vss    {1*wire_cap}
Nu21b6n   x22    dl6    u21b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu21b6p   x22    dlb6   u21b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu21b6    u21b6  vss    1.08f
Cw21b6    u21b6  vss    {2*wire_cap}

* stage 22
Ns22n     x23    x22    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns22p     x23    x22    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu22b4n   x23    dl4    u22b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu22b4p   x23    dlb4   u22b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu22b4    u22b4  vss    0.54f
Cw22b4    u22b4  vss    {1*wire_cap}
Nu22b5n   x23    dl5    u22b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu22b5p   x23    dlb5   u22b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu22b5    u22b5  vss    0.54f
Cw22b5    u22b5  vss    {1*wire_cap}
Nu22b6n   x23    dl6    u22b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu22b6p   x23    dlb6   u22b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu22b6    u22b6  vss    1.08f
Cw22b6    u22b6  vss    {2*wire_cap}

* stage 23
Ns23n     x24    x23    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns23p     x24    x23    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu23b4n   x24    dl4    u23b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu23b4p   x24    dlb4   u23b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu23b4    u23b4  vss    0.54f
Cw23b4    u23b4  vss    {1*wire_cap}
Nu23b5n   x24    dl5    u23b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu23b5p   x24    dlb5   u23b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu23b5    u23b5  vss    0.54f
Cw23b5    u23b5  vss    {1*wire_cap}
Nu23b6n   x24    dl6    u23b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu23b6p   x24    dlb6   u23b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu23b6    u23b6  vss    1.08f
Cw23b6    u23b6  vss    {2*wire_cap}

* stage 24
Ns24n     x25    x24    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns24p     x25    x24    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu24b4n   x25    dl4    u24b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu24b4p   x25    dlb4   u24b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu24b4    u24b4  vss    0.54f
Cw24b4    u24b4  vss    {1*wire_cap}
Nu24b5n   x25    dl5    u24b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu24b5p   x25    dlb5   u24b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu24b5    u24b5  vss    0.54f
Cw24b5    u24b5  vss    {1*wire_cap}
Nu24b6n   x25    dl6    u24b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu24b6p   x25    dlb6   u24b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu24b6    u24b6  vss    1.08f
Cw24b6    u24b6  vss    {2*wire_cap}

* stage 25
Ns25n     x26    x25    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns25p     x26    x25    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu25b4n   x26    dl4    u25b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu25b4p   x26    dlb4   u25b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu25b4    u25b4  vss    0.54f
Cw25b4    u25b4  vss    {1*wire_cap}
Nu25b5n   x26    dl5    u25b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu25b5p   x26    dlb5   u25b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu25b5    u25b5  vss    0.54f
Cw25b5    u25b5  vss    {1*wire_cap}
Nu25b6n   x26    dl6    u25b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu25b6p   x26    dlb6   u25b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu25b6    u25b6  vss    1.08f
Cw25b6    u25b6  vss    {2*wire_cap}

* stage 26
Ns26n     x27    x26    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns26p     x27    x26    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu26b4n   x27    dl4    u26b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu26b4p   x27    dlb4   u26b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu26b4    u26b4  vss    0.54f
Cw26b4    u26b4  vss    {1*wire_cap}
Nu26b5n   x27    dl5    u26b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu26b5p   x27    dlb5   u26b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu26b5    u26b5  vss    0.54f
Cw26b5    u26b5  vss    {1*wire_cap}
Nu26b6n   x27    dl6    u26b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu26b6p   x27    dlb6   u26b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu26b6    u26b6  vss    1.08f
Cw26b6    u26b6  vss    {2*wire_cap}

* stage 27
Ns27n     x28    x27    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns27p     x28    x27    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu27b4n   x28    dl4    u27b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu27b4p   x28    dlb4   u27b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu27b4    u27b4  vss    0.54f
Cw27b4    u27b4  vss    {1*wire_cap}
Nu27b5n   x28    dl5    u27b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu27b5p   x28    dlb5   u27b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu27b5    u27b5  vss    0.54f
Cw27b5    u27b5  vss    {1*wire_cap}
Nu27b6n   x28    dl6    u27b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu27b6p   x28    dlb6   u27b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu27b6    u27b6  vss    1.08f
Cw27b6    u27b6  vss    {2*wire_cap}

* stage 28
Ns28n     x29    x28    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns28p     x29    x28    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu28b4n   x29    dl4    u28b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu28b4p   x29    dlb4   u28b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu28b4    u28b4  vss    0.54f
Cw28b4    u28b4  vss    {1*wire_cap}
Nu28b5n   x29    dl5    u28b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu28b5p   x29    dlb5   u28b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu28b5    u28b5  vss    0.54f
Cw28b5    u28b5  vss    {1*wire_cap}
Nu28b6n   x29    dl6    u28b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu28b6p   x29    dlb6   u28b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu28b6    u28b6  vss    1.08f
Cw28b6    u28b6  vss    {2*wire_cap}

* stage 29
Ns29n     x30    x29    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns29p     x30    x29    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu29b4n   x30    dl4    u29b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu29b4p   x30    dlb4   u29b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu29b4    u29b4  vss    0.54f
Cw29b4    u29b4  vss    {1*wire_cap}
Nu29b5n   x30    dl5    u29b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu29b5p   x30    dlb5   u29b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu29b5    u29b5  vss    0.54f
Cw29b5    u29b5  vss    {1*wire_cap}
Nu29b6n   x30    dl6    u29b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu29b6p   x30    dlb6   u29b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu29b6    u29b6  vss    1.08f
Cw29b6    u29b6  vss    {2*wire_cap}

* stage 30
Ns30n     x31    x30    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns30p     x31    x30    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu30b4n   x31    dl4    u30b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu30b4p   x31    dlb4   u30b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu30b4    u30b4  vss    0.54f
Cw30b4    u30b4  vss    {1*wire_cap}
Nu30b5n   x31    dl5    u30b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu30b5p   x31    dlb5   u30b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu30b5    u30b5  vss    0.54f
Cw30b5    u30b5  vss    {1*wire_cap}
Nu30b6n   x31    dl6    u30b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu30b6p   x31    dlb6   u30b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu30b6    u30b6  vss    1.08f
Cw30b6    u30b6  vss    {2*wire_cap}

* stage 31
Ns31n     x32    x31    vss    vss  nmos_lvt l=20n nfin=6   $ scaled with the units, same step
Ns31p     x32    x31    vdd    vdd  pmos_lvt l=20n nfin=6   $ as the NMOS, equal edges
Nu31b4n   x32    dl4    u31b4  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu31b4p   x32    dlb4   u31b4  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu31b4    u31b4  vss    0.54f
Cw31b4    u31b4  vss    {1*wire_cap}
Nu31b5n   x32    dl5    u31b5  vss  nmos_lvt l=20n nfin=6   $ 1 unit, 6 fins each
Nu31b5p   x32    dlb5   u31b5  vdd  pmos_lvt l=20n nfin=6   $ as the NMOS
Cu31b5    u31b5  vss    0.54f
Cw31b5    u31b5  vss    {1*wire_cap}
Nu31b6n   x32    dl6    u31b6  vss  nmos_lvt l=20n nfin=12  $ 2 units, 6 fins each
Nu31b6p   x32    dlb6   u31b6  vdd  pmos_lvt l=20n nfin=12  $ as the NMOS
Cu31b6    u31b6  vss    1.08f
Cw31b6    u31b6  vss    {2*wire_cap}

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------

Noutn     out    x32    vss    vss  nmos_lvt l=20n nfin=4   $ two driver inputs
Noutp     out    x32    vdd    vdd  pmos_lvt l=20n nfin=4   $ as Noutn

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cwdlb0    dlb0   vss    {wire_cap}
Cwdlb1    dlb1   vss    {wire_cap}
Cwdlb2    dlb2   vss    {wire_cap}
Cwdlb3    dlb3   vss    {wire_cap}
Cwdlb4    dlb4   vss    {wire_cap}
Cwdlb5    dlb5   vss    {wire_cap}
Cwdlb6    dlb6   vss    {wire_cap}
Cwx0      x0     vss    {wire_cap}
Cwx1      x1     vss    {wire_cap}
Cwx2      x2     vss    {wire_cap}
Cwx3      x3     vss    {wire_cap}
Cwx4      x4     vss    {wire_cap}
Cwx5      x5     vss    {wire_cap}
Cwx6      x6     vss    {wire_cap}
Cwx7      x7     vss    {wire_cap}
Cwx8      x8     vss    {wire_cap}
Cwx9      x9     vss    {wire_cap}
Cwx10     x10    vss    {wire_cap}
Cwx11     x11    vss    {wire_cap}
Cwx12     x12    vss    {wire_cap}
Cwx13     x13    vss    {wire_cap}
Cwx14     x14    vss    {wire_cap}
Cwx15     x15    vss    {wire_cap}
Cwx16     x16    vss    {wire_cap}

* The delay benches start the line from .ic levels on x0 to x16 only, so
* the later stage nodes carry their settled level for a low input here.
* Left at zero, they would send a start-up glitch to the output.
Cwx17     x17    vss    {wire_cap} ic=0
Cwx18     x18    vss    {wire_cap} ic={vdd}
Cwx19     x19    vss    {wire_cap} ic=0
Cwx20     x20    vss    {wire_cap} ic={vdd}
Cwx21     x21    vss    {wire_cap} ic=0
Cwx22     x22    vss    {wire_cap} ic={vdd}
Cwx23     x23    vss    {wire_cap} ic=0
Cwx24     x24    vss    {wire_cap} ic={vdd}
Cwx25     x25    vss    {wire_cap} ic=0
Cwx26     x26    vss    {wire_cap} ic={vdd}
Cwx27     x27    vss    {wire_cap} ic=0
Cwx28     x28    vss    {wire_cap} ic={vdd}
Cwx29     x29    vss    {wire_cap} ic=0
Cwx30     x30    vss    {wire_cap} ic={vdd}
Cwx31     x31    vss    {wire_cap} ic=0
Cwx32     x32    vss    {wire_cap} ic={vdd}
Cwout     out    vss    {wire_cap}

.ends dly_line
