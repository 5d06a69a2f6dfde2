channel frequency response after trim
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.include benches/channel_fixture.inc

.options klu

vsp sp 0 dc 1.75 ac 0.5
vsn sn 0 dc 1.75 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

.control
.include benches/trim_search.ctl
ac dec 40 100k 100meg
write response.raw v(outp) v(outn)
.endc
.end
