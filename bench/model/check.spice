* rebref model: VREF against temperature at three codes
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

ndut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_fit
xldo vddl 0 vref ldo_pair

* The sweep runs in bypass, TM_BYP high through 10 kohm. In normal mode VREF's only DC conductance
* is the filter element, down to 1e-16 S at -20 C in the fast corner, where ngspice's DC solution
* wanders by a millivolt. The model has no other DC path into VREF, so VREF equals VCORE in
* either mode.
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Logic supply, and the trim register's outputs through 10 kohm, set to each code in turn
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

.control
pre_osdi @OSDI@
save v(vref)
@CHECKS@
.endc
.end
