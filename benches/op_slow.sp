lepfold op_slow: headroom of tails and sinks at the ends of the range
* ============================================================================
* op_slow.sp   tail and sink margins with cells 0, 4, 60, 64 at balance
* ============================================================================
* Run at the slow corner. At each input the smallest Vds - Vdsat of the
* quad-cell tails, folder sinks and follower sinks is printed, with the gm
* ratio of the two pairs of each end cell. The followers of the
* sample-and-hold are stood in as in dnl.sp.

* ----------------------------------------------------------------------------
* Supplies, bias, strobe
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
IBIAS vdda ibias 20u
VPD   pd   0 0

* ----------------------------------------------------------------------------
* Input and references through 50 ohm
* ----------------------------------------------------------------------------
VDIN  din  0 0
BINP  sinp 0 V = 0.9 + v(din)/2
BINN  sinn 0 V = 0.9 - v(din)/2
RINP  sinp inp 50
RINN  sinn inn 50
VRFP  srfp 0 1.1
VRFN  srfn 0 0.7
RRFP  srfp rfp 50
RRFN  srfn rfn 50

* follower stand-ins, sized as in sample_hold (the sink's switch is left out)
XFP   vdda inp vsp 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
XFN   vdda inn vsn 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
XFRP  vdda rfp vrp 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
XFRN  vdda rfn vrn 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
XSP   vsp ibias 0 0 sg13_lv_nmos w=150u l=1u ng=75 as=45p ad=45p ps=240u pd=240u
XSN   vsn ibias 0 0 sg13_lv_nmos w=150u l=1u ng=75 as=45p ad=45p ps=240u pd=240u
XRP   vrp ibias 0 0 sg13_lv_nmos w=150u l=1u ng=75 as=45p ad=45p ps=240u pd=240u
XRN   vrn ibias 0 0 sg13_lv_nmos w=150u l=1u ng=75 as=45p ad=45p ps=240u pd=240u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XBIAS ibias pd vbp vbpt vbns vcn vcp pda pdb vdda 0 bias_gen
XLAD  vrp vrn t4 t8 t12 vbs ibias vbp pda pdb vdda 0 ref_ladder
XCORE vsp vsn vrn vrp
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ vbs vbpt vbns vcn vcp pdb vdda 0 fi_core

* fine comparators
XF0   fp0 fn0 ap0 an0 pda pdb ibias vbp vdda 0 fine_comparator
XF1   fp1 fn1 ap1 an1 pda pdb ibias vbp vdda 0 fine_comparator
XF2   fp2 fn2 ap2 an2 pda pdb ibias vbp vdda 0 fine_comparator
XF3   fp3 fn3 ap3 an3 pda pdb ibias vbp vdda 0 fine_comparator
XF4   fp4 fn4 ap4 an4 pda pdb ibias vbp vdda 0 fine_comparator
XF5   fp5 fn5 ap5 an5 pda pdb ibias vbp vdda 0 fine_comparator
XF6   fp6 fn6 ap6 an6 pda pdb ibias vbp vdda 0 fine_comparator
XF7   fp7 fn7 ap7 an7 pda pdb ibias vbp vdda 0 fine_comparator
XF8   fp8 fn8 ap8 an8 pda pdb ibias vbp vdda 0 fine_comparator
XF9   fp9 fn9 ap9 an9 pda pdb ibias vbp vdda 0 fine_comparator
XF10  fp10 fn10 ap10 an10 pda pdb ibias vbp vdda 0 fine_comparator
XF11  fp11 fn11 ap11 an11 pda pdb ibias vbp vdda 0 fine_comparator
XF12  fp12 fn12 ap12 an12 pda pdb ibias vbp vdda 0 fine_comparator
XF13  fp13 fn13 ap13 an13 pda pdb ibias vbp vdda 0 fine_comparator
XF14  fp14 fn14 ap14 an14 pda pdb ibias vbp vdda 0 fine_comparator
XF15  fp15 fn15 ap15 an15 pda pdb ibias vbp vdda 0 fine_comparator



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
