* included in the .control block of a bench on benches/cell_fixture.inc, range $r set and the
* cell at its operating point: g, input capacitance and excess phase at 10 MHz, outputs shorted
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
