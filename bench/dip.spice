* rebref supply-dip testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8

* Copy A, 20 us dip to 0.6 V
vdd_a vdd_a 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0.6 31u 0.6 32u {vdd})
vldo_a vddl_a 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0.6 31u 0.6 32u {vdd})
xa vdd_a 0 vref_a byp_a itap_a test_a rebref
xldo_a vddl_a 0 vref_a ldo_pair
vbyp_a bypd_a 0 0
rbyp_a bypd_a byp_a 10k
vitap_a itapd_a 0 0
ritap_a itapd_a itap_a 10k
rtest_a test_a 0 1g
ctest_a test_a 0 50p

* Copy B, 20 us dip to 0 V
vdd_b vdd_b 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0 31u 0 32u {vdd})
vldo_b vddl_b 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0 31u 0 32u {vdd})
xb vdd_b 0 vref_b byp_b itap_b test_b rebref
xldo_b vddl_b 0 vref_b ldo_pair
vbyp_b bypd_b 0 0
rbyp_b bypd_b byp_b 10k
vitap_b itapd_b 0 0
ritap_b itapd_b itap_b 10k
rtest_b test_b 0 1g
ctest_b test_b 0 50p

.control
op
let vref_normal_a_v = v(vref_a)
let vref_normal_b_v = v(vref_b)
print vref_normal_a_v vref_normal_b_v

save v(xa.vcore) v(vref_a) v(xb.vcore) v(vref_b)
* Steps of up to 200 ns. The isolbox junction between VREF and VCORE meets a step of about 1e-16 C
* in the kit's sidewall charge (0.40 V forward at -20 C), and while VCORE creeps up during the dip
* only a few nA drive it, so a short step has no solution there. With the extracted core the slow
* run stopped on 'timestep too small' at 28.8 us with steps of 20, 50 and 100 ns.
tran 200n 332u
wrdata dip.dat v(xa.vcore) v(vref_a) v(xb.vcore) v(vref_b)
.endc
.end
