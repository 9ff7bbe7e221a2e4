* rebref power-down testbench: a settled part, PD high for 1 ms, then low
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8
.option klu
.param vddd=1.2

* Supplies up together in 10 us
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})
vldo vddl 0 dc 0 pwl(0 0 10u {vdd})
vvddd vddd 0 dc 0 pwl(0 0 10u {vddd})

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Trim register cleared, code 0
rc5 c5 0 10k
rc4 c4 0 10k
rc3 c3 0 10k
rc2 c2 0 10k
rc1 c1 0 10k
rc0 c0 0 10k
rcv cv 0 10k

* PD from the SoC at VDDD levels through 10 kohm, 100 ns edges
* High from 700 us, after the wake pulse of the power-up has ended at every corner, until 1.7 ms
vpd pdd 0 dc 0 pwl(0 0 700u 0 700.1u {vddd} 1.7m {vddd} 1.7001m 0)
rpd pdd pd 10k

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
* Tolerances of the power-up deck. With the supplies decks' trtol=1 as well, the step collapsed
* at the bias block's degeneration node tens of microseconds into power-down, where every current
* is picoamperes.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.vcore) v(xdut.bypw) v(xdut.pdh) v(vdd) i(vdd) i(vvddd) i(vpd)
tran 1u 2.7m uic
wrdata pd.dat v(vref) v(xdut.vcore) v(xdut.bypw) v(xdut.pdh) v(vdd) i(vdd) i(vvddd) i(vpd)
.endc
.end
