* rebref supply rejection testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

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
op
let supply_low = v(vdd) - 0.05
let supply_high = v(vdd) + 0.05
dc vdd $&supply_low $&supply_high 0.01
wrdata psrr_dc.dat v(vref)
alter vdd ac = 1
alter vldo ac = 1
ac dec 10 1u 10meg
wrdata psrr.dat v(vref)
.endc
.end
