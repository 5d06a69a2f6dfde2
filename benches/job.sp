whole channel from a zero-order-hold staircase at full scale
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.param sample={1/(fs_mhz*1e6)}
.param tone=0.25
.include benches/channel_fixture.inc

.options klu

* DAC staircase of tones at fs/27 and 10 fs/27, 0.25 V peak differential each, 2 ns edges
.func level(n) {tone*(sin(2*pi*n/27) + sin(2*pi*10*n/27))}
.func stair(t) {level(floor(t/sample)-1) + (level(floor(t/sample)) - level(floor(t/sample)-1))*min(1, (t - floor(t/sample)*sample)/2n)}
bdacp dacp 0 v = 1.75 + stair(time)/2
bdacn dacn 0 v = 1.75 - stair(time)/2
vsp sp dacp dc 0 ac 0.5
vsn sn dacn dc 0 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

.options method=gear reltol=1e-4
.control
.include benches/trim_search.ctl

* three periods of the low tone, the last one analysed
let period = 27 * sample_s
let stop = 3 * period
let settle = 2 * period
set stop = "$&stop"
set settle = "$&settle"
save v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.nlp) v(xdut.xladder.nln) v(xdut.xequaliser.v1p) v(xdut.xequaliser.v1n) v(xdut.xequaliser.v2p) v(xdut.xequaliser.v2n)
tran 1n $stop 0 1n
write job.raw v(outp) v(outn)

* peak differential swing of every internal node
let swing_n1 = abs(v(xdut.xladder.n1p) - v(xdut.xladder.n1n))
let swing_nl = abs(v(xdut.xladder.nlp) - v(xdut.xladder.nln))
let swing_n3 = abs(v(xdut.midp) - v(xdut.midn))
let swing_v1 = abs(v(xdut.xequaliser.v1p) - v(xdut.xequaliser.v1n))
let swing_v2 = abs(v(xdut.xequaliser.v2p) - v(xdut.xequaliser.v2n))
let swing_out = abs(v(outp) - v(outn))
meas tran peak_n1_v max swing_n1 from=$settle
meas tran peak_nl_v max swing_nl from=$settle
meas tran peak_n3_v max swing_n3 from=$settle
meas tran peak_v1_v max swing_v1 from=$settle
meas tran peak_v2_v max swing_v2 from=$settle
meas tran peak_out_v max swing_out from=$settle
.endc
.end
