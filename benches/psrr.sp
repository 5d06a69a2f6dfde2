supply ripple to differential output after trim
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

* ripple on vdd alone, worst point from 1 kHz to the band edge
* alter rather than alterparam and reset, which would parse the extracted channel again
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1

* 20 points a decade, the last on fb itself and the first at or below 1 kHz
let band_points = ceil(20*log10(trim_fb/1e3))
let band_start = trim_fb/10^(band_points/20)
let band_stop = trim_fb*1.0001
set band_start = "$&band_start"
set band_stop = "$&band_stop"
ac dec 20 $band_start $band_stop
let band_top = frequency[length(frequency) - 1]
if abs(band_top/trim_fb - 1) > 1e-3
  echo "error: the ripple sweep ends at $&band_top Hz, not at the band edge"
  quit 1
end
let ripple = v(outp) - v(outn)
meas ac worst max vdb(ripple)
let psrr = -worst
echo "psrr_db = $&psrr"
.endc
.end
