* rebref model fit: TEST forced by the tester in mode 11 (read)
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test rebref
xldo vddl 0 vref ldo_pair

* TM_BYP and TM_ITAP high, through 10 kohm
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 {vdd}
ritap itapd itap 10k

* With the wake block in the top cell this operating point failed at ngspice's default gmin of
* 1e-12 S at typical, and it converges at once with 1e-15 S. The path from VCORE to TEST is tens
* of kohm, far beyond gmin's reach.
.option gmin=1e-15

* Force and measure unit on TEST, within 20 mV of VCORE
vtest testd 0 0.7
rtest testd test 10

.control
op
let low = v(xdut.vcore) - 0.02
let high = v(xdut.vcore) + 0.02
save i(vtest)
dc vtest $&low $&high 2m
wrdata read.dat i(vtest)
.endc
.end
