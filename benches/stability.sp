* cmfb loop stability, tian double injection at cmc of each loop
.include spice/design.param
.param fs_mhz=27
.param rng={fs_mhz > 20 ? 1 : 0}
.param loop_index=1 av=1 ai=0

* one integrating node: the cells that drive it with their inputs at vcm, its cmfb, the
* node capacitor behind its lead resistor, and the cells that read it
.subckt cmloop trim0 trim1 trim2 trim3 range vdd vss
+ k=1 kfixed=0 kread=0 wnode=0 lnode=0 wnotch=0 cwire=0 ccontrol=0 cload=0 rload=0 av=0 ai=0
xb trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd vss bias

xg vcm vcm outp outn cmcx tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={k}
.if (kfixed > 0)
xgf vcm vcm outp outn cmcx tail pcas ncas trim0 trim1 trim2 trim3 vss vdd vss transconductor k={kfixed}
.endif
xf outp outn vcm cmcy bias vdd vss cmfb k={k+kfixed}

* probe: voltage injection in series, current injection into the cell side
vi cmcx cmcy dc 0 ac {av}
ii vss cmcx dc 0 ac {ai}

.if (wnode > 0)
xrp outp cp vss rppd w=4u l={lnode} b=0
xcp cp vss cap_cmim w={wnode} l={wnode}
xrn outn cn vss rppd w=4u l={lnode} b=0
xcn cn vss cap_cmim w={wnode} l={wnode}
.endif

* notch capacitor of the ladder, its far node taken as held by its own loop
.if (wnotch > 0)
xnp outp vss cap_cmim w={wnotch} l={wnotch}
xnn outn vss cap_cmim w={wnotch} l={wnotch}
.endif

.if (cload > 0)
clp outp vss {cload}
cln outn vss {cload}
rl outp outn {rload}
.endif

cwp outp vss {cwire}
cwn outn vss {cwire}

* wiring of the common-mode control net, on the cells' side of the probe
.if (ccontrol > 0)
cwc cmcx vss {ccontrol}
.endif

* readers load the node with their common-mode input capacitance; their own outputs
* sit on 1 pF per side under a cmfb of their own
.if (kread > 0)
xr outp outn rp rn cmcr tail pcas ncas trim0 trim1 trim2 trim3 range vdd vss transconductor k={kread}
crp rp vss 1p
crn rn vss 1p
xfr rp rn vcm cmcr bias vdd vss cmfb k={kread}
.endif
.ends cmloop

vdd vdd 0 {vdd}
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 0
vrange range 0 {vdd*rng}

* one loop per pass: with both injections or several loops in one netlist, the dc
* operating point at range 0 on the slow corner falls back to a transient one
.if (loop_index == 1)
xloop trim0 trim1 trim2 trim3 range vdd 0 cmloop k={k_in+k_t1+k_r1} kread={k_t1+k_w1}
+ wnode={c1_w} lnode={c1_rl} wnotch={c2_w} cwire=25f ccontrol=180f av={av} ai={ai}
.elseif (loop_index == 2)
xloop trim0 trim1 trim2 trim3 range vdd 0 cmloop k={k_w1+k_w3} kread={k_r1+k_r3}
+ wnode={cl_w} lnode={cl_rl} cwire=20f ccontrol=120f av={av} ai={ai}
.elseif (loop_index == 3)
xloop trim0 trim1 trim2 trim3 range vdd 0 cmloop k={k_r3+k_t3} kread={k_t3+k_w3+k_e5+k_ef+k_el}
+ wnode={c3_w} lnode={c3_rl} wnotch={c2_w} cwire={25e-15+wire_n3} ccontrol=120f av={av} ai={ai}
.elseif (loop_index == 4)
xloop trim0 trim1 trim2 trim3 range vdd 0 cmloop k={k_e1} kread={k_e4}
+ wnode={ce1_w} lnode={ce1_rl} cwire={wire_v1} ccontrol={wire_cmcv1} av={av} ai={ai}
.elseif (loop_index == 5)
xloop trim0 trim1 trim2 trim3 range vdd 0 cmloop k={k_e2+k_e4+k_e5} kread={k_e1+k_e3}
+ wnode={ce2_w} lnode={ce2_rl} cwire={wire_v2} ccontrol={wire_cmcv2} av={av} ai={ai}
.else
* output: the 2 pF per side and 100 kohm differential load, and the load slice at range 0
xloop trim0 trim1 trim2 trim3 range vdd 0 cmloop k={k_e3+k_ef+k_et} kfixed={k_el} kread={k_e2+k_et}
+ cwire={wire_out} ccontrol={wire_cmco} cload=2p rload=100k av={av} ai={ai}
.endif

.options method=gear reltol=1e-4
.control
set failed = 0
let index = 0
foreach name n1 nl n3 v1 v2 out
  let index = index + 1
  alterparam loop_index = $&index

* voltage injection (1), then current injection (0), each from its own operating point
  foreach voltage 1 0
    let current = 1 - $voltage
    alterparam av = $voltage
    alterparam ai = $&current
    reset
    op
    let cmerror = 1000*((v(xloop.outp) + v(xloop.outn))/2 - v(xloop.vcm))
    let cmc = v(xloop.cmcx)
    if abs(cmerror) > 100
      echo "error: loop $name has no valid operating point, its common mode is $&cmerror mV from vcm"
      set failed = 1
    end
    if $voltage = 1
      echo "cm_error_{$name}_mv = $&cmerror"
      echo "cmc_{$name}_v = $&cmc"
    end
    ac dec 20 100 3g
    if $voltage = 1
      set voltageplot = $curplot
      let vx = v(xloop.cmcx)
      let ix = i(v.xloop.vi)
    end
  end

* tian: t = -1/(1 - 1/d), d = 2(iv vc - vv ic) + vv + ic, where the v run injects 1 V in
* series and the c run 1 A into the cell side, v is the cell-side voltage and i the current
* through the series source; t is positive for negative feedback
  let vv = {$voltageplot}.vx
  let iv = {$voltageplot}.ix
  let vc = v(xloop.cmcx)
  let ic = i(v.xloop.vi)
  let d = 2*(iv*vc - vv*ic) + vv + ic
  let t = -1/(1 - 1/d)
  let f = frequency
  let npts = length(f)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)

  let tdc = real(t[0])
  if tdc < 1
    echo "error: loop $name has a dc loop gain of $&tdc, not a negative feedback above one"
    set failed = 1
  end

* every downward unity crossing is judged, the worst one is printed
  let pm = 1000
  let ugf = 0
  let found = 0
  let n = 0
  while n < npts - 1
    let a = tmag[n]
    let b = tmag[n+1]
    if a >= 1
      if b < 1
        let x = ln(a)/(ln(a) - ln(b))
        let fx = exp(ln(f[n]) + x*(ln(f[n+1]) - ln(f[n])))
        let px = 180 + tph[n] + x*(tph[n+1] - tph[n])
        let found = found + 1
        if px < pm
          let pm = px
          let ugf = fx
        end
      end
    end
    let n = n + 1
  end

  if found = 0
    echo "error: loop $name never crosses unity loop gain"
    set failed = 1
  else
    let ugfm = real(ugf)/1e6
    echo "phase_margin_deg = $&pm"
    echo "phase_margin_{$name}_deg = $&pm"
    echo "unity_gain_{$name}_mhz = $&ugfm"
  end
  destroy all
end

if $failed > 0
  echo "error: a loop has no valid operating point or phase margin"
  quit 1
end
.endc
.end
