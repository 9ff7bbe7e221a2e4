* rebref model fit: supply current in power-down, PD high from power-up on
.include @HEADER@
.option klu
.include @NETLIST@
.include @TOP@
.include @LDO@

* Supplies up together in 10 us
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})
vldo vddl 0 dc 0 pwl(0 0 10u {vdd})
vddd vddd 0 dc 0 pwl(0 0 10u {vddd})

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Trim register at code 0: C<5:0> and CV low through 10 kohm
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

* PD high through 10 kohm, following VDDD up
vpd pdd 0 dc 0 pwl(0 0 10u {vddd})
rpd pdd pd 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
* Tolerances of the power-down bench
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save i(vdd)
tran 1u @STOP@ uic
wrdata powerdown.dat i(vdd)
.endc
.end
