* rebref supply ripple testbench, 10 mV peak to peak at 1 MHz
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies up in 10 us, with the ripple on VDD from the start
vdd vddramp 0 dc 0 pwl(0 0 10u {vdd})
vripple vdd vddramp dc 0 sin(0 5m 1meg)
vldo vddl 0 dc 0 pwl(0 0 10u {vdd})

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
* Tolerances of the power-up deck
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd)
* Steps of 100 ns, ten a period of the ripple
tran 100n 1m uic
wrdata ripple.dat v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd)
.endc
.end
