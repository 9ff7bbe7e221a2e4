* rebref model fit: bias current at the TEST pad in mode 01, against temperature
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test rebref
xldo vddl 0 vref ldo_pair

* TM_ITAP high, TM_BYP low, through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 {vdd}
ritap itapd itap 10k

* Tester forcing the pad
vtest testd 0 0.65
rtest testd test 10

.control
save i(vtest)
dc temp -20 105 5
wrdata tap.dat i(vtest)
.endc
.end
