* rebref start-up testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vldo vddl 0 dc {vdd} pwl(0 0 10u {vdd})

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
* Tighter tolerances, as in the power-up deck: with the defaults the run at typical with bcs
* passives (a crossing) stopped on 'timestep too small' at PB as the wake pulse began, 229 us in
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
tran 20n 700u 0 200n
meas tran vcore_v find v(xdut.vcore) at=200u
* Quiescent current once the wake block's pulse is over: from 650 us, where the ripple rows also
* need BYPW low at every corner (at typical it ends near 460 us, at slow near 550 us)
meas tran iq_avg avg i(vdd) from=650u to=700u
let iq_ua = -iq_avg * 1e6
print iq_ua
wrdata startup.dat v(xdut.vcore) v(xdut.pb) v(xdut.nb) v(xdut.vdiv) v(xdut.bypw) v(vdd)
.endc
.end
