* rebref model fit: supply gain and noise of VCORE, and VREF against temperature at three codes
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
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
* Only the IP's supply carries the ripple, so that VREF's coupling is the IP's own
alter vdd ac = 1
ac dec 10 1u 10meg
wrdata supply_ac.dat v(xdut.vcore) v(vref)
noise v(xdut.vcore) vdd dec 10 0.1 1meg 1
setplot noise1
wrdata core_noise.dat onoise_spectrum

save v(vref)
@CHECKS@
.endc
.end
