* cmfb block: offset, common-mode gain, sensing linearity, input capacitance, supply current
.param rng=0

vdd vdd 0 {vdd}
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 0
vrange range 0 {vdd*rng}
xb trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd 0 bias

* closed loop with one cell, reference from the bias block; the cell has its own supply,
* so its current shows the range switch acting
vddg vddg 0 {vdd}
xg vcm vcm op on cmc tail pcas ncas trim0 trim1 trim2 trim3 range vddg 0 transconductor k=1
cop op 0 1p
con on 0 1p
xf op on vcm cmc bias vdd 0 cmfb k=1

* closed loop with the reference swept
vref ref 0 1.75
xg2 ref ref op2 on2 cmc2 tail pcas ncas trim0 trim1 trim2 trim3 range vdd 0 transconductor k=1
cop2 op2 0 1p
con2 on2 0 1p
xf2 op2 on2 ref cmc2 bias vdd 0 cmfb k=1

* open loop: common-mode and differential input around 1.75 V
vmid mid 0 1.75
vddc vddc 0 {vdd}
vic ic mid 0
xfc ic ic mid cmcc bias vddc 0 cmfb k=1
vid ip mid 0
bid in mid v=-v(ip,mid)
xfd ip in mid cmcd bias vdd 0 cmfb k=1

* differential drive at k = 1 and k = 2 for the capacitance each side adds to its node
vap ap mid dc 0 ac 0.5
van an mid dc 0 ac 0.5 180
xfa1 ap an mid cmca1 bias vdd 0 cmfb k=1
vbp bp mid dc 0 ac 0.5
vbn bn mid dc 0 ac 0.5 180
xfa2 bp bn mid cmca2 bias vdd 0 cmfb k=2

.options method=gear reltol=1e-4
.control
foreach r 0 1
  alterparam rng=$r
  reset
  op
  let vref0 = v(vcm)
  if vref0 < 1
    echo "error: the bias core is not running (vcm = $&vref0 V)"
    quit 1
  end
  let offset = 1000*((v(op) + v(on))/2 - v(vcm))
  let iddc = -1e6*i(vddc)
  let icell = -1e6*i(vddg)
  echo "offset_range{$r}_mv = $&offset"
  echo "supply_range{$r}_ua = $&iddc"
  echo "cell_supply_range{$r}_ua = $&icell"
  echo "vcm_range{$r}_v = $&vref0"

* output common-mode error against the reference
  dc vref 1.55 1.95 0.1
  let err = 1000*((v(op2) + v(on2))/2 - v(ref))
  let elo = err[0]
  let ehi = err[4]
  echo "offset_vcm_1p55_range{$r}_mv = $&elo"
  echo "offset_vcm_1p95_range{$r}_mv = $&ehi"

* common-mode gain from the sensed pair to cmc
  dc vic -0.05 0.05 0.01
  let gcm = (v(cmcc)[6] - v(cmcc)[4])/0.02
  echo "cm_gain_range{$r} = $&gcm"
  set gain = "$&gcm"

* differential input, 0.3 V per side, as an equivalent common-mode error
  dc vid -0.3 0.3 0.05
  let shift = v(cmcd) - v(cmcd)[6]
  let worst = 1000*vecmax(abs(shift))/abs($gain)
  echo "sense_error_range{$r}_mv = $&worst"
  if $r = 0
    set sense_worst = "$&worst"
  else
    if worst > $sense_worst
      set sense_worst = "$&worst"
    end
  end

* capacitance per side at 10 MHz, split into a part per unit k and a fixed part
  ac lin 1 10meg 10meg
  let c1 = 1e15*imag(-i(vap))/(2*pi*10e6*0.5)
  let c2 = 1e15*imag(-i(vbp))/(2*pi*10e6*0.5)
  let perk = real(c2 - c1)
  let fixed = real(c1) - perk
  echo "cin_ff_per_k_range{$r} = $&perk"
  echo "cin_ff_fixed_range{$r} = $&fixed"
end

* worse of the two ranges
echo "sense_error_mv = $sense_worst"
.endc
.end
