integrated differential output noise over the band
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.include benches/channel_fixture.inc

* no .options klu here, as the other channel benches have: KLU breaks .noise

vsp sp 0 dc 1.75 ac 0.5
vsn sn 0 dc 1.75 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

.control
.include benches/trim_search.ctl

* 20 points a decade, placed so that the last falls on fb itself and the first at or below 1 kHz;
* a sweep from 1 kHz ends on the last point below fb and leaves out the steepest part of the band
let band_points = ceil(20*log10(trim_fb/1e3))
let band_start = trim_fb/10^(band_points/20)
let band_stop = trim_fb*1.0001
set band_start = "$&band_start"
set band_stop = "$&band_stop"
noise v(outp,outn) vsp dec 20 $band_start $band_stop
setplot noise1
let band_top = frequency[length(frequency) - 1]
if abs(band_top/trim_fb - 1) > 1e-3
  echo "error: the noise sweep ends at $&band_top Hz, not at the band edge"
  quit 1
end
write noise.raw onoise_spectrum
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
