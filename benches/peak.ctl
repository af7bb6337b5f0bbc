*ng_script
* Shaped peak of out_sh in the transient just run. The deck sets base_from and
* base_to (a window before the pulse) and peak_from and peak_to (the pulse).
* Gives base, the mean of out_sh over the first window; vpk, its greatest value
* over the second; tpk, the time of that greatest value; and peak_mv, vpk less
* base in mV. The time is that of the maximum, not the first zero of the slope:
* when hit rises, the comparator kicks out_sh up by a fraction of a millivolt,
* and at ff_1v98_70C_rchigh the slope then fell below zero for about 10 ns,
* 0.67 us before the peak. The time resolves to the transient's own time
* points, at most 2 ns apart in the decks that source this script.
meas tran base avg v(out_sh) from=$base_from to=$base_to
meas tran vpk max v(out_sh) from=$peak_from to=$peak_to
meas tran tpk max_at v(out_sh) from=$peak_from to=$peak_to
let peak_mv = (vpk - base) * 1e3
* ngspice's meas gives zero, with no error, for a window past the end of the
* run, and a maximum at either end of the window is not a peak: the maximum must
* lie at least 10 ns (five 2 ns time points) inside the window, or the deck
* stops.
let run_end = time[length(time) - 1]
let window_from = $peak_from
let window_to = $peak_to
* the last time point can fall a rounding short of the run's stop time
if window_to gt run_end + 1p
  echo "the peak's window ends at $peak_to, after the run"
  quit 1
end
if tpk lt window_from + 10n
  echo "out_sh has no peak after $peak_from"
  quit 1
end
if tpk gt window_to - 10n
  echo "out_sh has no peak before $peak_to"
  quit 1
end
