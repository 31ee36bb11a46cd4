* calibrated code
* the period is linear in C1 and so in the code: runs at codes 0 and 31 give the line, and the
* interpolated code and its nearer neighbour decide; the code whose period lies nearest 1 us is kept,
* as the calibration logic keeps the count nearest 256
* results live in shell variables, because each tran makes a new current plot
save v(fout) v(vddl)
set search_best_error = 1
set search_best_code = 0
set search_trials = ( 0 31 )
set search_pass = 1
while $search_pass < 3
  foreach trial $search_trials
    alterparam code = $trial
    reset
    tran 5n 12.5u 0 10n
    let search_level = 0.5 * vecmax(v(vddl))
    meas tran search_first when v(fout)=$&search_level rise=1 td=5u
    meas tran search_last when v(fout)=$&search_level rise=4 td=5u
    let search_period = (search_last - search_first) / 3
    set search_period_$trial = $&search_period
    let search_error = abs(search_period - 1e-6)
    if search_error < $search_best_error
      set search_best_error = $&search_error
      set search_best_code = $trial
    end
  end

  if $search_pass = 1
    let search_slope = ($search_period_31 - $search_period_0) / 31
    let search_ideal = (1e-6 - $search_period_0) / search_slope
    let search_nearest = floor(search_ideal + 0.5)
    let search_neighbour = search_nearest + 1
    if search_ideal < search_nearest
      let search_neighbour = search_nearest - 1
    end
    echo "search_ideal_code = $&search_ideal"
    set search_trials = ( )
    if search_nearest > 0 & search_nearest < 31
      set search_trials = ( $search_trials $&search_nearest )
    end
    if search_neighbour > 0 & search_neighbour < 31
      set search_trials = ( $search_trials $&search_neighbour )
    end
  end
  let search_next = $search_pass + 1
  set search_pass = $&search_next
end

echo "trim_code = $search_best_code"
alterparam code = $search_best_code
reset
