* rebref VREF read-out testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8

* Supplies
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vldo vddl 0 dc {vdd} pwl(0 0 10u {vdd})

xdut vdd 0 vref byp itap test rebref
xldo vddl 0 vref ldo_pair

* Mode 10 during the ramp, mode 11 from 100 us; the .op sees mode 00
vbyp bypd 0 dc 0 pwl(0 0 10u {vdd})
rbyp bypd byp 10k
vitap itapd 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
ritap itapd itap 10k

* Tester voltmeter on TEST
rtest test 0 10meg
ctest test 0 50p

.control
op
let vref_normal_v = v(vref)
print vref_normal_v
tran 20n 300u
wrdata readout.dat v(test) v(vref) v(xdut.vcore)
.endc
.end
