* rebref model: power-up from zero, the wake block's pulse charging VREF through the bypass
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 dc 0 pwl(0 0 @RAMP@ {vdd})
vldo vddl 0 dc 0 pwl(0 0 @RAMP@ {vdd})

ndut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_fit
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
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
