*ng_script
* The transient's own operating point fails where the DC one did not, so the next
* transient starts with in and pre_out held where solve.ctl put them.
setplot $op_plot
let in_op = v(in)
let pre_op = v(xchan.pre_out)
set pre_rest = "$&pre_op"
alterparam in_start = $&in_op
alterparam pre_start = $&pre_op
reset
