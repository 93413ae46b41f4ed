lepfold device chart: |Vgs|, Vdsat and gm/Id at the sizes in use
* ============================================================================
* device_chart.sp   operating points of the main device sizes
* ============================================================================
* Each device is a diode or a follower at its own current, drain at a
* typical level. PMOS pair devices have their well on their source.

VDD   vdd 0 {vdd}

* ----------------------------------------------------------------------------
* PMOS
* ----------------------------------------------------------------------------
* quad-cell pair device, 25 uA, gate at 0.35 V and drain on the folded node
IPAIR 0 spair 25u
VPGAT gpair 0 0.35
XPAIR dpair gpair spair spair sg13_lv_pmos w=40u l=0.13u ng=4 as=8p ad=8p ps=50u pd=50u
VPAIR dpair 0 0.3
* quad-cell tail, 50 uA
ITAIL gtail 0 50u
XTAIL gtail gtail vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=16p ad=16p ps=100u pd=100u
* mirror unit, 17.5 uA
IUNIT gunit 0 17.5u
XUNIT gunit gunit vdd vdd sg13_lv_pmos w=4u l=0.25u as=1.4p ad=1.4p ps=8.7u pd=8.7u
* string source unit, 31 uA
ISRC  gsrc 0 31u
XSRC  gsrc gsrc vdd vdd sg13_lv_pmos w=8u l=1u as=2.7p ad=2.7p ps=17u pd=17u

* ----------------------------------------------------------------------------
* NMOS
* ----------------------------------------------------------------------------
* folder sink, 320 uA
ISINK vdd gsink 320u
XSINK gsink gsink 0 0 sg13_lv_nmos w=80u l=0.5u ng=8 as=16p ad=16p ps=100u pd=100u
* folder cascode, 70 uA
ICASC vdd gcasc 70u
XCASC gcasc gcasc 0 0 sg13_lv_nmos w=10u l=0.25u ng=2 as=2p ad=2p ps=12u pd=12u
* sample-and-hold follower, gate at 0.9 V, body on the substrate, 0.5 mA
VFGAT gfol 0 0.9
XFOL  vdd gfol sfol 0 sg13_lv_nmos w=18u l=0.3u ng=4 as=3.2p ad=3.2p ps=24u pd=24u
IFOL  sfol 0 500u

.control
set num_threads=1
op
let vsg = v(spair) - 0.35
echo "pair_vsg = $&vsg"
let gmid = @n.xpair.nsg13_lv_pmos[gm]/@n.xpair.nsg13_lv_pmos[ids]
echo "pair_gm_id = $&gmid"
echo "pair_vdsat = $&@n.xpair.nsg13_lv_pmos[vdss]"
let vsg = v(vdd) - v(gtail)
let gmid = @n.xtail.nsg13_lv_pmos[gm]/@n.xtail.nsg13_lv_pmos[ids]
echo "tail_vsg = $&vsg"
echo "tail_gm_id = $&gmid"
echo "tail_vdsat = $&@n.xtail.nsg13_lv_pmos[vdss]"
let vsg = v(vdd) - v(gunit)
let gmid = @n.xunit.nsg13_lv_pmos[gm]/@n.xunit.nsg13_lv_pmos[ids]
echo "unit_vsg = $&vsg"
echo "unit_gm_id = $&gmid"
echo "unit_vdsat = $&@n.xunit.nsg13_lv_pmos[vdss]"
let vsg = v(vdd) - v(gsrc)
let gmid = @n.xsrc.nsg13_lv_pmos[gm]/@n.xsrc.nsg13_lv_pmos[ids]
echo "source_vsg = $&vsg"
echo "source_gm_id = $&gmid"
echo "source_vdsat = $&@n.xsrc.nsg13_lv_pmos[vdss]"
let gmid = @n.xsink.nsg13_lv_nmos[gm]/@n.xsink.nsg13_lv_nmos[ids]
echo "sink_vgs = $&v(gsink)"
echo "sink_gm_id = $&gmid"
echo "sink_vdsat = $&@n.xsink.nsg13_lv_nmos[vdss]"
let gmid = @n.xcasc.nsg13_lv_nmos[gm]/@n.xcasc.nsg13_lv_nmos[ids]
echo "cascode_vgs = $&v(gcasc)"
echo "cascode_gm_id = $&gmid"
echo "cascode_vdsat = $&@n.xcasc.nsg13_lv_nmos[vdss]"
let vgs = 0.9 - v(sfol)
let gain = @n.xfol.nsg13_lv_nmos[gm]/(@n.xfol.nsg13_lv_nmos[gm] + @n.xfol.nsg13_lv_nmos[gmb] + @n.xfol.nsg13_lv_nmos[gds])
echo "follower_vout = $&v(sfol)"
echo "follower_vgs = $&vgs"
echo "follower_gain = $&gain"
.endc
.end
