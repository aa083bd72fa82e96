* INPUTS
* The bench that includes these lines after its transient sets the vector
* settle_wave, the window settle_from and settle_to in seconds, the vector
* settle_scale (1e9 for ns) and the variable settle_figure.

* WINDOW
if (settle_from lt time[0]) | (settle_to le settle_from) | (settle_to gt vecmax(time))
  echo "Error: $settle_figure window from $&settle_from to $&settle_to s is not a window inside the run"
end
let settle_index = vector(length(time))
let settle_end = vecmax(settle_index * (time le settle_to))
let settle_final = settle_wave[settle_end]
let settle_band = 0.005 * abs(settle_final)
let settle_error = settle_wave - settle_final
let settle_out = (time ge settle_from) * (time le settle_to) * (abs(settle_error) gt settle_band)

* LAST EXIT
* The figure is the last time the wave is outside a 0.5 % band around its value
* at settle_to, counted from settle_from. The band edge lies between the last
* sample outside and the next one.
let settle_time = 0
if vecmax(settle_out) gt 0
  let settle_last = vecmax(settle_index * settle_out)
  let settle_edge = settle_final + settle_band * (2 * (settle_error[settle_last] gt 0) - 1)
  let settle_share = (settle_wave[settle_last] - settle_edge) / (settle_wave[settle_last] - settle_wave[settle_last + 1])
  let settle_time = time[settle_last] + settle_share * (time[settle_last + 1] - time[settle_last]) - settle_from
end

* FIGURE
* A final value outside the vout row's 1.755 to 1.845 V prints no figure, so
* that a reference that never starts or collapses under load fails its row
* rather than settle in a band of its own.
let settle_inside = (settle_final ge 1.755) & (settle_final le 1.845)
if settle_inside eq 0
  echo "$settle_figure void, final vout $&settle_final V is outside 1.755 to 1.845 V"
else
  let $settle_figure = settle_time * settle_scale
  print $settle_figure
end
