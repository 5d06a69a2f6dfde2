* trim steps of one cell: G at 100 kHz for every code in both ranges
.include benches/cell_fixture.inc

.options method=gear reltol=1e-4

.control

* each step against the lower code's G, worst over both ranges
foreach r 0 1
  alterparam rng = $r
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $c
    reset
    ac lin 1 100k 100k
    let g = 2*real(i(vop))
    if g <= 0
      echo "error: G is $&g S at code $c in range $r"
      quit 1
    end
    if $c > 0
      let step = 100*(g - $previous)/$previous
      if $r = 0
        if $c = 1
          set smallest = "$&step"
          set largest = "$&step"
        end
      end
      if step < $smallest
        set smallest = "$&step"
      end
      if step > $largest
        set largest = "$&step"
      end
    end
    set previous = "$&g"
  end
end
echo "trim_step_min_pct = $smallest"
echo "trim_step_max_pct = $largest"
.endc
.end
