* third-order elliptic ladder by operational simulation
* node 1 and node 3 are the prototype's shunt capacitors, nl carries the series inductor
* current at half swing (its capacitor doubled and its two readers at 2G)
.subckt ladder inp inn outp outn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd vss

* source and terminations
xin inp inn n1p n1n cmc1 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_in}
xt1 n1n n1p n1p n1n cmc1 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_t1}
xt3 outn outp outp outn cmc3 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_t3}

* gyrator around the inductor node
xw1 n1p n1n nlp nln cmcl tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_w1}
xw3 outn outp nlp nln cmcl tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_w3}
xr1 nln nlp n1p n1n cmc1 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_r1}
xr3 nlp nln outp outn cmc3 tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k_r3}

* integrating capacitors, per side to ground, each behind a phase-lead rppd
* whose zero sits on the cells' parasitic pole (R C = 1/wp, the same in both ranges)
xr1p n1p c1p_top vss rppd w=4u l={c1_rl} b=0
xc1p c1p_top vss cap_cmim w={c1_w} l={c1_w}
xr1n n1n c1n_top vss rppd w=4u l={c1_rl} b=0
xc1n c1n_top vss cap_cmim w={c1_w} l={c1_w}
xrlp nlp clp_top vss rppd w=4u l={cl_rl} b=0
xclp clp_top vss cap_cmim w={cl_w} l={cl_w}
xrln nln cln_top vss rppd w=4u l={cl_rl} b=0
xcln cln_top vss cap_cmim w={cl_w} l={cl_w}
xr3p outp c3p_top vss rppd w=4u l={c3_rl} b=0
xc3p c3p_top vss cap_cmim w={c3_w} l={c3_w}
xr3n outn c3n_top vss rppd w=4u l={c3_rl} b=0
xc3n c3n_top vss cap_cmim w={c3_w} l={c3_w}

* notch capacitor across the inductor
xc2p n1p outp cap_cmim w={c2_w} l={c2_w}
xc2n n1n outn cap_cmim w={c2_w} l={c2_w}

* common-mode loops, k is the sum of the cells driving each node
xcm1 n1p n1n vcm cmc1 bias vdd vss cmfb k={k_in+k_t1+k_r1}
xcml nlp nln vcm cmcl bias vdd vss cmfb k={k_w1+k_w3}
xcm3 outp outn vcm cmc3 bias vdd vss cmfb k={k_r3+k_t3}

* estimated wire loads: each node runs past four to six cells, about 150 um of metal 2
cw1p n1p vss 25f
cw1n n1n vss 25f
cwlp nlp vss 20f
cwln nln vss 20f
cw3p outp vss 25f
cw3n outn vss 25f

* common-mode control nets, about 60 fF for each cell that they reach, as the drawn equaliser's
cwc1 cmc1 vss 180f
cwcl cmcl vss 120f
cwc3 cmc3 vss 120f
.ends ladder
