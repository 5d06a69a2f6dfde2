* included at the end of each range of the transconductor bench: the code that the channel trims
* to at this corner, then every current source's and cascode's margin above saturation there
* with the outputs held at vcm +-0.25 V, the output peak at 1 Vpp

* the channel trims G/C, so its code holds G at nominal times the cmim's own corner factor; the
* 20u square's typical value is 603.2 fF (1.5 fF/um2 and 40 aF/um)
ac lin 1 1meg 1meg
let cref = -imag(i(vcref))/(2*$pi*1e6)
let cratio = cref/603.2e-15
let gaim = $target*cratio
set gaim = "$&gaim"
echo "cap_factor_range$r = $&cratio"
set best = 0
set berr = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac lin 1 100k 100k
  let x = abs(2*real(i(vop)) - $gaim)
  if x < $berr
    set berr = "$&x"
    set best = $c
  end
end
echo "trim_code_channel_range$r = $best"

* that code and the next, since the channel's own search can land one code apart
set top = 9
set pcascode = 9
set ncascode = 9
set foldsink = 9
set tailsink = 9
let nextcode = min($best + 1, 15)
set nextcode = "$&nextcode"
* half b is parked in range 0
if $r = 0
  set halves = ( a )
else
  set halves = ( a b )
end
foreach c $best $nextcode
  foreach v 0.25 -0.25
    alterparam code = $c
    alterparam vout = $v
    reset
    op
    foreach half $halves
      foreach side 1 2
        let x = min($top, @n.xdut.xp{$half}{$side}.nsg13_hv_pmos[vsat])
        set top = "$&x"
        let x = min($pcascode, @n.xdut.xk{$half}{$side}.nsg13_hv_pmos[vsat])
        set pcascode = "$&x"
        let x = min($ncascode, @n.xdut.xc{$half}{$side}.nsg13_hv_nmos[vsat])
        set ncascode = "$&x"
        let x = min($foldsink, @n.xdut.xb{$half}{$side}.nsg13_hv_nmos[vsat])
        set foldsink = "$&x"
        let x = min($tailsink, @n.xdut.xt{$half}{$side}.nsg13_hv_nmos[vsat])
        set tailsink = "$&x"
      end
    end
  end
end
alterparam vout = 0
alterparam code = $code
reset

let top = $top*1e3
let pcascode = $pcascode*1e3
let ncascode = $ncascode*1e3
let foldsink = $foldsink*1e3
let tailsink = $tailsink*1e3
echo "margin_top_mv_range$r = $&top"
echo "margin_pcas_mv_range$r = $&pcascode"
echo "margin_ncas_mv_range$r = $&ncascode"
echo "margin_fold_sink_mv_range$r = $&foldsink"
echo "margin_tail_sink_mv_range$r = $&tailsink"
let worst = min(min(min(top, pcascode), min(ncascode, foldsink)), tailsink)
echo "saturation_margin_mv = $&worst"
