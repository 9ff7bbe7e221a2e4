* rebref restart testbench, steady supply
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8

* Supplies, steady from the start
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Bias loop, PTAT stack and wake block in their zero state
* With the tails off these nodes hang on leakage alone. The operating point still ends in ngspice's
* transient fallback; the row reads the transient that starts from these values.
.ic v(xdut.pb)={vdd} v(xdut.nb)=0 v(xdut.xptat.n1)=0 v(xdut.xptat.n2)=0 v(xdut.vcore)=0 v(vref)=0
.ic v(xdut.xwake.memory)=0 v(xdut.xwake.timer)=0 v(xdut.xwake.limit)={vdd} v(xdut.xwake.stack)=0

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
tran 20n 200u 0 200n
meas tran vcore_v find v(xdut.vcore) at=200u
wrdata restart.dat v(xdut.vcore) v(xdut.pb) v(xdut.nb)
.endc
.end
