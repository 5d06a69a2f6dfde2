.subckt transconductor inp inn outp outn cmc tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss k=1
* k scales G and every current; k = 1 gives 100 uS per half

* pair: moderate inversion, about 45 uA and 350 uS per device at k = 1
.param wpair=32u lpair=1u

* degeneration: a string between the sources, a fixed part at each end and four segments each
* side, shorted by the trim switches; the segments lie nearest the string's centre, where the
* signal is least, so the switches see little swing and the string's capacitance hardly moves
* with the code. The code steps the resistance in equal parts, G from 0.772 to 1.276 of 1/rdeg,
* with the nominal between codes 8 and 9. Every part is short, so no long branch hangs on the sources.
.param rdeg=12.4k rsheet=260 rcontact=35e-6
.param sk='max(k,1)'
.param wd='2u*sk'

* per side at k = 1: a code step of rstep, a segment of rstep*(1 + xsw) with its switch at
* xsw of it, so a shorted segment leaves rstep*xsw
.param rstep='(1/0.772 - 1/1.276)/15*rdeg/2' xsw=0.1
.param rfix='rdeg/1.276/2 - 15*rstep*xsw'
.param lfix='(rfix/k - 2*rcontact/wd)/rsheet*(wd+6n)'
.param lseg0='(rstep*(1+xsw)/k - 2*rcontact/wd)/rsheet*(wd+6n)'
.param lseg1='(2*rstep*(1+xsw)/k - 2*rcontact/wd)/rsheet*(wd+6n)'
.param lseg2='(4*rstep*(1+xsw)/k - 2*rcontact/wd)/rsheet*(wd+6n)'
.param lseg3='(8*rstep*(1+xsw)/k - 2*rcontact/wd)/rsheet*(wd+6n)'

* switches: 10u/0.5u gives 211 ohm with its source at 0.85 V, so bit 0 needs 90u at k = 1
.param wsw0='90u*k'

* unit sink: 15 uA, nmos 4u/2u over 10 kohm (0.15 V)
* tail 2.4 units: 1.33 of the peak signal current at fast process, -20 C and code 3
* folded branch 2.2 units: 1.1 of it there, where a constant-gm core's I/gm is lowest
.param wsink=4u lsink=2u runit=10k
.param ntail=2.4 nfold=2.2 ntop='ntail+nfold'

.param wrs3='1u*max(ntail*k,1)' lrs3='runit/rsheet*(1u+6n)*max(ntail*k,1)/(ntail*k)'
.param wrs2='1u*max(nfold*k,1)' lrs2='runit/rsheet*(1u+6n)*max(nfold*k,1)/(nfold*k)'

* unit top source: 15 uA, pmos 16u/1u under 17 kohm (0.26 V); the short wide device keeps its
* saturation voltage near 0.27 V at slow and 85 C with the gate area, and so the cmc load, of 8u/2u
.param wtop=16u ltop=1u rtop=17k
.param wrp5='1u*max(ntop*k,1)' lrp5='rtop/rsheet*(1u+6n)*max(ntop*k,1)/(ntop*k)'

* cascodes and range switches
* the pmos cascode at 96u/0.8u keeps its saturation voltage near 0.2 V at slow and 85 C, because
* the stack from vdd to the output peak has about 1 V at 3.0 V
.param wncas=8u lncas=1u wpcas=96u lpcas=0.8u wen=4u wenp=8u

* range inverter for half B
xinvp rangeb range vdd vdd sg13_hv_pmos w=1u l=0.5u
xinvn rangeb range vss vss sg13_hv_nmos w=0.5u l=0.5u

* half a
xma1 fa1 inp sa1 vss sg13_hv_nmos w={wpair*k} l={lpair} ng=4
xma2 fa2 inn sa2 vss sg13_hv_nmos w={wpair*k} l={lpair} ng=4

* degeneration string, fixed parts outside and segments inside
xraf1 sa1 ma31 vss rppd w={wd} l={lfix} b=0
xda31 ma31 ma21 vss rppd w={wd} l={lseg3} b=0
xna31 ma31 trim3 ma21 vss sg13_hv_nmos w={wsw0/8} l=0.5u ng=1
xda21 ma21 ma11 vss rppd w={wd} l={lseg2} b=0
xna21 ma21 trim2 ma11 vss sg13_hv_nmos w={wsw0/4} l=0.5u ng=2
xda11 ma11 ma01 vss rppd w={wd} l={lseg1} b=0
xna11 ma11 trim1 ma01 vss sg13_hv_nmos w={wsw0/2} l=0.5u ng=4
xda01 ma01 za vss rppd w={wd} l={lseg0} b=0
xna01 ma01 trim0 za vss sg13_hv_nmos w={wsw0/1} l=0.5u ng=8
xraf2 sa2 ma32 vss rppd w={wd} l={lfix} b=0
xda32 ma32 ma22 vss rppd w={wd} l={lseg3} b=0
xna32 ma32 trim3 ma22 vss sg13_hv_nmos w={wsw0/8} l=0.5u ng=1
xda22 ma22 ma12 vss rppd w={wd} l={lseg2} b=0
xna22 ma22 trim2 ma12 vss sg13_hv_nmos w={wsw0/4} l=0.5u ng=2
xda12 ma12 ma02 vss rppd w={wd} l={lseg1} b=0
xna12 ma12 trim1 ma02 vss sg13_hv_nmos w={wsw0/2} l=0.5u ng=4
xda02 ma02 za vss rppd w={wd} l={lseg0} b=0
xna02 ma02 trim0 za vss sg13_hv_nmos w={wsw0/1} l=0.5u ng=8

* tail sinks
xta1 sa1 tail ta1 vss sg13_hv_nmos w={ntail*wsink*k} l={lsink} ng=2
xrta1 ta1 ea1 vss rppd w={wrs3} l={lrs3} b=0
xea1 ea1 vdd vss vss sg13_hv_nmos w={wen*3*k} l=0.5u ng=2
xta2 sa2 tail ta2 vss sg13_hv_nmos w={ntail*wsink*k} l={lsink} ng=2
xrta2 ta2 ea2 vss rppd w={wrs3} l={lrs3} b=0
xea2 ea2 vdd vss vss sg13_hv_nmos w={wen*3*k} l=0.5u ng=2

* folded branch sinks
xca1 outn ncas ca1 vss sg13_hv_nmos w={wncas*k} l={lncas} ng=2
xba1 ca1 tail ba1 vss sg13_hv_nmos w={nfold*wsink*k} l={lsink} ng=2
xrba1 ba1 ga1 vss rppd w={wrs2} l={lrs2} b=0
xga1 ga1 vdd vss vss sg13_hv_nmos w={wen*2*k} l=0.5u ng=2
xca2 outp ncas ca2 vss sg13_hv_nmos w={wncas*k} l={lncas} ng=2
xba2 ca2 tail ba2 vss sg13_hv_nmos w={nfold*wsink*k} l={lsink} ng=2
xrba2 ba2 ga2 vss rppd w={wrs2} l={lrs2} b=0
xga2 ga2 vdd vss vss sg13_hv_nmos w={wen*2*k} l=0.5u ng=2

* top sources and folding cascodes
xqa1 ua1 vss vdd vdd sg13_hv_pmos w={wenp*5*k} l=0.5u ng=8
xrpa1 ua1 pa1 vss rppd w={wrp5} l={lrp5} b=0
xpa1 fa1 cmc pa1 vdd sg13_hv_pmos w={ntop*wtop*k} l={ltop} ng=8
xka1 outn pcas fa1 vdd sg13_hv_pmos w={wpcas*k} l={lpcas} ng=8
xqa2 ua2 vss vdd vdd sg13_hv_pmos w={wenp*5*k} l=0.5u ng=8
xrpa2 ua2 pa2 vss rppd w={wrp5} l={lrp5} b=0
xpa2 fa2 cmc pa2 vdd sg13_hv_pmos w={ntop*wtop*k} l={ltop} ng=8
xka2 outp pcas fa2 vdd sg13_hv_pmos w={wpcas*k} l={lpcas} ng=8

* half b
xmb1 fb1 inp sb1 vss sg13_hv_nmos w={wpair*k} l={lpair} ng=4
xmb2 fb2 inn sb2 vss sg13_hv_nmos w={wpair*k} l={lpair} ng=4

* degeneration string, fixed parts outside and segments inside
xrbf1 sb1 mb31 vss rppd w={wd} l={lfix} b=0
xdb31 mb31 mb21 vss rppd w={wd} l={lseg3} b=0
xnb31 mb31 trim3 mb21 vss sg13_hv_nmos w={wsw0/8} l=0.5u ng=1
xdb21 mb21 mb11 vss rppd w={wd} l={lseg2} b=0
xnb21 mb21 trim2 mb11 vss sg13_hv_nmos w={wsw0/4} l=0.5u ng=2
xdb11 mb11 mb01 vss rppd w={wd} l={lseg1} b=0
xnb11 mb11 trim1 mb01 vss sg13_hv_nmos w={wsw0/2} l=0.5u ng=4
xdb01 mb01 zb vss rppd w={wd} l={lseg0} b=0
xnb01 mb01 trim0 zb vss sg13_hv_nmos w={wsw0/1} l=0.5u ng=8
xrbf2 sb2 mb32 vss rppd w={wd} l={lfix} b=0
xdb32 mb32 mb22 vss rppd w={wd} l={lseg3} b=0
xnb32 mb32 trim3 mb22 vss sg13_hv_nmos w={wsw0/8} l=0.5u ng=1
xdb22 mb22 mb12 vss rppd w={wd} l={lseg2} b=0
xnb22 mb22 trim2 mb12 vss sg13_hv_nmos w={wsw0/4} l=0.5u ng=2
xdb12 mb12 mb02 vss rppd w={wd} l={lseg1} b=0
xnb12 mb12 trim1 mb02 vss sg13_hv_nmos w={wsw0/2} l=0.5u ng=4
xdb02 mb02 zb vss rppd w={wd} l={lseg0} b=0
xnb02 mb02 trim0 zb vss sg13_hv_nmos w={wsw0/1} l=0.5u ng=8

* tail sinks
xtb1 sb1 tail tb1 vss sg13_hv_nmos w={ntail*wsink*k} l={lsink} ng=2
xrtb1 tb1 eb1 vss rppd w={wrs3} l={lrs3} b=0
xeb1 eb1 range vss vss sg13_hv_nmos w={wen*3*k} l=0.5u ng=2
xtb2 sb2 tail tb2 vss sg13_hv_nmos w={ntail*wsink*k} l={lsink} ng=2
xrtb2 tb2 eb2 vss rppd w={wrs3} l={lrs3} b=0
xeb2 eb2 range vss vss sg13_hv_nmos w={wen*3*k} l=0.5u ng=2

* folded branch sinks
xcb1 outn ncas cb1 vss sg13_hv_nmos w={wncas*k} l={lncas} ng=2
xbb1 cb1 tail bb1 vss sg13_hv_nmos w={nfold*wsink*k} l={lsink} ng=2
xrbb1 bb1 gb1 vss rppd w={wrs2} l={lrs2} b=0
xgb1 gb1 range vss vss sg13_hv_nmos w={wen*2*k} l=0.5u ng=2
xcb2 outp ncas cb2 vss sg13_hv_nmos w={wncas*k} l={lncas} ng=2
xbb2 cb2 tail bb2 vss sg13_hv_nmos w={nfold*wsink*k} l={lsink} ng=2
xrbb2 bb2 gb2 vss rppd w={wrs2} l={lrs2} b=0
xgb2 gb2 range vss vss sg13_hv_nmos w={wen*2*k} l=0.5u ng=2

* top sources and folding cascodes
xqb1 ub1 vss vdd vdd sg13_hv_pmos w={wenp*5*k} l=0.5u ng=8
xrpb1 ub1 pb1 vss rppd w={wrp5} l={lrp5} b=0
xpb1 fb1 cmc pb1 vdd sg13_hv_pmos w={ntop*wtop*k} l={ltop} ng=8
xkb1 outn pcasb fb1 vdd sg13_hv_pmos w={wpcas*k} l={lpcas} ng=8
xqb2 ub2 vss vdd vdd sg13_hv_pmos w={wenp*5*k} l=0.5u ng=8
xrpb2 ub2 pb2 vss rppd w={wrp5} l={lrp5} b=0
xpb2 fb2 cmc pb2 vdd sg13_hv_pmos w={ntop*wtop*k} l={ltop} ng=8
xkb2 outp pcasb fb2 vdd sg13_hv_pmos w={wpcas*k} l={lpcas} ng=8

* parking of half b at range 0: its cascode gates, pair sources and sink chains go to vdd, so
* the idle half carries no current and no node is left to leakage; with its sources and drains
* above the gates the idle pair is cut off, which keeps the input capacitance close to range 1
* an nmos passes pcas, which falls to 0.9 V at code 15, where a pmos would leave pcasb floating
xpcb1 pcas range pcasb vss sg13_hv_nmos w=2u l=0.5u
xpcb2 pcasb range vdd vdd sg13_hv_pmos w=1u l=0.5u
xsb1 sb1 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xsb2 sb2 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xhb1 eb1 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xhb2 eb2 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xxb1 cb1 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xxb2 cb2 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xwb1 gb1 range vdd vdd sg13_hv_pmos w=1u l=0.5u
xwb2 gb2 range vdd vdd sg13_hv_pmos w=1u l=0.5u

.ends transconductor
