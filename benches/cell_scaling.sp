* transconductor at several k: g per unit k and excess delay, for the design solve
.include benches/cell_fixture.inc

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
