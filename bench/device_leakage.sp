* sg13_lv_nmos and sg13_lv_pmos off current per um of width
* ------------------------------------------------------------------
* device_leakage.sp : lv MOS off current at three gate lengths
* ------------------------------------------------------------------

.param width_um=1
.csparam width_um={width_um}

vhigh high 0 {vdd}

* nMOS off: gate, source and bulk at 0, drain at vdd
vn013 high dn013 0
vn050 high dn050 0
vn100 high dn100 0
xn013 dn013 0 0 0 sg13_lv_nmos w={width_um*1u} l=0.13u ng=1
xn050 dn050 0 0 0 sg13_lv_nmos w={width_um*1u} l=0.5u  ng=1
xn100 dn100 0 0 0 sg13_lv_nmos w={width_um*1u} l=1.0u  ng=1

* pMOS off: gate, source and bulk at vdd, drain at 0
vp013 dp013 0 0
vp050 dp050 0 0
vp100 dp100 0 0
xp013 dp013 high high high sg13_lv_pmos w={width_um*1u} l=0.13u ng=1
xp050 dp050 high high high sg13_lv_pmos w={width_um*1u} l=0.5u  ng=1
xp100 dp100 high high high sg13_lv_pmos w={width_um*1u} l=1.0u  ng=1

.control
set num_threads=1
op

* drain currents per um
let n013 = i(vn013) / width_um
let n050 = i(vn050) / width_um
let n100 = i(vn100) / width_um
let p013 = i(vp013) / width_um
let p050 = i(vp050) / width_um
let p100 = i(vp100) / width_um

echo "result sg13_lv_nmos l_um=0.13 off_a_per_um=$&n013"
echo "result sg13_lv_nmos l_um=0.5 off_a_per_um=$&n050"
echo "result sg13_lv_nmos l_um=1.0 off_a_per_um=$&n100"
echo "result sg13_lv_pmos l_um=0.13 off_a_per_um=$&p013"
echo "result sg13_lv_pmos l_um=0.5 off_a_per_um=$&p050"
echo "result sg13_lv_pmos l_um=1.0 off_a_per_um=$&p100"
.endc

.end
