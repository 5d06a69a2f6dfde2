* transconductor at the channel's trim code, for the model: G, parasitic pole, capacitances,
* output conductance, hd3 against amplitude and output noise density, in both ranges
.include benches/cell_fixture.inc

.options method=gear reltol=1e-4

.control
set pi = 3.14159265358979

foreach r 0 1
  alterparam rng = $r
  alterparam amp = 0.25
  reset
  op
  let x = v(temperature)
  set celsius = $&x

  * g, input capacitance and excess phase at 10 MHz
  .include benches/cell_g.ctl

  * output conductance and capacitance per side
  .include benches/cell_gout.ctl

  * density of the differential output current i(vop) - i(von), inputs shorted to vcm
  noise v(sense) vinp dec 5 1k 30meg
  setplot previous
  let density = onoise_spectrum^2
  let points = length(frequency)
  let i = 0
  while i < points
    let fm = frequency[i]/1e6
    let d = density[i]
    echo "noise range $r mhz $&fm a2_per_hz $&d"
    let i = i + 1
  end
  echo "noise_temp_c_range$r = $celsius"

  * hd3 at 0.125, 0.25 and 0.5 V peak differential
  foreach a 0.0625 0.125 0.25
    alterparam amp = $a
    reset
    .include benches/hd3.ctl
    let vpk = 2*$a
    echo "hd3 range $r vpk $&vpk db $&hd3"
  end
end
.endc
.end
