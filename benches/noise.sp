integrated differential output noise over the band
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.include benches/channel_fixture.inc

vsp sp 0 dc 1.75 ac 0.5
vsn sn 0 dc 1.75 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

.control
.include benches/trim_search.ctl
noise v(outp,outn) vsp dec 20 1k $trim_fb
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
