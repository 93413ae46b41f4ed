lepfold folders: DC crossings of each folder of fi_core
* ============================================================================
* folders.sp   DC crossings of the four folders against n = 4f + 16c
* ============================================================================
* fi_core alone, loaded by its fine comparators. Fine outputs 0, 4, 8 and 12
* carry one folder each, so their front-end outputs cross where the folders
* do. The followers of the sample-and-hold are stood in as in dnl.sp.

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VPD   pd   0 0

VDIN  din  0 0
.include $ROOT/benches/core_fixture.spice

.control
set num_threads=1
dc VDIN -0.46 0.46 0.002
wrdata folders_sweep.txt v(ap0,an0) v(ap4,an4) v(ap8,an8) v(ap12,an12)
.endc
.end
