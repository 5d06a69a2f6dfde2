* transconductor at the channel's trim code and range, ripple on its supply and its bias block's,
* for the model: differential output current per volt of ripple from 1 kHz to the band edge
.param fb_hz={fs_mhz*1e6/2.4545}
.include benches/cell_fixture.inc
.param supply_ac=1
.csparam supply_fb={fb_hz}

.options method=gear reltol=1e-4

.control
alter vinp ac = 0
alter vinn ac = 0
let top = supply_fb
set top = "$&top"
ac dec 5 1k $top
let y = (i(vop) - i(von))*1e6
let points = length(frequency)
if points < 2
  echo "error: the supply ac run failed"
  quit 1
end
let i = 0
while i < points
  let fm = frequency[i]/1e6
  let yr = real(y[i])
  let yi = imag(y[i])
  echo "supply mhz $&fm re_us $&yr im_us $&yi"
  let i = i + 1
end
.endc
.end
