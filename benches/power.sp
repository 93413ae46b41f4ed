lepfold power: whole converter with the encoder as kit cells at 200 MS/s
* ============================================================================
* power.sp   average power at 200 MS/s, and the current of every block
* ============================================================================
* A full-scale 12.5 MHz sine, one period in 16 clock cycles, keeps the
* comparators and the encoder toggling over the whole range. The average is
* taken over exactly one period of it, after six cycles of warm-up.

.include $ROOT/build/encoder/lepfold_encoder.spice

* ----------------------------------------------------------------------------
* Supplies, clock, input and references
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
IBIAS vdda  ibias 20u
VPD   pd    0 0
VSCLK sclk  0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
RCLK  sclk  clk 50

VSINP sinp  0 SIN(0.9 0.197 12.5e6)
VSINN sinn  0 SIN(0.9 -0.197 12.5e6)
RINP  sinp  inp 50
RINN  sinn  inn 50
VSRP  srefp 0 1.1
VSRN  srefn 0 0.7
RREFP srefp refp 50
RREFN srefn refn 50

* ----------------------------------------------------------------------------
* Converter and its output loads
* ----------------------------------------------------------------------------
XADC  vdda 0 vddd 0 inp inn refp refn ibias clk pd
+ dout0 dout1 dout2 dout3 dout4 dout5 valid lepfold
CD0   dout0 0 20f
CD1   dout1 0 20f
CD2   dout2 0 20f
CD3   dout3 0 20f
CD4   dout4 0 20f
CD5   dout5 0 20f
CVAL  valid 0 20f

* The hold capacitors have no DC path while their switches are open, so
* the initial solution takes their voltages from .ic.
.ic v(xadc.xshp.hold)=0.9 v(xadc.xshn.hold)=0.9 v(xadc.xshrp.hold)=1.1 v(xadc.xshrn.hold)=0.7

* ----------------------------------------------------------------------------
* Top with a meter in each block's supply
* ----------------------------------------------------------------------------
* This is cells/lepfold.spice as pd_split.py meters it, written out here
* because a plain deck can not run the script. tests/test_power_deck.py
* fails when the two differ.
.subckt lepfold VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN IBIAS CLK PD
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VALID

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------
XBIAS IBIAS PD VBP VBPT VBNS VCN VCP VBNH BBP PDA PDB VDDA_XBIAS VSSA bias_gen
XCLK CLK PD PHIL PHIT PHITB ENCCLK VDDD_XCLK VSSD clock_gen

* ----------------------------------------------------------------------------
* Sample-and-hold, signal and reference replicas
* ----------------------------------------------------------------------------
XSHP VINP VSP PHIT PHITB PDA VBNH VDDA_XSHP VSSA sample_hold
XSHN VINN VSN PHIT PHITB PDA VBNH VDDA_XSHN VSSA sample_hold
XSHRP VREFP VRP PHIT PHITB PDA VBNH VDDA_XSHRP VSSA sample_hold scale=0.25
XSHRN VREFN VRN PHIT PHITB PDA VBNH VDDA_XSHRN VSSA sample_hold scale=0.25

* ----------------------------------------------------------------------------
* Ladder and core
* ----------------------------------------------------------------------------
XLAD VRP VRN T4 T8 T12 VBS VBP BBP PDA PDB VDDA_XLAD VSSA ref_ladder
XCORE VSP VSN VRN VRP
+ FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ VBS VBPT VBNS VCN VCP VDDA_XCORE VSSA fi_core

* ----------------------------------------------------------------------------
* Fine comparators
* ----------------------------------------------------------------------------
XF0 FP0 FN0 AP0 AN0 PDA PDB VBNH VBP VDDA_XF0 VSSA fine_comparator
XF1 FP1 FN1 AP1 AN1 PDA PDB VBNH VBP VDDA_XF1 VSSA fine_comparator
XF2 FP2 FN2 AP2 AN2 PDA PDB VBNH VBP VDDA_XF2 VSSA fine_comparator
XF3 FP3 FN3 AP3 AN3 PDA PDB VBNH VBP VDDA_XF3 VSSA fine_comparator
XF4 FP4 FN4 AP4 AN4 PDA PDB VBNH VBP VDDA_XF4 VSSA fine_comparator
XF5 FP5 FN5 AP5 AN5 PDA PDB VBNH VBP VDDA_XF5 VSSA fine_comparator
XF6 FP6 FN6 AP6 AN6 PDA PDB VBNH VBP VDDA_XF6 VSSA fine_comparator
XF7 FP7 FN7 AP7 AN7 PDA PDB VBNH VBP VDDA_XF7 VSSA fine_comparator
XF8 FP8 FN8 AP8 AN8 PDA PDB VBNH VBP VDDA_XF8 VSSA fine_comparator
XF9 FP9 FN9 AP9 AN9 PDA PDB VBNH VBP VDDA_XF9 VSSA fine_comparator
XF10 FP10 FN10 AP10 AN10 PDA PDB VBNH VBP VDDA_XF10 VSSA fine_comparator
XF11 FP11 FN11 AP11 AN11 PDA PDB VBNH VBP VDDA_XF11 VSSA fine_comparator
XF12 FP12 FN12 AP12 AN12 PDA PDB VBNH VBP VDDA_XF12 VSSA fine_comparator
XF13 FP13 FN13 AP13 AN13 PDA PDB VBNH VBP VDDA_XF13 VSSA fine_comparator
XF14 FP14 FN14 AP14 AN14 PDA PDB VBNH VBP VDDA_XF14 VSSA fine_comparator
XF15 FP15 FN15 AP15 AN15 PDA PDB VBNH VBP VDDA_XF15 VSSA fine_comparator

* ----------------------------------------------------------------------------
* Coarse and range comparators
* ----------------------------------------------------------------------------
* Range low trips below VRN - VRP, so its bit is the latch's inverted output.
XC0 VSP VSN T4 T12 AP16 AN16 PDA PDB VBNH VBP VDDA_XC0 VSSA coarse_comparator
XC1 VSP VSN T8 T8 AP17 AN17 PDA PDB VBNH VBP VDDA_XC1 VSSA coarse_comparator
XC2 VSP VSN T12 T4 AP18 AN18 PDA PDB VBNH VBP VDDA_XC2 VSSA coarse_comparator
XRL VSP VSN VRN VRP AP19 AN19 PDA PDB VBNH VBP VDDA_XRL VSSA coarse_comparator
XRH VSP VSN VRP VRN AP20 AN20 PDA PDB VBNH VBP VDDA_XRH VSSA coarse_comparator

* ----------------------------------------------------------------------------
* Latches
* ----------------------------------------------------------------------------
XL0 AP0 AN0 PHIL B0 NB0 VDDA_XL0 VSSA latch
XL1 AP1 AN1 PHIL B1 NB1 VDDA_XL1 VSSA latch
XL2 AP2 AN2 PHIL B2 NB2 VDDA_XL2 VSSA latch
XL3 AP3 AN3 PHIL B3 NB3 VDDA_XL3 VSSA latch
XL4 AP4 AN4 PHIL B4 NB4 VDDA_XL4 VSSA latch
XL5 AP5 AN5 PHIL B5 NB5 VDDA_XL5 VSSA latch
XL6 AP6 AN6 PHIL B6 NB6 VDDA_XL6 VSSA latch
XL7 AP7 AN7 PHIL B7 NB7 VDDA_XL7 VSSA latch
XL8 AP8 AN8 PHIL B8 NB8 VDDA_XL8 VSSA latch
XL9 AP9 AN9 PHIL B9 NB9 VDDA_XL9 VSSA latch
XL10 AP10 AN10 PHIL B10 NB10 VDDA_XL10 VSSA latch
XL11 AP11 AN11 PHIL B11 NB11 VDDA_XL11 VSSA latch
XL12 AP12 AN12 PHIL B12 NB12 VDDA_XL12 VSSA latch
XL13 AP13 AN13 PHIL B13 NB13 VDDA_XL13 VSSA latch
XL14 AP14 AN14 PHIL B14 NB14 VDDA_XL14 VSSA latch
XL15 AP15 AN15 PHIL B15 NB15 VDDA_XL15 VSSA latch
XL16 AP16 AN16 PHIL C0 NC0 VDDA_XL16 VSSA latch
XL17 AP17 AN17 PHIL C1 NC1 VDDA_XL17 VSSA latch
XL18 AP18 AN18 PHIL C2 NC2 VDDA_XL18 VSSA latch
XL19 AP19 AN19 PHIL NRL RL VDDA_XL19 VSSA latch
XL20 AP20 AN20 PHIL RH NRH VDDA_XL20 VSSA latch

* ----------------------------------------------------------------------------
* Encoder
* ----------------------------------------------------------------------------
XENC ENCCLK PD
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ C0 C1 C2 RL RH
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VALID VDDD_XENC VSSD lepfold_encoder

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Follower outputs run along the core and the five coarse inputs, latch
* outputs cross to the encoder.
CVSP  VSP  VSSA 80f
CVSN  VSN  VSSA 80f
CVRP  VRP  VSSA 40f
CVRN  VRN  VSSA 40f
CPHIL PHIL VSSD 100f
CPHIT PHIT VSSD 60f
CPHITB PHITB VSSD 60f
CB0   B0   VSSA 20f
CB1   B1   VSSA 20f
CB2   B2   VSSA 20f
CB3   B3   VSSA 20f
CB4   B4   VSSA 20f
CB5   B5   VSSA 20f
CB6   B6   VSSA 20f
CB7   B7   VSSA 20f
CB8   B8   VSSA 20f
CB9   B9   VSSA 20f
CB10  B10  VSSA 20f
CB11  B11  VSSA 20f
CB12  B12  VSSA 20f
CB13  B13  VSSA 20f
CB14  B14  VSSA 20f
CB15  B15  VSSA 20f
CC0   C0   VSSA 20f
CC1   C1   VSSA 20f
CC2   C2   VSSA 20f
CRL   RL   VSSA 20f
CRH   RH   VSSA 20f
VM_XBIAS_VDDA VDDA VDDA_XBIAS 0
VM_XCLK_VDDD VDDD VDDD_XCLK 0
VM_XSHP_VDDA VDDA VDDA_XSHP 0
VM_XSHN_VDDA VDDA VDDA_XSHN 0
VM_XSHRP_VDDA VDDA VDDA_XSHRP 0
VM_XSHRN_VDDA VDDA VDDA_XSHRN 0
VM_XLAD_VDDA VDDA VDDA_XLAD 0
VM_XCORE_VDDA VDDA VDDA_XCORE 0
VM_XF0_VDDA VDDA VDDA_XF0 0
VM_XF1_VDDA VDDA VDDA_XF1 0
VM_XF2_VDDA VDDA VDDA_XF2 0
VM_XF3_VDDA VDDA VDDA_XF3 0
VM_XF4_VDDA VDDA VDDA_XF4 0
VM_XF5_VDDA VDDA VDDA_XF5 0
VM_XF6_VDDA VDDA VDDA_XF6 0
VM_XF7_VDDA VDDA VDDA_XF7 0
VM_XF8_VDDA VDDA VDDA_XF8 0
VM_XF9_VDDA VDDA VDDA_XF9 0
VM_XF10_VDDA VDDA VDDA_XF10 0
VM_XF11_VDDA VDDA VDDA_XF11 0
VM_XF12_VDDA VDDA VDDA_XF12 0
VM_XF13_VDDA VDDA VDDA_XF13 0
VM_XF14_VDDA VDDA VDDA_XF14 0
VM_XF15_VDDA VDDA VDDA_XF15 0
VM_XC0_VDDA VDDA VDDA_XC0 0
VM_XC1_VDDA VDDA VDDA_XC1 0
VM_XC2_VDDA VDDA VDDA_XC2 0
VM_XRL_VDDA VDDA VDDA_XRL 0
VM_XRH_VDDA VDDA VDDA_XRH 0
VM_XL0_VDDA VDDA VDDA_XL0 0
VM_XL1_VDDA VDDA VDDA_XL1 0
VM_XL2_VDDA VDDA VDDA_XL2 0
VM_XL3_VDDA VDDA VDDA_XL3 0
VM_XL4_VDDA VDDA VDDA_XL4 0
VM_XL5_VDDA VDDA VDDA_XL5 0
VM_XL6_VDDA VDDA VDDA_XL6 0
VM_XL7_VDDA VDDA VDDA_XL7 0
VM_XL8_VDDA VDDA VDDA_XL8 0
VM_XL9_VDDA VDDA VDDA_XL9 0
VM_XL10_VDDA VDDA VDDA_XL10 0
VM_XL11_VDDA VDDA VDDA_XL11 0
VM_XL12_VDDA VDDA VDDA_XL12 0
VM_XL13_VDDA VDDA VDDA_XL13 0
VM_XL14_VDDA VDDA VDDA_XL14 0
VM_XL15_VDDA VDDA VDDA_XL15 0
VM_XL16_VDDA VDDA VDDA_XL16 0
VM_XL17_VDDA VDDA VDDA_XL17 0
VM_XL18_VDDA VDDA VDDA_XL18 0
VM_XL19_VDDA VDDA VDDA_XL19 0
VM_XL20_VDDA VDDA VDDA_XL20 0
VM_XENC_VDDD VDDD VDDD_XENC 0
.ends lepfold

* The whole converter's operating point fails gmin stepping on the off
* tails' floating nodes, as in the staircase deck, so every node gets 1 Tohm
* to ground and dynamic gmin stepping takes steps of 2.
.option rshunt=1e12 gminfactor=2

.control
set num_threads=1
save i(vdda) i(vddd) i(vsrp) i(vsrn) v(vdda) v(vddd) v(dout0) v(valid)
+ i(v.xadc.vm_xbias_vdda) i(v.xadc.vm_xclk_vddd) i(v.xadc.vm_xenc_vddd)
+ i(v.xadc.vm_xshp_vdda) i(v.xadc.vm_xshn_vdda) i(v.xadc.vm_xshrp_vdda) i(v.xadc.vm_xshrn_vdda)
+ i(v.xadc.vm_xlad_vdda) i(v.xadc.vm_xcore_vdda)
+ i(v.xadc.vm_xf0_vdda) i(v.xadc.vm_xf1_vdda) i(v.xadc.vm_xf2_vdda) i(v.xadc.vm_xf3_vdda)
+ i(v.xadc.vm_xf4_vdda) i(v.xadc.vm_xf5_vdda) i(v.xadc.vm_xf6_vdda) i(v.xadc.vm_xf7_vdda)
+ i(v.xadc.vm_xf8_vdda) i(v.xadc.vm_xf9_vdda) i(v.xadc.vm_xf10_vdda) i(v.xadc.vm_xf11_vdda)
+ i(v.xadc.vm_xf12_vdda) i(v.xadc.vm_xf13_vdda) i(v.xadc.vm_xf14_vdda) i(v.xadc.vm_xf15_vdda)
+ i(v.xadc.vm_xc0_vdda) i(v.xadc.vm_xc1_vdda) i(v.xadc.vm_xc2_vdda) i(v.xadc.vm_xrl_vdda) i(v.xadc.vm_xrh_vdda)
+ i(v.xadc.vm_xl0_vdda) i(v.xadc.vm_xl1_vdda) i(v.xadc.vm_xl2_vdda) i(v.xadc.vm_xl3_vdda) i(v.xadc.vm_xl4_vdda)
+ i(v.xadc.vm_xl5_vdda) i(v.xadc.vm_xl6_vdda) i(v.xadc.vm_xl7_vdda) i(v.xadc.vm_xl8_vdda) i(v.xadc.vm_xl9_vdda)
+ i(v.xadc.vm_xl10_vdda) i(v.xadc.vm_xl11_vdda) i(v.xadc.vm_xl12_vdda) i(v.xadc.vm_xl13_vdda) i(v.xadc.vm_xl14_vdda)
+ i(v.xadc.vm_xl15_vdda) i(v.xadc.vm_xl16_vdda) i(v.xadc.vm_xl17_vdda) i(v.xadc.vm_xl18_vdda) i(v.xadc.vm_xl19_vdda)
+ i(v.xadc.vm_xl20_vdda)
+ @n.xadc.xshp.xmfol.nsg13_lv_nmos[ids] @n.xadc.xshn.xmfol.nsg13_lv_nmos[ids]
+ @n.xadc.xshrp.xmfol.nsg13_lv_nmos[ids] @n.xadc.xshrn.xmfol.nsg13_lv_nmos[ids]
+ @n.xadc.xlad.xcore.xbp.xm.nsg13_lv_pmos[ids]
* Gmin and source stepping fail on the whole converter here, and the
* fallback starts from the failed state, so the operating point comes from
* a 2 us transient from zero with the sources held.
optran 0 0 0 1n 2u 0
tran 0.1n 112.5n 0 20p

* ----------------------------------------------------------------------------
* Power over one period of the input
* ----------------------------------------------------------------------------
let start = 32.5e-9
let stop = 112.5e-9

* A failed meas keeps its old value, so each one starts from a sentinel.
let missing = -1000
let analog_ma = missing
let digital_ma = missing
let refp_ma = missing
let refn_ma = missing
meas tran analog_ma avg i(vdda) from=$&start to=$&stop
meas tran digital_ma avg i(vddd) from=$&start to=$&stop
meas tran refp_ma avg i(vsrp) from=$&start to=$&stop
meas tran refn_ma avg i(vsrn) from=$&start to=$&stop
if (analog_ma < -999) | (digital_ma < -999) | (refp_ma < -999) | (refn_ma < -999)
  echo "error: no supply current"
  quit 1
end
let watts = -(analog_ma*v(vdda)[0] + digital_ma*v(vddd)[0] + refp_ma*1.1 + refn_ma*0.7)
let analog_out = -analog_ma*1e3
let digital_out = -digital_ma*1e3
let power_out = watts*1e3
echo "analog_current_ma = $&analog_out"
echo "digital_current_ma = $&digital_out"
echo "power_mw = $&power_out"

* ----------------------------------------------------------------------------
* Current of each block
* ----------------------------------------------------------------------------
* The add-back source sits in ref_ladder but is counted with the replicas it
* feeds. The ladder amplifier's share holds the rest of ref_ladder, which is
* the amplifier and the pass device of the ladder current copy.
let followers = missing
let replica_p = missing
let replica_n = missing
let signal_p = missing
let signal_n = missing
let add_back = missing
let follower_sp = @n.xadc.xshp.xmfol.nsg13_lv_nmos[ids]
let follower_sn = @n.xadc.xshn.xmfol.nsg13_lv_nmos[ids]
let follower_rp = @n.xadc.xshrp.xmfol.nsg13_lv_nmos[ids]
let follower_rn = @n.xadc.xshrn.xmfol.nsg13_lv_nmos[ids]
let add_back_source = @n.xadc.xlad.xcore.xbp.xm.nsg13_lv_pmos[ids]
meas tran signal_p avg follower_sp from=$&start to=$&stop
meas tran signal_n avg follower_sn from=$&start to=$&stop
meas tran replica_p avg follower_rp from=$&start to=$&stop
meas tran replica_n avg follower_rn from=$&start to=$&stop
meas tran add_back avg add_back_source from=$&start to=$&stop
if (signal_p < -999) | (signal_n < -999) | (replica_p < -999) | (replica_n < -999) | (add_back < -999)
  echo "error: no follower or add-back current"
  quit 1
end

let block = 0
foreach instance xshp xshn
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let signal_followers = 1e3 * block

let block = 0
foreach instance xshrp xshrn
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let replica_supply = 1e3 * block

let block = 0
foreach instance xcore
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let fi_core = 1e3 * block

let block = 0
foreach instance xf0 xf1 xf2 xf3 xf4 xf5 xf6 xf7 xf8 xf9 xf10 xf11 xf12 xf13 xf14 xf15
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let fine_comparators = 1e3 * block

let block = 0
foreach instance xc0 xc1 xc2 xrl xrh
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let coarse_comparators = 1e3 * block

let block = 0
foreach instance xl0 xl1 xl2 xl3 xl4 xl5 xl6 xl7 xl8 xl9 xl10 xl11 xl12 xl13 xl14 xl15 xl16 xl17 xl18 xl19 xl20
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let latches = 1e3 * block

let block = 0
foreach instance xbias
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let bias_gen = 1e3 * block

let block = 0
foreach instance xlad
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vdda) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let ladder = 1e3 * block

let block = 0
foreach instance xclk
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vddd) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let clock_gen = 1e3 * block

let block = 0
foreach instance xenc
  let value = missing
  meas tran value avg i(v.xadc.vm_{$instance}_vddd) from=$&start to=$&stop
  if value < -999
    echo "error: no current in the meter of $instance"
    quit 1
  end
  let block = block + value
end
let encoder = 1e3 * block

let add_back_ma = 1e3 * abs(add_back)
let reference_replicas = replica_supply + add_back_ma
let ladder_amplifier = ladder - add_back_ma
echo "current_ma_signal_followers = $&signal_followers"
echo "current_ma_reference_replicas = $&reference_replicas"
echo "current_ma_fi_core = $&fi_core"
echo "current_ma_fine_comparators = $&fine_comparators"
echo "current_ma_coarse_comparators = $&coarse_comparators"
echo "current_ma_latches = $&latches"
echo "current_ma_bias_gen = $&bias_gen"
echo "current_ma_ladder_amplifier = $&ladder_amplifier"
echo "current_ma_clock_gen = $&clock_gen"
echo "current_ma_encoder = $&encoder"

let current = 1e6 * abs(signal_p)
echo "follower_current_ua_signal_p = $&current"
let current = 1e6 * abs(signal_n)
echo "follower_current_ua_signal_n = $&current"
let current = 1e6 * abs(replica_p)
echo "follower_current_ua_replica_p = $&current"
let current = 1e6 * abs(replica_n)
echo "follower_current_ua_replica_n = $&current"
let current = 1e3 * add_back_ma
echo "add_back_current_ua = $&current"

* Every block of VDDA draws through its meter, so what VDDA gives beyond the
* meters is the bench's IBIAS source alone.
let metered = signal_followers + replica_supply + fi_core + fine_comparators + coarse_comparators + latches + bias_gen + ladder
let unmetered_ua = 1e3 * (analog_out - metered)
echo "unmetered_vdda_ua = $&unmetered_ua"
if abs(unmetered_ua - 20) > 1
  echo "error: VDDA gives $&unmetered_ua uA outside the block meters"
  quit 1
end
let unmetered_ua = 1e3 * (digital_out - clock_gen - encoder)
echo "unmetered_vddd_ua = $&unmetered_ua"
if abs(unmetered_ua) > 1
  echo "error: VDDD gives $&unmetered_ua uA outside the block meters"
  quit 1
end
.endc
.end
