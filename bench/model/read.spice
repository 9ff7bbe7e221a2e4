* rebref model fit: TEST forced by the tester in mode 11 (read)
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* TM_BYP and TM_ITAP high, through 10 kohm
vbyp bypd 0 {vdd}
rbyp bypd byp 10k
vitap itapd 0 {vdd}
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
