* rebref model: bypass and read settling with VREF and TEST starting from zero
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

ndut vdd 0 vref byp itap test rebref_fit
xldo vddl 0 vref ldo_pair

* TM_BYP high, TM_ITAP low, through 10 kohm
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester's meter on TEST
rtest test 0 1g
ctest test 0 50p

.ic v(vref)=0 v(test)=0

.nodeset v(vref)=@VREF@

.control
pre_osdi @OSDI@
save v(vref) v(test)
tran 20n 200u 0 100n uic
wrdata model_bypass.dat v(vref)

* Mode 11, TEST read by the meter
alter vitap dc = @VDD@
op
let test_final = v(test)
print test_final
tran 20n 200u 0 100n uic
wrdata model_read.dat v(test)
.endc
.end
