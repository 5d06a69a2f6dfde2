.subckt cmfb inp inn vcm cmc bias vdd vss k=1 cadv=0.2p
* k is the total k of the cells on cmc and sizes only the capacitors, since the cmc
* capacitance of those cells (0.7 pF per unit k at range 1, 1 pF at range 0) sets the cmc pole

* feedforward: 0.1 pF per side per unit k makes the loop gain above the cmc pole about
* 0.2 of the cells' cmc transconductance over the node, a single-pole slope through crossover.
* each side sees it as node capacitance for the differential signal, so the design
* solve must take it out of the node capacitors (the cmfb bench prints it)
.param cffu=0.1p
.param aff='sqrt(cffu*k/1.5e-3)'

* phase advance: cadv per unit k across each degeneration. The default 0.2 pF puts a zero at
* about three times the cmc pole for every k, as both scale with 1/k (8 MHz at k = 2). Above
* the zero the degeneration is bypassed and the advance turns to lag: on v2's loop (k = 2.05)
* it gives phase below 16 MHz and costs 16 degrees at 40 MHz. A loop that crosses over well
* above the default zero takes a smaller cadv, which moves the zero and the lag above it up.
* Unlike the feedforward it adds no load to the sensed nodes.
.param aadv='sqrt(cadv*k/1.5e-3)'

* sense pairs: inp and inn each against vcm, about 8 uA per device
* w/l 8u/1u keeps the pair in moderate inversion, so the sources leave the sinks
* 0.3 V of headroom at 1.45 V input on the slow corner
xsp1 dump inp sp vss sg13_hv_nmos w=8u l=1u ng=2
xsp2 cmc vcm sq vss sg13_hv_nmos w=8u l=1u ng=2
xsn1 dump inn sn vss sg13_hv_nmos w=8u l=1u ng=2
xsn2 cmc vcm so vss sg13_hv_nmos w=8u l=1u ng=2

* degeneration: 50 kohm, so 0.3 V per side steers 4.3 uA of the 8 uA sinks and the
* dc gain from the sensed common mode to cmc is 0.9
xrdp sp sq vss rppd w=0.5u l={50k/260*0.506u} b=0
xrdn sn so vss rppd w=0.5u l={50k/260*0.506u} b=0
xclp sp sq cap_cmim w={aadv} l={aadv}
xcln sn so cap_cmim w={aadv} l={aadv}

* tail sinks: half units of the cell sink (2u/2u over 20 kohm), gate on bias
xtp1 sp bias tp1 vss sg13_hv_nmos w=2u l=2u
xrtp1 tp1 ep1 vss rppd w=1u l={20k/260*1.006u} b=0
xep1 ep1 vdd vss vss sg13_hv_nmos w=2u l=0.5u
xtp2 sq bias tp2 vss sg13_hv_nmos w=2u l=2u
xrtp2 tp2 ep2 vss rppd w=1u l={20k/260*1.006u} b=0
xep2 ep2 vdd vss vss sg13_hv_nmos w=2u l=0.5u
xtn1 sn bias tn1 vss sg13_hv_nmos w=2u l=2u
xrtn1 tn1 en1 vss rppd w=1u l={20k/260*1.006u} b=0
xen1 en1 vdd vss vss sg13_hv_nmos w=2u l=0.5u
xtn2 so bias tn2 vss sg13_hv_nmos w=2u l=2u
xrtn2 tn2 en2 vss rppd w=1u l={20k/260*1.006u} b=0
xen2 en2 vdd vss vss sg13_hv_nmos w=2u l=0.5u

* replica: one unit of the cell top source (16u/1u under 17 kohm, 8u/0.5u switch)
* carrying the 15 uA of the two vcm devices; it has no range switch, so the bias
* line must carry the unit current in both ranges
xqr ur vss vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xrr ur pr vss rppd w=1u l={17k/260*1.006u} b=0
xpr cmc cmc pr vdd sg13_hv_pmos w=16u l=1u ng=2

* dummy unit on the input-side drains, so both sides of each pair see the same drain voltage
xqd ud vss vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xrd ud pd vss rppd w=1u l={17k/260*1.006u} b=0
xpd dump dump pd vdd sg13_hv_pmos w=16u l=1u ng=2

xcfp cmc inp cap_cmim w={aff} l={aff}
xcfn cmc inn cap_cmim w={aff} l={aff}

.ends cmfb
