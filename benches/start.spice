* Start of a channel transient, held where benches/hold.ctl puts it
.param in_start=0.83 in_fine=0 pre_start=0.9 load_start=1.02 shift_start=0.67
.ic v(in)={in_start+in_fine} v(xchan.pre_out)={pre_start}
.ic v(xchan.xloops.xcore.load_gate)={load_start} v(xchan.xloops.xcore.shift_gate)={shift_start}
