* bias block bench: lines and core current after a supply ramp
.param code=6 rng=0

vdd vdd 0 pwl(0 0 10u {vdd})
vt0 trim0 0 {vdd*(code%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vr range 0 {vdd*rng}

xdut trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd 0 bias

.options method=gear reltol=1e-4
.save v(tail) v(pcas) v(ncas) v(bias) v(vcm) i(vdd) @n.xdut.xn1.nsg13_hv_nmos[ids] @n.xdut.xst.nsg13_hv_nmos[ids]

.control
* the self-biased core is read at the end of a transient, never from an op
foreach c 0 15 6
  alterparam code = $c
  alterparam rng = 0
  reset
  tran 50n 30u
  let last = length(time) - 1
  let core = @n.xdut.xn1.nsg13_hv_nmos[ids][last]
  let x = core*1e6
  echo "core_ua_code$c = $&x"
end

let x = -i(vdd)[last]*1e6
echo "supply_ua = $&x"
let x = v(tail)[last]
echo "tail_v = $&x"
let x = v(ncas)[last]
echo "ncas_v = $&x"
let x = v(pcas)[last]
echo "pcas_v = $&x"
let x = v(vcm)[last]
echo "vcm_v = $&x"
let x = v(bias)[last]
echo "bias_v_range0 = $&x"
let x = @n.xdut.xst.nsg13_hv_nmos[ids][last]/core
echo "startup_fraction = $&x"

alterparam rng = 1
reset
tran 50n 30u
let last = length(time) - 1
let x = v(bias)[last]
echo "bias_v_range1 = $&x"
.endc
.end
