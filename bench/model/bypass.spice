* rebref model fit: VREF forced by the tester in mode 10 (bypass)
.include @HEADER@
.option klu
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* TM_BYP high, TM_ITAP low, through 10 kohm
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Logic supply, and the trim register at code 0: C<5:0> and CV low through 10 kohm
vddd vddd 0 {vddd}
vc5 c5d 0 0
rc5 c5d c5 10k
vc4 c4d 0 0
rc4 c4d c4 10k
vc3 c3d 0 0
rc3 c3d c3 10k
vc2 c2d 0 0
rc2 c2d c2 10k
vc1 c1d 0 0
rc1 c1d c1 10k
vc0 c0d 0 0
rc0 c0d c0 10k
vcv cvd 0 0
rcv cvd cv 10k

* PD low through 10 kohm, the part running
vpd pdd 0 0
rpd pdd pd 10k

* Force and measure unit on VREF
vforce forced 0 0
rforce forced vref 10

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
save i(vforce)
* Swept down from 0.8 V: the operating point with VREF held at zero, which drags VCORE down
* through the switch, fails at slow, and the sweep reaches it by continuation instead
dc vforce 0.8 0 -5m
wrdata bypass.dat i(vforce)
.endc
.end
