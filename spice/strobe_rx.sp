* ======================================================================
* strobe_rx.sp : differential strobe receiver to CMOS levels
* ======================================================================

.subckt strobe_rx dqs_t dqs_c iref out outb vdd vss vos=0

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

Nbias     iref   iref   vss    vss  nmos_lvt l=20n nfin=2   $ 10 uA a fin, saturated
Ntail     tail   iref   vss    vss  nmos_lvt l=20n nfin=8   $ four times the reference

* ----------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------
* The inputs sit near VDDQ, so the pair is NMOS. A cross-coupled pair
* weaker than the diode loads raises the gain without hysteresis.

Ninp      xn     dqs_t  tail   vss  nmos_lvt l=20n nfin=4 delvtrand={vos}  $ gm for 100 mV in
Ninn      xp     dqs_c  tail   vss  nmos_lvt l=20n nfin=4   $ matches Ninp
Nloadn    xn     xn     vdd    vdd  pmos_lvt l=20n nfin=5   $ sets the output level near mid-rail
Nloadp    xp     xp     vdd    vdd  pmos_lvt l=20n nfin=5   $ matches Nloadn
Ncrossn   xn     xp     vdd    vdd  pmos_lvt l=20n nfin=4   $ below the diode, no hysteresis
Ncrossp   xp     xn     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Ncrossn

* ----------------------------------------------------------------------
* Self-biased inverters
* ----------------------------------------------------------------------
* Each side is AC coupled into an inverter biased at its own threshold
* by a feedback resistor. The pair's output level then moves with the
* corner without moving the edges, so rising and falling delays stay
* equal. The coupling needs about 1.5 ns of strobe to settle.

Ccoupn    xp     gp     5f
Ccoupp    xn     gn     5f
Rfbn      yn     gp     {200k*res_scale}
Rfbp      yp     gn     {200k*res_scale}
Nselfn    yn     gp     vss    vss  nmos_lvt l=20n nfin=4   $ gain at 4 GHz into the latch
Nselfp    yn     gp     vdd    vdd  pmos_lvt l=20n nfin=4   $ as Nselfn, threshold near mid-rail
Nselfn2   yp     gn     vss    vss  nmos_lvt l=20n nfin=4   $ matches Nselfn
Nselfp2   yp     gn     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Nselfp

* ----------------------------------------------------------------------
* Cross-coupled keepers and outputs
* ----------------------------------------------------------------------
* The keepers hold yn and yp complementary and pull their crossings
* together. At a quarter of the inverters' size they cannot hold a
* state against them.

Nkeepn    yn     yp     vss    vss  nmos_lvt l=20n nfin=1   $ weak, a quarter of Nselfn
Nkeepp    yn     yp     vdd    vdd  pmos_lvt l=20n nfin=1   $ weak, a quarter of Nselfp
Nkeepn2   yp     yn     vss    vss  nmos_lvt l=20n nfin=1   $ matches Nkeepn
Nkeepp2   yp     yn     vdd    vdd  pmos_lvt l=20n nfin=1   $ matches Nkeepp
Noutn     out    yn     vss    vss  nmos_lvt l=20n nfin=4   $ drives the divider's clock pairs
Noutp     out    yn     vdd    vdd  pmos_lvt l=20n nfin=4   $ as Noutn
Noutbn    outb   yp     vss    vss  nmos_lvt l=20n nfin=4   $ matches Noutn
Noutbp    outb   yp     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Noutp

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

Cwiref    iref   vss    {wire_cap}
Cwtail    tail   vss    {wire_cap}
Cwxn      xn     vss    {wire_cap}
Cwxp      xp     vss    {wire_cap}
Cwgp      gp     vss    {wire_cap}
Cwgn      gn     vss    {wire_cap}
Cwyn      yn     vss    {wire_cap}
Cwyp      yp     vss    {wire_cap}
Cwout     out    vss    {wire_cap}
Cwoutb    outb   vss    {wire_cap}

.ends strobe_rx
