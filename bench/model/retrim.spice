* rebref model: a new code loaded with VDD up, VREF following it through the restarted wake pulse
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

ndut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_fit
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Code 0 until the register loads code +31 and sets CV, every line through 10 kohm with 100 ns edges
vddd vddd 0 {vddd}
vc5 c5d 0 0
rc5 c5d c5 10k
vc4 c4d 0 pwl(0 0 @AT@ 0 {@AT@ + 100n} {vddd})
rc4 c4d c4 10k
vc3 c3d 0 pwl(0 0 @AT@ 0 {@AT@ + 100n} {vddd})
rc3 c3d c3 10k
vc2 c2d 0 pwl(0 0 @AT@ 0 {@AT@ + 100n} {vddd})
rc2 c2d c2 10k
vc1 c1d 0 pwl(0 0 @AT@ 0 {@AT@ + 100n} {vddd})
rc1 c1d c1 10k
vc0 c0d 0 pwl(0 0 @AT@ 0 {@AT@ + 100n} {vddd})
rc0 c0d c0 10k
vcv cvd 0 pwl(0 0 @AT@ 0 {@AT@ + 100n} {vddd})
rcv cvd cv 10k

* PD low through 10 kohm, the part running
vpd pdd 0 0
rpd pdd pd 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

* VREF settled at code 0, the wake pulse long over
.ic v(vref)=@VREF@

.control
pre_osdi @OSDI@
save v(vref)
tran 20n @STOP@ 0 100n uic
wrdata model_retrim.dat v(vref)
.endc
.end
