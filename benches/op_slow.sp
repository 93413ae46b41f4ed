lepfold op_slow: headroom of tails and sinks at the ends of the range
* ============================================================================
* op_slow.sp   tail and sink margins with cells 0, 4, 60, 64 at balance
* ============================================================================
* Run at the slow corner. At each input the smallest Vds - Vdsat of the
* quad-cell tails, folder sinks and follower sinks is printed, with the gm
* ratio of the two pairs of each end cell.

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VPD   pd   0 0

VDIN  din  0 0
.include $ROOT/benches/core_fixture.spice


.control
set num_threads=1
setplot const
let inputs = vector(4)
let inputs[0] = -0.4
let inputs[1] = -0.35
let inputs[2] = 0.35
let inputs[3] = 0.4
foreach point 0 1 2 3
  alter vdin dc = const.inputs[$point]
  op
  let tail = 1
  foreach dev n.xcore.xc00.xt1.nsg13_lv_pmos n.xcore.xc00.xt2.nsg13_lv_pmos n.xcore.xc04.xt1.nsg13_lv_pmos n.xcore.xc04.xt2.nsg13_lv_pmos n.xcore.xc08.xt1.nsg13_lv_pmos n.xcore.xc08.xt2.nsg13_lv_pmos n.xcore.xc12.xt1.nsg13_lv_pmos n.xcore.xc12.xt2.nsg13_lv_pmos n.xcore.xc16.xt1.nsg13_lv_pmos n.xcore.xc16.xt2.nsg13_lv_pmos n.xcore.xc20.xt1.nsg13_lv_pmos n.xcore.xc20.xt2.nsg13_lv_pmos n.xcore.xc24.xt1.nsg13_lv_pmos n.xcore.xc24.xt2.nsg13_lv_pmos n.xcore.xc28.xt1.nsg13_lv_pmos n.xcore.xc28.xt2.nsg13_lv_pmos n.xcore.xc32.xt1.nsg13_lv_pmos n.xcore.xc32.xt2.nsg13_lv_pmos n.xcore.xc36.xt1.nsg13_lv_pmos n.xcore.xc36.xt2.nsg13_lv_pmos n.xcore.xc40.xt1.nsg13_lv_pmos n.xcore.xc40.xt2.nsg13_lv_pmos n.xcore.xc44.xt1.nsg13_lv_pmos n.xcore.xc44.xt2.nsg13_lv_pmos n.xcore.xc48.xt1.nsg13_lv_pmos n.xcore.xc48.xt2.nsg13_lv_pmos n.xcore.xc52.xt1.nsg13_lv_pmos n.xcore.xc52.xt2.nsg13_lv_pmos n.xcore.xc56.xt1.nsg13_lv_pmos n.xcore.xc56.xt2.nsg13_lv_pmos n.xcore.xc60.xt1.nsg13_lv_pmos n.xcore.xc60.xt2.nsg13_lv_pmos n.xcore.xc64.xt1.nsg13_lv_pmos n.xcore.xc64.xt2.nsg13_lv_pmos n.xcore.xh1.xt1.nsg13_lv_pmos n.xcore.xh1.xt2.nsg13_lv_pmos n.xcore.xh2.xt1.nsg13_lv_pmos n.xcore.xh2.xt2.nsg13_lv_pmos n.xcore.xh3.xt1.nsg13_lv_pmos n.xcore.xh3.xt2.nsg13_lv_pmos
    let margin = abs(@{$dev}[vds]) - abs(@{$dev}[vdss])
    if margin < tail
      let tail = margin
    end
  end
  let sink = 1
  foreach dev n.xcore.xfp0.xs.nsg13_lv_nmos n.xcore.xfn0.xs.nsg13_lv_nmos n.xcore.xfp1.xs.nsg13_lv_nmos n.xcore.xfn1.xs.nsg13_lv_nmos n.xcore.xfp2.xs.nsg13_lv_nmos n.xcore.xfn2.xs.nsg13_lv_nmos n.xcore.xfp3.xs.nsg13_lv_nmos n.xcore.xfn3.xs.nsg13_lv_nmos
    let margin = @{$dev}[vds] - @{$dev}[vdss]
    if margin < sink
      let sink = margin
    end
  end
  let follower = 1
  foreach dev n.xsp.nsg13_lv_nmos n.xsn.nsg13_lv_nmos n.xrp.nsg13_lv_nmos n.xrn.nsg13_lv_nmos
    let margin = @{$dev}[vds] - @{$dev}[vdss]
    if margin < follower
      let follower = margin
    end
  end
  let tail_mv = tail*1000
  let sink_mv = sink*1000
  let follower_mv = follower*1000
  let inval = const.inputs[$point]
  echo "input_v_$point = $&inval"
  echo "tail_margin_mv_$point = $&tail_mv"
  echo "sink_margin_mv_$point = $&sink_mv"
  echo "follower_sink_margin_mv_$point = $&follower_mv"
  echo "vsp_$point = $&v(vsp)"
  let ratio = @n.xcore.xc00.xa1.nsg13_lv_pmos[gm]/@n.xcore.xc00.xa2.nsg13_lv_pmos[gm]
  echo "gm_ratio_cell0_$point = $&ratio"
  let ratio = @n.xcore.xc04.xa1.nsg13_lv_pmos[gm]/@n.xcore.xc04.xa2.nsg13_lv_pmos[gm]
  echo "gm_ratio_cell4_$point = $&ratio"
  let ratio = @n.xcore.xc60.xa1.nsg13_lv_pmos[gm]/@n.xcore.xc60.xa2.nsg13_lv_pmos[gm]
  echo "gm_ratio_cell60_$point = $&ratio"
  let ratio = @n.xcore.xc64.xa1.nsg13_lv_pmos[gm]/@n.xcore.xc64.xa2.nsg13_lv_pmos[gm]
  echo "gm_ratio_cell64_$point = $&ratio"
end
.endc
.end
