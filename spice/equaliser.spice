* sinc(x) equaliser, six transconductor positions and a summing output
* after "Investigation of Monolithic Transconductor-Capacitor Video-Filters",
* section 2.3.2: the zero Q is set by xe5 alone, which injects the input into node 2
.subckt equaliser inp inn outp outn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd vss

* resonator
xe1 v2n v2p v1p v1n cmcv1 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_e1}
xe4 v1p v1n v2p v2n cmcv2 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_e4}

* pole damping through the output and zero injection
xe2 outn outp v2p v2n cmcv2 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_e2}
xe5 inp inn v2p v2n cmcv2 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_e5}

* summing output, terminated at 2G so the load pole sits near 2.5 fb
xe3 v2p v2n outp outn cmco tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_e3}
xef inp inn outp outn cmco tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_ef}

* load slice: its range pin is tied low, so it carries the 50 kohm per side at the same G in
* both ranges and the dc gain stays at one
xel inp inn outp outn cmco tail pcas ncas trim0 trim1 trim2 trim3 vss vdd vss transconductor k={k_el}
xet outn outp outp outn cmco tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_et}

* integrating capacitors, per side to ground, each behind a phase-lead rppd
* whose zero sits on the cells' parasitic pole (R C = 1/wp, the same in both ranges)
xr1p v1p ce1p_top vss rppd w=4u l={ce1_rl} b=0
xc1p ce1p_top vss cap_cmim w={ce1_w} l={ce1_w}
xr1n v1n ce1n_top vss rppd w=4u l={ce1_rl} b=0
xc1n ce1n_top vss cap_cmim w={ce1_w} l={ce1_w}
xr2p v2p ce2p_top vss rppd w=4u l={ce2_rl} b=0
xc2p ce2p_top vss cap_cmim w={ce2_w} l={ce2_w}
xr2n v2n ce2n_top vss rppd w=4u l={ce2_rl} b=0
xc2n ce2n_top vss cap_cmim w={ce2_w} l={ce2_w}

* common-mode loops
xcmv1 v1p v1n vcm cmcv1 bias vdd vss cmfb k={k_e1}
xcmv2 v2p v2n vcm cmcv2 bias vdd vss cmfb k={k_e2+k_e4+k_e5}
xcmo outp outn vcm cmco bias vdd vss cmfb k={k_e3+k_ef+k_el+k_et}

* estimated wire loads, about 100 um of metal 2 per node
cw1p v1p vss 15f
cw1n v1n vss 15f
cw2p v2p vss 20f
cw2n v2n vss 20f
cwop outp vss 20f
cwon outn vss 20f
.ends equaliser
