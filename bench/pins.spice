* rebref test-pin and leakage testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

* Normal mode
xnormal vdd 0 vref_n byp_n itap_n test_n vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo_n vddl 0 vref_n ldo_pair
vbyp_n bypd_n 0 0
rbyp_n bypd_n byp_n 10k
vitap_n itapd_n 0 0
ritap_n itapd_n itap_n 10k
rtest_n test_n 0 1g
ctest_n test_n 0 50p

* TM_BYP set
xbypass vdd 0 vref_b byp_b itap_b test_b vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo_b vddl 0 vref_b ldo_pair
vbyp_b bypd_b 0 {vdd}
rbyp_b bypd_b byp_b 10k
vitap_b itapd_b 0 0
ritap_b itapd_b itap_b 10k
rtest_b test_b 0 1g
ctest_b test_b 0 50p

* TM_ITAP set, tester holding TEST
xtap vdd 0 vref_i byp_i itap_i test_i vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo_i vddl 0 vref_i ldo_pair
vbyp_i bypd_i 0 0
rbyp_i bypd_i byp_i 10k
vitap_i itapd_i 0 {vdd}
ritap_i itapd_i itap_i 10k
vtest_i testd_i 0 0.65
rtest_i testd_i test_i 10

.control
op
let vref_normal_v = v(vref_n)
let vcore_normal_v = v(xnormal.vcore)
let byp_shift_pct = abs(v(vref_b) - v(vref_n)) / v(vref_n) * 100
let itap_shift_pct = abs(v(vref_i) - v(vref_n)) / v(vref_n) * 100
let leak_shift_pct = abs(v(vref_n) - v(xnormal.vcore)) / v(xnormal.vcore) * 100
let vref_minus_vcore_mv = (v(vref_n) - v(xnormal.vcore)) * 1e3
* R8: the filter PMOS's own current and small-signal resistance, whose product is VREF - VCORE
let filter_current = @n.xnormal.xfilter.xr.nsg13_hv_pmos[ids]
let filter_resistance = 1/@n.xnormal.xfilter.xr.nsg13_hv_pmos[gds]
print vref_normal_v vcore_normal_v byp_shift_pct itap_shift_pct leak_shift_pct vref_minus_vcore_mv
print filter_current filter_resistance
.endc
.end
