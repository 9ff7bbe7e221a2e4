* rebref model fit: VREF forced by the tester in mode 10 (bypass)
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test rebref
xldo vddl 0 vref ldo_pair

* TM_BYP high, TM_ITAP low, through 10 kohm
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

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
