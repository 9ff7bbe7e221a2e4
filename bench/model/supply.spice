* rebref model fit: supply gain and noise of VCORE, and VREF against temperature
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test rebref
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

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
dc temp -20 105 5
wrdata transistor_tc.dat v(vref)
.endc
.end
