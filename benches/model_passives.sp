* the channel's capacitors and phase-lead resistors as drawn, at the corner, for the model
.include spice/design.param

* each capacitor from a 1 V ac source to ground
vc1 a1 0 dc 0 ac 1
xc1 a1 0 cap_cmim w={c1_w} l={c1_w}
vcl al 0 dc 0 ac 1
xcl al 0 cap_cmim w={cl_w} l={cl_w}
vc3 a3 0 dc 0 ac 1
xc3 a3 0 cap_cmim w={c3_w} l={c3_w}
vc2 a2 0 dc 0 ac 1
xc2 a2 0 cap_cmim w={c2_w} l={c2_w}
vceu aeu 0 dc 0 ac 1
xceu aeu 0 cap_cmim w={ceu_w} l={ceu_w}

* each lead resistor with 0.1 V across it, about the signal on it
vr1 b1 0 dc 0.1
xr1 b1 0 0 rppd w=4u l={c1_rl} b=0
vrl bl 0 dc 0.1
xrl bl 0 0 rppd w=4u l={cl_rl} b=0
vr3 b3 0 dc 0.1
xr3 b3 0 0 rppd w=4u l={c3_rl} b=0
vre1 be1 0 dc 0.1
xre1 be1 0 0 rppd w=4u l={ce1_rl} b=0
vre2 be2 0 dc 0.1
xre2 be2 0 0 rppd w=4u l={ce2_rl} b=0

.control
op
let r = -0.1/i(vr1)
echo "c1_r = $&r"
let r = -0.1/i(vrl)
echo "cl_r = $&r"
let r = -0.1/i(vr3)
echo "c3_r = $&r"
let r = -0.1/i(vre1)
echo "ce1_r = $&r"
let r = -0.1/i(vre2)
echo "ce2_r = $&r"

* capacitances in fF at 1 MHz
ac lin 1 1meg 1meg
let w = 2*3.14159265358979*1e6
let c = imag(-i(vc1))/w*1e15
echo "c1_ff = $&c"
let c = imag(-i(vcl))/w*1e15
echo "cl_ff = $&c"
let c = imag(-i(vc3))/w*1e15
echo "c3_ff = $&c"
let c = imag(-i(vc2))/w*1e15
echo "c2_ff = $&c"
let c = imag(-i(vceu))/w*1e15
echo "ceu_ff = $&c"
.endc
.end
