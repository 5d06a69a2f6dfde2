equaliser boost at the band edge, in the trimmed channel
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}

* the equaliser is the configuration's own cell; the ladder and bias stay schematic
.include spice/transconductor.spice
.include spice/cmfb.spice
.include spice/bias.spice
.include spice/ladder.spice
.include benches/channel_fixture.inc

.options klu

vsp sp 0 dc 1.75 ac 0.5
vsn sn 0 dc 1.75 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

.control
.include benches/trim_search.ctl

* equaliser alone: output over its input, the ladder's output midp/midn; ac lin 2 gives one
* point, so three points put the middle one at fb
let boost_f1 = trim_fb / 10
let boost_f3 = 2 * trim_fb - boost_f1
set boost_f1 = "$&boost_f1"
set boost_f3 = "$&boost_f3"
let boost = 1e9
ac lin 3 $boost_f1 $boost_f3
let transfer = (v(outp) - v(outn)) / (v(xdut.midp) - v(xdut.midn))
let boost = vdb(transfer)[1] - vdb(transfer)[0]
if boost > 1e8
  echo "error: boost ac run failed at code $trim_code"
  quit 1
end
echo "boost_db = $&boost"
echo "boost_trim_code = $trim_code"
.endc
.end
