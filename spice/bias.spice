.subckt bias trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd vss

* core resistor: the degeneration network at twice its conductance (widths doubled), so
* gm*Rs/2 of every cell holds over the trim range
.param rdeg=12.4k rsheet=260
.param wbf=4u lbf='rdeg/0.76/rsheet*(2u+6n)'
.param wbb=1u
.param lbb1='rdeg/(0.033*1)/2/rsheet*(0.5u+6n)'
.param lbb2='rdeg/(0.033*2)/2/rsheet*(0.5u+6n)'
.param lbb4='rdeg/(0.033*4)/2/rsheet*(0.5u+6n)'
.param lbb8='rdeg/(0.033*8)/2/rsheet*(0.5u+6n)'

* unit sink as in the transconductor: 15 uA, nmos 4u/2u over 10 kohm and an on switch
.param lunit='10k/rsheet*(1u+6n)'

* constant-gm core, 15 uA at nominal, between codes 7 and 8
.param wcore=8u
xn1 n1 n1 vss vss sg13_hv_nmos w={wcore} l=1u ng=2
xn2 p1 n1 r1 vss sg13_hv_nmos w={4*wcore} l=1u ng=8
xrf r1 vss vss rppd w={wbf} l={lbf} b=0
xrb0a r1 m0a vss rppd w={wbb} l={lbb1} b=0
xsb0 m0a trim0 m0b vss sg13_hv_nmos w=4u l=0.5u ng=1
xrb0b m0b vss vss rppd w={wbb} l={lbb1} b=0
xrb1a r1 m1a vss rppd w={wbb} l={lbb2} b=0
xsb1 m1a trim1 m1b vss sg13_hv_nmos w=8u l=0.5u ng=1
xrb1b m1b vss vss rppd w={wbb} l={lbb2} b=0
xrb2a r1 m2a vss rppd w={wbb} l={lbb4} b=0
xsb2 m2a trim2 m2b vss sg13_hv_nmos w=16u l=0.5u ng=2
xrb2b m2b vss vss rppd w={wbb} l={lbb4} b=0
xrb3a r1 m3a vss rppd w={wbb} l={lbb8} b=0
xsb3 m3a trim3 m3b vss sg13_hv_nmos w=32u l=0.5u ng=4
xrb3b m3b vss vss rppd w={wbb} l={lbb8} b=0
xp1 p1 p1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xp2 n1 p1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2

* start-up: sx rises through the long pmos while n1 is low and pulls p1 down;
* once the core runs xsn holds sx at vss and xst is off
xsp sx vss vdd vdd sg13_hv_pmos w=0.5u l=40u
xsn sx n1 vss vss sg13_hv_nmos w=2u l=1u
xst p1 sx vss vss sg13_hv_nmos w=1u l=1u

* tail line: unit sink with its cascode, diode-connected at the cascode drain
xp3 tail p1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xc3 tail ncas d3 vss sg13_hv_nmos w=4u l=1u
xs3 d3 tail e3 vss sg13_hv_nmos w=4u l=2u
xr3 e3 f3 vss rppd w=1u l={lunit} b=0
xw3 f3 vdd vss vss sg13_hv_nmos w=4u l=0.5u

* ncas: diode over a resistor; 40 kohm holds the folded sinks 50 mV above saturation at fast
* process and 3.0 V, where the diode's gate voltage is lowest
xp4 ncas p1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xn4 ncas ncas d4 vss sg13_hv_nmos w=2u l=1u
xr4 d4 vss vss rppd w=1u l={40k/rsheet*(1u+6n)} b=0

* pcas: replica of the pmos cascode at its current density (quarter unit, 10.8u/0.8u against
* 96u/0.8u at 2.2 units), whose source sits at the tap x5; every cascode source then sits near x5
* whatever the process and temperature. x5 is 0.785 of the supply on a divider of the same rppd
* as vcm, so it lies above vcm by the output peak and the cascode's saturation voltage
xr5a vdd x5 vss rppd w=1u l={23.65k/rsheet*(1u+6n)} b=0
xr5b x5 vss vss rppd w=1u l={86.35k/rsheet*(1u+6n)} b=0
xp5 pcas pcas x5 vdd sg13_hv_pmos w=10.8u l=0.8u ng=2
xs5 pcas tail e5 vss sg13_hv_nmos w=1u l=2u
xr5e e5 f5 vss rppd w=0.5u l={40k/rsheet*(0.5u+6n)} b=0
xw5 f5 vdd vss vss sg13_hv_nmos w=1u l=0.5u

* bias line: one unit sink as a diode in both ranges, since the cmfb replica has no range switch
xp6 bias p1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xs6 bias bias e6 vss sg13_hv_nmos w=4u l=2u
xr6 e6 f6 vss rppd w=1u l={lunit} b=0
xw6 f6 vdd vss vss sg13_hv_nmos w=4u l=0.5u

* vcm: 0.58 of the supply, so it holds 1.25 V under vdd for the pmos cascodes and 1.65 V over vss
* for the input pairs' sinks at 3.0 V, whatever the code; a core-current reference rose with the
* code and with temperature and pushed the cascodes into triode at slow and 85 C
* 300 kohm in all draws 11 uA at 3.3 V
xr8a vdd vcm vss rppd w=0.5u l={126k/rsheet*(0.5u+6n)} b=0
xr8b vcm vss vss rppd w=0.5u l={174k/rsheet*(0.5u+6n)} b=0
xc8 vcm vss cap_cmim w=25u l=25u

* line decoupling: the nmos gate lines to vss and pcas to vdd, so each line rides with the rail
* under its devices; the drawn equaliser's uneven coupling to these lines set the worst psrr at fb
xdn ncas vss cap_cmim w=36u l=36u
xdt tail vss cap_cmim w=36u l=36u
xdb bias vss cap_cmim w=36u l=36u
xdp pcas vdd cap_cmim w=36u l=36u

* estimated wire loads
cwtail tail vss 20f
cwncas ncas vss 20f
cwpcas pcas vss 20f
cwbias bias vss 20f
cwvcm vcm vss 20f
.ends bias
