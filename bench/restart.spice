* rebref restart testbench: a part powered up while PD holds its bias loop stopped, then released
* at a steady supply. The SoC holds PD high from boot while the PLL sleeps, so the loop never ran,
* VREF was never charged, and the start-up latch is in whatever state the power-up under PDH left
* it. The stopped state comes from the circuit itself and not from an operating point.
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8
.option klu
.param vddd=1.2

* VDDD up first in 10 us, so PDH is valid while VDD comes; VDD and the LDO's supply in 10 us after it
vvddd vddd 0 dc 0 pwl(0 0 10u {vddd})
vdd vdd 0 dc 0 pwl(0 0 20u 0 30u {vdd})
vldo vddl 0 dc 0 pwl(0 0 20u 0 30u {vdd})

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

* PD from the SoC at VDDD levels through 10 kohm: up with VDDD, low from 100 us with a 100 ns edge,
* 70 us after VDD has settled
vpd pdd 0 dc 0 pwl(0 0 10u {vddd} 100u {vddd} 100.1u 0)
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
* Tolerances of the power-up and power-down decks, whose currents are picoamperes while PD holds
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.vcore) v(xdut.pb) v(xdut.nb) v(xdut.pdh) v(xdut.bypw) v(vdd)
tran 1u 1.1m uic
wrdata restart.dat v(vref) v(xdut.vcore) v(xdut.pb) v(xdut.nb) v(xdut.pdh) v(xdut.bypw) v(vdd)
.endc
.end
