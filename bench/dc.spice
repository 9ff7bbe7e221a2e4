* rebref dc testbench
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
let vref_v = v(vref)
let vcore_v = v(xdut.vcore)
let vdiv_v = v(xdut.vdiv)
let vbe_v = v(xdut.vbe)
let tail1_v = v(vdd) - v(xdut.xptat.xc1_xcell_tail)
let iq_ua = -i(vdd) * 1e6
print vref_v vcore_v vdiv_v vbe_v tail1_v iq_ua
.endc
.end
