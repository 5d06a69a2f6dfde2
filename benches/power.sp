supply power of the channel
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.include benches/channel_fixture.inc

.options klu

vsp sp 0 dc 1.75 ac 0.5
vsn sn 0 dc 1.75 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

.options method=gear reltol=1e-4
.control
.include benches/trim_search.ctl

* idle current from a supply ramp, not from the operating point
alterparam supply_start = 0
reset
save i(vdd)
tran 20n 40u
meas tran supply_current avg i(vdd) from=30u to=40u
let power_mw = -supply_current * supply_v * 1e3
echo "power_mw = $&power_mw"
.endc
.end
