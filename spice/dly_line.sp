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

* Sixteen inverters, each loaded by switched unit cells. Bits 4, 5 and
* 6 put 1, 2 and 4 units on every stage. Bits 0 to 3 put one unit on
* 1, 2, 4 and 8 stages, so every stage carries the same number of units
* or one more for every code and no code can lose delay to the next.
* A cell of k units is k unit cells merged: k times the fins, the
* capacitor and the wire load. Most of a unit is the transmission
* gate and its wire load, and the 0.08 fF capacitor trims the range
* to about 2.1 UI at ff.

* stage 0
Ns0n      x1     x0     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns0p      x1     x0     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu0b4n    x1     dl4    u0b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu0b4p    x1     dlb4   u0b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu0b4     u0b4   vss    0.08f
Cw0b4     u0b4   vss    {1*wire_cap}
Nu0b5n    x1     dl5    u0b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu0b5p    x1     dlb5   u0b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu0b5     u0b5   vss    0.16f
Cw0b5     u0b5   vss    {2*wire_cap}
Nu0b6n    x1     dl6    u0b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu0b6p    x1     dlb6   u0b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu0b6     u0b6   vss    0.32f
Cw0b6     u0b6   vss    {4*wire_cap}

* stage 1
Ns1n      x2     x1     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns1p      x2     x1     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu1b0n    x2     dl0    u1b0   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu1b0p    x2     dlb0   u1b0   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu1b0     u1b0   vss    0.08f
Cw1b0     u1b0   vss    {1*wire_cap}
Nu1b4n    x2     dl4    u1b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu1b4p    x2     dlb4   u1b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu1b4     u1b4   vss    0.08f
Cw1b4     u1b4   vss    {1*wire_cap}
Nu1b5n    x2     dl5    u1b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu1b5p    x2     dlb5   u1b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu1b5     u1b5   vss    0.16f
Cw1b5     u1b5   vss    {2*wire_cap}
Nu1b6n    x2     dl6    u1b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu1b6p    x2     dlb6   u1b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu1b6     u1b6   vss    0.32f
Cw1b6     u1b6   vss    {4*wire_cap}

* stage 2
Ns2n      x3     x2     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns2p      x3     x2     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu2b1n    x3     dl1    u2b1   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu2b1p    x3     dlb1   u2b1   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu2b1     u2b1   vss    0.08f
Cw2b1     u2b1   vss    {1*wire_cap}
Nu2b4n    x3     dl4    u2b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu2b4p    x3     dlb4   u2b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu2b4     u2b4   vss    0.08f
Cw2b4     u2b4   vss    {1*wire_cap}
Nu2b5n    x3     dl5    u2b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu2b5p    x3     dlb5   u2b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu2b5     u2b5   vss    0.16f
Cw2b5     u2b5   vss    {2*wire_cap}
Nu2b6n    x3     dl6    u2b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu2b6p    x3     dlb6   u2b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu2b6     u2b6   vss    0.32f
Cw2b6     u2b6   vss    {4*wire_cap}

* stage 3
Ns3n      x4     x3     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns3p      x4     x3     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu3b1n    x4     dl1    u3b1   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu3b1p    x4     dlb1   u3b1   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu3b1     u3b1   vss    0.08f
Cw3b1     u3b1   vss    {1*wire_cap}
Nu3b4n    x4     dl4    u3b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu3b4p    x4     dlb4   u3b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu3b4     u3b4   vss    0.08f
Cw3b4     u3b4   vss    {1*wire_cap}
Nu3b5n    x4     dl5    u3b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu3b5p    x4     dlb5   u3b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu3b5     u3b5   vss    0.16f
Cw3b5     u3b5   vss    {2*wire_cap}
Nu3b6n    x4     dl6    u3b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu3b6p    x4     dlb6   u3b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu3b6     u3b6   vss    0.32f
Cw3b6     u3b6   vss    {4*wire_cap}

* stage 4
Ns4n      x5     x4     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns4p      x5     x4     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu4b2n    x5     dl2    u4b2   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu4b2p    x5     dlb2   u4b2   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu4b2     u4b2   vss    0.08f
Cw4b2     u4b2   vss    {1*wire_cap}
Nu4b4n    x5     dl4    u4b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu4b4p    x5     dlb4   u4b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu4b4     u4b4   vss    0.08f
Cw4b4     u4b4   vss    {1*wire_cap}
Nu4b5n    x5     dl5    u4b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu4b5p    x5     dlb5   u4b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu4b5     u4b5   vss    0.16f
Cw4b5     u4b5   vss    {2*wire_cap}
Nu4b6n    x5     dl6    u4b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu4b6p    x5     dlb6   u4b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu4b6     u4b6   vss    0.32f
Cw4b6     u4b6   vss    {4*wire_cap}

* stage 5
Ns5n      x6     x5     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns5p      x6     x5     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu5b2n    x6     dl2    u5b2   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu5b2p    x6     dlb2   u5b2   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu5b2     u5b2   vss    0.08f
Cw5b2     u5b2   vss    {1*wire_cap}
Nu5b4n    x6     dl4    u5b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu5b4p    x6     dlb4   u5b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu5b4     u5b4   vss    0.08f
Cw5b4     u5b4   vss    {1*wire_cap}
Nu5b5n    x6     dl5    u5b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu5b5p    x6     dlb5   u5b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu5b5     u5b5   vss    0.16f
Cw5b5     u5b5   vss    {2*wire_cap}
Nu5b6n    x6     dl6    u5b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu5b6p    x6     dlb6   u5b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu5b6     u5b6   vss    0.32f
Cw5b6     u5b6   vss    {4*wire_cap}

* stage 6
Ns6n      x7     x6     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns6p      x7     x6     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu6b2n    x7     dl2    u6b2   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu6b2p    x7     dlb2   u6b2   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu6b2     u6b2   vss    0.08f
Cw6b2     u6b2   vss    {1*wire_cap}
Nu6b4n    x7     dl4    u6b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu6b4p    x7     dlb4   u6b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu6b4     u6b4   vss    0.08f
Cw6b4     u6b4   vss    {1*wire_cap}
Nu6b5n    x7     dl5    u6b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu6b5p    x7     dlb5   u6b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu6b5     u6b5   vss    0.16f
Cw6b5     u6b5   vss    {2*wire_cap}
Nu6b6n    x7     dl6    u6b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu6b6p    x7     dlb6   u6b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu6b6     u6b6   vss    0.32f
Cw6b6     u6b6   vss    {4*wire_cap}

* stage 7
Ns7n      x8     x7     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns7p      x8     x7     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu7b2n    x8     dl2    u7b2   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu7b2p    x8     dlb2   u7b2   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu7b2     u7b2   vss    0.08f
Cw7b2     u7b2   vss    {1*wire_cap}
Nu7b4n    x8     dl4    u7b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu7b4p    x8     dlb4   u7b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu7b4     u7b4   vss    0.08f
Cw7b4     u7b4   vss    {1*wire_cap}
Nu7b5n    x8     dl5    u7b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu7b5p    x8     dlb5   u7b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu7b5     u7b5   vss    0.16f
Cw7b5     u7b5   vss    {2*wire_cap}
Nu7b6n    x8     dl6    u7b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu7b6p    x8     dlb6   u7b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu7b6     u7b6   vss    0.32f
Cw7b6     u7b6   vss    {4*wire_cap}

* stage 8
Ns8n      x9     x8     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns8p      x9     x8     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu8b3n    x9     dl3    u8b3   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu8b3p    x9     dlb3   u8b3   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu8b3     u8b3   vss    0.08f
Cw8b3     u8b3   vss    {1*wire_cap}
Nu8b4n    x9     dl4    u8b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu8b4p    x9     dlb4   u8b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu8b4     u8b4   vss    0.08f
Cw8b4     u8b4   vss    {1*wire_cap}
Nu8b5n    x9     dl5    u8b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu8b5p    x9     dlb5   u8b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu8b5     u8b5   vss    0.16f
Cw8b5     u8b5   vss    {2*wire_cap}
Nu8b6n    x9     dl6    u8b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu8b6p    x9     dlb6   u8b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu8b6     u8b6   vss    0.32f
Cw8b6     u8b6   vss    {4*wire_cap}

* stage 9
Ns9n      x10    x9     vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns9p      x10    x9     vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu9b3n    x10    dl3    u9b3   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu9b3p    x10    dlb3   u9b3   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu9b3     u9b3   vss    0.08f
Cw9b3     u9b3   vss    {1*wire_cap}
Nu9b4n    x10    dl4    u9b4   vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu9b4p    x10    dlb4   u9b4   vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu9b4     u9b4   vss    0.08f
Cw9b4     u9b4   vss    {1*wire_cap}
Nu9b5n    x10    dl5    u9b5   vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu9b5p    x10    dlb5   u9b5   vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu9b5     u9b5   vss    0.16f
Cw9b5     u9b5   vss    {2*wire_cap}
Nu9b6n    x10    dl6    u9b6   vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu9b6p    x10    dlb6   u9b6   vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu9b6     u9b6   vss    0.32f
Cw9b6     u9b6   vss    {4*wire_cap}

* stage 10
Ns10n     x11    x10    vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns10p     x11    x10    vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu10b3n   x11    dl3    u10b3  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu10b3p   x11    dlb3   u10b3  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu10b3    u10b3  vss    0.08f
Cw10b3    u10b3  vss    {1*wire_cap}
Nu10b4n   x11    dl4    u10b4  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu10b4p   x11    dlb4   u10b4  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu10b4    u10b4  vss    0.08f
Cw10b4    u10b4  vss    {1*wire_cap}
Nu10b5n   x11    dl5    u10b5  vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu10b5p   x11    dlb5   u10b5  vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu10b5    u10b5  vss    0.16f
Cw10b5    u10b5  vss    {2*wire_cap}
Nu10b6n   x11    dl6    u10b6  vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu10b6p   x11    dlb6   u10b6  vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu10b6    u10b6  vss    0.32f
Cw10b6    u10b6  vss    {4*wire_cap}

* stage 11
Ns11n     x12    x11    vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns11p     x12    x11    vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu11b3n   x12    dl3    u11b3  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu11b3p   x12    dlb3   u11b3  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu11b3    u11b3  vss    0.08f
Cw11b3    u11b3  vss    {1*wire_cap}
Nu11b4n   x12    dl4    u11b4  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu11b4p   x12    dlb4   u11b4  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu11b4    u11b4  vss    0.08f
Cw11b4    u11b4  vss    {1*wire_cap}
Nu11b5n   x12    dl5    u11b5  vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu11b5p   x12    dlb5   u11b5  vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu11b5    u11b5  vss    0.16f
Cw11b5    u11b5  vss    {2*wire_cap}
Nu11b6n   x12    dl6    u11b6  vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu11b6p   x12    dlb6   u11b6  vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu11b6    u11b6  vss    0.32f
Cw11b6    u11b6  vss    {4*wire_cap}

* stage 12
Ns12n     x13    x12    vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns12p     x13    x12    vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu12b3n   x13    dl3    u12b3  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu12b3p   x13    dlb3   u12b3  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu12b3    u12b3  vss    0.08f
Cw12b3    u12b3  vss    {1*wire_cap}
Nu12b4n   x13    dl4    u12b4  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu12b4p   x13    dlb4   u12b4  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu12b4    u12b4  vss    0.08f
Cw12b4    u12b4  vss    {1*wire_cap}
Nu12b5n   x13    dl5    u12b5  vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu12b5p   x13    dlb5   u12b5  vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu12b5    u12b5  vss    0.16f
Cw12b5    u12b5  vss    {2*wire_cap}
Nu12b6n   x13    dl6    u12b6  vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu12b6p   x13    dlb6   u12b6  vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu12b6    u12b6  vss    0.32f
Cw12b6    u12b6  vss    {4*wire_cap}

* stage 13
Ns13n     x14    x13    vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns13p     x14    x13    vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu13b3n   x14    dl3    u13b3  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu13b3p   x14    dlb3   u13b3  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu13b3    u13b3  vss    0.08f
Cw13b3    u13b3  vss    {1*wire_cap}
Nu13b4n   x14    dl4    u13b4  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu13b4p   x14    dlb4   u13b4  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu13b4    u13b4  vss    0.08f
Cw13b4    u13b4  vss    {1*wire_cap}
Nu13b5n   x14    dl5    u13b5  vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu13b5p   x14    dlb5   u13b5  vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu13b5    u13b5  vss    0.16f
Cw13b5    u13b5  vss    {2*wire_cap}
Nu13b6n   x14    dl6    u13b6  vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu13b6p   x14    dlb6   u13b6  vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu13b6    u13b6  vss    0.32f
Cw13b6    u13b6  vss    {4*wire_cap}

* stage 14
Ns14n     x15    x14    vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns14p     x15    x14    vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu14b3n   x15    dl3    u14b3  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu14b3p   x15    dlb3   u14b3  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu14b3    u14b3  vss    0.08f
Cw14b3    u14b3  vss    {1*wire_cap}
Nu14b4n   x15    dl4    u14b4  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu14b4p   x15    dlb4   u14b4  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu14b4    u14b4  vss    0.08f
Cw14b4    u14b4  vss    {1*wire_cap}
Nu14b5n   x15    dl5    u14b5  vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu14b5p   x15    dlb5   u14b5  vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu14b5    u14b5  vss    0.16f
Cw14b5    u14b5  vss    {2*wire_cap}
Nu14b6n   x15    dl6    u14b6  vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu14b6p   x15    dlb6   u14b6  vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu14b6    u14b6  vss    0.32f
Cw14b6    u14b6  vss    {4*wire_cap}

* stage 15
Ns15n     x16    x15    vss    vss  nmos_lvt l=20n nfin=2   $ unit step under 5 ps at ss
Ns15p     x16    x15    vdd    vdd  pmos_lvt l=20n nfin=2   $ as the NMOS, equal edges
Nu15b3n   x16    dl3    u15b3  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu15b3p   x16    dlb3   u15b3  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu15b3    u15b3  vss    0.08f
Cw15b3    u15b3  vss    {1*wire_cap}
Nu15b4n   x16    dl4    u15b4  vss  nmos_lvt l=20n nfin=2   $ 1 unit, 2 fins each
Nu15b4p   x16    dlb4   u15b4  vdd  pmos_lvt l=20n nfin=2   $ as the NMOS
Cu15b4    u15b4  vss    0.08f
Cw15b4    u15b4  vss    {1*wire_cap}
Nu15b5n   x16    dl5    u15b5  vss  nmos_lvt l=20n nfin=4   $ 2 units, 2 fins each
Nu15b5p   x16    dlb5   u15b5  vdd  pmos_lvt l=20n nfin=4   $ as the NMOS
Cu15b5    u15b5  vss    0.16f
Cw15b5    u15b5  vss    {2*wire_cap}
Nu15b6n   x16    dl6    u15b6  vss  nmos_lvt l=20n nfin=8   $ 4 units, 2 fins each
Nu15b6p   x16    dlb6   u15b6  vdd  pmos_lvt l=20n nfin=8   $ as the NMOS
Cu15b6    u15b6  vss    0.32f
Cw15b6    u15b6  vss    {4*wire_cap}

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------

Noutn     out    x16    vss    vss  nmos_lvt l=20n nfin=4   $ two driver inputs
Noutp     out    x16    vdd    vdd  pmos_lvt l=20n nfin=4   $ as Noutn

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
Cwout     out    vss    {wire_cap}

.ends dly_line
