* rebref supply ramp testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu
.param ramp=1m

* Supplies
vdd vdd 0 dc 0 pwl(0 0 {ramp} {vdd})
vldo vddl 0 dc 0 pwl(0 0 {ramp} {vdd})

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

.tran 1u {ramp + 1m} uic

.control
* Tolerances of the power-up deck
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd)
run
wrdata powerup.dat v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd)
.endc
.end
