channel distortion at 1 MHz and 1 Vpp differential output
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.include benches/channel_fixture.inc

.options klu

* sine peak per side, levelled in the control block to 1.00 Vpp differential out
.param drive=0.25
vsp sp 0 dc 1.75 ac 0.5 sin(1.75 {drive} 1meg)
vsn sn 0 dc 1.75 ac 0.5 180 sin(1.75 {-drive} 1meg)
rsp sp inp 1k
rsn sn inn 1k

.options method=gear reltol=1e-4
.control
.include benches/trim_search.ctl
.include benches/thd_level.ctl
write thd.raw v(outp) v(outn)
.endc
.end
