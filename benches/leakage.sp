lepfold leakage: off-state current per um of the kit's lv devices
* ============================================================================
* leakage.sp   off-state leakage per um of width
* ============================================================================
* Each device is 1 um wide with the whole supply across it, drain areas as
* drawn in the cells. Besides the plain off device with its gate on its
* source, the chart gives the same device with its gate 0.1 V beyond the
* rail and two devices stacked.

VDD   vdd   0 {vdd}
VGN   gneg  0 -0.1
VGP   gpos  0 {vdd+0.1}

* ----------------------------------------------------------------------------
* NMOS
* ----------------------------------------------------------------------------
VN013  vdd dn013  0
XN013  dn013  0    0     0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNG013 vdd dng013 0
XNG013 dng013 gneg 0     0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNS013 vdd dns013 0
XNS013 dns013 0    mn013 0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT013 mn013  0    0     0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN018  vdd dn018  0
XN018  dn018  0    0     0   sg13_lv_nmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNG018 vdd dng018 0
XNG018 dng018 gneg 0     0   sg13_lv_nmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNS018 vdd dns018 0
XNS018 dns018 0    mn018 0   sg13_lv_nmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT018 mn018  0    0     0   sg13_lv_nmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN025  vdd dn025  0
XN025  dn025  0    0     0   sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNG025 vdd dng025 0
XNG025 dng025 gneg 0     0   sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNS025 vdd dns025 0
XNS025 dns025 0    mn025 0   sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT025 mn025  0    0     0   sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN03  vdd dn03  0
XN03  dn03  0    0     0   sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNG03 vdd dng03 0
XNG03 dng03 gneg 0     0   sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNS03 vdd dns03 0
XNS03 dns03 0    mn03 0   sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT03 mn03  0    0     0   sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN05  vdd dn05  0
XN05  dn05  0    0     0   sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNG05 vdd dng05 0
XNG05 dng05 gneg 0     0   sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNS05 vdd dns05 0
XNS05 dns05 0    mn05 0   sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT05 mn05  0    0     0   sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN1  vdd dn1  0
XN1  dn1  0    0     0   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNG1 vdd dng1 0
XNG1 dng1 gneg 0     0   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VNS1 vdd dns1 0
XNS1 dns1 0    mn1 0   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT1 mn1  0    0     0   sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* PMOS
* ----------------------------------------------------------------------------
VP013  dp013  0 0
XP013  dp013  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPG013 dpg013 0 0
XPG013 dpg013 gpos vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPS013 dps013 0 0
XPS013 dps013 vdd  mp013  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT013 mp013  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VP018  dp018  0 0
XP018  dp018  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPG018 dpg018 0 0
XPG018 dpg018 gpos vdd   vdd sg13_lv_pmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPS018 dps018 0 0
XPS018 dps018 vdd  mp018  vdd sg13_lv_pmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT018 mp018  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VP025  dp025  0 0
XP025  dp025  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPG025 dpg025 0 0
XPG025 dpg025 gpos vdd   vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPS025 dps025 0 0
XPS025 dps025 vdd  mp025  vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT025 mp025  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VP03  dp03  0 0
XP03  dp03  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPG03 dpg03 0 0
XPG03 dpg03 gpos vdd   vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPS03 dps03 0 0
XPS03 dps03 vdd  mp03  vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT03 mp03  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VP05  dp05  0 0
XP05  dp05  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPG05 dpg05 0 0
XPG05 dpg05 gpos vdd   vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPS05 dps05 0 0
XPS05 dps05 vdd  mp05  vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT05 mp05  vdd  vdd   vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VP1  dp1  0 0
XP1  dp1  vdd  vdd   vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPG1 dpg1 0 0
XPG1 dpg1 gpos vdd   vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPS1 dps1 0 0
XPS1 dps1 vdd  mp1  vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT1 mp1  vdd  vdd   vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
op
let nmos_l013_na_um = i(vn013)*1e9
let nmos_l013_gate_na_um = i(vng013)*1e9
let nmos_l013_stacked_na_um = i(vns013)*1e9
let pmos_l013_na_um = i(vp013)*1e9
let pmos_l013_gate_na_um = i(vpg013)*1e9
let pmos_l013_stacked_na_um = i(vps013)*1e9
let nmos_l018_na_um = i(vn018)*1e9
let nmos_l018_gate_na_um = i(vng018)*1e9
let nmos_l018_stacked_na_um = i(vns018)*1e9
let pmos_l018_na_um = i(vp018)*1e9
let pmos_l018_gate_na_um = i(vpg018)*1e9
let pmos_l018_stacked_na_um = i(vps018)*1e9
let nmos_l025_na_um = i(vn025)*1e9
let nmos_l025_gate_na_um = i(vng025)*1e9
let nmos_l025_stacked_na_um = i(vns025)*1e9
let pmos_l025_na_um = i(vp025)*1e9
let pmos_l025_gate_na_um = i(vpg025)*1e9
let pmos_l025_stacked_na_um = i(vps025)*1e9
let nmos_l03_na_um = i(vn03)*1e9
let nmos_l03_gate_na_um = i(vng03)*1e9
let nmos_l03_stacked_na_um = i(vns03)*1e9
let pmos_l03_na_um = i(vp03)*1e9
let pmos_l03_gate_na_um = i(vpg03)*1e9
let pmos_l03_stacked_na_um = i(vps03)*1e9
let nmos_l05_na_um = i(vn05)*1e9
let nmos_l05_gate_na_um = i(vng05)*1e9
let nmos_l05_stacked_na_um = i(vns05)*1e9
let pmos_l05_na_um = i(vp05)*1e9
let pmos_l05_gate_na_um = i(vpg05)*1e9
let pmos_l05_stacked_na_um = i(vps05)*1e9
let nmos_l1_na_um = i(vn1)*1e9
let nmos_l1_gate_na_um = i(vng1)*1e9
let nmos_l1_stacked_na_um = i(vns1)*1e9
let pmos_l1_na_um = i(vp1)*1e9
let pmos_l1_gate_na_um = i(vpg1)*1e9
let pmos_l1_stacked_na_um = i(vps1)*1e9
echo "nmos_l013_na_um = $&nmos_l013_na_um"
echo "nmos_l013_gate_na_um = $&nmos_l013_gate_na_um"
echo "nmos_l013_stacked_na_um = $&nmos_l013_stacked_na_um"
echo "pmos_l013_na_um = $&pmos_l013_na_um"
echo "pmos_l013_gate_na_um = $&pmos_l013_gate_na_um"
echo "pmos_l013_stacked_na_um = $&pmos_l013_stacked_na_um"
echo "nmos_l018_na_um = $&nmos_l018_na_um"
echo "nmos_l018_gate_na_um = $&nmos_l018_gate_na_um"
echo "nmos_l018_stacked_na_um = $&nmos_l018_stacked_na_um"
echo "pmos_l018_na_um = $&pmos_l018_na_um"
echo "pmos_l018_gate_na_um = $&pmos_l018_gate_na_um"
echo "pmos_l018_stacked_na_um = $&pmos_l018_stacked_na_um"
echo "nmos_l025_na_um = $&nmos_l025_na_um"
echo "nmos_l025_gate_na_um = $&nmos_l025_gate_na_um"
echo "nmos_l025_stacked_na_um = $&nmos_l025_stacked_na_um"
echo "pmos_l025_na_um = $&pmos_l025_na_um"
echo "pmos_l025_gate_na_um = $&pmos_l025_gate_na_um"
echo "pmos_l025_stacked_na_um = $&pmos_l025_stacked_na_um"
echo "nmos_l03_na_um = $&nmos_l03_na_um"
echo "nmos_l03_gate_na_um = $&nmos_l03_gate_na_um"
echo "nmos_l03_stacked_na_um = $&nmos_l03_stacked_na_um"
echo "pmos_l03_na_um = $&pmos_l03_na_um"
echo "pmos_l03_gate_na_um = $&pmos_l03_gate_na_um"
echo "pmos_l03_stacked_na_um = $&pmos_l03_stacked_na_um"
echo "nmos_l05_na_um = $&nmos_l05_na_um"
echo "nmos_l05_gate_na_um = $&nmos_l05_gate_na_um"
echo "nmos_l05_stacked_na_um = $&nmos_l05_stacked_na_um"
echo "pmos_l05_na_um = $&pmos_l05_na_um"
echo "pmos_l05_gate_na_um = $&pmos_l05_gate_na_um"
echo "pmos_l05_stacked_na_um = $&pmos_l05_stacked_na_um"
echo "nmos_l1_na_um = $&nmos_l1_na_um"
echo "nmos_l1_gate_na_um = $&nmos_l1_gate_na_um"
echo "nmos_l1_stacked_na_um = $&nmos_l1_stacked_na_um"
echo "pmos_l1_na_um = $&pmos_l1_na_um"
echo "pmos_l1_gate_na_um = $&pmos_l1_gate_na_um"
echo "pmos_l1_stacked_na_um = $&pmos_l1_stacked_na_um"
.endc
.end
