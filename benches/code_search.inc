* calibrated code, searched inside the deck's own transient
* the period is linear in C1 and so in the code: codes 0 and 31 give the line, and the interpolated
* code and its nearer neighbour decide; the code whose period lies nearest 1 us is kept, as the
* calibration logic keeps the count nearest 256
* the deck starts at code 0, saves v(fout), v(vddl) and the rail of its code sources, and sets
*   search_bits    the code's bit sources, less the bit's index
*   search_inverse the complements of those sources, where it has them
*   search_rail    the saved vector whose last value is a set bit's level
*   run_step, run_stop, run_max   its transient
* the run is left paused at the chosen code for the deck to resume
* each trial gives its code 1 us to settle, then times three whole periods

* code 0 from the start, code 31, then the interpolated code and its neighbour
set search_best_error = 1
set search_best_code = 0
set search_code = 0
set search_from = 5u
set search_trials = ( 31 )
set search_pass = 1
stop when time > 10u
tran $run_step $run_stop 0 $run_max

while $search_pass > 0
  let search_level = 0.5 * v(vddl)[length(v(vddl)) - 1]
  meas tran search_first when v(fout)=$&search_level rise=1 td=$search_from
  meas tran search_last when v(fout)=$&search_level rise=4 td=$search_from
  let search_period = (search_last - search_first) / 3
  set search_period_$search_code = $&search_period
  let search_error = abs(search_period - 1e-6)
  if search_error < $search_best_error
    set search_best_error = $&search_error
    set search_best_code = $search_code
  end

  * the line through codes 0 and 31 picks the last two trials
  if $search_code = 31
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

  * next trial, or the best code
  set search_pass = 0
  set search_next = $search_best_code
  foreach trial $search_trials
    if $search_pass = 0
      set search_pass = 1
      set search_next = $trial
    end
  end
  if $search_pass > 0
    set search_rest = ( )
    foreach trial $search_trials
      if $trial <> $search_next
        set search_rest = ( $search_rest $trial )
      end
    end
    set search_trials = ( $search_rest )
  end

  let search_high = v($search_rail)[length(v($search_rail)) - 1]
  foreach bit 0 1 2 3 4
    let search_bit = floor($search_next / 2^$bit) - 2 * floor($search_next / 2^($bit + 1))
    let search_value = search_high * search_bit
    alter {$search_bits}$bit dc = $&search_value
    if $?search_inverse
      let search_value = search_high * (1 - search_bit)
      alter {$search_inverse}$bit dc = $&search_value
    end
  end

  * code 31 runs slowest, near 1.75 times code 0's period; the others near 1 us
  if $search_pass > 0
    let search_now = time[length(time) - 1]
    let search_start = search_now + 1e-6
    let search_span = 4.4e-6
    if $search_next = 31
      let search_span = 4.4 * 1.75 * search_period
    end
    let search_end = search_start + search_span
    set search_from = $&search_start
    set search_code = $search_next
    delete all
    stop when time > $&search_end
    resume
  end
end

delete all
echo "trim_code = $search_best_code"
