* transconductor block bench: short-circuit output current at the bias common-mode level
.include benches/cell_fixture.inc

.options method=gear reltol=1e-4

* capacitance reference for the channel's trim code
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w=20u l=20u

.control
set pi = 3.14159265358979

* gm*rs/2 from the pair gm at balance and rs from a 50 mV offset
foreach c 0 6 15
  alterparam code = $c
  alterparam rng = 0
  alterparam vofs = 0
  reset
  op
  let x = @n.xdut.xma1.nsg13_hv_nmos[gm]
  set gm0 = $&x
  let x = @n.xdut.xma1.nsg13_hv_nmos[ids]*1e6
  set id0 = $&x
  alterparam vofs = 0.05
  reset
  op
  let ir1 = @n.xdut.xma1.nsg13_hv_nmos[ids] - @n.xdut.xta1.nsg13_hv_nmos[ids]
  let ir2 = @n.xdut.xta2.nsg13_hv_nmos[ids] - @n.xdut.xma2.nsg13_hv_nmos[ids]
  let rs = (v(xdut.sa1) - v(xdut.sa2))/((ir1 + ir2)/2)
  let gmrs = $gm0*rs/2
  echo "gmrs_code$c = $&gmrs"
  echo "tail_ua_code$c = $id0"

  * hd3 at 0.5 V peak differential against the supply current that the code sets
  alterparam vofs = 0
  reset
  op
  let x = -i(vddc)*1e6
  echo "supply_ua_code$c = $&x"
  .include benches/hd3.ctl
  echo "hd3_db_code$c = $&hd3"
end
alterparam vofs = 0

foreach r 0 1
  alterparam rng = $r
  let x = 100e-6*(1 + $r)
  set target = $&x

  * bisection on the code for g nearest nominal
  set lo = 0
  set hi = 15
  alterparam code = 0
  reset
  ac lin 1 100k 100k
  let x = 2*real(i(vop))
  set glo = $&x
  alterparam code = 15
  reset
  ac lin 1 100k 100k
  let x = 2*real(i(vop))
  set ghi = $&x
  repeat 4
    let x = floor(($lo + $hi)/2)
    set mid = $&x
    if $hi - $lo > 1
      alterparam code = $mid
      reset
      ac lin 1 100k 100k
      let x = 2*real(i(vop))
      if x < $target
        set lo = $mid
        set glo = $&x
      else
        set hi = $mid
        set ghi = $&x
      end
    end
  end
  if abs($ghi - $target) < abs($glo - $target)
    set code = $hi
  else
    set code = $lo
  end
  echo "trim_code_range$r = $code"

  * operating point at that code
  alterparam code = $code
  reset
  op
  let x = -i(vddc)*1e6
  set supply = $&x
  let x = @n.xdut.xma1.nsg13_hv_nmos[ids]
  set ipair = $&x
  let x = @n.xdut.xba1.nsg13_hv_nmos[ids]
  set ifold = $&x
  let x = v(cmc)
  set vcmc = $&x
  let x = v(temperature)
  set celsius = $&x

  * g, input capacitance and excess phase at 10 MHz
  .include benches/cell_g.ctl
  let perus = $supply/gus
  let side = g*0.25/(1 + $r)
  let mp = $ipair/side
  let mf = $ifold/side
  echo "supply_ua_range$r = $supply"
  echo "supply_ua_per_us_range$r = $&perus"
  echo "margin_pair_range$r = $&mp"
  echo "margin_fold_range$r = $&mf"
  echo "cmc_v_range$r = $vcmc"

  * noise factor at that code, 100 kHz to fb in 100 kHz steps
  * half the differential density is taken per side, because the two sides' noise is uncorrelated
  set gval = $&g
  let x = 5.5e6*(1 + $r)
  set band = $&x
  let x = x/100e3
  set points = $&x
  noise v(sense) vinp lin $points 100k $band
  let density = onoise_total^2/($band - 100e3)/2
  let factor = density/(4*1.380649e-23*($celsius + 273.15)*$gval)
  echo "noise_factor_range$r = $&factor"
  echo "noise_temp_c_range$r = $celsius"

  * output conductance and capacitance per side
  .include benches/cell_gout.ctl

  * hd3 at 0.5 V peak differential
  .include benches/hd3.ctl
  echo "hd3_db_range$r = $&hd3"

  .include benches/cell_headroom.ctl
end
.endc
.end
