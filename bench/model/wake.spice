* rebref model: normal-mode wake-up with VREF starting from zero
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

ndut vdd 0 vref byp itap test rebref_fit
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.ic v(vref)=0

.control
pre_osdi @OSDI@
save v(vref)
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
wrdata model_wake.dat v(vref)
.endc
.end
