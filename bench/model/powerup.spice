* rebref model: power-up from zero, the wake block's pulse charging VREF through the bypass
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 dc 0 pwl(0 0 @RAMP@ {vdd})
vldo vddl 0 dc 0 pwl(0 0 @RAMP@ {vdd})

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
tran 20n 1m 0 100n uic
wrdata model_powerup.dat v(vref)
.endc
.end
