*ng_script
* The transient just run must still sit at its operating point just before its
* first pulse, at the time the deck gives in check_at. The start is pinned at the
* DC solution, and a DC solution that leaves in a fraction of a millivolt from
* where the transient settles moves pre_out by the input capacitance over Cf.
let pre_before = -1
meas tran pre_before find v(xchan.pre_out) at=$check_at
let start_drift_mv = abs(pre_before - $pre_rest) * 1e3
echo "pre_out moved $&start_drift_mv mV from its operating point by $check_at"
if start_drift_mv gt 1
  echo "the transient did not hold its operating point"
  quit 1
end
