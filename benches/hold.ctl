*ng_script
* Operating point of a transient deck, and the start of its transient held there:
* in and pre_out, and the two filtered bias gates of the preamplifier, because
* the transient's own operating point fails where the DC one did not. in is set
* by picoamperes, and within the default reltol it can land tens of microvolts
* off, which the loop turns into millivolts at pre_out before the first pulse.
* These decks therefore solve at a tight reltol, with trtol raised as much so
* that the time steps stay where they were; the ac benches, which solve many
* times, keep the default.
set reltol = 1e-5
set trtol = 700
source benches/solve.ctl
setplot $op_plot
let in_op = v(in)
let pre_op = v(xchan.pre_out)
let load_op = v(xchan.xloops.xcore.load_gate)
let shift_op = v(xchan.xloops.xcore.shift_gate)
set pre_rest = "$&pre_op"
* A value passed by $& keeps six significant digits, which leaves in up to 5 uV
* off its solution once in is above 1 V (mismatch samples at ff, 70 C), and pre_out
* then steps by about a millivolt as the transient starts. in goes in two parts,
* the six digits and what they leave out.
set in_coarse = "$&in_op"
let in_rest = in_op - $in_coarse
alterparam in_start = $in_coarse
alterparam in_fine = $&in_rest
alterparam pre_start = $&pre_op
alterparam load_start = $&load_op
alterparam shift_start = $&shift_op
reset
