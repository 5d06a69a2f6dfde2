* bias start-up after a supply ramp and from a held zero-current state
.param rng='fs_mhz > 20 ? 1 : 0'
.param static=0
.param code=6

* supplies: the dc values serve the op, the ramp or the held level the transient
vdd vdd 0 dc {vdd} pwl(0 {vdd*static} 10u {vdd})
vt0 trim0 0 {vdd*(code%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vr range 0 dc {vdd*rng} pwl(0 {vdd*rng*static} 10u {vdd*rng})

xdut trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd 0 bias

* channel load: gate capacitance of 18 transconductors at k = 1 with both halves on, measured
* per cell at tt by ac (tail 0.34 pF, pcas 0.092 pF, ncas 0.041 pF), and the cmfb gates
ctail tail 0 6.1p
cpcas pcas 0 1.65p
cncas ncas 0 0.75p
cbias bias 0 0.3p
cvcm vcm 0 0.2p

* running state, a guess for the op only
.nodeset v(xdut.n1)=0.8 v(xdut.p1)={vdd-1.45} v(tail)=1.23 v(ncas)=1.5 v(pcas)={vdd-2.05} v(vcm)=1.77 v(bias)=1.2

* zero-current state, held through the transient's op and released at t = 0
* a 10 us ramp couples about 0.3 uA per pF into the lines and can start a core that has no
* working start-up branch, so the start at static supply is the real test. Its op solves every
* other node against the held ones (no uic), so the release moves no charge. At static = 0 the
* same values are the unpowered state.
.ic v(xdut.n1)=0 v(xdut.r1)=0 v(xdut.p1)={vdd*static} v(tail)=0 v(ncas)=0 v(bias)=0 v(vcm)=0 v(pcas)={vdd*static}

.options method=gear reltol=1e-4
.save @n.xdut.xn1.nsg13_hv_nmos[ids] @n.xdut.xst.nsg13_hv_nmos[ids] @n.xdut.xsp.nsg13_hv_pmos[ids]

.control
* expected core current
op
let expected = @n.xdut.xn1.nsg13_hv_nmos[ids]
if expected lt 1e-6
  echo "error: the op did not find the running core"
  quit 1
end
let expected_ua = expected*1e6
echo "core_expected_ua = $&expected_ua"
set expected = $&expected

* settling within 1% of the expected current, from the end of the ramp or the release
* a core that never starts stays outside the band to the end and reads 40 or 50 us.
foreach s 0 1
  alterparam static = $s
  reset
  tran 20n 50u
  let icore = @n.xdut.xn1.nsg13_hv_nmos[ids]
  let last = length(time) - 1
  let release = 10e-6*(1 - $s)
  let outside = abs(icore - $expected) gt 0.01*$expected
  let settle = (vecmax(time*outside) - release)*1e6
  if settle lt 0
    let settle = 0
  end
  let ratio = icore[last]/$expected

  * start-up currents against the running core
  let injected = abs(@n.xdut.xst.nsg13_hv_nmos[ids][last])/icore[last]
  let standing = abs(@n.xdut.xsp.nsg13_hv_pmos[ids][last])/icore[last]

  if $s eq 0
    echo "settle_ramp_us = $&settle"
    echo "core_ratio_ramp = $&ratio"
    echo "startup_fraction_ramp = $&injected"
  else
    echo "settle_static_us = $&settle"
    echo "core_ratio_static = $&ratio"
    echo "startup_fraction_static = $&injected"
    echo "startup_standing_fraction = $&standing"
  end
  echo "settle_us = $&settle"
end
.endc
.end
