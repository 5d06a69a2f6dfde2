channel settling after a change of the range pin
.param fb_hz={fs_mhz*1e6/2.4545}
.param range_bit={fs_mhz > 20 ? 1 : 0}
.include benches/channel_fixture.inc

.options klu

* every run changes the range both ways, so fs_mhz only picks the range that the run starts in.
.csparam first_range={range_bit}

* 0.3 V differential dc input, which the channel passes at unity gain in both ranges
vsp sp 0 1.9
vsn sn 0 1.6
rsp sp inp 1k
rsn sn inn 1k

.options method=gear reltol=1e-4
.control
set first = "$&first_range"
let supply = supply_v
set supply = "$&supply"

* settled output in each range
* a failed op leaves the previous plot current, so every plot is destroyed before the next op
* and a level still at its sentinel stops the run.
foreach target 0 1
  alterparam range_bit = $target
  reset
  let level = 1e9
  let common = 1e9
  op
  let level = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  if abs(level) > 1e8
    echo "error: no operating point at range $target"
    quit 1
  end
  if abs(abs(level) - 0.3) > 0.15
    echo "error: the channel does not pass the input at range $target ($&level V)"
    quit 1
  end
  if $target = 0
    set level_0 = "$&level"
    set common_0 = "$&common"
  else
    set level_1 = "$&level"
    set common_1 = "$&common"
  end
  destroy all
end

* range change at 2 us and back at 27 us, 2 ns edges
* code 6 is held at every corner rather than searched, because every step of a search costs an
* operating point of the channel. The settling depends on the code: a slow part trims to code 14
* and settles more slowly than this run measures.
alterparam range_bit = $first
reset
let start = $supply*$first
let other = $supply*(1 - $first)
set start = "$&start"
set other = "$&other"
alter @vrange[pwl] = [ 0 $start 2u $start 2.002u $other 27u $other 27.002u $start ]
save v(outp) v(outn)
let end_time = 0
tran 20n 52u
let end_time = time[length(time) - 1]
if end_time < 51.9u
  echo "error: the transient stopped at $&end_time s"
  quit 1
end

* settling into each range, over the 25 us that follow its step
* an output that never settles stays outside its band to the end and reads about 25 us.
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
compose final_level values $level_0 $level_1
compose final_common values $common_0 $common_1
foreach target 1 0
  let step = 2u + 25u*($target eq $first)
  let window = (time ge step) * (time lt step + 25u)
  let outside_level = abs(differential - final_level[$target]) gt 0.01*abs(final_level[$target])
  let outside_common = abs(common - final_common[$target]) gt 10m
  let outside = window * ((outside_level + outside_common) gt 0)
  let settle = (vecmax(time*outside) - step)*1e6
  if settle < 0
    let settle = 0
  end
  if $target = 1
    set settle_up = "$&settle"
    echo "settle_up_us = $settle_up"
  else
    set settle_down = "$&settle"
    echo "settle_down_us = $settle_down"
  end
end

if $settle_up > $settle_down
  echo "settle_us = $settle_up"
else
  echo "settle_us = $settle_down"
end
.endc
.end
