* rebref VREF read-out testbench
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

* Mode 10 during the ramp, mode 11 from 100 us; the .op sees mode 00
vbyp bypd 0 dc 0 pwl(0 0 10u {vdd})
rbyp bypd byp 10k
vitap itapd 0 dc 0 pwl(0 0 100u 0 100.1u {vdd})
ritap itapd itap 10k

* Tester on TEST, a PMU forcing zero current (1 Gohm and 50 pF)
rtest test 0 1g
ctest test 0 50p

.control
op
let vref_normal_v = v(vref)
print vref_normal_v
* Steps held to 200 ns. Steps of 10, 50, 100 and 200 ns gave the same figures within 0.01 us and
* 0.0001 % at every corner, and 40 mismatch samples at typical ran through at 200 ns. At 500 ns
* one of the 40 stopped on 'timestep too small' at the npn13G2 as TM_ITAP rose.
tran 20n 200u 0 200n
wrdata readout.dat v(test) v(vref) v(xdut.vcore)
.endc
.end
