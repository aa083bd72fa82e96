* INPUTS
* The bench sets guard_failures to 0 once, and before each analysis runs
* setplot const and sets guard_count to 0 there. After the analysis it sets
* guard_count to the length of a vector of that analysis, so that an analysis
* that made no vector leaves 0. It then sets guard_wave, guard_points (the count
* it asked for, or 0 for a transient), guard_bend (the bound on the second
* difference of three neighbours, in the wave's unit, or 0 for none), guard_end
* (the last value of the scale vector guard_scale that it asked for, or 0 for
* none) and the variable guard_name, and includes these lines. Figures are
* printed only while guard_failures stays 0. A bench that reads each level of
* a stepped transient twice also sets the variable guard_settle, guard_early
* (the levels read earlier in each step) and guard_drift (the bound on their
* change).

* COUNT
let guard_fault = 0
if guard_points gt 0
  if guard_count ne guard_points
    echo "Error: guard $guard_name holds $&guard_count points, not $&guard_points"
    let guard_fault = 1
  end
else
  if guard_count lt 2
    echo "Error: guard $guard_name holds $&guard_count points"
    let guard_fault = 1
  end
end

* BEND
* A point off the curve of its neighbours shows as a second difference far
* above a smooth curve's, while a steep straight curve has none.
if (guard_fault eq 0) & (guard_bend gt 0) & (guard_count ge 3)
  let guard_last = guard_count - 1
  let guard_second = abs(guard_wave[0,guard_last - 2] - 2 * guard_wave[1,guard_last - 1] + guard_wave[2,guard_last])
  let guard_worst = vecmax(guard_second)
  if guard_worst gt guard_bend
    echo "Error: guard $guard_name bends by $&guard_worst between neighbours, past $&guard_bend"
    let guard_fault = 1
  end
end

* END
* The scale's last value must reach the end asked for, to a part in 1e6. echo
* prints six digits, so the shortfall is given in ppm.
if (guard_fault eq 0) & (guard_end gt 0)
  let guard_reached = guard_scale[guard_count - 1]
  if guard_reached lt guard_end * (1 - 1e-6)
    let guard_short = 1e6 * (1 - guard_reached / guard_end)
    echo "Error: guard $guard_name ends at $&guard_reached, $&guard_short ppm short of $&guard_end"
    let guard_fault = 1
  end
end

* SETTLE
if $?guard_settle
  if guard_fault eq 0
    let guard_moved = vecmax(abs(guard_wave - guard_early))
    if guard_moved gt guard_drift
      echo "Error: guard $guard_name moves by $&guard_moved within a step, past $&guard_drift"
      let guard_fault = 1
    end
  end
  unset guard_settle
end

let guard_failures = guard_failures + guard_fault
