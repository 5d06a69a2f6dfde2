* the drawn equaliser as a linear four-port for the model: every port held at vcm by a source,
* one driven differentially at a time, and the differential current that each source delivers
.param code=6 rng=0

* element values for a schematic equaliser; an extracted one carries its own
.include spice/design.param

vdd vdd 0 {vdd}
vt0 trim0 0 {vdd*(code%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vr range 0 {vdd*rng}
xbias trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd 0 bias
.nodeset v(xbias.n1)=0.81 v(xbias.p1)=1.86 v(tail)=1.26 v(ncas)=1.53 v(pcas)=1.2 v(xbias.sx)=0

* bias line loads of the channel
cwtail tail 0 100f
cwpcas pcas 0 100f
cwncas ncas 0 100f
cwbias bias 0 100f
cwvcm vcm 0 100f

xeq inp inn outp outn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd 0 equaliser

* ports: the input, the two resonator nodes and the output, reached by their names inside the cell
ecm cm 0 vcm 0 1
vinp inp cm 0
vinn inn cm 0
vv1p xeq.v1p cm 0
vv1n xeq.v1n cm 0
vv2p xeq.v2p cm 0
vv2n xeq.v2n cm 0
voutp outp cm 0
voutn outn cm 0

.options method=gear reltol=1e-4 klu

.control
* the port currents alone, since the printing loop below looks each vector up by name among all saved
save i(vv1p) i(vv1n) i(vv2p) i(vv2n) i(voutp) i(voutn) i(vinp) i(vinn)

foreach drive v1 v2 out in
  alter v{$drive}p ac = 0.5
  alter v{$drive}n ac = -0.5
  ac dec 20 10k 200meg
  let points = length(frequency)
  if points < 2
    echo "error: the four-port ac run failed"
    quit 1
  end
  foreach port v1 v2 out in
    let y = -(i(v{$port}p) - i(v{$port}n))*1e6
    let i = 0
    while i < points
      let fm = frequency[i]/1e6
      let yr = real(y[i])
      let yi = imag(y[i])
      echo "port row $port column $drive mhz $&fm re_us $&yr im_us $&yi"
      let i = i + 1
    end
  end
  alter v{$drive}p ac = 0
  alter v{$drive}n ac = 0
end
.endc
.end
