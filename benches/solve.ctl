*ng_script
* Operating point of the channel, checked against vref and vref_sh.
* The reset loop, the holder and the nulling mirror at zero current leave nodes
* that only picoamperes decide, and on some corners and samples ngspice lands with
* the preamplifier at a rail. The solve is then repeated with other settings,
* which also hold for the analyses after it. In a sourced script only set reaches
* the simulator's options, not option. A deck that judges the rail itself
* sets allow_off; one that opens the loops names its preamplifier net in pre;
* one without the shaper sets no_shaper.
* ngspice falls back on a pseudo-transient of 10 us when Newton, gmin and source
* stepping fail. The reset loop needs up to about half a second to slew in from
* where power-up leaves it, so the fallback runs for 2 s, which settles pre_out
* and out_sh to within 0.1 mV of the DC solution.
optran 1 1 1 100u 2 0

if $?pre eq 0
  set pre = xchan.pre_out
end
op
set tries = 0
repeat 3
  if abs(v($pre) - v(vref)) gt 0.05
    if $tries eq 0
      set vntol = 1e-6
    end
    if $tries eq 1
      set noopiter
    end
    if $tries eq 2
      set vntol = 1e-9
    end
    op
  end
  let next = $tries + 1
  set tries = "$&next"
end
let pre_err = abs(v($pre) - v(vref))
let sh_err = 0
if $?no_shaper eq 0
  let sh_err = abs(v(out_sh) - v(vref_sh))
end
if ($?allow_off eq 0) and ((pre_err gt 0.05) or (sh_err gt 0.02))
  echo "operating point off: pre_out $&pre_err V, out_sh $&sh_err V from their references"
  quit 1
end
set op_plot = $curplot
