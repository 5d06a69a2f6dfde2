* transconductor at several k: g per unit k and excess delay, for the design solve
.param code=6 rng=1 kc=1

vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vt0 trim0 0 {vdd*(code%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vr range 0 {vdd*rng}

xbias trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vddb 0 bias
ctail tail 0 6.1p
cpcas pcas 0 1.65p
cncas ncas 0 0.75p
.nodeset v(xbias.n1)=0.81 v(xbias.p1)=1.86 v(tail)=1.26 v(ncas)=1.53 v(pcas)=1.2 v(xbias.sx)=0

* common-mode servo as in the transconductor bench
bcm cmcs 0 v={vdd-1.6+2e5*(i(vop)+i(von))}
rcm cmcs cmc 10k
ccm cmc 0 1p

* inputs and outputs at the bias block's vcm, as in the channel
ecm cm 0 vcm 0 1
vop outp cm 0
von outn cm 0
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5

xdut inp inn outp outn cmc tail pcas ncas trim0 trim1 trim2 trim3 range vddc 0 transconductor k={kc}

.options method=gear reltol=1e-4

.control
set pi = 3.14159265358979

* the degeneration of a small cell is long rppd, whose capacitance at the sources bypasses it,
* so small cells lead where large ones lag; the solve reads g(f)/g(0) of each k at 5 to 40 MHz
* one line per k, range and frequency: "scaling range R k K mhz F g_per_k_us G h RE IM",
* and the phase at 10 MHz of each k in turn as a figure
set scales = ( 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8 1 1.4 2 )
set j = 0
foreach k $scales
  alterparam kc = $k
  foreach r 0 1
    alterparam rng = $r
    reset
    ac lin 9 0 40meg
    let g = 2*real(i(vop)[0])
    if g <= 0
      echo "error: no transconductance at k = $k, range $r"
      quit 1
    end
    let gk = g/$k*1e6
    let h = 2*i(vop)/g
    if $r = 1
      let x = 180/$pi*cph(h[2])
      echo "phase10_deg_scale$j = $&x"
    end
    foreach i 2 4 6 8
      let fm = frequency[$i]/1e6
      let hr = real(h[$i])
      let hi = imag(h[$i])
      echo "scaling range $r k $k mhz $&fm g_per_k_us $&gk h $&hr $&hi"
    end
  end
  let x = $j + 1
  set j = $&x
end
.endc
.end
