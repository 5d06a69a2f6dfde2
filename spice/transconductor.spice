.subckt transconductor inp inn outp outn cmc tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss k=1
* k scales G and every current; k = 1 gives 100 uS per half

* pair: moderate inversion, about 45 uA and 350 uS per device at k = 1
.param wpair=32u lpair=1u

* degeneration at nominal, between codes 7 and 8: 14.3 kohm between sources, gm*Rs/2 = 2.5
* fixed part 0.76 of the nominal conductance, branches 0.033 per step; each branch is
* split around its switch, so the switch sits at the source common mode
.param rdeg=12.4k rsheet=260
.param sk='max(k,1)' lk='max(1/k,1)'
.param wdf='2u*sk' ldf='rdeg/0.76/rsheet*(2u+6n)*lk'
.param wdb='0.5u*sk'
.param ldb1='rdeg/(0.033*1)/2/rsheet*(0.5u+6n)*lk'
.param ldb2='rdeg/(0.033*2)/2/rsheet*(0.5u+6n)*lk'
.param ldb4='rdeg/(0.033*4)/2/rsheet*(0.5u+6n)*lk'
.param ldb8='rdeg/(0.033*8)/2/rsheet*(0.5u+6n)*lk'
.param wsw=2u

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

* degeneration, fixed part and binary branches
xraf sa1 sa2 vss rppd w={wdf} l={ldf} b=0
xrab0a sa1 ma0a vss rppd w={wdb} l={ldb1} b=0
xsab0 ma0a trim0 ma0b vss sg13_hv_nmos w={wsw*1*k} l=0.5u ng=1
xrab0b ma0b sa2 vss rppd w={wdb} l={ldb1} b=0
xrab1a sa1 ma1a vss rppd w={wdb} l={ldb2} b=0
xsab1 ma1a trim1 ma1b vss sg13_hv_nmos w={wsw*2*k} l=0.5u ng=1
xrab1b ma1b sa2 vss rppd w={wdb} l={ldb2} b=0
xrab2a sa1 ma2a vss rppd w={wdb} l={ldb4} b=0
xsab2 ma2a trim2 ma2b vss sg13_hv_nmos w={wsw*4*k} l=0.5u ng=2
xrab2b ma2b sa2 vss rppd w={wdb} l={ldb4} b=0
xrab3a sa1 ma3a vss rppd w={wdb} l={ldb8} b=0
xsab3 ma3a trim3 ma3b vss sg13_hv_nmos w={wsw*8*k} l=0.5u ng=4
xrab3b ma3b sa2 vss rppd w={wdb} l={ldb8} b=0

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

* degeneration, fixed part and binary branches
xrbf sb1 sb2 vss rppd w={wdf} l={ldf} b=0
xrbb0a sb1 mb0a vss rppd w={wdb} l={ldb1} b=0
xsbb0 mb0a trim0 mb0b vss sg13_hv_nmos w={wsw*1*k} l=0.5u ng=1
xrbb0b mb0b sb2 vss rppd w={wdb} l={ldb1} b=0
xrbb1a sb1 mb1a vss rppd w={wdb} l={ldb2} b=0
xsbb1 mb1a trim1 mb1b vss sg13_hv_nmos w={wsw*2*k} l=0.5u ng=1
xrbb1b mb1b sb2 vss rppd w={wdb} l={ldb2} b=0
xrbb2a sb1 mb2a vss rppd w={wdb} l={ldb4} b=0
xsbb2 mb2a trim2 mb2b vss sg13_hv_nmos w={wsw*4*k} l=0.5u ng=2
xrbb2b mb2b sb2 vss rppd w={wdb} l={ldb4} b=0
xrbb3a sb1 mb3a vss rppd w={wdb} l={ldb8} b=0
xsbb3 mb3a trim3 mb3b vss sg13_hv_nmos w={wsw*8*k} l=0.5u ng=4
xrbb3b mb3b sb2 vss rppd w={wdb} l={ldb8} b=0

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
