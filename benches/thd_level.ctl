* drive levelling for 1.00 Vpp differential out at 1 MHz, included in the .control block of the
* thd bench after its trim search
* needs .param drive (sine peak per side) on both input sources, their ac magnitudes set for 1 V
* differential and the output on outp/outn; leaves the last transient as the current plot
set level_target = 1
set level_tolerance = 0.005
set level_floor = 0.99

* small-signal gain at the tone
* a failed operating point leaves no ac plot, so the gain starts as a sentinel in the constants
destroy all
save v(outp) v(outn)
let level_gain = -1
ac lin 1 1meg 1meg
let level_gain = mag(v(outp) - v(outn))
if level_gain > 0
  set level_gain = "$&level_gain"
else
  echo "error: thd level ac run gave no gain at 1 MHz"
  quit 1
end
let level_drive = $level_target / (4 * $level_gain)
set level_drive = "$&level_drive"
echo "level ac gain $level_gain at 1 MHz"

set level_pass = 1
set level_running = 1
while $level_running = 1
  alterparam drive = $level_drive
  reset
  destroy all
  save v(outp) v(outn)

  * an aborted transient keeps the points it reached, so its end time is checked
  let level_stop = 0
  let level_vpp = -1
  tran 2n 5u 0 2n
  set level_plot = "$curplot"
  let level_stop = time[length(time) - 1]
  if level_stop < 4.999e-6
    echo "error: thd level transient at drive $level_drive V did not reach 5 us"
    quit 1
  end
  set level_stop = "$&level_stop"

  * fundamental over the last three whole cycles, end point left out
  let level_diff = v(outp) - v(outn)
  linearize level_diff
  set level_linear = "$curplot"
  let level_window = (time gt $level_stop - 3.001e-6) and (time lt $level_stop - 1e-9)
  let level_w = 2 * pi * 1e6
  let level_sin = 2 * mean(level_diff * sin(level_w * time) * level_window) / mean(level_window)
  let level_cos = 2 * mean(level_diff * cos(level_w * time) * level_window) / mean(level_window)
  let level_vpp = 2 * sqrt(level_sin^2 + level_cos^2)
  if level_vpp > 0
    set level_vpp = "$&level_vpp"
  else
    echo "error: thd level transient at drive $level_drive V gave no output"
    quit 1
  end
  setplot $level_plot
  destroy $level_linear
  echo "level pass $level_pass drive $level_drive V output $level_vpp Vpp"

  * one more transient at the drive scaled by the shortfall
  set level_running = 0
  let level_ratio = $level_target / $level_vpp
  if $level_pass = 1
    if abs($level_vpp / $level_target - 1) > $level_tolerance
      if abs(log(level_ratio)) > log(4)
        echo "error: thd level output $level_vpp Vpp lies beyond a factor of 4 from the ac gain's"
        quit 1
      end
      let level_drive = $level_drive * level_ratio
      set level_drive = "$&level_drive"
      set level_pass = 2
      set level_running = 1
    end
  end
end

echo "output_vpp = $level_vpp"
if $level_vpp < $level_floor
  echo "error: output_vpp $level_vpp is below $level_floor at drive $level_drive V"
  quit 1
end
