* rebref loaded by a thin-oxide LDO input pair
.include ../netlist/rebref.spice
.include ldo_pair_lv.spice
.include code0.spice

.param vdd=1.8
.option klu
.param vddd=1.2

* The thin-oxide gate draws far more than the filter can pass, so ngspice's default gmin (about
* 6e-12 S across the isolbox under the bypass) would set VREF here. With gmin at 1e-18 S the
* devices do. The thick-oxide load is left out because its VREF node is singular at this gmin at
* slow, and in normal mode that VREF equals VCORE (row leak_shift), so VCORE is the reference.
.option gmin=1e-18

* Supplies
vdd vdd 0 {vdd}
vldo vddl 0 {vddd}

* Gate current read by a 0 V source
xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
vgate vref inp 0
xldo vddl 0 inp ldo_pair_lv

* A second pair with its gate held at 0.70 V, for the current it would draw at VREF
vheld held 0 0.7
xldo_held vddl 0 held ldo_pair_lv

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

* Filter and test-mode blocks forced 0.1 % apart at 0.70 V, for the largest DC load on VREF
vfcore fcore 0 0.7
vfref fref 0 0.6993
xfbias vdd 0 fpb fnb 0 bias
xffilter fcore fref 0 filter
xftestmode vdd 0 fbyp fitap 0 fpb fcore fref ftest testmode
vfbyp fbypd 0 0
rfbyp fbypd fbyp 10k
vfitap fitapd 0 0
rfitap fitapd fitap 10k
rftest ftest 0 1g
cftest ftest 0 50p

.control
op
let vref_v = v(vref)
let vcore_v = v(xdut.vcore)
let lv_shift_mv = (v(vref) - v(xdut.vcore)) * 1e3
let lv_shift_pct = (v(vref) - v(xdut.vcore)) / v(xdut.vcore) * 100
let lv_gate_pa = i(vgate) * 1e12
let lv_gate_700mv_pa = -i(vheld) * 1e12
let lv_tail_v = v(xldo.tail)
let load_limit_fa = i(vfref) * 1e15
print vref_v vcore_v lv_shift_mv lv_shift_pct lv_gate_pa lv_gate_700mv_pa lv_tail_v load_limit_fa
.endc
.end
