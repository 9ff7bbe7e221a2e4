* rebref logic-supply testbench: VDDD up before VDD, a code loaded, then VDDD decays slowly
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8
.option klu
.param vddd=1.2

* Supplies: VDDD up first, VDD 50 us later, VDDD decays over 1 ms from 2.1 ms
vdd vdd 0 dc 0 pwl(0 0 50u 0 60u {vdd})
vldo vddl 0 dc 0 pwl(0 0 50u 0 60u {vdd})
vvddd vddd 0 dc 0 pwl(0 0 10u {vddd} 2.1m {vddd} 3.1m 0)

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Trim register: code 0 from reset, code -21 (101011) and CV loaded at 1.1 ms with 100 ns edges
* The lines that are high follow VDDD down.
vhigh high 0 dc 0 pwl(0 0 1.1m 0 1.1001m {vddd} 2.1m {vddd} 3.1m 0)
rc5 high c5 10k
rc4 0 c4 10k
rc3 high c3 10k
rc2 0 c2 10k
rc1 high c1 10k
rc0 high c0 10k
rcv high cv 10k

* PD low through 10 kohm, the part running
rpd pd 0 10k

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
* Tighter tolerances: the wake and trimshift nodes move on nanoamperes, and with the defaults a
* long step landed on a fast edge and the run stopped with 'timestep too small' at the npn13G2.
* trtol stays at its default, as in the power-down decks: trtol 1, once needed as well, took 37 %
* more Newton iterations for the same figures, and every corner runs without it.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd) v(vddd) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.tv) v(xdut.pdh)
tran 1u 4.1m uic
wrdata supplies.dat v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd) v(vddd) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.tv) v(xdut.pdh)
.endc
.end
