*ng_script
* The transient just run must start at its operating point.
if abs(v(xchan.pre_out)[0] - v(vref)[0]) gt 0.05
  echo "the transient started off its operating point"
  quit 1
end
