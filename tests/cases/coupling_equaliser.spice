* equaliser, a shortened extraction in the form that Magic writes, for tests/test_coupling.py
.subckt equaliser inp inn outp outn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd vss
X0 vdd vss xef_ub1 vdd sg13_hv_pmos ad=2.8p pd=17u as=1.5p ps=8.6u w=8.24u l=0.5u
Cw0 inp vss 20f
Cw1 inn vss 21.9f
Cw2 inp tail 0.5f
Cw3 inn tail 1.4f
Cw4 outp vdd 1.56e-14
Cw5 outn vdd 4.8e-15
Cw6 ncas outp 11f
Cw7 ncas outn 10.5f
Cw8 v1p bias 3f
Cw9 bias v1n 3.2f
Cw10 v2p vss 40f
Cw11 v2n vss 10f
Cw12 v2n vss 10f
Cw13 v2p pcas 2f
Cw14 v2n pcas 2f
Cw15 ce1p_top vss 30f
Cw16 ce1n_top vss 30f
Cw17 ce2p_top vss 5f
Cw18 ce2n_top vss 5.2f
Cw19 xe1_fa1 vdd 3f
Cw20 xe1_fa2 vdd 2.9f
Cw21 xe1_sa1 vss 2f
Cw22 net_12_3 vss 2f
Cw23 outp outn 4f
.ends equaliser
