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
  ac lin 3 100k 10meg
  let g = 2*real(i(vop)[0])
  if g <= 0
    echo "error: no transconductance in range $r"
    quit 1
  end
  let gus = g*1e6
  let cin = -imag(i(vinp)[1])/(2*$pi*5.05e6*0.5)*1e15
  let ph = -cph(i(vop)[2])
  let fp = 10/tan(ph)
  echo "g_us_range$r = $&gus"
  echo "cin_ff_range$r = $&cin"
  echo "pole_mhz_range$r = $&fp"

  * output conductance and capacitance per side, outputs driven differentially
  alter vinp ac = 0
  alter vinn ac = 0
  alter vop ac = 0.5
  alter von ac = -0.5
  ac lin 3 100k 10meg
  let gout = -real(i(vop)[0])/0.5*1e6
  let cout = -imag(i(vop)[2])/(2*$pi*10e6*0.5)*1e15
  echo "gout_us_range$r = $&gout"
  echo "cout_ff_range$r = $&cout"
  alter vinp ac = 0.5
  alter vinn ac = -0.5
  alter vop ac = 0
  alter von ac = 0

  * density of the differential output current i(vop) - i(von), inputs shorted to vcm
  * KLU breaks .noise, so the deck keeps the default sparse solver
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
