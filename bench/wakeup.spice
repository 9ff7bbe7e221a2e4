* rebref normal-mode wake-up testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies steady, so that the wake block has finished its pulse and VREF charges through the
* filter alone; the transient starts from the operating point with VREF held at zero
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

* gmin lowered to 1e-18 S, as in the model's filter sweep. VREF charges from a few picoamperes of
* leakage, and the default 1e-12 S across every junction adds about as much (8 s instead of 12 s at
* fast). Below 1e-15 S the wake-up time no longer moves.
.option gmin=1e-18

.ic v(vref)=0

.control
op
let vref_final = v(vref)
print vref_final

* From zero, normal mode throughout
save v(vref) v(xdut.vcore)
tran 100n 50 0 10m
wrdata wakeup.dat v(vref) v(xdut.vcore)
.endc
.end
