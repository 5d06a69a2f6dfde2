supply ripple to differential output after trim
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.param input_ac=0.5
.include benches/channel_fixture.inc

* KLU solves the extracted equaliser about 1.5 times as fast; the noise bench keeps the default
* solver, because KLU breaks .noise
.options klu

vsp sp 0 dc 1.75 ac {input_ac}
vsn sn 0 dc 1.75 ac {input_ac} 180
rsp sp inp 1k
rsn sn inn 1k

.control
.include benches/trim_search.ctl

* ripple on vdd alone, worst point from 1 kHz to the band edge
alterparam input_ac = 0
alterparam supply_ac = 1
reset
ac dec 20 1k $trim_fb
let ripple = v(outp) - v(outn)
meas ac worst max vdb(ripple)
let psrr = -worst
echo "psrr_db = $&psrr"
.endc
.end
