* trim code search, included in the .control block of every channel bench
* needs .csparam trim_fb (band edge, Hz), trim_target (dB) and supply_v, the code's bits on the
* sources vtrim0 to vtrim3 at supply_v or 0 V, .param code behind them, the channel output on
* outp/outn, and the input sources' ac magnitudes set; leaves the circuit at the chosen code

* The bracket [trim_low, trim_high] holds the highest code found below the target and the lowest
* found at or above it, -1 and 16 while none is. Each step tries the code that the gains found
* so far point to, since every step costs an operating point of the whole channel. The first
* jump from the middle uses the nominal 1.15 dB a code, and so does any later one whose measured
* slope is not positive: the channel's gain barely moves at the carry from code 7 to 8.
set trim_nominal_db = 1.15
set trim_low = -1
set trim_high = 16
set trim_code = 7
set trim_step = 0
set trim_searching = 1
let trim_f1 = trim_fb / 10
let trim_f3 = 2.9 * trim_fb
set trim_f1 = "$&trim_f1"
set trim_f3 = "$&trim_f3"
set trim_fb = "$&trim_fb"
set trim_target = "$&trim_target"

while $trim_searching = 1
  if $trim_step > 15
    echo "error: trim search found no bracket after $trim_step steps"
    quit 1
  end

  * the code goes to the sources by alter, not alterparam and reset: a reset parses the
  * extracted channel again, about 5 s each time
  foreach trim_bit 0 1 2 3
    let trim_level = supply_v * (floor($trim_code / 2^$trim_bit) - 2 * floor($trim_code / 2^($trim_bit + 1)))
    set trim_level = "$&trim_level"
    alter vtrim$trim_bit dc = $trim_level
  end

  * three points put the middle one exactly at 1.5 fb
  * a failed operating point leaves no output vector and the old gain in place, so the gain
  * is set to a sentinel first and checked after the run
  let trim_gain = 1e9
  ac lin 3 $trim_f1 $trim_f3
  let trim_out = v(outp) - v(outn)
  let trim_gain = vdb(trim_out)[1] - vdb(trim_out)[0]
  if trim_gain > 1e8
    echo "error: trim search ac run failed at code $trim_code"
    quit 1
  end
  set trim_gain = "$&trim_gain"
  echo "trim step $trim_step code $trim_code gain $trim_gain dB"
  destroy all

  if $trim_step = 0
    set trim_slope = $trim_nominal_db
    set trim_bottom_code = $trim_code
    set trim_bottom_gain = $trim_gain
    set trim_top_code = $trim_code
    set trim_top_gain = $trim_gain
  else
    let trim_slope = ($trim_gain - $trim_gain_last) / ($trim_code - $trim_code_last)
    if trim_slope <= 0
      let trim_slope = $trim_nominal_db
    end
    set trim_slope = "$&trim_slope"
  end
  if $trim_code < $trim_bottom_code
    set trim_bottom_code = $trim_code
    set trim_bottom_gain = $trim_gain
  end
  if $trim_code > $trim_top_code
    set trim_top_code = $trim_code
    set trim_top_gain = $trim_gain
  end
  set trim_code_last = $trim_code
  set trim_gain_last = $trim_gain

  if $trim_gain < $trim_target
    set trim_low = $trim_code
    set trim_gain_low = $trim_gain
  else
    set trim_high = $trim_code
    set trim_gain_high = $trim_gain
  end
  let trim_step = $trim_step + 1
  set trim_step = "$&trim_step"

  * next code, or the end of the search at adjacent codes or at an end of the span
  let trim_width = $trim_high - $trim_low
  if trim_width < 2
    set trim_searching = 0
  end
  if $trim_low = 15
    set trim_searching = 0
  end
  if $trim_high = 0
    set trim_searching = 0
  end
  if $trim_searching = 1
    if $trim_low < 0
      let trim_next = $trim_high - ($trim_gain_high - $trim_target) / $trim_slope
    else
      if $trim_high > 15
        let trim_next = $trim_low + ($trim_target - $trim_gain_low) / $trim_slope
      else
        let trim_next = $trim_low + ($trim_target - $trim_gain_low) / ($trim_gain_high - $trim_gain_low) * ($trim_high - $trim_low)
      end
    end
    let trim_next = floor(trim_next + 0.5)
    if trim_next < $trim_low + 1
      let trim_next = $trim_low + 1
    end
    if trim_next > $trim_high - 1
      let trim_next = $trim_high - 1
    end
    set trim_code = "$&trim_next"
  end
end

* equal gains at the two ends of the codes tried mean the code does not reach the circuit
if $trim_top_gain <= $trim_bottom_gain
  echo "error: trim gain does not rise with the code ($trim_bottom_gain dB at code $trim_bottom_code, $trim_top_gain dB at code $trim_top_code)"
  quit 1
end

* nearer end of the final bracket
if $trim_low < 0
  set trim_code = $trim_high
else
  if $trim_high > 15
    set trim_code = $trim_low
  else
    let trim_error_low = abs($trim_gain_low - $trim_target)
    let trim_error_high = abs($trim_gain_high - $trim_target)
    if trim_error_low <= trim_error_high
      set trim_code = $trim_low
    else
      set trim_code = $trim_high
    end
  end
end
foreach trim_bit 0 1 2 3
  let trim_level = supply_v * (floor($trim_code / 2^$trim_bit) - 2 * floor($trim_code / 2^($trim_bit + 1)))
  set trim_level = "$&trim_level"
  alter vtrim$trim_bit dc = $trim_level
end
* alterparam keeps the code for a bench that resets later
alterparam code = $trim_code
echo "trim_code = $trim_code"
