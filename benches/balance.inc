* slow-mode balance
* vd is held at its own value, where the meter reads the net current that charged C2, and, where the
* deck sets balance_second, then 15 mV higher; the mean at which the current vanishes lies on the line
* through the two
* the slow path's mirrors answer a step of the mean in about 40 us, and settle 45 to 50 us after done,
* so the deck sets balance_start, balance_first and balance_second (s) to give each hold that long; the
* run is left paused at the end of the last hold, with vd still held
let balance_at = $balance_start
delete all
stop when time > $&balance_at
resume
let balance_vd = v(xcore.xcompensation.vd)[length(time) - 1]
alter vhold_level dc = $&balance_vd
alter rhold = 1k

let balance_at = balance_at + $balance_first
delete all
stop when time > $&balance_at
resume

if $?balance_second
  let balance_vd = balance_vd + 0.015
  alter vhold_level dc = $&balance_vd
  let balance_at = balance_at + $balance_second
  delete all
  stop when time > $&balance_at
  resume
end
delete all
