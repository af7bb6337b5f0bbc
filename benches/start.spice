* Start of a channel transient, held where benches/hold.ctl puts it
.param in_start=0.83 pre_start=0.9
.ic v(in)={in_start} v(xchan.pre_out)={pre_start}
