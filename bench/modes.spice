* rebref mode-exit testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8

* Supplies
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vldo vddl 0 dc {vdd} pwl(0 0 10u {vdd})

* Copy A, 10-11-01-00
xa vdd 0 vref_a byp_a itap_a test_a rebref
xldo_a vddl 0 vref_a ldo_pair
vbyp_a bypd_a 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
rbyp_a bypd_a byp_a 10k
vitap_a itapd_a 0 dc 0 pwl(0 0 50u 0 50.1u {vdd} 150u {vdd} 150.1u 0)
ritap_a itapd_a itap_a 10k

* Tester on TEST A, a meter that forces zero current
rtest_a test_a 0 1g
ctest_a test_a 0 50p

* Force of 0.65 V on TEST A in mode 01
* The relay closes 1 us after the read switch has opened and opens 1 us before TM_ITAP falls, so
* the force never reaches VCORE. It is an XSPICE aswitch, whose resistance moves smoothly with its
* control, because ngspice's S element switches abruptly whatever its VH. Note that ngspice lowers
* trtol to 1 for the whole run when an XSPICE device is present.
vforce_a force_a 0 0.65
vrelay_a relay_a 0 dc 0 pwl(0 0 101u 0 101.1u 1 149u 1 149.1u 0)
arelay_a %v(relay_a) %gd(force_a test_a) relay
.model relay aswitch(cntl_off=0 cntl_on=1 r_off=1e15 r_on=10 log=true)

* Copy B, 10-11-00
xb vdd 0 vref_b byp_b itap_b test_b rebref
xldo_b vddl 0 vref_b ldo_pair
vbyp_b bypd_b 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
rbyp_b bypd_b byp_b 10k
vitap_b itapd_b 0 dc 0 pwl(0 0 50u 0 50.1u {vdd} 100u {vdd} 100.1u 0)
ritap_b itapd_b itap_b 10k

* Tester on TEST B
rtest_b test_b 0 1g
ctest_b test_b 0 50p

.control
op
let vref_normal_a_v = v(vref_a)
let vref_normal_b_v = v(vref_b)
print vref_normal_a_v vref_normal_b_v

save v(vref_a) v(xa.vcore) v(vref_b) v(xb.vcore)
* Steps held to 10 ns. Entering mode 11 drags VCORE to near zero within a nanosecond while VREF
* holds on C_F, and the isolbox junction between them crosses a step in the kit's sidewall charge
* (0.28 V forward at 105 C). With 20 ns steps the fast run stopped there on 'timestep too small'.
tran 20n 200u 0 10n
wrdata modes.dat v(vref_a) v(xa.vcore) v(vref_b) v(xb.vcore)
.endc
.end
