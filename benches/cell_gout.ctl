* included in the .control block of a bench on benches/cell_fixture.inc, range $r set: output
* conductance and capacitance per side with the outputs driven differentially and the inputs
* still, then the inputs' drive back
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
