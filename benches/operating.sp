* operating: headroom of every saturated device and the shaper baseline
.param cdet=3p ileak=1n
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

.control
source benches/solve.ctl
let baseline_offset_mv = (v(out_sh) - v(vref_sh)) * 1e3
echo "baseline_offset_mv = $&baseline_offset_mv"

* Devices meant to be saturated at rest. Left out: MOS capacitors, the lower
* devices of the series stacks (reset tail divider, shaper holder tail), which run
* in triode, the comparator's cross-coupled pair, one side of which rests in
* triode, and its second stage and inverter, which sit at a rail.
* The core's devices are named as in its schematic and found in the run's own
* netlist, every finger of them when the core is extracted.
shell python3 $ROOT/benches/saturated.py cells.spice core_devices.ctl core xchan.xloops.xcore xpre.xm3 xpre.xm4 xpre.xmb xpre.xmn1 xpre.xmn2 xrst.xmd1 xrst.xm3 xrst.xm4 xpre.xm1 xpre.xm2 xpre.xmr xpre.xma xpre.xmp xrst.xmp1 xrst.xmp2 xrst.xm1 xrst.xm2
source core_devices.ctl
if $?core_devices_found eq 0
  echo "the core's devices were not found in the run's netlist"
  quit 1
end
set nfets = ( $core_nfets
+ xchan.xloops.xnull.xmc1 xchan.xloops.xnull.xmd1 xchan.xloops.xnull.xmc2 xchan.xloops.xnull.xmd2
+ xchan.xloops.xnull.xmd3 xchan.xloops.xnull.xmb1
+ xchan.xloops.xsh.xmb0 xchan.xloops.xsh.xmb1 xchan.xloops.xsh.xmb2 xchan.xloops.xsh.xmb3
+ xchan.xloops.xsh.xmn3 xchan.xloops.xsh.xm1 xchan.xloops.xsh.xm2 xchan.xloops.xsh.xg3
+ xchan.xloops.xsh.xg4 xchan.xloops.xsh.xg5 xchan.xloops.xsh.xg6 xchan.xloops.xsh.xh3
+ xchan.xloops.xsh.xh4 xchan.xloops.xsh.xtr
+ xchan.xloops.xcmp.xmb0 xchan.xloops.xcmp.xmb1 xchan.xloops.xcmp.xm3 xchan.xloops.xcmp.xm4 )
set pfets = ( $core_pfets
+ xchan.xloops.xnull.xmp1 xchan.xloops.xnull.xmp2 xchan.xloops.xnull.xmp3 xchan.xloops.xnull.xmp4 xchan.xloops.xnull.xmp5
+ xchan.xloops.xsh.xmp1 xchan.xloops.xsh.xmp1c xchan.xloops.xsh.xmp2 xchan.xloops.xsh.xmp3
+ xchan.xloops.xsh.xmp4 xchan.xloops.xsh.xm3 xchan.xloops.xsh.xm4 xchan.xloops.xsh.xgt1
+ xchan.xloops.xsh.xgt2 xchan.xloops.xsh.xg1 xchan.xloops.xsh.xg2 xchan.xloops.xsh.xg7
+ xchan.xloops.xsh.xg8 xchan.xloops.xsh.xht1 xchan.xloops.xsh.xh1 xchan.xloops.xsh.xh2
+ xchan.xloops.xcmp.xmp0 xchan.xloops.xcmp.xmp1 xchan.xloops.xcmp.xm1 xchan.xloops.xcmp.xm2 )

* Extraction may name either diffusion of a finger its drain, so Vds is taken
* by its size.
setplot const
let worst = 10
set worst_device = none
foreach device $nfets
  set ref = "@m.$device"
  set vds = "{$ref}.msky130_fd_pr__nfet_01v8[vds]"
  set vdsat = "{$ref}.msky130_fd_pr__nfet_01v8[vdsat]"
  let margin = abs($vds) - $vdsat
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device $pfets
  set ref = "@m.$device"
  set vds = "{$ref}.msky130_fd_pr__pfet_01v8[vds]"
  set vdsat = "{$ref}.msky130_fd_pr__pfet_01v8[vdsat]"
  let margin = abs($vds) - $vdsat
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
let headroom_mv = worst * 1e3
echo "least margin at $worst_device"
echo "headroom_mv = $&headroom_mv"
.endc
.end
