balanced tanh stage with a hard clip, levelled by benches/thd_level.ctl
* differential out = clip(saturation * tanh(gain * vin / saturation)), gain = base_gain * (1 + 0.1 * code)
.param drive=0.25
.param code=0
.param base_gain=1.2
.param saturation=100
.param clip=100
.param ac_scale=1
.param fault_drive=1e3
.param gain={base_gain*(1 + 0.1*code)}

vsp sp 0 dc 0 ac {0.5*ac_scale} sin(0 {drive} 1meg)
vsn sn 0 dc 0 ac {0.5*ac_scale} 180 sin(0 {-drive} 1meg)
rsp sp inp 1k
rsn sn inn 1k
rinp inp 0 1e9
rinn inn 0 1e9

bstage diff 0 v = max(-clip, min(clip, saturation*tanh(gain*(v(inp) - v(inn))/saturation)))
rdiff diff 0 1k
boutp outp 0 v = 1.75 + v(diff)/2
boutn outn 0 v = 1.75 - v(diff)/2
cloadp outp 0 2p
cloadn outn 0 2p

* a drive above fault_drive leaves a node with no solution from 2 us on, which aborts the transient
bfault 0 fault i = drive > fault_drive && time > 2u ? (v(fault) > 0.5 ? -1 : 1) : 0
rfault fault 0 1k

.control
* a trim search leaves the deck at its code, as here
alterparam code = 2
reset
.include benches/thd_level.ctl
write level.raw v(outp) v(outn)
.endc
.end
