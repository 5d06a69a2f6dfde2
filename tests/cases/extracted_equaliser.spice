* equaliser, a shortened extraction in the form that Magic writes
.subckt equaliser inp inn outp outn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd vss
X0 vdd vss xef_ub1 vdd sg13_hv_pmos ad=2.8p pd=17u as=1.5p ps=8.6u w=8.24u l=0.5u
C0 v1p vss 40f
C1 v1n vss 50f
C2 v1p v1n 5f
C3 v2p vss 0.1p
C4 v2n vss 120f
C5 outp vss 150f
C6 outn vss 150f
C7 inp vss 80f
C8 inn vss 60f
C9 v2p bias 2e-17
C10 xe1_fa1 vss 12f
C11 cmcv1 vss 30f
C12 cmcv2 vss 60f
C13 cmco vss 90f
C14 cmco bias 10f
.ends
