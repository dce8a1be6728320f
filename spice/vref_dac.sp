* ======================================================================
* vref_dac.sp : 64-tap Vref ladder with transmission-gate tree
* ======================================================================

.subckt vref_dac v0 v1 v2 v3 v4 v5 vref vdd vss

* ----------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------
* 252 units of 50 ohm: 176.4 below tap 0, 63 between taps, 12.6 above
* tap 63, so tap k sits at (176.4 + k) / 252 of vdd.

Rbottom  tap0   vss    {8820*res_scale}
Rstep1   tap1   tap0   {50*res_scale}
Rstep2   tap2   tap1   {50*res_scale}
Rstep3   tap3   tap2   {50*res_scale}
Rstep4   tap4   tap3   {50*res_scale}
Rstep5   tap5   tap4   {50*res_scale}
Rstep6   tap6   tap5   {50*res_scale}
Rstep7   tap7   tap6   {50*res_scale}
Rstep8   tap8   tap7   {50*res_scale}
Rstep9   tap9   tap8   {50*res_scale}
Rstep10  tap10  tap9   {50*res_scale}
Rstep11  tap11  tap10  {50*res_scale}
Rstep12  tap12  tap11  {50*res_scale}
Rstep13  tap13  tap12  {50*res_scale}
Rstep14  tap14  tap13  {50*res_scale}
Rstep15  tap15  tap14  {50*res_scale}
Rstep16  tap16  tap15  {50*res_scale}
Rstep17  tap17  tap16  {50*res_scale}
Rstep18  tap18  tap17  {50*res_scale}
Rstep19  tap19  tap18  {50*res_scale}
Rstep20  tap20  tap19  {50*res_scale}
Rstep21  tap21  tap20  {50*res_scale}
Rstep22  tap22  tap21  {50*res_scale}
Rstep23  tap23  tap22  {50*res_scale}
Rstep24  tap24  tap23  {50*res_scale}
Rstep25  tap25  tap24  {50*res_scale}
Rstep26  tap26  tap25  {50*res_scale}
Rstep27  tap27  tap26  {50*res_scale}
Rstep28  tap28  tap27  {50*res_scale}
Rstep29  tap29  tap28  {50*res_scale}
Rstep30  tap30  tap29  {50*res_scale}
Rstep31  tap31  tap30  {50*res_scale}
Rstep32  tap32  tap31  {50*res_scale}
Rstep33  tap33  tap32  {50*res_scale}
Rstep34  tap34  tap33  {50*res_scale}
Rstep35  tap35  tap34  {50*res_scale}
Rstep36  tap36  tap35  {50*res_scale}
Rstep37  tap37  tap36  {50*res_scale}
Rstep38  tap38  tap37  {50*res_scale}
Rstep39  tap39  tap38  {50*res_scale}
Rstep40  tap40  tap39  {50*res_scale}
Rstep41  tap41  tap40  {50*res_scale}
Rstep42  tap42  tap41  {50*res_scale}
Rstep43  tap43  tap42  {50*res_scale}
Rstep44  tap44  tap43  {50*res_scale}
Rstep45  tap45  tap44  {50*res_scale}
Rstep46  tap46  tap45  {50*res_scale}
Rstep47  tap47  tap46  {50*res_scale}
Rstep48  tap48  tap47  {50*res_scale}
Rstep49  tap49  tap48  {50*res_scale}
Rstep50  tap50  tap49  {50*res_scale}
Rstep51  tap51  tap50  {50*res_scale}
Rstep52  tap52  tap51  {50*res_scale}
Rstep53  tap53  tap52  {50*res_scale}
Rstep54  tap54  tap53  {50*res_scale}
Rstep55  tap55  tap54  {50*res_scale}
Rstep56  tap56  tap55  {50*res_scale}
Rstep57  tap57  tap56  {50*res_scale}
Rstep58  tap58  tap57  {50*res_scale}
Rstep59  tap59  tap58  {50*res_scale}
Rstep60  tap60  tap59  {50*res_scale}
Rstep61  tap61  tap60  {50*res_scale}
Rstep62  tap62  tap61  {50*res_scale}
Rstep63  tap63  tap62  {50*res_scale}
Rtop     vdd    tap63  {630*res_scale}

* ----------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------

Ninv0p   v0b   v0   vdd  vdd pmos_lvt l=20n nfin=2      $ static, drives the gates of one tree level
Ninv0n   v0b   v0   vss  vss nmos_lvt l=20n nfin=2      $ as Ninv0p
Ninv1p   v1b   v1   vdd  vdd pmos_lvt l=20n nfin=2      $ static, drives the gates of one tree level
Ninv1n   v1b   v1   vss  vss nmos_lvt l=20n nfin=2      $ as Ninv1p
Ninv2p   v2b   v2   vdd  vdd pmos_lvt l=20n nfin=2      $ static, drives the gates of one tree level
Ninv2n   v2b   v2   vss  vss nmos_lvt l=20n nfin=2      $ as Ninv2p
Ninv3p   v3b   v3   vdd  vdd pmos_lvt l=20n nfin=2      $ static, drives the gates of one tree level
Ninv3n   v3b   v3   vss  vss nmos_lvt l=20n nfin=2      $ as Ninv3p
Ninv4p   v4b   v4   vdd  vdd pmos_lvt l=20n nfin=2      $ static, drives the gates of one tree level
Ninv4n   v4b   v4   vss  vss nmos_lvt l=20n nfin=2      $ as Ninv4p
Ninv5p   v5b   v5   vdd  vdd pmos_lvt l=20n nfin=2      $ static, drives the gates of one tree level
Ninv5n   v5b   v5   vss  vss nmos_lvt l=20n nfin=2      $ as Ninv5p

* ----------------------------------------------------------------------
* Switch tree
* ----------------------------------------------------------------------
* Level b is steered by v<b>. Near vdd the PMOS carries most of the
* current, so both devices of a gate have the same fin count.

* level 0
Nsw0_0n   node1_0  v0b tap0     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_0p   node1_0  v0  tap0     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_1n   node1_0  v0  tap1     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_1p   node1_0  v0b tap1     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_2n   node1_1  v0b tap2     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_2p   node1_1  v0  tap2     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_3n   node1_1  v0  tap3     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_3p   node1_1  v0b tap3     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_4n   node1_2  v0b tap4     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_4p   node1_2  v0  tap4     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_5n   node1_2  v0  tap5     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_5p   node1_2  v0b tap5     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_6n   node1_3  v0b tap6     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_6p   node1_3  v0  tap6     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_7n   node1_3  v0  tap7     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_7p   node1_3  v0b tap7     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_8n   node1_4  v0b tap8     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_8p   node1_4  v0  tap8     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_9n   node1_4  v0  tap9     vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_9p   node1_4  v0b tap9     vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_10n  node1_5  v0b tap10    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_10p  node1_5  v0  tap10    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_11n  node1_5  v0  tap11    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_11p  node1_5  v0b tap11    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_12n  node1_6  v0b tap12    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_12p  node1_6  v0  tap12    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_13n  node1_6  v0  tap13    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_13p  node1_6  v0b tap13    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_14n  node1_7  v0b tap14    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_14p  node1_7  v0  tap14    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_15n  node1_7  v0  tap15    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_15p  node1_7  v0b tap15    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_16n  node1_8  v0b tap16    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_16p  node1_8  v0  tap16    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_17n  node1_8  v0  tap17    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_17p  node1_8  v0b tap17    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_18n  node1_9  v0b tap18    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_18p  node1_9  v0  tap18    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_19n  node1_9  v0  tap19    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_19p  node1_9  v0b tap19    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_20n  node1_10 v0b tap20    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_20p  node1_10 v0  tap20    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_21n  node1_10 v0  tap21    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_21p  node1_10 v0b tap21    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_22n  node1_11 v0b tap22    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_22p  node1_11 v0  tap22    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_23n  node1_11 v0  tap23    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_23p  node1_11 v0b tap23    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_24n  node1_12 v0b tap24    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_24p  node1_12 v0  tap24    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_25n  node1_12 v0  tap25    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_25p  node1_12 v0b tap25    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_26n  node1_13 v0b tap26    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_26p  node1_13 v0  tap26    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_27n  node1_13 v0  tap27    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_27p  node1_13 v0b tap27    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_28n  node1_14 v0b tap28    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_28p  node1_14 v0  tap28    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_29n  node1_14 v0  tap29    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_29p  node1_14 v0b tap29    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_30n  node1_15 v0b tap30    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_30p  node1_15 v0  tap30    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_31n  node1_15 v0  tap31    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_31p  node1_15 v0b tap31    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_32n  node1_16 v0b tap32    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_32p  node1_16 v0  tap32    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_33n  node1_16 v0  tap33    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_33p  node1_16 v0b tap33    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_34n  node1_17 v0b tap34    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_34p  node1_17 v0  tap34    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_35n  node1_17 v0  tap35    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_35p  node1_17 v0b tap35    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_36n  node1_18 v0b tap36    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_36p  node1_18 v0  tap36    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_37n  node1_18 v0  tap37    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_37p  node1_18 v0b tap37    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_38n  node1_19 v0b tap38    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_38p  node1_19 v0  tap38    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_39n  node1_19 v0  tap39    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_39p  node1_19 v0b tap39    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_40n  node1_20 v0b tap40    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_40p  node1_20 v0  tap40    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_41n  node1_20 v0  tap41    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_41p  node1_20 v0b tap41    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_42n  node1_21 v0b tap42    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_42p  node1_21 v0  tap42    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_43n  node1_21 v0  tap43    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_43p  node1_21 v0b tap43    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_44n  node1_22 v0b tap44    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_44p  node1_22 v0  tap44    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_45n  node1_22 v0  tap45    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_45p  node1_22 v0b tap45    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_46n  node1_23 v0b tap46    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_46p  node1_23 v0  tap46    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_47n  node1_23 v0  tap47    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_47p  node1_23 v0b tap47    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_48n  node1_24 v0b tap48    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_48p  node1_24 v0  tap48    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_49n  node1_24 v0  tap49    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_49p  node1_24 v0b tap49    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_50n  node1_25 v0b tap50    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_50p  node1_25 v0  tap50    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_51n  node1_25 v0  tap51    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_51p  node1_25 v0b tap51    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_52n  node1_26 v0b tap52    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_52p  node1_26 v0  tap52    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_53n  node1_26 v0  tap53    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_53p  node1_26 v0b tap53    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_54n  node1_27 v0b tap54    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_54p  node1_27 v0  tap54    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_55n  node1_27 v0  tap55    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_55p  node1_27 v0b tap55    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_56n  node1_28 v0b tap56    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_56p  node1_28 v0  tap56    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_57n  node1_28 v0  tap57    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_57p  node1_28 v0b tap57    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_58n  node1_29 v0b tap58    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_58p  node1_29 v0  tap58    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_59n  node1_29 v0  tap59    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_59p  node1_29 v0b tap59    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_60n  node1_30 v0b tap60    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_60p  node1_30 v0  tap60    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_61n  node1_30 v0  tap61    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_61p  node1_30 v0b tap61    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_62n  node1_31 v0b tap62    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_62p  node1_31 v0  tap62    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_63n  node1_31 v0  tap63    vss nmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps
Nsw0_63p  node1_31 v0b tap63    vdd pmos_lvt l=20n nfin=4 $ fewer fins, 128 of these sit on the taps

* level 1
Nsw1_0n   node2_0  v1b node1_0  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_0p   node2_0  v1  node1_0  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_1n   node2_0  v1  node1_1  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_1p   node2_0  v1b node1_1  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_2n   node2_1  v1b node1_2  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_2p   node2_1  v1  node1_2  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_3n   node2_1  v1  node1_3  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_3p   node2_1  v1b node1_3  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_4n   node2_2  v1b node1_4  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_4p   node2_2  v1  node1_4  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_5n   node2_2  v1  node1_5  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_5p   node2_2  v1b node1_5  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_6n   node2_3  v1b node1_6  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_6p   node2_3  v1  node1_6  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_7n   node2_3  v1  node1_7  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_7p   node2_3  v1b node1_7  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_8n   node2_4  v1b node1_8  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_8p   node2_4  v1  node1_8  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_9n   node2_4  v1  node1_9  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_9p   node2_4  v1b node1_9  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_10n  node2_5  v1b node1_10 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_10p  node2_5  v1  node1_10 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_11n  node2_5  v1  node1_11 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_11p  node2_5  v1b node1_11 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_12n  node2_6  v1b node1_12 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_12p  node2_6  v1  node1_12 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_13n  node2_6  v1  node1_13 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_13p  node2_6  v1b node1_13 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_14n  node2_7  v1b node1_14 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_14p  node2_7  v1  node1_14 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_15n  node2_7  v1  node1_15 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_15p  node2_7  v1b node1_15 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_16n  node2_8  v1b node1_16 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_16p  node2_8  v1  node1_16 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_17n  node2_8  v1  node1_17 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_17p  node2_8  v1b node1_17 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_18n  node2_9  v1b node1_18 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_18p  node2_9  v1  node1_18 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_19n  node2_9  v1  node1_19 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_19p  node2_9  v1b node1_19 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_20n  node2_10 v1b node1_20 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_20p  node2_10 v1  node1_20 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_21n  node2_10 v1  node1_21 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_21p  node2_10 v1b node1_21 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_22n  node2_11 v1b node1_22 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_22p  node2_11 v1  node1_22 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_23n  node2_11 v1  node1_23 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_23p  node2_11 v1b node1_23 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_24n  node2_12 v1b node1_24 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_24p  node2_12 v1  node1_24 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_25n  node2_12 v1  node1_25 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_25p  node2_12 v1b node1_25 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_26n  node2_13 v1b node1_26 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_26p  node2_13 v1  node1_26 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_27n  node2_13 v1  node1_27 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_27p  node2_13 v1b node1_27 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_28n  node2_14 v1b node1_28 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_28p  node2_14 v1  node1_28 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_29n  node2_14 v1  node1_29 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_29p  node2_14 v1b node1_29 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_30n  node2_15 v1b node1_30 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_30p  node2_15 v1  node1_30 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_31n  node2_15 v1  node1_31 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw1_31p  node2_15 v1b node1_31 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output

* level 2
Nsw2_0n   node3_0  v2b node2_0  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_0p   node3_0  v2  node2_0  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_1n   node3_0  v2  node2_1  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_1p   node3_0  v2b node2_1  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_2n   node3_1  v2b node2_2  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_2p   node3_1  v2  node2_2  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_3n   node3_1  v2  node2_3  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_3p   node3_1  v2b node2_3  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_4n   node3_2  v2b node2_4  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_4p   node3_2  v2  node2_4  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_5n   node3_2  v2  node2_5  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_5p   node3_2  v2b node2_5  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_6n   node3_3  v2b node2_6  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_6p   node3_3  v2  node2_6  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_7n   node3_3  v2  node2_7  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_7p   node3_3  v2b node2_7  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_8n   node3_4  v2b node2_8  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_8p   node3_4  v2  node2_8  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_9n   node3_4  v2  node2_9  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_9p   node3_4  v2b node2_9  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_10n  node3_5  v2b node2_10 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_10p  node3_5  v2  node2_10 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_11n  node3_5  v2  node2_11 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_11p  node3_5  v2b node2_11 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_12n  node3_6  v2b node2_12 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_12p  node3_6  v2  node2_12 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_13n  node3_6  v2  node2_13 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_13p  node3_6  v2b node2_13 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_14n  node3_7  v2b node2_14 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_14p  node3_7  v2  node2_14 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_15n  node3_7  v2  node2_15 vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw2_15p  node3_7  v2b node2_15 vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output

* level 3
Nsw3_0n   node4_0  v3b node3_0  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_0p   node4_0  v3  node3_0  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_1n   node4_0  v3  node3_1  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_1p   node4_0  v3b node3_1  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_2n   node4_1  v3b node3_2  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_2p   node4_1  v3  node3_2  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_3n   node4_1  v3  node3_3  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_3p   node4_1  v3b node3_3  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_4n   node4_2  v3b node3_4  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_4p   node4_2  v3  node3_4  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_5n   node4_2  v3  node3_5  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_5p   node4_2  v3b node3_5  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_6n   node4_3  v3b node3_6  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_6p   node4_3  v3  node3_6  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_7n   node4_3  v3  node3_7  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw3_7p   node4_3  v3b node3_7  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output

* level 4
Nsw4_0n   node5_0  v4b node4_0  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_0p   node5_0  v4  node4_0  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_1n   node5_0  v4  node4_1  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_1p   node5_0  v4b node4_1  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_2n   node5_1  v4b node4_2  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_2p   node5_1  v4  node4_2  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_3n   node5_1  v4  node4_3  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw4_3p   node5_1  v4b node4_3  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output

* level 5
Nsw5_0n   vref     v5b node5_0  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw5_0p   vref     v5  node5_0  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw5_1n   vref     v5  node5_1  vss nmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output
Nsw5_1p   vref     v5b node5_1  vdd pmos_lvt l=20n nfin=8 $ wide, toward the 10 kohm output

* ----------------------------------------------------------------------
* Decoupling and wire loads
* ----------------------------------------------------------------------

* Each slicer edge kicks vref down by about 50 mV when the node has only
* its gate and wire load. The decoupling capacitor holds the kick near
* 0.1 mV and still lets a code step settle in a few time constants of
* the tree's 5 to 16 kohm.

Cdecouple vref vss 500f
Ctap0   tap0   vss {wire_cap}
Ctap1   tap1   vss {wire_cap}
Ctap2   tap2   vss {wire_cap}
Ctap3   tap3   vss {wire_cap}
Ctap4   tap4   vss {wire_cap}
Ctap5   tap5   vss {wire_cap}
Ctap6   tap6   vss {wire_cap}
Ctap7   tap7   vss {wire_cap}
Ctap8   tap8   vss {wire_cap}
Ctap9   tap9   vss {wire_cap}
Ctap10  tap10  vss {wire_cap}
Ctap11  tap11  vss {wire_cap}
Ctap12  tap12  vss {wire_cap}
Ctap13  tap13  vss {wire_cap}
Ctap14  tap14  vss {wire_cap}
Ctap15  tap15  vss {wire_cap}
Ctap16  tap16  vss {wire_cap}
Ctap17  tap17  vss {wire_cap}
Ctap18  tap18  vss {wire_cap}
Ctap19  tap19  vss {wire_cap}
Ctap20  tap20  vss {wire_cap}
Ctap21  tap21  vss {wire_cap}
Ctap22  tap22  vss {wire_cap}
Ctap23  tap23  vss {wire_cap}
Ctap24  tap24  vss {wire_cap}
Ctap25  tap25  vss {wire_cap}
Ctap26  tap26  vss {wire_cap}
Ctap27  tap27  vss {wire_cap}
Ctap28  tap28  vss {wire_cap}
Ctap29  tap29  vss {wire_cap}
Ctap30  tap30  vss {wire_cap}
Ctap31  tap31  vss {wire_cap}
Ctap32  tap32  vss {wire_cap}
Ctap33  tap33  vss {wire_cap}
Ctap34  tap34  vss {wire_cap}
Ctap35  tap35  vss {wire_cap}
Ctap36  tap36  vss {wire_cap}
Ctap37  tap37  vss {wire_cap}
Ctap38  tap38  vss {wire_cap}
Ctap39  tap39  vss {wire_cap}
Ctap40  tap40  vss {wire_cap}
Ctap41  tap41  vss {wire_cap}
Ctap42  tap42  vss {wire_cap}
Ctap43  tap43  vss {wire_cap}
Ctap44  tap44  vss {wire_cap}
Ctap45  tap45  vss {wire_cap}
Ctap46  tap46  vss {wire_cap}
Ctap47  tap47  vss {wire_cap}
Ctap48  tap48  vss {wire_cap}
Ctap49  tap49  vss {wire_cap}
Ctap50  tap50  vss {wire_cap}
Ctap51  tap51  vss {wire_cap}
Ctap52  tap52  vss {wire_cap}
Ctap53  tap53  vss {wire_cap}
Ctap54  tap54  vss {wire_cap}
Ctap55  tap55  vss {wire_cap}
Ctap56  tap56  vss {wire_cap}
Ctap57  tap57  vss {wire_cap}
Ctap58  tap58  vss {wire_cap}
Ctap59  tap59  vss {wire_cap}
Ctap60  tap60  vss {wire_cap}
Ctap61  tap61  vss {wire_cap}
Ctap62  tap62  vss {wire_cap}
Ctap63  tap63  vss {wire_cap}
Cnode1_0   node1_0   vss {wire_cap}
Cnode1_1   node1_1   vss {wire_cap}
Cnode1_2   node1_2   vss {wire_cap}
Cnode1_3   node1_3   vss {wire_cap}
Cnode1_4   node1_4   vss {wire_cap}
Cnode1_5   node1_5   vss {wire_cap}
Cnode1_6   node1_6   vss {wire_cap}
Cnode1_7   node1_7   vss {wire_cap}
Cnode1_8   node1_8   vss {wire_cap}
Cnode1_9   node1_9   vss {wire_cap}
Cnode1_10  node1_10  vss {wire_cap}
Cnode1_11  node1_11  vss {wire_cap}
Cnode1_12  node1_12  vss {wire_cap}
Cnode1_13  node1_13  vss {wire_cap}
Cnode1_14  node1_14  vss {wire_cap}
Cnode1_15  node1_15  vss {wire_cap}
Cnode1_16  node1_16  vss {wire_cap}
Cnode1_17  node1_17  vss {wire_cap}
Cnode1_18  node1_18  vss {wire_cap}
Cnode1_19  node1_19  vss {wire_cap}
Cnode1_20  node1_20  vss {wire_cap}
Cnode1_21  node1_21  vss {wire_cap}
Cnode1_22  node1_22  vss {wire_cap}
Cnode1_23  node1_23  vss {wire_cap}
Cnode1_24  node1_24  vss {wire_cap}
Cnode1_25  node1_25  vss {wire_cap}
Cnode1_26  node1_26  vss {wire_cap}
Cnode1_27  node1_27  vss {wire_cap}
Cnode1_28  node1_28  vss {wire_cap}
Cnode1_29  node1_29  vss {wire_cap}
Cnode1_30  node1_30  vss {wire_cap}
Cnode1_31  node1_31  vss {wire_cap}
Cnode2_0   node2_0   vss {wire_cap}
Cnode2_1   node2_1   vss {wire_cap}
Cnode2_2   node2_2   vss {wire_cap}
Cnode2_3   node2_3   vss {wire_cap}
Cnode2_4   node2_4   vss {wire_cap}
Cnode2_5   node2_5   vss {wire_cap}
Cnode2_6   node2_6   vss {wire_cap}
Cnode2_7   node2_7   vss {wire_cap}
Cnode2_8   node2_8   vss {wire_cap}
Cnode2_9   node2_9   vss {wire_cap}
Cnode2_10  node2_10  vss {wire_cap}
Cnode2_11  node2_11  vss {wire_cap}
Cnode2_12  node2_12  vss {wire_cap}
Cnode2_13  node2_13  vss {wire_cap}
Cnode2_14  node2_14  vss {wire_cap}
Cnode2_15  node2_15  vss {wire_cap}
Cnode3_0   node3_0   vss {wire_cap}
Cnode3_1   node3_1   vss {wire_cap}
Cnode3_2   node3_2   vss {wire_cap}
Cnode3_3   node3_3   vss {wire_cap}
Cnode3_4   node3_4   vss {wire_cap}
Cnode3_5   node3_5   vss {wire_cap}
Cnode3_6   node3_6   vss {wire_cap}
Cnode3_7   node3_7   vss {wire_cap}
Cnode4_0   node4_0   vss {wire_cap}
Cnode4_1   node4_1   vss {wire_cap}
Cnode4_2   node4_2   vss {wire_cap}
Cnode4_3   node4_3   vss {wire_cap}
Cnode5_0   node5_0   vss {wire_cap}
Cnode5_1   node5_1   vss {wire_cap}
Cv0b      v0b    vss {wire_cap}
Cv1b      v1b    vss {wire_cap}
Cv2b      v2b    vss {wire_cap}
Cv3b      v3b    vss {wire_cap}
Cv4b      v4b    vss {wire_cap}
Cv5b      v5b    vss {wire_cap}
Cvref     vref   vss {wire_cap}

.ends vref_dac
