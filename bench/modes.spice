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

* Copy C, every other change between modes:
* 10-00-10-01-10-00-01-11-10-00-11-10-01-00, one every 40 us from 50 us
xc vdd 0 vref_c byp_c itap_c test_c rebref
xldo_c vddl 0 vref_c ldo_pair
vbyp_c bypd_c 0 dc 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0 90u 0 90.1u {vdd} 130u {vdd} 130.1u 0
+ 170u 0 170.1u {vdd} 210u {vdd} 210.1u 0 290u 0 290.1u {vdd} 370u {vdd} 370.1u 0 410u 0 410.1u {vdd}
+ 490u {vdd} 490.1u 0)
rbyp_c bypd_c byp_c 10k
vitap_c itapd_c 0 dc 0 pwl(0 0 130u 0 130.1u {vdd} 170u {vdd} 170.1u 0 250u 0 250.1u {vdd}
+ 330u {vdd} 330.1u 0 410u 0 410.1u {vdd} 450u {vdd} 450.1u 0 490u 0 490.1u {vdd} 530u {vdd} 530.1u 0)
ritap_c itapd_c itap_c 10k
rtest_c test_c 0 1g
ctest_c test_c 0 50p
vforce_c force_c 0 0.65
vrelay_c relay_c 0 dc 0 pwl(0 0 131u 0 131.1u 1 169u 1 169.1u 0 251u 0 251.1u 1 289u 1 289.1u 0
+ 491u 0 491.1u 1 529u 1 529.1u 0)
arelay_c %v(relay_c) %gd(force_c test_c) relay

.control
op
let vref_normal_a_v = v(vref_a)
let vref_normal_b_v = v(vref_b)
let vref_normal_c_v = v(vref_c)
print vref_normal_a_v vref_normal_b_v vref_normal_c_v

save v(vref_a) v(xa.vcore) v(vref_b) v(xb.vcore) v(vref_c) v(xc.vcore)
* Steps held to 10 ns. Before the read path had its 50 kohm, entering mode 11 dragged VCORE to near
* zero within a nanosecond while VREF held on C_F, the isolbox junction between them crossed a step
* in the kit's sidewall charge (0.28 V forward at 105 C), and with 20 ns steps the fast run stopped
* there on 'timestep too small'. The limit was kept after the resistor went in; whether the deck now
* runs with longer steps has not been tried.
tran 20n 580u 0 10n
wrdata modes.dat v(vref_a) v(xa.vcore) v(vref_b) v(xb.vcore) v(vref_c) v(xc.vcore)
.endc
.end
