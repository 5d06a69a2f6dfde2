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
* whose zero sits on the cells' parasitic pole (R C = 1/wp, the same in both ranges);
* each is a whole number of one unit (ceu_w square), drawn as one common-centroid array
xr1p v1p ce1p_top vss rppd w=4u l={ce1_rl} b=0
xr1n v1n ce1n_top vss rppd w=4u l={ce1_rl} b=0
xr2p v2p ce2p_top vss rppd w=4u l={ce2_rl} b=0
xr2n v2n ce2n_top vss rppd w=4u l={ce2_rl} b=0
xc1p1 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p2 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p3 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p4 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p5 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p6 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p7 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p8 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p9 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1p10 ce1p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n1 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n2 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n3 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n4 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n5 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n6 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n7 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n8 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n9 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc1n10 ce1n_top vss cap_cmim w={ceu_w} l={ceu_w}
xc2p1 ce2p_top vss cap_cmim w={ceu_w} l={ceu_w}
xc2n1 ce2n_top vss cap_cmim w={ceu_w} l={ceu_w}

* common-mode loops
xcmv1 v1p v1n vcm cmcv1 bias vdd vss cmfb k={k_e1}
* v2's loop crosses over near 45 to 50 MHz in range 1, far above the zero of the default phase
* advance; a quarter of that capacitance puts its zero at 31 MHz, so that it still gives phase
* at the crossover
xcmv2 v2p v2n vcm cmcv2 bias vdd vss cmfb k={k_e2+k_e4+k_e5} cadv=0.05p
xcmo outp outn vcm cmco bias vdd vss cmfb k={k_e3+k_ef+k_el+k_et}

* no estimated wire loads: the drawn equaliser's extraction carries its wiring
.ends equaliser
