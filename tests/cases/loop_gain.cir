loops of known loop gain, measured by benches/loop_gain.ctl
* each loop is broken inside a subcircuit as dontdroop.stability breaks the channel: the cells'
* side stab_NAME is the high-impedance input of an E source and the driving side drv_NAME an ideal
* E source output, so the measured loop gain is the closed form given with each loop (f in Hz)
.param two_a0=100
.param two_f1=100k
.param two_f2=10meg
.param other_a0=30
.param other_f1=30k
.param other_f2=3meg
.param late_a0=100
.param late_f1=10k
.param late_b=5
.param late_fh=5meg
.param late_fl=20meg
.param early_a0=100
.param early_f1=10k
.param early_f2=2meg
.param early_b=2
.param early_fh=2meg
.param early_fl=6meg
.param three_a0=4
.param three_f1=1meg
.param three_f2=2meg
.param three_f3=4meg
.param sec_ohm=1k
.param two_pi=6.283185307179586

* one pole, 1/(1 + s/(2 pi f)); its output must be read by a high-impedance input
.subckt lowpass in out f=1
ebuf buf 0 in 0 1
rpole buf out {sec_ohm}
cpole out 0 {1/(two_pi*f*sec_ohm)}
.ends lowpass

* one zero at the origin and one pole, (s/(2 pi f))/(1 + s/(2 pi f)); read by a high-impedance input
.subckt highpass in out f=1
ebuf buf 0 in 0 1
cpole buf out {1/(two_pi*f*sec_ohm)}
rpole out 0 {sec_ohm}
.ends highpass

.subckt blocka
* two: t = two_a0 / ((1 + s/w1)(1 + s/w2))
xtwo1 stab_two two1 lowpass f={two_f1}
xtwo2 two1 two2 lowpass f={two_f2}
etwo drv_two 0 two2 0 {-two_a0}
vstab_two stab_two drv_two dc 0 ac 0
istab_two 0 stab_two dc 0 ac 0

* late: t = late_a0 / (1 + s/w1) + late_b (s/wh) / ((1 + s/wh)(1 + s/wl)^3); the second path
* lifts the gain above one again after the first unity crossing, with more phase lag
xlate1 stab_late late1 lowpass f={late_f1}
xlate2 stab_late late2 highpass f={late_fh}
xlate3 late2 late3 lowpass f={late_fl}
xlate4 late3 late4 lowpass f={late_fl}
xlate5 late4 late5 lowpass f={late_fl}
elate1 late6 0 late1 0 {-late_a0}
elate2 drv_late late6 late5 0 {-late_b}
vstab_late stab_late drv_late dc 0 ac 0
istab_late 0 stab_late dc 0 ac 0

* early: t = early_a0 / ((1 + s/w1)(1 + s/w2)) + early_b (s/wh) / ((1 + s/wh)(1 + s/wl)); the
* second path lifts the gain above one again after the first unity crossing, with less phase lag
xearly1 stab_early early1 lowpass f={early_f1}
xearly2 early1 early2 lowpass f={early_f2}
xearly3 stab_early early3 highpass f={early_fh}
xearly4 early3 early4 lowpass f={early_fl}
eearly1 early5 0 early2 0 {-early_a0}
eearly2 drv_early early5 early4 0 {-early_b}
vstab_early stab_early drv_early dc 0 ac 0
istab_early 0 stab_early dc 0 ac 0

* three: t = three_a0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), whose phase passes -180 degrees
xthree1 stab_three three1 lowpass f={three_f1}
xthree2 three1 three2 lowpass f={three_f2}
xthree3 three2 three3 lowpass f={three_f3}
ethree drv_three 0 three3 0 {-three_a0}
vstab_three stab_three drv_three dc 0 ac 0
istab_three 0 stab_three dc 0 ac 0
.ends blocka

.subckt blockb
* other: t = other_a0 / ((1 + s/w1)(1 + s/w2)), in a second block
xother1 stab_other other1 lowpass f={other_f1}
xother2 other1 other2 lowpass f={other_f2}
eother drv_other 0 other2 0 {-other_a0}
vstab_other stab_other drv_other dc 0 ac 0
istab_other 0 stab_other dc 0 ac 0
.ends blockb

.subckt dut
xa blocka
xb blockb
.ends dut

xdut dut

.control
set loop_names = ( two )
set loop_paths = ( xdut.xa )
.include benches/loop_gain.ctl
.endc
.end
