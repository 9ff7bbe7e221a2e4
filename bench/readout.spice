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

* Tester on TEST, a PMU forcing zero current (1 Gohm and 50 pF)
rtest test 0 1g
ctest test 0 50p

.control
op
let vref_normal_v = v(vref)
print vref_normal_v
* Steps held to 10 ns. Before the read path had its 50 kohm, the read switch put the meter's
* uncharged 50 pF straight onto VCORE, and with free steps a mismatch sample stopped on 'timestep
* too small' at the npn. The limit was kept after the resistor went in; whether the deck now runs
* with free steps has not been tried.
tran 20n 200u 0 10n
wrdata readout.dat v(test) v(vref) v(xdut.vcore)
.endc
.end
