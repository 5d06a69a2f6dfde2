* loop gain of each broken loop by double injection, included in a .control block
* needs the lists loop_names and loop_paths, where path.vstab_NAME is a 0 V source in series at
* the break (plus on the cells' side, the net path.stab_NAME) and path.istab_NAME a current source
* into that side, both at 0 ac; prints phase_margin_NAME_deg and unity_gain_NAME_mhz. Every
* downward unity crossing is judged and the worst one printed. The phase is unwrapped from the
* lowest frequency and not reduced modulo 360 degrees, so a crossing beyond -540 degrees reads
* as a negative margin.

* the loop counter is a string variable, since the destroy at the end of each loop removes
* every vector of the current plot
set loop_failed = 0
set loopcount = 0
foreach loop_name $loop_names
  let loopnext = $loopcount + 1
  set loopcount = "$&loopnext"
  set loop_path = $loop_paths[$loopcount]

* voltage injection, then current injection, each alone
  alter @v.{$loop_path}.vstab_{$loop_name}[acmag] = 1
  ac dec 20 1k 2g
  set loop_voltage_plot = $curplot
  let loop_vx = v({$loop_path}.stab_{$loop_name})
  let loop_ix = i(v.{$loop_path}.vstab_{$loop_name})
  alter @v.{$loop_path}.vstab_{$loop_name}[acmag] = 0
  alter @i.{$loop_path}.istab_{$loop_name}[acmag] = 1
  ac dec 20 1k 2g
  alter @i.{$loop_path}.istab_{$loop_name}[acmag] = 0

* t = -1/(1 - 1/d), d = 2(iv vc - vv ic) + vv + ic: v and i are the cells' side voltage and the
* current through the series source, in the voltage run (vv, iv) and the current run (vc, ic);
* t is positive at dc for negative feedback
  let vv = {$loop_voltage_plot}.loop_vx
  let iv = {$loop_voltage_plot}.loop_ix
  let vc = v({$loop_path}.stab_{$loop_name})
  let ic = i(v.{$loop_path}.vstab_{$loop_name})
  let d = 2*(iv*vc - vv*ic) + vv + ic
  let t = -1/(1 - 1/d)
  let f = frequency
  let npts = length(f)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)

  let tdc = real(t[0])
  if tdc < 1
    echo "error: loop $loop_name has a low-frequency loop gain of $&tdc, not a negative feedback above one"
    set loop_failed = 1
  end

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
    echo "error: loop $loop_name never crosses unity loop gain"
    set loop_failed = 1
  else
    let ugfm = real(ugf)/1e6
    echo "phase_margin_{$loop_name}_deg = $&pm"
    echo "unity_gain_{$loop_name}_mhz = $&ugfm"
  end
  destroy all
end

if $loop_failed > 0
  echo "error: a loop has no phase margin or is not a negative feedback"
  quit 1
end
