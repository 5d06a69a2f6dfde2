rc ladder whose natural frequency follows the trim code
* natural frequency fb * scale * g(code)^trim_power with g(code) = 1 + 0.033 (code - 7);
* trim_power -1 makes the gain fall with the code and 0 makes it flat
.param code=7
.param scale=1
.param trim_power=1
.param fb_hz=10meg
.param trim_target_db=-20.2
.param natural_hz={fb_hz*scale*pow(1 + 0.033*(code - 7), trim_power)}
.param ladder_ohm=1k
.param ladder_farad={1/(2*3.141592653589793*natural_hz*ladder_ohm)}
.csparam trim_fb={fb_hz}
.csparam trim_target={trim_target_db}

* balanced drive, 1 V differential
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* three equal sections per side, output open: h = 1/(p^3 + 5 p^2 + 6 p + 1) with p = s r c
* r and c give r c = 1/(2 pi natural_hz)
rfirstp inp firstp {ladder_ohm}
cfirstp firstp 0 {ladder_farad}
rsecondp firstp secondp {ladder_ohm}
csecondp secondp 0 {ladder_farad}
rthirdp secondp outp {ladder_ohm}
cthirdp outp 0 {ladder_farad}
rfirstn inn firstn {ladder_ohm}
cfirstn firstn 0 {ladder_farad}
rsecondn firstn secondn {ladder_ohm}
csecondn secondn 0 {ladder_farad}
rthirdn secondn outn {ladder_ohm}
cthirdn outn 0 {ladder_farad}

* code level, read back after the search
vlevel level 0 {code}

.control
.include benches/trim_search.ctl

* code the circuit is left at
op
print v(level)
.endc
.end
