rc ladder whose natural frequency follows the trim code
* natural frequency fb * scale * g(code)^trim_power with g(code) = 1 + 0.033 (code - 7 - carry (code > 7));
* trim_power -1 makes the gain fall with the code and 0 makes it flat, and carry 1 gives codes 7
* and 8 the same gain
.param code=7
.param scale=1
.param trim_power=1
.param carry=0
.param fb_hz=10meg
.param trim_target_db=-20.2
.param ladder_ohm=1k
.param ladder_farad={1/(2*3.141592653589793*fb_hz*scale*ladder_ohm)}
.csparam trim_fb={fb_hz}
.csparam trim_target={trim_target_db}
.csparam supply_v=1

* code bits as the channel fixture drives them, here from a 1 V supply
vtrim0 trim0 0 {code-2*floor(code/2)}
vtrim1 trim1 0 {floor(code/2)-2*floor(code/4)}
vtrim2 trim2 0 {floor(code/4)-2*floor(code/8)}
vtrim3 trim3 0 {floor(code/8)}
blevel level 0 v = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3)

* balanced drive, 1 V differential
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* three equal sections per side, output open: h = 1/(p^3 + 5 p^2 + 6 p + 1) with p = s r c
* each series resistor is a conductance scaled by g(code)^trim_power, so that r c follows the code
bscale scale 0 v = pow(1 + 0.033*(v(level) - 7 - carry*(v(level) > 7.5)), trim_power)
bfirstp inp firstp i = v(inp, firstp)*v(scale)/ladder_ohm
cfirstp firstp 0 {ladder_farad}
bsecondp firstp secondp i = v(firstp, secondp)*v(scale)/ladder_ohm
csecondp secondp 0 {ladder_farad}
bthirdp secondp outp i = v(secondp, outp)*v(scale)/ladder_ohm
cthirdp outp 0 {ladder_farad}
bfirstn inn firstn i = v(inn, firstn)*v(scale)/ladder_ohm
cfirstn firstn 0 {ladder_farad}
bsecondn firstn secondn i = v(firstn, secondn)*v(scale)/ladder_ohm
csecondn secondn 0 {ladder_farad}
bthirdn secondn outn i = v(secondn, outn)*v(scale)/ladder_ohm
cthirdn outn 0 {ladder_farad}

.control
.include benches/trim_search.ctl

* code the circuit is left at, and after a reset, as a bench that resets later sees it
op
print v(level)
reset
op
let level_after_reset = v(level)
print level_after_reset
.endc
.end
