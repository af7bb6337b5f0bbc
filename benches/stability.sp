* stability: loop gains of the preamplifier, its regulated cascode, the shaper, the reset loop and the baseline holder
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit
+ pre_amp pre_out aux cas sh_amp rst_sense hold_sense channel_open

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* Each probe is a series voltage source from the amplifier output (x side) to the
* net that it drives (y side) and a current source into the y side.
vi_pre pre_out pre_amp dc 0 ac 0
ii_pre 0 pre_out dc 0 ac 0
vi_cas cas aux dc 0 ac 0
ii_cas 0 cas dc 0 ac 0
vi_sh  out_sh sh_amp dc 0 ac 0
ii_sh  0 out_sh dc 0 ac 0
* The reset loop and the holder sense at gates, so their probes are the series
* source alone, from the net sensed (x side) to the gate (y side).
vi_rst  rst_sense  pre_out dc 0 ac 0
vi_hold hold_sense out_sh  dc 0 ac 0

.control
set pre = pre_out
source benches/solve.ctl

* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(x)/v(y) with the voltage injected,
* Ti = -i(x to y)/i(into y) with the current injected
foreach loop pre cas sh
  alter @vi_{$loop}[acmag] = 1
  ac dec 40 10 1g
  set vplot = $curplot
  strcmp differs $loop pre
  if $differs eq 0
    let tv = -v(pre_amp) / v(pre_out)
    let forward = v(pre_amp) / v(in)
  end
  strcmp differs $loop cas
  if $differs eq 0
    let tv = -v(aux) / v(cas)
    let forward = tv
  end
  strcmp differs $loop sh
  if $differs eq 0
    let tv = -v(sh_amp) / v(out_sh)
    let forward = v(sh_amp) / v(xchan.xsh.sum)
  end
  * The cascode's auxiliary amplifier senses a net inside the drawn core, so its
  * gain is read off the loop, whose follower gain is near one.
  let amplifier_db = db(forward[0])
  set amplifier_gain = "$&amplifier_db"

  alter @vi_{$loop}[acmag] = 0
  alter @ii_{$loop}[acmag] = 1
  ac dec 40 10 1g
  alter @ii_{$loop}[acmag] = 0
  let tv = {$vplot}.tv
  let iv = i(vi_{$loop})
  let ti = iv / (1 - iv)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let loop_db = tdb[0]
  let f_cross = 0
  let phase_cross = -1000
  meas ac f_cross when tdb=0 fall=1
  meas ac phase_cross find tph at=f_cross
  let margin = 180 + phase_cross
  echo "$loop loop: amplifier open-loop gain $amplifier_gain dB and loop gain $&loop_db dB at 10 Hz, crossing at $&f_cross Hz"
  strcmp differs $loop pre
  if $differs eq 0
    let preamp_pm_deg = margin
    echo "preamp_pm_deg = $&preamp_pm_deg"
  end
  strcmp differs $loop cas
  if $differs eq 0
    let cascode_pm_deg = margin
    echo "cascode_pm_deg = $&cascode_pm_deg"
  end
  strcmp differs $loop sh
  if $differs eq 0
    let shaper_pm_deg = margin
    echo "shaper_pm_deg = $&shaper_pm_deg"
  end
end

* The reset loop crosses near 1 kHz and the holder near 30 Hz, so their sweeps
* start far below the fast loops'.
foreach loop rst hold
  alter @vi_{$loop}[acmag] = 1
  ac dec 40 10m 10meg
  alter @vi_{$loop}[acmag] = 0
  strcmp differs $loop rst
  if $differs eq 0
    let t = -v(pre_out) / v(rst_sense)
  end
  strcmp differs $loop hold
  if $differs eq 0
    let t = -v(out_sh) / v(hold_sense)
  end
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let loop_db = tdb[0]
  let f_cross = 0
  let phase_cross = -1000
  meas ac f_cross when tdb=0 fall=1
  meas ac phase_cross find tph at=f_cross
  let margin = 180 + phase_cross
  echo "$loop loop: loop gain $&loop_db dB at 10 mHz, crossing at $&f_cross Hz"
  strcmp differs $loop rst
  if $differs eq 0
    let reset_pm_deg = margin
    echo "reset_pm_deg = $&reset_pm_deg"
  end
  strcmp differs $loop hold
  if $differs eq 0
    let holder_pm_deg = margin
    echo "holder_pm_deg = $&holder_pm_deg"
  end
end
.endc
.end
