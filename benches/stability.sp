cmfb loop stability in the whole channel, each cmc net broken at the cells' top-source gates
* dontdroop.stability cuts each net named below inside its block, between the CMFB (which keeps
* all of the net's wiring) and the cells, and joins the two by the probes vstab_LOOP and
* istab_LOOP; the channel, its load, its drive and its trim search are the response bench's
* break: ladder cmc1 n1
* break: ladder cmcl nl
* break: ladder cmc3 n3
* break: equaliser cmcv1 v1
* break: equaliser cmcv2 v2
* break: equaliser cmco out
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
* the input's ac drive off, so that only the probes excite the channel
alter vsp acmag = 0
alter vsn acmag = 0
set loop_names = ( n1 nl n3 v1 v2 out )
set loop_paths = ( xdut.xladder xdut.xladder xdut.xladder xdut.xequaliser xdut.xequaliser xdut.xequaliser )
.include benches/loop_gain.ctl
.endc
.end
