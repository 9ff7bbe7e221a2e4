* rebref model: VREF against temperature
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

ndut vdd 0 vref byp itap test rebref_fit
xldo vddl 0 vref ldo_pair

* The sweep runs in bypass, TM_BYP high through 10 kohm. In normal mode VREF's only DC conductance
* is the filter element, down to 1e-16 S at -20 C in the fast corner, where ngspice's DC solution
* wanders by a millivolt. The model has no other DC path into VREF, so VREF equals VCORE in
* either mode.
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
pre_osdi @OSDI@
save v(vref)
dc temp -20 105 5
wrdata model_tc.dat v(vref)
.endc
.end
