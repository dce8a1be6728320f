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
* Do not cross-couple yn and yp. Keepers there latch while the gates
* are held, each resistor then drags its gate across, and the pair
* oscillates at zero input.

Ccoupn    xp     gp     5f
Ccoupp    xn     gn     5f
Rfbn      yn     gp     {200k*res_scale}
Rfbp      yp     gn     {200k*res_scale}
Nselfn    yn     gp     vss    vss  nmos_lvt l=20n nfin=4   $ gain at 4 GHz into the latch
Nselfp    yn     gp     vdd    vdd  pmos_lvt l=20n nfin=4   $ as Nselfn, threshold near mid-rail
Nselfn2   yp     gn     vss    vss  nmos_lvt l=20n nfin=4   $ matches Nselfn
Nselfp2   yp     gn     vdd    vdd  pmos_lvt l=20n nfin=4   $ matches Nselfp

* ----------------------------------------------------------------------
* Latch and outputs
* ----------------------------------------------------------------------
* The latch sits outside the self-bias loops, so an idle strobe leaves
* yn and yp at the same level and the latch holds the last state. Its
* keepers are as strong as its inverters, which hold a state against an
* input at mid-rail, and the rail-to-rail edges of yn and yp still flip
* it. Each output is driven from the opposite latch node to keep the
* polarity. The output pull-ups are half the pull-downs because the
* latch brings the rising edges of out and outb early.

Nlatn     za     yn     vss    vss  nmos_lvt l=20n nfin=2   $ light load on yn
Nlatp     za     yn     vdd    vdd  pmos_lvt l=20n nfin=2   $ as Nlatn
Nlatbn    zb     yp     vss    vss  nmos_lvt l=20n nfin=2   $ matches Nlatn
Nlatbp    zb     yp     vdd    vdd  pmos_lvt l=20n nfin=2   $ matches Nlatp
Nkeepn    za     zb     vss    vss  nmos_lvt l=20n nfin=2   $ equal to Nlatn, holds at idle
Nkeepp    za     zb     vdd    vdd  pmos_lvt l=20n nfin=2   $ equal to Nlatp, holds at idle
Nkeepn2   zb     za     vss    vss  nmos_lvt l=20n nfin=2   $ matches Nkeepn
Nkeepp2   zb     za     vdd    vdd  pmos_lvt l=20n nfin=2   $ matches Nkeepp
Noutn     out    zb     vss    vss  nmos_lvt l=20n nfin=4   $ drives the divider's clock pairs
Noutp     out    zb     vdd    vdd  pmos_lvt l=20n nfin=2   $ half of Noutn, sets the duty cycle
Noutbn    outb   za     vss    vss  nmos_lvt l=20n nfin=4   $ matches Noutn
Noutbp    outb   za     vdd    vdd  pmos_lvt l=20n nfin=2   $ matches Noutp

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
Cwza      za     vss    {wire_cap}
Cwzb      zb     vss    {wire_cap}
Cwout     out    vss    {wire_cap}
Cwoutb    outb   vss    {wire_cap}

.ends strobe_rx
